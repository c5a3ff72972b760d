# Model amplitude

The first cut of the model put the loop in harmonic balance with a describing function of the stage that was linear in V_PRI (I = y_drive V_SEC + y_out V_PRI, from two drive stages whose PRI swung against SEC at two sizes) and fed the doubler a pure sine. Its time to 0.9 V at +150 mV came out 9.6, 10.6 and 7.8 % short of the transistors' at tt, ss_cold and ff_hot, on the extracted leaves (`signoff sim signoff/komkick.toml model`). The frequencies and small-signal growth rates already agreed within 0.5 %.

We took the transistors' run apart at 1 ms (STORE at 0.43 V) with phasors of SEC, PRI and the PT's current:

- The PT's gain and input admittance, with SEC loaded by the doubler's describing function, matched the transistors within 1 to 3 %. The PT side was sound.
- The stage's current was 5 degrees off the model's. A fixed-amplitude drive run at the transistors' SEC and PRI phasors matched the linear describing function only along the phase it was fitted on. The switch is a conductance that the gate modulates at the oscillation, so its current holds a term in conj(V_PRI) through the conductance's second harmonic. A third drive stage with PRI in quadrature gives that term (y_image).
- SEC carried a 9 % third harmonic from the doubler's pulses. A drive run with that harmonic on SEC moved the stage's current by 0.11 mA of 1.9 mA, which was most of what was left. Two more drive stages with 8 % of third harmonic on SEC, in phase and in quadrature, give y_3 and y_3image, and the model puts the doubler's third-harmonic current into SEC's admittance at 3w to get V_3. Its V_3 then matched the transistors' within about 10 mV from STORE at 0.05 V to 0.9 V.
- Replaying the transistors' SEC waveform into the doubler at STORE 0.68 V gave 26.6 pC a cycle, as the transistors' STORE slope did (26.7 pC). The doubler table read at SEC's fundamental amplitude gave 28.0 pC, and at half SEC's peak to peak 26.2 pC. The model now reads the doubler's charge at half the peak to peak of the fundamental with its third harmonic.
- The envelope was clamped at the balanced amplitude, so the model reached it about 60 us early. The envelope now grows at the real part of the root of the loop linearised at its amplitude, which is the small-signal pole's rate at small swing and zero at balance.

With these the error is 3.9, 3.5 and 3.4 % at tt, ss_cold and ff_hot (same bench, extracted leaves). The model still runs about 1 % high in SEC's fundamental between 0.2 and 0.7 V on STORE. The fifth harmonic on SEC (2 %) is not in the model.

Away from +150 mV the sweep of input (`make sweep`, `doc/results/sweep.md`) shows where the model still falls short. From -200 to -100 mV and at +150 and +200 mV it is within 9 % of the transistors, but at +100 mV it is 9 to 32 % slow and at +75 mV 35 to 71 % slow, and at +50 mV it finds no loop pole at some amplitudes and gives no time. At the lower positive inputs the drive's describing function, taken at the mode's anti-resonance with an 8 % third harmonic, predicts too small a swing. We have not traced it further, and no row holds the model there.
