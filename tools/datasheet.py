#!/usr/bin/env python3
"""Plots of the datasheet, from the run folders that `make datasheet` fills."""

import argparse
import sys
from pathlib import Path

import numpy as np

import loop_deaths
import mismatch
import readers
from mismatch import MismatchError
from readers import ReadError

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# bench, its input and the STORE events that it prints, in ms
CHARGE = [
    ("charge_p100", "+100 mV", [("t_store_0v5_ms", "STORE 0.5 V", "o")]),
    ("charge_m100", "-100 mV", [("t_store_0v5_ms", "STORE 0.5 V", "o")]),
    ("charge_p150", "+150 mV", [("t_store_0v9_ms", "STORE 0.9 V", "o"),
                                ("t_enable_ms", "EN asserted", "^")]),
]
STARTUP = [("charge_p150", "+150 mV"), ("charge_m100", "-100 mV")]
STARTUP_SPAN = 1.5e-3
STARTUP_ZOOM = 0.1e-3

# the staircase of tools/iq_store.sp
IQ_HOLD = 6e-3
IQ_RUNGS = 35
IQ_RUNG = 0.05
IQ_FLAT = 1e-3

TRIP_SAMPLES = 200
LIMIT_IQ_NA = 40
LIMIT_TRIP = (0.8, 1.0)


class DatasheetError(Exception):
    pass


# run folders

def run_folder(runs, group, bench, corner):
    folder = Path(runs) / group / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing")
    return folder


def read_waves(folder, name):
    try:
        return readers.read_raw(folder / name)
    except ReadError as error:
        raise DatasheetError(str(error)) from None


def wave(waves, key, where):
    if key not in waves:
        raise DatasheetError(f"{where}: {key} is not in the waveform file")
    return waves[key]


def printed(folder, name):
    log = folder / "run.log"
    if not log.is_file():
        raise DatasheetError(f"{log}: missing")
    try:
        value = mismatch.read_figure(log.read_text(errors="replace"), name, log)
    except MismatchError as error:
        raise DatasheetError(str(error)) from None
    if value is None:
        raise DatasheetError(f"{log}: {name} failed")
    return value


# measurements

def envelope(time, signal, window=loop_deaths.WINDOW):
    """Window centres and the peak to peak of each whole window."""
    try:
        swing = loop_deaths.swings(time, signal, window)
    except ReadError as error:
        raise DatasheetError(str(error)) from None
    return time[0] + (np.arange(swing.size) + 0.5) * window, swing


def bands(time, signal, window=loop_deaths.WINDOW):
    """Window centres, and the least, greatest and mean value of each whole window."""
    count = int(np.floor((time[-1] - time[0]) / window * (1 + 1e-9)))
    if count < 1:
        raise DatasheetError(f"the run of {time[-1] - time[0]:.3g} s is shorter than one window")
    starts = time[0] + np.arange(count) * window
    low, high, mean = np.empty(count), np.empty(count), np.empty(count)
    for number, start in enumerate(starts):
        part = (time >= start) & (time <= start + window)
        if np.count_nonzero(part) < 2:
            raise DatasheetError(f"fewer than two points in window {number}")
        low[number], high[number] = signal[part].min(), signal[part].max()
        try:
            mean[number] = loop_deaths.mean_over(time, signal, start, start + window)
        except ReadError as error:
            raise DatasheetError(str(error)) from None
    return starts + window / 2, low, high, mean


def step_means(time, store, current, hold=IQ_HOLD, steps=2 * IQ_RUNGS, flat=IQ_FLAT):
    """STORE and current averaged over the last third of each held step.

    The window stops short of the step's end, where the next edge starts.
    """
    if time[-1] < steps * hold * (1 - 1e-6):
        raise DatasheetError(f"the run stops at {time[-1]:.6g} s, before its {steps} steps end")
    levels = np.empty(steps)
    currents = np.empty(steps)
    for step in range(steps):
        start, stop = (step + 2 / 3) * hold, (step + 1) * hold
        part = (time >= start) & (time < stop)
        if np.count_nonzero(part) < 2:
            raise DatasheetError(f"fewer than two points in step {step}")

        # a window that takes in an edge means that the staircase is not the deck's
        if np.ptp(store[part]) > flat:
            raise DatasheetError(f"STORE moves {np.ptp(store[part]) * 1e3:.3g} mV in step {step}")

        # Trapezoidal integration makes the source current alternate from one
        # point to the next, so it is averaged and never sampled.
        span = time[part][-1] - time[part][0]
        levels[step] = np.trapezoid(store[part], time[part]) / span
        currents[step] = np.trapezoid(current[part], time[part]) / span
    return levels, currents


