import copy
import difflib
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from plovt import characterise as runner
from plovt import cli
from plovt import kit as kits
from plovt.characterise import SliceError, make_context, open_base, sliced_results
from plovt.liberty import (
    DELAY_TYPES, LibertyError, _decimal_text, _written_room, check_results, library_text, read_results,
    write_cell_library,
)
from plovt.plan import load_plan

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
COMMITTED = sorted((ROOT / "lib" / CORNER).glob("sg13g2_*.lib"))
FLOP = "sg13g2_dfrbp_1"
HALF_STEP = 0.05e-12  # values are written to 0.1 ps
LATCH = "sg13g2_dlhq_1"
SETUP = "setup_rising_D_fall"
STATS = {"transients": 3, "operating_points": 0, "cached": 0, "cpu_seconds": 1.0}
VALUE_ROW = re.compile(r'\s+(values \()?"[^"]*"(, \\|\);)')


@pytest.fixture(scope="module")
def plan():
    return load_plan(PLAN)


@pytest.fixture(scope="module")
def header(plan):
    return plan.header(CORNER)


def base_copy(tmp_path, cell, source=None):
    path = tmp_path / "lib" / CORNER / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "lib" / CORNER / f"{source or cell}.lib", path)
    return path


def changed(table, factor=1.0, offset=0.0):
    table = copy.deepcopy(table)
    if isinstance(table["values"][0], list):
        table["values"] = [[value * factor + offset for value in row] for row in table["values"]]
    else:
        table["values"] = [value * factor + offset for value in table["values"]]
    return table


def setup_fall(results):
    arc = next(arc for arc in results["arcs"] if (arc["pin"], arc["related_pin"], arc["timing_type"]) ==
               ("D", "CLK", "setup_rising"))
    return next(table for table in arc["tables"] if table["name"] == "fall_constraint")


def from_reset(results):
    """Delay arcs and output power from RESET_B, with every value half as large again."""
    arcs = [dict(arc, tables=[changed(table, 1.5) for table in arc["tables"]]) for arc in results["arcs"]
            if arc["related_pin"] == "RESET_B" and arc["timing_type"] in DELAY_TYPES]
    power = [dict(group, tables=[changed(table, 1.5) for table in group["tables"]])
             for group in results["internal_power"] if group["related_pin"] == "RESET_B"]
    return arcs, power


def table_rows(table):
    return len(table["values"]) if isinstance(table["values"][0], list) else 1


# ROUND TRIP

def test_committed_libraries_are_there():
    assert {path.stem for path in COMMITTED} >= {FLOP, LATCH}


@pytest.mark.parametrize("path", COMMITTED, ids=[path.stem for path in COMMITTED])
def test_round_trip(path, header):
    results = read_results(path, path.stem)
    check_results(copy.deepcopy(results), str(path))
    assert library_text(results, header).splitlines()[1:] == path.read_text().splitlines()[1:]


def committed_run(path):
    """The first run id on a library's generated line, read with a pattern of its own."""
    return re.search(r"run (\d{8}T\d{6}-[0-9a-f]{7})", path.read_text().splitlines()[0])[1]


def test_round_trip_keeps_the_generated_line(header):
    path = ROOT / "lib" / CORNER / f"{FLOP}.lib"
    results = read_results(path, FLOP)
    assert results["run_id"] == committed_run(path)
    assert results["command"].startswith("plovt characterise plans/default.json")
    assert library_text(results, header) == path.read_text()


def test_round_trip_of_arcs_out_of_template_order(tmp_path, header):
    # The RESET_B pulse arc written ahead of its recovery arc, while D brings the constraint template first
    results = read_results(ROOT / "lib" / CORNER / f"{FLOP}.lib", FLOP)
    pulse = next(arc for arc in results["arcs"] if (arc["pin"], arc["timing_type"]) == ("RESET_B", "min_pulse_width"))
    results["arcs"].remove(pulse)
    results["arcs"].insert(next(number for number, arc in enumerate(results["arcs"]) if arc["pin"] == "RESET_B"),
                           pulse)
    path = write_cell_library(results, header, tmp_path / f"{FLOP}.lib")
    assert library_text(read_results(path, FLOP), header) == path.read_text()


