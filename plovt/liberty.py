import copy
import itertools
import json
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from plovt import kit as kits
from plovt import statetable
from plovt.kit import Header, KitError
from plovt.when import evaluate


class LibertyError(Exception):
    pass


# TABLES AND ARCS

RESULTS_FORMAT = "plovt-cell-results-1"
MAX_CELL_BYTES = 51200

TABLE_KINDS = {
    "cell_rise": ("delay",),
    "cell_fall": ("delay",),
    "rise_transition": ("delay",),
    "fall_transition": ("delay",),
    "rise_constraint": ("constraint", "pulse"),
    "fall_constraint": ("constraint", "pulse"),
    "rise_power": ("power", "passive_power"),
    "fall_power": ("power", "passive_power"),
}
KIT_VARIABLES = {  # in the order of the kit's templates
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
    "pulse": ("constrained_pin_transition",),
    "power": ("input_transition_time", "total_output_net_capacitance"),
    "passive_power": ("input_transition_time",),
}
KIND_VARIABLES = {kind: set(variables) for kind, variables in KIT_VARIABLES.items()}
KIT_GRIDS = {
    "delay": kits.delay_grid,
    "constraint": kits.constraint_grid,
    "pulse": kits.pulse_grid,
    "power": kits.power_grid,
    "passive_power": kits.passive_power_grid,
}
TEMPLATE_GROUPS = {
    "delay": "lu_table_template",
    "constraint": "lu_table_template",
    "pulse": "lu_table_template",
    "power": "power_lut_template",
    "passive_power": "power_lut_template",
}
ENERGY_KINDS = {"power", "passive_power"}
UNSIGNED_KINDS = {"delay", "pulse"}  # written without a sign, so a negative value is refused
POWER_TABLES = {"rise_power", "fall_power"}

CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
}
PULSE_TYPE = "min_pulse_width"
DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "rising_edge", "falling_edge", "clear", "preset",
}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}

GROUP_ATTRIBUTES = {
    "ff": ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
    "latch": ("enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"),
}
GROUP_REQUIRED = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
STATETABLE = "statetable"

# Each kind of integrated clock gate and the pin roles it needs
GATING_CELLS = {"latch_posedge_precontrol": ("clock", "enable", "test", "out")}
GATE_ROLES = ("clock", "enable", "test", "out")
ROLE_DIRECTIONS = {"clock": "input", "enable": "input", "test": "input", "out": "output"}

NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
WHEN_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01!&|^()])")
LEAKAGE_TOLERANCE = 1e-9  # relative, cell_leakage_power against the mean of the states
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# INPUT CHECKS

def _fail(source, place, message):
    raise LibertyError(f"{source}: {place}: {message}")


def _get(mapping, key, source, place):
    if not isinstance(mapping, dict):
        _fail(source, place, "expected an object")
    if key not in mapping:
        _fail(source, place, f"missing key '{key}'")
    return mapping[key]


def _number(value, source, place):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(source, place, f"expected a number, got {value!r}")
    if not math.isfinite(value):
        _fail(source, place, f"value is {value}")
    return float(value)


def _name(value, source, place):
    if not isinstance(value, str) or not NAME_PATTERN.fullmatch(value):
        _fail(source, place, f"bad name {value!r}")
    return value


def _text(value, source, place):
    # Quotes, backslashes and comment ends would break the Liberty text around them.
    if not isinstance(value, str) or not value:
        _fail(source, place, f"expected a string, got {value!r}")
    if any(mark in value for mark in ('"', "\\", "\n", "*/")):
        _fail(source, place, f"string cannot be written to Liberty: {value!r}")
    return value


def _list(value, source, place):
    if not isinstance(value, list) or not value:
        _fail(source, place, "expected a non-empty list")
    return value


def _table_kind(name, variables):
    for kind in TABLE_KINDS[name]:
        if len(variables) == len(KIND_VARIABLES[kind]) and set(variables) == KIND_VARIABLES[kind]:
            return kind
    return None


def _check_table(table, source, place):
    name = _get(table, "name", source, place)
    if name not in TABLE_KINDS:
        _fail(source, place, f"unknown table '{name}'")

    variables = _list(_get(table, "variables", source, place), source, f"{place}.variables")
    if not all(isinstance(variable, str) for variable in variables):
        _fail(source, f"{place}.variables", "variables must be names")
    if len(variables) not in (1, 2) or len(set(variables)) != len(variables):
        _fail(source, f"{place}.variables", "expected one or two different variables")
    kind = _table_kind(name, variables)
    if kind is None:
        _fail(source, f"{place}.variables", f"variables {variables} do not fit {name}")

    index = _list(_get(table, "index", source, place), source, f"{place}.index")
    if len(index) != len(variables):
        _fail(source, f"{place}.index", f"expected {len(variables)} index lists")
    for axis, points in enumerate(index):
        where = f"{place}.index[{axis}]"
        points = [_number(point, source, where) for point in _list(points, source, where)]
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            _fail(source, where, "index is not strictly increasing")

    values = _list(_get(table, "values", source, place), source, f"{place}.values")
    if len(values) != len(index[0]):
        _fail(source, f"{place}.values", f"{len(values)} entries for {len(index[0])} index_1 points")
    rows = [(f"{place}.values", values)] if len(index) == 1 else []
    for row_number, row in enumerate(values if len(index) == 2 else []):
        where = f"{place}.values[{row_number}]"
        if not isinstance(row, list) or len(row) != len(index[1]):
            _fail(source, where, f"row does not have {len(index[1])} values")
        rows.append((where, row))
    for where, row in rows:
        for value in row:
            if _number(value, source, where) < 0 and kind in UNSIGNED_KINDS:
                _fail(source, where, f"{name} value {value} is negative")
    return kind


def _check_tables(tables, expected, source, place, owner):
    names = set()
    for number, table in enumerate(_list(tables, source, f"{place}.tables")):
        where = f"{place}.tables[{number}]"
        if _check_table(table, source, where) != expected:
            _fail(source, where, f"{table['name']} on {table['variables']} does not belong in {owner}")
        if table["name"] in names:
            _fail(source, where, f"{table['name']} appears twice")
        names.add(table["name"])
    return names


def _check_when(when, pin_names, source, place):
    _text(when, source, place)
    if not re.fullmatch(rf"(?:{WHEN_TOKEN.pattern})*\s*", when):
        _fail(source, place, f"cannot parse {when!r}")

    # Operands and operators must alternate, with balanced parentheses
    depth, wants_operand = 0, True
    for token in WHEN_TOKEN.findall(when):
        if wants_operand and token == "!":
            continue
        if wants_operand and token == "(":
            depth += 1
        elif wants_operand and token not in ("&", "|", "^", ")"):
            if token not in ("0", "1") and token not in pin_names:
                _fail(source, place, f"no pin '{token}' in this cell")
            wants_operand = False
        elif not wants_operand and token in ("&", "|", "^"):
            wants_operand = True
        elif not wants_operand and token == ")" and depth > 0:
            depth -= 1
        else:
            _fail(source, place, f"cannot parse {when!r}")
    if wants_operand or depth:
        _fail(source, place, f"cannot parse {when!r}")
    return "".join(WHEN_TOKEN.findall(when))


def clock_gate_key(role):
    return f"clock_gate_{role}_pin"


def _table_row(row, inputs, variables, source, place):
    """(input levels, current states, next states) of a statetable row written as "L H : - : N"."""
    if not isinstance(row, str):
        _fail(source, place, f"expected a string, got {row!r}")
    try:
        fields = statetable.parse_row(row, inputs, variables)
    except statetable.StatetableError as error:
        _fail(source, place, error)
    if " : ".join(" ".join(field) for field in fields) != row:
        _fail(source, place, f"row {row!r} is not spaced as 'L H : - : N'")
    return fields


