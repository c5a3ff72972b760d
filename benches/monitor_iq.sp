* monitor_iq: monitor and reference supply current at 1.0 V

* STORE to 1.0 V in 1 ms through 100 ohm, no other load
vsrc src 0 pwl(0 0 1m 1.0)
rsrc src store 100

xref store 0 pbias nbias ready kk_iref
xmon store en 0 pbias nbias ready kk_monitor
cen en 0 1p

.save v(store) v(en) i(vsrc)
.tran 10u 10m 0 20u

.include benches/parts/iq_meas.spice
.end
