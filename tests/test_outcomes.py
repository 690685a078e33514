from pathlib import Path

import pytest

from plovt.cells import get_cell
from plovt.characterise import LATE, Trials, make_context
from plovt.plan import load_plan
from plovt.search import PS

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