def _check_statetable(group, source):
    inputs = _list(_get(group, "inputs", source, "group"), source, "group.inputs")
    variables = _list(_get(group, "variables", source, "group"), source, "group.variables")
    for key, names in (("inputs", inputs), ("variables", variables)):
        for number, name in enumerate(names):
            _name(name, source, f"group.{key}[{number}]")
    if len(set(inputs + variables)) != len(inputs) + len(variables):
        _fail(source, "group", "a name appears twice among the inputs and variables")
    rows = [_table_row(row, inputs, variables, source, f"group.table[{number}]")
            for number, row in enumerate(_list(_get(group, "table", source, "group"), source, "group.table"))]

    # Every assignment needs a row, and rows that share one must agree on the next state
    next_states = {}
    for values in itertools.product((0, 1), repeat=len(inputs) + len(variables)):
        levels = ["H" if value else "L" for value in values]
        found = statetable.outcomes(rows, inputs, variables, dict(zip(inputs + variables, values)))
        if not found:
            shown = " ".join(f"{name}={level}" for name, level in zip(inputs + variables, levels))
            _fail(source, "group.table", f"no row covers {shown}")
        if len(found) > 1:
            first, second = sorted(found.values())[:2]
            _fail(source, f"group.table[{second}]", f"row disagrees with row {first} at {' '.join(levels)}")
        next_states[values] = next(iter(found))
    return next_states


# The latch is open while the clock is low and takes enable|test, and out is clock & latch. Both are
# judged on the truth table, so any spelling of the rows or the state_function with that logic passes.
def _check_precontrol(group, next_states, pins, roles, source):
    place = "clock_gating_integrated_cell"
    if group["kind"] != STATETABLE or len(group["variables"]) != 1:
        _fail(source, place, "a latch_posedge_precontrol cell keeps its latch as the one variable of a statetable")
    variable = group["variables"][0]
    clock, enable, test, out = (roles[role] for role in GATE_ROLES)
    function = next(pin for pin in pins if pin["name"] == out).get("state_function")
    if function is None:
        _fail(source, place, f"the clock_gate_out_pin {out} has no state_function")
    inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
    nodes = {pin["name"]: pin["internal_node"] for pin in pins if pin["direction"] == "internal"}

    for values in itertools.product((0, 1), repeat=len(inputs) + 1):
        levels = dict(zip(inputs + [variable], values))
        shown = " ".join(f"{name}={level}" for name, level in levels.items())
        following = next_states[tuple(levels[name] for name in group["inputs"] + [variable])][0]
        if levels[clock] and following != levels[variable]:
            _fail(source, place, f"the latch must hold while {clock} is high, but {shown} gives {variable}={following}")
        if not levels[clock] and following != levels[enable] | levels[test]:
            _fail(source, place, f"the latch must take {enable}|{test} while {clock} is low, "
                                 f"but {shown} gives {variable}={following}")
        gated = evaluate(function, {**levels, **{pin: levels[node] for pin, node in nodes.items()}})
        if gated != bool(levels[clock] & levels[variable]):
            _fail(source, place, f"the state_function {function!r} of {out} is not {clock}&{variable}, "
                                 f"{shown} gives {int(gated)}")


