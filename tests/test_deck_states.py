import numpy as np
import pytest

from plovt import stimuli
from plovt.cells import CELLS, DLHQ_1, asserted, gate_output, input_edge
from plovt.characterise import PULSE_SEED, make_context
from plovt.deck import Deck
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors
from plovt.when import evaluate
from made_up_waves import NS, PLAN, PS, VDD, piecewise
from made_up_waves import synthetic_context as made_up_context

CORNERS = ("typ_0p90V_25C", "typ_1p50V_25C")
CELL_NAMES = load_plan(PLAN).cells
NEAR_RAIL = 0.1  # of VDD


@pytest.fixture(scope="module")
def contexts(tmp_path_factory):
    plan = load_plan(PLAN)
    folder = tmp_path_factory.mktemp("states")
    return {(name, corner): make_context(plan, name, corner, folder, None) for name in CELL_NAMES for corner in CORNERS}


# GATE PULSE OF THE LATCH

def edges(sequence, pin):
    """(50% time, level after) of each edge of pin, with "pulse" as the level of a pulse."""
    return [(event[0], "pulse" if len(event) > 3 else event[2]) for event in sequence.stimulus.events[pin]]


def level_at(sequence, pin, time):
    level = sequence.stimulus.initial[pin]
    for t50, after in edges(sequence, pin):
        if t50 < time and after != "pulse":
            level = after
    return level


def gate_pulse(width):
    return stimuli.pulse_trial(DLHQ_1, "GATE", "rise_constraint", width, 30 * PS, 1e-15, 31 * PS)


def test_gate_pulse_loads_q_low_through_the_open_latch():
    gate, opened = asserted(DLHQ_1, "enable")
    sequence = gate_pulse(PULSE_SEED)
    closing, = [t50 for t50, after in edges(sequence, gate) if after == 1 - opened]
    rising, = [t50 for t50, after in edges(sequence, "D") if after == 1]
    pulse, = [t50 for t50, after in edges(sequence, gate) if after == "pulse"]
    assert sequence.stimulus.initial == {gate: opened, "D": 0}
    assert level_at(sequence, "D", closing) == 0
    assert closing < rising < pulse
    assert level_at(sequence, gate, rising) == 1 - opened
    assert sequence.events[0].start < pulse


@pytest.mark.parametrize("width", [2 * PS, 400 * PS, 2 * NS])
def test_gate_pulse_keeps_its_structure_across_widths(width):
    assert gate_pulse(width).stimulus.structure() == gate_pulse(PULSE_SEED).stimulus.structure()


# LEVEL BEFORE AN EDGE

def misses(context, vectors, instance, output, checks):
    """Events at whose start the output lies more than a tenth of VDD from the level it must hold."""
    if not checks:
        raise ValueError("no event to read the output at")
    time_axis, wave = vectors["time"], vectors[stimuli.output_node(instance, output)]
    found = []
    for event, level in checks:
        volts = float(np.interp(event.start, time_axis, wave))
        if abs(volts - level * context.vdd) > NEAR_RAIL * context.vdd:
            found.append(f"{event.name} at {event.start / NS:.3f} ns: {volts:.3f} V, not {level}")
    return found


MADE_UP = stimuli.Instance("XQ", "Q")
EVENT = stimuli.Event("first", "CLK", "rise", 500 * PS)


def made_up_vectors(volts):
    time_axis = np.arange(1001) * PS
    return {"time": time_axis, stimuli.output_node(MADE_UP, "Q"): piecewise(time_axis, (0, volts), (1000, volts))}


@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("level", [0, 1])
def test_level_just_inside_and_past_a_tenth(share, passed, level):
    volts = level * VDD + share * VDD * (-1 if level else 1)
    found = misses(made_up_context("sg13g2_dfrbp_1"), made_up_vectors(volts), MADE_UP, "Q", [(EVENT, level)])
    assert (found == []) is passed


def test_level_of_a_missing_output_raises():
    with pytest.raises(KeyError):
        misses(made_up_context("sg13g2_dfrbp_1"), made_up_vectors(0.0), MADE_UP, "Q_N", [(EVENT, 0)])


def test_level_with_no_event_raises():
    with pytest.raises(ValueError, match="no event"):
        misses(made_up_context("sg13g2_dfrbp_1"), made_up_vectors(0.0), MADE_UP, "Q", [])


# DECKS ON THE KIT NETLIST

def simulate(context, cell, sequence, instances, load, folder, title):
    params = {**sequence.stimulus.params(), "cload": load}
    deck = Deck(f"{cell.name} {title} {context.corner}", cell, context.prelude(), sequence.stimulus.structure(),
                instances, params)
    # Run at the trials' 10 ps step, not the tables' finer one, to keep the file short. The step
    # bounds the error of a crossing, not the level that an output has settled to.
    with Session(folder, deck, Cache(None)) as session:
        raw = session.run(params, sequence.tstop, stimuli.TRIAL_STEP, deck.vectors(), "states")
    return read_vectors(raw, ["time"] + deck.vectors())


def input_levels(context, vectors, time):
    return {name: int(np.interp(time, vectors["time"], vectors[f"v({name.lower()})"]) > context.vdd / 2)
            for name in CELLS[context.cell].inputs}


# PULSE DECKS

