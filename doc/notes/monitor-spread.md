# Monitor spread against its budget

The rising trip meets the specification's 0.8 to 1.0 V with margin, but two parts of the error budget in the architecture (Monitor threshold) are exceeded. Figures are from the schematic, with `signoff sim signoff/komkick.toml monitor_trip`.

| Part | Budget | Simulated |
|------|--------|-----------|
| Process (tt, ss_cold, ff_hot, nominal) | ±50 mV | 0.892, 0.892, 0.926 V |
| Temperature at tt (0 and 70 C) | ±20 mV | 0.876 to 0.924 V, about ±24 mV |
| Mismatch, 30 samples at tt | 3σ ±20 mV | σ = 16.9 mV, so 3σ is about ±51 mV |
| All 90 samples at the three corners | 0.8 to 1.0 V | 0.863 to 0.961 V |

The temperature slope is about +0.7 mV/K. The ladder supplies about 0.4 V of PTAT, which is more than the sense device's V_GS drift needs, because the reference current rises with temperature and cancels part of that drift. Less ladder would lower the slope but also the trip, and a longer sense device raises V_GS only by nUt per factor of e in length.

The mismatch was about 22 mV sigma in the first sizing. Moving the comparator copy pair to W/L = 4/8, the ladder sources to 2/16 and the detect sink to 1/16 brought it to 17 mV. The remaining spread comes from many small terms (ladder sources, ladder rungs, reference current) and was not split further.
