# CMOS enable at 0.9 V

EN is now a nor of TRIP_N and REF_OFF, driven from STORE. Three things went wrong on the way (schematic runs of monitor_trip at the eleven corners and probes of single corners with a scratch deck, not kept).

The standard-vt PMOS of the kit barely conducts at 0.9 V. Its |V_GS| for a few nanoamps is 0.87 V at tt and 0.97 V at sf and 0 C, so a nor with a W = 4 um standard-vt pull-up charged 1 pF at about 45 nA, and EN took 13 us from 0.2 V to 90 % of STORE at ff_cold (fine-step run of 0.2 us). The pull-ups of the nor and of the Schmitt trigger are lvt.

lvt pull-ups leak, and below 0.3 V of STORE no standard-vt device conducts. With standard-vt pull-downs EN followed STORE from power-up at ff_hot and at fs, and monitor_trip read a rising trip near 0.2 V. The nor's pull-downs are now lvt and its pull-ups are L = 4 um. EN still reaches 0.145 V at 0.23 V of STORE at fs and 70 C (en_peak_low_v), below the 0.2 V at which EN counts as asserted, and 0.03 V at ff_hot.

A plain starved inverter after DETECT left EN rising over 35 to 80 us on the 5 mV/ms ramp, because DETECT moves at nanoamps. A Schmitt trigger with feedback on both sides then latched TRIP_N low at power-up: its pull-up side is starved from a pbias copy that carries only leakage then, and the PMOS feedback device drained it. Only the NMOS feedback is kept, which snaps TRIP_N low on the rising trip. EN then rises in 0.6 us at tt (a 0.2 us-step run). Note that monitor_trip's own grid (50 us at most) reads the same edge as up to 10 us, so the edge row is judged on monitor_fall, which steps at 0.5 us, and on charge_p150.