def trip_samples(runs, samples=TRIP_SAMPLES):
    try:
        read = mismatch.read_case(Path(runs) / "trip", samples)
    except MismatchError as error:
        raise DatasheetError(str(error)) from None
    rises = np.array([sample["rise"] for sample in read if sample["rise"] is not None])
    falls = np.array([sample["fall"] for sample in read if sample["fall"] is not None])
    if rises.size != samples or falls.size != samples:
        raise DatasheetError(f"EN never rose or never fell in {samples - min(rises.size, falls.size)}"
                             f" of {samples} samples")
    return rises, falls


# plots

def plot_charge(runs, pyplot):
    drawing, axes = pyplot.subplots(1, len(CHARGE), figsize=(9, 3), sharey=True)
    for axis, (bench, label, events) in zip(axes, CHARGE):
        for corner in CORNERS:
            folder = run_folder(runs, "charge", bench, corner)
            time, waves = read_waves(folder, "loop.raw")
            store = wave(waves, "v(store)", folder)
            axis.plot(time * 1e3, store, color=COLOURS[corner], lw=1.2, label=corner)
            axis.plot(time * 1e3, wave(waves, "v(en)", folder), color=COLOURS[corner], lw=0.8,
                      ls="--")
            for name, _, marker in events:
                when = printed(folder, name)
                axis.plot(when, np.interp(when * 1e-3, time, store), marker,
                          color=COLOURS[corner], ms=5, mfc="none")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("time (ms)")
        axis.set_xlim(0, 8)
        axis.grid(alpha=0.3)
        marks = ", ".join(f"{'circle' if marker == 'o' else 'triangle'}: {text}"
                          for _, text, marker in events)
        axis.text(0.97, 0.04, marks, transform=axis.transAxes, ha="right", fontsize=7)
    axes[0].set_ylabel("STORE, solid, and EN, dashed (V)")
    axes[0].legend(fontsize=7, loc="upper left")
    return drawing


