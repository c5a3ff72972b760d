* charge_p150: +150 mV step into Komkick, 8 ms

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator, 10 ohm with a 1 us edge
.param vstep=0.15
vteg teg 0 pwl(0 0 10u 0 11u {vstep})
rteg teg vin 10

xkk vin pri sec store en 0 komkick
xbrd pri sec store en 0 board

.save v(store) v(en) v(sec) v(vin) v(pri) v(xkk.g) i(vteg) i(xbrd.vpri)
.tran 0.1u 8m 0 0.227u

.meas tran store_peak_v max v(store)
.meas tran t_store_0v9 when v(store)=0.9 rise=1
.end
