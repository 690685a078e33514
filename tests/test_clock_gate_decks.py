import dataclasses

import numpy as np
import pytest

from plovt import stimuli
from plovt.cells import SLGCP_1, event_states, gate_output, leakage_states, reachable, state_when, table_next
from plovt.characterise import PULSE_SEED, Trials, judge, make_context, passes_through, pulse_passes
from plovt.deck import Deck
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.stimuli import Event
from made_up_waves import CORNER, PLAN, PS, VDD, piecewise
from made_up_waves import synthetic_context as made_up_context


@pytest.fixture(scope="module")
def gate(tmp_path_factory):
    return make_context(load_plan(PLAN), SLGCP_1.name, CORNER, tmp_path_factory.mktemp("slgcp"), None)


# FUNCTION

def test_latch_is_open_while_clk_is_low():
    for levels in ({"CLK": 0, "GATE": gate_level, "SCE": test} for gate_level in (0, 1) for test in (0, 1)):
        assert table_next(SLGCP_1, levels) == int(levels["GATE"] or levels["SCE"])
        assert table_next(SLGCP_1, {**levels, "CLK": 1}) is None


def test_twelve_reachable_states_and_their_whens():
    states = leakage_states(SLGCP_1)
    assert len(states) == 12
    assert not reachable(SLGCP_1, {"CLK": 0, "GATE": 1, "SCE": 0, "Q": 0})
    texts = [state_when(SLGCP_1, state) for state in states]
    assert len(set(texts)) == 12
    assert "!CLK&GATE&!SCE" in texts and "CLK&!GATE&!SCE&GCLK" in texts


def test_gclk_moves_only_where_the_latch_holds_one():
    arc, = SLGCP_1.delay_arcs
    assert all(state["Q"] == 1 and state["CLK"] == 0 for state in event_states(SLGCP_1, arc, "rise"))
    assert len(event_states(SLGCP_1, arc, "rise")) == 3
    assert len(event_states(SLGCP_1, arc, "fall")) == 4
    assert gate_output(SLGCP_1, {"CLK": 1, "GATE": 0, "SCE": 0, "Q": 1}) == 1


def test_garbled_statetable_row_raises():
    broken = dataclasses.replace(SLGCP_1, group={**SLGCP_1.group, "table": ["L L : - : L"]})
    with pytest.raises(KeyError, match="statetable row .* does not have 3 input levels"):
        table_next(broken, {"CLK": 0, "GATE": 0, "SCE": 0})


# PASS-THROUGH RULE ON MADE-UP WAVES

def synthetic_context():
    return made_up_context(SLGCP_1.name)


TIME = np.arange(2001) * PS
CLK_PULSE = np.interp(TIME, np.array([0, 100, 110, 400, 410, 2000]) * PS, [0, 0, VDD, VDD, 0, 0])


def wave(*corners):
    return piecewise(TIME, *corners)


@pytest.mark.parametrize("peak, passed", [(0.9001, True), (0.8999, False)])
def test_pass_through_must_reach_the_rail_before_the_closing_edge(peak, passed):
    output = wave((0, 0), (150, 0), (200, peak * VDD), (420, peak * VDD), (500, 0), (2000, 0))
    event = Event("pulse", "CLK", "rise", 95 * PS)
    assert passes_through(synthetic_context(), TIME, CLK_PULSE, output, event, 1) is passed


@pytest.mark.parametrize("dip, passed", [(0.0999, True), (0.1001, False)])
def test_pass_through_must_return_cleanly(dip, passed):
    # back low after the closing edge, then a glitch up by the dip before settling
    output = wave((0, 0), (150, 0), (200, VDD), (420, VDD), (500, 0), (700, 0), (750, dip * VDD), (800, 0),
                  (2000, 0))
    event = Event("pulse", "CLK", "rise", 95 * PS)
    assert passes_through(synthetic_context(), TIME, CLK_PULSE, output, event, 1) is passed


def test_pass_through_that_stays_high_fails():
    output = wave((0, 0), (150, 0), (200, VDD), (2000, VDD))
    assert not passes_through(synthetic_context(), TIME, CLK_PULSE, output, Event("pulse", "CLK", "rise", 95 * PS), 1)


# GLITCH RULE OF THE GATE'S TRIALS

@pytest.mark.parametrize("dip, passed", [(0.0999, True), (0.1001, False)])
def test_hold_trial_that_dips_and_recovers(dip, passed):
    # GATE rising after CLK: GCLK must stay low, and a glitch that recovers still fails past 10% of VDD
    output = wave((0, 0), (300, 0), (350, dip * VDD), (400, 0), (2000, 0))
    assert judge(synthetic_context(), "steady", TIME, output, 0, 0, 100 * PS, 200 * PS, None)[0] is passed


