* start_rs3k3: +200 mV open-circuit step behind 3.3 kohm, 8 ms

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator with a 1 us edge
.param vstep=0.2
vteg teg 0 pwl(0 0 10u 0 11u {vstep})
rteg teg vin 3.3k

xkk vin pri sec store en 0 komkick
xbrd vin pri sec store en 0 board

.save v(store) v(sec)
* G is held only by pseudo-resistors, so the default reltol lets it drift.
.option reltol=1e-4
.tran 0.1u 8m 0 0.227u

.include benches/parts/start_meas.spice
.end
