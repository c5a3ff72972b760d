# Monitor trip points over mismatch

Each row is 200 mismatch samples of the monitor_trip testbench on the schematic (transistors with junction areas, no extracted layout), run through signoff so that every sample uses signoff's own mismatch draw. The specification holds every rising trip within 0.8 to 1.0 V and every falling trip at or above 0.8 V.

Command: `python3 tools/mismatch.py --samples 200 --out build/w1/mismatch`

Commit: f5ad54e with uncommitted changes in design, benches or signoff

| Run | Rising mean (V) | Rising sigma (mV) | Rising least (V) | Rising greatest (V) | Falling mean (V) | Falling sigma (mV) | Falling least (V) | Falling greatest (V) | EN never rises | Outside the limits |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.911 | 6.8 | 0.893 | 0.933 | 0.861 | 8.7 | 0.839 | 0.886 | 0 | 0 |
| ss_cold | 0.917 | 6.6 | 0.898 | 0.938 | 0.855 | 10.0 | 0.830 | 0.883 | 0 | 0 |
| ff_hot | 0.956 | 9.5 | 0.936 | 0.989 | 0.918 | 9.7 | 0.898 | 0.952 | 0 | 0 |
| tt at 0 C | 0.892 | 6.7 | 0.873 | 0.912 | 0.836 | 9.5 | 0.812 | 0.863 | 0 | 0 |
| tt at 70 C | 0.950 | 6.7 | 0.931 | 0.971 | 0.905 | 7.7 | 0.884 | 0.929 | 0 | 0 |

A sample in which EN never rises has no trip points, so it is counted in its own column and as outside the limits, and is left out of the statistics.
