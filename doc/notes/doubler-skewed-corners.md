# Doubler charge at the skewed corners

The doubler's own row asks for 27 pC a cycle into STORE at 1.2 V with SEC at 3.5 V peak to peak. At the crossed corners (`make crossed`, extracted doubler, recorded in `doc/results/crossed-corners.md`) it gives 21.7 pC at fs and 70 C, 25.0 pC at fs and 0 C and 25.4 pC at ss with res and cap low. The other five crossings give 28.5 to 36.8 pC.

## Where the charge goes at fs and 70 C

D2's p-well is the emitter of a vertical PNP, with STORE's deep n-well as its base and the substrate as its collector, so any forward drop across D2 also biases the PNP's emitter junction. We ran doubler_q's 3.5 V, 1.2 V point with a 0 V source in the PNP's collector (a scratch deck on the extracted doubler, not kept):

| Corner | Charge into STORE | Charge into the substrate | P's peak |
|---|---|---|---|
| tt | 30.8 pC | 1.9 pC | 1.82 V |
| ff_hot | 28.5 pC | 4.5 pC | 1.74 V |
| fs_cold | 25.0 pC | 3.3 pC | 1.89 V |
| sf_hot | 36.8 pC | 1.8 pC | 1.72 V |
| fs_hot | 21.7 pC | 13.0 pC | 1.78 V |

At fs the 5 V NMOS is slow (threshold +45 mV), while the PNP's model has no process corner in this PDK, and at 70 C its junction conducts far more at the same drop. More than a third of what D2 passes then goes to the substrate.

The drawn D2 makes this worse than the schematic. Its two fingers share one STORE diffusion of 2.9 um2, where the schematic gives 5.8 um2. That n+ diffusion in the p-well on P is a junction diode on STORE in parallel with D2's channel, and it takes current at a lower drop than the PNP's emitter. A schematic copy with D2's STORE side set to the drawn area gives 20.6 pC at fs_hot (12.7 pC into the substrate), and the schematic as it stands gives 27.3 pC.

At fs_cold and ss_rc_low the loss is the plain one. The diodes drop more (P swings from -0.70 to 1.89 V at fs_cold), and at ss_rc_low the MIM is at its low end.

## Effect on the whole IP

charge_p150 at fs_hot on the extracted leaves still meets its rows (STORE 1.28 V in 8 ms, EN at 5.73 ms with STORE at 1.07 V, from `signoff sim` of a scratch configuration with the fs_hot corner, not kept). EN comes 2.7 ms later than at tt (3.02 ms extracted), and STORE passes 0.9 V at 4.48 ms. charge_p100 and charge_m100 at fs_hot pass 0.5 V at 3.30 and 4.01 ms (`make crossed`).

## The change

We made both changes of the schematic copies. D2 is drawn with STORE on its two outer diffusions (5.8 um2) and P on the shared one (2.9 um2), and the schematic gives it the drawn areas. C_pump is 16 units of 30 um in an 8 x 2 array (28.6 pF), which makes the doubler 33 um wider. D2's well is unchanged, so the PNP keeps its multiplier.

doubler_charge then holds at all eleven corners (`signoff run signoff/kk_doubler.toml`, extracted doubler, with the eight crossings as corners of that configuration):

| Corner | Charge a cycle |
|---|---|
| tt | 35.5 pC |
| ss_cold | 36.4 pC |
| ff_hot | 33.8 pC |
| ss_hot | 38.3 pC |
| ff_cold | 33.0 pC |
| sf_cold | 39.4 pC |
| sf_hot | 42.1 pC |
| fs_cold | 29.9 pC |
| fs_hot | 32.3 pC |
| ss_rc_low | 29.1 pC |
| ff_rc_high | 42.9 pC |

The schematic gives 34.0, 31.0 and 27.8 pC at tt, fs_hot and ss_rc_low (`signoff sim signoff/kk_doubler.toml doubler_q --corner tt,fs_hot,ss_rc_low --schematic`), 4.5% below the extracted doubler. The extraction holds 1.30 pF from P to SEC besides the 16 MIM units, about 81 fF a unit, which is the metal3 to metal4 overlap of a 30 um plate. The note on the power blocks' layout takes it for Magic counting that overlap again beside the MIM device, so we read the margin on the schematic. The least margin is at ss_rc_low, 0.8 pC on the schematic, where the MIM is at its low end.

On the whole IP with the extracted leaves, charge_p150 at fs_hot now asserts EN after 4.40 ms with STORE at 1.08 V, and STORE reaches 1.35 V in 8 ms, against 5.73 ms and 1.28 V before (`signoff sim tools/crossed_corners.toml charge_p150 --corner fs_hot,sf_hot`). That is within the 5.6 ms that the plan asks of the crossings. At the other seven crossings EN comes after 2.48 ms (sf_cold) to 3.49 ms (ss_hot), and STORE reaches at least 1.260 V (sf_hot) in 8 ms (`signoff sim tools/crossed_corners.toml charge_p150 --corner C`, extracted leaves). charge_m100 at fs_hot passes 0.5 V after 3.09 ms against 4.01 ms, and STORE reaches 1.045 V in 8 ms against 0.87 V. EN is still not asserted there within 8 ms, because the monitor's rising trip at fs_hot is 1.059 V (note on the monitor at the skewed corners), so that case now waits on the monitor alone.

The larger pump loads SEC more. At the locked corners STORE passes 0.5 V after +100 mV at 2.24, 2.39 and 2.23 ms, 0.01 to 0.11 ms later than with 14 units, while -100 and +150 mV got faster (`signoff sim signoff/komkick.toml charge_p100 --corner tt,ss_cold,ff_hot`, extracted). The device ratings came down rather than up. At the three locked corners stress_p200 peaks at 4.06, 4.17 and 3.85 V on the 5 V devices and stress_m200 at 4.31, 4.43 and 4.07 V, about 0.1 V below the 14-unit doubler's (`signoff sim signoff/komkick.toml stress_p200 --corner tt,ss_cold,ff_hot`, extracted). At the crossings fs_cold, ss_rc_low, sf_cold and ff_cold the 5 V devices peak at most at 4.73 V (stress_m200 at ss_rc_low) and STORE at most at 1.514 V (stress_p200 at fs_cold), through `signoff sim tools/crossed_corners.toml`. The other four crossings were not run with the stress benches.

