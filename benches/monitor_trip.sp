* monitor_trip: monitor trip points on a STORE ramp slow through the trip window

* STORE through 1 kohm: 0 to 0.75 V in 10 ms, up to 1.05 V and back to 0.75 V at
* 5 mV/ms, then down to 0 V in 5 ms. The slow part brackets both trips, so they
* read the static thresholds and not EN's delay.
vsrc src 0 pwl(0 0 10m 0.75 70m 1.05 130m 0.75 135m 0)
rsrc src store 1k

xref store 0 pbias nbias ready kk_iref
xmon store en 0 pbias nbias ready kk_monitor
cen en 0 1p

.save v(store) v(en) v(margin) v(low)
.tran 20u 135m 0 50u

.include benches/parts/trip_meas.spice
.end
