from pathlib import Path

import numpy as np
import pytest

from plovt import stimuli, unseen
from plovt.cells import DFRBP_1, DLHQ_1, leakage_states, reachable, when
from plovt.characterise import make_context, run_leakage
from plovt.deck import Deck, supply
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors
from plovt.when import WhenError

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
PA = 1e-12
FJ = 1e-15


# REACHABLE STATES

@pytest.mark.parametrize("state, expected", [
    ({"CLK": 0, "D": 0, "RESET_B": 0, "Q": 1}, False),
    ({"CLK": 1, "D": 1, "RESET_B": 0, "Q": 1}, False),
    ({"CLK": 0, "D": 0, "RESET_B": 0, "Q": 0}, True),
    ({"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}, True),
    ({"CLK": 0, "D": 0, "RESET_B": 1, "Q": 1}, True),
])
def test_flip_flop_reachable(state, expected):
    assert reachable(DFRBP_1, state) is expected


@pytest.mark.parametrize("state, expected", [
    ({"D": 0, "GATE": 1, "Q": 1}, False),
    ({"D": 1, "GATE": 1, "Q": 0}, False),
    ({"D": 1, "GATE": 1, "Q": 1}, True),
    ({"D": 0, "GATE": 0, "Q": 1}, True),
    ({"D": 1, "GATE": 0, "Q": 0}, True),
])
def test_latch_reachable(state, expected):
    assert reachable(DLHQ_1, state) is expected


def test_state_without_q():
    with pytest.raises(KeyError):
        reachable(DLHQ_1, {"D": 0, "GATE": 0})


def test_state_without_input():
    with pytest.raises(WhenError):
        reachable(DFRBP_1, {"CLK": 0, "D": 0, "Q": 0})


@pytest.mark.parametrize("cell, count", [(DFRBP_1, 12), (DLHQ_1, 6)])
def test_leakage_states(cell, count):
    states = leakage_states(cell)
    assert len(states) == count
    assert len({when(state) for state in states}) == count
    for state in states:
        assert list(state) == cell.inputs + ["Q"]
        assert reachable(cell, state)


def test_held_states_refuses_unreachable():
    states = [{"D": 0, "GATE": 0, "Q": 0}, {"D": 0, "GATE": 1, "Q": 1}]
    with pytest.raises(ValueError, match="unreachable"):
        stimuli.held_states(DLHQ_1, states, 1e-15, 31e-12, 2e-9)


# OPERATING POINTS AND A SETTLED TRANSIENT

@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_leakage")
    context = make_context(load_plan(PLAN), DLHQ_1.name, CORNER, folder, None)
    return context, run_leakage(context)


@pytest.fixture(scope="module")
def settled(latch, tmp_path_factory):
    """The first leakage state held as unseen.leakage_rows holds it, in a transient of its own."""
    context, _ = latch
    state = leakage_states(DLHQ_1)[0]
    instance = stimuli.Instance("XQ", "Q")
    load = context.delay_loads[0]
    sequence = stimuli.held_states(DLHQ_1, [state], load, context.fast, 5e-9)
    params = {**sequence.stimulus.params(), "cload": load}
    deck = Deck(f"{DLHQ_1.name} settled state {CORNER}", DLHQ_1, context.prelude(), sequence.stimulus.structure(),
                [instance], params)
    folder = tmp_path_factory.mktemp("settled")
    with Session(folder, deck, Cache(None)) as session:
        raw = session.run(params, sequence.tstop, sequence.tmax, deck.vectors(), "states")
    vectors = read_vectors(raw, ["time"] + deck.vectors())
    current = -vectors[f"i(v{supply(instance.name)})"]
    return state, sequence, vectors["time"], current


def leakage_of(result, text):
    return next(entry["value"] for entry in result["leakage"] if entry["when"] == text)


def test_run_leakage_values(latch):
    context, result = latch
    entries = result["leakage"]
    assert [entry["when"] for entry in entries] == [when(state) for state in leakage_states(DLHQ_1)]
    assert len({entry["when"] for entry in entries}) == 6
    for entry in entries:
        assert 50e-12 < entry["value"] < 5e-9, f"{entry['when']}: {entry['value']:.3g} W"
    assert result["stats"]["transients"] == 1
    assert result["stats"]["operating_points"] == 6


# The transient starts from its own DC solution with GATE high and D low, which holds Q low, so
# the current before the first edge is that state's leakage by a second route.
def test_transient_start_matches_operating_point(latch, settled):
    context, result = latch
    _, sequence, time, current = settled
    first_edge = sequence.stimulus.starts()[0]
    assert first_edge > 1e-9
    fresh = float(np.interp(first_edge / 2, time, current))
    library = leakage_of(result, "!D&GATE&!Q") / context.vdd
    assert unseen.within(library, fresh, unseen.LEAKAGE_SHARE, unseen.LEAKAGE_FLOOR), \
        f"operating point {library / PA:.1f} pA, transient {fresh / PA:.1f} pA"


def test_settled_transient_matches_operating_point(latch, tmp_path):
    context, result = latch
    state = leakage_states(DLHQ_1)[0]
    fresh = unseen.settled_currents(context, DLHQ_1, [state], tmp_path)[0]
    library = leakage_of(result, when(state)) / context.vdd
    assert unseen.within(library, fresh, unseen.LEAKAGE_SHARE, unseen.LEAKAGE_FLOOR), \
        f"operating point {library / PA:.1f} pA, transient {fresh / PA:.1f} pA"


# ERROR BOUNDS

# The share is taken of the fresh value, so the bound is not symmetric in its arguments.
@pytest.mark.parametrize("library, fresh, expected", [
    (1079.9, 1000, True),
    (1080.1, 1000, False),
    (920.1, 1000, True),
    (919.9, 1000, False),
    (1000, 1085, True),
    (1085, 1000, False),
    (249.9, 200, True),
    (250.1, 200, False),
    (150.1, 200, True),
    (149.9, 200, False),
    (200, 249.9, True),
    (200, 250.1, False),
    (30, 0, True),
    (0, 50.1, False),
])
def test_leakage_bound(library, fresh, expected):
    assert unseen.within(library * PA, fresh * PA, unseen.LEAKAGE_SHARE, unseen.LEAKAGE_FLOOR) is expected


@pytest.mark.parametrize("library, fresh, expected", [
    (107.9, 100, True),
    (108.1, 100, False),
    (92.1, 100, True),
    (91.9, 100, False),
    (100, 108.5, True),
    (108.5, 100, False),
    (11.99, 10, True),
    (12.01, 10, False),
    (8.01, 10, True),
    (7.99, 10, False),
    (10, 11.99, True),
    (10, 12.01, False),
    (-107.9, -100, True),
    (-108.1, -100, False),
    (1.5, -0.4, True),
    (1.7, -0.4, False),
])
def test_power_bound(library, fresh, expected):
    assert unseen.within(library * FJ, fresh * FJ, unseen.POWER_SHARE, unseen.POWER_FLOOR) is expected


@pytest.mark.parametrize("library, fresh", [(np.nan, 100 * PA), (100 * PA, np.nan)])
def test_nan_never_within(library, fresh):
    assert not unseen.within(library, fresh, unseen.LEAKAGE_SHARE, unseen.LEAKAGE_FLOOR)


# STATES FROM WHEN

@pytest.mark.parametrize("cell", [DFRBP_1, DLHQ_1])
def test_state_of_every_leakage_state(cell):
    for state in leakage_states(cell):
        assert unseen.state_of(cell, when(state)) == state


def test_when_joins_literals_as_the_kit_writes_them():
    assert when({"CLK": 0, "D": 0, "RESET_B": 1, "Q": 0}) == "!CLK&!D&RESET_B&!Q"
    assert when({"GATE": 1}) == "GATE"


def test_state_of_reordered_when():
    assert unseen.state_of(DFRBP_1, "Q & !RESET_B & D & !CLK") == {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 1}


@pytest.mark.parametrize("cell, text", [
    (DLHQ_1, "D & GATE"),
    (DFRBP_1, "!RESET_B"),
    (DLHQ_1, "D & !D & GATE & Q"),
])
def test_state_of_not_one_state(cell, text):
    with pytest.raises(SystemExit):
        unseen.state_of(cell, text)


@pytest.mark.parametrize("text", ["D & & GATE & Q", "D & GATE & Q & CLK"])
def test_state_of_garbled_when(text):
    with pytest.raises(WhenError):
        unseen.state_of(DLHQ_1, text)
