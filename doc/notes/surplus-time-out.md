# Time-out of the surplus runs

The first `make surplus` stopped with an error after about 45 minutes. Each of its runs is a 15 ms transient of the whole IP on the extracted leaves, about 6.5 CPU minutes alone, and it ran beside `make mismatch`, `make crossed` and a whole `.ci/run` at a load of 17 to 26 on 8 cores. The run at tt and +150 mV with no load had not finished after signoff's 30 minutes, and signoff voided it.

The bench now sits in a configuration of its own, `tools/surplus.toml`, with `patience = 3`, which gives each run 90 minutes. The rows of `signoff/komkick.toml` keep their own time-out, and no CI run depends on the longer one. The search also runs its six cases side by side (`--jobs 6`), so that its runs in sequence a case (at most four) fit in an hour of a machine that it shares.

The second attempt stopped after its first runs, because the line that `signoff sim` prints carries the `--at` settings before its figures (`surplus tt iload=0.0 tload=0.0 vstep=0.15: ...`), and the reader took at most one such word. The reader now takes any number, with a test of that line. To fit the session, the third attempt searches up to 2 uA on the 0.5 uA grid, and reports 2 uA or more where even that holds.
