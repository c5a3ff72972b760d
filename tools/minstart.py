#!/usr/bin/env python3
"""Bisect the smallest input step of each polarity and corner that starts Komkick.

Two searches share the start bench. The start search asks for STORE past 0.3 V
in 8 ms, on a 5 mV grid. The oscillation search asks for SEC's swing from 7.5
to 8 ms to be at least that from 0.5 to 1 ms (the bench's sec_late and
sec_early), on a 2 mV grid up to 40 mV. Each search halves a bracket with a run of
the bench at the corner for every point, and the searches of the corners and
polarities run side by side. A run that fails, or prints no figure, stops
everything with an error.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readers  # noqa: E402
from parallel import bisect, side_by_side, signoff_output  # noqa: E402
from readers import ReadError  # noqa: E402

CONFIG = "signoff/komkick.toml"
BENCH = "start_p50"
FIGURE = "store_peak_v"
STORE_TARGET = 0.3
CORNERS = ("tt", "ss_cold", "ff_hot")
POLARITIES = (1, -1)
RESOLUTION = 0.005
LARGEST = 0.2

SWING_FIGURES = ("sec_early", "sec_late", "amp_ratio")
SWING_RESOLUTION = 0.002
SWING_LARGEST = 0.04

# least input at which the loop grows, from the model bench on the extracted
# leaves (README, Model), as (positive, negative, text)
MODEL_GROWTH = {"tt": "+8 / -8 mV", "ss_cold": "+5 / -5 mV or less", "ff_hot": "+16 / -17 mV"}


class SearchError(Exception):
    pass


def volts_text(value):
    return f"{value:+.3f}".rstrip("0").rstrip(".")


def signoff_runner(signoff, out, read=None, schematic=False):
    """A function that runs the bench at one corner and step, and returns what `read` takes.

    `read(output, corner, step)` defaults to STORE's peak.
    """
    read = read or store_peak

    def run(corner, step):
        folder = Path(out) / f"{corner}_{'p' if step > 0 else 'm'}{abs(step) * 1e3:.0f}mv"
        command = [signoff, "sim", CONFIG, BENCH, "--corner", corner, "--at",
                   f"vstep={step:.4f}", "--out", str(folder), "-j", "1"]
        if schematic:
            command.append("--schematic")
        output = signoff_output(command, SearchError, f"{corner} at {volts_text(step)} V")
        return read(output, corner, step)
    return run


def figure(output, corner, step, name):
    """One figure from the bench's summary line, which must say it exactly once."""
    lines = [line for line in output.splitlines()
             if line.startswith(f"{BENCH} {corner}") and ":" in line]
    if len(lines) != 1:
        raise SearchError(f"{corner} at {volts_text(step)} V: no single summary line\n{output}")
    found = re.findall(rf"\b{name}=(\S+?)(?:,|$)", lines[0])
    if len(found) != 1:
        raise SearchError(f"{corner} at {volts_text(step)} V: no {name}\n{lines[0]}")
    try:
        value = float(found[0])
    except ValueError:
        raise SearchError(f"{corner} at {volts_text(step)} V: {name}={found[0]}")
    if value != value:
        raise SearchError(f"{corner} at {volts_text(step)} V: {name} is not a number")
    return value


def store_peak(output, corner, step):
    """STORE's peak from the bench's summary line."""
    return figure(output, corner, step, FIGURE)


def swings(output, corner, step):
    """SEC's early and late swings and the bench's amp_ratio, as a tuple in that order."""
    return tuple(figure(output, corner, step, name) for name in SWING_FIGURES)


def charges(peak):
    return peak >= STORE_TARGET


def grows(figures):
    early, late, _ = figures
    return late >= early


def search(run, corner, sign, largest=LARGEST, resolution=RESOLUTION, passes=charges):
    """The smallest step on the grid that passes, or None if `largest` does not.

    Returns the step and the runs as (step, what the run returned) pairs. The
    bracket holds no pass at its bottom (0 V) and a pass at its top.
    """
    top = round(largest / resolution)
    bottom = 0
    runs = []

    def starts(index):
        step = sign * index * resolution
        value = run(corner, step)
        runs.append((step, value))
        return passes(value)

    if not starts(top):
        return None, runs
    top = bisect(starts, bottom, top, runs, top.bit_length() + 1, SearchError, corner)
    return sign * top * resolution, runs


def search_all(run, corners=CORNERS, jobs=6, **grid):
    """Every search, side by side. `grid` goes to each search (largest, resolution, passes)."""
    cases = [(corner, sign) for corner in corners for sign in POLARITIES]
    return side_by_side(search, run, cases, SearchError, jobs, **grid)


def commit(root):
    try:
        return readers.commit(root)
    except ReadError as error:
        raise SearchError(str(error))


