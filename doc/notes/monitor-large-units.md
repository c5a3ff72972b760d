# Mirror units of W/L = 8/16

To cut the mismatch further we tried pmos mirror units and pair units of W/L = 8/16 in place of 4/8 and 8/8, which halves the threshold sigma of every copy at the same current. At tt, ss_cold and ff_hot the trips moved by less than 10 mV, but at tt and 70 C monitor_trip read a rising trip of 0.258 V and en_peak_low_v = 0.404 V (scratch copy of the monitor_trip deck at 70 C, schematic, not kept). The hysteresis also grew to 77 to 80 mV, because the larger gates slow the comparator nodes.

READY followed STORE from the start of the ramp (0.28 V at 0.30 V of STORE), so the hold-off let go of EN at about 0.3 V, before the reference ran, and EN then rose through the pull-up's leakage. The READY charger and the mirror above it sit at V_SG near zero until the reference starts, and at 70 C they leak enough into the 200 fF READY capacitor to keep up with the 60 mV/ms ramp of STORE. At that point the EN switches were still lvt devices (see `doc/notes/monitor-low-store-leak.md`), and the larger drains leaked more than the quarter-branch sink could hold.

We kept units of 4/8 (pmos) and 8/8 (pair), and doubled the number of pmos units in every copy instead: eight to a branch in the reference, and two to a quarter branch in the monitor. Every ratio stays as it was, and the threshold sigma of each copy drops by the square root of two. We did not try the 8/16 units again after the switches became standard-vt.

Note that READY follows STORE at 70 C with the final sizing too, at ff_hot and at tt (`doc/notes/iref-startup-kick.md`), so at the hot end the hold-off does nothing and EN is held low only by the quarter-branch sink and the standard-vt switches. en_peak_low_v stays at or below 0.017 V in every nominal run of `doc/results/monitor-corners.md`, and reaches 0.061 V in the worst of the 200 samples at tt and 70 C, against the 0.2 V at which EN counts as asserted.
