* kk_switch: native NMOS switch and feed resistor

.subckt kk_switch vin pri g vss
* feed resistor, 48 ohm/sq poly
xrfeed vin pri sky130_fd_pr__res_generic_po w=10 l=12.5
xmsw pri g vss vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 m=50
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
