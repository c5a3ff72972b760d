# Reference start-up kick

The first start-up circuit pulled only `nbias` up while `ready` was low. In ss_cold the pair then turned on but the self-cascode gate stayed low, so its triode device carried nothing, `ptat` followed `nbias` and the mirror never took over. A transient of kk_iref alone at ss_cold (STORE 0 to 1.0 V in 5 ms, the ref_startup ramp) showed one branch at about 10 pA until STORE reached 0.94 V.

We now kick `scm_gate` as well, with a second small PMOS on `ready`. With that change ref_startup at ss_cold gave 2.66 nA at 10 ms and v_start_v = 0.584 V in the first build. With the unit-device reference it gives 2.04 nA and 0.542 V (`signoff sim signoff/komkick.toml ref_startup --corner ss_cold --samples 0`, schematic). The kick devices carry only their off-state leakage once `ready` has been charged to STORE.

Note that at ff_hot, and at tt at 70 C, `ready` does not stay low. The mirror leaks enough at V_SG near zero to charge the READY capacitor as fast as the bench ramps STORE, so the kick is not needed there and the reference starts on leakage alone (v_start_v = 0.470 V at ff_hot and 0.528 V at tt and 70 C).
