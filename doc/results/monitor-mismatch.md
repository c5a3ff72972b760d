# Monitor trip points over mismatch

Each row is 200 mismatch samples of the monitor_trip testbench on the drawn reference and monitor (their layouts, extracted with capacitance, as tools/mismatch.toml lists them), run through signoff so that every sample uses signoff's own mismatch draw. The specification holds every rising trip within 0.8 to 1.0 V and every falling trip at or above 0.8 V.

Command: `python3 tools/mismatch.py --samples 200 --no-run`

Commit: 2f50ac0

| Run | Rising mean (V) | Rising sigma (mV) | Rising least (V) | Rising greatest (V) | Falling mean (V) | Falling sigma (mV) | Falling least (V) | Falling greatest (V) | EN never rises | Outside the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.899 | 10.0 | 0.866 | 0.931 | 0.853 | 9.2 | 0.823 | 0.882 | 0 | 0 |
| ss_cold | 0.915 | 13.0 | 0.871 | 0.958 | 0.858 | 10.4 | 0.824 | 0.892 | 0 | 0 |
| ff_hot | 0.923 | 9.0 | 0.894 | 0.950 | 0.871 | 8.3 | 0.845 | 0.897 | 0 | 0 |
| tt at 0 C | 0.877 | 10.6 | 0.842 | 0.912 | 0.833 | 9.6 | 0.801 | 0.864 | 0 | 0 |
| tt at 70 C | 0.937 | 9.5 | 0.905 | 0.965 | 0.886 | 8.8 | 0.858 | 0.914 | 0 | 0 |
| ss_hot | 0.956 | 10.1 | 0.923 | 0.988 | 0.905 | 9.2 | 0.877 | 0.935 | 0 | 0 |
| ff_cold | 0.860 | 10.0 | 0.827 | 0.892 | 0.816 | 9.2 | 0.785 | 0.845 | 0 | 12 |
| sf_cold | 0.958 | 14.9 | 0.906 | 1.007 | 0.883 | 11.1 | 0.843 | 0.918 | 0 | 1 |
| sf_hot | 0.958 | 12.6 | 0.914 | 0.998 | 0.880 | 9.4 | 0.848 | 0.909 | 0 | 0 |
| fs_cold | 0.913 | 9.7 | 0.881 | 0.944 | 0.873 | 9.2 | 0.844 | 0.903 | 0 | 0 |
| fs_hot | 0.991 | 8.1 | 0.965 | 1.014 | 0.944 | 7.7 | 0.921 | 0.967 | 0 | 30 |
| ss_rc_low | 0.915 | 13.0 | 0.871 | 0.958 | 0.858 | 10.4 | 0.824 | 0.892 | 0 | 0 |
| ff_rc_high | 0.923 | 9.0 | 0.894 | 0.950 | 0.871 | 8.3 | 0.845 | 0.897 | 0 | 0 |

A sample in which EN never rises has no trip points, so it is counted in its own column and as outside the limits, and is left out of the statistics.
