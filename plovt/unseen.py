import argparse
import json
import math
import os
import re
import sys
import zlib
from dataclasses import replace
from pathlib import Path

import numpy as np

from plovt import kit as kits
from plovt import measure, stimuli
from plovt.cells import all_states, condition_text, gate_output, get_cell, passive_states, reachable, when
from plovt.characterise import (
    Trials, delay_deck, delay_point, make_context, output_level, passive_deck, passive_point, pulse_passes,
)
from plovt.deck import Deck, supply
from plovt.liberty import read_leakage, read_power, read_tables
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors
from plovt.search import PS, solve
from plovt.stimuli import search_bound
from plovt.when import evaluate

MARGIN = 8 * PS  # works at the library value plus this, is disturbed at the value minus this
POWER_SHARE, POWER_FLOOR = 0.08, 2e-15  # interpolated internal power within 8% or 2 fJ of a fresh run
LEAKAGE_SHARE, LEAKAGE_FLOOR = 0.08, 50e-12  # leakage current within 8% or 50 pA of a settled transient
# Some internal nodes of sg13g2_dfrbp_1 with RESET_B low charge through leakage alone and need
# microseconds to settle; after a 1 us hold three states still read up to 20% high.
LEAKAGE_HOLD = 20e-6
LEAKAGE_STEP = 20e-9  # largest time step of the settled transient
LEAKAGE_WINDOW = 100e-9  # the supply current is averaged over the last part of each hold
OFF_GRID = 0.05  # a drawn point keeps this share of its interval away from both grid values
FIXED_FORMAT = "plovt-unseen-fixed-1"
FIXED_KEYS = ("cell", "constraint", "constrained_slew_ps", "related_slew_ps", "why")
INDEX_SLACK = 1e-6 * PS  # the library gives ns and the fixed file ps, so an axis end may differ by rounding
PULSE_SPAN = 2e-9  # a pulse width is bisected within this plus twice the ramp, as in the characteriser


def draw(index, generator):
    """A value inside the axis, off every grid value."""
    low, high = index[0], index[-1]
    while True:
        value = generator.uniform(low, high)
        position = int(np.searchsorted(index, value))
        left, right = index[position - 1], index[position]
        share = (value - left) / (right - left)
        if OFF_GRID < share < 1 - OFF_GRID:
            return value


def table_key(table):
    return table["pin"], table["related_pin"], table["timing_type"], table["table"]


def constraint_key(constraint):
    return constraint.pin, constraint.related_pin, constraint.timing_type, constraint.table


def table_for(tables, constraint):
    for table in tables:
        if table_key(table) == constraint_key(constraint):
            return table
    raise SystemExit(f"unseen: the library has no {constraint.table} of {constraint.timing_type} "
                     f"{constraint.pin} from {constraint.related_pin}")


def left_out(path, cell, corner):
    """{constraint key: reason} of the tables that signoff/pending lists as left out of the library."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"unseen: cannot read the pending list {path}: {error.strerror or error}")
    prefix = f"miss:{cell}/{corner}/"
    found = {}
    for line in lines:
        if not line.startswith(prefix):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise SystemExit(f"unseen: {path}: row {fields[0]} gives no reason")
        found[fields[0][len(prefix):]] = fields[1].strip()
    return found


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"unseen: {name} is not set; run this bench from signoff")
    return value


# FIXED CASES

def fixed_pairs(pairs):
    found = {}
    for key, value in pairs:
        if key in found:
            raise ValueError(f"duplicate key {key!r}")
        found[key] = value
    return found


def not_a_number(text):
    raise ValueError(f"{text} is not a number")


def read_fixed(path):
    """Every case of a fixed-case file, each checked against its cell's description."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SystemExit(f"unseen: cannot read the fixed cases {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise SystemExit(f"unseen: {path}: the fixed cases are not UTF-8 text") from None
    try:
        data = json.loads(text, object_pairs_hook=fixed_pairs, parse_constant=not_a_number)
    except ValueError as error:
        raise SystemExit(f"unseen: {path}: not a fixed-case file: {error}")
    if not isinstance(data, dict) or sorted(data) != ["cases", "format"]:
        raise SystemExit(f"unseen: {path}: expected an object with exactly the keys format and cases")
    if data["format"] != FIXED_FORMAT:
        raise SystemExit(f"unseen: {path}: format is {data['format']!r}, not {FIXED_FORMAT!r}")
    if not isinstance(data["cases"], list):
        raise SystemExit(f"unseen: {path}: cases is not a list")
    return [fixed_case(path, position, case) for position, case in enumerate(data["cases"])]


