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

The whole IP is drawn. Every leaf is a cell of `layout/komkick.tcl`, and `komkick_core` is their assembly, 773 by 176 um. The datasheet for an integrator, with the main curves, is `doc/datasheet.md`.

![komkick_core](doc/komkick_core.png)

## Results

The figures below are from the last clean `.ci/run` (a fresh clone at commit 3332534 with an empty HOME), whose `signoff run signoff/komkick.toml` simulates every leaf as its drawn and extracted cell (kk_switch with resistance, the others with capacitance only), with estimated loads only for the wiring between the leaves and the pads of the harvester chip on the board. The monitor rows include 30 mismatch samples at each corner, given as their least and greatest. The schematic was not run again for version 1.1, because the rows bind the extracted leaves.

| Row | Limit | tt | ss_cold (0 C) | ff_hot (70 C) |
|---|---|---|---|---|
| STORE past 0.5 V after +100 mV | at most 8 ms | 2.20 ms | 2.36 ms | 2.22 ms |
| STORE past 0.5 V after -100 mV | at most 8 ms | 2.31 ms | 2.20 ms | 2.59 ms |
| STORE within 8 ms of +150 mV | at least 1.2 V | 1.385 V | 1.464 V | 1.279 V |
| EN asserted after +150 mV | at most 8 ms | 2.65 ms | 2.72 ms | 2.98 ms |
| STORE when EN is first asserted | at least 0.8 V | 0.939 V | 0.971 V | 0.947 V |
| 1.8 V device peak, +200 / -200 mV | at most 1.95 V | 1.414 / 1.390 V | 1.491 / 1.471 V | 1.309 / 1.279 V |
| 5 V and native device peak, +200 / -200 mV | at most 5.5 V | 4.06 / 4.29 V | 4.18 / 4.41 V | 3.84 / 4.04 V |
| STORE peak, +200 / -200 mV | at most 1.75 V | 1.414 / 1.390 V | 1.491 / 1.471 V | 1.309 / 1.279 V |
| Monitor rising trip | 0.8 to 1.0 V | 0.881 to 0.914 V | 0.890 to 0.938 V | 0.906 to 0.937 V |
| Monitor falling trip | at least 0.8 V | 0.833 to 0.865 V | 0.836 to 0.873 V | 0.854 to 0.883 V |
| Monitor and reference current at 1.0 V | at most 40 nA, at tt | 15.7 nA | | |
| Reference current 10 ms after STORE rises | at least 1 nA | 2.72 nA | 1.96 nA | 4.18 nA |
| Model time to 0.9 V at +150 mV against the transistors | at most 15 % | 2.7 % | 1.5 % | 3.2 % |
| Stretch: SEC swing ratio at +50 mV | at least 1 | 1.39 | | |
| Stretch: SEC swing ratio behind 3.3 kohm at +200 mV | at least 1 | 0 | | |

Rows of our own, held at every corner by the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| EN on a 50 ms ramp to +150 / -150 mV | at most 58 ms | 22.4 / 21.4 ms | 22.8 / 21.7 ms | 23.1 / 22.6 ms |
| Loop deaths on both ramps, at +/-100, +150 and +/-200 mV and after both restarts | 0 | 0 | 0 | 0 |
| SEC at 1.5 V peak to peak after +150 mV, 1 ms at 0 V, then +100 mV | at most 1 ms | 0.040 ms | 0.062 ms | 0.039 ms |
| The same with -150 and -100 mV | at most 1 ms | 0.026 ms | 0.026 ms | 0.033 ms |
| EN's edge into 1 pF, 0.2 V to 90% of STORE, in the +150 mV start-up | at most 5 us | 1.38 us | 2.09 us | 0.95 us |
| STORE when EN is first asserted | at most 1.0 V | 0.939 V | 0.971 V | 0.947 V |
| Monitor hysteresis, 30 samples | at least 30 mV | 44 to 51 mV | 50 to 67 mV | 49 to 56 mV |
| STORE when EN is released, STORE falling at 1 V/ms, 30 samples | at least 0.8 V | 0.728 to 0.782 V (not met) | 0.702 to 0.777 V (not met) | 0.772 to 0.811 V (not met) |
| Monitor and reference current at 1.0 V | at most 40 nA | 15.7 nA | 10.8 nA | 27.1 nA |
| Model's doubler charge a cycle, 3.5 V on SEC into 1.2 V | at least 27 pC | 35.1 pC | 36.0 pC | 33.5 pC |

At tt at 0 and 70 C (nominal) the monitor trips at 0.876 and 0.936 V rising and 0.832 and 0.885 V falling. The +150 mV run puts 7.6, 7.5 and 6.6 uW into the PT at tt, ss_cold and ff_hot, with the switch off for 51, 52 and 47% of the cycle and G at a mean of -0.25, -0.26 and -0.24 V.

