* kk_clamp: two stacked diode-connected NMOS on STORE

.subckt kk_clamp store vss
* Both bodies on VSS, so no deep n-well. L = 0.26 um keeps the devices just
* inside the 0.25 to 0.5 um model bin, whose short end spreads least between
* ss_cold and ff_hot. W = 3.6 um centres the stack between STORE at 15 uA in
* ss_cold and leakage at 1.2 V in ff_hot.
xm1 store store mid vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.26
+ ad=1.044 as=1.044 pd=7.78 ps=7.78
xm2 mid mid vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.26
+ ad=1.044 as=1.044 pd=7.78 ps=7.78
.ends
