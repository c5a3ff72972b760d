* kk_doubler stand-in: 1 uA/V^3 times SEC squared times STORE into STORE, 1 Gohm leak
.subckt kk_doubler sec p store vss
bpump vss store i = 1u * v(sec,vss) * v(sec,vss) * v(store,vss)
rleak store vss 1g
rp p vss 1meg
.ends

* the well PNP stand-in conducts nothing
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e
.ends
