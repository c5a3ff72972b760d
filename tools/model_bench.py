#!/usr/bin/env python3
"""Komkick's model bench: block runs at the corner, the model, and the transistors' start-up."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import komkick_model as model  # noqa: E402
from readers import ReadError, read_raw, signoff_paths  # noqa: E402

DECKS = ROOT / "benches" / "model"
STEP_TIME = 10e-6
STEP_RISE = 1e-6
STORE_CAPACITANCE = 10e-9
STORE_RESISTANCE = 20e6
TARGET = 0.9
DOUBLER_STORE = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2)
# The short doubler run has no stage run to find the mode, so it drives SEC at the
# loop's frequency at full swing. The charge a cycle moves little over 112 to 115 kHz.
DOUBLER_FREQUENCY = 114.1e3
KICK_LINEAR = 0.05
HARMONIC = 0.08
LOWEST = 0.005
OFF_CONDUCTANCE = 1e-3
TROUBLE = re.compile(r"error|abort|singular|timestep too small|too many iterations", re.I)


class BenchError(Exception):
    pass


# decks
def compose(deck, header, netlist, parameters=None, root=ROOT):
    """The deck with its includes inlined, the corner and cells included, and .param values set."""
    parameters = dict(parameters or {})

    def inline(path, top):
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"deck not found: {path}")
        lines = []
        for number, line in enumerate(path.read_text().splitlines()):
            found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if found and not Path(found.group(1)).is_absolute():
                lines += inline(root / found.group(1), False)
            elif number == 0 and not top:
                lines.append("* " + line.lstrip("* "))
            else:
                lines.append(line)
        return lines

    lines = inline(deck, True)
    for index, line in enumerate(lines):
        if re.match(r"\s*\.param\s", line, re.I):
            for name in list(parameters):
                pattern = rf"(\b{re.escape(name)}\s*=\s*)(\S+)"
                if re.search(pattern, line):
                    line = re.sub(pattern, lambda match: match.group(1) + f"{parameters[name]:.9g}",
                                  line)
                    del parameters[name]
            lines[index] = line
    if parameters:
        raise BenchError(f"{Path(deck).name} has no .param for {', '.join(sorted(parameters))}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def simulate(text, folder, name, ngspice="ngspice"):
    """Run one composed deck in `folder`; its log is NAME.log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise BenchError(f"{ngspice} not found")
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}")
    stopped = "condition met: stop" in output
    for line in output.splitlines():
        if TROUBLE.search(line) and not (stopped and "too many iterations" in line.lower()):
            raise BenchError(f"{deck}: {line.strip()}")
    return output


