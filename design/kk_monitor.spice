* kk_monitor: storage-node monitor, rising trip 0.9 V with about 100 mV of hysteresis

.subckt kk_monitor store en vss pbias nbias ready

* ptat ladder
* Three self-cascode rungs in weak inversion. Each rung adds Ut*ln(1 + S1/S2*I2/I1),
* which tracks temperature and not process. Rung currents are half of a reference branch.
xpl1 gate1 pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl2 gate2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl3 gate3 pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1a gate1 gate1 tap1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2a tap1 gate1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm1b gate2 gate2 tap2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b tap2 gate2 tap1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26
* top rung is the small one, about 100 mV, so that shorting it gives the hysteresis
xm1c gate3 gate3 tap3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c tap3 gate3 tap2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hysteresis
xhy tap3 en tap2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense device, the one V_GS in the threshold
* It sits in an isolated p-well (deep n-well) with its body on tap3, so the ladder adds
* to its V_GS without body effect. Three in series make L = 30 um for a higher V_GS.
xms1 sense store ms1 tap3 sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 ms1 store ms2 tap3 sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3 ms2 store tap3 tap3 sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current comparator
* The limit mirror caps the sense current at one reference branch above the trip.
* The copy drives DETECT against a quarter-branch sink, so DETECT swings rail to rail.
xplim limit pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd sense sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcp detect sense limit store sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndet detect nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* starved inverter
xpi1 pull1 pbias store store sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2 trip_n detect pull1 store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni trip_n detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable driver
* EN is pulled up only through a mirror of the reference, and a quarter-branch sink
* always pulls it down, so it cannot rise while the reference is off.
xpe1 pull2 pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpe2 en trip_n pull2 store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xne en trip_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnsink en nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold-off until the reference is ready
* READY is low until the reference runs, so REF_OFF clamps EN. Once READY reaches STORE
* the pull-up is off and the sink holds REF_OFF at ground with no static current.
xpoff ref_off ready store store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnoff ref_off nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnclamp en ref_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