def test_templates_in_no_writable_order_fail(tmp_path):
    text = (ROOT / "lib" / CORNER / f"{FLOP}.lib").read_text()
    blocks = re.findall(r"  (?:lu_table_template \(delay|power_lut_template \(power)_template_7x7\) \{\n.*?\n  \}\n",
                        text, re.S)
    assert len(blocks) == 2
    swapped = text.replace(blocks[0], "@").replace(blocks[1], blocks[0]).replace("@", blocks[1])
    path = tmp_path / f"{FLOP}.lib"
    path.write_text(swapped)
    with pytest.raises(LibertyError, match="templates are not in the order"):
        read_results(path, FLOP)


# LEAKAGE READ BACK

def with_leakage(tmp_path, header, states, total):
    text = library_text(read_results(ROOT / "lib" / CORNER / f"{LATCH}.lib", LATCH), header)
    assert text.count("leakage_power () {") == len(states)
    values = iter(states)
    text = re.sub(r"(leakage_power \(\) \{\n\s+when : \"[^\"]*\";\n\s+value : )[^;]*;",
                  lambda match: f"{match[1]}{next(values)};", text)
    text = re.sub(r"cell_leakage_power : [^;]*;", f"cell_leakage_power : {total};", text)
    path = tmp_path / f"{LATCH}.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("states, total", [
    (["100"] * 5 + ["100.01"], "100.01"),  # a mean of 100.0017 written as 100.01
    (["100.01"] * 5 + ["100"], "100"),
])
def test_leakage_total_within_the_last_digit(tmp_path, header, states, total):
    path = with_leakage(tmp_path, header, states, total)
    results = read_results(path, LATCH)
    assert [_decimal_text(state["value"] / 1e-12, 2) for state in results["leakage"]] == states
    assert library_text(results, header) == path.read_text()


@pytest.mark.parametrize("states, total", [
    (["100"] * 6, "100.01"),
    (["100.01"] * 6, "100"),
])
def test_leakage_total_past_the_last_digit_fails(tmp_path, header, states, total):
    with pytest.raises(LibertyError, match="is not the mean"):
        read_results(with_leakage(tmp_path, header, states, total), LATCH)


@pytest.mark.parametrize("value, direction, inside, outside", [
    (123.45, 1, 0.0049, 0.0051),
    (123.45, -1, 0.0049, 0.0051),
    (100.0, -1, 0.0049, 0.0051),
    (1234.56, -1, 0.0049, 0.0051),
    (0.0, 1, 0.0049, 0.0051),
])
def test_written_room(value, direction, inside, outside):
    room = _written_room(value, 2, direction)
    assert inside <= room < outside
    assert _decimal_text(value + direction * room, 2) == _decimal_text(value, 2)
    assert _decimal_text(value + direction * outside, 2) != _decimal_text(value, 2)


def test_no_room_below_zero():
    assert _written_room(0.0, 2, -1) == 0.0
    assert _written_room(0.01, 2, -1) == pytest.approx(0.0049)


# SPLICE

def test_splice_changes_the_named_tables_only(tmp_path, plan, header):
    path = base_copy(tmp_path, FLOP)
    before = path.read_text().splitlines()
    context = make_context(plan, FLOP, CORNER, tmp_path / "build", None)
    base_path, base = open_base(plan, context, tmp_path / "lib")

    setup = changed(setup_fall(base), offset=1e-12)
    arcs, power = from_reset(base)
    assert len(arcs) == 2 and len(power) == 2
    fresh = {"run_id": "slice-run", "command": "plovt characterise made-up", "pins": [],
             "arcs": arcs + [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                              "timing_sense": None, "when": None, "tables": [setup]}],
             "internal_power": power}
    results = sliced_results(context, base_path, base, fresh, [SETUP, "delay_RESET_B"])
    write_cell_library(results, header, path)
    after = path.read_text().splitlines()

    # Only the rows of the replaced tables and the generated line differ
    assert len(after) == len(before)
    rows = [number for number, (old, new) in enumerate(zip(before, after)) if old != new]
    assert rows[0] == 0
    assert all(VALUE_ROW.fullmatch(before[number]) for number in rows[1:])
    replaced = [setup] + [table for entry in arcs + power for table in entry["tables"]]
    assert len(rows) - 1 == sum(table_rows(table) for table in replaced)
    assert after[0] == (f"/* Generated by plovt from plovt characterise made-up, run slice-run, which rebuilt only "
                        f"{SETUP}, delay_RESET_B. Every other table is from {base_path}, "
                        f"run {committed_run(base_path)}. */")

    # The new tables hold the made-up values, and the sliced file reads back as written
    again = read_results(path, FLOP)
    np.testing.assert_allclose(setup_fall(again)["values"], setup["values"], rtol=1e-4, atol=HALF_STEP)
    np.testing.assert_allclose(from_reset(again)[0][0]["tables"][0]["values"],
                               changed(arcs[0]["tables"][0], 1.5)["values"], rtol=1e-4, atol=HALF_STEP)
    assert again["slice"] == {"tables": [SETUP, "delay_RESET_B"], "base": str(base_path),
                              "base_run_id": committed_run(base_path)}
    assert library_text(again, header) == path.read_text()


