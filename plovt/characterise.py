import bisect
import copy
import dataclasses
import json
import math
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plovt import kit as kits
from plovt import measure, stimuli
from plovt.cells import (
    asserted, condition_text, gate_output, get_cell, input_edge, leakage_states, passive_states, state_when,
    when,
)
from plovt.deck import Deck, bench_prelude, kit_prelude, level_param, nodeset_param, supply
from plovt.liberty import (
    DELAY_TYPES, MAX_CELL_BYTES, PULSE_TYPE, UNSIGNED_KINDS, LibertyError, library_text, merged_groups, read_results,
    sdf_condition, splice_results, table_kind, table_quantity, widest_value, write_cell_library,
)
from plovt.plan import BUDGET_FORMAT, check_cached_budget
from plovt.pool import Cache, Session, cores, ngspice_version, pool_limit, run_jobs
from plovt.raw import read_raw, read_vectors
from plovt.refine import Grid, Refinement, interval_probe, moved, table_misses
from plovt.search import PS, SearchError, along, first_step, seed_at_corner, seed_from, solve
from plovt.when import evaluate

LATE = 1.10  # an edge or transparent trial passes up to 10% above the long-skew delay
FIRST_STEP = 64 * PS  # first bracket step at a point with no solved neighbour
STEP_MIN, STEP_MAX = 1 * PS, 64 * PS  # one-neighbour seeds: 1.5 times the last miss of that kind
# Seed slopes against the constrained and the related slew, for a line with one solved point. Only
# the search's cost depends on them: a slower constrained edge must come earlier for setup and
# recovery and later for hold and removal, a slower related edge the other way round.
SEED_SLOPES = {"early": (0.33, -0.25), "late": (-0.33, 0.25)}
CONSTRAINT_HALF_BOUND = 4 * PS  # half the 8 ps bound: a cell centre that misses by more is split
DELAY_HALF_BOUND = (0.025, 1 * PS)  # half of 5% or 2 ps, for delay and transition
ENERGY_HALF_BOUND = (0.04, 1e-15)  # half of 8% or 2 fJ
COPY_SHARE = 0.25  # a when copy may differ from its unconditional arc by this share of the bound
PREFETCH_CHUNK = 6  # probe points of a delay grid per prefetch job


@dataclass(frozen=True)
class Context:
    """What a job needs to rebuild its deck in a worker."""
    cell: str
    corner: str
    kit: str
    process: str
    vdd: float
    temp: float
    thresholds: dict
    delay_slews: tuple
    delay_loads: tuple
    constraint_slews: tuple  # constrained and related pins share this axis
    pulse_slews: tuple
    fast: float  # full ramp of the first grid slew
    trial_load: float
    folder: str
    cache: str | None
    refine: tuple = ()  # (kind, cap) pairs: most lines a refinement may add to one axis of a table
    bench: tuple | None = None  # signoff's header, netlist and OSDI files
    ratio: float | None = None  # clock-to-output delay against the nominal's, away from the nominal
    nominal: tuple = ()  # (table, axes, values) of the nominal's searched tables, away from the nominal
    foreign: tuple = ()  # (table, lines per axis) that only other corners asked for, beyond this corner's caps

    def prelude(self):
        if self.bench:
            header, netlist, osdi = self.bench
            return bench_prelude(header, netlist, osdi, self.vdd)
        return kit_prelude(kits.get_kit(self.kit), self.process, self.vdd, self.temp)

    def ramp(self, slew):
        low, high = self.thresholds["slew_lower"], self.thresholds["slew_upper"]
        return slew * self.thresholds["derate"] / ((high - low) / 100)

    def level(self, kind, edge):
        return self.vdd * self.thresholds[f"{kind}_{edge}"] / 100


def make_context(plan, cell_name, corner, folder, cache):
    header = plan.header(corner)
    slews, loads = kits.delay_grid(header)
    constrained, related = kits.constraint_grid(header)
    if list(constrained) != list(related):
        raise kits.KitError(f"{corner}: constrained and related slew axes differ")
    if kits.power_grid(header) != (slews, loads) or kits.passive_power_grid(header) != slews:
        raise kits.KitError(f"{corner}: power tables are measured on the delay grid, which differs from the power grid")
    # the cell's own loads, which the kit doubles for a cell of twice the drive; the size rule counts
    # the template's points and the trials take its first load, so both must stay
    template_loads, loads = loads, kits.cell_load_axis(header, cell_name)
    if len(loads) != len(template_loads) or loads[0] != template_loads[0]:
        raise kits.KitError(f"{corner}: {cell_name} loads {loads} do not keep the template's count and first point")
    thresholds = {
        "input_rise": header.input_threshold_pct_rise, "input_fall": header.input_threshold_pct_fall,
        "output_rise": header.output_threshold_pct_rise, "output_fall": header.output_threshold_pct_fall,
        "slew_lower": header.slew_lower_threshold_pct_rise, "slew_upper": header.slew_upper_threshold_pct_rise,
        "derate": header.slew_derate_from_library,
    }
    if (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) != (
            thresholds["slew_lower"], thresholds["slew_upper"]):
        raise kits.KitError(f"{corner}: rise and fall slew thresholds differ")
    return Context(
        cell=cell_name, corner=corner, kit=plan.kit, process=header.process,
        vdd=header.nom_voltage, temp=header.nom_temperature, thresholds=thresholds,
        delay_slews=tuple(slews), delay_loads=tuple(loads), constraint_slews=tuple(constrained),
        pulse_slews=tuple(kits.pulse_grid(header)),
        fast=kits.full_ramp(header, slews[0], "rise"), trial_load=loads[0], folder=str(folder),
        cache=str(cache) if cache else None, refine=tuple(sorted(plan.caps(cell_name).items())))


def cap(context, kind):
    return dict(context.refine)[kind]


def corner_caps(context, table, caps):
    """Caps of a table at this corner: the plan's, plus the lines of the index that only other corners asked for."""
    foreign = dict(context.foreign).get(table, (0,) * len(caps))
    return tuple(axis_cap + extra for axis_cap, extra in zip(caps, foreign))


def deck_folder(context, name):
    return Path(context.folder) / context.corner / context.cell / name


# SEEDS AWAY FROM THE NOMINAL

def away(context):
    return context.ratio is not None


def nominal_table(context, table):
    """(axes, values) of the nominal's searched table, whose index the corner starts from."""
    found = {name: (axes, values) for name, axes, values in context.nominal}
    if table not in found:
        raise SearchError(f"{context.cell} {table}: no nominal table to seed {context.corner} from")
    return found[table]


# DELAY JOBS

def delay_deck(context, related_pin):
    cell = get_cell(context.cell)
    build = stimuli.delay_sequence(cell, related_pin)
    first = build(cell, context.ramp(context.delay_slews[0]), context.delay_loads[0], context.fast)
    deck = Deck(f"{cell.name} {related_pin} arcs {context.corner}", cell, context.prelude(),
                first.stimulus.structure(), stimuli.delay_instances(cell, related_pin),
                {**first.stimulus.params(), "cload": context.delay_loads[0]})
    return deck, build


def delay_point(context, deck, build, session, related_pin, slew, load, name):
    """{arc: {edge: (state, delay, slew, energy)}} of every arc from related_pin at one point."""
    cell = get_cell(context.cell)
    sequence = build(cell, context.ramp(slew), load, context.fast)
    if sequence.stimulus.structure() != deck.structure:
        raise RuntimeError(f"{deck.title}: slew {slew:.4g} s and load {load:.4g} F change the deck's structure")
    raw = session.run({**sequence.stimulus.params(), "cload": load}, sequence.tstop, sequence.tmax,
                      deck.vectors(), name)
    vectors = read_vectors(raw, ["time"] + deck.vectors())
    return {arc: measure_arc(context, cell, arc, sequence, vectors, load)
            for arc in cell.delay_arcs if arc.related_pin == related_pin}


def run_delays(context, related_pin, rows):
    """Delay, slew and energy rows of every arc from related_pin; rows index the slew axis."""
    deck, build = delay_deck(context, related_pin)
    measured = {}
    states = {}
    folder = deck_folder(context, f"delay_{related_pin}_{rows[0]}")
    with Session(folder, deck, Cache(context.cache)) as session:
        for i in rows:
            for j, load in enumerate(context.delay_loads):
                found = delay_point(context, deck, build, session, related_pin, context.delay_slews[i], load,
                                    f"p{i}_{j}")
                for arc, edges in found.items():
                    for edge, (state, delay, slew_out, energy) in edges.items():
                        measured[arc_key(arc, f"cell_{edge}") + (i, j)] = delay
                        measured[arc_key(arc, f"{edge}_transition") + (i, j)] = slew_out
                        measured[arc_key(arc, f"{edge}_power") + (i, j)] = energy
                        if state:
                            counts = states.setdefault(f"{arc.pin}/{arc.timing_type}", {})
                            counts[str(state)] = counts.get(str(state), 0) + 1
    return {"measured": measured, "stats": session_stats(session), "slowest_states": states}


def arc_key(arc, name):
    """Key of one table of an arc in a grid: arcs of one pin pair differ by their when."""
    return arc.pin, arc.timing_type, arc.when or "", name


def grid_table(refined, arc, name, variables):
    """One 2-D table of the arc out of the refined grid of its related pin."""
    key = arc_key(arc, name)
    if key not in refined["keys"]:
        raise RuntimeError(f"{arc.pin} from {arc.related_pin}: no {name} was measured")
    position = refined["keys"].index(key)
    values = [[row[position] for row in line] for line in refined["values"]]
    return table_entry(name, variables, refined["axes"], values)


def left_out_keys(refined):
    return {tuple(key) for key, _ in refined.get("left_out_tables", [])}


def delay_arcs(context, related_pin, refined):
    """The arcs and output internal power from related_pin, out of its refined grid.

    A delay goes out with its transition where either is left out, because OpenSTA warns on
    one without the other; an arc with no table left is not written.
    """
    cell = get_cell(context.cell)
    out = left_out_keys(refined)
    arcs, groups = [], []
    for arc in (arc for arc in cell.delay_arcs if arc.related_pin == related_pin and not arc.copy):
        names = [name for edge in arc.edges
                 if arc_key(arc, f"cell_{edge}") not in out and arc_key(arc, f"{edge}_transition") not in out
                 for name in (f"cell_{edge}", f"{edge}_transition")]
        power_names = [f"{edge}_power" for edge in arc.edges if arc_key(arc, f"{edge}_power") not in out]
        if power_names:
            power = [grid_table(refined, arc, name, ["input_transition_time", "total_output_net_capacitance"])
                     for name in power_names]
            groups.append({"pin": arc.pin, "related_pin": arc.related_pin, "when": arc.when, "tables": power})
        if not names:
            continue
        tables = [grid_table(refined, arc, name, ["input_net_transition", "total_output_net_capacitance"])
                  for name in names]
        entry = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                 "timing_sense": arc.timing_sense, "when": arc.when, "tables": tables}
        if arc.when:
            entry["sdf_cond"] = sdf_condition(arc.when)
        arcs.append(entry)
    return arcs, merged_groups(groups)


def half_bounds(names):
    return [ENERGY_HALF_BOUND if name.endswith("_power") else DELAY_HALF_BOUND for name in names]


def measured_refinement(grid, tolerances, measure_at, caps, name, judged=None):
    """Refinement of a grid whose every point is one transient that measures all its tables."""
    miss = table_misses(tolerances, judged)

    def centre(point, predicted):
        measured = measure_at(point)
        return measured, miss(measured, predicted)

    return Refinement(grid, lambda point, guesses: measure_at(point), centre, miss, caps, name)


def measured_result(grid, keys, refinement, stats, unjudged=0):
    return {"axes": [list(axis) for axis in grid.axes], "keys": keys, "values": np.asarray(grid.table()).tolist(),
            "refinement": refinement_record(refinement), "unjudged": unjudged, "stats": stats}


def refinement_record(refinement):
    """The refinement's summary, with the figures of every cell that still misses for its reason."""
    summary = refinement.summary()
    for entry, (probe, _) in zip(summary["missing"], refinement.missing()):
        entry["centre"] = probe.centre.tolist()
        entry["midpoints"] = [midpoint.tolist() for midpoint in probe.midpoints]
        entry["predicted"] = None if probe.predicted is None else np.atleast_1d(probe.predicted).tolist()
        entry["measured"] = None if probe.measured is None else np.atleast_1d(probe.measured).tolist()
    return summary


def copy_pairs(cell, keys):
    """(copy key, unconditional key) of every table of a when copy among the grid's keys."""
    pairs = []
    for arc in cell.delay_arcs:
        if not arc.copy:
            continue
        base = [other for other in cell.delay_arcs if not other.copy and other.when is None
                and (other.pin, other.related_pin, other.timing_type, other.edges)
                == (arc.pin, arc.related_pin, arc.timing_type, arc.edges)]
        if len(base) != 1:
            raise RuntimeError(f"{cell.name} {arc.pin} from {arc.related_pin} when {arc.when}: "
                               f"{len(base)} unconditional arcs to copy")
        for key in keys:
            if key[:3] == arc_key(arc, "")[:3]:
                pairs.append((key, arc_key(base[0], key[3])))
    return pairs


