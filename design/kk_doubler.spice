* kk_doubler: Dickson doubler from the PT secondary into STORE

.subckt kk_doubler sec p store vss
* pump capacitor, bottom plate on SEC, 14 units of 30 x 30 um, 25 pF
xcpump p sec sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14

* D1, VSS to P
xd1 vss vss p vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* D2, P to STORE, in an isolated p-well on P
* The body on P lowers the threshold while D2 conducts. A body on STORE would
* forward-bias the drain junction on every negative half-cycle of P.
* The well's vertical PNP is not drawn as a device, so it sits one level up.
xd2 p p store p sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
