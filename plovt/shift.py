import argparse
import itertools
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from plovt.liberty import (
    CONSTRAINT_TYPES, KIT_VARIABLES, PULSE_TYPE, LibertyError, read_leakage, read_pins, read_power, read_tables,
)


class ShiftError(Exception):
    pass


# KINDS AND UNITS

INDEX_TOLERANCE = 1e-9  # relative, on each axis
ZERO_BASE = 1e-18  # in the reported unit
SCALES = {"ps": 1e12, "fJ": 1e15, "fF": 1e15, "pW": 1e12}

CONSTRAINT_ORDER = (
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
)
OUTPUT_POWER, INPUT_POWER = "output internal power", "input power"
KINDS = ("delay", "transition", *CONSTRAINT_ORDER, PULSE_TYPE, OUTPUT_POWER, INPUT_POWER, "capacitance", "leakage")
DELAY_TABLES = {"cell_rise", "cell_fall"}
TRANSITION_TABLES = {"rise_transition", "fall_transition"}
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")


@dataclass
class Table:
    kind: str
    pin: str | None
    related_pin: str | None
    group: str | None  # timing_type, or power for internal power
    when: str | None
    name: str
    unit: str
    variables: tuple[str, ...]
    index: list[list[float]]  # SI
    values: object  # nested like the index, in unit

    @property
    def key(self):
        return (self.pin, self.related_pin, self.group, self.when, self.name)

    @property
    def label(self):
        words = " ".join(word for word in (self.pin, self.related_pin, self.group, self.name) if word)
        return words if self.when is None else f"{words} when {self.when}"


@dataclass
class Shift:
    table: Table
    points: int
    change: float
    at: tuple[int, ...]  # position in the base table
    base: float
    changed: float
    relative: float | None  # percent of the base magnitude
    relative_at: tuple[int, ...] | None
    zero_bases: int
    least: float = 0.0  # smallest magnitude of the change over the compared points


# READING

def _scaled(values, scale):
    if isinstance(values, list):
        return [_scaled(value, scale) for value in values]
    return values * scale


def _timing_tables(path, cell):
    tables = []
    for entry in read_tables(path, cell):
        timing_type, name = entry["timing_type"], entry["table"]
        if timing_type == PULSE_TYPE:
            kind, variables = PULSE_TYPE, KIT_VARIABLES["pulse"]
        elif timing_type in CONSTRAINT_TYPES:
            kind, variables = timing_type, KIT_VARIABLES["constraint"]
        elif name in DELAY_TABLES:
            kind, variables = "delay", KIT_VARIABLES["delay"]
        elif name in TRANSITION_TABLES:
            kind, variables = "transition", KIT_VARIABLES["delay"]
        else:
            raise ShiftError(f"{path}: {entry['pin']} {entry['related_pin']}: {name} under timing_type {timing_type}")
        tables.append(Table(kind, entry["pin"], entry["related_pin"], timing_type, entry["when"], name, "ps",
                            variables, entry["index"], _scaled(entry["values"], SCALES["ps"])))
    return tables


def _power_tables(path, cell):
    tables = []
    for entry in read_power(path, cell):
        output = entry["related_pin"] is not None
        kind = OUTPUT_POWER if output else INPUT_POWER
        variables = KIT_VARIABLES["power" if output else "passive_power"]
        tables.append(Table(kind, entry["pin"], entry["related_pin"], "power", entry["when"], entry["table"], "fJ",
                            variables, entry["index"], _scaled(entry["values"], SCALES["fJ"])))
    return tables


def _capacitances(path, cell):
    tables = []
    for pin, record in read_pins(path, cell).items():
        for name in CAPACITANCES:
            if record[name] is not None:
                tables.append(Table("capacitance", pin, None, None, None, name, "fF", (), [],
                                    record[name] * SCALES["fF"]))
    return tables


def _has_leakage(path, cell):
    # read_leakage fails on a cell without cell_leakage_power, so its absence is found here.
    library = parse_liberty(Path(path).read_text())
    group = library.get_groups("cell", cell)[0]
    return group.get("cell_leakage_power") is not None or bool(group.get_groups("leakage_power"))


