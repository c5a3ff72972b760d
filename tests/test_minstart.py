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
