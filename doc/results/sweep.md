# Time to 0.9 V and to enable against input

Written by `make sweep` (tools/sweep.py) from runs at commit bba8320, taken again from an earlier sweep by --reuse. The model column comes from `model/komkick_model.py` fitted to block runs at each input and corner (tools/model_bench.py's runs on the extracted leaves); the transistor column from `signoff sim signoff/komkick.toml charge_p150 --corner C --at vstep=V`, the whole IP on the extracted leaves. Times count from the start of the run; the step comes at 10 us. "no" means STORE did not reach the level within 8 ms (transistors) or the model found no start or no charge, with its reason below.

## tt

| Input (mV) | t to 0.9 V, model (ms) | transistors (ms) | error | t to enable, model (ms) | transistors (ms) |
|---|---|---|---|---|---|
| -200 | 2.72 | 2.97 | 8.3 % | 2.79 | 3.36 |
| -150 | 3.40 | 3.60 | 5.6 % | 3.49 | 4.00 |
| -100 | 4.91 | 4.91 | 0.0 % | 5.06 | 5.31 |
| -75 | 7.08 | 6.51 | 8.8 % | 7.31 | 6.88 |
| -50 | 18.48 | no |  | 19.02 | no |
| +50 | no | no |  | no | no |
| +75 | 10.38 | 6.75 | 54.0 % | 10.65 | 7.12 |
| +100 | 4.96 | 4.29 | 15.4 % | 5.11 | 4.69 |
| +150 | 2.52 | 2.62 | 3.9 % | 2.59 | 3.02 |
| +200 | 1.87 | 2.02 | 7.8 % | 1.92 | 2.42 |

## ss_cold

| Input (mV) | t to 0.9 V, model (ms) | transistors (ms) | error | t to enable, model (ms) | transistors (ms) |
|---|---|---|---|---|---|
| -200 | 2.49 | 2.73 | 8.8 % | 2.58 | 3.30 |
| -150 | 3.13 | 3.34 | 6.3 % | 3.25 | 3.90 |
| -100 | 4.62 | 4.64 | 0.5 % | 4.82 | 5.18 |
| -75 | 7.15 | 6.36 | 12.4 % | 7.48 | 6.88 |
| -50 | no | no |  | no | no |
| +50 | no | no |  | no | no |
| +75 | 11.88 | 6.96 | 70.6 % | 12.28 | 7.49 |
| +100 | 5.88 | 4.44 | 32.4 % | 6.13 | 4.99 |
| +150 | 2.44 | 2.53 | 3.7 % | 2.54 | 3.09 |
| +200 | 1.75 | 1.92 | 8.7 % | 1.82 | 2.46 |

## ff_hot

| Input (mV) | t to 0.9 V, model (ms) | transistors (ms) | error | t to enable, model (ms) | transistors (ms) |
|---|---|---|---|---|---|
| -200 | 3.23 | 3.47 | 6.9 % | 3.50 | 3.91 |
| -150 | 4.01 | 4.19 | 4.2 % | 4.36 | 4.69 |
| -100 | 5.70 | 5.64 | 0.9 % | 6.25 | 6.26 |
| -75 | 7.88 | 7.30 | 8.0 % | 8.75 | no |
| -50 | 17.43 | no |  | 19.52 | no |
| +50 | no | no |  | no | no |
| +75 | 9.50 | 7.05 | 34.6 % | 10.41 | 7.73 |
| +100 | 4.98 | 4.57 | 8.9 % | 5.51 | 5.12 |
| +150 | 2.87 | 2.96 | 3.1 % | 3.15 | 3.39 |
| +200 | 2.18 | 2.33 | 6.3 % | 2.37 | 2.70 |

## Smallest starting input, model

The least input at which the linearised loop has a growing pole, by bisection to 2 mV between 5 and 200 mV (the model bench's vmin figures).

| Corner | positive (mV) | negative (mV) |
|---|---|---|
| tt | 8.0469 | -8.0469 |
| ss_cold | 5.0 | -5.0 |
| ff_hot | 15.664 | -17.188 |

## Model runs that gave no time

- tt, +50 mV: no loop pole at 0.676 V on SEC and 0 V on STORE
- ss_cold, -50 mV: STORE has not reached 0.9 V in 20 ms
- ss_cold, +50 mV: no loop pole at 0.948 V on SEC and 0 V on STORE
- ff_hot, +50 mV: STORE has not reached 0.9 V in 20 ms