def read_table(path):
    """Columns of a wrdata file with vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"table not found: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds fewer than two rows")
    names = lines[0]
    try:
        rows = np.array(lines[1:], dtype=float)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number")
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} has rows that do not match its {len(names)} columns")
    return {name: rows[:, column] for column, name in enumerate(names)}


def waves(path):
    try:
        return read_raw(path)
    except ReadError as error:
        raise BenchError(str(error))


# measurements
def cycle_phasor(time, signal, frequency, start, samples=128, harmonic=1):
    """Phasor a + j b of a sin(h wt) + b cos(h wt) over one cycle of w from `start`."""
    period = 1 / frequency
    if start < time[0] or start + period > time[-1] + 1e-15:
        raise BenchError(f"cycle at {start:.6g} s lies outside the waveform")
    grid = start + period * (np.arange(samples) + 0.5) / samples
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * harmonic * frequency * grid
    return 2 * np.mean(values * (np.sin(phase) + 1j * np.cos(phase)))


def cycle_integral(time, signal, frequency, start):
    """Integral of `signal` over one cycle from `start`."""
    stop = start + 1 / frequency
    if start < time[0] or stop > time[-1] + 1e-15:
        raise BenchError(f"cycle at {start:.6g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, signal), grid))


def crossing(time, signal, level):
    """First time that `signal` rises through `level`, or None."""
    above = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    if len(above) == 0:
        return None
    i = above[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def dominant_pole(time, signal, start, stop, step=0.5e-6, order=8):
    """Growth rate (1/s) and frequency (Hz) of the component that dominates at `stop`.

    Matrix pencil on `signal` resampled every `step` over [start, stop].
    """
    if stop - start < 4 * order * step:
        raise BenchError(f"window of {(stop - start) * 1e6:.3g} us is too short for a fit")
    grid = np.arange(start, stop, step)
    values = np.interp(grid, time, signal)
    count = len(values)
    pencil = count // 2
    hankel = np.array([values[i:i + pencil + 1] for i in range(count - pencil)])
    _, _, right = np.linalg.svd(hankel, full_matrices=False)
    basis = right[:order].conj().T
    first, second = basis[:-1], basis[1:]
    roots = np.linalg.eigvals(np.linalg.pinv(first) @ second)
    roots = roots[np.abs(roots) > 1e-9]
    poles = np.log(roots) / step
    design = np.exp(np.outer(grid - start, poles))
    weights = np.linalg.lstsq(design, values, rcond=None)[0]
    size = np.abs(weights) * np.exp(poles.real * (stop - start))
    oscillating = np.nonzero(np.abs(poles.imag) > 2 * np.pi * 5e3)[0]
    if len(oscillating) == 0:
        raise BenchError("no oscillating component in the window")
    best = oscillating[np.argmax(size[oscillating])]
    return float(poles[best].real), float(abs(poles[best].imag) / (2 * np.pi))


# block runs
class Runner:
    def __init__(self, header, netlist, folder, ngspice="ngspice", reuse=False):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.ngspice, self.reuse = ngspice, reuse

    def run(self, deck, name, parameters=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        text = compose(DECKS / deck, self.header, self.netlist, parameters)

        # an earlier run of the same deck, for a sweep taken again
        log = folder / f"{name}.log"
        if self.reuse and log.is_file() and (folder / f"{name}.sp").read_text() == text:
            return folder, log.read_text()
        output = simulate(text, folder, name, self.ngspice)
        return folder, output

    def stage(self, input_v, tag=""):
        name = f"stage{tag}_{millivolts(input_v)}"
        folder, output = self.run("stage_ac.sp", name, {"vin": input_v})
        columns = {}
        for key in ("teg", "pri", "sec"):
            table = read_table(folder / f"stage_{key}.txt")
            frequency = table["frequency"]
            columns[key] = np.column_stack([table["real(ip)"] + 1j * table["imag(ip)"],
                                            table["real(is)"] + 1j * table["imag(is)"]])
        return model.fit_stage(frequency, columns)

    def drive(self, input_v, frequency, sign, top=2.6, ramp=3e-3):
        name = f"drive_{millivolts(input_v)}"
        folder, _ = self.run("drive.sp", name, {"vin": input_v, "freq": frequency, "amax": top,
                                                "tramp": ramp, "sign": sign})
        time, values = waves(folder / "drive.raw")
        copies = "abcde"
        need(values, ["v(sec)"] + [f"v(x{c}.pri)" for c in copies]
             + [f"i(v.x{c}.vpt)" for c in copies], folder / "drive.raw")
        table = {key: [] for key in ("amplitude", "drive", "output", "image", "third", "image3",
                                     "gate", "off")}
        need(values, ["v(ga)", "i(v.xa.vteg)"], folder / "drive.raw")
        switch = -values["i(v.xa.vteg)"] - values["i(v.xa.vpt)"]
        off = (np.abs(switch) < OFF_CONDUCTANCE * np.abs(values["v(xa.pri)"])).astype(float)
        cycles = int(ramp * frequency) - 1
        for cycle in range(cycles // 20, cycles):
            start = cycle / frequency
            sec = cycle_phasor(time, values["v(sec)"], frequency, start)
            pri = [cycle_phasor(time, values[f"v(x{c}.pri)"], frequency, start) for c in copies]
            current = [-cycle_phasor(time, values[f"i(v.x{c}.vpt)"], frequency, start)
                       for c in copies]
            known = model.solve_drive(abs(sec), sec, pri[:3], current[:3])
            third = [HARMONIC * sec, HARMONIC * sec * 1j]
            harmonic = model.solve_harmonic(known, sec, pri[3:], third, current[3:])
            gate = cycle_integral(time, values["v(ga)"], frequency, start) * frequency
            share = cycle_integral(time, off, frequency, start) * frequency
            for key, value in zip(table, (abs(sec), *known, *harmonic, gate, share)):
                table[key].append(value)
        return {"frequency_hz": frequency, "amplitude_v": table["amplitude"],
                "drive_s": model.pairs(table["drive"]), "output_s": model.pairs(table["output"]),
                "image_s": model.pairs(table["image"]), "harmonic_s": model.pairs(table["third"]),
                "harmonic_image_s": model.pairs(table["image3"]),
                "gate_mean_v": table["gate"], "off_fraction": table["off"]}

    def doubler(self, frequency, top=2.6, ramp=2e-3):
        folder, _ = self.run("doubler.sp", "doubler", {"freq": frequency, "amax": top,
                                                        "tramp": ramp})
        time, values = waves(folder / "doubler.raw")
        cycles = int(ramp * frequency) - 1
        starts = [cycle / frequency for cycle in range(2, cycles)]
        drive = values.get("v(drive)")
        if drive is None:
            raise BenchError("doubler.raw holds no v(drive)")
        amplitude = [abs(cycle_phasor(time, drive, frequency, start)) for start in starts]
        charge, admittance, harmonic = [], [], []
        for level in range(len(DOUBLER_STORE)):
            current = values.get(f"i(v.xd{level}.vsec)")
            if current is None or f"i(vst{level})" not in values:
                raise BenchError(f"doubler.raw holds no currents of STORE level {level}")
            charge.append([cycle_integral(time, values[f"i(vst{level})"], frequency, start)
                           for start in starts])
            admittance.append([cycle_phasor(time, current, frequency, start) / a
                               for start, a in zip(starts, amplitude)])
            harmonic.append([cycle_phasor(time, current, frequency, start, harmonic=3)
                             for start in starts])
        return {"frequency_hz": frequency, "amplitude_v": amplitude, "store_v": list(DOUBLER_STORE),
                "charge_c": charge, "admittance_s": model.pairs(admittance),
                "harmonic_a": model.pairs(harmonic)}

    def loads(self):
        folder, _ = self.run("loads.sp", "loads")
        clamp = read_table(folder / "loads_clamp.txt")
        monitor = read_table(folder / "loads_monitor.txt")
        for table, keys, path in ((clamp, ("v(clampst)", "iclamp"), "loads_clamp.txt"),
                                  (monitor, ("v(monst)", "imon", "v(en)"), "loads_monitor.txt")):
            missing = [key for key in keys if key not in table]
            if missing:
                raise BenchError(f"{path} has no {', '.join(missing)}")
        store, en = monitor["v(monst)"], monitor["v(en)"]
        trip = crossing(store, en - np.maximum(0.2, 0.5 * store), 0.0)
        if trip is None:
            raise BenchError("the monitor never raises EN on the STORE ramp")
        order = np.argsort(store)
        keep = np.concatenate([[True], np.diff(store[order]) > 0])
        return {"clamp_store_v": clamp["v(clampst)"].tolist(),
                "clamp_current_a": clamp["iclamp"].tolist(),
                "monitor_store_v": store[order][keep].tolist(),
                "monitor_current_a": monitor["imon"][order][keep].tolist(),
                "trip_v": float(trip), "capacitance_f": STORE_CAPACITANCE,
                "resistance_ohm": STORE_RESISTANCE}

    # transistors
    def startup(self, input_v):
        folder, _ = self.run("startup.sp", f"startup_{millivolts(input_v)}", {"vstep": input_v})
        time, values = waves(folder / "startup.raw")
        need(values, ["v(store)", "v(sec)"], folder / "startup.raw")
        return time, values

    def kick(self, input_v):
        folder, _ = self.run("kick.sp", f"kick_{millivolts(input_v)}", {"vin": input_v})
        time, values = waves(folder / "kick.raw")
        need(values, ["v(sec)"], folder / "kick.raw")
        sec = values["v(sec)"] - values["v(sec)"][0]
        large = np.nonzero(np.abs(sec) > KICK_LINEAR)[0]
        stop = time[large[0]] if len(large) else time[-1]
        return dominant_pole(time, sec, 15e-6, stop)


def need(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} holds no {', '.join(missing)}")


def millivolts(value):
    return f"{'p' if value >= 0 else 'm'}{abs(round(value * 1000)):d}"


def growth_of(stage):
    pole, _ = model.Loop(model.Transformer(), stage).growing()
    return pole.real


def mode_of(stage):
    """The PT mode nearest the growing pole: its anti-resonance with SEC's small-signal
    load, and its coupling sign."""
    transformer = model.Transformer()
    pole, _ = model.Loop(transformer, stage).growing()
    frequency = pole.imag / (2 * np.pi)
    mode = min(transformer.modes, key=lambda m: abs(m.series_hz - frequency))
    return transformer.anti_resonance(mode, stage.capacitance[1, 1]), float(mode.sign)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--doubler-only", action="store_true",
                        help="run the doubler's block run alone and print its charge a cycle")
    arguments = parser.parse_args(argv)
    try:
        runner = Runner(*signoff_paths(), arguments.ngspice)
        if arguments.doubler_only:
            report_doubler(runner)
        else:
            report(runner, arguments.jobs)
    except (BenchError, ReadError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


def report_doubler(runner, frequency=DOUBLER_FREQUENCY):
    doubler = model.Doubler.from_dict(runner.doubler(frequency))
    print(f"model_q_a35_s12_pc = {doubler.charge_a35_s12() * 1e12:.6g}")


def report(runner, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        transistor = pool.submit(runner.startup, 0.15)
        kick_p = pool.submit(runner.kick, 0.15)
        kick_m = pool.submit(runner.kick, -0.10)
        stage_m = pool.submit(runner.stage, -0.10)
        low_p = pool.submit(model.smallest_start,
                            lambda v: growth_of(runner.stage(v, "_least")), LOWEST, 0.2, 0.002)
        low_m = pool.submit(model.smallest_start,
                            lambda v: growth_of(runner.stage(-v, "_least")), LOWEST, 0.2, 0.002)
        loads = runner.loads()
        stage_p = runner.stage(0.15)
        frequency, sign = mode_of(stage_p)
        doubler = runner.doubler(frequency)
        drive = runner.drive(0.15, frequency, -sign)
        data = {"input_v": 0.15, "step_time_s": STEP_TIME, "step_rise_s": STEP_RISE,
                "stage": stage_p.as_dict(), "drive": drive, "doubler": doubler, "loads": loads}
        path = runner.folder / "model_parameters.json"
        path.write_text(json.dumps(data))
        prediction = model.predict(model.Parameters.load(path))

        time, values = transistor.result()
        growth_p, frequency_p = kick_p.result()
        growth_m, frequency_m = kick_m.result()
        pole_m, _ = model.Loop(model.Transformer(), stage_m.result()).growing()

    t09 = crossing(time, values["v(store)"], TARGET)
    print(f"t09_model_ms = {prediction.t09 * 1e3:.6g}")
    print(f"t_enable_model_ms = {prediction.t_enable * 1e3:.6g}")
    print(f"model_q_a35_s12_pc = {prediction.charge_a35_s12 * 1e12:.6g}")
    print(f"freq_p150_model_khz = {prediction.mode_hz / 1e3:.6g}")
    print(f"freq_p150_transistor_khz = {frequency_p / 1e3:.6g}")
    print(f"growth_p150_model_per_ms = {prediction.growth / 1e3:.6g}")
    print(f"growth_p150_transistor_per_ms = {growth_p / 1e3:.6g}")
    print(f"freq_m100_model_khz = {pole_m.imag / (2 * np.pi) / 1e3:.6g}")
    print(f"freq_m100_transistor_khz = {frequency_m / 1e3:.6g}")
    print(f"growth_m100_model_per_ms = {pole_m.real / 1e3:.6g}")
    print(f"growth_m100_transistor_per_ms = {growth_m / 1e3:.6g}")
    print(f"seed_p150_model_v = {prediction.seed:.6g}")
    print(f"sec_amplitude_model_v = {prediction.amplitude:.6g}")
    print(f"osc_p150_model_khz = {prediction.frequency / 1e3:.6g}")
    print(f"pt_energy_model_pj = {prediction.energy * 1e12:.6g}")
    print(f"gate_mean_model_v = {prediction.gate_mean:.6g}")
    print(f"off_fraction_model = {prediction.off_fraction:.6g}")
    for name, value in (("vmin_pos_model_mv", low_p.result()),
                        ("vmin_neg_model_mv", low_m.result())):
        if value is None:
            print(f"{name}: the loop does not grow below 200 mV")
            continue
        print(f"{name} = {value * 1e3:.6g}")
        if value == LOWEST:
            print(f"{name}: the loop grows already at the search's lowest input")
    if t09 is None:
        print(f"the transistors' STORE did not reach {TARGET} V: no t09_transistor_ms")
        return
    print(f"t09_transistor_ms = {t09 * 1e3:.6g}")
    print(f"t09_error_pct = {abs(prediction.t09 - t09) / t09 * 100:.6g}")


if __name__ == "__main__":
    sys.exit(main())
