# Clamp window at the skewed corners

The clamp's own row holds STORE at most at 1.70 V with 15 uA, and the plan sized its leakage at 1.2 V against ff_hot. Both ends move out at the skewed corners (`make crossed`, recorded in `doc/results/crossed-corners.md`):

| Corner | STORE at 15 uA | Clamp current at 1.2 V |
|---|---|---|
| ss_cold (locked) | 1.677 V | 0.08 uA |
| ff_hot (locked) | 1.530 V | 0.82 uA |
| fs_cold | 1.714 V | 0.05 uA |
| sf_hot | 1.492 V | 1.21 uA |

At fs the kit raises the nfet_01v8 threshold by 27 mV, against 15 mV at ss, and the two devices of the stack add their shifts, so fs_cold needs 14 mV more than the 1.70 V bound. At sf the shift is the same the other way, and sf_hot leaks 1.21 uA at 1.2 V, about half as much again as ff_hot. The clamp-window note left about 20 mV at each end between ss_cold and ff_hot, and the skewed corners take more than that. The locked rows are from clamp_iv on the schematic, which agrees with the extracted clamp to the last digit at fs_cold and sf_hot.

## Effect on the whole IP

stress_p200 at fs_cold on the extracted leaves peaks STORE at 1.521 V, against the specification's 1.75 V, with 1.521 V on the 1.8 V devices and 4.42 V on the 5 V devices (`signoff sim` of a scratch configuration with the fs_cold corner, not kept). The clamp then carries about 2 uA (clamp_iv gives 1.78 uA at 1.5 V at fs_cold), far below the 15 uA of the row, so the row's miss costs nothing at the top level yet. At the other end, charge_p150 at sf_hot still reaches 1.272 V in 8 ms, against 1.2 V, with EN at 2.70 ms (the same scratch configuration).

## What we would change

We would widen both devices from 3.6 to 4.0 um. On schematic copies clamp_iv then gives 1.697 V at 15 uA at fs_cold and 1.660 V at ss_cold, while the current at 1.2 V rises to 0.94 uA at ff_hot and 1.39 uA at sf_hot. At 4.5 um fs_cold has 20 mV to spare, but sf_hot leaks 1.62 uA. The leakage costs charge at +150 mV, so charge_p150 must be rerun at sf_hot and ff_hot with the wider clamp before the layout is changed.
