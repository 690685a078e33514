from dataclasses import dataclass, field

from plovt import statetable
from plovt.when import evaluate, names


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # input, output or internal
    clock: bool = False
    function: str | None = None
    state_function: str | None = None  # an output of a statetable cell, in place of function


@dataclass(frozen=True)
class DelayArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    edges: tuple[str, ...]  # output edges measured: rise, fall
    when: str | None = None  # Liberty condition; the arc is measured in the slowest state it allows
    copy: bool = False  # a when copy of the unconditional arc: measured and checked against it, never written


@dataclass(frozen=True)
class Constraint:
    pin: str  # constrained pin
    related_pin: str
    timing_type: str
    table: str  # rise_constraint or fall_constraint
    outcome: str  # edge, steady or transparent
    output: str  # pin judged
    old: int | None  # output level before the trial
    new: int | None  # output level a passing trial ends at
    sides: tuple = ()  # (levels, old, new) blocks of one trial, each of which must pass; replaces old and new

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
    passive: dict = field(default_factory=dict)  # input pin: conditions in which its toggling moves no output
    pulses: tuple = ()  # (pin, table, output, old, new[, "through"]): min_pulse_width searches
    clock_gating: dict = field(default_factory=dict)  # integrated cell kind and the pin of each role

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


# SCAN FLIP-FLOP WITH ACTIVE-LOW SET AND CLEAR
# With both SET_B and RESET_B low, Q is high and Q_N low, so SET_B released alone leaves a clear.
# Across all 16 levels of CLK, D, SCD and SCE the clear delay moved with CLK and the selected data
# alone (within 0.1 ps at the first grid point), so D stands for the selected data with SCE low.
ASYNC_SIDES = (("CLK", "D", "SCD", "SCE"), tuple((clock, data, 0, 0) for clock in (0, 1) for data in (0, 1)))
# SET_B also sets Q while RESET_B is held low, because both asserted give Q high
SET_SIDES = (ASYNC_SIDES[0] + ("RESET_B",), tuple(side + (clear,) for clear in (1, 0) for side in ASYNC_SIDES[1]))


def _scan_constraints():
    constraints = []
    for pin, select, other in (("D", 0, "SCD"), ("SCD", 1, "D")):
        sides = ({"SCE": select, other: 0}, {"SCE": select, other: 1})
        for timing_type, table, new in (("setup_rising", "rise_constraint", 1), ("setup_rising", "fall_constraint", 0),
                                        ("hold_rising", "rise_constraint", 0), ("hold_rising", "fall_constraint", 1)):
            constraints.append(Constraint(pin, "CLK", timing_type, table, "edge", "Q", None, None,
                                          tuple((levels, 1 - new, new) for levels in sides)))
    # SCE moves the captured value only with D and SCD apart; a rising SCE selects SCD
    for timing_type in ("setup_rising", "hold_rising"):
        for table, rising in (("rise_constraint", 1), ("fall_constraint", 0)):
            sides = []
            for data in (0, 1):
                scan = 1 - data
                after = scan if rising else data
                before = data if rising else scan
                new = after if timing_type.startswith("setup") else before
                sides.append(({"D": data, "SCD": scan}, 1 - new, new))
            constraints.append(Constraint("SCE", "CLK", timing_type, table, "edge", "Q", None, None, tuple(sides)))
    quiet = {"SCE": 0, "SCD": 0}
    constraints += [
        Constraint("RESET_B", "CLK", "recovery_rising", "rise_constraint", "edge", "Q", None, None,
                   (({**quiet, "D": 1}, 0, 1),)),
        Constraint("RESET_B", "CLK", "removal_rising", "rise_constraint", "steady", "Q", None, None,
                   (({**quiet, "D": 1}, 0, 0),)),
        Constraint("SET_B", "CLK", "recovery_rising", "rise_constraint", "edge", "Q", None, None,
                   (({**quiet, "D": 0}, 1, 0),)),
        Constraint("SET_B", "CLK", "removal_rising", "rise_constraint", "steady", "Q", None, None,
                   (({**quiet, "D": 0}, 1, 1),)),
    ]
    # both asserted, then released apart: SET_B first leaves a clear, RESET_B first a set; the race
    # runs through the master or the slave by CLK and the selected data, so each takes all four
    races = tuple({**quiet, "CLK": clock, "D": data} for clock in (0, 1) for data in (0, 1))
    constraints += [
        Constraint("SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint", "level", "Q", None, None,
                   tuple((levels, 1, 0) for levels in races)),
        Constraint("SET_B", "RESET_B", "non_seq_hold_rising", "rise_constraint", "level", "Q", None, None,
                   tuple((levels, 1, 1) for levels in races)),
    ]
    return tuple(constraints)


