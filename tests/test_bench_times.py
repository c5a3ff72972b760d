import sys

import pytest

import bench_times
from bench_times import TimesError


def test_included_rows_and_corners_add_up():
    config = bench_times.load("tests/cases/times_config.toml")
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_cold"]
    assert len(config["spec"]) == 4


def test_benches_of_rows_with_their_most_samples():
    config = bench_times.load("tests/cases/times_config.toml")
    # pt_ring has no row, so CI never runs it
    assert bench_times.row_benches(config) == {"monitor_trip": 30, "charge_p150": 0}


def test_row_without_its_bench_fails():
    config = {"bench": [{"name": "charge_p150"}], "spec": [{"name": "x", "figure": "nope.v"}],
              "corner": []}
    with pytest.raises(TimesError, match="nope"):
        bench_times.row_benches(config)


def test_missing_configuration_fails():
    with pytest.raises(TimesError, match="missing"):
        bench_times.load("tests/cases/none.toml")


def test_cpu_time_of_a_busy_child():
    busy = [sys.executable, "-c",
            "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"]
    idle = [sys.executable, "-c", "import time; time.sleep(0.4)"]
    assert bench_times.cpu_seconds(busy)[0] == pytest.approx(0.45, abs=0.15)
    assert bench_times.cpu_seconds(idle)[0] < 0.2
