"""Komkick's start-up and charge, from the PT's equivalent network and block runs."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class ModelError(Exception):
    pass


# PT, two-mode Butterworth-Van Dyke network
# Camarda, Tartagni and Romani, "A -8 mV/+15 mV Double Polarity Piezoelectric
# Transformer-Based Step-up Oscillator for Energy Harvesting Applications",
# Section II-A, Table I. A Rosen bar's output half is strained one way in its
# lambda/2 mode and the other way in its lambda mode, so mode 1 couples reversed.
@dataclass(frozen=True)
class Mode:
    name: str
    inductance: float
    resistance: float
    capacitance: float
    ratio: float
    sign: int

    @property
    def turns(self):
        """a = sign / N, the secondary's share of the branch voltage."""
        return self.sign / self.ratio

    @property
    def series_hz(self):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))

    @property
    def quality(self):
        return 2 * math.pi * self.series_hz * self.inductance / self.resistance


TABLE_I = (Mode("mode 1", 635e-6, 0.21, 14.7e-9, 55.6, -1),
           Mode("mode 2", 220.8e-6, 1.14, 11.2e-9, 58.3, +1))


@dataclass(frozen=True)
class Transformer:
    input_capacitance: float = 136.65e-9
    output_capacitance: float = 17.35e-12
    modes: tuple = TABLE_I

    def admittance(self, s, load=0.0):
        """Short-circuit admittance (y11, y12, y22) at PRI and SEC, SEC loaded by `load`.

        Each branch, y = 1 / (s L + R + 1 / (s C)), runs from PRI to an ideal
        transformer of ratio a on SEC, so it adds y [[1, -a], [-a, a^2]].
        """
        s = np.asarray(s, dtype=complex)
        y11 = s * self.input_capacitance
        y12 = np.zeros_like(s)
        y22 = s * self.output_capacitance + load
        for mode in self.modes:
            branch = 1 / (s * mode.inductance + mode.resistance + 1 / (s * mode.capacitance))
            a = mode.turns
            y11 = y11 + branch
            y12 = y12 - a * branch
            y22 = y22 + a * a * branch
        return y11, y12, y22

    def anti_resonance(self, mode, load_capacitance=0.0):
        """f_p of one mode, eq. (2), with C_M2 = C_M N^2 C_O / (C_M + N^2 C_O)."""
        reflected = mode.ratio ** 2 * (self.output_capacitance + load_capacitance)
        motional = mode.capacitance * reflected / (mode.capacitance + reflected)
        series = motional * self.input_capacitance / (motional + self.input_capacitance)
        return 1 / (2 * math.pi * math.sqrt(mode.inductance * series))

    def gain(self, s, load=0.0):
        """H = V_SEC / V_PRI with PRI driven, eq. (1) for each mode."""
        _, y12, y22 = self.admittance(s, load)
        return -y12 / y22

    def input_admittance(self, s, load=0.0):
        y11, y12, y22 = self.admittance(s, load)
        return y11 - y12 * y12 / y22


# Small-signal stage
# All but the PT, linearised at the input's operating point and seen at PRI and
# SEC, with the generator as a third source: I = (G + s C) V + (g + s c) u.
@dataclass
class Stage:
    conductance: np.ndarray
    capacitance: np.ndarray
    source_conductance: np.ndarray
    source_capacitance: np.ndarray
    fit_error: float = 0.0

    def as_dict(self):
        return {"conductance": self.conductance.tolist(),
                "capacitance": self.capacitance.tolist(),
                "source_conductance": self.source_conductance.tolist(),
                "source_capacitance": self.source_capacitance.tolist(),
                "fit_error": float(self.fit_error)}

    @classmethod
    def from_dict(cls, data):
        return cls(array(data, "conductance", (2, 2)), array(data, "capacitance", (2, 2)),
                   array(data, "source_conductance", (2,)),
                   array(data, "source_capacitance", (2,)), float(data.get("fit_error", 0)))


