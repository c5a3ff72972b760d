* leaf cell as the sign-off flow hands it over
.subckt leaf in out vss
XM1 in in inner vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
* a comment between a line and its continuation
+ ad=0.29 as=0.29
+ pd=2.58 ps=2.58 m=2
rdeg inner out {1k * 2}
xq1 vss out in sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2
xc1 out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends leaf
