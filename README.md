# Komkick

Komkick is a battery-less kick-start IP in SKY130 for the thermoelectric harvester chip of a wireless sensor node. It starts from a thermoelectric generator's tens of millivolts, of either polarity, charges the storage node and raises enable, with no switching matrix and no magnetic part. A normally-on native NMOS and an off-chip Rosen piezoelectric transformer (PT) oscillate at the PT's resonance, a Dickson doubler charges STORE from the PT secondary, a two-device shunt clamp bounds STORE near 1.5 V, and a nanoamp monitor asserts EN above 0.9 V.

```
 TEG 10 ohm   VIN                PRI                         SEC
 --/\/\--+--[R_feed 48]--+-----> PT primary    PT secondary -+--[C_c 0.8p]--+ G
         |               |       (off-chip,                  |              +-- diode PMOS to VSS
         |            M_sw <-- G  two-mode BVD)              +-- PMOS keeper to VSS
         |         (native, 300 um)                          |
        VSS              VSS                                 +--[C_pump 25p]-- P --D2--> STORE --+-- kk_clamp
                                                                               D1 from VSS        +-- 10 nF || 20 Mohm (off-chip)
                                                                                                  +-- kk_iref --> kk_monitor --> EN (1 pF)
```

A positive input runs the loop on the PT's second mode near 110 kHz, and a negative one on its first mode near 58 kHz, because the two modes couple to the secondary with opposite sign. The switch gate is AC-coupled and self-biased into class C by a diode-connected PMOS, which also keeps the bias from sinking far enough to stop the loop (see `doc/notes/gate-bias-squegging.md`).

## Results

Every figure below is from `signoff run signoff/komkick.toml` on the schematic (transistors with junction areas and estimated wire loads). Nothing is drawn or extracted yet, so no row has been met on an extracted layout. The monitor trip includes 30 mismatch samples at each corner.

| Row | Limit | tt | ss_cold (0 C) | ff_hot (70 C) |
|---|---|---|---|---|
| STORE past 0.5 V after +100 mV | at most 8 ms | 2.29 ms | 2.31 ms | 2.31 ms |
| STORE past 0.5 V after -100 mV | at most 8 ms | 2.11 ms | 2.06 ms | 2.31 ms |
| STORE within 8 ms of +150 mV | at least 1.2 V | 1.41 V | 1.49 V | 1.31 V |
| EN asserted after +150 mV | at most 8 ms | 2.41 ms | 2.51 ms | 2.63 ms |
| STORE when EN is first asserted | at least 0.8 V | 0.94 V | 0.96 V | 0.95 V |
| 1.8 V device peak, +200 / -200 mV | at most 1.95 V | 1.44 / 1.41 V | 1.52 / 1.49 V | 1.34 / 1.31 V |
| 5 V and native device peak, +200 / -200 mV | at most 5.5 V | 3.02 / 3.35 V | 2.98 / 3.33 V | 3.02 / 3.30 V |
| STORE peak, +200 / -200 mV | at most 1.75 V | 1.44 / 1.41 V | 1.52 / 1.49 V | 1.34 / 1.31 V |
| Monitor rising trip, over mismatch | 0.8 to 1.0 V | 0.863 to 0.961 V over the three corners | | |
| Monitor and reference current at 1.0 V | at most 40 nA | 23.2 nA | | |
| Reference current 10 ms after STORE rises | at least 1 nA | 3.92 nA | 2.66 nA | 6.76 nA |
| Model time to 0.9 V against the transistors | at most 15 % | not built yet | | |
| Stretch: SEC swing ratio at +50 mV | at least 1 | 1.14 | | |
| Stretch: SEC swing ratio behind 3.3 kohm at +200 mV | at least 1 | 2.47, but STORE stays at 0 V | | |

The +150 mV run at tt puts 9.2 uW into the PT, with the switch off for 48% of the cycle and the gate at a mean of -0.12 V (`make charge`). Behind 3.3 kohm, SEC grows only from 11 to 27 mV peak to peak and nothing charges, so that stretch row passes by its letter alone.

What is not built yet, and every figure not met, is listed in `signoff/pending`, which CI prints at every run. The review of the plan and what each finding changed are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes/`.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VIN | input | -200 to +200 mV | Generator terminal, behind its 10 ohm |
| PRI | output | within +/-0.5 V | Drives the PT primary electrode |
| SEC | input | about -3.5 to +1 V | PT secondary electrode |
| STORE | inout | 0 to 1.75 V | Storage node, 10 nF with 20 Mohm off-chip |
| EN | output | VSS to STORE | Enable, asserted above the rising trip, 1 pF load |
| VSS | ground | | Generator return, PT common electrode, substrate |

## Using it

`make charge` runs the +150 mV start-up at tt and prints its figures. `make test` runs the unit tests with pytest, prints the pending list and then runs `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs what it needs and calls `make test`. A whole `.ci/run` took 73 s on 8 cores in a fresh clone, 63 s of it in `signoff run`.

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT` and the sign-off command `signoff`. signoff judges every row at every corner, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | One hand-written subcircuit a block, and `komkick.spice` on top with the estimated wire loads |
| `benches/` | ngspice decks, one a bench, and `parts/` with the PT model and the board around the IP |
| `tools/` | The stress command, which tracks every terminal pair of every device |
| `tests/` | pytest tests of our measurements, with inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review and the design notes |

The PT model takes its two modes from Camarda, Tartagni and Romani, "A -8 mV/+15 mV Double Polarity Piezoelectric Transformer-Based Step-up Oscillator for Energy Harvesting Applications", Table I. The reference follows Dini et al., "A Nanocurrent Power Management IC for Multiple Heterogeneous Energy Harvesting Sources", Section III-B.1.
