from dataclasses import dataclass, field

from plovt.cells import asserted, event_states, passive_states, reachable, released, role, table_next, when
from plovt.when import evaluate
from plovt.deck import DeckError, Instance, Stimulus, node

NS = 1e-9
GAP = 0.3 * NS  # between state-setting edges
SETTLE = 1.5 * NS  # output settling after an edge, before the load term
SETTLE_PER_FARAD = 8e3  # 0.3 pF adds 2.4 ns
QUIET = 5 * NS  # an energy window's supply current back at its leakage level, before and after
QUIET_PER_FARAD = 20e3  # 0.3 pF adds 6 ns


TRIAL_STEP = 10e-12  # trials judge levels and a 10% delay margin, not a table entry


def settle(load):
    return SETTLE + SETTLE_PER_FARAD * load


def quiet(load):
    return QUIET + QUIET_PER_FARAD * load


def step_limit(ramps, load):
    """Largest time step: a twentieth of the fastest input ramp or output edge, within 2 to 10 ps.

    The crossings are read by linear interpolation between the time points, so the step bounds
    their error: a sixth of the edge, up to 20 ps, put sg13g2_dfrbpq_2's Q rise transition
    4.3 ps (7.6%) high at a CLK slew of 174 ps and 23.4 fF.
    """
    output_edge = 20e-12 + 4e3 * load
    return min(max(min(min(ramps), output_edge) / 20, 2e-12), 10e-12)


@dataclass
class Event:
    name: str  # what is measured here
    pin: str  # input pin whose edge starts it
    edge: str  # rise or fall of that pin
    start: float  # search for crossings from here
    state: tuple = ()  # side state of the event
    stop: float = 0.0  # next change of any input, or the end: the event's energy window


@dataclass
class Sequence:
    stimulus: Stimulus
    tstop: float
    events: list
    tmax: float
    windows: list = field(default_factory=list)  # (start, end) of each block of a trial with side blocks

    def __post_init__(self):
        starts = self.stimulus.starts()
        for event in self.events:
            # the last window ends a picosecond short of tstop, inside the trace whatever its rounding
            event.stop = next((start for start in starts if start > event.start + 1e-15), self.tstop - 1e-12)


def rail(level):
    return "rise" if level else "fall"


# DELAY DECKS

def clock_to_q(cell, ramp, load, fast):
    """Flip-flop: clear, load 1 on the first clock edge, 0 on the second."""
    stimulus = Stimulus(cell.inputs, {"RESET_B": 0, "D": 1, "CLK": 0})
    window = ramp + quiet(load)
    released = stimulus.edge("RESET_B", 0.2 * NS, fast, 1) + fast / 2
    first = stimulus.edge("CLK", released + quiet(load) + ramp / 2, ramp, 1)
    stimulus.edge("CLK", first + window, ramp, 0)
    stimulus.edge("D", first + window, fast, 0)
    second = stimulus.edge("CLK", first + 2 * window, ramp, 1)
    events = [Event("first", "CLK", "rise", first - ramp / 2), Event("second", "CLK", "rise", second - ramp / 2)]
    return Sequence(stimulus, second + window, events, step_limit([ramp], load))


def reset_states(cell, ramp, load, fast):
    """Flip-flop: RESET_B falls once in each (CLK, D) side state, each time from Q=1."""
    stimulus = Stimulus(cell.inputs, {"RESET_B": 0, "D": 1, "CLK": 0})
    settle_q = settle(load)
    stimulus.edge("RESET_B", 0.2 * NS, fast, 1)
    time = 0.5 * NS
    events = []
    _, states = cell.side_states["RESET_B"]
    for clock, data in states:
        if stimulus.level("D") != 1:
            time = stimulus.edge("D", time, fast, 1) + GAP
        if stimulus.level("CLK") != 0:
            time = stimulus.edge("CLK", time, fast, 0) + GAP
        time = stimulus.edge("CLK", time, fast, 1) + settle_q
        if clock == 0:
            time = stimulus.edge("CLK", time, fast, 0) + GAP
        if data == 0:
            time = stimulus.edge("D", time, fast, 0) + GAP
        t50 = stimulus.edge("RESET_B", time + quiet(load) + ramp / 2, ramp, 0)
        events.append(Event(f"clock{clock}_data{data}", "RESET_B", "fall", t50 - ramp / 2, (clock, data)))
        time = stimulus.edge("RESET_B", t50 + ramp / 2 + quiet(load) + ramp, fast, 1) + GAP
    return Sequence(stimulus, time + GAP, events, step_limit([ramp], load))


