# Gate bias restore

The gate bias of the first build held G only through teraohms between about -1.2 and +0.2 V. After an input drop-out G kept the class C mean of the last run (-0.15 V at tt, -0.19 V at ss_cold), and the first ring of the next positive step was clamped by the pull-down (xmpb), which took G further down to -0.32 V, past the switch's cut-off. The loop then never restarted (review finding F1). G needs a DC restore of a few nanoamps that brings it back to 0 V within 1 ms once the swing stops and leaves the class C mean at full swing where it is.

## How it works

The restore is a pair of lvt PMOS (xmr1, xmr2) in anti-series between VSS and G. Their sources and n-wells are on the middle node X, and their gates are on VP. VP is held below X by a diode-connected reference (xmc, one twentieth of each output) that sits in the same well, so both outputs are mirrors of xmc. Whichever output has X as its source limits the current, so the pair passes twenty times xmc's current in either direction and saturates beyond about 0.1 V. G touches only p+ in an n-well on X, and X follows the higher of G and VSS, so the well never forward-biases to the substrate.

xmc's current comes from a small charge pump on SEC. C_p (a 3 by 3 um MIM) couples SEC to Y, xmd's channel pulls VP down when SEC falls, and its drain junction returns Y to about +0.6 V when SEC rises. A small swing on SEC moves Y through neither of xmd's thresholds, so at small swing the restore is off and the old window sets G (g_rest_mv below).

When the swing stops, the pump stops, and xmc discharges the gates on VP by itself. The current of a subthreshold diode that discharges its own gate capacitance falls as C n kT/q / t, whatever its threshold, so the restore's charge in the first millisecond depends little on the corner. The ratio of twenty makes that charge large enough, and the pump is sized so that the restore runs at a few nanoamps while SEC swings.

| Device | Size | Reason |
|---|---|---|
| xmr1, xmr2 | lvt, 10 / 15 um | Their gates are most of the capacitance on VP, which holds the restore after the swing |
| xmc | lvt, 0.5 / 15 um | One twentieth of each output |
| xmd | 5 V, 1 / 0.5 um | Its n-well is on VSS, so it stands in the row of the other 5 V devices |
| C_p | MIM, 3 by 3 um | Pumps against Y's wiring at the cold corners |

## Results

The block figures come from `signoff run signoff/kk_gatebias.toml` on the extracted cell at all eleven corners. G is back within 0.2 mV of 0 V 1 ms after the full swing of gate_rest stops (g_after_1ms_mv, -0.05 to +0.13 mV), and G's mean at 20 mV peak to peak stays within 0.2 mV of 0 V (g_rest_mv).

The top-level runs below are `signoff sim signoff/komkick.toml BENCH --corner C` on the extracted leaves. The restart benches step the input to +150 or -150 mV, drop it to 0 V from 2 to 3 ms and then step it to +100 or -100 mV. Before the restore, restart_p100 never reached 1.5 V peak to peak after the second step at tt (schematic).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| restart_p100: G at the second step, time to 1.5 V peak to peak | -2.3 mV, 0.040 ms | -3.0 mV, 0.062 ms | -1.6 mV, 0.039 ms |
| restart_m100: the same | -2.0 mV, 0.026 ms | -1.6 mV, 0.026 ms | -1.9 mV, 0.033 ms |
| Loop deaths after either second step | 0 | 0 | 0 |
| charge_p150: G's mean over 7 to 8 ms | -0.252 V | -0.267 V | -0.245 V |
| charge_p150: EN asserted | 2.99 ms | 3.05 ms | 3.40 ms |
| charge_p150: STORE at 8 ms peak, STORE at EN | 1.395 V, 1.003 V | 1.474 V, 1.049 V | 1.287 V, 0.993 V |

On the whole extracted core with its drawn wiring (`signoff sim signoff/komkick_core.toml charge_p150 --corner C`), EN comes at 2.92, 2.96 and 3.33 ms and G's mean is -0.253, -0.266 and -0.249 V at tt, ss_cold and ff_hot. charge_p100 and charge_m100 at tt pass 0.5 V on STORE after 2.12 and 2.40 ms, with no loop death. The 200 mV stress runs keep every 1.8 V device within 1.50 V and every 5 V device within 4.53 V at the three corners, so the lvt restore devices add no stress beyond STORE's own. Before the restore, G's mean in charge_p150 was -0.26 V at tt and EN came at 3.02 ms (extracted), so the restore moves the class C mean by 8 mV.