SDFBBP_1 = Cell(
    name="sg13g2_sdfbbp_1",
    kind="ff",
    ports=("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"),
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("D", "input"),
        Pin("RESET_B", "input"),
        Pin("SCD", "input"),
        Pin("SCE", "input"),
        Pin("SET_B", "input"),
        Pin("Q", "output", function="IQ"),
        Pin("Q_N", "output", function="IQN"),
    ),
    group={"kind": "ff", "variables": ["IQ", "IQN"],
           "attributes": {"clocked_on": "CLK", "next_state": "(SCE&SCD)|(!SCE&D)", "clear": "!RESET_B",
                          "preset": "!SET_B", "clear_preset_var1": "H", "clear_preset_var2": "L"}},
    delay_arcs=(
        DelayArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall"), "SCE", copy=True),
        DelayArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
        DelayArc("Q_N", "CLK", "rising_edge", "non_unate", ("rise", "fall"), "SCE", copy=True),
        DelayArc("Q_N", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
        DelayArc("Q", "RESET_B", "clear", "positive_unate", ("fall",)),
        DelayArc("Q_N", "RESET_B", "preset", "negative_unate", ("rise",)),
        DelayArc("Q", "SET_B", "preset", "negative_unate", ("rise",)),
        DelayArc("Q_N", "SET_B", "clear", "positive_unate", ("fall",)),
    ),
    constraints=_scan_constraints(),
    # clear and preset are taken at the slowest of these states
    side_states={"RESET_B": ASYNC_SIDES, "SET_B": SET_SIDES},
    # A condition covers several states: all are simulated at the first slew, and the one of the
    # greatest energy stands for the condition, whose states must agree to half the energy bound.
    # The D, SCD and SCE conditions do not: their states differ with the asserted pins and the
    # selected data, and conditions that agree would not fit the 50 KB file.
    passive={
        # the clock costs more where the master must take a value other than the one Q holds
        "CLK": ("(RESET_B|SET_B)&!(Q^((SCE&SCD)|(!SCE&D)))", "!RESET_B&!SET_B&((SCE&SCD)|(!SCE&D))",
                "!SET_B&!((SCE&SCD)|(!SCE&D))", "!RESET_B&SET_B&((SCE&SCD)|(!SCE&D))"),
        "D": ({"CLK": 0, "SCE": 0}, {"CLK": 1, "SCE": 0}, {"SCE": 1}),
        "SCD": ({"CLK": 0, "SCE": 1}, {"CLK": 1, "SCE": 1}, {"SCE": 0}),
        "SCE": ("!CLK&(D^SCD)", "!CLK&!(D^SCD)", {"CLK": 1}),
        "RESET_B": ("SET_B&!Q&!CLK&((SCE&SCD)|(!SCE&D))", "SET_B&!Q&(CLK|!((SCE&SCD)|(!SCE&D)))", {"SET_B": 0}),
        "SET_B": ("RESET_B&Q&!CLK&!((SCE&SCD)|(!SCE&D))", "RESET_B&Q&(CLK|(SCE&SCD)|(!SCE&D))"),
    },
    pulses=(("CLK", "rise_constraint", "Q", 0, 1), ("CLK", "fall_constraint", "Q", 0, 1),
            ("RESET_B", "fall_constraint", "Q", 1, 0), ("SET_B", "fall_constraint", "Q", 0, 1)),
)


