import math

import numpy as np
import pytest

from probiq.filter import TRIM_SPAN, VSET2_LOW, Filter, Response
from probiq.tuning import TuningError, grid_minimum, secant_search


class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, x):
        self.calls.append(x)
        return self.function(x)


def peaked_edge(vset1):
    # Edge in MHz with a held trim offset: it peaks at 151 MHz at 1.9 V
    # and falls to 123 MHz at 2.5 V.
    if vset1 < 1.9:
        return 151 - 200 * (vset1 - 1.9) ** 2
    return 151 - 28 / 0.36 * (vset1 - 1.9) ** 2


def monotonic_edge(vset1):
    return 120 + 60 * math.tanh(1.2 * (vset1 - 1.45))


# secant search

def test_secant_monotonic():
    edge = Counted(monotonic_edge)
    x, value = secant_search(edge, 150, 1.45, 2.9, 1.8, 1.9, 0.002, 12)
    assert abs(value - 150) <= 0.3
    assert value == monotonic_edge(x)
    assert x == pytest.approx(1.45 + math.atanh(0.5) / 1.2, abs=0.01)
    assert len(edge.calls) <= 6
    assert all(1.45 <= call <= 2.9 for call in edge.calls)


def test_secant_from_above():
    edge = Counted(monotonic_edge)
    x, value = secant_search(edge, 130, 1.45, 2.9, 2.8, 2.6, 0.002, 12)
    assert abs(value - 130) <= 0.26
    assert len(edge.calls) <= 8


@pytest.mark.parametrize("first, second", [(1.6, 1.7), (2.4, 2.2), (1.7, 2.2), (1.5, 2.45)])
def test_secant_on_peaked_edge(first, second):
    edge = Counted(peaked_edge)
    x, value = secant_search(edge, 150, 1.45, 2.5, first, second, 0.002, 20)
    assert abs(value - 150) <= 0.3
    assert value == peaked_edge(x)
    assert len(edge.calls) <= 20


def test_secant_seeded_with_known_points():
    edge = Counted(monotonic_edge)
    known = [(1.8, monotonic_edge(1.8)), (1.9, monotonic_edge(1.9))]
    x, value = secant_search(edge, 170, 1.45, 2.9, 2.1, None, 0.002, 12, known)
    assert abs(value - 170) <= 0.34
    assert value == monotonic_edge(x)
    assert 1.8 not in edge.calls and 1.9 not in edge.calls
    assert edge.calls[0] == 2.1


def test_secant_seeded_needs_fewer_evaluations():
    plain, seeded = Counted(monotonic_edge), Counted(monotonic_edge)
    secant_search(plain, 170, 1.45, 2.9, 1.9, 2.0, 0.002, 12)
    known = [(1.9, monotonic_edge(1.9)), (2.0, monotonic_edge(2.0))]
    secant_search(seeded, 170, 1.45, 2.9, 2.2, None, 0.002, 12, known)
    assert len(seeded.calls) < len(plain.calls)


def test_secant_returns_a_known_point_that_meets_the_target():
    edge = Counted(monotonic_edge)
    target = monotonic_edge(1.9)
    x, value = secant_search(edge, target, 1.45, 2.9, 2.1, None, 0.002, 12, [(2.4, monotonic_edge(2.4)), (1.9, target)])
    assert (x, value) == (1.9, target)
    assert edge.calls == []


def test_secant_counts_only_new_evaluations():
    # both known points lie below 190, so the count of 2 allows two new
    # evaluations, not none
    edge = Counted(monotonic_edge)
    known = [(1.6, monotonic_edge(1.6)), (1.7, monotonic_edge(1.7))]
    with pytest.raises(TuningError):
        secant_search(edge, 179.9, 1.45, 2.9, 1.8, None, 0.0001, 2, known)
    assert len(edge.calls) == 2


