* kk_gatebias: AC coupling and pseudo-resistor bias of the switch gate

.subckt kk_gatebias sec g vss
* coupling cap, bottom plate on SEC
* 0.8 pF against about 2.5 pF of switch gate gives the gate roughly a third
* of SEC while the switch conducts and most of it while it is off.
xcc g sec sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate pseudo-resistor, diode-connected, n-well on VSS
* Its p+ to n-well junction clamps the gate near +0.5 V and its channel holds
* it above about -0.6 V. Bounded both ways, the gate's self-bias can never
* sink far enough to hold the switch off, so the loop can't squegg.
xmpg g g vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* SEC keeper, off PMOS, n-well on VSS
* Only a DC path for SEC. It clamps SEC's positive peaks, which the gate
* network above absorbs.
xmps sec vss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
