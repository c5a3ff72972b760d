# Start behind 3.3 kohm

The stretch row start_rs3k3 asks for a start from +200 mV behind 3.3 kohm. The common-source stage can't do it, because it loads VIN with R_feed in series with the switch, about 48 + 47 ohm at tt with the gate at rest. Only 200 mV x 95 / (3300 + 95), about 5.6 mV, then reaches the stage, which is well below the smallest input that starts the loop from a 10 ohm source (doc/results/minstart.md). In the review of the first build, a source of 330 ohm already left EN low at every corner.

The first build judged a start by the SEC swing late in the run over the swing early on. Behind 3.3 kohm SEC grew from 11 to 27 mV peak to peak, so the ratio read 2.47 and the row printed as met while STORE stayed at 0 V. A swing that small never gets through the doubler's two drops, so it charges nothing. The figure now counts a late swing only when it clears those drops, about 1.15 V peak to peak with STORE at 0 V (`benches/parts/start_meas.spice`), and a smaller one reads 0.

With that figure, start_rs3k3 reads 0 at tt. On the extracted leaves, SEC grows from 55 mV peak to peak at 0.5 to 1 ms to 0.85 V at 7.5 to 8 ms, which is still short of the doubler's drops, and STORE reaches 7 mV (`signoff run signoff/komkick.toml`). So the loop with the present gate bias does grow from 6 mV, slowly, where the first build's swing grew only to 27 mV. Whether it would charge STORE in a longer run was not simulated. The row stays printed as missed, and a start from such a source within 8 ms needs a stage whose input resistance is well above the source's, which this topology doesn't have.