def check_results(results, source):
    _get(results, "format", source, "top")
    if results["format"] != RESULTS_FORMAT:
        _fail(source, "format", f"expected '{RESULTS_FORMAT}', got {results['format']!r}")
    _name(_get(results, "cell", source, "top"), source, "cell")
    _name(_get(results, "corner", source, "top"), source, "corner")
    _text(_get(results, "run_id", source, "top"), source, "run_id")
    _text(_get(results, "command", source, "top"), source, "command")
    if results.get("comment") is not None:
        _text(results["comment"], source, "comment")
    if results.get("slice") is not None:
        part = results["slice"]
        for number, name in enumerate(_list(_get(part, "tables", source, "slice"), source, "slice.tables")):
            _name(name, source, f"slice.tables[{number}]")
        _text(_get(part, "base", source, "slice"), source, "slice.base")
        _text(_get(part, "base_run_id", source, "slice"), source, "slice.base_run_id")
    if _number(_get(results, "area_um2", source, "top"), source, "area_um2") <= 0:
        _fail(source, "area_um2", "area must be positive")

    # Storage group
    group = _get(results, "group", source, "top")
    kind = _get(group, "kind", source, "group")
    next_states = None
    if kind == STATETABLE:
        next_states = _check_statetable(group, source)
    elif kind not in GROUP_ATTRIBUTES:
        _fail(source, "group.kind", f"unknown group kind {kind!r}")
    else:
        group_variables = _list(_get(group, "variables", source, "group"), source, "group.variables")
        if len(group_variables) != 2:
            _fail(source, "group.variables", "expected two state variables")
        for variable in group_variables:
            _name(variable, source, "group.variables")
        attributes = _get(group, "attributes", source, "group")
        if not isinstance(attributes, dict):
            _fail(source, "group.attributes", "expected an object")
        for key, value in attributes.items():
            if key not in GROUP_ATTRIBUTES[kind]:
                _fail(source, "group.attributes", f"unknown {kind} attribute '{key}'")
            _text(value, source, f"group.attributes.{key}")
        for key in GROUP_REQUIRED[kind]:
            _get(attributes, key, source, "group.attributes")

    # Pins
    directions = {}
    pins = _list(_get(results, "pins", source, "top"), source, "pins")
    for number, pin in enumerate(pins):
        place = f"pins[{number}]"
        name = _name(_get(pin, "name", source, place), source, f"{place}.name")
        if name in directions:
            _fail(source, place, f"pin '{name}' appears twice")
        direction = _get(pin, "direction", source, place)
        if direction == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                if _number(_get(pin, key, source, place), source, f"{place}.{key}") <= 0:
                    _fail(source, f"{place}.{key}", "capacitance must be positive")
            if not isinstance(_get(pin, "clock", source, place), bool):
                _fail(source, f"{place}.clock", "expected true or false")
        elif direction == "output":
            given = [key for key in ("function", "state_function") if pin.get(key) is not None]
            if len(given) != 1:
                _fail(source, place, "an output has either a function or a state_function")
            _text(pin[given[0]], source, f"{place}.{given[0]}")
        elif direction == "internal":
            for key in pin:
                if key not in ("name", "direction", "internal_node"):
                    _fail(source, f"{place}.{key}", "an internal pin has only its internal_node")
            node = _name(_get(pin, "internal_node", source, place), source, f"{place}.internal_node")
            if kind != STATETABLE or node not in group["variables"]:
                _fail(source, f"{place}.internal_node", f"'{node}' is not a variable of a statetable group")
        else:
            _fail(source, f"{place}.direction", f"unknown direction {direction!r}")
        for role in GATE_ROLES:
            if not isinstance(pin.get(clock_gate_key(role), False), bool):
                _fail(source, f"{place}.{clock_gate_key(role)}", "expected true or false")
        directions[name] = direction
    if kind == STATETABLE:
        for number, name in enumerate(group["inputs"]):
            if directions.get(name) != "input":
                _fail(source, f"group.inputs[{number}]", f"no input pin {name!r} in this cell")
        for number, name in enumerate(group["variables"]):
            if directions.get(name, "internal") != "internal":
                _fail(source, f"group.variables[{number}]", f"{name!r} is an {directions[name]} pin of this cell")

    # A state_function reads inputs and internal pins only
    for number, pin in enumerate(pins):
        if pin.get("state_function") is not None:
            place = f"pins[{number}].state_function"
            _check_when(pin["state_function"], directions, source, place)
            for token in WHEN_TOKEN.findall(pin["state_function"]):
                if token in directions and directions[token] == "output":
                    _fail(source, place, f"'{token}' is an output, not an input or internal pin")

    # Clock gating
    holders = {role: [pin["name"] for pin in pins if pin.get(clock_gate_key(role))] for role in GATE_ROLES}
    gating = results.get("clock_gating_integrated_cell")
    if gating is None:
        for role, names in holders.items():
            if names:
                _fail(source, "clock_gating_integrated_cell",
                      f"pin {names[0]} is a {clock_gate_key(role)} of a cell that is no integrated clock gate")
    else:
        if gating not in GATING_CELLS:
            _fail(source, "clock_gating_integrated_cell", f"unknown integrated clock gate {gating!r}")
        for role in GATE_ROLES:
            names = holders[role]
            if role not in GATING_CELLS[gating]:
                if names:
                    _fail(source, "clock_gating_integrated_cell", f"a {gating} cell has no {clock_gate_key(role)}")
                continue
            if len(names) != 1:
                _fail(source, "clock_gating_integrated_cell",
                      f"expected one {clock_gate_key(role)}, found {len(names)} ({', '.join(names) or 'none'})")
            pin = next(pin for pin in pins if pin["name"] == names[0])
            holder = f"the {clock_gate_key(role)} {pin['name']}"
            if pin["direction"] != ROLE_DIRECTIONS[role]:
                _fail(source, "clock_gating_integrated_cell",
                      f"{holder} is an {pin['direction']}, not an {ROLE_DIRECTIONS[role]}")
            if role == "clock" and not pin["clock"]:
                _fail(source, "clock_gating_integrated_cell", f"{holder} is not a clock")
        shared = [name for name in directions if sum(name in names for names in holders.values()) > 1]
        if shared:
            _fail(source, "clock_gating_integrated_cell", f"pin {shared[0]} holds more than one role")
        if gating == "latch_posedge_precontrol":
            _check_precontrol(group, next_states, pins, {role: holders[role][0] for role in GATE_ROLES}, source)

    # Arcs
    arcs_seen = set()
    for number, arc in enumerate(_list(_get(results, "arcs", source, "top"), source, "arcs")):
        place = f"arcs[{number}]"
        for key in ("pin", "related_pin"):
            if _get(arc, key, source, place) not in directions:
                _fail(source, f"{place}.{key}", f"no pin {arc[key]!r} in this cell")
            if directions[arc[key]] == "internal":
                _fail(source, f"{place}.{key}", f"internal pin {arc[key]!r} has no timing")
        timing_type = _get(arc, "timing_type", source, place)
        identity = (arc["pin"], arc["related_pin"], timing_type, arc.get("when"))
        if identity in arcs_seen:
            _fail(source, place, f"a second {timing_type} arc of {arc['pin']} from {arc['related_pin']}"
                                 + (f" when {arc['when']}" if arc.get("when") else ""))
        arcs_seen.add(identity)
        if timing_type not in CONSTRAINT_TYPES | DELAY_TYPES | {PULSE_TYPE}:
            _fail(source, f"{place}.timing_type", f"unknown timing_type {timing_type!r}")
        sense = _get(arc, "timing_sense", source, place)
        if sense is not None and sense not in TIMING_SENSES:
            _fail(source, f"{place}.timing_sense", f"unknown timing_sense {sense!r}")
        if sense is not None and timing_type not in DELAY_TYPES:
            _fail(source, f"{place}.timing_sense", f"a {timing_type} arc has no timing_sense")
        if _get(arc, "when", source, place) is not None:
            _check_when(arc["when"], directions, source, f"{place}.when")
        if arc.get("sdf_cond") is not None:
            if arc["when"] is None:
                _fail(source, f"{place}.sdf_cond", "an sdf_cond needs a when on its arc")
            _text(arc["sdf_cond"], source, f"{place}.sdf_cond")

        if timing_type == PULSE_TYPE:
            expected = "pulse"
            if arc["related_pin"] != arc["pin"]:
                _fail(source, f"{place}.related_pin", f"a {PULSE_TYPE} arc must be related to its own pin")
            if directions[arc["pin"]] != "input":
                _fail(source, f"{place}.pin", f"a {PULSE_TYPE} arc must be on an input pin")
        elif timing_type in CONSTRAINT_TYPES:
            expected = "constraint"
        else:
            expected = "delay"
        names = _check_tables(_get(arc, "tables", source, place), expected, source, place, f"a {timing_type} arc")

        # OpenSTA warns on a delay without its transition
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            if (delay in names) != (transition in names):
                _fail(source, f"{place}.tables", f"{delay} and {transition} must come together")

        # Liberty takes a clear arc as driving its pin low and a preset arc as driving it high, whatever
        # the pin's function, so the Q_N arc of a clear pin is a preset arc with cell_rise.
        edge = {"clear": "fall", "preset": "rise"}.get(timing_type)
        if edge is not None and names != {f"cell_{edge}", f"{edge}_transition"}:
            _fail(source, f"{place}.tables", f"a {timing_type} arc has only cell_{edge} and {edge}_transition, "
                                             f"not {', '.join(sorted(names))}")

    # Internal power
    entries = _list(results["internal_power"], source, "internal_power") if "internal_power" in results else []
    seen = set()
    for number, entry in enumerate(entries):
        place = f"internal_power[{number}]"
        pin = _get(entry, "pin", source, place)
        if pin not in directions:
            _fail(source, f"{place}.pin", f"no pin {pin!r} in this cell")
        if directions[pin] == "internal":
            _fail(source, f"{place}.pin", f"internal pin {pin!r} has no internal power")
        related = _get(entry, "related_pin", source, place)
        if related is None:
            expected, owner = "passive_power", "input pin power"
            if directions[pin] != "input":
                _fail(source, f"{place}.related_pin", "output pin power needs a related_pin")
        else:
            expected, owner = "power", "output pin power"
            if directions[pin] != "output":
                _fail(source, f"{place}.related_pin", "input pin power has no related_pin")
            if directions.get(related) != "input":
                _fail(source, f"{place}.related_pin", f"no input pin {related!r} in this cell")
        when = _get(entry, "when", source, place)
        if when is not None:
            when = _check_when(when, directions, source, f"{place}.when")
        if (pin, related, when) in seen:
            _fail(source, place, f"a second group for pin {pin}, related_pin {related}, when {entry['when']}")
        seen.add((pin, related, when))
        _check_tables(_get(entry, "tables", source, place), expected, source, place, owner)

    # Leakage
    if "leakage" in results or "cell_leakage_power" in results:
        states = set()
        values = []
        for number, state in enumerate(_list(_get(results, "leakage", source, "top"), source, "leakage")):
            place = f"leakage[{number}]"
            when = _check_when(_get(state, "when", source, place), directions, source, f"{place}.when")
            if when in states:
                _fail(source, f"{place}.when", f"state {state['when']!r} appears twice")
            states.add(when)
            value = _number(_get(state, "value", source, place), source, f"{place}.value")
            if value < 0:
                _fail(source, f"{place}.value", f"leakage {value} W is negative")
            values.append(value)

        total = _number(_get(results, "cell_leakage_power", source, "top"), source, "cell_leakage_power")
        mean = sum(values) / len(values)
        if not math.isclose(total, mean, rel_tol=LEAKAGE_TOLERANCE, abs_tol=0):
            _fail(source, "cell_leakage_power", f"{total} W is not the mean {mean} W of the leakage states")
    return results


def merged_groups(groups):
    """Internal power groups of one pin, related pin and when joined into one.

    A clear and a preset arc of one pin pair each give one edge's power, and Liberty holds
    both in one group; two groups that give the same table are an error.
    """
    merged = []
    for group in groups:
        key = (group["pin"], group["related_pin"], group["when"])
        shared = next((item for item in merged if (item["pin"], item["related_pin"], item["when"]) == key), None)
        if shared is None:
            merged.append({**group, "tables": list(group["tables"])})
            continue
        if {table["name"] for table in shared["tables"]} & {table["name"] for table in group["tables"]}:
            raise LibertyError(f"internal power of {group['pin']} from {group['related_pin']}: "
                               "two groups give the same table")
        shared["tables"] = sorted(shared["tables"] + group["tables"], key=lambda table: table["name"], reverse=True)
    return merged


def load_results(path):
    path = Path(path)
    try:
        results = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: cannot read results: {error}") from error
    return check_results(results, str(path))


