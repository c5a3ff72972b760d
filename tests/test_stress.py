import shutil
from pathlib import Path

import numpy as np
import pytest

import stress
from spice_netlist import Device, Line, NetlistError, flatten, parse_netlist, read_lines
from stress import StressError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# a hand-made ngspice ascii raw file: time, a, b, c and store at five points
PEAK_NAMES = ["time", "v(a)", "v(b)", "v(c)", "v(store)"]
PEAK_ROWS = [
    ["0.0", "0.0", "0.0", "0.0", "0.0"],
    ["1.0e-3", "0.5", "-0.3", "0.4", "0.6"],
    ["2.0e-3", "1.0", "-0.9", "0.4", "1.1"],
    ["3.0e-3", "0.2", "0.1", "1.2", "1.4"],
    ["4.0e-3", "0.0", "0.0", "0.0", "0.3"],
]


def write_raw(path, rows=PEAK_ROWS, points=None):
    """Write rows as ngspice's ascii raw format; points may claim more rows than are written."""
    lines = ["Title: * peak finder case", "Date: hand-made", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(PEAK_NAMES)}",
             f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}"
              for number, name in enumerate(PEAK_NAMES)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def peaks_raw(tmp_path):
    return write_raw(tmp_path / "peaks.raw")


def read_case(deck, cells):
    cell_lines, _ = read_lines(CASES / cells, ROOT, has_title=False)
    cell_netlist = parse_netlist(cell_lines)
    deck_lines, title = read_lines(CASES / deck, ROOT, has_title=True)
    body = stress.drop_cells(deck_lines, set(cell_netlist.subckts))
    return deck_lines, title, flatten(parse_netlist(body, title), cell_netlist)


def device(path, model, nodes):
    return Device(path, model, nodes, Line("", "test", 0))


# netlist reader

def test_two_level_names_and_nodes():
    _, title, (devices, others) = read_case("two_level.sp", "two_level_cells.spice")
    assert title == "* two-level deck for the netlist reader"
    found = {item.path: (item.model, item.nodes) for item in devices}
    assert found == {
        "xtop.xleft.xm1": ("sky130_fd_pr__nfet_01v8", ["in", "in", "xtop.xleft.inner", "0"]),
        "xtop.xleft.xq1": ("sky130_fd_pr__pnp_05v5_w3p40l3p40", ["0", "xtop.mid", "in"]),
        "xtop.xleft.xc1": ("sky130_fd_pr__cap_mim_m3_1", ["xtop.mid", "0"]),
        "xtop.xright.xm1": ("sky130_fd_pr__nfet_01v8",
                            ["xtop.mid", "xtop.mid", "xtop.xright.inner", "0"]),
        "xtop.xright.xq1": ("sky130_fd_pr__pnp_05v5_w3p40l3p40", ["0", "out", "xtop.mid"]),
        "xtop.xright.xc1": ("sky130_fd_pr__cap_mim_m3_1", ["out", "0"]),
    }
    assert "xtop.xleft.rdeg" in others and "rout" in others


def test_continuation_comment_and_parameters_kept():
    cell_lines, _ = read_lines(CASES / "two_level_cells.spice", ROOT, has_title=False)
    first = next(line for line in cell_lines if line.text.lower().startswith("xm1"))
    assert first.text.endswith("ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2")
    assert first.number == 3


def test_lines_after_end_ignored():
    deck_lines, _, _ = read_case("two_level.sp", "two_level_cells.spice")
    assert not any(line.text.startswith("xafter") for line in deck_lines)


def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="not found"):
        read_lines(CASES / "no_such_cells.spice", ROOT, has_title=False)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include tests/cases/no_such_part.spice\n.end\n")
    with pytest.raises(NetlistError, match="not found"):
        read_lines(deck, ROOT, has_title=True)


def test_garbled_line_fails():
    with pytest.raises(NetlistError, match="unbalanced"):
        read_case("garbled.sp", "two_level_cells.spice")


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include tests/cases/two_level_parts.spice\n"
                    "xtop in out pair\n.end\n")
    with pytest.raises(NetlistError, match="2 nodes to pair"):
        read_case(deck, "two_level_cells.spice")


