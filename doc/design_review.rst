Design review
=============

The plan was reviewed before any design work by reviewers who read only the specification, the locked limits and the plan. Two faults came from the linear analysis made while the plan was written (P1, P2), the first review found R1 to R14, and a second review of the plan added S1 and S2. The plan was fixed for each, and no limit was eased. The last five rows (D1 to D5) are faults of the plan that showed up only in simulation. Each has a note in ``doc/notes``.

The figures in this first table are from ``signoff run signoff/komkick.toml`` on the schematic, with block benches from ``signoff sim`` where a row names one, as they stood before the IP was drawn. The later tables give extracted figures where they say so.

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
     - doubler_q at 3 V peak to peak into 1.2 V gives 18.1, 17.4 and 18.6 pC a cycle at tt, ss_cold and ff_hot (4 V: 41.8, 44.5, 38.1 pC). charge_p150 and the stress rows are met at every corner. The planted fault d2_body_vss (W5) is the review's case.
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
     - The model solves the amplitude from describing functions of the stage and the doubler, run at the corner, in harmonic balance with the PT (note on the model's amplitude).
     - model_agreement: the model's time to 0.9 V at +150 mV is 3.9, 3.5 and 3.4 % from the transistors' at tt, ss_cold and ff_hot (model bench, extracted leaves).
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
     - Read in the drawn core: p+ and n-well collector rings on VSS around D1 and the switch, the STORE blocks 390 um and more away (README, Layout). No simulation covers it, as E5 says.
   * - R14
     - The plan's PT gains were unloaded.
     - minor
     - Left to the model and the benches.
     - pt_ring with 17 pF on SEC: 55.2 and 106.2 kHz, decay 5.59 and 0.39 ms. The model loads the PT with the doubler's describing function, and its PT gain and input admittance match the transistors' within 1 to 3 % at STORE of 0.43 V (note on the model's amplitude).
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

Review of the first build
-------------------------

The first build was then read as a designer reads it, netlists and waveforms at every corner, with runs beyond its benches. Its findings are E1 to E9. A review of the work that followed added W1 to W5, and the faults that this round met only in simulation or in the checks are D6 to D11. The crossed corners, the model and the planted faults added D12 to D16. Figures marked extracted come from ``signoff run signoff/komkick.toml``, whose leaves are the drawn cells, and the others from ``signoff sim`` on the schematic, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - E1
     - The gate bias let G's mean drift up at small swing, so the loop died between about 10 and 55 mV and on a slow input ramp (enable at 34.7 ms on a 50 ms ramp to +150 mV at tt).
     - serious
     - A second PMOS on G (xmpb, source on G, n-well on VSS) that leaks from about +0.2 V and clamps G's positive peaks, with xmpg still holding G above about -1.2 V. Every top-level deck runs at reltol = 1e-4, because most of the drift was the solver's charge error on G (note on the gate bias dead band).
     - ramp_p150 and ramp_m150 with a seeded trrandom source sized from pri_noise, and loop_deaths on both ramps and on the ±100, +150 and ±200 mV runs, all rows of our own at every corner. Schematic: enable at 21.3 to 23.0 ms on the ramps, no death anywhere. ``make minstart``: +35 and -30 mV at every corner, against ±40 to ±60 mV before. Note that G takes several milliseconds to recover after a full swing stops (-0.1 V after 4 ms at tt, gate_rest variant run while drawing), which is slower than the plan's aim, while no run shows a death.
   * - E2
     - In 2 of 100 mismatch samples at ff_hot EN never rose, because REF_OFF was held by a 1 nA sink against an off PMOS's leak.
     - serious
     - REF_OFF is driven by a full inverter on READY (note on the hold-off leak).
     - ``make mismatch``: 200 samples at tt, ss_cold, ff_hot and at tt at 0 and 70 C, no sample in which EN never rises (schematic).
   * - E3
     - The falling trip was 0.745 to 0.835 V over the 90 samples of CI, below the specification's 0.8 V.
     - serious
     - Trip centred near 0.92 V, hysteresis about 50 mV at tt, sigma near 7 mV from larger unit devices (notes on the trip level and the hysteresis).
     - enable_low_falling over 30 samples at every corner, enable_low_falling_temp and monitor_trip_temp at tt at 0 and 70 C. ``make mismatch``: falling trip 0.812 V at least (tt at 0 C), rising trip 0.873 to 0.989 V over all 1000 samples (schematic).
   * - E4
     - SEC swings about 3.5 V below the substrate, so an ordinary pad diode clamps it and stops the charging.
     - serious
     - SEC's pad is a stack of seven 5 V NMOS diodes, each in an isolated p-well, with no n+ in the substrate on SEC. The other ports have ordinary pads. The board carries all of them, and the rating tool rates every kit device that they use (note on SEC's pad protection).
     - Every top-level bench runs with the pads. stress_p200 and stress_m200 put the largest 5 V stress on SEC's own well, 4.0 to 4.6 V extracted and up to 5.0 V on the schematic, against 5.5 V.
   * - E5
     - D1 injects a quarter of its current into the substrate, which SPICE counts as charge into P.
     - serious
     - D1 and the switch in p+ rings and n-well collector rings on VSS, the STORE blocks 390 um and more away (note on the layout of the core).
     - d1_body (schematic) and inject (extracted reference and monitor), both in ``make substrate``: D1's junction carries 0.53 of 2.1 uA on average at +150 mV and tt, 5.4 uA at its peak, while 75 pA drawn from TRIP_N moves the rising trip by 20 mV (143 pA at ff_hot, against 0.82 uA). The rings must keep what reaches the monitor's nodes below about 1e-4 of D1's junction current. No simulation shows the rings' share, and it stands in the pending list.
   * - E6
     - Stale comments, and mirror ratios made by length or by one m = 16 instance.
     - minor
     - Matched sets built from unit devices as separate instances, drawn common-centroid with dummies.
     - ``make mismatch`` simulates every unit apart. LVS of kk_iref and kk_monitor.
   * - E7
     - The monitor and reference drew 43.7 nA at 1.0 V at ff_hot.
     - minor
     - Smaller branch currents (about 2.8 nA a branch at tt).
     - monitor_iq_all, a row of our own at every corner: 13.3, 9.5 and 31.1 nA at tt, ss_cold and ff_hot (schematic).
   * - E8
     - EN took 0.14 to 0.34 ms to rise, so a CMOS gate on EN draws crowbar current while it crosses.
     - minor
     - None in the circuit. The edge is printed and stated in the README.
     - charge_p150 prints en_rise_us, 0.2 V to 90% of STORE: 382 us at tt (schematic).
   * - E9
     - The binding rows were run only on the schematic.
     - serious
     - Every leaf has its layout in ``signoff/komkick.toml``, so every locked row runs on the extracted leaves, and komkick_core has its own configuration whose row is the enable time on the whole extracted IP.
     - ``signoff run`` of every configuration in CI.
   * - W1
     - Monitor aims of 0.85 to 0.95 V rising and 0.83 V falling could not hold with a 130 mV spread.
     - serious
     - Hysteresis near 50 mV, rising trip near 0.92 V, sigma near 7 mV.
     - As E3.
   * - W2
     - A centred gate charged only to 1.01 V in 8 ms.
     - serious
     - The bias is a window, with G's mean near -0.26 V at full swing and 0 to -0.1 V at small swing.
     - As E1, with gate_mean_v printed by every top-level run.
   * - W3
     - Lifting SEC above -0.3 V cannot serve an ordinary pad.
     - serious
     - SEC's own protection, as E4.
     - As E4.
   * - W4
     - The model had no run for the drive.
     - serious
     - A drive run in the model bench: the switch, the gate bias, R_feed, the generator and the pads, SEC driven by a ramped sine at the mode's frequency and PRI through the PT's primary phases, five copies for the describing function.
     - The model prints the energy it puts into the PT a cycle, G's mean and the off fraction at its amplitude with STORE at 0.9 V: 70.9 pJ, -0.25 V and 0.50 at tt (model bench, extracted leaves).
   * - W5
     - D2 tied to VSS slows the charge to 0.9 V by only 1.3 to 2 times, which no 8 ms row catches.
     - serious
     - kk_doubler's own row holds the charge a cycle at 3.5 V peak to peak into 1.2 V, where D2 with its body on VSS gives 18.9 to 23.2 pC against the 27 pC bound.
     - doubler_charge in the kk_doubler configuration: 30.8, 31.8 and 28.5 pC extracted. The fault d2_body_vss in that configuration gives 21.8, 19.5 and 24.3 pC at tt, ss_cold and ff_hot, and its entry on the model's own charge a cycle (model_doubler_charge in signoff/komkick.toml) gives 21.4 pC at tt, where the model's t09 moves from 2.52 to 3.18 ms beside the transistors' 2.62 to 3.05 ms. With the 16-unit doubler of version 1.1 the fault gives 24.4, 21.8 and 27.2 pC at tt, ss_cold and ff_hot and falls below 27 pC at 6 of the 11 corners of the kk_doubler configuration, and its entry on the model, now read from the short bench model_doubler, gives 24.0, 21.4 and 26.9 pC.
   * - D6
     - Most of G's drift at small swing was the solver's charge error, and the loop's death on a ramp changed with a 0 V source on G.
     - serious
     - reltol = 1e-4 in every top-level deck, with its reason beside it.
     - Note on the gate bias dead band.
   * - D7
     - R_feed read 71 ohm extracted against 48 ohm drawn, because Magic lumps a single contact row into about 9 ohm.
     - serious
     - Three contact rows a head and a 40 by 35 um body: 47.9 ohm extracted at tt.
     - switch_rfeed in the kk_switch configuration, extracted with resistance. Note on the feed resistor's heads.
   * - D8
     - The first drawn monitor put about 120 fF on DETECT and TRIP_N and moved the trips by +23 and -33 mV.
     - serious
     - Rows centred on the comparator and local risers, 25 and 8 fF.
     - monitor_trip on the extracted monitor. Note on the monitor's wiring load.
   * - D9
     - Two or more of the kit's junction diodes in series had no operating point in ngspice.
     - minor
     - MOS diodes and grounded-gate devices in the pads.
     - Note on SEC's pad protection.
   * - D10
     - The core extracted with resistance held 9,104 resistors, and its 8 ms run hit signoff's 30-minute time-out.
     - minor
     - The core is extracted with capacitance only in CI. kk_switch keeps resistance extraction.
     - Note on resistance extraction of the core. The core with resistance runs outside CI (``make core-rc``): EN after 3.04 ms at tt, against 2.94 ms with capacitance only (doc/results/core-rc.md).
   * - D11
     - On the schematic at ss_cold, a node inside the reference's series triode stack (tri2) jumps to 2.2 V while STORE is at 0.47 V, so stress_p200 reads 2.19 V on a 1.8 V device.
     - minor
     - None in the circuit. No physical path lifts a node of an NMOS stack above STORE, and tighter abstol or a shunt on every node did not remove it, so we take it as the solver's on a node that only femtoamps define. With the extracted reference the same run reads 1.50 V.
     - rating_1v8_p200 on the extracted leaves at every corner. Note on the reference stack node.
   * - D12
     - At fs and 70 C the lvt PMOS mirror leaves saturation and the kick devices leak, so the reference runs at 10.1 nA, the rising trip is 1.059 V and the monitor draws 43.1 nA. At sf and 0 C the falling trip is 0.787 V (extracted).
     - serious
     - None yet. Narrow PMOS units, a hold-off that needs the reference running and a sense threshold that spreads less were tried on schematic copies (note on the monitor at the skewed corners). Listed in the pending list.
     - ``make crossed`` (doc/results/crossed-corners.md).
   * - D13
     - The doubler gives 21.7 pC at fs and 70 C, because the well PNP takes 13 pC a cycle and the drawn D2 has half the schematic's STORE junction.
     - minor
     - D2 drawn with STORE on both outer diffusions (5.8 um2, as the schematic had it) and 16 pump units of 30 um (28.6 pF). Note on the doubler at the skewed corners.
     - doubler_charge in the kk_doubler configuration, which carries the eight crossings as corners: 29.1 to 42.9 pC at all eleven, least at ss_rc_low (extracted), where the schematic gives 27.8 pC. charge_p150 at fs_hot asserts EN at 4.40 ms. At -100 mV there STORE reaches 1.045 V, short of the monitor's 1.059 V trip (pending).
   * - D14
     - The clamp holds STORE at 1.714 V with 15 uA at fs and 0 C.
     - minor
     - Both devices 4.0 um wide. Note on the clamp at the skewed corners.
     - clamp_store_15ua in the kk_clamp configuration at all eleven corners: at most 1.697 V, at fs_cold (extracted). charge_p150 at sf_hot still reaches 1.260 V in 8 ms.
   * - D15
     - The model's first cut, linear in V_PRI and with a pure sine on the doubler, was 9.6, 10.6 and 7.8 % fast at tt, ss_cold and ff_hot.
     - minor
     - The switch's image term, SEC's third harmonic from the doubler's pulses, the doubler's charge read at SEC's swing, and an envelope that grows at the linearised loop's rate (note on the model's amplitude).
     - model_agreement at every corner.
   * - D16
     - The monitor's sense stack tapped one rung low (tap_d) moves the trips by 20 mV at most and halves the hysteresis at ff_hot, to 29 mV, and no row caught it.
     - minor
     - monitor_hysteresis, a row of our own: at least 30 mV at every corner. The planted fault puts the sense stack on tap_b, two rungs low, which the falling trip catches at tt and ss_cold.
     - monitor_hysteresis: 67.6 mV at tt (extracted). ladder_tap in the kk_monitor configuration.

Review of the complete IP
-------------------------

The signed-off IP was then run as a harvester chip runs it, on the extracted leaves: an input that drops out and returns, a load that EN switches on, a lot on a skewed process corner. Its findings are F1 to F9. The fixes are version 1.1, and every locked row keeps holding. Figures marked extracted come from the drawn leaves as ``signoff/komkick.toml`` and the block configurations list them, and the block rows run at the three locked corners and the eight crossings of ``tools/crossed_corners.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - F1
     - +150 mV, 0 V from 3 ms, +100 mV at 7 ms: the loop never restarts at tt and ss_cold (SEC 9 and 4 mV peak to peak), because G keeps the class C mean of the last run and the first ring takes it past the switch's cut-off.
     - serious
     - A DC restore of G: two lvt PMOS in anti-series between VSS and G, mirrors of a reference fed by a small charge pump on SEC, so G sees a few nanoamps that saturate beyond 0.1 V and touches only p+ in an n-well. Note on the gate bias restore.
     - restart_p100 and restart_m100, rows of our own at every locked corner (at most 1 ms to 1.5 V peak to peak, no loop death): 0.040, 0.062 and 0.039 ms and 0.026, 0.026 and 0.033 ms at tt, ss_cold and ff_hot, no deaths (extracted). gate_after_swing in the gate bias configuration: G within 0.2 mV of 0 V 1 ms after a full swing stops, at all eleven corners (extracted). G's class C mean at +150 mV moved from -0.26 to -0.25 V at tt.
   * - F2
     - STORE pulled from 1.2 V at 1 V/ms: EN falls at 0.58 V at tt and never at ss_cold, because the comparator's 2 pF mirror gate is moved only by the nanoamp sense current.
     - serious
     - The comparator compares half a branch with a mirror pair of 0.5 pF, the sense device is 1/20 um so that less of STORE's fall couples into the ladder, and a branch more is switched into the limit while EN is high. Three further changes were tried and dropped (note on releasing EN). Not closed.
     - monitor_fall, a row of our own with 30 samples at every locked corner, and its nominal row in the monitor's configuration at eleven corners: EN is released at 0.757, 0.743 and 0.794 V at tt, ss_cold and ff_hot and at 0.721 to 0.877 V over the eleven corners (extracted, nominal), against 0.8 V. Both rows stand in the pending list. EN is released above 0.8 V at falls up to about 0.4 V/ms at tt and ss_cold, and at 10 V/ms it is not released above 0.46 V (note on releasing EN).
   * - F3
     - The monitor's hysteresis was EN's slow edge: 18 to 19 mV static against 46 to 85 mV read on a 60 mV/ms ramp, and EN asserted at STORE = 1.047 V at ss_cold.
     - serious
     - EN is a CMOS output from STORE, a NOR of TRIP_N and the hold-off, behind a Schmitt trigger on DETECT. Rung c sized for the hysteresis. monitor_trip ramps at 5 mV/ms through 0.75 to 1.05 V. Note on the CMOS enable.
     - EN rises in 0.83 to 1.74 us into 1 pF at the eleven corners (monitor_en_edge, extracted). enable_edge and enable_high, rows of our own on charge_p150 at every locked corner: EN rises in 1.38, 2.09 and 0.95 us with STORE at 0.939, 0.971 and 0.947 V at tt, ss_cold and ff_hot (extracted, the last clean CI run). The static hysteresis is 40.1 to 55.8 mV where the comparator has headroom and 74 to 77 mV at sf_cold and sf_hot, so its row of 40 to 50 mV is pending (note on the comparator mirror between headroom and leakage).
   * - F4
     - Rising trip 1.059 V and 43.1 nA at fs and 70 C, falling trip 0.787 V at sf and 0 C, and mismatch samples below 0.8 V at ff and 0 C and tt and 0 C.
     - serious
     - lvt PMOS mirror units of 2/16 um that stay saturated at fs_hot, a start-up kick by a standard-vt NMOS on pbias, and a hold-off that needs both READY and the top of the ladder. Note on the monitor window over the eleven corners.
     - The monitor's and the reference's configurations carry the eleven corners. Rising trip 0.859 to 0.990 V, within 0.8 to 1.0 V at every corner but outside the centred budget of 0.875 to 0.975 V (pending), current at most 34.1 nA, reference branch 1.96 to 4.98 nA against 2.72 nA at tt, start at most 0.58 V (extracted, nominal). ``make mismatch``, 200 samples at each of the eleven corners and at tt at 0 and 70 C: every sample holds at the locked corners and at tt at 0 and 70 C (least falling trip 0.801 V), while 12 samples at ff and 0 C fall below 0.8 V and 31 at fs and 70 C and sf and 0 C rise above 1.0 V (pending, with the attempts in the note on the monitor window over the eleven corners).
   * - F5
     - EN 5.73 ms after +150 mV at fs and 70 C and none within 8 ms of -100 mV, with the doubler at 21.7 pC a cycle, because the drawn D2 had half the schematic's STORE diffusion.
     - serious
     - D2 drawn with STORE on both outer diffusions (5.8 um2) and 16 pump units (28.6 pF). Note on the doubler at the skewed corners.
     - doubler_charge in the doubler's configuration at all eleven corners: 29.1 to 42.9 pC against 27 pC (extracted). ``make crossed``, stopped before its rating runs: EN after 3.98 ms at +150 mV and at 7.50 ms after -100 mV at fs and 70 C (extracted).
   * - F6
     - The clamp held STORE at 1.714 V with 15 uA at fs and 0 C.
     - minor
     - Both devices 4.0 um wide. Note on the clamp at the skewed corners.
     - clamp_store_15ua at all eleven corners: at most 1.697 V, at fs_cold (extracted). charge_p150 at sf_hot reaches 1.260 V in 8 ms.
   * - F7
     - What the IP can feed once EN is asserted was not stated, and at 2 uA STORE settles near 1.05 V at ff_hot.
     - minor
     - ``make surplus`` finds the largest constant load, switched on 0.2 ms after EN and fading out below 50 mV, that keeps EN asserted and STORE at or above 1.15 V at 15 ms.
     - ``make surplus`` (extracted, 0.5 uA grid up to 2 uA): 2.0 uA or more, 2.0 uA or more and 1.5 uA after +150 mV, and 1.0, 1.0 and 0.5 uA after -100 mV at tt, ss_cold and ff_hot. The datasheet states them.
   * - F8
     - The loop oscillated only from +/-12 mV at tt and ss_cold, where the model says +/-8 and +/-5 mV, because G's mean crept up while a small swing decayed.
     - minor
     - F1's restore.
     - ``make minstart`` records the least step at which SEC's late swing is at least its early one: +8 / -8 mV at tt, +12 / -10 mV at ss_cold and +14 / -16 mV at ff_hot (schematic), beside the model's +8 / -8, +5 / -5 or less and +16 / -17 mV.
   * - F9
     - Four readers of printed figures, a raw-file reader inside the loop-death tool and the model bench's own reading of the sign-off environment, and this review's opening line still said nothing was drawn.
     - minor
     - ``tools/readers.py`` reads printed figures, signoff's bench lines, raw files, the sign-off environment and the commit a record names, and ``tools/parallel.py`` runs the searches side by side. Every tool and the tests use them.
     - ``tests/test_readers.py``, and the tests of every tool that reads through it.
