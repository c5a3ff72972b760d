# Monitor falling trip when cold

Over 200 mismatch samples of the drawn monitor at tt and 0 C, the falling trip spans 0.795 to 0.852 V with a sigma of 11.1 mV, and 3 samples release EN below 0.8 V (`make mismatch`, extracted reference and monitor, `doc/results/monitor-mismatch.md`). On the schematic the same run reached down to 0.812 V. The drawn monitor sits about 10 mV lower on the falling trip and 7 mV higher on the rising one. The wiring on DETECT and TRIP_N moved the trips that way in the first drawing (note on the monitor's wiring load), but the present 10 mV has not been traced.

The falling trip is lowest when cold, because the ladder's PTAT rungs give their least at 0 C and rung c, which sets the hysteresis, is shorted then. At the three locked corners all 200 samples hold, with the least falling trip 0.810 V at ss_cold, so the locked row enable_low_falling is met. The crossed corners show the same edge at ff and 0 C (4 of 30 samples below 0.8 V) and at sf and 0 C (0.787 V nominal), in the note on the monitor at the skewed corners.

No fix is in the design yet. The rising trip has no room to move up, because ff_hot reaches 0.994 V over its 200 samples, so the mend is a smaller spread rather than a shift. The ways we see are a smaller hysteresis rung (rung c at S1/S2 = 1/2 in place of 1/3, which would raise the falling trip by about 5 mV and leave about 35 mV of hysteresis at ff_hot against the 30 mV row), and the narrower PMOS units that the skewed-corner note proposes. The case stands in the pending list.
