#!/usr/bin/env python3
"""Bisect the smallest input step of each polarity and corner that charges STORE past 0.3 V in 8 ms.

Each search halves a bracket on a 5 mV grid, with a run of the start bench at
the corner for every point, and the six searches run side by side. A run that
fails, or prints no STORE peak, stops everything with an error.
"""

import argparse
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/komkick.toml"
BENCH = "start_p50"
FIGURE = "store_peak_v"
STORE_TARGET = 0.3
CORNERS = ("tt", "ss_cold", "ff_hot")
POLARITIES = (1, -1)
RESOLUTION = 0.005
LARGEST = 0.2


class SearchError(Exception):
    pass


def volts_text(value):
    return f"{value:+.3f}".rstrip("0").rstrip(".")


def signoff_runner(signoff, out):
    """A function that runs the bench at one corner and step, and returns STORE's peak."""
    def run(corner, step):
        folder = Path(out) / f"{corner}_{'p' if step > 0 else 'm'}{abs(step) * 1e3:.0f}mv"
        command = [signoff, "sim", CONFIG, BENCH, "--corner", corner, "--at",
                   f"vstep={step:.4f}", "--out", str(folder), "-j", "1"]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise SearchError(f"{signoff} not found")
        output = result.stdout + result.stderr
        if result.returncode != 0:
            raise SearchError(f"{corner} at {volts_text(step)} V: signoff exited with "
                              f"{result.returncode}\n{output}")
        return store_peak(output, corner, step)
    return run


def store_peak(output, corner, step):
    """STORE's peak from the bench's summary line, which must say it exactly once."""
    lines = [line for line in output.splitlines()
             if line.startswith(f"{BENCH} {corner}") and ":" in line]
    if len(lines) != 1:
        raise SearchError(f"{corner} at {volts_text(step)} V: no single summary line\n{output}")
    found = re.findall(rf"\b{FIGURE}=(\S+?)(?:,|$)", lines[0])
    if len(found) != 1:
        raise SearchError(f"{corner} at {volts_text(step)} V: no {FIGURE}\n{lines[0]}")
    try:
        value = float(found[0])
    except ValueError:
        raise SearchError(f"{corner} at {volts_text(step)} V: {FIGURE}={found[0]}")
    if value != value:
        raise SearchError(f"{corner} at {volts_text(step)} V: {FIGURE} is not a number")
    return value


def search(run, corner, sign, largest=LARGEST, resolution=RESOLUTION):
    """The smallest step on the grid that starts, or None if `largest` does not.

    Returns the step and the runs as (step, STORE peak) pairs. The bracket holds
    no start at its bottom (0 V) and a start at its top.
    """
    top = round(largest / resolution)
    bottom = 0
    runs = []

    def starts(index):
        step = sign * index * resolution
        peak = run(corner, step)
        runs.append((step, peak))
        return peak >= STORE_TARGET

    if not starts(top):
        return None, runs
    limit = top.bit_length() + 1
    while top - bottom > 1:
        if len(runs) > limit:
            raise SearchError(f"{corner}: the search took more than {limit} runs")
        middle = (top + bottom) // 2
        if starts(middle):
            top = middle
        else:
            bottom = middle
    return sign * top * resolution, runs


def search_all(run, corners=CORNERS, jobs=6):
    """Every search, side by side. The first error stops the others before their next run."""
    stop = threading.Event()

    def guarded(corner, step):
        if stop.is_set():
            raise SearchError("stopped after an error elsewhere")
        try:
            return run(corner, step)
        except Exception:
            stop.set()
            raise

    cases = [(corner, sign) for corner in corners for sign in POLARITIES]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {case: pool.submit(search, guarded, *case) for case in cases}
        results, errors = {}, []
        for case, future in futures.items():
            try:
                results[case] = future.result()
            except SearchError as error:
                errors.append(error)
    first = [error for error in errors if "stopped after" not in str(error)]
    if errors:
        raise (first or errors)[0]
    return results


def commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                              cwd=root, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, cwd=root, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise SearchError("the commit can't be read from git")
    return head + (" with uncommitted changes" if dirty.strip() else "")


def table(results, corners=CORNERS):
    lines = ["| Corner | Positive | Negative |", "|---|---|---|"]
    for corner in corners:
        cells = []
        for sign in POLARITIES:
            step, _ = results[(corner, sign)]
            cells.append("none up to {:.0f} mV".format(sign * LARGEST * 1e3) if step is None
                         else f"{step * 1e3:+.0f} mV")
        lines.append(f"| {corner} | {cells[0]} | {cells[1]} |")
    return "\n".join(lines)


def runs_table(results, corners=CORNERS):
    lines = ["| Corner | Runs, step and STORE peak in order |", "|---|---|"]
    for corner in corners:
        for sign in POLARITIES:
            _, runs = results[(corner, sign)]
            text = ", ".join(f"{step * 1e3:+.0f} mV {peak:.3f} V" for step, peak in runs)
            lines.append(f"| {corner} | {text} |")
    return "\n".join(lines)


def record(path, results, command, made_by):
    text = f"""# Smallest start

The table gives the smallest input step of each polarity that charges STORE past
{STORE_TARGET} V within 8 ms. It was found by bisection on a {RESOLUTION * 1e3:.0f} mV grid from 0 to
{LARGEST * 1e3:.0f} mV, with one `signoff sim {CONFIG} {BENCH} --corner C --at vstep=V` run
a point, on the schematic with its estimated wire loads.

{table(results)}

Made by `{command}` at commit {made_by}.
The search assumes that a step that starts the loop is followed by larger ones that
do, so each entry is the smallest step of its grid that starts and not a proof that
nothing below it does.

{runs_table(results)}
"""
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/minstart", help="folder of the runs")
    parser.add_argument("--record", help="write the table to this markdown file")
    parser.add_argument("--jobs", type=int, default=6, help="runs at once")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="only this corner, repeatable")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corner or CORNERS)
    try:
        made_by = commit(Path.cwd()) if arguments.record else None
        results = search_all(signoff_runner(arguments.signoff, arguments.out), corners,
                             arguments.jobs)
    except SearchError as error:
        print(f"minstart: {error}", file=sys.stderr)
        return 1
    print(table(results, corners))
    print(runs_table(results, corners))
    if arguments.record:
        if corners != CORNERS:
            print("minstart: a record needs every corner", file=sys.stderr)
            return 1
        command = "python3 tools/minstart.py " + " ".join(argv if argv is not None
                                                           else sys.argv[1:])
        record(arguments.record, results, command.strip(), made_by)
    return 0


if __name__ == "__main__":
    sys.exit(main())
