import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "corners.tcl"
TIMEOUT = 300  # seconds an order

_CONDITIONS = re.compile(r"^\s*operating_conditions\s*\(\s*\"?([^\s\"()]+)\"?\s*\)", re.MULTILINE)
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_PROBLEM = re.compile(r"^\s*(Warning|Error)\b")
_RISE = re.compile(r"^\s+\^ -> \^ (\S+)$")


class CornersError(Exception):
    pass


def corner_of(path):
    """Name of the library's operating_conditions, or of its folder when it has none."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CornersError(f"{path}: cannot read the library: {error}") from error
    names = _CONDITIONS.findall(text)
    if len(names) > 1:
        raise CornersError(f"{path}: {len(names)} operating_conditions groups, one corner a library")
    name = names[0] if names else Path(path).resolve().parent.name
    if not _NAME.fullmatch(name):
        raise CornersError(f"{path}: corner name {name!r} is not a plain name")
    return name


# SAME CELLS, GROUPS AND INDICES

def _text(value):
    return str(value.value if isinstance(value, EscapedString) else value)


def _key(group, attributes):
    found = []
    for attribute in attributes:
        value = group.get(attribute)
        if value is not None:
            found.append(f'when "{_text(value)}"' if attribute == "when" else f"{attribute} {_text(value)}")
    return "(" + ", ".join(found) + ")"


def _points(index, place):
    written = _text(index[0]).replace("\\\n", "") if len(index) == 1 else ""
    try:
        return tuple(float(point) for point in written.split(","))
    except ValueError:
        raise CornersError(f"{place}: cannot read the points {written!r}") from None


def _shown(value):
    if isinstance(value, tuple):
        return "(" + ", ".join(format(item, ".15g") if isinstance(item, float) else item for item in value) + ")"
    return value


def shape(path):
    """Every cell, pin, group, when condition and table index of one library, by label."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CornersError(f"{path}: cannot read the library: {error}") from None
    except Exception as error:
        message = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise CornersError(f"{path}: cannot parse Liberty: {message}") from None

    labels = {}
    counts = {"cells": 0, "tables": 0}

    def add(label, value=""):
        if label in labels:
            raise CornersError(f"{path}: {label} is written twice")
        labels[label] = value

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.get_groups(kind):
            name = _text(template.args[0]) if template.args else ""
            if name in templates:
                raise CornersError(f"{path}: template {name!r} is written twice")
            templates[name] = template

    # A table without its own index line takes its template's index
    def add_table(owner, table):
        place = f"{owner} {table.group_name}"
        if len(table.args) != 1:
            raise CornersError(f"{path}: {place}: the table names no template")
        name = _text(table.args[0])
        if name == "scalar":
            add(place, "scalar")
            counts["tables"] += 1
            return
        template = templates.get(name)
        if template is None:
            raise CornersError(f"{path}: {place}: template {name} is not in the library")
        variables = tuple(_text(template.get(f"variable_{number}")) for number in (1, 2, 3)
                          if template.get(f"variable_{number}") is not None)
        add(place, variables)
        for number in range(1, len(variables) + 1):
            index = table.get(f"index_{number}") or template.get(f"index_{number}")
            if not index:
                raise CornersError(f"{path}: {place}: no index_{number} in the table or in template {name}")
            add(f"{place} index_{number}", _points(index, f"{path}: {place} index_{number}"))
        counts["tables"] += 1

    for cell in library.get_groups("cell"):
        cell_label = f"cell {_text(cell.args[0])}"
        add(cell_label)
        counts["cells"] += 1
        for group in cell.groups:
            if group.group_name in ("bus", "bundle"):
                raise CornersError(f"{path}: {cell_label}: {group.group_name} groups are not compared")

        for group in cell.get_groups("leakage_power"):
            add(f"{cell_label} leakage_power {_key(group, ['when'])}")

        for pin in cell.get_groups("pin"):
            for pin_name in pin.args:
                pin_label = f"{cell_label} pin {_text(pin_name)}"
                add(pin_label)
                for timing in pin.get_groups("timing"):
                    key = _key(timing, ["related_pin", "timing_type", "timing_sense", "when"])
                    label = f"{pin_label} timing {key}"
                    add(label)
                    for table in timing.groups:
                        add_table(label, table)
                for power in pin.get_groups("internal_power"):
                    label = f"{pin_label} internal_power {_key(power, ['related_pin', 'when'])}"
                    add(label)
                    for table in power.groups:
                        add_table(label, table)
    if not counts["cells"]:
        raise CornersError(f"{path}: no cell in the library")
    return labels, counts