def latch_start(cell, **levels):
    """Initial levels of a latch: open, clear and preset released, then the given pins."""
    gate, opened = asserted(cell, "enable")
    return {gate: opened, **released(cell), **levels}


def data_to_q(cell, ramp, load, fast):
    """Latch: open throughout, D rises then falls."""
    stimulus = Stimulus(cell.inputs, latch_start(cell, D=0))
    window = ramp + quiet(load)
    first = stimulus.edge("D", quiet(load) + ramp / 2, ramp, 1)
    second = stimulus.edge("D", first + window, ramp, 0)
    events = [Event("first", "D", "rise", first - ramp / 2), Event("second", "D", "fall", second - ramp / 2)]
    return Sequence(stimulus, second + window, events, step_limit([ramp], load))


def gate_to_q(cell, ramp, load, fast):
    """Latch: the opening edge passes a 1, then a 0."""
    gate, opened = asserted(cell, "enable")
    stimulus = Stimulus(cell.inputs, latch_start(cell, D=0))
    window = ramp + quiet(load)
    stimulus.edge(gate, 0.3 * NS, fast, 1 - opened)
    loaded = stimulus.edge("D", 0.6 * NS, fast, 1) + fast / 2
    first = stimulus.edge(gate, loaded + quiet(load) + ramp / 2, ramp, opened)
    stimulus.edge(gate, first + window, fast, 1 - opened)
    loaded = stimulus.edge("D", first + window + GAP, fast, 0) + fast / 2
    second = stimulus.edge(gate, loaded + quiet(load) + ramp / 2, ramp, opened)
    events = [Event("first", gate, rail(opened), first - ramp / 2),
              Event("second", gate, rail(opened), second - ramp / 2)]
    return Sequence(stimulus, second + window, events, step_limit([ramp], load))


def latch_reset_states(cell, ramp, load, fast):
    """Latch: the clear pin asserts once in each side state, each time from Q=1.

    Where the latch is open with D high, the release passes D to Q again: that is the preset
    arc, so the release there has the measured ramp and is an event too.
    """
    gate, opened = asserted(cell, "enable")
    clear, active = asserted(cell, "clear")
    stimulus = Stimulus(cell.inputs, latch_start(cell, D=1))
    settle_q = settle(load)
    time = 0.3 * NS
    events = []
    names, states = cell.side_states[clear]
    for clock, data in states:
        levels = dict(zip(names, (clock, data)))
        if stimulus.level(gate) != opened:
            time = stimulus.edge(gate, time, fast, opened) + GAP
        if stimulus.level("D") != 1:
            time = stimulus.edge("D", time, fast, 1) + GAP
        time += settle_q
        if levels[gate] != opened:
            time = stimulus.edge(gate, time, fast, levels[gate]) + GAP
        if levels["D"] != 1:
            time = stimulus.edge("D", time, fast, levels["D"]) + GAP
        name = f"{gate.lower()}{levels[gate]}_data{levels['D']}"
        t50 = stimulus.edge(clear, time + quiet(load) + ramp / 2, ramp, active)
        events.append(Event(name, clear, rail(active), t50 - ramp / 2, (clock, data)))
        time = t50 + ramp / 2 + quiet(load)
        if levels[gate] == opened and levels["D"] == 1:
            t50 = stimulus.edge(clear, time + ramp / 2, ramp, 1 - active)
            events.append(Event(f"{name}_release", clear, rail(1 - active), t50 - ramp / 2, (clock, data)))
            time = t50 + ramp / 2 + quiet(load)
        else:
            time = stimulus.edge(clear, time, fast, 1 - active) + GAP
    return Sequence(stimulus, time + GAP, events, step_limit([ramp], load))


