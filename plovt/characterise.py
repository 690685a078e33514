import json
import math
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from plovt import kit as kits
from plovt import measure, stimuli
from plovt.cells import get_cell, leakage_states, when
from plovt.deck import Deck, bench_prelude, kit_prelude, level_param, nodeset_param, supply
from plovt.pool import Cache, Session, cores, ngspice_version, pool_limit, run_jobs
from plovt.raw import read_raw, read_vectors
from plovt.search import PS, SearchError, seed_from, solve

LATE = 1.10  # an edge or transparent trial passes up to 10% above the long-skew delay
FIRST_STEP = 64 * PS  # first bracket step at a point with no solved neighbour
STEP_MIN, STEP_MAX = 2 * PS, 64 * PS  # seeded points: 1.5 times the last miss of the same kind of seed
# Seed slopes against the constrained and the related slew, for a line with one solved point. Only
# the search's cost depends on them: a slower constrained edge must come earlier for setup and
# recovery and later for hold and removal, a slower related edge the other way round.
SEED_SLOPES = {"early": (0.33, -0.25), "late": (-0.33, 0.25)}
CONSTRAINT_TOLERANCE = 4 * PS  # an inserted constraint point stays where it misses by more
DELAY_TOLERANCE = (0.025, 1 * PS)  # the same for delay and slew: half of 5% or 2 ps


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
    kit_constraint_slews: tuple  # before refinement
    pulse_slews: tuple
    fast: float  # full ramp of the first grid slew
    trial_load: float
    folder: str
    cache: str | None
    bench: tuple | None = None  # signoff's header, netlist and OSDI files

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
    thresholds = {
        "input_rise": header.input_threshold_pct_rise, "input_fall": header.input_threshold_pct_fall,
        "output_rise": header.output_threshold_pct_rise, "output_fall": header.output_threshold_pct_fall,
        "slew_lower": header.slew_lower_threshold_pct_rise, "slew_upper": header.slew_upper_threshold_pct_rise,
        "derate": header.slew_derate_from_library,
    }
    if (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) != (
            thresholds["slew_lower"], thresholds["slew_upper"]):
        raise kits.KitError(f"{corner}: rise and fall slew thresholds differ")
    refine = plan.refine
    return Context(
        cell=cell_name, corner=corner, kit=plan.kit, process=header.process,
        vdd=header.nom_voltage, temp=header.nom_temperature, thresholds=thresholds,
        delay_slews=tuple(refine_axis(slews, refine["delay_slew"])),
        delay_loads=tuple(refine_axis(loads, refine["delay_load"])),
        constraint_slews=tuple(refine_axis(constrained, refine["constraint_slew"])),
        kit_constraint_slews=tuple(constrained),
        pulse_slews=tuple(kits.pulse_grid(header)),
        fast=kits.full_ramp(header, slews[0], "rise"), trial_load=loads[0], folder=str(folder),
        cache=str(cache) if cache else None)


def refine_axis(index, counts):
    """Kit index values with counts[k] evenly spaced points inserted in interval k."""
    if len(counts) != len(index) - 1:
        raise ValueError(f"refinement has {len(counts)} intervals for an axis of {len(index)} points")
    axis = [index[0]]
    for low, high, count in zip(index, index[1:], counts):
        axis += [low + (high - low) * (k + 1) / (count + 1) for k in range(count)]
        axis.append(high)
    return axis


def drop_unneeded(axes, values, kit_axes, tolerance):
    """Removes inserted rows and columns that linear interpolation of kit neighbours meets."""
    values = np.array(values, dtype=float)
    axes = [list(axis) for axis in axes]
    for dimension in (0, 1):
        keep = []
        axis, kit_axis = axes[dimension], list(kit_axes[dimension])
        for position, x in enumerate(axis):
            if x in kit_axis:
                keep.append(position)
                continue
            high = next(k for k, value in enumerate(axis) if value > x and value in kit_axis)
            low = max(k for k, value in enumerate(axis) if value < x and value in kit_axis)
            share = (x - axis[low]) / (axis[high] - axis[low])
            line = np.take(values, low, dimension) * (1 - share) + np.take(values, high, dimension) * share
            measured = np.take(values, position, dimension)
            if np.any(np.abs(measured - line) > tolerance(measured)):
                keep.append(position)
        axes[dimension] = [axis[k] for k in keep]
        values = np.take(values, keep, dimension)
    return axes, values.tolist()