def test_undefined_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nxtop in out 0 nowhere\n.end\n")
    with pytest.raises(NetlistError, match="nowhere is not defined"):
        read_case(deck, "two_level_cells.spice")


def test_primitive_semiconductor_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nm1 d g 0 0 nmos_plain w=1u l=1u\n.end\n")
    with pytest.raises(NetlistError, match="primitive"):
        read_case(deck, "two_level_cells.spice")


# rating classes

@pytest.mark.parametrize("model, figure, terminals", [
    ("sky130_fd_pr__nfet_01v8", "v1v8_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__nfet_01v8_lvt", "v1v8_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__pfet_01v8", "v1v8_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__pfet_01v8_lvt", "v1v8_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__pfet_01v8_hvt", "v1v8_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__nfet_g5v0d10v5", "v5v_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__pfet_g5v0d10v5", "v5v_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__nfet_03v3_nvt", "v5v_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__nfet_05v0_nvt", "v5v_peak_v", ("d", "g", "s", "b")),
    ("sky130_fd_pr__pnp_05v5_W3p40L3p40", "v5v_peak_v", ("c", "b", "e")),
    ("sky130_fd_pr__pnp_05v5_W0p68L0p68", "v5v_peak_v", ("c", "b", "e")),
    ("sky130_fd_pr__npn_05v5_W1p00L1p00", "v5v_peak_v", ("c", "b", "e")),
    ("sky130_fd_pr__diode_pw2nd_05v5", "v5v_peak_v", ("a", "c")),
    ("sky130_fd_pr__diode_pd2nw_05v5", "v5v_peak_v", ("a", "c")),
    ("sky130_fd_pr__diode_pd2nw_05v5_hvt", "v5v_peak_v", ("a", "c")),
])
def test_rated_class(model, figure, terminals):
    rating = stress.classify(model)
    assert rating.figure == figure
    assert rating.terminals == terminals


@pytest.mark.parametrize("model", [
    "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2",
    "sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_high_po_0p35",
])
def test_passive_not_rated(model):
    assert stress.classify(model) is None


@pytest.mark.parametrize("model", [
    "sky130_fd_pr__nfet_20v0", "sky130_fd_pr__nfet_01v8_esd", "sky130_fd_pr__npn_11v0_W1p00L1p00",
    "sky130_fd_pr__diode_pw2nd_11v0", "sky130_fd_pr__diode_pd2nw_05v5x", "sky130_fd_pr__nfet_01v8x",
    "nokit_nfet_01v8",
])
def test_unknown_device_fails(model):
    with pytest.raises(StressError):
        stress.classify(model)


def test_unknown_device_in_cells_fails():
    _, _, (devices, _) = read_case("two_level.sp", "unknown_device.spice")
    with pytest.raises(StressError, match="nfet_20v0"):
        stress.rated_devices(devices)


# waveform reader

def test_raw_reader(peaks_raw):
    waves = stress.read_raw(peaks_raw)
    np.testing.assert_allclose(waves.time, [0, 1e-3, 2e-3, 3e-3, 4e-3])
    np.testing.assert_allclose(waves.node("b"), [0, -0.3, -0.9, 0.1, 0])
    np.testing.assert_array_equal(waves.node("0"), np.zeros(5))


def test_truncated_raw_fails(tmp_path):
    truncated = write_raw(tmp_path / "truncated.raw", PEAK_ROWS[:-1], points=len(PEAK_ROWS))
    with pytest.raises(StressError, match="values"):
        stress.read_raw(truncated)


def test_garbled_raw_fails(tmp_path):
    rows = [list(row) for row in PEAK_ROWS]
    rows[2][2] = "-0.9x"
    with pytest.raises(StressError, match="not a number"):
        stress.read_raw(write_raw(tmp_path / "garbled.raw", rows))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(StressError, match="not found"):
        stress.read_raw(tmp_path / "stress.raw")


def test_missing_node_fails(peaks_raw):
    waves = stress.read_raw(peaks_raw)
    missing = device("x1", "sky130_fd_pr__nfet_01v8", ["a", "b", "z", "0"])
    with pytest.raises(StressError, match="node z"):
        stress.device_peaks(missing, stress.V1V8, waves)


