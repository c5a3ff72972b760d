# Komkick

Komkick is a battery-less kick-start IP in SKY130 for the thermoelectric harvester chip of a wireless sensor node. It starts from a thermoelectric generator's tens of millivolts, of either polarity, charges the storage node and raises enable, with no switching matrix and no magnetic part. A normally-on native NMOS and an off-chip Rosen piezoelectric transformer (PT) oscillate at the PT's resonance, a Dickson doubler charges STORE from the PT secondary, a two-device shunt clamp bounds STORE near 1.5 V, and a nanoamp monitor asserts EN near 0.90 V and releases it near 0.85 V.

```
 TEG 10 ohm   VIN                PRI                         SEC
 --/\/\--+--[R_feed 48]--+-----> PT primary    PT secondary -+--[C_c 0.8p]--+ G
         |               |       (off-chip,                  |              +-- PMOS bias and restore to VSS
         |            M_sw <-- G  two-mode BVD)              +-- PMOS keeper to VSS
         |         (native, 300 um)                          |
        VSS              VSS                                 +--[C_pump 29p]-- P --D2--> STORE --+-- kk_clamp
                                                                               D1 from VSS        +-- 10 nF || 20 Mohm (off-chip)
                                                                                                  +-- kk_iref --> kk_monitor --> EN (1 pF)
```

A positive input runs the loop on the PT's second mode near 114 kHz, and a negative one on its first mode near 61 kHz, close to each mode's anti-resonance, because the two modes couple to the secondary with opposite sign. The switch gate is AC-coupled and biased by two 5 V PMOS pseudo-resistors. One holds G above about -1.2 V so that the class C bias can never hold the switch off (`doc/notes/gate-bias-squegging.md`), and the other leaks from about +0.2 V and clamps G's positive peaks, so that G's mean can't drift up at small swing (`doc/notes/gate-bias-dead-band.md`). At +150 mV G's mean sits near -0.25 V and the switch is off for about half of the cycle. Once the swing stops, a DC restore of a few nanoamps, two lvt PMOS mirrors in anti-series whose bias is pumped from SEC, brings G back to 0 V within a millisecond, so the loop restarts after an input drop-out (note on the gate bias restore).

The whole IP is drawn. Every leaf is a cell of `layout/komkick.tcl`, and `komkick_core` is their assembly, 712 by 176 um. The datasheet for an integrator, with the main curves, is `doc/datasheet.md`.

![komkick_core](doc/komkick_core.png)

## Results

The extracted figures are from `signoff run signoff/komkick.toml`, in which every leaf is its drawn and extracted cell (kk_switch with resistance, the others with capacitance only) and the wiring between the leaves is estimated. The schematic figures are from `signoff sim signoff/komkick.toml BENCHES --corner C --schematic --samples 0`. Both runs carry the pads of the harvester chip on the board. The monitor rows of the extracted run include 30 mismatch samples at each corner, and the schematic's are nominal. The 200-sample figures are in `doc/results/monitor-mismatch.md` (extracted).

