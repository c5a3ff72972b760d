#!/usr/bin/env python3
"""Count the deaths of the oscillator loop in a transient, and the gate's mean near its end.

The swing is SEC's peak to peak over consecutive windows of 50 us, about three
periods of mode 1 and five of mode 2. The loop counts as grown once the swing
reaches 0.5 V, and as dead when the swing then falls below a tenth of the
largest swing since it grew. It must grow past 0.5 V again before another
death counts.
"""

import argparse
import os
import struct
import sys
from pathlib import Path

import numpy as np

WINDOW = 50e-6
GROWN = 0.5
DEAD_RATIO = 0.1
MEAN_SPAN = 1e-3


class LoopError(Exception):
    pass


# raw files

def read_raw(path):
    """Time and the voltages of one real transient plot, ascii or binary."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"waveform file not found: {path}")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise LoopError(f"{path} ends inside its header")
        text = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = header_int(header, "no. variables", path)
            for number in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise LoopError(f"{path} ends inside its variable list")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(number):
                    raise LoopError(f"{path}: bad variable line {number}")
                names.append(fields[1].lower())
            continue
        if key in ("values", "binary"):
            break
        header[key] = value.strip()

    if not names:
        raise LoopError(f"{path} has no variable list")
    if header.get("flags", "").lower() != "real":
        raise LoopError(f"{path} is not a real-valued plot")
    if names[0] != "time":
        raise LoopError(f"{path} is not a transient: first variable is {names[0]}")
    points = header_int(header, "no. points", path)
    count = len(names)

    if key == "binary":
        size = points * count * 8
        if len(data) - position < size:
            raise LoopError(f"{path} holds fewer than its {points} points")
        table = np.array(struct.unpack(f"<{points * count}d", data[position:position + size]))
        table = table.reshape(points, count)
    else:
        tokens = data[position:].decode("ascii", errors="replace").split()
        if len(tokens) != points * (count + 1):
            raise LoopError(f"{path} holds {len(tokens)} values, {points} points of "
                            f"{count} need {points * (count + 1)}")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise LoopError(f"{path} holds a value that is not a number")
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise LoopError(f"{path} has points out of order")
        table = table[:, 1:]

    if points < 2 or not np.all(np.isfinite(table)):
        raise LoopError(f"{path} holds no usable waveform")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise LoopError(f"{path} has time running backwards")
    return time, {name: table[:, column] for column, name in enumerate(names)}


def header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise LoopError(f"{path} lacks its {key}")


def voltage(waves, node):
    key = f"v({node.lower()})"
    if key not in waves:
        raise LoopError(f"node {node} is not in the waveform file")
    return waves[key]


# swing and deaths

def swings(time, signal, window=WINDOW):
    """Peak to peak of each whole window from the first time point."""
    # The relative guard keeps a run of exactly N windows from losing its last one.
    span = time[-1] - time[0]
    whole = int(np.floor(span / window * (1 + 1e-9)))
    if whole < 1:
        raise LoopError(f"the run of {span:.3g} s is shorter than one window")
    index = np.floor((time - time[0]) / window * (1 + 1e-9)).astype(int)
    result = np.empty(whole)
    for number in range(whole):
        part = signal[index == number]
        if part.size == 0:
            raise LoopError(f"no time point in window {number}")
        result[number] = part.max() - part.min()
    return result


def count_deaths(time, signal, window=WINDOW, grown=GROWN, ratio=DEAD_RATIO):
    """How often the swing, once past `grown`, fell below `ratio` of its peak since then."""
    deaths = 0
    peak = None
    for swing in swings(time, signal, window):
        if peak is None:
            if swing >= grown:
                peak = swing
        elif swing < ratio * peak:
            deaths += 1
            peak = None
        else:
            peak = max(peak, swing)
    return deaths


def mean_over(time, signal, start, stop):
    part = (time >= start) & (time <= stop)
    if np.count_nonzero(part) < 2:
        raise LoopError(f"fewer than two points from {start:.6g} to {stop:.6g} s")
    return float(np.trapezoid(signal[part], time[part]) / (time[part][-1] - time[part][0]))


def gate_mean(time, gate, span=MEAN_SPAN):
    return mean_over(time, gate, time[-1] - span, time[-1])


# run

def raw_path(name):
    path = Path(name)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LoopError(f"{name} is relative and SIGNOFF_DIR is not set")
    return Path(folder) / path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR unless absolute")
    parser.add_argument("--sec", default="sec", help="node whose swing is counted")
    parser.add_argument("--gate", help="also print this node's mean over the last millisecond")
    arguments = parser.parse_args(argv)
    try:
        time, waves = read_raw(raw_path(arguments.raw))
        deaths = count_deaths(time, voltage(waves, arguments.sec))
        mean = gate_mean(time, voltage(waves, arguments.gate)) if arguments.gate else None
    except LoopError as error:
        print(f"loop_deaths: {error}", file=sys.stderr)
        return 1
    print(f"loop_deaths = {deaths}")
    if mean is not None:
        print(f"gate_mean_v = {mean:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
