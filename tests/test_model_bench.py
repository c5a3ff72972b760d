import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as bench  # noqa: E402
import komkick_model as model  # noqa: E402

FREQUENCY = 114e3


def uneven_time(cycles, points=4000, seed=3):
    """Time points at uneven steps, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time / time[-1] * cycles / FREQUENCY


def test_phasor_reads_sine_and_cosine_apart():
    time = uneven_time(4)
    omega = 2 * math.pi * FREQUENCY
    signal = 1.3 * np.sin(omega * time) - 0.4 * np.cos(omega * time) + 0.7
    phasor = bench.cycle_phasor(time, signal, FREQUENCY, 1 / FREQUENCY)
    assert phasor.real == pytest.approx(1.3, rel=1e-3)
    assert phasor.imag == pytest.approx(-0.4, rel=1e-3)


def test_phasor_of_the_third_harmonic():
    time = uneven_time(4)
    omega = 2 * math.pi * FREQUENCY
    signal = 1.3 * np.sin(omega * time) + 0.1 * np.cos(3 * omega * time)
    third = bench.cycle_phasor(time, signal, FREQUENCY, 1 / FREQUENCY, harmonic=3)
    assert abs(third - 0.1j) < 1e-3


def test_phasor_outside_the_waveform_fails():
    time = uneven_time(2)
    with pytest.raises(bench.BenchError):
        bench.cycle_phasor(time, np.zeros_like(time), FREQUENCY, 1.5 / FREQUENCY)


def test_cycle_integral_of_a_ramp_and_a_sine():
    time = uneven_time(3)
    omega = 2 * math.pi * FREQUENCY
    period = 1 / FREQUENCY
    assert bench.cycle_integral(time, np.full_like(time, 2e-6), FREQUENCY, period) == \
        pytest.approx(2e-6 * period, rel=1e-9)
    assert bench.cycle_integral(time, 3e-6 + np.sin(omega * time), FREQUENCY, period) == \
        pytest.approx(3e-6 * period, rel=1e-3)


def test_crossing_takes_the_rising_edge():
    time = np.linspace(0, 4, 401)
    signal = np.concatenate([np.linspace(1, 0, 101), np.linspace(0, 1, 300)])
    assert bench.crossing(time, signal, 0.5) == pytest.approx(1 + 0.5 * 3, rel=1e-2)
    assert bench.crossing(time, signal, 2.0) is None


def test_dominant_pole_finds_the_growing_mode_beside_a_decaying_one():
    time = np.linspace(0, 60e-6, 6001)
    growing = 1e-4 * np.exp(1.3e5 * time) * np.sin(2 * math.pi * 129e3 * time)
    decaying = 2e-3 * np.exp(-2e4 * time) * np.cos(2 * math.pi * 60e3 * time + 0.3)
    rate, frequency = bench.dominant_pole(time, growing + decaying, 5e-6, 60e-6)
    assert rate == pytest.approx(1.3e5, rel=0.01)
    assert frequency == pytest.approx(129e3, rel=0.002)

    decaying_only = 2e-3 * np.exp(-2e4 * time) * np.sin(2 * math.pi * 60e3 * time)
    rate, frequency = bench.dominant_pole(time, decaying_only, 5e-6, 60e-6)
    assert rate == pytest.approx(-2e4, rel=0.02)
    assert frequency == pytest.approx(60e3, rel=0.002)


def test_dominant_pole_needs_a_window():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(bench.BenchError):
        bench.dominant_pole(time, np.sin(time * 1e6), 0, 5e-6)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency  real(ip)\n 1.0e4  2.5e-3\n 2.0e4  2.6e-3\n")
    table = bench.read_table(path)
    assert table["real(ip)"][1] == pytest.approx(2.6e-3)


@pytest.mark.parametrize("text", [
    " frequency  real(ip)\n 1.0e4  2.5e-3\n 2.0e4\n",
    " frequency  real(ip)\n 1.0e4  2.5e-3\n 2.0e4  nan\n",
    " frequency  real(ip)\n 1.0e4  2.5e-3\n 2.0e4  oops\n",
    " frequency  real(ip)\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "absent.txt")


def test_compose_sets_parameters_and_inlines_parts(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "load.spice").write_text("* a load\nrload out 0 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include parts/load.spice\n.param vin=0.15 freq=114k\n.end\n")
    text = bench.compose(deck, "/h.spice", "/c.spice", {"vin": -0.1}, root=tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["* deck", ".include /h.spice", ".include /c.spice"]
    assert "rload out 0 1k" in lines
    assert ".param vin=-0.1 freq=114k" in lines
    with pytest.raises(bench.BenchError):
        bench.compose(deck, "/h.spice", "/c.spice", {"vstep": 1}, root=tmp_path)


def test_millivolt_names_keep_the_sign():
    assert bench.millivolts(0.15) == "p150"
    assert bench.millivolts(-0.1) == "m100"


# the short doubler run
AMPLITUDES = [0.5, 1.0, 1.5, 2.0, 2.5]
LEVELS = [0.0, 0.6, 1.2]


def doubler_table(charge=lambda amplitude, store: 20e-12 * (amplitude - 0.5) - 10e-12 * store,
                  levels=LEVELS):
    """A doubler run's table whose charge is linear in SEC amplitude and STORE."""
    grid = [[charge(a, s) for a in AMPLITUDES] for s in levels]
    small = [[[0.0, 1e-5 * a] for a in AMPLITUDES] for _ in levels]
    return {"frequency_hz": bench.DOUBLER_FREQUENCY, "amplitude_v": AMPLITUDES,
            "store_v": levels, "charge_c": grid, "admittance_s": small, "harmonic_a": small}


