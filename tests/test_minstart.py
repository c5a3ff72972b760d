import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

import minstart
from minstart import SearchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STUB = CASES / "minstart_stub.py"


def threshold_runner(threshold, calls=None):
    def run(corner, step):
        if calls is not None:
            calls.append(step)
        return 0.45 if abs(step) >= threshold - 1e-9 else 0.02
    return run


# bisection

@pytest.mark.parametrize("threshold, found", [(0.047, 0.05), (0.045, 0.045), (0.003, 0.005),
                                              (0.2, 0.2), (0.1951, 0.2)])
def test_known_threshold(threshold, found):
    calls = []
    step, runs = minstart.search(threshold_runner(threshold, calls), "tt", 1)
    assert step == pytest.approx(found)
    assert len(calls) <= 7
    assert [run[0] for run in runs] == calls


def test_negative_polarity_steps_are_negative():
    calls = []
    step, _ = minstart.search(threshold_runner(0.052, calls), "tt", -1)
    assert step == pytest.approx(-0.055)
    assert all(call < 0 for call in calls)


def test_no_start_up_to_the_largest_step():
    calls = []
    step, runs = minstart.search(threshold_runner(0.3, calls), "tt", 1)
    assert step is None
    assert calls == [pytest.approx(0.2)]


def test_peak_just_below_target_is_no_start():
    step, _ = minstart.search(lambda corner, step: 0.2999, "tt", 1)
    assert step is None


def test_failed_run_stops_every_search():
    calls = []
    lock = threading.Lock()

    def run(corner, step):
        with lock:
            calls.append((corner, step))
        if corner == "ss_cold":
            raise SearchError("ss_cold at +0.2 V: signoff exited with 1")
        return 0.45 if abs(step) >= 0.05 else 0.02

    with pytest.raises(SearchError, match="signoff exited"):
        minstart.search_all(run, jobs=1)
    assert len(calls) < 6 * 7


# reading the summary line

def test_store_peak_read():
    output = "start_p50 tt vstep=0.03: sec_early=1.1, store_peak_v=0.24092\nrow start_p50, met\n"
    assert minstart.store_peak(output, "tt", 0.03) == pytest.approx(0.24092)


@pytest.mark.parametrize("output", [
    "start_p50 tt vstep=0.03: sec_early=1.1, store_peak_v=none",
    "start_p50 tt vstep=0.03: sec_early=1.1",
    "",
    "start_p50 tt vstep=0.03: store_peak_v=0.4\nstart_p50 tt vstep=0.03: store_peak_v=0.1",
    "start_p50 tt vstep=0.03: store_peak_v=nan",
])
def test_unreadable_summary_fails(output):
    with pytest.raises(SearchError):
        minstart.store_peak(output, "tt", 0.03)


# command, with a stand-in for signoff