DELAY_DECKS = {
    # cell kind, role of the related pin
    ("ff", "clock"): clock_to_q,
    ("ff", "clear"): reset_states,
    ("latch", "data"): data_to_q,
    ("latch", "enable"): gate_to_q,
    ("latch", "clear"): latch_reset_states,
}


def delay_sequence(cell, related_pin):
    if cell.kind == "clock_gate":
        return gate_clock_states
    if cell.kind == "ff" and not plain_ff(cell):
        if role(cell, related_pin) == "clock":
            return clock_states
        return lambda cell, ramp, load, fast: asynchronous_states(cell, related_pin, ramp, load, fast)
    key = (cell.kind, role(cell, related_pin))
    if key not in DELAY_DECKS:
        raise KeyError(f"{cell.name}: no delay deck for a {key[1]} pin of a {cell.kind}")
    return DELAY_DECKS[key]


def delay_instances(cell, related_pin):
    """One instance per output of the arc set, each with the load on that output alone."""
    outputs = sorted({arc.pin for arc in cell.delay_arcs if arc.related_pin == related_pin},
                     key=cell.outputs.index)
    return [Instance(f"X{output}", output) for output in outputs]


# CAPACITANCE

def capacitance(cell, pin, ramp, load, fast):
    """Pin rises and falls once in every state of the other inputs."""
    others = [name for name in cell.inputs if name != pin]
    stimulus = Stimulus(cell.inputs)
    time = 0.3 * NS
    events = []
    for number in range(2 ** len(others)):
        state = tuple((number >> bit) & 1 for bit in range(len(others)))
        for other, level in zip(others, state):
            if stimulus.level(other) != level:
                stimulus.edge(other, time, fast, level)
                time += GAP
        time += settle(load)
        for level in (1, 0):
            t50 = stimulus.edge(pin, time + ramp / 2, ramp, level)
            events.append(Event(f"{rail(level)}_{number}", pin, rail(level), t50 - ramp / 2,
                                tuple(zip(others, state))))
            time = t50 + ramp / 2 + settle(load)
    return Sequence(stimulus, time, events, step_limit([ramp], load))


# CONSTRAINT TRIALS

def search_bound(constrained_ramp, related_ramp):
    return 1.0 * NS + (constrained_ramp + related_ramp) / 2


def trial(cell, constraint, skew, constrained_ramp, related_ramp, load, fast):
    """One constraint trial, its earlier edge starting right after the set-up."""
    if constraint.sides:
        return block_trial(cell, constraint, skew, constrained_ramp, related_ramp, load, fast)
    stimulus = Stimulus(cell.inputs)
    pin, related = constraint.pin, constraint.related_pin
    rising = constraint.table == "rise_constraint"
    if cell.kind == "ff":
        stimulus.initial.update({"RESET_B": 0, "D": 0, "CLK": 0})
        if pin != "RESET_B":
            stimulus.edge("RESET_B", 0.2 * NS, fast, 1)
        time = 0.5 * NS
        if constraint.old == 1:
            stimulus.edge("D", time, fast, 1)
            stimulus.edge("CLK", time + GAP, fast, 1)
            time = stimulus.edge("CLK", time + GAP + settle(load), fast, 0) + GAP
        if pin == "D":
            captured = constraint.new if constraint.timing_type.startswith("hold") else int(not rising)
            stimulus.set("D", time, fast, captured)
        else:
            stimulus.set("D", time, fast, 1)
        time += GAP
    elif pin == "D":
        stimulus.initial.update(latch_start(cell, D=constraint.old))
        time = 0.5 * NS
    else:
        # the clear pin is released around the closing edge, and the open latch passes D high
        clear = asserted(cell, "clear")
        if clear is None or pin != clear[0]:
            raise ValueError(f"{cell.name}: no latch trial for {pin}")
        stimulus.initial.update(latch_start(cell, D=1, **{clear[0]: clear[1]}))
        time = 0.5 * NS
    # the earlier edge starts right after the set-up, so the quiet time does not grow with the bound
    before = constraint.timing_type.startswith(("setup", "recovery"))
    offset = -skew if before else skew  # constrained minus related 50% time
    start = time + GAP
    related_time = max(start + related_ramp / 2, start + constrained_ramp / 2 - offset)
    pin_time = related_time + offset
    related_level = 1 if constraint.timing_type.endswith("rising") else 0
    edges = [(related_time, related, related_ramp, related_level), (pin_time, pin, constrained_ramp, int(rising))]
    for t50, name, ramp, level in sorted(edges):
        stimulus.edge(name, t50, ramp, level)
    last = max(related_time + related_ramp / 2, pin_time + constrained_ramp / 2)
    tstop = last + settle(load)
    events = [Event("related", related, rail(related_level), related_time - related_ramp / 2),
              Event("constrained", pin, rail(int(rising)), pin_time - constrained_ramp / 2)]
    return Sequence(stimulus, tstop, events, TRIAL_STEP)


