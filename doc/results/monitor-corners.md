# Monitor and reference at the corners

Nominal figures of kk_iref and kk_monitor, with no mismatch, on the schematic (transistors with junction areas, no extracted layout). Each corner runs at its own temperature, and the typical corner is also run at both ends of the temperature range.

| Run | Rising trip (V) | Falling trip (V) | Hysteresis (mV) | EN peak below 0.8 V (V) | Current at 1.0 V (nA) | Reference branch at 10 ms (nA) | STORE at half the branch current (V) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 0.911 | 0.860 | 51.0 | 0.013 | 13.3 | 2.84 | 0.470 |
| ss_cold, 0 C | 0.916 | 0.854 | 62.2 | 0.005 | 9.5 | 2.04 | 0.542 |
| ff_hot, 70 C | 0.956 | 0.917 | 39.2 | 0.008 | 31.1 | 6.34 | 0.470 |
| tt, 0 C | 0.891 | 0.835 | 56.0 | 0.017 | 11.1 | 2.37 | 0.495 |
| tt, 70 C | 0.949 | 0.904 | 45.1 | 0.016 | 18.0 | 3.85 | 0.528 |

The columns are trip_rise_v, trip_fall_v, hysteresis_v and en_peak_low_v of monitor_trip, iq_na of monitor_iq, and iref_na and v_start_v of ref_startup. They come from these runs:

```
signoff sim signoff/komkick.toml monitor_trip monitor_iq ref_startup --corner C --samples 0
signoff sim signoff/komkick.toml monitor_trip monitor_iq ref_startup --corner tt --at temp=T --samples 0
```

with C in tt, ss_cold and ff_hot, and T in 0, 27 and 70. The rising trip is lowest at tt and 0 C and highest at ff_hot, and the falling trip is lowest at tt and 0 C, so those two runs set the margins to the specification's limits. The mismatch around these figures is in `doc/results/monitor-mismatch.md`.

With the whole IP, charge_p150 at tt gives t_enable_ms = 3.02 ms and store_at_enable_v = 0.988 V (`signoff sim signoff/komkick.toml charge_p150 --corner tt`, with the other blocks as they stood in the working tree). STORE passes 0.9 V at 2.66 ms. EN needs about 0.38 ms from 20 to 90 % of its swing on its branch-current pull-up (en_rise_us = 382), so it is asserted with STORE well above the trip.
