import dataclasses
import math

import pytest

from plovt import characterise
from plovt.cells import DFRBP_1, DLHQ_1
from plovt.characterise import Context, SearchError, delay_ratio, nominal_grid, nominal_table, run_constraint
from plovt.search import CLOSE, FLOOR, first_step, seed_at_corner, solve

PS = 1e-12
NS = 1e-9
THRESHOLDS = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
              "slew_lower": 20.0, "slew_upper": 80.0, "derate": 1.0}
SLEWS = (0.02 * NS, 0.5 * NS, 1.3 * NS)
NOMINAL_TABLE = ((SLEWS, SLEWS), ((40e-12, 52e-12, 70e-12), (61e-12, 75e-12, 90e-12), (95e-12, 104e-12, 131e-12)))


def context(tmp_path, cell=DFRBP_1, ratio=1.25, nominal=()):
    return Context(cell=cell.name, corner="typ_1p08V_85C", kit="ihp-sg13g2", process="typ", vdd=1.08,
                   temp=85.0, thresholds=THRESHOLDS, delay_slews=SLEWS, delay_loads=(1e-15, 1e-14),
                   constraint_slews=SLEWS, pulse_slews=SLEWS, fast=0.025 * NS, trial_load=1e-15,
                   folder=str(tmp_path), cache=None, refine=(("constraint_slew", 0), ("pulse_slew", 0)),
                   ratio=ratio, nominal=nominal)


# SEEDS

def blank():
    return [[math.nan] * 3 for _ in range(3)]


def test_first_point_is_seeded_by_the_scaled_nominal():
    seed, kind, predictions = seed_at_corner(blank(), blank(), 0, 0, SLEWS, SLEWS, 40e-12, 1.25)
    assert (seed, kind) == (pytest.approx(50e-12), "nominal")
    assert first_step(predictions) == FLOOR


def test_nominal_is_carried_by_the_difference_at_its_neighbour():
    values, differences = blank(), blank()
    values[0][0], differences[0][0] = 46e-12, 6e-12  # the nominal gave 40 ps there
    seed, kind, predictions = seed_at_corner(values, differences, 0, 1, SLEWS, SLEWS, 52e-12, 1.25)
    assert kind == "nominal" and seed == pytest.approx(58e-12)
    # the ratio would have given 65 ps; it is used only where no neighbour is solved
    assert first_step(predictions) == FLOOR


def test_two_predictions_3_ps_apart_give_a_3_ps_first_step():
    values = [[40e-12, 50e-12, math.nan], [60e-12, math.nan, math.nan], [math.nan] * 3]
    differences = [[2e-12, 2e-12, math.nan], [2e-12, math.nan, math.nan], [math.nan] * 3]
    bilinear = 50e-12 + 60e-12 - 40e-12
    nominal = bilinear - 2e-12 + 3e-12  # carried by the 2 ps difference, 3 ps above the bilinear value
    seed, kind, predictions = seed_at_corner(values, differences, 1, 1, SLEWS, SLEWS, nominal, 1.25)
    assert kind == "bilinear" and seed == pytest.approx(bilinear)
    assert first_step(predictions) == pytest.approx(3 * PS)
    # in the other order the spread is the same
    nominal = bilinear - 2e-12 - 3e-12
    assert first_step(seed_at_corner(values, differences, 1, 1, SLEWS, SLEWS, nominal, 1.25)[2]) == \
        pytest.approx(3 * PS)


@pytest.mark.parametrize("nominal", [None, math.nan])
def test_missing_nominal_value_fails(nominal):
    with pytest.raises(SearchError, match="no nominal value"):
        seed_at_corner([[math.nan]], [[math.nan]], 0, 0, SLEWS[:1], SLEWS[:1], nominal, 1.25)


def test_missing_nominal_table_fails(tmp_path):
    found = context(tmp_path, nominal=(("setup_rising_D_rise",) + NOMINAL_TABLE,))
    assert nominal_table(found, "setup_rising_D_rise") == NOMINAL_TABLE
    with pytest.raises(SearchError, match="no nominal table"):
        nominal_table(found, "hold_rising_D_rise")


