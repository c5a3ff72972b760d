* charge_p150: +150 mV step into Komkick, 8 ms

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator, 10 ohm with a 1 us edge
.param vstep=0.15
vteg teg 0 pwl(0 0 10u 0 11u {vstep})
rteg teg vin 10

xkk vin pri sec store en 0 komkick
vpt pri prib 0
xbrd prib sec store en 0 board

* enable asserted above both 0.2 V and half of STORE
benable margin 0 v = v(en) - max(0.2, 0.5*v(store))
* switch off below 5 % of its full feed current
boff off 0 v = abs(-i(vteg) - i(vpt)) < 0.05*abs({vstep})/70 ? 1 : 0

.save v(store) v(en) v(sec) v(pri) v(xkk.g) v(margin) v(off) i(vteg) i(vpt)
.tran 0.1u 8m 0 0.227u

* charging
.meas tran store_peak_v max v(store)
.meas tran t_store_0v9 when v(store)=0.9 rise=1
.meas tran t_store_0v9_ms param='t_store_0v9*1e3'

* enable
.meas tran t_enable when v(margin)=0 rise=1
.meas tran t_enable_ms param='t_enable*1e3'
.meas tran store_at_enable_v find v(store) when v(margin)=0 rise=1

* drive, over the last millisecond
.meas tran pt_power avg par('v(pri)*i(vpt)') from=7m to=8m
.meas tran pt_power_uw param='pt_power*1e6'
.meas tran gate_mean_v avg v(xkk.g) from=7m to=8m
.meas tran off_fraction avg v(off) from=7m to=8m
.end
