# Time to 0.9 V and to enable against input

A record in the form that tools/sweep.py writes.

## tt

| Input (mV) | t to 0.9 V, model (ms) | transistors (ms) | error | t to enable, model (ms) | transistors (ms) |
|---|---|---|---|---|---|
| -100 | 2.91 | 3.05 | 4.6 % | 3.00 | 3.50 |
| +150 | 2.52 | 2.62 | 3.8 % | 2.59 | 3.02 |
| +50 | no | 7.10 | | no | no |

## ss_cold

| Input (mV) | t to 0.9 V, model (ms) | transistors (ms) | error | t to enable, model (ms) | transistors (ms) |
|---|---|---|---|---|---|
| -100 | 2.80 | 2.90 | 3.4 % | 2.88 | 3.40 |
| +150 | 2.44 | 2.53 | 3.5 % | 2.55 | 3.09 |

## ff_hot

| Input (mV) | t to 0.9 V, model (ms) | transistors (ms) | error | t to enable, model (ms) | transistors (ms) |
|---|---|---|---|---|---|
| -100 | 3.30 | 3.40 | 2.9 % | 3.50 | 3.80 |
| +150 | 2.87 | 2.96 | 3.4 % | 3.13 | 3.39 |

## Smallest starting input, model

| Corner | positive (mV) | negative (mV) |
|---|---|---|
| tt | 8.05 | -8.05 |
