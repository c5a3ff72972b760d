# Releasing EN while STORE collapses

In the first build the comparator's mirror gate, about 2 pF, was moved only by the sense current, so EN was released at 0.58 V of STORE at tt with STORE falling at 1 V/ms. Above the trip the sense device is in triode, the sense node sits at tap_c and the limit node far below STORE, and on the fall both must travel back before DETECT can drop.

The new comparator compares half a branch, not a quarter, and its mirror pair is two 2/16 units a side, about 0.5 pF. With a sense device of W/L = 2/60 monitor_fall still released EN at 0.785 V at tt and 0.751 V at ff_cold on the schematic. A probe at ss_cold showed tap_c falling with STORE, 0.39 to 0.33 V while STORE fell from 0.95 to 0.78 V. In triode the sense device's 120 um2 of gate couple the falling STORE into tap_c and the sense node with about 1 nA, against a ladder fed with quarter branches. The sense device is now W/L = 1/30 (30 um2), which keeps the level and adds about 7 mV of process spread, and a branch more is switched into the limit while EN is high. monitor_fall then gives 0.822, 0.817 and 0.850 V at tt, ss_cold and ff_hot on the schematic, and 0.787 V at ff_cold, the one corner that misses.

At 10 V/ms (100 uA out of 10 nF) EN is released at 0.46 to 0.64 V or not at all, so that figure is recorded and holds no row.