def fit_stage(frequency, columns):
    """G + j w C fitted to admittances measured over `frequency`.

    `columns` maps "teg", "pri" and "sec" to arrays (n, 2) of the complex currents
    into the stage at PRI and SEC, per volt on that source.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3 or np.any(frequency <= 0):
        raise ModelError("stage admittance: need three or more positive frequencies")
    omega = 2 * np.pi * frequency

    def fit(values):
        values = np.asarray(values)
        if values.shape != omega.shape or not np.all(np.isfinite(values)):
            raise ModelError("stage admittance: a column is short or not finite")
        g = np.mean(values.real)
        c = np.dot(omega, values.imag) / np.dot(omega, omega)
        scale = max(np.max(np.abs(values)), 1e-30)
        return g, c, np.max(np.abs(g + 1j * omega * c - values)) / scale

    conductance, capacitance = np.zeros((2, 2)), np.zeros((2, 2))
    source_g, source_c = np.zeros(2), np.zeros(2)
    worst = 0.0
    for key in ("teg", "pri", "sec"):
        if key not in columns:
            raise ModelError(f"stage admittance: no {key} column")
    for port in range(2):
        for column, key in enumerate(("pri", "sec")):
            g, c, error = fit(np.asarray(columns[key])[:, port])
            conductance[port, column], capacitance[port, column] = g, c
            worst = max(worst, error)
        g, c, error = fit(np.asarray(columns["teg"])[:, port])
        source_g[port], source_c[port] = g, c
        worst = max(worst, error)
    return Stage(conductance, capacitance, source_g, source_c, worst)


# Start-up: poles of the linearised loop
# States: V_PRI, V_SEC, and the current I and capacitor voltage V_C of each branch.
#   nodes       (C_PT + C) V' + G V + sum of [1, -a] I + g u + c u' = 0
#   branches    L I' = V_PRI - a V_SEC - R I - V_C,   C_M V_C' = I
@dataclass
class Loop:
    transformer: Transformer
    stage: Stage
    mass: np.ndarray = field(init=False)
    stiffness: np.ndarray = field(init=False)
    drive: np.ndarray = field(init=False)
    kick: np.ndarray = field(init=False)

    def __post_init__(self):
        modes = self.transformer.modes
        size = 2 + 2 * len(modes)
        mass = np.zeros((size, size))
        stiffness = np.zeros((size, size))
        mass[:2, :2] = self.stage.capacitance + np.diag(
            [self.transformer.input_capacitance, self.transformer.output_capacitance])
        stiffness[:2, :2] = -self.stage.conductance
        for index, mode in enumerate(modes):
            current, charge = 2 + 2 * index, 3 + 2 * index
            a = mode.turns
            stiffness[0, current] = -1
            stiffness[1, current] = a
            mass[current, current] = mode.inductance
            stiffness[current, 0] = 1
            stiffness[current, 1] = -a
            stiffness[current, current] = -mode.resistance
            stiffness[current, charge] = -1
            mass[charge, charge] = mode.capacitance
            stiffness[charge, current] = 1
        self.mass, self.stiffness = mass, stiffness
        self.drive = np.zeros(size)
        self.drive[:2] = -self.stage.source_conductance
        self.kick = np.zeros(size)
        self.kick[:2] = -self.stage.source_capacitance

    def poles(self):
        return np.linalg.eig(np.linalg.solve(self.mass, self.stiffness))

    def growing(self):
        """The oscillating pole of largest real part, and its eigenvector."""
        values, vectors = self.poles()
        oscillating = [i for i in range(len(values)) if values[i].imag > 2 * np.pi * 1e3]
        if not oscillating:
            raise ModelError("the loop has no oscillating pole")
        best = max(oscillating, key=lambda i: values[i].real)
        return values[best], vectors[:, best]

    def seed(self, step, rise):
        """SEC amplitude of the growing mode, referred to the start of the step.

        After a step of u, x(t) = x_dc + sum of w_i v_i exp(p_i t), with x(0+) = -M^-1 c u
        from the edge and x_dc = -A^-1 g u. An edge of length T scales each term by
        (1 - exp(-p T)) / (p T).
        """
        values, vectors = self.poles()
        pole, _ = self.growing()
        index = int(np.argmin(np.abs(values - pole)))
        start = np.linalg.solve(self.mass, self.kick * step)
        final = -np.linalg.solve(self.stiffness, self.drive * step)
        weights = np.linalg.solve(vectors, start - final)
        edge = 1.0 if rise <= 0 else (1 - np.exp(-pole * rise)) / (pole * rise)
        return float(2 * abs(weights[index] * vectors[1, index] * edge))


def smallest_start(growth, low, high, resolution=1e-3):
    """Least input magnitude in [low, high] whose loop grows, by bisection.

    `growth(v)` is the growth rate at input v. Returns None when even `high`
    does not grow, and `low` when `low` already does.
    """
    if growth(high) <= 0:
        return None
    if growth(low) > 0:
        return low
    while high - low > resolution:
        middle = (low + high) / 2
        if growth(middle) > 0:
            high = middle
        else:
            low = middle
    return high


# Amplitude: describing functions at the mode's frequency
# The switch is a conductance that the gate modulates at the oscillation, so its
# current at PRI holds V_PRI and, through the conductance's second harmonic, the
# image conj(V_PRI). The doubler's pulses put a third harmonic V_3 on SEC, which
# the gate passes on, so with SEC's fundamental as the phase reference
#   I = y_drive V_SEC + y_out V_PRI + y_image conj(V_PRI) + y_3 V_3 + y_3image conj(V_3).
@dataclass
class Drive:
    frequency: float
    amplitude: np.ndarray
    drive: np.ndarray
    output: np.ndarray
    image: np.ndarray
    harmonic: np.ndarray
    harmonic_image: np.ndarray
    gate_mean: np.ndarray
    off_fraction: np.ndarray

    def at(self, amplitude):
        if amplitude < self.amplitude[0] or amplitude > self.amplitude[-1]:
            raise ModelError(f"drive: SEC amplitude {amplitude:.3g} V is outside the run's "
                             f"{self.amplitude[0]:.3g} to {self.amplitude[-1]:.3g} V")
        return tuple(interpolate(amplitude, self.amplitude, values)
                     for values in (self.drive, self.output, self.image, self.harmonic,
                                    self.harmonic_image))


def solve_drive(amplitude, sec, pri, current):
    """y_drive, y_out and y_image from three runs at one SEC amplitude.

    `sec` is the SEC phasor and `pri` and `current` the PRI phasors and the stage's
    currents of the three runs, whose PRI phases must differ.
    """
    pri = np.asarray(pri, dtype=complex)
    matrix = np.column_stack([np.full(3, sec, dtype=complex), pri, np.conj(pri)])
    if abs(np.linalg.det(matrix)) < 1e-12 * abs(sec) * np.max(np.abs(pri)) ** 2:
        raise ModelError(f"drive: the three PRI phasors at {amplitude:.3g} V do not separate")
    return np.linalg.solve(matrix, np.asarray(current, dtype=complex))


def solve_harmonic(known, sec, pri, third, current):
    """y_3 and y_3image from two runs with SEC's third harmonic `third` in two phases.

    `known` holds y_drive, y_out and y_image at this amplitude.
    """
    pri, third = np.asarray(pri, dtype=complex), np.asarray(third, dtype=complex)
    y_drive, y_out, y_image = known
    rest = np.asarray(current) - (y_drive * sec + y_out * pri + y_image * np.conj(pri))
    matrix = np.column_stack([third, np.conj(third)])
    if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(third)) ** 2:
        raise ModelError("drive: the two third harmonics do not separate")
    return np.linalg.solve(matrix, rest)


@dataclass
class Doubler:
    frequency: float
    amplitude: np.ndarray
    store: np.ndarray
    charge: np.ndarray
    admittance: np.ndarray
    harmonic: np.ndarray

    @classmethod
    def from_dict(cls, data):
        """The doubler's table as the model bench writes it."""
        store = ascending(array(data, "store_v"), "doubler store_v")
        sec = ascending(array(data, "amplitude_v"), "doubler amplitude_v")
        grid = (len(store), len(sec))
        return cls(number(data, "frequency_hz"), sec, store,
                   check(array(data, "charge_c"), grid, "charge_c"),
                   check(array(data, "admittance_s", None, True), grid, "admittance_s"),
                   check(array(data, "harmonic_a", None, True), grid, "harmonic_a"))

    def charge_a35_s12(self):
        """Charge a cycle at 3.5 V peak to peak on SEC and STORE at 1.2 V, the doubler's row."""
        return self.at(1.75, 1.2)[0]

    def third(self, amplitude, store):
        """The doubler's third-harmonic current from SEC."""
        amplitude = min(max(amplitude, self.amplitude[0]), self.amplitude[-1])
        store = min(max(store, self.store[0]), self.store[-1])
        rows = [interpolate(amplitude, self.amplitude, row) for row in self.harmonic]
        return interpolate(store, self.store, np.array(rows))

    def at(self, amplitude, store):
        """Charge a cycle into STORE and SEC's fundamental admittance."""
        # a leakage of microvolts below the grid's first STORE level is that level
        if amplitude > self.amplitude[-1] or not \
                self.store[0] - 1e-3 <= store <= self.store[-1]:
            raise ModelError(f"doubler: {amplitude:.3g} V on SEC and {store:.3g} V on STORE "
                             "lie outside the run")
        amplitude = max(amplitude, self.amplitude[0])
        store = max(store, self.store[0])
        rows_charge = [np.interp(amplitude, self.amplitude, row) for row in self.charge]
        rows_admittance = [interpolate(amplitude, self.amplitude, row) for row in self.admittance]
        return (float(np.interp(store, self.store, rows_charge)),
                interpolate(store, self.store, np.array(rows_admittance)))


