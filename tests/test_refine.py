import copy
import math

import numpy as np
import pytest

from plovt.characterise import Ledger, measured_refinement, measured_result, settle
from plovt.refine import (CellProbe, Grid, RefineError, Refinement, interpolations, interval_probe, table_misses,
                          within_half)
from plovt.search import along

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


def interval(axis, position):
    return (axis[position], axis[position + 1])


def middle(axis, position):
    return sum(interval(axis, position)) / 2


class Table:
    """A made-up constraint: passes from f(point) upwards, counting what it is asked."""

    def __init__(self, function):
        self.function = function
        self.solved = []
        self.predictions = {}

    def solve(self, point, predictions):
        assert predictions
        self.solved.append(point)
        self.predictions[point] = list(predictions)
        return self.function(*point)

    def passes(self, point, skew):
        return skew >= self.function(*point)


def grid_of(function, xs=XS, ys=YS):
    if ys is None:
        return Grid([list(xs)], {(x,): function(x) for x in xs})
    return Grid([list(xs), list(ys)], {(x, y): function(x, y) for x in xs for y in ys})


def refinement_of(function, caps=(3, 3), name="table", xs=XS, ys=YS):
    """A searched table as characterise builds one: the centre is searched only where its probe misses."""
    table = Table(function)
    probe = interval_probe(table.passes, HALF)

    def centre(point, predicted):
        if probe(point, predicted):
            return None, 0.0
        measured = function(*point)
        return measured, abs(measured - predicted) / HALF

    refinement = Refinement(grid_of(function, xs, ys), table.solve, centre,
                            lambda measured, predicted: abs(measured - predicted) / HALF, caps, name)
    refinement.probe()
    return table, refinement


def run_rounds(refinement):
    """Adds the lines asked for, worst first within each axis's cap, until none is asked for."""
    while True:
        left = [cap - inserted for cap, inserted in zip(refinement.caps, refinement.inserted)]
        lines = []
        for axis, position, _ in sorted(refinement.requests(), key=lambda request: -request[2]):
            if left[axis] > 0:
                lines.append((axis, position))
                left[axis] -= 1
        if not lines:
            return
        refinement.add(lines)


def cell_at(x_position, y_position):
    return (interval(XS, x_position), interval(YS, y_position))


# THE RULE

def test_bilinear_table_needs_no_line():
    table, refinement = refinement_of(base)
    assert refinement.requests() == [] and refinement.missing() == []
    summary = refinement.summary()
    assert summary["probes"] == 9 and summary["midpoints"] == 6
    assert len(summary["held"]) == 9 and summary["lines"] == []
    assert refinement.grid.axes == [XS, YS]


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("position", [0, 2])
@pytest.mark.parametrize("share, split", [(1.01, True), (0.99, False)])
def test_centre_miss_just_past_half_asks_for_a_line(axis, position, share, split):
    index = (XS, YS)[axis]
    low, high = interval(index, position)

    def function(x, y):
        return base(x, y) + share * HALF * bump((x, y)[axis], low, high)

    table, refinement = refinement_of(function)
    if not split:
        assert refinement.requests() == []
        return
    (found_axis, position_found, miss), = refinement.requests()
    assert (found_axis, position_found) == (axis, (low + high) / 2)
    assert miss == pytest.approx(share)

    refinement.add([(axis, (low + high) / 2)])
    assert refinement.grid.axes[axis] == sorted(index + [(low + high) / 2])
    assert refinement.grid.axes[1 - axis] == (YS, XS)[axis]
    assert refinement.requests() == []
    assert all(value == function(*point) for point, value in refinement.grid.values.items())


def test_axes_adding_up_at_the_centre_split_the_cell():
    # the axes bend by 0.6 and 0.55 of half the bound at their own midpoints, the centre by 1.15
    low_x, high_x = interval(XS, 1)
    low_y, high_y = interval(YS, 1)

    def function(x, y):
        return base(x, y) + HALF * (0.6 * bump(x, low_x, high_x) + 0.55 * bump(y, low_y, high_y))

    _, refinement = refinement_of(function)
    probe = refinement.probes[cell_at(1, 1)]
    assert [float(midpoint[0]) for midpoint in probe.midpoints] == pytest.approx([0.6, 0.55])
    assert probe.misses()[0] == pytest.approx(1.15)
    assert refinement.requests() == [(0, middle(XS, 1), pytest.approx(1.15))]


