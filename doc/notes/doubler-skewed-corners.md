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

## What we would change

Two changes, both tried only on schematic copies so far:

1. Draw D2 with its STORE diffusions on the outside and the shared one on P, which gives the STORE side the schematic's 5.8 um2.
2. Two more C_pump units (16 units, 28.6 pF).

With both, the 3.5 V, 1.2 V point gives 30.9 pC at fs_hot, 28.6 pC at fs_cold, 27.8 pC at ss_rc_low and 34.0 pC at tt (a schematic copy with 16 units, whose D2 already has the 5.8 um2 that the first change would draw). A D2 of twice the width, with the PNP scaled to twice the well, gave 21.5 pC at fs_hot against 20.6 pC, so a wider D2 alone helps little. The larger pump loads SEC more, so the charge and stress benches must be rerun at every corner before the layout is changed.
