* SEC swing early and late

* A ringing PT pumps STORE for milliseconds on its own, so a start is judged
* by whether the swing on SEC holds or grows. A late swing below the doubler's
* two drops (about 1.15 V peak to peak with STORE at 0 V) charges nothing, so
* it counts as zero.
.meas tran sec_early pp v(sec) from=0.5m to=1m
.meas tran sec_late pp v(sec) from=7.5m to=8m
.meas tran sec_late_pumping param='sec_late > 1.15 ? sec_late : 0'
.meas tran amp_ratio param='sec_late_pumping/sec_early'
.meas tran store_peak_v max v(store)
