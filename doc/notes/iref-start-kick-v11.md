# Reference start-up with low-leakage kicks

The first build kicked nbias and the self-cascode gate with two lvt PMOS of W/L = 0.42/1, gated by READY. At fs and 70 C each leaks 2.5 to 2.9 nA with V_SG = 0, which lifted the branch to 10.1 nA (note on the monitor at the skewed corners). We tried four replacements on the schematic, each with ref_startup at the eleven corners (`signoff sim signoff/kk_iref.toml ref_startup --schematic`, scratch copies of kk_iref, not kept).

| Kick | Result |
|---|---|
| Standard-vt PMOS, W/L = 2/0.5 | Too weak below 0.6 V at the cold corners: v_start_v 0.72 V at tt, 0.85 V at sf_cold |
| lvt PMOS, W/L = 0.42/20 and 4/20 | The long gate couples READY to STORE through the n-well (about 1.4 pF against the 200 fF MIM at 4/20), so READY rises with STORE and the kick never acts: 0.0053 nA at sf_cold after 10 ms |
| Source followers (lvt NMOS from STORE, gate KICK) | Too weak below 0.8 V at ss_cold: v_start_v 0.90 V |
| NMOS on pbias, READY charged by a standard-vt PMOS on pbias | Leak-proof, but once the kick weakens READY stalls half way and the kick draws 300 nA for milliseconds (ff_cold) |

The kick is now a standard-vt NMOS that pulls pbias down while KICK = not READY is high, and one 2/16 mirror unit charges READY. With a 200 fF MIM and a plain inverter the kick ended near 0.4 V of STORE at ss_hot and sf_hot, and the reference then climbed from a few hundred picoamps at the rate its nanoamps charge the pair's 9 pF of gate, so v_start_v read 0.85 V. A 20 x 20 um MIM and a long pull-down in the KICK inverter keep the kick on until READY is well up. ref_startup then gives 1.96 to 4.98 nA against 2.72 nA at tt and v_start_v of 0.40 to 0.58 V at every corner.

Note that v_start_v now takes the last rise of the copy current through half its final value, because the kick drives the copy to hundreds of nanoamps first.