# INTEGRATED CLOCK GATE
# The latch is open while CLK is low, and GCLK is CLK gated by what it holds.
SLGCP_1 = Cell(
    name="sg13g2_slgcp_1",
    kind="clock_gate",
    ports=("GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"),
    pins=(
        Pin("CLK", "input", clock=True),
        Pin("GATE", "input"),
        Pin("SCE", "input"),
        Pin("GCLK", "output", state_function="CLK&int_GATE"),
        Pin("int_GATE", "internal"),
    ),
    group={"kind": "statetable", "inputs": ["CLK", "GATE", "SCE"], "variables": ["int_GATE"],
           "table": ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]},
    delay_arcs=(DelayArc("GCLK", "CLK", "combinational", "positive_unate", ("rise", "fall")),),
    constraints=tuple(
        Constraint(pin, "CLK", timing_type, table, outcome, "GCLK", None, None, (({other: 0}, 0, new),))
        for pin, other in (("GATE", "SCE"), ("SCE", "GATE"))
        for timing_type, table, outcome, new in (
            ("setup_rising", "rise_constraint", "edge", 1), ("setup_rising", "fall_constraint", "steady", 0),
            ("hold_rising", "rise_constraint", "steady", 0), ("hold_rising", "fall_constraint", "edge", 1))),
    passive={
        "CLK": ({"GATE": 0, "SCE": 0, "Q": 0},),
        "GATE": tuple({"CLK": clock, "SCE": test, "Q": held} for clock in (0, 1) for test in (0, 1)
                      for held in (0, 1) if clock or held == test),
        "SCE": tuple({"CLK": clock, "GATE": enable, "Q": held} for clock in (0, 1) for enable in (0, 1)
                     for held in (0, 1) if clock or held == enable),
    },
    # A high CLK pulse passes through to GCLK and back. In a low one the latch must take the enable,
    # so it runs every case of stimuli.gate_low_cases, and its own old and new are not used.
    pulses=(("CLK", "rise_constraint", "GCLK", 0, 1, "through"), ("CLK", "fall_constraint", "GCLK", 0, 1)),
    clock_gating={"cell": "latch_posedge_precontrol", "clock": "CLK", "enable": "GATE", "test": "SCE",
                  "out": "GCLK"},
)

CELLS = {cell.name: cell for cell in (DFRBP_1, DFRBPQ_2, SDFBBP_1, DLLRQ_1, DLHQ_1, SLGCP_1)}


def when(state):
    """Liberty condition of a state, written as the kit writes it: !CLK&!D&RESET_B&!Q."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def asserted(cell, attribute):
    """(pin, level) at which the group's clear, preset or enable acts, or None; "!RESET_B" gives ("RESET_B", 0)."""
    text = cell.group.get("attributes", {}).get(attribute)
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
    attributes = cell.group.get("attributes", {})
    data = attributes.get("data_in") or attributes.get("next_state")
    if data and pin in names(data):
        return "data"
    if cell.kind == "clock_gate" and pin in cell.group["inputs"]:
        return "data"
    raise KeyError(f"{cell.name} pin {pin} has no role in the storage group")


