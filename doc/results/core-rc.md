# Whole core extracted with resistance

Written by `make core-rc-record`, which `make core-rc` calls after its run, from a run at commit 2609bf1. The run is `signoff sim tools/core_rc.toml charge_p150 --corner tt`: the +150 mV start-up on komkick_core extracted by Magic with resistance and capacitance, its wiring and R_feed's contact heads included, wrapped by `komkick` with D2's well PNP. It is too long for CI, and only tt was run. The row is the enable time of `signoff/komkick_core.toml`, at most 8 ms.

```
charge_p150 tt: store_peak_v=1.3961, t_store_0v9=0.0026432, t_store_0v9_ms=2.6432, t_enable=0.0030383, t_enable_ms=3.0383, store_at_enable_v=1.0023, pt_power=7.426e-06, pt_power_uw=7.426, gate_mean_v=-0.25608, off_fraction=0.50493, en_t20=0.0028917, en_t90=0.0032645, en_rise_us=372.79
row enable_time, met: 3.03833 ms (at most 8) at tt
```
