* monitor_trip: monitor trip points on a slow STORE ramp

* STORE 0 to 1.2 V and back in 40 ms, through 1 kohm
vsrc src 0 pwl(0 0 20m 1.2 40m 0)
rsrc src store 1k

xref store 0 pbias nbias ready kk_iref
xmon store en 0 pbias nbias ready kk_monitor
cen en 0 1p

* enable asserted above both 0.2 V and half of STORE
benable margin 0 v = v(en) - max(0.2, 0.5*v(store))
* EN while STORE is still below 0.8 V on the way up
blow low 0 v = v(store) < 0.8 ? v(en) : 0

.save v(store) v(en) v(margin) v(low)
.tran 10u 40m 0 20u

.meas tran trip_rise_v find v(store) when v(margin)=0 rise=1
.meas tran trip_fall_v find v(store) when v(margin)=0 fall=1
.meas tran hysteresis_v param='trip_rise_v-trip_fall_v'
.meas tran en_peak_low_v max v(low) from=0 to=20m
.end