## Oscillation threshold

The review found that the loop oscillated only from +/-12 mV at tt and ss_cold and +16 / -20 mV at ff_hot, where the model says +/-8, +/-5 and +16 / -17 mV. Between about 6 and 10 mV the loop grew to 0.3 to 0.8 V and then decayed while G's mean crept up. With the restore, `make minstart` finds the least step at which SEC's swing from 7.5 to 8 ms is at least that from 0.5 to 1 ms at +8 / -8 mV at tt, +12 / -10 mV at ss_cold and +14 / -16 mV at ff_hot (schematic, the results of the smallest start). At +8 mV and tt the old gate bias grew SEC to 0.26 V and let it decay to 0.11 V by 8 ms, where the restore grows it from 0.28 to 0.56 V (start_p50 at vstep = 0.008, schematic, the old bias from a scratch copy). At ss_cold the loop holds about 0.8 to 1 V from +10 and -8 mV, with its late swing within 1 % of its early one, so the threshold there sits at the edge of that plateau and stays above the model's.

The pump is idle at such swings, so the change must come from the restore pair's own conduction near zero gate drive. We have not separated it further.

## What failed on the way

Ideal elements in a scratch copy set the budget first. A 300 Mohm resistor from G to VSS let restart_p100 restart 39 us after the second step at tt, with G at -12 mV at the step. A saturating pull-up of 3 nA and of 30 nA (a tanh of G) left G's mean at +150 mV at -0.259 and -0.256 V, with EN at 3.03 and 3.19 ms (charge_p150, tt, schematic). So a restore of a few tens of nanoamps at full swing is tolerated, and the restore's corner spread is the real limit.

A plain pseudo-resistor of leakage can't meet it. An lvt PMOS with its gate on its source passes from about 0.5 pA (sf_cold) to 160 nA (fs_hot) per um at -0.2 V, a spread of 3e5, and a single device with a fixed gate bias clamps G's positive peaks hard, because G then becomes its source.

The first pump-fed cut (a ratio of 2, an lvt xmd) held every corner on the schematic but failed twice once drawn:

| Attempt | Run | Result |
|---|---|---|
| xmd (lvt, n-well on VSS) in the row of the 5 V devices, the restore in the same row | `signoff extract signoff/kk_gatebias.toml kk_gatebias` | No match. Abutting n-wells merged, so X was shorted to VSS and every lvt device came out under the thick-oxide marker as a 5 V device. The restore now has a row of its own and xmd is a 5 V device |
| Ratio 2, C_p 3 by 3 um | kk_gatebias configuration, extracted | gate_after_swing from -7.5 to -176 mV, 7 of 11 corners outside +/-50 mV; restart_p100 at ss_cold dead, with G at -0.158 V at the step |
| n-wells of the restore on VSS instead of X | gate_rest, extracted | G's mean at full swing from -340 to -448 mV, because X's junction to the well clamps G's positive peaks through xmr2 |
| Ratio 10, C_p 2 by 2 um | gate_rest, extracted | -161 mV at sf_cold |
| Ratio 20, C_p 2 by 2 um | gate_rest, extracted | -28 mV at sf_cold |
| Ratio 20, C_p 3 by 3 um (chosen) | gate_rest, extracted | within 0.2 mV at every corner |
| C_p stacked above C_c, SEC's route out of the gate bias left where it was | `signoff run signoff/komkick_core.toml --only drc,lvs` | capm.11 at four places: the route passed 0.35 um below C_p's plate. It now leaves from C_c's bottom plate further right |

The schematic hid two loads. X's n-well carries about 60 fF to the substrate, and Y's wiring about 10 fF to VSS and the substrate, which neither the schematic nor its junction areas hold. Adding the extracted wiring capacitances to the schematic reproduced the failure, and leaving out either group cured it at sf_cold. With X loaded, X follows G up on each positive peak through xmr2, which is then fully on, and xmr1 can discharge it only at the restore's current, so the pair rectifies and pulls G's mean down while SEC swings. A weaker pump makes that worse and leaves less charge on VP for the hold. A larger ratio and a larger C_p cure both, which is why a restore of a few nanoamps needs a pump much stronger than its hold suggests.
