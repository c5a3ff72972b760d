#!/usr/bin/env python3
"""The largest load on STORE, switched on after EN, that keeps STORE at or above 1.15 V with EN held."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readers  # noqa: E402
from parallel import bisect, side_by_side, signoff_output  # noqa: E402
from readers import ReadError, commit  # noqa: E402

CONFIG = "tools/surplus.toml"
BENCH = "surplus"
CORNERS = ("tt", "ss_cold", "ff_hot")
STEPS = (0.15, -0.10)
STORE_FLOOR = 1.15
DELAY = 0.2e-3
RESOLUTION = 0.5e-6
LARGEST = 2e-6


class SurplusError(Exception):
    pass


def signoff_runner(signoff, out):
    """A function that runs the bench at one corner, step and load, and returns its figures."""
    def run(corner, step, load, on):
        name = f"{corner}_{'p' if step > 0 else 'm'}{abs(step) * 1e3:.0f}mv_{load * 1e9:.0f}na"
        command = [signoff, "sim", CONFIG, BENCH, "--corner", corner,
                   "--at", f"vstep={step:.4f}", "--at", f"iload={load:.4g}",
                   "--at", f"tload={on:.6g}", "--out", str(Path(out) / name), "-j", "1"]
        output = signoff_output(command, SurplusError, name)
        try:
            return readers.bench_figures(output, BENCH, corner)
        except ReadError as error:
            raise SurplusError(f"{name}: {error}\n{output}")
    return run


def figure(figures, name, where):
    value = figures.get(name)
    if value is None:
        raise SurplusError(f"{where}: {name} is missing or failed")
    return value


def holds(figures, where):
    """EN held from the load's start to the end, and STORE at the end at or above the floor."""
    return (figure(figures, "margin_least_v", where) > 0
            and figure(figures, "store_end_v", where) >= STORE_FLOOR)


def search(run, corner, step, largest=LARGEST, resolution=RESOLUTION):
    """The largest load on the grid that holds, with the runs as (load, STORE at the end).

    Returns None for the load where EN is never asserted or STORE ends below the
    floor with no load at all, and `largest` where even that holds.
    """
    where = f"{corner} at {step * 1e3:+.0f} mV"
    runs = []
    unloaded = run(corner, step, 0.0, 0.0)
    runs.append((0.0, unloaded.get("store_end_v")))
    enabled = unloaded.get("t_enable")
    if enabled is None or figure(unloaded, "store_end_v", where) < STORE_FLOOR:
        return None, runs
    on = enabled + DELAY

    def loaded_holds(index):
        figures = run(corner, step, index * resolution, on)
        runs.append((index * resolution, figures.get("store_end_v")))
        return holds(figures, f"{where}, {index * resolution * 1e6:.2f} uA")

    # the top is run only once every point below it has held
    top = round(largest / resolution)
    bottom = bisect(loaded_holds, top, 0, runs, top.bit_length() + 2, SurplusError, where)
    if bottom == top - 1 and loaded_holds(top):
        return largest, runs
    return bottom * resolution, runs


def search_all(run, corners=CORNERS, steps=STEPS, jobs=6):
    """Every search, side by side."""
    cases = [(corner, step) for corner in corners for step in steps]
    return side_by_side(search, run, cases, SurplusError, jobs)


def load_text(load):
    if load is None:
        return "none"
    if load >= LARGEST:
        return f"{LARGEST * 1e6:.1f} uA or more"
    return f"{load * 1e6:.1f} uA"


def table(results, corners=CORNERS, steps=STEPS):
    lines = ["| Corner | " + " | ".join(f"{step * 1e3:+.0f} mV" for step in steps) + " |",
             "|---|" + "---|" * len(steps)]
    for corner in corners:
        cells = [load_text(results[(corner, step)][0]) for step in steps]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def runs_table(results, corners=CORNERS, steps=STEPS):
    lines = ["| Case | Runs, load and STORE at 15 ms in order |", "|---|---|"]
    for corner in corners:
        for step in steps:
            _, runs = results[(corner, step)]
            text = ", ".join(f"{load * 1e6:.1f} uA " + ("no figure" if end is None
                                                        else f"{end:.3f} V")
                             for load, end in runs)
            lines.append(f"| {corner}, {step * 1e3:+.0f} mV | {text} |")
    return "\n".join(lines)


def record(path, results, command, made_by):
    text = f"""# Load after enable

Once EN is asserted, whatever the harvester chip draws from STORE comes out of the
doubler's surplus. The table gives the largest constant load, switched on
{DELAY * 1e3:.1f} ms after EN with a 1 us edge, that keeps EN asserted to 15 ms and leaves
STORE at or above {STORE_FLOOR} V at 15 ms. It was found by bisection on a
{RESOLUTION * 1e6:.1f} uA grid from 0 to {LARGEST * 1e6:.1f} uA, with one
`signoff sim {CONFIG} {BENCH} --corner C --at vstep=V --at iload=I --at tload=T` run
a point, on the extracted leaves. The load fades out below 50 mV on STORE, so it never
drives STORE below VSS. "none" means that STORE ends below {STORE_FLOOR} V, or EN never
rises, with no load at all.

{table(results)}

Made by `{command}` at commit {made_by}.
The search assumes that a load that holds is followed by smaller ones that do, so
each entry is the largest load of its grid that holds.

{runs_table(results)}
"""
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/surplus", help="folder of the runs")
    parser.add_argument("--record", help="write the tables to this markdown file")
    parser.add_argument("--jobs", type=int, default=6, help="runs at once")
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args(argv)
    try:
        made_by = commit(Path.cwd()) if arguments.record else None
        results = search_all(signoff_runner(arguments.signoff, arguments.out),
                             jobs=arguments.jobs)
    except (SurplusError, ReadError) as error:
        print(f"surplus: {error}", file=sys.stderr)
        return 1
    print(table(results))
    print(runs_table(results))
    if arguments.record:
        command = "python3 tools/surplus.py " + " ".join(argv if argv is not None
                                                          else sys.argv[1:])
        record(arguments.record, results, command.strip(), made_by)
    return 0


if __name__ == "__main__":
    sys.exit(main())
