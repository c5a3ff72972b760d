* monitor_edge: EN's rising edge into 1 pF, STORE rising at 0.6 V/ms

* STORE 0 to 1.2 V in 2 ms through 1 kohm. The step is fine so that the edge,
* about a microsecond, is resolved.
vsrc src 0 pwl(0 0 2m 1.2 2.2m 1.2)
rsrc src store 1k

xref store 0 pbias nbias ready kk_iref
xmon store en 0 pbias nbias ready kk_monitor
cen en 0 1p

.save v(store) v(en) v(edge90)
.tran 0.2u 2.2m 0 0.2u

.include benches/parts/edge_meas.spice
.end
