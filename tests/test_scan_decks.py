import dataclasses

import numpy as np
import pytest

from plovt import characterise, stimuli
from plovt.cells import CELLS, SDFBBP_1, forced, passive_states, when
from plovt.characterise import (
    LATE, PULSE_SEED, Trials, judge, make_context, passive_census, passive_deck, pulse_passes,
)
from plovt.deck import Deck
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors
from plovt.search import SearchError
from made_up_waves import CORNER, NS, PLAN, PS, VDD, piecewise
from made_up_waves import synthetic_context as made_up_context


@pytest.fixture(scope="module")
def scan(tmp_path_factory):
    return make_context(load_plan(PLAN), SDFBBP_1.name, CORNER, tmp_path_factory.mktemp("sdfbbp"), None)


def with_attributes(cell, **attributes):
    group = {**cell.group, "attributes": {**cell.group["attributes"], **attributes}}
    return dataclasses.replace(cell, group=group)


SCAN_SWAPPED = with_attributes(SDFBBP_1, next_state="(!SCE&SCD)|(SCE&D)")
SET_CLEAR_SWAPPED = with_attributes(SDFBBP_1, clear="!SET_B", preset="!RESET_B")


# JUDGE ON MADE-UP WAVES

def synthetic_context():
    return made_up_context(SDFBBP_1.name)


TIME = np.arange(3001) * PS


def wave(*corners):
    return piecewise(TIME, *corners)


@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("level", [0, 1])
def test_level_that_holds_may_move_a_tenth(share, passed, level):
    rail = level * VDD
    dip = share * VDD * (-1 if level else 1)
    output = wave((0, rail), (1200, rail), (1250, rail + dip), (1300, rail), (3000, rail))
    assert judge(synthetic_context(), "level", TIME, output, level, level, 1000 * PS, 1100 * PS, None) == (
        passed, None)


def test_level_judges_from_the_first_edge():
    # a dip before both edges is not part of the trial
    output = wave((0, VDD), (400, VDD), (450, 0.5 * VDD), (500, VDD), (3000, VDD))
    context = synthetic_context()
    assert judge(context, "level", TIME, output, 1, 1, 1000 * PS, 600 * PS, None) == (True, None)
    assert judge(context, "level", TIME, output, 1, 1, 1000 * PS, 420 * PS, None) == (False, None)


@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False)])
def test_level_that_moves_may_come_back_a_tenth(share, passed):
    output = wave((0, VDD), (1200, VDD), (1300, 0.0), (1500, 0.0), (1550, share * VDD), (1600, 0.0), (3000, 0.0))
    found, delay = judge(synthetic_context(), "level", TIME, output, 1, 0, 1100 * PS, 1000 * PS, None)
    assert found is passed
    assert delay == pytest.approx(250 * PS, abs=1e-15)


@pytest.mark.parametrize("related, constrained", [(1000, 1100), (1100, 1000)])
def test_level_delay_runs_from_the_earlier_edge(related, constrained):
    output = wave((0, VDD), (1200, VDD), (1300, 0.0), (3000, 0.0))
    found, delay = judge(synthetic_context(), "level", TIME, output, 1, 0, related * PS, constrained * PS, None)
    assert found
    assert delay == pytest.approx(250 * PS, abs=1e-15)


@pytest.mark.parametrize("margin, passed", [(1.0999, True), (1.1001, False)])
def test_edge_against_its_reference(margin, passed):
    output = wave((0, 0.0), (1250, 0.0), (1350, VDD), (3000, VDD))
    context = synthetic_context()
    found, delay = judge(context, "edge", TIME, output, 0, 1, 1000 * PS, 800 * PS, None)
    assert found and delay == pytest.approx(300 * PS, abs=1e-15)
    assert judge(context, "edge", TIME, output, 0, 1, 1000 * PS, 800 * PS, delay / margin) == (passed, delay)


@pytest.mark.parametrize("outcome, old, new", [("edge", 0, 1), ("edge", 1, 0), ("level", 1, 0), ("level", 1, 1),
                                               ("steady", 0, 0), ("transparent", 0, 1)])
@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False)])
def test_final_value_just_past_a_tenth(outcome, old, new, share, passed):
    end = new * VDD + share * VDD * (-1 if new else 1)
    output = wave((0, old * VDD), (1250, old * VDD), (1350, new * VDD), (2900, new * VDD), (3000, end))
    found, delay = judge(synthetic_context(), outcome, TIME, output, old, new, 1000 * PS, 1100 * PS, None)
    assert found is passed
    if not passed:
        assert delay is None


