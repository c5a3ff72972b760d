import shutil
import subprocess
from pathlib import Path

import pytest

import readers

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Same ngspice settings as a signoff run, so the measure lines parse the same way.
SPICEINIT = f"""set num_threads=1
set ngbehavior=hsa
set numdgt=10
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""

def figures(output, names):
    """Values printed as `name = value`, with None for a measure that failed or printed nothing."""
    return {name: readers.figure(output, name, required=False) for name in names}


def simulate(deck, folder, replace=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    text = (CASES / deck).read_text()
    for old, new in (replace or {}).items():
        assert old in text, f"{old} is not in {deck}"
        text = text.replace(old, new)
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                             text=True, timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice timed out on {deck}")
    return run.returncode, run.stdout + run.stderr


def measure(deck, folder, names, replace=None):
    code, output = simulate(deck, folder, replace)
    assert code == 0, output
    return figures(output, names)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is missing"):
        simulate("meas_charge.sp", tmp_path)


# charge

CHARGE = ["t_store_0v5", "t_store_0v5_ms", "store_peak_v"]


@pytest.mark.parametrize("first, second", [("1.3", "1.2"), ("1.2", "1.3")])
def test_charge_time_and_peak(tmp_path, first, second):
    found = measure("meas_charge.sp", tmp_path, CHARGE,
                    {"hump_first=1.3 hump_second=1.2":
                     f"hump_first={first} hump_second={second}"})
    assert found["t_store_0v5"] == pytest.approx(2e-3, rel=1e-3)
    assert found["t_store_0v5_ms"] == pytest.approx(2.0, rel=1e-3)
    assert found["store_peak_v"] == pytest.approx(1.3, rel=1e-3)


def test_charge_never_reaching_0v5_fails(tmp_path):
    found = measure("meas_charge_low.sp", tmp_path, CHARGE)
    assert found["t_store_0v5"] is None
    assert found["t_store_0v5_ms"] is None
    assert found["store_peak_v"] == pytest.approx(0.4, rel=1e-3)


# enable and drive

DRIVE = ["store_peak_v", "t_store_0v9", "t_store_0v9_ms", "t_enable", "t_enable_ms",
         "store_at_enable_v", "pt_power", "pt_power_uw", "gate_mean_v", "off_fraction"]


def test_drive_known_start_up(tmp_path):
    found = measure("meas_drive.sp", tmp_path, DRIVE)
    assert found["store_peak_v"] == pytest.approx(1.5, rel=1e-3)
    assert found["t_store_0v9"] == pytest.approx(4e-3, rel=1e-3)
    assert found["t_store_0v9_ms"] == pytest.approx(4.0, rel=1e-3)

    # EN = t - 6 ms meets half of STORE = 0.6 + 0.05 (t - 5 ms) at 6.684 ms
    assert found["t_enable"] == pytest.approx(6.68421e-3, rel=1e-3)
    assert found["t_enable_ms"] == pytest.approx(6.68421, rel=1e-3)
    assert found["store_at_enable_v"] == pytest.approx(1.368421, rel=1e-3)

    # 0.25 * 0.6 V * 3 mA + 0.55 * 0.2 V * 1 mA - 0.2 * 5 mV * 1 mA
    assert found["pt_power"] == pytest.approx(559e-6, rel=1e-2)
    assert found["pt_power_uw"] == pytest.approx(559, rel=1e-2)
    assert found["gate_mean_v"] == pytest.approx(-0.12, abs=2e-3)
    assert found["off_fraction"] == pytest.approx(0.5, abs=0.01)


def test_enable_needs_0v2(tmp_path):
    found = measure("meas_enable_floor.sp", tmp_path, DRIVE)
    assert found["t_enable_ms"] == pytest.approx(4.25, rel=1e-3)
    assert found["store_at_enable_v"] == pytest.approx(0.2, rel=1e-3)


def test_enable_never_asserted_fails(tmp_path):
    found = measure("meas_enable_never.sp", tmp_path, DRIVE)
    assert found["t_enable"] is None
    assert found["t_enable_ms"] is None
    assert found["store_at_enable_v"] is None
    assert found["store_peak_v"] == pytest.approx(1.2, rel=1e-3)


# monitor trip points

TRIP = ["trip_rise_v", "trip_fall_v", "hysteresis_v", "en_peak_low_v"]


@pytest.mark.parametrize("first, second", [("0.05", "0.12"), ("0.12", "0.05")])
def test_trip_points_and_low_en(tmp_path, first, second):
    found = measure("meas_trip.sp", tmp_path, TRIP,
                    {"bump_first=0.05 bump_second=0.12":
                     f"bump_first={first} bump_second={second}"})
    assert found["trip_rise_v"] == pytest.approx(0.9, abs=2e-3)
    assert found["trip_fall_v"] == pytest.approx(0.78, abs=2e-3)
    assert found["hysteresis_v"] == pytest.approx(0.12, abs=3e-3)
    assert found["en_peak_low_v"] == pytest.approx(0.12, abs=1e-3)


def test_trip_without_en_fails(tmp_path):
    code, output = simulate("meas_trip_no_en.sp", tmp_path)
    assert code != 0
    assert set(figures(output, TRIP).values()) == {None}


# start

START = ["sec_early", "sec_late", "sec_late_pumping", "amp_ratio", "store_peak_v"]


@pytest.mark.parametrize("early, late, ratio", [
    ("0.4", "1.0", 2.5), ("1.0", "0.7", 0.7), ("0.4", "0.55", 0.0), ("0.2", "0.6", 3.0)])
def test_start_swing_ratio(tmp_path, early, late, ratio):
    found = measure("meas_start.sp", tmp_path, START,
                    {"early_amp=0.4 late_amp=1.0": f"early_amp={early} late_amp={late}"})
    assert found["sec_early"] == pytest.approx(2 * float(early), rel=1e-3)
    assert found["sec_late"] == pytest.approx(2 * float(late), rel=1e-3)
    assert found["amp_ratio"] == pytest.approx(ratio, rel=2e-3, abs=1e-12)
    assert found["store_peak_v"] == pytest.approx(0.35, rel=1e-3)

    # 1.1 V peak to peak stays under the doubler's 1.15 V, 1.2 V clears it
    pumping = 2 * float(late) if 2 * float(late) > 1.15 else 0.0
    assert found["sec_late_pumping"] == pytest.approx(pumping, rel=1e-3, abs=1e-12)


def test_start_without_sec_fails(tmp_path):
    found = measure("meas_start_no_sec.sp", tmp_path, START)
    assert found["sec_early"] is None
    assert found["sec_late"] is None
    assert found["sec_late_pumping"] is None
    assert found["amp_ratio"] is None


# monitor supply current and reference start-up

def test_iq_last_millisecond(tmp_path):
    found = measure("meas_iq.sp", tmp_path, ["istore", "iq_na", "en_v"])
    assert found["istore"] == pytest.approx(-20e-9, rel=1e-2)
    assert found["iq_na"] == pytest.approx(20, rel=1e-2)
    assert found["en_v"] == pytest.approx(1.0, rel=1e-3)


def test_reference_current_and_start_level(tmp_path):
    found = measure("meas_ref.sp", tmp_path, ["iref_a", "iref_na", "v_start_v"])
    assert found["iref_a"] == pytest.approx(4e-9, rel=1e-3)
    assert found["iref_na"] == pytest.approx(4.0, rel=1e-3)

    # half of 4 nA is reached at 3.6 ms on the rise to 5 nA
    assert found["v_start_v"] == pytest.approx(0.72, rel=1e-3)


# EN edge

EDGE = ["en_t20", "en_t90", "en_rise_us"]


def test_en_edge_known_answer(tmp_path):
    # 0.2 V at 1.2 ms and 0.9 V at 1.9 ms on the way up; the fall at 5 ms is not read.
    found = measure("meas_edge.sp", tmp_path, EDGE)
    assert found["en_t20"] == pytest.approx(1.2e-3, rel=1e-3)
    assert found["en_t90"] == pytest.approx(1.9e-3, rel=1e-3)
    assert found["en_rise_us"] == pytest.approx(700, rel=1e-2)


@pytest.mark.parametrize("store", ["0.5", "2"])
def test_en_edge_scales_with_store(store, tmp_path):
    # 90 % of STORE, never below 0.2 V: 0.45 V at 1.45 ms, or 1.8 V never reached.
    replace = {"vstore store 0 1": f"vstore store 0 {store}"}
    found = measure("meas_edge.sp", tmp_path, EDGE, replace)
    if store == "0.5":
        assert found["en_rise_us"] == pytest.approx(250, rel=1e-2)
    else:
        assert found["en_t90"] is None
        assert found["en_rise_us"] is None


def test_en_edge_short_of_store_fails(tmp_path):
    found = measure("meas_edge_slow.sp", tmp_path, EDGE)
    assert found["en_t20"] == pytest.approx(1.25e-3, rel=1e-3)
    assert found["en_t90"] is None
    assert found["en_rise_us"] is None


def test_reference_start_after_kick(tmp_path):
    # Half of 4 nA is crossed at 2.05 ms by the kick and for good at 4.286 ms.
    found = measure("meas_ref_kick.sp", tmp_path, ["iref_na", "v_start_v"])
    assert found["iref_na"] == pytest.approx(4.0, rel=1e-3)
    assert found["v_start_v"] == pytest.approx(0.2 * (3 + 3 * 1.5 / 3.5), rel=1e-3)


def test_en_edge_bump_after_the_edge_fails(tmp_path):
    # The last rise through 0.2 V, at 3.97 ms, comes after the only 90 % crossing.
    found = measure("meas_edge_late_bump.sp", tmp_path, EDGE)
    assert found["en_t20"] == pytest.approx(3.967e-3, rel=1e-3)
    assert found["en_rise_us"] > 5


def test_en_edge_after_leakage_bump(tmp_path):
    # The bump through 0.2 V at 0.47 ms is not the edge, which starts at 1.2 ms.
    found = measure("meas_edge_bump.sp", tmp_path, EDGE)
    assert found["en_t20"] == pytest.approx(1.2e-3, rel=1e-3)
    assert found["en_t90"] == pytest.approx(1.9e-3, rel=1e-3)
    assert found["en_rise_us"] == pytest.approx(700, rel=1e-2)


# EN released while STORE collapses

FALL = ["en_up_slow", "store_at_release_v", "en_up_fast", "store_at_release_10v_v"]


@pytest.mark.parametrize("slow, fast", [("4.35m", "4.02m"), ("4.15m", "4.05m")])
def test_release_levels(tmp_path, slow, fast):
    found = measure("meas_fall.sp", tmp_path, FALL,
                    {"drop_slow=4.35m drop_fast=4.02m": f"drop_slow={slow} drop_fast={fast}"})

    # STORE falls from 1.2 V at 4 ms, 1 V/ms on the first and 10 V/ms on the second
    assert found["store_at_release_v"] == pytest.approx(
        1.2 - (float(slow[:-1]) - 4) * 1.0, abs=2e-3)
    assert found["store_at_release_10v_v"] == pytest.approx(
        1.2 - (float(fast[:-1]) - 4) * 10.0, abs=2e-3)
    assert found["en_up_slow"] == pytest.approx(0.6, abs=1e-3)
    assert found["en_up_fast"] == pytest.approx(0.6, abs=1e-3)


def test_release_needs_en_up_and_a_release(tmp_path):
    # EN rises only during the fall, and the fast copy follows STORE down.
    found = measure("meas_fall_late.sp", tmp_path, FALL)
    assert found["en_up_slow"] < 0
    assert found["store_at_release_v"] == 0
    assert found["store_at_release_10v_v"] is None


def test_release_without_en_fails(tmp_path):
    code, output = simulate("meas_trip_no_en.sp", tmp_path,
                            {"trip_meas.spice": "fall_meas.spice"})
    assert code != 0
    assert set(figures(output, ["store_at_release_v", "store_at_release_10v_v"]).values()) == {None}


# load after enable

SURPLUS = ["t_enable", "t_enable_ms", "store_end_v", "margin_least_v"]


@pytest.mark.parametrize("dip, least", [("0.5", -0.15), ("1.0", 0.35)])
def test_surplus_margin_after_the_load(tmp_path, dip, least):
    # half of STORE is 0.65 V at the dip, so 0.5 V is released and 1.0 V is not;
    # without the dip the least margin would be 0.46 V, just after the load starts
    found = measure("meas_surplus.sp", tmp_path, SURPLUS, {"dip=0.5": f"dip={dip}"})
    assert found["t_enable_ms"] == pytest.approx(3.0, abs=0.01)
    assert found["store_end_v"] == pytest.approx(1.2, rel=1e-3)
    assert found["margin_least_v"] == pytest.approx(least, abs=5e-3)


def test_surplus_without_en_fails(tmp_path):
    found = measure("meas_surplus_no_en.sp", tmp_path, SURPLUS)
    assert found["t_enable"] is None
    assert found["store_end_v"] == pytest.approx(1.3, rel=1e-3)
    assert found["margin_least_v"] < 0
