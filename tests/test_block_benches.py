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
