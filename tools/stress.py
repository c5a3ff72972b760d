#!/usr/bin/env python3
"""Device ratings under an input step: the peak voltage across every terminal pair."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_netlist import (  # noqa: E402
    GROUND, KIT_PREFIX, NetlistError, flatten, read_lines, parse_netlist, split_tokens)
import readers  # noqa: E402
from loop_deaths import count_deaths, gate_mean  # noqa: E402
from readers import ReadError, environment_path  # noqa: E402

STORE_NODE = "store"
RAW_NAME = "stress.raw"

MOS_TERMINALS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Rating:
    figure: str
    terminals: tuple
    node_count: int


V1V8 = Rating("v1v8_peak_v", MOS_TERMINALS, 4)
V5V_MOS = Rating("v5v_peak_v", MOS_TERMINALS, 4)
# Only c, b and e of the bipolars are rated. The NPN's fourth pin is its substrate.
V5V_PNP = Rating("v5v_peak_v", ("c", "b", "e"), 3)
V5V_NPN = Rating("v5v_peak_v", ("c", "b", "e"), 4)
V5V_DIODE = Rating("v5v_peak_v", ("a", "c"), 2)

RATED_FIGURES = ("v1v8_peak_v", "v5v_peak_v")
RATING_LABELS = {"v1v8_peak_v": "1.8 V", "v5v_peak_v": "5 V"}

EXACT_CLASSES = {
    "nfet_01v8": V1V8,
    "nfet_01v8_lvt": V1V8,
    "pfet_01v8": V1V8,
    "pfet_01v8_lvt": V1V8,
    "pfet_01v8_hvt": V1V8,
    "nfet_g5v0d10v5": V5V_MOS,
    "pfet_g5v0d10v5": V5V_MOS,
    "nfet_03v3_nvt": V5V_MOS,
    "nfet_05v0_nvt": V5V_MOS,
    "diode_pw2nd_05v5": V5V_DIODE,
    "diode_pw2nd_05v5_lvt": V5V_DIODE,
    "diode_pw2nd_05v5_nvt": V5V_DIODE,
    "diode_pd2nw_05v5": V5V_DIODE,
    "diode_pd2nw_05v5_lvt": V5V_DIODE,
    "diode_pd2nw_05v5_hvt": V5V_DIODE,
}
PREFIX_CLASSES = {
    "pnp_05v5_": V5V_PNP,
    "npn_05v5_": V5V_NPN,
}
PASSIVE_EXACT = {"cap_mim_m3_1", "cap_mim_m3_2"}
PASSIVE_PREFIX = "res_"


class StressError(Exception):
    pass


def classify(model):
    """The rating of a kit device, or None for a passive. Anything else is an error."""
    model = model.lower()
    if not model.startswith(KIT_PREFIX):
        raise StressError(f"{model} is not a kit device")
    short = model[len(KIT_PREFIX):]
    if short in EXACT_CLASSES:
        return EXACT_CLASSES[short]
    for prefix, rating in PREFIX_CLASSES.items():
        if short.startswith(prefix):
            return rating
    if short in PASSIVE_EXACT or short.startswith(PASSIVE_PREFIX):
        return None
    raise StressError(f"no rating class for kit device {model}")


# numbers and deck edits

SUFFIXES = [("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9),
            ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)]


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise StressError(f"not a number: {text}")
    value, unit = float(match.group(1)), match.group(2)
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return value * scale
    return value


def set_step(lines, step):
    """Put the step into the deck's one top-level .param vstep."""
    pattern = re.compile(r"\bvstep\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)
    hits = 0
    depth = 0
    for line in lines:
        keyword = line.text.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0 and pattern.search(line.text):
            line.text = pattern.sub(f"vstep={step!r}", line.text)
            hits += 1
    if hits != 1:
        raise StressError(f"the deck must set vstep in exactly one top-level .param, found {hits}")


def stop_time(lines):
    trans = [line for line in lines if line.text.split()[0].lower() == ".tran"]
    if len(trans) != 1:
        raise StressError(f"the deck must hold exactly one .tran line, found {len(trans)}")
    tokens = split_tokens(trans[0].text.lower())
    if len(tokens) < 3:
        raise StressError(f"{trans[0].where()}: .tran without a stop time")
    return spice_number(tokens[2])


def check_deck(lines):
    for line in lines:
        keyword = line.text.split()[0].lower()
        if keyword in (".lib", ".control", ".endc", ".temp"):
            raise StressError(
                f"{line.where()}: {keyword} belongs to the sign-off header or to this tool")


def drop_cells(lines, cell_names):
    """The deck's lines without its own copies of the cells."""
    kept, skipping = [], False
    for line in lines:
        tokens = line.text.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] in cell_names:
            skipping = True
        if not skipping:
            kept.append(line)
        if tokens[0] == ".ends" and skipping:
            skipping = False
    return kept