| Row | Limit | tt, schematic | tt, extracted | ss_cold (0 C), schematic | ss_cold, extracted | ff_hot (70 C), schematic | ff_hot, extracted |
|---|---|---|---|---|---|---|---|
| STORE past 0.5 V after +100 mV | at most 8 ms | 2.02 ms | 2.24 ms | 2.11 ms | 2.39 ms | 2.10 ms | 2.23 ms |
| STORE past 0.5 V after -100 mV | at most 8 ms | 2.49 ms | 2.32 ms | 2.33 ms | 2.22 ms | 2.82 ms | 2.58 ms |
| STORE within 8 ms of +150 mV | at least 1.2 V | 1.39 V | 1.39 V | 1.47 V | 1.46 V | 1.29 V | 1.28 V |
| EN asserted after +150 mV | at most 8 ms | 3.02 ms | 2.94 ms | 3.10 ms | 3.05 ms | 3.35 ms | 3.19 ms |
| STORE when EN is first asserted | at least 0.8 V | 0.99 V | 1.00 V | 1.04 V | 1.05 V | 0.99 V | 1.00 V |
| 1.8 V device peak, +200 mV | at most 1.95 V | 1.42 V | 1.41 V | 2.19 V (see below) | 1.49 V | 1.32 V | 1.31 V |
| 1.8 V device peak, -200 mV | at most 1.95 V | 1.40 V | 1.39 V | 1.83 V (see below) | 1.47 V | 1.30 V | 1.28 V |
| 5 V and native device peak, +200 mV | at most 5.5 V | 4.16 V | 4.06 V | 4.26 V | 4.17 V | 3.95 V | 3.85 V |
| 5 V and native device peak, -200 mV | at most 5.5 V | 4.98 V | 4.31 V | 4.96 V | 4.43 V | 4.82 V | 4.07 V |
| STORE peak, +200 / -200 mV | at most 1.75 V | 1.42 / 1.40 V | 1.41 / 1.39 V | 1.50 / 1.48 V | 1.49 / 1.47 V | 1.32 / 1.30 V | 1.31 / 1.28 V |
| Monitor rising trip | 0.8 to 1.0 V | 0.911 V | 0.907 to 0.935 V | 0.916 V | 0.915 to 0.942 V | 0.956 V | 0.948 to 0.994 V |
| Monitor falling trip | at least 0.8 V | 0.860 V | 0.837 to 0.868 V | 0.854 V | 0.826 to 0.862 V | 0.917 V | 0.901 to 0.949 V |
| Monitor and reference current at 1.0 V | at most 40 nA, at tt | 13.3 nA | 13.3 nA | | | | |
| Reference current 10 ms after STORE rises | at least 1 nA | 2.84 nA | 2.84 nA | 2.04 nA | 2.04 nA | 6.34 nA | 6.34 nA |
| Model time to 0.9 V at +150 mV against the transistors | at most 15 % | | 2.6 % | | 1.2 % | | 2.9 % |
| Stretch: SEC swing ratio at +50 mV | at least 1 | 1.38 | 1.37 | | | | |
| Stretch: SEC swing ratio behind 3.3 kohm at +200 mV | at least 1 | 0 | 0 | | | | |

The extracted columns of the charge and stress rows are from version 1.1's doubler (16 pump units) and clamp (4.0 um), run as `signoff sim signoff/komkick.toml BENCH --corner tt,ss_cold,ff_hot -j 2`. Their schematic columns, and the ramps, were last run on the 14-unit doubler and the 3.6 um clamp. At +100 mV, where SEC's swing is smallest, the larger pump passes 0.5 V 0.01 to 0.11 ms later than the old one did, and at -100 and +150 mV it is faster. The extracted monitor figures span the 30 mismatch samples of each corner. The schematic's are nominal, from `doc/results/monitor-corners.md` at tt and from the schematic run above at the other two corners. On the schematic at ss_cold, a node inside the reference's series stack jumps above STORE before the reference starts, which no physical path allows, and the extracted reference does not show it (`doc/notes/iref-stack-node.md`). The binding rows are judged on the extracted leaves.

Rows of our own, held at every corner:

| Row | Limit | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
|---|---|---|---|---|---|---|---|
| EN on a 50 ms ramp to +150 mV | at most 58 ms | 21.8 ms | 22.6 ms | 22.1 ms | 22.9 ms | 22.8 ms | 23.7 ms |
| EN on a 50 ms ramp to -150 mV | at most 58 ms | 21.2 ms | 21.7 ms | 21.3 ms | 21.8 ms | 22.8 ms | 23.3 ms |
| Loop deaths on both ramps and at +/-100, +150 and +/-200 mV | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| SEC at 1.5 V peak to peak after +150 mV, 1 ms at 0 V, then +100 mV | at most 1 ms | 0.039 ms | 0.040 ms | 0.056 ms | 0.062 ms | 0.039 ms | 0.039 ms |
| The same with -150 and -100 mV | at most 1 ms | 0.025 ms | 0.026 ms | 0.020 ms | 0.026 ms | 0.032 ms | 0.033 ms |
| Loop deaths after either restart | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Monitor and reference current at 1.0 V | at most 40 nA | 13.3 nA | 13.3 nA | 9.5 nA | 9.5 nA | 31.1 nA | 31.1 nA |