def trial_instances(constraint):
    return [Instance(f"X{constraint.output}", constraint.output)]


def output_node(instance, pin):
    return f"v({node(instance.name, pin)})"


# STATE SETTING

def load_state(cell, stimulus, time, state, load, fast, free=None):
    """Drives the inputs into state (Q included) without a spurious capture; returns the time after.

    free is a pin left at 0 for a later toggle. A flip-flop is clocked to Q first and its other
    inputs are set while the clock cannot capture; a latch is loaded open and then closed. Every
    input ends at the state's level, or raises DeckError.
    """
    if cell.kind == "ff" and not plain_ff(cell):
        time = load_flip_flop(cell, stimulus, time, state, load, fast, free)
    elif cell.kind == "clock_gate":
        time = load_gate(cell, stimulus, time, state, load, fast, free)
    else:
        time = load_plain(cell, stimulus, time, state, load, fast, free)
    levels = {name: level for name, level in state.items() if name != "Q"}
    if free:
        levels[free] = 0
    wrong = {pin: stimulus.level(pin) for pin, level in levels.items() if stimulus.level(pin) != level}
    if wrong:
        raise DeckError(f"{cell.name}: loading {when(state)} left {wrong} against the state")
    return time


def load_plain(cell, stimulus, time, state, load, fast, free=None):
    """load_state of a flip-flop without a preset and of a latch."""
    levels = {name: level for name, level in state.items() if name != "Q"}
    if free:
        levels[free] = 0
    if cell.kind == "ff":
        if stimulus.level("RESET_B") == 0 and (state["Q"] == 1 or levels.get("RESET_B", 1) == 1):
            time = stimulus.edge("RESET_B", time, fast, 1) + GAP
        if state["Q"] == 1 or stimulus.level("RESET_B") == 1:
            if stimulus.level("CLK") == 1:
                time = stimulus.edge("CLK", time, fast, 0) + GAP
            stimulus.set("D", time, fast, state["Q"])
            time = stimulus.edge("CLK", time + GAP, fast, 1) + settle(load)
        elif levels.get("CLK") == 1 and stimulus.level("CLK") == 0:
            # Q is the clear's, which holds it through the clock edge
            time = stimulus.edge("CLK", time, fast, 1) + GAP
        if levels.get("CLK", 1) == 0:
            stimulus.set("CLK", time, fast, 0)
            time += GAP
        stimulus.set("D", time, fast, levels["D"])
        time += GAP
        if levels.get("RESET_B", 1) == 0 and stimulus.level("RESET_B") == 1:
            time = stimulus.edge("RESET_B", time, fast, 0) + settle(load)
        return time
    gate, opened = asserted(cell, "enable")
    for pin, level in released(cell).items():
        if stimulus.level(pin) != level and (state["Q"] == 1 or levels.get(pin, level) == level):
            time = stimulus.edge(pin, time, fast, level) + GAP
    if stimulus.level(gate) != opened:
        time = stimulus.edge(gate, time, fast, opened) + GAP
    stimulus.set("D", time, fast, state["Q"])
    time += settle(load)
    if levels[gate] != opened:
        time = stimulus.edge(gate, time, fast, levels[gate]) + GAP
    stimulus.set("D", time, fast, levels["D"])
    time += GAP
    for pin, level in released(cell).items():
        if levels.get(pin, level) != level and stimulus.level(pin) == level:
            time = stimulus.edge(pin, time, fast, 1 - level) + settle(load)
    return time