# NUMBER AND UNIT TEXT

SMALLEST, LARGEST = 1e-30, 1e30  # magnitudes in the library's units: below SMALLEST is written as 0
STEPS = {"time": 1e-13, "energy": 1e-18, "capacitance": 1e-18, "leakage": 1e-14}
BOUNDS = {"time": 100e-9, "energy": 10e-12, "capacitance": 10e-12, "leakage": 1e-5}  # refused at or past
SI_UNITS = {"time": "s", "energy": "J", "capacitance": "F", "leakage": "W"}


def _fmt(value):
    # Header figures and index points. The bounds keep every exponent to two digits, which the
    # plan's size rule counts on.
    if not math.isfinite(value) or abs(value) >= LARGEST:
        raise LibertyError(f"{value!r} is no value for a library")
    if abs(value) < SMALLEST:
        return "0"
    return f"{value:.5g}"


def quantity_unit(quantity, header):
    """Library unit of a written quantity. Energy is capacitance times voltage squared."""
    units = {
        "time": header.time_unit,
        "energy": header.capacitive_load_unit * header.voltage_unit ** 2,
        "capacitance": header.capacitive_load_unit,
        "leakage": header.leakage_power_unit,
    }
    return units[quantity]


def decimal_places(quantity, unit):
    """Decimals that resolve the quantity's step in this unit."""
    return max(0, math.ceil(round(math.log10(unit / STEPS[quantity]), 9)))


def _bound_in(quantity, unit):
    return float(f"{BOUNDS[quantity] / unit:.12g}")


def _decimal_text(value, decimals):
    text = f"{value:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _value_text(value, quantity, unit, signed=True):
    """Text of an SI value in the library unit, at the quantity's fixed step."""
    if not math.isfinite(value):
        raise LibertyError(f"{value!r} is no value for a library")
    if value < 0 and not signed:
        raise LibertyError(f"{quantity} {value!r} is negative")
    text = _decimal_text(value / unit, decimal_places(quantity, unit))

    # Judged on the rounded figure, so a value read back from its own text is never refused
    if abs(float(text)) >= _bound_in(quantity, unit):
        si = SI_UNITS[quantity]
        raise LibertyError(f"{quantity} {value:g} {si} is at or past {BOUNDS[quantity]:g} {si}")
    return text


def widest_value(quantity, header, signed):
    """The SI value whose text is the widest the writer gives the quantity, negative where it is signed."""
    unit = quantity_unit(quantity, header)
    decimals = decimal_places(quantity, unit)
    largest = _bound_in(quantity, unit) - 10.0 ** -decimals
    if largest <= 0:
        raise LibertyError(f"{quantity} bound {BOUNDS[quantity]:g} is within one step in {unit:g}")
    value = float(_decimal_text(largest, decimals)) * unit
    return -value if signed else value


def sdf_condition(when):
    """SDF condition of a when of pin literals joined by "&", as the kit writes it ("SCE" gives "SCE == 1'b1")."""
    parts = []
    for literal in when.split("&"):
        literal = literal.strip()
        name = literal.removeprefix("!")
        if not NAME_PATTERN.fullmatch(name):
            raise LibertyError(f"when {when!r} is not a conjunction of pin literals")
        parts.append(f"{name} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(parts)


def _unit_text(value, suffix, what):
    for prefix, scale in PREFIXES.items():
        for multiplier in (1, 10, 100):
            if math.isclose(value, multiplier * scale, rel_tol=1e-9):
                return f"{multiplier}{prefix}{suffix}"
    raise LibertyError(f"{what} of {value} has no Liberty form")


def _unit_value(text, suffix, what):
    match = re.fullmatch(rf"(1|10|100)([munpf]?){suffix}", str(text))
    if not match:
        raise LibertyError(f"cannot read {what} {text!r}")
    return int(match[1]) * PREFIXES[match[2]]


def _capacitance_unit_text(value):
    for prefix in ("p", "f"):
        for multiplier in (1, 10, 100):
            if math.isclose(value, multiplier * PREFIXES[prefix], rel_tol=1e-9):
                return f"({multiplier},{prefix}f)"
    raise LibertyError(f"capacitive_load_unit of {value} has no Liberty form")


def _axis_scale(variable, header):
    if "transition" in variable:
        return header.time_unit
    return header.capacitive_load_unit


def _quantity(kind):
    # Internal power tables hold energy per transition
    return "energy" if kind in ENERGY_KINDS else "time"


def table_kind(name, variables):
    """Kind of a table (delay, constraint, pulse, power, passive_power) by its name and variables."""
    kind = _table_kind(name, variables)
    if kind is None:
        raise LibertyError(f"table {name} over {', '.join(variables)} is of no kind")
    return kind


table_quantity = _quantity


# WRITER

def _header_lines(header, comment):
    lines = []
    if comment is not None:
        lines.append(f'comment : "{comment}";')
    lines += [
        "delay_model : table_lookup;",
        f'time_unit : "{_unit_text(header.time_unit, "s", "time_unit")}";',
        f'voltage_unit : "{_unit_text(header.voltage_unit, "V", "voltage_unit")}";',
        f'current_unit : "{_unit_text(header.current_unit, "A", "current_unit")}";',
        f'leakage_power_unit : "{_unit_text(header.leakage_power_unit, "W", "leakage_power_unit")}";',
        f"capacitive_load_unit {_capacitance_unit_text(header.capacitive_load_unit)};",
        'pulling_resistance_unit : "1kohm";',
        f"nom_process : {_fmt(header.nom_process)};",
        f"nom_temperature : {_fmt(header.nom_temperature)};",
        f"nom_voltage : {_fmt(header.nom_voltage)};",
    ]
    for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
    ):
        lines.append(f"{name} : {_fmt(getattr(header, name))};")
    lines += [
        f"voltage_map (VDD, {_fmt(header.nom_voltage)});",
        "voltage_map (VSS, 0);",
        f"operating_conditions ({header.corner}) {{",
        f"  process : {_fmt(header.nom_process)};",
        f"  temperature : {_fmt(header.nom_temperature)};",
        f"  voltage : {_fmt(header.nom_voltage)};",
        "}",
        f"default_operating_conditions : {header.corner};",
    ]
    return lines


def _all_tables(results):
    for entry in results["arcs"] + results.get("internal_power", []):
        yield from entry["tables"]


def axis_text(variable, points, header):
    """Text of one index line: the points in the library unit of the variable."""
    return ", ".join(_fmt(point / _axis_scale(variable, header)) for point in points)


def _index_texts(variables, index, header):
    return tuple(axis_text(variable, points, header) for variable, points in zip(variables, index))


def _kit_index(kind, variables, header, source):
    try:
        grid = KIT_GRIDS[kind](header)
    except KitError as error:
        _fail(source, "header", f"no {kind} grid: {error}")
    if len(KIT_VARIABLES[kind]) == 1:
        grid = (grid,)
    by_variable = dict(zip(KIT_VARIABLES[kind], grid))
    return [by_variable[variable] for variable in variables]


def _templates(results, header, source):
    templates = {}  # (kind, variables) -> (name, index texts)
    names = set()
    for table in _all_tables(results):
        kind = _table_kind(table["name"], table["variables"])
        variables = tuple(table["variables"])
        if (kind, variables) in templates:
            continue
        index = _kit_index(kind, variables, header, source)
        size = "x".join(str(len(points)) for points in index)
        base = f"{kind}_template_{size}"
        name, suffix = base, 1
        while name in names:
            suffix += 1
            name = f"{base}_{suffix}"
        templates[(kind, variables)] = name, _index_texts(variables, index, header)
        names.add(name)
    return templates


def _template_lines(templates):
    lines = []
    for (kind, variables), (name, indices) in templates.items():
        lines.append(f"{TEMPLATE_GROUPS[kind]} ({name}) {{")
        for number, variable in enumerate(variables, start=1):
            lines.append(f"  variable_{number} : {variable};")
        for number, points in enumerate(indices, start=1):
            lines.append(f'  index_{number} ("{points}");')
        lines.append("}")
    return lines


