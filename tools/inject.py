#!/usr/bin/env python3
"""Smallest substrate current that upsets the monitor, node by node."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readers  # noqa: E402
from readers import ReadError, signoff_paths  # noqa: E402

SHIFT_V = 0.02
LOW_V = 0.2
SMALLEST = 1e-12
LARGEST = 1e-6
HALVINGS = 8


class InjectError(Exception):
    pass


def figure(output, name):
    """A printed `name = value`, or None where its measure failed."""
    try:
        return readers.figure(output, name)
    except ReadError as error:
        raise InjectError(str(error))


def compose(deck_text, header, netlist, node, current):
    """The deck with the sink on `node`, its .end dropped and a run block added."""
    body = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if words and words[0].lower() == "iinj":
            if len(words) != 4 or words[1] != "victim":
                raise InjectError(f"the sink line must read 'iinj victim 0 {{iinj}}': {line}")
            line = f"iinj {node} 0 {current:.6g}"
        body.append(line)
    if not any(line.split()[:1] == ["iinj"] for line in body if line.strip()):
        raise InjectError("the deck has no iinj line")
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:],
                      ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]) + "\n"


def ngspice_runner(deck_text, header, netlist, folder, ngspice="ngspice"):
    """A function that simulates one node and current and returns (trip, EN peak below 0.8 V)."""
    count = [0]

    def run(node, current):
        count[0] += 1
        path = Path(folder) / f"inject_{count[0]:03d}.sp"
        path.write_text(compose(deck_text, header, netlist, node, current))
        try:
            result = subprocess.run([ngspice, "-b", path.name], cwd=folder,
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise InjectError(f"{ngspice} not found")
        output = result.stdout + result.stderr
        path.with_suffix(".log").write_text(output)
        if result.returncode != 0:
            raise InjectError(f"ngspice exited with {result.returncode} on {path}")
        trouble = [line for line in output.splitlines()
                   if re.search(r"error|abort|too small|singular", line, re.IGNORECASE)
                   and "trip_rise_v" not in line]
        if trouble:
            raise InjectError(f"{path}: {trouble[0].strip()}")
        low = figure(output, "en_peak_low_v")
        if low is None:
            raise InjectError(f"{path}: no en_peak_low_v")
        return figure(output, "trip_rise_v"), low
    return run


def upset(nominal, trip, low):
    """Whether a run moved the rising trip by SHIFT_V, lost EN, or raised it early."""
    return trip is None or abs(trip - nominal) >= SHIFT_V or low >= LOW_V


def smallest_upset(run, node, nominal, smallest=SMALLEST, largest=LARGEST, halvings=HALVINGS):
    """The upper end of a log bracket around the least upsetting sink, or None above `largest`."""
    if not upset(nominal, *run(node, largest)):
        return None
    if upset(nominal, *run(node, smallest)):
        return smallest
    low, high = math.log10(smallest), math.log10(largest)
    for _ in range(halvings):
        middle = (low + high) / 2
        if upset(nominal, *run(node, 10 ** middle)):
            high = middle
        else:
            low = middle
    return 10 ** high


def survey(run, nodes):
    """The trip with no sink, and the least upsetting sink of each node."""
    nominal, low = run(nodes[0], 0.0)
    if nominal is None or low >= LOW_V:
        raise InjectError("the monitor does not trip cleanly with no sink")
    return nominal, {node: smallest_upset(run, node, nominal) for node in nodes}


def least(currents):
    """The node whose sink upsets the monitor soonest; one with no upset counts as LARGEST."""
    return min(((node, LARGEST if current is None else current)
                for node, current in currents.items()), key=lambda pair: pair[1])


def label(node):
    return node.split(".")[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--node", action="append", required=True, help="net to sink, repeatable")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)
    try:
        header, netlist, folder = signoff_paths()
        deck = Path(arguments.deck)
        if not deck.is_file():
            raise InjectError(f"deck not found: {deck}")
        run = ngspice_runner(deck.read_text(), header, netlist, folder, arguments.ngspice)

        nominal, currents = survey(run, arguments.node)
        print(f"trip_rise_v = {nominal:.6g}")
        for node, current in currents.items():
            name = f"inj_{label(node)}_na"
            if current is None:
                print(f"{name} = {LARGEST * 1e9:.6g}")
                print(f"{node}: no upset up to {LARGEST * 1e9:g} nA, printed as that bound")
            else:
                print(f"{name} = {current * 1e9:.6g}")
        node, current = least(currents)
        print(f"inj_least_na = {current * 1e9:.6g}")
        print(f"least upsetting sink on {node}")
    except (InjectError, ReadError) as error:
        print(f"inject: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
