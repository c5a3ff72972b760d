# EN lifted by leakage at low STORE

With the EN pull-up built from four pmos units of W/L = 4/8 and lvt switches in the pull-up paths (xpe2 and xpi2), monitor_trip at ff_hot gave en_peak_low_v = 0.177 V (scratch copy of the monitor_trip deck, schematic, not kept). The peak came early in the ramp. EN followed STORE at about 0.9 of its value while STORE was below 0.25 V, well before the reference ran.

Below about 0.3 V of STORE nothing conducts, and EN settles where the leakages balance. The 16 um wide lvt pull-up in series with an lvt switch at 70 C leaks more than the quarter-branch sink and the hold-off clamp, whose gates are barely above their sources at that level. The old pull-up was one device of W/L = 2/8, which is why the first build read only 0.074 V there.

The two switches are now standard-vt pfet_01v8 of minimum size. They are fully on whenever they need to be, because their gates swing from STORE to VSS, and they leak far less when off. en_peak_low_v at ff_hot fell to 0.016 V in the same scratch run.