def _table_lines(table, templates, header):
    kind = _table_kind(table["name"], table["variables"])
    name, template_indices = templates[(kind, tuple(table["variables"]))]
    lines = [f"{table['name']} ({name}) {{"]

    # Own index line only on an axis that leaves the template's
    indices = _index_texts(table["variables"], table["index"], header)
    for number, (points, template_points) in enumerate(zip(indices, template_indices), start=1):
        if points != template_points:
            lines.append(f'  index_{number} ("{points}");')

    quantity = _quantity(kind)
    unit = quantity_unit(quantity, header)
    signed = kind not in UNSIGNED_KINDS
    values = table["values"] if len(table["index"]) == 2 else [table["values"]]
    rows = ['"' + ",".join(_value_text(value, quantity, unit, signed) for value in row) + '"' for row in values]
    for number, row in enumerate(rows):
        prefix = "values (" if number == 0 else "  "
        ending = ");" if number == len(rows) - 1 else ", \\"
        lines.append(f"  {prefix}{row}{ending}")
    lines.append("}")
    return lines


def _group_lines(head, attributes, tables, templates, header):
    """A timing or internal_power group: its attributes in order, then its tables."""
    lines = [f"{head} () {{"] + [f"  {line}" for line in attributes]
    for table in tables:
        lines += ["  " + line for line in _table_lines(table, templates, header)]
    lines.append("}")
    return lines


def _arc_lines(arc, templates, header):
    attributes = [f'related_pin : "{arc["related_pin"]}";', f"timing_type : {arc['timing_type']};"]
    if arc["timing_sense"] is not None:
        attributes.append(f"timing_sense : {arc['timing_sense']};")
    if arc["when"] is not None:
        attributes.append(f'when : "{arc["when"]}";')
    if arc.get("sdf_cond") is not None:
        attributes.append(f'sdf_cond : "{arc["sdf_cond"]}";')
    return _group_lines("timing", attributes, arc["tables"], templates, header)


def _power_lines(entry, templates, header):
    attributes = []
    if entry["related_pin"] is not None:
        attributes.append(f'related_pin : "{entry["related_pin"]}";')
    if entry["when"] is not None:
        attributes.append(f'when : "{entry["when"]}";')
    return _group_lines("internal_power", attributes, entry["tables"], templates, header)


def _largest_index(results, header, word):
    # Limits come from the timing tables only, so a wider power grid cannot lift them.
    points = [
        point / _axis_scale(variable, header)
        for arc in results["arcs"]
        for table in arc["tables"]
        for variable, axis in zip(table["variables"], table["index"])
        if word in variable
        for point in axis
    ]
    if not points:
        raise LibertyError(f"{results['cell']}: no table has a {word} index")
    return _fmt(max(points))


def _leakage_lines(results, header):
    if "leakage" not in results:
        return []
    unit = header.leakage_power_unit
    lines = [f"  cell_leakage_power : {_value_text(results['cell_leakage_power'], 'leakage', unit, False)};"]
    for state in results["leakage"]:
        lines += [
            "  leakage_power () {",
            f'    when : "{state["when"]}";',
            f"    value : {_value_text(state['value'], 'leakage', unit, False)};",
            "  }",
        ]
    return lines


def _storage_lines(group):
    if group["kind"] == STATETABLE:
        # One table attribute, its rows continued under the first
        head = '    table : "'
        lines = [f'  statetable ("{" ".join(group["inputs"])}", "{" ".join(group["variables"])}") {{']
        for number, row in enumerate(group["table"]):
            ending = '";' if number == len(group["table"]) - 1 else ",\\"
            lines.append(f"{head if number == 0 else ' ' * len(head)}{row}{ending}")
    else:
        lines = [f"  {group['kind']} ({', '.join(group['variables'])}) {{"]
        for key in GROUP_ATTRIBUTES[group["kind"]]:
            if key in group["attributes"]:
                lines.append(f'    {key} : "{group["attributes"][key]}";')
    return lines + ["  }"]


def _cell_lines(results, templates, header):
    lines = [f"cell ({results['cell']}) {{", f"  area : {results['area_um2']:.10g};"]
    if results.get("clock_gating_integrated_cell") is not None:
        lines.append(f"  clock_gating_integrated_cell : {results['clock_gating_integrated_cell']};")
    lines += [
        *_leakage_lines(results, header),
        "  pg_pin (VDD) {",
        "    pg_type : primary_power;",
        "    voltage_name : VDD;",
        "  }",
        "  pg_pin (VSS) {",
        "    pg_type : primary_ground;",
        "    voltage_name : VSS;",
        "  }",
        *_storage_lines(results["group"]),
    ]

    for pin in results["pins"]:
        lines += [f"  pin ({pin['name']}) {{", f"    direction : {pin['direction']};"]
        if pin["direction"] == "internal":
            lines += [f'    internal_node : "{pin["internal_node"]}";', "  }"]
            continue
        if pin["direction"] == "input" and pin["clock"]:
            lines.append("    clock : true;")
        lines += [f"    {clock_gate_key(role)} : true;" for role in GATE_ROLES if pin.get(clock_gate_key(role))]
        if pin["direction"] == "input":
            rise, fall = pin["rise_capacitance"], pin["fall_capacitance"]
            unit = header.capacitive_load_unit
            lines += [
                "    related_power_pin : VDD;",
                "    related_ground_pin : VSS;",
                f"    capacitance : {_value_text(max(rise, fall), 'capacitance', unit, False)};",
                f"    rise_capacitance : {_value_text(rise, 'capacitance', unit, False)};",
                f"    fall_capacitance : {_value_text(fall, 'capacitance', unit, False)};",
                f"    max_transition : {_largest_index(results, header, 'transition')};",
            ]
        else:
            key = "function" if pin.get("function") is not None else "state_function"
            lines += [
                f'    {key} : "{pin[key]}";',
                "    related_power_pin : VDD;",
                "    related_ground_pin : VSS;",
                f"    max_capacitance : {_largest_index(results, header, 'capacitance')};",
            ]
        for arc in results["arcs"]:
            if arc["pin"] == pin["name"]:
                lines += ["    " + line for line in _arc_lines(arc, templates, header)]
        for entry in results.get("internal_power", []):
            if entry["pin"] == pin["name"]:
                lines += ["    " + line for line in _power_lines(entry, templates, header)]
        lines.append("  }")
    lines.append("}")
    return lines


def _check_magnitudes(results, header, source):
    """Refuses a value that has no text at its quantity's step inside the quantity's bound."""
    def check(value, quantity, signed, place):
        try:
            _value_text(value, quantity, quantity_unit(quantity, header), signed)
        except LibertyError as error:
            _fail(source, place, error)

    for group in ("arcs", "internal_power"):
        for number, entry in enumerate(results.get(group, [])):
            for table_number, table in enumerate(entry["tables"]):
                kind = _table_kind(table["name"], table["variables"])
                rows = table["values"] if len(table["index"]) == 2 else [table["values"]]
                for value in (value for row in rows for value in row):
                    check(value, _quantity(kind), kind not in UNSIGNED_KINDS,
                          f"{group}[{number}].tables[{table_number}].values")
    for number, pin in enumerate(results["pins"]):
        if pin["direction"] == "input":
            for key in ("rise_capacitance", "fall_capacitance"):
                check(pin[key], "capacitance", False, f"pins[{number}].{key}")
    for number, state in enumerate(results.get("leakage", [])):
        check(state["value"], "leakage", False, f"leakage[{number}].value")
    if "cell_leakage_power" in results:
        check(results["cell_leakage_power"], "leakage", False, "cell_leakage_power")


def _generated_line(results):
    line = f"Generated by plovt from {results['command']}, run {results['run_id']}"
    part = results.get("slice")
    if part is not None:
        line += (f", which rebuilt only {', '.join(part['tables'])}. Every other table is from {part['base']}, "
                 f"run {part['base_run_id']}")
    return f"/* {line}. */"


