import math

import pytest

from plovt import search
from plovt.search import CLOSE, FLOOR, PS, WIDENINGS, SearchError, first_step, seed_from, solve

NAN = math.nan


# HELPERS

class Monotone:
    """Passes from true_value upwards and records every skew it is asked about."""

    def __init__(self, true_value):
        self.true_value = true_value
        self.calls = []

    def __call__(self, skew):
        self.calls.append(skew)
        return skew >= self.true_value


def check_answer(result, passes):
    low, high = result.bracket
    assert high == result.value
    assert passes.true_value <= result.value
    assert low < passes.true_value
    assert 0 < result.width <= CLOSE * (1 + 1e-9)
    assert result.value - passes.true_value <= CLOSE * (1 + 1e-9)
    for skew, passed in result.trials.items():
        assert passed == (skew >= passes.true_value)


# SOLVE

@pytest.mark.parametrize("true_value", [12 * PS, -3.5 * PS, 12.3 * PS, -0.77 * PS])
@pytest.mark.parametrize("offset", [-3 * PS, 3 * PS, -300 * PS, 300 * PS])
def test_solve_finds_least_passing_skew(true_value, offset):
    passes = Monotone(true_value)
    result = solve(passes, true_value + offset, 4 * PS, 1000 * PS)
    check_answer(result, passes)


@pytest.mark.parametrize("seed", [10.5 * PS, 13.9 * PS, 12.3 * PS])
def test_solve_good_seed_needs_few_trials(seed):
    passes = Monotone(12.3 * PS)
    result = solve(passes, seed, 4 * PS, 1000 * PS)
    check_answer(result, passes)
    assert len(result.trials) <= 6
    assert len(passes.calls) == len(result.trials)


def test_solve_far_seed_widens():
    passes = Monotone(250.2 * PS)
    result = solve(passes, 0.0, 2 * PS, 1000 * PS)
    check_answer(result, passes)
    assert max(result.trials) > 250.2 * PS


def test_solve_never_passing_raises():
    with pytest.raises(SearchError, match="within"):
        solve(lambda skew: False, 0.0, 10 * PS, 100 * PS)


def test_solve_always_passing_raises():
    with pytest.raises(SearchError, match="within"):
        solve(lambda skew: True, 0.0, 10 * PS, 100 * PS)


@pytest.mark.parametrize("true_value, found", [(99.9 * PS, True), (100.1 * PS, False)])
def test_solve_answer_at_bound(true_value, found):
    passes = Monotone(true_value)
    if found:
        check_answer(solve(passes, 0.0, 10 * PS, 100 * PS), passes)
    else:
        with pytest.raises(SearchError, match="within"):
            solve(passes, 0.0, 10 * PS, 100 * PS)


# With a 1 ps step the far end reaches 1, 5, 21, 85, 341, 1365 and 5461 ps on the last allowed try.
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reach, found", [(5460.5, True), (5461.5, False)])
def test_solve_widening_limit(sign, reach, found):
    assert WIDENINGS == 6
    passes = Monotone(sign * reach * PS)
    if found:
        check_answer(solve(passes, 0.0, 1 * PS, 10000 * PS), passes)
    else:
        with pytest.raises(SearchError, match="widenings"):
            solve(passes, 0.0, 1 * PS, 10000 * PS)


def test_solve_end_points_run_once(monkeypatch):
    passes = Monotone(37.77 * PS)
    evaluations = []
    real_bisect = search.bisect

    def counting_bisect(function, low, high, **options):
        def counted(skew):
            evaluations.append(skew)
            return function(skew)
        return real_bisect(counted, low, high, **options)

    monkeypatch.setattr(search, "bisect", counting_bisect)
    result = solve(passes, 20 * PS, 8 * PS, 1000 * PS)

    check_answer(result, passes)
    assert len(passes.calls) == len(result.trials)
    assert result.iterations == len(evaluations) - 2
    ordered = sorted(passes.calls)
    assert all(second - first > 1e-6 * PS for first, second in zip(ordered, ordered[1:]))


def test_solve_open_bracket_raises(monkeypatch):
    monkeypatch.setattr(search, "bisect", lambda function, low, high, **options: None)
    with pytest.raises(SearchError, match="closed only to"):
        solve(Monotone(12.3 * PS), 14 * PS, 4 * PS, 1000 * PS)


# Seed 14 ps passes and 10 ps fails, then one probe closes the bracket to exactly 0.5 ps or just wider.
@pytest.mark.parametrize("gap, closed", [(0.5, True), (0.51, False)])
def test_solve_closure_limit(monkeypatch, gap, closed):
    monkeypatch.setattr(search, "bisect", lambda function, low, high, **options: function(high - gap))
    passes = Monotone(13.8 * PS)
    if closed:
        result = solve(passes, 14 * PS, 4 * PS, 1000 * PS)
        assert result.value == pytest.approx(14 * PS)
        assert result.width == pytest.approx(0.5 * PS)
    else:
        with pytest.raises(SearchError, match="closed only to"):
            solve(passes, 14 * PS, 4 * PS, 1000 * PS)