@pytest.mark.parametrize("x_share, y_share, axis", [(0.9, 0.5, 0), (0.5, 0.9, 1)])
def test_larger_midpoint_miss_picks_the_axis(x_share, y_share, axis):
    low_x, high_x = interval(XS, 2)
    low_y, high_y = interval(YS, 0)

    def function(x, y):
        return base(x, y) + HALF * (x_share * bump(x, low_x, high_x) + y_share * bump(y, low_y, high_y))

    _, refinement = refinement_of(function)
    probe = refinement.probes[cell_at(2, 0)]
    assert [float(midpoint[0]) for midpoint in probe.midpoints] == pytest.approx([x_share, y_share])
    assert refinement.requests() == [(axis, (middle(XS, 2), middle(YS, 0))[axis], pytest.approx(1.4))]


def test_capped_axis_gives_way_to_the_other():
    # the constrained axis misses more at its midpoints (0.6 against 0.55) but may take no line
    low_x, high_x = interval(XS, 0)
    low_y, high_y = interval(YS, 0)

    def function(x, y):
        return base(x, y) + HALF * (0.6 * bump(x, low_x, high_x) + 0.55 * bump(y, low_y, high_y))

    _, refinement = refinement_of(function, caps=(0, 1))
    assert refinement.requests() == [(1, middle(YS, 0), pytest.approx(1.15))]
    run_rounds(refinement)
    assert refinement.grid.axes == [XS, sorted(YS + [middle(YS, 0)])]


def test_capped_bend_past_half_the_bound_asks_for_no_line_across_it():
    # after its one line the first interval still bends by 2.07 half bounds at each new midpoint,
    # which no line on the free y axis could cure
    def function(x, y):
        return base(x, y) + 10 * HALF * bump(x, *interval(XS, 0))

    _, refinement = refinement_of(function, caps=(1, 1), name="setup_rising_D_rise")
    run_rounds(refinement)
    assert refinement.inserted == [1, 0]
    assert refinement.grid.axes == [sorted(XS + [middle(XS, 0)]), YS]
    assert refinement.requests() == []
    missing = refinement.missing()
    assert len(missing) == 6 and all(at_caps for _, at_caps in missing)
    assert all(float(probe.midpoints[0][0]) == pytest.approx(2.0711, abs=1e-4) for probe, _ in missing)
    assert all(entry["line"] is None and entry["at_caps"] for entry in refinement.summary()["missing"])
    with pytest.raises(RefineError, match=r"setup_rising_D_rise: a line at 0\.1 on axis 0 is past its cap of 1"):
        refinement.add([(0, 0.1)])


@pytest.mark.parametrize("axis", [0, 1])
def test_capped_bend_of_one_and_a_half_half_bounds_gets_no_line_on_the_free_axis(axis):
    index = (XS, YS)[axis]

    def function(x, y):
        return base(x, y) + 1.5 * HALF * bump((x, y)[axis], *interval(index, 1))

    table, refinement = refinement_of(function, caps=(0, 3) if axis == 0 else (3, 0))
    assert refinement.requests() == []
    missing = refinement.missing()
    assert len(missing) == 3 and all(at_caps for _, at_caps in missing)
    assert all(float(probe.midpoints[axis][0]) == pytest.approx(1.5) for probe, _ in missing)
    assert all(entry["line"] is None for entry in refinement.summary()["missing"])
    solved = len(table.solved)
    run_rounds(refinement)
    assert refinement.inserted == [0, 0] and len(table.solved) == solved


@pytest.mark.parametrize("axis", [0, 1])
def test_capped_midpoint_inside_half_the_bound_gives_way_and_the_cell_holds(axis):
    # the capped axis bends by 0.7 at its midpoint and the free one by 0.6, 1.3 together
    shares = (0.7, 0.6) if axis == 0 else (0.6, 0.7)

    def function(x, y):
        return base(x, y) + HALF * (shares[0] * bump(x, *interval(XS, 0)) + shares[1] * bump(y, *interval(YS, 0)))

    _, refinement = refinement_of(function, caps=(0, 1) if axis == 0 else (1, 0))
    probe = refinement.probes[cell_at(0, 0)]
    assert [float(midpoint[0]) for midpoint in probe.midpoints] == pytest.approx(shares)
    free = 1 - axis
    position = (middle(XS, 0), middle(YS, 0))[free]
    assert refinement.requests() == [(free, position, pytest.approx(1.3))]
    assert refinement.line_for(probe) == [free, position]
    refinement.add([(free, position)])
    assert refinement.missing() == [] and refinement.requests() == []


