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

## The change

Both devices are now 4.0 um wide. clamp_iv on the extracted clamp, with the eight crossings as corners of its own configuration (`signoff run signoff/kk_clamp.toml`), gives:

| Corner | STORE at 15 uA | Clamp current at 1.2 V |
|---|---|---|
| tt | 1.592 V | 0.28 uA |
| ss_cold | 1.660 V | 0.09 uA |
| ff_hot | 1.512 V | 0.94 uA |
| ss_hot | 1.588 V | 0.46 uA |
| ff_cold | 1.585 V | 0.22 uA |
| sf_cold | 1.546 V | 0.36 uA |
| sf_hot | 1.473 V | 1.39 uA |
| fs_cold | 1.697 V | 0.05 uA |
| fs_hot | 1.625 V | 0.31 uA |

ss_rc_low and ff_rc_high read the same as ss_cold and ff_hot, because the clamp holds no resistor or capacitor. fs_cold keeps only 3 mV below the 1.70 V bound, so a lot near fs and 0 C leaves little room for mismatch at 15 uA. At 4.5 um sf_hot would leak 1.62 uA, so we stopped at 4.0 um.

On the whole IP with the extracted leaves and the 16-unit doubler, charge_p150 at sf_hot still reaches 1.260 V in 8 ms, against 1.272 V with the narrower clamp and the 14-unit doubler, and asserts EN after 2.67 ms (`signoff sim tools/crossed_corners.toml charge_p150 --corner fs_hot,sf_hot`). At fs_cold, stress_p200 peaks STORE and the 1.8 V devices at 1.514 V and the 5 V devices at 4.32 V, and stress_m200 at 1.493 and 4.52 V (`signoff sim tools/crossed_corners.toml stress_p200 --corner fs_cold`, and the same for stress_m200).