The one row of our own that is not met is the release of EN while STORE collapses. EN is released 65 to 115 mV below the static falling trip at 1 V/ms, because DETECT takes about 100 us to fall through its wiring once the sense current drops. Three changes to the comparator each gained 6 to 15 mV and together cost the current budget and the ss_cold trip, so none was kept (note on releasing EN). EN is released above 0.8 V only while STORE falls at about 0.4 V/ms or slower (4 uA out of 10 nF) at tt and ss_cold, so a load switched by EN must stay within the surplus below, and a harvester chip that can collapse STORE faster must not rely on EN to drop its load in time.

### Blocks at eleven corners

The block configurations hold their rows at the three locked corners and at the eight crossings of `tools/crossed_corners.toml` (ss at 70 C, ff at 0 C, sf and fs at 0 and 70 C, and ss and ff with the passives the other way), nominal, on the extracted cells (`signoff run signoff/kk_*.toml` in the same CI run).

| Block row | Limit | Least to greatest over the eleven corners |
|---|---|---|
| G's mean at 20 mV peak to peak on SEC | within 50 mV of 0 V | -0.01 to +0.09 mV |
| G 1 ms after a full swing stops | within 50 mV of 0 V | -0.05 to +0.13 mV |
| Doubler charge a cycle, 3.5 V on SEC into 1.2 V | at least 27 pC | 29.1 (ss_rc_low) to 42.9 pC |
| STORE held by the clamp at 15 uA | at most 1.70 V | 1.473 to 1.697 V (fs_cold) |
| Reference current | at least 1 nA, and within a factor of 2 of tt's 2.72 nA | 1.96 to 4.98 nA |
| STORE at which the reference starts | at most 0.65 V | 0.37 to 0.58 V |
| Monitor rising trip | 0.8 to 1.0 V | 0.859 (ff_cold) to 0.990 V (fs_hot) |
| Monitor rising trip, centred budget | 0.875 to 0.975 V | the same, not met at ff_cold and fs_hot |
| Monitor falling trip | at least 0.8 V | 0.814 (ff_cold) to 0.943 V |
| Monitor static hysteresis | 40 to 50 mV | 40.1 to 77.4 mV, not met at seven corners |
| EN's edge into 1 pF | at most 5 us | 0.83 to 1.74 us |
| STORE when EN is released at 1 V/ms | at least 0.8 V | 0.721 to 0.877 V, not met at nine corners |
| Monitor and reference current at 1.0 V | at most 40 nA | 10.8 to 34.1 nA |

The monitor's figures at each corner are below (`signoff run signoff/kk_monitor.toml`, extracted, nominal).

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

The trip is one standard-vt V_GS on a PTAT ladder, which moves about 40 mV over temperature and 66 mV over process, so it spreads 130 mV against the 100 mV of the centred budget. The hysteresis grows to 74 to 77 mV at sf, where the PMOS diode stacked on the sense device leaves the comparator no headroom. Those rows stand in the pending list, with the reasons in the notes on the monitor window over the eleven corners and on the comparator mirror between headroom and leakage.

`make mismatch` ran 200 samples of the extracted monitor at each of the eleven corners and at tt at 0 and 70 C (`doc/results/monitor-mismatch.md`). The samples were simulated between commits 3332534 and bbc47c0, between which no design, bench or layout file changed. The case at tt was run by `tools/mismatch.py` itself and the other twelve by the same `signoff sim tools/mismatch.toml monitor_trip --samples 200` command started side by side, and the record was written from their runs with `--no-run`. Every sample holds at the three locked corners and at tt at 0 and 70 C, where the least falling trip is 0.801 V and the greatest rising trip 0.965 V. At the crossings 12 samples at ff and 0 C release EN below 0.8 V (least 0.785 V), and 30 at fs and 70 C and 1 at sf and 0 C trip above 1.0 V (greatest 1.014 and 1.007 V), which stand in the pending list. The rising trip's sigma is 8.1 to 14.9 mV over the thirteen runs, against the 7 mV of the budget.

`make surplus` found the largest constant load that EN may switch on, 0.2 ms after it is asserted, with EN held and STORE at or above 1.15 V at 15 ms (`doc/results/surplus.md`, extracted, on a 0.5 uA grid up to 2 uA): 2.0 uA or more after +150 mV at tt and ss_cold and 1.5 uA at ff_hot, and 1.0, 1.0 and 0.5 uA after -100 mV. The sensor node's LDO must stay within 0.5 uA where the input can be as low as -100 mV.

`make crossed` was started at commit 44787f2 and stopped before its 16 device-rating runs, to leave the machine to the other records, so it wrote no record, and `doc/results/crossed-corners.md` is still the first build's. The lines that it printed for the monitor, reference, clamp and gate bias agree with the block configurations above. The +150 mV start-up, run at six of the eight crossings before the stop (not at ss_rc_low and ff_rc_high), asserts EN after 2.36 to 3.98 ms (3.98 ms at fs and 70 C, where the first build took 5.73 ms), with STORE at 1.26 V or more at 8 ms (1.260 V at sf and 70 C). STORE is at 1.008 and 1.015 V when EN is asserted at fs and 70 C and at sf and 0 C, above the 1.0 V that our row holds at the locked corners. After -100 mV at fs and 70 C, STORE passes 0.5 V after 3.09 ms and EN is asserted at 7.50 ms with STORE at 1.000 V, read from the run's waveform file, where the first build asserted none within 8 ms.

