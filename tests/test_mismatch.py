import shutil

import pytest

import mismatch
from mismatch import MismatchError

CASES = mismatch.ROOT / "tests" / "cases"
LIMITS = (0.8, 1.0, 0.8)


def unpack(name, folder):
    """Lay out a case file as the run folders that signoff writes, one file a `== path` line."""
    target = folder / "spec" / "monitor_trip"
    path = None
    for line in (CASES / f"{name}.txt").read_text().splitlines(keepends=True):
        if line.startswith("== "):
            path = target / line[3:].strip()
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
        elif path is not None:
            with open(path, "a") as file:
                file.write(line)
    return folder


@pytest.fixture
def samples(tmp_path):
    def read(name, count=3):
        return mismatch.read_case(unpack(name, tmp_path / name), count)
    return read


# reading the sample runs

def test_known_statistics(samples):
    summary = mismatch.summarize(samples("mismatch_known"), LIMITS)
    assert summary["samples"] == 3
    assert summary["never_rise"] == 0
    assert summary["outside"] == 0
    assert summary["rise"]["mean"] == pytest.approx(0.93, abs=1e-9)
    assert summary["rise"]["sigma"] == pytest.approx(0.03, abs=1e-9)
    assert summary["rise"]["least"] == pytest.approx(0.90, abs=1e-9)
    assert summary["rise"]["greatest"] == pytest.approx(0.96, abs=1e-9)
    assert summary["fall"]["mean"] == pytest.approx(0.88, abs=1e-9)
    assert summary["fall"]["least"] == pytest.approx(0.85, abs=1e-9)
    assert summary["fall"]["greatest"] == pytest.approx(0.91, abs=1e-9)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_least_and_greatest_in_any_order(tmp_path, order):
    source = unpack("mismatch_known", tmp_path / "known") / "spec" / "monitor_trip"
    target = tmp_path / "ordered" / "spec" / "monitor_trip"
    for new, old in enumerate(order, start=1):
        shutil.copytree(source / f"tt_sample_{old}", target / f"tt_sample_{new}")

    summary = mismatch.summarize(mismatch.read_case(tmp_path / "ordered", 3), LIMITS)
    assert summary["rise"]["least"] == pytest.approx(0.90, abs=1e-9)
    assert summary["rise"]["greatest"] == pytest.approx(0.96, abs=1e-9)
    assert summary["fall"]["least"] == pytest.approx(0.85, abs=1e-9)
    assert summary["fall"]["greatest"] == pytest.approx(0.91, abs=1e-9)


def test_en_never_rising_is_counted(samples):
    read = samples("mismatch_never_rises")
    assert len(read) == 3
    assert read[1] == {"rise": None, "fall": None}

    summary = mismatch.summarize(read, LIMITS)
    assert summary["samples"] == 3
    assert summary["never_rise"] == 1
    assert summary["outside"] == 1
    assert summary["rise"]["least"] == pytest.approx(0.90, abs=1e-9)
    assert summary["rise"]["greatest"] == pytest.approx(0.96, abs=1e-9)


def test_trips_outside_the_limits_are_counted(samples):
    # one falling trip below 0.8 V and one rising trip above 1.0 V
    summary = mismatch.summarize(samples("mismatch_low_fall"), LIMITS)
    assert summary["never_rise"] == 0
    assert summary["outside"] == 2


@pytest.mark.parametrize("case, message", [
    ("mismatch_garbled", "is not a number"),
    ("mismatch_gap", "missing \\[2\\]"),
    ("mismatch_no_log", "tt_sample_2/run.log: missing"),
    ("mismatch_incomplete", "incomplete|not printed"),
])
def test_bad_runs_fail(samples, case, message):
    with pytest.raises(MismatchError, match=message):
        samples(case)


def test_samples_of_two_runs_fail(samples):
    with pytest.raises(MismatchError, match="samples of one run"):
        samples("mismatch_two_runs")


def test_too_few_samples_fail(samples):
    with pytest.raises(MismatchError, match="missing \\[4\\]"):
        samples("mismatch_known", 4)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.read_case(tmp_path, 3)


# limits and table

def test_limits_come_from_the_locked_file():
    assert mismatch.read_limits() == (0.8, 1.0, 0.8)


def test_limits_without_the_falling_row_fail():
    with pytest.raises(MismatchError, match="enable_low_falling"):
        mismatch.read_limits(CASES / "mismatch_limits_no_fall.toml")


def test_table_names_command_commit_and_counts(samples):
    good = mismatch.summarize(samples("mismatch_known"), LIMITS)
    bad = mismatch.summarize(samples("mismatch_never_rises"), LIMITS)
    text = mismatch.render([("tt", good), ("ff_hot", bad)], 3, "python3 tools/mismatch.py",
                           "abc1234", LIMITS)
    assert "`python3 tools/mismatch.py`" in text
    assert "Commit: abc1234" in text
    assert "| tt | 0.930 | 30.0 | 0.900 | 0.960 | 0.880 | 30.0 | 0.850 | 0.910 | 0 | 0 |" in text
    assert "| ff_hot | 0.930 |" in text
    assert text.rstrip().count("\n| ff_hot ") == 1
    assert "| 1 | 1 |" in text


def test_command_writes_table_and_fails_on_en_never_rising(tmp_path):
    for corner, temp in mismatch.CASES:
        case = "mismatch_never_rises" if corner == "ff_hot" else "mismatch_known"
        unpack(case, tmp_path / mismatch.case_name(corner, temp))
    table = tmp_path / "table.md"

    code = mismatch.main(["--no-run", "--samples", "3", "--out", str(tmp_path),
                          "--table", str(table)])
    assert code == 1
    text = table.read_text()
    assert "| tt at 0 C |" in text and "| tt at 70 C |" in text
    assert "--no-run --samples 3" in text


def test_command_fails_on_a_missing_run(tmp_path):
    table = tmp_path / "table.md"
    code = mismatch.main(["--no-run", "--samples", "3", "--out", str(tmp_path),
                          "--table", str(table)])
    assert code == 2
    assert not table.exists()


def test_every_corner_is_run():
    import tomllib
    corners = [corner["name"] for corner in
               tomllib.loads((mismatch.ROOT / mismatch.CONFIG).read_text())["corner"]]
    crossed = [corner["name"] for corner in
               tomllib.loads((mismatch.ROOT / "tools" / "crossed_corners.toml").read_text())["corner"]]
    locked = [corner["name"] for corner in tomllib.loads(mismatch.LIMITS.read_text())["corner"]]
    assert corners == locked + crossed
    assert [corner for corner, temp in mismatch.CASES if temp is None] == corners