@dataclass
class Loads:
    clamp_store: np.ndarray
    clamp_current: np.ndarray
    monitor_store: np.ndarray
    monitor_current: np.ndarray
    trip: float
    capacitance: float
    resistance: float

    def current(self, store):
        """Current that STORE loses, C_STORE's leakage included."""
        return (float(np.interp(store, self.clamp_store, self.clamp_current))
                + float(np.interp(store, self.monitor_store, self.monitor_current))
                + store / self.resistance)


# Amplitude: the loop linearised by its describing functions at amplitude A
# With V_SEC = A and V_PRI = A / H(s), KCL at PRI reads
#   F(s) = Y_in + y_out + y_image H / conj(H) + (y_drive + h) H = 0,   h A = y_3 V_3 + y_3image conj(V_3),
# where H and Y_in are the PT's with SEC loaded by the doubler and the stage. Its root
# s = sigma + j w near the mode is the envelope's growth and the oscillation: sigma
# is the small-signal pole's at small A, and zero at the amplitude where the energy that
# the switch puts into the PT each cycle equals the motional loss and the doubler's draw.
# The doubler's third-harmonic current I_3 flows into SEC's admittance at 3w, the PT's
# output with PRI on the stage plus SEC's own capacitance and the doubler's mean one:
#   V_3 = -I_3 / (Y_out(3w) + j 3w (C_SEC + C_doubler)).
@dataclass
class Balance:
    transformer: Transformer
    drive: Drive
    doubler: Doubler
    stage: Stage
    sec_capacitance: float

    def third(self, amplitude, store, frequency, doubler_admittance):
        s = 2j * np.pi * 3 * frequency
        y11, y12, y22 = self.transformer.admittance(s)
        pri = self.stage.conductance[0, 0] + s * self.stage.capacitance[0, 0]
        doubler_capacitance = doubler_admittance.imag / (2 * np.pi * frequency)
        load = y22 - y12 * y12 / (y11 + pri) + s * (self.sec_capacitance + doubler_capacitance)
        return -self.doubler.third(amplitude, store) / load

    def characteristic(self, amplitude, store, s):
        y_drive, y_out, y_image, y_third, y_third_image = self.drive.at(amplitude)
        _, y_doubler = self.doubler.at(amplitude, store)
        load = s * self.sec_capacitance + y_doubler
        gain = self.transformer.gain(s, load)
        inward = self.transformer.input_admittance(s, load)
        third = self.third(amplitude, store, s.imag / (2 * np.pi), y_doubler)
        harmonic = (y_third * third + y_third_image * np.conj(third)) / amplitude
        return inward + y_out + y_image * gain / np.conj(gain) + (y_drive + harmonic) * gain

    def pole(self, amplitude, store, guess, iterations=40):
        """Root of F near `guess` by Newton's method on (sigma, w), or None."""
        s = complex(guess)
        for _ in range(iterations):
            value = self.characteristic(amplitude, store, s)
            along = self.characteristic(amplitude, store, s + 1.0) - value
            across = self.characteristic(amplitude, store, s + 1j) - value
            jacobian = np.array([[along.real, across.real], [along.imag, across.imag]])
            try:
                step = np.linalg.solve(jacobian, [-value.real, -value.imag])
            except np.linalg.LinAlgError:
                return None
            s += complex(step[0], step[1])
            if abs(step[0]) < 0.1 and abs(step[1]) < 0.1:
                return s
        return None

    def energy(self, amplitude, store, frequency):
        """Energy that the switch puts into the PT a cycle, (1/2) |V_PRI|^2 Re(Y_in) / f."""
        _, y_doubler = self.doubler.at(amplitude, store)
        s = 2j * np.pi * frequency
        load = s * self.sec_capacitance + y_doubler
        pri = amplitude / self.transformer.gain(s, load)
        inward = self.transformer.input_admittance(s, load)
        return float(0.5 * abs(pri) ** 2 * inward.real / frequency)

    def swing(self, amplitude, store, frequency):
        """Half SEC's peak to peak with its third harmonic, which sets the doubler's charge."""
        _, y_doubler = self.doubler.at(amplitude, store)
        third = self.third(amplitude, store, frequency, y_doubler)
        angle = np.linspace(0, 2 * np.pi, 512, endpoint=False)
        wave = amplitude * np.sin(angle) + third.real * np.sin(3 * angle) \
            + third.imag * np.cos(3 * angle)
        return float(np.ptp(wave) / 2)


