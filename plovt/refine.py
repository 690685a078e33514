from dataclasses import dataclass, field

import numpy as np

from plovt.search import along


class RefineError(Exception):
    def __init__(self, message, point=None, predicted=None):
        super().__init__(message)
        self.point, self.predicted = point, predicted


@dataclass
class Grid:
    """A table that grows by whole lines. Values may be numbers or arrays of several tables."""
    axes: list  # one or two sorted lists
    values: dict  # point tuple -> value
    extra: dict = field(default_factory=dict)  # solved points off the grid lines

    def __post_init__(self):
        self.axes = [sorted(axis) for axis in self.axes]
        for point in self.points():
            if point not in self.values:
                raise RefineError(f"grid point {point} has no value")

    def points(self):
        if len(self.axes) == 1:
            return [(x,) for x in self.axes[0]]
        return [(x, y) for x in self.axes[0] for y in self.axes[1]]

    def cells(self):
        pairs = [list(zip(axis, axis[1:])) for axis in self.axes]
        if len(self.axes) == 1:
            return [(pair,) for pair in pairs[0]]
        return [(xs, ys) for xs in pairs[0] for ys in pairs[1]]

    def is_cell(self, cell):
        for axis, (low, high) in zip(self.axes, cell):
            if low not in axis or high not in axis or axis.index(high) != axis.index(low) + 1:
                return False
        return True

    def corners(self, cell):
        if len(cell) == 1:
            return [(x,) for x in cell[0]]
        return [(x, y) for x in cell[0] for y in cell[1]]

    def table(self):
        """Values as a list (one axis) or a list of rows (two axes), the first axis down."""
        if len(self.axes) == 1:
            return [self.values[(x,)] for x in self.axes[0]]
        return [[self.values[(x, y)] for y in self.axes[1]] for x in self.axes[0]]

    def known(self, point):
        if point in self.values:
            return self.values[point]
        return self.extra.get(point)


def centre(cell):
    return tuple((low + high) / 2 for low, high in cell)


def mean(values):
    return sum(values) / len(values)


def moved(point, axis, value):
    """The point with its coordinate on axis set to value."""
    return tuple(value if k == axis else coordinate for k, coordinate in enumerate(point))


def predictions(low_x, low, high_x, high, x):
    """Straight interpolation between two points, and the same in the square root of the axis."""
    share = (x - low_x) / (high_x - low_x)
    straight = low + (high - low) * share
    if low_x <= 0:
        return [straight]
    return [straight, along(low_x, low, high_x, high, x)]


def interpolations(grid, point, axis, low, high):
    """predictions() at point between its neighbours at low and high along axis."""
    return predictions(low, grid.values[moved(point, axis, low)], high, grid.values[moved(point, axis, high)],
                       point[axis])


def solve_on_line(grid, point, axis, low, high, solve):
    """Value at point, which lies between low and high along axis; reuses a point solved before.

    The interpolations between low and high are the predictions. Where a point of the same line
    is already solved, its own miss from the same interpolations is added to each, because a
    curve that bends at one point of a line bends nearly as much at the next.
    """
    found = grid.known(point)
    if found is not None:
        return found
    guesses = interpolations(grid, point, axis, low, high)
    solved = [candidate for candidate in [*grid.values, *grid.extra]
              if candidate != point and candidate[axis] == point[axis]
              and all(moved(candidate, axis, end) in grid.values for end in (low, high))]
    if solved:
        nearest = min(solved, key=lambda candidate: sum(abs(a - b) for a, b in zip(candidate, point)))
        misses = [grid.known(nearest) - guess for guess in interpolations(grid, nearest, axis, low, high)]
        guesses = [guess + miss for guess, miss in zip(guesses, misses)]
    value = solve(point, guesses)
    grid.extra[point] = value
    return value


