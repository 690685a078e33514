import dataclasses
from pathlib import Path

import numpy as np
import pytest

from plovt import measure, stimuli
from plovt.cells import (
    DFRBP_1, DFRBPQ_2, DLHQ_1, DLLRQ_1, DelayArc, all_states, asserted, leakage_states, reachable, released,
)
from plovt.characterise import delay_deck, delay_point, follows, make_context, measure_arc
from plovt.deck import Deck, end_of
from plovt.liberty import LibertyError, merged_groups
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
PS = 1e-12
NS = 1e-9


def with_attributes(cell, **attributes):
    """A copy of the cell whose storage group has the given attributes changed."""
    group = {**cell.group, "attributes": {**cell.group["attributes"], **attributes}}
    return dataclasses.replace(cell, group=group)


def level_at(stimulus, pin, time):
    """Level of pin at time, or None while one of its edges or pulses is under way."""
    level = stimulus.initial[pin]
    for event in stimulus.events[pin]:
        if end_of(event) <= time:
            level = event[2]
        elif event[0] - event[1] / 2 < time:
            return None
    return level


def levels_at(stimulus, time):
    return {pin: level_at(stimulus, pin, time) for pin in stimulus.pins}


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    return make_context(load_plan(PLAN), DLLRQ_1.name, CORNER, tmp_path_factory.mktemp("dllrq"), None)


# STORAGE GROUP ROLES

@pytest.mark.parametrize("cell, pin, role", [
    (DLLRQ_1, "D", "data"),
    (DLLRQ_1, "GATE_N", "enable"),
    (DLLRQ_1, "RESET_B", "clear"),
    (DFRBPQ_2, "CLK", "clock"),
    (DFRBPQ_2, "D", "data"),
    (DFRBPQ_2, "RESET_B", "clear"),
    (DLHQ_1, "GATE", "enable"),
])
def test_role(cell, pin, role):
    assert stimuli.role(cell, pin) == role


@pytest.mark.parametrize("cell", [DLLRQ_1, DFRBPQ_2])
def test_output_has_no_role(cell):
    with pytest.raises(KeyError):
        stimuli.role(cell, "Q")


@pytest.mark.parametrize("cell, related_pin, build", [
    (DLLRQ_1, "D", stimuli.data_to_q),
    (DLLRQ_1, "GATE_N", stimuli.gate_to_q),
    (DLLRQ_1, "RESET_B", stimuli.latch_reset_states),
    (DFRBPQ_2, "CLK", stimuli.clock_to_q),
    (DFRBPQ_2, "RESET_B", stimuli.reset_states),
])
def test_delay_sequence(cell, related_pin, build):
    assert stimuli.delay_sequence(cell, related_pin) is build


@pytest.mark.parametrize("cell, attribute, found", [
    (DLLRQ_1, "enable", ("GATE_N", 0)),
    (DLLRQ_1, "clear", ("RESET_B", 0)),
    (DLLRQ_1, "preset", None),
    (DFRBPQ_2, "clear", ("RESET_B", 0)),
    (DFRBPQ_2, "enable", None),
    (DLHQ_1, "enable", ("GATE", 1)),
    (DLHQ_1, "clear", None),
])
def test_asserted(cell, attribute, found):
    assert asserted(cell, attribute) == found


@pytest.mark.parametrize("text", ["!GATE", "GATE_N & D", "!Q", "!", ""])
def test_asserted_garbled(text):
    with pytest.raises(KeyError):
        asserted(with_attributes(DLLRQ_1, enable=text), "enable")


@pytest.mark.parametrize("cell, levels", [(DLLRQ_1, {"RESET_B": 1}), (DFRBPQ_2, {"RESET_B": 1}), (DLHQ_1, {})])
def test_released(cell, levels):
    assert released(cell) == levels


# REACHABLE STATES

@pytest.mark.parametrize("cell, count", [(DLLRQ_1, 10), (DFRBPQ_2, 12)])
def test_reachable_count(cell, count):
    states = all_states(cell)
    assert len(states) == 2 ** (len(cell.inputs) + 1)
    assert sum(reachable(cell, state) for state in states) == count
    assert len(leakage_states(cell)) == count


