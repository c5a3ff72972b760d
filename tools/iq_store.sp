* iq_store: monitor and reference current against STORE, up and down

* STORE stepped 0 to 1.75 V and back in 50 mV steps through 100 ohm. Each
* step rises in 100 us and is held for 6 ms, because the reference takes
* milliseconds to settle near its start at 0.45 to 0.55 V. The plot takes the
* last third of every hold, and the figure here that of 1.0 V (step 20).
.param hold=6m edge=100u rungs=35 rung=0.05
bsrc src 0 v = {rung} * min(stair(time), 2*{rungs} - stair(time))
.func stair(t) {floor(t/hold) + min(1, (t - floor(t/hold)*hold)/edge)}
vsense src feed 0
rsrc feed store 100

xref store 0 pbias nbias ready kk_iref
xmon store en 0 pbias nbias ready kk_monitor
cen en 0 1p

.save v(store) v(en) i(vsense)
.tran 20u {2*rungs*hold} 0 20u

.control
run
write iq_store.raw v(store) v(en) i(vsense)
meas tran iq_1v0 avg i(vsense) from=118m to=120m
let iq_1v0_na = iq_1v0*1e9
print iq_1v0_na
quit
.endc
.end
