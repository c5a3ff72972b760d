# Reference needs a third branch

The architecture (Blocks and budgets) gives the reference two branches of about 4 nA. A two-branch self-cascode, where the triode device shares its gate with the weak-inversion pair, has no defined current, because in weak inversion every device scales by the same exponential. A transient of that version at tt settled at 28 pA in all.

The self-cascode therefore has its own diode branch (`scm_gate`), fed at half a branch, so the reference draws about 9.8 nA at 1.0 V at tt instead of 8 nA. monitor_iq still gives 23.2 nA at tt against the specification's 40 nA.

Even with its own branch, the current depends strongly on how far the self-cascode's ratio sits from the pair's 1:16. With 1:8 the branch current rose 58 % between 1.0 and 1.6 V of STORE. With 1:16 and a 40 um upper device it rises about 30 %. Because the monitor's threshold depends on the reference current only through a logarithm, we estimate that at about 3 mV of trip per 100 mV of STORE.
