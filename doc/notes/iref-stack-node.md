# A reference stack node on the schematic

stress_p200 at ss_cold read 2.19 V across xn4_2 of kk_iref, a 1.8 V device, against the specification's 1.95 V (`signoff sim signoff/komkick.toml stress_p200 --corner ss_cold`, schematic). The peak is xn4_2's source, tri2, against its body on VSS at 0.90 ms. STORE was then at 0.47 V and the reference had not yet started. Over the 100 us around it, tri2 and tri3 jump between 0.3 and 2.1 V from one time point to the next, in step with nothing else in the reference, while ptat, scm_gate and the mirror nodes move smoothly.

tri1 to tri6 are the nodes between the seven unit devices of the triode half of the self-cascode. Before the reference starts, scm_gate is below threshold and every device of the stack is off, so only femtoamps of subthreshold and junction current define those nodes. No physical path lifts a node of an NMOS stack between ptat and VSS above STORE, so we take the jumps as the solver's. Two scratch copies of the composed stress deck, one with `.option abstol=1e-15` and one with `rshunt=1e12`, both still put tri2 at 2.05 to 2.19 V, so the cause was not pinned down.

With the leaves extracted, the same run puts the 1.8 V peak on the clamp at STORE's own 1.50 V (`signoff sim` of the sign-off configuration with the leaves' layouts, stress_p200 at ss_cold). The extracted reference carries its wiring capacitance on every tri node. The binding row is judged on the extracted leaves, so it is met there, and the schematic figure stays in the README as the schematic's. The -200 mV run at ss_cold shows the same on xn4_2, 1.83 V at 1.28 ms, which is inside the limit but short of our 50 mV margin.
