# Komkick datasheet

Komkick starts a thermoelectric harvester chip from nothing. It takes a thermoelectric generator (TEG) of tens of millivolts, of either polarity, charges an off-chip storage capacitor and asserts EN once the storage node (STORE) passes about 0.92 V. It needs no battery, no supply pin, no switching matrix and no magnetic part. The IP is drawn in SKY130 and measures 688 by 162 um.

A normally-on native NMOS and an off-chip Rosen piezoelectric transformer (PT) form an oscillator that runs at the PT's resonance. Because the switch conducts at zero gate bias, a step of either sign on VIN rings the PT and starts the loop. A positive input runs on the PT's second mode, near its parallel resonance of 114 kHz, and a negative input on its first mode, near 61 kHz. A Dickson doubler rectifies the PT secondary (SEC) into STORE, a two-device shunt clamp bounds STORE near 1.5 V, and a nanoamp reference and monitor, fed from STORE alone, assert EN at the rising trip and release it about 40 to 90 mV lower, depending on the corner.

For example, after a +150 mV step behind 10 ohm at 27 C, STORE passes 0.9 V after 2.6 ms, EN is asserted after 3.0 ms with STORE at 1.00 V, and STORE reaches 1.40 V at 8 ms (charge_p150, extracted, see Electrical characteristics).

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
| kk_gatebias | 0.8 pF MIM coupling capacitor from SEC to G and two 5 V PMOS pseudo-resistors that bias G, one holding it above about -1.2 V and one clamping its positive peaks |
| kk_doubler | 28.6 pF MIM pump capacitor, D1 from VSS to P and D2 from P to STORE, diode-connected 5 V NMOS, D2 in an isolated p-well |
| kk_clamp | Two stacked diode-connected nfet_01v8 from STORE to VSS |
| kk_iref | Self-cascode subthreshold current reference with start-up, about 2.8 nA a branch at 27 C |
| kk_monitor | Hysteretic voltage monitor that drives EN from STORE |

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
| Input (VIN) | +35 to +200 mV and -30 to -200 mV | The smallest input that starts, see Electrical characteristics |
| Generator resistance | 10 ohm | See Source resistance below |
| Input edge | 1 us | Every bench steps VIN with a 1 us edge |
| C_STORE | 10 nF | Off-chip, from STORE to VSS |
| STORE leakage | 20 Mohm | C_STORE's leakage and every other load on STORE before EN |
| EN load | 1 pF | A CMOS gate, with no DC load |
| Temperature | 0 to 70 C | |

### Piezoelectric transformer

The PT is the Rosen-type part characterised in Camarda, Tartagni and Romani, "A -8 mV/+15 mV Double Polarity Piezoelectric Transformer-Based Step-up Oscillator for Energy Harvesting Applications", Section II-A, Table I. Its primary goes from PRI to VSS and its secondary from SEC to VSS. We model it as a two-mode Butterworth-Van Dyke network (`benches/parts/pt_rosen.spice`) with these values:

| Mode | C_IN | L_M | R_M | C_M | N | C_OUT | f_s | f_p |
|---|---|---|---|---|---|---|---|---|
| 1 (lambda/2) | 136.65 nF | 635 uH | 0.21 ohm | 14.7 nF | 55.6 | 17.35 pF | 58.8 kHz | 61.23 kHz |
| 2 (lambda) | 136.65 nF | 220.8 uH | 1.14 ohm | 11.2 nF | 58.3 | 17.35 pF | 110.4 kHz | 114.14 kHz |

C_IN and C_OUT are shared by both modes. The output half of a Rosen bar is strained with opposite sign in its two modes, so the model couples mode 1 to the secondary with reversed polarity. That sign is what lets a negative input start the loop, because the switch stage inverts for a positive input and does not for a negative one. A linear analysis of the loop finds no growing pole for a negative input when both modes couple with the same sign, so such a PT would start only on a positive input.

### Storage capacitor and EN load

C_STORE is 10 nF, and the runs put 20 Mohm across it, which stands for its leakage and for whatever else STORE feeds before EN. A lower resistance, or a load that is switched on before EN, takes charge that the doubler needs and was not simulated. The current that STORE can deliver once EN is asserted is not characterised either.