@pytest.mark.parametrize("state, expected", [
    ({"D": 1, "GATE_N": 0, "RESET_B": 0, "Q": 1}, False),
    ({"D": 1, "GATE_N": 0, "RESET_B": 0, "Q": 0}, True),
    ({"D": 1, "GATE_N": 1, "RESET_B": 0, "Q": 1}, False),
    ({"D": 1, "GATE_N": 0, "RESET_B": 1, "Q": 0}, False),
    ({"D": 0, "GATE_N": 0, "RESET_B": 1, "Q": 0}, True),
    ({"D": 0, "GATE_N": 1, "RESET_B": 1, "Q": 1}, True),
])
def test_latch_with_clear_reachable(state, expected):
    assert reachable(DLLRQ_1, state) is expected


def test_reachable_without_q_raises():
    with pytest.raises(KeyError):
        reachable(DLLRQ_1, {"D": 0, "GATE_N": 0, "RESET_B": 1})


# ARC SENSE

NEGATIVE_FALL = DelayArc("Q_N", "RESET_B", "clear", "negative_unate", ("fall",))


@pytest.mark.parametrize("arc, rise, fall", [
    (DLLRQ_1.delay_arcs[3], True, False),  # preset, positive_unate, rise
    (DLLRQ_1.delay_arcs[2], False, True),  # clear, positive_unate, fall
    (DFRBP_1.delay_arcs[3], False, True),  # preset, negative_unate, rise
    (NEGATIVE_FALL, True, False),
    (DLLRQ_1.delay_arcs[1], False, True),  # falling_edge, non_unate: only the opening GATE_N fall
    (DFRBP_1.delay_arcs[0], True, False),  # rising_edge, non_unate: only the CLK rise
    (DLLRQ_1.delay_arcs[0], True, True),  # positive_unate, rise and fall
])
def test_follows(arc, rise, fall):
    assert (follows(arc, "rise"), follows(arc, "fall")) == (rise, fall)


# MERGED POWER GROUPS

def power_group(related_pin, *tables, when=None):
    return {"pin": "Q", "related_pin": related_pin, "when": when,
            "tables": [{"name": name, "values": [[number]]} for number, name in enumerate(tables)]}


@pytest.mark.parametrize("order", [0, 1])
def test_merged_groups_clear_and_preset(order):
    gate = power_group("GATE_N", "rise_power", "fall_power")
    clear, preset = power_group("RESET_B", "fall_power"), power_group("RESET_B", "rise_power")
    pair = [clear, preset] if order == 0 else [preset, clear]
    merged = merged_groups([gate, *pair])
    assert [group["related_pin"] for group in merged] == ["GATE_N", "RESET_B"]
    assert merged[0] == gate
    assert [table["name"] for table in merged[1]["tables"]] == ["rise_power", "fall_power"]
    assert merged[1]["tables"][0] is preset["tables"][0] and merged[1]["tables"][1] is clear["tables"][0]
    assert len(clear["tables"]) == len(preset["tables"]) == 1


def test_merged_groups_keep_other_when_apart():
    groups = [power_group("RESET_B", "fall_power"), power_group("RESET_B", "rise_power", when="D")]
    assert len(merged_groups(groups)) == 2


def test_merged_groups_same_table_raises():
    with pytest.raises(LibertyError, match="same table"):
        merged_groups([power_group("RESET_B", "fall_power"), power_group("RESET_B", "fall_power")])


# LATCH CLEAR SEQUENCE

def test_latch_reset_states_events(latch):
    sequence = stimuli.latch_reset_states(DLLRQ_1, latch.ramp(latch.delay_slews[0]), latch.delay_loads[0],
                                          latch.fast)
    assert [(event.name, event.pin, event.edge, event.state) for event in sequence.events] == [
        ("gate_n0_data1", "RESET_B", "fall", (0, 1)),
        ("gate_n0_data1_release", "RESET_B", "rise", (0, 1)),
        ("gate_n1_data0", "RESET_B", "fall", (1, 0)),
        ("gate_n1_data1", "RESET_B", "fall", (1, 1)),
    ]
    for event in sequence.events:
        gate, data = event.state
        before = levels_at(sequence.stimulus, event.start)
        assert before == {"D": data, "GATE_N": gate, "RESET_B": int(event.edge == "fall")}, event.name