class StubRunner:
    def __init__(self, table):
        self.table, self.frequencies = table, []

    def doubler(self, frequency):
        self.frequencies.append(frequency)
        return self.table


def printed_charge(text):
    found = [line for line in text.splitlines() if line.startswith("model_q_a35_s12_pc = ")]
    assert len(found) == 1
    return float(found[0].split("=")[1])


def test_doubler_only_reads_the_row_point(capsys):
    # 20 pC/V over the 1.25 V above 0.5 V, less 12 pC at 1.2 V
    runner = StubRunner(doubler_table())
    bench.report_doubler(runner)
    assert printed_charge(capsys.readouterr().out) == pytest.approx(13.0, abs=1e-3)
    assert runner.frequencies == [bench.DOUBLER_FREQUENCY]


def test_doubler_only_reads_store_and_swing_apart(capsys):
    # the same numbers with the axes' roles swapped give another charge
    bench.report_doubler(StubRunner(doubler_table(lambda a, s: 10e-12 * a + 30e-12 * s)))
    assert printed_charge(capsys.readouterr().out) == pytest.approx(53.5, abs=1e-3)
    bench.report_doubler(StubRunner(doubler_table(lambda a, s: 30e-12 * a + 10e-12 * s)))
    assert printed_charge(capsys.readouterr().out) == pytest.approx(64.5, abs=1e-3)


def test_doubler_only_agrees_with_the_whole_model():
    table = doubler_table()
    assert model.Doubler.from_dict(table).charge_a35_s12() == pytest.approx(13e-12)
    assert model.Doubler.from_dict(table).at(1.75, 1.2)[0] == pytest.approx(13e-12)


def test_doubler_only_fails_below_the_row_point():
    with pytest.raises(model.ModelError):
        bench.report_doubler(StubRunner(doubler_table(levels=[0.0, 0.5, 1.0])))


@pytest.mark.parametrize("garble", [
    lambda table: table.pop("charge_c"),
    lambda table: table.update(charge_c=table["charge_c"][:2]),
    lambda table: table.update(store_v=[1.2, 0.6, 0.0]),
    lambda table: table.update(frequency_hz="fast"),
])
def test_doubler_only_refuses_a_garbled_run(garble):
    table = doubler_table()
    garble(table)
    with pytest.raises(model.ModelError):
        bench.report_doubler(StubRunner(table))


def test_doubler_only_exits_non_zero(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["--doubler-only"]) == 1

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    table = doubler_table()
    table.pop("harmonic_a")
    monkeypatch.setattr(bench, "Runner", lambda *args: StubRunner(table))
    assert bench.main(["--doubler-only"]) == 1
    assert "model_q_a35_s12_pc" not in capsys.readouterr().out

    monkeypatch.setattr(bench, "Runner", lambda *args: StubRunner(doubler_table()))
    assert bench.main(["--doubler-only"]) == 0
    assert printed_charge(capsys.readouterr().out) == pytest.approx(13.0, abs=1e-3)


def test_doubler_row_and_its_fault_read_the_short_run():
    config = tomllib.loads((ROOT / "signoff" / "komkick.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    rows = {row["name"]: row for row in config["spec"]}
    faults = {fault["name"]: fault for fault in config["fault"]}
    assert benches["model_doubler"]["command"].split()[1:] == ["tools/model_bench.py",
                                                               "--doubler-only"]
    assert benches["model_doubler"]["cell"] == ["kk_doubler"]
    assert rows["model_doubler_charge"]["figure"] == "model_doubler.model_q_a35_s12_pc"
    assert faults["d2_body_vss_model"]["fails"] == "spec:model_doubler_charge"