@pytest.mark.parametrize("dip, passed", [(0.0999, True), (0.1001, False)])
def test_edge_trial_that_falls_back_and_recovers(dip, passed):
    # GATE falling after CLK: GCLK must rise and stay high through the window
    output = wave((0, 0), (150, 0), (200, VDD), (600, VDD), (650, (1 - dip) * VDD), (700, VDD), (2000, VDD))
    assert judge(synthetic_context(), "edge", TIME, output, 0, 1, 100 * PS, 300 * PS, None)[0] is passed


# NGSPICE

def pulse_deck(context, table):
    first = stimuli.pulse_trial(SLGCP_1, "CLK", table, PULSE_SEED, context.ramp(context.pulse_slews[0]),
                                context.trial_load, context.fast)
    return Deck(f"{SLGCP_1.name} CLK pulse {table} {CORNER}", SLGCP_1, context.prelude(),
                first.stimulus.structure(), [stimuli.Instance("XGCLK", "GCLK")],
                {**first.stimulus.params(), "cload": context.trial_load})


# the high pulse passes through to GCLK; in the low one the latch must take the test enable
@pytest.mark.parametrize("table, new", [("rise_constraint", 1), ("fall_constraint", 1)])
def test_clk_pulse_works_once_and_not_once(gate, tmp_path, table, new):
    deck = pulse_deck(gate, table)
    slew = gate.pulse_slews[0]
    with Session(tmp_path, deck, Cache(None)) as session:
        assert pulse_passes(gate, session, deck, SLGCP_1, "CLK", table, "GCLK", new, 200 * PS, slew)
        assert not pulse_passes(gate, session, deck, SLGCP_1, "CLK", table, "GCLK", new, 30 * PS, slew)


@pytest.mark.parametrize("key, passing, failing", [
    ("setup_rising_GATE_rise", 200, -300),
    ("setup_rising_GATE_fall", 200, -300),
    ("hold_rising_SCE_rise", 300, -300),
    ("hold_rising_SCE_fall", 300, -300),
])
def test_gate_trials_pass_once_and_fail_once(gate, tmp_path, key, passing, failing):
    constraint = next(item for item in SLGCP_1.constraints if item.key == key)
    trials = Trials(gate, constraint, tmp_path / key)
    try:
        slew = gate.constraint_slews[0]
        reference = trials.reference(slew, slew) if constraint.outcome == "edge" else None
        assert trials.passes(passing * PS, slew, slew, reference)
        assert not trials.passes(failing * PS, slew, slew, reference)
    finally:
        trials.close()


@pytest.mark.parametrize("runt, passed", [(0.0999, True), (0.1001, False), (0.45, False)])
def test_edge_trial_runt_before_the_rise(runt, passed):
    # from the clock edge on, an output may not fall back by more than 10% of VDD before its full rise:
    # the gate's block trials ask for it with from_start, and an edge trial has it without
    output = wave((0, 0), (150, 0), (200, runt * VDD), (260, 0), (400, 0), (450, VDD), (2000, VDD))
    found, _ = judge(synthetic_context(), "edge", TIME, output, 0, 1, 100 * PS, 300 * PS, None, from_start=True)
    assert found is passed
    flip_flop = made_up_context("sg13g2_dfrbp_1")
    assert judge(flip_flop, "edge", TIME, output, 0, 1, 100 * PS, 300 * PS, None)[0] is passed


@pytest.mark.parametrize("dip, passed", [(0.0999, True), (0.1001, False)])
def test_pass_through_split_pulse(dip, passed):
    # GCLK reaches VDD, dips, and rises again before CLK falls
    output = wave((0, 0), (150, 0), (200, VDD), (250, VDD), (280, (1 - dip) * VDD), (310, VDD), (420, VDD), (500, 0),
                  (2000, 0))
    event = Event("pulse", "CLK", "rise", 95 * PS)
    assert passes_through(synthetic_context(), TIME, CLK_PULSE, output, event, 1) is passed


def test_pass_through_not_at_its_old_rail_when_the_pulse_opens():
    output = wave((0, 0.2 * VDD), (150, 0.2 * VDD), (200, VDD), (420, VDD), (500, 0), (2000, 0))
    assert not passes_through(synthetic_context(), TIME, CLK_PULSE, output, Event("pulse", "CLK", "rise", 95 * PS), 1)


def test_low_pulse_runs_every_case(gate):
    sequence = stimuli.pulse_trial(SLGCP_1, "CLK", "fall_constraint", 200 * PS, gate.ramp(gate.pulse_slews[0]),
                                   gate.trial_load, gate.fast)
    assert len(sequence.windows) == len(sequence.events) == 4
    assert [rule for rule, _ in stimuli.gate_low_rules(SLGCP_1)] == ["kept", "kept", "kept", "through"]
