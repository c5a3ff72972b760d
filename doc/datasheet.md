# Komkick datasheet

Komkick starts a thermoelectric harvester chip from nothing. It takes a thermoelectric generator (TEG) of tens of millivolts, of either polarity, charges an off-chip storage capacitor and asserts EN once the storage node (STORE) passes about 0.90 V. It needs no battery, no supply pin, no switching matrix and no magnetic part. The IP is drawn in SKY130 and measures 773 by 176 um. This is version 1.1, which restarts after an input drop-out, drives EN as a CMOS output and holds its block rows at eleven process, temperature and passive corners.

A normally-on native NMOS and an off-chip Rosen piezoelectric transformer (PT) form an oscillator that runs at the PT's resonance. Because the switch conducts at zero gate bias, a step of either sign on VIN rings the PT and starts the loop. A positive input runs on the PT's second mode, near its parallel resonance of 114 kHz, and a negative input on its first mode, near 61 kHz. A Dickson doubler rectifies the PT secondary (SEC) into STORE, a two-device shunt clamp bounds STORE near 1.5 V, and a nanoamp reference and monitor, fed from STORE alone, assert EN at the rising trip and release it about 40 to 80 mV lower, depending on the corner.

For example, after a +150 mV step behind 10 ohm at 27 C, EN is asserted after 2.65 ms with STORE at 0.94 V, STORE passes 0.9 V after 2.51 ms and reaches 1.39 V at 8 ms (charge_p150, extracted, see Electrical characteristics).

## Block diagram

```
 TEG 10 ohm   VIN               PRI                        SEC
 --/\/\--+--[R_feed 48]--+----> PT primary    PT secondary -+--[C_c 0.8p]--+ G
         |               |      (off-chip)                  |              +-- kk_gatebias to VSS
         |            M_sw <-- G                            |
         |         (kk_switch, native, 300 um)              +--[C_pump 29p]-- P --D2--> STORE --+-- kk_clamp
        VSS              VSS                                   kk_doubler, D1 from VSS          +-- C_STORE 10 nF || 20 Mohm (off-chip)
                                                                                                +-- kk_iref --> kk_monitor --> EN (1 pF)
```

| Block | Contents |
|---|---|
| kk_switch | Native NMOS switch M_sw (nfet_03v3_nvt, 300 um, L = 0.5 um) and the 48 ohm poly feed resistor R_feed from VIN to PRI |
| kk_gatebias | 0.8 pF MIM coupling capacitor from SEC to G, two 5 V PMOS pseudo-resistors that bias G, one holding it above about -1.2 V and one clamping its positive peaks, and a DC restore of a few nanoamps, pumped from SEC, that returns G to 0 V once the swing stops |
| kk_doubler | 28.6 pF MIM pump capacitor, D1 from VSS to P and D2 from P to STORE, diode-connected 5 V NMOS, D2 in an isolated p-well |
| kk_clamp | Two stacked diode-connected nfet_01v8 from STORE to VSS |
| kk_iref | Self-cascode subthreshold current reference with start-up, about 2.7 nA a branch at 27 C |
| kk_monitor | Hysteretic voltage monitor with a Schmitt trigger and a CMOS EN driver from STORE |

D2's well forms a vertical PNP to the substrate, which Magic does not extract. It is simulated one level above the drawn core, in `komkick`, and it is part of the IP.

## Ports

| Port | Direction | Range | Description | Pad protection on the harvester chip |
|---|---|---|---|---|
| VIN | input | -200 to +200 mV | Generator terminal, behind the generator's own resistance | Grounded-gate 5 V NMOS to VSS and a PMOS diode to STORE |
| PRI | output | within +/-0.5 V | Drives the PT primary electrode | Grounded-gate 5 V NMOS to VSS and a PMOS diode to STORE |
| SEC | input | about -3.5 to +1 V | PT secondary electrode | Seven 5 V NMOS diodes in series to VSS, each in its own isolated p-well with deep n-well on STORE, and no n+ diffusion in the substrate on SEC |
| STORE | inout | 0 to 1.75 V | Storage node and the IP's only supply | Grounded-gate 5 V NMOS to VSS as the rail clamp |
| EN | output | VSS to STORE | Enable, asserted above the rising trip | Grounded-gate 5 V NMOS to VSS and a PMOS diode to STORE |
| VSS | ground | | Generator return, PT common electrode and substrate | |