def state_start(cell):
    """Initial levels of a state-setting sequence: a flip-flop held clear (released where it has a preset), a latch open."""
    if cell.kind == "ff":
        return {"RESET_B": 0} if plain_ff(cell) else released(cell)
    if cell.kind == "clock_gate":
        return {}
    return latch_start(cell)


def passive(cell, pin, ramp, load, fast, states=None):
    """The pin rises and falls once in each of states, by default every state its conditions cover."""
    stimulus = Stimulus(cell.inputs, state_start(cell))
    time = 0.3 * NS
    events = []
    if states is None:
        states = [state for condition in cell.passive[pin] for state in passive_states(cell, pin, condition)]
    for number, state in enumerate(states):
        time = load_state(cell, stimulus, time, state, load, fast, free=pin) + quiet(load)
        for level in (1, 0):
            t50 = stimulus.edge(pin, time + ramp / 2, ramp, level)
            events.append(Event(f"{rail(level)}_{number}", pin, rail(level), t50 - ramp / 2, tuple(state.items())))
            time = t50 + ramp / 2 + quiet(load)
    return Sequence(stimulus, time, events, step_limit([ramp], load))


def held_states(cell, states, load, fast, hold, tmax=20e-12):
    """Each state held for hold seconds after it is set; an event marks the end of each hold."""
    stimulus = Stimulus(cell.inputs, state_start(cell))
    time = 0.3 * NS
    events = []
    for number, state in enumerate(states):
        if not reachable(cell, state):
            raise ValueError(f"{cell.name}: state {when(state)} is unreachable by the cell's function")
        time = load_state(cell, stimulus, time, state, load, fast) + hold
        events.append(Event(f"state_{number}", "", "", time, tuple(state.items())))
        time += GAP
    return Sequence(stimulus, time, events, tmax)


# PULSE WIDTH TRIALS

def pulse_sequence(cell, stimulus, pin, time, width, ramp, load, high):
    """The pulse on pin a gap after time, once the state is set, and its window to the output's settling."""
    if stimulus.level(pin) != (0 if high else 1):
        raise ValueError(f"{cell.name} {pin} is not at the pulse's base level")
    first = stimulus.pulse(pin, time + GAP, width, ramp)
    end = time + GAP + ramp + width
    events = [Event("pulse", pin, "rise" if high else "fall", first - ramp / 2)]
    return Sequence(stimulus, end + settle(load), events, step_limit([ramp], load))


def pulse_trial(cell, pin, table, width, ramp, load, fast):
    """A pulse on pin after the state in which it must move the output; its 50% points width apart.

    rise_constraint is a high pulse, fall_constraint a low one. A flip-flop's low clock pulse
    only shows when D has changed while the clock was high, so that the master must capture
    during the pulse.
    """
    high = table == "rise_constraint"
    if cell.kind == "ff" and not plain_ff(cell):
        return flip_flop_pulse(cell, pin, table, width, ramp, load, fast)
    if cell.kind == "clock_gate":
        return gate_pulse(cell, pin, table, width, ramp, load, fast)
    if cell.kind == "ff":
        stimulus = Stimulus(cell.inputs, {"RESET_B": 0, "D": 0, "CLK": 0})
        stimulus.edge("RESET_B", 0.2 * NS, fast, 1)
        time = 0.5 * NS
        if pin == "RESET_B":
            stimulus.edge("D", time, fast, 1)
            time = stimulus.edge("CLK", time + GAP, fast, 1) + settle(load)
        elif high:
            time = stimulus.edge("D", time, fast, 1) + GAP
        else:
            time = stimulus.edge("CLK", time, fast, 1) + GAP
            time = stimulus.edge("D", time, fast, 1) + GAP
    else:
        gate, opened = asserted(cell, "enable")
        clear = asserted(cell, "clear")
        time = 0.5 * NS
        if pin == gate and clear:
            # the latch starts closed and cleared, so Q is low before the pulse opens it
            stimulus = Stimulus(cell.inputs, latch_start(cell, D=1, **{gate: 1 - opened, clear[0]: clear[1]}))
            stimulus.edge(clear[0], 0.2 * NS, fast, 1 - clear[1])
        elif pin == gate:
            # Q is loaded low through the open latch, which closes before D rises. A latch that
            # starts closed keeps what the DC solution gives it, and that is Q high at 0.9 V and 1.5 V.
            stimulus = Stimulus(cell.inputs, latch_start(cell, D=0))
            time = stimulus.edge(gate, time, fast, 1 - opened) + GAP
            time = stimulus.edge("D", time, fast, 1) + GAP
        elif clear and pin == clear[0]:
            # Q is loaded high through the open latch, which then closes before the clear pulse
            stimulus = Stimulus(cell.inputs, latch_start(cell, D=1))
            time = stimulus.edge(gate, time, fast, 1 - opened) + GAP
        else:
            raise ValueError(f"{cell.name}: no pulse trial for {pin}")
    return pulse_sequence(cell, stimulus, pin, time, width, ramp, load, high)


