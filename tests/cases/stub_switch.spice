* kk_switch stand-in: 50 ohm feed, switch conductance 1 uS plus 20 mS per volt above -0.5 V
.subckt kk_switch vin pri g vss
rfeed vin pri 50
bsw pri vss i = v(pri,vss) * (1u + 0.02 * max(v(g,vss) + 0.5, 0))
.ends
