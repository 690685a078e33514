import dataclasses
import itertools

import pytest

from plovt.cells import (
    DFRBP_1, DLHQ_1, SDFBBP_1, DelayArc, all_states, condition_text, event_states, forced, leakage_states,
    passive_states, reachable, released, toggle_moves, when,
)
from plovt.when import evaluate

NEXT_STATE = SDFBBP_1.group["attributes"]["next_state"]
DATA = ("CLK", "D", "SCD", "SCE")


def with_attributes(cell, **attributes):
    group = {**cell.group, "attributes": {**cell.group["attributes"], **attributes}}
    return dataclasses.replace(cell, group=group)


def state(**levels):
    """A full state of the cell: every pin low and both asynchronous pins released unless given."""
    return {**{name: 0 for name in SDFBBP_1.inputs}, "RESET_B": 1, "SET_B": 1, "Q": 0, **levels}


def captured(levels):
    return int(evaluate(NEXT_STATE, levels))


def key(levels):
    return tuple(sorted(levels.items()))


# REACHABLE STATES

@pytest.mark.parametrize("clear, preset, stored", [
    (0, 0, 1),  # both asserted
    (0, 1, 0),  # clear alone
    (1, 0, 1),  # preset alone
])
@pytest.mark.parametrize("data", [(0, 0, 0, 0), (1, 1, 1, 1), (1, 0, 1, 0)])
def test_asserted_states_force_q(clear, preset, stored, data):
    levels = state(RESET_B=clear, SET_B=preset, **dict(zip(DATA, data)))
    assert reachable(SDFBBP_1, {**levels, "Q": stored})
    assert not reachable(SDFBBP_1, {**levels, "Q": 1 - stored})


def test_released_states_hold_either_q():
    for stored in (0, 1):
        assert reachable(SDFBBP_1, state(CLK=1, D=1, Q=stored))


def test_leakage_state_count():
    assert len(all_states(SDFBBP_1)) == 128
    assert len(leakage_states(SDFBBP_1)) == 80


@pytest.mark.parametrize("value", [None, "X", "N", "T", "h"])
def test_both_asserted_needs_h_or_l(value):
    attributes = {name: text for name, text in SDFBBP_1.group["attributes"].items() if name != "clear_preset_var1"}
    if value is not None:
        attributes["clear_preset_var1"] = value
    cell = dataclasses.replace(SDFBBP_1, group={**SDFBBP_1.group, "attributes": attributes})
    with pytest.raises(KeyError, match="clear_preset_var1"):
        reachable(cell, state(RESET_B=0, SET_B=0, Q=1))


# FORCED OUTPUTS

@pytest.mark.parametrize("clear, preset, outputs", [
    (0, 0, (1, 0)),
    (0, 1, (0, 1)),
    (1, 0, (1, 0)),
    (1, 1, None),
])
def test_forced(clear, preset, outputs):
    for data in itertools.product((0, 1), repeat=len(DATA)):
        levels = {name: level for name, level in state(RESET_B=clear, SET_B=preset, **dict(zip(DATA, data))).items()
                  if name != "Q"}
        assert forced(SDFBBP_1, levels) == outputs


@pytest.mark.parametrize("var1, var2, outputs", [("L", "H", (0, 1)), ("H", "H", (1, 1)), ("L", "L", (0, 0))])
def test_forced_follows_the_group(var1, var2, outputs):
    cell = with_attributes(SDFBBP_1, clear_preset_var1=var1, clear_preset_var2=var2)
    assert forced(cell, {"RESET_B": 0, "SET_B": 0}) == outputs


@pytest.mark.parametrize("var2", ["X", "", "1"])
def test_forced_garbled_var2_raises(var2):
    with pytest.raises(KeyError, match="clear_preset_var1/2"):
        forced(with_attributes(SDFBBP_1, clear_preset_var2=var2), {"RESET_B": 0, "SET_B": 0})


# TOGGLES

