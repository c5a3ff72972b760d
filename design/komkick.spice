* komkick: the core and what its drawing does not hold

* komkick_core: the six leaves and the nets between them
* G is a port only so that the benches can probe it and load its wiring.
.subckt komkick_core vin pri g sec p store en vss
xsw  vin pri g vss kk_switch
xgb  sec g vss kk_gatebias
xdbl sec p store vss kk_doubler
xcl  store vss kk_clamp
xref store vss pbias nbias ready kk_iref
xmon store en vss pbias nbias ready kk_monitor
.ends

.subckt komkick vin pri sec store en vss
xcore vin pri g sec p store en vss komkick_core

* D2 well PNP: p-well emitter, deep n-well base, substrate collector
* Magic extracts no bipolar, so it stays out of the drawn doubler.
* About 250 um2 of well, scaled from the kit's 11.6 um2 device.
xq2 vss store p sky130_fd_pr__pnp_05v5_W3p40L3p40 m=22

* wiring between the blocks, as drawn in komkick_core
* Each value is the extracted core's capacitance on the net less that of the
* extracted leaves, rounded up. The routes out to the pads are not drawn.
cw_sec   sec   vss 10f
cw_pri   pri   vss 5f
cw_g     g     vss 6f
cw_store store vss 60f
cw_en    en    vss 2f
.ends
