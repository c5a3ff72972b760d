# Monitor trip points over mismatch

Each row is 200 mismatch samples of the monitor_trip testbench on the drawn reference and monitor (their layouts, extracted with capacitance, as signoff/komkick.toml lists them), run through signoff so that every sample uses signoff's own mismatch draw. The specification holds every rising trip within 0.8 to 1.0 V and every falling trip at or above 0.8 V.

Command: `python3 tools/mismatch.py --samples 200 --out build/mismatch -j 3`

Commit: bba8320

| Run | Rising mean (V) | Rising sigma (mV) | Rising least (V) | Rising greatest (V) | Falling mean (V) | Falling sigma (mV) | Falling least (V) | Falling greatest (V) | EN never rises | Outside the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.919 | 7.3 | 0.902 | 0.937 | 0.851 | 10.0 | 0.826 | 0.877 | 0 | 0 |
| ss_cold | 0.927 | 6.9 | 0.911 | 0.943 | 0.841 | 11.9 | 0.810 | 0.872 | 0 | 0 |
| ff_hot | 0.959 | 9.9 | 0.935 | 0.994 | 0.913 | 10.4 | 0.887 | 0.949 | 0 | 0 |
| tt at 0 C | 0.900 | 7.1 | 0.884 | 0.918 | 0.824 | 11.1 | 0.795 | 0.852 | 0 | 3 |
| tt at 70 C | 0.956 | 7.2 | 0.939 | 0.975 | 0.897 | 8.6 | 0.878 | 0.922 | 0 | 0 |

A sample in which EN never rises has no trip points, so it is counted in its own column and as outside the limits, and is left out of the statistics.
