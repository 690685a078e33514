from pathlib import Path

import pytest

from plovt import stimuli
from plovt.cells import DFRBP_1
from plovt.characterise import FIRST_STEP, Trials, make_context
from plovt.plan import load_plan
from plovt.liberty import read_tables
from plovt.measure import lookup
from plovt.search import PS, solve

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
LIBRARY = Path(__file__).parents[1] / "lib" / CORNER / "sg13g2_dfrbp_1.lib"


class Table:
    """One constraint of sg13g2_dfrbp_1 in its own session, judged as run_constraint judges it."""

    def __init__(self, context, position):
        self.context = context
        self.trials = Trials(context, DFRBP_1.constraints[position])
        self.references = {}

    def passes(self, skew, constrained_slew, related_slew):
        if related_slew not in self.references:
            self.references[related_slew] = self.trials.reference(self.context.constraint_slews[0], related_slew)
        return self.trials.passes(skew, constrained_slew, related_slew, self.references[related_slew])

    def solve(self, constrained_slew, related_slew):
        bound = stimuli.search_bound(self.context.ramp(constrained_slew), self.context.ramp(related_slew))
        return solve(lambda skew: self.passes(skew, constrained_slew, related_slew), 0.0, FIRST_STEP, bound)


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return make_context(load_plan(PLAN), DFRBP_1.name, CORNER, tmp_path_factory.mktemp("setup"), None)


def open_table(context, position, table):
    constraint = DFRBP_1.constraints[position]
    assert (constraint.timing_type, constraint.table) == ("setup_rising", table)
    return Table(context, position)


@pytest.fixture(scope="module")
def rise(context):
    table = open_table(context, 0, "rise_constraint")
    yield table
    table.trials.close()


@pytest.fixture(scope="module")
def fall(context):
    table = open_table(context, 1, "fall_constraint")
    yield table
    table.trials.close()


@pytest.fixture(scope="module")
def first_point(context, rise, fall):
    slew = context.constraint_slews[0]
    assert slew == pytest.approx(0.0186e-9)
    return {"rise": rise.solve(slew, slew).value, "fall": fall.solve(slew, slew).value}


# DENSE SWEEP AROUND THE SOLVED VALUE

def test_sweep_meets_solve(context, rise, first_point):
    slew = context.constraint_slews[0]
    answer = first_point["rise"]
    sweep = {offset: rise.passes(answer + offset * PS, slew, slew) for offset in range(-5, 6)}
    listing = ", ".join(f"{offset:+d} ps {'pass' if passed else 'fail'}" for offset, passed in sweep.items())

    passing = [offset for offset, passed in sweep.items() if passed]
    assert passing, f"no sweep skew passes around {answer / PS:.1f} ps: {listing}"
    least = min(passing)
    assert abs(least) <= 1, f"sweep passes from {least:+d} ps of the solved {answer / PS:.1f} ps: {listing}"
    assert all(sweep[offset] for offset in range(least, 6)), f"sweep fails above its least pass: {listing}"


@pytest.mark.parametrize("table", ["rise", "fall"])
def test_setup_in_range(first_point, table):
    value = first_point[table] / PS
    assert 30 < value < 400, f"setup_rising {table}_constraint {value:.1f} ps"


# RISE AND FALL TABLES

@pytest.mark.xfail(strict=True, reason="at the first grid point the rise and fall setup of sg13g2_dfrbp_1 "
                   "come out within 1 ps of each other, so a swapped edge does not show there")
def test_rise_and_fall_differ_at_first_point(first_point):
    difference = abs(first_point["rise"] - first_point["fall"]) / PS
    assert difference > 5, f"rise and fall setup differ by {difference:.1f} ps"


def test_rise_and_fall_split_at_slow_clock(context, rise, fall):
    # With the 0.51636 ns CLK slew the rise setup is near +46 ps and the fall setup near -7 ps,
    # so a skew of +20 ps lies clearly between them.
    constrained_slew, related_slew = context.constraint_slews[0], context.constraint_slews[1]
    assert related_slew == pytest.approx(0.51636e-9)
    assert not rise.passes(20 * PS, constrained_slew, related_slew)
    assert fall.passes(20 * PS, constrained_slew, related_slew)


# SECOND INTERVAL
# Across the kit's second interval of D slew (0.5164 to 1.263 ns) the setup curve bends by more
# than 8 ps at the CLK slew of 18.6 ps. The committed table must hold there, at a point that the
# refinement's centre probes and added lines do not reach.
def test_second_interval_bends(context, rise):
    clock = context.constraint_slews[0]
    low, high = 0.51636e-9, 1.263e-9
    ends = [rise.solve(slew, clock).value for slew in (low, high)]
    true = rise.solve((low + high) / 2, clock).value
    assert abs(true - (ends[0] + ends[1]) / 2) > 4 * PS


def test_committed_table_holds_in_second_interval(context, rise):
    tables = read_tables(LIBRARY, DFRBP_1.name)
    table = next(table for table in tables if (table["timing_type"], table["pin"], table["table"])
                 == ("setup_rising", "D", "rise_constraint"))
    clock = context.constraint_slews[0]
    slew = 0.51636e-9 + 0.375 * (1.263e-9 - 0.51636e-9)
    library = lookup(table["index"][0], table["index"][1], table["values"], slew, clock)
    true = rise.solve(slew, clock).value
    assert abs(library - true) <= 8 * PS, f"library {library / PS:.1f} ps, simulated {true / PS:.1f} ps"
