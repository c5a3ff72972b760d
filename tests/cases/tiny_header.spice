* Resistive stand-ins for two kit devices, so the tool's own plumbing can be
* run in a moment with exact node voltages. The kit itself is run by the benches.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 mult=1
rchannel d s 1k
rgate g b 1g
.ends
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
rjunction e b 1g
rcollector c b 1g
.ends
.temp 27