def table(results, corners=CORNERS, largest=LARGEST):
    lines = ["| Corner | Positive | Negative |", "|---|---|---|"]
    for corner in corners:
        cells = []
        for sign in POLARITIES:
            step, _ = results[(corner, sign)]
            cells.append("none up to {:.0f} mV".format(sign * largest * 1e3) if step is None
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


def growth_table(results, corners=CORNERS):
    lines = ["| Corner | Positive | Negative | Model, least input that grows |", "|---|---|---|---|"]
    for corner in corners:
        cells = []
        for sign in POLARITIES:
            step, _ = results[(corner, sign)]
            cells.append("none up to {:.0f} mV".format(sign * SWING_LARGEST * 1e3)
                         if step is None else f"{step * 1e3:+.0f} mV")
        lines.append(f"| {corner} | {cells[0]} | {cells[1]} | {MODEL_GROWTH[corner]} |")
    return "\n".join(lines)


def growth_runs_table(results, corners=CORNERS):
    lines = ["| Corner | Runs in order: step, SEC's early and late swing, amp_ratio |",
             "|---|---|"]
    for corner in corners:
        for sign in POLARITIES:
            _, runs = results[(corner, sign)]
            text = ", ".join(f"{step * 1e3:+.0f} mV {early:.3f} / {late:.3f} V {ratio:.2f}"
                             for step, (early, late, ratio) in runs)
            lines.append(f"| {corner} | {text} |")
    return "\n".join(lines)


def start_section(results, command, made_by, netlist):
    return f"""## Smallest start

The table gives the smallest input step of each polarity that charges STORE past
{STORE_TARGET} V within 8 ms. It was found by bisection on a {RESOLUTION * 1e3:.0f} mV grid from 0 to
{LARGEST * 1e3:.0f} mV, with one `signoff sim {CONFIG} {BENCH} --corner C --at vstep=V` run
a point, on {netlist}.

{table(results)}

Made by `{command}` at commit {made_by}.
The search assumes that a step that starts the loop is followed by larger ones that
do, so each entry is the smallest step of its grid that starts and not a proof that
nothing below it does.

{runs_table(results)}
"""


def growth_section(results, command, made_by, netlist):
    return f"""## Oscillation threshold

The table gives the smallest input step of each polarity at which SEC's swing from
7.5 to 8 ms (sec_late) is at least that from 0.5 to 1 ms (sec_early). It was found
by bisection on a {SWING_RESOLUTION * 1e3:.0f} mV grid from 0 to {SWING_LARGEST * 1e3:.0f} mV with the same runs, on {netlist}.
Beside it stands the model's least input at which the loop grows at all, from the
model bench on the extracted leaves. The bench's amp_ratio, which counts a late
swing below the doubler's two drops (1.15 V) as zero, is listed with each run.

{growth_table(results)}

Made by `{command}` at commit {made_by}, with the same caveat as above.

{growth_runs_table(results)}
"""


SECTIONS = ("## Smallest start", "## Oscillation threshold")


def sections(text):
    """The record's sections by their heading, each with its own text."""
    found = {}
    for heading in SECTIONS:
        if heading in text:
            rest = text[text.index(heading):]
            ends = [rest.index(other) for other in SECTIONS if other != heading and other in rest]
            found[heading] = rest[:min(ends)] if ends else rest
    return found


def record(path, command, made_by, netlist, start=None, growth=None):
    """Write the sections that were searched, and keep the others from the old record."""
    path = Path(path)
    old = sections(path.read_text()) if path.is_file() else {}
    new = {}
    if start is not None:
        new[SECTIONS[0]] = start_section(start, command, made_by, netlist)
    if growth is not None:
        new[SECTIONS[1]] = growth_section(growth, command, made_by, netlist)
    parts = []
    for heading in SECTIONS:
        text = new.get(heading) or old.get(heading)
        if text is None:
            raise SearchError(f"{path} has no section {heading!r} to keep, so run that search too")
        parts.append(text.rstrip() + "\n")
    path.write_text("# Smallest start and oscillation threshold\n\n" + "\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/minstart", help="folder of the runs")
    parser.add_argument("--record", help="write the tables to this markdown file")
    parser.add_argument("--jobs", type=int, default=6, help="runs at once")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="only this corner, repeatable")
    parser.add_argument("--search", choices=("start", "oscillation", "both"), default="both")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corner or CORNERS)
    if arguments.record and corners != CORNERS:
        print("minstart: a record needs every corner", file=sys.stderr)
        return 1
    start = growth = None
    try:
        made_by = commit(Path.cwd()) if arguments.record else None
        if arguments.search in ("start", "both"):
            start = search_all(signoff_runner(arguments.signoff, Path(arguments.out) / "start",
                                              schematic=arguments.schematic),
                               corners, arguments.jobs)
        if arguments.search in ("oscillation", "both"):
            runner = signoff_runner(arguments.signoff, Path(arguments.out) / "oscillation",
                                    read=swings, schematic=arguments.schematic)
            growth = search_all(runner, corners, arguments.jobs, largest=SWING_LARGEST,
                                resolution=SWING_RESOLUTION, passes=grows)
    except SearchError as error:
        print(f"minstart: {error}", file=sys.stderr)
        return 1
    if start is not None:
        print(table(start, corners))
        print(runs_table(start, corners))
    if growth is not None:
        print(growth_table(growth, corners))
        print(growth_runs_table(growth, corners))
    if arguments.record:
        command = "python3 tools/minstart.py " + " ".join(argv if argv is not None
                                                           else sys.argv[1:])
        netlist = ("the schematic with its estimated wire loads" if arguments.schematic
                   else "the extracted leaves")
        try:
            record(arguments.record, command.strip(), made_by, netlist, start, growth)
        except SearchError as error:
            print(f"minstart: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
