* kk_clamp: two stacked diode-connected devices on STORE

.subckt kk_clamp store vss
xm1 store store mid vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 mid mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
