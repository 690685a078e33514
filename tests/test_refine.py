import math
from types import SimpleNamespace

import numpy as np
import pytest

from plovt.characterise import MeasuredProbe, refine_measured, table_misses
from plovt.refine import Grid, Probe, RefineError, interval_probe, refine, within_half

HALF = 4.0
XS = [0.02, 0.5, 1.3, 2.5]
YS = [0.02, 0.3, 0.9, 2.5]


# HELPERS

def base(x, y):
    # bilinear, so interpolation is exact, and no two corners of any cell are equal
    return 10 + 3 * x + 5 * y + 2 * x * y


def bump(value, low, high):
    if low < value < high:
        return math.sin(math.pi * (value - low) / (high - low))
    return 0.0


class Table:
    """A made-up constraint: passes from f(point) upwards, counting what it is asked."""

    def __init__(self, function):
        self.function = function
        self.solved = []

    def solve(self, point, predictions):
        assert predictions
        self.solved.append(point)
        return self.function(*point)

    def passes(self, point, skew):
        return skew >= self.function(*point)


def grid_of(function, xs=XS, ys=YS):
    return Grid([list(xs), list(ys)], {(x, y): function(x, y) for x in xs for y in ys})


def run(function, caps=(3, 3)):
    table = Table(function)
    grid = grid_of(function)
    record = refine(grid, table.solve, interval_probe(table.passes, HALF),
                    lambda measured, predicted: abs(measured - predicted) / HALF, caps)
    return grid, record


def interval(axis, position):
    return (axis[position], axis[position + 1])


# THE RULE

def test_bilinear_table_needs_no_line():
    grid, record = run(base)
    assert grid.axes == [XS, YS]
    assert len(record) == 9 and all(probe.holds for probe in record)


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("position", [0, 2])
@pytest.mark.parametrize("share, split", [(1.01, True), (0.99, False)])
def test_centre_miss_just_past_half_splits(axis, position, share, split):
    index = (XS, YS)[axis]
    low, high = interval(index, position)

    def function(x, y):
        return base(x, y) + share * HALF * bump((x, y)[axis], low, high)

    grid, record = run(function)
    other = (YS, XS)[axis]
    if split:
        assert grid.axes[axis] == sorted(index + [(low + high) / 2])
        assert grid.axes[1 - axis] == other
        lines = [probe.line for probe in record if not probe.holds]
        assert lines == [(axis, (low + high) / 2)]
    else:
        assert grid.axes == [XS, YS]
        assert all(probe.holds for probe in record)


def test_axes_adding_up_at_the_centre_split_the_cell():
    # each axis bends by 0.6 of half the bound at its own midpoint, the centre by 1.2
    low_x, high_x = interval(XS, 1)
    low_y, high_y = interval(YS, 1)

    def function(x, y):
        return base(x, y) + 0.6 * HALF * (bump(x, low_x, high_x) + bump(y, low_y, high_y))

    grid, record = run(function)
    lines = [probe for probe in record if not probe.holds]
    assert len(lines) >= 1
    assert lines[0].misses == pytest.approx((0.6, 0.6))
    assert len(grid.axes[0]) + len(grid.axes[1]) > 8


@pytest.mark.parametrize("x_share, y_share, axis", [(0.9, 0.5, 0), (0.5, 0.9, 1)])
def test_larger_midpoint_miss_picks_the_axis(x_share, y_share, axis):
    low_x, high_x = interval(XS, 2)
    low_y, high_y = interval(YS, 0)

    def function(x, y):
        return base(x, y) + HALF * (x_share * bump(x, low_x, high_x) + y_share * bump(y, low_y, high_y))

    grid, record = run(function)
    first = next(probe for probe in record if not probe.holds)
    assert first.line[0] == axis
    assert first.line[1] == pytest.approx(((low_x + high_x) / 2, (low_y + high_y) / 2)[axis])
    assert first.misses == pytest.approx((x_share, y_share))


def test_capped_axis_gives_way_to_the_other():
    # the constrained axis misses more at its midpoints (0.6 against 0.55) but may take no line
    low_x, high_x = interval(XS, 0)
    low_y, high_y = interval(YS, 0)

    def function(x, y):
        return base(x, y) + HALF * (0.6 * bump(x, low_x, high_x) + 0.55 * bump(y, low_y, high_y))

    grid, record = run(function, caps=(0, 1))
    assert grid.axes[0] == XS
    assert grid.axes[1] == sorted(YS + [(low_y + high_y) / 2])
    assert [probe.line[0] for probe in record if not probe.holds] == [1]


def test_cap_reached_with_a_miss_fails():
    low_x, high_x = interval(XS, 0)

    def function(x, y):
        return base(x, y) + 10 * HALF * bump(x, low_x, high_x)

    table = Table(function)
    with pytest.raises(RefineError, match=r"setup_rising_D_rise: the centre of the cell .* cap of 1, 1 lines"):
        refine(grid_of(function), table.solve, interval_probe(table.passes, HALF),
               lambda measured, predicted: abs(measured - predicted) / HALF, (1, 1), "setup_rising_D_rise")