@dataclass
class Envelope:
    """Growth, frequency and swing over a grid of SEC amplitude and STORE."""
    growth: float
    amplitude: np.ndarray
    store: np.ndarray
    rate: np.ndarray
    frequency: np.ndarray
    swing: np.ndarray

    @classmethod
    def tabulate(cls, balance, growth, mode_hz, store, points=64):
        top = min(balance.drive.amplitude[-1], balance.doubler.amplitude[-1])
        amplitude = np.linspace(balance.drive.amplitude[0], top, points)
        shape = (len(store), points)
        rate, frequency, swing = np.zeros(shape), np.zeros(shape), np.zeros(shape)
        for row, level in enumerate(store):
            guess = 2j * np.pi * mode_hz
            for column in reversed(range(points)):
                root = balance.pole(amplitude[column], level, guess)
                if root is None:
                    raise ModelError(f"no loop pole at {amplitude[column]:.3g} V on SEC and "
                                     f"{level:.3g} V on STORE")
                guess = root
                rate[row, column] = root.real
                frequency[row, column] = root.imag / (2 * np.pi)
                swing[row, column] = balance.swing(amplitude[column], level,
                                                  frequency[row, column])
        return cls(growth, amplitude, np.asarray(store, dtype=float), rate, frequency, swing)

    def lookup(self, table, amplitude, store):
        if amplitude > self.amplitude[-1]:
            raise ModelError(f"SEC amplitude {amplitude:.3g} V lies above the drive run")
        amplitude = max(amplitude, self.amplitude[0])
        store = min(max(store, self.store[0]), self.store[-1])
        rows = [np.interp(amplitude, self.amplitude, row) for row in table]
        return float(np.interp(store, self.store, rows))

    def growth_at(self, amplitude, store):
        """dA/dt / A: the small-signal pole's below the run, the linearised loop's above."""
        if amplitude < self.amplitude[0]:
            return self.growth
        return self.lookup(self.rate, amplitude, store)

    def frequency_at(self, amplitude, store):
        return self.lookup(self.frequency, amplitude, store)

    def swing_at(self, amplitude, store):
        if amplitude < self.amplitude[0]:
            return amplitude
        return self.lookup(self.swing, amplitude, store)


