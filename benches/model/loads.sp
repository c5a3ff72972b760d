* model loads: clamp, monitor and reference current against STORE

* clamp, DC through 100 ohm
vclamp clampsrc 0 dc 0
rclamp clampsrc clampst 100
xcl clampst 0 kk_clamp

* monitor and reference, STORE ramped 0 to 1.2 V in 20 ms through 1 kohm
vmon monsrc 0 pwl(0 0 20m 1.2)
rmon monsrc monst 1k
xref monst 0 pbias nbias ready kk_iref
xmon monst en 0 pbias nbias ready kk_monitor
cen en 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vclamp 0 1.3 10m
let iclamp = -i(vclamp)
wrdata loads_clamp.txt v(clampst) iclamp
tran 10u 20m 0 20u
let imon = -i(vmon)
wrdata loads_monitor.txt v(monst) imon v(en)
.endc
.end
