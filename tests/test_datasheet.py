import struct
from pathlib import Path

import numpy as np
import pytest

import datasheet
from datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STEP = 0.5e-6


def write_raw(path, time, columns):
    names = ["time"] + list(columns)
    header = ["Title: * datasheet case", "Date: test", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(time)}",
              "Variables:"]
    header += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([time] + list(columns.values()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(header) + "\n").encode()
                     + struct.pack(f"<{table.size}d", *table.ravel()))


def staircase(hold=datasheet.IQ_HOLD, rungs=datasheet.IQ_RUNGS, rung=datasheet.IQ_RUNG,
              edge=100e-6, step=20e-6):
    """The deck's staircase, with a current of 1 nA a rung held and a spike on every edge."""
    time = np.arange(0, 2 * rungs * hold + step / 2, step)
    count = np.floor(time / hold)
    stair = count + np.minimum(1, (time - count * hold) / edge)
    store = rung * np.minimum(stair, 2 * rungs - stair)
    current = 1e-9 * store / rung + np.where(time - count * hold < edge, 5e-9, 0)
    return time, store, current


# SEC envelope

def test_envelope_is_peak_to_peak_at_window_centres():
    time = np.arange(0, 1e-3 + STEP / 2, STEP)
    sec = 0.75 * np.sin(2 * np.pi * 110e3 * time)
    centres, swing = datasheet.envelope(time, sec)
    assert centres.size == 20
    assert centres[0] == pytest.approx(25e-6)
    assert centres[-1] == pytest.approx(975e-6)
    assert swing == pytest.approx(np.full(20, 1.5), abs=0.01)


def test_envelope_of_a_short_run_fails():
    time = np.arange(0, 20e-6, STEP)
    with pytest.raises(DatasheetError):
        datasheet.envelope(time, np.sin(2 * np.pi * 110e3 * time))


def test_bands_give_least_greatest_and_mean():
    time = np.arange(0, 1e-3 + STEP / 2, STEP)
    gate = -0.25 + 0.5 * np.sin(2 * np.pi * 100e3 * time) + 0.2 * (time > 0.5e-3)
    centres, low, high, mean = datasheet.bands(time, gate)
    assert centres.size == 20
    assert centres[0] == pytest.approx(25e-6)
    assert low[:9] == pytest.approx(np.full(9, -0.75), abs=1e-3)
    assert high[:9] == pytest.approx(np.full(9, 0.25), abs=1e-3)
    assert mean[:9] == pytest.approx(np.full(9, -0.25), abs=1e-3)
    assert mean[11:] == pytest.approx(np.full(9, -0.05), abs=1e-3)
    assert high[-1] == pytest.approx(0.45, abs=1e-3)


def test_bands_of_a_short_run_fail():
    time = np.arange(0, 20e-6, STEP)
    with pytest.raises(DatasheetError):
        datasheet.bands(time, np.sin(2 * np.pi * 110e3 * time))


# staircase means

def test_step_means_read_the_held_level_and_current():
    levels, currents = datasheet.step_means(*staircase())
    rungs = datasheet.IQ_RUNGS
    expected = datasheet.IQ_RUNG * np.concatenate([np.arange(1, rungs + 1),
                                                   np.arange(rungs - 1, -1, -1)])
    assert levels == pytest.approx(expected, abs=1e-9)
    assert currents == pytest.approx(1e-9 * expected / datasheet.IQ_RUNG, rel=1e-6)
    assert currents[19] == pytest.approx(20e-9, rel=1e-6)
    assert currents[-1] == pytest.approx(0, abs=1e-15)


def test_step_means_keep_the_falling_half_apart():
    time, store, current = staircase()
    rungs = datasheet.IQ_RUNGS

    # a current that is higher on the way down at the same STORE, as with hysteresis
    current = current + np.where(time > rungs * datasheet.IQ_HOLD, 3e-9, 0)
    levels, currents = datasheet.step_means(time, store, current)
    assert levels[rungs - 2] == pytest.approx(levels[rungs])
    assert currents[rungs] - currents[rungs - 2] == pytest.approx(3e-9, rel=1e-6)


def test_step_means_refuse_another_staircase():
    time, store, current = staircase(hold=0.5 * datasheet.IQ_HOLD)
    with pytest.raises(DatasheetError, match="before"):
        datasheet.step_means(time, store, current)
    time, store, current = staircase(hold=1.2 * datasheet.IQ_HOLD)
    with pytest.raises(DatasheetError, match="moves"):
        datasheet.step_means(time, store, current)


def test_step_means_refuse_a_short_run():
    time, store, current = staircase()
    part = time < 0.8 * time[-1]
    with pytest.raises(DatasheetError):
        datasheet.step_means(time[part], store[part], current[part])


# run folders

def write_trips(folder, trips):
    for number, (rise, fall) in enumerate(trips, start=1):
        log = folder / "trip" / "spec" / "monitor_trip" / f"tt_sample_{number}" / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = ["  Measurements for Transient Analysis"]
        lines += [f"trip_rise_v = {rise:.6e}" if rise is not None else
                  "Error: measure  trip_rise_v  find(AT) : out of interval"]
        lines += [f"trip_fall_v = {fall:.6e}" if fall is not None else
                  "Error: measure  trip_fall_v  find(AT) : out of interval"]
        lines += ["en_peak_low_v = 1.0e-02"]
        log.write_text("\n".join(lines) + "\n")