The restart rows come from `signoff sim signoff/komkick.toml restart_p100 restart_m100 --corner C`, with and without `--schematic`, after the gate bias restore. G is within 3 mV of 0 V at the second step at every corner. Before the restore, +100 mV did not restart at tt (schematic).

The temperature rows run the monitor at tt at 0 and 70 C, nominal. The rising trip is 0.891 and 0.949 V on the schematic and 0.899 and 0.955 V extracted, and the falling trip 0.835 and 0.904 V on the schematic and 0.823 and 0.896 V extracted. The falling trip at tt and 0 C is the one with the least room. Over 200 samples of the extracted monitor it reaches down to 0.795 V, and 3 of the 200 release EN below 0.8 V (`make mismatch`), so that case stands in the pending list. At the three locked corners all 200 samples hold, the least falling trip being 0.810 V at ss_cold.

The +150 mV run at tt puts 7.4 uW into the PT, with the switch off for 52% of the cycle and G at a mean of -0.26 V (charge_p150, extracted).

### Monitor and reference, version 1.1

The reference and the monitor were redesigned so that their rows hold at the eleven corners, EN is a CMOS output from STORE and the trips are judged on a ramp of 5 mV/ms. The monitor rows and the EN rows of the tables above predate that and are kept as the record of their run. The figures below are from `signoff run signoff/kk_monitor.toml` (extracted reference and monitor, nominal, the three locked corners and the eight crossings of `make crossed`).

| Corner | Rising trip | Falling trip | Hysteresis | STORE at release, 1 V/ms | EN edge into 1 pF | Current at 1.0 V |
|---|---|---|---|---|---|---|
| tt | 0.898 V | 0.852 V | 46.6 mV | 0.757 V | 1.22 us | 15.7 nA |
| ss_cold | 0.913 V | 0.857 V | 55.8 mV | 0.743 V | 1.74 us | 10.8 nA |
| ff_hot | 0.922 V | 0.870 V | 51.6 mV | 0.794 V | 0.92 us | 27.1 nA |
| ss_hot | 0.955 V | 0.904 V | 51.1 mV | 0.812 V | 1.38 us | 15.7 nA |
| ff_cold | 0.859 V | 0.814 V | 44.6 mV | 0.721 V | 1.05 us | 16.5 nA |
| sf_cold | 0.956 V | 0.882 V | 74.4 mV | 0.780 V | 1.71 us | 11.0 nA |
| sf_hot | 0.956 V | 0.879 V | 77.4 mV | 0.794 V | 1.45 us | 17.0 nA |
| fs_cold | 0.912 V | 0.872 V | 40.1 mV | 0.776 V | 0.89 us | 16.1 nA |
| fs_hot | 0.990 V | 0.943 V | 46.8 mV | 0.877 V | 0.83 us | 34.1 nA |
| ss_rc_low | 0.913 V | 0.857 V | 55.7 mV | 0.743 V | 1.74 us | 10.8 nA |
| ff_rc_high | 0.922 V | 0.870 V | 51.7 mV | 0.794 V | 1.42 us | 27.1 nA |

The rising trip stays within 0.8 to 1.0 V at every corner and the current within 40 nA, and EN rises in under 2 us. The trip spreads 130 mV against the 100 mV of the centred budget, the hysteresis leaves 40 to 50 mV at seven corners, and EN is released too late when STORE collapses at 1 V/ms. Those rows stand in the pending list, with the reasons in the notes on the monitor window over the eleven corners, on the comparator mirror between headroom and leakage and on releasing EN. In the +150 mV start-up at tt EN is asserted at 2.76 ms with STORE at 0.936 V and rises in 1.4 us (charge_p150, extracted).

The smallest input that charges STORE past 0.3 V in 8 ms is +35 mV and -30 mV at every corner (`make minstart`, schematic, `doc/results/minstart.md`). Behind 3.3 kohm the stage sees only about 6 mV, so that stretch row is missed (`doc/notes/start-behind-3k3.md`).