# peak finder

def test_pair_peaks_known_answer(peaks_raw):
    # a rises to +1.0 V while b falls to -0.9 V, so d to g must read 1.9 V.
    waves = stress.read_raw(peaks_raw)
    nfet = device("x1", "sky130_fd_pr__nfet_01v8", ["a", "b", "c", "0"])
    peaks = {(peak.high, peak.low): (peak.value, peak.time)
             for peak in stress.device_peaks(nfet, stress.V1V8, waves)}
    expected = {
        ("d", "g"): (1.9, 2e-3),
        ("s", "d"): (1.0, 3e-3),
        ("d", "b"): (1.0, 2e-3),
        ("s", "g"): (1.3, 2e-3),
        ("b", "g"): (0.9, 2e-3),
        ("s", "b"): (1.2, 3e-3),
    }
    assert peaks.keys() == expected.keys()
    for pair, (value, time) in expected.items():
        assert peaks[pair][0] == pytest.approx(value, abs=1e-12)
        assert peaks[pair][1] == pytest.approx(time, abs=1e-12)


@pytest.mark.parametrize("nodes, high", [(["a", "b"], "a"), (["b", "a"], "c")])
def test_diode_peak_known_answer(nodes, high, peaks_raw):
    # a rises to +1.0 V while b falls to -0.9 V, so the diode sees 1.9 V either way round.
    waves = stress.read_raw(peaks_raw)
    diode = device("xd", "sky130_fd_pr__diode_pw2nd_05v5", nodes)
    [peak] = stress.device_peaks(diode, stress.classify(diode.model), waves)
    assert peak.value == pytest.approx(1.9, abs=1e-12)
    assert peak.high == high
    assert peak.time == pytest.approx(2e-3, abs=1e-12)


def test_diode_with_three_nodes_fails(peaks_raw):
    waves = stress.read_raw(peaks_raw)
    diode = device("xd", "sky130_fd_pr__diode_pd2nw_05v5", ["a", "b", "0"])
    with pytest.raises(StressError, match="takes 2"):
        stress.device_peaks(diode, stress.V5V_DIODE, waves)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order, peaks_raw):
    waves = stress.read_raw(peaks_raw)
    rated = [
        (device("xbig", "sky130_fd_pr__nfet_01v8", ["a", "b", "0", "0"]), stress.V1V8),
        (device("xsmall", "sky130_fd_pr__pfet_01v8", ["c", "c", "0", "0"]), stress.V1V8),
        (device("xq", "sky130_fd_pr__pnp_05v5_W3p40L3p40", ["0", "0", "c"]), stress.V5V_PNP),
        (device("xhv", "sky130_fd_pr__nfet_g5v0d10v5", ["store", "b", "0", "0"]),
         stress.V5V_MOS),
    ][::order]
    worst = stress.worst_peaks(rated, waves)
    assert worst["v1v8_peak_v"].device == "xbig"
    assert worst["v1v8_peak_v"].value == pytest.approx(1.9)
    assert (worst["v1v8_peak_v"].high, worst["v1v8_peak_v"].low) == ("d", "g")
    assert worst["v5v_peak_v"].device == "xhv"
    assert worst["v5v_peak_v"].value == pytest.approx(2.0)
    assert (worst["v5v_peak_v"].high, worst["v5v_peak_v"].low) == ("d", "g")


def test_missing_class_fails(peaks_raw):
    waves = stress.read_raw(peaks_raw)
    only_5v = [(device("xq", "sky130_fd_pr__pnp_05v5_W3p40L3p40", ["0", "0", "c"]),
                stress.V5V_PNP)]
    with pytest.raises(StressError, match="no 1.8 V device"):
        stress.worst_peaks(only_5v, waves)


def test_wrong_terminal_count_fails(peaks_raw):
    waves = stress.read_raw(peaks_raw)
    short = device("x1", "sky130_fd_pr__nfet_01v8", ["a", "b", "0"])
    with pytest.raises(StressError, match="3 nodes"):
        stress.device_peaks(short, stress.V1V8, waves)