def _leakage(path, cell):
    if not _has_leakage(path, cell):
        return []
    total, states = read_leakage(path, cell)
    tables = [Table("leakage", None, None, None, None, "cell_leakage_power", "pW", (), [], total * SCALES["pW"])]
    for state in states:
        tables.append(Table("leakage", None, None, None, state["when"], "leakage_power", "pW", (), [],
                            state["value"] * SCALES["pW"]))
    return tables


def read_library(path, cell):
    """Every table of the cell, keyed by pin, related pin, timing_type or power, when and table name."""
    try:
        tables = _timing_tables(path, cell) + _power_tables(path, cell)
        tables += _capacitances(path, cell) + _leakage(path, cell)
    except (LibertyError, ShiftError):
        raise
    except Exception as error:
        # The readers can raise more than LibertyError on a damaged file, and exit 1 must keep meaning a missing table.
        raise ShiftError(f"{path}: cannot read cell {cell}: {type(error).__name__}: {error}") from error

    keyed = {}
    for table in tables:
        if table.key in keyed:
            raise ShiftError(f"{path}: {table.label} appears twice")
        if len(table.index) != len(table.variables):
            raise ShiftError(f"{path}: {table.label} has {len(table.index)} index axes, "
                             f"expected {len(table.variables)}")
        keyed[table.key] = table
    return keyed


# COMPARISON

def common_points(base_axis, changed_axis):
    """(base position, changed position) of every index point that both axes hold."""
    pairs = []
    for i, point in enumerate(base_axis):
        for j, other in enumerate(changed_axis):
            if math.isclose(point, other, rel_tol=INDEX_TOLERANCE, abs_tol=0):
                pairs.append((i, j))
                break
    return pairs


def _at(values, position):
    for number in position:
        values = values[number]
    return values


def compare_tables(base, changed):
    if len(base.index) != len(changed.index):
        raise ShiftError(f"{base.label}: {len(base.index)} index axes in the base file, "
                         f"{len(changed.index)} in the changed file")

    points = []
    axes = [common_points(ours, theirs) for ours, theirs in zip(base.index, changed.index)]
    for pairs in itertools.product(*axes):
        base_position = tuple(i for i, _ in pairs)
        changed_position = tuple(j for _, j in pairs)
        points.append((base_position, _at(base.values, base_position), _at(changed.values, changed_position)))
    if not points:
        raise ShiftError(f"{base.label}: no index point is in both tables")

    # First point wins a tie
    at, base_value, changed_value = max(points, key=lambda point: abs(point[2] - point[1]))
    finite = [point for point in points if abs(point[1]) > ZERO_BASE]
    relative, relative_at = None, None
    if finite:
        # Dividing by the magnitude keeps the sign of the change where the base is negative (hold, removal).
        relative_at, low, high = max(finite, key=lambda point: abs(point[2] - point[1]) / abs(point[1]))
        relative = (high - low) / abs(low) * 100
    least = min(abs(point[2] - point[1]) for point in points)
    return Shift(base, len(points), changed_value - base_value, at, base_value, changed_value, relative,
                 relative_at, len(points) - len(finite), least)


def _order(shift):
    return KINDS.index(shift.table.kind), -abs(shift.change), shift.table.label


def compare_libraries(base_path, changed_path, cell):
    """(shifts sorted by kind and largest change, [(table, file that holds it)] of tables in one file only)."""
    base = read_library(base_path, cell)
    changed = read_library(changed_path, cell)
    shifts = [compare_tables(table, changed[key]) for key, table in base.items() if key in changed]
    missing = [(table, "base") for key, table in base.items() if key not in changed]
    missing += [(table, "changed") for key, table in changed.items() if key not in base]
    missing.sort(key=lambda item: (KINDS.index(item[0].kind), item[0].label))
    return sorted(shifts, key=_order), missing


# REPORT

def _markdown(text):
    return text.replace("|", "\\|")


def _row(cells):
    return "| " + " | ".join(_markdown(str(cell)) for cell in cells) + " |"


def _table_lines(heads, rows):
    return [_row(heads), "|" + "---|" * len(heads), *(_row(row) for row in rows)]


def _change_text(value, unit):
    return f"0 {unit}" if value == 0 else f"{value:+.4g} {unit}"


def _relative_text(shift):
    if shift.relative is None:
        return "zero base"
    text = "0%" if shift.relative == 0 else f"{shift.relative:+.4g}%"
    if shift.zero_bases:
        text += f" (zero base at {shift.zero_bases} of {shift.points} points)"
    return text