def copy_differences(cell, keys, points):
    """{copy table: (share of the bound, point)}: the largest difference of each when copy from its arc.

    points maps each measured point to its vector over keys. A copy that differs by more than
    COPY_SHARE of its table's bound anywhere stops the run, because the copy is never written
    and the unconditional table stands for it.
    """
    found = {}
    for copy_key, base_key in copy_pairs(cell, keys):
        share, floor = half_bounds([copy_key[3]])[0]
        worst = (0.0, None)
        for point, vector in points.items():
            copied, base = vector[keys.index(copy_key)], vector[keys.index(base_key)]
            difference = abs(copied - base) / (2 * max(share * abs(base), floor))
            if difference > worst[0] or worst[1] is None:
                worst = (difference, point)
        name = " ".join(part for part in copy_key if part)
        found[name] = worst
        if worst[0] > COPY_SHARE:
            where = ", ".join(f"{value:.4g}" for value in worst[1])
            raise RuntimeError(f"{cell.name} {name} differs from its unconditional arc by {100 * worst[0]:.1f}% "
                               f"of the table's bound at ({where}), over the {100 * COPY_SHARE:.0f}% that lets "
                               f"the copy go unwritten")
    return {name: {"share": round(share, 4), "at": list(point)} for name, (share, point) in found.items()}


def delay_measure(context, related_pin, keys):
    deck, build = delay_deck(context, related_pin)

    def measure_at(session, point):
        found = delay_point(context, deck, build, session, related_pin, point[0], point[1],
                            f"r{session.transients + session.cached}")
        flat = {}
        for arc, edges in found.items():
            for edge, (_, delay, slew_out, energy) in edges.items():
                flat[arc_key(arc, f"cell_{edge}")] = delay
                flat[arc_key(arc, f"{edge}_transition")] = slew_out
                flat[arc_key(arc, f"{edge}_power")] = energy
        if keys is not None and sorted(flat) != keys:
            raise RuntimeError(f"{deck.title}: the point {point} measures other tables than the grid")
        return np.array([flat[key] for key in sorted(flat)])

    return deck, measure_at


def grown_axes(axes, lines):
    axes = [list(axis) for axis in axes]
    for granted in lines:
        for axis, position in granted:
            axes[axis] = sorted(axes[axis] + [position])
    return axes


def probe_points(axes):
    """Points that a measured grid on these axes solves: every grid point, cell centre and first-line midpoint."""
    points = [(x, y) for x in axes[0] for y in axes[1]]
    points += [((x0 + x1) / 2, (y0 + y1) / 2) for x0, x1 in zip(axes[0], axes[0][1:])
               for y0, y1 in zip(axes[1], axes[1][1:])]
    points += [((x0 + x1) / 2, axes[1][0]) for x0, x1 in zip(axes[0], axes[0][1:])]
    points += [(axes[0][0], (y0 + y1) / 2) for y0, y1 in zip(axes[1], axes[1][1:])]
    return list(dict.fromkeys(points))


def run_prefetch(context, related_pin, points):
    """Measures delay grid points into the cache, so that the grid's own job replays them at once."""
    deck, measure_at = delay_measure(context, related_pin, None)
    folder = deck_folder(context, f"prefetch_{related_pin}_{points[0][0]:.4g}_{points[0][1]:.4g}")
    with Session(folder, deck, Cache(context.cache)) as session:
        for point in points:
            measure_at(session, point)
    return {"stats": session_stats(session)}


def prefetch_jobs(context, related_pin, lines, round_number):
    """Jobs that measure, side by side, every point the delay grid of related_pin will solve after lines."""
    axes = grown_axes([context.delay_slews, context.delay_loads], lines)
    points = [point for point in probe_points(axes)
              if not (point[0] in context.delay_slews and point[1] in context.delay_loads)]
    prefix = f"{context.cell}/{context.corner}/prefetch_delay_{related_pin}"
    return [(f"{prefix}/{round_number}/{start // PREFETCH_CHUNK}", run_prefetch,
             (context, related_pin, points[start:start + PREFETCH_CHUNK]))
            for start in range(0, len(points), PREFETCH_CHUNK)]


def run_delay_refinement(context, related_pin, parts, lines=()):
    """Probes every cell of the delay, transition and power grid of related_pin, and adds the lines given.

    One transient measures every table of the pin at a point, so the tables share their lines.
    lines holds one list of (axis, position) a round; the grid replays the earlier rounds from
    the cache, in the same order, before it adds the last one.
    """
    cell = get_cell(context.cell)
    measured = {}
    for part in parts:
        measured.update(part["measured"])
    keys = sorted({key[:4] for key in measured})
    slews, loads = list(context.delay_slews), list(context.delay_loads)
    grid = Grid([slews, loads], {(x, y): np.array([measured[key + (i, j)] for key in keys])
                                 for i, x in enumerate(slews) for j, y in enumerate(loads)})
    deck, measure_at = delay_measure(context, related_pin, keys)
    copies = {key for pair in copy_pairs(cell, keys) for key in pair[:1]}
    with Session(deck_folder(context, f"delay_{related_pin}_refine"), deck, Cache(context.cache)) as session:
        refinement = measured_refinement(grid, half_bounds([key[3] for key in keys]),
                                         lambda point: measure_at(session, point),
                                         corner_caps(context, f"delay_{related_pin}",
                                                     (cap(context, "delay_slew"), cap(context, "delay_load"))),
                                         f"{cell.name} tables from {related_pin}",
                                         [key not in copies for key in keys])
        refinement.probe()
        for granted in lines:
            refinement.add(granted)
    result = measured_result(grid, keys, refinement, session_stats(session), len(copies))
    if copies:
        result["copies"] = copy_differences(cell, keys, {**grid.values, **grid.extra})
    return result


def table_names(arc):
    names = []
    for edge in arc.edges:
        names += [f"cell_{edge}", f"{edge}_transition"]
    return names


def table_entry(name, variables, index, values):
    return {"name": name, "variables": variables, "index": [list(axis) for axis in index],
            "values": np.asarray(values, dtype=float).tolist()}


def measure_arc(context, cell, arc, sequence, vectors, load):
    """(state, delay, slew, energy) of each output edge of the arc.

    With side states each figure is the greatest over the states, and the state is the slowest
    one. The slowest state changes across the grid, and the states draw different energies and
    give different slews, so taking all three from one state would make the tables jump there.
    """
    time_axis = vectors["time"]
    instance = stimuli.Instance(f"X{arc.pin}", arc.pin)
    output = vectors[stimuli.output_node(instance, arc.pin)]
    supply_current = vectors[f"i(v{supply(instance.name)})"]
    found = {}
    for event in sequence.events:
        if not follows(arc, event.edge):
            continue
        if arc.when is not None and not evaluate(arc.when, dict(event.state)):
            continue
        t_in = input_time(context, vectors, event)
        before = np.interp(t_in, time_axis, output)
        edge = "rise" if before < context.vdd / 2 else "fall"
        if edge not in arc.edges:
            # every event of these decks must move the arc's output; one that does not set its state
            raise measure.MeasureError(f"{cell.name} {arc.pin} from {arc.related_pin}: event {event.name} "
                                       f"starts with the output at {before:.3g} V, so no {arc.edges} edge follows")
        t_out = measure.crossing(time_axis, output, context.level("output", edge), edge, t_in)
        slew = measure.transition(time_axis, output, context.vdd, context.thresholds["slew_lower"],
                                  context.thresholds["slew_upper"], edge, t_in, context.thresholds["derate"])
        ends = (np.interp(event.start, time_axis, output), np.interp(event.stop, time_axis, output))
        energy = measure.event_energy(time_axis, supply_current, context.vdd, event.start, event.stop, load, ends)
        candidate = (event.state, t_out - t_in, slew, energy)
        if edge not in found:
            found[edge] = candidate
            continue
        state, delay, slowest_slew, greatest_energy = found[edge]
        if candidate[1] > delay:
            state, delay = candidate[0], candidate[1]
        found[edge] = (state, delay, max(slowest_slew, slew), max(greatest_energy, energy))
    missing = set(arc.edges) - set(found)
    if missing:
        raise measure.MeasureError(f"{cell.name} {arc.pin} from {arc.related_pin}: no {sorted(missing)} edge")
    return found


def follows(arc, related_edge):
    """True when an edge of the related pin is one that moves the arc's output to one of its edges."""
    return any(input_edge(arc, edge) == related_edge for edge in arc.edges)


# CAPACITANCE JOB

def run_capacitance(context):
    cell = get_cell(context.cell)
    ramp = context.fast
    load = context.delay_loads[0]
    instances = [stimuli.Instance(f"X{output}", output) for output in cell.outputs[:1]]
    result = []
    stats = []
    for pin in cell.inputs:
        sequence = stimuli.capacitance(cell, pin, ramp, load, context.fast)
        deck = Deck(f"{cell.name} {pin} capacitance {context.corner}", cell, context.prelude(),
                    sequence.stimulus.structure(), instances, {**sequence.stimulus.params(), "cload": load})
        vectors_named = deck.vectors(currents=[pin])
        with Session(deck_folder(context, f"capacitance_{pin}"), deck, Cache(context.cache)) as session:
            raw = session.run({**sequence.stimulus.params(), "cload": load}, sequence.tstop, sequence.tmax,
                              vectors_named, "capacitance")
        stats.append(session_stats(session))
        vectors = read_vectors(raw, ["time"] + vectors_named)
        per_edge = {"rise": [], "fall": []}
        for event in sequence.events:
            sign = -1.0 if event.edge == "rise" else 1.0
            charge = sign * measure.charge(vectors["time"], vectors[f"i(v{pin.lower()})"],
                                           event.start, event.start + ramp + 1e-9)
            if charge <= 0:
                raise measure.MeasureError(f"{cell.name} {pin}: {event.edge} charge {charge:.3g} C is not positive")
            per_edge[event.edge].append(charge / context.vdd)
        result.append({"name": pin, "rise_capacitance": max(per_edge["rise"]),
                       "fall_capacitance": max(per_edge["fall"])})
    return {"pins": result, "stats": merge_stats(stats)}


# CONSTRAINT JOBS

class Trials:
    """Runs and judges constraint trials of one table in one ngspice session."""

    def __init__(self, context, constraint, session_folder=None):
        self.context = context
        self.cell = get_cell(context.cell)
        self.constraint = constraint
        self.load = context.trial_load
        slew = context.constraint_slews[0]
        first = self.sequence(0.0, slew, slew)
        self.instances = stimuli.trial_instances(constraint)
        self.deck = Deck(f"{self.cell.name} {constraint.key} {context.corner}", self.cell, context.prelude(),
                         first.stimulus.structure(), self.instances, {**first.stimulus.params(), "cload": self.load})
        folder = session_folder or deck_folder(context, constraint.key)
        self.session = Session(folder, self.deck, Cache(context.cache))
        self.count = 0

    def sequence(self, skew, constrained_slew, related_slew):
        return stimuli.trial(self.cell, self.constraint, skew, self.context.ramp(constrained_slew),
                             self.context.ramp(related_slew), self.load, self.context.fast)

    def simulate(self, skew, constrained_slew, related_slew):
        sequence = self.sequence(skew, constrained_slew, related_slew)
        if sequence.stimulus.structure() != self.deck.structure:
            raise RuntimeError(f"{self.deck.title}: skew {skew / PS:.1f} ps changes the deck's structure")
        self.count += 1
        raw = self.session.run({**sequence.stimulus.params(), "cload": self.load}, sequence.tstop,
                               sequence.tmax, self.deck.vectors(), f"trial{self.count}")
        return sequence, read_vectors(raw, ["time"] + self.deck.vectors())

    def outcome(self, skew, constrained_slew, related_slew, reference):
        """(passed, delay): judged by the final value, then by the constraint's outcome rule."""
        context, constraint = self.context, self.constraint
        if constraint.sides:
            return self.block_outcome(skew, constrained_slew, related_slew, reference)
        sequence, vectors = self.simulate(skew, constrained_slew, related_slew)
        time_axis = vectors["time"]
        output = vectors[stimuli.output_node(self.instances[0], constraint.output)]
        t_related, t_constrained = (input_time(context, vectors, event) for event in sequence.events)
        return judge(context, constraint.outcome, time_axis, output, constraint.old, constraint.new, t_related,
                     t_constrained, reference)

    def block_outcome(self, skew, constrained_slew, related_slew, references):
        """(passed, delays): every side block must pass; delays are the edge delays of the blocks."""
        context, constraint = self.context, self.constraint
        sequence, vectors = self.simulate(skew, constrained_slew, related_slew)
        time_axis = vectors["time"]
        output = vectors[stimuli.output_node(self.instances[0], constraint.output)]
        delays = []
        for number, ((_, old, new), (start, end)) in enumerate(zip(constraint.sides, sequence.windows)):
            t_related, t_constrained = (input_time(context, vectors, event)
                                        for event in sequence.events[2 * number:2 * number + 2])
            inside = (time_axis >= start) & (time_axis <= end)
            times, wave = time_axis[inside], output[inside]
            reference = None if references is None else references[number]
            passed, delay = judge(context, constraint.outcome, times, wave, old, new, t_related, t_constrained,
                                  reference, from_start=self.cell.kind == "clock_gate")
            delays.append(delay)
            if not passed:
                return False, None
        return True, tuple(delays)

    def passes(self, skew, constrained_slew, related_slew, reference):
        return self.outcome(skew, constrained_slew, related_slew, reference)[0]

    def reference(self, constrained_slew, related_slew):
        """Delay at the long skew, where the constrained edge is far from the related one (one per side block)."""
        bound = stimuli.search_bound(self.context.ramp(constrained_slew), self.context.ramp(related_slew))
        passed, delay = self.outcome(bound, constrained_slew, related_slew, None)
        if not passed:
            raise SearchError(f"{self.deck.title}: the long-skew trial does not pass")
        return delay

    def close(self):
        self.session.close()


