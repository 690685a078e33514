import argparse
import os
import sys
import zlib
from dataclasses import replace
from pathlib import Path

import numpy as np

from plovt import kit as kits
from plovt import measure
from plovt.cells import get_cell
from plovt.characterise import Trials, make_context
from plovt.liberty import read_tables
from plovt.plan import load_plan
from plovt.search import PS, solve
from plovt.stimuli import search_bound

MARGIN = 8 * PS  # works at the library value plus this, is disturbed at the value minus this
OFF_GRID = 0.05  # a drawn point keeps this share of its interval away from both grid values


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


def table_for(tables, constraint):
    for table in tables:
        if (table["pin"], table["related_pin"], table["timing_type"], table["table"]) == (
                constraint.pin, constraint.related_pin, constraint.timing_type, constraint.table):
            return table
    raise SystemExit(f"unseen: the library has no {constraint.table} of {constraint.timing_type} "
                     f"{constraint.pin} from {constraint.related_pin}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"unseen: {name} is not set; run this bench from signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plovt.unseen")
    parser.add_argument("--plan", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True, help="Liberty file; {corner} stands for the corner's name")
    parser.add_argument("--always-bisect", action="store_true",
                        help="print the measured error at every point, not only after a miss")
    arguments = parser.parse_args(argv)

    corner = environment("SIGNOFF_CORNER")
    header, netlist, folder = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_DIR")
    if arguments.cell not in Path(netlist).read_text():
        raise SystemExit(f"unseen: {netlist} does not hold {arguments.cell}")
    plan = load_plan(arguments.plan)
    cell = get_cell(arguments.cell)
    context = make_context(plan, cell.name, corner, Path(folder) / "run", None)
    for name, value in (("SIGNOFF_VDD", context.vdd), ("SIGNOFF_TEMP", context.temp)):
        if abs(float(environment(name)) - value) > 1e-9:
            raise SystemExit(f"unseen: {name} is {environment(name)}, the plan's corner {corner} has {value:g}")
    osdi = kits.get_kit(plan.kit).osdi
    context = replace(context, bench=(header, netlist, tuple(str(path) for path in osdi)))
    tables = read_tables(arguments.lib.format(corner=corner), cell.name)

    # POINTS AND TRIALS
    for position, constraint in enumerate(cell.constraints):
        table = table_for(tables, constraint)
        generator = np.random.default_rng([plan.seed, zlib.crc32(constraint.key.encode())])
        trials = Trials(context, constraint, Path(folder) / "run" / constraint.key)
        try:
            for number in range(plan.per_table):
                name = constraint.key if plan.per_table == 1 else f"{constraint.key}_{number}"
                constrained = draw(table["index"][0], generator)
                related = draw(table["index"][1], generator)
                value = measure.lookup(table["index"][0], table["index"][1], table["values"], constrained, related)
                reference = None
                if constraint.outcome != "steady":
                    reference = trials.reference(constrained, related)
                works = trials.passes(value + MARGIN, constrained, related, reference)
                disturbed = not trials.passes(value - MARGIN, constrained, related, reference)
                print(f"{name}_constrained_slew_ps = {constrained / PS:.2f}")
                print(f"{name}_related_slew_ps = {related / PS:.2f}")
                print(f"{name}_library_ps = {value / PS:.2f}")
                print(f"{name}_works = {int(works)}")
                print(f"{name}_disturbed = {int(disturbed)}")
                if arguments.always_bisect or not (works and disturbed):
                    result = solve(lambda skew: trials.passes(skew, constrained, related, reference),
                                   value, MARGIN, search_bound(context.ramp(constrained), context.ramp(related)))
                    print(f"{name}_error_ps = {(value - result.value) / PS:.2f}")
        finally:
            trials.close()
    sys.stdout.flush()
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