def test_kit_grid_away_from_the_nominal_needs_the_nominal_at_every_kit_point(tmp_path):
    axes, values = NOMINAL_TABLE
    found = context(tmp_path, nominal=(("setup_rising_D_rise", (axes[0][:2], axes[1]), values[:2]),))
    with pytest.raises(SearchError, match="no nominal value"):
        nominal_grid(found, "setup_rising_D_rise", [SLEWS, SLEWS], lambda point, seed, step, kind: seed)


def test_carry_moves_the_nominal_by_the_difference_at_the_line_ends(tmp_path):
    wider = (SLEWS[0], 0.26 * NS) + SLEWS[1:]
    values = ((40e-12, 52e-12, 70e-12), (50e-12, 63e-12, 80e-12), (61e-12, 75e-12, 90e-12),
              (95e-12, 104e-12, 131e-12))
    found = context(tmp_path, nominal=(("setup_rising_D_rise", (wider, SLEWS), values),))
    # the corner sits 10 ps above the nominal at the first slew and 20 ps above at the second
    corner = {0: 10e-12, 1: 20e-12, 2: 30e-12}
    grid, carry = nominal_grid(found, "setup_rising_D_rise", [SLEWS, SLEWS],
                               lambda point, seed, step, kind: dict(zip(SLEWS, (40e-12, 61e-12, 95e-12)))[point[0]]
                               + corner[SLEWS.index(point[0])] + 0 * point[1]
                               if point[1] == SLEWS[0] else seed)
    share = (0.26 * NS - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    assert carry(grid, (0.26 * NS, SLEWS[0])) == pytest.approx(50e-12 + 10e-12 + 10e-12 * share)
    # a point the nominal lacks, or one off the grid in both axes, has no carried value
    assert carry(grid, (0.3 * NS, SLEWS[0])) is None
    assert carry(grid, (0.26 * NS, 0.3 * NS)) is None


def threshold_trials(threshold):
    count = []

    def passes(skew):
        count.append(skew)
        return skew >= threshold
    return passes, count


def test_prediction_inside_the_bracket_closes_in_a_few_trials():
    passes, count = threshold_trials(83.2 * PS)
    result = solve(passes, 83.0 * PS, first_step([83.0 * PS, 84.0 * PS]), 2 * NS)
    assert result.bracket[0] < 83.2 * PS <= result.bracket[1]
    assert result.width <= CLOSE * (1 + 1e-9)
    assert len(count) <= 4


def test_prediction_far_off_widens_and_still_closes():
    passes, count = threshold_trials(-230.4 * PS)
    result = solve(passes, 120 * PS, first_step([120 * PS]), 2 * NS)
    assert result.bracket[0] < -230.4 * PS <= result.bracket[1]
    assert result.width <= CLOSE * (1 + 1e-9)


def test_delay_ratio_is_the_mean_of_the_cell_delays_at_the_first_point():
    nominal = {"measured": {("Q", "rising_edge", "", "cell_rise", 0, 0): 100e-12,
                            ("Q", "rising_edge", "", "cell_fall", 0, 0): 200e-12,
                            ("Q", "rising_edge", "", "rise_transition", 0, 0): 50e-12,
                            ("Q", "rising_edge", "", "cell_rise", 0, 1): 400e-12}}
    corner = {"measured": {("Q", "rising_edge", "", "cell_rise", 0, 0): 150e-12,
                           ("Q", "rising_edge", "", "cell_fall", 0, 0): 220e-12,
                           ("Q", "rising_edge", "", "rise_transition", 0, 0): 500e-12,
                           ("Q", "rising_edge", "", "cell_rise", 0, 1): 4000e-12}}
    assert delay_ratio("made_up", corner, nominal) == pytest.approx((1.5 + 1.1) / 2)
    # the corner over the nominal, never the other way round
    assert delay_ratio("made_up", nominal, corner) == pytest.approx((1 / 1.5 + 1 / 1.1) / 2)


def test_delay_ratio_without_a_corner_delay_fails():
    nominal = {"measured": {("Q", "rising_edge", "", "cell_rise", 0, 0): 100e-12}}
    with pytest.raises(SearchError, match="not at the corner"):
        delay_ratio("made_up", {"measured": {}}, nominal)


# SHARED REFERENCE

class FakeSession:
    transients = cached = operating_points = 0
    cpu_seconds = 0.0


class FakeTrials:
    """Constraint trials with a threshold that grows with both slews; references are counted."""

    made = []

    def __init__(self, context, constraint, session_folder=None):
        self.session = FakeSession()
        self.references, self.calls = [], []
        FakeTrials.made.append(self)

    def reference(self, constrained_slew, related_slew):
        self.references.append((constrained_slew, related_slew))
        return 1000 * constrained_slew + 10 * related_slew

    def passes(self, skew, constrained_slew, related_slew, reference):
        self.session.transients += 1
        self.calls.append((constrained_slew, related_slew, reference))
        return skew >= 30 * PS + 0.05 * constrained_slew + 0.02 * related_slew

    def close(self):
        pass


@pytest.fixture
def fake_trials(monkeypatch):
    FakeTrials.made = []
    monkeypatch.setattr(characterise, "Trials", FakeTrials)
    return FakeTrials.made


def constraint_position(cell, outcome):
    return next(position for position, constraint in enumerate(cell.constraints) if constraint.outcome == outcome)


def nominal_context(tmp_path, cell):
    return dataclasses.replace(context(tmp_path, cell), ratio=None, nominal=())


@pytest.mark.parametrize("cell, outcome, shared", [(DLHQ_1, "transparent", 1), (DFRBP_1, "edge", 0)])
def test_reference_follows_the_edge_that_starts_the_delay(tmp_path, fake_trials, cell, outcome, shared):
    """A transparent reference follows the constrained slew, an edge one the related slew (shared across the other)."""
    run_constraint(nominal_context(tmp_path, cell), constraint_position(cell, outcome))
    (trials,) = fake_trials
    following = [pair[1 - shared] for pair in trials.references]
    assert {pair[shared] for pair in trials.references} == {SLEWS[0]}
    assert len(set(following)) == len(following) and set(SLEWS) <= set(following)
    for call in trials.calls:
        pair = [SLEWS[0], SLEWS[0]]
        pair[1 - shared] = call[1 - shared]
        assert call[2] == 1000 * pair[0] + 10 * pair[1]
    assert len({call[shared] for call in trials.calls}) > 1


def test_search_away_from_the_nominal_starts_at_the_scaled_value(tmp_path, fake_trials):
    position = constraint_position(DFRBP_1, "edge")
    key = DFRBP_1.constraints[position].key
    output = run_constraint(context(tmp_path, DFRBP_1, ratio=1.25, nominal=((key,) + NOMINAL_TABLE,)), position)
    first = output["points"][0]
    assert first["seed_kind"] == "nominal" and first["seed"] == pytest.approx(1.25 * 40e-12)
    assert first["step"] == FLOOR
    centre = next(point for point in output["points"] if point["point"] == [SLEWS[1], SLEWS[1]])
    assert centre["seed_kind"] == "bilinear"
    assert output["table"]["index"] == [list(SLEWS), list(SLEWS)]


def test_lines_away_from_the_nominal_are_seeded_by_the_carried_nominal(tmp_path, fake_trials):
    position = constraint_position(DFRBP_1, "edge")
    key = DFRBP_1.constraints[position].key
    wider = (SLEWS[0], 0.26 * NS) + SLEWS[1:]
    values = ((40e-12, 52e-12, 70e-12), (50e-12, 63e-12, 80e-12), (61e-12, 75e-12, 90e-12),
              (95e-12, 104e-12, 131e-12))
    found = dataclasses.replace(context(tmp_path, DFRBP_1, nominal=((key, (wider, SLEWS), values),)),
                                refine=(("constraint_slew", 1), ("pulse_slew", 0)))
    output = run_constraint(found, position, [[[0, 0.26 * NS]]])
    kinds = {tuple(point["point"]): point["seed_kind"] for point in output["points"]}
    assert all(kinds[(0.26 * NS, slew)] == "carried" for slew in SLEWS)
    assert output["table"]["index"][0] == list(wider)


def test_search_away_from_the_nominal_without_its_table_fails(tmp_path, fake_trials):
    with pytest.raises(SearchError, match="no nominal table"):
        run_constraint(context(tmp_path, DFRBP_1, nominal=()), constraint_position(DFRBP_1, "edge"))
