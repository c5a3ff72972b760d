# Gate bias squegging

The first cut biased the switch gate as planned: a PMOS pseudo-resistor from G to VSS (gate and source on VSS) whose p+ to n-well junction clamped the positive peaks of G, and a PMOS keeper of the same kind on SEC. At +150 mV and tt, STORE reached 0.9 V at 3.9 ms and 1.57 V at 7.2 ms, and then the loop stopped dead. G sat at -1.6 V, below the native threshold, and STORE drifted down through its 20 Mohm (charge_p150, schematic). With a smaller coupling cap, and at +200, -200 and -100 mV, the same collapse came within 1 to 2 ms.

Both clamps rectify. As the swing grows they move G and SEC down, and nothing moves them back up except junction leakage. Once the gate bias is deep enough that the switch conducts for only a short part of the cycle, the loop gain falls, the swing shrinks, and the bias is left behind with the switch held off. This is the classic squegging of a self-biased class C oscillator whose bias network is slower than its envelope. Taking the gate clamp out (a 1e14 ohm stand-in) removed the collapse at +150 mV, so the gate network was the cause. A stronger gate clamp (W = 10 um) made it collapse sooner.

Two fixes were tried and dropped. An NMOS keeper on SEC that clamps the negative peaks kept the loop alive but left the gate centred, and STORE reached only 1.01 V in 8 ms. Ideal restore resistors of 30 to 300 Mohm on G and 3 to 30 Mohm on SEC also kept it alive, but slowed charging and are far too large to draw in poly.

The gate pseudo-resistor is now diode-connected (gate and drain on G, source and n-well on VSS). Its junction still clamps G near +0.5 V, and its channel now holds G above about -1.2 V. The gate's self-bias is bounded both ways, so it can't sink far enough to hold the switch off, and the gate still swings well below threshold for a class C off window. With this change, and the switch of the note on switch width, the loop ran through 8 ms at +/-100, +150 and +/-200 mV at tt, ss_cold and ff_hot, with 10, 15 and 20 switch fingers (schematic, 45 runs of scratch copies of the charge_p150 deck, not kept). The charge and stress benches confirm it at every corner.

This bias left a dead band at small swing, where nothing held G's mean down. A second PMOS now pulls G down from about +0.2 V, as the note on the gate bias dead band describes.