def test_store_peak(peaks_raw):
    waves = stress.read_raw(peaks_raw)
    assert stress.store_peak(waves) == pytest.approx((1.4, 3e-3))


# deck edits

def test_step_replaced_once():
    deck_lines, _, _ = read_case("two_level.sp", "two_level_cells.spice")
    stress.set_step(deck_lines, -0.2)
    param = next(line for line in deck_lines if line.text.lower().startswith(".param"))
    assert param.text == ".PARAM vstep=-0.2 other=2"


def test_step_missing_fails():
    lines = [Line(".param other=1", "test", 1)]
    with pytest.raises(StressError, match="found 0"):
        stress.set_step(lines, 0.2)


@pytest.mark.parametrize("text, value", [("8m", 8e-3), ("0.227u", 0.227e-6),
                                         ("1meg", 1e6), ("10", 10.0), ("3ms", 3e-3)])
def test_spice_number(text, value):
    assert stress.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_fails():
    with pytest.raises(StressError):
        stress.spice_number("8x.m")


# command

def test_command_without_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code = stress.main([str(CASES / "tiny_deck.sp"), "--step", "0.2",
                        "--header", str(CASES / "tiny_header.spice"), "--dir", str(tmp_path)])
    assert code == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_command_with_missing_netlist_fails(tmp_path, capsys):
    code = stress.main([str(CASES / "tiny_deck.sp"), "--step", "0.2",
                        "--netlist", str(tmp_path / "cells.spice"),
                        "--header", str(CASES / "tiny_header.spice"), "--dir", str(tmp_path)])
    assert code == 1
    assert "not found" in capsys.readouterr().err


def test_command_without_ngspice_fails(tmp_path, capsys):
    code = stress.main([str(CASES / "tiny_deck.sp"), "--step", "0.2",
                        "--netlist", str(CASES / "tiny_cells.spice"),
                        "--header", str(CASES / "tiny_header.spice"), "--dir", str(tmp_path),
                        "--ngspice", str(tmp_path / "no_ngspice")])
    assert code == 1
    assert "not found" in capsys.readouterr().err


def test_command_runs_ngspice(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    code = stress.main([str(CASES / "tiny_deck.sp"), "--step", "1.5",
                        "--netlist", str(CASES / "tiny_cells.spice"),
                        "--header", str(CASES / "tiny_header.spice"),
                        "--dir", str(tmp_path), "--root", str(ROOT)])
    out = capsys.readouterr().out
    assert code == 0, out
    figures = {}
    for text in out.splitlines():
        name, separator, value = text.partition(" = ")
        if separator:
            figures[name] = float(value)
    assert figures.keys() == {"v1v8_peak_v", "v5v_peak_v", "store_peak_v"}
    assert figures["v1v8_peak_v"] == pytest.approx(1.5, rel=1e-4)
    assert figures["v5v_peak_v"] == pytest.approx(0.75, rel=1e-4)
    assert figures["store_peak_v"] == pytest.approx(0.75, rel=1e-4)
    assert "1.8 V peak: xdut.xm1 (sky130_fd_pr__nfet_01v8), d above b" in out
    assert "5 V peak: xdut.xq1 (sky130_fd_pr__pnp_05v5_w3p40l3p40), e above c" in out
    saved = (tmp_path / "stress.sp").read_text()
    assert ".save v(in) v(store) v(xdut.mid)" in saved


# run checks

def test_short_run_fails(peaks_raw):
    waves = stress.read_raw(peaks_raw)
    stress.check_end(waves, 4e-3)
    with pytest.raises(StressError, match="ended at 0.004 s of 0.008 s"):
        stress.check_end(waves, 8e-3)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xkk.xsw nokit_switch",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-19: trouble with node",
    "run simulation(s) aborted",
    "Warning: singular matrix:  check node xkk.g",
])
def test_log_trouble_found(line):
    text = f"Circuit: * stress\n{line}\nNo. of Data Rows : 10\n"
    assert stress.log_trouble(text) == line


def test_clean_log_passes():
    text = ("Note: Compatibility modes selected: hs a\n"
            "option SCALE: Scale is set to 1e-06 for instance and model parameters\n"
            "No. of Data Rows : 35277\n")
    assert stress.log_trouble(text) is None
