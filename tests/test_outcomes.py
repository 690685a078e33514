from pathlib import Path

import numpy as np
import pytest

from plovt.cells import get_cell
from plovt.characterise import LATE, Trials, judge, make_context
from plovt.plan import load_plan
from plovt.search import PS
from made_up_waves import VDD, piecewise, synthetic_context

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def plan():
    return load_plan(PLAN)


def open_trials(plan, folder, cell_name, key):
    context = make_context(plan, cell_name, CORNER, folder, None)
    constraint = next(item for item in get_cell(cell_name).constraints if item.key == key)
    return context, Trials(context, constraint)


# PASS AND FAIL ON EACH SIDE

# Every skew lies more than 250 ps from the value that run_constraint finds at the first grid point.
CASES = [
    ("sg13g2_dfrbp_1", "setup_rising_D_rise", "edge", 400, -200),
    ("sg13g2_dfrbp_1", "hold_rising_D_rise", "edge", 300, -400),
    ("sg13g2_dlhq_1", "hold_falling_D_rise", "steady", 200, -400),
    ("sg13g2_dfrbp_1", "removal_rising_RESET_B_rise", "steady", 400, -500),
    ("sg13g2_dlhq_1", "setup_falling_D_rise", "transparent", 400, -200),
    ("sg13g2_dfrbpq_2", "setup_rising_D_rise", "edge", 400, -200),
    ("sg13g2_dfrbpq_2", "hold_rising_D_rise", "edge", 300, -400),
    ("sg13g2_dfrbpq_2", "removal_rising_RESET_B_rise", "steady", 400, -500),
    ("sg13g2_dfrbpq_2", "recovery_rising_RESET_B_rise", "edge", 450, -200),
    ("sg13g2_dllrq_1", "setup_rising_D_rise", "transparent", 400, -200),
    ("sg13g2_dllrq_1", "setup_rising_D_fall", "transparent", 400, -200),
    ("sg13g2_dllrq_1", "hold_rising_D_rise", "steady", 200, -400),
    ("sg13g2_dllrq_1", "recovery_rising_RESET_B_rise", "transparent", 300, -300),
    ("sg13g2_dllrq_1", "removal_rising_RESET_B_rise", "steady", 350, -250),
]


@pytest.mark.parametrize("cell_name, key, kind, passing, failing", CASES,
                         ids=[f"{case[0]}-{case[1]}" for case in CASES])
def test_outcome_on_each_side(plan, tmp_path, cell_name, key, kind, passing, failing):
    context, trials = open_trials(plan, tmp_path, cell_name, key)
    slew = context.constraint_slews[0]
    assert slew == pytest.approx(0.0186e-9)
    assert trials.constraint.outcome == kind
    try:
        reference = None if kind == "steady" else trials.reference(slew, slew)
        passed, delay = trials.outcome(passing * PS, slew, slew, reference)
        assert passed, f"{key} fails at {passing} ps"
        if kind == "steady":
            assert delay is None
        else:
            assert 0 < delay <= LATE * reference

        passed, _ = trials.outcome(failing * PS, slew, slew, reference)
        assert not passed, f"{key} passes at {failing} ps"
    finally:
        trials.close()


# RUNT THROUGH THE OPEN LATCH ON MADE-UP WAVES

TIME = np.arange(2001) * PS
DATA_EDGE, CLOSING_EDGE = 100 * PS, 600 * PS


def latch_trial(key, *corners):
    """The latch's constraint and its Q through (ps, share of VDD) corners drawn as a rise, mirrored where Q falls."""
    constraint = next(item for item in get_cell("sg13g2_dlhq_1").constraints if item.key == key)
    assert constraint.outcome == "transparent"
    wave = piecewise(TIME, *((time, share * VDD) for time, share in corners))
    return constraint, (wave if constraint.new else VDD - wave)


def judged(constraint, output):
    return judge(synthetic_context("sg13g2_dlhq_1"), constraint.outcome, TIME, output, constraint.old,
                 constraint.new, CLOSING_EDGE, DATA_EDGE, None)


@pytest.mark.parametrize("key", ["setup_falling_D_rise", "setup_falling_D_fall"])
@pytest.mark.parametrize("runt, passed", [(0.0999, True), (0.1001, False), (0.45, False)])
def test_transparent_trial_runt_after_the_data_edge(key, runt, passed):
    # Q follows D through the open latch and must not fall back by more than 10% of VDD from the
    # data edge on, though its runt stays below the 50% level and ends before the closing edge
    constraint, output = latch_trial(key, (0, 0), (150, 0), (200, runt), (260, 0), (300, 0), (350, 1), (2000, 1))
    found, delay = judged(constraint, output)
    assert found is passed
    assert delay == pytest.approx(325 * PS - DATA_EDGE)


@pytest.mark.parametrize("key", ["setup_falling_D_rise", "setup_falling_D_fall"])
def test_transparent_trial_runt_before_the_data_edge_is_not_judged(key):
    constraint, output = latch_trial(key, (0, 0), (20, 0), (50, 0.45), (80, 0), (300, 0), (350, 1), (2000, 1))
    assert judged(constraint, output) == (True, pytest.approx(325 * PS - DATA_EDGE))
