import pytest

import inject
from inject import InjectError

NOMINAL = 0.93


def stub(thresholds, effect="shift"):
    """A monitor whose trip moves by 30 mV once a node's sink reaches its threshold."""
    calls = []

    def run(node, current):
        calls.append((node, current))
        if current < thresholds.get(node, float("inf")):
            return NOMINAL, 0.01
        if effect == "shift":
            return NOMINAL + 0.03, 0.01
        if effect == "down":
            return NOMINAL - 0.03, 0.01
        if effect == "never":
            return None, 0.01
        return NOMINAL, 0.5
    run.calls = calls
    return run


@pytest.mark.parametrize("effect", ["shift", "down", "never", "early"])
def test_known_threshold(effect):
    run = stub({"xmon.detect": 3e-9}, effect)
    found = inject.smallest_upset(run, "xmon.detect", NOMINAL)
    assert 3e-9 <= found <= 3e-9 * 1.06
    assert len(run.calls) == 2 + inject.HALVINGS


def test_small_shift_is_no_upset():
    def run(node, current):
        return NOMINAL + (0.015 if current > 1e-9 else 0), 0.19
    assert inject.smallest_upset(run, "en", NOMINAL) is None


def test_upset_at_the_smallest_current():
    assert inject.smallest_upset(stub({"en": 0}), "en", NOMINAL) == inject.SMALLEST


@pytest.mark.parametrize("order", [1, -1])
def test_least_in_either_order(order):
    nodes = ["xmon.detect", "xmon.ref_off", "en"][::order]
    run = stub({"xmon.detect": 2e-8, "xmon.ref_off": 4e-10})
    nominal, currents = inject.survey(run, nodes)
    assert nominal == NOMINAL
    assert currents["en"] is None
    node, current = inject.least(currents)
    assert node == "xmon.ref_off"
    assert 4e-10 <= current <= 4e-10 * 1.06


def test_unclean_nominal_fails():
    with pytest.raises(InjectError, match="cleanly"):
        inject.survey(stub({"en": 0}, "never"), ["en"])


def test_figure_reads_value_and_failure():
    output = "trip_rise_v = 9.3e-01\nen_peak_low_v = 0.01\n"
    assert inject.figure(output, "trip_rise_v") == pytest.approx(0.93)
    failed = "Error: measure  trip_rise_v  when(WHEN) : out of interval\n meas tran trip_rise_v failed!\n"
    assert inject.figure(failed, "trip_rise_v") is None


@pytest.mark.parametrize("output", ["trip_rise_v = nine\n", "", "trip_rise_v = 1\ntrip_rise_v = 2\n"])
def test_garbled_figure_fails(output):
    with pytest.raises(InjectError):
        inject.figure(output, "trip_rise_v")


def test_compose_places_the_sink():
    deck = "* title\nvsrc src 0 1\niinj victim 0 {iinj}\n.tran 1u 1m\n.end\n"
    text = inject.compose(deck, "/h.spice", "/n.spice", "xmon.detect", 2.5e-9)
    lines = text.splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert "iinj xmon.detect 0 2.5e-09" in lines
    assert lines[-1] == ".end"
    assert lines.count(".end") == 1


@pytest.mark.parametrize("deck", ["* title\nvsrc src 0 1\n.end\n",
                                  "* title\niinj store 0 {iinj}\n.end\n"])
def test_compose_without_the_sink_fails(deck):
    with pytest.raises(InjectError):
        inject.compose(deck, "/h.spice", "/n.spice", "en", 1e-9)


def test_command_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert inject.main(["benches/inject_trip.sp", "--node", "en"]) == 1
    assert "set SIGNOFF_HEADER" in capsys.readouterr().err
