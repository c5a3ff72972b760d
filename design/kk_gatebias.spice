* kk_gatebias: AC coupling and two-sided pseudo-resistor bias of the switch gate

.subckt kk_gatebias sec g vss
* coupling cap, bottom plate on SEC
* 0.8 pF against about 2.5 pF of switch gate gives the gate roughly a third
* of SEC while the switch conducts and most of it while it is off.
xcc g sec sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pull-up, diode-connected, n-well on VSS
* Its channel holds G above about -1.2 V, so the class C bias can't sink far
* enough to hold the switch off. Long and narrow to keep that floor low.
xmpg g g vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down, gate and drain on VSS, n-well on VSS
* The mirror of xmpg. With G as its source the n-well forward-biases the body,
* so it leaks from about +0.2 V and clamps G's positive peaks near +0.6 V.
* Without it only femtoamps hold G near 0 V at small swing, and G drifts up
* until the switch stays on. Wide and short so that it wins over xmpg at
* every corner: G's mean then sits at 0 to -0.1 V at small swing and near
* -0.26 V at full swing, which sets the class C off window.
xmpb vss vss g vss sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* SEC keeper, off PMOS, n-well on VSS
* Only a DC path for SEC. It clamps SEC's positive peaks, which the gate
* network above absorbs.
xmps sec vss vss vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
