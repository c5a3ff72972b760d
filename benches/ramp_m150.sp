* ramp_m150: 0 to -150 mV over 50 ms into Komkick, to 2 ms past enable or 60 ms

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator, 10 ohm, ramped as it warms
.param vend=-0.15
vteg teg tn pwl(0 0 50m {vend})
rteg teg vin 10

* thermal noise that seeds the loop, 1.25 nV/rtHz white to 500 kHz
* An estimate from .noise, drawn with the run's fixed seed: pri_noise refers
* the noise of the generator, R_feed and the switch to the generator terminal,
* 1.16 to 1.53 nV/rtHz over the corners and 1.33 at tt.
vseed tn 0 trrandom(2 1u 0 0.884u 0)

xkk vin pri sec store en 0 komkick
xbrd vin pri sec store en 0 board

.save v(store) v(en) v(sec) v(xkk.g) v(margin)
* G is held only by pseudo-resistors, so at the default reltol the solver's
* charge error alone moves its mean by up to 0.25 V a millisecond.
.option reltol=1e-4
.tran 0.1u 60m 0 0.227u

.include benches/parts/ramp_meas.spice
.end
