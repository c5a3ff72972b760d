# Releasing EN while STORE collapses

In the first build the comparator's mirror gate, about 2 pF, was moved only by the sense current, so EN was released at 0.58 V of STORE at tt with STORE falling at 1 V/ms. Above the trip the sense device is in triode, the sense node sits at tap_c and the limit node far below STORE, and on the fall both must travel back before DETECT can drop.

The new comparator compares half a branch, not a quarter, and its mirror pair is two 2/16 units a side, about 0.5 pF. With a sense device of W/L = 2/60 monitor_fall still released EN at 0.785 V at tt and 0.751 V at ff_cold on the schematic. A probe at ss_cold showed tap_c falling with STORE, 0.39 to 0.33 V while STORE fell from 0.95 to 0.78 V. In triode the sense device's 120 um2 of gate couple the falling STORE into tap_c and the sense node with about 1 nA, against a ladder fed with quarter branches. The sense device is now W/L = 1/20 (20 um2), and a branch more is switched into the limit while EN is high. On the schematic monitor_fall then gives 0.808, 0.810 and 0.833 V at tt, ss_cold and ff_hot, and 0.774 V at ff_cold (`signoff sim signoff/kk_monitor.toml monitor_fall --schematic` at the eleven corners).

The extracted leaves are slower. `signoff run signoff/kk_monitor.toml` gives 0.757, 0.743 and 0.794 V at tt, ss_cold and ff_hot and 0.721 to 0.877 V over the eleven corners, so the row is open. A probe of the extracted tt run shows DETECT taking about 100 us to fall once the sense current has dropped, with some 60 to 80 fF of wiring each on DETECT, TRIP_N and the sense node. On the schematic we tried a second branch of boost, three times the Schmitt trigger's pull-up and a mirror pair of one unit a side (scratch copies of kk_monitor, not kept). Each gained 6 to 15 mV, and all three together 20 mV (0.829 V at tt, 0.795 V at ff_cold), at the cost of 38.1 nA at fs_hot and a rising trip at ss_cold pushed up by 24 mV into the headroom limit, so we kept none of them. The comparator without the stacked PMOS diode, which the note on the comparator mirror proposes, would also shorten this path, because its DETECT would be the sense device's own drain.

At 10 V/ms (100 uA out of 10 nF) EN is released at 0.46 to 0.64 V or not at all on the schematic, so that figure is recorded and holds no row.

The fastest fall at which EN is still released above 0.8 V was found with the bench's second copy, whose slew is the parameter fast_slew: `signoff sim signoff/kk_monitor.toml monitor_fall --corner tt,ss_cold,ff_cold --at fast_slew=0.2,0.4,0.6` (extracted). At 0.4 V/ms EN is released at 0.806 V at tt and 0.801 V at ss_cold, and at 0.6 V/ms at 0.788 and 0.781 V, so the limit is about 0.4 V/ms there (4 uA out of 10 nF). At ff_cold 0.6 V/ms releases at 0.752 V and 0.4 V/ms not above 0.8 V. Note that the bench stops at 5 ms, so below about 0.5 V/ms a missing figure means that STORE had not yet fallen far enough.