The assembly's own configuration, `signoff/komkick_core.toml`, runs the +150 mV start-up on the whole extracted core, its wiring included. EN is asserted after 2.85, 2.94 and 3.12 ms at tt, ss_cold and ff_hot. The core is extracted with capacitance only there, so R_feed is its 42.2 ohm body without the contact heads. The same run on the core extracted with resistance, which takes about 80 min and runs outside CI (`make core-rc`, `doc/results/core-rc.md`), asserted EN after 3.04 ms at tt against 2.94 ms with capacitance only, on the 14-unit doubler before version 1.1. It has not been run on the present core.

What is not built yet, and every figure not met, is listed in `signoff/pending`, which CI prints at every run. The review of the plan and of the first build, and what each finding changed, are in `doc/design_review.rst`. Each design failure met so far has a note in `doc/notes/`.

## Model

`model/komkick_model.py` predicts the start-up and the charge from the PT's two-mode Butterworth-Van Dyke network and from block runs that the model bench (`tools/model_bench.py`, bench `model`) makes at the corner on the same cells as every other row. The start-up comes from the poles of the loop linearised at the input's operating point, and the step seeds the growing mode through the loop's residue. The amplitude comes from describing functions of the stage (switch, gate bias, R_feed, generator and pads, driven at the mode's frequency) and of the doubler, in harmonic balance with the PT. The doubler's charge a cycle, the clamp's and the monitor's currents then integrate STORE. The bench also runs the transistors' +150 mV start-up to 0.9 V itself, and kicked runs of the whole IP at +150 and -100 mV for their small-signal growth. The bench `model_doubler` runs the doubler's block run alone (`tools/model_bench.py --doubler-only`, SEC at 114.1 kHz) and prints the model's charge a cycle, which the row model_doubler_charge and its planted fault read, so that neither needs the whole model bench. It gives 35.1, 36.0 and 33.5 pC at tt, ss_cold and ff_hot, within 0.03% of the whole model bench's, which drives the doubler at the mode's small-signal anti-resonance.

