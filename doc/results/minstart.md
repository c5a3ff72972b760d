# Smallest start and oscillation threshold

## Smallest start

The table gives the smallest input step of each polarity that charges STORE past
0.3 V within 8 ms. It was found by bisection on a 5 mV grid from 0 to
200 mV, with one `signoff sim signoff/komkick.toml start_p50 --corner C --at vstep=V` run
a point, on the schematic with its estimated wire loads.

| Corner | Positive | Negative |
|---|---|---|
| tt | +35 mV | -30 mV |
| ss_cold | +35 mV | -30 mV |
| ff_hot | +35 mV | -30 mV |

Made by `python3 tools/minstart.py --jobs 2 --out build/minstart --record doc/results/minstart.md` at commit f5ad54ef44302004c1245a34823ca2ce86d087f7 with uncommitted changes.
The search assumes that a step that starts the loop is followed by larger ones that
do, so each entry is the smallest step of its grid that starts and not a proof that
nothing below it does.

| Corner | Runs, step and STORE peak in order |
|---|---|
| tt | +200 mV 1.420 V, +100 mV 1.328 V, +50 mV 0.635 V, +25 mV 0.208 V, +35 mV 0.368 V, +30 mV 0.286 V |
| tt | -200 mV 1.404 V, -100 mV 1.234 V, -50 mV 0.689 V, -25 mV 0.236 V, -35 mV 0.411 V, -30 mV 0.322 V |
| ss_cold | +200 mV 1.498 V, +100 mV 1.386 V, +50 mV 0.616 V, +25 mV 0.200 V, +35 mV 0.357 V, +30 mV 0.277 V |
| ss_cold | -200 mV 1.483 V, -100 mV 1.302 V, -50 mV 0.681 V, -25 mV 0.229 V, -35 mV 0.401 V, -30 mV 0.313 V |
| ff_hot | +200 mV 1.317 V, +100 mV 1.222 V, +50 mV 0.623 V, +25 mV 0.201 V, +35 mV 0.361 V, +30 mV 0.279 V |
| ff_hot | -200 mV 1.296 V, -100 mV 1.113 V, -50 mV 0.665 V, -25 mV 0.230 V, -35 mV 0.405 V, -30 mV 0.317 V |
