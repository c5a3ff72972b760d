* gate_rest: gate bias alone, G's level at small swing and after a full swing

* 2.5 pF stands in for the switch gate
xgb sec g 0 kk_gatebias
cg g 0 2.5p

* SEC at 20 mV peak to peak for 5 ms, 4 V for 1 ms, then still for 4 ms
* Every segment holds whole periods of 110 kHz, so SEC steps nowhere.
bsec sec 0 v = sin(2*3.14159265*110k*time) * (time < 5m ? 0.01 : (time < 6m ? 2 : 0))

.save v(g) v(sec)
* G is held only by pseudo-resistors, so the default reltol lets it drift.
.option reltol=1e-4
.tran 0.1u 10m 0 0.227u

.control
set num_threads=1
run
let g_mv = v(g) * 1000
meas tran g_rest_mv avg g_mv from=4.5m to=5m
meas tran g_full_mv avg g_mv from=5.8m to=6m
meas tran g_after_1ms_mv find g_mv at=7m
meas tran g_after_mv find g_mv at=10m
.endc
.end
