# Time-out of the surplus runs

The first `make surplus` stopped with an error after about 45 minutes. Each of its runs is a 15 ms transient of the whole IP on the extracted leaves, about 6.5 CPU minutes alone, and it ran beside `make mismatch`, `make crossed` and a whole `.ci/run` at a load of 17 to 26 on 8 cores. The run at tt and +150 mV with no load had not finished after signoff's 30 minutes, and signoff voided it.

The bench now sits in a configuration of its own, `tools/surplus.toml`, with `patience = 3`, which gives each run 90 minutes. The rows of `signoff/komkick.toml` keep their own time-out, and no CI run depends on the longer one. The search also runs its six cases side by side (`--jobs 6`), so that its five runs in sequence a case fit in an hour of a machine that it shares.