def add_line(grid, axis, position, solve):
    """Solves a new line across the whole table and makes it part of the grid."""
    grid_axis = grid.axes[axis]
    if position in grid_axis:
        raise RefineError(f"a line at {position:.4g} on axis {axis} is already in the grid")
    high = min(value for value in grid_axis if value > position)
    low = max(value for value in grid_axis if value < position)
    for start in grid.points():
        if start[axis] != grid_axis[0]:
            continue
        point = moved(start, axis, position)
        grid.values[point] = solve_on_line(grid, point, axis, low, high, solve)
        grid.extra.pop(point, None)
    grid_axis.append(position)
    grid_axis.sort()


@dataclass
class CellProbe:
    """What the probes of one grid cell found, each miss in half bounds, one per table of the grid."""
    cell: tuple
    point: tuple  # the cell's centre
    predicted: object  # bilinear value there
    measured: object  # value there, None where a pass or fail probe held and gave no figure
    centre: np.ndarray  # misses at the centre, zero where the probe held
    midpoints: tuple = ()  # misses of the axis midpoints of the cell, on the first line of the other axis

    def misses(self):
        """Per table, the centre's miss or the sum of the two midpoints' misses, whichever is larger."""
        if not self.midpoints:
            return self.centre
        return np.maximum(self.centre, self.midpoints[0] + self.midpoints[1])

    def splits(self):
        return bool(np.any(self.misses() > 1))


class Refinement:
    """A grid that is probed cell by cell and grows by the lines that its misses ask for.

    solve(point, predictions) gives the value at a point, centre(point, predicted) gives
    (measured or None, misses) at a cell's centre, and miss(measured, predicted) the misses of
    a value, both in half bounds and one per table. Every interval of each axis is also solved at
    its midpoint on the first line of the other axis, where the bends are largest, because two
    axes that bend in opposite senses can cancel at the centre. A cell asks for a line where its
    centre misses or where its two midpoints' misses add up past half the bound. The line goes on
    the axis whose midpoint misses more, or on the other once that axis has its cap, through the
    cell's centre. Rounds of lines are given from outside, so the same calls in the same order
    replay a grid from the cache.
    """

    def __init__(self, grid, solve, centre, miss, caps, name="table"):
        self.grid, self.solve, self.centre, self.miss = grid, solve, centre, miss
        self.caps, self.name = tuple(caps), name
        if len(self.caps) != len(grid.axes):
            raise RefineError(f"{name}: {len(self.caps)} caps for {len(grid.axes)} axes")
        self.inserted = [0] * len(grid.axes)
        self.lines = []  # (axis, position) in the order added
        self.probes = {}  # cell -> CellProbe
        self.midpoint_misses = {}  # (axis, low, high) -> misses
        self.order = []  # cells in the order probed

    def midpoint(self, axis, low, high):
        key = (axis, low, high)
        if key not in self.midpoint_misses:
            other = 1 - axis
            start = tuple(low if k == axis else self.grid.axes[other][0] for k in range(2))
            point = moved(start, axis, (low + high) / 2)
            measured = solve_on_line(self.grid, point, axis, low, high, self.solve)
            straight = interpolations(self.grid, point, axis, low, high)[0]
            self.midpoint_misses[key] = np.atleast_1d(np.asarray(self.miss(measured, straight), dtype=float))
        return self.midpoint_misses[key]

    def probe(self):
        """Probes every cell of the grid not probed before, in grid order."""
        for cell in self.grid.cells():
            if cell in self.probes:
                continue
            point = centre(cell)
            predicted = mean([self.grid.values[corner] for corner in self.grid.corners(cell)])
            midpoints = ()
            if len(cell) == 2:
                midpoints = tuple(self.midpoint(axis, *cell[axis]) for axis in range(2))
            measured, misses = self.centre(point, predicted)
            self.probes[cell] = CellProbe(cell, point, predicted, measured,
                                          np.atleast_1d(np.asarray(misses, dtype=float)), midpoints)
            self.order.append(cell)

    def add(self, lines):
        """Solves each (axis, position) line across the table, then probes the new cells."""
        for axis, position in lines:
            if self.inserted[axis] >= self.caps[axis]:
                raise RefineError(f"{self.name}: a line at {position:.4g} on axis {axis} is past its cap "
                                  f"of {self.caps[axis]}")
            add_line(self.grid, axis, position, self.solve)
            self.inserted[axis] += 1
            self.lines.append((axis, position))
        self.probe()

    def current(self):
        return [self.probes[cell] for cell in self.grid.cells()]

    def axis_for(self, probe):
        """Axis that a split of the cell goes on, or None where no line can cure it within the caps.

        The cell goes to the other axis only while the capped axis's own midpoint misses by at
        most half the bound, because a capped bend past it is never cured by lines across it.
        """
        if not probe.midpoints:
            return 0 if self.inserted[0] < self.caps[0] else None
        failing = probe.misses() > 1
        worst = [float(np.max(midpoint[failing])) for midpoint in probe.midpoints]
        first, second = sorted(range(2), key=lambda axis: (-worst[axis], axis))
        if self.inserted[first] < self.caps[first]:
            return first
        if self.inserted[second] < self.caps[second] and worst[first] <= 1:
            return second
        return None

    def line_for(self, probe):
        axis = self.axis_for(probe)
        return None if axis is None else [axis, probe.point[axis]]

    def requests(self):
        """[(axis, position, miss)]: the lines that the cells which miss ask for, the largest miss of each."""
        found = {}
        for probe in self.current():
            if not probe.splits():
                continue
            axis = self.axis_for(probe)
            if axis is None:
                continue
            key = (axis, probe.point[axis])
            found[key] = max(found.get(key, 0.0), float(np.max(probe.misses())))
        return [(axis, position, miss) for (axis, position), miss in sorted(found.items())]

    def missing(self):
        """Cells of the grid that still miss, each with whether every axis has its cap."""
        return [(probe, self.axis_for(probe) is None) for probe in self.current() if probe.splits()]

    def summary(self):
        """The run record's view: probes that held, lines added, cells that still miss."""
        held = [probe for probe in (self.probes[cell] for cell in self.order) if not probe.splits()]
        return {
            "probes": len(self.order),
            "midpoints": len(self.midpoint_misses),
            "held": [list(probe.point) for probe in held],
            "held_misses": [round(float(np.max(probe.misses())), 3) for probe in held],
            "lines": [{"axis": axis, "position": position} for axis, position in self.lines],
            "requests": [{"axis": axis, "position": position, "miss": round(miss, 4)}
                         for axis, position, miss in self.requests()],
            "inserted": list(self.inserted),
            "missing": [{"point": list(probe.point), "misses": [round(float(value), 4) for value in probe.misses()],
                         "at_caps": at_caps, "line": self.line_for(probe)} for probe, at_caps in self.missing()],
        }