@pytest.mark.xfail(strict=True, reason="product bug: axis_for weighs the capped axis only where its midpoint "
                                       "misses more, so a capped bend of 1.1 half bounds under a free one of 1.5 "
                                       "gets a line on the free axis, after which every cell of the table still "
                                       "misses")
@pytest.mark.parametrize("axis", [0, 1])
def test_capped_bend_past_half_the_bound_under_a_larger_free_bend_asks_for_no_line(axis):
    # one interval on the capped axis, so no other cell asks for the line on the free axis
    shares = (1.1, 1.5) if axis == 0 else (1.5, 1.1)

    def function(x, y):
        return base(x, y) + HALF * (shares[0] * bump(x, *interval(XS, 0)) + shares[1] * bump(y, *interval(YS, 0)))

    xs, ys = (XS[:2], YS) if axis == 0 else (XS, YS[:2])
    _, refinement = refinement_of(function, caps=(0, 3) if axis == 0 else (3, 0), xs=xs, ys=ys)
    probe = refinement.probes[cell_at(0, 0)]
    assert [float(midpoint[0]) for midpoint in probe.midpoints] == pytest.approx(shares)
    assert len(refinement.missing()) == 3
    assert refinement.requests() == []


def made_up_probe(x_misses, y_misses, centre=None):
    """A probe of the first cell with the given midpoint misses, one per table, in half bounds."""
    count = len(x_misses)
    cell = cell_at(0, 0)
    return CellProbe(cell, tuple(sum(pair) / 2 for pair in cell), None, None,
                     np.zeros(count) if centre is None else np.array(centre, dtype=float),
                     (np.array(x_misses, dtype=float), np.array(y_misses, dtype=float)))


JUST_PAST_ONE = float(np.nextafter(1.0, 2.0))


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("capped, gives_way", [(1.0, True), (JUST_PAST_ONE, False), (1.01, False)])
def test_capped_midpoint_at_half_the_bound_is_the_limit(axis, capped, gives_way):
    _, refinement = refinement_of(base, caps=(0, 3) if axis == 0 else (3, 0))
    pair = (capped, 0.5) if axis == 0 else (0.5, capped)
    probe = made_up_probe([pair[0]], [pair[1]])
    assert probe.splits()
    assert refinement.axis_for(probe) == (1 - axis if gives_way else None)


@pytest.mark.parametrize("order", [0, 1])
def test_capped_midpoint_is_the_worst_of_the_failing_tables(order):
    # both tables fail: the first by 0.9 on x and 0.3 on y, the second by 1.2 on x alone
    x_misses, y_misses = [0.9, 1.2], [0.3, 0.0]
    if order:
        x_misses, y_misses = x_misses[::-1], y_misses[::-1]
    _, refinement = refinement_of(base, caps=(0, 3))
    probe = made_up_probe(x_misses, y_misses)
    assert probe.misses().tolist() == pytest.approx([1.2, 1.2])
    assert refinement.axis_for(probe) is None


def test_miss_with_no_line_allowed_solves_the_midpoints_alone():
    def function(x, y):
        return base(x, y) + 10 * HALF * bump(x, *interval(XS, 1))

    table, refinement = refinement_of(function, caps=(0, 0))
    assert refinement.requests() == []
    assert [(probe.cell, at_caps) for probe, at_caps in refinement.missing()] == [(cell_at(1, j), True)
                                                                                 for j in range(3)]
    assert sorted(table.solved) == sorted([(middle(XS, i), YS[0]) for i in range(3)]
                                          + [(XS[0], middle(YS, j)) for j in range(3)])
    assert refinement.grid.axes == [XS, YS]


def test_new_line_reuses_the_midpoint_solved_for_the_choice():
    low_x, high_x = interval(XS, 1)

    def function(x, y):
        return base(x, y) + 1.5 * HALF * bump(x, low_x, high_x)

    table, refinement = refinement_of(function, caps=(1, 1))
    assert (middle(XS, 1), YS[0]) in table.solved
    run_rounds(refinement)
    assert len(table.solved) == len(set(table.solved))
    assert all((middle(XS, 1), y) in refinement.grid.values for y in YS)