PULSES = [(name, pulse[0], pulse[1]) for name in CELL_NAMES for pulse in CELLS[name].pulses]


def pulse_checks(cell, pin, table, sequence):
    """(event, level) of each pulse: the pulse's old level, or in a block of a clock gate's low pulse
    the level that GCLK takes from the loaded latch while CLK is high."""
    if sequence.windows:
        clock = cell.clock_gating["clock"]
        return [(event, gate_output(cell, {**levels, clock: 1, "Q": held}))
                for event, (levels, held, _, _) in zip(sequence.events, stimuli.gate_low_cases(cell), strict=True)]
    old = next(entry[3] for entry in cell.pulses if entry[:2] == (pin, table))
    return [(event, old) for event in sequence.events]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name, pin, table", PULSES, ids=[f"{name}-{pin}-{table}" for name, pin, table in PULSES])
def test_pulse_deck_starts_from_its_old_level(contexts, tmp_path, corner, name, pin, table):
    cell, context = CELLS[name], contexts[(name, corner)]
    output = next(entry[2] for entry in cell.pulses if entry[:2] == (pin, table))
    sequence = stimuli.pulse_trial(cell, pin, table, PULSE_SEED, context.ramp(context.pulse_slews[0]),
                                   context.trial_load, context.fast)
    instance = stimuli.Instance(f"X{output}", output)
    vectors = simulate(context, cell, sequence, [instance], context.trial_load, tmp_path, f"{pin} pulse {table}")
    assert misses(context, vectors, instance, output, pulse_checks(cell, pin, table, sequence)) == []


# DELAY DECKS

# related pin of the shortest delay deck of each cell
DELAYS = {"sg13g2_dfrbp_1": "CLK", "sg13g2_dfrbpq_2": "CLK", "sg13g2_sdfbbp_1": "RESET_B", "sg13g2_dllrq_1": "D",
          "sg13g2_dlhq_1": "D", "sg13g2_slgcp_1": "CLK"}


def delay_old(cell, output, event, levels):
    """Output level before a delay event, opposite to the edge that its arc gives."""
    moved = {edge for arc in cell.delay_arcs if (arc.pin, arc.related_pin) == (output, event.pin)
             for edge in arc.edges if input_edge(arc, edge) == event.edge}
    if moved == {"rise", "fall"}:
        # a clock edge goes to the next state of the data levels
        return 1 - int(evaluate(cell.group["attributes"]["next_state"], levels))
    edge, = moved
    return int(edge == "fall")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELL_NAMES)
def test_delay_deck_starts_opposite_to_its_arc(contexts, tmp_path, corner, name):
    cell, context, pin = CELLS[name], contexts[(name, corner)], DELAYS[name]
    output, load = cell.outputs[0], context.delay_loads[0]
    sequence = stimuli.delay_sequence(cell, pin)(cell, context.ramp(context.delay_slews[0]), load, context.fast)
    instances = stimuli.delay_instances(cell, pin)
    instance, = [item for item in instances if item.load == output]
    vectors = simulate(context, cell, sequence, instances, load, tmp_path, f"{pin} arcs")
    checks = [(event, delay_old(cell, output, event, input_levels(context, vectors, event.start)))
              for event in sequence.events]
    assert misses(context, vectors, instance, output, checks) == []


# CONSTRAINT DECKS

# Short trials in which the output keeps its old level through both edges at the long skew, so
# that the level can be read at each of them.
CONSTRAINTS = {"sg13g2_dfrbp_1": "setup_rising_D_rise", "sg13g2_dfrbpq_2": "setup_rising_D_rise",
               "sg13g2_sdfbbp_1": "recovery_rising_RESET_B_rise", "sg13g2_dllrq_1": "hold_rising_D_rise",
               "sg13g2_dlhq_1": "hold_falling_D_rise", "sg13g2_slgcp_1": "setup_rising_GATE_rise"}


def test_delay_and_constraint_decks_cover_the_plan():
    assert sorted(DELAYS) == sorted(CONSTRAINTS) == sorted(CELL_NAMES)
    for name in CELL_NAMES:
        assert any(arc.related_pin == DELAYS[name] for arc in CELLS[name].delay_arcs)
        assert [item.key for item in CELLS[name].constraints].count(CONSTRAINTS[name]) == 1


def constraint_checks(constraint, sequence):
    """(event, level) of both edges of every block: the old level of the block's side, or of the constraint."""
    olds = [old for _, old, _ in constraint.sides] if constraint.sides else [constraint.old]
    return list(zip(sequence.events, [old for old in olds for _ in range(2)], strict=True))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CELL_NAMES)
def test_constraint_deck_starts_from_its_old_level(contexts, tmp_path, corner, name):
    cell, context = CELLS[name], contexts[(name, corner)]
    constraint = next(item for item in cell.constraints if item.key == CONSTRAINTS[name])
    ramp = context.ramp(context.constraint_slews[0])
    sequence = stimuli.trial(cell, constraint, stimuli.search_bound(ramp, ramp), ramp, ramp, context.trial_load,
                             context.fast)
    instances = stimuli.trial_instances(constraint)
    vectors = simulate(context, cell, sequence, instances, context.trial_load, tmp_path, constraint.key)
    assert misses(context, vectors, instances[0], constraint.output, constraint_checks(constraint, sequence)) == []
