* model startup: Komkick from a step to STORE at 0.9 V, for the model's comparison

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator, 10 ohm with a 1 us edge
.param vstep=0.15
vteg teg 0 pwl(0 0 10u 0 11u {vstep})
rteg teg vin 10

xkk vin pri sec store en 0 komkick
xbrd vin pri sec store en 0 board

* G is held only by pseudo-resistors, so at the default reltol the solver's
* charge error alone moves its mean by up to 0.25 V a millisecond.
.option reltol=1e-4

.control
set num_threads=1
save v(sec) v(pri) v(store) v(xkk.g)
stop when v(store) > 0.92
tran 0.1u 8m 0 0.227u
write startup.raw v(sec) v(pri) v(store) v(xkk.g)
.endc
.end