# FLIP-FLOPS WITH PRESET OR SCAN

STAGGER = 0.05 * NS  # between data edges of one step

def plain_ff(cell):
    """A flip-flop with next_state D and no preset: its decks load state through D and RESET_B alone."""
    attributes = cell.group["attributes"]
    return cell.kind == "ff" and attributes["next_state"] == "D" and "preset" not in attributes


def clock_pin(cell):
    return cell.group["attributes"]["clocked_on"]


def data_pins(cell):
    return [name for name in cell.inputs if name != clock_pin(cell) and name not in released(cell)]


def capture_levels(cell, value):
    """First levels of the data pins, in pin order, whose next state is value."""
    pins = data_pins(cell)
    for number in range(2 ** len(pins)):
        levels = {name: (number >> (len(pins) - 1 - bit)) & 1 for bit, name in enumerate(pins)}
        if evaluate(cell.group["attributes"]["next_state"], levels) == value:
            return levels
    raise ValueError(f"{cell.name}: no data levels capture {value}")


def load_flip_flop(cell, stimulus, time, state, load, fast, free=None):
    """Drives a flip-flop into state (Q included); returns the time after.

    Q is clocked in with clear and preset released, the data pins are set while the clock is
    high so that nothing is captured, and clear or preset asserts last. free is left at 0.
    """
    clock = clock_pin(cell)
    levels = {name: level for name, level in state.items() if name != "Q"}
    if free:
        levels[free] = 0
    for pin, level in released(cell).items():
        if stimulus.level(pin) != level:
            time = stimulus.edge(pin, time, fast, level) + GAP
    if stimulus.level(clock) == 1:
        time = stimulus.edge(clock, time, fast, 0) + GAP
    # data edges are staggered: ngspice stopped with "Timestep too small" where three moved at once
    for number, (pin, level) in enumerate(capture_levels(cell, state["Q"]).items()):
        stimulus.set(pin, time + number * STAGGER, fast, level)
    spread = (len(data_pins(cell)) - 1) * STAGGER
    time = stimulus.edge(clock, time + GAP + spread, fast, 1) + settle(load)
    for number, pin in enumerate(data_pins(cell)):
        stimulus.set(pin, time + number * STAGGER, fast, levels[pin])
    time += GAP + spread
    if levels[clock] == 0:
        time = stimulus.edge(clock, time, fast, 0) + GAP
    for pin, level in released(cell).items():
        if levels[pin] != level:
            time = stimulus.edge(pin, time, fast, 1 - level) + settle(load)
    return time


def related_states(cell, related_pin):
    """Every state, once, in which an edge of related_pin moves an output of one of its arcs."""
    states = []
    for arc in (arc for arc in cell.delay_arcs if arc.related_pin == related_pin):
        for edge in arc.edges:
            states += [state for state in event_states(cell, arc, edge) if state not in states]
    return states


def clock_states(cell, ramp, load, fast):
    """Flip-flop: the clock rises once in every state that an arc from it is measured in."""
    clock = clock_pin(cell)
    states = related_states(cell, clock)
    stimulus = Stimulus(cell.inputs, released(cell))
    time = 0.3 * NS
    events = []
    for number, state in enumerate(states):
        time = load_flip_flop(cell, stimulus, time, state, load, fast) + quiet(load)
        t50 = stimulus.edge(clock, time + ramp / 2, ramp, 1)
        events.append(Event(f"state_{number}", clock, "rise", t50 - ramp / 2, tuple(state.items())))
        time = t50 + ramp / 2 + quiet(load)
    return Sequence(stimulus, time, events, step_limit([ramp], load))