def test_splice_drops_a_claimed_table_it_was_not_given(tmp_path, plan):
    base_copy(tmp_path, FLOP)
    context = make_context(plan, FLOP, CORNER, tmp_path / "build", None)
    base_path, base = open_base(plan, context, tmp_path / "lib")
    fresh = {"run_id": "slice-run", "command": "made-up", "pins": [], "arcs": [], "internal_power": []}
    results = sliced_results(context, base_path, base, fresh, [SETUP, "delay_RESET_B"])
    assert not any(arc["related_pin"] == "RESET_B" and arc["timing_type"] in DELAY_TYPES for arc in results["arcs"])
    assert not any(group["related_pin"] == "RESET_B" for group in results["internal_power"])
    setup = next(arc for arc in results["arcs"] if arc["timing_type"] == "setup_rising")
    assert [table["name"] for table in setup["tables"]] == ["rise_constraint"]


def test_splice_refuses_a_table_outside_the_slice(tmp_path, plan):
    base_copy(tmp_path, FLOP)
    context = make_context(plan, FLOP, CORNER, tmp_path / "build", None)
    base_path, base = open_base(plan, context, tmp_path / "lib")
    arcs, _ = from_reset(base)
    fresh = {"run_id": "slice-run", "command": "made-up", "pins": [], "arcs": arcs, "internal_power": []}
    with pytest.raises(LibertyError, match="not a table this slice rebuilds"):
        sliced_results(context, base_path, base, fresh, [SETUP])


def test_splice_of_capacitance_and_leakage(tmp_path, plan):
    base_copy(tmp_path, FLOP)
    context = make_context(plan, FLOP, CORNER, tmp_path / "build", None)
    base_path, base = open_base(plan, context, tmp_path / "lib")
    pins = [dict(pin, rise_capacitance=2e-15, fall_capacitance=3e-15) for pin in base["pins"]]
    leakage = [{"when": state["when"], "value": 1e-10} for state in base["leakage"]]
    fresh = {"run_id": "slice-run", "command": "made-up", "pins": pins, "arcs": [], "internal_power": [],
             "leakage": leakage, "cell_leakage_power": 1e-10}
    results = sliced_results(context, base_path, base, fresh, ["capacitance", "leakage"])
    inputs = [pin for pin in results["pins"] if pin["direction"] == "input"]
    assert {(pin["rise_capacitance"], pin["fall_capacitance"]) for pin in inputs} == {(2e-15, 3e-15)}
    assert results["leakage"] == leakage and results["arcs"] == base["arcs"]

    fresh["pins"] = pins[1:]
    with pytest.raises(LibertyError, match="capacitance of"):
        sliced_results(context, base_path, base, fresh, ["capacitance"])


# A SLICE THROUGH characterise WITH MADE-UP JOBS

# a refinement that asks for no line and has no cell left that misses
SETTLED = {"probes": 0, "midpoints": 0, "held": [], "held_misses": [], "lines": [], "requests": [],
           "inserted": [0, 0], "missing": []}


class FakeJobs:
    """Stands in for the worker pool: a setup table one picosecond later, and delay_RESET_B left out."""

    def __init__(self, setup):
        self.setup, self.names = setup, []

    def __call__(self, jobs, limit):
        outputs = {}
        for name, _, _ in jobs:
            self.names.append(name)
            if name.endswith(f"/{SETUP}"):
                outputs[name] = {"table": self.setup, "points": [{"trials": 1}], "refinement": SETTLED,
                                 "stats": STATS}
            elif "/refine_" in name:
                outputs[name] = {"left_out": "made-up miss at the caps", "refinement": SETTLED, "stats": STATS}
            else:
                outputs[name] = {"measured": {}, "stats": STATS}
        return outputs


