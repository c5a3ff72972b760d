* kk_iref: self-cascode subthreshold current reference, about 4 nA a branch

.subckt kk_iref store vss pbias nbias ready

* pmos mirror
* L = 8 um keeps the branch ratio within a few percent as STORE moves
xpa pbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb nbias pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half current into the self-cascode gate saves 2 nA
xpc scm_gate pbias store store sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak-inversion pair, 1:16 sets ptat near Ut*ln(16)
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 pbias nbias ptat vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* self-cascode
* The upper device (L = 40 um) runs saturated and the lower one (L = 72 um) in triode,
* both near moderate inversion. Their lengths set the current.
xn3a scm_gate scm_gate scm_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3b scm_mid scm_gate ptat vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4a ptat scm_gate tri1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4b tri1 scm_gate tri2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4c tri2 scm_gate tri3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4d tri3 scm_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* READY is held low by its capacitor until the mirror charges it to STORE, so the two
* kick devices only conduct before the reference runs. Both the pair and the self-cascode
* gate are kicked, because kicking nbias alone can leave the self-cascode off.
xsu1 nbias ready store store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 scm_gate ready store store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu3 ready pbias store store sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsu ready vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
