* kk_monitor: storage-node monitor, rising trip near 0.92 V with about 45 mV of hysteresis

.subckt kk_monitor store en vss pbias nbias ready

* ptat ladder
* Four self-cascode rungs in weak inversion, each fed by two pmos units (a quarter branch).
* A rung adds Ut*ln(1 + S1/S2*I2/I1), which tracks temperature and not process. The
* triode devices are units of W/L = 0.84/16. The large upper devices of rungs a and b
* are units of W/L = 4/1, because a ratio of 300 from the small unit would take hundreds.
* rung a, S1/S2 = 305
xpla_1 gate_a pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpla_2 gate_a pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1a_1 gate_a gate_a tap_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a_2 gate_a gate_a tap_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a_3 gate_a gate_a tap_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a_4 gate_a gate_a tap_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a tap_a gate_a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rung b, S1/S2 = 76
xplb_1 gate_b pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplb_2 gate_b pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b gate_b gate_b tap_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b tap_b gate_b tap_a vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rung d, S1/S2 = 1, trims the trip level
xpld_1 gate_d pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpld_2 gate_d pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1d gate_d gate_d tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2d tap_d gate_d tap_b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rung c, S1/S2 = 0.875, about 45 mV at the trip: shorting it gives the hysteresis
* xm2c is a little wider than the unit to bring the hottest corners under 50 mV.
xplc_1 gate_c pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplc_2 gate_c pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1c gate_c gate_c tap_c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2c tap_c gate_c tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.96 l=16 ad=0.2784 as=0.2784 pd=2.5 ps=2.5

* hysteresis, a minimum-size switch across rung c
xhy tap_c en tap_d vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense device, the one V_GS in the threshold
* It sits in an isolated p-well (deep n-well) with its body on tap_c, so the ladder adds
* to its V_GS without body effect. W = 1 um spreads less over process than the minimum
* width, and the 20 um of gate are kept small because in triode the gate couples a
* collapsing STORE into tap_c and the sense node.
xms_1 sense store ms1 tap_c sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_2 ms1 store tap_c tap_c sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current comparator
* The sense current is compared with half a branch (the sink, two pair units in series).
* The limit mirror caps the sense and copy currents at one and a half branches above the
* trip. The mirror pair is the narrow pmos unit, because a wider one leaks enough at fs
* and 70 C to lift DETECT before the reference runs.
xplim_1 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_2 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_3 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_4 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_5 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_6 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_7 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_8 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_9 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_10 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_11 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplim_12 limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_1 sense sense limit store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_2 sense sense limit store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp_1 detect sense limit store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp_2 detect sense limit store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndet_1 detect nbias det1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xndet_2 det1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fast release
* While EN is high, xpsw adds a branch to the limit, so that the sense node recovers
* within tens of microseconds when STORE collapses. The limit does not set the threshold.
xplx_1 boost pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplx_2 boost pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplx_3 boost pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplx_4 boost pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplx_5 boost pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplx_6 boost pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplx_7 boost pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplx_8 boost pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsw limit trip_n boost store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* schmitt trigger from DETECT to TRIP_N
* DETECT moves at nanoamps, so a plain inverter would pass its slow edge on to EN. xnfb
* snaps TRIP_N low once DETECT crosses. The pull-up side is fed by half a branch, so its
* crossover is at most that, and xnfb is long to bound the crossover of the other side.
* The pull-up switches are lvt, because a standard-vt pmos barely conducts at 0.9 V.
xpi1_1 pull1 pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi1_2 pull1 pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi1_3 pull1 pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi1_4 pull1 pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpi2 st_p detect pull1 store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi3 trip_n detect st_p store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni trip_n detect st_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xni2 st_n detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfb store trip_n st_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable driver, a nor of TRIP_N and REF_OFF from STORE
* lvt throughout, so that EN rises in about a microsecond into 1 pF. The pull-ups are
* narrow, because their gates load TRIP_N, which rises on half a branch. They are
* L = 2 um to cut their leakage while EN is held low, and the pull-downs are lvt so that
* they beat that leakage below 0.3 V of STORE, where no standard-vt device conducts.
xpe1 en_mid ref_off store store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe2 en trip_n en_mid store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xne en trip_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnclamp en ref_off vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold-off until the reference is ready and the ladder is fed
* REF_OFF is a nand of READY and gate_c, the top of the ladder. gate_c reaches a
* standard-vt threshold only once the feeds have headroom. The pull-downs are long, so
* that at fs and 70 C, where READY and gate_c follow STORE on leakage before the
* reference runs, the lvt pull-up still holds REF_OFF high.
xpoff ref_off ready store store sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoff2 ref_off gate_c store store sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff ref_off ready off1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff2 off1 gate_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
