* kk_gatebias: AC coupling, two-sided pseudo-resistor bias and DC restore of the switch gate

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

* DC restore, sources and n-well on X, gates on VP
* Two mirror outputs in anti-series between VSS and G. Whichever has X as its
* source limits the current to twenty times xmc's, in either direction, so G
* sees a current of a few nanoamps that saturates beyond 0.1 V, and no diode
* to either rail. X follows the higher of G and VSS, so its n-well never
* forward-biases to the substrate, and G touches only p+ in that well.
* Long, so that their gates hold VP after the swing stops (C_N below).
xmr1 vss vp x x sky130_fd_pr__pfet_01v8_lvt w=10 l=15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr2 g vp x x sky130_fd_pr__pfet_01v8_lvt w=10 l=15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* restore reference, diode-connected from X
* It carries the pump's current while SEC swings. Once the swing stops it
* discharges the gates on VP (C_N) itself, so its current falls as
* C_N n kT/q / t, which no threshold sets, and the outputs follow at twenty
* times that. A ratio of 10 with a 2 by 2 um C_p left G 160 mV low 1 ms after
* the block bench's swing at sf_cold on the extracted cell.
xmc vp vp x x sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58

* pump from SEC into VP
* xmd's channel pulls VP down on SEC's falls, and its drain junction in the
* n-well on VSS returns Y above about +0.6 V on the rises. A small swing on
* SEC moves Y through neither threshold, so the restore is off there. C_p is
* sized against Y's wiring (about 10 fF), because 2 by 2 um left G 28 mV low
* at sf_cold. xmd is a 5 V device, because its n-well on VSS may not touch
* the restore's on X, and so it stands in the row of the other 5 V devices.
xcp y sec sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmd y y vp vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