def no_jobs(jobs, limit):
    raise AssertionError("a refused slice must run no job")


@pytest.fixture
def offline(monkeypatch):
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-test")
    monkeypatch.setattr(runner, "git_commit", lambda: "0" * 40)


def slice_run(plan, tmp_path, tables, cells=(FLOP,), corners=(CORNER,)):
    return runner.characterise(plan, list(cells), list(corners), tmp_path / "lib", tmp_path / "build",
                               "plovt characterise made-up", run_id="slice-run", tables=tables,
                               index_dir=tmp_path / "index")


def test_characterise_slice(tmp_path, plan, header, monkeypatch, offline):
    path = base_copy(tmp_path, FLOP)
    before = path.read_text()
    setup = changed(setup_fall(read_results(path, FLOP)), offset=1e-12)
    jobs = FakeJobs(setup)
    monkeypatch.setattr(runner, "run_jobs", jobs)

    record = slice_run(plan, tmp_path, [SETUP, "delay_RESET_B"])

    prefix = f"{FLOP}/{CORNER}/"
    # 36 cell centres and 12 axis midpoints of the 7x7 grid, prefetched six a job
    assert sorted(jobs.names) == sorted([prefix + SETUP, prefix + "refine_delay_RESET_B"]
                                        + [f"{prefix}delay_RESET_B/{row}" for row in range(7)]
                                        + [f"{prefix}prefetch_delay_RESET_B/0/{chunk}" for chunk in range(8)])
    assert record["tables"] == [SETUP, "delay_RESET_B"]
    assert record["left_out"] == [{"key": f"miss:{prefix}delay_RESET_B", "reason": "made-up miss at the caps"}]
    assert record["cells"][FLOP][CORNER]["transients"] == 3 * 17

    # The left-out delay tables are gone, not taken from the base, so the cell is kept out of the library
    kept = tmp_path / "build" / "kept_out" / CORNER / f"{FLOP}.lib"
    assert not path.exists()
    assert record["cells"][FLOP][CORNER]["kept_out"] == {
        "library": str(kept), "missing": ["Q from RESET_B clear cell_fall", "Q from RESET_B clear fall_transition",
                                          "Q_N from RESET_B preset cell_rise", "Q_N from RESET_B preset rise_transition"]}
    results = read_results(kept, FLOP)
    np.testing.assert_allclose(setup_fall(results)["values"], setup["values"], rtol=1e-4, atol=HALF_STEP)
    assert not any(arc["related_pin"] == "RESET_B" and arc["timing_type"] in DELAY_TYPES for arc in results["arcs"])
    assert "which rebuilt only setup_rising_D_fall, delay_RESET_B" in kept.read_text().splitlines()[0]
    removed = [line for line in difflib.ndiff(before.splitlines(), kept.read_text().splitlines())
               if line.startswith("- ")]
    assert any('related_pin : "RESET_B";' in line for line in removed)


@pytest.mark.parametrize("tables, message", [
    (["setup_rising_Q_fall"], "has no table setup_rising_Q_fall"),
    ([SETUP, "leakage", SETUP], f"table {SETUP} is named twice"),
    ([], "names no table"),
    ([""], "empty name"),
])
def test_bad_table_names(tmp_path, plan, monkeypatch, offline, tables, message):
    base_copy(tmp_path, FLOP)
    monkeypatch.setattr(runner, "run_jobs", no_jobs)
    with pytest.raises(SliceError, match=message):
        slice_run(plan, tmp_path, tables)


def test_slice_of_two_cells_fails(tmp_path, plan, monkeypatch, offline):
    base_copy(tmp_path, FLOP)
    base_copy(tmp_path, LATCH)
    monkeypatch.setattr(runner, "run_jobs", no_jobs)
    with pytest.raises(SliceError, match="one cell at one corner"):
        slice_run(plan, tmp_path, ["leakage"], cells=(FLOP, LATCH))


def test_missing_base_fails(tmp_path, plan, monkeypatch, offline):
    monkeypatch.setattr(runner, "run_jobs", no_jobs)
    with pytest.raises(SliceError, match="no library of sg13g2_dfrbp_1"):
        slice_run(plan, tmp_path, [SETUP])


