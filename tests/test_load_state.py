import pytest

from plovt import stimuli
from plovt.cells import CELLS, DFRBP_1, DFRBPQ_2, leakage_states, passive_states
from plovt.deck import DeckError, Stimulus

NS = 1e-9
LOAD, FAST = 1e-15, 10e-12
HELD = {"CLK": 1, "RESET_B": 0, "Q": 0}


def cases(cell):
    """(state, free pin) of every passive state with its toggled pin, and of every leakage state."""
    passive = [(state, pin) for pin, conditions in cell.passive.items() for condition in conditions
               for state in passive_states(cell, pin, condition)]
    return passive + [(state, None) for state in leakage_states(cell)]


def wrong_levels(cell, stimulus, state, free):
    wanted = {name: level for name, level in state.items() if name != "Q"}
    if free:
        wanted[free] = 0
    return {pin: stimulus.level(pin) for pin in cell.inputs if stimulus.level(pin) != wanted[pin]}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_state_is_loaded_at_its_levels_from_the_start(name):
    cell = CELLS[name]
    for state, free in cases(cell):
        stimulus = Stimulus(cell.inputs, stimuli.state_start(cell))
        stimuli.load_state(cell, stimulus, 0.3 * NS, state, LOAD, FAST, free)
        assert not wrong_levels(cell, stimulus, state, free), (state, free)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_state_is_loaded_at_its_levels_after_the_one_before(name):
    # the passive and leakage decks load one state after another
    cell = CELLS[name]
    stimulus = Stimulus(cell.inputs, stimuli.state_start(cell))
    time = 0.3 * NS
    for state, free in cases(cell):
        time = stimuli.load_state(cell, stimulus, time, state, LOAD, FAST, free) + 1 * NS
        assert not wrong_levels(cell, stimulus, state, free), (state, free)
        if free:
            stimulus.edge(free, time, FAST, 1)
            time = stimulus.edge(free, time + 1 * NS, FAST, 0) + 1 * NS


@pytest.mark.parametrize("cell", [DFRBP_1, DFRBPQ_2], ids=lambda cell: cell.name)
def test_the_clock_rises_where_the_clear_sets_q(cell):
    # Q low with RESET_B low or free for its toggle is set by the clear alone, never by a clock edge
    held = [(state, free) for state, free in cases(cell)
            if all({**state, free: 0}.get(pin) == level for pin, level in HELD.items())]
    assert any(free == "RESET_B" for _, free in held) and any(free is None for _, free in held)
    for state, free in held:
        stimulus = Stimulus(cell.inputs, stimuli.state_start(cell))
        stimuli.load_state(cell, stimulus, 0.3 * NS, state, LOAD, FAST, free)
        assert stimulus.level("CLK") == 1
        assert [event[2] for event in stimulus.events["RESET_B"]] == []


def test_a_state_left_short_of_its_levels_raises(monkeypatch):
    monkeypatch.setattr(stimuli, "load_plain", lambda cell, stimulus, time, *rest, **named: time)
    stimulus = Stimulus(DFRBP_1.inputs, stimuli.state_start(DFRBP_1))
    with pytest.raises(DeckError, match="CLK"):
        stimuli.load_state(DFRBP_1, stimulus, 0.3 * NS, {"CLK": 1, "D": 0, "RESET_B": 0, "Q": 0}, LOAD, FAST)


def test_a_state_without_a_pin_raises():
    stimulus = Stimulus(DFRBP_1.inputs, stimuli.state_start(DFRBP_1))
    with pytest.raises(KeyError):
        stimuli.load_state(DFRBP_1, stimulus, 0.3 * NS, {"CLK": 1, "RESET_B": 1, "Q": 1}, LOAD, FAST)
