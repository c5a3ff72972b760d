# Clamp window at 15 uA

The first cut of kk_clamp (two nfet_01v8, W = 2 um, L = 1 um) held STORE at 1.87 V with 15 uA in ss_cold, against 1.70 V, while it leaked only 0.57 uA at 1.2 V in ff_hot (clamp_iv, schematic, ss_cold and ff_hot). At W/L = 2 the charging current puts the stack in moderate inversion, so STORE climbs 0.44 V from 1 to 15 uA in ss_cold, where a stack in weak inversion climbs about 0.27 V.

The window between the two limits is 0.50 V, and it has to hold the ss_cold slope from 1 to 15 uA plus the spread of the stack from ss_cold to ff_hot at 1 uA. In a DC sweep of the bare stack at the three corners (a scratch deck, not kept) we tried standard and lvt NMOS with the bodies on VSS and on the sources, and standard, lvt and hvt PMOS in their own wells, against the same two limits. The PMOS stacks spread 0.35 to 0.7 V between the corners at 1 uA alone and never close it. The lvt NMOS is too steep at 15 uA once it is narrow enough to leak 1 uA. The standard NMOS closes it at L of 0.26 to 0.4 um, with the most to spare just inside the 0.25 to 0.5 um model bin. At L = 0.25 um (the bin below) the stack needs 0.48 V, and at L = 1 um it needs 0.53 V.

The clamp is now two nfet_01v8 with W = 3.6 um and L = 0.26 um, bodies on VSS. clamp_iv on the schematic gives:

| Corner | STORE at 1 uA | STORE at 15 uA | Clamp current at 1.2 V |
|---|---|---|---|
| tt | 1.322 V | 1.610 V | 0.24 uA |
| ss_cold | 1.404 V | 1.677 V | 0.08 uA |
| ff_hot | 1.215 V | 1.530 V | 0.82 uA |

That leaves about 20 mV at each end, which is close to three sigma of mismatch (7 mV on STORE and 0.07 uA on the leakage, from 20 samples at ss_cold and at ff_hot). If the largest charging current turns out nearer the 4 uA of the ideal-switch bound, the margin at ss_cold grows by about 0.13 V and W can come down to make room at ff_hot.