def library_text(results, header: Header, source="<results>"):
    """The text of a one-cell library, before the size limit is applied."""
    check_results(results, source)
    if results["corner"] != header.corner:
        _fail(source, "corner", f"results are for {results['corner']}, header is for {header.corner}")
    _check_magnitudes(results, header, source)

    templates = _templates(results, header, source)
    body = _header_lines(header, results.get("comment")) + _template_lines(templates)
    body += _cell_lines(results, templates, header)
    lines = [
        _generated_line(results),
        f"library (plovt_{header.corner}) {{",
        *("  " + line for line in body),
        "}",
    ]
    return "\n".join(lines) + "\n"


def write_cell_library(results, header: Header, path):
    if isinstance(results, (str, Path)):
        source = str(results)
        results = load_results(results)
    else:
        source = "<results>"
    text = library_text(results, header, source)
    size = len(text.encode())
    if size > MAX_CELL_BYTES:
        _fail(source, "cell library", f"{size} bytes is over the {MAX_CELL_BYTES} byte limit")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# MERGE

def _split_library(text, source):
    lines = text.splitlines()
    if len(lines) < 3 or not (lines[0].startswith("/*") and lines[0].endswith("*/")):
        raise LibertyError(f"{source}: line 1: expected the generated-by comment")
    match = re.fullmatch(r"library \((\w+)\) \{", lines[1])
    if not match:
        raise LibertyError(f"{source}: line 2: expected the library group")
    if lines[-1] != "}":
        raise LibertyError(f"{source}: line {len(lines)}: expected the end of the library")

    header, templates, cells = [], {}, []
    row, end = 2, len(lines) - 1
    while row < end:
        line = lines[row]
        group = re.fullmatch(r"  (\w+) \((\w*)\) \{", line)
        if group:
            close = row + 1
            while close < end and lines[close] != "  }":
                close += 1
            if close == end:
                raise LibertyError(f"{source}: line {row + 1}: group is not closed")
            block = lines[row:close + 1]
            if group[1] in ("lu_table_template", "power_lut_template"):
                templates[group[2]] = block
            elif group[1] == "cell":
                cells.append((group[2], block))
            else:
                header += block
            row = close + 1
        elif re.fullmatch(r"  \w+ ?(: .*|\(.*\));", line):
            header.append(line)
            row += 1
        else:
            raise LibertyError(f"{source}: line {row + 1}: cannot parse {line!r}")
    return match[1], header, templates, cells


def merge(paths, out_path, corner):
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError(f"no cell libraries to merge for {corner}")

    first_header = None
    templates, template_sources = {}, {}
    cells, cell_sources = [], {}
    for path in paths:
        try:
            text = path.read_text()
        except OSError as error:
            raise LibertyError(f"{path}: cannot read: {error}") from error
        library, header, file_templates, file_cells = _split_library(text, path)
        if library != f"plovt_{corner}":
            raise LibertyError(f"{path}: library {library} is not plovt_{corner}")

        # Header must match the first file
        if first_header is None:
            first_header = header
        elif header != first_header:
            for ours, theirs in zip(header + [""], first_header + [""]):
                if ours != theirs:
                    differing = ours if ours not in first_header else theirs
                    break
            name = re.match(r"\s*(\w*)", differing)[1]
            raise LibertyError(f"header attribute '{name}' differs between {paths[0]} and {path}")

        for name, block in file_templates.items():
            if name in templates and templates[name] != block:
                raise LibertyError(f"template {name} differs between {template_sources[name]} and {path}")
            templates.setdefault(name, block)
            template_sources.setdefault(name, path)

        for name, block in file_cells:
            if name in cell_sources:
                raise LibertyError(f"cell {name} is in both {cell_sources[name]} and {path}")
            cell_sources[name] = path
            cells.append(block)

    lines = [
        f"/* Generated by plovt merge from {', '.join(path.name for path in paths)}. */",
        f"library (plovt_{corner}) {{",
        *first_header,
        *(line for block in templates.values() for line in block),
        *(line for block in cells for line in block),
        "}",
    ]
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines) + "\n")
    return out_path


# READER

def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _numbers(text, source, place):
    try:
        return [float(item) for item in str(_plain(text)).replace("\\\n", "").split(",")]
    except ValueError as error:
        raise LibertyError(f"{source}: {place}: cannot read numbers {text!r}") from error