def input_time(context, vectors, event):
    """50% time of the input edge that starts an event."""
    return measure.crossing(vectors["time"], vectors[f"v({event.pin.lower()})"], context.level("input", event.edge),
                            event.edge, event.start)


def judge(context, outcome, time_axis, output, old, new, t_related, t_constrained, reference, from_start=False):
    """(passed, delay) of one block: the output's final value, then the outcome rule.

    level: the output must end at new, and where it moves it must not come back; where it
    stays it must stay within 10% of VDD from the first of the two edges. An edge or transparent
    trial, or any moving trial with from_start, may not come back by more than 10% of VDD from
    the rule's start (the related edge, or the data edge through the open latch) on, so a runt
    before the full change fails too.
    """
    if not measure.final_value_ok(output, new * context.vdd, context.vdd):
        return False, None
    first = min(t_related, t_constrained)
    if outcome == "steady" or outcome == "level" and old == new:
        return measure.stays_near(time_axis, output, old * context.vdd, context.vdd, first), None
    edge = stimuli.rail(new)
    level = context.level("output", edge)
    start = {"edge": t_related, "transparent": t_constrained, "level": first}[outcome]
    try:
        t_output = measure.crossing(time_axis, output, level, edge, start)
    except measure.MeasureError:
        return False, None
    delay = t_output - start
    if reference is not None and delay > LATE * reference:
        return False, delay
    if (from_start or outcome in ("edge", "transparent")) and not measure.no_retreat(time_axis, output, edge,
                                                                                       context.vdd, start):
        return False, delay
    return measure.no_reversal(time_axis, output, edge, level, context.vdd, start), delay


def run_constraint(context, position, lines=()):
    """One constraint table: bisection on the kit's grid, its probes, then the lines of each round given."""
    cell = get_cell(context.cell)
    constraint = cell.constraints[position]
    slews = list(context.constraint_slews)
    trials = Trials(context, constraint)
    references = {}
    points = []
    side = "early" if "setup" in constraint.timing_type or "recovery" in constraint.timing_type else "late"

    def reference(constrained_slew, related_slew):
        if constraint.outcome in ("steady", "level"):
            return None
        # edge delays follow the related slew, transparent ones the constrained slew
        key = related_slew if constraint.outcome == "edge" else constrained_slew
        if key not in references:
            pair = (slews[0], key) if constraint.outcome == "edge" else (key, slews[0])
            references[key] = trials.reference(*pair)
        return references[key]

    def passes(point, skew):
        return trials.passes(skew, *point, reference(*point))

    search = searcher(points, passes,
                      lambda point: stimuli.search_bound(context.ramp(point[0]), context.ramp(point[1])))

    try:
        # KIT GRID
        carry = None
        if away(context):
            grid, carry = nominal_grid(context, constraint.key, [slews, slews], search)
        else:
            grid = kit_grid(slews, search, side)

        # PROBES AND LINES
        refinement, counter = searched_refinement(grid, search, passes, trials.session,
                                                  corner_caps(context, constraint.key,
                                                              (cap(context, "constraint_slew"),) * 2),
                                                  f"{cell.name} {constraint.key}", carry)
        refinement.probe()
        for granted in lines:
            refinement.add(granted)
    finally:
        trials.close()
    entry = table_entry(constraint.table, ["constrained_pin_transition", "related_pin_transition"], grid.axes,
                        grid.table())
    return {"constraint": position, "table": entry, "points": points, "refinement": refinement_record(refinement),
            "probe_transients": counter.transients, "references": len(references),
            "stats": session_stats(trials.session)}


def nominal_grid(context, table, kit_axes, search):
    """(grid, carry) of a table away from the nominal: the kit's grid, each point seeded from the nominal.

    carry(grid, point) is the nominal's value at a point of a new line, moved by the corner's
    difference from the nominal interpolated between the line's two neighbours, or None where
    the nominal has no value there.
    """
    axes, nominal = nominal_table(context, table)
    if len(axes) == 1:
        known = {(x,): value for x, value in zip(axes[0], nominal)}
    else:
        known = {(x, y): nominal[i][j] for i, x in enumerate(axes[0]) for j, y in enumerate(axes[1])}
    # a pulse table is one column of a constraint table
    rows, columns = list(kit_axes[0]), list(kit_axes[1]) if len(kit_axes) == 2 else [0.0]
    values = [[math.nan] * len(columns) for _ in rows]
    differences = [[math.nan] * len(columns) for _ in rows]
    found = {}
    for i, row in enumerate(rows):
        for j, column in enumerate(columns):
            point = (row, column)[:len(kit_axes)]
            if point not in known:
                raise SearchError(f"{context.cell} {table}: no nominal value at ({point_text(point)}) "
                                  f"to seed {context.corner} from")
            seed, kind, predictions = seed_at_corner(values, differences, i, j, rows, columns, known[point],
                                                     context.ratio)
            values[i][j] = found[point] = search(point, seed, first_step(predictions), kind)
            differences[i][j] = values[i][j] - known[point]

    def carry(grid, point):
        if point not in known:
            return None
        off = [axis for axis, coordinate in enumerate(point) if coordinate not in grid.axes[axis]]
        if len(off) != 1:
            return None
        axis = off[0]
        low = max(value for value in grid.axes[axis] if value < point[axis])
        high = min(value for value in grid.axes[axis] if value > point[axis])
        ends = [moved(point, axis, end) for end in (low, high)]
        if any(end not in known or end not in grid.values for end in ends):
            return None
        share = (point[axis] - low) / (high - low)
        low_shift, high_shift = (grid.values[end] - known[end] for end in ends)
        return known[point] + low_shift + (high_shift - low_shift) * share

    return Grid([list(axis) for axis in kit_axes], found), carry


def kit_grid(slews, search, side):
    """A constraint table solved on the kit's grid, seeded from its solved neighbours."""
    values = [[math.nan] * len(slews) for _ in slews]
    slope_miss = STEP_MAX
    for i, constrained_slew in enumerate(slews):
        for j, related_slew in enumerate(slews):
            seed, kind, predictions = seed_from(values, i, j, slews, slews, SEED_SLOPES[side])
            if predictions:
                step = first_step(predictions)
            elif kind == "slope":
                step = min(max(1.5 * slope_miss, STEP_MIN), STEP_MAX)
            else:
                seed, step = 0.0, FIRST_STEP
            values[i][j] = search((constrained_slew, related_slew), seed, step, kind)
            if kind == "slope":
                slope_miss = abs(values[i][j] - seed)
    return Grid([slews, slews], {(x, y): values[i][j] for i, x in enumerate(slews) for j, y in enumerate(slews)})


def searcher(points, passes, bound_of):
    """search(point, seed, step, kind): the least passing value at a point, with its record in points."""
    def search(point, seed, step, kind):
        result = solve(lambda value: passes(point, value), seed, step, bound_of(point))
        points.append({"point": list(point), "value": result.value, "bracket": list(result.bracket),
                       "iterations": result.iterations, "trials": len(result.trials), "seed": seed,
                       "seed_kind": kind, "step": step})
        return result.value
    return search


def searched_refinement(grid, search, passes, session, caps, name, carry=None):
    """(refinement, probe counter) of a table solved by bisection, in half the 8 ps bound.

    A centre is probed by two trials at the interpolated value plus and minus half the bound,
    and searched only where the probe misses, so its reason gives the error. Midpoints and new
    lines are searched, seeded by the interpolations. Away from the nominal, a point of a line
    that the nominal has is seeded by carry (the nominal moved by the corner's difference), with
    a first step as wide as it and the interpolation disagree.
    """
    half = CONSTRAINT_HALF_BOUND
    probe = interval_probe(passes, half)
    counter = CountedProbe(session, probe)

    def centre(point, predicted):
        if counter(point, predicted):
            return None, 0.0
        measured = search(point, predicted, half, "centre")
        return measured, abs(measured - predicted) / half

    def solve(point, guesses):
        carried = carry(grid, point) if carry else None
        if carried is None:
            return search(point, guesses[0], first_step(guesses), "line")
        return search(point, carried, first_step([carried, guesses[0]]), "carried")

    refinement = Refinement(grid, solve,
                            centre, lambda measured, predicted: abs(measured - predicted) / half, caps, name)
    return refinement, counter


class CountedProbe:
    """A probe that counts the transients it runs."""

    def __init__(self, session, probe):
        self.session, self.probe, self.transients = session, probe, 0

    def __call__(self, point, predicted):
        before = self.session.transients + self.session.cached
        try:
            return self.probe(point, predicted)
        finally:
            self.transients += self.session.transients + self.session.cached - before


def search_record(output):
    """Trials per solved point and the probes of one refined table, for the run record."""
    summary = output["refinement"]
    record = {"probe_transients": output.get("probe_transients", summary["probes"]),
              "probes": summary["probes"], "midpoints": summary["midpoints"],
              "probes_without_line": len(summary["held"]), "lines": summary["lines"],
              "missing": [{key: entry[key] for key in ("point", "misses", "at_caps")} for entry in summary["missing"]]}
    if "points" in output:
        points = output["points"]
        record = {"points": len(points),
                  "mean_trials_per_point": round(sum(point["trials"] for point in points) / len(points), 2),
                  **record}
    else:
        # the held probes themselves stand in build/char/<corner>/<cell>.search.json
        record["largest_probe_miss_without_line"] = max(summary["held_misses"], default=0.0)
    if "copies" in output:
        record["copies"] = output["copies"]
    return record


def session_stats(session):
    return {"transients": session.transients, "operating_points": session.operating_points,
            "cached": session.cached, "cpu_seconds": session.cpu_seconds}


def merge_stats(stats):
    return {key: sum(item[key] for item in stats)
            for key in ("transients", "operating_points", "cached", "cpu_seconds")}


# ONE RUN

def jobs_for(context):
    cell = get_cell(context.cell)
    prefix = f"{context.cell}/{context.corner}"
    jobs = [(f"{prefix}/capacitance", run_capacitance, (context,))]
    for related_pin in dict.fromkeys(arc.related_pin for arc in cell.delay_arcs):
        for row in range(len(context.delay_slews)):
            jobs.append((f"{prefix}/delay_{related_pin}/{row}", run_delays, (context, related_pin, [row])))
    for position, constraint in enumerate(cell.constraints):
        jobs.append((f"{prefix}/{constraint.key}", run_constraint, (context, position)))
    for pin in cell.passive:
        jobs.append((f"{prefix}/passive_{pin}", run_passive, (context, pin)))
    jobs.append((f"{prefix}/leakage", run_leakage, (context,)))
    for position, (pin, table, *_) in enumerate(cell.pulses):
        jobs.append((f"{prefix}/pulse_{pin}_{table}", run_pulse, (context, position)))
    return jobs


def refinement_jobs(context, outputs, names=None):
    """Jobs that probe the measured tables between their grid points, once the grid is done."""
    cell = get_cell(context.cell)
    prefix = f"{context.cell}/{context.corner}"
    jobs = []
    for related_pin in dict.fromkeys(arc.related_pin for arc in cell.delay_arcs):
        if names is not None and f"delay_{related_pin}" not in names:
            continue
        parts = [output for name, output in outputs.items() if name.startswith(f"{prefix}/delay_{related_pin}/")]
        jobs.append((f"{prefix}/refine_delay_{related_pin}", run_delay_refinement, (context, related_pin, parts)))
    for pin in cell.passive:
        if names is not None and f"passive_{pin}" not in names:
            continue
        jobs.append((f"{prefix}/refine_passive_{pin}", run_passive_refinement,
                     (context, pin, outputs[f"{prefix}/passive_{pin}"])))
    return jobs