@pytest.mark.parametrize("levels, moves", [
    ({"SCE": 0, "D": 1, "Q": 1}, False),
    ({"SCE": 0, "D": 1, "Q": 0}, True),
    ({"SCE": 1, "D": 1, "SCD": 0, "Q": 0}, False),
    ({"SCE": 1, "D": 1, "SCD": 0, "Q": 1}, True),
    ({"SCE": 0, "D": 0, "SCD": 1, "Q": 1}, True),
])
def test_clock_moves_q_only_toward_the_next_state(levels, moves):
    assert toggle_moves(SDFBBP_1, state(**levels), "CLK") is moves


@pytest.mark.parametrize("levels", [{"RESET_B": 0}, {"SET_B": 0}, {"RESET_B": 0, "SET_B": 0}])
def test_clock_moves_nothing_while_asserted(levels):
    for stored in (0, 1):
        assert not toggle_moves(SDFBBP_1, state(D=1 - stored, Q=stored, **levels), "CLK")


# RESET_B rises from its asserted level: with SET_B high Q is already low, with SET_B low it stays high
@pytest.mark.parametrize("preset, stored", [(1, 0), (0, 1)])
def test_reset_toggle_moves_nothing(preset, stored):
    assert not toggle_moves(SDFBBP_1, state(RESET_B=0, SET_B=preset, Q=stored), "RESET_B")


# SET_B released with RESET_B low leaves the clear alone, so Q falls
@pytest.mark.parametrize("clear, moves", [(1, False), (0, True)])
def test_set_toggle(clear, moves):
    assert toggle_moves(SDFBBP_1, state(SET_B=0, RESET_B=clear, Q=1), "SET_B") is moves


def test_toggle_of_a_latch_raises():
    with pytest.raises(KeyError, match="flip-flops only"):
        toggle_moves(DLHQ_1, {"D": 0, "GATE": 0, "Q": 0}, "GATE")


# PASSIVE CONDITIONS

@pytest.mark.parametrize("pin, condition", [
    ("CLK", {"RESET_B": 1, "SET_B": 1}),
    ("CLK", "RESET_B&SET_B"),
    ("CLK", {"RESET_B": 1, "SET_B": 1, "SCE": 0, "D": 1}),
    ("SET_B", {"RESET_B": 0}),
    ("SET_B", "!RESET_B"),
])
def test_condition_covering_a_switching_state_raises(pin, condition):
    with pytest.raises(ValueError, match="moves an output"):
        passive_states(SDFBBP_1, pin, condition)


# passive_states judges a condition with the pin low only, but a power tool also applies it to the
# pin's fall. RESET_B falling with SET_B and Q high clears Q, and {"SET_B": 1} covers that state.
@pytest.mark.parametrize("pin, condition", [("RESET_B", {"SET_B": 1}), ("SET_B", {"RESET_B": 1})])
def test_condition_covering_a_switching_fall_raises(pin, condition):
    with pytest.raises(ValueError, match="moves an output"):
        passive_states(SDFBBP_1, pin, condition)


@pytest.mark.parametrize("pin, condition", [
    ("CLK", {"SCAN": 1}),
    ("CLK", {"CLK": 0, "RESET_B": 0}),
    ("D", {"Q_N": 0, "CLK": 0}),
    ("SCE", "!CLK&(D^TE)"),
    ("SCE", "SCE&CLK"),
])
def test_condition_naming_an_unknown_pin_raises(pin, condition):
    with pytest.raises(KeyError, match="names"):
        passive_states(SDFBBP_1, pin, condition)


def test_condition_of_no_reachable_state_raises():
    # with RESET_B low and SET_B high the clear holds Q low, at either level of D
    with pytest.raises(ValueError, match="covers no reachable state"):
        passive_states(SDFBBP_1, "D", {"RESET_B": 0, "SET_B": 1, "Q": 1})


