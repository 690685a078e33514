import argparse
import itertools
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from plovt import cells
from plovt import kit as kits
from plovt import statetable
from plovt import when
from plovt.plan import PlanError, load_plan
from plovt.when import WhenError

LIMIT_PCT = 40  # median error the signoff spec row allows
KIT = "ihp-sg13g2"
SAME_INDEX = 1e-9  # relative tolerance on index values

POWER_TABLES = ("rise_power", "fall_power")
AXES = {  # template variable -> unit it is written in
    "input_transition_time": "time",
    "total_output_net_capacitance": "capacitance",
}
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
AXIS_LABELS = {"time": (1e-9, "ns"), "capacitance": (1e-12, "pF")}


class PowerError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    path: Path
    name: str
    pins: tuple[str, ...]  # input and output pins, sorted
    held: frozenset  # pin values the cell can take, in pin order
    tables: dict  # (pin, related_pin, table, states) -> (when, {point: J})
    leakage: dict  # states -> (when, W)
    inputs: dict = field(default_factory=dict)  # (input pin, states) -> (when, {table: {point: J} or J})
    variables: tuple[str, ...] = ()  # statetable variables
    steady: frozenset = frozenset()  # pin then variable values a statetable cell can hold


@dataclass(frozen=True)
class Pair:
    kind: str  # internal_power or leakage
    label: str
    ours: float
    kit: float
    event: bool = False

    @property
    def error_pct(self) -> float:
        return abs(self.ours - self.kit) / abs(self.kit) * 100


# CELL TEXT

def _library(path, cell, extract):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f"{path}: cannot read: {error}") from None

    # Only the header and the one cell are parsed out of the kit file, which holds every cell of the library.
    if extract:
        try:
            text = kits.one_cell_library(text, cell)
        except kits.KitError as error:
            raise PowerError(f"{path}: {error}") from None

    try:
        library = parse_liberty(text)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise PowerError(f"{path}: cannot parse Liberty: {message}") from None
    found = library.get_groups("cell", cell)
    if len(found) != 1:
        raise PowerError(f"{path}: expected one cell {cell}, found {len(found)}")
    return path, library, found[0]


# UNITS

def _plain(value):
    return value.value if isinstance(value, EscapedString) else value


