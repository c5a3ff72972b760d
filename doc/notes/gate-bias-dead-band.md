# Gate bias dead band

With the diode-connected PMOS alone on the gate (xmpg), the loop died at small inputs and on a slow input ramp (review finding E1). At +30 mV and tt, G's mean rose from 0 to +0.19 V by 5 ms, SEC fell from 1.11 to 0.11 V peak to peak between 5 and 6 ms, and G was left at +0.26 V with the switch always on. That was a scratch copy of the start_p50 deck at vstep = 0.03 on the schematic, default reltol.

The review put this down to xmpg rectifying the swing. The runs do not bear that out. A DC sweep of xmpg at tt gives under 0.02 pA through its channel at -0.3 V, ten times less than the 0.13 pA that moves the 3.3 pF on G by 0.2 V in 5 ms. With xmpg taken out altogether, G's mean still rose by the same 0.12 V in 3.5 ms. With `.option reltol=1e-4` the same deck with xmpg held +30 mV and -40 mV through 8 ms, with G's mean at most +0.03 V. So most of the rise was the solver's own charge error. G is held only through teraohms, and the Newton tolerance on the microamps of displacement current into G leaves a residue that the node integrates.

The ramp showed how large that residue can be. With the new pull-down below in place and the default reltol, the ramp_p150 deck (at tt, in a private copy of the tree) grew the loop at 4.6 ms, 14 mV on VIN. G's mean then rose by 0.15 V in 1 ms, although the only device on G that conducts at that swing (the pull-down, at the positive peaks) pulls it the other way, and the loop died (loop_deaths = 1, enable at 24.2 ms after a restart at 13.5 ms). The same deck with 0 V sources in series with G's devices, which changes no physics, did not die. A pull-down four times wider (W = 40 um) died the same way, and reltol = 1e-4 held it. Every top-level deck therefore runs at reltol = 1e-4 and says why beside the option. An 8 ms run takes about twice as long.

The circuit still needed a fix, because nothing on G resisted an upward drift from any cause, whether solver residue or leakage in silicon. Two attempts failed before the present one:

| Attempt | Run | Result |
|---|---|---|
| A second PMOS mirrored to xmpg (gate and drain on VSS, source on G), W = 1 um, L = 4 um | +30 mV, tt, 8 ms | G's mean still rose to +0.21 V and the swing began to fall. It leaks under 1 pA at +0.3 V |
| Both PMOS at W = 10 um, L = 0.5 um | +150 mV, tt | Held at +30 mV, but enable took 3.25 ms against 2.41 ms and the PT drive fell from 9.2 to 6.7 uW. Clamping both peaks shrank G's swing |
| The mirrored PMOS at W = 10 um, L = 0.5 um, xmpg kept at 1 by 4 um (chosen) | +30 and -40 mV, tt; +30 mV at ss_cold and ff_hot | Held, with G's mean between +0.04 and -0.14 V and SEC growing |

The mirrored device (xmpb) has G as its source and its n-well on VSS, so G forward-biases its body and it leaks from about +0.2 V (1 nA at +0.4 V at tt, 60 pA at ss_cold, 20 nA at ff_hot). It is the pull-down of the window: at small swing G's mean sits at 0 to -0.1 V, and at full swing it clamps G's positive peaks near +0.6 V, where the old junction clamp stopped them near +0.85 V. G's mean at +150 mV moved from -0.12 to about -0.26 V at every corner and the switch is off for about half of the cycle. Pulling up, xmpg is unchanged and still holds G above about -1.2 V, so the class C bias stays bounded. With xmpb there is no n+ diffusion on G, and both devices are ordinary drawable PMOS.

The bias also recovers when the envelope shrinks. A +150 mV step that fell to +30 mV at 4 ms kept the loop running at 2.2 V peak to peak with G's mean at -0.19 V, and STORE held near 1.15 V through 12 ms (scratch, tt, default reltol). These scratch runs used the other blocks as last committed, before the pads were added to the board.

## Result

The benches below ran with `signoff sim signoff/komkick.toml BENCH --corner C` on the schematic of the working tree, with the pads on the board and reltol = 1e-4, one corner at a time.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| ramp_p150, enable | 22.3 ms | 22.3 ms | 23.0 ms |
| ramp_m150, enable | 21.3 ms | 21.4 ms | 22.8 ms |
| loop_deaths, both ramps, charge_p100, charge_m100, charge_p150, stress_p200, stress_m200 | 0 | 0 | 0 |
| G's mean and off fraction at +150 mV | -0.26 V, 0.52 | -0.27 V, 0.54 | -0.25 V, 0.50 |

On ramp_p150 at tt the loop grew at 4.6 ms (14 mV) and G's mean stayed between +0.004 and -0.20 V up to enable. The old element in the same tree and at the same reltol also reached enable (23.6 ms, no death), but G's mean rose to +0.11 V between 8 and 16 ms, so the dead band was only narrower. At ff_hot it charged STORE to 0.28 V at +35 mV and 0.27 V at -30 mV in 8 ms, where the new bias reaches 0.36 and 0.32 V.

The smallest step that charges STORE past 0.3 V in 8 ms moved as follows (`make minstart`, whose record is in the results folder). The old figures come from the same search run on the last commit, with the old element and the default reltol.

| Corner | Old element | Pull-down added |
|---|---|---|
| tt | +50 / -50 mV | +35 / -30 mV |
| ss_cold | +40 / -40 mV | +35 / -30 mV |
| ff_hot | +60 / -60 mV | +35 / -30 mV |

At +25 mV the loop now runs through 8 ms at every corner and STORE reaches only 0.20 to 0.24 V, so the smallest start is set by the charge per cycle and no longer by the gate bias.

The window holds G only at small swing and at full swing. Once the swing stops, G kept the class C mean of the last run, so the loop could not restart after an input drop-out. The restore added for that is described in the note on the gate bias restore.
