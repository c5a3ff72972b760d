# SEC pad protection

SEC leaves the chip for the PT secondary, so it needs a pad, and the ordinary pad does not serve it. SEC swings from about -3.5 V to +1 V against the substrate, while an ordinary pad has an n+ diode to VSS and a p+ diode to the upper rail. A 100 um2 diode_pw2nd_05v5 from VSS to SEC held SEC between -0.61 and +1.00 V at +150 mV and tt, STORE then reached only 0.54 V at 8 ms, and EN never rose (charge_p150 on the schematic, with that diode added to a scratch copy of the board). Moving SEC's DC level up does not help. The diode to STORE then clamps the positive peaks, and STORE is 0 V at start.

## What SEC gets

SEC's negative excursion is blocked by seven 5 V NMOS diodes in series from VSS down to SEC. Each sits in its own isolated p-well with its body on its lower node, so SEC touches only an n+ diffusion inside an isolated p-well and never the substrate. The stack turns on near -5 V, and in operation each device sees under 0.6 V, where it leaks 4 nA at -3.5 V and tt and 33 nA at ff_hot (a transient sweep of the stack alone, scratch deck, not kept). The deep n-wells are tied to STORE. SEC's own p-well then conducts into STORE once SEC rises 0.6 V above it, which is SEC's positive path to the STORE rail clamp.

The other ports have ordinary pads, a grounded-gate 5 V NMOS to VSS and a PMOS diode to STORE. VIN and PRI stay within +/-0.5 V, where the drain junctions pass at most a few microamps, and EN lies between the rails. STORE has a grounded-gate NMOS as its rail clamp. All of these are on the board in `benches/parts/pads.spice`, so every top-level bench carries their leakage and capacitance.

## What did not work

The first try used the kit's junction diodes, a string of n+ to p-well diodes for SEC and strings of p+ to n-well diodes for the positive paths. ngspice could not find an operating point for two or more of them in series (gmin and source stepping failed, and the transient stopped with a time step too small), and a lone diode's current came out in steps of a few microamps at small bias. We took MOS diodes and grounded-gate devices, whose junctions the BSIM model gives with the drawn areas, and the runs then converged at every corner.

## What it costs

With the pads on the board, the largest 5 V stress moves to SEC's own well, from STORE down to SEC: 4.27 V at +200 mV and 4.56 V at -200 mV, against 5.5 V (stress_p200 and stress_m200 at tt, schematic). Every top-level row runs with the pads in place, so the README's figures include them.