def test_truncated_base_fails(tmp_path, plan, monkeypatch, offline):
    path = base_copy(tmp_path, FLOP)
    lines = path.read_text().splitlines()
    middle = next(number for number, line in enumerate(lines) if line.strip() == "timing () {") + 4
    path.write_text("\n".join(lines[:middle]) + "\n")
    monkeypatch.setattr(runner, "run_jobs", no_jobs)
    with pytest.raises(SliceError, match="cannot parse Liberty"):
        slice_run(plan, tmp_path, [SETUP])


@pytest.mark.parametrize("old, new, line", [
    ("area : ", "area :  ", "    area :  52.6176;"),
    ("      clock : true;\n", "      clock : true;\n      max_fanout : 8;\n", "      max_fanout : 8;"),
])
def test_base_not_as_written_fails(tmp_path, plan, monkeypatch, offline, old, new, line):
    path = base_copy(tmp_path, FLOP)
    path.write_text(path.read_text().replace(old, new, 1))
    monkeypatch.setattr(runner, "run_jobs", no_jobs)
    with pytest.raises(SliceError, match=rf"line \d+ is not what plovt writes for it: '{line}'"):
        slice_run(plan, tmp_path, [SETUP])


def test_base_of_another_cell_fails(tmp_path, plan, monkeypatch, offline):
    base_copy(tmp_path, FLOP, source=LATCH)
    monkeypatch.setattr(runner, "run_jobs", no_jobs)
    with pytest.raises(SliceError, match="expected one cell sg13g2_dfrbp_1, found 0"):
        slice_run(plan, tmp_path, [SETUP])


def test_base_on_other_loads_fails(tmp_path, plan, monkeypatch, offline):
    # the kit gives a cell of twice the drive twice the loads; a base built on the template's must not be kept
    base_copy(tmp_path, LATCH)
    loads = kits.cell_load_axis(plan.header(CORNER), LATCH)
    monkeypatch.setattr(kits, "cell_load_axis", lambda header, cell: (loads[0],) + tuple(2 * load for load in loads[1:]))
    monkeypatch.setattr(runner, "run_jobs", no_jobs)
    with pytest.raises(SliceError, match="is not on the cell's loads; rebuild the cell whole"):
        slice_run(plan, tmp_path, ["leakage"], cells=(LATCH,))


def test_base_that_is_a_slice_fails(tmp_path, plan, header, monkeypatch, offline):
    path = base_copy(tmp_path, FLOP)
    results = read_results(path, FLOP)
    results["slice"] = {"tables": [SETUP], "base": str(path), "base_run_id": results["run_id"]}
    results["run_id"] = "slice-run"
    write_cell_library(results, header, path)
    monkeypatch.setattr(runner, "run_jobs", no_jobs)
    with pytest.raises(SliceError, match=r"is itself a slice \(run slice-run, from run "):
        slice_run(plan, tmp_path, [SETUP])


# BYTES OF A SLICE THROUGH characterise

HOLD = "hold_rising_D_rise"
FIRST_LINE, SECOND_LINE, HOLD_LINE = 1.2345e-10, 3.3333e-10, 1.1111e-09  # constrained slews off every line of the base


def constraint_table(results, timing_type, name):
    arc = next(arc for arc in results["arcs"] if (arc["pin"], arc["related_pin"], arc["timing_type"]) ==
               ("D", "CLK", timing_type))
    return copy.deepcopy(next(table for table in arc["tables"] if table["name"] == name))


def with_row(table, position):
    """The table with a row at position on its first axis, each value the mean of its neighbours to 0.1 ps."""
    table = copy.deepcopy(table)
    place = next(number for number, value in enumerate(table["index"][0]) if value > position)
    above, below = table["values"][place - 1], table["values"][place]
    table["index"][0].insert(place, position)
    table["values"].insert(place, [round((upper + lower) / 2 / 1e-13) * 1e-13 for upper, lower in zip(above, below)])
    return table


def searched(table, requests=(), missing=(), lines=()):
    summary = dict(SETTLED, requests=[{"axis": axis, "position": position, "miss": miss}
                                      for axis, position, miss in requests],
                   missing=list(missing), lines=[{"axis": axis, "position": position} for axis, position in lines],
                   inserted=[len(lines), 0])
    return {"table": table, "points": [{"trials": 4}], "refinement": summary, "stats": STATS}


