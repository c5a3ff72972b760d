* surplus: a load on STORE switched on after EN, 15 ms

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator, 10 ohm with a 1 us edge
.param vstep=0.15 iload=0 tload=14m
vteg teg 0 pwl(0 0 10u 0 11u {vstep})
rteg teg vin 10

xkk vin pri sec store en 0 komkick
xbrd vin pri sec store en 0 board

* load from STORE, on at tload with a 1 us edge
* It fades out below 50 mV, because a plain sink would drive STORE below VSS
* once the IP can no longer feed it.
bload store 0 i = {iload} * min(max((time - {tload}) / 1u, 0), 1) * min(max(v(store) / 0.05, 0), 1)

.save v(store) v(en) v(margin)
* G is held only by pseudo-resistors, so at the default reltol the solver's
* charge error alone moves its mean by up to 0.25 V a millisecond.
.option reltol=1e-4
.tran 0.1u 15m 0 0.227u

.include benches/parts/surplus_meas.spice
.end