def assemble(plan, context, outputs, run_id, command, names=None):
    """The per-cell results file that the Liberty writer reads.

    With names, only the pieces of those tables are assembled, and pins and leakage only where
    capacitance and leakage are named; splice_results puts them into a base library.
    """
    cell = get_cell(context.cell)
    prefix = f"{context.cell}/{context.corner}"

    def wanted(name):
        return names is None or name in names

    pins = []
    if wanted("capacitance"):
        capacitance = {pin["name"]: pin for pin in outputs[f"{prefix}/capacitance"]["pins"]}
        for pin in cell.pins:
            if pin.direction == "input":
                entry = {"name": pin.name, "direction": "input", "clock": pin.clock,
                         "rise_capacitance": capacitance[pin.name]["rise_capacitance"],
                         "fall_capacitance": capacitance[pin.name]["fall_capacitance"]}
            elif pin.direction == "internal":
                entry = {"name": pin.name, "direction": "internal", "internal_node": pin.name}
            elif pin.state_function:
                entry = {"name": pin.name, "direction": "output", "state_function": pin.state_function}
            else:
                entry = {"name": pin.name, "direction": "output", "function": pin.function}
            for role in ("clock", "enable", "test", "out"):
                if cell.clock_gating.get(role) == pin.name:
                    entry[f"clock_gate_{role}_pin"] = True
            pins.append(entry)
    arcs = []
    internal_power = []
    for related_pin in dict.fromkeys(arc.related_pin for arc in cell.delay_arcs):
        if not wanted(f"delay_{related_pin}"):
            continue
        refined = outputs[f"{prefix}/refine_delay_{related_pin}"]
        if "left_out" in refined:
            continue
        timing, power = delay_arcs(context, related_pin, refined)
        arcs += timing
        internal_power += power
    passive_pins = [pin for pin in cell.passive if wanted(f"passive_{pin}")
                    and "left_out" not in outputs[f"{prefix}/refine_passive_{pin}"]]
    internal_power += passive_groups(context, {pin: outputs[f"{prefix}/refine_passive_{pin}"] for pin in passive_pins},
                                     {pin: outputs[f"{prefix}/passive_{pin}"] for pin in passive_pins})
    grouped = {}
    for position, constraint in enumerate(cell.constraints):
        if not wanted(constraint.key):
            continue
        table = outputs[f"{prefix}/{constraint.key}"]["table"]
        if table is None:
            continue
        key = (constraint.pin, constraint.related_pin, constraint.timing_type)
        grouped.setdefault(key, []).append(table)
    for (pin, related_pin, timing_type), tables in grouped.items():
        arcs.append({"pin": pin, "related_pin": related_pin, "timing_type": timing_type,
                     "timing_sense": None, "when": None, "tables": tables})
    pulses = {}
    for pin, table, *_ in cell.pulses:
        if not wanted(f"pulse_{pin}_{table}"):
            continue
        arc = outputs[f"{prefix}/pulse_{pin}_{table}"]["arc"]
        if arc is None:
            continue
        pulses.setdefault(pin, dict(arc, tables=[]))["tables"] += arc["tables"]
    arcs += list(pulses.values())
    results = {
        "format": "plovt-cell-results-1",
        "cell": cell.name,
        "corner": context.corner,
        "run_id": run_id,
        "command": command,
        "comment": "model extrapolation" if plan.extrapolated(context.corner) else None,
        "area_um2": kits.cell_area(kits.get_kit(plan.kit), cell.name),
        "group": cell.group,
        "pins": pins,
        "arcs": arcs,
        "internal_power": internal_power,
    }
    if cell.clock_gating:
        results["clock_gating_integrated_cell"] = cell.clock_gating["cell"]
    if wanted("leakage"):
        leakage = outputs[f"{prefix}/leakage"]["leakage"]
        results["leakage"] = leakage
        results["cell_leakage_power"] = sum(entry["value"] for entry in leakage) / len(leakage)
    return results


# BYTES

class Ledger:
    """The bytes of one cell's file: lines given out with what they cost, and lines refused."""

    def __init__(self):
        self.lines = []  # {"table", "axis", "position", "bytes", "widest", "round"}
        self.refused = {}  # (job, axis, position) -> {"bytes", "left"}
        self.base = None  # real text before the first line was given
        self.text = None  # real text when the last lines were given
        self.unsolved = []  # lines given and not yet solved

    def solved(self, text):
        """Puts the real text that the last lines given added, now solved, in place of their widest text.

        The lines of one round are solved together, so their real bytes are shared out in
        proportion to their widest text.
        """
        if not self.unsolved:
            return
        growth = text - self.text
        widest = sum(line["widest"] for line in self.unsolved)
        if not 0 <= growth <= widest:
            raise RuntimeError(f"the lines of round {self.unsolved[0]['round']} added {growth} bytes, "
                               f"where their widest text is {widest}")
        shared = 0
        for line in self.unsolved[:-1]:
            line["bytes"] = growth * line["widest"] // widest
            shared += line["bytes"]
        self.unsolved[-1]["bytes"] = growth - shared
        self.unsolved = []


def text_bytes(results, header):
    return len(library_text(results, header).encode())


def reserve_bytes(results):
    """Room kept for the slower corners: one more character (a digit or a sign) on every number written."""
    count = len(results.get("leakage", [])) + ("cell_leakage_power" in results)
    for entry in results["arcs"] + results.get("internal_power", []):
        for table in entry["tables"]:
            count += int(np.asarray(table["values"], dtype=float).size)
    return count


def insert_widest(table, axis, position, header):
    """Adds a line at position to a table entry, its values at the widest text of the table's quantity."""
    kind = table_kind(table["name"], table["variables"])
    value = widest_value(table_quantity(kind), header, signed=kind not in UNSIGNED_KINDS)
    index = [list(points) for points in table["index"]]
    place = bisect.bisect(index[axis], position)
    index[axis].insert(place, position)
    values = table["values"]
    if len(index) == 1:
        values.insert(place, value)
    elif axis == 0:
        values.insert(place, [value] * len(index[1]))
    else:
        for row in values:
            row.insert(place, value)
    table["index"] = index


def with_line(results, cell, job, axis, position, header):
    """A copy of the results with a widest line at position on axis of every table the job builds."""
    timing, power = slice_claims(cell, [piece(job)])
    trial = copy.deepcopy(results)
    found = 0
    for arc in trial["arcs"]:
        for table in arc["tables"]:
            if timing(arc, table["name"]):
                insert_widest(table, axis, position, header)
                found += 1
    for group in trial.get("internal_power", []):
        for table in group["tables"]:
            if power(group, table["name"]):
                insert_widest(table, axis, position, header)
                found += 1
    if not found:
        raise RuntimeError(f"{job}: no written table takes the line at {position:.4g} on axis {axis}")
    return trial


def allocate(results, cell, header, requests, caps_left, ledger, round_number, limit=MAX_CELL_BYTES, reserve=True,
             others=()):
    """{job: [(axis, position)]}: the lines given out this round, worst miss per byte first.

    requests holds (job, axis, position, miss) with the miss in half bounds; caps_left maps
    (job, axis) to the lines that axis may still take. A line is given where the cell's text,
    the real text of the solved tables with the widest text of the lines given so far, stays
    at or under the limit less the reserve. A line refused for bytes is kept in the ledger with
    what it needed. Without reserve, every output corner is in the run and its text is measured.
    others holds (results, header) of the cell at the other corners of the run, which take every
    line too; the text counted is the longest of the corners'.
    """
    reserved = reserve_bytes if reserve else (lambda results: 0)
    corners = [(results, header), *others]

    def longest(trials):
        return max(text_bytes(trial, corner_header) for trial, (_, corner_header) in zip(trials, corners))

    def lined(trials, job, axis, position):
        return [with_line(trial, cell, job, axis, position, corner_header)
                for trial, (_, corner_header) in zip(trials, corners)]

    working = [corner_results for corner_results, _ in corners]
    spent = longest(working)
    if ledger.base is None:
        ledger.base = spent
    ledger.solved(spent)
    priced = []
    for job, axis, position, miss in requests:
        added = longest(lined(working, job, axis, position)) - spent
        if added <= 0:
            raise RuntimeError(f"{job}: a line at {position:.4g} on axis {axis} adds {added} bytes")
        priced.append((-miss / added, job, axis, position, miss, added))
    priced.sort()
    given = {}
    left = dict(caps_left)
    text, reserve = spent, reserved(results)
    for _, job, axis, position, miss, _ in priced:
        if left.get((job, axis), 0) <= 0:
            continue
        trial = lined(working, job, axis, position)
        trial_text, trial_reserve = longest(trial), reserved(trial[0])
        if trial_text + trial_reserve > limit:
            # what the line needs counts its reserve too, as the bytes left do
            ledger.refused[(job, axis, position)] = {"bytes": trial_text + trial_reserve - text - reserve,
                                                     "left": limit - text - reserve}
            continue
        # a second line of one table in a round costs more than its price, where it crosses the first
        line = {"table": piece(job), "axis": axis, "position": position, "bytes": trial_text - text,
                "widest": trial_text - text, "miss": round(miss, 4), "round": round_number}
        ledger.lines.append(line)
        ledger.unsolved.append(line)
        working, text, reserve = trial, trial_text, trial_reserve
        left[(job, axis)] -= 1
        given.setdefault(job, []).append((axis, position))
        ledger.refused.pop((job, axis, position), None)
    ledger.text = spent
    return given


def why_missing(job, entry, ledger):
    if entry["at_caps"]:
        return "with every axis at its cap"
    refused = ledger.refused.get((job, *entry["line"])) if entry.get("line") else None
    if refused is None:
        raise RuntimeError(f"{job}: a cell at {entry['point']} still misses, neither at its caps nor refused")
    return f"when the cell's bytes ran out (its line needs {refused['bytes']} bytes, {refused['left']} are left)"


def point_text(point):
    return ", ".join(f"{value:.4g}" for value in point)


def searched_reason(name, entry, why):
    """Why a table solved by bisection is left out, in ps."""
    half = CONSTRAINT_HALF_BOUND / PS
    centre, midpoints = entry["centre"][0], [midpoint[0] for midpoint in entry["midpoints"]]
    if entry["measured"] is not None and centre >= sum(midpoints):
        return (f"{name}: at ({point_text(entry['point'])}) the table gives {entry['predicted'][0] / PS:.1f} ps "
                f"and the cell needs {entry['measured'][0] / PS:.1f} ps, past half the bound {why}")
    return (f"{name}: the axis midpoints of the cell centred at ({point_text(entry['point'])}) miss by "
            f"{midpoints[0] * half:.1f} and {midpoints[1] * half:.1f} ps, together past half the bound {why}")


def measured_reason(name, entry, position, why):
    """Why one table of a measured grid is left out."""
    centre = entry["centre"][position]
    midpoints = [midpoint[position] for midpoint in entry["midpoints"]]
    if centre >= sum(midpoints):
        predicted, measured = entry["predicted"][position], entry["measured"][position]
        return (f"{name} at ({point_text(entry['point'])}) gives {predicted:.4g} against {measured:.4g} measured "
                f"({100 * (predicted - measured) / abs(measured):+.1f}%), past half the bound {why}")
    return (f"{name}: the axis midpoints of the cell centred at ({point_text(entry['point'])}) miss by "
            f"{midpoints[0] / 2:.1%} and {midpoints[1] / 2:.1%} of the bound, together past half of it {why}")


def settle(job, output, ledger, asked_as=None):
    """Leaves out each table of a refined job that still misses, with its reason.

    asked_as names the job under which the cell's ledger holds its refusals (the job at the
    first corner of the run, where the lines of every corner were priced).
    """
    missing = output["refinement"]["missing"]
    if not missing:
        return
    cell = job.split("/")[0]
    asked_as = asked_as or job
    if "points" in output:
        worst = max(missing, key=lambda entry: max(entry["misses"]))
        output["left_out"] = searched_reason(f"{cell} {piece(job)}", worst, why_missing(asked_as, worst, ledger))
        output["table" if "table" in output else "arc"] = None
        return
    keys = output["keys"]
    left_out = {}
    for position, key in enumerate(keys):
        failing = [entry for entry in missing if entry["misses"][position] > 1]
        if not failing:
            continue
        worst = max(failing, key=lambda entry: entry["misses"][position])
        name = " ".join(str(part) for part in key if part != "")
        left_out[tuple(key)] = measured_reason(name, worst, position, why_missing(asked_as, worst, ledger))
    # copies and census-dropped conditions are never judged, so a grid is left out whole when
    # every other table misses
    if len(left_out) == len(keys) - output.get("unjudged", len(output.get("copies", {}))):
        output["left_out"] = f"{cell} {piece(job)}: every table misses; " + "; ".join(left_out.values())
        output["axes"] = output["values"] = None
    elif left_out:
        output["left_out_tables"] = [[list(key), reason] for key, reason in left_out.items()]


# TABLE SLICE

