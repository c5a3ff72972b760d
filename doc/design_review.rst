Design review
=============

The plan was reviewed before any design work by reviewers who read only the specification, the locked limits and the plan. Two faults came from the linear analysis made while the plan was written (P1, P2), the first review found R1 to R14, and a second review of the plan added S1 and S2. The plan was fixed for each, and no limit was eased. The last five rows (D1 to D5) are faults of the plan that showed up only in simulation. Each has a note in ``doc/notes``.

Figures are from ``signoff run signoff/komkick.toml`` on the schematic, with block benches from ``signoff sim`` where a row names one. Nothing has been drawn or extracted yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - P1
     - A PT primary in series with the switch is capacitive at DC, so STORE gains only the step's energy (1.5 nJ against 7 nJ for 1.2 V).
     - serious
     - Common-source stage: R_feed from VIN to PRI, PT primary across the switch.
     - charge_p100 and charge_p150. At tt STORE passes 0.5 V in 2.29 ms at +100 mV and reaches 1.41 V at +150 mV.
   * - P2
     - With both modes coupled alike, no growing pole exists for a negative input.
     - serious
     - ``pt_rosen`` reverses mode 1's coupling, as a Rosen bar's lambda/2 mode does.
     - charge_m100 passes 0.5 V in 2.11 ms at tt. pt_ring measures the coupling signs as -1 (mode 1) and +1 (mode 2).
   * - R1
     - R_feed of 100 to 300 ohm starves the PT, and STORE stalls near 0.7 V.
     - serious
     - R_feed of 48 ohm, drive power printed.
     - charge_p150 at tt: 9.2 uW into the PT, switch off 48% of the cycle, STORE 1.41 V. charge_p100 met at every corner.
   * - R2
     - A DC-coupled gate clamped at -0.5 V keeps the normally-on switch on most of the cycle.
     - serious
     - Gate AC-coupled through 0.8 pF of MIM, PMOS pseudo-resistor, no n+ on G.
     - charge_p150 at tt: gate mean -0.12 V, off fraction 0.48. See D1 for the clamp that replaced the plan's one-sided one.
   * - R3
     - D2 with its body on VSS drops 1.1 to 1.35 V, and STORE cannot pass about 1.6 V.
     - serious
     - D2 in an isolated p-well with its body on P, deep n-well on STORE, C_pump 25 pF.
     - doubler_q at 3 V peak to peak into 1.2 V gives 18.1, 17.4 and 18.6 pC a cycle at tt, ss_cold and ff_hot (4 V: 41.8, 44.5, 38.1 pC). charge_p150 and the stress rows are met at every corner.
   * - R4
     - With the reference off, leakage tips EN high at STORE of 0.2 to 0.6 V.
     - serious
     - EN pulled up only through a mirror of I_ref, about 1 nA of pull-down always on, EN held low until the reference is up.
     - monitor_trip: EN's peak below 0.8 V is 3, 1 and 74 mV at tt, ss_cold and ff_hot. enable_low is met at every corner (0.94 V at tt).
   * - R5
     - The standard pfet_01v8 cannot run the reference from 0.6 V in ss_cold.
     - serious
     - pfet_01v8_lvt in kk_iref and kk_monitor.
     - ref_startup: the reference reaches half its current at STORE of 0.53, 0.58 and 0.48 V at tt, ss_cold and ff_hot.
   * - R6
     - monitor_iq with 20 Mohm on STORE reads 50 nA from the load alone.
     - serious
     - monitor_iq holds only kk_iref and kk_monitor.
     - monitor_iq: 23.2 nA at tt.
   * - R7
     - A model that takes the amplitude from the unloaded loop is off by 80%.
     - serious
     - The model solves the amplitude per STORE step from doubler_q.
     - Not built yet. model_agreement stands in the pending list.
   * - R8
     - A three-device clamp cannot close its window.
     - minor
     - Two nfet_01v8, W = 3.6 um, L = 0.26 um.
     - clamp_iv: 1.677 V at 15 uA in ss_cold, 0.82 uA at 1.2 V in ff_hot. store_max rows met at every corner.
   * - R9
     - The clamp was sized for +200 mV only.
     - minor
     - Sized for 15 uA, above either polarity.
     - STORE peaks at 1.52 V (+200 mV) and 1.49 V (-200 mV), both in ss_cold.
   * - R10
     - From L = 0.6 um the native threshold turns positive.
     - minor
     - L = 0.5 um exactly.
     - switch_dc: r_on at zero gate bias 47, 108 and 27 ohm at tt, ss_cold and ff_hot, switch off below -0.35, -0.26 and -0.48 V.
   * - R11
     - Two 5 nA branches and a 30 nA monitor leave no margin on 40 nA.
     - minor
     - About 4 nA a branch, monitor at most 25 nA.
     - monitor_iq 23.2 nA at tt. The reference needed a third branch and draws 9.8 nA (note on the third branch).
   * - R12
     - A common-source stage cannot start behind 3.3 kohm.
     - minor
     - Kept as a stretch row.
     - start_rs3k3 prints 2.47, so the row reads as met, but SEC swings only 11 to 27 mV and STORE stays at 0 V. It does not charge.
   * - R13
     - An n+ diffusion below VSS injects into the substrate, which SPICE does not model.
     - minor
     - Guard rings around D1 and the switch in the layout.
     - Not covered yet. The layout is not drawn.
   * - R14
     - The plan's PT gains were unloaded.
     - minor
     - Left to the model and the benches.
     - pt_ring with 17 pF on SEC: 55.2 and 106.2 kHz, decay 5.59 and 0.39 ms.
   * - S1
     - D2's p-well on P and deep n-well on STORE form a vertical PNP to the substrate, which the NMOS model lacks.
     - serious
     - The kit's PNP, scaled to about 250 um2 of well, sits in kk_doubler from P to VSS with its base on STORE.
     - In every bench with the doubler. At tt it moves t_store_0v9 from 2.19 to 2.28 ms (charge_p150 without and with it). Ten times the well area gives 2.97 ms.
   * - S2
     - Every binding row is held on the schematic, so layout capacitance could fail a row with nothing pending.
     - serious
     - A kind analog configuration of the drawn core will rerun every binding transistor row on the extracted netlist, with the same limits and corners.
     - Not built yet. Listed as pending (the drawn core, its configuration and the extracted rows).
   * - D1
     - The one-sided gate clamp squeggs. The loop stops with G at -1.6 V after 7.2 ms at +150 mV, and within 2 ms at +/-200 mV.
     - serious
     - Diode-connected gate pseudo-resistor, which bounds G between about -1.2 and +0.5 V.
     - Charge and stress benches at every corner run through 8 ms. Note on gate bias squegging.
   * - D2
     - A 1 mm switch does not start at ff_hot at +/-100 mV.
     - serious
     - 300 um switch and 48 ohm R_feed. r_on at +0.4 V is 11 ohm, above the plan's 5 ohm.
     - charge_p100 and charge_m100 met at every corner. Note on switch width.
   * - D3
     - The first clamp held STORE at 1.87 V with 15 uA in ss_cold.
     - serious
     - W = 3.6 um, L = 0.26 um.
     - clamp_iv. Note on the clamp window.
   * - D4
     - A two-branch self-cascode reference has no defined current, and the first start-up left it off up to 0.94 V in ss_cold.
     - serious
     - Third branch for the self-cascode, and a start-up kick on its gate.
     - ref_startup at every corner. Notes on the reference.
   * - D5
     - The monitor's temperature and mismatch spreads exceed the plan's error budget (about +/-24 mV against +/-20, and 3 sigma of about +/-51 mV against +/-20).
     - minor
     - None yet. The locked trip row holds with margin.
     - monitor_trip over 30 samples at each corner: 0.863 to 0.961 V. Note on the monitor spread.
