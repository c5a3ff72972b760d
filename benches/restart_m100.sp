* restart_m100: -150 mV, 1 ms at 0 V, then -100 mV, 5 ms

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator, 10 ohm with 1 us edges
* The second step comes 1 ms after the input drops, while G still holds the
* class C bias of the first run.
.param vfirst=-0.15 vsecond=-0.1
vteg teg 0 pwl(0 0 10u 0 11u {vfirst} 2m {vfirst} 2.001m 0 3m 0 3.001m {vsecond})
rteg teg vin 10

xkk vin pri sec store en 0 komkick
xbrd vin pri sec store en 0 board

.save v(store) v(en) v(sec) v(xkk.g)
* G is held only by pseudo-resistors, so at the default reltol the solver's
* charge error alone moves its mean by up to 0.25 V a millisecond.
.option reltol=1e-4
.tran 0.1u 5m 0 0.227u

.meas tran g_at_step_v find v(xkk.g) at=3m
.include benches/parts/loop_raw.spice
.end