def read_sweep(path):
    """Times of `make sweep`'s record by corner: {corner: [(input mV, model and transistor
    times to 0.9 V and to enable in ms, None where the record says no)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    tables, corner = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            corner = line[3:].strip() if line[3:].strip() in CORNERS else None
            continue
        if corner is None or not line.startswith("| ") or line.startswith("| Input"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 6:
            raise DatasheetError(f"{path}: a row of {corner} has {len(cells)} cells")
        try:
            values = [None if cells[i] == "no" else float(cells[i]) for i in (1, 2, 4, 5)]
            tables.setdefault(corner, []).append((float(cells[0]), *values))
        except ValueError:
            raise DatasheetError(f"{path}: row '{line}' is not a row of times") from None
    missing = [corner for corner in CORNERS if corner not in tables]
    if missing:
        raise DatasheetError(f"{path}: no table for {', '.join(missing)}")
    return tables


def plot_sweep(path, pyplot):
    tables = read_sweep(path)
    drawing, axes = pyplot.subplots(1, 2, figsize=(9, 3.2), sharey=True)
    for corner in CORNERS:
        rows = np.array([[np.nan if value is None else value for value in row]
                         for row in tables[corner]], dtype=float)
        for axis, model, transistors in ((axes[0], 1, 2), (axes[1], 3, 4)):
            for side in (rows[:, 0] < 0, rows[:, 0] > 0):
                part = rows[side]
                axis.plot(part[:, 0], part[:, transistors], "o-", color=COLOURS[corner], ms=4,
                          lw=1, label=corner if side[-1] else None)
                axis.plot(part[:, 0], part[:, model], "s--", color=COLOURS[corner], ms=4,
                          mfc="none", lw=0.8)
    axes[0].set_title("STORE to 0.9 V", fontsize=9)
    axes[1].set_title("EN asserted (model: STORE at the rising trip)", fontsize=9)
    for axis in axes:
        axis.set_xlabel("input step (mV)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("time (ms), transistors solid, model dashed")
    axes[0].legend(fontsize=7)
    return drawing
def plot_startup(runs, pyplot):
    drawing, axes = pyplot.subplots(len(STARTUP), 2, figsize=(9, 4.5), sharey="row",
                                    gridspec_kw={"width_ratios": [3, 1]})
    for row, (bench, label) in zip(axes, STARTUP):
        folder = run_folder(runs, "charge", bench, "tt")
        time, waves = read_waves(folder, "loop.raw")
        if time[-1] < STARTUP_SPAN:
            raise DatasheetError(f"{folder}: the run is shorter than {STARTUP_SPAN * 1e3} ms")
        part = time <= STARTUP_SPAN
        zoom = (time >= STARTUP_SPAN - STARTUP_ZOOM) & part
        for node, name, colour in [("v(sec)", "SEC", "tab:blue"), ("v(xkk.g)", "G", "tab:orange")]:
            signal = wave(waves, node, folder)
            centres, low, high, mean = bands(time[part], signal[part])
            row[0].fill_between(centres * 1e3, low, high, color=colour, alpha=0.35, lw=0,
                                label=f"{name}, least to greatest")
            row[0].plot(centres * 1e3, mean, color=colour, lw=1.2, label=f"{name}, mean")
            row[1].plot(time[zoom] * 1e3, signal[zoom], color=colour, lw=0.8, label=name)
        row[0].set_ylabel(f"{label} (V)")
        row[0].set_xlim(0, STARTUP_SPAN * 1e3)
        row[1].set_xlim((STARTUP_SPAN - STARTUP_ZOOM) * 1e3, STARTUP_SPAN * 1e3)
        for axis in row:
            axis.grid(alpha=0.3)
    axes[0][0].legend(fontsize=7, loc="lower right", ncol=2)
    axes[-1][0].set_xlabel("time (ms)")
    axes[-1][1].set_xlabel("time (ms)")
    return drawing


def plot_trips(runs, pyplot, samples=TRIP_SAMPLES):
    rises, falls = trip_samples(runs, samples)
    drawing, axis = pyplot.subplots(figsize=(6, 3))
    width = 0.004
    low = min(0.78, np.floor(falls.min() / width) * width)
    high = max(1.02, np.ceil(rises.max() / width) * width)
    bins = np.arange(low, high + width / 2, width)
    axis.hist(falls, bins=bins, color="tab:orange", alpha=0.8, label="falling")
    axis.hist(rises, bins=bins, color="tab:blue", alpha=0.8, label="rising")
    for limit in LIMIT_TRIP:
        axis.axvline(limit, color="black", lw=0.8, ls="--")
    axis.set_xlabel("STORE at the trip (V)")
    axis.set_ylabel(f"samples of {rises.size}")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    return drawing


def plot_iq(runs, pyplot):
    drawing, axis = pyplot.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = run_folder(runs, "iq", "iq_store", corner)
        time, waves = read_waves(folder, "iq_store.raw")
        levels, currents = step_means(time, wave(waves, "v(store)", folder),
                                      wave(waves, "i(vsense)", folder))
        up = slice(0, IQ_RUNGS)
        down = slice(IQ_RUNGS, 2 * IQ_RUNGS)
        axis.plot(levels[up], currents[up] * 1e9, color=COLOURS[corner], lw=1, marker=".",
                  ms=3, label=f"{corner}, rising")
        axis.plot(levels[down], currents[down] * 1e9, color=COLOURS[corner], lw=1, ls="--",
                  label=f"{corner}, falling")
    axis.axhline(LIMIT_IQ_NA, color="black", lw=0.8, ls=":")
    axis.axvline(1.0, color="black", lw=0.8, ls=":")
    axis.set_xlabel("STORE (V)")
    axis.set_ylabel("current from STORE (nA)")
    axis.set_xlim(0, IQ_RUNGS * IQ_RUNG)
    axis.set_ylim(bottom=-1)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    return drawing


PLOTS = [("charge.png", plot_charge), ("startup.png", plot_startup),
         ("trips.png", plot_trips), ("iq_store.png", plot_iq)]
SWEEP = "doc/results/sweep.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet", help="folder of the runs")
    parser.add_argument("--out", default="doc/datasheet", help="folder of the PNG files")
    parser.add_argument("--sweep", default=SWEEP, help="record of make sweep")
    args = parser.parse_args(argv)

    # imported here so that the measurements above need no matplotlib
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name, plot, source in [(*entry, args.runs) for entry in PLOTS] + [
                ("sweep.png", plot_sweep, args.sweep)]:
            drawn = plot(source, pyplot)
            drawn.tight_layout()
            drawn.savefig(out / name, dpi=100)
            pyplot.close(drawn)
            print(f"datasheet: {out / name}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