def _unit(library, path, attribute, base):
    text = str(_plain(library.get(attribute)))
    match = re.fullmatch(r"\s*([0-9.]+)\s*([munpf]?)" + base + r"\s*", text)
    if match is None:
        raise PowerError(f"{path}: cannot read {attribute} {text!r}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def _units(library, path):
    load = library.get("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2 or str(load[1]).lower() not in ("ff", "pf"):
        raise PowerError(f"{path}: cannot read capacitive_load_unit {load!r}")
    units = {
        "time": _unit(library, path, "time_unit", "s"),
        "voltage": _unit(library, path, "voltage_unit", "V"),
        "leakage": _unit(library, path, "leakage_power_unit", "W"),
        "capacitance": float(load[0]) * PREFIXES[str(load[1]).lower()[0]],
    }
    units["energy"] = units["capacitance"] * units["voltage"] ** 2
    return units


# TABLES

def _numbers(text, place):
    try:
        values = [float(item) for item in str(_plain(text)).replace("\\\n", "").split(",")]
    except ValueError:
        raise PowerError(f"{place}: cannot read numbers {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise PowerError(f"{place}: non-finite number in {text!r}")
    return values


def _points(table, templates, units, place):
    name = str(table.args[0]) if table.args else None
    if name == "scalar":
        return None
    template = templates.get(name)
    if template is None:
        raise PowerError(f"{place}: no template {name}")

    axes = []
    for number in (1, 2, 3):
        variable = template.get(f"variable_{number}")
        if variable is None:
            break
        variable = str(_plain(variable))
        if variable not in AXES:
            raise PowerError(f"{place}: template {name} has unknown variable {variable}")
        index = table.get(f"index_{number}") or template.get(f"index_{number}")
        if not index:
            raise PowerError(f"{place}: no index_{number}")
        scale = units[AXES[variable]]
        axes.append((variable, [value * scale for value in _numbers(index[0], place)]))
    if not 1 <= len(axes) <= 2:
        raise PowerError(f"{place}: template {name} has {len(axes)} variables, expected one or two")

    rows = [_numbers(row, place) for row in table.get("values") or []]
    shape = [len(axes[0][1])] if len(axes) == 1 else [len(axes[0][1]), len(axes[1][1])]
    if len(axes) == 1 and (len(rows) != 1 or len(rows[0]) != shape[0]) or \
            len(axes) == 2 and (len(rows) != shape[0] or any(len(row) != shape[1] for row in rows)):
        raise PowerError(f"{place}: values do not match the index sizes {shape}")

    values = rows[0] if len(axes) == 1 else [value for row in rows for value in row]
    coordinates = itertools.product(*(index for _, index in axes))
    return {
        tuple(sorted(zip((variable for variable, _ in axes), point))): value * units["energy"]
        for point, value in zip(coordinates, values)
    }


def _scalar(table, units, place):
    rows = table.get("values") or []
    values = [value for row in rows for value in _numbers(row, place)]
    if len(values) != 1:
        raise PowerError(f"{place}: a scalar table holds {len(values)} values")
    return values[0] * units["energy"]


# CELL READER

# States that no value of the stored bit gives (Q_N equal to Q) are dropped before state sets
# are compared, so a when that leaves Q_N out still pairs with the kit's, which names it.
def _held(cell_group, pins, outputs, place):
    storage = cell_group.get_groups("ff") + cell_group.get_groups("latch")
    variables = [str(_plain(name)) for name in storage[0].args] if storage else []
    choices = [dict(zip(variables, (bit, 1 - bit))) for bit in (0, 1)]

    held = set()
    for values in itertools.product((0, 1), repeat=len(pins)):
        assignment = dict(zip(pins, values))
        for choice in choices:
            full = {**assignment, **choice}
            try:
                if all(when.evaluate(function, full) == bool(full[pin]) for pin, function in outputs.items()):
                    held.add(values)
                    break
            except WhenError as error:
                raise PowerError(f"{place}: output function: {error}") from None
    return frozenset(held)


# STATETABLE

def _statetable(group, directions, place):
    """Inputs, variables and rows of a statetable group, each row as (input levels, current, next)."""
    if len(group.args) != 2:
        raise PowerError(f"{place}: a statetable names its inputs and its variables")
    inputs, variables = (tuple(str(_plain(names)).split()) for names in group.args)
    for name in inputs:
        if directions.get(name) != "input":
            raise PowerError(f"{place}: statetable input {name} is not an input pin")
    names = inputs + variables
    if not variables or len(set(names)) != len(names) or set(variables) & set(directions):
        raise PowerError(f"{place}: statetable variables {' '.join(variables) or 'none'} clash or are missing")
    table = group.get("table")
    if table is None:
        raise PowerError(f"{place}: the statetable has no table")

    rows = []
    for row in str(_plain(table)).replace("\\\n", "").split(","):
        try:
            rows.append(statetable.parse_row(row, inputs, variables))
        except statetable.StatetableError:
            raise PowerError(f"{place}: statetable row {row.strip()!r} is not {len(inputs)} levels of L, H or -, "
                             f"{len(variables)} of L, H or - and {len(variables)} of L, H or N") from None
    return inputs, variables, rows


def _keeps(table, levels, place):
    """True where the statetable leaves the variables at the values they have in levels."""
    inputs, variables, rows = table
    current = tuple(levels[name] for name in variables)
    outcomes = set(statetable.outcomes(rows, inputs, variables, levels))
    shown = " ".join(f"{name}={levels[name]}" for name in inputs + variables)
    if not outcomes:
        raise PowerError(f"{place}: no statetable row covers {shown}")
    if len(outcomes) > 1:
        raise PowerError(f"{place}: statetable rows disagree at {shown}")
    return outcomes.pop() == current


# The statetable fixes a variable where its row gives L or H and leaves it free where the row gives N.
# Outputs follow their state_function, with each internal pin read at its internal_node.
def _steady(group, pins, directions, outputs, nodes, place):
    table = _statetable(group, directions, place)
    variables = table[1]
    for pin, node in nodes.items():
        if node not in variables:
            raise PowerError(f"{place}: internal pin {pin} has the internal_node {node}, "
                             f"which is no statetable variable")
    free = [pin for pin in pins if pin not in outputs]

    steady = set()
    for values in itertools.product((0, 1), repeat=len(free) + len(variables)):
        levels = dict(zip(free + list(variables), values))
        if not _keeps(table, levels, place):
            continue
        readable = {**levels, **{pin: levels[node] for pin, node in nodes.items()}}
        try:
            levels.update({pin: int(when.evaluate(function, readable)) for pin, function in outputs.items()})
        except WhenError as error:
            raise PowerError(f"{place}: state_function: {error}") from None
        steady.add(tuple(levels[name] for name in pins + variables))
    return variables, frozenset(steady)


def read_cell(path, cell: str, extract: bool = False) -> Cell:
    path, library, cell_group = _library(path, cell, extract)
    units = _units(library, path)
    templates = {}
    for kind in ("power_lut_template", "lu_table_template"):
        for template in library.get_groups(kind):
            templates[str(_plain(template.args[0]))] = template

    # Pins and the states they can take
    directions, outputs, nodes = {}, {}, {}
    for pin in cell_group.get_groups("pin"):
        name = str(_plain(pin.args[0]))
        direction = pin.get("direction")
        if direction is None:
            raise PowerError(f"{path}: cell {cell} pin {name} has no direction")
        direction = str(_plain(direction))
        if direction in ("input", "output", "inout"):
            directions[name] = direction
        functions = [pin.get(key) for key in ("function", "state_function") if pin.get(key) is not None]
        if len(functions) > 1:
            raise PowerError(f"{path}: cell {cell} pin {name} has both a function and a state_function")
        if direction in ("output", "inout") and functions:
            outputs[name] = str(_plain(functions[0]))
        if direction == "internal":
            node = pin.get("internal_node")
            nodes[name] = name if node is None else str(_plain(node))
    pins = tuple(sorted(directions))
    if not pins:
        raise PowerError(f"{path}: cell {cell} has no input or output pin")

    place = f"{path}: cell {cell}"
    statetables = cell_group.get_groups("statetable")
    if len(statetables) + len(cell_group.get_groups("ff")) + len(cell_group.get_groups("latch")) > 1:
        raise PowerError(f"{place}: more than one ff, latch or statetable group")
    variables, steady = (), frozenset()
    if statetables:
        variables, steady = _steady(statetables[0], pins, directions, outputs, nodes, place)
        held = frozenset(values[:len(pins)] for values in steady)
    else:
        held = _held(cell_group, pins, outputs, place)

    def states(text, place):
        if text is None:
            return None
        try:
            found = when.satisfying(str(_plain(text)), pins) & held
        except WhenError as error:
            raise PowerError(f"{place}: when: {error}") from None
        if not found:
            raise PowerError(f"{place}: when {text!r} holds in no state the cell can take")
        return found

    # Internal power
    tables, inputs = {}, {}
    for pin in cell_group.get_groups("pin"):
        pin_name = str(_plain(pin.args[0]))
        for group in pin.get_groups("internal_power"):
            related = group.get("related_pin")
            related = None if related is None else str(_plain(related))
            place = f"{path}: cell {cell} pin {pin_name} internal_power" + (f" from {related}" if related else "")
            condition = group.get("when")
            group_states = states(condition, place)
            when_text = None if condition is None else str(_plain(condition))

            # An input group is kept whole, scalar tables included, for the events that pass through it.
            group_tables = None
            if directions.get(pin_name) == "input" and related is None:
                group_tables = inputs.setdefault((pin_name, group_states), (when_text, {}))[1]

            for table in group.groups:
                if table.group_name not in POWER_TABLES:
                    raise PowerError(f"{place}: unexpected group {table.group_name}")
                points = _points(table, templates, units, f"{place} {table.group_name}")
                if group_tables is not None:
                    if table.group_name in group_tables:
                        raise PowerError(f"{place}: {table.group_name} given twice for one state set")
                    group_tables[table.group_name] = _scalar(table, units, f"{place} {table.group_name}") \
                        if points is None else points
                if points is None:
                    continue
                key = (pin_name, related, table.group_name, group_states)
                if key in tables:
                    raise PowerError(f"{place}: {table.group_name} given twice for one state set")
                tables[key] = (when_text, points)

    # Leakage
    leakage = {}
    for group in cell_group.get_groups("leakage_power"):
        condition = group.get("when")
        place = f"{path}: cell {cell} leakage_power"
        group_states = states(condition, place)
        if group_states in leakage:
            raise PowerError(f"{place}: state set of {condition!r} given twice")
        value = group.get("value")
        if value is None:
            raise PowerError(f"{place}: no value")
        leakage[group_states] = (None if condition is None else str(_plain(condition)),
                                 _numbers(value, place)[0] * units["leakage"])

    return Cell(path=path, name=cell, pins=pins, held=held, tables=tables, leakage=leakage, inputs=inputs,
                variables=variables, steady=steady)


# PAIRS

def _same_point(ours, kit):
    return [variable for variable, _ in ours] == [variable for variable, _ in kit] and all(
        math.isclose(mine, theirs, rel_tol=SAME_INDEX) for (_, mine), (_, theirs) in zip(ours, kit))


def _point_label(point):
    parts = []
    for variable, value in point:
        scale, unit = AXIS_LABELS[AXES[variable]]
        parts.append(f"{variable} {value / scale:g} {unit}")
    return ", ".join(parts)


def _comparable(ours, kit):
    if ours.pins != kit.pins:
        raise PowerError(f"cell {ours.name} has pins {', '.join(ours.pins)} in {ours.path} "
                         f"but {', '.join(kit.pins)} in {kit.path}")
    if ours.held != kit.held:
        raise PowerError(f"cell {ours.name}: the output functions in {ours.path} and {kit.path} disagree")
    if ours.steady != kit.steady:
        raise PowerError(f"cell {ours.name}: the statetables in {ours.path} and {kit.path} disagree")


def _key_pairs(ours, kit, inputs_only):
    found = []
    for key, (condition, points) in ours.tables.items():
        if key not in kit.tables:
            continue
        pin, related, table, _ = key
        if inputs_only and related is not None:
            continue
        kit_points = kit.tables[key][1]
        name = f"{pin} {table}" + (f" from {related}" if related else "")
        if condition:
            name += f" when {condition}"
        elif related is None:
            name += " default"
        for point, value in points.items():
            for kit_point, kit_value in kit_points.items():
                if _same_point(point, kit_point):
                    # An edge the kit gives no energy has no relative error, so it is left out.
                    if kit_value != 0:
                        found.append(Pair("internal_power", f"{name} at {_point_label(point)}", value, kit_value))
                    break
    return found


def _leakage_pairs(ours, kit):
    found = []
    for states, (condition, value) in ours.leakage.items():
        if states in kit.leakage and kit.leakage[states][1] != 0:
            name = f"leakage when {condition}" if condition else "leakage default"
            found.append(Pair("leakage", name, value, kit.leakage[states][1]))
    return found


def pairs(ours: Cell, kit: Cell) -> list[Pair]:
    """Every table and leakage state of ours against the kit's of the same key."""
    _comparable(ours, kit)
    return _key_pairs(ours, kit, False) + _leakage_pairs(ours, kit)


# EVENTS

SLEW_AXIS = "input_transition_time"


def _at_slew(points, slew, place):
    row = []
    for point, value in points.items():
        if [variable for variable, _ in point] != [SLEW_AXIS]:
            raise PowerError(f"{place}: expected a table on {SLEW_AXIS} alone")
        row.append((point[0][1], value))
    row.sort()

    for index, (x, value) in enumerate(row):
        if math.isclose(x, slew, rel_tol=SAME_INDEX):
            return value
        if index and row[index - 1][0] < slew < x:
            (x0, y0), (x1, y1) = row[index - 1], (x, value)
            return y0 + (y1 - y0) * (slew - x0) / (x1 - x0)
    scale, unit = AXIS_LABELS["time"]
    raise PowerError(f"{place}: {SLEW_AXIS} {slew / scale:g} {unit} lies outside the table, "
                     f"which spans {row[0][0] / scale:g} to {row[-1][0] / scale:g} {unit}")


def input_energy(cell: Cell, pin: str, edge: str, state: dict, slew: float) -> tuple[float, str]:
    """Energy of an edge of an input pin in a state, from the group a power tool applies, and that group's name.

    A when-group that holds decides, and gives zero if it has no table for the edge. Only where
    none holds does the default group apply. The name is the group's when, "default" or "none".
    """
    if cell.variables:
        full = _statetable_levels(cell, state)
    else:
        levels = dict(state)
        if "Q_N" in cell.pins:
            levels["Q_N"] = 1 - levels["Q"]
        missing = [name for name in cell.pins if name not in levels]
        if missing:
            raise PowerError(f"cell {cell.name}: the state {state} does not give {', '.join(missing)}")
        full = tuple(levels[name] for name in cell.pins)
        if full not in cell.held:
            raise PowerError(f"cell {cell.name}: the outputs in {state} contradict their functions")

    matched = [(condition, tables) for (name, states), (condition, tables) in cell.inputs.items()
               if name == pin and states is not None and full in states]
    if len(matched) > 1:
        raise PowerError(f"{cell.path}: cell {cell.name} pin {pin}: the groups when "
                         f"{' and when '.join(condition for condition, _ in matched)} both hold in {state}")
    if matched:
        condition, tables = matched[0]
        group = f"when {condition}"
    elif (pin, None) in cell.inputs:
        tables = cell.inputs[(pin, None)][1]
        group = "default"
    else:
        return 0.0, "none"

    table = tables.get(f"{edge}_power")
    if table is None:
        return 0.0, group
    if isinstance(table, float):
        return table, group
    return _at_slew(table, slew, f"{cell.path}: cell {cell.name} pin {pin} {edge}_power {group}"), group


def _statetable_levels(cell, state):
    """Pin values of a statetable cell in a state of its inputs and stored value Q, outputs included."""
    if len(cell.variables) != 1:
        raise PowerError(f"cell {cell.name}: the statetable holds {', '.join(cell.variables)}, "
                         f"and a state gives one stored value Q")
    if "Q" not in state:
        raise PowerError(f"cell {cell.name}: the state {state} does not give Q")
    given = {name: level for name, level in state.items() if name != "Q"}
    given[cell.variables[0]] = state["Q"]
    names = cell.pins + cell.variables
    unknown = sorted(set(given) - set(names))
    if unknown:
        raise PowerError(f"cell {cell.name}: the state {state} names {', '.join(unknown)}, which is no pin")

    found = {values[:len(cell.pins)] for values in cell.steady
             if all(values[names.index(name)] == level for name, level in given.items())}
    if not found:
        raise PowerError(f"cell {cell.name}: the statetable does not hold {state}")
    if len(found) > 1:
        missing = [name for number, name in enumerate(cell.pins) if len({values[number] for values in found}) > 1]
        raise PowerError(f"cell {cell.name}: the state {state} does not give {', '.join(missing)}")
    return found.pop()


def greatest_input_energy(cell: Cell, pin: str, edge: str, states: list, slew: float) -> tuple[float, str]:
    return max((input_energy(cell, pin, edge, state, slew) for state in states), key=lambda found: found[0])


def _event(description, pin, related, edge):
    """(states before the input edge, input edge) of the one written arc from related to pin.

    A when copy of an arc (sg13g2_sdfbbp_1 CLK to Q when SCE) is measured but never written, so
    it is no event of ours; the kit's copies have a when and so never share a key with ours.
    """
    arcs = [arc for arc in description.delay_arcs
            if arc.pin == pin and arc.related_pin == related and edge in arc.edges and not arc.copy]
    if len(arcs) != 1:
        raise PowerError(f"cell {description.name}: {len(arcs)} delay arcs from {related} to {pin} {edge} "
                         f"in plovt.cells that are written, expected one")
    try:
        return cells.event_states(description, arcs[0], edge), cells.input_edge(arcs[0], edge)
    except (KeyError, ValueError) as error:
        raise PowerError(f"cell {description.name}: {error.args[0]}") from None


def event_pairs(ours: Cell, kit: Cell, description) -> list[Pair]:
    """Each switching event's energy as a power tool sums it: the output table plus the input group that applies."""
    _comparable(ours, kit)
    described = tuple(sorted(pin.name for pin in description.pins if pin.direction != "internal"))
    if described != ours.pins:
        raise PowerError(f"cell {ours.name} has pins {', '.join(ours.pins)} in {ours.path} "
                         f"but {', '.join(described)} in plovt.cells")

    found = []
    for key, (_, points) in ours.tables.items():
        pin, related, table, states = key
        if related is None:
            continue
        if states is not None:
            raise PowerError(f"{ours.path}: cell {ours.name} pin {pin} {table} from {related} has a when, "
                             f"which no event rule covers")
        if key not in kit.tables:
            continue
        edge = table.split("_")[0]
        before, input_edge = _event(description, pin, related, edge)
        name = f"{pin} {table} from {related} on {related} {input_edge}"

        for point, value in points.items():
            for kit_point, kit_value in kit.tables[key][1].items():
                if not _same_point(point, kit_point):
                    continue
                slews = dict(point).get(SLEW_AXIS), dict(kit_point).get(SLEW_AXIS)
                if None in slews:
                    raise PowerError(f"{ours.path}: cell {ours.name} pin {pin} {table} from {related} "
                                     f"has no {SLEW_AXIS} axis")
                our_input, our_group = greatest_input_energy(ours, related, input_edge, before, slews[0])
                kit_input, kit_group = greatest_input_energy(kit, related, input_edge, before, slews[1])
                if kit_value + kit_input != 0:
                    label = (f"{name}, kit {related} {kit_group}, ours {related} {our_group} "
                             f"at {_point_label(point)}")
                    found.append(Pair("internal_power", label, value + our_input, kit_value + kit_input, event=True))
                break
    return found


def compared(ours: Cell, kit: Cell, description) -> list[Pair]:
    """Event pairs, then input groups of the same state set, then leakage."""
    return event_pairs(ours, kit, description) + _key_pairs(ours, kit, True) + _leakage_pairs(ours, kit)


# KIT CONVENTION

LOAD_AXIS = "total_output_net_capacitance"
SLOPE_MATCH = 0.10  # a load slope within 10% of V^2/2 marks a table that carries half the load energy


def load_slope(points):
    """Median over the slew rows of the least-squares slope of energy against load (J/F)."""
    rows = {}
    for point, value in points.items():
        axes = dict(point)
        if LOAD_AXIS not in axes:
            return None
        slew = tuple((name, axis) for name, axis in point if name != LOAD_AXIS)
        rows.setdefault(slew, []).append((axes[LOAD_AXIS], value))
    slopes = []
    for row in rows.values():
        if len(row) < 2:
            continue
        loads = [load for load, _ in row]
        energies = [energy for _, energy in row]
        mean_load, mean_energy = statistics.fmean(loads), statistics.fmean(energies)
        spread = sum((load - mean_load) ** 2 for load in loads)
        slopes.append(sum((load - mean_load) * (energy - mean_energy) for load, energy in row) / spread)
    return statistics.median(slopes) if slopes else None


def nominal_voltage(path) -> float:
    """nom_voltage of a Liberty file's header, in volts (the kit writes its voltage_unit as 1V)."""
    head = Path(path).read_text(errors="replace").split("cell (", 1)[0]
    value = re.search(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", head, re.MULTILINE)
    unit = re.search(r'^\s*voltage_unit\s*:\s*"1V"\s*;', head, re.MULTILINE)
    if not value or not unit:
        raise PowerError(f"{path}: the header gives no nom_voltage in a voltage_unit of 1V")
    return float(value.group(1))


def our_convention(kit: Cell, vdd: float) -> tuple[Cell, list[str]]:
    """The kit's output tables on our definition of internal energy.

    Ours, and signoff's energy check, leave the load's C*V^2 out. Some of the kit's output
    tables carry half of it in every edge instead: their energy grows with the load at V^2/2
    per farad in every slew row. Such a table has C*V^2/2 taken off each entry before it is
    compared; every other table is compared as the kit gives it.
    """
    half = vdd ** 2 / 2
    tables, converted = {}, []
    for key, (condition, points) in kit.tables.items():
        slope = load_slope(points) if key[1] else None
        if slope is not None and abs(slope - half) <= SLOPE_MATCH * half:
            points = {point: value - half * dict(point)[LOAD_AXIS] for point, value in points.items()}
            converted.append(f"{key[0]} {key[2]} from {key[1]}")
        tables[key] = (condition, points)
    return replace(kit, tables=tables), converted


def figures(found: list[Pair]) -> tuple[dict[str, float], Pair]:
    if not found:
        raise PowerError("no pair of our tables with the kit's")
    internal = [pair.error_pct for pair in found if pair.kind == "internal_power"]
    leakage = [pair.error_pct for pair in found if pair.kind == "leakage"]
    events = [pair.error_pct for pair in found if pair.event]
    passive = [pair.error_pct for pair in found if pair.kind == "internal_power" and not pair.event]
    for kind, errors in (("switching event", events), ("leakage", leakage)):
        if not errors:
            raise PowerError(f"no {kind} pair of our tables with the kit's")

    worst = max(found, key=lambda pair: pair.error_pct)
    values = {
        "internal_power_median_error_pct": statistics.median(internal),
        "internal_power_pairs": len(internal),
        "event_median_error_pct": statistics.median(events),
        "event_pairs": len(events),
        "passive_pairs": len(passive),
        "leakage_median_error_pct": statistics.median(leakage),
        "leakage_pairs": len(leakage),
        "median_error_pct": statistics.median(internal + leakage),
        "pairs": len(found),
        "worst_error_pct": worst.error_pct,
    }
    if passive:
        values["passive_median_error_pct"] = statistics.median(passive)
    return values, worst


# COMMAND

def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise PowerError(f"{name} is not set, run this bench from signoff")
    return value


def _read_netlist(path, cell):
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise PowerError(f"{path}: cannot read netlist: {error}") from None
    if not re.search(r"^[ \t]*\.subckt\s+" + re.escape(cell) + r"(?=\s|$)", text, re.IGNORECASE | re.MULTILINE):
        raise PowerError(f"{path} holds no .subckt {cell}")


def run(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plovt.kit_power")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True, help="our Liberty file, {corner} stands for the corner's name")
    parser.add_argument("--kit-lib", help="the kit's Liberty file of the corner (default: the one the kit ships)")
    parser.add_argument("--plan", help="the corner plan, whose target corners print no figure")
    arguments = parser.parse_args(argv)

    corner = _environment("SIGNOFF_CORNER")
    _read_netlist(_environment("SIGNOFF_NETLIST"), arguments.cell)
    if arguments.kit_lib:
        kit_path = Path(arguments.kit_lib)
    elif arguments.plan and corner in load_plan(arguments.plan).target_corners():
        # a target corner has no kit table, and its rows are bound to the shipped corners alone
        print(f"# the kit ships no {corner}, a target of {arguments.plan}, so no figure is printed there")
        return 0
    else:
        kit_path = kits.shipped_liberty(kits.get_kit(KIT), corner)

    ours = read_cell(arguments.lib.format(corner=corner), arguments.cell)
    kit = read_cell(kit_path, arguments.cell, extract=True)
    try:
        description = cells.get_cell(arguments.cell)
    except KeyError as error:
        raise PowerError(error.args[0]) from None
    raw, _ = figures(compared(ours, kit, description))
    converted_kit, converted = our_convention(kit, nominal_voltage(kit_path))
    values, worst = figures(compared(ours, converted_kit, description))
    output_only = statistics.median(pair.error_pct for pair in pairs(ours, converted_kit))

    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"kit_tables_with_load_energy = {len(converted)}")
    print(f"raw_median_error_pct = {raw['median_error_pct']:.4f}")
    print(f"output_only_median_error_pct = {output_only:.4f}")
    for table in converted:
        print(f"# the kit's {table} carries C*V^2/2 of the load in every edge; it is taken off before comparing")
    print(f"# worst: {worst.kind} {worst.label}, {worst.error_pct:.4f} %")
    sys.stdout.flush()
    return 0


def main(argv=None):
    try:
        return run(argv)
    except (PowerError, kits.KitError, PlanError) as error:
        raise SystemExit(f"kit_power: {error}") from None


if __name__ == "__main__":
    raise SystemExit(main())
