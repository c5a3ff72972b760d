* inject_trip: monitor rising trip while one node loses a set current to the substrate

* STORE 0 to 1.2 V in 20 ms, through 1 kohm
vsrc src 0 pwl(0 0 20m 1.2)
rsrc src store 1k

xref store 0 pbias nbias ready kk_iref
xmon store en 0 pbias nbias ready kk_monitor
cen en 0 1p

* electrons that an n-region collects leave its node, so the current is a sink
.param iinj=0
iinj victim 0 {iinj}

.save v(store) v(en) v(margin) v(low)
.tran 10u 20m 0 20u

.include benches/parts/enable_meas.spice
blow low 0 v = v(store) < 0.8 ? v(en) : 0
.meas tran trip_rise_v find v(store) when v(margin)=0 rise=1
.meas tran en_peak_low_v max v(low)
.end
