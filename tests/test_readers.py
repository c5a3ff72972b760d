import pytest

import readers
from readers import ReadError
from test_loop_deaths import CASES, envelope_wave, write_raw


# printed figures

def test_figure_values_and_failures():
    output = ("t_enable            =   2.40745e-03\n"
              "t_enable_ms         =  2.40745e+00\n"
              "store_peak_v        =  1.413883e+00 at=  7.993163e-03\n"
              "amp_ratio           =   failed\n")
    assert readers.figure(output, "t_enable") == 2.40745e-3
    assert readers.figure(output, "t_enable_ms") == 2.40745
    assert readers.figure(output, "store_peak_v") == 1.413883
    assert readers.figure(output, "amp_ratio") is None


def test_figure_not_printed():
    with pytest.raises(ReadError, match="sec_early is not printed"):
        readers.figure("t_enable = 1\n", "sec_early")
    assert readers.figure("t_enable = 1\n", "sec_early", required=False) is None


def test_figure_error_beats_stale_value():
    output = ("Error: measure  t_enable  when(WHEN) : out of interval\n"
              "t_enable            =   0.000000e+00\n")
    assert readers.figure(output, "t_enable") is None


def test_figure_garbled_value_fails():
    with pytest.raises(ReadError, match="not a number"):
        readers.figure("trip_rise_v = 9.07e-01x\n", "trip_rise_v")


def test_figure_repeated_name_fails():
    with pytest.raises(ReadError, match="printed 2 times"):
        readers.figure("iq_na = 23.2\niq_na = 0\n", "iq_na")


def test_figure_name_is_literal():
    # a name is no pattern: "t.enable" must not read t_enable's line
    with pytest.raises(ReadError, match="not printed"):
        readers.figure("t_enable = 3\n", "t.enable")


# signoff sim's lines

LINES = ("charge_p150 tt: store_peak_v=1.3961, t_enable_ms=3.0383, gate_mean_v=-0.25608\n"
         "charge_p150 ss_cold: store_peak_v=1.47, t_enable_ms=3.1, gate_mean_v=-0.3\n"
         "model tt: t09_error_pct=3.9, t09_model_ms=failed\n")


def test_bench_figures_pick_their_corner():
    assert readers.bench_figures(LINES, "charge_p150", "ss_cold") == {
        "store_peak_v": 1.47, "t_enable_ms": 3.1, "gate_mean_v": -0.3}
    assert readers.bench_figures(LINES, "charge_p150", "tt")["gate_mean_v"] == -0.25608


def test_bench_figures_after_settings():
    line = ("surplus tt iload=0.0 tload=0.0 vstep=0.15: t_enable=0.0026486, "
            "store_end_v=1.3845, margin_least_v=-0.46897\n")
    assert readers.bench_figures(line, "surplus", "tt") == {
        "t_enable": 0.0026486, "store_end_v": 1.3845, "margin_least_v": -0.46897}
    with pytest.raises(ReadError):
        readers.bench_figures(line, "surplus", "ss_cold")


def test_bench_figures_failed_figure():
    assert readers.bench_figures(LINES, "model", "tt") == {"t09_error_pct": 3.9,
                                                           "t09_model_ms": None}


def test_bench_figures_missing_line_fails():
    with pytest.raises(ReadError, match="no figures of charge_p150 at ff_hot"):
        readers.bench_figures(LINES, "charge_p150", "ff_hot")


def test_bench_figures_garbled_value_fails():
    with pytest.raises(ReadError, match="not a number"):
        readers.bench_figures("stress_p200 tt: v1v8_peak_v=1.4x2\n", "stress_p200", "tt")


# raw files

@pytest.mark.parametrize("binary", [False, True])
def test_raw_round_trip(tmp_path, binary):
    time, sec = envelope_wave([(0, 0.05), (1e-3, 2.0)], 1e-3)
    path = write_raw(tmp_path / "loop.raw", time, {"v(sec)": sec, "v(xkk.g)": -sec},
                     binary=binary)
    read_time, waves = readers.read_raw(path)
    assert read_time == pytest.approx(time)
    assert waves["v(xkk.g)"] == pytest.approx(-sec)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ReadError, match="not found"):
        readers.read_raw(tmp_path / "none.raw")


def test_garbled_raw_fails():
    with pytest.raises(ReadError):
        readers.read_raw(CASES / "loop_garbled_raw.txt")


def test_truncated_binary_fails(tmp_path):
    time, sec = envelope_wave([(0, 1.0)], 1e-3)
    path = write_raw(tmp_path / "loop.raw", time, {"v(sec)": sec}, binary=True)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(ReadError, match="fewer than"):
        readers.read_raw(path)


# sign-off's environment

def test_signoff_paths(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    assert readers.signoff_paths() == (tmp_path / "header.spice", tmp_path / "cells.spice",
                                       tmp_path / "run")


@pytest.mark.parametrize("unset", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_signoff_paths_unset_fails(monkeypatch, unset):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(variable, "x")
    monkeypatch.delenv(unset)
    with pytest.raises(ReadError, match=unset):
        readers.signoff_paths()


# commits

def test_commit_outside_git_fails(tmp_path):
    with pytest.raises(ReadError, match="commit"):
        readers.commit(tmp_path)


def test_commit_of_this_tree():
    named = readers.commit(readers.Path(__file__).resolve().parent.parent)
    assert len(named.split()[0]) == 40
