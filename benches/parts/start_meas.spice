* SEC swing early and late

* A ringing PT pumps STORE for milliseconds on its own, so a start is judged
* by whether the swing on SEC holds or grows.
.meas tran sec_early pp v(sec) from=0.5m to=1m
.meas tran sec_late pp v(sec) from=7.5m to=8m
.meas tran amp_ratio param='sec_late/sec_early'
.meas tran store_peak_v max v(store)
