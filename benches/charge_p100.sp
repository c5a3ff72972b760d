* charge_p100: +100 mV step into Komkick, 8 ms

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator, 10 ohm with a 1 us edge
.param vstep=0.1
vteg teg 0 pwl(0 0 10u 0 11u {vstep})
rteg teg vin 10

xkk vin pri sec store en 0 komkick
xbrd vin pri sec store en 0 board

.save v(store) v(en) v(sec) v(xkk.g)
* G is held only by pseudo-resistors, so at the default reltol the solver's
* charge error alone moves its mean by up to 0.25 V a millisecond.
.option reltol=1e-4
.tran 0.1u 8m 0 0.227u

.include benches/parts/charge_meas.spice
.include benches/parts/loop_raw.spice
.end
