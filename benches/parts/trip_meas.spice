* monitor trip points on a STORE ramp that peaks at 70 ms

.include benches/parts/enable_meas.spice

* EN while STORE is still below 0.8 V on the way up
blow low 0 v = v(store) < 0.8 ? v(en) : 0

.meas tran trip_rise_v find v(store) when v(margin)=0 rise=1
.meas tran trip_fall_v find v(store) when v(margin)=0 fall=1
.meas tran hysteresis_v param='trip_rise_v-trip_fall_v'
.meas tran en_peak_low_v max v(low) from=0 to=70m
