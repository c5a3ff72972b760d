# Reference start-up kick

The first start-up circuit pulled only `nbias` up while `ready` was low. In ss_cold the pair then turned on but the self-cascode gate stayed low, so its triode device carried nothing, `ptat` followed `nbias` and the mirror never took over. A transient of kk_iref alone at ss_cold (STORE 0 to 1.0 V in 5 ms, the ref_startup ramp) showed one branch at about 10 pA until STORE reached 0.94 V.

We now kick `scm_gate` as well, with a second small PMOS on `ready`. With that change ref_startup at ss_cold gives 2.66 nA at 10 ms and v_start_v = 0.584 V. The kick devices still carry no current once `ready` has been charged to STORE.
