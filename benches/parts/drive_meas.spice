* charge, enable and drive of a start-up

.include benches/parts/enable_meas.spice

* switch off below 1 mS, a twentieth of its conductance with the gate at rest
* A conductance and not a current, so that a current ringing through zero in a
* switch that is on does not read as off.
boff off 0 v = abs(-i(vteg) - i(vpt)) < 1m*abs(v(pri)) ? 1 : 0

* PT drive power, a node so that a deck run from .control can save it
bpower power 0 v = v(pri)*i(vpt)

* charging
.meas tran store_peak_v max v(store)
.meas tran t_store_0v9 when v(store)=0.9 rise=1
.meas tran t_store_0v9_ms param='t_store_0v9*1e3'

* enable
.meas tran t_enable when v(margin)=0 rise=1
.meas tran t_enable_ms param='t_enable*1e3'
.meas tran store_at_enable_v find v(store) when v(margin)=0 rise=1

* drive, over the last millisecond
.meas tran pt_power avg v(power) from=7m to=8m
.meas tran pt_power_uw param='pt_power*1e6'
.meas tran gate_mean_v avg v(xkk.g) from=7m to=8m
.meas tran off_fraction avg v(off) from=7m to=8m
