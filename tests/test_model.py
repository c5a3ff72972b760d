import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import komkick_model as model  # noqa: E402

ONE = model.Mode("single", 220.8e-6, 1.14, 11.2e-9, 58.3, +1)


def stage(conductance, capacitance=None, source=(0.0, 0.0)):
    return model.Stage(np.array(conductance, dtype=float),
                       np.zeros((2, 2)) if capacitance is None else np.array(capacitance),
                       np.array(source, dtype=float), np.zeros(2))


# PT
def test_single_mode_rings_at_its_series_resonance_with_its_q():
    transformer = model.Transformer(1e-12, 1e-12, (ONE,))
    shorted = stage([[1e3, 0], [0, 1e3]])
    values, _ = model.Loop(transformer, shorted).poles()
    pole = max(values, key=lambda p: p.imag)
    assert pole.imag / (2 * math.pi) == pytest.approx(ONE.series_hz, rel=1e-3)
    assert abs(pole) / (2 * -pole.real) == pytest.approx(ONE.quality, rel=1e-2)
    assert ONE.series_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(220.8e-6 * 11.2e-9)))


def test_anti_resonance_matches_table_one():
    transformer = model.Transformer()
    mode1, mode2 = transformer.modes
    assert transformer.anti_resonance(mode1) == pytest.approx(61.23e3, rel=3e-3)
    assert transformer.anti_resonance(mode2) == pytest.approx(114.14e3, rel=3e-3)


def test_modes_couple_with_opposite_signs():
    transformer = model.Transformer()
    mode1, mode2 = transformer.modes
    gain1 = transformer.gain(2j * math.pi * transformer.anti_resonance(mode1))
    gain2 = transformer.gain(2j * math.pi * transformer.anti_resonance(mode2))
    assert gain1.real > 0 > gain2.real
    # eq. (4): |H(f_p)| near C_IN / (N C_O), within the other mode's share
    assert abs(gain2) == pytest.approx(136.65e-9 / (58.3 * 17.35e-12), rel=0.2)


def test_pt_matches_the_bench_network():
    text = (ROOT / "benches" / "parts" / "pt_rosen.spice").read_text().split()
    for value in ("136.65n", "17.35p", "635u", "0.21", "14.7n", "220.8u", "1.14", "11.2n"):
        assert value in text
    assert "n1=55.6" in text and "n2=58.3" in text
    assert "{-1/n1}" in text and "{1/n2}" in text


# start-up
def threshold(transformer, output):
    """g_m at which a transconductor starts a single-mode PT, from eqs. (4) and (5)."""
    mode = transformer.modes[0]
    load = transformer.output_capacitance
    reflected = mode.ratio ** 2 * load
    motional = mode.capacitance * reflected / (mode.capacitance + reflected)
    cin = transformer.input_capacitance
    resistance = mode.inductance * motional / (mode.resistance * (motional + cin) * cin)
    return (1 / resistance + output) * mode.ratio * load / cin


def test_growth_turns_at_the_closed_form_transconductance():
    transformer = model.Transformer(modes=(ONE,))
    output = 1 / 50
    critical = threshold(transformer, output)
    rates = {}
    for factor in (0.9, 1.1):
        loop = model.Loop(transformer, stage([[output, factor * critical], [0, 1e-9]]))
        rates[factor] = loop.growing()[0].real
    assert rates[0.9] < 0 < rates[1.1]
    inverted = model.Loop(transformer, stage([[output, -1.1 * critical], [0, 1e-9]]))
    assert inverted.growing()[0].real < 0


def test_seed_scales_with_the_step_and_is_zero_without_a_source():
    transformer = model.Transformer()
    fed = stage([[0.03, 0.009], [0, 1e-9]], source=(-0.017, 0))
    single = model.Loop(transformer, fed).seed(0.1, 1e-6)
    assert model.Loop(transformer, fed).seed(0.2, 1e-6) == pytest.approx(2 * single, rel=1e-6)
    assert single > 0
    unfed = stage([[0.03, 0.009], [0, 1e-9]])
    assert model.Loop(transformer, unfed).seed(0.1, 1e-6) == pytest.approx(0, abs=1e-12)


def test_smallest_start_bisects_to_the_sign_change():
    assert model.smallest_start(lambda v: v - 0.031, 0.005, 0.2, 1e-4) == pytest.approx(0.031,
                                                                                        abs=2e-4)
    assert model.smallest_start(lambda v: -1.0, 0.005, 0.2) is None
    assert model.smallest_start(lambda v: 1.0, 0.005, 0.2) == 0.005


# describing function
def test_drive_solve_recovers_known_admittances():
    known = np.array([2e-3 + 3e-4j, 3.4e-2 + 4e-4j, -3.9e-3 - 7e-4j])
    sec = 1.4
    pri = np.array([-0.047, -0.031, 0.035j])
    current = known[0] * sec + known[1] * pri + known[2] * np.conj(pri)
    assert np.allclose(model.solve_drive(sec, sec, pri, current), known, rtol=1e-9)
    with pytest.raises(model.ModelError):
        model.solve_drive(sec, sec, np.array([-0.047, -0.031, -0.02]), current)


