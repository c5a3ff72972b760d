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
import sys
from pathlib import Path

import numpy as np

from readers import ReadError, read_raw

WINDOW = 50e-6
GROWN = 0.5
DEAD_RATIO = 0.1
MEAN_SPAN = 1e-3


class LoopError(ReadError):
    pass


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
    except ReadError as error:
        print(f"loop_deaths: {error}", file=sys.stderr)
        return 1
    print(f"loop_deaths = {deaths}")
    if mean is not None:
        print(f"gate_mean_v = {mean:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