def missing_cell(position, miss):
    """A cell that still misses and asks for a line at position on the constrained slew axis."""
    return {"point": [position, 1e-10], "misses": [miss], "at_caps": False, "line": [0, position],
            "centre": [miss], "midpoints": [[0.0], [0.0]], "predicted": [40e-12], "measured": [50e-12]}


class RefinedJobs:
    """Stands in for the worker pool: each table runs its script, the lines granted so far or None first."""

    def __init__(self, scripts):
        self.scripts = scripts

    def __call__(self, jobs, limit):
        outputs = {}
        for name, _, arguments in jobs:
            # the first call carries the plan index's rounds, none here
            granted = arguments[2] if len(arguments) == 3 and arguments[2] else None
            outputs[name] = self.scripts[name.split("/")[2]](granted)
        return outputs


def setup_script(base, asked):
    """The setup table asks for the lines in asked, and holds once the first of them is in."""
    table = constraint_table(base, "setup_rising", "fall_constraint")

    def script(granted):
        if granted is None:
            return searched(table, asked, [missing_cell(position, miss) for _, position, miss in asked])
        assert granted == [[[0, FIRST_LINE]]]
        return searched(with_row(table, FIRST_LINE), lines=[(0, FIRST_LINE)])
    return script


def hold_script(base):
    """The hold table asks for one line throughout and never gets it."""
    table = constraint_table(base, "hold_rising", "rise_constraint")

    def script(granted):
        assert granted is None
        return searched(table, [(0, HOLD_LINE, 1.1)], [missing_cell(HOLD_LINE, 1.1)])
    return script


def budget_of(tmp_path):
    return json.loads((tmp_path / "build" / "char" / CORNER / f"{FLOP}.budget.json").read_text())


def earlier_record(base_bytes):
    lines = [{"table": SETUP, "axis": 0, "position": 2e-10, "bytes": 301},
             {"table": "hold_rising_D_fall", "axis": 1, "position": 7e-10, "bytes": 45},
             {"table": "delay_CLK", "axis": 0, "position": 5e-11, "bytes": 2210}]
    return {"format": "plovt-budget-1", "run_id": "earlier-run", "cell": FLOP, "corner": CORNER, "limit": 51200,
            "base": base_bytes, "reserve": 1500, "spent": base_bytes + 2400,
            "left": 51200 - 1500 - base_bytes - 2400, "lines": lines}


@pytest.mark.parametrize("earlier", [True, False])
def test_slice_keeps_the_lines_and_base_of_the_tables_it_does_not_rebuild(tmp_path, plan, header, monkeypatch,
                                                                         offline, earlier):
    path = base_copy(tmp_path, FLOP)
    base = read_results(path, FLOP)
    folder = tmp_path / "build" / "char" / CORNER
    folder.mkdir(parents=True)
    if earlier:
        (folder / f"{FLOP}.budget.json").write_text(json.dumps(earlier_record(29000)))
        (folder / f"{FLOP}.json").write_text("{}")
    monkeypatch.setattr(runner, "run_jobs", RefinedJobs({SETUP: setup_script(base, [(0, FIRST_LINE, 2.0)])}))
    texts = []
    allocate = runner.allocate

    def watched(results, *arguments, **options):
        texts.append(runner.text_bytes(results, header))
        return allocate(results, *arguments, **options)

    monkeypatch.setattr(runner, "allocate", watched)
    record = slice_run(plan, tmp_path, [SETUP])

    budget = budget_of(tmp_path)
    given = [line for line in budget["lines"] if line["table"] == SETUP]
    assert [(line["axis"], line["position"]) for line in given] == [(0, FIRST_LINE)]
    assert given[0]["bytes"] > 0
    if earlier:
        assert budget["lines"] == earlier_record(29000)["lines"][1:] + given
        assert budget["base"] == 29000
    else:
        assert budget["lines"] == given
        assert budget["base"] == texts[0]
    assert record["cells"][FLOP][CORNER]["bytes"]["base"] == budget["base"]
    assert record["cells"][FLOP][CORNER]["bytes"]["lines"] == 1
    assert budget["spent"] == runner.text_bytes(read_results(path, FLOP), header)


