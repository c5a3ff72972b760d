import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import crossed
from crossed import CrossedError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STUB = CASES / "crossed_stub.py"
LIMITS = "tests/cases/crossed_limits.toml"
LINE = "monitor_trip sf_cold: trip_rise_v=0.87071, trip_fall_v=0.78721, hysteresis_v=0.083507"


# figure lines

def test_figure_line_read():
    output = f"{LINE}\nNot a sign-off. Configured netlists; runs in build/crossed/spec\n"
    line, figures = crossed.figure_line(output, "monitor_trip", "sf_cold")
    assert line == LINE
    assert figures == {"trip_rise_v": pytest.approx(0.87071),
                       "trip_fall_v": pytest.approx(0.78721),
                       "hysteresis_v": pytest.approx(0.083507)}


@pytest.mark.parametrize("output", [
    "monitor_trip sf_cold: trip_rise_v=nan, trip_fall_v=0.78721",
    "monitor_trip sf_cold: trip_rise_v=0.87071 trip_fall_v=0.78721",
    "monitor_trip sf_cold: trip_rise_v=1.2.3, trip_fall_v=0.78721",
    "monitor_trip sf_cold: trip_rise_v=",
    "monitor_trip sf_hot: trip_rise_v=0.90468, trip_fall_v=0.84",
    "monitor_trip sf_cold: ngspice: Error: timestep too small",
    f"{LINE}\n{LINE}",
    "",
])
def test_unreadable_figure_line_fails(output):
    with pytest.raises(CrossedError, match="monitor_trip sf_cold"):
        crossed.figure_line(output, "monitor_trip", "sf_cold")


def test_missing_figure_named():
    _, figures = crossed.figure_line(LINE, "monitor_trip", "sf_cold")
    assert crossed.missing_figures(figures, ["trip_fall_v", "trip_rise_v"]) == []
    assert crossed.missing_figures(figures, ["en_peak_low_v", "trip_rise_v"]) == ["en_peak_low_v"]


# limits and corners

def test_limit_wording():
    rows = crossed.read_rows([CASES / "crossed_limits.toml"],
                           crossed.BLOCKS + crossed.CHARGES + crossed.TOP)
    path = CASES / "crossed_limits.toml"
    assert crossed.rows_table(rows) == [
        "| Figure | Row | Limit | Corners the row names |",
        "|---|---|---|---|",
        f"| switch_dc.rfeed_ohm | switch_rfeed ({path}) | 40 to 85 ohm "
        "| every corner of its configuration |",
        f"| monitor_trip.trip_rise_v | monitor_trip ({path}) | 0.8 to 1.0 V | tt, ss_cold, ff_hot |",
        f"| monitor_trip.trip_fall_v | enable_low_falling_temp ({path}) | at least 0.8 V "
        "| tt at temp 0 and 70 at vdd 1.8 |",
        f"| charge_p100.loop_deaths | charge_p100_deaths ({path}) | at most 0 "
        "| every corner of its configuration |",
        f"| stress_m200.v5v_peak_v | rating_5v_m200 ({path}) | at most 5.5 V "
        "| every corner of its configuration |",
    ]
    assert crossed.needed(rows, "monitor_trip") == ["trip_fall_v", "trip_rise_v"]
    assert crossed.needed(rows, "gate_rest") == []
    assert crossed.needed(rows, "stress_m200") == ["v5v_peak_v"]
    assert crossed.needed(rows, "stress_p200") == []


@pytest.mark.parametrize("name, message", [
    ("crossed_limits_no_bound.toml", "neither a min nor a max"),
    ("crossed_limits_garbled.toml", "crossed_limits_garbled.toml"),
    ("crossed_limits_absent.toml", "crossed_limits_absent.toml"),
])
def test_unreadable_limits_fail(name, message):
    with pytest.raises(CrossedError, match=message):
        rows = crossed.read_rows([CASES / name], crossed.BLOCKS + crossed.CHARGES)
        crossed.rows_table(rows)


def test_corner_table():
    config = crossed.read_config(ROOT / crossed.CONFIG)
    table = crossed.corner_table(config)
    assert table[2] == "| ss_hot | ss | 70 C | high |"
    assert "| sf_cold | sf | 0 C | nominal |" in table
    assert len(table) == 2 + len(crossed.CORNERS)


# command, with a stand-in for signoff on PATH

@pytest.fixture
def layout(tmp_path):
    folder = tmp_path / "layout"
    folder.mkdir()
    script = tmp_path / "komkick.tcl"
    script.write_text("")
    os.utime(script, ns=(1_000_000_000, 1_000_000_000))
    for cell in crossed.read_config(ROOT / crossed.CONFIG)["library"]["cells"]:
        (folder / f"{cell}.gds").write_text("")
    return folder, script


def run_command(tmp_path, layout, *arguments, environment=None):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    stub = folder / "signoff"
    stub.write_text(f"#!/bin/sh\nexec {sys.executable} {STUB} \"$@\"\n")
    stub.chmod(0o755)
    env = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}",
               CROSSED_STUB_CALLS=str(tmp_path / "calls.txt"), **(environment or {}))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "crossed.py"),
                           "--out", str(tmp_path / "runs"), "--record", str(tmp_path / "record.md"),
                           "--limits", LIMITS, "--layout", str(layout[0]),
                           "--layout-script", str(layout[1]), *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=300)


