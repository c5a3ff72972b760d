import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

import loop_deaths
from loop_deaths import LoopError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "loop_deaths.py"

STEP = 0.5e-6
FREQUENCY = 110e3


def envelope_wave(corners, stop):
    """A 110 kHz sine whose peak to peak follows straight lines through corners."""
    time = np.arange(0, stop + STEP / 2, STEP)
    times, swings = zip(*corners)
    return time, 0.5 * np.interp(time, times, swings) * np.sin(2 * np.pi * FREQUENCY * time)


def write_raw(path, time, columns, binary=False):
    names = ["time"] + list(columns)
    header = ["Title: * loop case", "Date: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}"
               for number, name in enumerate(names)]
    table = np.column_stack([time] + list(columns.values()))
    if binary:
        header.append("Binary:")
        path.write_bytes(("\n".join(header) + "\n").encode()
                         + struct.pack(f"<{table.size}d", *table.ravel()))
        return path
    lines = header + ["Values:"]
    for number, row in enumerate(table):
        lines.append(f" {number}\t{row[0]:.17g}")
        lines += [f"\t{value:.17g}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def deaths(corners, stop):
    time, sec = envelope_wave(corners, stop)
    return loop_deaths.count_deaths(time, sec)


# counting

def test_grows_holds_dies_once():
    assert deaths([(0, 0.05), (1e-3, 2.0), (2e-3, 2.0), (2.2e-3, 0.01), (4e-3, 0.01)], 4e-3) == 1


def test_never_grown_counts_nothing():
    assert deaths([(0, 0.01), (2e-3, 0.45), (3e-3, 0.001)], 4e-3) == 0


def test_dies_twice():
    corners = [(0, 0.05), (1e-3, 1.0), (1.5e-3, 0.02), (2.5e-3, 0.02), (3.5e-3, 1.5),
               (4e-3, 0.01), (5e-3, 0.01)]
    assert deaths(corners, 5e-3) == 2


def test_dying_twice_without_regrowth_counts_once():
    corners = [(0, 0.05), (1e-3, 1.0), (1.5e-3, 0.02), (2.5e-3, 0.3), (3e-3, 0.01)]
    assert deaths(corners, 4e-3) == 1


@pytest.mark.parametrize("floor, count", [(0.45, 0), (0.35, 1)])
def test_tenth_of_the_peak_not_of_the_threshold(floor, count):
    corners = [(0, 0.05), (1e-3, 4.0), (2e-3, 4.0), (2.5e-3, floor), (4e-3, floor)]
    assert deaths(corners, 4e-3) == count


def test_dip_to_a_fifth_is_no_death():
    corners = [(0, 0.05), (1e-3, 2.0), (1.5e-3, 0.4), (2e-3, 2.0), (3e-3, 2.0)]
    assert deaths(corners, 3e-3) == 0


def test_swing_of_a_sine():
    time, sec = envelope_wave([(0, 0.6), (1e-3, 0.6)], 1e-3)
    found = loop_deaths.swings(time, sec)
    assert len(found) == 20
    assert found == pytest.approx(0.6, rel=0.02)


def test_run_shorter_than_a_window_fails():
    time, sec = envelope_wave([(0, 1.0)], 40e-6)
    with pytest.raises(LoopError, match="shorter than one window"):
        loop_deaths.count_deaths(time, sec)


def test_gate_mean_over_the_last_millisecond():
    time = np.arange(0, 3e-3 + STEP / 2, STEP)
    gate = np.where(time < 2e-3, 0.3, -0.12) + 0.5 * np.sin(2 * np.pi * FREQUENCY * time)
    assert loop_deaths.gate_mean(time, gate) == pytest.approx(-0.12, abs=0.01)


def test_missing_node_fails(tmp_path):
    time, sec = envelope_wave([(0, 1.0)], 1e-3)
    path = write_raw(tmp_path / "loop.raw", time, {"v(store)": sec})
    _, waves = loop_deaths.read_raw(path)
    with pytest.raises(LoopError, match="sec"):
        loop_deaths.voltage(waves, "sec")


# command

def run_tool(arguments, folder):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)}
    return subprocess.run(["python3", str(TOOL)] + arguments, capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_command_prints_both_figures(tmp_path):
    time, sec = envelope_wave([(0, 0.05), (1e-3, 2.0), (2e-3, 2.0), (2.2e-3, 0.01),
                               (4e-3, 0.01)], 4e-3)
    gate = -0.12 + 0.3 * sec
    write_raw(tmp_path / "loop.raw", time, {"v(sec)": sec, "v(xkk.g)": gate}, binary=True)
    result = run_tool(["loop.raw", "--gate", "xkk.g"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "loop_deaths = 1"
    assert float(lines[1].split(" = ")[1]) == pytest.approx(-0.12, abs=0.005)


def test_command_with_missing_raw_fails(tmp_path):
    result = run_tool(["loop.raw"], tmp_path)
    assert result.returncode != 0
    assert "loop_deaths =" not in result.stdout


def test_command_with_garbled_raw_fails(tmp_path):
    shutil.copy(CASES / "loop_garbled_raw.txt", tmp_path / "loop.raw")
    result = run_tool(["loop.raw"], tmp_path)
    assert result.returncode != 0
    assert "loop_deaths =" not in result.stdout


def test_ngspice_raw_counts_one_death(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(CASES / "loop_sine.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "loop_sine.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("loop_ascii.raw", "loop_binary.raw"):
        time, waves = loop_deaths.read_raw(tmp_path / name)
        assert loop_deaths.count_deaths(time, loop_deaths.voltage(waves, "sec")) == 1


# restart after a drop-out

def test_restart_time_of_a_known_envelope():
    # The swing grows by 3 V a millisecond from the step at 1 ms, so it passes 1.5 V at 1.5 ms.
    time, sec = envelope_wave([(0, 2.0), (0.6e-3, 2.0), (0.7e-3, 0.0), (1e-3, 0.0), (2e-3, 3.0)],
                              3e-3)
    time, waves = loop_deaths.after(time, {"v(sec)": sec}, 1e-3)
    found = loop_deaths.first_swing(time, waves["v(sec)"], 1.5)
    assert found == pytest.approx(0.5e-3, abs=15e-6)


def test_restart_time_grows_with_the_level():
    time, sec = envelope_wave([(0, 0.0), (1e-3, 3.0)], 1e-3)
    assert loop_deaths.first_swing(time, sec, 0.75) == pytest.approx(0.25e-3, abs=15e-6)
    assert loop_deaths.first_swing(time, sec, 1.5) == pytest.approx(0.5e-3, abs=15e-6)


def test_swing_from_the_start_restarts_within_one_span():
    time, sec = envelope_wave([(0, 2.0), (1e-3, 2.0)], 1e-3)
    found = loop_deaths.first_swing(time, sec, 1.5)
    assert loop_deaths.SLIDE - 1e-9 <= found <= loop_deaths.SLIDE + 2 * loop_deaths.SLIDE_STEP


def test_swing_just_short_of_the_level_never_restarts():
    time, sec = envelope_wave([(0, 1.45), (2e-3, 1.45)], 2e-3)
    assert loop_deaths.first_swing(time, sec, 1.5) is None


def test_swing_before_the_step_is_not_read():
    time, sec = envelope_wave([(0, 2.0), (0.9e-3, 2.0), (0.95e-3, 0.01), (3e-3, 0.01)], 3e-3)
    time, waves = loop_deaths.after(time, {"v(sec)": sec}, 1e-3)
    assert loop_deaths.first_swing(time, waves["v(sec)"], 1.5) is None
    assert loop_deaths.count_deaths(time, waves["v(sec)"]) == 0


def test_death_after_the_step_counts():
    corners = [(0, 0.01), (1e-3, 0.01), (1.5e-3, 2.0), (2e-3, 2.0), (2.2e-3, 0.01), (3e-3, 0.01)]
    time, sec = envelope_wave(corners, 3e-3)
    time, waves = loop_deaths.after(time, {"v(sec)": sec}, 1e-3)
    assert loop_deaths.count_deaths(time, waves["v(sec)"]) == 1


@pytest.mark.parametrize("start", [-1e-3, 3e-3, 5e-3])
def test_step_outside_the_run_fails(start):
    time, sec = envelope_wave([(0, 1.0)], 3e-3)
    with pytest.raises(LoopError, match="outside the run"):
        loop_deaths.after(time, {"v(sec)": sec}, start)


def test_restart_read_on_too_short_a_run_fails():
    time, sec = envelope_wave([(0, 2.0)], 10e-6)
    with pytest.raises(LoopError, match="shorter than"):
        loop_deaths.first_swing(time, sec, 1.5)


def test_command_prints_the_restart(tmp_path):
    corners = [(0, 2.0), (0.6e-3, 2.0), (0.7e-3, 0.0), (1e-3, 0.0), (2e-3, 3.0), (3e-3, 3.0)]
    time, sec = envelope_wave(corners, 3e-3)
    write_raw(tmp_path / "loop.raw", time, {"v(sec)": sec}, binary=True)
    result = run_tool(["loop.raw", "--after", "1e-3", "--restart", "1.5"], tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "loop_deaths = 0"
    assert lines[1].startswith("t_restart_ms = ")
    assert float(lines[1].split(" = ")[1]) == pytest.approx(0.5, abs=0.015)


def test_command_without_a_restart_prints_no_time(tmp_path):
    time, sec = envelope_wave([(0, 2.0), (0.6e-3, 2.0), (0.7e-3, 0.01), (3e-3, 0.01)], 3e-3)
    write_raw(tmp_path / "loop.raw", time, {"v(sec)": sec}, binary=True)
    result = run_tool(["loop.raw", "--after", "1e-3", "--restart", "1.5"], tmp_path)
    assert "t_restart_ms" not in result.stdout
    assert "never swings 1.5 V" in result.stderr


def test_command_restart_needs_the_step(tmp_path):
    time, sec = envelope_wave([(0, 2.0)], 1e-3)
    write_raw(tmp_path / "loop.raw", time, {"v(sec)": sec})
    result = run_tool(["loop.raw", "--restart", "1.5"], tmp_path)
    assert result.returncode != 0
    assert "t_restart_ms" not in result.stdout


def test_command_restart_on_garbled_raw_fails(tmp_path):
    shutil.copy(CASES / "loop_garbled_raw.txt", tmp_path / "loop.raw")
    result = run_tool(["loop.raw", "--after", "1e-3", "--restart", "1.5"], tmp_path)
    assert result.returncode != 0
    assert "t_restart_ms" not in result.stdout
