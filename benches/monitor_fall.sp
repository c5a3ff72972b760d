* monitor_fall: EN released while STORE collapses at 1 V/ms and at 10 V/ms

* Two copies of the reference and the monitor, each with EN on 1 pF. STORE rises to
* 1.2 V in 2 ms and stays there until 4 ms, so EN is up, then falls to 0.3 V through
* 1 kohm, at 1 V/ms (10 uA out of 10 nF) on the first and at fast_slew V/ms on the second.
.param fast_slew=10
vslow src_slow 0 pwl(0 0 2m 1.2 4m 1.2 4.9m 0.3 5m 0.3)
rslow src_slow store 1k
xref store 0 pbias nbias ready kk_iref
xmon store en 0 pbias nbias ready kk_monitor
cen en 0 1p

vfast src_fast 0 pwl(0 0 2m 1.2 4m 1.2 {4m + 0.9m/fast_slew} 0.3 5m 0.3)
rfast src_fast store_fast 1k
xref_fast store_fast 0 pbias_fast nbias_fast ready_fast kk_iref
xmon_fast store_fast en_fast 0 pbias_fast nbias_fast ready_fast kk_monitor
cen_fast en_fast 0 1p

.save v(store) v(en) v(store_fast) v(en_fast) v(margin) v(margin_fast)
.tran 2u 5m 0 2u

.include benches/parts/fall_meas.spice
.end
