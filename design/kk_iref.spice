* kk_iref: self-cascode subthreshold current reference, about 3 nA a branch

.subckt kk_iref store vss pbias nbias ready

* pmos mirror
* Unit W/L = 2/16, shared with every pbias copy in kk_monitor. The narrow unit keeps V_SG
* near 0.1 V at fs and 70 C, where the lvt pmos is close to a depletion device, so the
* diode stays saturated, and an off unit leaks only about 0.16 nA there. A branch is
* eight units and the self-cascode gate four.
xpa_1 pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_2 pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_3 pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_4 pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_5 pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_6 pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_7 pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa_8 pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_1 nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_2 nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_3 nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_4 nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_5 nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_6 nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_7 nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_8 nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_1 scm_gate pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_2 scm_gate pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_3 scm_gate pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_4 scm_gate pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak-inversion pair
* Unit W/L = 8/8, 1:16 by count sets ptat near Ut*ln(16). The nbias copies in
* kk_monitor use the same unit.
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_1 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_2 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_3 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_4 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_5 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_6 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_7 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_8 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_9 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_10 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_11 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_12 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_13 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_14 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_15 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2_16 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* self-cascode
* Unit W/L = 0.84/20. The diode is four units in series and runs saturated, the
* triode device seven, both near moderate inversion. Their lengths set the current.
xn3_1 scm_gate scm_gate scm_mid1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3_2 scm_mid1 scm_gate scm_mid2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3_3 scm_mid2 scm_gate scm_mid3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3_4 scm_mid3 scm_gate ptat vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4_1 ptat scm_gate tri1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4_2 tri1 scm_gate tri2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4_3 tri2 scm_gate tri3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4_4 tri3 scm_gate tri4 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4_5 tri4 scm_gate tri5 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4_6 tri5 scm_gate tri6 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4_7 tri6 scm_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start-up
* While READY is low, KICK is high and xsu1 pulls pbias down, which turns on every branch.
* One mirror unit, xsu3, then charges READY and the kick stops. xsun is long and the MIM
* large, so the kick lasts until READY is well up and the reference settles from above,
* rather than into a slow climb from a few hundred picoamps. xsu1 is standard-vt with its
* gate at VSS once READY is up, so it leaks nothing into the running reference.
xsu1 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu3 ready pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsup kick ready store store sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsun kick ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsu ready vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
