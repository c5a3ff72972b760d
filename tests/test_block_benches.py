"""Block benches run on ideal stand-ins of their cells, with answers known by hand."""

import shutil
import subprocess

import pytest

from test_measures import CASES, ROOT, SPICEINIT, figures

BENCHES = ROOT / "benches"


def run_bench(bench, stub, folder):
    """The bench deck with a stand-in cell included after its title line."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    include = f".include {CASES / stub}\n" if stub else ""
    (folder / bench).write_text(f"{title}\n{include}{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        run = subprocess.run(["ngspice", "-b", bench], cwd=folder, capture_output=True,
                             text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice timed out on {bench}")
    return run.returncode, run.stdout + run.stderr


# switch_dc

def test_switch_known_conductance(tmp_path):
    code, output = run_bench("switch_dc.sp", "stub_switch.spice", tmp_path)
    assert code == 0, output
    found = figures(output, ["ron_0", "ron_p04", "gm_0", "vg_off", "rfeed_ohm"])
    assert found["rfeed_ohm"] == pytest.approx(50, rel=1e-3)
    assert found["ron_0"] == pytest.approx(1 / 0.010001, rel=1e-3)
    assert found["ron_p04"] == pytest.approx(1 / 0.018001, rel=1e-3)
    assert found["gm_0"] == pytest.approx(1e-3, rel=1e-2)
    assert found["vg_off"] == pytest.approx(-0.49905, abs=1e-3)


def test_switch_open_feed_fails(tmp_path):
    code, output = run_bench("switch_dc.sp", "stub_switch_open.spice", tmp_path)
    assert figures(output, ["rfeed_ohm"]) == {"rfeed_ohm": None}


# clamp_iv

def test_clamp_known_resistor(tmp_path):
    code, output = run_bench("clamp_iv.sp", "stub_clamp.spice", tmp_path)
    assert code == 0, output
    found = figures(output, ["i_1v2_ua", "i_1v7_ua", "store_1ua_v", "store_15ua_v"])
    assert found["i_1v2_ua"] == pytest.approx(12, rel=1e-3)
    assert found["i_1v7_ua"] == pytest.approx(17, rel=1e-3)

    # 100 kohm in parallel with the board's 20 Mohm
    load = 1 / (1 / 100e3 + 1 / 20e6)
    assert found["store_1ua_v"] == pytest.approx(1e-6 * load, rel=1e-3)
    assert found["store_15ua_v"] == pytest.approx(15e-6 * load, rel=1e-3)


def test_clamp_missing_fails(tmp_path):
    code, output = run_bench("clamp_iv.sp", None, tmp_path)
    assert code != 0 or figures(output, ["store_15ua_v"]) == {"store_15ua_v": None}


# doubler_q

def stub_charge_pc(swing, store):
    """Charge a cycle of the stand-in: 1 uA/V^3 times SEC squared times STORE, less 1 Gohm."""
    amplitude = swing / 2
    current = 1e-6 * amplitude ** 2 / 2 * store - store / 1e9
    return current / 110e3 * 1e12


def test_doubler_charge_grid(tmp_path):
    code, output = run_bench("doubler_q.sp", "stub_doubler.spice", tmp_path)
    assert code == 0, output
    grid = {f"q_a{a}_s{s}_pc": (int(a) / 10, int(s) / 10)
            for a in ("20", "30", "35", "40") for s in ("06", "09", "12")}
    found = figures(output, list(grid))
    for name, (swing, store) in grid.items():
        assert found[name] == pytest.approx(stub_charge_pc(swing, store), rel=2e-3), name


def test_doubler_leak(tmp_path):
    code, output = run_bench("doubler_q.sp", "stub_doubler.spice", tmp_path)
    assert code == 0, output
    assert figures(output, ["leak_na"])["leak_na"] == pytest.approx(1.75, rel=1e-3)


def test_doubler_without_p_fails(tmp_path):
    code, output = run_bench("doubler_q.sp", "stub_doubler_old.spice", tmp_path)
    assert code != 0 or figures(output, ["q_a35_s12_pc"]) == {"q_a35_s12_pc": None}


# gate_rest

def test_gate_known_levels(tmp_path):
    code, output = run_bench("gate_rest.sp", "stub_gatebias.spice", tmp_path)
    assert code == 0, output
    found = figures(output, ["g_rest_mv", "g_full_mv", "g_after_1ms_mv", "g_after_mv"])

    # a tenth of the mean square, 10 mV and 2 V amplitude
    assert found["g_rest_mv"] == pytest.approx(-20 + 0.1 * 0.01 ** 2 / 2 * 1e3, abs=1e-3)
    assert found["g_full_mv"] == pytest.approx(-20 + 0.1 * 2 ** 2 / 2 * 1e3, rel=1e-3)
    assert found["g_after_1ms_mv"] == pytest.approx(12, rel=1e-3)
    assert found["g_after_mv"] == pytest.approx(30, rel=1e-3)


def test_gate_missing_fails(tmp_path):
    code, output = run_bench("gate_rest.sp", None, tmp_path)
    assert code != 0 or figures(output, ["g_rest_mv", "g_after_1ms_mv"]) == {
        "g_rest_mv": None, "g_after_1ms_mv": None}


# monitor ramps

def pwl_points(deck, source):
    """Time and level pairs of a source's PWL in a bench, in seconds and volts."""
    text = (BENCHES / deck).read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.split()[:1] == [source])
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    scale = {"m": 1e-3, "u": 1e-6}
    numbers = [float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v) for v in values]
    return list(zip(numbers[::2], numbers[1::2]))


def steepest_in_window(points, low, high):
    """Largest slope in V/ms over the parts of the ramp between low and high."""
    steepest = 0.0
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if max(v1, v2) > low and min(v1, v2) < high:
            steepest = max(steepest, abs(v2 - v1) / (t2 - t1) / 1e3)
    return steepest


def test_trip_ramp_slow_through_window():
    points = pwl_points("monitor_trip.sp", "vsrc")
    assert steepest_in_window(points, 0.75, 1.05) <= 5.0 + 1e-9

    # both directions cross the whole window
    levels = [v for _, v in points]
    peak = levels.index(max(levels))
    assert max(levels) >= 1.05 and min(levels[:peak]) <= 0.75 and min(levels[peak:]) <= 0.75


def test_steepest_in_window_known():
    points = [(0, 0), (10e-3, 0.75), (20e-3, 1.05), (21e-3, 0)]
    assert steepest_in_window(points, 0.75, 1.05) == pytest.approx(1.05)
    assert steepest_in_window(points[:3], 0.75, 1.05) == pytest.approx(0.03)


def test_release_bench_falls_at_1v_per_ms():
    points = pwl_points("monitor_fall.sp", "vslow")
    falls = [(v1 - v2) / (t2 - t1) / 1e3 for (t1, v1), (t2, v2) in zip(points, points[1:]) if v2 < v1]
    assert falls == [pytest.approx(1.0)]
    assert max(v for _, v in points) == pytest.approx(1.2)
    assert min(v for t, v in points if t > 4e-3) == pytest.approx(0.3)
