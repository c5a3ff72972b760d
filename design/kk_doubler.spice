* kk_doubler: Dickson doubler from the PT secondary into STORE

.subckt kk_doubler sec p store vss
* pump capacitor, bottom plate on SEC, 16 units of 30 x 30 um, 28.6 pF
* Sixteen units keep 27 pC a cycle at fs and 70 C, where 14 gave 21.7 pC.
xcpump p sec sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* D1, VSS to P
xd1 vss vss p vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* D2, P to STORE, in an isolated p-well on P
* The body on P lowers the threshold while D2 conducts. A body on STORE would
* forward-bias the drain junction on every negative half-cycle of P.
* The well's vertical PNP is not drawn as a device, so it sits one level up.
* Two fingers with STORE on both outer diffusions and P on the shared one.
* STORE's n+ in the well on P is a diode in parallel with the channel, and
* its full area keeps the forward drop below the PNP's at fs and 70 C.
xd2 p p store p sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
.ends