# scipy's bisect never leaves a failing trial above a passing one, so the guard is reached by
# replacing it with a scan from the passing end down.
def test_solve_non_monotonic_raises(monkeypatch):
    def scan(function, low, high, **options):
        skew = high
        while skew > low:
            function(skew)
            skew -= 0.25

    monkeypatch.setattr(search, "bisect", scan)

    def passes(skew):
        return skew >= 10 * PS and not 20 * PS <= skew < 22 * PS

    with pytest.raises(SearchError, match="fails above"):
        solve(passes, 30 * PS, 25 * PS, 1000 * PS)


# SEED FROM NEIGHBOURS

ROWS = [0.02, 0.08, 0.32]
COLUMNS = [0.01, 0.04, 0.16]


def test_seed_bilinear():
    values = [[1.0, 2.5, 4.5],
              [3.0, 7.0, NAN],
              [NAN, NAN, NAN]]
    seed, kind, predictions = seed_from(values, 1, 2, ROWS, COLUMNS)
    assert (seed, kind) == (4.5 + 7.0 - 2.5, "bilinear")

    # the row through 3.0 and 7.0 also predicts, in the square root of the column slew
    assert predictions == pytest.approx([9.0, 7.0 + 4.0 * (0.4 - 0.2) / (0.2 - 0.1)])


def test_seed_row_one_point():
    values = [[5.0, NAN, NAN],
              [9.0, NAN, NAN],
              [NAN, NAN, NAN]]
    assert seed_from(values, 0, 1, ROWS, COLUMNS) == (5.0, "slope", [])
    assert seed_from(values, 0, 1, ROWS, COLUMNS, slopes=(0.0, 100.0)) == (5.0 + 100.0 * 0.03, "slope", [])


def test_seed_row_two_points():
    values = [[10.0, 16.0, NAN],
              [NAN, NAN, NAN],
              [NAN, NAN, NAN]]
    seed, kind, predictions = seed_from(values, 0, 2, ROWS, COLUMNS)

    # square roots of the columns are 0.1, 0.2 and 0.4, where a line in the slew would give 40
    assert kind == "row"
    assert seed == pytest.approx(28.0)
    assert predictions == pytest.approx([28.0, 40.0])


def test_seed_column_one_point():
    values = [[5.0, 8.0, NAN],
              [NAN, NAN, NAN],
              [NAN, NAN, NAN]]
    assert seed_from(values, 1, 0, ROWS, COLUMNS) == (5.0, "slope", [])


def test_seed_column_two_points():
    values = [[10.0, 3.0, NAN],
              [14.0, NAN, NAN],
              [NAN, NAN, NAN]]
    seed, kind, predictions = seed_from(values, 2, 0, ROWS, COLUMNS)

    # square roots of the rows go 1:2:4, where a line in the slew would give 30
    assert kind == "column"
    assert seed == pytest.approx(22.0)
    assert predictions == pytest.approx([22.0, 30.0])


def test_seed_row_without_diagonal():
    values = [[NAN, 4.0, NAN],
              [3.0, NAN, NAN],
              [NAN, NAN, NAN]]
    assert seed_from(values, 1, 1, ROWS, COLUMNS) == (3.0, "slope", [])


def test_seed_empty_table():
    values = [[NAN] * 3 for _ in range(3)]
    assert seed_from(values, 0, 0, ROWS, COLUMNS) == (None, None, [])
    assert seed_from(values, 2, 2, ROWS, COLUMNS) == (None, None, [])


# FIRST STEP

def test_agreeing_neighbours_give_the_floor():
    assert first_step([120.0 * PS, 120.3 * PS, 119.9 * PS]) == FLOOR
    assert first_step([50.0 * PS]) == FLOOR


@pytest.mark.parametrize("predictions", [[120.0 * PS, 126.5 * PS], [126.5 * PS, 120.0 * PS],
                                         [123.0 * PS, 126.5 * PS, 120.0 * PS]])
def test_disagreeing_neighbours_give_their_spread(predictions):
    assert first_step(predictions) == pytest.approx(6.5 * PS)


def test_spread_just_past_the_floor():
    assert first_step([10.0 * PS, 11.01 * PS]) == pytest.approx(1.01 * PS)


def test_first_step_needs_a_prediction():
    with pytest.raises(ValueError):
        first_step([])


def test_floor_step_still_fails_without_straddle():
    with pytest.raises(SearchError, match="within"):
        solve(lambda skew: True, 0.0, FLOOR, 100 * PS)


def test_floor_step_close_seed_costs_three_trials():
    passes = Monotone(120.2 * PS)
    result = solve(passes, 120.4 * PS, FLOOR, 1000 * PS)
    check_answer(result, passes)
    assert len(result.trials) == 3