def test_unknown_outcome_raises():
    output = wave((0, 0.0), (1250, 0.0), (1350, VDD), (3000, VDD))
    with pytest.raises(KeyError):
        judge(synthetic_context(), "late", TIME, output, 0, 1, 1000 * PS, 800 * PS, None)


# FORCED LEVELS IN SIMULATION

ASSERTED = [
    {"RESET_B": 0, "SET_B": 0},
    {"RESET_B": 0, "SET_B": 1},
    {"RESET_B": 1, "SET_B": 0},
]


def held_outputs(context, cell, states, folder):
    """(Q, Q_N) volts at the end of each held state, simulated on the kit netlist."""
    load = context.delay_loads[0]
    sequence = stimuli.held_states(cell, states, load, context.fast, 1 * NS)
    instance = stimuli.Instance("XQ", "Q")
    deck = Deck(f"{cell.name} held states {CORNER}", cell, context.prelude(), sequence.stimulus.structure(),
                [instance], {**sequence.stimulus.params(), "cload": load})
    with Session(folder, deck, Cache(None)) as session:
        raw = session.run({**sequence.stimulus.params(), "cload": load}, sequence.tstop, sequence.tmax,
                          deck.vectors(), "held")
    vectors = read_vectors(raw, ["time"] + deck.vectors())
    return [tuple(float(np.interp(event.start, vectors["time"], vectors[stimuli.output_node(instance, pin)]))
                  for pin in ("Q", "Q_N")) for event in sequence.events]


def forced_misses(context, cell, folder):
    """Asserted states whose simulated Q or Q_N lies more than 10% of VDD from what the description forces."""
    states = []
    for levels in ASSERTED:
        expected = forced(cell, levels)
        states.append({**{name: 0 for name in cell.inputs}, **levels, "D": 1 - expected[0], "Q": expected[0]})
    misses = []
    for item, volts in zip(states, held_outputs(context, cell, states, folder)):
        expected = forced(cell, {name: level for name, level in item.items() if name != "Q"})
        if any(abs(found - level * context.vdd) > 0.1 * context.vdd for found, level in zip(volts, expected)):
            misses.append(when(item))
    return misses


def test_forced_levels_match_the_netlist(scan, tmp_path):
    # both asserted give Q high and Q_N low, either alone its own level
    assert [forced(SDFBBP_1, levels) for levels in ASSERTED] == [(1, 0), (0, 1), (1, 0)]
    assert forced_misses(scan, SDFBBP_1, tmp_path) == []


def test_set_and_clear_swapped_miss_the_netlist(scan, tmp_path):
    # either pin alone forces the other Q, so both single-pin states miss
    assert forced_misses(scan, SET_CLEAR_SWAPPED, tmp_path) == ["!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q",
                                                                 "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&!Q"]


# CONSTRAINT OUTCOMES

def open_trials(context, folder, key):
    constraint = next(item for item in SDFBBP_1.constraints if item.key == key)
    return Trials(context, constraint, folder)


# Every skew lies at least 250 ps from the value that a bisection at the first grid point gave.
OUTCOMES = [
    ("setup_rising_D_rise", "edge", 400, -150),  # 131.5 ps
    ("setup_rising_SCE_rise", "edge", 500, -50),  # 217.5 ps
    ("recovery_rising_RESET_B_rise", "edge", 350, -200),  # 66 ps
    ("removal_rising_SET_B_rise", "steady", 300, -250),  # 34.5 ps
    ("non_seq_setup_rising_SET_B_rise", "level", 400, -200),  # 104 ps
    ("non_seq_hold_rising_SET_B_rise", "level", 200, -350),  # -75.5 ps
]


@pytest.mark.parametrize("key, kind, passing, failing", OUTCOMES, ids=[case[0] for case in OUTCOMES])
def test_outcome_on_each_side(scan, tmp_path, key, kind, passing, failing):
    trials = open_trials(scan, tmp_path, key)
    slew = scan.constraint_slews[0]
    constraint = trials.constraint
    assert constraint.outcome == kind
    try:
        references = trials.reference(slew, slew) if kind == "edge" else None
        if kind == "edge":
            assert len(references) == len(constraint.sides)
            assert all(0 < reference < 1 * NS for reference in references)
        passed, delays = trials.outcome(passing * PS, slew, slew, references)
        assert passed, f"{key} fails at {passing} ps"
        assert len(delays) == len(constraint.sides)
        for number, ((_, old, new), delay) in enumerate(zip(constraint.sides, delays)):
            if old == new:
                assert delay is None
            else:
                assert 0 < delay < 1 * NS
            if kind == "edge":
                assert delay <= LATE * references[number]

        assert trials.outcome(failing * PS, slew, slew, references) == (False, None), f"{key} passes at {failing} ps"
    finally:
        trials.close()


