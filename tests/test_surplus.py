import pytest

import surplus
from surplus import SurplusError

ENABLE = 3e-3


def stub(capacity, floor_at_zero=1.4, enabled=ENABLE, calls=None):
    """A run whose STORE ends 0.1 V lower for every uA, and whose EN falls past `capacity`."""
    def run(corner, step, load, on):
        if calls is not None:
            calls.append((corner, step, load, on))
        end = floor_at_zero - 0.1e6 * load
        return {"t_enable": enabled, "store_end_v": end,
                "margin_least_v": 0.3 if load <= capacity else -0.1}
    return run


@pytest.mark.parametrize("capacity, expected", [(0.7e-6, 0.5e-6), (1.0e-6, 1.0e-6),
                                                (1.7e-6, 1.5e-6)])
def test_largest_load_where_en_falls(capacity, expected):
    # STORE stays above 1.15 V up to 8.5 uA, so EN decides
    load, _ = surplus.search(stub(capacity, floor_at_zero=2.0), "tt", 0.15)
    assert load == pytest.approx(expected)


def test_largest_load_where_store_sinks():
    # EN holds past the top, STORE ends at 1.15 V at 0.5 uA
    load, _ = surplus.search(stub(3e-6, floor_at_zero=1.2), "tt", 0.15)
    assert load == pytest.approx(0.5e-6)


def test_load_starts_after_enable():
    calls = []
    surplus.search(stub(1e-6, calls=calls), "ss_cold", -0.1)
    assert calls[0] == ("ss_cold", -0.1, 0.0, 0.0)
    assert all(call[3] == pytest.approx(ENABLE + 0.2e-3) for call in calls[1:])


def test_no_enable_gives_none():
    load, runs = surplus.search(stub(1e-6, enabled=None), "ff_hot", 0.1)
    assert load is None and len(runs) == 1


def test_low_store_without_load_gives_none():
    load, _ = surplus.search(stub(1e-6, floor_at_zero=1.1), "ff_hot", 0.1)
    assert load is None


def test_holding_at_the_top_is_reported_as_a_bound():
    load, runs = surplus.search(stub(9e-6, floor_at_zero=2.0), "tt", 0.15)
    assert load == surplus.LARGEST and len(runs) == 4
    assert surplus.load_text(load) == "2.0 uA or more"


def test_missing_figure_fails():
    def run(corner, step, load, on):
        return {"t_enable": ENABLE, "store_end_v": 1.3} if load else \
            {"t_enable": ENABLE, "store_end_v": 1.3, "margin_least_v": 0.2}
    with pytest.raises(SurplusError, match="margin_least_v"):
        surplus.search(run, "tt", 0.15)


def test_error_stops_every_search():
    def run(corner, step, load, on):
        if corner == "ss_cold":
            raise SurplusError("ngspice failed")
        return stub(1e-6)(corner, step, load, on)
    with pytest.raises(SurplusError, match="ngspice failed"):
        surplus.search_all(run, jobs=2)


def test_table_orders_steps_and_corners():
    results = {(corner, step): (None if corner == "ff_hot" else 1.2e-6, [])
               for corner in surplus.CORNERS for step in surplus.STEPS}
    lines = surplus.table(results).splitlines()
    assert lines[0] == "| Corner | +150 mV | -100 mV |"
    assert lines[2] == "| tt | 1.2 uA | 1.2 uA |"
    assert lines[4] == "| ff_hot | none | none |"