# Charging
#   dA/dt = sigma(A, V) A
#   C_STORE dV/dt = f q(swing, V) - I_clamp(V) - I_monitor(V) - V / R_STORE
def charge(seed, growth, frequency, swing, doubler, loads, target, step=1e-6, limit=20e-3):
    """Time from the step to STORE at `target`, and the course (t, STORE, A, f, swing).

    `growth`, `frequency` and `swing` are functions of (A, STORE).
    """
    if growth(seed, 0.0) <= 0:
        raise ModelError("the loop does not grow at this input")

    def slopes(amplitude, store):
        cycle = frequency(amplitude, store)
        charge_per_cycle, _ = doubler.at(swing(amplitude, store), store)
        return (growth(amplitude, store) * amplitude,
                (cycle * charge_per_cycle - loads.current(store)) / loads.capacitance)

    time, store, amplitude = 0.0, 0.0, seed
    course = []
    while store < target:
        course.append((time, store, amplitude, frequency(amplitude, store),
                       swing(amplitude, store)))
        rise, climb = slopes(amplitude, store)
        rise, climb = slopes(amplitude + rise * step / 2, store + climb * step / 2)
        time += step
        amplitude += rise * step
        store += climb * step
        if time > limit:
            raise ModelError(f"STORE has not reached {target} V in {limit * 1e3:g} ms")
    previous = course[-1]
    share = (target - previous[1]) / (store - previous[1])
    return previous[0] + share * step, np.array(course)