class SliceError(Exception):
    pass


def piece(job_name):
    """Table name of a job, as --tables and the pending list give it (delay_CLK for .../refine_delay_CLK)."""
    return job_name.split("/")[2].removeprefix("refine_")


def table_piece(key, conditions=None):
    """Name of one table of a shared grid in a miss row: Q.SCE.rise_transition, or a passive condition and edge."""
    if isinstance(key[0], str):
        pin, _, when_text, name = key
        return ".".join(part for part in (pin, when_text, name) if part)
    state, edge = key
    state = tuple(tuple(pair) for pair in state)
    return f"{(conditions or {}).get(state) or when(dict(state))}.{edge}_power"


def slice_names(context):
    return list(dict.fromkeys(piece(name) for name, *_ in jobs_for(context)))


def check_slice(context, names):
    known = slice_names(context)
    if not names:
        raise SliceError("--tables names no table")
    for name in names:
        if not name:
            raise SliceError("--tables has an empty name")
        if names.count(name) > 1:
            raise SliceError(f"table {name} is named twice")
        if name not in known:
            raise SliceError(f"{context.cell} has no table {name}, only {', '.join(known)}")


def open_base(plan, context, lib_dir):
    """(path, results) of the cell's library in lib_dir, which a slice starts from."""
    path = Path(lib_dir) / context.corner / f"{context.cell}.lib"
    if not path.is_file():
        raise SliceError(f"{path}: no library of {context.cell} to start the slice from")
    try:
        base = read_results(path, context.cell)
        written = library_text(base, plan.header(context.corner), str(path)).splitlines()
        lines = path.read_text().splitlines()
    except (LibertyError, OSError) as error:
        raise SliceError(f"{path}: cannot start a slice from it: {error}") from error
    if "slice" in base:
        # its first line can name one base run only, so a slice of a slice would lose where tables came from
        raise SliceError(f"{path}: is itself a slice (run {base['run_id']}, from run {base['slice']['base_run_id']}); "
                         "rebuild the cell whole before slicing it again")

    # Kept tables are written again from the figures read back, so the base must come out line for line
    for number, (ours, theirs) in enumerate(zip(written + [None], lines + [None]), start=1):
        if number > 1 and ours != theirs:
            raise SliceError(f"{path}: line {number} is not what plovt writes for it: {theirs!r}")

    # Cell fields this run would write
    cell = get_cell(context.cell)
    described = assemble(plan, context, {}, base["run_id"], base["command"], names=())
    if f"{described['area_um2']:.10g}" != f"{base['area_um2']:.10g}":
        raise SliceError(f"{path}: area {base['area_um2']} against {described['area_um2']} in the kit")
    if described["comment"] != base["comment"]:
        raise SliceError(f"{path}: comment {base['comment']!r}, this run writes {described['comment']!r}")
    if described["group"] != base["group"]:
        raise SliceError(f"{path}: the {base['group']['kind']} group is not the one of the cell description")
    def pin_kind(name, direction, clock, function, state_function, node):
        return name, direction, {"input": clock, "internal": node}.get(direction, function or state_function)

    pins = [pin_kind(pin.name, pin.direction, pin.clock, pin.function, pin.state_function, pin.name)
            for pin in cell.pins]
    found = [pin_kind(pin["name"], pin["direction"], pin.get("clock"), pin.get("function"), pin.get("state_function"),
                      pin.get("internal_node")) for pin in base["pins"]]
    if pins != found:
        raise SliceError(f"{path}: pins {found} are not those of the cell description {pins}")

    # Output tables on the cell's loads, so that no rebuilt table stands beside kept ones of another range
    tables = [(arc["pin"], arc["related_pin"], table) for arc in base["arcs"] if arc["timing_type"] in DELAY_TYPES
              for table in arc["tables"]]
    tables += [(entry["pin"], entry["related_pin"], table) for entry in base.get("internal_power", [])
               if entry["related_pin"] is not None for table in entry["tables"]]
    for pin, related_pin, table in tables:
        if not all(any(math.isclose(load, point, rel_tol=1e-9) for point in table["index"][1])
                   for load in context.delay_loads):
            raise SliceError(f"{path}: {pin} from {related_pin} {table['name']} is not on the cell's loads; "
                             "rebuild the cell whole")
    return path, base


def slice_claims(cell, names):
    """(timing, power): whether a table of a timing or internal_power group is one the named tables rebuild."""
    claimed = {(constraint.pin, constraint.related_pin, constraint.timing_type, constraint.table)
               for constraint in cell.constraints if constraint.key in names}
    claimed |= {(pin, pin, PULSE_TYPE, table) for pin, table, *_ in cell.pulses if f"pulse_{pin}_{table}" in names}
    delays = {arc.related_pin for arc in cell.delay_arcs if f"delay_{arc.related_pin}" in names}
    passive = {pin for pin in cell.passive if f"passive_{pin}" in names}

    def timing(arc, table):
        if arc["timing_type"] in DELAY_TYPES:
            return arc["related_pin"] in delays
        return arc["when"] is None and (arc["pin"], arc["related_pin"], arc["timing_type"], table) in claimed

    def power(group, table):
        if group["related_pin"] is None:
            return group["pin"] in passive
        return group["related_pin"] in delays

    return timing, power


def sliced_results(context, base_path, base, fresh, names):
    """The base with the named tables replaced by the fresh pieces of this run."""
    timing, power = slice_claims(get_cell(context.cell), names)
    results = splice_results(base, fresh, timing, power, "capacitance" in names, "leakage" in names)
    results.update(run_id=fresh["run_id"], command=fresh["command"],
                   slice={"tables": list(names), "base": str(base_path), "base_run_id": base["run_id"]})
    return results


# CORNERS AND THE PLAN INDEX

INDEX_FORMAT = "plovt-index-1"


@dataclass
class Index:
    """One cell's lines of every table for the whole plan, by round, with the corners that asked for each."""
    rounds: dict  # table: [[(axis, position), ...] per round]
    asked: dict  # table: [[corners of each line] per round]
    left_out: dict  # table: {"job": reason or None, "tables": [[key, reason], ...]}, decided over every corner


def refined_functions():
    return (run_constraint, run_pulse, run_delay_refinement, run_passive_refinement)


def joined_corners(plan, cells, corners, build_dir, lib_dir, tables=None):
    """The corners a run builds: the nominal first, with every output corner built before.

    A corner away from the nominal is seeded from the nominal's tables, and a line that any
    corner asks for joins every table's one index, so the nominal and every corner with a
    library or results of these cells are solved again (from the cache) with the ones named.
    """
    if tables is not None:
        if list(corners) != [plan.nominal]:
            raise SliceError(f"a table slice is of the nominal corner {plan.nominal}, because every other "
                             f"corner is seeded from the nominal's tables")
        return list(corners)
    built = [corner for corner in plan.output_corners()
             if any((Path(build_dir) / "char" / corner / f"{cell}.json").exists()
                    or (Path(lib_dir) / corner / f"{cell}.lib").exists() for cell in cells)]
    wanted = set(corners) | set(built)
    if wanted != {plan.nominal}:
        wanted.add(plan.nominal)
    joined = [corner for corner in plan.output_corners() if corner in wanted]
    added = [corner for corner in joined if corner not in corners]
    if added:
        print(f"plovt: {', '.join(added)} joined the run, because every output corner keeps one index "
              f"per table", file=sys.stderr, flush=True)
    return joined


def kept_out_at_nominal(plan, cells, build_dir):
    """Cells kept out at the nominal by a run of the nominal alone; no other corner runs them.

    A cell with results at another corner in the folder is run again, because a table left out
    there is left out at the nominal too.
    """
    found = set()
    for cell in cells:
        path = Path(build_dir) / "char" / plan.nominal / f"{cell}.json"
        others = [corner for corner in plan.output_corners() if corner != plan.nominal
                  and (Path(build_dir) / "char" / corner / f"{cell}.json").exists()]
        if not path.exists() or others:
            continue
        try:
            missing = missing_timing(get_cell(cell), json.loads(path.read_text()))
        except (ValueError, KeyError, TypeError) as error:
            raise SliceError(f"{path}: garbled results ({error})") from None
        if missing:
            found.add(cell)
    if found:
        print(f"plovt: {', '.join(sorted(found))} kept out at {plan.nominal}, so no other corner runs it",
              file=sys.stderr, flush=True)
    return found


def timing_pin(cell):
    """The pin whose edge starts the clock-to-output delays: clock, enable or the gate's clock."""
    if cell.kind == "clock_gate":
        return cell.clock_gating["clock"]
    if cell.kind == "latch":
        return asserted(cell, "enable")[0]
    return stimuli.clock_pin(cell)


def ratio_job_names(context):
    cell = get_cell(context.cell)
    return {f"{context.cell}/{context.corner}/delay_{timing_pin(cell)}/0"}


def delay_ratio(cell, corner_row, nominal_row):
    """Mean ratio of the corner's cell_rise and cell_fall to the nominal's at the first slew and load."""
    ratios = []
    for key, value in sorted(nominal_row["measured"].items()):
        if key[3].startswith("cell_") and key[4:] == (0, 0):
            if key not in corner_row["measured"]:
                raise SearchError(f"{cell}: {key[0]} {key[3]} was measured at the nominal and not at the corner")
            ratios.append(corner_row["measured"][key] / value)
    if not ratios:
        raise SearchError(f"{cell}: no clock-to-output delay to scale the nominal's tables by")
    return sum(ratios) / len(ratios)


def seeded_context(context, nominal, outputs):
    """The context of a corner away from the nominal, with its ratio and the nominal's searched tables."""
    cell = get_cell(context.cell)
    row = f"delay_{timing_pin(cell)}/0"
    ratio = delay_ratio(cell.name, outputs[f"{context.cell}/{context.corner}/{row}"],
                        outputs[f"{context.cell}/{nominal}/{row}"])
    found = []
    for constraint in cell.constraints:
        output = outputs.get(f"{context.cell}/{nominal}/{constraint.key}")
        if output is not None and output["table"] is not None:
            table = output["table"]
            found.append((constraint.key, tuple(map(tuple, table["index"])), tuple(map(tuple, table["values"]))))
    for pin, table_name, *_ in cell.pulses:
        name = f"pulse_{pin}_{table_name}"
        output = outputs.get(f"{context.cell}/{nominal}/{name}")
        if output is not None and output["arc"] is not None:
            table = output["arc"]["tables"][0]
            found.append((name, tuple(map(tuple, table["index"])), tuple(table["values"])))
    return dataclasses.replace(context, ratio=ratio, nominal=tuple(found))


def own_lines(rounds, asked, corner, axes, own=True):
    """Lines per axis of one table that this corner's probes asked for (own) or that other corners alone did."""
    counts = [0] * axes
    for lines, corners in zip(rounds, asked):
        for (axis, _), asking in zip(lines, corners):
            if (corner in asking) == own:
                counts[axis] += 1
    return counts


def with_foreign(context, rounds, asked):
    """The context with, per table, the lines of the index per axis that other corners alone asked for."""
    foreign = tuple((table, tuple(own_lines(table_rounds, asked.get(table, []), context.corner, 2, own=False)))
                    for table, table_rounds in rounds.items())
    return dataclasses.replace(context, foreign=foreign)


def lead_name(name, by_cell):
    """The job's name at the first corner of its cell in the run, under which lines are priced."""
    cell, _, *rest = name.split("/")
    return "/".join([cell, by_cell[cell][0].corner, *rest])


def align_left_out(outputs, by_cell, planned=None):
    """A table left out at one corner of the run, or by the plan's index, is left out at every corner.

    Conditions of input pin power that a census left out at one corner are left out at every one
    too, so that every corner writes the same groups.
    """
    planned = planned or {}
    for cell, contexts in by_cell.items():
        lead = contexts[0].corner
        for name in [name for name in outputs if name.startswith(f"{cell}/{lead}/")]:
            found = {context.corner: outputs[name.replace(f"/{lead}/", f"/{context.corner}/", 1)]
                     for context in contexts if name.replace(f"/{lead}/", f"/{context.corner}/", 1) in outputs}
            entry = planned.get(cell, {}).get(piece(name), {}) if "refinement" in outputs[name] else {}
            reasons = [(corner, output["left_out"]) for corner, output in found.items() if "left_out" in output]
            if entry.get("job"):
                reasons.append(("the plan's index", entry["job"]))
            if reasons:
                corner, reason = reasons[0]
                for output in found.values():
                    if "left_out" not in output:
                        output["left_out"] = f"left out at {corner}: {reason}"
                        for key in ("table", "arc"):
                            if key in output:
                                output[key] = None
                        if "axes" in output:
                            output["axes"] = output["values"] = None
                continue
            tables = {tuple(key): ("the plan's index", reason) for key, reason in entry.get("tables", [])}
            for corner, output in found.items():
                for key, reason in output.get("left_out_tables", []):
                    tables.setdefault(tuple(key), (corner, reason))
            for output in found.values():
                own = {tuple(key) for key, _ in output.get("left_out_tables", [])}
                extra = [[list(key), f"left out at {corner}: {reason}"] for key, (corner, reason) in tables.items()
                         if key not in own]
                if extra:
                    output["left_out_tables"] = output.get("left_out_tables", []) + extra
            censuses = {corner: output.get("census") for corner, output in found.items() if output.get("census")}
            for corner, census in censuses.items():
                for number, condition in enumerate(census):
                    if "left_out" not in condition:
                        continue
                    for other in censuses.values():
                        if "left_out" not in other[number]:
                            other[number]["left_out"] = f"left out at {corner}: {condition['left_out']}"