def interval_probe(passes, half):
    """A probe by two trials of a pass or fail search at the predicted value plus and minus half."""
    def probe(point, predicted):
        return passes(point, predicted + half) and not passes(point, predicted - half)
    return probe


def table_misses(tolerances, judged=None):
    """miss() for grids of several measured tables: each table's miss in its own half bound (share, floor).

    A table that judged marks False is measured but never asks for a line, so its miss is zero.
    """
    judged = [True] * len(tolerances) if judged is None else list(judged)
    if len(judged) != len(tolerances):
        raise RefineError(f"{len(judged)} judged marks for {len(tolerances)} tables")

    def miss(measured, predicted):
        measured, predicted = np.atleast_1d(measured), np.atleast_1d(predicted)
        if len(measured) != len(tolerances) or len(predicted) != len(tolerances):
            raise RefineError(f"{len(measured)} measured and {len(predicted)} predicted values "
                              f"for {len(tolerances)} tables")
        return np.array([abs(value - guess) / max(share * abs(value), floor) if keep else 0.0
                         for value, guess, (share, floor), keep in zip(measured, predicted, tolerances, judged)])
    return miss


def within_half(tolerances):
    """miss() for tables of measured values, each with a half bound (share, floor)."""
    def miss(measured, predicted):
        measured, predicted = np.atleast_1d(measured), np.atleast_1d(predicted)
        worst = 0.0
        for value, guess, (share, floor) in zip(measured, predicted, tolerances):
            worst = max(worst, abs(value - guess) / max(share * abs(value), floor))
        return worst
    return miss
