from dataclasses import dataclass, field

from plovt.when import evaluate


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input or output
    clock: bool = False
    function: str | None = None


@dataclass(frozen=True)
class DelayArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    edges: tuple[str, ...]  # output edges measured: rise, fall


@dataclass(frozen=True)
class Constraint:
    pin: str  # constrained pin
    related_pin: str
    timing_type: str
    table: str  # rise_constraint or fall_constraint
    outcome: str  # edge, steady or transparent
    output: str  # pin judged
    old: int  # output level before the trial
    new: int  # output level a passing trial ends at

    @property
    def key(self):
        return f"{self.timing_type}_{self.pin}_{self.table.split('_')[0]}"


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str  # ff or latch
    ports: tuple[str, ...]  # subcircuit port order
    pins: tuple[Pin, ...]
    group: dict
    delay_arcs: tuple[DelayArc, ...]
    constraints: tuple[Constraint, ...]
    side_states: dict = field(default_factory=dict)
    passive: dict = field(default_factory=dict)  # input pin: states in which its toggling moves no output
    pulses: tuple = ()  # (pin, table, output, old, new): min_pulse_width searches

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]


# FLIP-FLOP WITH ACTIVE-LOW CLEAR
DFRBP_1 = Cell(
    name="sg13g2_dfrbp_1",
    kind="ff",
    ports=("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"),
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("D", "input"),
        Pin("RESET_B", "input"),
        Pin("Q", "output", function="IQ"),
        Pin("Q_N", "output", function="IQN"),
    ),
    group={"kind": "ff", "variables": ["IQ", "IQN"],
           "attributes": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}},
    delay_arcs=(
        DelayArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
        DelayArc("Q_N", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
        DelayArc("Q", "RESET_B", "clear", "positive_unate", ("fall",)),
        DelayArc("Q_N", "RESET_B", "preset", "negative_unate", ("rise",)),
    ),
    constraints=(
        Constraint("D", "CLK", "setup_rising", "rise_constraint", "edge", "Q", 0, 1),
        Constraint("D", "CLK", "setup_rising", "fall_constraint", "edge", "Q", 1, 0),
        Constraint("D", "CLK", "hold_rising", "rise_constraint", "edge", "Q", 1, 0),
        Constraint("D", "CLK", "hold_rising", "fall_constraint", "edge", "Q", 0, 1),
        Constraint("RESET_B", "CLK", "recovery_rising", "rise_constraint", "edge", "Q", 0, 1),
        Constraint("RESET_B", "CLK", "removal_rising", "rise_constraint", "steady", "Q", 0, 0),
    ),
    # clear and preset are taken at the slowest of these (CLK, D) states
    side_states={"RESET_B": (("CLK", "D"), ((0, 0), (0, 1), (1, 0), (1, 1)))},
    passive={
        "CLK": ({"D": 0, "RESET_B": 1, "Q": 0}, {"D": 1, "RESET_B": 1, "Q": 1},
                {"D": 0, "RESET_B": 0, "Q": 0}, {"D": 1, "RESET_B": 0, "Q": 0}),
        "D": ({"CLK": 0, "RESET_B": 1, "Q": 0}, {"CLK": 0, "RESET_B": 1, "Q": 1},
              {"CLK": 1, "RESET_B": 1, "Q": 0}, {"CLK": 1, "RESET_B": 1, "Q": 1},
              {"CLK": 0, "RESET_B": 0, "Q": 0}, {"CLK": 1, "RESET_B": 0, "Q": 0}),
        "RESET_B": ({"CLK": 0, "D": 0, "Q": 0}, {"CLK": 0, "D": 1, "Q": 0},
                    {"CLK": 1, "D": 0, "Q": 0}, {"CLK": 1, "D": 1, "Q": 0}),
    },
    pulses=(("CLK", "rise_constraint", "Q", 0, 1), ("CLK", "fall_constraint", "Q", 0, 1),
            ("RESET_B", "fall_constraint", "Q", 1, 0)),
)

# TRANSPARENT-HIGH LATCH
DLHQ_1 = Cell(
    name="sg13g2_dlhq_1",
    kind="latch",
    ports=("Q", "D", "GATE", "VDD", "VSS"),
    pins=(
        Pin("D", "input"),
        Pin("GATE", "input", clock=True),
        Pin("Q", "output", function="IQ"),
    ),
    group={"kind": "latch", "variables": ["IQ", "IQN"],
           "attributes": {"enable": "GATE", "data_in": "D"}},
    delay_arcs=(
        DelayArc("Q", "D", "combinational", "positive_unate", ("rise", "fall")),
        DelayArc("Q", "GATE", "rising_edge", "non_unate", ("rise", "fall")),
    ),
    constraints=(
        Constraint("D", "GATE", "setup_falling", "rise_constraint", "transparent", "Q", 0, 1),
        Constraint("D", "GATE", "setup_falling", "fall_constraint", "transparent", "Q", 1, 0),
        Constraint("D", "GATE", "hold_falling", "rise_constraint", "steady", "Q", 0, 0),
        Constraint("D", "GATE", "hold_falling", "fall_constraint", "steady", "Q", 1, 1),
    ),
    passive={
        "D": ({"GATE": 0, "Q": 0}, {"GATE": 0, "Q": 1}),
        "GATE": ({"D": 0, "Q": 0}, {"D": 1, "Q": 1}),
    },
    pulses=(("GATE", "rise_constraint", "Q", 0, 1),),
)