def reachable(cell, state):
    """False where the function forbids the stored value: Q while clear or preset acts, or Q != D while open.

    The stored value of a clock gate (its statetable's internal node) is named Q as well.
    """
    level = dict(state)
    if "Q" not in level:
        raise KeyError(f"{cell.name} state {state} names no stored value Q")
    if cell.kind == "clock_gate":
        found = table_next(cell, level)
        return found is None or level["Q"] == found
    attributes = cell.group["attributes"]
    clear = bool(attributes.get("clear")) and evaluate(attributes["clear"], level)
    preset = bool(attributes.get("preset")) and evaluate(attributes["preset"], level)
    if clear and preset:
        # clear_preset_var1 gives IQ while both act: H or L (X, N and T are not described)
        both = attributes.get("clear_preset_var1")
        if both not in ("H", "L"):
            raise KeyError(f"{cell.name}: clear and preset both act, and clear_preset_var1 is {both!r}")
        return level["Q"] == (both == "H")
    if clear or preset:
        return level["Q"] == int(preset)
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
    if cell.kind == "clock_gate":
        return gate_events(cell, arc, edge)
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
        # every level of the data pins that captures the new value and meets the arc's when
        data = [name for name in cell.inputs if name != related and name not in before]
        states = []
        for number in range(2 ** len(data)):
            levels = {name: (number >> (len(data) - 1 - bit)) & 1 for bit, name in enumerate(data)}
            state = {**before, related: 0, **levels}
            if evaluate(cell.group["attributes"]["next_state"], {**state, related: 1}) != stored:
                continue
            if arc.when is None or evaluate(arc.when, state):
                states.append(state)
    elif duty in ("clear", "preset") and stored == int(duty == "preset") and (
            arc.timing_type in ("clear", "preset") if cell.kind == "ff" else arc.timing_type == "clear"):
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
    if not states:
        raise ValueError(f"{cell.name}: no state moves {arc.pin} to {edge} from {related}"
                         + (f" when {arc.when}" if arc.when else ""))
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


def forced(cell, levels):
    """(IQ, IQN) while clear or preset acts, else None."""
    attributes = cell.group["attributes"]
    clear = bool(attributes.get("clear")) and evaluate(attributes["clear"], levels)
    preset = bool(attributes.get("preset")) and evaluate(attributes["preset"], levels)
    if clear and preset:
        both = [attributes.get(f"clear_preset_var{number}") for number in (1, 2)]
        if any(value not in ("H", "L") for value in both):
            raise KeyError(f"{cell.name}: clear and preset both act, and clear_preset_var1/2 are {both}")
        return tuple(int(value == "H") for value in both)
    if clear or preset:
        return int(preset), int(clear)
    return None


def flip_flop_outputs(cell, levels, stored):
    """(Q, Q_N) levels of a flip-flop and its stored value, with the inputs at levels.

    A clock edge is not applied here; the caller captures next_state first.
    """
    found = forced(cell, levels)
    if found is not None:
        return found, found[0]
    return (stored, 1 - stored), stored


def toggle_moves(cell, state, pin):
    """True when the pin leaving its level in state and coming back moves an output of a flip-flop."""
    if cell.kind != "ff":
        raise KeyError(f"{cell.name}: toggles are judged for flip-flops only")
    levels = {name: level for name, level in state.items() if name != "Q"}
    start = {**levels, pin: state.get(pin, 0)}
    other = {**levels, pin: 1 - start[pin]}
    before, stored = flip_flop_outputs(cell, start, state["Q"])
    if role(cell, pin) == "clock" and other[pin] == 1 and forced(cell, other) is None:
        stored = evaluate(cell.group["attributes"]["next_state"], other)
    moved, stored = flip_flop_outputs(cell, other, stored)
    if role(cell, pin) == "clock" and start[pin] == 1 and forced(cell, start) is None:
        stored = evaluate(cell.group["attributes"]["next_state"], start)
    back, _ = flip_flop_outputs(cell, start, stored)
    return not before == moved == back


def condition_text(condition, cell=None):
    """Liberty when of a passive condition: a state's literals, or an expression kept as written."""
    if isinstance(condition, str):
        return condition
    return when(condition) if cell is None else state_when(cell, condition)


