# Monitor spread against its budget

The first build met the rising-trip row with margin, but its falling trip, about 105 mV of hysteresis below, fell under the specification's 0.8 V in 48 of the 90 samples of `signoff run` (0.745 to 0.835 V). Both locked rows only hold together if the rising trip, its spread over process, temperature and mismatch, and the hysteresis all fit in the 200 mV between 0.8 and 1.0 V. The budget in the architecture (Blocks and budgets) asks for a hysteresis of 40 to 55 mV and a mismatch sigma near 10 mV.

## Where the first build's spread came from

We found each device's share of the mismatch by putting a 5 mV source in series with its gate, one device at a time, and scaling the shift of the trip by the kit's threshold sigma for that device, A_VT/sqrt(W·L) (a scratch copy of the monitor_trip deck at tt, schematic, not kept). The sum of squares gave 16.5 mV against the 16.9 mV of 30 samples, so threshold mismatch explains nearly all of it.

| Devices | Share of the rising-trip sigma, first build |
|---|---|
| Reference pmos mirror (xpa, xpb, xpc) | 13.2 mV |
| Reference pair diode (xn1) | 6.3 mV |
| Comparator copy pair and sink (xpd, xpcp, xndet) | 5.2 mV |
| Ladder rungs | 4.3 mV |
| Self-cascode, sense device, the rest | 3.5 mV |

The reference dominates for two reasons. The pfet_01v8_lvt has the largest matching constant in the kit (10.9 mV·um against 5.5 for the lvt nmos), and the old mirror devices were 2/8. And the trip moves by 60 to 80 mV for each factor of e in the comparator's current, not by the sense device's n·Ut alone, because the sense current flows into the ladder and lifts the taps.

## What changed

Every matched set is now built from one unit, with ratios by count (see the comments in `design/kk_iref.spice` and `design/kk_monitor.spice`). The pmos unit is 4/8 with eight units to a branch and two to each quarter-branch copy, and the pair unit is 8/8 with 1:16 by count. The quarter-branch nmos sinks are four pair units in series. The comparator's copy pair is four units a side. The hysteresis rung is cut to about 18 mV, and a fourth rung restores the level (`doc/notes/monitor-trip-level.md`).

The same gate-offset sums for the new sizing (with rung d one unit larger than now) give 7.8 mV for the rising trip at tt, led by xn1 (3.6 mV), xpb (3.2 mV), xpa (2.2 mV) and the comparator copy pair (2.7 mV together). The 200 samples at tt give 6.8 mV (`doc/results/monitor-mismatch.md`).

## Where it stands

| Part | Budget | First build | Now |
|---|---|---|---|
| Rising trip, tt nominal | near 0.93 V | 0.893 V | 0.911 V |
| Process (ss_cold, ff_hot against tt, own temperatures) | ±30 mV | -1, +33 mV | +5, +45 mV |
| Temperature at tt (0 and 70 C against 27 C) | ±20 mV | -17, +31 mV | -20, +38 mV |
| Hysteresis, nominal | 40 to 55 mV | 104 to 118 mV (three corners) | 39 to 62 mV (five runs) |
| Mismatch sigma, 200 samples | about 10 mV | 16.9 mV rising (30 samples, tt) | 6.6 to 9.5 mV rising, 7.7 to 10.0 mV falling |

The nominal figures are in `doc/results/monitor-corners.md`. The temperature slope is now about 0.83 mV/K at tt, more than in the first build, because the fourth rung adds PTAT voltage. About half of the slope is not the ladder, though. The reference current rises about 1.6 times from 0 to 70 C, and the trip follows its logarithm at 60 mV or more per factor of e, which alone gives some 28 mV. A flatter trip would need a comparator current that tracks the sense device's own specific current, or less feedback of the sense current into the ladder, and we left that for later.

Over the 1000 samples of the five runs the highest rising trip is 0.989 V (ff_hot) and the lowest falling trip 0.812 V (tt and 0 C), so about 11 mV, a little over one sigma, remain at each end beyond the extremes of 200 samples. No sample fails to raise EN.
