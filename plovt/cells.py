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

CELLS = {cell.name: cell for cell in (DFRBP_1, DLHQ_1)}


def when(state):
    """Liberty condition of a state, for example !D & RESET_B & !Q."""
    return " & ".join(name if level else f"!{name}" for name, level in state.items())


def reachable(cell, state):
    """False where the function forbids the stored value: Q while clear acts, or Q != D while open."""
    attributes = cell.group["attributes"]
    level = dict(state)
    if "Q" not in level:
        raise KeyError(f"{cell.name} state {state} names no stored value Q")
    if cell.kind == "ff":
        clear = attributes.get("clear")
        if clear and evaluate(clear, level):
            return level["Q"] == 0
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


def get_cell(name):
    if name not in CELLS:
        raise KeyError(f"cell {name} is not described in plovt.cells")
    return CELLS[name]