@pytest.mark.parametrize("pin, counts", [
    ("CLK", (16, 4, 8, 4)),
    ("D", (10, 10, 20)),
    ("SCD", (10, 10, 20)),
    ("SCE", (10, 10, 20)),
    ("RESET_B", (4, 12, 16)),
    ("SET_B", (4, 12)),
])
def test_conditions_split_the_quiet_states(pin, counts):
    covered = [passive_states(SDFBBP_1, pin, condition) for condition in SDFBBP_1.passive[pin]]
    assert tuple(len(states) for states in covered) == counts
    found = [key(item) for states in covered for item in states]
    assert len(found) == len(set(found)), f"{pin}: two conditions cover one state"

    # every reachable state in which the toggle moves nothing is covered
    others = [name for name in SDFBBP_1.inputs if name != pin] + ["Q"]
    quiet = set()
    for levels in itertools.product((0, 1), repeat=len(others)):
        item = dict(zip(others, levels))
        if reachable(SDFBBP_1, {**item, pin: 0}) and not toggle_moves(SDFBBP_1, {**item, pin: 0}, pin):
            quiet.add(key(item))
    assert set(found) == quiet


def test_condition_text():
    assert condition_text({"RESET_B": 1, "Q": 0}) == "RESET_B&!Q"
    assert condition_text("!CLK&(D^SCD)") == "!CLK&(D^SCD)"
    assert when({"CLK": 0, "D": 1, "SET_B": 1}) == "!CLK&D&SET_B"


# CLOCK EVENT STATES

CLOCK_ARCS = [arc for arc in SDFBBP_1.delay_arcs if arc.related_pin == "CLK"]


@pytest.mark.parametrize("arc", CLOCK_ARCS, ids=[f"{arc.pin}-{arc.when}" for arc in CLOCK_ARCS])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_event_states(arc, edge):
    states = event_states(SDFBBP_1, arc, edge)
    assert len(states) == (2 if arc.when == "SCE" else 4)
    assert len({key(item) for item in states}) == len(states)
    new = int(edge == "rise") if arc.pin == "Q" else int(edge == "fall")
    for item in states:
        assert item["CLK"] == 0 and item["RESET_B"] == 1 and item["SET_B"] == 1
        assert item["Q"] == 1 - new
        assert captured({**item, "CLK": 1}) == new
        if arc.when == "SCE":
            assert item["SCE"] == 1

    # the when-less arc takes SCE either way with the unselected data pin either way
    if arc.when is None:
        unselected = {(item["SCE"], item["D"] if item["SCE"] else item["SCD"]) for item in states}
        assert unselected == {(0, 0), (0, 1), (1, 0), (1, 1)}


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_scan_states_are_among_the_whenless_ones(pin, edge):
    scan, plain = (next(arc for arc in CLOCK_ARCS if arc.pin == pin and arc.when == text) for text in ("SCE", None))
    assert {key(item) for item in event_states(SDFBBP_1, scan, edge)} < {
        key(item) for item in event_states(SDFBBP_1, plain, edge)}


def test_when_naming_an_unknown_pin_raises():
    arc = DelayArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall"), "TE")
    with pytest.raises(ValueError, match="TE"):
        event_states(SDFBBP_1, arc, "rise")


@pytest.mark.parametrize("text", ["CLK", "SCE&!SCE", "!RESET_B"])
def test_when_met_by_no_event_raises(text):
    arc = DelayArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall"), text)
    with pytest.raises((KeyError, ValueError)):
        event_states(SDFBBP_1, arc, "rise")


# ASYNCHRONOUS EVENT STATES

@pytest.mark.parametrize("index, count, stored", [(4, 4, 0), (5, 4, 0), (6, 8, 1), (7, 8, 1)])
def test_asynchronous_event_states(index, count, stored):
    arc = SDFBBP_1.delay_arcs[index]
    edge = arc.edges[0]
    states = event_states(SDFBBP_1, arc, edge)
    assert len(states) == count
    for item in states:
        assert reachable(SDFBBP_1, item)
        assert item[arc.related_pin] == 1
        assert item["Q"] == 1 - stored
        after = {name: level for name, level in item.items() if name not in ("Q", arc.related_pin)}
        assert forced(SDFBBP_1, {**after, arc.related_pin: 0})[0] == stored


# CONSTRAINT BLOCKS

