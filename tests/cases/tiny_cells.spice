* divider whose STORE and middle node sit at half the input
.subckt divider in store vss
rtop in mid 1k
rbottom mid vss 1k
xm1 in mid store vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
rload store vss 1k
xq1 vss vss mid sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
.ends
