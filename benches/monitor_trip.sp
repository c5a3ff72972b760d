* monitor_trip: monitor trip points on a slow STORE ramp

* STORE 0 to 1.2 V and back in 40 ms, through 1 kohm
vsrc src 0 pwl(0 0 20m 1.2 40m 0)
rsrc src store 1k

xref store 0 pbias nbias ready kk_iref
xmon store en 0 pbias nbias ready kk_monitor
cen en 0 1p

.save v(store) v(en) v(margin) v(low)
.tran 10u 40m 0 20u

.include benches/parts/trip_meas.spice
.end