EN is pulled up by one branch of the reference (a few nanoamps) and pulled down by about 1 nA at all times, so it can drive only a capacitive gate. Its rising edge is slow. EN takes 190 to 510 us to rise from 0.2 V to 90% of STORE, and a CMOS gate on EN draws crossover current for that long. A load that can't stand that should follow EN with a Schmitt trigger.

### Source resistance

Every top-level figure in this datasheet is for a generator with 10 ohm of its own. The stage loads VIN with R_feed in series with the switch, about 48 + 47 ohm at tt with the gate at rest, so the input that the stage sees falls as the source resistance rises. Behind 100 ohm it is about half of the open-circuit voltage, and an input of about twice the smallest start is needed to start at all. That estimate comes from the divider and was not simulated.

Behind 3.3 kohm only about 6 mV of a +200 mV open-circuit input reaches the stage. In start_rs3k3 at tt (extracted, run for this datasheet) SEC grows from 55 mV peak to peak at 0.5 to 1 ms to 0.85 V at 7.5 to 8 ms, which is short of the doubler's two drops, so STORE reaches only 7 mV in 8 ms and the stretch row reads 0. A start from such a source needs a stage whose input resistance is well above the source's, and this topology doesn't have one (note on the start behind 3.3 kohm).

## Electrical characteristics

### Specification rows

Every row of the specification is below, at each corner, on the schematic and on the extracted leaves. tt is typical process at 27 C, ss_cold is slow process at 0 C with high resistors and capacitors, and ff_hot is fast process at 70 C with low resistors and capacitors. The margin is the least over the three corners of the extracted figures, which are the ones that the specification binds.

Every figure of the table below was simulated for this datasheet by these runs, each at -j 2. The runs went from commit 2a885ec to f470aa7. Between the two no design or layout file changed, and of the benches only two things that these runs read. The measure of the printed-only off fraction in charge_p150 changed, which moved its other figures only in their fourth digit, and the table takes the later run. The charge benches then kept STORE and EN in their waveform file, which left every printed figure as it was. The model runs were made at bba8320, where its bench first appears.

| Column | Runs |
|---|---|
| Extracted, charge rows | `make datasheet`, which runs `signoff sim signoff/komkick.toml charge_p100 charge_m100 charge_p150 --corner tt,ss_cold,ff_hot` |
| Extracted, other rows | `signoff sim signoff/komkick.toml stress_p200 stress_m200 monitor_trip monitor_iq ref_startup start_p50 start_rs3k3 --corner tt`, the same without the two stretch benches at `--corner ss_cold,ff_hot`, and `signoff sim signoff/komkick.toml model --corner tt,ss_cold,ff_hot` |
| Schematic | The same benches with `--schematic --samples 0`, and the monitor's trips from `signoff sim signoff/kk_monitor.toml monitor_trip --corner tt,ss_cold,ff_hot --schematic`, because `--samples 0` leaves out the rows that carry mismatch |

Extracted means that every leaf is its drawn cell, extracted by Magic (kk_switch with resistance, the others with capacitance only), with the wiring between the leaves estimated. The extracted monitor rows span 30 mismatch samples at each corner, and the schematic's are nominal.

