#!/usr/bin/env python3
"""Time to 0.9 V and to enable against input, the model beside the transistors, at each corner."""

import argparse
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import komkick_model as model  # noqa: E402
import model_bench as bench  # noqa: E402
import readers  # noqa: E402
from readers import ReadError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
INPUTS = (-0.2, -0.15, -0.1, -0.075, -0.05, 0.05, 0.075, 0.1, 0.15, 0.2)
CONFIG = "signoff/komkick.toml"


class SweepError(Exception):
    pass


def signoff(arguments, log, reuse=False):
    """signoff sim's output, or that of an earlier run in the same log when reusing.

    A missed row makes signoff exit non-zero, so a run is judged by the figures it printed.
    """
    log = Path(log)
    if reuse and log.is_file():
        return log.read_text()
    result = subprocess.run(["signoff", "sim", CONFIG, *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result.stdout


def figures(output, bench_name, corner):
    try:
        return readers.bench_figures(output, bench_name, corner)
    except ReadError as error:
        raise SweepError(str(error))


def model_bench(corner, out, reuse=False):
    """The CI model bench at the corner: its figures, and the header and cells it used."""
    output = signoff(["model", "--corner", corner, "--out", str(out), "-j", "1"],
                     out.with_suffix(".log"), reuse)
    folder = out / "spec" / "model" / corner
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise SweepError(f"{folder / name} is missing")
    return figures(output, "model", corner), folder


def model_at(folder, out, input_v, reuse=False):
    """Model t09 and t_enable at one input from block runs at that input, or the reason for none."""
    runner = bench.Runner(folder / "header.spice", folder / "cells.spice", out, reuse=reuse)
    stage = runner.stage(input_v)
    try:
        growth = bench.growth_of(stage)
    except model.ModelError as error:
        return None, None, str(error)
    if growth <= 0:
        return None, None, "no growing pole"
    frequency, sign = bench.mode_of(stage)
    data = {"input_v": input_v, "step_time_s": bench.STEP_TIME, "step_rise_s": bench.STEP_RISE,
            "stage": stage.as_dict(), "drive": runner.drive(input_v, frequency, -sign),
            "doubler": runner.doubler(frequency), "loads": runner.loads()}
    try:
        prediction = model.predict(model.Parameters.from_dict(data))
    except model.ModelError as error:
        return None, None, str(error)
    return prediction.t09, prediction.t_enable, ""


def transistors_at(corner, out, input_v, reuse=False):
    output = signoff(["charge_p150", "--corner", corner, "--at", f"vstep={input_v}",
                      "--out", str(out), "-j", "1"], out.with_suffix(".log"), reuse)
    values = figures(output, "charge_p150", corner)
    return (values["t_store_0v9_ms"] * 1e-3 if "t_store_0v9_ms" in values else None,
            values["t_enable_ms"] * 1e-3 if "t_enable_ms" in values else None)


def cell(value):
    return "no" if value is None else f"{value * 1e3:.2f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--record", default="doc/results/sweep.md")
    parser.add_argument("--reuse", action="store_true",
                        help="take the runs that an earlier sweep left in --out")
    arguments = parser.parse_args(argv)
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    reuse = arguments.reuse

    # the commit of the runs, kept beside them for a later --reuse
    stamp = out / "commit.txt"
    if reuse:
        if not stamp.is_file():
            print(f"sweep: {stamp} is missing, so the runs there can't be reused", file=sys.stderr)
            return 1
        commit = stamp.read_text().strip()
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "design", "benches",
                                "model", "tools", "signoff", "layout"], cwd=ROOT).returncode != 0
        commit += " with uncommitted changes" if dirty else ""
        stamp.write_text(commit + "\n")
    try:
        # the model's own arithmetic holds the interpreter, so it gets processes
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool, \
                ProcessPoolExecutor(max_workers=arguments.jobs) as workers:
            benches = {corner: pool.submit(model_bench, corner, out / f"model_{corner}", reuse)
                       for corner in CORNERS}
            transistors = {(corner, v): pool.submit(transistors_at, corner,
                                                    out / f"charge_{corner}_{bench.millivolts(v)}",
                                                    v, reuse)
                           for corner in CORNERS for v in INPUTS}
            models = {}
            for corner in CORNERS:
                _, folder = benches[corner].result()
                for v in INPUTS:
                    models[corner, v] = workers.submit(model_at, folder,
                                                    out / f"sweep_{corner}_{bench.millivolts(v)}",
                                                    v, reuse)
            rows = {key: (models[key].result(), transistors[key].result()) for key in models}
            summary = {corner: benches[corner].result()[0] for corner in CORNERS}
    except (SweepError, bench.BenchError, model.ModelError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    lines = ["# Time to 0.9 V and to enable against input", "",
             f"Written by `make sweep` (tools/sweep.py) from runs at commit {commit}"
             f"{', taken again from an earlier sweep by --reuse' if reuse else ''}. "
             "The model column comes from "
             "`model/komkick_model.py` fitted to block runs at each input and corner "
             "(tools/model_bench.py's runs on the extracted leaves); the transistor column from "
             "`signoff sim signoff/komkick.toml charge_p150 --corner C --at vstep=V`, the whole IP "
             "on the extracted leaves. Times count from the start of the run; the step comes at "
             "10 us. \"no\" means STORE did not reach the level within 8 ms (transistors) or the "
             "model found no start or no charge, with its reason below.", ""]
    notes = []
    for corner in CORNERS:
        lines += [f"## {corner}", "",
                  "| Input (mV) | t to 0.9 V, model (ms) | transistors (ms) | error | "
                  "t to enable, model (ms) | transistors (ms) |",
                  "|---|---|---|---|---|---|"]
        for v in INPUTS:
            (m09, men, reason), (t09, ten) = rows[corner, v]
            error = f"{abs(m09 - t09) / t09 * 100:.1f} %" if m09 and t09 else ""
            lines.append(f"| {v * 1e3:+.0f} | {cell(m09)} | {cell(t09)} | {error} | "
                         f"{cell(men)} | {cell(ten)} |")
            if reason:
                notes.append(f"- {corner}, {v * 1e3:+.0f} mV: {reason}")
        lines.append("")
    lines += ["## Smallest starting input, model", "",
              "The least input at which the linearised loop has a growing pole, by bisection "
              "to 2 mV between 5 and 200 mV (the model bench's vmin figures).", "",
              "| Corner | positive (mV) | negative (mV) |", "|---|---|---|"]
    for corner in CORNERS:
        figures_of = summary[corner]
        lines.append(f"| {corner} | {figures_of.get('vmin_pos_model_mv', 'none')} | "
                     f"-{figures_of.get('vmin_neg_model_mv', 'none')} |")
    if notes:
        lines += ["", "## Model runs that gave no time", "", *notes]
    record = ROOT / arguments.record
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")
    print(record.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