def _axis_text(table, variable, value):
    if variable == "constrained_pin_transition":
        name = f"{table.pin} slew"
    elif variable == "related_pin_transition":
        name = f"{table.related_pin} slew"
    elif "transition" in variable:
        name = "slew"
    else:
        name = "load"
    if "transition" in variable:
        return f"{name} {value * SCALES['ps']:.5g} ps"
    return f"{name} {value * SCALES['fF']:.5g} fF"


def point_text(table, position):
    # The writer keeps the kit's variable order, which the readers do not return.
    return ", ".join(_axis_text(table, variable, axis[number])
                     for variable, axis, number in zip(table.variables, table.index, position))


def _summary_rows(shifts):
    rows = []
    for kind in KINDS:
        group = [shift for shift in shifts if shift.table.kind == kind]
        if not group:
            continue
        largest = max(group, key=lambda shift: abs(shift.change))
        relatives = [shift for shift in group if shift.relative is not None]
        row = [kind, len(group), _change_text(largest.change, largest.table.unit), largest.table.label]
        if relatives:
            steepest = max(relatives, key=lambda shift: abs(shift.relative))
            row += [_relative_text(steepest), steepest.table.label]
        else:
            row += ["zero base", ""]
        rows.append(row)
    return rows


def _shift_row(shift):
    table, unit = shift.table, shift.table.unit
    group = table.group or ""
    if table.when is not None:
        group = f"{group}, when {table.when}" if group else f"when {table.when}"
    return [
        table.kind, table.pin or "", table.related_pin or "", group, table.name, shift.points,
        _change_text(shift.change, unit), f"{shift.least:.4g} {unit}", point_text(table, shift.at),
        f"{shift.base:.5g} {unit}", f"{shift.changed:.5g} {unit}",
        _relative_text(shift), "" if shift.relative_at is None else point_text(table, shift.relative_at),
    ]


def report(cell, base_path, changed_path, shifts, missing, base_run=None, changed_run=None, command=None):
    def source(path, run):
        return f"`{path}`" if run is None else f"`{path}`, run {run}"

    lines = [
        f"# Table shift of {cell}",
        "",
        f"- Base: {source(base_path, base_run)}",
        f"- Changed: {source(changed_path, changed_run)}",
        *([f"- Written by `{command}`"] if command else []),
        "",
        "A change is the changed value less the base value, at the index points that both tables hold. "
        "Least is the smallest magnitude of the change over those points. "
        "A relative change is in percent of the magnitude of the base value.",
        "",
        "## Summary",
        "",
        *_table_lines(["Kind", "Tables", "Largest change", "Change in", "Largest relative", "Relative in"],
                      _summary_rows(shifts)),
        "",
        "## Tables",
        "",
        *_table_lines(["Kind", "Pin", "Related pin", "Type", "Table", "Points", "Change", "Least", "At", "Base",
                       "Changed", "Relative", "Relative at"], [_shift_row(shift) for shift in shifts]),
    ]
    if missing:
        rows = [[table.kind, table.label, side] for table, side in missing]
        lines += ["", "## Tables in one file only", "", *_table_lines(["Kind", "Table", "Only in"], rows)]
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plovt.shift",
                                     description="Shift of every table of one cell between two libraries.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--base", required=True, type=Path)
    parser.add_argument("--changed", required=True, type=Path)
    parser.add_argument("--base-run")
    parser.add_argument("--changed-run")
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)

    try:
        shifts, missing = compare_libraries(arguments.base, arguments.changed, arguments.cell)
    except (LibertyError, ShiftError) as error:
        print(f"shift: {error}", file=sys.stderr)
        return 2
    command = "python -m plovt.shift " + " ".join(shlex.quote(word) for word in (sys.argv[1:] if argv is None else argv))
    text = report(arguments.cell, arguments.base, arguments.changed, shifts, missing,
                  arguments.base_run, arguments.changed_run, command)

    if arguments.out is None:
        sys.stdout.write(text)
    else:
        try:
            arguments.out.write_text(text)
        except OSError as error:
            print(f"shift: cannot write {arguments.out}: {error.strerror or error}", file=sys.stderr)
            return 2
    for table, side in missing:
        print(f"shift: {table.label} is only in the {side} file", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    raise SystemExit(main())
