#!/usr/bin/env python3
"""Run the crossed corners of Komkick a bench and corner a run, and record their figures."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "tools/crossed_corners.toml"
RECORD = "doc/results/crossed-corners.md"
CORNERS = ("ss_hot", "ff_cold", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "ss_rc_low", "ff_rc_high")
BLOCKS = ("switch_dc", "gate_rest", "doubler_q", "clamp_iv", "ref_startup", "monitor_trip",
          "monitor_iq")
CHARGES = ("charge_p100", "charge_m100")
TOP = ("charge_p150", "stress_p200", "stress_m200")
LOW_CORNERS = ("sf_hot", "fs_hot", "ff_rc_high")
TRACKED = ("design", "benches", "tools", "signoff", "layout", "Makefile")
FIGURES = r"[a-z_0-9]+=[-+.e0-9]+(, [a-z_0-9]+=[-+.e0-9]+)*"


class CrossedError(Exception):
    pass


def runs():
    return [(bench, corner) for bench in BLOCKS + CHARGES + TOP
            for corner in (LOW_CORNERS if bench in CHARGES else CORNERS)]


def default_limits():
    cells = sorted(str(path) for path in Path("signoff").glob("kk_*.toml"))
    return ["signoff/komkick.limits.toml", "signoff/komkick.toml", *cells]


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise CrossedError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossedError(f"{path}: {error}") from None


def read_config(path):
    config = read_toml(path)
    corners = config.get("corner", [])
    for corner in corners:
        if not {"name", "process", "temp"} <= corner.keys():
            raise CrossedError(f"{path}: a corner without its name, process or temperature")
    names = {corner["name"] for corner in corners}
    benches = {bench.get("name") for bench in config.get("bench", [])}
    for bench, corner in runs():
        if bench not in benches:
            raise CrossedError(f"{path}: no bench {bench}")
        if corner not in names:
            raise CrossedError(f"{path}: no corner {corner}")
    if not config.get("library", {}).get("cells"):
        raise CrossedError(f"{path}: no [library] cells")
    return config


def read_rows(paths, benches):
    """Rows whose figure comes from one of the benches, as (file, row) pairs."""
    found = []
    for path in paths:
        for row in read_toml(path).get("spec", []):
            if "name" not in row or "figure" not in row:
                raise CrossedError(f"{path}: a row without a name or a figure")
            if row["figure"].split(".")[0] in benches:
                found.append((path, row))
    return found


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']} {unit}"
    elif "min" in row:
        text = f"at least {row['min']} {unit}"
    elif "max" in row:
        text = f"at most {row['max']} {unit}"
    else:
        raise CrossedError(f"row {row['name']} has neither a min nor a max")
    return text.strip()


def corner_text(row):
    text = ", ".join(row.get("corners", ["every corner of its configuration"]))
    for key, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        text += f" at {key} " + " and ".join(str(value) for value in values)
    return text


def corner_table(config):
    lines = ["| Corner | Process | Temperature | Resistors and capacitors |", "|---|---|---|---|"]
    for corner in config["corner"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['temp']} C "
                     f"| {corner.get('res', 'nominal')} |")
    return lines


def rows_table(rows):
    lines = ["| Figure | Row | Limit | Corners the row names |", "|---|---|---|---|"]
    for path, row in rows:
        lines.append(f"| {row['figure']} | {row['name']} ({path}) | {limit_text(row)} "
                     f"| {corner_text(row)} |")
    return lines


def needed(rows, bench):
    return sorted({row["figure"].split(".")[1] for _, row in rows
                   if row["figure"].split(".")[0] == bench})


def figure_line(output, bench, corner):
    """The run's one summary line and its figures, every value a number."""
    pattern = re.compile(rf"{re.escape(bench)} {re.escape(corner)}: {FIGURES}")
    lines = [line for line in output.splitlines() if pattern.fullmatch(line)]
    if not lines:
        raise CrossedError(f"{bench} {corner} printed no figure")
    if len(lines) > 1:
        raise CrossedError(f"{bench} {corner} printed {len(lines)} figure lines")
    figures = {}
    for pair in lines[0].split(": ", 1)[1].split(", "):
        name, value = pair.split("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise CrossedError(f"{bench} {corner}: {name}={value} is not a number") from None
    return lines[0], figures


def missing_figures(figures, names):
    return [name for name in names if name not in figures]


def check_layout(cells, folder, script):
    script = Path(script)
    if not script.is_file():
        raise CrossedError(f"{script} is missing")
    for cell in cells:
        gds = Path(folder) / f"{cell}.gds"
        if not gds.is_file() or gds.stat().st_mtime_ns <= script.stat().st_mtime_ns:
            raise CrossedError(f"{gds} is missing or older than {script}, run make layout first")


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", *TRACKED],
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        raise CrossedError("the commit can't be read from git") from None
    return head + (" with uncommitted changes" if changes.strip() else "")


def preamble(config_path, config, rows, made_by):
    lines = [
        "# Crossed corners",
        "",
        f"Written by `make crossed` at commit {made_by}. Every line is printed by "
        f"`signoff sim {config_path} BENCH --corner C -j 2`, one bench and corner a run, nominal "
        "and with no mismatch. The leaves are as `signoff/komkick.toml` has them, each one its "
        "drawn cell in `build/layout` extracted by Magic (kk_switch with resistance, the others "
        "with capacitance only). The locked corners tt, ss_cold and ff_hot are not run here.",
        "",
        *corner_table(config),
        "",
        "The block benches run at every corner. Note that this PDK's sf files lower the NMOS "
        "thresholds, the native switch's included, and raise the PMOS ones in magnitude, and fs "
        "does the reverse, so sf is the corner with fast NMOS. Komkick has no supply pin, so the "
        "low supply is the smallest locked input, and charge_p100 and charge_m100 run at the hot "
        f"corners where at least one device type is fast ({' '.join(LOW_CORNERS)}). Fast and hot "
        "with res and cap low at +/-100 mV is the locked ff_hot, which CI runs. The +150 mV "
        "start-up and the +/-200 mV device ratings run at every crossing. The low end of "
        "STORE is inside the block benches, at 0.6 V in doubler_q and on the ramps from 0 V of "
        "ref_startup and monitor_trip.",
        "",
        "Each figure is read against the rows that hold it at the locked corners:",
        "",
        *rows_table(rows),
        "",
        "The lines as printed, a run each:",
        "",
        "```",
    ]
    return "\n".join(lines) + "\n"


def simulate(signoff, config_path, bench, corner, out, cores=2):
    log = Path(out) / f"{bench}_{corner}.log"
    command = [signoff, "sim", config_path, bench, "--corner", corner,
               "--out", str(Path(out) / f"{bench}_{corner}"), "-j", str(cores)]
    print(f"{bench} {corner}", file=sys.stderr, flush=True)
    try:
        with open(log, "w") as file:
            result = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise CrossedError(f"{signoff} not found") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        sys.stderr.write(output)
        raise CrossedError(f"{bench} {corner}: signoff exited with {result.returncode}")
    return output


def run_all(signoff, config_path, rows, out, jobs=1):
    """The code block's lines, and whether a row's figure was missing from any of them.

    With more than one job the runs go side by side on one core each, and their
    lines keep the order of runs().
    """
    if jobs > 1:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            outputs = list(pool.map(lambda run: simulate(signoff, config_path, *run, out, 1),
                                    runs()))
    else:
        outputs = (simulate(signoff, config_path, *run, out) for run in runs())
    lines, missing = [], False
    for (bench, corner), output in zip(runs(), outputs):
        try:
            line, figures = figure_line(output, bench, corner)
        except CrossedError:
            sys.stderr.write(output)
            raise
        lines.append(line)
        for name in missing_figures(figures, needed(rows, bench)):
            lines.append(f"{bench} {corner}: no {name}")
            missing = True
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/crossed", help="folder of the runs and their logs")
    parser.add_argument("--record", default=RECORD, help="markdown file to write")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", action="append",
                        help="file of rows to read the figures against, repeatable (default: "
                             "signoff/komkick.limits.toml, signoff/komkick.toml, signoff/kk_*.toml)")
    parser.add_argument("--layout", default="build/layout", help="folder of the drawn cells")
    parser.add_argument("--layout-script", default="layout/komkick.tcl")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one core each")
    parser.add_argument("--tables", action="store_true",
                        help="print the record's header and tables, and run nothing")
    arguments = parser.parse_args(argv)

    try:
        config = read_config(arguments.config)
        if not arguments.tables:
            check_layout(config["library"]["cells"], arguments.layout, arguments.layout_script)
        rows = read_rows(arguments.limits or default_limits(), BLOCKS + CHARGES + TOP)
        head = preamble(arguments.config, config, rows, commit())
        if arguments.tables:
            print(head, end="")
            return 0
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        lines, missing = run_all(arguments.signoff, arguments.config, rows, arguments.out,
                                 max(1, arguments.jobs))
    except CrossedError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    text = head + "".join(line + "\n" for line in lines) + "```\n"
    record = Path(arguments.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(text)
    print(text, end="")
    if missing:
        print(f"crossed: a row's figure is missing, see {record}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