def test_cell_that_took_its_line_is_judged_no_more():
    def function(x, y):
        return base(x, y) + 1.5 * HALF * bump(x, *interval(XS, 2))

    _, refinement = refinement_of(function)
    assert {probe.cell for probe, _ in refinement.missing()} == {cell_at(2, j) for j in range(3)}
    run_rounds(refinement)
    assert refinement.missing() == []
    summary = refinement.summary()
    assert summary["probes"] == 9 + 6
    assert summary["lines"] == [{"axis": 0, "position": middle(XS, 2)}]
    assert len(summary["held"]) == 6 + 6


@pytest.mark.parametrize("high_first", [True, False])
def test_line_keeps_the_largest_miss_of_the_cells_asking(high_first):
    # two cells of one column ask for the same line, by 3.5 and by 2.5 half bounds at their centres;
    # the bend of 0.5 along the first line puts both lines on x
    shares = (3.0, 2.0) if high_first else (2.0, 3.0)

    def function(x, y):
        bend = 0.5 + shares[0] * bump(y, *interval(YS, 1)) + shares[1] * bump(y, *interval(YS, 2))
        return base(x, y) + HALF * bump(x, *interval(XS, 1)) * bend

    _, refinement = refinement_of(function)
    assert refinement.requests() == [(0, middle(XS, 1), pytest.approx(3.5))]


@pytest.mark.parametrize("order", [0, 1])
def test_failing_table_alone_picks_the_axis(order):
    # in half bounds of the 1.0 floor: the delay bends by 0.6 on x and 0.5 on y, so it misses;
    # the energy bends by 0.9 on y alone and holds, so the line goes on x
    tolerances = [(0.025, 1.0), (0.04, 1.0)]

    def vector(x, y):
        delay = 10 + 3 * x + 5 * y + 2 * x * y + 0.6 * bump(x, *interval(XS, 0)) + 0.5 * bump(y, *interval(YS, 0))
        energy = 5 + 2 * x + 7 * y + x * y + 0.9 * bump(y, *interval(YS, 0))
        found = np.array([delay, energy])
        return found[::-1] if order else found

    bounds = tolerances[::-1] if order else tolerances
    grid = grid_of(vector)
    miss = table_misses(bounds)
    refinement = Refinement(grid, lambda point, guesses: vector(*point),
                            lambda point, predicted: (vector(*point), miss(vector(*point), predicted)), miss, (3, 3))
    refinement.probe()
    probe = refinement.probes[cell_at(0, 0)]
    delay, energy = (1, 0) if order else (0, 1)
    assert probe.misses()[delay] > 1 and probe.misses()[energy] < 1
    assert probe.midpoints[1][energy] > probe.midpoints[0][delay]
    assert refinement.line_for(probe) == [0, middle(XS, 0)]


# OPPOSITE BENDS

def test_opposite_bends_ask_for_a_line_the_centre_would_not():
    # +12 ps along x and -9 ps along y in the first cell, each confined to its row or column of cells
    def function(x, y):
        return (base(x, y) + 12.0 * bump(x, *interval(XS, 0)) * (y <= YS[1])
                - 9.0 * bump(y, *interval(YS, 0)) * (x <= XS[1]))

    _, refinement = refinement_of(function)
    first = refinement.probes[cell_at(0, 0)]
    assert abs(function(*first.point) - first.predicted) / HALF == pytest.approx(0.75)
    assert first.measured is None and first.centre[0] == 0.0
    assert all(probe.centre[0] == 0.0 for probe in refinement.probes.values())
    assert [float(midpoint[0]) for midpoint in first.midpoints] == pytest.approx([3.0, 2.25])
    assert first.splits()
    assert refinement.line_for(first) == [0, middle(XS, 0)]
    assert (0, middle(XS, 0), pytest.approx(5.25)) in refinement.requests()