| Figure (model bench, extracted leaves, `signoff sim signoff/komkick.toml model --corner C`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Time to 0.9 V at +150 mV, model / transistors | 2.47 / 2.54 ms | 2.46 / 2.49 ms | 2.69 / 2.78 ms |
| Error (model_agreement, at most 15 %) | 2.6 % | 1.2 % | 2.9 % |
| Start-up at +150 mV, model / transistors | 129.4 / 129.1 kHz, 130.7 / 129.9 per ms | 127.6 / 127.4 kHz, 135.0 / 134.2 per ms | 124.5 / 124.3 kHz, 81.2 / 80.7 per ms |
| Start-up at -100 mV, model / transistors | 65.27 / 65.24 kHz, 111.2 / 111.0 per ms | 63.04 / 63.02 kHz, 149.1 / 148.8 per ms | 65.80 / 65.77 kHz, 59.1 / 59.0 per ms |
| Least input at which the loop grows, model | +8 / -8 mV | +5 / -5 mV or less | +16 / -17 mV |

The tt column was run again with the gate bias restore (`signoff sim signoff/komkick.toml model --corner tt`), and the other two are from the run before it. The start-up frequency is the small-signal pole's, pulled above the PT's anti-resonance by the loop gain. Once SEC is at full swing the loop runs at 112 to 115 kHz. The model's least input is where the loop starts to grow at all, while `make minstart` asks for STORE past 0.3 V within 8 ms (+35 and -30 mV on the schematic), so the two answer different questions. The nearer transistor figure is the oscillation threshold of `make minstart`, the least step at which SEC's swing from 7.5 to 8 ms is at least that from 0.5 to 1 ms: +8 / -8 mV at tt, +12 / -10 mV at ss_cold and +14 / -16 mV at ff_hot on the schematic, against the model's +8 / -8, +5 / -5 or less and +16 / -17 mV (`doc/results/minstart.md`). At ss_cold the loop holds a swing near 0.8 to 1 V from +10 and -8 mV without growing. Without the gate bias restore the threshold was +/-12 mV at tt. `make sweep` records the model beside the transistors from -200 to +200 mV at each corner in `doc/results/sweep.md`. The model stays within 9 % of them from -200 to -100 mV and at +150 and +200 mV, but it is 9 to 32 % slow at +100 mV and further off below, where no row holds it. How the model reached its accuracy is in `doc/notes/model-amplitude.md`.

## Planted faults

| Fault | Configuration | Caught by |
|---|---|---|
| D2's p-well tied to VSS instead of P, in the schematic and the layout script (`tests/faults/d2_body_vss.patch`) | kk_doubler | doubler_charge: 24.4, 21.8 and 27.2 pC a cycle at tt, ss_cold and ff_hot against 27 pC, and below 27 pC at 6 of the 11 corners (least 17.7 pC at fs_cold) |
| The same patch | komkick | model_doubler_charge, the model's own charge a cycle from its doubler run: 24.0, 21.4 and 26.9 pC at tt, ss_cold and ff_hot against 27 pC |
| The monitor's sense stack on tap_b instead of tap_c (`tests/faults/ladder_tap.patch`) | kk_monitor | enable_low_falling: 0.788 and 0.759 V at tt and ff_cold against 0.8 V |
| The via2 array of the switch's source strap left out (`tests/faults/switch_strap_via.patch`) | kk_switch | LVS |

Each patch is applied to a copy and rebuilds the layout, and LVS still matches under the two circuit faults. The ladder patch skips two rungs, because one rung low moves the trips by only 20 mV. The row monitor_hysteresis now holds the hysteresis that such a slip would halve.

## Ports

| Port | Direction | Range | Description | Pad protection |
|---|---|---|---|---|
| VIN | input | -200 to +200 mV | Generator terminal, behind its 10 ohm | Grounded-gate 5 V NMOS to VSS, PMOS diode to STORE |
| PRI | output | within +/-0.5 V | Drives the PT primary electrode | Grounded-gate 5 V NMOS to VSS, PMOS diode to STORE |
| SEC | input | about -3.5 to +1 V | PT secondary electrode | Seven 5 V NMOS diodes in series to VSS, each in its own isolated p-well, deep n-wells on STORE. No n+ diffusion in the substrate on SEC |
| STORE | inout | 0 to 1.75 V | Storage node, 10 nF with 20 Mohm off-chip | Grounded-gate 5 V NMOS to VSS as the rail clamp |
| EN | output | VSS to STORE | Enable, asserted above the rising trip, 1 pF load | Grounded-gate 5 V NMOS to VSS, PMOS diode to STORE |
| VSS | ground | | Generator return, PT common electrode, substrate | |

SEC can't have an ordinary pad. Its diodes would go to VSS and STORE, the only rails, and would hold SEC within about -0.6 V and STORE + 0.6 V, which stops the charging (`doc/notes/sec-pad-protection.md`). SEC's stack blocks its whole swing and conducts only below about -5 V, and SEC's own p-well conducts into STORE above STORE + 0.6 V, which is its path to the STORE rail clamp. These pads belong to the harvester chip and are not in `komkick_core`. The board in `benches/parts/` carries them as kit devices, so their leakage and capacitance load every top-level bench, and the rating check covers them. The largest 5 V stress is then on SEC's own well, from STORE down to SEC.

## Layout

| Cell | Size (um) | Area (um2) |
|---|---|---|
| kk_switch | 40.0 x 70.8 | 2,832 |
| kk_gatebias | 78.0 x 38.1 | 2,970 |
| kk_doubler | 266.2 x 88.3 | 23,490 |
| kk_clamp | 3.8 x 6.0 | 23 |
| kk_iref | 154.1 x 143.3 | 22,086 |
| kk_monitor | 187.4 x 143.5 | 26,896 |
| komkick_core | 711.5 x 175.5 | 124,868 |

Each leaf and the core have a configuration of kind analog in `signoff/` with zero DRC errors, an LVS match and at least one row of the block alone. The gate bias's configuration holds its two rows (G's mean at small swing and G 1 ms after a full swing stops, both within 50 mV of 0 V) at the eight crossed corners of `make crossed` beside the three locked ones. D2's vertical well PNP is not extracted by Magic, so it sits in `komkick`, one level above the drawn core, in every simulation. The matched sets of the reference and the monitor are drawn common-centroid with dummies from unit devices (`doc/notes/core-layout.md`).