def _open_cell(path, cell):
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse Liberty: {error}") from error

    found = library.get_groups("cell", cell)
    if len(found) != 1:
        raise LibertyError(f"{path}: expected one cell {cell}, found {len(found)}")

    load = library.get("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2 or str(load[1]) not in ("pf", "ff"):
        raise LibertyError(f"{path}: cannot read capacitive_load_unit {load!r}")
    units = {
        "time": _unit_value(_plain(library.get("time_unit")), "s", "time_unit"),
        "voltage": _unit_value(_plain(library.get("voltage_unit")), "V", "voltage_unit"),
        "capacitance": float(load[0]) * PREFIXES[str(load[1])[0]],
    }
    return path, library, found[0], units


def _read_templates(library):
    templates = {}
    for group_name in ("lu_table_template", "power_lut_template"):
        for template in library.get_groups(group_name):
            templates[template.args[0]] = template
    return templates


def _template_of(table, templates, path, place):
    """(template, variables) of a table group."""
    if not table.args:
        raise LibertyError(f"{path}: {place}: the table names no template")
    template = templates.get(table.args[0])
    if template is None:
        raise LibertyError(f"{path}: {place}: template {table.args[0]} is not in the file")
    variables = [template.get(f"variable_{number}") for number in (1, 2, 3)]
    if variables[0] is None or variables[2] is not None:
        raise LibertyError(f"{path}: {place}: only one- and two-variable tables are read")
    return template, [str(variable) for variable in variables[:2] if variable is not None]


def _read_table(table, templates, units, path, place):
    template, variables = _template_of(table, templates, path, place)

    # A table without its own index line takes the template's
    index = []
    for number, variable in enumerate(variables, start=1):
        text = table.get(f"index_{number}") or template.get(f"index_{number}")
        if not text:
            raise LibertyError(f"{path}: {place}: no index_{number} in the table or in its template {table.args[0]}")
        scale = units["time"] if "transition" in variable else units["capacitance"]
        index.append([point * scale for point in _numbers(text[0], path, place)])

    if table.group_name in POWER_TABLES:
        scale = units["capacitance"] * units["voltage"] ** 2
    else:
        scale = units["time"]
    rows = [[value * scale for value in _numbers(row, path, place)] for row in table.get("values") or []]
    if len(index) == 1:
        if len(rows) != 1 or len(rows[0]) != len(index[0]):
            raise LibertyError(f"{path}: {place}: values do not match the index size")
        return index, rows[0]
    if len(rows) != len(index[0]) or any(len(row) != len(index[1]) for row in rows):
        raise LibertyError(f"{path}: {place}: values do not match the index sizes")
    return index, rows


def _optional_text(value):
    return None if value is None else str(_plain(value))


def read_tables(path, cell) -> list[dict]:
    path, library, cell_group, units = _open_cell(path, cell)
    templates = _read_templates(library)

    tables = []
    for pin in cell_group.get_groups("pin"):
        pin_name = str(pin.args[0])
        for arc in pin.get_groups("timing"):
            if arc.get("related_pin") is None:
                raise LibertyError(f"{path}: cell {cell} pin {pin_name}: timing has no related_pin")
            for table in arc.groups:
                place = f"cell {cell} pin {pin_name} {table.group_name}"
                if table.group_name not in TABLE_KINDS or table.group_name in POWER_TABLES:
                    raise LibertyError(f"{path}: {place}: unknown table in a timing group")
                index, values = _read_table(table, templates, units, path, place)
                tables.append({
                    "pin": pin_name,
                    "related_pin": str(_plain(arc.get("related_pin"))),
                    "timing_type": _optional_text(arc.get("timing_type")),
                    "timing_sense": _optional_text(arc.get("timing_sense")),
                    "when": _optional_text(arc.get("when")),
                    "sdf_cond": _optional_text(arc.get("sdf_cond")),
                    "table": table.group_name,
                    "index": index,
                    "values": values,
                })
    return tables


def read_power(path, cell) -> list[dict]:
    path, library, cell_group, units = _open_cell(path, cell)
    templates = _read_templates(library)

    tables = []
    for pin in cell_group.get_groups("pin"):
        pin_name = str(pin.args[0])
        for group in pin.get_groups("internal_power"):
            if not group.groups:
                raise LibertyError(f"{path}: cell {cell} pin {pin_name}: internal_power has no tables")
            for table in group.groups:
                place = f"cell {cell} pin {pin_name} internal_power {table.group_name}"
                if table.group_name not in POWER_TABLES:
                    raise LibertyError(f"{path}: {place}: unknown table in an internal_power group")
                index, values = _read_table(table, templates, units, path, place)
                tables.append({
                    "pin": pin_name,
                    "related_pin": _optional_text(group.get("related_pin")),
                    "when": _optional_text(group.get("when")),
                    "table": table.group_name,
                    "index": index,
                    "values": values,
                })
    return tables


def _one_number(value, path, place):
    numbers = [] if value is None else _numbers(value, path, place)
    if len(numbers) != 1:
        raise LibertyError(f"{path}: {place}: expected one number, got {value!r}")
    return numbers[0]


def read_leakage(path, cell) -> tuple[float, list[dict]]:
    path, library, cell_group, _ = _open_cell(path, cell)
    scale = _unit_value(_plain(library.get("leakage_power_unit")), "W", "leakage_power_unit")

    total = _one_number(cell_group.get("cell_leakage_power"), path, f"cell {cell} cell_leakage_power")
    states = []
    for number, group in enumerate(cell_group.get_groups("leakage_power")):
        value = _one_number(group.get("value"), path, f"cell {cell} leakage_power {number}")
        states.append({"when": _optional_text(group.get("when")), "value": value * scale})
    return total * scale, states


def read_pins(path, cell) -> dict[str, dict]:
    path, library, cell_group, units = _open_cell(path, cell)

    pins = {}
    for pin in cell_group.get_groups("pin"):
        record = {"direction": str(_plain(pin.get("direction")))}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = pin.get(key)
            record[key] = None if value is None else float(value) * units["capacitance"]
        for key in ("function", "state_function", "internal_node"):
            record[key] = _optional_text(pin.get(key))
        record["clock"] = str(_plain(pin.get("clock"))) == "true"
        roles = [role for role in GATE_ROLES if str(_plain(pin.get(clock_gate_key(role)))) == "true"]
        if len(roles) > 1:
            raise LibertyError(f"{path}: cell {cell} pin {pin.args[0]}: more than one clock_gate role")
        record["clock_gate"] = roles[0] if roles else None
        pins[str(pin.args[0])] = record
    return pins


# RESULTS READ BACK

GENERATED_LINE = re.compile(
    r"/\* Generated by plovt from (?P<command>.+?), run (?P<run_id>[^\s,]+)"
    r"(?:, which rebuilt only (?P<tables>\w+(?:, \w+)*)\. Every other table is from (?P<base>.+), "
    r"run (?P<base_run_id>[^\s,]+))?\. \*/")
ROOM_SHARE = 0.49  # of a last written digit, kept clear of the rounding tie


def _generated(path, line):
    match = GENERATED_LINE.fullmatch(line)
    if not match:
        raise LibertyError(f"{path}: line 1: not the generated-by line of a cell library: {line!r}")
    found = {"run_id": match["run_id"], "command": match["command"]}
    if match["tables"] is not None:
        found["slice"] = {"tables": match["tables"].split(", "), "base": match["base"],
                          "base_run_id": match["base_run_id"]}
    return found


def _written_room(value, decimals, direction):
    """How far a leakage figure in library units can move up (1) or down (-1) and still be written the same.

    A figure is never moved below zero, because check_results refuses negative leakage.
    """
    room = ROOM_SHARE * 10.0 ** -decimals
    return room if direction > 0 else min(room, max(value, 0.0))


def _leakage_at_mean(total, values, decimals, path, cell):
    """(total, states) in library units whose mean is the total, each written as it was read.

    Every figure is written to a fixed number of decimals, so the mean of the states read back
    can miss the total read back in its last decimal. The total and then the states are moved
    inside their last decimal until the mean holds, as check_results wants it to 1e-9.
    """
    mean = sum(values) / len(values)
    direction = 1 if mean > total else -1
    moved_total = total + direction * min(abs(mean - total), _written_room(total, decimals, direction))
    gap = len(values) * (moved_total - mean)
    rooms = [_written_room(value, decimals, -direction) for value in values]
    if abs(gap) > sum(rooms):
        raise LibertyError(f"{path}: cell {cell}: cell_leakage_power {_decimal_text(total, decimals)} is not "
                           f"the mean {_decimal_text(mean, decimals)} of the leakage states")
    share = abs(gap) / sum(rooms) if gap else 0.0
    moved = [value - direction * share * room for value, room in zip(values, rooms)]

    def text(value):
        return _decimal_text(value, decimals)

    if text(moved_total) != text(total) or any(text(new) != text(old) for new, old in zip(moved, values)):
        raise LibertyError(f"{path}: cell {cell}: the leakage figures cannot be matched to their mean")
    return moved_total, moved


def _read_group_tables(group, templates, units, path, place, allowed):
    """(tables, template names) of a timing or internal_power group."""
    tables, names = [], []
    for table in group.groups:
        where = f"{place} {table.group_name}"
        if table.group_name not in allowed:
            raise LibertyError(f"{path}: {where}: unexpected group")
        _, variables = _template_of(table, templates, path, where)
        index, values = _read_table(table, templates, units, path, where)
        tables.append({"name": table.group_name, "variables": variables, "index": index, "values": values})
        names.append(str(table.args[0]))
    if not tables:
        raise LibertyError(f"{path}: {place}: no tables")
    return tables, names


def _in_template_order(per_pin, pending, path):
    """The entries of every pin, each pin's in its own order, interleaved so that their templates
    first appear in the order of pending. The writer places a template where its first table comes,
    so this order gives the file's templates back. Consumes pending.
    """
    queues = [list(entries) for entries in per_pin]
    merged = []
    while any(queues):
        for queue in (queue for queue in queues if queue):
            entry, names = queue[0]
            new = [name for name in dict.fromkeys(names) if name in pending]
            if new == pending[:len(new)]:
                del pending[:len(new)]
                merged.append(entry)
                queue.pop(0)
                break
        else:
            raise LibertyError(f"{path}: the templates are not in the order of the tables that use them")
    return merged


def _read_statetable(group, path, cell):
    if len(group.args) != 2:
        raise LibertyError(f"{path}: cell {cell}: a statetable names its inputs and its variables")
    table = group.get("table")
    if table is None:
        raise LibertyError(f"{path}: cell {cell}: the statetable has no table")
    rows = str(_plain(table)).replace("\\\n", "").split(",")
    return {"kind": STATETABLE, "inputs": str(_plain(group.args[0])).split(),
            "variables": str(_plain(group.args[1])).split(), "table": [row.strip() for row in rows]}


def read_results(path, cell) -> dict:
    """The results of a cell library that this writer wrote, such that library_text gives the file back."""
    path, library, cell_group, units = _open_cell(path, cell)
    templates = _read_templates(library)
    with path.open() as file:
        found = _generated(path, file.readline().rstrip("\n"))
    name = str(library.args[0]) if library.args else ""
    if not name.startswith("plovt_"):
        raise LibertyError(f"{path}: library {name!r} is not a plovt library")
    comment = library.get("comment")
    area = cell_group.get("area")
    if area is None:
        raise LibertyError(f"{path}: cell {cell}: no area")

    # Storage group
    groups = [(kind, group) for kind in (*GROUP_ATTRIBUTES, STATETABLE) for group in cell_group.get_groups(kind)]
    if len(groups) != 1:
        raise LibertyError(f"{path}: cell {cell}: expected one ff, latch or statetable group, found {len(groups)}")
    kind, group = groups[0]
    if kind == STATETABLE:
        storage = _read_statetable(group, path, cell)
    else:
        attributes = {key: str(_plain(group.get(key))) for key in GROUP_ATTRIBUTES[kind]
                      if group.get(key) is not None}
        storage = {"kind": kind, "variables": [str(variable) for variable in group.args], "attributes": attributes}

    # Pins, arcs and power
    pins, arcs, internal_power = [], [], []
    for pin in cell_group.get_groups("pin"):
        arcs.append([])
        internal_power.append([])
        pin_name = str(pin.args[0])
        direction = str(_plain(pin.get("direction")))
        record = {"name": pin_name, "direction": direction}
        if direction == "input":
            record["clock"] = str(_plain(pin.get("clock"))) == "true"
            for key in ("rise_capacitance", "fall_capacitance"):
                value = _one_number(pin.get(key), path, f"cell {cell} pin {pin_name} {key}")
                record[key] = value * units["capacitance"]
        elif direction == "internal":
            # Any other attribute or group would be lost on the way back, so it is refused
            others = [attribute.name for attribute in pin.attributes
                      if attribute.name not in ("direction", "internal_node")]
            others += [child.group_name for child in pin.groups]
            if others:
                raise LibertyError(f"{path}: cell {cell} pin {pin_name}: an internal pin has only its internal_node, "
                                   f"not {', '.join(others)}")
            record["internal_node"] = _optional_text(pin.get("internal_node"))
        else:
            if pin.get("function") is not None or pin.get("state_function") is None:
                record["function"] = _optional_text(pin.get("function"))
            if pin.get("state_function") is not None:
                record["state_function"] = _optional_text(pin.get("state_function"))
        for role in GATE_ROLES:
            if pin.get(clock_gate_key(role)) is not None:
                record[clock_gate_key(role)] = str(_plain(pin.get(clock_gate_key(role)))) == "true"
        pins.append(record)

        for arc in pin.get_groups("timing"):
            place = f"cell {cell} pin {pin_name} timing"
            tables, names = _read_group_tables(arc, templates, units, path, place, set(TABLE_KINDS) - POWER_TABLES)
            entry = {
                "pin": pin_name,
                "related_pin": _optional_text(arc.get("related_pin")),
                "timing_type": _optional_text(arc.get("timing_type")),
                "timing_sense": _optional_text(arc.get("timing_sense")),
                "when": _optional_text(arc.get("when")),
                "tables": tables,
            }
            if arc.get("sdf_cond") is not None:
                entry["sdf_cond"] = _optional_text(arc.get("sdf_cond"))
            arcs[-1].append((entry, names))
        for power in pin.get_groups("internal_power"):
            place = f"cell {cell} pin {pin_name} internal_power"
            tables, names = _read_group_tables(power, templates, units, path, place, POWER_TABLES)
            internal_power[-1].append(({
                "pin": pin_name,
                "related_pin": _optional_text(power.get("related_pin")),
                "when": _optional_text(power.get("when")),
                "tables": tables,
            }, names))

    # Arcs come before power in the writer's template order
    pending = [str(group.args[0]) for group in library.groups
               if group.group_name in ("lu_table_template", "power_lut_template")]
    arcs = _in_template_order(arcs, pending, path)
    internal_power = _in_template_order(internal_power, pending, path)
    if pending:
        raise LibertyError(f"{path}: no table uses the templates {', '.join(pending)}")

    results = {
        "format": RESULTS_FORMAT,
        "cell": cell,
        "corner": name[len("plovt_"):],
        **found,
        "comment": _optional_text(comment),
        "area_um2": float(area),
        "group": storage,
        "pins": pins,
        "arcs": arcs,
    }
    if cell_group.get("clock_gating_integrated_cell") is not None:
        results["clock_gating_integrated_cell"] = _optional_text(cell_group.get("clock_gating_integrated_cell"))
    if internal_power:
        results["internal_power"] = internal_power

    # Leakage
    if cell_group.get("cell_leakage_power") is not None or cell_group.get_groups("leakage_power"):
        unit = _unit_value(_plain(library.get("leakage_power_unit")), "W", "leakage_power_unit")
        total, states = read_leakage(path, cell)
        if not states:
            raise LibertyError(f"{path}: cell {cell}: cell_leakage_power without leakage states")
        total, values = _leakage_at_mean(total / unit, [state["value"] / unit for state in states],
                                         decimal_places("leakage", unit), path, cell)
        results["leakage"] = [{"when": state["when"], "value": value * unit} for state, value in zip(states, values)]
        results["cell_leakage_power"] = total * unit
    return check_results(results, str(path))


# SLICE

def _spliced(entries, fresh, fields, claimed, what):
    """entries less the tables that claimed(entry, table name) picks, with fresh's tables in their place."""
    incoming = {}
    for entry in fresh:
        key = tuple(entry[field] for field in fields)
        if key in incoming:
            raise LibertyError(f"{what} {key}: given twice")
        for table in entry["tables"]:
            if not claimed(entry, table["name"]):
                raise LibertyError(f"{what} {key}: {table['name']} is not a table this slice rebuilds")
        incoming[key] = entry

    spliced = []
    for entry in entries:
        key = tuple(entry[field] for field in fields)
        new = incoming.pop(key, None)
        by_name = {table["name"]: table for table in new["tables"]} if new else {}
        tables = []
        for table in entry["tables"]:
            if not claimed(entry, table["name"]):
                tables.append(table)
            elif table["name"] in by_name:
                tables.append(by_name.pop(table["name"]))
        tables += by_name.values()

        # Other attributes follow the fresh entry only where it rebuilt every table
        if new is not None:
            others = {name: value for name, value in new.items() if name not in fields and name != "tables"}
            if any(entry.get(name) != value for name, value in others.items()):
                if not all(claimed(entry, table["name"]) for table in entry["tables"]):
                    raise LibertyError(f"{what} {key}: the rebuilt tables change {sorted(others)} of tables kept")
                entry = {**entry, **others}
        if tables:
            spliced.append({**entry, "tables": tables})
    return spliced + list(incoming.values())


def splice_results(base, fresh, timing, power, capacitance=False, leakage=False):
    """base with the tables that timing(arc, name) and power(group, name) claim replaced by fresh's.

    A claimed table that fresh lacks is dropped, so a piece left out of the run is left out of the
    result too. With capacitance the input pins take fresh's capacitances, with leakage the whole
    leakage list is fresh's.
    """
    results = copy.deepcopy(base)
    results["arcs"] = _spliced(results["arcs"], fresh["arcs"], ("pin", "related_pin", "timing_type", "when"),
                               timing, "timing")
    results["internal_power"] = _spliced(results.get("internal_power", []), fresh.get("internal_power", []),
                                         ("pin", "related_pin", "when"), power, "internal_power")
    if not results["internal_power"]:
        del results["internal_power"]

    if capacitance:
        inputs = {pin["name"]: pin for pin in results["pins"] if pin["direction"] == "input"}
        given = {pin["name"]: pin for pin in fresh["pins"] if pin["direction"] == "input"}
        if set(inputs) != set(given):
            raise LibertyError(f"capacitance of {sorted(given)} given for the input pins {sorted(inputs)}")
        for name, pin in inputs.items():
            pin["rise_capacitance"] = given[name]["rise_capacitance"]
            pin["fall_capacitance"] = given[name]["fall_capacitance"]
    if leakage:
        results["leakage"] = fresh["leakage"]
        results["cell_leakage_power"] = fresh["cell_leakage_power"]
    return results