def passive_states(cell, pin, condition):
    """Every reachable state that the condition covers, with the pin at 0 before its toggle.

    A condition that names every other input and Q is its own one state. A condition must not
    cover a state in which the pin's toggle moves an output, because a power tool would add its
    energy to the output's internal power there.
    """
    others = [name for name in cell.inputs if name != pin] + ["Q"]
    if isinstance(condition, dict):
        unknown = set(condition) - set(others)
        if unknown:
            raise KeyError(f"{cell.name} {pin}: condition {condition} names {sorted(unknown)}")
        if set(condition) == set(others):
            return [dict(condition)]
        fixed = condition
    else:
        unknown = names(condition) - set(others)
        if unknown:
            raise KeyError(f"{cell.name} {pin}: condition {condition!r} names {sorted(unknown)}")
        fixed = {}
    free = [name for name in others if name not in fixed]
    states = []
    for number in range(2 ** len(free)):
        levels = {name: (number >> (len(free) - 1 - bit)) & 1 for bit, name in enumerate(free)}
        state = {name: {**fixed, **levels}[name] for name in others}
        if isinstance(condition, str) and not evaluate(condition, state):
            continue
        # the condition holds at either level of the pin, so both starting levels must stay quiet
        for level in (1, 0):
            if reachable(cell, {**state, pin: level}) and toggle_moves(cell, {**state, pin: level}, pin):
                raise ValueError(f"{cell.name} {pin}: condition {condition_text(condition)} covers "
                                 f"{when({**state, pin: level})}, where the toggle moves an output")
        if reachable(cell, {**state, pin: 0}):
            states.append(state)
    if not states:
        raise ValueError(f"{cell.name} {pin}: condition {condition_text(condition)} covers no reachable state")
    return states


def table_next(cell, levels):
    """Next state of a statetable cell at the input levels: 0 or 1, or None where it keeps its value."""
    inputs, variables = cell.group["inputs"], cell.group["variables"]
    for row in cell.group["table"]:
        try:
            given, current, (found,) = statetable.parse_row(row, inputs, variables)
        except ValueError as error:  # a garbled row, or more than one variable
            raise KeyError(f"{cell.name}: statetable {error}") from None
        if current != ("-",):
            raise KeyError(f"{cell.name}: statetable row {row!r} names the current state, which descriptions leave as -")
        if statetable.covers(given, inputs, levels):
            return None if found == "N" else int(found == "H")
    raise KeyError(f"{cell.name}: no statetable row matches {levels}")


def gate_output(cell, levels):
    """GCLK of a clock gate at the levels of its inputs and stored value Q."""
    pin = next(pin for pin in cell.pins if pin.state_function)
    internal = cell.group["variables"][0]
    return int(evaluate(pin.state_function, {**levels, internal: levels["Q"]}))


def gate_events(cell, arc, edge):
    """States before a clock edge that moves GCLK to edge: every reachable level of the other inputs."""
    related = arc.related_pin
    start = 0 if input_edge(arc, edge) == "rise" else 1
    new = 1 if edge == "rise" else 0
    others = [name for name in cell.inputs if name != related]
    states = []
    for number in range(2 ** (len(others) + 1)):
        bits = [(number >> (len(others) - bit)) & 1 for bit in range(len(others) + 1)]
        state = {**dict(zip(others, bits)), related: start, "Q": bits[-1]}
        if not reachable(cell, state):
            continue
        after = {**state, related: 1 - start}
        stored = table_next(cell, after)
        after["Q"] = state["Q"] if stored is None else stored
        if gate_output(cell, state) == 1 - new and gate_output(cell, after) == new:
            states.append(state)
    return states


def state_when(cell, state):
    """Liberty when of a state; a clock gate's stored value is read as GCLK while CLK is high, and
    left out while CLK is low, where the open latch sets it."""
    if cell.kind != "clock_gate":
        return when(state)
    clock = cell.clock_gating["clock"]
    levels = {name: level for name, level in state.items() if name != "Q"}
    # A condition of CLK's own toggle names no CLK; GCLK then names the stored value, because the
    # condition must leave out CLK high with the latch at 1, where CLK falling moves GCLK.
    if state.get(clock, 1):
        levels[cell.clock_gating["out"]] = state["Q"]
    return when(levels)
