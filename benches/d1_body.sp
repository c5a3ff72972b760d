* d1_body: D1's source junction current at +150 mV, run with --schematic

.include benches/parts/pt_rosen.spice
.include benches/parts/board.spice
.include design/komkick.spice

* generator, 10 ohm with a 1 us edge
.param vstep=0.15
vteg teg 0 pwl(0 0 10u 0 11u {vstep})
rteg teg vin 10

xkk vin pri sec store en 0 komkick
xbrd vin pri sec store en 0 board

* D1's devices keep their names only in the schematic
.save v(store) @m.xkk.xcore.xdbl.xd1.msky130_fd_pr__nfet_g5v0d10v5[ibs]
+ @m.xkk.xcore.xdbl.xd1.msky130_fd_pr__nfet_g5v0d10v5[id]
.option reltol=1e-4
.tran 0.1u 8m 0 0.227u

* junction and channel over the last millisecond
* ibs flows from the body into the source on P, id from VSS into P through the channel.
.meas tran d1_body_avg avg @m.xkk.xcore.xdbl.xd1.msky130_fd_pr__nfet_g5v0d10v5[ibs] from=7m to=8m
.meas tran d1_body_peak max @m.xkk.xcore.xdbl.xd1.msky130_fd_pr__nfet_g5v0d10v5[ibs] from=7m to=8m
.meas tran d1_channel_avg avg @m.xkk.xcore.xdbl.xd1.msky130_fd_pr__nfet_g5v0d10v5[id] from=7m to=8m
.meas tran d1_body_avg_ua param='d1_body_avg*1e6'
.meas tran d1_body_peak_ua param='d1_body_peak*1e6'
.meas tran d1_share param='d1_body_avg/(d1_body_avg+d1_channel_avg)'
.meas tran store_8ms_v find v(store) at=8m
.end