def test_latch_reset_states_structure(latch):
    first, last = (stimuli.latch_reset_states(DLLRQ_1, latch.ramp(slew), load, latch.fast)
                   for slew, load in ((latch.delay_slews[0], latch.delay_loads[0]),
                                      (latch.delay_slews[-1], latch.delay_loads[-1])))
    assert first.stimulus.structure() == last.stimulus.structure()
    assert last.tstop > first.tstop


# PASSIVE SEQUENCES

@pytest.mark.parametrize("pin", ["D", "GATE_N", "RESET_B"])
def test_latch_passive_keeps_d_at_q_while_open(latch, pin):
    sequence = stimuli.passive(DLLRQ_1, pin, latch.ramp(latch.delay_slews[0]), latch.delay_loads[0], latch.fast)
    assert len(sequence.events) == 2 * len(DLLRQ_1.passive[pin])
    checked = 0
    for event in sequence.events:
        state = dict(event.state)
        for time in (event.start, event.stop - 1e-15):
            levels = levels_at(sequence.stimulus, time)
            assert {name: level for name, level in levels.items() if name != pin} == {
                name: state[name] for name in levels if name != pin}, f"{event.name} at {time:.4g} s"
            if levels["GATE_N"] == 0 and levels["RESET_B"] == 1:
                assert levels["D"] == state["Q"], f"{event.name}: D differs from Q at {time:.4g} s while open"
                checked += 1
        assert levels_at(sequence.stimulus, event.start)[pin] == int(event.edge == "fall")
    if pin != "D":
        assert checked > 0


# LATCH PULSE TRIALS

def test_gate_pulse_starts_closed_and_cleared(latch):
    sequence = stimuli.pulse_trial(DLLRQ_1, "GATE_N", "fall_constraint", 100 * PS, latch.ramp(latch.pulse_slews[0]),
                                   latch.trial_load, latch.fast)
    stimulus = sequence.stimulus
    assert stimulus.initial == {"D": 1, "GATE_N": 1, "RESET_B": 0}
    pulse = sequence.events[0]
    assert (pulse.pin, pulse.edge) == ("GATE_N", "fall")
    assert levels_at(stimulus, pulse.start) == {"D": 1, "GATE_N": 1, "RESET_B": 1}
    assert stimulus.structure() == (("D", 1, ()), ("GATE_N", 1, ("pulse",)), ("RESET_B", 0, (1,)))


def test_reset_pulse_starts_high_and_closed(latch):
    sequence = stimuli.pulse_trial(DLLRQ_1, "RESET_B", "fall_constraint", 100 * PS,
                                   latch.ramp(latch.pulse_slews[0]), latch.trial_load, latch.fast)
    stimulus = sequence.stimulus
    assert stimulus.initial == {"D": 1, "GATE_N": 0, "RESET_B": 1}
    pulse = sequence.events[0]
    assert (pulse.pin, pulse.edge) == ("RESET_B", "fall")
    assert levels_at(stimulus, pulse.start) == {"D": 1, "GATE_N": 1, "RESET_B": 1}
    assert stimulus.structure() == (("D", 1, ()), ("GATE_N", 0, (1,)), ("RESET_B", 1, ("pulse",)))


@pytest.mark.parametrize("pin, table", [("D", "rise_constraint"), ("D", "fall_constraint"), ("Q", "fall_constraint")])
def test_latch_pulse_on_unknown_pin_raises(latch, pin, table):
    with pytest.raises(ValueError, match="no pulse trial"):
        stimuli.pulse_trial(DLLRQ_1, pin, table, 100 * PS, latch.ramp(latch.pulse_slews[0]), latch.trial_load,
                            latch.fast)


# ACTIVE-LOW ENABLE IN SIMULATION

def run_sequence(context, cell, sequence, related_pin, folder):
    deck = Deck(f"{cell.name} {related_pin} arcs {CORNER}", cell, context.prelude(), sequence.stimulus.structure(),
                stimuli.delay_instances(cell, related_pin),
                {**sequence.stimulus.params(), "cload": context.delay_loads[0]})
    with Session(folder, deck, Cache(None)) as session:
        raw = session.run({**sequence.stimulus.params(), "cload": context.delay_loads[0]}, sequence.tstop,
                          sequence.tmax, deck.vectors(), "point")
    return read_vectors(raw, ["time"] + deck.vectors())