def asynchronous_states(cell, pin, ramp, load, fast):
    """Flip-flop: a clear or preset pin asserts once in each of its side states, from the other Q."""
    duty = role(cell, pin)
    _, active = asserted(cell, duty)
    names, sides = cell.side_states[pin]
    stimulus = Stimulus(cell.inputs, released(cell))
    time = 0.3 * NS
    events = []
    for side in sides:
        levels = dict(zip(names, side))
        state = {**released(cell), **levels, "Q": int(duty == "clear")}
        time = load_flip_flop(cell, stimulus, time, state, load, fast) + quiet(load)
        t50 = stimulus.edge(pin, time + ramp / 2, ramp, active)
        name = "_".join(f"{key.lower()}{level}" for key, level in levels.items())
        events.append(Event(name, pin, rail(active), t50 - ramp / 2, tuple(levels.items())))
        time = stimulus.edge(pin, t50 + ramp / 2 + quiet(load) + ramp, fast, 1 - active) + GAP
    return Sequence(stimulus, time + GAP, events, step_limit([ramp], load))


def block_trial(cell, constraint, skew, constrained_ramp, related_ramp, load, fast):
    """A constraint trial of one block per side state, each from its own loaded state."""
    pin, related = constraint.pin, constraint.related_pin
    rising = constraint.table == "rise_constraint"
    related_level = 1 if constraint.timing_type.endswith("rising") else 0
    before = "setup" in constraint.timing_type or "recovery" in constraint.timing_type
    offset = -skew if before else skew  # constrained minus related 50% time
    stimulus = Stimulus(cell.inputs, released(cell))
    time = 0.3 * NS
    events, windows = [], []
    for levels, old, _ in constraint.sides:
        state = {**released(cell), **levels, pin: 1 - int(rising), related: 1 - related_level, "Q": old}
        if cell.kind == "clock_gate":
            # old is GCLK's level; the open latch holds what its inputs give
            stored = table_next(cell, state)
            state["Q"] = old if stored is None else stored
        if set(state) != set(cell.inputs) | {"Q"} or not reachable(cell, state):
            raise ValueError(f"{cell.name} {constraint.key}: block {levels} gives no reachable state {state}")
        time = load_state(cell, stimulus, time, state, load, fast)
        start = time + GAP
        related_time = max(start + related_ramp / 2, start + constrained_ramp / 2 - offset)
        pin_time = related_time + offset
        edges = [(related_time, related, related_ramp, related_level), (pin_time, pin, constrained_ramp, int(rising))]
        for t50, name, ramp, level in sorted(edges):
            stimulus.edge(name, t50, ramp, level)
        events += [Event("related", related, rail(related_level), related_time - related_ramp / 2),
                   Event("constrained", pin, rail(int(rising)), pin_time - constrained_ramp / 2)]
        time = max(related_time + related_ramp / 2, pin_time + constrained_ramp / 2) + settle(load)
        windows.append((start, time))
    return Sequence(stimulus, time, events, TRIAL_STEP, windows)


def flip_flop_pulse(cell, pin, table, width, ramp, load, fast):
    """A pulse on pin of a flip-flop loaded so that the pulse must move Q.

    A clock pulse captures data opposite to Q; a low clock pulse starts with the clock high,
    so the master must capture during the pulse. A clear or preset pulse starts from the other Q.
    """
    high = table == "rise_constraint"
    clock = clock_pin(cell)
    old, new = next((old, new) for name, kind, _, old, new, *_ in cell.pulses if (name, kind) == (pin, table))
    data = capture_levels(cell, new if pin == clock else old)
    state = {**released(cell), **data, clock: 0 if pin == clock and high else 1, "Q": old}
    stimulus = Stimulus(cell.inputs, released(cell))
    time = load_flip_flop(cell, stimulus, 0.3 * NS, state, load, fast)
    return pulse_sequence(cell, stimulus, pin, time, width, ramp, load, high)


