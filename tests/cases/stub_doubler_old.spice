* kk_doubler stand-in with the ports of the first build, no P
.subckt kk_doubler sec store vss
bpump vss store i = 1u * v(sec,vss) * v(sec,vss) * v(store,vss)
.ends

* the well PNP stand-in conducts nothing
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e
.ends