def test_secant_needs_two_starts_without_known_points():
    with pytest.raises(ValueError):
        secant_search(monotonic_edge, 150, 1.45, 2.9, 1.9, None, 0.002, 12)


def knee_edge(vset1):
    return 120 + 60 / (1 + math.exp(-12 * (vset1 - 2.0)))


@pytest.mark.parametrize("curve, first, second", [
    (knee_edge, 1.5, 1.85), (knee_edge, 1.5, 1.7), (peaked_edge, 1.85, 2.2), (peaked_edge, 1.6, 1.9)])
def test_secant_keeps_bracket(curve, first, second):
    edge = Counted(curve)
    x, value = secant_search(edge, 150, 1.45, 2.5, first, second, 0.002, 30)
    assert abs(value - 150) <= 0.3
    below = above = None
    for call in edge.calls:
        if below is not None and above is not None:
            assert min(below, above) < call < max(below, above)
        if curve(call) < 150:
            below = call
        else:
            above = call


def test_secant_peaked_edge_from_both_ends():
    # Both ends lie below 150 MHz, so the secant through them points out of
    # the range and the search stops rather than guess at the peak.
    edge = Counted(peaked_edge)
    with pytest.raises(TuningError, match="no bracket"):
        secant_search(edge, 150, 1.45, 2.5, 1.45, 2.5, 0.002, 20)
    assert len(edge.calls) == 2


def test_secant_unreachable_target():
    edge = Counted(peaked_edge)
    with pytest.raises(TuningError):
        secant_search(edge, 180, 1.45, 2.5, 1.6, 1.7, 0.002, 20)
    assert len(edge.calls) <= 20


def test_secant_no_bracket_at_ends():
    edge = Counted(monotonic_edge)
    with pytest.raises(TuningError, match="no bracket"):
        secant_search(edge, 250, 1.45, 2.9, 1.8, 1.9, 0.002, 50)
    assert len(edge.calls) < 50


def test_secant_count_too_small():
    edge = Counted(monotonic_edge)
    with pytest.raises(TuningError, match="3 evaluations"):
        secant_search(edge, 150, 1.45, 2.9, 1.5, 2.8, 0.0001, 3)
    assert len(edge.calls) == 3


def test_secant_nan():
    with pytest.raises(TuningError, match="no value"):
        secant_search(lambda x: math.nan, 150, 1.45, 2.9, 1.8, 1.9, 0.002, 10)


# grid trim

class Grids:
    """Counts the grids and points that a search asks for."""

    def __init__(self, function):
        self.function = function
        self.grids = []

    def __call__(self, xs):
        self.grids.append(list(xs))
        return [self.function(x) for x in xs]


@pytest.mark.parametrize("centre", [1.31, 1.83, 2.4])
def test_grid_v_shape(centre):
    # ripple against vset2 is a V about the trim point
    ripple = Grids(lambda vset2: 40 * abs(vset2 - centre) + 0.1)
    x, value = grid_minimum(ripple, 1.25, 2.5, 9, 3)
    assert x == pytest.approx(centre, abs=(2.5 - 1.25) / 8 / 4 / 4)
    assert value == pytest.approx(ripple.function(x))
    assert len(ripple.grids) == 3 and all(len(grid) == 9 for grid in ripple.grids)


def test_grid_parabola_edges_inside_range():
    ripple = Grids(lambda vset2: (vset2 - 1.25) ** 2)
    x, _ = grid_minimum(ripple, 1.25, 2.0, 5, 4)
    assert x == 1.25
    assert all(1.25 <= point <= 2.0 for grid in ripple.grids for point in grid)


@pytest.mark.parametrize("values, where", [([3.0, 1.0, 2.0, 4.0, 5.0], 0.25), ([5.0, 4.0, 2.0, 1.0, 3.0], 0.75)])
def test_grid_picks_least_either_order(values, where):
    # the least lies in a different middle point in each order, and the greatest never at an end
    x, value = grid_minimum(lambda xs: values, 0.0, 1.0, 5, 1)
    assert (x, value) == (where, 1.0)