# parameter file
def interpolate(x, xs, values):
    values = np.asarray(values)
    return np.interp(x, xs, values.real) + 1j * np.interp(x, xs, values.imag)


def array(data, key, shape=None, complex_pairs=False):
    if key not in data:
        raise ModelError(f"parameter file: no {key}")
    try:
        value = np.array(data[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter file: {key} is not numeric")
    if complex_pairs:
        if value.ndim < 1 or value.shape[-1] != 2:
            raise ModelError(f"parameter file: {key} is not a list of (real, imaginary)")
        value = value[..., 0] + 1j * value[..., 1]
    if shape is not None and value.shape != shape:
        raise ModelError(f"parameter file: {key} has shape {value.shape}, not {shape}")
    if not np.all(np.isfinite(value)):
        raise ModelError(f"parameter file: {key} is not finite")
    return value


def number(data, key):
    return float(array(data, key, ()))


def pairs(values):
    values = np.asarray(values, dtype=complex)
    return np.stack([values.real, values.imag], axis=-1).tolist()


def ascending(values, key):
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise ModelError(f"parameter file: {key} must rise")
    return values


@dataclass
class Parameters:
    input_v: float
    step_time: float
    step_rise: float
    stage: Stage
    drive: Drive
    doubler: Doubler
    loads: Loads

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"parameter file not found: {path}")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"parameter file {path} is not JSON: {error}")
        if not isinstance(data, dict):
            raise ModelError(f"parameter file {path} holds no table")
        return cls.from_dict(data)

    @classmethod
    def from_dict(cls, data):
        try:
            drive, doubler, loads = data["drive"], data["doubler"], data["loads"]
            stage = Stage.from_dict(data["stage"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"parameter file: no {error}")
        amplitude = ascending(array(drive, "amplitude_v"), "drive amplitude_v")
        count = (len(amplitude),)
        return cls(
            number(data, "input_v"), number(data, "step_time_s"), number(data, "step_rise_s"),
            stage,
            Drive(number(drive, "frequency_hz"), amplitude,
                  check(array(drive, "drive_s", None, True), count, "drive_s"),
                  check(array(drive, "output_s", None, True), count, "output_s"),
                  check(array(drive, "image_s", None, True), count, "image_s"),
                  check(array(drive, "harmonic_s", None, True), count, "harmonic_s"),
                  check(array(drive, "harmonic_image_s", None, True), count,
                        "harmonic_image_s"),
                  check(array(drive, "gate_mean_v"), count, "gate_mean_v"),
                  check(array(drive, "off_fraction"), count, "off_fraction")),
            Doubler.from_dict(doubler),
            Loads(ascending(array(loads, "clamp_store_v"), "clamp_store_v"),
                  array(loads, "clamp_current_a"),
                  ascending(array(loads, "monitor_store_v"), "monitor_store_v"),
                  array(loads, "monitor_current_a"),
                  number(loads, "trip_v"), number(loads, "capacitance_f"),
                  number(loads, "resistance_ohm")))


def check(value, shape, key):
    if value.shape != shape:
        raise ModelError(f"parameter file: {key} has shape {value.shape}, not {shape}")
    return value


# The whole prediction at one input
@dataclass
class Prediction:
    mode_hz: float
    growth: float
    seed: float
    frequency: float
    amplitude: float
    t09: float
    t_enable: float
    charge_a35_s12: float
    energy: float
    gate_mean: float
    off_fraction: float
    course: np.ndarray


def predict(parameters, transformer=Transformer(), target=0.9):
    loop = Loop(transformer, parameters.stage)
    pole, _ = loop.growing()
    growth, mode_hz = pole.real, pole.imag / (2 * np.pi)
    seed = loop.seed(parameters.input_v, parameters.step_rise)

    # SEC's capacitance besides C_OUT and the doubler, from the small-signal stage
    doubler = parameters.doubler
    _, doubler_small = doubler.at(doubler.amplitude[0], doubler.store[0])
    sec_capacitance = (parameters.stage.capacitance[1, 1]
                       - doubler_small.imag / (2 * np.pi * doubler.frequency))
    balance = Balance(transformer, parameters.drive, doubler, parameters.stage, sec_capacitance)
    levels = np.linspace(0, max(target, parameters.loads.trip) + 0.05, 24)
    envelope = Envelope.tabulate(balance, growth, parameters.drive.frequency, levels)

    def run(level):
        return charge(seed, envelope.growth_at, envelope.frequency_at, envelope.swing_at,
                      doubler, parameters.loads, level)

    t09, course = run(target)
    t_enable, _ = run(parameters.loads.trip)
    settled = course[np.searchsorted(course[:, 1], 0.45)] if course[-1, 1] > 0.45 else course[-1]

    # the drive at the end of the charge, STORE near 0.9 V
    _, store, amplitude, frequency, _ = course[-1]
    drive = parameters.drive
    return Prediction(mode_hz, growth, seed, settled[3], settled[2],
                      parameters.step_time + t09, parameters.step_time + t_enable,
                      doubler.charge_a35_s12(), balance.energy(amplitude, store, frequency),
                      float(np.interp(amplitude, drive.amplitude, drive.gate_mean)),
                      float(np.interp(amplitude, drive.amplitude, drive.off_fraction)), course)
