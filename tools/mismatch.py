#!/usr/bin/env python3
"""Monitor trip points over mismatch, from signoff's own sample runs."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import readers  # noqa: E402
from readers import ReadError  # noqa: E402

CONFIG = "tools/mismatch.toml"
LIMITS = ROOT / "signoff" / "komkick.limits.toml"
BENCH = "monitor_trip"

# corner and temperature of each run, None for the corner's own: the locked
# corners, typical process at both ends of the range, and the eight crossings
CASES = [("tt", None), ("ss_cold", None), ("ff_hot", None), ("tt", 0), ("tt", 70),
         ("ss_hot", None), ("ff_cold", None), ("sf_cold", None), ("sf_hot", None),
         ("fs_cold", None), ("fs_hot", None), ("ss_rc_low", None), ("ff_rc_high", None)]


class MismatchError(Exception):
    pass


def case_name(corner, temp):
    return corner if temp is None else f"{corner}_{temp}C"


def read_figure(text, name, where):
    try:
        return readers.figure(text, name, where)
    except ReadError as error:
        raise MismatchError(str(error))


def read_sample(log):
    if not log.is_file():
        raise MismatchError(f"{log}: missing")
    text = log.read_text(errors="replace")

    # EN's low peak never fails, so without it the run did not finish
    if read_figure(text, "en_peak_low_v", log) is None:
        raise MismatchError(f"{log}: en_peak_low_v failed, so the run is incomplete")
    return {"rise": read_figure(text, "trip_rise_v", log),
            "fall": read_figure(text, "trip_fall_v", log)}


def read_case(folder, samples):
    bench = Path(folder) / "spec" / BENCH
    if not bench.is_dir():
        raise MismatchError(f"{bench}: missing")

    # nominal runs of other rows share the folder and are left out
    runs = {}
    for run in bench.iterdir():
        match = re.fullmatch(r"(.+)_sample_(\d+)", run.name)
        if match:
            runs.setdefault(match.group(1), {})[int(match.group(2))] = run
    if len(runs) != 1:
        raise MismatchError(f"{bench}: expected the samples of one run, found {sorted(runs)}")
    (found,) = runs.values()
    if sorted(found) != list(range(1, samples + 1)):
        missing = sorted(set(range(1, samples + 1)) - set(found))
        extra = sorted(set(found) - set(range(1, samples + 1)))
        raise MismatchError(f"{bench}: expected samples 1 to {samples}, "
                            f"missing {missing}, unexpected {extra}")
    return [read_sample(found[number] / "run.log") for number in sorted(found)]


def statistics(values):
    if not values:
        return None
    mean = sum(values) / len(values)
    spread = sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1)
    return {"mean": mean, "sigma": math.sqrt(spread), "least": min(values),
            "greatest": max(values)}


def summarize(samples, limits):
    rises = [sample["rise"] for sample in samples if sample["rise"] is not None]
    falls = [sample["fall"] for sample in samples if sample["fall"] is not None]
    rise_low, rise_high, fall_low = limits
    outside = sum(1 for sample in samples
                  if sample["rise"] is None or sample["fall"] is None
                  or not rise_low <= sample["rise"] <= rise_high
                  or sample["fall"] < fall_low)
    return {"samples": len(samples), "never_rise": len(samples) - len(rises),
            "never_fall": len(samples) - len(falls), "outside": outside,
            "rise": statistics(rises), "fall": statistics(falls)}


def read_limits(path=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    try:
        return (rows["monitor_trip"]["min"], rows["monitor_trip"]["max"],
                rows["enable_low_falling"]["min"])
    except KeyError as missing:
        raise MismatchError(f"{path}: no {missing} in the monitor rows") from None


def millivolts(stats, key):
    return "none" if stats is None else f"{stats[key] * 1e3:.1f}"


def volts(stats, key):
    return "none" if stats is None else f"{stats[key]:.3f}"


def render(summaries, samples, command, commit, limits):
    rise_low, rise_high, fall_low = limits
    lines = [
        "# Monitor trip points over mismatch",
        "",
        f"Each row is {samples} mismatch samples of the monitor_trip testbench on the drawn "
        "reference and monitor (their layouts, extracted with capacitance, as "
        "tools/mismatch.toml lists them), run through signoff so that "
        "every sample uses signoff's own mismatch draw. The specification holds every rising "
        f"trip within {rise_low} to {rise_high} V and every falling trip at or above {fall_low} V.",
        "",
        f"Command: `{command}`",
        "",
        f"Commit: {commit}",
        "",
        "| Run | Rising mean (V) | Rising sigma (mV) | Rising least (V) | Rising greatest (V) "
        "| Falling mean (V) | Falling sigma (mV) | Falling least (V) | Falling greatest (V) "
        "| EN never rises | Outside the limits |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, summary in summaries:
        rise, fall = summary["rise"], summary["fall"]
        lines.append(
            f"| {name} | {volts(rise, 'mean')} | {millivolts(rise, 'sigma')} "
            f"| {volts(rise, 'least')} | {volts(rise, 'greatest')} "
            f"| {volts(fall, 'mean')} | {millivolts(fall, 'sigma')} "
            f"| {volts(fall, 'least')} | {volts(fall, 'greatest')} "
            f"| {summary['never_rise']} | {summary['outside']} |")
    lines += ["", "A sample in which EN never rises has no trip points, so it is counted in its "
              "own column and as outside the limits, and is left out of the statistics."]
    return "\n".join(lines) + "\n"


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise MismatchError("git rev-parse failed: " + head.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "design", "benches", "signoff"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes in design, benches or signoff"
                                  if dirty else "")


def simulate(corner, temp, samples, folder, cores):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples",
               str(samples), "--out", str(folder), "-j", str(cores)]
    if temp is not None:
        command += ["--at", f"temp={temp}"]
    print(" ".join(command), flush=True)

    # a missed row makes signoff exit non-zero, so the logs are judged instead
    subprocess.run(command, cwd=ROOT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--table", default="doc/results/monitor-mismatch.md")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="summarize existing runs")
    args = parser.parse_args(argv)

    try:
        limits = read_limits()
        summaries = []
        for corner, temp in CASES:
            folder = ROOT / args.out / case_name(corner, temp)
            if not args.no_run:
                simulate(corner, temp, args.samples, folder, args.cores)
            summary = summarize(read_case(folder, args.samples), limits)
            summaries.append((corner if temp is None else f"{corner} at {temp} C", summary))

        command = " ".join(["python3", "tools/mismatch.py"] + (sys.argv[1:] if argv is None else argv))
        text = render(summaries, args.samples, command, commit_name(), limits)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    table = ROOT / args.table
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(text)
    print(text)

    bad = sum(summary["outside"] for _, summary in summaries)
    if bad:
        print(f"mismatch: {bad} samples outside the limits or with EN never rising",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