def test_grid_infinite_points_lose():
    # no lowpass at some trims: those points carry an infinite ripple
    x, value = grid_minimum(lambda xs: [math.inf if x < 0.6 else x for x in xs], 0.0, 1.0, 6, 1)
    assert (x, value) == (pytest.approx(0.6), pytest.approx(0.6))


def test_grid_refuses():
    with pytest.raises(ValueError):
        grid_minimum(lambda xs: xs, 0.0, 1.0, 2, 1)
    with pytest.raises(ValueError):
        grid_minimum(lambda xs: xs, 1.0, 0.0, 5, 1)
    with pytest.raises(TuningError, match="no value"):
        grid_minimum(lambda xs: [math.nan] * len(xs), 0.0, 1.0, 5, 1)
    with pytest.raises(TuningError, match="no finite value"):
        grid_minimum(lambda xs: [math.inf] * len(xs), 0.0, 1.0, 5, 1)
    with pytest.raises(TuningError, match="values for a grid"):
        grid_minimum(lambda xs: xs[:-1], 0.0, 1.0, 5, 1)


# trim bounds

class RippleFilter(Filter):
    """Filter with its AC runs replaced by a ripple that is a function of vset2 alone."""

    def __init__(self, ripple):
        self.lines = []
        super().__init__(session=None, log=self.lines.append)
        self.ripple = ripple

    def responses(self, vset1, vset2_values, operating=False):
        found = []
        for vset2 in vset2_values:
            response = Response(vset1, vset2, vset1, vset2, 1.0, np.array([1e6]), np.array([1.0 + 0j]))
            response.edge, response.ripple = 150e6, self.ripple(vset2)
            found.append(response)
        return found


@pytest.mark.parametrize("ripple, bound", [
    (lambda vset2: 0.1 + abs(vset2 - 1.86), None),
    (lambda vset2: 2.0 - vset2, "vset2 = vset1"),                  # flatter with every step up
    (lambda vset2: vset2, f"vset2 = {1.9 - TRIM_SPAN:.4f} V"),       # flatter with every step down
])
def test_trim_says_when_it_stops_on_a_bound(ripple, bound):
    bench = RippleFilter(ripple)
    trimmed = bench.trim(1.9)
    assert Filter.bound(trimmed) == bound
    assert ("stopped at the bound" in bench.lines[-1]) == (bound is not None)
    if bound:
        assert bench.lines[-1].endswith(f"stopped at the bound {bound}")
    else:
        assert trimmed.vset2 == pytest.approx(1.86, abs=2e-3)


def test_trim_bound_from_a_narrow_grid_and_at_the_lowest_vset2():
    # the second trim starts from the first one's offset, and its narrow grid reaches vset1
    bench = RippleFilter(lambda vset2: 0.1 + abs(vset2 - 1.86))
    bench.trim(1.9)
    bench.ripple = lambda vset2: 3.0 - vset2
    assert Filter.bound(bench.trim(1.92)) == "vset2 = vset1"
    assert "stopped at the bound vset2 = vset1" in bench.lines[-1]
    low = RippleFilter(lambda vset2: vset2)
    assert Filter.bound(low.trim(1.5)) == f"vset2 = {VSET2_LOW:.4f} V"


@pytest.mark.parametrize("vset2, bound", [(1.9, "vset2 = vset1"), (1.9 - 1e-7, "vset2 = vset1"), (1.899, None),
                                          (1.9 - TRIM_SPAN, f"vset2 = {1.9 - TRIM_SPAN:.4f} V"), (1.502, None)])
def test_trim_bound_is_read_within_a_microvolt(vset2, bound):
    response = Response(1.9, vset2, 1.9, vset2, 1.0, np.array([1e6]), np.array([1.0 + 0j]))
    assert Filter.bound(response) == bound
