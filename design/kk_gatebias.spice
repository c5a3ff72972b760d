* kk_gatebias: AC coupling and pseudo-resistor bias of the switch gate

.subckt kk_gatebias sec g vss
* coupling cap, bottom plate on SEC, about a third of SEC on the gate
xcc g sec sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* gate pseudo-resistor, n-well on VSS
* Its p+ to n-well junction clamps the positive peaks of G near +0.5 V, so
* the gate rides down and the switch runs class C.
xmpg g vss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEC keeper, n-well on VSS
* Only a DC path. SEC is AC-coupled everywhere, so its level does not matter.
xmps sec vss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
