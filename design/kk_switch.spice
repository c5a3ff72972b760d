* kk_switch: native NMOS switch and feed resistor

.subckt kk_switch vin pri g vss
* feed, 48 ohm of unsalicided poly with its heads
* The model counts the body alone, 42 ohm here. Each head, 1.6 um of poly and
* three contact rows, extracts at 2.9 ohm, so the body is 0.875 square.
xrfeed vin pri sky130_fd_pr__res_generic_po w=40 l=35

* native switch, 15 fingers of 20 um
* L = 0.5 um exactly. From 0.6 um the native threshold turns positive.
* 300 um keeps r_on at zero gate bias near R_feed (27 to 108 ohm over the
* corners) and the gate near 0.8 pF, so the coupling cap swings it well
* past threshold. A wider switch starved the loop at ff_hot.
xmsw pri g vss vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 m=15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