D1's source on P goes 0.56 to 0.69 V below VSS every cycle, and its junction to the substrate carries 21 to 38% of its current at +150 mV, 0.45 to 0.82 uA on average and 4.6 to 6.8 uA at its peak over the three corners (d1_body, schematic). The monitor is upset (its rising trip moved by 20 mV, or EN lost or raised early) by far less. A sink of 75 to 143 pA on TRIP_N is enough, 0.12 to 0.32 nA on SENSE, 0.15 to 0.38 nA on DETECT and 0.69 to 3.1 nA on EN, while REF_OFF, now driven by an inverter, takes more than 1 uA (inject, on the extracted reference and monitor). Both come from `make substrate`, recorded in `doc/results/substrate.md`. The p+ ring and the n-well collector ring on VSS around D1 and around the switch, and the 390 um from D1 to the monitor, must therefore keep the share of D1's junction current that reaches any monitor node below about 1e-4. SPICE models no substrate, so no run here shows that share.

## Using it

`make layout` draws every cell into `build/layout/`, and `make layout-png` redraws the plots in `doc/`. `make charge` runs the +150 mV start-up at tt and prints its figures. `make test` runs the unit tests with pytest, prints the pending list, draws the layout and then runs `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs what it needs and calls `make test`. A whole `.ci/run` took 55 min in a fresh clone with an empty HOME on 8 cores that it shared with a release run of `signoff/komkick.toml` and a sweep, most of it in `signoff run signoff/komkick.toml` (44 min for its rows, with the model bench and the ramps on the extracted IP the longest). Alone on the machine the run before the model took 24 min.

Longer runs are make targets that record their results in `doc/results/`, failures too: `make minstart` (smallest starting input, about an hour of CPU), `make mismatch` (200 monitor samples at each corner and at tt at 0 and 70 C, on the extracted monitor), `make substrate` (D1's junction current and the smallest sink that upsets the monitor), `make sweep` (the model beside the transistors from -200 to +200 mV at each corner, about three hours of CPU) and `make crossed` (the block benches, the +150 mV start-up and the +/-200 mV ratings at eight crossed corners of process, temperature and passives, and +/-100 mV at the three hot ones, about two and a half hours of CPU). `make datasheet` runs the start-up benches at every corner on the extracted leaves, 200 monitor samples at tt and the monitor's current against STORE, and draws the datasheet's curves into `doc/datasheet/` with the sweep's record. It needs `make layout` and `make sweep` first.

The project needs ngspice, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, the sign-off command `signoff`, and Python with numpy, pytest and matplotlib (`python3 -m pip install numpy pytest matplotlib`). signoff judges every row at every corner, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Repository

| Folder | Contents |
|---|---|
| `design/` | One hand-written subcircuit a block, and `komkick.spice` with the core and the wrapper that adds D2's well PNP and the wiring that no drawn cell holds |
| `layout/` | The Magic script that draws every cell, and the plot script |
| `benches/` | ngspice decks, one a bench, and `parts/` with the PT model, the pads and the board around the IP |
| `tools/` | The stress command, the loop-death count, and the searches behind the make targets |
| `tests/` | pytest tests of our measurements, with inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | The design review, the design notes, the recorded long runs in `results/` and the layout plots |

The PT model takes its two modes from Camarda, Tartagni and Romani, "A -8 mV/+15 mV Double Polarity Piezoelectric Transformer-Based Step-up Oscillator for Energy Harvesting Applications", Table I. The reference follows Dini et al., "A Nanocurrent Power Management IC for Multiple Heterogeneous Energy Harvesting Sources", Section III-B.1.
