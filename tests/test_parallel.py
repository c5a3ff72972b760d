import pytest

from parallel import bisect, side_by_side


class Stop(Exception):
    pass


@pytest.mark.parametrize("edge", [1, 5, 15])
def test_bisect_finds_the_first_passing_index(edge):
    runs = []

    def passes(index):
        runs.append(index)
        return index >= edge
    assert bisect(passes, 0, 16, runs, 5, Stop, "up") == edge
    assert len(runs) == 4


@pytest.mark.parametrize("edge", [0, 7, 15])
def test_bisect_the_other_way_finds_the_last_passing_index(edge):
    assert bisect(lambda index: index <= edge, 16, 0, [], 5, Stop, "down") == edge


def test_bisect_stops_past_its_limit():
    runs = []

    def passes(index):
        runs.append(index)
        return index >= 9
    with pytest.raises(Stop, match="wide: the search took more than 2 runs"):
        bisect(passes, 0, 16, runs, 2, Stop, "wide")


def test_side_by_side_results_by_case():
    results = side_by_side(lambda run, a, b: run(a) + b, lambda a: 10 * a,
                           [(1, 2), (3, 4)], Stop, jobs=2)
    assert results == {(1, 2): 12, (3, 4): 34}


def test_side_by_side_raises_the_first_error():
    def run(a):
        if a == 3:
            raise Stop("case 3 failed")
        return a
    with pytest.raises(Stop, match="case 3 failed"):
        side_by_side(lambda run, a: run(a), run, [(1,), (3,), (5,)], Stop, jobs=1)


def test_signoff_output_and_its_failures(tmp_path):
    from parallel import signoff_output
    import sys
    ok = [sys.executable, "-c", "print('charge_p150 tt: x=1')"]
    assert signoff_output(ok, Stop, "tt").strip() == "charge_p150 tt: x=1"
    with pytest.raises(Stop, match="tt: signoff exited with 3"):
        signoff_output([sys.executable, "-c", "raise SystemExit(3)"], Stop, "tt")
    with pytest.raises(Stop, match="not found"):
        signoff_output([str(tmp_path / "nosignoff")], Stop, "tt")
