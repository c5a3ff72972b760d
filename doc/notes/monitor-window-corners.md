# Monitor window over the eleven corners

The rising trip is one standard-vt V_GS on top of a PTAT ladder. In weak inversion that V_GS is V_th(T) + n·Ut·ln(I/I_spec), and only V_th falls with temperature, so whatever the split between the ladder and the sense device, the trip's temperature coefficient is set by its level: it is flat only near the extrapolated V_th at 0 K, about 0.75 V for the nfet_01v8 (the V_GS of a 4/10 device at a fixed current falls 1.06 mV/K at tt). At 0.92 V the trip therefore rises about 0.6 mV/K, some 40 mV from 0 to 70 C. The sense device's threshold adds 55 mV between fs and sf at W = 4 um and 66 mV at W = 1 um (V_GS at one current a unit of W/L, an operating point at each corner of the kit, scratch deck). Together that is close to the 100 mV between 0.875 and 0.975 V before any other spread.

The design now keeps the rising trip within 0.8 to 1.0 V at all eleven corners. `signoff run signoff/kk_monitor.toml` (extracted reference and monitor, nominal) gives 0.859 V at ff_cold up to 0.989 V at fs_hot, 130 mV, against 0.875 to 0.975 V for the centred row. A 1 um wide sense device spreads about 7 mV more than a 2 um one, but its smaller gate is what lets EN be released at all when STORE collapses (note on releasing EN), and a 4 um one put fs_hot at 1.008 V.

The hysteresis is rung c, which is PTAT, so its ratio from 0 to 70 C alone is 1.26, just outside the 1.25 that 40 to 50 mV allows. Over the eleven corners it spans 39.7 mV (fs_cold) to 55.7 mV (ss_cold) where the comparator has headroom, and 74 to 77 mV at sf_cold and sf_hot, where it does not (note on the comparator mirror between headroom and leakage).

The reference now holds its branch within 1.96 to 4.98 nA against 2.72 nA at tt (ref_startup, schematic) and the monitor and reference together draw at most 34.1 nA at 1.0 V (fs_hot, extracted). Those parts of the budget are met.

What we would try next, in order: a comparator without a PMOS diode in the sense stack, which removes the sf headroom and its hysteresis, and a CTAT part with less process spread than a V_th, such as the base-emitter voltage of the kit's vertical PNP, which would let the level and the temperature coefficient be chosen apart.

Over 30 mismatch samples of the extracted monitor at the locked corners (`signoff sim signoff/komkick.toml monitor_trip --corner tt,ss_cold,ff_hot -j 2`, which runs the samples of the locked rows) the rising trip spans 0.881 to 0.914 V at tt, 0.890 to 0.938 V at ss_cold and 0.906 to 0.937 V at ff_hot, with a sigma of 8.9, 11.9 and 8.1 mV, and the falling trip stays at 0.833 V or above. The sigma is above the 7 mV of the budget. The narrow mirror units have 2/16 um of gate, the same area as the 4/8 units before, but the comparator pair is now two units a side in place of four, and at ss_cold the sense device runs closer to the edge of its headroom.