def test_centre_miss_alone_asks_for_a_line():
    # a bend of 6 ps at the centre that vanishes on both first lines
    def function(x, y):
        return base(x, y) + 6.0 * bump(x, *interval(XS, 1)) * bump(y, *interval(YS, 1))

    _, refinement = refinement_of(function)
    probe = refinement.probes[cell_at(1, 1)]
    assert [float(midpoint[0]) for midpoint in probe.midpoints] == [0.0, 0.0]
    assert probe.measured == function(*probe.point)
    assert probe.centre[0] == pytest.approx(1.5)
    assert refinement.requests() == [(0, middle(XS, 1), pytest.approx(1.5))]


# ONE AXIS

@pytest.mark.parametrize("position", [0, 2])
@pytest.mark.parametrize("share, split", [(1.01, True), (0.99, False)])
def test_one_axis_table(position, share, split):
    low, high = interval(XS, position)

    def function(x):
        return 100 + 40 * x + share * HALF * bump(x, low, high)

    _, refinement = refinement_of(function, caps=(2,), ys=None)
    assert refinement.summary()["midpoints"] == 0
    assert refinement.requests() == ([(0, (low + high) / 2, pytest.approx(share))] if split else [])
    run_rounds(refinement)
    assert refinement.grid.axes[0] == (sorted(XS + [(low + high) / 2]) if split else XS)
    assert refinement.grid.table() == [function(x) for x in refinement.grid.axes[0]]


def test_line_then_a_miss_at_the_cap():
    # two intervals bend past half the bound; the cap lets one of them have its line
    def function(x):
        return 100 + 40 * x + 1.5 * HALF * (bump(x, *interval(XS, 0)) + bump(x, *interval(XS, 2)))

    _, refinement = refinement_of(function, caps=(1,), ys=None)
    assert refinement.requests() == [(0, middle(XS, 0), pytest.approx(1.5)), (0, middle(XS, 2), pytest.approx(1.5))]
    refinement.add([(0, middle(XS, 0))])
    assert refinement.requests() == []
    (probe, at_caps), = refinement.missing()
    assert probe.point == (middle(XS, 2),) and at_caps
    with pytest.raises(RefineError, match="past its cap of 1"):
        refinement.add([(0, middle(XS, 2))])


# INTERPOLATION

@pytest.mark.parametrize("axis", [0, 1])
def test_line_interpolation_in_the_last_interval(axis):
    # off the grid on the axis interpolated, on the second line of the other
    low, high = interval((XS, YS)[axis], 2)
    point = tuple(1.9 if k == axis else (YS, XS)[axis][1] for k in range(2))
    ends = [base(*(end if k == axis else point[k] for k in range(2))) for end in (low, high)]
    straight, rooted = interpolations(grid_of(base), point, axis, low, high)
    share = (point[axis] - low) / (high - low)
    assert straight == pytest.approx(ends[0] + share * (ends[1] - ends[0]))
    assert rooted == pytest.approx(along(low, ends[0], high, ends[1], point[axis]))
    assert rooted != pytest.approx(straight)


def test_new_line_guess_carries_its_neighbour_miss():
    # the bend is the same on every line of y, so the straight guess plus the miss of the point
    # solved before it on the new line is exact
    def function(x, y):
        return base(x, y) + 1.5 * HALF * bump(x, *interval(XS, 2))

    table, refinement = refinement_of(function)
    run_rounds(refinement)
    position = middle(XS, 2)
    for y in YS[1:]:
        straight, rooted = table.predictions[(position, y)]
        assert straight == pytest.approx(function(position, y))
        assert straight != pytest.approx(base(position, y))
        assert rooted != pytest.approx(straight)


def test_last_cell_predicts_its_corners_mean():
    table, refinement = refinement_of(base)
    probe = refinement.probes[cell_at(2, 2)]
    corners = [base(x, y) for x in interval(XS, 2) for y in interval(YS, 2)]
    assert len(set(corners)) == 4
    assert probe.point == (middle(XS, 2), middle(YS, 2))
    assert probe.predicted == pytest.approx(sum(corners) / 4)
    assert probe.predicted == pytest.approx(base(*probe.point))


# PROBE AND INPUTS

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


def test_caps_for_another_number_of_axes_fail():
    with pytest.raises(RefineError, match="1 caps for 2 axes"):
        Refinement(grid_of(base), None, None, None, (3,), "table")


def test_line_already_in_the_grid_fails():
    _, refinement = refinement_of(base)
    with pytest.raises(RefineError, match="already in the grid"):
        refinement.add([(1, YS[1])])