def calls(tmp_path):
    path = tmp_path / "calls.txt"
    return path.read_text().splitlines() if path.exists() else []


def printed_lines(text):
    return text.split("```\n")[1].splitlines()


def test_command_records_every_run(tmp_path, layout):
    result = run_command(tmp_path, layout)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "record.md").read_text()
    assert result.stdout == text
    assert re.match(r"# Crossed corners\n\nWritten by `make crossed` at commit [0-9a-f]{7,}"
                    r"( with uncommitted changes)?\. ", text)
    assert "| ff_rc_high | ff | 70 C | high |\n" in text
    assert ("| monitor_trip.trip_fall_v | enable_low_falling_temp (tests/cases/crossed_limits.toml) "
            "| at least 0.8 V | tt at temp 0 and 70 at vdd 1.8 |\n") in text
    assert "kk_switch.area_um2" not in text
    assert text.endswith("```\n")

    expected = crossed.runs()
    assert len(expected) == 7 * 8 + 2 * 3 + 3 * 8
    assert expected[-1] == ("stress_m200", "ff_rc_high")
    assert calls(tmp_path) == [
        f"sim tools/crossed_corners.toml {bench} --corner {corner} "
        f"--out {tmp_path / 'runs' / f'{bench}_{corner}'} -j 2" for bench, corner in expected]
    lines = printed_lines(text)
    assert [line.split(":")[0] for line in lines] == [f"{bench} {corner}"
                                                       for bench, corner in expected]
    assert lines[0] == ("switch_dc ss_hot: ron_0=57.131, gm_0=0.0075691, vg_off=-0.38511, "
                        "rfeed_ohm=56.376")
    assert (tmp_path / "runs" / "charge_m100_ff_rc_high.log").is_file()


def test_command_side_by_side_keeps_the_order(tmp_path, layout):
    result = run_command(tmp_path, layout, "--jobs", "3")
    assert result.returncode == 0, result.stderr
    expected = crossed.runs()
    assert sorted(calls(tmp_path)) == sorted(
        f"sim tools/crossed_corners.toml {bench} --corner {corner} "
        f"--out {tmp_path / 'runs' / f'{bench}_{corner}'} -j 1" for bench, corner in expected)
    lines = printed_lines((tmp_path / "record.md").read_text())
    assert [line.split(":")[0] for line in lines] == [f"{bench} {corner}"
                                                       for bench, corner in expected]


def test_command_records_a_missing_figure_and_fails(tmp_path, layout):
    result = run_command(tmp_path, layout,
                         environment={"CROSSED_STUB_DROP": "monitor_trip sf_cold trip_rise_v"})
    assert result.returncode == 1
    assert "a row's figure is missing" in result.stderr
    lines = printed_lines((tmp_path / "record.md").read_text())
    index = lines.index("monitor_trip sf_cold: no trip_rise_v")
    assert lines[index - 1] == ("monitor_trip sf_cold: trip_fall_v=0.91077, "
                                "hysteresis_v=0.066294")
    assert len([line for line in lines if ": no " in line]) == 1
    assert len(calls(tmp_path)) == len(crossed.runs())


def test_command_flags_a_missing_rating(tmp_path, layout):
    result = run_command(tmp_path, layout,
                         environment={"CROSSED_STUB_DROP": "stress_m200 fs_cold v5v_peak_v"})
    assert result.returncode == 1
    lines = printed_lines((tmp_path / "record.md").read_text())
    assert lines[lines.index("stress_m200 fs_cold: no v5v_peak_v") - 1].startswith(
        "stress_m200 fs_cold: v1v8_peak_v=1.4822, store_peak_v=")
    assert len([line for line in lines if ": no " in line]) == 1


@pytest.mark.parametrize("variable, message", [
    ("CROSSED_STUB_FAIL", "doubler_q fs_cold: signoff exited with 1"),
    ("CROSSED_STUB_NAN", "doubler_q fs_cold printed no figure"),
])
def test_command_stops_without_a_record(tmp_path, layout, variable, message):
    result = run_command(tmp_path, layout, environment={variable: "doubler_q fs_cold"})
    assert result.returncode == 1
    assert message in result.stderr
    assert "doubler_q fs_cold: " in result.stderr.split("crossed: ")[0]
    assert not (tmp_path / "record.md").exists()
    assert calls(tmp_path)[-1].startswith("sim tools/crossed_corners.toml doubler_q --corner fs_cold ")


def test_command_refuses_an_old_layout(tmp_path, layout):
    os.utime(layout[1])
    result = run_command(tmp_path, layout)
    assert result.returncode == 1
    assert "older than" in result.stderr and "make layout" in result.stderr
    assert calls(tmp_path) == []
    assert not (tmp_path / "record.md").exists()


def test_tables_run_nothing(tmp_path, layout):
    result = run_command(tmp_path, layout, "--tables")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("# Crossed corners\n")
    assert result.stdout.endswith("The lines as printed, a run each:\n\n```\n")
    assert calls(tmp_path) == []
    assert not (tmp_path / "record.md").exists()
