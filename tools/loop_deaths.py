#!/usr/bin/env python3
"""Count the deaths of the oscillator loop in a transient, and the gate's mean near its end.

The swing is SEC's peak to peak over consecutive windows of 50 us, about three
periods of mode 1 and five of mode 2. The loop counts as grown once the swing
reaches 0.5 V, and as dead when the swing then falls below a tenth of the
largest swing since it grew. It must grow past 0.5 V again before another
death counts. With --after, only the waveform from that time on is read, and
--restart also prints how long SEC then takes to reach a swing, read over a
sliding 20 us, about one period of mode 1.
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
SLIDE = 20e-6
SLIDE_STEP = 1e-6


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


def after(time, waves, start):
    """The waveforms from `start` on, which must leave at least one window."""
    if not time[0] <= start < time[-1]:
        raise LoopError(f"{start:.6g} s is outside the run, {time[0]:.6g} to {time[-1]:.6g} s")
    part = time >= start
    return time[part], {name: wave[part] for name, wave in waves.items()}


def first_swing(time, signal, level, span=SLIDE, step=SLIDE_STEP):
    """Time from the first point until the peak to peak over the last `span` reaches `level`.

    The swing is read at every `step`, over the points of the `span` before it,
    so the answer is late by at most one step. None if it never does.
    """
    if time[-1] - time[0] < span:
        raise LoopError(f"the run of {time[-1] - time[0]:.3g} s is shorter than {span:.3g} s")
    # Each step's extremes first, then the extremes over the steps that make a span.
    bins = np.floor((time - time[0]) / step * (1 + 1e-9)).astype(int)
    count = bins[-1] + 1
    high = np.full(count, -np.inf)
    low = np.full(count, np.inf)
    np.maximum.at(high, bins, signal)
    np.minimum.at(low, bins, signal)
    width = int(round(span / step))
    for end in range(width, count + 1):
        if high[end - width:end].max() - low[end - width:end].min() >= level:
            return min(end * step, time[-1] - time[0])
    return None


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
    parser.add_argument("--after", type=float, help="read only from this time on, in s")
    parser.add_argument("--restart", type=float, metavar="VOLTS",
                        help="also print the time from --after until SEC swings this much, in ms")
    arguments = parser.parse_args(argv)
    if arguments.restart is not None and arguments.after is None:
        parser.error("--restart needs --after")
    try:
        time, waves = read_raw(raw_path(arguments.raw))
        if arguments.after is not None:
            time, waves = after(time, waves, arguments.after)
        sec = voltage(waves, arguments.sec)
        deaths = count_deaths(time, sec)
        mean = gate_mean(time, voltage(waves, arguments.gate)) if arguments.gate else None
        restart = first_swing(time, sec, arguments.restart) if arguments.restart else None
    except ReadError as error:
        print(f"loop_deaths: {error}", file=sys.stderr)
        return 1
    print(f"loop_deaths = {deaths}")
    if mean is not None:
        print(f"gate_mean_v = {mean:.6g}")
    if arguments.restart is not None:
        if restart is None:
            print(f"loop_deaths: SEC never swings {arguments.restart:g} V after "
                  f"{arguments.after:g} s, so t_restart_ms is not printed", file=sys.stderr)
        else:
            print(f"t_restart_ms = {restart * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