def block_state(constraint, levels, old):
    rising = constraint.table == "rise_constraint"
    related = 1 if constraint.timing_type.endswith("rising") else 0
    return {**released(SDFBBP_1), **levels, constraint.pin: 1 - int(rising), constraint.related_pin: 1 - related,
            "Q": old}


@pytest.mark.parametrize("constraint", SDFBBP_1.constraints, ids=[item.key for item in SDFBBP_1.constraints])
def test_every_block_is_a_reachable_state(constraint):
    assert constraint.sides
    assert constraint.old is None and constraint.new is None
    for levels, old, new in constraint.sides:
        item = block_state(constraint, levels, old)
        assert set(item) == set(SDFBBP_1.inputs) | {"Q"}
        assert reachable(SDFBBP_1, item), f"{constraint.key} block {levels}"
        assert old in (0, 1) and new in (0, 1)


SYNCHRONOUS = [item for item in SDFBBP_1.constraints if item.pin in ("D", "SCD", "SCE")]


@pytest.mark.parametrize("constraint", SYNCHRONOUS, ids=[item.key for item in SYNCHRONOUS])
def test_data_blocks_load_q_opposite_to_the_capture(constraint):
    rising = int(constraint.table == "rise_constraint")
    # setup captures the constrained pin's new level, hold its old one
    level = rising if constraint.timing_type.startswith("setup") else 1 - rising
    for levels, old, new in constraint.sides:
        assert captured({**levels, constraint.pin: level}) == new, f"{constraint.key} block {levels}"
        assert old == 1 - new
        # the other edge of the race captures the other value, so the trial can fail
        assert captured({**levels, constraint.pin: 1 - level}) == old


@pytest.mark.parametrize("pin, select, other", [("D", 0, "SCD"), ("SCD", 1, "D")])
def test_data_blocks_take_the_unselected_pin_both_ways(pin, select, other):
    for constraint in (item for item in SYNCHRONOUS if item.pin == pin):
        assert [levels for levels, _, _ in constraint.sides] == [{"SCE": select, other: 0}, {"SCE": select, other: 1}]


def test_scan_enable_blocks_capture_opposite_values():
    for constraint in (item for item in SYNCHRONOUS if item.pin == "SCE"):
        assert [(levels["D"], levels["SCD"]) for levels, _, _ in constraint.sides] == [(0, 1), (1, 0)]
        assert sorted(new for _, _, new in constraint.sides) == [0, 1]


@pytest.mark.parametrize("key_name, old, new", [
    ("recovery_rising_RESET_B_rise", 0, 1),
    ("removal_rising_RESET_B_rise", 0, 0),
    ("recovery_rising_SET_B_rise", 1, 0),
    ("removal_rising_SET_B_rise", 1, 1),
])
def test_recovery_and_removal_blocks(key_name, old, new):
    constraint = next(item for item in SDFBBP_1.constraints if item.key == key_name)
    (levels, block_old, block_new), = constraint.sides
    assert (block_old, block_new) == (old, new)
    item = block_state(constraint, levels, old)
    assert forced(SDFBBP_1, {name: level for name, level in item.items() if name != "Q"})[0] == old
    # the clock captures the other value, so an edge too near the release moves Q
    assert captured(item) == 1 - old


@pytest.mark.parametrize("key_name, new", [("non_seq_setup_rising_SET_B_rise", 0), ("non_seq_hold_rising_SET_B_rise", 1)])
def test_non_seq_blocks_start_both_asserted(key_name, new):
    constraint = next(item for item in SDFBBP_1.constraints if item.key == key_name)
    assert (constraint.related_pin, constraint.outcome) == ("RESET_B", "level")
    assert {(levels["CLK"], levels["D"]) for levels, _, _ in constraint.sides} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for levels, old, block_new in constraint.sides:
        item = block_state(constraint, levels, old)
        assert (item["RESET_B"], item["SET_B"], old, block_new) == (0, 0, 1, new)


def test_old_cells_keep_one_block_trials():
    assert all(not item.sides and item.old is not None for item in DFRBP_1.constraints)
