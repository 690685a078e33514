from dataclasses import dataclass, field

import numpy as np

from plovt.search import along


class RefineError(Exception):
    def __init__(self, message, point=None, predicted=None):
        super().__init__(message)
        self.point, self.predicted = point, predicted


@dataclass
class Probe:
    point: tuple
    predicted: object
    holds: bool
    line: tuple | None = None  # (axis, position) that the miss added
    misses: tuple = ()  # worst midpoint miss of each axis, in half bounds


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


def midpoint_miss(grid, cell, axis, solve, miss):
    """Worst miss, in half bounds, of the straight line at the midpoints of the cell's edges along axis."""
    low, high = cell[axis]
    worst = 0.0
    for corner in grid.corners(cell):
        if corner[axis] != low:
            continue
        point = moved(corner, axis, (low + high) / 2)
        measured = solve_on_line(grid, point, axis, low, high, solve)
        worst = max(worst, miss(measured, interpolations(grid, point, axis, low, high)[0]))
    return worst


def add_line(grid, axis, position, solve):
    """Solves a new line across the whole table and makes it part of the grid."""
    grid_axis = grid.axes[axis]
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


def refine(grid, solve, probe, miss, caps, name="table", stop_at_caps=True):
    """Splits every cell whose centre misses the interpolated value until all hold.

    solve(point, predictions) gives the value at a point, probe(point, predicted) says whether
    the value at the cell's centre lies within half the bound of the interpolated one, and
    miss(measured, predicted) gives a difference in half bounds. A cell that misses is split
    on the axis whose own midpoints miss more (the other one once that axis has its cap of
    lines), by a line solved across the whole table, and the cells that the line makes are
    probed in turn. A miss with every axis at its cap stops the run, or with stop_at_caps
    false is recorded as a probe that holds not and added no line, and the other cells are
    still probed. Returns the probes in the order run.
    """
    inserted = [0] * len(grid.axes)
    record = []
    queue = grid.cells()
    while queue:
        cell = queue.pop(0)
        if not grid.is_cell(cell):
            continue
        point = centre(cell)
        predicted = mean([grid.values[corner] for corner in grid.corners(cell)])
        if probe(point, predicted):
            record.append(Probe(point, predicted, True))
            continue
        if all(inserted[axis] >= caps[axis] for axis in range(len(cell))):
            if not stop_at_caps:
                record.append(Probe(point, predicted, False))
                continue
            where = ", ".join(f"{value:.4g}" for value in point)
            raise RefineError(f"{name}: the centre of the cell at ({where}) misses the interpolated value "
                              f"by more than half the bound, and every axis has its cap of "
                              f"{', '.join(str(cap) for cap in caps)} lines", point, predicted)
        misses = ()
        order = [0]
        if len(cell) > 1:
            misses = tuple(midpoint_miss(grid, cell, axis, solve, miss) for axis in range(len(cell)))
            order = sorted(range(len(cell)), key=lambda axis: (-misses[axis], axis))
        axis = next(axis for axis in order if inserted[axis] < caps[axis])
        position = point[axis]
        add_line(grid, axis, position, solve)
        inserted[axis] += 1
        record.append(Probe(point, predicted, False, (axis, position), misses))
        queue += [candidate for candidate in grid.cells() if position in candidate[axis]]
    return record


def interval_probe(passes, half):
    """A probe by two trials of a pass or fail search at the predicted value plus and minus half."""
    def probe(point, predicted):
        return passes(point, predicted + half) and not passes(point, predicted - half)
    return probe


def within_half(tolerances):
    """miss() for tables of measured values, each with a half bound (share, floor)."""
    def miss(measured, predicted):
        measured, predicted = np.atleast_1d(measured), np.atleast_1d(predicted)
        worst = 0.0
        for value, guess, (share, floor) in zip(measured, predicted, tolerances):
            worst = max(worst, abs(value - guess) / max(share * abs(value), floor))
        return worst
    return miss
