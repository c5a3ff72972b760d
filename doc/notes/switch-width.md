# Switch width at ff_hot

The planned switch (about 1 mm of nfet_03v3_nvt at L = 0.5 um, with R_feed of 60 ohm) started and charged at tt, but at ff_hot the loop did not start at all at +/-100 mV (STORE 0.7 and 1.0 mV after 8 ms) and reached only 0.63 V at +150 mV. At ss_cold it stalled near 0.45 V at +/-100 mV (charge_p100, charge_m100 and charge_p150, schematic).

At ff_hot the native threshold is -0.54 V and the 1 mm switch has only 8 ohm at zero gate bias. The drain then sits at a tenth of the input, which starves the small-signal gain, and the gate's 2.5 pF takes most of the swing that the coupling cap offers, so the gate never reaches the threshold and the switch never turns off (off_fraction 0 at +150 mV).

A sweep of switch width (10 to 50 fingers of 20 um) and R_feed (48 and 60 ohm) at tt, ss_cold and ff_hot, at +/-100 and +150 mV, put the best point at 10 to 20 fingers with 48 ohm (scratch copies of the charge_p150 deck, not kept). We took 15 fingers (300 um). Its r_on at zero gate bias is 47 ohm at tt, 108 ohm at ss_cold and 27 ohm at ff_hot (switch_dc). Note that r_on at +0.4 V is 11 ohm, more than the 5 ohm of the plan's budget. The charge rows pass with it, because the off window, not the on resistance, sets the power into the PT.
