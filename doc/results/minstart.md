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
| ff_hot | +35 mV | -35 mV |

Made by `python3 tools/minstart.py --jobs 4 --schematic --search start --out build/minstart --record doc/results/minstart.md` at commit 637818126468d55ef7360ad9cd858c2054f03b18.
The search assumes that a step that starts the loop is followed by larger ones that
do, so each entry is the smallest step of its grid that starts and not a proof that
nothing below it does.

| Corner | Runs, step and STORE peak in order |
|---|---|
| tt | +200 mV 1.404 V, +100 mV 1.309 V, +50 mV 0.622 V, +25 mV 0.208 V, +35 mV 0.367 V, +30 mV 0.286 V |
| tt | -200 mV 1.393 V, -100 mV 1.232 V, -50 mV 0.672 V, -25 mV 0.236 V, -35 mV 0.407 V, -30 mV 0.320 V |
| ss_cold | +200 mV 1.481 V, +100 mV 1.365 V, +50 mV 0.609 V, +25 mV 0.199 V, +35 mV 0.356 V, +30 mV 0.276 V |
| ss_cold | -200 mV 1.471 V, -100 mV 1.301 V, -50 mV 0.671 V, -25 mV 0.229 V, -35 mV 0.399 V, -30 mV 0.313 V |
| ff_hot | +200 mV 1.300 V, +100 mV 1.203 V, +50 mV 0.582 V, +25 mV 0.181 V, +35 mV 0.334 V, +30 mV 0.256 V |
| ff_hot | -200 mV 1.285 V, -100 mV 1.116 V, -50 mV 0.636 V, -25 mV 0.215 V, -35 mV 0.384 V, -30 mV 0.300 V |

## Oscillation threshold

The table gives the smallest input step of each polarity at which SEC's swing from
7.5 to 8 ms (sec_late) is at least that from 0.5 to 1 ms (sec_early). It was found
by bisection on a 2 mV grid from 0 to 40 mV with the same runs, on the schematic with its estimated wire loads.
Beside it stands the model's least input at which the loop grows at all, from the
model bench on the extracted leaves. The bench's amp_ratio, which counts a late
swing below the doubler's two drops (1.15 V) as zero, is listed with each run.

| Corner | Positive | Negative | Model, least input that grows |
|---|---|---|---|
| tt | +8 mV | -8 mV | +8 / -8 mV |
| ss_cold | +12 mV | -10 mV | +5 / -5 mV or less |
| ff_hot | +14 mV | -16 mV | +16 / -17 mV |

Made by `python3 tools/minstart.py --search oscillation --jobs 2 --schematic --out build/minstart_raw --record doc/results/minstart.md` at commit b9b468230c1d43bdac956b5b6ea5777cc1799ea1, with the same caveat as above.

| Corner | Runs in order: step, SEC's early and late swing, amp_ratio |
|---|---|
| tt | +40 mV 1.270 / 1.659 V 1.31, +20 mV 1.063 / 1.184 V 1.11, +10 mV 0.810 / 0.814 V 0.00, +4 mV 0.002 / 0.000 V 0.00, +6 mV 0.013 / 0.000 V 0.00, +8 mV 0.280 / 0.563 V 0.00 |
| tt | -40 mV 1.492 / 1.859 V 1.25, -20 mV 1.100 / 1.232 V 1.12, -10 mV 0.862 / 0.879 V 0.00, -4 mV 0.002 / 0.000 V 0.00, -6 mV 0.016 / 0.000 V 0.00, -8 mV 0.172 / 0.596 V 0.00 |
| ss_cold | +40 mV 1.361 / 1.744 V 1.28, +20 mV 1.179 / 1.288 V 1.09, +10 mV 0.923 / 0.918 V 0.00, +14 mV 1.095 / 1.128 V 0.00, +12 mV 1.038 / 1.051 V 0.00 |
| ss_cold | -40 mV 1.548 / 1.930 V 1.25, -20 mV 1.210 / 1.333 V 1.10, -10 mV 0.983 / 0.986 V 0.00, -4 mV 0.023 / 0.005 V 0.00, -6 mV 0.468 / 0.234 V 0.00, -8 mV 0.783 / 0.774 V 0.00 |
| ff_hot | +40 mV 1.107 / 1.477 V 1.33, +20 mV 0.861 / 0.979 V 0.00, +10 mV 0.007 / 0.000 V 0.00, +14 mV 0.073 / 0.754 V 0.00, +12 mV 0.020 / 0.000 V 0.00 |
| ff_hot | -40 mV 1.377 / 1.709 V 1.24, -20 mV 0.887 / 1.040 V 0.00, -10 mV 0.008 / 0.000 V 0.00, -14 mV 0.047 / 0.000 V 0.00, -16 mV 0.154 / 0.885 V 0.00 |
