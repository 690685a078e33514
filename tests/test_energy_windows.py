import math
from pathlib import Path

import numpy as np
import pytest

from plovt import characterise, stimuli
from plovt.cells import CELLS, DFRBP_1, DFRBPQ_2
from plovt.deck import Deck, Stimulus, end_of
from plovt.liberty import read_results
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors
from hand_energy import energy

NS, PS, FF = 1e-9, 1e-12, 1e-15
TARGET = "typ_1p08V_85C"
HELD = 12 * NS  # before and after each measured edge, past the supply's settling at the target
LOADS = (1 * FF, 300 * FF, 600 * FF)


# WINDOWS OF THE ENERGY DECKS

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    plan = load_plan("plans/default.json")
    return characterise.make_context(plan, DFRBP_1.name, plan.nominal, tmp_path_factory.mktemp("windows"), None)


def energy_sequences(cell, ramp, load, fast):
    """(name, sequence) of every delay and passive deck of the cell at one point."""
    found = [(f"delay {pin}", stimuli.delay_sequence(cell, pin)(cell, ramp, load, fast))
             for pin in sorted({arc.related_pin for arc in cell.delay_arcs})]
    return found + [(f"passive {pin}", stimuli.passive(cell, pin, ramp, load, fast)) for pin in cell.passive]


@pytest.mark.parametrize("name", sorted(CELLS))
@pytest.mark.parametrize("load", LOADS)
def test_every_energy_window_is_quiet_before_and_after_its_edge(nominal, name, load):
    # the next state's first edge is placed by its 50% time, so it may start half a fast edge early
    cell, slack = CELLS[name], nominal.fast / 2 + 1e-15
    for slew in (nominal.delay_slews[0], nominal.delay_slews[-1]):
        ramp = nominal.ramp(slew)
        for deck, sequence in energy_sequences(cell, ramp, load, nominal.fast):
            edges = [(event[0] - event[1] / 2, end_of(event)) for events in sequence.stimulus.events.values()
                     for event in events]
            for event in sequence.events:
                before = max([end for start, end in edges if start < event.start - 1e-15] + [0.0])
                assert event.start - before >= stimuli.quiet(load) - slack, f"{deck} {event.name}: quiet before"
                assert event.stop - (event.start + ramp) >= stimuli.quiet(load) - slack, f"{deck} {event.name}: after"


def test_quiet_grows_with_the_load():
    assert stimuli.quiet(0.0) == pytest.approx(5 * NS)
    assert stimuli.quiet(300 * FF) == pytest.approx(11 * NS)


# SECOND SIMULATIONS AT THE TARGET

def written_power(cell, pin, related_pin, table, slew, load):
    results = read_results(f"lib/{TARGET}/{cell.name}.lib", cell.name)
    group = next(group for group in results["internal_power"]
                 if (group["pin"], group["related_pin"]) == (pin, related_pin))
    entry = next(entry for entry in group["tables"] if entry["name"] == table)
    slews, loads = entry["index"]
    row = next(i for i, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-4))
    column = next(j for j, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-4))
    return entry["values"][row][column]


def target_context(cell, folder):
    return characterise.make_context(load_plan("plans/default.json"), cell.name, TARGET, folder, None)


def simulate(context, cell, stimulus, load, tstop, tmax, folder):
    """Waves of one instance loaded on Q."""
    instance = stimuli.Instance("XQ", "Q")
    params = {**stimulus.params(), "cload": load}
    deck = Deck(f"{cell.name} energy check {TARGET}", cell, context.prelude(), stimulus.structure(), [instance],
                params)
    with Session(Path(folder) / "session", deck, Cache(None)) as session:
        raw = session.run(params, tstop, tmax, deck.vectors(), "check")
    return read_vectors(raw, ["time"] + deck.vectors())


def within_bound(simulated, written):
    # the internal power bound of the specification: 8% or 2 fJ, whichever is larger
    return abs(simulated - written) <= max(0.08 * abs(written), 2 * FF)


def test_clock_to_q_rise_at_a_heavy_load(tmp_path):
    cell, slew, load = DFRBP_1, 18.6 * PS, 300 * FF
    written = written_power(cell, "Q", "CLK", "rise_power", slew, load)
    context = target_context(cell, tmp_path)
    ramp = context.ramp(slew)
    stimulus = Stimulus(cell.inputs, {"RESET_B": 0, "D": 1, "CLK": 0})
    stimulus.edge("RESET_B", 0.2 * NS, 10 * PS, 1)
    start = 0.2 * NS + HELD
    stimulus.edge("CLK", start + ramp / 2, ramp, 1)
    stop = start + ramp + HELD
    waves = simulate(context, cell, stimulus, load, stop + 10 * PS, 1 * PS, tmp_path)
    assert np.interp(stop, waves["time"], waves["v(q_xq)"]) > 0.999 * context.vdd
    simulated = energy(waves, context.vdd, start, stop, load)
    assert within_bound(simulated, written), f"{simulated / FF:.2f} fJ simulated, {written / FF:.2f} fJ written"


@pytest.mark.parametrize("cell, load", [(DFRBPQ_2, 600 * FF), (DFRBP_1, 300 * FF)], ids=["dfrbpq_2", "dfrbp_1"])
def test_reset_to_q_fall_at_the_slowest_slew_and_heaviest_load(tmp_path, cell, load):
    # the library takes the greatest energy over RESET_B's side states of CLK and D
    slew = 2.5074 * NS
    written = written_power(cell, "Q", "RESET_B", "fall_power", slew, load)
    context = target_context(cell, tmp_path)
    ramp, fast = context.ramp(slew), 10 * PS
    stimulus = Stimulus(cell.inputs, {"RESET_B": 0, "D": 1, "CLK": 0})
    time = stimulus.edge("RESET_B", 0.2 * NS, fast, 1) + 0.3 * NS
    windows = []
    for clock, data in ((0, 0), (0, 1), (1, 0), (1, 1)):
        time = stimulus.edge("CLK", time, fast, 1) + HELD
        if clock == 0:
            time = stimulus.edge("CLK", time, fast, 0) + 0.3 * NS
        if data == 0:
            time = stimulus.edge("D", time, fast, 0) + 0.3 * NS
        start = time + HELD
        stimulus.edge("RESET_B", start + ramp / 2, ramp, 0)
        windows.append((start, start + ramp + HELD))
        time = stimulus.edge("RESET_B", start + ramp + HELD + fast / 2, fast, 1) + 0.3 * NS
        if data == 0:
            time = stimulus.edge("D", time, fast, 1) + 0.3 * NS
        if clock == 1:
            time = stimulus.edge("CLK", time, fast, 0) + 0.3 * NS
    waves = simulate(context, cell, stimulus, load, time + 1 * NS, 5 * PS, tmp_path)
    for start, stop in windows:
        assert np.interp(start, waves["time"], waves["v(q_xq)"]) > 0.999 * context.vdd
        assert np.interp(stop, waves["time"], waves["v(q_xq)"]) < 0.001 * context.vdd
    simulated = max(energy(waves, context.vdd, start, stop, load) for start, stop in windows)
    assert within_bound(simulated, written), f"{simulated / FF:.2f} fJ simulated, {written / FF:.2f} fJ written"