def index_left_out(outputs, lead):
    """What a run at every output corner left out of one cell, for the plan's index."""
    found = {}
    prefix = f"{lead.cell}/{lead.corner}/"
    for name, output in outputs.items():
        if not name.startswith(prefix) or "refinement" not in output:
            continue
        if "left_out" in output:
            found[piece(name)] = {"job": output["left_out"], "tables": []}
        elif output.get("left_out_tables"):
            found[piece(name)] = {"job": None, "tables": output["left_out_tables"]}
    return found


def read_index(index_dir, cell, nominal):
    """The cell's Index in the plan's index folder; empty where there is none.

    A round without its asking corners was given by a run at the nominal alone.
    """
    path = Path(index_dir) / f"{cell}.json"
    if not path.exists():
        return Index({}, {}, {})
    try:
        data = json.loads(path.read_text())
        if data.get("format") != INDEX_FORMAT or data.get("cell") != cell:
            raise ValueError("not the index of this cell")
        rounds, asked = {}, {}
        for table, entries in data["tables"].items():
            rounds[table] = [[(int(axis), float(position)) for axis, position in entry["lines"]]
                             for entry in entries]
            asked[table] = [[list(corners) for corners in entry.get("asked", [[nominal]] * len(entry["lines"]))]
                            for entry in entries]
            if any(len(lines) != len(corners) for lines, corners in zip(rounds[table], asked[table])):
                raise ValueError(f"{table}: a round's lines and asking corners differ in number")
        left_out = {table: {"job": entry.get("job"), "tables": list(entry.get("tables", []))}
                    for table, entry in data.get("left_out", {}).items()}
        return Index(rounds, asked, left_out)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SliceError(f"{path}: garbled plan index ({error})") from None


def write_index(index_dir, cell, known, rounds, asked, run_id, left_out=None):
    """Writes one cell's index where this run gave lines or decided what every corner leaves out."""
    grew = any(len(lines) != len(known.rounds.get(table, [])) for table, lines in rounds.items())
    decided = left_out is not None and left_out != known.left_out
    if not grew and not decided:
        return False
    path = Path(index_dir) / f"{cell}.json"
    earlier = json.loads(path.read_text()) if path.exists() else {"tables": {}}
    entries = {}
    for table, lines in sorted(rounds.items()):
        if not lines:
            continue
        kept = earlier["tables"].get(table, [])[:len(known.rounds.get(table, []))]
        entries[table] = kept + [{"run": run_id, "lines": [list(line) for line in round_lines],
                                  "asked": corners}
                                 for round_lines, corners in zip(lines[len(kept):], asked[table][len(kept):])]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"format": INDEX_FORMAT, "generated": "by plovt characterise; do not edit",
                                "cell": cell, "tables": entries,
                                "left_out": known.left_out if left_out is None else left_out}, indent=1) + "\n")
    return True


def run_id_now():
    stamp = time.strftime("%Y%m%dT%H%M%S", time.gmtime())
    return f"{stamp}-{git_commit()[:7]}"


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + ("-dirty" if dirty else "")


def characterise(plan, cells, corners, lib_dir, build_dir, command, cache=True, run_id=None, limit=None,
                 tables=None, index_dir=None):
    """Characterises cells x corners of a plan slice; returns the run record.

    With tables, one cell at one corner is run for those tables only, and its library in lib_dir
    is written back with them replaced.
    """
    started = time.time()
    commit = git_commit()  # before this run writes its own outputs into the tree
    run_id = run_id or run_id_now()
    build_dir = Path(build_dir)
    # A fresh run still needs a cache, because every round of refinement replays a table's earlier
    # rounds from it; it starts empty and goes with the run.
    cache_dir = build_dir / "cache" if cache else build_dir / "fresh" / run_id
    if not cache and cache_dir.exists():
        shutil.rmtree(cache_dir)
    corners = joined_corners(plan, cells, corners, build_dir, lib_dir, tables)
    index_dir = Path(index_dir) if index_dir else Path(lib_dir) / "index"
    index = {cell: read_index(index_dir, cell, plan.nominal) for cell in cells}
    kept_out = kept_out_at_nominal(plan, cells, build_dir) if corners != [plan.nominal] else set()
    contexts = [make_context(plan, cell, corner, build_dir / "run", cache_dir)
                for corner in corners for cell in cells if corner == plan.nominal or cell not in kept_out]
    check_cached_budget(plan, build_dir, cells, corners)

    # Slice checks before any job runs
    if tables is not None:
        tables = list(tables)
        if len(contexts) != 1:
            raise SliceError(f"a table slice is of one cell at one corner, not {len(cells)} cells "
                             f"at {len(corners)} corners")
        check_slice(contexts[0], tables)
        base_path, base = open_base(plan, contexts[0], lib_dir)

    def chosen(job_list):
        return [job for job in job_list if tables is None or piece(job[0]) in tables]

    # every refined table starts from the rounds of the plan's index, at every corner, and each
    # line counts against the caps of the corners whose probes asked for it
    granted = {cell: {table: [list(map(list, lines)) for lines in rounds]
                      for table, rounds in found.rounds.items()} for cell, found in index.items()}
    asked = {cell: {table: [list(corners) for corners in lines] for table, lines in found.asked.items()}
             for cell, found in index.items()}
    refined = {}  # job: (function, arguments without the context and the lines)
    by_name = {}

    def placed(job_list):
        out = []
        for name, function, arguments in job_list:
            cell_name, corner = name.split("/")[:2]
            context = by_name.setdefault((cell_name, corner), arguments[0])
            if function in refined_functions():
                refined[name] = (function, tuple(arguments[1:]))
                rounds = granted[cell_name].setdefault(piece(name), [])
                arguments = (with_foreign(context, granted[cell_name], asked[cell_name]), *arguments[1:], rounds)
            out.append((name, function, arguments))
        return out

    # searches are the longest jobs, so they start first and the short ones fill the gaps
    workers = limit or pool_limit(plan.pool_limit)

    def first(job_list):
        return sorted(job_list, key=lambda job: 0 if job[1] in (run_constraint, run_pulse) else 1)

    # NOMINAL, THEN THE OTHER CORNERS SEEDED FROM IT
    nominal_contexts = [context for context in contexts if context.corner == plan.nominal]
    ratio_jobs = [job for context in contexts if context.corner != plan.nominal
                  for job in jobs_for(context) if job[0] in ratio_job_names(context)]
    jobs = chosen([job for context in nominal_contexts for job in jobs_for(context)])
    outputs = run_jobs(first(placed(jobs)) + ratio_jobs, workers)
    for position, context in enumerate(contexts):
        if context.corner != plan.nominal:
            contexts[position] = seeded_context(context, plan.nominal, outputs)
            by_name[(context.cell, context.corner)] = contexts[position]
    later_jobs = chosen([job for context in contexts if context.corner != plan.nominal for job in jobs_for(context)
                         if job[0] not in outputs])
    outputs.update(run_jobs(first(placed(later_jobs)), workers))

    def call(name):
        function, rest = refined[name]
        cell_name, corner = name.split("/")[:2]
        context = with_foreign(by_name[(cell_name, corner)], granted[cell_name], asked[cell_name])
        return name, function, (context, *rest, granted[cell_name][piece(name)])

    def prefetch(names, round_number):
        """Measures side by side the points that each named delay grid solves after its lines."""
        fetch = []
        for name in names:
            if piece(name).startswith("delay_") and name.split("/")[2].startswith("refine_"):
                context = by_name[tuple(name.split("/")[:2])]
                fetch += prefetch_jobs(context, piece(name).removeprefix("delay_"),
                                       granted[context.cell][piece(name)], round_number)
        outputs.update(run_jobs(fetch, workers))

    later = placed([job for context in contexts for job in refinement_jobs(context, outputs, tables)])
    prefetch([name for name, *_ in later], 0)
    outputs.update(run_jobs(later, workers))

    def results_of(context):
        results = assemble(plan, context, outputs, run_id, command, tables)
        if tables is not None:
            results = sliced_results(context, base_path, base, results, tables)
        return results

    # ROUNDS OF LINES
    # One index per table holds for the whole plan, so the lines that any corner asks for are
    # given at every corner of the run, priced on the longest of the corners' texts. A corner
    # away from the nominal seeds its searches of a round from the nominal's, so the nominal's
    # jobs of the round run first.
    by_cell = {}
    for context in contexts:
        by_cell.setdefault(context.cell, []).append(context)
    everywhere = {cell for cell, cell_contexts in by_cell.items()
                  if {context.corner for context in cell_contexts} == set(plan.output_corners())}
    ledgers = {cell: Ledger() for cell in by_cell}
    round_number = 0

    def corner_texts(cell_contexts):
        return [(results_of(context), plan.header(context.corner)) for context in cell_contexts]

    while True:
        round_number += 1
        given = {}
        for cell_name, cell_contexts in by_cell.items():
            lead = cell_contexts[0]
            lead_prefix = f"{cell_name}/{lead.corner}/"
            names = [name for name in refined if name.startswith(lead_prefix)]
            wanted, asking = {}, {}
            for context in cell_contexts:
                for name in names:
                    other = name.replace(lead_prefix, f"{cell_name}/{context.corner}/", 1)
                    for entry in outputs[other]["refinement"]["requests"]:
                        key = (name, entry["axis"], entry["position"])
                        wanted[key] = max(wanted.get(key, 0.0), entry["miss"])
                        asking.setdefault(key, set()).add(context.corner)
            if not wanted:
                continue
            caps_left = {}
            for name in names:
                for context in cell_contexts:
                    own = own_lines(granted[cell_name].get(piece(name), []),
                                    asked[cell_name].get(piece(name), []), context.corner, len(job_caps(lead, name)))
                    for axis, axis_cap in enumerate(job_caps(lead, name)):
                        caps_left[(name, axis, context.corner)] = axis_cap - own[axis]
            # a line counts against the caps of the corners that asked for it with room left, and an
            # axis takes no more lines in a round than the tightest of those corners allows
            requests, left = [], {}
            for (name, axis, position), miss in wanted.items():
                key = (name, axis, position)
                asking[key] = {corner for corner in asking[key] if caps_left[(name, axis, corner)] > 0}
                if not asking[key]:
                    continue
                room = min(caps_left[(name, axis, corner)] for corner in asking[key])
                left[(name, axis)] = min(left.get((name, axis), room), room)
                requests.append((name, axis, position, miss))
            if not requests:
                continue
            texts = corner_texts(cell_contexts)
            lines_of = allocate(texts[0][0], get_cell(cell_name), texts[0][1], requests, left, ledgers[cell_name],
                                round_number, reserve=cell_name not in everywhere, others=texts[1:])
            for name, lines in lines_of.items():
                table = piece(name)
                granted[cell_name].setdefault(table, []).append([list(line) for line in lines])
                asked[cell_name].setdefault(table, []).append(
                    [sorted(asking[(name, *line)]) for line in lines])
                for context in cell_contexts:
                    given[name.replace(lead_prefix, f"{cell_name}/{context.corner}/", 1)] = lines
        if not given:
            break
        print(f"plovt: round {round_number} gives {sum(len(lines) for lines in given.values())} lines "
              f"to {len(given)} tables", file=sys.stderr, flush=True)
        prefetch(list(given), round_number)
        for stage in (True, False):
            names = [name for name in given if (name.split("/")[1] == plan.nominal) == stage]
            again = run_jobs([call(name) for name in names], workers)
            for name, output in again.items():
                output["stats"] = merge_stats([outputs[name]["stats"], output["stats"]])
                outputs[name] = output
            if stage:
                for key, context in list(by_name.items()):
                    if context.corner != plan.nominal and context.ratio is not None:
                        by_name[key] = seeded_context(context, plan.nominal, outputs)
    for cell_name, cell_contexts in by_cell.items():
        ledgers[cell_name].solved(max(text_bytes(results, header) for results, header in corner_texts(cell_contexts)))
    for name in refined:
        settle(name, outputs[name], ledgers[name.split("/")[0]], lead_name(name, by_cell))
    align_left_out(outputs, by_cell, {cell: found.left_out for cell, found in index.items()
                                      if cell not in everywhere})
    left_by_plan = {cell: index_left_out(outputs, cell_contexts[0]) for cell, cell_contexts in by_cell.items()
                    if cell in everywhere}

    # a cell kept out at one corner is kept out at every corner
    keep_out = {}
    for cell_name, cell_contexts in by_cell.items():
        found = [item if len(cell_contexts) == 1 else f"{context.corner}: {item}" for context in cell_contexts
                 for item in missing_timing(get_cell(cell_name), results_of(context))]
        if not found and cell_name in kept_out and tables is None:
            found = [f"the corners away from {plan.nominal} were not run, because the cell was kept out there "
                     f"before; run it again at every corner"]
        keep_out[cell_name] = found

    record_cells = {}
    for context in contexts:
        results = results_of(context)
        results_path = build_dir / "char" / context.corner / f"{context.cell}.json"
        results_path.parent.mkdir(parents=True, exist_ok=True)
        prefix = f"{context.cell}/{context.corner}/"
        detail = {name[len(prefix):]: {key: value for key, value in output.items()
                                       if key in ("stats", "points", "refinement", "slowest_states", "leakage",
                                                  "left_out", "copies")}
                  for name, output in outputs.items() if name.startswith(prefix)}
        results_path.write_text(json.dumps(results, indent=1))
        (results_path.with_suffix(".search.json")).write_text(json.dumps(detail, indent=1))
        lib_path = Path(lib_dir) / context.corner / f"{context.cell}.lib"
        missing = keep_out[context.cell]
        if missing:
            # a cell with a check or delay table missing would time as unconstrained with no warning
            if lib_path.exists():
                lib_path.unlink()
            lib_path = build_dir / "kept_out" / context.corner / f"{context.cell}.lib"
        lib_path.parent.mkdir(parents=True, exist_ok=True)
        write_cell_library(results, plan.header(context.corner), lib_path)
        ledger = ledgers[context.cell]
        spent = text_bytes(results, plan.header(context.corner))
        reserve = 0 if context.cell in everywhere else reserve_bytes(results)
        lines = [{key: line[key] for key in ("table", "axis", "position", "bytes")} for line in ledger.lines]
        base_bytes = spent if ledger.base is None else ledger.base
        budget_path = results_path.with_suffix(".budget.json")
        if tables is not None and budget_path.exists():
            # a slice keeps the lines and base of the run whose other tables it keeps
            earlier = json.loads(budget_path.read_text())
            lines = [line for line in earlier["lines"] if line["table"] not in tables] + lines
            base_bytes = earlier["base"]
        budget = {"format": BUDGET_FORMAT, "run_id": run_id, "cell": context.cell, "corner": context.corner,
                  "limit": MAX_CELL_BYTES, "base": base_bytes, "reserve": reserve, "spent": spent,
                  "left": MAX_CELL_BYTES - reserve - spent, "lines": lines}
        budget_path.write_text(json.dumps(budget, indent=1))
        # refusals whose cell was split later, or whose table went out at its caps, no longer stand
        requested = {(lead_name(name, by_cell), *entry["line"]) for name, output in outputs.items()
                     if name.startswith(prefix) and "refinement" in output
                     for entry in output["refinement"]["missing"] if entry.get("line")}
        refused = {key: figures for key, figures in ledger.refused.items() if key in requested}
        stats = [output["stats"] for name, output in outputs.items() if name.startswith(prefix)]
        record_cells.setdefault(context.cell, {})[context.corner] = {
            "transients": sum(item["transients"] for item in stats),
            "operating_points": sum(item.get("operating_points", 0) for item in stats),
            "cached": sum(item["cached"] for item in stats),
            "cpu_seconds": round(sum(item["cpu_seconds"] for item in stats), 1),
            "refine": dict(context.refine),
            "jobs": {name[len(prefix):]: output["stats"] for name, output in outputs.items()
                     if name.startswith(prefix)},
            "searches": {name[len(prefix):]: search_record(output) for name, output in outputs.items()
                         if name.startswith(prefix) and "refinement" in output},
            "bytes": {"spent": spent, "left": MAX_CELL_BYTES - reserve - spent, "reserve": reserve,
                      "base": base_bytes, "lines": len(ledger.lines),
                      "line_bytes": sum(line["bytes"] for line in ledger.lines),
                      "refused": [{"table": piece(job), "axis": axis, "position": position, **figures}
                                  for (job, axis, position), figures in refused.items()]},
            "rounds": round_number - 1,
        }
        copies = {name: figures for output_name, output in outputs.items() if output_name.startswith(prefix)
                  for name, figures in output.get("copies", {}).items()}
        if copies:
            worst = max(copies, key=lambda name: copies[name]["share"])
            record_cells[context.cell][context.corner]["copies"] = {"largest": worst, **copies[worst], "all": copies}
        if missing:
            record_cells[context.cell][context.corner]["kept_out"] = {"library": str(lib_path), "missing": missing}
    # the plan's index goes beside the libraries, once they are written; a table slice leaves it alone
    index_written = []
    if tables is None:
        for cell_name in by_cell:
            if write_index(Path(lib_dir) / "index", cell_name, index[cell_name], granted[cell_name],
                           asked[cell_name], run_id, left_by_plan.get(cell_name)):
                index_written.append(cell_name)
    # each left-out piece is named as in signoff/pending: miss:CELL/CORNER/JOB
    left_out = [{"key": "miss:" + "/".join(name.split("/")[:2] + [piece(name)]), "reason": output["left_out"]}
                for name, output in outputs.items() if "left_out" in output]
    for name, output in outputs.items():
        head = "miss:" + "/".join(name.split("/")[:2] + [piece(name)])
        conditions = {}
        if piece(name).startswith("passive_") and name.split("/")[2].startswith("refine_"):
            cell = get_cell(name.split("/")[0])
            pin = piece(name).removeprefix("passive_")
            passive = outputs[name.replace("refine_passive_", "passive_")]
            conditions = {tuple(state.items()): condition_text(condition, cell)
                          for condition, state in zip(cell.passive[pin], passive["states"])}
        for key, reason in output.get("left_out_tables", []):
            left_out.append({"key": f"{head}.{table_piece(key, conditions)}", "reason": reason})
        for entry in output.get("census") or []:
            if "left_out" in entry:
                left_out.append({"key": f"{head}.{entry['when']}", "reason": entry["left_out"]})
    sliced = {} if tables is None else {"tables": tables, "base": str(base_path)}
    return {
        "run_id": run_id,
        "command": command,
        **sliced,
        "left_out": left_out,
        "plan": str(plan.path),
        "plan_sha256": plan.sha256,
        "commit": commit,
        "ngspice": ngspice_version(),
        "cores": cores(),
        "pool_limit": plan.pool_limit,
        "wall_seconds": round(time.time() - started, 1),
        "cpu_seconds": round(sum(cell["cpu_seconds"] for corners in record_cells.values()
                                 for cell in corners.values()), 1),
        "cells": record_cells,
        "index": {"read": str(index_dir), "written": [str(Path(lib_dir) / "index" / f"{cell}.json")
                                                      for cell in index_written]},
    }