def test_refusal_that_no_cell_still_asks_for_is_dropped(tmp_path, plan, monkeypatch, offline):
    # The budget takes the setup table's first line alone. Its second line and the hold line are
    # refused; the first line then settles the setup table, so its refusal no longer stands.
    path = base_copy(tmp_path, FLOP)
    base = read_results(path, FLOP)
    asked = [(0, FIRST_LINE, 3.0), (0, SECOND_LINE, 1.2)]
    monkeypatch.setattr(runner, "run_jobs", RefinedJobs({SETUP: setup_script(base, asked), HOLD: hold_script(base)}))
    limits, ledgers = [], []
    allocate = runner.allocate

    def tight(results, cell, header, requests, caps_left, ledger, round_number, reserve=True, others=()):
        if not limits:
            trial = runner.with_line(results, cell, f"{FLOP}/{CORNER}/{SETUP}", 0, FIRST_LINE, header)
            limits.append(runner.text_bytes(trial, header) + runner.reserve_bytes(trial))
        ledgers.append(ledger)
        return allocate(results, cell, header, requests, caps_left, ledger, round_number, limits[0], reserve=reserve,
                        others=others)

    monkeypatch.setattr(runner, "allocate", tight)
    record = slice_run(plan, tmp_path, [SETUP, HOLD])

    (ledger,) = set(ledgers)
    assert sorted(ledger.refused) == [
        (f"{FLOP}/{CORNER}/{HOLD}", 0, HOLD_LINE), (f"{FLOP}/{CORNER}/{SETUP}", 0, SECOND_LINE)]
    refused = record["cells"][FLOP][CORNER]["bytes"]["refused"]
    assert [(entry["table"], entry["axis"], entry["position"]) for entry in refused] == [(HOLD, 0, HOLD_LINE)]
    assert refused[0]["bytes"] > refused[0]["left"]
    assert [(line["table"], line["position"]) for line in budget_of(tmp_path)["lines"]] == [(SETUP, FIRST_LINE)]
    (left_out,) = record["left_out"]
    assert left_out["key"] == f"miss:{FLOP}/{CORNER}/{HOLD}"
    assert left_out["reason"].endswith(f"when the cell's bytes ran out (its line needs {refused[0]['bytes']} bytes, "
                                       f"{refused[0]['left']} are left)")


# COMMAND LINE

def pending_list(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}   made-up row\n" for key in keys))
    return path


def run_cli(tmp_path, monkeypatch, left_out, pending, tables=SETUP):
    calls = []

    def fake(plan, cells, corners, lib_dir, build_dir, command, **options):
        calls.append(options["tables"])
        return {"run_id": "slice-run", "tables": options["tables"], "left_out": left_out, "wall_seconds": 1.0,
                "cores": 1, "cells": {FLOP: {CORNER: {"transients": 3, "cached": 0, "cpu_seconds": 1.0}}}}

    monkeypatch.setattr(runner, "characterise", fake)
    status = cli.main(["characterise", str(PLAN), "--cells", FLOP, "--corners", CORNER, "--tables", tables,
                       "--lib", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"), "--pending", str(pending)])
    return status, calls


def test_cli_left_out_sliced_table_fails(tmp_path, monkeypatch, capsys):
    key = f"miss:{FLOP}/{CORNER}/{SETUP}"
    status, calls = run_cli(tmp_path, monkeypatch, [{"key": key, "reason": "made-up"}], pending_list(tmp_path))
    assert status == 1 and calls == [[SETUP]]
    assert "NOT LISTED" in capsys.readouterr().err


def test_cli_listed_left_out_sliced_table_passes(tmp_path, monkeypatch):
    key = f"miss:{FLOP}/{CORNER}/{SETUP}"
    status, _ = run_cli(tmp_path, monkeypatch, [{"key": key, "reason": "made-up"}], pending_list(tmp_path, key))
    assert status == 0


def test_cli_slice_leaves_rows_of_other_tables_alone(tmp_path, monkeypatch):
    pending = pending_list(tmp_path, f"miss:{FLOP}/{CORNER}/hold_rising_D_rise")
    status, _ = run_cli(tmp_path, monkeypatch, [], pending)
    assert status == 0


def test_cli_slice_error_exits_non_zero(tmp_path, monkeypatch, capsys):
    def refused(*arguments, **options):
        raise SliceError("made-up refusal")

    monkeypatch.setattr(runner, "characterise", refused)
    status = cli.main(["characterise", str(PLAN), "--cells", FLOP, "--corners", CORNER, "--tables", SETUP,
                       "--lib", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs")])
    assert status == 2
    assert "plovt: made-up refusal" in capsys.readouterr().err
