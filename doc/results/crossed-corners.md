# Crossed corners

Written by `make crossed` at commit 4c9b4a8 with uncommitted changes. Every line is printed by `signoff sim tools/crossed_corners.toml BENCH --corner C -j 2`, one bench and corner a run, nominal and with no mismatch. The leaves are as `signoff/komkick.toml` has them, each one its drawn cell in `build/layout` extracted by Magic (kk_switch with resistance, the others with capacitance only). The locked corners tt, ss_cold and ff_hot are not run here.

| Corner | Process | Temperature | Resistors and capacitors |
|---|---|---|---|
| ss_hot | ss | 70 C | high |
| ff_cold | ff | 0 C | low |
| sf_cold | sf | 0 C | nominal |
| sf_hot | sf | 70 C | nominal |
| fs_cold | fs | 0 C | nominal |
| fs_hot | fs | 70 C | nominal |
| ss_rc_low | ss | 0 C | low |
| ff_rc_high | ff | 70 C | high |

The block benches run at every corner. Note that this PDK's sf files lower the NMOS thresholds, the native switch's included, and raise the PMOS ones in magnitude, and fs does the reverse, so sf is the corner with fast NMOS. Komkick has no supply pin, so the low supply is the smallest locked input, and charge_p100 and charge_m100 run at the hot corners where at least one device type is fast (sf_hot fs_hot ff_rc_high). Fast and hot with res and cap low at +/-100 mV is the locked ff_hot, which CI runs. The low end of STORE is inside the block benches, at 0.6 V in doubler_q and on the ramps from 0 V of ref_startup and monitor_trip.

Each figure is read against the rows that hold it at the locked corners:

| Figure | Row | Limit | Corners the row names |
|---|---|---|---|
| charge_p100.t_store_0v5_ms | charge_p100 (signoff/komkick.limits.toml) | at most 8 ms | every corner of its configuration |
| charge_m100.t_store_0v5_ms | charge_m100 (signoff/komkick.limits.toml) | at most 8 ms | every corner of its configuration |
| monitor_trip.trip_fall_v | enable_low_falling (signoff/komkick.limits.toml) | at least 0.8 V | tt, ss_cold, ff_hot |
| monitor_trip.trip_rise_v | monitor_trip (signoff/komkick.limits.toml) | 0.8 to 1.0 V | tt, ss_cold, ff_hot |
| monitor_iq.iq_na | monitor_iq (signoff/komkick.limits.toml) | at most 40 nA | tt |
| ref_startup.iref_na | ref_startup (signoff/komkick.limits.toml) | at least 1 nA | every corner of its configuration |
| monitor_trip.trip_rise_v | monitor_trip_temp (signoff/komkick.toml) | 0.8 to 1.0 V | tt at temp 0 and 70 |
| monitor_trip.trip_fall_v | enable_low_falling_temp (signoff/komkick.toml) | at least 0.8 V | tt at temp 0 and 70 |
| monitor_iq.iq_na | monitor_iq_all (signoff/komkick.toml) | at most 40 nA | every corner of its configuration |
| charge_p100.loop_deaths | charge_p100_deaths (signoff/komkick.toml) | at most 0 | every corner of its configuration |
| charge_m100.loop_deaths | charge_m100_deaths (signoff/komkick.toml) | at most 0 | every corner of its configuration |
| clamp_iv.store_15ua_v | clamp_store_15ua (signoff/kk_clamp.toml) | at most 1.7 V | every corner of its configuration |
| doubler_q.q_a35_s12_pc | doubler_charge (signoff/kk_doubler.toml) | at least 27 pC | every corner of its configuration |
| gate_rest.g_rest_mv | gate_rest (signoff/kk_gatebias.toml) | -50 to 50 mV | every corner of its configuration |
| ref_startup.iref_na | ref_startup (signoff/kk_iref.toml) | at least 1 nA | every corner of its configuration |
| monitor_trip.trip_rise_v | monitor_trip (signoff/kk_monitor.toml) | 0.8 to 1.0 V | every corner of its configuration |
| monitor_trip.trip_fall_v | enable_low_falling (signoff/kk_monitor.toml) | at least 0.8 V | every corner of its configuration |
| switch_dc.rfeed_ohm | switch_rfeed (signoff/kk_switch.toml) | 40 to 85 ohm | every corner of its configuration |