def test_new_line_reuses_the_midpoints_solved_for_the_choice():
    low_x, high_x = interval(XS, 1)

    def function(x, y):
        return base(x, y) + 1.5 * HALF * bump(x, low_x, high_x)

    table = Table(function)
    grid = grid_of(function)
    refine(grid, table.solve, interval_probe(table.passes, HALF),
           lambda measured, predicted: abs(measured - predicted) / HALF, (1, 1))
    assert len(table.solved) == len(set(table.solved))
    middle = (low_x + high_x) / 2
    assert all((middle, y) in grid.values for y in YS)


# ONE AXIS

@pytest.mark.parametrize("position", [0, 2])
@pytest.mark.parametrize("share, split", [(1.01, True), (0.99, False)])
def test_one_axis_table(position, share, split):
    low, high = interval(XS, position)

    def function(x):
        return 100 + 40 * x + share * HALF * bump(x, low, high)

    table = Table(function)
    grid = Grid([list(XS)], {(x,): function(x) for x in XS})
    record = refine(grid, table.solve, interval_probe(table.passes, HALF),
                    lambda measured, predicted: abs(measured - predicted) / HALF, (2,))
    assert grid.axes[0] == (sorted(XS + [(low + high) / 2]) if split else XS)
    assert sum(not probe.holds for probe in record) == int(split)
    assert grid.table() == [function(x) for x in grid.axes[0]]


def test_probe_costs_one_trial_when_the_upper_one_fails():
    asked = []

    def passes(point, skew):
        asked.append(skew)
        return skew >= 10.0

    probe = interval_probe(passes, HALF)
    assert not probe((0.1, 0.1), 5.0)
    assert asked == [9.0]
    asked.clear()
    assert probe((0.1, 0.1), 8.0)
    assert asked == [12.0, 4.0]
    asked.clear()
    assert not probe((0.1, 0.1), 15.0)
    assert asked == [19.0, 11.0]


def test_grid_without_a_value_fails():
    with pytest.raises(RefineError, match="no value"):
        Grid([[1.0, 2.0], [1.0, 2.0]], {(1.0, 1.0): 0.0, (1.0, 2.0): 0.0, (2.0, 1.0): 0.0})


# MEASURED TABLES

def test_within_half_takes_the_worst_table():
    miss = within_half([(0.025, 1.0), (0.04, 1.0)])
    # first table: 3 off at 100 (half bound 2.5); second: 1.5 off at 10 (half bound 1)
    assert miss(np.array([100.0, 10.0]), np.array([97.0, 11.5])) == pytest.approx(1.5)
    assert miss(np.array([10.0, 100.0]), np.array([11.5, 97.0])) == pytest.approx(max(1.5 / 1.0, 3 / 4.0))


# AT THE CAPS WITHOUT STOPPING

def test_miss_at_the_caps_is_recorded_without_a_line():
    low_x, high_x = interval(XS, 1)

    def function(x, y):
        return base(x, y) + 10 * HALF * bump(x, low_x, high_x)

    table = Table(function)
    grid = grid_of(function)
    record = refine(grid, table.solve, interval_probe(table.passes, HALF),
                    lambda measured, predicted: abs(measured - predicted) / HALF, (0, 0), stop_at_caps=False)
    assert grid.axes == [XS, YS]
    assert len(record) == 9
    missed = [probe for probe in record if not probe.holds]
    assert [probe.point for probe in missed] == [((low_x + high_x) / 2, (YS[i] + YS[i + 1]) / 2) for i in range(3)]
    assert all(probe.line is None and probe.misses == () for probe in missed)
    assert table.solved == []


def test_line_then_a_miss_at_the_cap():
    # two intervals bend past half the bound; the first one probed takes the only line
    def function(x):
        return 100 + 40 * x + 1.5 * HALF * (bump(x, *interval(XS, 0)) + bump(x, *interval(XS, 2)))

    table = Table(function)
    grid = Grid([list(XS)], {(x,): function(x) for x in XS})
    record = refine(grid, table.solve, interval_probe(table.passes, HALF),
                    lambda measured, predicted: abs(measured - predicted) / HALF, (1,), stop_at_caps=False)
    lined = [probe for probe in record if probe.line is not None]
    capped = [probe for probe in record if not probe.holds and probe.line is None]
    assert [probe.line for probe in lined] == [(0, sum(interval(XS, 0)) / 2)]
    assert [probe.point for probe in capped] == [(sum(interval(XS, 2)) / 2,)]
    assert grid.axes[0] == sorted(XS + [sum(interval(XS, 0)) / 2])


# TABLES JUDGED ALONE AT THE CAPS

KEYS = [("Q", "rising_edge", "", "cell_rise"), ("Q", "rising_edge", "", "rise_power")]
TOLERANCES = [(0.025, 1.0), (0.04, 1.0)]


