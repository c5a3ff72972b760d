# Load after enable

Once EN is asserted, whatever the harvester chip draws from STORE comes out of the
doubler's surplus. The table gives the largest constant load, switched on
0.2 ms after EN with a 1 us edge, that keeps EN asserted to 15 ms and leaves
STORE at or above 1.15 V at 15 ms. It was found by bisection on a
0.5 uA grid from 0 to 2.0 uA, with one
`signoff sim tools/surplus.toml surplus --corner C --at vstep=V --at iload=I --at tload=T` run
a point, on the extracted leaves. The load fades out below 50 mV on STORE, so it never
drives STORE below VSS. "none" means that STORE ends below 1.15 V, or EN never
rises, with no load at all.

| Corner | +150 mV | -100 mV |
|---|---|---|
| tt | 2.0 uA or more | 1.0 uA |
| ss_cold | 2.0 uA or more | 1.0 uA |
| ff_hot | 1.5 uA | 0.5 uA |

Made by `python3 tools/surplus.py --jobs 6 --out build/surplus --record doc/results/surplus.md` at commit bbc47c0ba58743132aff0fa3043944f9db957f75.
The search assumes that a load that holds is followed by smaller ones that do, so
each entry is the largest load of its grid that holds.

| Case | Runs, load and STORE at 15 ms in order |
|---|---|
| tt, +150 mV | 0.0 uA 1.385 V, 1.0 uA 1.329 V, 1.5 uA 1.285 V, 2.0 uA 1.208 V |
| tt, -100 mV | 0.0 uA 1.328 V, 1.0 uA 1.177 V, 1.5 uA 0.915 V |
| ss_cold, +150 mV | 0.0 uA 1.462 V, 1.0 uA 1.410 V, 1.5 uA 1.368 V, 2.0 uA 1.295 V |
| ss_cold, -100 mV | 0.0 uA 1.410 V, 1.0 uA 1.266 V, 1.5 uA 0.986 V |
| ff_hot, +150 mV | 0.0 uA 1.278 V, 1.0 uA 1.213 V, 1.5 uA 1.158 V, 2.0 uA 1.063 V |
| ff_hot, -100 mV | 0.0 uA 1.214 V, 1.0 uA 1.037 V, 0.5 uA 1.157 V |
