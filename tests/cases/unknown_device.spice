* cell with a kit device that has no rating class
.subckt leaf in out vss
xhv in in out vss sky130_fd_pr__nfet_20v0 w=30 l=0.5
.ends