| Row | Limit | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted | Margin |
|---|---|---|---|---|---|---|---|---|
| STORE past 0.5 V after +100 mV | at most 8 ms | 2.02 ms | 2.16 ms | 2.11 ms | 2.28 ms | 2.10 ms | 2.22 ms | 5.72 ms |
| STORE past 0.5 V after -100 mV | at most 8 ms | 2.49 ms | 2.42 ms | 2.33 ms | 2.27 ms | 2.82 ms | 2.76 ms | 5.24 ms |
| STORE within 8 ms of +150 mV | at least 1.2 V | 1.393 V | 1.395 V | 1.470 V | 1.473 V | 1.287 V | 1.288 V | 88 mV |
| EN asserted after +150 mV | at most 8 ms | 3.02 ms | 3.02 ms | 3.10 ms | 3.09 ms | 3.35 ms | 3.39 ms | 4.61 ms |
| EN asserted after +150 mV, tt alone | at most 8 ms | 3.02 ms | 3.02 ms | | | | | 4.98 ms |
| STORE when EN is first asserted | at least 0.8 V | 0.988 V | 1.002 V | 1.040 V | 1.047 V | 0.986 V | 0.994 V | 194 mV |
| Monitor rising trip | 0.8 to 1.0 V | 0.911 V | 0.907 to 0.935 V | 0.916 V | 0.915 to 0.942 V | 0.956 V | 0.948 to 0.994 V | 5.8 mV |
| Monitor falling trip | at least 0.8 V | 0.860 V | 0.837 to 0.868 V | 0.854 V | 0.826 to 0.862 V | 0.917 V | 0.901 to 0.949 V | 26 mV |
| 1.8 V device peak, +200 mV | at most 1.95 V | 1.421 V | 1.424 V | 2.193 V | 1.501 V | 1.317 V | 1.318 V | 449 mV |
| 1.8 V device peak, -200 mV | at most 1.95 V | 1.404 V | 1.400 V | 1.835 V | 1.481 V | 1.296 V | 1.287 V | 469 mV |
| 5 V and native device peak, +200 mV | at most 5.5 V | 4.16 V | 4.18 V | 4.26 V | 4.28 V | 3.95 V | 3.97 V | 1.22 V |
| 5 V and native device peak, -200 mV | at most 5.5 V | 4.98 V | 4.43 V | 4.96 V | 4.56 V | 4.82 V | 4.18 V | 0.94 V |
| STORE peak, +200 mV | at most 1.75 V | 1.421 V | 1.424 V | 1.498 V | 1.501 V | 1.317 V | 1.318 V | 249 mV |
| STORE peak, -200 mV | at most 1.75 V | 1.404 V | 1.400 V | 1.483 V | 1.481 V | 1.296 V | 1.287 V | 269 mV |
| Monitor and reference current at 1.0 V | at most 40 nA, tt alone | 13.3 nA | 13.3 nA | (9.5 nA) | (9.5 nA) | (31.1 nA) | (31.1 nA) | 26.7 nA |
| Reference branch 10 ms after STORE rises | at least 1 nA | 2.84 nA | 2.84 nA | 2.04 nA | 2.04 nA | 6.34 nA | 6.34 nA | 1.04 nA |
| Model time to 0.9 V at +150 mV against the transistors' | at most 15 % | 4.9 % | 3.9 % | 4.8 % | 3.5 % | 4.4 % | 3.4 % | 11.1 % |
| Stretch: SEC swing held at +50 mV, tt | ratio at least 1 | 1.38 | 1.37 | | | | | 0.37 |
| Stretch: start behind 3.3 kohm at +200 mV, tt | ratio at least 1 | 0 | 0 | | | | | missed |

The current row binds at tt alone, and the figures in parentheses are those of the same bench at the other corners. The model row compares the Python model, fitted to block runs at the same corner and on the same netlists as its column, with the transistors' +150 mV start-up (model bench). The reference's current and the monitor's static current come out the same on the schematic and extracted, because only capacitance is extracted there.

The leaves above are wired by estimated loads. The whole core, extracted with resistance and capacitance so that its own wiring and R_feed's contact heads are included, asserts EN 3.04 ms after the +150 mV step at tt with STORE at 1.00 V (`make core-rc`, recorded in the whole-core results at commit 2609bf1, only tt run), against 3.02 ms with the leaves.

The 2.19 V at ss_cold on the schematic is a node inside the reference's series triode stack that jumps above STORE before the reference starts. No physical path allows that, the extracted reference does not show it, and that run is the binding one (note on the reference stack node). The same node gives the 1.83 V at -200 mV.

### Start

The smallest step that charges STORE past 0.3 V within 8 ms is +35 mV and -30 mV at every corner, found on a 5 mV grid (`make minstart`, schematic, recorded in the smallest start results). Below that the loop may still ring, but STORE does not charge in 8 ms.

| Corner | Positive | Negative |
|---|---|---|
| tt | +35 mV | -30 mV |
| ss_cold | +35 mV | -30 mV |
| ff_hot | +35 mV | -30 mV |

The model asks a weaker question, the least input at which the linearised loop grows at all: +8 and -8 mV at tt, 5 mV or less of either sign at ss_cold, and +16 and -17 mV at ff_hot (model bench, extracted leaves). So the loop starts well below +35 mV, but it grows too slowly there to charge STORE in 8 ms.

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