# FLIP-FLOP WITH ACTIVE-LOW CLEAR, ONE OUTPUT AT DOUBLE DRIVE
DFRBPQ_2 = Cell(
    name="sg13g2_dfrbpq_2",
    kind="ff",
    ports=("Q", "CLK", "D", "RESET_B", "VDD", "VSS"),
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("D", "input"),
        Pin("RESET_B", "input"),
        Pin("Q", "output", function="IQ"),
    ),
    group={"kind": "ff", "variables": ["IQ", "IQN"],
           "attributes": {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}},
    delay_arcs=(
        DelayArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
        DelayArc("Q", "RESET_B", "clear", "positive_unate", ("fall",)),
    ),
    constraints=DFRBP_1.constraints,
    side_states=DFRBP_1.side_states,
    passive=DFRBP_1.passive,
    pulses=DFRBP_1.pulses,
)

# LATCH OPEN WHILE GATE_N IS LOW, WITH ACTIVE-LOW CLEAR
# Releasing RESET_B while the latch is open with D high makes Q rise, so RESET_B also has a preset arc.
DLLRQ_1 = Cell(
    name="sg13g2_dllrq_1",
    kind="latch",
    ports=("Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"),
    pins=(
        Pin("D", "input"),
        Pin("GATE_N", "input", clock=True),
        Pin("RESET_B", "input"),
        Pin("Q", "output", function="IQ"),
    ),
    group={"kind": "latch", "variables": ["IQ", "IQN"],
           "attributes": {"enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"}},
    delay_arcs=(
        DelayArc("Q", "D", "combinational", "positive_unate", ("rise", "fall")),
        DelayArc("Q", "GATE_N", "falling_edge", "non_unate", ("rise", "fall")),
        DelayArc("Q", "RESET_B", "clear", "positive_unate", ("fall",)),
        DelayArc("Q", "RESET_B", "preset", "positive_unate", ("rise",)),
    ),
    constraints=(
        Constraint("D", "GATE_N", "setup_rising", "rise_constraint", "transparent", "Q", 0, 1),
        Constraint("D", "GATE_N", "setup_rising", "fall_constraint", "transparent", "Q", 1, 0),
        Constraint("D", "GATE_N", "hold_rising", "rise_constraint", "steady", "Q", 0, 0),
        Constraint("D", "GATE_N", "hold_rising", "fall_constraint", "steady", "Q", 1, 1),
        Constraint("RESET_B", "GATE_N", "recovery_rising", "rise_constraint", "transparent", "Q", 0, 1),
        Constraint("RESET_B", "GATE_N", "removal_rising", "rise_constraint", "steady", "Q", 0, 0),
    ),
    # clear is taken at the slowest of these (GATE_N, D) states; with the latch open and D low Q is already low
    side_states={"RESET_B": (("GATE_N", "D"), ((0, 1), (1, 0), (1, 1)))},
    passive={
        "D": ({"GATE_N": 1, "RESET_B": 1, "Q": 0}, {"GATE_N": 1, "RESET_B": 1, "Q": 1},
              {"GATE_N": 0, "RESET_B": 0, "Q": 0}, {"GATE_N": 1, "RESET_B": 0, "Q": 0}),
        "GATE_N": ({"D": 0, "RESET_B": 1, "Q": 0}, {"D": 1, "RESET_B": 1, "Q": 1},
                   {"D": 0, "RESET_B": 0, "Q": 0}, {"D": 1, "RESET_B": 0, "Q": 0}),
        "RESET_B": ({"GATE_N": 1, "D": 0, "Q": 0}, {"GATE_N": 1, "D": 1, "Q": 0},
                    {"GATE_N": 0, "D": 0, "Q": 0}),
    },
    pulses=(("GATE_N", "fall_constraint", "Q", 0, 1), ("RESET_B", "fall_constraint", "Q", 1, 0)),
)

CELLS = {cell.name: cell for cell in (DFRBP_1, DFRBPQ_2, DLLRQ_1, DLHQ_1)}


def when(state):
    """Liberty condition of a state, for example !D & RESET_B & !Q."""
    return " & ".join(name if level else f"!{name}" for name, level in state.items())


def asserted(cell, attribute):
    """(pin, level) at which the group's clear, preset or enable acts, or None; "!RESET_B" gives ("RESET_B", 0)."""
    text = cell.group["attributes"].get(attribute)
    if text is None:
        return None
    name = text[1:] if text.startswith("!") else text
    if name not in cell.inputs:
        raise KeyError(f"{cell.name} {attribute} {text!r} is not one input pin")
    return name, 0 if text.startswith("!") else 1