def test_harmonic_solve_recovers_known_admittances():
    known = (2e-3 + 3e-4j, 3.4e-2 + 4e-4j, -3.9e-3 - 7e-4j)
    third = np.array([0.112, 0.112j])
    harmonic = np.array([-1e-3 + 5e-4j, 2e-4 - 8e-4j])
    sec, pri = 1.4, np.array([-0.035, -0.035])
    current = (known[0] * sec + known[1] * pri + known[2] * np.conj(pri)
               + harmonic[0] * third + harmonic[1] * np.conj(third))
    assert np.allclose(model.solve_harmonic(known, sec, pri, third, current), harmonic,
                       rtol=1e-9)


# charging
class FlatDoubler:
    def __init__(self, charge):
        self.value = charge

    def at(self, amplitude, store):
        return self.value, 0j


def loads(resistance=1e30):
    flat = np.array([0.0, 2.0])
    return model.Loads(flat, np.zeros(2), flat, np.zeros(2), 0.9, 10e-9, resistance)


def flat(value):
    return lambda amplitude, store: value


def keep(amplitude, store):
    return amplitude


def test_charge_matches_the_hand_sum():
    frequency, charge = 114e3, 30e-12
    time, course = model.charge(1.0, flat(1e-9), flat(frequency), keep,
                                FlatDoubler(charge), loads(), 0.9)
    assert time == pytest.approx(0.9 * 10e-9 / (frequency * charge), rel=2e-3)
    assert course[-1, 1] < 0.9


def test_charge_with_leakage_matches_the_exponential():
    frequency, charge, resistance = 100e3, 30e-12, 1e6
    current = frequency * charge
    time, _ = model.charge(1.0, flat(1e-9), flat(frequency), keep,
                           FlatDoubler(charge), loads(resistance), 2.0)
    expected = -resistance * 10e-9 * math.log(1 - 2.0 / (current * resistance))
    assert time == pytest.approx(expected, rel=5e-3)


def test_charge_fails_when_store_stalls():
    with pytest.raises(model.ModelError):
        model.charge(1.0, flat(1e-9), flat(1e5), keep, FlatDoubler(1e-12), loads(1e5), 0.9)
    with pytest.raises(model.ModelError):
        model.charge(1.0, flat(-1.0), flat(1e5), keep, FlatDoubler(1e-11), loads(), 0.9)


class SwingDoubler:
    def at(self, amplitude, store):
        return 30e-12 if amplitude > 1.0 else 0.0, 0j


def test_envelope_grows_at_its_rate_before_charging_starts():
    growth = 1e5
    time, course = model.charge(1e-3, lambda a, v: growth if a < 2.0 else 0.0, flat(1e5),
                                keep, SwingDoubler(), loads(), 0.1)
    start = math.log(1.0 / 1e-3) / growth
    charging = 0.1 * 10e-9 / (1e5 * 30e-12)
    assert time == pytest.approx(start + charging, rel=0.02)


# parameter file
def parameters():
    amplitude = [0.2, 1.0, 2.0]
    return {
        "input_v": 0.15, "step_time_s": 1e-5, "step_rise_s": 1e-6,
        "stage": stage([[0.03, 0.009], [0, 1e-10]], source=(-0.017, 0)).as_dict(),
        "drive": {"frequency_hz": 114e3, "amplitude_v": amplitude,
                  "drive_s": [[0.008, 0], [0.003, 0], [0.001, 0]],
                  "output_s": [[0.03, 0]] * 3, "image_s": [[0, 0]] * 3,
                  "harmonic_s": [[0.001, 0]] * 3, "harmonic_image_s": [[0, 0]] * 3,
                  "gate_mean_v": [0, -0.1, -0.25], "off_fraction": [0, 0.2, 0.5]},
        "doubler": {"frequency_hz": 114e3, "amplitude_v": amplitude, "store_v": [0, 1.2],
                    "charge_c": [[0, 3e-11, 8e-11], [0, 1e-11, 6e-11]],
                    "admittance_s": [[[0, 1e-6], [5e-6, 8e-5], [9e-6, 1.3e-4]]] * 2,
                    "harmonic_a": [[[0, 0], [1e-6, -2e-6], [3e-6, -5e-6]]] * 2},
        "loads": {"clamp_store_v": [0, 1.3], "clamp_current_a": [0, 1e-6],
                  "monitor_store_v": [0, 1.2], "monitor_current_a": [0, 1.5e-8],
                  "trip_v": 0.91, "capacitance_f": 1e-8, "resistance_ohm": 2e7}}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    loaded = model.Parameters.load(path)
    assert loaded.doubler.at(1.0, 0.6)[0] == pytest.approx(2e-11)
    assert loaded.drive.at(1.5)[0] == pytest.approx(0.002)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"charge_c"', '"charge"'),
    lambda text: text.replace("114000.0", '"fast"'),
    lambda text: text.replace('"store_v": [0, 1.2]', '"store_v": [1.2, 0]'),
    lambda text: text.replace('"image_s": [[0, 0], [0, 0], [0, 0]]', '"image_s": [[0, 0]]'),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "parameters.json"
    text = json.dumps(parameters())
    garbled = garble(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(model.ModelError):
        model.Parameters.load(path)


def test_out_of_range_lookups_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    loaded = model.Parameters.load(path)
    with pytest.raises(model.ModelError):
        loaded.drive.at(2.5)
    with pytest.raises(model.ModelError):
        loaded.doubler.at(1.0, 1.5)