The table gives the time for STORE to pass 0.9 V after a step, from the time sweep results (`make sweep`, from runs at commit bba8320). The model is fitted to block runs at each input and corner, and the transistor figures are charge_p150 at that input, both on the extracted leaves. At +/-50 mV the transistors do not reach 0.9 V in 8 ms. The model holds within 9 % of the transistors from -200 to -100 mV and at +150 and +200 mV, but it is 9 to 32 % slow at +100 mV and 35 to 71 % slow at +75 mV, so below +150 mV it is a pessimistic guide only. The row that binds the model, model_agreement, is at +150 mV. Enable follows 0.4 to 0.7 ms after STORE passes 0.9 V in the transistors, because EN rises slowly (see EN's edge), while the model gives the time at which STORE reaches the rising trip and leaves out EN's edge.

### Monitor

The monitor asserts EN when STORE rises past the rising trip, and releases it when STORE falls below the falling trip. EN stays low while STORE is below 0.8 V on the way up, where its peak is at most 20 mV in every monitor run of this datasheet, the 200 samples at tt and 0 C included. The trips are untrimmed.

| Run | Rising mean | Rising sigma | Rising least | Rising greatest | Falling mean | Falling sigma | Falling least | Falling greatest |
|---|---|---|---|---|---|---|---|---|
| tt | 0.919 V | 7.3 mV | 0.902 V | 0.937 V | 0.851 V | 10.0 mV | 0.826 V | 0.877 V |
| ss_cold | 0.927 V | 6.9 mV | 0.911 V | 0.943 V | 0.841 V | 11.9 mV | 0.810 V | 0.872 V |
| ff_hot | 0.959 V | 9.9 mV | 0.935 V | 0.994 V | 0.913 V | 10.4 mV | 0.887 V | 0.949 V |
| tt at 0 C | 0.900 V | 7.1 mV | 0.884 V | 0.918 V | 0.824 V | 11.1 mV | 0.795 V | 0.852 V |
| tt at 70 C | 0.956 V | 7.2 mV | 0.939 V | 0.975 V | 0.897 V | 8.6 mV | 0.878 V | 0.922 V |

Each row is 200 mismatch samples of the drawn reference and monitor (extracted), from the monitor mismatch results that `make mismatch` recorded at commit bba8320. Two runs made for this datasheet give the same figures to the last digit, at tt from `make datasheet` (`signoff sim signoff/komkick.toml monitor_trip --corner tt --samples 200`) and at 0 C from the same command with `--at temp=0`. In every sample EN rose and fell, and every rising trip lies within 0.8 to 1.0 V. At tt and 0 C, 3 of the 200 samples release EN below the specification's 0.8 V, the lowest at 0.795 V (see What is not met). The hysteresis (rising less falling trip) is 59 to 79 mV over the 200 samples at tt, and nominally 51, 62 and 39 mV at tt, ss_cold and ff_hot on the schematic.

The drawn monitor trips 7 to 8 mV higher when rising and 9 to 10 mV lower when falling than its schematic, both nominally (0.918 and 0.851 V at tt, extracted, against 0.911 and 0.860 V) and in the means of 200 samples at tt. The falling trip at low temperature therefore has the least room.

### Current from STORE

The reference and the monitor draw their current from STORE. The clamp, the doubler's diodes and the pads also leak from STORE, and they are not in these figures.

| STORE | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.3 V | 0.13 nA | 0.04 nA | 3.1 nA |
| 0.5 V | 4.1 nA | 1.9 nA | 13.2 nA |
| 0.8 V | 8.9 nA | 6.2 nA | 22.0 nA |
| 1.0 V | 13.3 nA | 9.5 nA | 31.1 nA |
| 1.2 V | 14.9 nA | 11.0 nA | 34.4 nA |
| 1.5 V | 18.1 nA | 13.3 nA | 38.2 nA |
| 1.75 V | 20.3 nA | 15.8 nA | 40.8 nA |

The figures are from the iq_store runs of `make datasheet` (extracted), with STORE held at each level for 6 ms, so they are static currents. At 1.0 V they agree with monitor_iq, which ramps STORE once and waits 9 ms, to within 0.01 nA. Above 0.5 V the current is the same on the way up and down to within 0.12 nA, so EN's state changes it little. The specification's 40 nA holds at 1.0 V and 27 C. At ff_hot the current passes 40 nA near 1.75 V, which no row bounds.

### EN's edge

| Corner | 0.2 V to 90% of STORE, schematic | Extracted |
|---|---|---|
| tt | 382 us | 374 us |
| ss_cold | 546 us | 513 us |
| ff_hot | 181 us | 190 us |

These are en_rise_us of charge_p150, from the runs of the table above.

### Drive at +150 mV

Over the last millisecond of the +150 mV run, the stage puts 7.4, 7.5 and 6.5 uW into the PT at tt, ss_cold and ff_hot, and G's mean sits at -0.26, -0.27 and -0.25 V (pt_power_uw and gate_mean_v of charge_p150, extracted). No run gives a power efficiency from VIN to STORE.

### Area

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| kk_switch | 40.0 | 70.8 | 2,832 |
| kk_gatebias | 48.2 | 20.4 | 983 |
| kk_doubler | 266.2 | 88.3 | 23,490 |
| kk_clamp | 3.8 | 6.0 | 23 |
| kk_iref | 137.9 | 123.4 | 17,020 |
| kk_monitor | 147.2 | 130.0 | 19,138 |
| komkick_core (the whole IP) | 688.2 | 162.0 | 111,478 |

These are the bounding boxes of the cells that `make layout` draws into `build/layout`, read from the GDS with KLayout's Python module. The pads and the routes out to them are the harvester chip's and are not included.

## Typical curves

The curves are drawn by `tools/datasheet.py` from the runs of `make datasheet`, which must find every run and every waveform file or it fails.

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
| Start behind 3.3 kohm (stretch) | The loop does not charge STORE from +200 mV behind 3.3 kohm in 8 ms (0 at tt, extracted and on the schematic) | The stage loads VIN with about 95 ohm, so only about 6 mV reaches it. SEC grows to 0.85 V peak to peak by 8 ms, short of the doubler's two drops. See Source resistance |
| Monitor's falling trip when cold | At tt and 0 C, 3 of 200 mismatch samples of the drawn monitor release EN below 0.8 V (least 0.795 V, see Monitor). At the three corners of the specification every sample holds, the least falling trip being 0.810 V at ss_cold | The falling trip is lowest when cold (0.823 V nominal at tt and 0 C), the drawn monitor releases about 10 mV lower than its schematic, and the falling trip's mismatch sigma there is 11 mV. The rising trip has no room to move up, so the mend must narrow the spread (note on the monitor falling trip when cold) |
| Substrate current from D1 | No simulation shows what share of D1's junction current reaches the monitor's nodes | SPICE models no substrate. D1's source swings 0.56 to 0.69 V below VSS every cycle, and its junction carries 0.45 to 0.82 uA on average at +150 mV, while 75 to 143 pA drawn from one monitor node moves the rising trip by 20 mV (`make substrate`). The layout rings D1 and the switch with a p+ ring and an n-well collector ring on VSS and places them 390 um from the monitor, which must keep that share below about 1e-4 |
| Monitor at the skewed corners | At fs and 70 C the rising trip is 1.059 V, above 1.0 V, and the current at 1.0 V is 43.1 nA. At sf and 0 C the falling trip is 0.787 V, and 4 of 30 samples at ff and 0 C fall below 0.8 V | The skewed corners shift the lvt PMOS threshold by about 0.15 V, against 0.09 V at ss and ff. At fs and 70 C the reference's mirror is no longer saturated and its off kick devices leak, so the branch current triples (note on the monitor at the skewed corners) |
| Enable at -100 mV at fs and 70 C | STORE reaches 1.045 V within 8 ms of a -100 mV step, below that corner's rising trip of 1.059 V, so EN is not asserted (charge_m100, extracted leaves) | The doubler holds its row at every corner, and STORE passes 0.5 V after 3.09 ms. The rising trip at fs and 70 C is the monitor's item above |

The crossed corners (ss at 70 C, ff at 0 C, sf and fs at 0 and 70 C, and ss and ff with the passives the other way) are outside the three that the specification names. They were run once, nominal, by `make crossed`, and are recorded in the crossed-corners results.
