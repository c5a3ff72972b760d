* kk_monitor: storage-node monitor, rising trip near 0.91 V with about 50 mV of hysteresis

.subckt kk_monitor store en vss pbias nbias ready

* ptat ladder
* Four self-cascode rungs in weak inversion, each fed by two pmos units (a quarter branch).
* A rung adds Ut*ln(1 + S1/S2*I2/I1), which tracks temperature and not process. The
* triode devices are units of W/L = 0.84/16. The large upper devices of rungs a and b
* are units of W/L = 4/1, because a ratio of 300 from the small unit would take hundreds.
* rung a, S1/S2 = 305
xpla_1 gate_a pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpla_2 gate_a pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a_1 gate_a gate_a tap_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a_2 gate_a gate_a tap_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a_3 gate_a gate_a tap_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a_4 gate_a gate_a tap_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a tap_a gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rung b, S1/S2 = 76
xplb_1 gate_b pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplb_2 gate_b pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b gate_b gate_b tap_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b tap_b gate_b tap_a vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rung d, S1/S2 = 3, trims the trip level
xpld_1 gate_d pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpld_2 gate_d pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d_1 gate_d gate_d tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1d_2 gate_d gate_d tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1d_3 gate_d gate_d tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2d tap_d gate_d tap_b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rung c, S1/S2 = 1/3, about 18 mV at the trip: shorting it gives the hysteresis
xplc_1 gate_c pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplc_2 gate_c pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c gate_c gate_c tap_c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c_1 tap_c gate_c tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c_2 tap_c gate_c tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c_3 tap_c gate_c tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hysteresis, a minimum-size switch across rung c
xhy tap_c en tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense device, the one V_GS in the threshold
* It sits in an isolated p-well (deep n-well) with its body on tap_c, so the ladder adds
* to its V_GS without body effect. Three in series make L = 30 um for a higher V_GS.
xms_1 sense store ms1 tap_c sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms_2 ms1 store ms2 tap_c sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms_3 ms2 store tap_c tap_c sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current comparator
* The limit mirror caps the sense current at one reference branch above the trip.
* The copy drives DETECT against a quarter-branch sink (four pair units in series),
* so DETECT swings rail to rail. The copy pair is four units a side for matching.
xplim_1 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplim_2 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplim_3 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplim_4 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplim_5 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplim_6 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplim_7 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplim_8 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_1 sense sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_2 sense sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_3 sense sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_4 sense sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcp_1 detect sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcp_2 detect sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcp_3 detect sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcp_4 detect sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndet_1 detect nbias det1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndet_2 det1 nbias det2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndet_3 det2 nbias det3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndet_4 det3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* starved inverter, minimum-size switches
xpi1_1 pull1 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi1_2 pull1 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi2 trip_n detect pull1 store sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni trip_n detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable driver
* EN is pulled up only through a branch copy and a quarter-branch sink always pulls it
* down, so it cannot rise while the reference is off. The switches are minimum-size
* standard-vt devices, so that their leakage cannot lift EN at ff_hot before the reference runs.
xpe1_1 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe1_2 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe1_3 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe1_4 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe1_5 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe1_6 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe1_7 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe1_8 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe2 en trip_n pull2 store sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne en trip_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsink_1 en nbias sink1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsink_2 sink1 nbias sink2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsink_3 sink2 nbias sink3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsink_4 sink3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold-off until the reference is ready
* READY is low until the reference runs, so REF_OFF clamps EN. Once READY is up, xnoff
* holds REF_OFF at ground with its full gate drive, far above any leakage of xpoff.
* xpoff is L = 2 um to halve that leakage, and the rest are minimum size.
xpoff ref_off ready store store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff ref_off ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp en ref_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
