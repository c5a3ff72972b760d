# Resistance extraction of the core

kk_switch is signed off with `parasitics = "rc"`, because only resistance extraction sees R_feed's heads and the switch's straps. We first gave komkick_core the same setting, so that its enable-time row would see the feed as drawn. `signoff extract` of the core then took 32 s and wrote 9,104 wire resistors, and R_feed came out as its 42.2 ohm body with 2.86 and 2.85 ohm heads, as in the switch alone.

The 8 ms charge_p150 run on that netlist did not finish. `signoff sim signoff/komkick_core.toml charge_p150 --corner tt`, with the core extracted with resistance, was stopped by signoff's own 30-minute time-out (30 min 30 s of CPU). The same run with capacitance only took 3 min 39 s. Most of the resistors are milliohm pieces of the MIM plates, the straps and the channel tracks, and each adds a node to a stiff circuit that ngspice must step at 0.23 us for 8 ms.

komkick_core is therefore extracted with capacitance only, and kk_switch alone keeps "rc". In the assembly's row R_feed is the body alone, 42.2 ohm at tt and 38.3 ohm at ff_hot, 12% below the drawn feed. A lower feed lets more power into the PT, so the enable times of the assembly are somewhat optimistic. The feed as drawn is held by switch_rfeed in the kk_switch configuration, and a run of the whole IP with the switch's heads must come from a configuration that gives kk_switch `parasitics = "rc"` with the other leaves extracted with capacitance.

The run on the core with resistance was later made outside CI with a time-out of its own (`tools/core_rc.toml`, `make core-rc`). It took about 80 min of one core on a loaded machine, and EN came at 3.04 ms at tt against 2.94 ms with capacitance only, with STORE past 0.9 V at 2.64 ms (`doc/results/core-rc.md`). The leaves' run of `signoff/komkick.toml`, with kk_switch alone extracted with resistance, gives 3.02 ms.