# Q is loaded high through the data levels that the description says capture a 1. With scan select
# taken as active low those are D=0, SCD=1, SCE=0, which the netlist captures as a 0.
@pytest.mark.parametrize("swapped", [False, True])
def test_scan_select_swapped_fails_the_long_skew_trial(scan, tmp_path, monkeypatch, swapped):
    if swapped:
        monkeypatch.setitem(CELLS, SDFBBP_1.name, SCAN_SWAPPED)
    trials = open_trials(scan, tmp_path, "setup_rising_D_fall")
    slew = scan.constraint_slews[0]
    try:
        if swapped:
            with pytest.raises(SearchError, match="long-skew trial does not pass"):
                trials.reference(slew, slew)
        else:
            assert all(0 < reference < 1 * NS for reference in trials.reference(slew, slew))
    finally:
        trials.close()


def test_scan_enable_blocks_have_their_own_references(scan, tmp_path):
    # one block captures a rise and the other a fall, whose clock-to-Q delays differ
    trials = open_trials(scan, tmp_path, "setup_rising_SCE_rise")
    slew = scan.constraint_slews[0]
    try:
        rising, falling = trials.reference(slew, slew)
    finally:
        trials.close()
    assert [new for _, _, new in trials.constraint.sides] == [1, 0]
    assert abs(rising - falling) > 0.1 * min(rising, falling)


def test_non_seq_hold_passes_with_set_released_first(scan, tmp_path):
    # the kit gives a negative non_seq_hold, and this netlist holds Q high down to about -75 ps
    trials = open_trials(scan, tmp_path, "non_seq_hold_rising_SET_B_rise")
    slew = scan.constraint_slews[0]
    try:
        assert trials.outcome(-5 * PS, slew, slew, None) == (True, (None,) * 4)
    finally:
        trials.close()


# PULSE WIDTHS

@pytest.mark.parametrize("position", range(len(SDFBBP_1.pulses)),
                         ids=[f"{pin}-{table}" for pin, table, *_ in SDFBBP_1.pulses])
def test_pulse_wide_and_narrow(scan, tmp_path, position):
    pin, table, output, _, new = SDFBBP_1.pulses[position]
    slew = scan.pulse_slews[0]
    first = stimuli.pulse_trial(SDFBBP_1, pin, table, PULSE_SEED, scan.ramp(slew), scan.trial_load, scan.fast)
    deck = Deck(f"{SDFBBP_1.name} {pin} pulse {table} {CORNER}", SDFBBP_1, scan.prelude(),
                first.stimulus.structure(), [stimuli.Instance(f"X{output}", output)],
                {**first.stimulus.params(), "cload": scan.trial_load})
    with Session(tmp_path, deck, Cache(None)) as session:
        # a bisection at this slew gave 69.5 to 130.5 ps over the four pulses
        assert pulse_passes(scan, session, deck, SDFBBP_1, pin, table, output, new, 400 * PS, slew)
        assert not pulse_passes(scan, session, deck, SDFBBP_1, pin, table, output, new, 30 * PS, slew)


# PASSIVE CENSUS

SET_CONDITIONS = [passive_states(SDFBBP_1, "SET_B", condition) for condition in SDFBBP_1.passive["SET_B"]]
SET_STATES = [state for states in SET_CONDITIONS for state in states]  # as the census deck runs them
FIRST = len(SET_CONDITIONS[0])  # the second condition's states follow the first's


def census_of(monkeypatch, tmp_path, energy):
    """passive_census of SET_B over made-up energies, energy(number, edge) in fJ for each covered state."""
    def point(context, deck, session, pin, slew, name, states=None):
        return {(tuple(state.items()), edge): energy(states.index(state), edge) * 1e-15
                for state in states for edge in ("rise", "fall")}

    monkeypatch.setattr(characterise, "passive_point", point)
    monkeypatch.setattr(characterise, "passive_deck", lambda context, pin, states=None: None)
    return passive_census(dataclasses.replace(synthetic_context(), folder=str(tmp_path)), "SET_B")