The assembly's own configuration, `signoff/komkick_core.toml`, runs the +150 mV start-up on the whole extracted core, its wiring included. EN is asserted after 2.57, 2.61 and 2.91 ms at tt, ss_cold and ff_hot in the same CI run. The core is extracted with capacitance only there, so R_feed is its 42.2 ohm body without the contact heads. The same run on the core extracted with resistance (`make core-rc`, about 80 min, outside CI) asserted EN after 3.04 ms at tt on the first build's core, and has not been run on the present one.

What is not built yet, and every figure not met, is listed in `signoff/pending`, which CI prints at every run. The review of the plan, of the first build and of the complete IP, and what each finding changed, are in `doc/design_review.rst`. Each design failure met so far has a note in `doc/notes/`.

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
| komkick_core | 773.2 x 175.5 | 135,716 |

Each leaf and the core have a configuration of kind analog in `signoff/` with zero DRC errors, an LVS match and at least one row of the block alone. The configurations of the gate bias, the doubler, the clamp, the reference and the monitor hold their rows at the eight crossed corners of `make crossed` beside the three locked ones. D2's vertical well PNP is not extracted by Magic, so it sits in `komkick`, one level above the drawn core, in every simulation. The matched sets of the reference and the monitor are drawn common-centroid with dummies from unit devices (`doc/notes/core-layout.md`).

D1's source on P goes 0.56 to 0.69 V below VSS every cycle, and its junction to the substrate carries 21 to 38% of its current at +150 mV, 0.45 to 0.82 uA on average and 4.6 to 6.8 uA at its peak over the three corners (d1_body, schematic). The monitor is upset (its rising trip moved by 20 mV, or EN lost or raised early) by far less. A sink of 75 to 143 pA on TRIP_N is enough, 0.12 to 0.32 nA on SENSE, 0.15 to 0.38 nA on DETECT and 0.69 to 3.1 nA on EN, while REF_OFF, now driven by an inverter, takes more than 1 uA (inject, on the extracted reference and monitor). Both come from `make substrate`, recorded in `doc/results/substrate.md`. The p+ ring and the n-well collector ring on VSS around D1 and around the switch, and the 390 um from D1 to the monitor, must therefore keep the share of D1's junction current that reaches any monitor node below about 1e-4. SPICE models no substrate, so no run here shows that share.

## Using it

`make layout` draws every cell into `build/layout/`, and `make layout-png` redraws the plots in `doc/`. `make charge` runs the +150 mV start-up at tt and prints its figures. `make test` runs the unit tests with pytest, prints the pending list, draws the layout and then runs `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs what it needs and calls `make test`.

The last clean `.ci/run` (commit 3332534, a fresh clone with an empty HOME, `/usr/bin/time -v bash .ci/run`) passed in 44 min of wall time and took 15,272 s of user and 136 s of system time, 257 CPU minutes, on 8 cores that it shared with `make mismatch` and `make crossed` for most of its run (a load of 17 to 26). That is over our budget of 150 CPU minutes, which a machine of two cores needs to finish within 120 minutes, and it stands in the pending list. The CPU time of a loaded machine is higher than that of an idle one, and no idle run was made. Timed one run each while the blocks were designed, on the same busy machine: the release bench with its 30 samples at the three corners took 21 CPU minutes (it carries a second copy of the monitor for the 10 V/ms figure), monitor_trip with its samples 11, the model bench about 6 a corner, komkick_core's configuration 11 and kk_monitor's 8.5. The ramps, six runs of 60 ms on the whole IP, were not timed alone. `make bench-times` runs every bench that a row reads once at tt on one core and records its CPU time in `doc/results/bench-times.md`. It was not run for this version.

Longer runs are make targets that record their results in `doc/results/`, failures too: `make minstart` (smallest starting input, about an hour of CPU), `make mismatch` (200 monitor samples at each of the eleven corners and at tt at 0 and 70 C, on the extracted monitor, about five hours of CPU), `make surplus` (the largest load after EN at each locked corner and polarity, on a 0.5 uA grid up to 2 uA, about one and a half hours of CPU), `make substrate` (D1's junction current and the smallest sink that upsets the monitor), `make sweep` (the model beside the transistors from -200 to +200 mV at each corner, about three hours of CPU) and `make crossed` (the block benches, the +150 mV start-up and the +/-200 mV ratings at eight crossed corners of process, temperature and passives, and +/-100 mV at the three hot ones, about two and a half hours of CPU). `make datasheet` runs the start-up benches at every corner on the extracted leaves, 200 monitor samples at tt and the monitor's current against STORE, and draws the datasheet's curves into `doc/datasheet/` with the sweep's record. It needs `make layout` and `make sweep` first.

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