The lines as printed, a run each:

```
switch_dc ss_hot: ron_0=57.131, ron_p04=15.775, gm_0=0.0075691, vg_off=-0.38511, rfeed_ohm=56.376
switch_dc ff_cold: ron_0=38.377, ron_p04=10.734, gm_0=0.012736, vg_off=-0.34239, rfeed_ohm=41.69
switch_dc sf_cold: ron_0=31.95, ron_p04=10.742, gm_0=0.012403, vg_off=-0.35899, rfeed_ohm=46.93
switch_dc sf_hot: ron_0=26.582, ron_p04=12.768, gm_0=0.0083428, vg_off=-0.49495, rfeed_ohm=49.606
switch_dc fs_cold: ron_0=163.62, ron_p04=13.546, gm_0=0.0056528, vg_off=-0.23788, rfeed_ohm=46.93
switch_dc fs_hot: ron_0=69.072, ron_p04=15.829, gm_0=0.007237, vg_off=-0.3699, rfeed_ohm=49.606
switch_dc ss_rc_low: ron_0=110.63, ron_p04=13.439, gm_0=0.0074058, vg_off=-0.25571, rfeed_ohm=41.73
switch_dc ff_rc_high: ron_0=28.828, ron_p04=12.72, gm_0=0.0090467, vg_off=-0.48128, rfeed_ohm=56.32
gate_rest ss_hot: g_rest_mv=0.010622, g_full_mv=-179.39, g_after_mv=-181.45
gate_rest ff_cold: g_rest_mv=0.0022245, g_full_mv=-45.423, g_after_mv=-47.607
gate_rest sf_cold: g_rest_mv=0.0015903, g_full_mv=-13.358, g_after_mv=-14.237
gate_rest sf_hot: g_rest_mv=0.0083667, g_full_mv=-121.7, g_after_mv=-124.89
gate_rest fs_cold: g_rest_mv=0.0032764, g_full_mv=-106.67, g_after_mv=-109.33
gate_rest fs_hot: g_rest_mv=0.011949, g_full_mv=-200.15, g_after_mv=-197.76
gate_rest ss_rc_low: g_rest_mv=0.0015114, g_full_mv=-7.3776, g_after_mv=-7.9555
gate_rest ff_rc_high: g_rest_mv=0.013126, g_full_mv=-208.24, g_after_mv=-206.46
doubler_q ss_hot: q_a20_s06=1.0139e-10, q_a20_s06_pc=10.139, q_a20_s09=3.3674e-11, q_a20_s09_pc=3.3674, q_a20_s12=1.2204e-12, q_a20_s12_pc=0.12204, q_a30_s06=3.1124e-10, q_a30_s06_pc=31.124, q_a30_s09=2.4666e-10, q_a30_s09_pc=24.666, q_a30_s12=1.8194e-10, q_a30_s12_pc=18.194, q_a35_s06=4.1323e-10, q_a35_s06_pc=41.323, q_a35_s09=3.4928e-10, q_a35_s09_pc=34.928, q_a35_s12=2.8541e-10, q_a35_s12_pc=28.541, q_a40_s06=5.1388e-10, q_a40_s06_pc=51.388, q_a40_s09=4.5038e-10, q_a40_s09_pc=45.038, q_a40_s12=3.8707e-10, q_a40_s12_pc=38.707, qleak=-3.8673e-15, leak_na=0.077346
doubler_q ff_cold: q_a20_s06=8.5256e-11, q_a20_s06_pc=8.5256, q_a20_s09=1.6811e-11, q_a20_s09_pc=1.6811, q_a20_s12=3.5889e-13, q_a20_s12_pc=0.035889, q_a30_s06=3.1676e-10, q_a30_s06_pc=31.676, q_a30_s09=2.4563e-10, q_a30_s09_pc=24.563, q_a30_s12=1.7448e-10, q_a30_s12_pc=17.449, q_a35_s06=4.3266e-10, q_a35_s06_pc=43.266, q_a35_s09=3.6159e-10, q_a35_s09_pc=36.159, q_a35_s12=2.9054e-10, q_a35_s12_pc=29.054, q_a40_s06=5.4857e-10, q_a40_s06_pc=54.857, q_a40_s09=4.7756e-10, q_a40_s09_pc=47.756, q_a40_s12=4.0657e-10, q_a40_s12_pc=40.657, qleak=-2.0889e-15, leak_na=0.041777
doubler_q sf_cold: q_a20_s06=1.1524e-10, q_a20_s06_pc=11.524, q_a20_s09=3.5452e-11, q_a20_s09_pc=3.5452, q_a20_s12=9.6237e-13, q_a20_s12_pc=0.096237, q_a30_s06=3.7677e-10, q_a30_s06_pc=37.677, q_a30_s09=2.9637e-10, q_a30_s09_pc=29.637, q_a30_s12=2.1599e-10, q_a30_s12_pc=21.599, q_a35_s06=5.0797e-10, q_a35_s06_pc=50.797, q_a35_s09=4.2758e-10, q_a35_s09_pc=42.758, q_a35_s12=3.4722e-10, q_a35_s12_pc=34.722, q_a40_s06=6.3935e-10, q_a40_s06_pc=63.935, q_a40_s09=5.5896e-10, q_a40_s09_pc=55.896, q_a40_s12=4.7861e-10, q_a40_s12_pc=47.861, qleak=-2.2635e-15, leak_na=0.045271
doubler_q sf_hot: q_a20_s06=1.504e-10, q_a20_s06_pc=15.04, q_a20_s09=7.2829e-11, q_a20_s09_pc=7.2829, q_a20_s12=8.9331e-12, q_a20_s12_pc=0.89331, q_a30_s06=3.9753e-10, q_a30_s06_pc=39.753, q_a30_s09=3.2132e-10, q_a30_s09_pc=32.132, q_a30_s12=2.4502e-10, q_a30_s12_pc=24.502, q_a35_s06=5.1967e-10, q_a35_s06_pc=51.968, q_a35_s09=4.4392e-10, q_a35_s09_pc=44.392, q_a35_s12=3.6817e-10, q_a35_s12_pc=36.817, q_a40_s06=6.4086e-10, q_a40_s06_pc=64.086, q_a40_s09=5.655e-10, q_a40_s09_pc=56.55, q_a40_s12=4.9019e-10, q_a40_s12_pc=49.019, qleak=-1.9481e-14, leak_na=0.38962
doubler_q fs_cold: q_a20_s06=4.6534e-11, q_a20_s06_pc=4.6534, q_a20_s09=1.5834e-12, q_a20_s09_pc=0.15834, q_a20_s12=2.5752e-13, q_a20_s12_pc=0.025752, q_a30_s06=2.7687e-10, q_a30_s06_pc=27.688, q_a30_s09=2.0687e-10, q_a30_s09_pc=20.687, q_a30_s12=1.3648e-10, q_a30_s12_pc=13.648, q_a35_s06=3.886e-10, q_a35_s06_pc=38.86, q_a35_s09=3.194e-10, q_a35_s09_pc=31.939, q_a35_s12=2.501e-10, q_a35_s12_pc=25.01, q_a40_s06=4.9872e-10, q_a40_s06_pc=49.872, q_a40_s09=4.3009e-10, q_a40_s09_pc=43.009, q_a40_s12=3.6151e-10, q_a40_s12_pc=36.151, qleak=-2.012e-15, leak_na=0.04024
doubler_q fs_hot: q_a20_s06=7.5383e-11, q_a20_s06_pc=7.5383, q_a20_s09=2.3565e-11, q_a20_s09_pc=2.3565, q_a20_s12=6.551e-13, q_a20_s12_pc=0.06551, q_a30_s06=2.3671e-10, q_a30_s06_pc=23.671, q_a30_s09=1.869e-10, q_a30_s09_pc=18.69, q_a30_s12=1.3712e-10, q_a30_s12_pc=13.712, q_a35_s06=3.1542e-10, q_a35_s06_pc=31.542, q_a35_s09=2.6594e-10, q_a35_s09_pc=26.594, q_a35_s12=2.1664e-10, q_a35_s12_pc=21.664, q_a40_s06=3.9328e-10, q_a40_s06_pc=39.328, q_a40_s09=3.44e-10, q_a40_s09_pc=34.4, q_a40_s12=2.9496e-10, q_a40_s12_pc=29.496, qleak=-3.0612e-15, leak_na=0.061223
doubler_q ss_rc_low: q_a20_s06=5.7876e-11, q_a20_s06_pc=5.7876, q_a20_s09=3.9874e-12, q_a20_s09_pc=0.39874, q_a20_s12=2.3926e-13, q_a20_s12_pc=0.023926, q_a30_s06=2.7991e-10, q_a30_s06_pc=27.991, q_a30_s09=2.1194e-10, q_a30_s09_pc=21.193, q_a30_s12=1.4376e-10, q_a30_s12_pc=14.376, q_a35_s06=3.8935e-10, q_a35_s06_pc=38.935, q_a35_s09=3.2184e-10, q_a35_s09_pc=32.184, q_a35_s12=2.5427e-10, q_a35_s12_pc=25.427, q_a40_s06=4.9785e-10, q_a40_s06_pc=49.785, q_a40_s09=4.3071e-10, q_a40_s09_pc=43.071, q_a40_s12=3.636e-10, q_a40_s12_pc=36.36, qleak=-2.0193e-15, leak_na=0.040386
doubler_q ff_rc_high: q_a20_s06=1.3863e-10, q_a20_s06_pc=13.863, q_a20_s09=5.7513e-11, q_a20_s09_pc=5.7513, q_a20_s12=4.0075e-12, q_a20_s12_pc=0.40075, q_a30_s06=3.9267e-10, q_a30_s06_pc=39.267, q_a30_s09=3.1458e-10, q_a30_s09_pc=31.458, q_a30_s12=2.3627e-10, q_a30_s12_pc=23.627, q_a35_s06=5.1651e-10, q_a35_s06_pc=51.651, q_a35_s09=4.3923e-10, q_a35_s09_pc=43.924, q_a35_s12=3.6195e-10, q_a35_s12_pc=36.195, q_a40_s06=6.3863e-10, q_a40_s06_pc=63.863, q_a40_s09=5.62e-10, q_a40_s09_pc=56.2, q_a40_s12=4.8548e-10, q_a40_s12_pc=48.548, qleak=-9.1432e-15, leak_na=0.18286
clamp_iv ss_hot: i_1v0_ua=0.052261, i_1v2_ua=0.39652, i_1v5_ua=6.419, i_1v7_ua=27.246, store_1ua_v=1.2882, store_5ua_v=1.4689, store_10ua_v=1.5538, store_15ua_v=1.6084
clamp_iv ff_cold: i_1v0_ua=0.014565, i_1v2_ua=0.19266, i_1v5_ua=5.9533, i_1v7_ua=32.083, store_1ua_v=1.3308, store_5ua_v=1.4814, store_10ua_v=1.553, store_15ua_v=1.599
clamp_iv sf_cold: i_1v0_ua=0.025362, i_1v2_ua=0.32095, i_1v5_ua=8.7151, i_1v7_ua=40.146, store_1ua_v=1.29, store_5ua_v=1.4416, store_10ua_v=1.5141, store_15ua_v=1.561
clamp_iv sf_hot: i_1v0_ua=0.17063, i_1v2_ua=1.211, i_1v5_ua=15.86, i_1v7_ua=51.743, store_1ua_v=1.1736, store_5ua_v=1.3534, store_10ua_v=1.4377, store_15ua_v=1.4916
clamp_iv fs_cold: i_1v0_ua=0.003201, i_1v2_ua=0.04578, i_1v5_ua=1.7829, i_1v7_ua=13.309, store_1ua_v=1.4429, store_5ua_v=1.5945, store_10ua_v=1.6668, store_15ua_v=1.7135
clamp_iv fs_hot: i_1v0_ua=0.034371, i_1v2_ua=0.26712, i_1v5_ua=4.61, i_1v7_ua=21.758, store_1ua_v=1.3275, store_5ua_v=1.5076, store_10ua_v=1.5917, store_15ua_v=1.6455
clamp_iv ss_rc_low: i_1v0_ua=0.005528, i_1v2_ua=0.077038, i_1v5_ua=2.7356, i_1v7_ua=17.936, store_1ua_v=1.4037, store_5ua_v=1.5562, store_10ua_v=1.6294, store_15ua_v=1.6769
clamp_iv ff_rc_high: i_1v0_ua=0.11188, i_1v2_ua=0.8168, i_1v5_ua=11.878, i_1v7_ua=43.516, store_1ua_v=1.2145, store_5ua_v=1.3937, store_10ua_v=1.4771, store_15ua_v=1.5303
ref_startup ss_hot: iref_a=3.1467e-09, iref_na=3.1467, v_start_v=0.47846
ref_startup ff_cold: iref_a=2.8088e-09, iref_na=2.8088, v_start_v=0.46243
ref_startup sf_cold: iref_a=2.1678e-09, iref_na=2.1678, v_start_v=0.59956
ref_startup sf_hot: iref_a=3.3224e-09, iref_na=3.3224, v_start_v=0.45634
ref_startup fs_cold: iref_a=2.9805e-09, iref_na=2.9805, v_start_v=0.51143
ref_startup fs_hot: iref_a=1.0095e-08, iref_na=10.095, v_start_v=0.47124
ref_startup ss_rc_low: iref_a=2.0371e-09, iref_na=2.0371, v_start_v=0.56215
ref_startup ff_rc_high: iref_a=6.3359e-09, iref_na=6.3359, v_start_v=0.46963
monitor_trip ss_hot: trip_rise_v=0.97707, trip_fall_v=0.91077, hysteresis_v=0.066294, en_peak_low_v=0.0050024
monitor_trip ff_cold: trip_rise_v=0.87544, trip_fall_v=0.8075, hysteresis_v=0.067938, en_peak_low_v=0.017696
monitor_trip sf_cold: trip_rise_v=0.87071, trip_fall_v=0.78721, hysteresis_v=0.083507, en_peak_low_v=0.003991
monitor_trip sf_hot: trip_rise_v=0.90468, trip_fall_v=0.84, hysteresis_v=0.064683, en_peak_low_v=0.0026959
monitor_trip fs_cold: trip_rise_v=0.95146, trip_fall_v=0.88683, hysteresis_v=0.064633, en_peak_low_v=0.018699
monitor_trip fs_hot: trip_rise_v=1.0585, trip_fall_v=1.0211, hysteresis_v=0.03738, en_peak_low_v=0.019094
monitor_trip ss_rc_low: trip_rise_v=0.9258, trip_fall_v=0.84118, hysteresis_v=0.084619, en_peak_low_v=0.0037978
monitor_trip ff_rc_high: trip_rise_v=0.95738, trip_fall_v=0.91079, hysteresis_v=0.046588, en_peak_low_v=0.008354
monitor_iq ss_hot: istore=-1.4327e-08, iq_na=14.327, en_v=0.98971
monitor_iq ff_cold: istore=-1.3193e-08, iq_na=13.193, en_v=0.99121
monitor_iq sf_cold: istore=-1.0145e-08, iq_na=10.145, en_v=0.99108
monitor_iq sf_hot: istore=-1.5602e-08, iq_na=15.602, en_v=0.98947
monitor_iq fs_cold: istore=-1.4082e-08, iq_na=14.082, en_v=0.99109
monitor_iq fs_hot: istore=-4.3147e-08, iq_na=43.147, en_v=2.3792e-08
monitor_iq ss_rc_low: istore=-9.5113e-09, iq_na=9.5113, en_v=0.99136
monitor_iq ff_rc_high: istore=-3.1091e-08, iq_na=31.091, en_v=0.98777
charge_p100 sf_hot: t_store_0v5=0.0021492, t_store_0v5_ms=2.1492, store_peak_v=1.2172, loop_deaths=0, gate_mean_v=-0.24173
charge_p100 fs_hot: t_store_0v5=0.0033004, t_store_0v5_ms=3.3004, store_peak_v=0.98446, loop_deaths=0, gate_mean_v=-0.24132
charge_p100 ff_rc_high: t_store_0v5=0.0025232, t_store_0v5_ms=2.5231, store_peak_v=1.1808, loop_deaths=0, gate_mean_v=-0.2466
charge_m100 sf_hot: t_store_0v5=0.0021705, t_store_0v5_ms=2.1705, store_peak_v=1.1987, loop_deaths=0, gate_mean_v=-0.23318
charge_m100 fs_hot: t_store_0v5=0.0040069, t_store_0v5_ms=4.0069, store_peak_v=0.86646, loop_deaths=0, gate_mean_v=-0.20809
charge_m100 ff_rc_high: t_store_0v5=0.0027175, t_store_0v5_ms=2.7175, store_peak_v=1.1306, loop_deaths=0, gate_mean_v=-0.23026
```