The pads are not part of `komkick_core`. They belong to the harvester chip, and every top-level figure in this datasheet was simulated with exactly the pads above on the board (`benches/parts/pads.spice`), so their leakage and capacitance are included.

SEC must not get an ordinary pad. SEC swings about 3.5 V below the substrate, and a pad diode from VSS to SEC would hold it near -0.6 V. In a trial with such a diode STORE reached only 0.54 V in 8 ms at +150 mV, and EN never rose (note on SEC's pad protection). SEC's stack of isolated NMOS diodes blocks its whole swing and conducts only below about -5 V. Above STORE + 0.6 V, SEC's own p-well conducts into STORE, and that is its path to the STORE rail clamp. The largest 5 V stress in the IP is then on that well, from STORE down to SEC (4.56 V on the well of the last diode, xqs7, at -200 mV and ss_cold, extracted).

## Absolute maximum ratings

Komkick was simulated only within the limits below, so they serve as its absolute maximum ratings. Nothing outside them has been run.

| Parameter | Limit | Note |
|---|---|---|
| Input step on VIN | -200 to +200 mV | Device ratings are checked over 8 ms at both ends (stress_p200, stress_m200) |
| Voltage across two terminals of a 1.8 V device | 1.95 V | Clamp, reference and monitor, all on STORE |
| Voltage across two terminals of a 5 V or native device | 5.5 V | Switch, gate bias, doubler and pads |
| STORE | 1.75 V | Held below this by the clamp while Komkick charges it. A source that drives STORE from outside was not simulated |
| EN | VSS to STORE | |
| Temperature | 0 to 70 C | Every run is at 0, 27 or 70 C |

## Operating conditions and external parts

| Parameter | Value | Note |
|---|---|---|
| Input (VIN) | +35 to +200 mV and -35 to -200 mV | The smallest input that starts at every corner, see Electrical characteristics |
| Generator resistance | 10 ohm | See Source resistance below |
| Input edge | 1 us | Every bench steps VIN with a 1 us edge |
| C_STORE | 10 nF | Off-chip, from STORE to VSS |
| STORE leakage | 20 Mohm | C_STORE's leakage and every other load on STORE before EN |
| EN load | 1 pF | A CMOS gate. EN is a CMOS output from STORE, and no DC load on it was simulated |
| Temperature | 0 to 70 C | |

### Piezoelectric transformer

The PT is the Rosen-type part characterised in Camarda, Tartagni and Romani, "A -8 mV/+15 mV Double Polarity Piezoelectric Transformer-Based Step-up Oscillator for Energy Harvesting Applications", Section II-A, Table I. Its primary goes from PRI to VSS and its secondary from SEC to VSS. We model it as a two-mode Butterworth-Van Dyke network (`benches/parts/pt_rosen.spice`) with these values:

| Mode | C_IN | L_M | R_M | C_M | N | C_OUT | f_s | f_p |
|---|---|---|---|---|---|---|---|---|
| 1 (lambda/2) | 136.65 nF | 635 uH | 0.21 ohm | 14.7 nF | 55.6 | 17.35 pF | 58.8 kHz | 61.23 kHz |
| 2 (lambda) | 136.65 nF | 220.8 uH | 1.14 ohm | 11.2 nF | 58.3 | 17.35 pF | 110.4 kHz | 114.14 kHz |

C_IN and C_OUT are shared by both modes. The output half of a Rosen bar is strained with opposite sign in its two modes, so the model couples mode 1 to the secondary with reversed polarity. That sign is what lets a negative input start the loop, because the switch stage inverts for a positive input and does not for a negative one. A linear analysis of the loop finds no growing pole for a negative input when both modes couple with the same sign, so such a PT would start only on a positive input.

### Storage capacitor and EN load

C_STORE is 10 nF, and the runs put 20 Mohm across it, which stands for its leakage and for whatever else STORE feeds before EN. A lower resistance, or a load that is switched on before EN, takes charge that the doubler needs and was not simulated.

Once EN is asserted, whatever the harvester chip draws from STORE comes out of the doubler's surplus. See Load after enable for the largest load that keeps STORE at or above 1.15 V.

EN is a CMOS output from STORE. It rises in 1 to 2 us into 1 pF (see EN's edge), so a CMOS gate on EN carries crossover current only for that long.

### Source resistance

Every top-level figure in this datasheet is for a generator with 10 ohm of its own. The stage loads VIN with R_feed in series with the switch, about 48 + 47 ohm at tt with the gate at rest, so the input that the stage sees falls as the source resistance rises. Behind 100 ohm it is about half of the open-circuit voltage, and an input of about twice the smallest start is needed to start at all. That estimate comes from the divider and was not simulated.

Behind 3.3 kohm only about 6 mV of a +200 mV open-circuit input reaches the stage. In start_rs3k3 at tt (extracted, run for this datasheet) SEC grows from 55 mV peak to peak at 0.5 to 1 ms to 0.85 V at 7.5 to 8 ms, which is short of the doubler's two drops, so STORE reaches only 7 mV in 8 ms and the stretch row reads 0. A start from such a source needs a stage whose input resistance is well above the source's, and this topology doesn't have one (note on the start behind 3.3 kohm).

## Electrical characteristics

### Specification rows

Every row of the specification is below, at each corner, on the extracted leaves. tt is typical process at 27 C, ss_cold is slow process at 0 C with high resistors and capacitors, and ff_hot is fast process at 70 C with low resistors and capacitors. The margin is the least over the three corners.

The figures are from `signoff run signoff/komkick.toml` in the last clean CI run, at commit 3332534. Every leaf is its drawn cell, extracted by Magic (kk_switch with resistance, the others with capacitance only), with the wiring between the leaves estimated. The monitor rows span 30 mismatch samples at each corner. The schematic was not run for version 1.1.

| Row | Limit | tt | ss_cold | ff_hot | Margin |
|---|---|---|---|---|---|
| STORE past 0.5 V after +100 mV | at most 8 ms | 2.20 ms | 2.36 ms | 2.22 ms | 5.64 ms |
| STORE past 0.5 V after -100 mV | at most 8 ms | 2.31 ms | 2.20 ms | 2.59 ms | 5.41 ms |
| STORE within 8 ms of +150 mV | at least 1.2 V | 1.385 V | 1.464 V | 1.279 V | 79 mV |
| EN asserted after +150 mV | at most 8 ms | 2.65 ms | 2.72 ms | 2.98 ms | 5.02 ms |
| STORE when EN is first asserted | at least 0.8 V | 0.939 V | 0.971 V | 0.947 V | 139 mV |
| Monitor rising trip | 0.8 to 1.0 V | 0.881 to 0.914 V | 0.890 to 0.938 V | 0.906 to 0.937 V | 62 mV |
| Monitor falling trip | at least 0.8 V | 0.833 to 0.865 V | 0.836 to 0.873 V | 0.854 to 0.883 V | 33 mV |
| 1.8 V device peak, +200 mV | at most 1.95 V | 1.414 V | 1.491 V | 1.309 V | 459 mV |
| 1.8 V device peak, -200 mV | at most 1.95 V | 1.390 V | 1.471 V | 1.279 V | 479 mV |
| 5 V and native device peak, +200 mV | at most 5.5 V | 4.06 V | 4.18 V | 3.84 V | 1.32 V |
| 5 V and native device peak, -200 mV | at most 5.5 V | 4.29 V | 4.41 V | 4.04 V | 1.09 V |
| STORE peak, +200 mV | at most 1.75 V | 1.414 V | 1.491 V | 1.309 V | 259 mV |
| STORE peak, -200 mV | at most 1.75 V | 1.390 V | 1.471 V | 1.279 V | 279 mV |
| Monitor and reference current at 1.0 V | at most 40 nA, tt alone | 15.7 nA | (10.8 nA) | (27.1 nA) | 24.3 nA |
| Reference branch 10 ms after STORE rises | at least 1 nA | 2.72 nA | 1.96 nA | 4.18 nA | 0.96 nA |
| Model time to 0.9 V at +150 mV against the transistors' | at most 15 % | 2.7 % | 1.5 % | 3.2 % | 11.8 % |
| Stretch: SEC swing held at +50 mV, tt | ratio at least 1 | 1.39 | | | 0.39 |
| Stretch: start behind 3.3 kohm at +200 mV, tt | ratio at least 1 | 0 | | | missed |

The current row binds at tt alone, and the figures in parentheses are those of the same bench at the other corners. The model row compares the Python model, fitted to block runs at the same corner and on the same netlists, with the transistors' +150 mV start-up (model bench).

The leaves above are wired by estimated loads. The whole core, extracted with its own wiring (capacitance only), asserts EN after 2.57, 2.61 and 2.91 ms at tt, ss_cold and ff_hot (`signoff/komkick_core.toml`, the same CI run).

### Restart after a drop-out

The input of a thermoelectric generator drops whenever its temperature difference does. After +150 mV, 1 ms at 0 V and then +100 mV, SEC is back at 1.5 V peak to peak 0.040, 0.062 and 0.039 ms after the second step at tt, ss_cold and ff_hot, and after -150 mV, 0 V and -100 mV in 0.026, 0.026 and 0.033 ms (restart_p100 and restart_m100, extracted, the same CI run). The gate bias's restore brings G back within 0.2 mV of 0 V 1 ms after a full swing stops, at all eleven corners of the gate bias's configuration.

### Start

The smallest step that charges STORE past 0.3 V within 8 ms, found on a 5 mV grid (`make minstart`, schematic, recorded in the smallest start results with the gate bias restore):

| Corner | Positive | Negative |
|---|---|---|
| tt | +35 mV | -30 mV |
| ss_cold | +35 mV | -30 mV |
| ff_hot | +35 mV | -35 mV |

Below that the loop still oscillates, but STORE does not charge in 8 ms. The least step at which SEC's swing from 7.5 to 8 ms is at least its swing from 0.5 to 1 ms, found on a 2 mV grid by the same target, is +8 / -8 mV at tt, +12 / -10 mV at ss_cold and +14 / -16 mV at ff_hot (schematic). The model gives the least input at which the linearised loop grows at all as +8 / -8 mV at tt, 5 mV or less of either sign at ss_cold and +16 / -17 mV at ff_hot (model bench, extracted leaves, first build). At ss_cold the loop holds a swing near 0.8 to 1 V from +10 and -8 mV without growing, which is why the transistors' threshold sits above the model's there.

### Time to 0.9 V and to enable against input

| Input | tt, model / transistors | ss_cold, model / transistors | ff_hot, model / transistors |
|---|---|---|---|
| -200 mV | 2.72 / 2.97 ms | 2.49 / 2.73 ms | 3.23 / 3.47 ms |
| -150 mV | 3.40 / 3.60 ms | 3.13 / 3.34 ms | 4.01 / 4.19 ms |
| -100 mV | 4.91 / 4.91 ms | 4.62 / 4.64 ms | 5.70 / 5.64 ms |
| -75 mV | 7.08 / 6.51 ms | 7.15 / 6.36 ms | 7.88 / 7.30 ms |
| +75 mV | 10.38 / 6.75 ms | 11.88 / 6.96 ms | 9.50 / 7.05 ms |
| +100 mV | 4.96 / 4.29 ms | 5.88 / 4.44 ms | 4.98 / 4.57 ms |
| +150 mV | 2.52 / 2.62 ms | 2.44 / 2.53 ms | 2.87 / 2.96 ms |
| +200 mV | 1.87 / 2.02 ms | 1.75 / 1.92 ms | 2.18 / 2.33 ms |

The table gives the time for STORE to pass 0.9 V after a step, from the time sweep results (`make sweep`, from runs of the first build at commit bba8320, not run again for version 1.1). The model is fitted to block runs at each input and corner, and the transistor figures are charge_p150 at that input, both on the extracted leaves. At +/-50 mV the transistors do not reach 0.9 V in 8 ms. The model holds within 9 % of the transistors from -200 to -100 mV and at +150 and +200 mV, but it is 9 to 32 % slow at +100 mV and 35 to 71 % slow at +75 mV, so below +150 mV it is a pessimistic guide only. The row that binds the model, model_agreement, is at +150 mV. In the first build enable followed 0.4 to 0.7 ms after STORE passed 0.9 V, because EN rose slowly. Version 1.1's EN rises in about 2 us, so enable now follows the rising trip itself (see EN's edge).

### Monitor

The monitor asserts EN when STORE rises past the rising trip, and releases it when STORE falls below the falling trip. EN stays low while STORE is below 0.8 V on the way up. The trips are untrimmed, and they are read on a ramp of 5 mV/ms through 0.75 to 1.05 V, slow enough that EN's edge adds nothing.

| Corner | Rising trip | Falling trip | Hysteresis | Current at 1.0 V |
|---|---|---|---|---|
| tt | 0.898 V | 0.852 V | 46.6 mV | 15.7 nA |
| ss_cold | 0.913 V | 0.857 V | 55.8 mV | 10.8 nA |
| ff_hot | 0.922 V | 0.870 V | 51.6 mV | 27.1 nA |
| ss at 70 C | 0.955 V | 0.904 V | 51.1 mV | 15.7 nA |
| ff at 0 C | 0.859 V | 0.814 V | 44.6 mV | 16.5 nA |
| sf at 0 C | 0.956 V | 0.882 V | 74.4 mV | 11.0 nA |
| sf at 70 C | 0.956 V | 0.879 V | 77.4 mV | 17.0 nA |
| fs at 0 C | 0.912 V | 0.872 V | 40.1 mV | 16.1 nA |
| fs at 70 C | 0.990 V | 0.943 V | 46.8 mV | 34.1 nA |
| ss, low passives, 0 C | 0.913 V | 0.857 V | 55.7 mV | 10.8 nA |
| ff, high passives, 70 C | 0.922 V | 0.870 V | 51.7 mV | 27.1 nA |

These are nominal figures of the drawn reference and monitor (`signoff run signoff/kk_monitor.toml`, extracted, the last clean CI run). Over 30 mismatch samples the rising trip spans 0.881 to 0.938 V and the falling trip 0.833 to 0.883 V at the three corners of the specification (see Specification rows). At tt at 0 and 70 C the nominal trips are 0.876 and 0.936 V rising and 0.832 and 0.885 V falling. Over 200 mismatch samples (`make mismatch`, extracted, recorded in the monitor mismatch results):

| Run | Rising trip, least to greatest | Rising sigma | Falling trip, least to greatest | Samples outside the limits |
|---|---|---|---|---|
| tt | 0.866 to 0.931 V | 10.0 mV | 0.823 to 0.882 V | 0 |
| ss_cold | 0.871 to 0.958 V | 13.0 mV | 0.824 to 0.892 V | 0 |
| ff_hot | 0.894 to 0.950 V | 9.0 mV | 0.845 to 0.897 V | 0 |
| tt at 0 C | 0.842 to 0.912 V | 10.6 mV | 0.801 to 0.864 V | 0 |
| tt at 70 C | 0.905 to 0.965 V | 9.5 mV | 0.858 to 0.914 V | 0 |
| ss at 70 C | 0.923 to 0.988 V | 10.1 mV | 0.877 to 0.935 V | 0 |
| ff at 0 C | 0.827 to 0.892 V | 10.0 mV | 0.785 to 0.845 V | 12 |
| sf at 0 C | 0.906 to 1.007 V | 14.9 mV | 0.843 to 0.918 V | 1 |
| sf at 70 C | 0.914 to 0.998 V | 12.6 mV | 0.848 to 0.909 V | 0 |
| fs at 0 C | 0.881 to 0.944 V | 9.7 mV | 0.844 to 0.903 V | 0 |
| fs at 70 C | 0.965 to 1.014 V | 8.1 mV | 0.921 to 0.967 V | 30 |
| ss, low passives, 0 C | 0.871 to 0.958 V | 13.0 mV | 0.824 to 0.892 V | 0 |
| ff, high passives, 70 C | 0.894 to 0.950 V | 9.0 mV | 0.845 to 0.897 V | 0 |

In every sample EN rose and fell. The specification's corners all hold. At the crossings the monitor leaves its window in 43 of the 2,600 samples (see What is not met).

#### Release while STORE falls

EN is released late when STORE falls fast, because the comparator's DETECT node takes about 100 us to fall once the sense current drops. With STORE falling at 1 V/ms (10 uA out of 10 nF), EN is released at 0.757, 0.743 and 0.794 V at tt, ss_cold and ff_hot (nominal), 0.721 V at ff and 0 C, and down to 0.702 V over 30 samples at ss_cold, which is below the 0.8 V that EN's low state needs. EN is released above 0.8 V while STORE falls at about 0.4 V/ms or slower at tt and ss_cold (4 uA out of 10 nF), and not at ff and 0 C even then. At 10 V/ms (100 uA) EN is released at 0.46 to 0.64 V or not at all on the schematic, and on the extracted leaves at tt and ff_hot not before STORE reaches 0.3 V. A load that EN switches on must therefore stay within the surplus below, so that STORE does not collapse under it (note on releasing EN).

### Current from STORE

The reference and the monitor draw their current from STORE, 15.7 nA at 1.0 V at tt and 10.8 to 34.1 nA over the eleven corners (see Monitor). The clamp, the doubler's diodes and the pads also leak from STORE, and they are not in these figures. The curve of this current against STORE under Typical curves was drawn for the first build and was not run again for version 1.1.

### EN's edge

| Corner | 0.2 V to 90% of STORE, +150 mV start-up |
|---|---|
| tt | 1.38 us |
| ss_cold | 2.09 us |
| ff_hot | 0.95 us |

These are en_rise_us of charge_p150 in the last clean CI run (extracted). The monitor's own edge bench gives 0.83 to 1.74 us into 1 pF over the eleven corners.

### Drive at +150 mV

Over the last millisecond of the +150 mV run, the stage puts 7.6, 7.5 and 6.6 uW into the PT at tt, ss_cold and ff_hot, and G's mean sits at -0.25, -0.26 and -0.24 V (pt_power_uw and gate_mean_v of charge_p150, extracted, the last clean CI run). No run gives a power efficiency from VIN to STORE.

### Load after enable

The largest constant load that EN may switch on, 0.2 ms after it is asserted, while EN stays asserted and STORE ends at or above 1.15 V at 15 ms:

| Corner | After +150 mV | After -100 mV |
|---|---|---|
| tt | 2.0 uA or more | 1.0 uA |
| ss_cold | 2.0 uA or more | 1.0 uA |
| ff_hot | 1.5 uA | 0.5 uA |

These come from `make surplus` (extracted leaves, a 0.5 uA grid up to 2 uA, recorded in the load-after-enable results). With 2 uA after +150 mV STORE ends at 1.208, 1.295 and 1.063 V at tt, ss_cold and ff_hot, and after -100 mV 1.5 uA at tt takes STORE down to 0.915 V. So a load of 0.5 uA is safe at every locked corner and polarity, and a load that is larger only at +150 mV needs the input that high. The LDO of the sensor node, with its own load, must stay within these figures.

### Area

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| kk_switch | 40.0 | 70.8 | 2,832 |
| kk_gatebias | 78.0 | 38.1 | 2,970 |
| kk_doubler | 266.2 | 88.2 | 23,490 |
| kk_clamp | 3.8 | 6.0 | 23 |
| kk_iref | 154.1 | 143.3 | 22,086 |
| kk_monitor | 187.4 | 143.5 | 26,896 |
| komkick_core (the whole IP) | 773.2 | 175.5 | 135,716 |

These are the bounding boxes of the cells that `make layout` draws into `build/layout`, read from the GDS with KLayout's Python module. The pads and the routes out to them are the harvester chip's and are not included.

## Typical curves

The curves are drawn by `tools/datasheet.py` from the runs of `make datasheet`, which must find every run and every waveform file or it fails. They were drawn for the first build and `make datasheet` was not run again for version 1.1, so they show the first build's monitor, whose EN rose over hundreds of microseconds, its 14-unit doubler and its gate bias without the restore. The tables above hold version 1.1's figures.

### Start-up and charge

![STORE and EN after each step](datasheet/charge.png)

STORE (solid) and EN (dashed) after a +100, -100 and +150 mV step, at tt, ss_cold and ff_hot, with the time at which STORE passes 0.5 V (circles, +/-100 mV), passes 0.9 V (circle, +150 mV) and EN is asserted (triangle), as the benches print them. EN follows STORE once it has risen. At +/-100 mV EN is asserted at about 4.7 to 6.3 ms, as read from these curves (those benches print no enable time), and at +150 mV STORE levels off within about 6 ms. From the second `make datasheet` run (charge_p100, charge_m100 and charge_p150, extracted), made after the benches started to save STORE and EN in their waveform file.

![SEC and G at start-up](datasheet/startup.png)

SEC and the switch gate G over the first 1.5 ms after a +150 mV step (top) and a -100 mV step (bottom) at tt. The bands span each node's least to greatest value in 50 us windows and the lines are the window means. The panels on the right show the last 100 us as simulated, about 11 cycles of mode 2 at +150 mV and 6 of mode 1 at -100 mV. The loop is full within about 0.2 ms, and G's mean settles below 0 V (-0.26 and -0.22 V over the last millisecond of the same runs), which shortens the time that the switch conducts. From `make datasheet` (charge_p150 and charge_m100 at tt, extracted).

### Time to 0.9 V and to enable against input

![Time against input](datasheet/sweep.png)

Time for STORE to pass 0.9 V (left) and for EN to be asserted (right) against the input step, transistors solid and model dashed, at tt, ss_cold and ff_hot. The model's enable time is when STORE reaches the monitor's rising trip, without EN's own edge. From the time sweep results (`make sweep`, extracted leaves, runs at commit bba8320), drawn by `make datasheet`.

### Monitor

![Monitor trips over mismatch](datasheet/trips.png)

Rising and falling trips of 200 mismatch samples at tt, with the specification's limits dashed. From `make datasheet` (`signoff sim signoff/komkick.toml monitor_trip --corner tt --samples 200`, extracted).

![Current against STORE](datasheet/iq_store.png)

Current that the reference and the monitor draw from STORE, with STORE stepped up from 0 to 1.75 V (solid) and back (dashed) in 50 mV steps held for 6 ms each. The reference starts between about 0.4 and 0.55 V, and the two branches lie on each other above it. The dotted lines mark 40 nA and 1.0 V. From `make datasheet` (`signoff sim tools/datasheet.toml iq_store --corner tt,ss_cold,ff_hot`, the deck `tools/iq_store.sp`, extracted). No locked bench sweeps STORE, so this deck was written for the datasheet. It holds kk_iref and kk_monitor alone, as monitor_iq does.

### Layout

![komkick_core](komkick_core.png)

komkick_core as drawn by `layout/komkick.tcl`, plotted by `make layout-png`.

## What is not met

These items stand open in the pending list of the sign-off. Every one of them is printed at each sign-off run.

| Item | What is not met | Reason |
|---|---|---|
| Release of EN while STORE falls | With STORE falling at 1 V/ms, EN is released at 0.70 to 0.81 V over 30 samples at the three corners, and at 0.721 to 0.877 V nominally over the eleven, against 0.8 V | The comparator's DETECT node takes about 100 us to fall through its wiring once the sense current drops. See Release while STORE falls |
| Centred rising trip | 0.859 V at ff and 0 C and 0.990 V at fs and 70 C, against a budget of 0.875 to 0.975 V that leaves room for 3 sigma of mismatch. Every corner is still within the specification's 0.8 to 1.0 V | One standard-vt V_GS on a PTAT ladder moves about 40 mV over temperature and 66 mV over process (note on the monitor window over the eleven corners) |
| Static hysteresis | 40.1 to 77.4 mV against 40 to 50 mV, highest at sf | The PMOS diode stacked on the sense device leaves the comparator no headroom at sf (note on the comparator mirror between headroom and leakage) |
| Start behind 3.3 kohm (stretch) | The loop does not charge STORE from +200 mV behind 3.3 kohm in 8 ms (0 at tt, extracted) | The stage loads VIN with about 95 ohm, so only about 6 mV reaches it. See Source resistance |
| Substrate current from D1 | No simulation shows what share of D1's junction current reaches the monitor's nodes | SPICE models no substrate. The layout rings D1 and the switch with a p+ ring and an n-well collector ring on VSS, which must keep that share below about 1e-4 (`make substrate`) |
| Monitor at the crossed corners | Over 200 mismatch samples, 12 at ff and 0 C release EN below 0.8 V (least 0.785 V), and 30 at fs and 70 C and 1 at sf and 0 C trip above 1.0 V (greatest 1.014 V) | The rising trip spreads 130 mV nominally over the eleven corners and its sigma is 8 to 15 mV, against a window of 200 mV (note on the monitor window over the eleven corners) |
| CI time | The last clean CI run took 257 CPU minutes against our budget of 150 | See the README |

The crossed corners (ss at 70 C, ff at 0 C, sf and fs at 0 and 70 C, and ss and ff with the passives the other way) are outside the three that the specification names. The block rows hold there in CI, and `make crossed` runs the top-level benches there once, recorded in the crossed-corner results.
