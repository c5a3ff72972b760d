# Comparator mirror between headroom and leakage

The comparator's mirror pair (xpd, xpcp) sits in series with the sense device, so STORE must cover the limit mirror, the diode's V_SG, the sense device's V_DS and the ladder up to tap_c. With the narrow 2/16 unit the diode needs about 0.53 V at sf and 0 C, and the sense device then runs at a V_DS of a few millivolts at the trip. The first cut of the new monitor, with the pair built from 2/16 units, gave a rising trip of 0.997 V at sf_cold against 0.918 V at ff_cold on the schematic (`signoff sim signoff/kk_monitor.toml monitor_trip --schematic` at the eleven corners, scratch copies of the cells, not kept). The trip there is set by headroom and not by the ladder.

A wider pair (W/L = 4/6) fixed sf_cold, 0.918 V, but broke fs and 70 C. There the lvt PMOS is close to a depletion device, and a 4/6 unit with V_SG = 0 leaks 0.73 nA, against 0.16 nA for a 2/16 unit and 0.56 nA for the sink at the nbias of a reference that does not run yet (an operating point of single devices at fs_hot, scratch deck). Below 0.5 V of STORE the limit's leakage then reached DETECT through xpcp, EN followed STORE up from 0.38 V, and monitor_trip read a rising trip of 0.379 V.

The pair is back to the 2/16 unit, so the leakage at fs_hot stays below the sink's, and sf_cold trips high again. On the schematic the rising trip at sf_cold is 0.957 V and the hysteresis there is 72 mV, because the falling trip is set by the same lack of headroom. The mend we see is a comparator that does not stack a PMOS diode on the sense device, for example a sense device whose drain is compared directly with a pbias copy, followed by a stage that tolerates DETECT's low level at tap_c. We did not get to it.