def test_data_to_q_follows_with_gate_low(latch, tmp_path):
    assert asserted(DLLRQ_1, "enable") == ("GATE_N", 0)
    arc = DLLRQ_1.delay_arcs[0]
    load = latch.delay_loads[0]
    sequence = stimuli.data_to_q(DLLRQ_1, latch.ramp(latch.delay_slews[0]), load, latch.fast)
    assert sequence.stimulus.initial["GATE_N"] == 0
    vectors = run_sequence(latch, DLLRQ_1, sequence, "D", tmp_path / "low")
    found = measure_arc(latch, DLLRQ_1, arc, sequence, vectors, load)
    for edge in ("rise", "fall"):
        assert 20 * PS < found[edge][1] < 500 * PS, f"D to Q {edge} delay {found[edge][1] / PS:.1f} ps"


# Taken as active high, the deck holds GATE_N high and the latch closed, so Q cannot follow D.
def test_data_to_q_with_gate_taken_active_high(latch, tmp_path):
    high = with_attributes(DLLRQ_1, enable="GATE_N")
    assert asserted(high, "enable") == ("GATE_N", 1)
    load = latch.delay_loads[0]
    sequence = stimuli.data_to_q(high, latch.ramp(latch.delay_slews[0]), load, latch.fast)
    assert sequence.stimulus.initial["GATE_N"] == 1
    vectors = run_sequence(latch, high, sequence, "D", tmp_path / "high")
    output = vectors["v(q_xq)"]
    assert np.ptp(output) < 0.1 * latch.vdd
    with pytest.raises(measure.MeasureError):
        measure_arc(latch, high, high.delay_arcs[0], sequence, vectors, load)


# PRESET ARC IN SIMULATION

def test_reset_release_is_the_preset_arc(latch, tmp_path):
    deck, build = delay_deck(latch, "RESET_B")
    slew, load = latch.delay_slews[0], latch.delay_loads[0]
    with Session(tmp_path / "reset", deck, Cache(None)) as session:
        found = delay_point(latch, deck, build, session, "RESET_B", slew, load, "point")
        vectors = read_vectors(session.folder / "point.raw", ["time"] + deck.vectors())
    sequence = build(DLLRQ_1, latch.ramp(slew), load, latch.fast)

    # Q rises after the release and falls after every clear
    time_axis, output, reset_b = vectors["time"], vectors["v(q_xq)"], vectors["v(reset_b)"]
    half = latch.vdd / 2
    for event in sequence.events:
        t_in = measure.crossing(time_axis, reset_b, half, event.edge, event.start)
        assert (np.interp(t_in, time_axis, output) < half) == (event.edge == "rise"), event.name
        measure.crossing(time_axis, output, half, event.edge, t_in)
    release = sequence.events[1]
    t_in = measure.crossing(time_axis, reset_b, half, "rise", release.start)
    rise_delay = measure.crossing(time_axis, output, half, "rise", t_in) - t_in

    by_type = {arc.timing_type: edges for arc, edges in found.items()}
    assert set(by_type) == {"clear", "preset"}
    assert set(by_type["preset"]) == {"rise"} and set(by_type["clear"]) == {"fall"}
    state, delay, _, _ = by_type["preset"]["rise"]
    assert state == (0, 1)
    assert delay == pytest.approx(rise_delay, rel=1e-9)


def test_latch_trial_on_a_pin_that_is_no_clear_raises():
    group = {**DLLRQ_1.group, "attributes": {key: value for key, value in DLLRQ_1.group["attributes"].items()
                                             if key != "clear"}}
    cell = dataclasses.replace(DLLRQ_1, group=group)
    recovery = next(item for item in cell.constraints if item.timing_type == "recovery_rising")
    with pytest.raises(ValueError, match="no latch trial for RESET_B"):
        stimuli.trial(cell, recovery, 0.0, 31e-12, 31e-12, 1e-15, 31e-12)