def measured_probe(vectors):
    """A MeasuredProbe that has seen these {point: (measured, predicted)}."""
    probe = MeasuredProbe(lambda point: np.array(vectors[point][0]), within_half(TOLERANCES))
    for point, (_, predicted) in vectors.items():
        probe(point, np.array(predicted))
    return probe


@pytest.mark.parametrize("missing", [0, 1])
def test_only_the_table_that_misses_is_named(missing):
    # 100 has a half bound of 2.5 and 50 one of 2: 3.5 off misses, 1 off holds
    measured = [100.0, 50.0]
    predicted = [101.0, 51.0]
    predicted[missing] = measured[missing] + 3.5
    probe = measured_probe({(0.5,): (measured, predicted)})
    record = [Probe((0.5,), np.array(predicted), False)]
    assert table_misses(KEYS, TOLERANCES, probe, record) == {
        KEYS[missing]: ((0.5,), predicted[missing], measured[missing])}


@pytest.mark.parametrize("value, half", [(10.0, 1.0), (200.0, 5.0)])  # the floor, then the share
@pytest.mark.parametrize("share, named", [(1.01, True), (0.99, False)])
def test_table_miss_just_past_half_the_bound(value, half, share, named):
    measured = [value, 50.0]
    predicted = [value - share * half, 50.0]
    probe = measured_probe({(0.5,): (measured, predicted)})
    found = table_misses(KEYS, TOLERANCES, probe, [Probe((0.5,), np.array(predicted), not named)])
    assert list(found) == ([KEYS[0]] if named else [])


@pytest.mark.parametrize("order", [0, 1])
def test_table_keeps_the_probe_where_it_misses_most(order):
    # the delay misses most at the second probe (3 half bounds), the energy at the first (1.75)
    vectors = {(0.5,): ([10.0, 50.0], [11.5, 53.5]), (1.5,): ([10.0, 50.0], [13.0, 52.5])}
    points = list(vectors)[::-1] if order else list(vectors)
    probe = measured_probe(vectors)
    record = [Probe(point, np.array(vectors[point][1]), False) for point in points]
    assert table_misses(KEYS, TOLERANCES, probe, record) == {
        KEYS[0]: ((1.5,), 13.0, 10.0), KEYS[1]: ((0.5,), 53.5, 50.0)}


def test_probes_that_hold_or_add_a_line_are_not_judged():
    vectors = {(0.5,): ([10.0, 50.0], [20.0, 60.0]), (1.5,): ([10.0, 50.0], [20.0, 60.0])}
    probe = measured_probe(vectors)
    record = [Probe((0.5,), np.array([20.0, 60.0]), False, (0, 0.5)), Probe((1.5,), np.array([20.0, 60.0]), True)]
    assert table_misses(KEYS, TOLERANCES, probe, record) == {}


def test_probe_with_no_vectors_raises():
    probe = measured_probe({})
    with pytest.raises(KeyError):
        table_misses(KEYS, TOLERANCES, probe, [Probe((0.5,), np.array([1.0, 1.0]), False)])


# WHOLE GRID LEFT OUT

def two_tables(x, bends):
    """A straight delay and energy over x, each bent past half its bound in the first interval where asked."""
    shape = bump(x, XS[0], XS[1])
    return np.array([100 + 40 * x + 30 * bends[0] * shape, 50 + 10 * x + 30 * bends[1] * shape])


@pytest.mark.parametrize("bends, left_out", [
    ((0, 0), []),
    ((1, 0), [0]),
    ((0, 1), [1]),
    ((1, 1), [0, 1]),
])
def test_grid_is_left_out_whole_only_when_every_table_misses(tmp_path, bends, left_out):
    context = SimpleNamespace(folder=str(tmp_path), corner="typ_1p20V_25C", cell="sg13g2_sdfbbp_1", cache=None)
    grid = Grid([list(XS)], {(x,): two_tables(x, bends) for x in XS})
    asked = []

    def measure_at(session, point):
        asked.append(point)
        return two_tables(point[0], bends)

    result = refine_measured(context, "refine", None, grid, KEYS, TOLERANCES, measure_at, (0,), "scan tables")
    assert asked == [((XS[i] + XS[i + 1]) / 2,) for i in range(3)]
    if len(left_out) == len(KEYS):
        assert result["axes"] is None and result["values"] is None
        assert result["left_out"].startswith("scan tables: every table misses")
        assert all(" ".join(part for part in key if part) in result["left_out"] for key in KEYS)
        return
    assert "left_out" not in result
    assert result["axes"] == [XS]
    assert result["values"] == [two_tables(x, bends).tolist() for x in XS]
    named = [tuple(key) for key, _ in result.get("left_out_tables", [])]
    assert named == [KEYS[position] for position in left_out]
    if left_out:
        assert result["probes"]["missed_at_caps"] == [[(XS[0] + XS[1]) / 2]]
        reason = result["left_out_tables"][0][1]
        assert reason.startswith(" ".join(part for part in KEYS[left_out[0]] if part) + " at (")