def fixed_case(path, position, case):
    place = f"unseen: {path}: cases[{position}]"
    if not isinstance(case, dict):
        raise SystemExit(f"{place}: not an object")
    missing = [key for key in FIXED_KEYS if key not in case]
    unknown = [key for key in case if key not in FIXED_KEYS]
    if missing:
        raise SystemExit(f"{place}: missing key {missing[0]}")
    if unknown:
        raise SystemExit(f"{place}: unknown key {unknown[0]}")
    for key in ("cell", "constraint", "why"):
        if not isinstance(case[key], str) or not case[key].strip():
            raise SystemExit(f"{place}.{key}: not a non-empty string")
    for key in ("constrained_slew_ps", "related_slew_ps"):
        value = case[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SystemExit(f"{place}.{key}: {value!r} is not a positive number of ps")
    try:
        cell = get_cell(case["cell"])
    except KeyError:
        raise SystemExit(f"{place}.cell: {case['cell']} is not described in plovt.cells") from None
    keys = [constraint.key for constraint in cell.constraints]
    if case["constraint"] not in keys:
        raise SystemExit(f"{place}.constraint: {cell.name} has no constraint {case['constraint']} "
                         f"(it has {', '.join(keys)})")
    return dict(case, position=position, constrained=case["constrained_slew_ps"] * PS,
                related=case["related_slew_ps"] * PS)


def fixed_for(cases, cell, tables):
    """The cases of one cell, each inside both axes of its table in the library."""
    found = []
    for case in cases:
        if case["cell"] != cell.name:
            continue
        constraint = next(item for item in cell.constraints if item.key == case["constraint"])
        table = table_for(tables, constraint)
        for axis, (key, value) in zip(table["index"], (("constrained_slew_ps", case["constrained"]),
                                                        ("related_slew_ps", case["related"]))):
            if not axis[0] - INDEX_SLACK <= value <= axis[-1] + INDEX_SLACK:
                raise SystemExit(f"unseen: fixed case {case['position']} ({cell.name} {constraint.key}): "
                                 f"{key} {value / PS:.2f} lies outside the table's index "
                                 f"{axis[0] / PS:.2f} to {axis[-1] / PS:.2f} ps")
        found.append(case)
    return found


# CONSTRAINT POINTS

def check_point(trials, context, constraint, name, constrained, related, value, always_bisect):
    """Prints one point's lines; True when it works at value + MARGIN and is disturbed at value - MARGIN."""
    reference = None
    if constraint.outcome in ("edge", "transparent"):
        reference = trials.reference(constrained, related)
    works = trials.passes(value + MARGIN, constrained, related, reference)
    disturbed = not trials.passes(value - MARGIN, constrained, related, reference)
    print(f"{name}_constrained_slew_ps = {constrained / PS:.2f}")
    print(f"{name}_related_slew_ps = {related / PS:.2f}")
    print(f"{name}_library_ps = {value / PS:.2f}")
    print(f"{name}_works = {int(works)}")
    print(f"{name}_disturbed = {int(disturbed)}")
    if always_bisect or not (works and disturbed):
        result = solve(lambda skew: trials.passes(skew, constrained, related, reference),
                       value, MARGIN, search_bound(context.ramp(constrained), context.ramp(related)))
        print(f"{name}_error_ps = {(value - result.value) / PS:.2f}")
    return works and disturbed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plovt.unseen")
    parser.add_argument("--plan", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True, help="Liberty file; {corner} stands for the corner's name")
    parser.add_argument("--fixed", required=True, help="JSON file of fixed cases, run besides the drawn points")
    parser.add_argument("--pending", required=True,
                        help="the pending list, whose miss rows name the tables left out of the library")
    parser.add_argument("--pulses", help="min_pulse_width tables to draw points on, as PIN:TABLE,... "
                                         "(CLK:rise_constraint)")
    parser.add_argument("--always-bisect", action="store_true",
                        help="print the measured error at every point, not only after a miss")
    arguments = parser.parse_args(argv)
    cases = read_fixed(arguments.fixed)
    try:
        cell = get_cell(arguments.cell)
    except KeyError as error:
        raise SystemExit(f"unseen: {error.args[0]}") from None
    pulses = arguments.pulses.split(",") if arguments.pulses else []
    pulse_names(cell, pulses)

    corner = environment("SIGNOFF_CORNER")
    header, netlist, folder = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_DIR")
    if arguments.cell not in Path(netlist).read_text():
        raise SystemExit(f"unseen: {netlist} does not hold {arguments.cell}")
    plan = load_plan(arguments.plan)
    context = make_context(plan, cell.name, corner, Path(folder) / "run", None)
    for name, value in (("SIGNOFF_VDD", context.vdd), ("SIGNOFF_TEMP", context.temp)):
        if abs(float(environment(name)) - value) > 1e-9:
            raise SystemExit(f"unseen: {name} is {environment(name)}, the plan's corner {corner} has {value:g}")
    osdi = kits.get_kit(plan.kit).osdi
    context = replace(context, bench=(header, netlist, tuple(str(path) for path in osdi)))
    tables = read_tables(arguments.lib.format(corner=corner), cell.name)
    missing = left_out(arguments.pending, cell.name, corner)
    for constraint in cell.constraints:
        if constraint.key in missing:
            if any(table_key(table) == constraint_key(constraint) for table in tables):
                raise SystemExit(f"unseen: {constraint.key} is listed as left out, but the library has it")
            if any(case["cell"] == cell.name and case["constraint"] == constraint.key for case in cases):
                raise SystemExit(f"unseen: a fixed case names {constraint.key}, which is left out of the library")
    fixed = fixed_for(cases, cell, tables)
    pulse_tables(cell, tables, pulses, missing)

    # POINTS AND TRIALS
    points, misses, fixed_points, fixed_misses = 0, 0, 0, 0
    for constraint in cell.constraints:
        if constraint.key in missing:
            print(f"# {constraint.key}: left out of the library, {missing[constraint.key]}")
            continue
        table = table_for(tables, constraint)
        generator = np.random.default_rng([plan.seed, zlib.crc32(constraint.key.encode())])
        trials = Trials(context, constraint, Path(folder) / "run" / constraint.key)
        try:
            for number in range(plan.per_table):
                name = constraint.key if plan.per_table == 1 else f"{constraint.key}_{number}"
                constrained = draw(table["index"][0], generator)
                related = draw(table["index"][1], generator)
                value = measure.lookup(table["index"][0], table["index"][1], table["values"], constrained, related)
                passed = check_point(trials, context, constraint, name, constrained, related, value,
                                     arguments.always_bisect)
                points += 1
                misses += not passed
            for case in fixed:
                if case["constraint"] != constraint.key:
                    continue
                name = f"{constraint.key}_fixed_{case['position']}"
                print(f"# {name}: {' '.join(case['why'].split())}")
                value = measure.lookup(table["index"][0], table["index"][1], table["values"],
                                       case["constrained"], case["related"])
                passed = check_point(trials, context, constraint, name, case["constrained"], case["related"],
                                     value, arguments.always_bisect)
                fixed_points += 1
                fixed_misses += not passed
        finally:
            trials.close()
    print(f"constraint_points = {points}")
    print(f"constraint_misses = {misses}")
    print(f"fixed_points = {fixed_points}")
    print(f"fixed_misses = {fixed_misses}")
    if pulses:
        pulse_rows(context, cell, tables, pulses, folder, plan.seed, plan.per_table, missing, arguments.always_bisect)
    power_rows(context, cell, arguments.lib.format(corner=corner), folder, plan.seed)
    leakage_rows(context, cell, arguments.lib.format(corner=corner), folder)
    sys.stdout.flush()
    return 0


# PULSE WIDTHS

def pulse_names(cell, names):
    """(pin, table) of each PIN:TABLE name, each a min_pulse_width search of the cell named once."""
    found = []
    for name in names:
        pin, _, kind = name.partition(":")
        if not any(pulse[:2] == (pin, kind) for pulse in cell.pulses):
            known = ", ".join(f"{pulse[0]}:{pulse[1]}" for pulse in cell.pulses) or "none"
            raise SystemExit(f"unseen: {cell.name} has no min_pulse_width {kind!r} of {pin!r} (it has {known})")
        if (pin, kind) in found:
            raise SystemExit(f"unseen: --pulses names {name} twice")
        found.append((pin, kind))
    return found


def pulse_tables(cell, tables, names, missing):
    """(pulse, library table) of each named pulse; a left-out one has None, and the library must not have it."""
    found = []
    for pin, kind in pulse_names(cell, names):
        pulse = next(pulse for pulse in cell.pulses if pulse[:2] == (pin, kind))
        table = next((table for table in tables if table_key(table) == (pin, pin, "min_pulse_width", kind)), None)
        key = pulse_key(pulse)
        if key in missing and table is not None:
            raise SystemExit(f"unseen: {key} is listed as left out, but the library has it")
        if key not in missing and table is None:
            raise SystemExit(f"unseen: the library has no min_pulse_width {kind} of {pin}")
        found.append((pulse, table))
    return found


def pulse_key(pulse):
    return f"pulse_{pulse[0]}_{pulse[1]}"


def check_pulse(context, session, deck, cell, pulse, row, slew, value, always_bisect):
    """Prints one pulse point's lines; True when a pulse of value + MARGIN works and one of value - MARGIN does not."""
    pin, kind, output, _, new, *_ = pulse

    def passes(width):
        return pulse_passes(context, session, deck, cell, pin, kind, output, new, width, slew)

    works = passes(value + MARGIN)
    disturbed = not passes(value - MARGIN)
    print(f"{row}_slew_ps = {slew / PS:.2f}")
    print(f"{row}_library_ps = {value / PS:.2f}")
    print(f"{row}_works = {int(works)}")
    print(f"{row}_disturbed = {int(disturbed)}")
    if always_bisect or not (works and disturbed):
        result = solve(passes, value, MARGIN, PULSE_SPAN + 2 * context.ramp(slew))
        print(f"{row}_error_ps = {(value - result.value) / PS:.2f}")
    return works and disturbed


def pulse_rows(context, cell, tables, names, folder, seed, per_table, missing=None, always_bisect=False):
    """Drawn slews of min_pulse_width tables: a pulse at the library value + MARGIN works, one MARGIN short does not.

    A table that the pending list names as left out draws no point.
    """
    missing = missing or {}
    points, misses = 0, 0
    for pulse, table in pulse_tables(cell, tables, names, missing):
        pin, kind, output = pulse[:3]
        key = pulse_key(pulse)
        if table is None:
            print(f"# {key}: left out of the library, {missing[key]}")
            continue
        first = stimuli.pulse_trial(cell, pin, kind, 100 * PS, context.ramp(table["index"][0][0]),
                                    context.trial_load, context.fast)
        deck = Deck(f"{cell.name} {pin} pulse {kind} {context.corner}", cell, context.prelude(),
                    first.stimulus.structure(), [stimuli.Instance(f"X{output}", output)],
                    {**first.stimulus.params(), "cload": context.trial_load})
        generator = np.random.default_rng([seed, zlib.crc32(key.encode())])
        with Session(Path(folder) / "run" / key, deck, Cache(None)) as session:
            for number in range(per_table):
                slew = draw(table["index"][0], generator)
                value = measure.lookup1(table["index"][0], table["values"], slew)
                passed = check_pulse(context, session, deck, cell, pulse, f"{key}_{number}", slew, value,
                                     always_bisect)
                points += 1
                misses += not passed
    print(f"pulse_points = {points}")
    print(f"pulse_misses = {misses}")


# INTERNAL POWER

def within(library, fresh, share, floor):
    return abs(library - fresh) <= max(share * abs(fresh), floor)


def nearest(index, value):
    return int(np.argmin([abs(point - value) for point in index]))


def grid_only(table, point):
    """The value at the grid point nearest to point in every axis, with no interpolation."""
    position = [nearest(axis, value) for axis, value in zip(table["index"], point)]
    value = table["values"]
    for k in position:
        value = value[k]
    return value


def interpolated(table, point):
    if len(table["index"]) == 2:
        return measure.lookup(table["index"][0], table["index"][1], table["values"], *point)
    return measure.lookup1(table["index"][0], table["values"], point[0])


def power_rows(context, cell, lib, folder, seed):
    """Each power table at a point off its grid against a fresh run; a miss is counted.

    The tables that one transient gives (every arc from one related pin, every state of one
    input pin) share one drawn point, so each deck runs once.
    """
    tables = read_power(lib, cell.name)
    groups = {}
    for table in tables:
        groups.setdefault(table["related_pin"] and ("output", table["related_pin"]) or ("input", table["pin"]),
                          []).append(table)
    misses, worst, worst_grid, worst_fj, worst_grid_fj = 0, 0.0, 0.0, 0.0, 0.0
    points = 0
    for (kind, pin), members in groups.items():
        generator = np.random.default_rng([seed, zlib.crc32(f"power_{kind}_{pin}".encode())])
        point = [draw(axis, generator) for axis in members[0]["index"]]
        if any(table["index"] != members[0]["index"] for table in members):
            raise SystemExit(f"unseen: the power tables of {cell.name} {kind} {pin} have different grids")
        session_folder = Path(folder) / "run" / f"power_{kind}_{pin}"
        if kind == "output":
            deck, build = delay_deck(context, pin)
            with Session(session_folder, deck, Cache(None)) as session:
                found = delay_point(context, deck, build, session, pin, point[0], point[1], "point")
            # a when copy is measured with its arc but never written, so a library group of it is refused
            fresh_of = {(arc.pin, arc.when, edge): values[3] for arc, edges in found.items() if not arc.copy
                        for edge, values in edges.items()}
        else:
            # a condition that covers several states is checked in one of them, drawn
            members_of = member_states(cell, pin, generator)
            states = list(members_of.values())
            deck = passive_deck(context, pin, states)
            with Session(session_folder, deck, Cache(None)) as session:
                found = passive_point(context, deck, session, pin, point[0], "point", states)
            condition_of = {tuple(state.items()): text for text, state in members_of.items()}
            fresh_of = {(condition_of[state], edge): energy for (state, edge), energy in found.items()}
        print(f"# power from {kind} pin {pin} at {', '.join(f'{value:.4g}' for value in point)}")
        for table in members:
            edge = table["table"].split("_")[0]
            key = (table["pin"], table["when"], edge) if kind == "output" else (table["when"], edge)
            if key not in fresh_of:
                raise SystemExit(f"unseen: no fresh energy for {table['pin']} {table['table']} {table['when'] or ''}")
            fresh = fresh_of[key]
            name = f"power_{table['pin']}_{kind}_{pin}_{table['table']}"
            if table["when"]:
                name += "_" + figure_text(table["when"])
            library, nearest_value = interpolated(table, point), grid_only(table, point)
            error = 100 * (library - fresh) / abs(fresh) if fresh else float("inf")
            error_grid = 100 * (nearest_value - fresh) / abs(fresh) if fresh else float("inf")
            passed = within(library, fresh, POWER_SHARE, POWER_FLOOR)
            points += 1
            misses += not passed
            worst, worst_grid = max(worst, abs(error)), max(worst_grid, abs(error_grid))
            worst_fj = max(worst_fj, abs(library - fresh))
            worst_grid_fj = max(worst_grid_fj, abs(nearest_value - fresh))
            print(f"{name}_fresh_fj = {fresh / 1e-15:.4f}")
            print(f"{name}_interpolated_fj = {library / 1e-15:.4f}")
            print(f"{name}_grid_only_fj = {nearest_value / 1e-15:.4f}")
            print(f"{name}_error_pct = {error:.2f}")
            print(f"{name}_grid_only_error_pct = {error_grid:.2f}")
            print(f"{name}_within = {int(passed)}")
    print(f"power_points = {points}")
    print(f"power_misses = {misses}")
    print(f"power_worst_error_pct = {worst:.2f}")
    print(f"power_worst_grid_only_error_pct = {worst_grid:.2f}")
    print(f"power_worst_error_fj = {worst_fj / 1e-15:.4f}")
    print(f"power_worst_grid_only_error_fj = {worst_grid_fj / 1e-15:.4f}")


WHEN_WORDS = {"!": "n", "&": "", " ": "", "|": "_or_", "^": "_xor_", "(": "_l_", ")": "_r_"}


def figure_text(when_text):
    """A when as part of a figure name: literals run together, other operators spelled out (!CLK&D gives nCLKD)."""
    text = "".join(WHEN_WORDS.get(character, character) for character in when_text)
    if not re.fullmatch(r"[A-Za-z0-9_]+", text):
        raise SystemExit(f"unseen: when {when_text!r} gives no figure name")
    return text


def member_states(cell, pin, generator):
    """{when: state} of the pin's passive conditions, each state drawn from those its condition covers."""
    found = {}
    for condition in cell.passive[pin]:
        states = passive_states(cell, pin, condition)
        found[condition_text(condition, cell)] = states[int(generator.integers(len(states)))] if len(states) > 1 else states[0]
    return found


# LEAKAGE

def settled_currents(context, cell, states, folder):
    """Supply current of each state, averaged over the end of a long hold in one transient."""
    instance = stimuli.Instance(f"X{cell.outputs[0]}", cell.outputs[0])
    load = context.delay_loads[0]
    sequence = stimuli.held_states(cell, states, load, context.fast, LEAKAGE_HOLD, LEAKAGE_STEP)
    params = {**sequence.stimulus.params(), "cload": load}
    deck = Deck(f"{cell.name} settled states {context.corner}", cell, context.prelude(),
                sequence.stimulus.structure(), [instance], params)
    with Session(Path(folder), deck, Cache(None)) as session:
        raw = session.run(params, sequence.tstop, sequence.tmax, deck.vectors(), "states")
    vectors = read_vectors(raw, ["time"] + deck.vectors())
    time_axis = vectors["time"]
    current = vectors[f"i(v{supply(instance.name)})"]
    output = vectors[stimuli.output_node(instance, cell.outputs[0])]
    found = []
    for state, event in zip(states, sequence.events):
        level = float(np.interp(event.start, time_axis, output))
        if abs(level - output_level(cell, state) * context.vdd) > 0.1 * context.vdd:
            raise SystemExit(f"unseen: the settled transient left {when(state)} with Q at {level:.3g} V")
        start = event.start - LEAKAGE_WINDOW
        found.append(-measure.charge(time_axis, current, start, event.start) / LEAKAGE_WINDOW)
    return found


def leakage_rows(context, cell, lib, folder):
    """Leakage of every state in the library against a settled transient."""
    _, entries = read_leakage(lib, cell.name)
    states = [state_of(cell, entry["when"]) for entry in entries]
    currents = settled_currents(context, cell, states, Path(folder) / "run" / "leakage")
    misses, worst = 0, 0.0
    for number, (entry, fresh) in enumerate(zip(entries, currents)):
        library = entry["value"] / context.vdd
        passed = within(library, fresh, LEAKAGE_SHARE, LEAKAGE_FLOOR)
        misses += not passed
        error = 100 * (library - fresh) / fresh
        worst = max(worst, abs(error))
        print(f"# leakage_{number}: {entry['when']}")
        print(f"leakage_{number}_fresh_pa = {fresh / 1e-12:.3f}")
        print(f"leakage_{number}_library_pa = {library / 1e-12:.3f}")
        print(f"leakage_{number}_error_pct = {error:.2f}")
        print(f"leakage_{number}_within = {int(passed)}")
    print(f"leakage_points = {len(entries)}")
    print(f"leakage_misses = {misses}")
    print(f"leakage_worst_error_pct = {worst:.2f}")


def named_levels(cell, state):
    """Levels a when may name in a state: the inputs, Q, and a clock gate's GCLK."""
    if cell.kind == "clock_gate":
        return {**state, cell.clock_gating["out"]: gate_output(cell, state)}
    return state


def state_of(cell, text):
    """The one state of inputs and Q that a leakage when names."""
    # a clock gate's when leaves out the value its open latch sets, so only reachable states may match
    found = [state for state in all_states(cell) if (cell.kind != "clock_gate" or reachable(cell, state))
             and evaluate(text, named_levels(cell, state))]
    if len(found) != 1:
        raise SystemExit(f"unseen: leakage when {text!r} names {len(found)} states of {cell.name}, not one")
    return found[0]


if __name__ == "__main__":
    raise SystemExit(main())
