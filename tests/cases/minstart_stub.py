#!/usr/bin/env python3
"""Stand-in for `signoff sim` in the start search tests.

STORE peaks at 0.5 V above one set step, and SEC's swing grows above another.
"""

import os
import sys

THRESHOLDS = {("tt", 1): 0.047, ("tt", -1): 0.052, ("ss_cold", 1): 0.040,
              ("ss_cold", -1): 0.035, ("ff_hot", 1): 0.061, ("ff_hot", -1): 0.005}
GROWTH = {("tt", 1): 0.012, ("tt", -1): 0.0121, ("ss_cold", 1): 0.011,
          ("ss_cold", -1): 0.013, ("ff_hot", 1): 0.016, ("ff_hot", -1): 0.019}

arguments = sys.argv[1:]
corner = arguments[arguments.index("--corner") + 1]
step = float(arguments[arguments.index("--at") + 1].split("=")[1])
sign = 1 if step > 0 else -1

if corner == os.environ.get("MINSTART_STUB_FAIL"):
    print(f"start_p50 {corner} vstep={step:g}: ngspice: Error: timestep too small")
    sys.exit(1)
if corner == os.environ.get("MINSTART_STUB_NONE"):
    print(f"start_p50 {corner} vstep={step:g}: amp_ratio=1.2, store_peak_v=none")
    sys.exit(0)
peak = 0.5 if abs(step) >= THRESHOLDS[(corner, sign)] - 1e-9 else 0.1
late, ratio = (1.32, 1.2) if abs(step) >= GROWTH[(corner, sign)] - 1e-9 else (1.05, 0)
print(f"start_p50 {corner} vstep={step:g}: sec_early=1.1, sec_late={late}, "
      f"sec_late_pumping={late if ratio else 0}, amp_ratio={ratio}, store_peak_v={peak}")
print(f"row start_p50, met on the schematic: 1.2 (at least 1) at {corner} vstep={step:g}")