def deck_folder(context, name):
    return Path(context.folder) / context.corner / context.cell / name


# DELAY JOBS

def delay_deck(context, related_pin):
    cell = get_cell(context.cell)
    build = stimuli.DELAY_DECKS[(cell.kind, related_pin)]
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
                        measured[(arc.pin, arc.timing_type, f"cell_{edge}", i, j)] = delay
                        measured[(arc.pin, arc.timing_type, f"{edge}_transition", i, j)] = slew_out
                        measured[(arc.pin, arc.timing_type, f"{edge}_power", i, j)] = energy
                        if state:
                            counts = states.setdefault(f"{arc.pin}/{arc.timing_type}", {})
                            counts[str(state)] = counts.get(str(state), 0) + 1
    return {"measured": measured, "stats": session_stats(session), "slowest_states": states}


def grid_table(context, cell, measured, arc, name, variables):
    """One 2-D table of the arc out of the row jobs' measured entries."""
    shape = (len(context.delay_slews), len(context.delay_loads))
    values = np.array([[measured.get((arc.pin, arc.timing_type, name, i, j), np.nan) for j in range(shape[1])]
                       for i in range(shape[0])])
    if np.isnan(values).any():
        raise RuntimeError(f"{cell.name} {arc.pin} {name}: table has unmeasured entries")
    return table_entry(name, variables, [context.delay_slews, context.delay_loads], values)