def run_command(tmp_path, *arguments, environment=None):
    stub = tmp_path / "signoff"
    stub.write_text(f"#!/bin/sh\nexec {sys.executable} {STUB} \"$@\"\n")
    stub.chmod(0o755)
    env = dict(os.environ, **(environment or {}))
    return subprocess.run([sys.executable, str(ROOT / "tools" / "minstart.py"),
                           "--signoff", str(stub), "--out", str(tmp_path / "runs"),
                           "--jobs", "6", *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=120)


def test_command_finds_each_start_and_records(tmp_path):
    record = tmp_path / "minstart.md"
    result = run_command(tmp_path, "--record", str(record))
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert "| tt | +50 mV | -55 mV |" in text
    assert "| ss_cold | +40 mV | -35 mV |" in text
    assert "| ff_hot | +65 mV | -5 mV |" in text
    assert "| tt | +12 mV | -14 mV | +8 / -8 mV |" in text
    assert "| ss_cold | +12 mV | -14 mV |" in text
    assert "| ff_hot | +16 mV | -20 mV | +16 / -17 mV |" in text
    assert "at commit " in text and "python3 tools/minstart.py" in text


def test_command_stops_on_a_failed_run(tmp_path):
    record = tmp_path / "minstart.md"
    result = run_command(tmp_path, "--record", str(record),
                         environment={"MINSTART_STUB_FAIL": "ff_hot"})
    assert result.returncode == 1
    assert "ff_hot" in result.stderr and "signoff exited with 1" in result.stderr
    assert not record.exists()


def test_command_stops_on_a_missing_figure(tmp_path):
    result = run_command(tmp_path, environment={"MINSTART_STUB_NONE": "tt"})
    assert result.returncode == 1
    assert "store_peak_v" in result.stderr


# oscillation threshold

def growth_runner(threshold, calls=None):
    def run(corner, step):
        if calls is not None:
            calls.append(step)
        return (0.9, 1.2, 1.3) if abs(step) >= threshold - 1e-9 else (0.9, 0.5, 0.0)
    return run


@pytest.mark.parametrize("threshold, found", [(0.0121, 0.014), (0.012, 0.012), (0.001, 0.002),
                                              (0.04, 0.04), (0.0395, 0.04)])
def test_known_growth_threshold(threshold, found):
    calls = []
    step, runs = minstart.search(growth_runner(threshold, calls), "tt", 1,
                                 largest=minstart.SWING_LARGEST,
                                 resolution=minstart.SWING_RESOLUTION, passes=minstart.grows)
    assert step == pytest.approx(found)
    assert len(calls) <= 6
    assert all(abs(round(call / 0.002) * 0.002 - call) < 1e-12 for call in calls)


def test_negative_growth_steps_are_negative():
    calls = []
    step, _ = minstart.search(growth_runner(0.017, calls), "ff_hot", -1,
                              largest=minstart.SWING_LARGEST,
                              resolution=minstart.SWING_RESOLUTION, passes=minstart.grows)
    assert step == pytest.approx(-0.018)
    assert all(call < 0 for call in calls)


@pytest.mark.parametrize("figures, passes", [((0.9, 0.9, 0.0), True), ((0.9, 0.899, 0.0), False),
                                             ((0.9, 0.5, 0.0), False), ((0.5, 0.9, 0.0), True),
                                             ((1.2, 1.1, 0.0), False), ((1.1, 1.2, 1.09), True)])
def test_growth_is_the_late_swing_against_the_early_one(figures, passes):
    assert minstart.grows(figures) is passes


def test_no_growth_up_to_the_largest_step():
    step, runs = minstart.search(lambda corner, step: (0.9, 0.4, 0.0), "tt", 1,
                                 largest=minstart.SWING_LARGEST,
                                 resolution=minstart.SWING_RESOLUTION, passes=minstart.grows)
    assert step is None
    assert [run[0] for run in runs] == [pytest.approx(0.04)]


def test_swings_read_in_order():
    output = ("start_p50 tt vstep=0.012: sec_early=0.031, sec_late=1.42, sec_late_pumping=1.42, "
              "amp_ratio=45.8, store_peak_v=0.1\n")
    assert minstart.swings(output, "tt", 0.012) == pytest.approx((0.031, 1.42, 45.8))


@pytest.mark.parametrize("output", [
    "start_p50 tt vstep=0.012: sec_early=0.031, amp_ratio=45.8",
    "start_p50 tt vstep=0.012: sec_early=0.031, sec_late=1.42, amp_ratio=none",
    "start_p50 tt vstep=0.012: sec_early=x, sec_late=1.42, amp_ratio=1.2",
    "",
])
def test_unreadable_swings_fail(output):
    with pytest.raises(SearchError):
        minstart.swings(output, "tt", 0.012)


def test_record_keeps_the_section_not_searched(tmp_path):
    record = tmp_path / "minstart.md"
    record.write_text("# Smallest start\n\n## Smallest start\n\nold start table\n\n"
                      "## Oscillation threshold\n\nold growth table\n")
    growth = {(corner, sign): (sign * 0.012, [(sign * 0.012, (0.9, 1.3, 1.2))])
              for corner in minstart.CORNERS for sign in minstart.POLARITIES}
    minstart.record(record, "python3 tools/minstart.py", "abc", "the schematic", growth=growth)
    text = record.read_text()
    assert "old start table" in text
    assert "old growth table" not in text
    assert "| tt | +12 mV | -12 mV | +8 / -8 mV |" in text
    assert text.index("## Smallest start") < text.index("## Oscillation threshold")


def test_record_without_the_other_section_fails(tmp_path):
    record = tmp_path / "minstart.md"
    growth = {(corner, sign): (None, []) for corner in minstart.CORNERS
              for sign in minstart.POLARITIES}
    with pytest.raises(SearchError, match="Smallest start"):
        minstart.record(record, "python3 tools/minstart.py", "abc", "the schematic",
                        growth=growth)
    assert not record.exists()


def test_command_searches_growth_alone(tmp_path):
    record = tmp_path / "minstart.md"
    record.write_text("## Smallest start\n\nkept\n")
    result = run_command(tmp_path, "--search", "oscillation", "--schematic",
                         "--record", str(record))
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert "kept" in text
    assert "| ff_hot | +16 mV | -20 mV | +16 / -17 mV |" in text
    assert "on the schematic with its estimated wire loads" in text