# MEASURED TABLES

KEYS = [("Q", "rising_edge", "", "cell_rise"), ("Q", "rising_edge", "", "rise_power")]
TOLERANCES = [(0.025, 1.0), (0.04, 1.0)]


def test_within_half_takes_the_worst_table():
    miss = within_half([(0.025, 1.0), (0.04, 1.0)])
    # first table: 3 off at 100 (half bound 2.5); second: 1.5 off at 10 (half bound 1)
    assert miss(np.array([100.0, 10.0]), np.array([97.0, 11.5])) == pytest.approx(1.5)
    assert miss(np.array([10.0, 100.0]), np.array([11.5, 97.0])) == pytest.approx(max(1.5 / 1.0, 3 / 4.0))


@pytest.mark.parametrize("order", [0, 1])
def test_table_misses_judges_each_table_in_its_own_bound(order):
    # 3 off at 100 is 1.2 half bounds of 2.5; 1.5 off at 10 is 1.5 half bounds of the 1.0 floor
    measured, predicted, bounds = [100.0, 10.0], [97.0, 11.5], TOLERANCES
    if order:
        measured, predicted, bounds = measured[::-1], predicted[::-1], bounds[::-1]
    found = table_misses(bounds)(np.array(measured), np.array(predicted))
    assert found.tolist() == pytest.approx([1.2, 1.5][::-1] if order else [1.2, 1.5])


@pytest.mark.parametrize("value, half", [(10.0, 1.0), (200.0, 5.0)])  # the floor, then the share
@pytest.mark.parametrize("share", [1.01, 0.99])
def test_table_miss_just_past_half_the_bound(value, half, share):
    found = table_misses(TOLERANCES)(np.array([value, 50.0]), np.array([value - share * half, 50.0]))
    assert found.tolist() == pytest.approx([share, 0.0])
    assert bool(found[0] > 1) is (share > 1)


def test_unjudged_table_never_misses():
    found = table_misses(TOLERANCES, [True, False])(np.array([100.0, 50.0]), np.array([110.0, 90.0]))
    assert found.tolist() == pytest.approx([4.0, 0.0])


@pytest.mark.parametrize("measured, predicted", [([100.0], [100.0, 50.0]), ([100.0, 50.0], [100.0])])
def test_table_misses_of_another_length_fail(measured, predicted):
    with pytest.raises(RefineError, match="for 2 tables"):
        table_misses(TOLERANCES)(np.array(measured), np.array(predicted))


def test_judged_marks_of_another_length_fail():
    with pytest.raises(RefineError):
        table_misses(TOLERANCES, [True])(np.array([100.0, 50.0]), np.array([110.0, 90.0]))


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
def test_grid_is_left_out_whole_only_when_every_table_misses(bends, left_out):
    grid = Grid([list(XS)], {(x,): two_tables(x, bends) for x in XS})
    asked = []

    def measure_at(point):
        asked.append(point)
        return two_tables(point[0], bends)

    refinement = measured_refinement(grid, TOLERANCES, measure_at, (0,), "scan tables")
    refinement.probe()
    assert asked == [(middle(XS, i),) for i in range(3)]
    output = measured_result(grid, KEYS, refinement, {})
    settle("sg13g2_sdfbbp_1/typ_1p20V_25C/refine_delay_CLK", output, Ledger())
    if len(left_out) == len(KEYS):
        assert output["axes"] is None and output["values"] is None
        assert output["left_out"].startswith("sg13g2_sdfbbp_1 delay_CLK: every table misses")
        assert all(" ".join(part for part in key if part) in output["left_out"] for key in KEYS)
        return
    assert "left_out" not in output
    assert output["axes"] == [XS]
    assert output["values"] == [two_tables(x, bends).tolist() for x in XS]
    named = [tuple(key) for key, _ in output.get("left_out_tables", [])]
    assert named == [KEYS[position] for position in left_out]
    if left_out:
        assert [entry["point"] for entry in output["refinement"]["missing"]] == [[middle(XS, 0)]]
        reason = output["left_out_tables"][0][1]
        assert reason.startswith(" ".join(part for part in KEYS[left_out[0]] if part) + " at (")
        assert reason.endswith("past half the bound with every axis at its cap")


# CONDITIONS THE CENSUS LEFT OUT

