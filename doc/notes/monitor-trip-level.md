# Trip level with a small hysteresis rung

In the first build the top ladder rung gave about 100 mV at the trip and also set the hysteresis. Once rung c was cut to the 30 mV or so that the falling-trip row leaves room for, three rungs put the rising trip at 0.840 V and the falling trip at 0.782 V at tt (scratch copies of the monitor_trip deck, schematic, not kept). The falling trip then misses the specification's 0.8 V even before mismatch.

The two large rungs cannot make up the difference. Rung a already runs at S1/S2 = 305 and rung b at 76, and each rung gives only Ut·ln(1 + S1/S2·I2/I1), so another 80 mV from them would take ratios 20 times larger, which means hundreds of unit devices. A longer sense device helps little: doubling its length to 60 um raised the trip by 32 mV.

We added a fourth rung, d, between b and c, fed by its own quarter branch. With S1/S2 = 38 (two wide units in series) it added 145 mV and put the rising trip at 1.043 V at ff_hot, which is too much. With S1/S2 = 2, 3 and 4, from small units in parallel, it adds about 80, 92 and 100 mV. The falling trip is lowest at tt and 0 C and the rising trip highest at ff_hot, so those two set the level. With S1/S2 = 4 the 200 samples of `python3 tools/mismatch.py --samples 200` left 6 mV between the highest rising trip at ff_hot (0.994 V) and 1.0 V, while the lowest falling trip at tt and 0 C kept 21 mV (0.821 V). We settled on S1/S2 = 3, which moves both ends down by about 8 mV.