def compare(paths, corners):
    """Every library against the first, failing on the first label that differs."""
    shapes = [shape(path) for path in paths]
    (reference, counts), first = shapes[0], corners[0]
    for (labels, _), corner in zip(shapes[1:], corners[1:]):
        for label in [*reference, *(label for label in labels if label not in reference)]:
            if label not in labels:
                raise CornersError(f"{label} is at {first} and not at {corner}")
            if label not in reference:
                raise CornersError(f"{label} is at {corner} and not at {first}")
            if labels[label] != reference[label]:
                raise CornersError(f"{label} is {_shown(reference[label])} at {first} "
                                   f"and {_shown(labels[label])} at {corner}")
    cells, tables = counts["cells"], counts["tables"]
    return (f"same cells, pins, groups, when conditions and indices at {', '.join(corners)} "
            f"({cells} cell{'s' if cells != 1 else ''}, {tables} table{'s' if tables != 1 else ''})")


def clock_to_q(lines, corners):
    """Rise delay of the first unconditional CLK -> Q arc, one value a corner."""
    cell = None
    conditional = False
    for line in lines:
        if line.startswith("clock to Q of "):
            cell = line.split()[-1]
        elif cell and line.startswith("CLK -> Q"):
            conditional = False
        elif cell and line.strip().startswith("Condition:"):
            conditional = True
        elif cell and not conditional and (match := _RISE.match(line)):
            values = match.group(1).split(":")
            if len(values) != 2 * len(corners):
                raise CornersError(f"unparsed CLK -> Q line {line.strip()!r} for {len(corners)} corners")
            return f"{cell} CLK -> Q rise " + ", ".join(
                f"{corner} {values[2 * index + 1]}" for index, corner in enumerate(corners))
    return "no CLK -> Q arc"


def run_order(sta, corners, paths):
    order = "order " + ", ".join(corners)
    environment = {**os.environ, "CORNERS": "\n".join(corners), "LIBS": "\n".join(str(path) for path in paths)}
    try:
        found = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                               text=True, timeout=TIMEOUT, env=environment, stdin=subprocess.DEVNULL, check=False)
    except subprocess.TimeoutExpired:
        raise CornersError(f"{order}: OpenSTA ran past {TIMEOUT} s") from None
    lines = (found.stdout + found.stderr).splitlines()

    # WARNINGS AND ERRORS
    for line in lines:
        if _PROBLEM.match(line):
            raise CornersError(f"{order}: {line.strip()}")
    if found.returncode != 0:
        last = lines[-1].strip() if lines else "no output"
        raise CornersError(f"{order}: OpenSTA exited with {found.returncode} ({last})")
    ends = [re.fullmatch(rf"corners: {len(corners)} corners, (\d+) cells linked", line) for line in lines]
    end = next((match for match in ends if match), None)
    if end is None:
        raise CornersError(f"{order}: OpenSTA stopped before the end of {SCRIPT.name}")

    cells = int(end.group(1))
    return f"{order}: clean, {cells} cell{'s' if cells != 1 else ''} linked; {clock_to_q(lines, corners)}"


def check(paths):
    if len(paths) < 2:
        raise CornersError(f"{len(paths)} libraries given, two or more are compared")
    corners = [corner_of(path) for path in paths]
    twice = sorted({corner for corner in corners if corners.count(corner) > 1})
    if twice:
        raise CornersError(f"corner {', '.join(twice)} given more than once")
    same = compare(paths, corners)
    sta = shutil.which("sta")
    if sta is None:
        raise CornersError("OpenSTA (sta) is not on PATH")
    if not SCRIPT.is_file():
        raise CornersError(f"{SCRIPT} is missing")
    return [same, run_order(sta, corners, paths), run_order(sta, corners[::-1], paths[::-1])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plovt.corners",
                                     description="Compare every corner's library and read them side by side "
                                                 "in OpenSTA.")
    parser.add_argument("libs", nargs="*", metavar="LIB")
    arguments = parser.parse_args(argv)
    try:
        lines = check(arguments.libs)
    except CornersError as error:
        print(f"corners: FAIL {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"corners: {line}")
    print(f"corners: PASS, {len(arguments.libs)} libraries with the same groups and indices, "
          "read side by side in both orders without a warning")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