# INTEGRATED CLOCK GATE

def load_gate(cell, stimulus, time, state, load, fast, free=None):
    """Drives a clock gate into state: the latch is loaded open, then closed where CLK is high."""
    clock = cell.clock_gating["clock"]
    levels = {name: level for name, level in state.items() if name != "Q"}
    if free:
        levels[free] = 0
    data = [name for name in cell.inputs if name != clock]
    if stimulus.level(clock) == 1:
        time = stimulus.edge(clock, time, fast, 0) + GAP
    capture = next(candidate for candidate in ({name: (number >> bit) & 1 for bit, name in enumerate(data)}
                                               for number in range(2 ** len(data)))
                   if table_next(cell, {**candidate, clock: 0}) == state["Q"])
    for number, name in enumerate(data):
        stimulus.set(name, time + number * STAGGER, fast, capture[name])
    time += GAP + (len(data) - 1) * STAGGER + settle(load)
    if levels[clock] == 1:
        time = stimulus.edge(clock, time, fast, 1) + settle(load)
    for number, name in enumerate(data):
        stimulus.set(name, time + number * STAGGER, fast, levels[name])
    return time + GAP + (len(data) - 1) * STAGGER


def gate_clock_states(cell, ramp, load, fast):
    """Clock gate: CLK moves once in every state in which it moves GCLK."""
    clock = cell.clock_gating["clock"]
    states = related_states(cell, clock)
    stimulus = Stimulus(cell.inputs)
    time = 0.3 * NS
    events = []
    for number, state in enumerate(states):
        time = load_gate(cell, stimulus, time, state, load, fast) + quiet(load)
        level = 1 - state[clock]
        t50 = stimulus.edge(clock, time + ramp / 2, ramp, level)
        events.append(Event(f"state_{number}", clock, rail(level), t50 - ramp / 2, tuple(state.items())))
        time = t50 + ramp / 2 + quiet(load)
    return Sequence(stimulus, time, events, step_limit([ramp], load))


def gate_low_cases(cell):
    """(levels of enable and test, latch before, rule, GCLK after) of each case of a low CLK pulse.

    The latch must take the enable while CLK is low: from 0 through test or enable, and back to 0
    when both drop; with the enable kept high GCLK passes the pulse through.
    """
    enable, test = cell.clock_gating["enable"], cell.clock_gating["test"]
    return (({enable: 0, test: 1}, 0, "kept", 1), ({enable: 1, test: 0}, 0, "kept", 1),
            ({enable: 0, test: 0}, 1, "kept", 0), ({enable: 1, test: 0}, 1, "through", 0))


def gate_low_rules(cell):
    return [(rule, after) for _, _, rule, after in gate_low_cases(cell)]


def gate_pulse(cell, pin, table, width, ramp, load, fast):
    """A CLK pulse of a clock gate: a high one through the enabled gate from CLK low, a low one in
    one block per case of gate_low_cases from CLK high."""
    high = table == "rise_constraint"
    clock = cell.clock_gating["clock"]
    if pin != clock:
        raise ValueError(f"{cell.name}: no pulse trial for {pin}")
    stimulus = Stimulus(cell.inputs)
    if high:
        state = {name: 0 for name in cell.inputs}
        state.update({cell.clock_gating["enable"]: 1, clock: 0, "Q": 1})
        time = load_gate(cell, stimulus, 0.3 * NS, state, load, fast)
        return pulse_sequence(cell, stimulus, pin, time, width, ramp, load, high)
    time = 0.3 * NS
    events, windows = [], []
    for number, (levels, held, _, _) in enumerate(gate_low_cases(cell)):
        start = time
        time = load_gate(cell, stimulus, time, {**levels, clock: 1, "Q": held}, load, fast)
        first = stimulus.pulse(pin, time + GAP, width, ramp)
        events.append(Event(f"pulse_{number}", pin, "fall", first - ramp / 2))
        time = time + GAP + ramp + width + settle(load)
        windows.append((start, time))
    return Sequence(stimulus, time, events, step_limit([ramp], load), windows)