def compose(title, header, netlist_path, body, nodes, raw_path):
    saved = " ".join(f"v({node})" for node in nodes)
    parts = [f"* {title}", f".include {header}", f".include {netlist_path}"]
    parts += [line.text for line in body]
    parts += [
        f".save {saved}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "run",
        f"write {raw_path}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


# waveforms

@dataclass
class Waveforms:
    time: np.ndarray
    values: dict

    def node(self, name):
        if name == GROUND:
            return np.zeros_like(self.time)
        key = f"v({name})"
        if key not in self.values:
            raise StressError(f"node {name} is not in the waveform file")
        return self.values[key]


def read_raw(path):
    """An ngspice raw file holding one real transient plot."""
    try:
        time, values = readers.read_raw(path)
    except ReadError as error:
        raise StressError(str(error))
    return Waveforms(time, values)


# peaks

@dataclass
class Peak:
    value: float
    time: float
    device: str
    model: str
    high: str
    low: str


def device_peaks(device, rating, waves):
    """The largest difference over time of each terminal pair of one device."""
    if len(device.nodes) != rating.node_count:
        raise StressError(
            f"{device.source.where()}: {device.path} has {len(device.nodes)} nodes, "
            f"{device.model} takes {rating.node_count}")
    nodes = dict(zip(rating.terminals, device.nodes))
    peaks = []
    for first, second in combinations(rating.terminals, 2):
        difference = waves.node(nodes[first]) - waves.node(nodes[second])
        at = int(np.argmax(np.abs(difference)))
        high, low = (first, second) if difference[at] >= 0 else (second, first)
        peaks.append(Peak(float(abs(difference[at])), float(waves.time[at]),
                          device.path, device.model, high, low))
    return peaks


def worst_peaks(rated, waves):
    """The worst peak of each rated figure; rated holds (device, rating) pairs."""
    worst = {}
    for device, rating in rated:
        for peak in device_peaks(device, rating, waves):
            best = worst.get(rating.figure)
            if best is None or peak.value > best.value:
                worst[rating.figure] = peak
    missing = [figure for figure in RATED_FIGURES if figure not in worst]
    if missing:
        names = ", ".join(RATING_LABELS[figure] for figure in missing)
        raise StressError(f"no {names} device found in the netlist")
    return worst


def store_peak(waves):
    trace = waves.node(STORE_NODE)
    at = int(np.argmax(trace))
    return float(trace[at]), float(waves.time[at])


# run

def given_path(value, variable, what):
    try:
        return environment_path(value, variable, what)
    except ReadError as error:
        raise StressError(str(error))


def input_file(value, variable, what):
    path = given_path(value, variable, what)
    if not path.is_file():
        raise StressError(f"{what} not found: {path}")
    return path


def simulate(deck_path, run_dir, stop, ngspice):
    log_path = run_dir / "stress.log"
    raw_path = run_dir / RAW_NAME
    if raw_path.exists():
        raw_path.unlink()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run([ngspice, "-b", str(deck_path)], stdout=log,
                                    stderr=subprocess.STDOUT, cwd=run_dir)
        except FileNotFoundError:
            raise StressError(f"{ngspice} not found")
    if result.returncode != 0:
        raise StressError(f"ngspice exited with {result.returncode}, see {log_path}")
    trouble = log_trouble(log_path.read_text())
    if trouble:
        raise StressError(f"ngspice reported: {trouble} (see {log_path})")
    waves = read_raw(raw_path)
    check_end(waves, stop)
    return waves


def log_trouble(text):
    """The first line of an ngspice log that voids the run, or None."""
    for line in text.splitlines():
        if re.search(r"error|abort|too small|singular", line, re.IGNORECASE):
            return line.strip()
    return None


def check_end(waves, stop):
    if waves.time[-1] < stop * (1 - 1e-6):
        raise StressError(f"the run ended at {waves.time[-1]:.6g} s of {stop:.6g} s")


def rated_devices(devices):
    rated, passives = [], []
    for device in devices:
        rating = classify(device.model)
        if rating is None:
            passives.append(device)
        else:
            rated.append((device, rating))
    return rated, passives


def describe(peak):
    return (f"{peak.device} ({peak.model}), {peak.high} above {peak.low} "
            f"by {peak.value:.4f} V at {peak.time * 1e3:.4f} ms")


def run(arguments):
    root = Path(arguments.root)
    netlist_path = input_file(arguments.netlist, "SIGNOFF_NETLIST", "cell netlist")
    header = input_file(arguments.header, "SIGNOFF_HEADER", "corner header")
    run_dir = given_path(arguments.dir, "SIGNOFF_DIR", "run folder")
    run_dir.mkdir(parents=True, exist_ok=True)

    cell_lines, _ = read_lines(netlist_path, root, has_title=False)
    cells = parse_netlist(cell_lines)
    deck_lines, title = read_lines(arguments.deck, root, has_title=True)
    check_deck(deck_lines)
    set_step(deck_lines, arguments.step)
    stop = stop_time(deck_lines)
    body = drop_cells(deck_lines, set(cells.subckts))
    deck = parse_netlist(body, title)

    devices, _ = flatten(deck, cells)
    rated, passives = rated_devices(devices)
    nodes = sorted({node for device, _ in rated for node in device.nodes} - {GROUND}
                   | {STORE_NODE})

    composed = run_dir / "stress.sp"
    composed.write_text(compose(f"{title.lstrip('* ').strip()}, vstep {arguments.step!r}",
                                header.resolve(), netlist_path.resolve(), body, nodes,
                                (run_dir / RAW_NAME).resolve()))
    waves = simulate(composed.resolve(), run_dir, stop, arguments.ngspice)

    worst = worst_peaks(rated, waves)
    store, store_time = store_peak(waves)
    for figure in RATED_FIGURES:
        print(f"{figure} = {worst[figure].value:.6g}")
    print(f"store_peak_v = {store:.6g}")
    for figure in RATED_FIGURES:
        print(f"{RATING_LABELS[figure]} peak: {describe(worst[figure])}")
    print(f"STORE peak: {store:.4f} V at {store_time * 1e3:.4f} ms")
    for figure in RATED_FIGURES:
        print(f"rated {RATING_LABELS[figure]}, worst pair of each device:")
        for device, rating in rated:
            if rating.figure == figure:
                peak = max(device_peaks(device, rating, waves), key=lambda peak: peak.value)
                print(f"  {describe(peak)}")
    print("not rated: " + (", ".join(f"{device.path} ({device.model[len(KIT_PREFIX):]})"
                                     for device in passives) or "none"))

    # loop held, on decks that have the oscillator (its rows fail where these are missing)
    if {"v(sec)", "v(xkk.g)"} <= waves.values.keys():
        try:
            deaths = count_deaths(waves.time, waves.node("sec"))
            mean = gate_mean(waves.time, waves.node("xkk.g"))
        except ReadError as error:
            raise StressError(str(error))
        print(f"loop_deaths = {deaths}")
        print(f"gate_mean_v = {mean:.6g}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--step", type=float, required=True, help="input step in volts")
    parser.add_argument("--netlist", help="cell subcircuits, default $SIGNOFF_NETLIST")
    parser.add_argument("--header", help="models and corner, default $SIGNOFF_HEADER")
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--root", default=".", help="folder that includes are relative to")
    parser.add_argument("--ngspice", default="ngspice")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run(arguments)
    except (StressError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
