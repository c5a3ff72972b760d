* kk_switch stand-in with its feed open
.subckt kk_switch vin pri g vss
rfeed vin open 50
bsw pri vss i = v(pri,vss) * (1u + 0.02 * max(v(g,vss) + 0.5, 0))
.ends
