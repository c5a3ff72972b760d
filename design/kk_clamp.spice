* kk_clamp: two stacked diode-connected NMOS on STORE

.subckt kk_clamp store vss
* Both bodies on VSS, so no deep n-well. L = 0.26 um keeps the devices just
* inside the 0.25 to 0.5 um model bin, whose short end spreads least between
* the corners. W = 4.0 um holds STORE to 1.70 V at 15 uA at fs and 0 C, and
* leaks little enough at 1.2 V at sf and 70 C for the +150 mV start-up.
xm1 store store mid vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.26
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 mid mid vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.26
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