def released(cell):
    """Levels of the clear and preset pins at which neither acts."""
    found = {}
    for attribute in ("clear", "preset"):
        pin = asserted(cell, attribute)
        if pin:
            found[pin[0]] = 1 - pin[1]
    return found


def role(cell, pin):
    """clock, enable, clear or data: what the pin does in the cell's storage group."""
    for attribute in ("enable", "clear", "preset"):
        found = asserted(cell, attribute)
        if found and found[0] == pin:
            return attribute
    if cell.pin(pin).clock:
        return "clock"
    if pin == cell.group["attributes"].get("data_in") or pin == cell.group["attributes"].get("next_state"):
        return "data"
    raise KeyError(f"{cell.name} pin {pin} has no role in the storage group")


def reachable(cell, state):
    """False where the function forbids the stored value: Q while clear acts, or Q != D while open."""
    attributes = cell.group["attributes"]
    level = dict(state)
    if "Q" not in level:
        raise KeyError(f"{cell.name} state {state} names no stored value Q")
    clear = attributes.get("clear")
    if clear and evaluate(clear, level):
        return level["Q"] == 0
    if cell.kind == "ff":
        return True
    if evaluate(attributes["enable"], level):
        return level["Q"] == evaluate(attributes["data_in"], level)
    return True


def all_states(cell):
    """Every assignment of the inputs and the stored value, inputs in pin order then Q."""
    names = cell.inputs + ["Q"]
    return [{name: (number >> (len(names) - 1 - bit)) & 1 for bit, name in enumerate(names)}
            for number in range(2 ** len(names))]


def leakage_states(cell):
    """Every reachable state of the inputs and the stored value."""
    return [state for state in all_states(cell) if reachable(cell, state)]


def input_edge(arc, edge):
    """Edge of arc.related_pin that moves arc.pin to edge."""
    if edge not in ("rise", "fall"):
        raise KeyError(f"no output edge {edge!r}")
    if arc.timing_type == "rising_edge":
        return "rise"
    if arc.timing_type == "falling_edge":
        return "fall"
    if arc.timing_sense == "positive_unate":
        return edge
    if arc.timing_sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise KeyError(f"no input edge for a {arc.timing_type} {arc.timing_sense} arc {arc.related_pin} to {arc.pin}")


def event_states(cell, arc, edge):
    """Levels of the inputs and Q just before the input edge that moves arc.pin to edge.

    A clear or flip-flop preset arc gives one state per side state of its pin, every other arc one state.
    """
    if edge not in arc.edges:
        raise KeyError(f"{cell.name} {arc.related_pin} to {arc.pin} has no {edge} edge")
    function = cell.pin(arc.pin).function
    if function not in ("IQ", "IQN"):
        raise KeyError(f"{cell.name} output {arc.pin} is neither IQ nor IQN")
    new = 1 if edge == "rise" else 0
    stored = new if function == "IQ" else 1 - new  # Q after the event
    related = arc.related_pin
    duty = role(cell, related)
    before = {**released(cell), "Q": 1 - stored}

    # Rules by role of the related pin
    if cell.kind == "ff" and duty == "clock" and arc.timing_type == "rising_edge":
        states = [{**before, related: 0, "D": stored}]
    elif duty == "clear" and stored == 0 and (arc.timing_type == "clear" or
                                             cell.kind == "ff" and arc.timing_type == "preset"):
        if related not in cell.side_states:
            raise KeyError(f"{cell.name} gives no side states for {related}")
        names, sides = cell.side_states[related]
        states = [{**before, **dict(zip(names, side))} for side in sides]
    elif cell.kind == "latch" and duty == "clear" and stored == 1 and arc.timing_type == "preset":
        gate, opened = asserted(cell, "enable")
        clear, active = asserted(cell, "clear")
        states = [{**before, clear: active, gate: opened, "D": 1}]
    elif cell.kind == "latch" and duty == "data" and arc.timing_type == "combinational":
        gate, opened = asserted(cell, "enable")
        states = [{**before, gate: opened, "D": 1 - stored}]
    elif cell.kind == "latch" and duty == "enable":
        gate, opened = asserted(cell, "enable")
        states = [{**before, gate: 1 - opened, "D": stored}]
    else:
        raise KeyError(f"{cell.name}: no event rule for the {arc.timing_type} arc {related} to {arc.pin} {edge}")

    # Check every state
    start = 0 if input_edge(arc, edge) == "rise" else 1
    for state in states:
        if set(state) != set(cell.inputs) | {"Q"}:
            raise KeyError(f"{cell.name}: event state {state} does not name every input and Q")
        if not reachable(cell, state) or state[related] != start:
            raise ValueError(f"{cell.name}: {related} to {arc.pin} {edge} cannot start from {state}")
    return states


def get_cell(name):
    if name not in CELLS:
        raise KeyError(f"cell {name} is not described in plovt.cells")
    return CELLS[name]
