# Gate net of komkick_core

The first split of the top level gave komkick_core the ports vin pri sec p store en vss, with G wholly inside it. The charge_p150 deck, run unchanged at tt (`signoff sim signoff/komkick.toml charge_p150 --corner tt --schematic`), then failed its gate_mean_v measure with "no such vector as v(xkk.g)", and the charge_p100, charge_m100 and charge_p150 decks save v(xkk.g) as well. The decks probe G through the komkick instance, and one level more of hierarchy moved it to xkk.xcore.g. The estimated wire load of G could not be placed in komkick either.

G is now a port of komkick_core, after PRI, and komkick ties it to a net of its own name. The decks find v(xkk.g) again, the wire load on G sits with the other estimates in komkick, and the same charge_p150 run completed, with gate_mean_v = -0.26 V.
