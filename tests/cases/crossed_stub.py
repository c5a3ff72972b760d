#!/usr/bin/env python3
"""Stand-in for `signoff sim` in the crossed corners tests, printing one canned line a run."""

import os
import sys

LINES = {
    "switch_dc": "ron_0=57.131, gm_0=0.0075691, vg_off=-0.38511, rfeed_ohm=56.376",
    "gate_rest": "g_rest_mv=0.010622, g_full_mv=-179.39",
    "doubler_q": "q_a35_s12=2.8541e-10, q_a35_s12_pc=28.541",
    "clamp_iv": "i_1v5_ua=6.419, store_15ua_v=1.6084",
    "ref_startup": "iref_a=3.1467e-09, iref_na=3.1467",
    "monitor_trip": "trip_rise_v=0.97707, trip_fall_v=0.91077, hysteresis_v=0.066294",
    "monitor_iq": "istore=-1.4327e-08, iq_na=14.327",
    "charge_p100": "t_store_0v5_ms=2.1492, loop_deaths=0",
    "charge_m100": "t_store_0v5_ms=2.1705, loop_deaths=0",
    "charge_p150": "store_peak_v=1.2812, t_enable_ms=5.7296, store_at_enable_v=1.0712, loop_deaths=0",
    "stress_p200": "v1v8_peak_v=1.5207, v5v_peak_v=4.4213, store_peak_v=1.5207, loop_deaths=0",
    "stress_m200": "v1v8_peak_v=1.4822, v5v_peak_v=4.5611, store_peak_v=1.4822, loop_deaths=0",
}

arguments = sys.argv[1:]
bench = arguments[2]
corner = arguments[arguments.index("--corner") + 1]
out = arguments[arguments.index("--out") + 1]
run = f"{bench} {corner}"

if os.environ.get("CROSSED_STUB_CALLS"):
    with open(os.environ["CROSSED_STUB_CALLS"], "a") as file:
        file.write(" ".join(arguments) + "\n")

if run == os.environ.get("CROSSED_STUB_FAIL"):
    print(f"{run}: ngspice: Error: timestep too small")
    sys.exit(1)

figures = LINES[bench].split(", ")
if run == os.environ.get("CROSSED_STUB_NAN"):
    figures[0] = figures[0].split("=")[0] + "=nan"
dropped = os.environ.get("CROSSED_STUB_DROP", "").split()
if dropped[:2] == run.split():
    figures = [figure for figure in figures if figure.split("=")[0] != dropped[2]]

print(f"{run}: " + ", ".join(figures))
print(f"Not a sign-off. Configured netlists; runs in {out}/spec")
