# Monitor at the skewed corners

The monitor meets its rows at tt, ss_cold and ff_hot, but the crossed corners (`make crossed`, recorded in `doc/results/crossed-corners.md`, extracted reference and monitor, nominal) take it out of its window at both ends. At fs and 70 C the rising trip is 1.059 V, above the specification's 1.0 V, and the monitor and reference draw 43.1 nA at 1.0 V, above the 40 nA of our own every-corner row. At sf and 0 C the falling trip is 0.787 V, below 0.8 V.

| Corner | Rising trip (V) | Falling trip (V) | Current at 1.0 V (nA) | Reference branch (nA) |
|---|---|---|---|---|
| ss_hot | 0.977 | 0.911 | 14.3 | 3.15 |
| ff_cold | 0.875 | 0.808 | 13.2 | 2.81 |
| sf_cold | 0.871 | 0.787 | 10.1 | 2.17 |
| sf_hot | 0.905 | 0.840 | 15.6 | 3.32 |
| fs_cold | 0.951 | 0.887 | 14.1 | 2.98 |
| fs_hot | 1.059 | 1.021 | 43.1 | 10.1 |
| ss_rc_low | 0.926 | 0.841 | 9.5 | 2.04 |
| ff_rc_high | 0.957 | 0.911 | 31.1 | 6.34 |

Two crossings that pass nominally fail or nearly fail under mismatch. Over 30 mismatch samples of the extracted monitor (a scratch configuration with the two rows at those corners, not kept) the rising trip at ss_hot spans 0.966 to 0.994 V, and the falling trip at ff_cold spans 0.794 to 0.825 V, with 4 of the 30 samples below 0.8 V.

Note that in this PDK the skewed corners move our devices further than ss and ff do. The pfet_01v8_lvt threshold shifts by -0.149 V at sf and +0.155 V at fs, against -0.09 and +0.09 V at ss and ff (a PMOS threshold is negative, so fs makes it smaller in magnitude), and the standard nfet_01v8 of the sense device by -27 and +27 mV, against +15 and -15 mV.

## fs and 70 C

At fs and 70 C the lvt PMOS is close to a depletion device. In a probe of the reference alone (a scratch copy of the ref_startup deck with the device currents saved, schematic, not kept) the mirror's diode runs at V_SG = 45 mV, which is only 1.5 Ut, so it is not saturated. Its units carry 0.96 nA each, while the units of the nbias branch, at 0.7 V, carry 1.27 nA, a ratio of 1.3 where the mirror should give 1. The two kick devices, which are off once READY has risen, still leak 2.9 and 2.5 nA into nbias and scm_gate with V_SG = 0. The pair's diode then carries 1.7 times the current of its sixteen units instead of the same current, and the self-cascode settles higher. Together these lift the branch from about 3 nA to 10.1 nA, and every pbias copy in the monitor follows, hence the 43 nA.

The trip follows in the sense device. Probing the ladder at the rising trip (another scratch copy, schematic) gives tap_c at 0.513 V and 0.502 V at fs_hot and ff_hot, so the ladder adds only 11 mV, while the sense device's V_GS is 0.544 V against 0.454 V. About 40 mV of that is the sense device's own threshold (fs against ff) and about 20 mV the larger reference current. We have not traced the rest.

## sf and 0 C

At sf and 0 C the falling trip is lowest because everything that sets the level is low at once. The sense device is fast, the ladder gives its least at 0 C (tap_c 0.394 V at the trip against 0.432 V at tt and 27 C), and the reference runs at 2.17 nA. Note that at this trip the limit mirror (xplim) and the sense stack each have only about 30 mV across them (STORE 0.862 V, limit 0.835 V, sense 0.424 V, schematic), so the comparator works at the edge of its headroom with the slow PMOS, and the trip there depends on the PMOS more than the design intends. The extracted monitor sits 14 mV below the schematic (0.801 V).

## What we tried

We changed scratch copies of kk_iref and kk_monitor and ran ref_startup, monitor_trip and monitor_iq on the schematic (`signoff sim` with the copies as the cells' schematics, not kept).

| Change | fs_hot branch | fs_hot current | fs_hot rising trip | sf_cold falling trip | ss_cold start (v_start_v) |
|---|---|---|---|---|---|
| None | 10.1 nA | 43.1 nA | 1.056 V | 0.801 V | 0.542 V |
| Kick devices as two lvt of L = 4 um in series | 8.8 nA | 36.1 nA | EN at 0.47 V | 0.801 V | 0.650 V |
| lvt PMOS units of W/L = 1/20 in place of 4/8 | 6.9 nA | 33.2 nA | 1.070 V | 0.853 V | 0.533 V |
| Both | 4.3 nA | 19.9 nA | EN at 0.42 V | 0.853 V | 0.638 V |

Cutting the kick leakage breaks the hold-off at fs_hot. READY is charged by the leakage of xsu3 before the reference runs, so REF_OFF releases EN, and the leakage of the eight pull-up copies then lifts EN at STORE of 0.42 to 0.47 V (en_peak_low_v 0.28 to 0.51 V). Today the kick leakage starts the reference early enough to hide this. The narrow units keep the mirror nearly saturated (V_SG of 119 mV at the fs_hot trip, about 4 Ut) and raise the falling trip at sf_cold, but the rising trip at fs_hot does not come down, because the sense device's own shift remains.

## What we would change

We would not mend this by moving the trip. With the narrow units the rising trip at fs_hot and the falling trip at sf_cold are 217 mV apart before any mismatch, and the window is 200 mV. The changes we would make, in order:

1. lvt PMOS units of small W/L (1/20 or similar) in the reference and the monitor, so that every mirror is saturated at fs_hot and an off copy leaks little. At 20 um2 against today's 32 um2 such a unit has about a quarter more threshold mismatch, and the kit's lvt PMOS models stop at L = 20 um.
2. A hold-off that needs the reference running, for example READY charged through a branch copy that only conducts with a real V_SG, so that EN cannot be lifted by leakage once the kick devices are made to leak less.
3. A sense threshold that spreads less over process, since the single standard-vt V_GS carries the ±27 mV of the skewed corners and most of the fs_hot excess. One way is a comparator current that tracks the sense device's own specific current, as noted in the monitor spread note, so that the trip no longer follows the reference current's logarithm.

Each change needs monitor_trip, monitor_iq and ref_startup at the locked and the crossed corners, and `make mismatch`, before the layout is touched.

## Since then

The reference and the monitor were redesigned along the first two lines, with narrow mirror units, standard-vt start-up devices and a hold-off that also needs the ladder fed. The monitor's rows now run at the eleven corners in its own configuration, and the figures are in the note on the monitor window over the eleven corners.