PASSIVE_JOB = "sg13g2_sdfbbp_1/typ_1p20V_25C/refine_passive_SET_B"
KEPT_STATE = (("CLK", 0), ("D", 0), ("RESET_B", 1), ("Q", 1))
DROPPED_STATE = (("CLK", 1), ("D", 1), ("RESET_B", 1), ("Q", 1))


def passive_keys(dropped_first):
    states = [DROPPED_STATE, KEPT_STATE] if dropped_first else [KEPT_STATE, DROPPED_STATE]
    return [(state, edge) for state in states for edge in ("rise", "fall")]


def passive_tables(x, keys, bends):
    """Energies over the slew, straight but for a bend of 30 in the first interval of each key in bends."""
    shape = bump(x, XS[0], XS[1])
    return np.array([50 + 10 * x + 2 * number + 30 * bends.get(key, 0) * shape for number, key in enumerate(keys)])


def passive_refinement(keys, bends, judged=None, caps=(0,)):
    def measure_at(point):
        return passive_tables(point[0], keys, bends)

    grid = Grid([list(XS)], {(x,): measure_at((x,)) for x in XS})
    refinement = measured_refinement(grid, [(0.04, 1.0)] * len(keys), measure_at, caps, "passive power of SET_B",
                                     judged)
    refinement.probe()
    return refinement


def passive_result(keys, bends):
    judged = [key[0] != DROPPED_STATE for key in keys]
    refinement = passive_refinement(keys, bends, judged)
    return measured_result(refinement.grid, keys, refinement, {}, unjudged=judged.count(False))


@pytest.mark.parametrize("dropped_first", [True, False])
def test_unjudged_table_that_bends_asks_for_no_line(dropped_first):
    # the dropped condition bends by 30 in the first interval, some 9 half bounds; the kept one is straight
    keys = passive_keys(dropped_first)
    bends = {key: 1 for key in keys if key[0] == DROPPED_STATE}
    refinement = passive_refinement(keys, bends, [key[0] != DROPPED_STATE for key in keys], (1,))
    assert refinement.requests() == [] and refinement.missing() == []
    assert all(float(np.max(probe.misses())) == 0.0 for probe in refinement.current())

    # the same grid with every table judged asks for the line
    first = 0 if dropped_first else 2
    assert passive_refinement(keys, bends, caps=(1,)).requests() == [
        (0, middle(XS, 0), pytest.approx(30 / (0.04 * (82.6 + 2 * first))))]


@pytest.mark.parametrize("dropped_first", [True, False])
@pytest.mark.parametrize("bent", [{KEPT_STATE}, {KEPT_STATE, DROPPED_STATE}])
def test_grid_whose_every_judged_table_misses_is_left_out_whole(dropped_first, bent):
    keys = passive_keys(dropped_first)
    output = passive_result(keys, {key: 1 for key in keys if key[0] in bent})
    assert output["unjudged"] == 2
    settle(PASSIVE_JOB, output, Ledger())
    assert output["left_out"].startswith("sg13g2_sdfbbp_1 passive_SET_B: every table misses; ")
    assert output["axes"] is None and output["values"] is None
    assert output["left_out"].count("past half the bound with every axis at its cap") == 2
    assert str(DROPPED_STATE) not in output["left_out"]
    assert "left_out_tables" not in output


@pytest.mark.parametrize("dropped_first", [True, False])
@pytest.mark.parametrize("held", ["rise", "fall"])
def test_grid_with_one_judged_table_in_is_kept(dropped_first, held):
    keys = passive_keys(dropped_first)
    missed = (KEPT_STATE, "fall" if held == "rise" else "rise")
    output = passive_result(keys, {key: 1 for key in keys if key[0] == DROPPED_STATE or key == missed})
    settle(PASSIVE_JOB, output, Ledger())
    assert "left_out" not in output
    assert output["axes"] == [XS]
    assert [tuple(key) for key, _ in output["left_out_tables"]] == [missed]


@pytest.mark.parametrize("dropped_first", [True, False])
def test_grid_with_no_judged_table_missing_is_left_alone(dropped_first):
    keys = passive_keys(dropped_first)
    output = passive_result(keys, {key: 1 for key in keys if key[0] == DROPPED_STATE})
    before = copy.deepcopy(output)
    settle(PASSIVE_JOB, output, Ledger())
    assert output == before
