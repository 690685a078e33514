import numpy as np
import pytest

from plovt import measure, unseen
from plovt.measure import MeasureError

ROWS = [1.0, 2.0, 4.0]
COLUMNS = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 3.5],
          [4.0, 5.5, 6.0],
          [7.0, 8.0, 10.0]]
TABLE = {"index": [ROWS, COLUMNS], "values": VALUES}
LINE = {"index": [ROWS], "values": [3.0, 5.0, 11.0]}


# NEAREST GRID VALUE

@pytest.mark.parametrize("point, expected", [
    ((2.9, 12.0), 4.0),
    ((3.1, 12.0), 7.0),
    ((1.2, 29.0), 2.0),
    ((1.2, 31.0), 3.5),
    ((3.1, 31.0), 10.0),
    ((0.5, 50.0), 3.5),
])
def test_grid_only(point, expected):
    assert unseen.grid_only(TABLE, point) == expected


@pytest.mark.parametrize("point, expected", [((1.4,), 3.0), ((2.9,), 5.0), ((3.1,), 11.0), ((5.0,), 11.0)])
def test_grid_only_line(point, expected):
    assert unseen.grid_only(LINE, point) == expected


@pytest.mark.parametrize("value, expected", [(2.9, 1), (3.1, 2), (1.49, 0), (1.51, 1)])
def test_nearest(value, expected):
    assert unseen.nearest(ROWS, value) == expected


# INTERPOLATION

def by_hand(x, y):
    i = 0 if x < ROWS[1] else 1
    j = 0 if y < COLUMNS[1] else 1
    dx = (x - ROWS[i]) / (ROWS[i + 1] - ROWS[i])
    dy = (y - COLUMNS[j]) / (COLUMNS[j + 1] - COLUMNS[j])
    low = VALUES[i][j] * (1 - dy) + VALUES[i][j + 1] * dy
    high = VALUES[i + 1][j] * (1 - dy) + VALUES[i + 1][j + 1] * dy
    return low * (1 - dx) + high * dx


@pytest.mark.parametrize("point", [(1.3, 17.0), (3.2, 33.0), (1.7, 35.0), (3.6, 12.0)])
def test_interpolated(point):
    value = unseen.interpolated(TABLE, point)
    assert value == measure.lookup(ROWS, COLUMNS, VALUES, *point)
    assert value == pytest.approx(by_hand(*point), rel=1e-12)
    assert value != unseen.grid_only(TABLE, point)


def test_interpolated_last_interval():
    assert unseen.interpolated(TABLE, (3.2, 33.0)) == pytest.approx(7.91, rel=1e-12)


@pytest.mark.parametrize("x, expected", [(1.25, 3.5), (3.2, 8.6)])
def test_interpolated_line(x, expected):
    value = unseen.interpolated(LINE, (x,))
    assert value == measure.lookup1(ROWS, LINE["values"], x)
    assert value == pytest.approx(expected, rel=1e-12)


def test_interpolated_garbled_table():
    values = [row[:] for row in VALUES]
    values[1][2] = np.nan
    with pytest.raises(MeasureError):
        unseen.interpolated({"index": [ROWS, COLUMNS], "values": values}, (3.2, 33.0))


# DRAWN POINTS

SLEWS = [0.0186, 0.5164, 1.263, 2.5074]  # ns, uneven on purpose


@pytest.mark.parametrize("index", [SLEWS, ROWS, [0.0, 1.0]])
def test_draw_off_grid(index):
    generator = np.random.default_rng(7)
    intervals = set()
    for _ in range(3000):
        value = unseen.draw(index, generator)
        assert index[0] < value < index[-1]
        position = int(np.searchsorted(index, value))
        left, right = index[position - 1], index[position]
        share = (value - left) / (right - left)
        assert unseen.OFF_GRID < share < 1 - unseen.OFF_GRID, f"{value} lies at {share:.4f} of its interval"
        intervals.add(position)
    assert intervals == set(range(1, len(index)))
