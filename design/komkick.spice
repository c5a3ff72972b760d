* komkick: top level with estimated wire loads

.subckt komkick vin pri sec store en vss
xsw  vin pri g vss kk_switch
xgb  sec g vss kk_gatebias
xdbl sec store vss kk_doubler
xcl  store vss kk_clamp
xref store vss pbias nbias ready kk_iref
xmon store en vss pbias nbias ready kk_monitor

* estimated wire loads
* MIM bottom plates are on SEC, about 0.1 of the plate capacitance.
cw_sec   sec   vss 3p
cw_pri   pri   vss 0.3p
cw_g     g     vss 0.1p
cw_store store vss 0.3p
cw_en    en    vss 20f
.ends
