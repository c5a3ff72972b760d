# Hysteresis larger than its rung

The first cut of the monitor from unit devices had three ladder rungs, with the hysteresis rung c at S1/S2 = 4, which the rung formula puts near 50 mV, and an EN pull-up of half a reference branch. monitor_trip on the schematic gave a hysteresis of 119 mV at tt, 131 mV at ss_cold and 111 mV at ff_hot (a scratch copy of the monitor_trip deck, not kept). Probing the taps at the two crossings showed rung c at 78 mV when EN rose, so about 40 mV came from somewhere else.

Two things add to the rung. Above the trip the sense current climbs toward the limit and flows into the ladder, so rung c sees a larger current ratio than the formula at the trip assumes. And EN is slow to rise. With half a branch pulling up against the quarter-branch sink, about 1 nA charges the 1 pF load, so EN needs about 0.4 ms to cross half of STORE, and the 60 mV/ms ramp of the bench moves STORE by some 25 mV in that time. The falling edge has no such delay, because xne pulls EN down with its full gate drive.

A full-branch pull-up brought the hysteresis to 93 mV at tt in the same scratch runs, and shrinking rung c did the rest: S1/S2 = 2 gave 75 mV, 1 gave 58 mV and 1/2 gave 52 mV. The rung is now one triode unit above three in parallel (S1/S2 = 1/3), and the EN pull-up is a full branch. Rung c is now 18 mV at the trip at tt, so about 33 mV of the 51 mV of hysteresis still comes from the sense current above the trip and from the EN slew at this ramp rate. A faster STORE ramp will read a slightly higher rising trip.