@pytest.mark.parametrize("greatest, other", [(FIRST, len(SET_STATES) - 1), (len(SET_STATES) - 1, FIRST)])
def test_census_picks_the_greatest_total(monkeypatch, tmp_path, greatest, other):
    # the other state has the greatest rise, and a smaller total
    table = {greatest: {"rise": 5.2, "fall": 5.3}, other: {"rise": 5.45, "fall": 5.0}}
    chosen, census, _ = census_of(monkeypatch, tmp_path, lambda number, edge: table.get(number, {}).get(edge, 5.0))
    assert chosen[1] == SET_STATES[greatest]
    _, entry = census
    assert entry["state"] == when(SET_STATES[greatest])
    assert entry["least_fJ"] == {"rise": 5.0, "fall": 5.0}
    assert entry["greatest_fJ"] == {"rise": 5.45, "fall": 5.3}
    assert "left_out" not in entry


# half the energy bound is 4% or 1 fJ: 1 fJ at 10 fJ, 2 fJ at 50 fJ
@pytest.mark.parametrize("most, least, apart", [
    (10.0, 9.001, False), (10.0, 8.999, True), (50.0, 48.01, False), (50.0, 47.99, True), (1.75, -3.78, True),
])
@pytest.mark.parametrize("spread_edge", ["rise", "fall"])
def test_census_spread_just_past_half_the_bound(monkeypatch, tmp_path, most, least, apart, spread_edge):
    def energy(number, edge):
        if edge != spread_edge:
            return 5.0
        return {FIRST + 3: most, FIRST + 11: least}.get(number, (most + least) / 2 if number >= FIRST else 5.0)

    _, (first, entry), _ = census_of(monkeypatch, tmp_path, energy)
    assert "left_out" not in first
    assert ("left_out" in entry) is apart
    if apart:
        assert f"{spread_edge} {least} to {most} fJ" in entry["left_out"]


def test_set_census_against_a_second_simulation(scan, tmp_path, monkeypatch):
    original = characterise.passive_point
    seen = []

    def spy(*arguments, **keywords):
        found = original(*arguments, **keywords)
        seen.append(found)
        return found

    monkeypatch.setattr(characterise, "passive_point", spy)
    context = dataclasses.replace(scan, folder=str(tmp_path))
    chosen, census, _ = passive_census(context, "SET_B")
    assert len(seen) == 1 and len(chosen) == len(census) == 2
    energies = seen[0]
    assert [(entry["when"], entry["states"]) for entry in census] == [
        ("RESET_B&Q&!CLK&!((SCE&SCD)|(!SCE&D))", 4), ("RESET_B&Q&(CLK|(SCE&SCD)|(!SCE&D))", 12)]
    assert len(energies) == 2 * 16

    # least and greatest per edge, and the state of the greatest total, condition by condition
    for entry, states, picked in zip(census, SET_CONDITIONS, chosen):
        keys = {tuple(state.items()) for state in states}
        for edge in ("rise", "fall"):
            values = [energy for (state, found_edge), energy in energies.items() if found_edge == edge and state in keys]
            assert entry["least_fJ"][edge] == round(min(values) / 1e-15, 4)
            assert entry["greatest_fJ"][edge] == round(max(values) / 1e-15, 4)
            assert entry["least_fJ"][edge] < entry["greatest_fJ"][edge]
        totals = {state: energies[(state, "rise")] + energies[(state, "fall")] for state in keys}
        assert tuple(picked.items()) == max(totals, key=totals.get)
        assert entry["state"] == when(picked)

    # the census leaves a condition out where its states spread past half the energy bound
    share, floor = characterise.ENERGY_HALF_BOUND
    for entry, states in zip(census, SET_CONDITIONS):
        keys = {tuple(state.items()) for state in states}
        apart = any(max(values) - min(values) > max(share * abs(max(values)), floor)
                    for values in ([energy for (state, found_edge), energy in energies.items()
                                    if found_edge == edge and state in keys] for edge in ("rise", "fall")))
        assert ("left_out" in entry) is apart

    # the representative alone, in a deck of its own
    deck = passive_deck(context, "SET_B", chosen)
    with Session(tmp_path / "alone", deck, Cache(None)) as session:
        alone = original(context, deck, session, "SET_B", context.delay_slews[0], "alone", chosen)
    for picked in chosen:
        for edge in ("rise", "fall"):
            key = (tuple(picked.items()), edge)
            assert alone[key] == pytest.approx(energies[key], rel=0.01), edge
