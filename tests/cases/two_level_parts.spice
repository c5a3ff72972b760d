* pair of leaves, with a stale copy of the leaf that the cells replace
.subckt pair a b vss params: scale=1
xleft a mid vss leaf
xright mid b vss leaf
.ends pair

.subckt leaf in out vss
xstale in out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
