# Substrate injection

Written by `make substrate` at commit dc5cd06 with uncommitted changes. D1's figures come from `signoff sim signoff/komkick.toml d1_body --corner C --schematic` (schematic), and the sinks from `signoff sim signoff/komkick.toml inject --corner C` (the drawn reference and monitor, extracted), as printed.

```
d1_body tt: d1_body_avg=5.3058e-07, d1_body_peak=5.3735e-06, d1_channel_avg=1.6136e-06, d1_body_avg_ua=0.53058, d1_body_peak_ua=5.3735, d1_share=0.24745, store_8ms_v=1.392
inject tt: trip_rise_v=0.91838, inj_detect_na=0.1981, inj_ref_off_na=1000, inj_sense_na=0.15963, inj_trip_n_na=0.074989, inj_en_na=1.114, inj_least_na=0.074989
d1_body ss_cold: d1_body_avg=4.4831e-07, d1_body_peak=4.6409e-06, d1_channel_avg=1.6511e-06, d1_body_avg_ua=0.44831, d1_body_peak_ua=4.6409, d1_share=0.21355, store_8ms_v=1.4704
inject ss_cold: trip_rise_v=0.9258, inj_detect_na=0.15125, inj_ref_off_na=1000, inj_sense_na=0.12188, inj_trip_n_na=0.079148, inj_en_na=0.68539, inj_least_na=0.079148
d1_body ff_hot: d1_body_avg=8.2096e-07, d1_body_peak=6.7672e-06, d1_channel_avg=1.334e-06, d1_body_avg_ua=0.82096, d1_body_peak_ua=6.7672, d1_share=0.38096, store_8ms_v=1.2868
inject ff_hot: trip_rise_v=0.95733, inj_detect_na=0.37855, inj_ref_off_na=1000, inj_sense_na=0.32197, inj_trip_n_na=0.1433, inj_en_na=3.1059, inj_least_na=0.1433
```