def job_caps(context, job):
    """Line caps of each axis of the table a refined job builds."""
    name = piece(job)
    if name.startswith("delay_"):
        return cap(context, "delay_slew"), cap(context, "delay_load")
    if name.startswith("passive_"):
        return (cap(context, "delay_slew"),)
    if name.startswith("pulse_"):
        return (cap(context, "pulse_slew"),)
    return (cap(context, "constraint_slew"),) * 2


def missing_timing(cell, results):
    """Delay, transition, constraint and pulse tables of the description that the results lack."""
    written = {(arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when"), table["name"])
               for arc in results["arcs"] for table in arc["tables"]}
    wanted = [(arc.pin, arc.related_pin, arc.timing_type, arc.when, name)
              for arc in cell.delay_arcs if not arc.copy for name in table_names(arc)]
    wanted += [(item.pin, item.related_pin, item.timing_type, None, item.table) for item in cell.constraints]
    wanted += [(pin, pin, PULSE_TYPE, None, table) for pin, table, *_ in cell.pulses]
    return [" ".join(part for part in (pin, "from", related, timing_type, when and f"when {when}", name) if part)
            for pin, related, timing_type, when, name in wanted
            if (pin, related, timing_type, when, name) not in written]


# PASSIVE INPUT POWER

def window_steady(time_axis, wave, start, stop, vdd):
    """True when the wave stays within 10% of VDD of its level at start, over [start, stop]."""
    inside = (time_axis >= start) & (time_axis <= stop)
    level = np.interp(start, time_axis, wave)
    return bool(np.all(np.abs(wave[inside] - level) <= 0.1 * vdd))


def passive_deck(context, pin, states=None):
    cell = get_cell(context.cell)
    load = context.delay_loads[0]
    first = stimuli.passive(cell, pin, context.ramp(context.delay_slews[0]), load, context.fast, states)
    return Deck(f"{cell.name} {pin} passive power {context.corner}", cell, context.prelude(),
                first.stimulus.structure(), [stimuli.Instance(f"X{cell.outputs[0]}", cell.outputs[0])],
                {**first.stimulus.params(), "cload": load})


def passive_point(context, deck, session, pin, slew, name, states=None):
    """{(state, edge): energy} of the pin's passive states at one slew."""
    cell = get_cell(context.cell)
    load = context.delay_loads[0]
    sequence = stimuli.passive(cell, pin, context.ramp(slew), load, context.fast, states)
    if sequence.stimulus.structure() != deck.structure:
        raise RuntimeError(f"{deck.title}: slew {slew:.4g} s changes the deck's structure")
    raw = session.run({**sequence.stimulus.params(), "cload": load}, sequence.tstop, sequence.tmax,
                      deck.vectors(), name)
    vectors = read_vectors(raw, ["time"] + deck.vectors())
    return {(event.state, event.edge): passive_energy(context, cell, deck.instances[0], event, vectors)
            for event in sequence.events}


def passive_census(context, pin):
    """(one state per condition, census record): each condition's state of the greatest energy.

    Where a condition covers several states, all are simulated at the first slew, and they must
    agree to half the energy bound on each edge, or the condition is left out.
    """
    cell = get_cell(context.cell)
    covered = [passive_states(cell, pin, condition) for condition in cell.passive[pin]]
    if all(len(states) == 1 for states in covered):
        return [states[0] for states in covered], [], None
    everything = [state for states in covered for state in states]
    deck = passive_deck(context, pin, everything)
    with Session(deck_folder(context, f"passive_{pin}_census"), deck, Cache(context.cache)) as session:
        found = passive_point(context, deck, session, pin, context.delay_slews[0], "census", everything)
    chosen, census = [], []
    share, floor = ENERGY_HALF_BOUND
    for condition, states in zip(cell.passive[pin], covered):
        energies = [{edge: found[(tuple(state.items()), edge)] for edge in ("rise", "fall")} for state in states]
        totals = [energy["rise"] + energy["fall"] for energy in energies]
        greatest = int(np.argmax(totals))
        spread = {edge: (min(energy[edge] for energy in energies), max(energy[edge] for energy in energies))
                  for edge in ("rise", "fall")}
        apart = [edge for edge, (least, most) in spread.items() if most - least > max(share * abs(most), floor)]
        entry = {"when": condition_text(condition, cell), "states": len(states), "state": when(states[greatest]),
                 "least_fJ": {edge: round(least / 1e-15, 4) for edge, (least, _) in spread.items()},
                 "greatest_fJ": {edge: round(most / 1e-15, 4) for edge, (_, most) in spread.items()}}
        if apart:
            ranges = ", ".join(f"{edge} {entry['least_fJ'][edge]} to {entry['greatest_fJ'][edge]} fJ" for edge in apart)
            entry["left_out"] = (f"passive power of {pin} when {condition_text(condition, cell)}: its {len(states)} states "
                                 f"differ by more than half the energy bound at the first slew ({ranges})")
        census.append(entry)
        chosen.append(states[greatest])
    return chosen, census, session_stats(session)


def run_passive(context, pin):
    """Rise and fall energy of an input pin, one state per condition in which its toggling moves no output."""
    states, census, census_stats = passive_census(context, pin)
    deck = passive_deck(context, pin, states)
    measured = {}
    with Session(deck_folder(context, f"passive_{pin}"), deck, Cache(context.cache)) as session:
        for i, slew in enumerate(context.delay_slews):
            for (state, edge), energy in passive_point(context, deck, session, pin, slew, f"p{i}", states).items():
                measured[(state, edge, i)] = energy
    stats = session_stats(session) if census_stats is None else merge_stats([census_stats, session_stats(session)])
    return {"measured": measured, "states": states, "census": census, "stats": stats}


def passive_energy(context, cell, instance, event, vectors):
    time_axis = vectors["time"]
    for output in cell.outputs:
        wave = vectors[stimuli.output_node(instance, output)]
        if not window_steady(time_axis, wave, event.start, event.stop, context.vdd):
            raise measure.MeasureError(f"{cell.name} {event.pin} {event.edge} in {dict(event.state)} "
                                       f"moves {output}, so it is no passive event")
    return measure.event_energy(time_axis, vectors[f"i(v{supply(instance.name)})"], context.vdd,
                                event.start, event.stop)


def run_passive_refinement(context, pin, passive, lines=()):
    """Probes the passive power of the pin between its slews, and adds the slews of each round given."""
    cell = get_cell(context.cell)
    measured, states = passive["measured"], passive["states"]
    keys = sorted({key[:2] for key in measured})
    slews = list(context.delay_slews)
    grid = Grid([slews], {(x,): np.array([measured[key + (i,)] for key in keys]) for i, x in enumerate(slews)})
    deck = passive_deck(context, pin, states)

    def measure_at(session, point):
        found = passive_point(context, deck, session, pin, point[0], f"r{session.transients + session.cached}",
                              states)
        if sorted(found) != keys:
            raise RuntimeError(f"{deck.title}: the slew {point[0]:.4g} s measures other states than the grid")
        return np.array([found[key] for key in keys])

    # a condition that the census left out is never written, so it asks for no line
    dropped = {tuple(state.items()) for state, entry in zip(states, passive.get("census") or [])
               if "left_out" in entry}
    with Session(deck_folder(context, f"passive_{pin}_refine"), deck, Cache(context.cache)) as session:
        refinement = measured_refinement(grid, [ENERGY_HALF_BOUND] * len(keys), lambda point: measure_at(session, point),
                                         corner_caps(context, f"passive_{pin}", (cap(context, "delay_slew"),)),
                                         f"{cell.name} passive power of {pin}",
                                         [key[0] not in dropped for key in keys])
        refinement.probe()
        for granted in lines:
            refinement.add(granted)
    return measured_result(grid, keys, refinement, session_stats(session), sum(key[0] in dropped for key in keys))


def passive_groups(context, refined_by_pin, passive_by_pin):
    """Input pin power groups, one per condition, from the state that stands for it."""
    cell = get_cell(context.cell)
    groups = []
    for pin, refined in refined_by_pin.items():
        passive = passive_by_pin[pin]
        census = passive.get("census") or [{}] * len(cell.passive[pin])
        out = left_out_keys(refined)
        for condition, state, entry in zip(cell.passive[pin], passive["states"], census):
            key = tuple(state.items())
            if "left_out" in entry or any((key, edge) in out for edge in ("rise", "fall")):
                continue
            tables = []
            for edge in ("rise", "fall"):
                position = refined["keys"].index((key, edge))
                tables.append({"name": f"{edge}_power", "variables": ["input_transition_time"],
                               "index": refined["axes"], "values": [row[position] for row in refined["values"]]})
            groups.append({"pin": pin, "related_pin": None, "when": condition_text(condition, cell), "tables": tables})
    return groups


# LEAKAGE

def output_level(cell, state):
    """Level of the cell's first output in a state: Q itself, or GCLK of a clock gate."""
    return gate_output(cell, state) if cell.kind == "clock_gate" else state["Q"]


LEAKAGE_HOLD = 2e-9  # a state is held this long before its node voltages seed the operating point


def run_leakage(context):
    """Supply current times VDD at the operating point of every reachable state.

    A transient sets each state through the inputs; its node voltages at the end of the hold
    become nodesets of a DC operating point with the inputs at their levels, so the stored
    value is the one the state names.
    """
    cell = get_cell(context.cell)
    load = context.delay_loads[0]
    instance = stimuli.Instance(f"X{cell.outputs[0]}", cell.outputs[0])
    states = leakage_states(cell)
    sequence = stimuli.held_states(cell, states, load, context.fast, LEAKAGE_HOLD)
    deck = Deck(f"{cell.name} states {context.corner}", cell, context.prelude(), sequence.stimulus.structure(),
                [instance], {**sequence.stimulus.params(), "cload": load})
    stats = []
    with Session(deck_folder(context, "states"), deck, Cache(context.cache)) as session:
        raw = session.run({**sequence.stimulus.params(), "cload": load}, sequence.tstop, sequence.tmax, [],
                          "states")
    stats.append(session_stats(session))
    plot = read_raw(raw)[-1]
    time_axis = plot["time"]
    prefix = f"v({instance.name.lower()}."
    internal = [name for name, _ in plot.variables if name.lower().startswith(prefix) and "#" not in name]
    output = stimuli.output_node(instance, cell.outputs[0])
    nodes = [name[2:-1] for name in internal] + [output[2:-1]]
    vectors = [output, f"i(v{supply(instance.name)})"]
    points = []
    for state, event in zip(states, sequence.events):
        q = float(np.interp(event.start, time_axis, plot[output]))
        if abs(q - output_level(cell, state) * context.vdd) > 0.1 * context.vdd:
            raise measure.MeasureError(f"{cell.name}: state {when(state)} left Q at {q:.3g} V")
        params = {level_param(pin): state[pin] for pin in cell.inputs}
        params.update({nodeset_param(number): float(np.interp(event.start, time_axis, plot[f"v({name})"]))
                       for number, name in enumerate(nodes)})
        points.append({**params, "cload": load})
    deck = Deck(f"{cell.name} operating points {context.corner}", cell, context.prelude(), (), [instance],
                points[0], nodes=nodes)
    results = []
    with Session(deck_folder(context, "operating_points"), deck, Cache(context.cache)) as session:
        for number, (state, params) in enumerate(zip(states, points)):
            found = read_vectors(session.operating_point(params, vectors, f"state_{number}"), vectors)
            if abs(found[output][0] - output_level(cell, state) * context.vdd) > 0.1 * context.vdd:
                raise measure.MeasureError(f"{cell.name}: the operating point of {when(state)} left its state")
            current = -float(found[f"i(v{supply(instance.name)})"][0])
            if not math.isfinite(current) or current < 0:
                raise measure.MeasureError(f"{cell.name}: supply current {current:.3g} A in {when(state)}")
            results.append({"when": state_when(cell, state), "value": current * context.vdd})
    stats.append(session_stats(session))
    return {"leakage": results, "stats": merge_stats(stats)}


# MINIMUM PULSE WIDTH

PULSE_SEED = 120 * PS  # first pulse width tried at the first slew
PULSE_FIRST_STEP = 64 * PS
PULSE_SLOPE = 0.3  # width gained per second of input slew, for the second grid point's seed only


def pulse_passes(context, session, deck, cell, pin, table, output, new, width, slew):
    """A pulse works when the output makes its full change and keeps it to the end.

    A pulse that a clock gate passes through ("through" in its description) has its own rule: GCLK
    must reach within 10% of VDD of its new rail before CLK's closing edge, and afterwards return
    to its old rail with no reversal.
    """
    if width <= 0:
        return False  # no pulse moves nothing
    load = context.trial_load
    sequence = stimuli.pulse_trial(cell, pin, table, width, context.ramp(slew), load, context.fast)
    if sequence.stimulus.structure() != deck.structure:
        raise RuntimeError(f"{deck.title}: width {width / PS:.1f} ps changes the deck's structure")
    raw = session.run({**sequence.stimulus.params(), "cload": load}, sequence.tstop, sequence.tmax,
                      deck.vectors(), f"w{session.transients + session.cached}")
    vectors = read_vectors(raw, ["time"] + deck.vectors())
    wave = vectors[stimuli.output_node(deck.instances[0], output)]
    time_axis, pulse_wave = vectors["time"], vectors[f"v({pin.lower()})"]
    if sequence.windows:
        # one block per case of the gate's low pulse, each judged in its own window, and all must pass
        for (rule, block_new), (start, end), event in zip(stimuli.gate_low_rules(cell), sequence.windows,
                                                           sequence.events):
            inside = (time_axis >= start) & (time_axis <= end)
            found = (passes_through(context, time_axis[inside], pulse_wave[inside], wave[inside], event, block_new)
                     if rule == "through" else keeps_change(context, time_axis[inside], wave[inside], event, block_new))
            if not found:
                return False
        return True
    if any(entry[:2] == (pin, table) and entry[5:] == ("through",) for entry in cell.pulses):
        return passes_through(context, time_axis, pulse_wave, wave, sequence.events[0], new)
    return keeps_change(context, time_axis, wave, sequence.events[0], new)


def keeps_change(context, time_axis, output, event, new):
    """The output makes its full change to new after the event and keeps it to the end."""
    if not measure.final_value_ok(output, new * context.vdd, context.vdd):
        return False
    edge = stimuli.rail(new)
    level = context.level("output", edge)
    try:
        measure.crossing(time_axis, output, level, edge, event.start)
    except measure.MeasureError:
        return False
    return measure.no_reversal(time_axis, output, edge, level, context.vdd, event.start)


def passes_through(context, time_axis, pulse_wave, output, event, new):
    """The pass-through rule of a clock gate's pulse, judged on the pulse pin's and GCLK's waves.

    GCLK must be at its old rail when the pulse opens, reach within 10% of VDD of the new rail
    and hold it to the closing edge, and then return to the old rail with no reversal.
    """
    closing = "fall" if event.edge == "rise" else "rise"
    try:
        opened = measure.crossing(time_axis, pulse_wave, context.level("input", event.edge), event.edge, event.start)
        closed = measure.crossing(time_axis, pulse_wave, context.level("input", closing), closing, opened)
    except measure.MeasureError:
        return False
    old_level, new_level, limit = (1 - new) * context.vdd, new * context.vdd, 0.1 * context.vdd
    if abs(np.interp(opened, time_axis, output) - old_level) > limit:
        return False
    inside = (time_axis >= opened) & (time_axis <= closed)
    reached = np.flatnonzero(inside & (np.abs(output - new_level) <= limit))
    if reached.size == 0:
        return False

    # once at the new rail, GCLK holds it to the closing edge: no dip and second rise inside the pulse
    if not measure.no_retreat(time_axis, output, stimuli.rail(new), context.vdd, time_axis[reached[0]], closed):
        return False
    old = 1 - new
    if not measure.final_value_ok(output, old * context.vdd, context.vdd):
        return False
    back = stimuli.rail(old)
    try:
        return measure.no_reversal(time_axis, output, back, context.level("output", back), context.vdd, closed)
    except measure.MeasureError:
        return False


def run_pulse(context, position, lines=()):
    """One min_pulse_width table: bisection on the kit's grid, its probes, then the lines of each round given."""
    cell = get_cell(context.cell)
    pin, table, output, old, new, *_ = cell.pulses[position]
    slews = list(context.pulse_slews)
    instance = stimuli.Instance(f"X{output}", output)
    first = stimuli.pulse_trial(cell, pin, table, PULSE_SEED, context.ramp(slews[0]), context.trial_load,
                                context.fast)
    deck = Deck(f"{cell.name} {pin} pulse {table} {context.corner}", cell, context.prelude(),
                first.stimulus.structure(), [instance], {**first.stimulus.params(), "cload": context.trial_load})
    points = []

    def passes(point, width):
        return pulse_passes(context, session, deck, cell, pin, table, output, new, width, point[0])

    search = searcher(points, passes, lambda point: 2e-9 + 2 * context.ramp(point[0]))

    with Session(deck_folder(context, f"pulse_{pin}_{table}"), deck, Cache(context.cache)) as session:
        # KIT GRID
        carry = None
        if away(context):
            grid, carry = nominal_grid(context, f"pulse_{pin}_{table}", [slews], search)
        else:
            grid = pulse_grid(slews, search)

        # PROBES AND LINES
        refinement, counter = searched_refinement(grid, search, passes, session,
                                                  corner_caps(context, f"pulse_{pin}_{table}",
                                                              (cap(context, "pulse_slew"),)),
                                                  f"{cell.name} {pin} {table} min_pulse_width", carry)
        refinement.probe()
        for granted in lines:
            refinement.add(granted)
    found = {"points": points, "refinement": refinement_record(refinement), "probe_transients": counter.transients,
             "stats": session_stats(session)}
    arc = {"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width", "timing_sense": None, "when": None,
           "tables": [{"name": table, "variables": ["constrained_pin_transition"], "index": list(grid.axes),
                       "values": grid.table()}]}
    return {**found, "arc": arc}


def pulse_grid(slews, search):
    """A pulse width table solved on the kit's grid, each point seeded along the slews solved before."""
    values = []
    for i, slew in enumerate(slews):
        if i >= 2:
            guesses = [along(slews[i - 2], values[-2], slews[i - 1], values[-1], slews[i]),
                       values[-1] + (values[-1] - values[-2]) * (slews[i] - slews[i - 1])
                       / (slews[i - 1] - slews[i - 2])]
            values.append(search((slew,), guesses[0], first_step(guesses), "line"))
        elif i == 1:
            seed = values[-1] + PULSE_SLOPE * (slew - slews[0])
            values.append(search((slew,), seed, PULSE_FIRST_STEP, "slope"))
        else:
            values.append(search((slew,), PULSE_SEED, PULSE_FIRST_STEP, None))
    return Grid([slews], {(slew,): value for slew, value in zip(slews, values)})
