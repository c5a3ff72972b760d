# Reference needs a third branch

The architecture (Blocks and budgets) gives the reference two branches of about 4 nA. A two-branch self-cascode, where the triode device shares its gate with the weak-inversion pair, has no defined current, because in weak inversion every device scales by the same exponential. A transient of that version at tt settled at 28 pA in all.

The self-cascode therefore has its own diode branch (`scm_gate`), fed at half a branch. In the first build the reference drew about 9.8 nA at 1.0 V at tt instead of 8 nA, and monitor_iq gave 23.2 nA.

Even with its own branch, the current depends strongly on how far the self-cascode's ratio sits from the pair's 1:16. With 1:8 the branch current rose 58 % between 1.0 and 1.6 V of STORE. With 1:16 and a 40 um upper device it rises about 30 %. Because the monitor's threshold depends on the reference current only through a logarithm, we estimate that at about 3 mV of trip per 100 mV of STORE.

The reference is now built from unit devices (see `doc/notes/monitor-spread.md`). The pair units are wider (W/L = 8/8 in place of 2/8), so the pair runs deeper in weak inversion, and the branch current fell to 2.84 nA at tt, 2.04 nA at ss_cold and 6.34 nA at ff_hot (ref_startup, `signoff sim signoff/komkick.toml ref_startup --corner C --samples 0`, schematic). The reference then draws about 7 nA at tt, and monitor_iq gives 13.3 nA at tt, 9.5 nA at ss_cold and 31.1 nA at ff_hot.