def delay_arcs(context, related_pin, parts):
    """The arcs and output internal power from related_pin, put together from the row jobs."""
    cell = get_cell(context.cell)
    measured = {}
    for part in parts:
        measured.update(part["measured"])
    arcs, groups = [], []
    for arc in (arc for arc in cell.delay_arcs if arc.related_pin == related_pin):
        tables = [grid_table(context, cell, measured, arc, name, ["input_net_transition", "total_output_net_capacitance"])
                  for name in table_names(arc)]
        arcs.append({"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                     "timing_sense": arc.timing_sense, "when": None, "tables": tables})
        power = [grid_table(context, cell, measured, arc, f"{edge}_power",
                            ["input_transition_time", "total_output_net_capacitance"]) for edge in arc.edges]
        groups.append({"pin": arc.pin, "related_pin": arc.related_pin, "when": None, "tables": power})
    return arcs, groups


def table_names(arc):
    names = []
    for edge in arc.edges:
        names += [f"cell_{edge}", f"{edge}_transition"]
    return names


def table_entry(name, variables, index, values):
    return {"name": name, "variables": variables, "index": [list(axis) for axis in index],
            "values": np.asarray(values, dtype=float).tolist()}


def measure_arc(context, cell, arc, sequence, vectors, load):
    """Delay, slew and energy of each output edge of the arc; with side states, the slowest state's."""
    time_axis = vectors["time"]
    instance = stimuli.Instance(f"X{arc.pin}", arc.pin)
    output = vectors[stimuli.output_node(instance, arc.pin)]
    supply_current = vectors[f"i(v{supply(instance.name)})"]
    found = {}
    for event in sequence.events:
        wave = vectors[f"v({event.pin.lower()})"]
        t_in = measure.crossing(time_axis, wave, context.level("input", event.edge), event.edge, event.start)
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
        if edge not in found or candidate[1] > found[edge][1]:
            found[edge] = candidate
    missing = set(arc.edges) - set(found)
    if missing:
        raise measure.MeasureError(f"{cell.name} {arc.pin} from {arc.related_pin}: no {sorted(missing)} edge")
    return found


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
        sequence, vectors = self.simulate(skew, constrained_slew, related_slew)
        time_axis = vectors["time"]
        output = vectors[stimuli.output_node(self.instances[0], constraint.output)]
        related, constrained = sequence.events
        t_related = measure.crossing(time_axis, vectors[f"v({related.pin.lower()})"],
                                     context.level("input", related.edge), related.edge, related.start)
        t_constrained = measure.crossing(time_axis, vectors[f"v({constrained.pin.lower()})"],
                                         context.level("input", constrained.edge), constrained.edge,
                                         constrained.start)
        if not measure.final_value_ok(output, constraint.new * context.vdd, context.vdd):
            return False, None
        if constraint.outcome == "steady":
            start = min(t_related, t_constrained)
            return measure.stays_near(time_axis, output, constraint.old * context.vdd, context.vdd, start), None
        edge = stimuli.rail(constraint.new)
        start = t_related if constraint.outcome == "edge" else t_constrained
        level = context.level("output", edge)
        try:
            t_output = measure.crossing(time_axis, output, level, edge, start)
        except measure.MeasureError:
            return False, None
        delay = t_output - start
        if reference is not None and delay > LATE * reference:
            return False, delay
        return measure.no_reversal(time_axis, output, edge, level, context.vdd, start), delay

    def passes(self, skew, constrained_slew, related_slew, reference):
        return self.outcome(skew, constrained_slew, related_slew, reference)[0]

    def reference(self, constrained_slew, related_slew):
        """Delay at the long skew, where the constrained edge is far from the related one."""
        bound = stimuli.search_bound(self.context.ramp(constrained_slew), self.context.ramp(related_slew))
        passed, delay = self.outcome(bound, constrained_slew, related_slew, None)
        if not passed:
            raise SearchError(f"{self.deck.title}: the long-skew trial does not pass")
        return delay

    def close(self):
        self.session.close()


def run_constraint(context, position):
    cell = get_cell(context.cell)
    constraint = cell.constraints[position]
    slews = context.constraint_slews
    values = [[math.nan] * len(slews) for _ in slews]
    points = []
    trials = Trials(context, constraint)
    references = {}
    misses = {}
    try:
        for i, constrained_slew in enumerate(slews):
            for j, related_slew in enumerate(slews):
                reference = None
                if constraint.outcome != "steady":
                    # edge delays follow the related slew, transparent ones the constrained slew
                    key = related_slew if constraint.outcome == "edge" else constrained_slew
                    if key not in references:
                        pair = (slews[0], key) if constraint.outcome == "edge" else (key, slews[0])
                        references[key] = trials.reference(*pair)
                    reference = references[key]
                side = "early" if constraint.timing_type.startswith(("setup", "recovery")) else "late"
                seed, kind = seed_from(values, i, j, slews, slews, SEED_SLOPES[side])
                step = min(max(1.5 * misses.get(kind, STEP_MAX), STEP_MIN), STEP_MAX) if kind else FIRST_STEP
                bound = stimuli.search_bound(context.ramp(constrained_slew), context.ramp(related_slew))
                result = solve(lambda skew: trials.passes(skew, constrained_slew, related_slew, reference),
                               seed if seed is not None else 0.0, step, bound)
                values[i][j] = result.value
                if kind:
                    misses[kind] = abs(result.value - seed)
                points.append({"index": [i, j], "value": result.value, "bracket": list(result.bracket),
                               "iterations": result.iterations, "trials": len(result.trials),
                               "seed": seed, "seed_kind": kind, "step": step, "reference": reference})
    finally:
        trials.close()
    stats = session_stats(trials.session)
    kit_axis = context.kit_constraint_slews
    axes, kept = drop_unneeded([slews, slews], values, [kit_axis, kit_axis],
                               lambda measured: CONSTRAINT_TOLERANCE)
    entry = table_entry(constraint.table, ["constrained_pin_transition", "related_pin_transition"], axes, kept)
    return {"constraint": position, "table": entry, "points": points, "stats": stats,
            "refined_values": values, "refined_axis": list(slews)}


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


def assemble(plan, context, outputs, run_id, command):
    """The per-cell results file that the Liberty writer reads."""
    cell = get_cell(context.cell)
    prefix = f"{context.cell}/{context.corner}"
    capacitance = {pin["name"]: pin for pin in outputs[f"{prefix}/capacitance"]["pins"]}
    pins = []
    for pin in cell.pins:
        if pin.direction == "input":
            pins.append({"name": pin.name, "direction": "input", "clock": pin.clock,
                         "rise_capacitance": capacitance[pin.name]["rise_capacitance"],
                         "fall_capacitance": capacitance[pin.name]["fall_capacitance"]})
        else:
            pins.append({"name": pin.name, "direction": "output", "function": pin.function})
    arcs = []
    internal_power = []
    for related_pin in dict.fromkeys(arc.related_pin for arc in cell.delay_arcs):
        parts = [output for name, output in outputs.items() if name.startswith(f"{prefix}/delay_{related_pin}/")]
        timing, power = delay_arcs(context, related_pin, parts)
        arcs += timing
        internal_power += power
    internal_power += passive_groups(context, {pin: outputs[f"{prefix}/passive_{pin}"] for pin in cell.passive})
    leakage = outputs[f"{prefix}/leakage"]["leakage"]
    grouped = {}
    for position, constraint in enumerate(cell.constraints):
        table = outputs[f"{prefix}/{constraint.key}"]["table"]
        key = (constraint.pin, constraint.related_pin, constraint.timing_type)
        grouped.setdefault(key, []).append(table)
    for (pin, related_pin, timing_type), tables in grouped.items():
        arcs.append({"pin": pin, "related_pin": related_pin, "timing_type": timing_type,
                     "timing_sense": None, "when": None, "tables": tables})
    pulses = {}
    for pin, table, *_ in cell.pulses:
        arc = outputs[f"{prefix}/pulse_{pin}_{table}"]["arc"]
        pulses.setdefault(pin, dict(arc, tables=[]))["tables"] += arc["tables"]
    arcs += list(pulses.values())
    return {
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
        "leakage": leakage,
        "cell_leakage_power": sum(entry["value"] for entry in leakage) / len(leakage),
    }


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


def characterise(plan, cells, corners, lib_dir, build_dir, command, cache=True, run_id=None, limit=None):
    """Characterises cells x corners of a plan slice; returns the run record."""
    from plovt.liberty import write_cell_library

    started = time.time()
    commit = git_commit()  # before this run writes its own outputs into the tree
    run_id = run_id or run_id_now()
    build_dir = Path(build_dir)
    cache_dir = build_dir / "cache" if cache else None
    contexts = [make_context(plan, cell, corner, build_dir / "run", cache_dir)
                for corner in corners for cell in cells]
    jobs = [job for context in contexts for job in jobs_for(context)]
    # searches are the longest jobs, so they start first and the short ones fill the gaps
    jobs.sort(key=lambda job: 0 if job[1] in (run_constraint, run_pulse) else 1)
    outputs = run_jobs(jobs, limit or pool_limit(plan.pool_limit))

    record_cells = {}
    for context in contexts:
        results = assemble(plan, context, outputs, run_id, command)
        results_path = build_dir / "char" / context.corner / f"{context.cell}.json"
        results_path.parent.mkdir(parents=True, exist_ok=True)
        prefix = f"{context.cell}/{context.corner}/"
        detail = {name[len(prefix):]: {key: value for key, value in output.items()
                                       if key in ("stats", "points", "slowest_states", "leakage")}
                  for name, output in outputs.items() if name.startswith(prefix)}
        results_path.write_text(json.dumps(results, indent=1))
        (results_path.with_suffix(".search.json")).write_text(json.dumps(detail, indent=1))
        lib_path = Path(lib_dir) / context.corner / f"{context.cell}.lib"
        lib_path.parent.mkdir(parents=True, exist_ok=True)
        write_cell_library(results, plan.header(context.corner), lib_path)
        stats = [output["stats"] for name, output in outputs.items() if name.startswith(prefix)]
        record_cells.setdefault(context.cell, {})[context.corner] = {
            "transients": sum(item["transients"] for item in stats),
            "operating_points": sum(item.get("operating_points", 0) for item in stats),
            "cached": sum(item["cached"] for item in stats),
            "cpu_seconds": round(sum(item["cpu_seconds"] for item in stats), 1),
            "jobs": {name[len(prefix):]: output["stats"] for name, output in outputs.items()
                     if name.startswith(prefix)},
        }
    return {
        "run_id": run_id,
        "command": command,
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
    }


# PASSIVE INPUT POWER

def window_steady(time_axis, wave, start, stop, vdd):
    """True when the wave stays within 10% of VDD of its level at start, over [start, stop]."""
    inside = (time_axis >= start) & (time_axis <= stop)
    level = np.interp(start, time_axis, wave)
    return bool(np.all(np.abs(wave[inside] - level) <= 0.1 * vdd))


def passive_deck(context, pin):
    cell = get_cell(context.cell)
    load = context.delay_loads[0]
    first = stimuli.passive(cell, pin, context.ramp(context.delay_slews[0]), load, context.fast)
    return Deck(f"{cell.name} {pin} passive power {context.corner}", cell, context.prelude(),
                first.stimulus.structure(), [stimuli.Instance(f"X{cell.outputs[0]}", cell.outputs[0])],
                {**first.stimulus.params(), "cload": load})


def passive_point(context, deck, session, pin, slew, name):
    """{(state, edge): energy} of every passive state of the pin at one slew."""
    cell = get_cell(context.cell)
    load = context.delay_loads[0]
    sequence = stimuli.passive(cell, pin, context.ramp(slew), load, context.fast)
    if sequence.stimulus.structure() != deck.structure:
        raise RuntimeError(f"{deck.title}: slew {slew:.4g} s changes the deck's structure")
    raw = session.run({**sequence.stimulus.params(), "cload": load}, sequence.tstop, sequence.tmax,
                      deck.vectors(), name)
    vectors = read_vectors(raw, ["time"] + deck.vectors())
    return {(event.state, event.edge): passive_energy(context, cell, deck.instances[0], event, vectors)
            for event in sequence.events}


def run_passive(context, pin):
    """Rise and fall energy of an input pin in each state where its toggling moves no output."""
    deck = passive_deck(context, pin)
    measured = {}
    with Session(deck_folder(context, f"passive_{pin}"), deck, Cache(context.cache)) as session:
        for i, slew in enumerate(context.delay_slews):
            for (state, edge), energy in passive_point(context, deck, session, pin, slew, f"p{i}").items():
                measured[(state, edge, i)] = energy
    return {"measured": measured, "stats": session_stats(session)}


def passive_energy(context, cell, instance, event, vectors):
    time_axis = vectors["time"]
    for output in cell.outputs:
        wave = vectors[stimuli.output_node(instance, output)]
        if not window_steady(time_axis, wave, event.start, event.stop, context.vdd):
            raise measure.MeasureError(f"{cell.name} {event.pin} {event.edge} in {dict(event.state)} "
                                       f"moves {output}, so it is no passive event")
    return measure.event_energy(time_axis, vectors[f"i(v{supply(instance.name)})"], context.vdd,
                                event.start, event.stop)


def passive_groups(context, outputs_by_pin):
    cell = get_cell(context.cell)
    groups = []
    for pin, output in outputs_by_pin.items():
        for state in cell.passive[pin]:
            key = tuple(state.items())
            tables = []
            for edge in ("rise", "fall"):
                values = [output["measured"][(key, edge, i)] for i in range(len(context.delay_slews))]
                tables.append({"name": f"{edge}_power", "variables": ["input_transition_time"],
                               "index": [list(context.delay_slews)], "values": values})
            groups.append({"pin": pin, "related_pin": None, "when": when(state), "tables": tables})
    return groups


# LEAKAGE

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
    output = stimuli.output_node(instance, "Q")
    nodes = [name[2:-1] for name in internal] + [output[2:-1]]
    vectors = [output, f"i(v{supply(instance.name)})"]
    points = []
    for state, event in zip(states, sequence.events):
        q = float(np.interp(event.start, time_axis, plot[output]))
        if abs(q - state["Q"] * context.vdd) > 0.1 * context.vdd:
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
            if abs(found[output][0] - state["Q"] * context.vdd) > 0.1 * context.vdd:
                raise measure.MeasureError(f"{cell.name}: the operating point of {when(state)} left its state")
            current = -float(found[f"i(v{supply(instance.name)})"][0])
            if not math.isfinite(current) or current < 0:
                raise measure.MeasureError(f"{cell.name}: supply current {current:.3g} A in {when(state)}")
            results.append({"when": when(state), "value": current * context.vdd})
    stats.append(session_stats(session))
    return {"leakage": results, "stats": merge_stats(stats)}


# MINIMUM PULSE WIDTH

PULSE_SEED = 200 * PS  # first pulse width tried at the first slew
PULSE_FIRST_STEP = 64 * PS


def pulse_passes(context, session, deck, cell, pin, table, output, new, width, slew):
    """A pulse works when the output makes its full change and keeps it to the end."""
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
    if not measure.final_value_ok(wave, new * context.vdd, context.vdd):
        return False
    edge = stimuli.rail(new)
    level = context.level("output", edge)
    try:
        measure.crossing(vectors["time"], wave, level, edge, sequence.events[0].start)
    except measure.MeasureError:
        return False
    return measure.no_reversal(vectors["time"], wave, edge, level, context.vdd, sequence.events[0].start)


def run_pulse(context, position):
    cell = get_cell(context.cell)
    pin, table, output, old, new = cell.pulses[position]
    slews = context.pulse_slews
    instance = stimuli.Instance(f"X{output}", output)
    first = stimuli.pulse_trial(cell, pin, table, PULSE_SEED, context.ramp(slews[0]), context.trial_load,
                                context.fast)
    deck = Deck(f"{cell.name} {pin} pulse {table} {context.corner}", cell, context.prelude(),
                first.stimulus.structure(), [instance], {**first.stimulus.params(), "cload": context.trial_load})
    values, points = [], []
    miss = STEP_MAX
    with Session(deck_folder(context, f"pulse_{pin}_{table}"), deck, Cache(context.cache)) as session:
        for i, slew in enumerate(slews):
            if i >= 2:
                seed = values[-1] + (values[-1] - values[-2]) * (slews[i] - slews[i - 1]) / (slews[i - 1] - slews[i - 2])
            else:
                seed = values[-1] if values else PULSE_SEED
            step = PULSE_FIRST_STEP if i < 2 else min(max(1.5 * miss, STEP_MIN), STEP_MAX)
            bound = 2e-9 + 2 * context.ramp(slew)
            result = solve(lambda width: pulse_passes(context, session, deck, cell, pin, table, output, new,
                                                      width, slew), seed, step, bound)
            if i >= 2:
                miss = abs(result.value - seed)
            values.append(result.value)
            points.append({"index": i, "value": result.value, "bracket": list(result.bracket),
                           "iterations": result.iterations, "trials": len(result.trials), "seed": seed})
    arc = {"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width", "timing_sense": None, "when": None,
           "tables": [{"name": table, "variables": ["constrained_pin_transition"], "index": [list(slews)],
                       "values": values}]}
    return {"arc": arc, "points": points, "stats": session_stats(session)}