def test_trip_samples_read_every_sample(tmp_path):
    write_trips(tmp_path, [(0.93, 0.87), (0.90, 0.85), (0.96, 0.91)])
    rises, falls = datasheet.trip_samples(tmp_path, samples=3)
    assert sorted(rises) == pytest.approx([0.90, 0.93, 0.96])
    assert sorted(falls) == pytest.approx([0.85, 0.87, 0.91])


def test_trip_samples_refuse_a_sample_without_trips(tmp_path):
    write_trips(tmp_path, [(0.93, 0.87), (None, None), (0.96, 0.91)])
    with pytest.raises(DatasheetError, match="never"):
        datasheet.trip_samples(tmp_path, samples=3)


def test_trip_samples_refuse_a_missing_sample(tmp_path):
    write_trips(tmp_path, [(0.93, 0.87), (0.96, 0.91)])
    with pytest.raises(DatasheetError):
        datasheet.trip_samples(tmp_path, samples=3)


def test_printed_figure(tmp_path):
    (tmp_path / "run.log").write_text("t_enable_ms = 3.0169\n")
    assert datasheet.printed(tmp_path, "t_enable_ms") == pytest.approx(3.0169)
    with pytest.raises(DatasheetError):
        datasheet.printed(tmp_path, "t_store_0v9_ms")
    (tmp_path / "run.log").write_text(
        "Error: measure  t_enable_ms  when : out of interval\nt_enable_ms = failed\n")
    with pytest.raises(DatasheetError):
        datasheet.printed(tmp_path, "t_enable_ms")
    with pytest.raises(DatasheetError):
        datasheet.printed(tmp_path / "nothing", "t_enable_ms")


def test_garbled_raw_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_waves(CASES, "loop_garbled_raw.txt")
    with pytest.raises(DatasheetError):
        datasheet.read_waves(tmp_path, "loop.raw")


# whole run

def write_runs(folder):
    time = np.arange(0, 8e-3 + STEP / 2, STEP)
    swing = np.minimum(3.0, time / 1e-3)
    for bench, _, events in datasheet.CHARGE:
        for corner in datasheet.CORNERS:
            run = folder / "charge" / "spec" / bench / corner
            write_raw(run / "loop.raw", time,
                      {"v(sec)": 0.5 * swing * np.sin(2 * np.pi * 110e3 * time),
                       "v(xkk.g)": -0.2 * swing * np.sin(2 * np.pi * 110e3 * time),
                       "v(store)": 0.4 * swing, "v(en)": np.where(time > 3e-3, 0.4 * swing, 0)})
            (run / "run.log").write_text("".join(f"{name} = {2 + number}\n"
                                                 for number, (name, _, _) in enumerate(events)))
    for corner in datasheet.CORNERS:
        write_raw(folder / "iq" / "spec" / "iq_store" / corner / "iq_store.raw",
                  *staircase()[:1], dict(zip(["v(store)", "i(vsense)"], staircase()[1:])))
    rng = np.random.default_rng(1)
    write_trips(folder, [(0.91 + 0.007 * rng.standard_normal(), 0.86 + 0.009 * rng.standard_normal())
                         for _ in range(datasheet.TRIP_SAMPLES)])


def test_main_draws_every_plot(tmp_path):
    write_runs(tmp_path / "runs")
    assert datasheet.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "png"),
                           "--sweep", str(CASES / "sweep_record.md")]) == 0
    for name in [name for name, _ in datasheet.PLOTS] + ["sweep.png"]:
        size = (tmp_path / "png" / name).stat().st_size
        assert 5_000 < size < 150_000


def test_sweep_record_reads_each_corner():
    tables = datasheet.read_sweep(CASES / "sweep_record.md")
    assert sorted(tables) == sorted(datasheet.CORNERS)
    assert tables["tt"][0] == (-100.0, 2.91, 3.05, 3.00, 3.50)
    assert tables["tt"][2] == (50.0, None, 7.10, None, None)
    assert tables["ff_hot"][1][4] == pytest.approx(3.39)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("| +150 | 2.52 |", "| +150 | fast |"),
    lambda text: text.replace("| -100 | 2.80 | 2.90 | 3.4 % |", "| -100 | 2.80 | 3.4 % |"),
    lambda text: text.replace("## ff_hot", "## other"),
])
def test_garbled_sweep_record_fails(tmp_path, garble):
    text = (CASES / "sweep_record.md").read_text()
    (tmp_path / "sweep.md").write_text(garble(text))
    with pytest.raises(DatasheetError):
        datasheet.read_sweep(tmp_path / "sweep.md")
    with pytest.raises(DatasheetError):
        datasheet.read_sweep(tmp_path / "absent.md")


def test_trips_outside_the_usual_range_are_drawn(tmp_path):
    write_trips(tmp_path, [(1.06, 0.70), (0.93, 0.87), (0.90, 0.85)])
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    drawing = datasheet.plot_trips(tmp_path, pyplot, samples=3)
    counted = sum(patch.get_height() for patch in drawing.axes[0].patches)
    pyplot.close(drawing)
    assert counted == 6


@pytest.mark.parametrize("missing", ["charge/spec/charge_m100/ss_cold/loop.raw",
                                     "charge/spec/charge_p150/ff_hot/run.log",
                                     "iq/spec/iq_store/tt/iq_store.raw",
                                     "trip/spec/monitor_trip/tt_sample_17/run.log"])
def test_main_fails_on_a_missing_file(tmp_path, missing):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs" / missing).unlink()
    assert datasheet.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "png"),
                           "--sweep", str(CASES / "sweep_record.md")]) == 1
