import copy
import dataclasses
import hashlib
import json
import shutil
from pathlib import Path

import pytest

from plovt import kit as kits
from plovt import liberty
from plovt import plan as plan_module
from plovt.cells import CELLS
from plovt.plan import (
    BUDGET_KEYS, LINE_KEYS, REFINE_KEYS, REFINE_MAX, TEMP_MAX, TEMP_MIN, TOP_KEYS, UNSEEN_MAX, VDD_MAX, VDD_MIN,
    PlanError, check_cached_budget, largest_size, load_plan,
)

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "plans" / "default.json"
CASES = Path(__file__).resolve().parent / "cases" / "plans"
BUDGET_CASES = Path(__file__).resolve().parent / "cases" / "budget"
SCAN, NOMINAL, TARGET = "sg13g2_sdfbbp_1", "typ_1p20V_25C", "typ_1p08V_85C"
DELETE = object()


# HELPERS

def changed(*edits):
    plan = json.loads(DEFAULT.read_text())
    for where, value in edits:
        parent = plan
        for step in where[:-1]:
            parent = parent[step]
        if value is DELETE:
            del parent[where[-1]]
        else:
            parent[where[-1]] = copy.deepcopy(value)
    return plan


def write(tmp_path, plan, name="plan.json"):
    path = tmp_path / name
    path.write_text(json.dumps(plan))
    return path


def rejected(path, key):
    with pytest.raises(PlanError) as caught:
        load_plan(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: {key}: "), message
    return message


# DEFAULT PLAN

def test_default_plan_loads():
    plan = load_plan(DEFAULT)
    assert plan.kit == plan.pdk.name == "ihp-sg13g2"
    assert plan.cells == ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_dlhq_1",
                          "sg13g2_slgcp_1")
    assert plan.nominal == "typ_1p20V_25C"
    assert plan.sha256 == hashlib.sha256(DEFAULT.read_bytes()).hexdigest()
    assert plan.raw == json.loads(DEFAULT.read_text())
    assert plan.refine == {"constraint_slew": 8, "pulse_slew": 6, "delay_slew": 0, "delay_load": 3}
    assert plan.caps("sg13g2_dlhq_1") == plan.caps(SCAN) == plan.refine
    assert plan.caps("sg13g2_dfrbp_1") == plan.caps("sg13g2_slgcp_1") == {
        "constraint_slew": 8, "pulse_slew": 6, "delay_slew": 2, "delay_load": 3}
    assert plan.caps("sg13g2_dllrq_1") == {"constraint_slew": 8, "pulse_slew": 6, "delay_slew": 1, "delay_load": 3}
    assert plan.caps("sg13g2_dfrbpq_2") == {"constraint_slew": 8, "pulse_slew": 6, "delay_slew": 3, "delay_load": 3}
    assert (plan.per_table, plan.seed, plan.pool_limit) == (3, 7, "cores")


def test_corner_lists():
    plan = load_plan(DEFAULT)
    assert plan.output_corners() == ["typ_1p20V_25C", "typ_1p50V_25C", "typ_1p08V_85C"]
    assert plan.target_corners() == ["typ_1p08V_85C"]
    fit = plan.fit_corners()
    assert len(fit) == 8
    assert "typ_1p20V_25C" not in fit
    assert "typ_1p50V_25C" in fit  # a grid point that is also an output corner
    assert fit[0] == "typ_0p90V_m40C" and fit[-1] == "typ_1p50V_125C"


def test_headers_by_corner():
    plan = load_plan(DEFAULT)
    nominal = plan.header("typ_1p20V_25C")
    assert (nominal.nom_voltage, nominal.nom_temperature) == (1.2, 25)

    target = plan.header("typ_1p08V_85C")
    assert target.corner == "typ_1p08V_85C"
    assert (target.nom_voltage, target.nom_temperature) == (1.08, 85)
    assert target.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert target.templates == nominal.templates

    fit = plan.header("typ_0p90V_m40C")
    assert (fit.nom_voltage, fit.nom_temperature) == (0.9, -40)
    with pytest.raises(PlanError):
        plan.header("typ_1p10V_25C")


# FILE AND JSON ERRORS

@pytest.mark.parametrize("name, key", [
    ("duplicate_top.json", "kit"),
    ("duplicate_target_key.json", "targets[0].vdd"),
    ("nan.json", "targets[0].vdd"),
    ("infinity.json", "fit_grid.vdd[2]"),
    ("minus_infinity.json", "fit_grid.temp[0]"),
    ("overflow.json", "targets[0].vdd"),
    ("unclosed.json", "(json)"),
])
def test_case_files_rejected(name, key):
    rejected(CASES / name, key)


def test_missing_file(tmp_path):
    rejected(tmp_path / "absent.json", "(file)")


def test_top_level_not_an_object(tmp_path):
    path = tmp_path / "plan.json"
    path.write_text("[1, 2]")
    rejected(path, "(top)")


def test_failure_writes_nothing(tmp_path):
    path = write(tmp_path, changed((["kit"], "nokit")))
    before = path.read_bytes()
    rejected(path, "kit")
    assert list(tmp_path.iterdir()) == [path]
    assert path.read_bytes() == before


# KEYS

@pytest.mark.parametrize("key", TOP_KEYS)
def test_missing_top_key(tmp_path, key):
    rejected(write(tmp_path, changed(([key], DELETE))), key)


@pytest.mark.parametrize("where, key", [
    (["extra"], "extra"),
    (["targets", 0, "corner"], "targets[0].corner"),
    (["fit_grid", "step"], "fit_grid.step"),
    (["refine", "hold_slew"], "refine.hold_slew"),
    (["unseen", "count"], "unseen.count"),
    (["pool", "jobs"], "pool.jobs"),
])
def test_unknown_key(tmp_path, where, key):
    rejected(write(tmp_path, changed((where, 1))), key)


@pytest.mark.parametrize("where, key", [
    (["targets", 0, "temp"], "targets[0].temp"),
    (["fit_grid", "vdd"], "fit_grid.vdd"),
    (["refine", "delay_load"], "refine.delay_load"),
    (["refine", "pulse_slew"], "refine.pulse_slew"),
    (["unseen", "seed"], "unseen.seed"),
    (["pool", "limit"], "pool.limit"),
])
def test_missing_nested_key(tmp_path, where, key):
    rejected(write(tmp_path, changed((where, DELETE))), key)


# TYPES

@pytest.mark.parametrize("where, value, key", [
    (["kit"], 5, "kit"),
    (["cells"], "sg13g2_dlhq_1", "cells"),
    (["cells", 1], 3, "cells[1]"),
    (["nominal"], 1, "nominal"),
    (["targets"], {"process": "typ", "vdd": 1.08, "temp": 85}, "targets"),
    (["targets", 0], "typ_1p08V_85C", "targets[0]"),
    (["targets", 0, "vdd"], "1.08", "targets[0].vdd"),
    (["targets", 0, "vdd"], True, "targets[0].vdd"),
    (["targets", 0, "temp"], False, "targets[0].temp"),
    (["fit_grid"], [0.9, 1.2], "fit_grid"),
    (["fit_grid", "vdd"], 1.2, "fit_grid.vdd"),
    (["refine"], [3, 2, 1, 1], "refine"),
    (["refine", "delay_slew"], True, "refine.delay_slew"),
    (["refine", "constraint_slew"], 1.0, "refine.constraint_slew"),
    (["refine", "pulse_slew"], "2", "refine.pulse_slew"),
    (["refine", "delay_load"], [0, 1, 0, 0, 0, 0], "refine.delay_load"),
    (["refine", "delay_load"], None, "refine.delay_load"),
    (["unseen", "per_table"], True, "unseen.per_table"),
    (["unseen", "per_table"], 1.5, "unseen.per_table"),
    (["unseen", "seed"], "7", "unseen.seed"),
    (["pool", "limit"], 2, "pool.limit"),
])
def test_wrong_type(tmp_path, where, value, key):
    rejected(write(tmp_path, changed((where, value))), key)


@pytest.mark.parametrize("where, key", [
    (["cells"], "cells"),
    (["shipped"], "shipped"),
    (["targets"], "targets"),
    (["fit_grid", "vdd"], "fit_grid.vdd"),
    (["refine", "delay_slew"], "refine.delay_slew"),
])
def test_empty_list(tmp_path, where, key):
    rejected(write(tmp_path, changed((where, []))), key)


# KIT, CELLS, SHIPPED

def test_unknown_kit(tmp_path):
    assert "nokit" in rejected(write(tmp_path, changed((["kit"], "nokit"))), "kit")


def test_unknown_cell(tmp_path):
    rejected(write(tmp_path, changed((["cells", 1], "sg13g2_inv_1"))), "cells[1]")


def test_duplicate_cell(tmp_path):
    rejected(write(tmp_path, changed((["cells", 1], "sg13g2_dfrbp_1"))), "cells[1]")


def test_corner_not_shipped(tmp_path):
    plan = changed((["shipped"], ["typ_1p20V_25C", "typ_1p10V_25C"]))
    rejected(write(tmp_path, plan), "shipped[1]")


def test_garbled_shipped_name(tmp_path):
    plan = changed((["shipped"], ["typ_1p20V_25C", "typ_1.5V_25C"]))
    rejected(write(tmp_path, plan), "shipped[1]")


def test_duplicate_shipped(tmp_path):
    plan = changed((["shipped"], ["typ_1p20V_25C", "typ_1p20V_25C"]))
    rejected(write(tmp_path, plan), "shipped[1]")


def test_nominal_not_in_shipped(tmp_path):
    rejected(write(tmp_path, changed((["nominal"], "slow_1p08V_125C"))), "nominal")


def test_second_shipped_corner_accepted(tmp_path):
    plan = load_plan(write(tmp_path, changed((["shipped"], ["typ_1p20V_25C", "slow_1p08V_125C"]))))
    assert plan.header("slow_1p08V_125C").process == "ss"
    assert plan.output_corners() == ["typ_1p20V_25C", "slow_1p08V_125C", "typ_1p08V_85C"]


# TARGETS AND FIT GRID

@pytest.mark.parametrize("where, value, key", [
    (["targets", 0, "process"], "nom", "targets[0].process"),
    (["targets", 0, "process"], "slow", "targets[0].process"),
    (["fit_grid", "process"], "fast", "fit_grid.process"),
    (["targets", 0, "temp"], 85.5, "targets[0].temp"),
    (["targets", 0, "vdd"], 1.085, "targets[0].vdd"),
    (["targets", 0], {"process": "typ", "vdd": 1.2, "temp": 25}, "targets[0]"),
    (["targets", 0], {"process": "typ", "vdd": 1.5, "temp": 125}, "targets[0]"),
    (["fit_grid", "vdd"], [1.2], "fit_grid.vdd"),
    (["fit_grid", "vdd"], [0.9, 1.5, 1.2], "fit_grid.vdd[2]"),
    (["fit_grid", "vdd"], [0.9, 0.9, 1.5], "fit_grid.vdd[1]"),
    (["fit_grid", "vdd"], [0.9, 1.005, 1.5], "fit_grid.vdd[1]"),
    (["fit_grid", "temp"], [-40, 25, 25], "fit_grid.temp[2]"),
    (["fit_grid", "temp"], [-40.5, 25, 125], "fit_grid.temp[0]"),
])
def test_bad_corner(tmp_path, where, value, key):
    rejected(write(tmp_path, changed((where, value))), key)


def test_duplicate_target(tmp_path):
    target = {"process": "typ", "vdd": 1.08, "temp": 85}
    rejected(write(tmp_path, changed((["targets"], [target, target]))), "targets[1]")


def test_fit_grid_process_follows_slow_nominal(tmp_path):
    plan = changed((["nominal"], "slow_1p08V_125C"), (["shipped"], ["slow_1p08V_125C"]))
    rejected(write(tmp_path, plan), "fit_grid.process")


# BOUNDS

@pytest.mark.parametrize("where, value, key", [
    (["targets", 0, "vdd"], round(VDD_MIN - 0.01, 2), "targets[0].vdd"),
    (["targets", 0, "vdd"], round(VDD_MAX + 0.01, 2), "targets[0].vdd"),
    (["targets", 0, "temp"], TEMP_MIN - 1, "targets[0].temp"),
    (["targets", 0, "temp"], TEMP_MAX + 1, "targets[0].temp"),
    (["fit_grid", "vdd", 0], round(VDD_MIN - 0.01, 2), "fit_grid.vdd[0]"),
    (["fit_grid", "temp", 2], TEMP_MAX + 1, "fit_grid.temp[2]"),
    (["refine", "pulse_slew"], REFINE_MAX + 1, "refine.pulse_slew"),
    (["refine", "delay_load"], -1, "refine.delay_load"),
    (["unseen", "per_table"], 0, "unseen.per_table"),
    (["unseen", "per_table"], UNSEEN_MAX + 1, "unseen.per_table"),
    (["unseen", "seed"], -1, "unseen.seed"),
    (["pool", "limit"], "cores3", "pool.limit"),
])
def test_just_past_limit(tmp_path, where, value, key):
    rejected(write(tmp_path, changed((where, value))), key)


@pytest.mark.parametrize("where, value", [
    (["targets", 0, "vdd"], VDD_MIN),
    (["targets", 0, "vdd"], VDD_MAX),
    (["targets", 0, "temp"], TEMP_MIN),
    (["targets", 0, "temp"], TEMP_MAX),
    (["fit_grid", "temp"], [TEMP_MIN, 25, TEMP_MAX]),
    (["refine", "pulse_slew"], REFINE_MAX),
    (["refine", "delay_load"], 0),
    (["unseen", "per_table"], UNSEEN_MAX),
    (["unseen", "seed"], 0),
    (["pool", "limit"], "cores2"),
])
def test_limit_accepted(tmp_path, where, value):
    load_plan(write(tmp_path, changed((where, value))))


@pytest.mark.parametrize("name", ["constraint_slew", "pulse_slew", "delay_slew", "delay_load"])
def test_refine_cap_past_limit_named(tmp_path, name):
    message = rejected(write(tmp_path, changed((["refine", name], REFINE_MAX + 1))), f"refine.{name}")
    assert f"0 to {REFINE_MAX}" in message


def test_extrapolated_corners(tmp_path):
    temps = [-41, -40, 125, 126]
    targets = [{"process": "typ", "vdd": 1.08, "temp": temp} for temp in temps]
    plan = load_plan(write(tmp_path, changed((["targets"], targets))))
    assert [plan.extrapolated(corner) for corner in plan.target_corners()] == [True, False, False, True]
    assert not plan.extrapolated("typ_1p20V_25C")


# SLICES

def test_slice_defaults_to_whole_plan():
    plan = load_plan(DEFAULT)
    assert plan.slice(None, None) == (list(plan.cells), plan.output_corners())
    assert plan.slice(["sg13g2_dlhq_1"], ["typ_1p08V_85C"]) == (["sg13g2_dlhq_1"], ["typ_1p08V_85C"])


def test_slice_cell_outside_plan():
    plan = load_plan(DEFAULT)
    with pytest.raises(PlanError, match=r": --cells: .*sg13g2_inv_1"):
        plan.slice(["sg13g2_inv_1"], None)


def test_slice_unknown_corner():
    plan = load_plan(DEFAULT)
    with pytest.raises(PlanError, match=r": --corners: .*typ_1p10V_25C"):
        plan.slice(None, ["typ_1p10V_25C"])


# CACHED RUN BUDGET

@pytest.fixture(scope="module")
def plan():
    return load_plan(DEFAULT)


def kit_grid_size(plan, cell, corner):
    """The cell's kit-grid text at the widest numbers, under the reader's longest command line."""
    command = (f"plovt characterise {plan.path} --cells {','.join(plan.cells)} "
               f"--corners {','.join(plan.output_corners())}")
    return largest_size(CELLS[cell], plan.header(corner), dict.fromkeys(REFINE_KEYS, 0), command)


def base_record(cell=SCAN, corner=NOMINAL):
    record = json.loads((BUDGET_CASES / f"{SCAN}.{NOMINAL}.budget.json").read_text())
    return {**record, "cell": cell, "corner": corner}


def place(build, record, cell=SCAN, corner=NOMINAL, results=True):
    """Writes the record where the cell's last run at the corner leaves it, with the run's results beside it."""
    folder = build / "char" / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.budget.json"
    if isinstance(record, Path):
        shutil.copyfile(record, path)
    elif record is not None:
        path.write_text(json.dumps(record))
    if results:
        (folder / f"{cell}.json").write_text("{}")
    return path


def filled(room, cell=SCAN, corner=NOMINAL):
    """A record whose base text, lines and reserve leave room bytes under the limit (below zero: past it)."""
    record = base_record(cell, corner)
    given = liberty.MAX_CELL_BYTES - record["base"] - record["reserve"] - room
    assert given > 200
    sizes = [97, given - 2 * 97 - 1, 98]  # unequal, so that only their sum can land on the limit
    record["lines"] = [dict(line, bytes=size) for line, size in zip(record["lines"], sizes)]
    return record


def stopped(plan, build, key, cells=(SCAN,), corners=(NOMINAL,)):
    with pytest.raises(PlanError) as caught:
        check_cached_budget(plan, build, list(cells), list(corners))
    message = str(caught.value)
    assert "\n" not in message and caught.value.key == key, message
    return message


def test_case_record_fits(tmp_path, plan):
    place(tmp_path, BUDGET_CASES / f"{SCAN}.{NOMINAL}.budget.json")
    check_cached_budget(plan, tmp_path, [SCAN], [NOMINAL])


@pytest.mark.parametrize("corner", [NOMINAL, TARGET])
def test_lines_one_byte_under_the_limit_pass(tmp_path, plan, corner):
    place(tmp_path, filled(1, corner=corner), corner=corner)
    check_cached_budget(plan, tmp_path, [SCAN], [corner])


def test_lines_at_the_limit_pass(tmp_path, plan):
    place(tmp_path, filled(0))
    check_cached_budget(plan, tmp_path, [SCAN], [NOMINAL])


@pytest.mark.parametrize("corner", [NOMINAL, TARGET])
def test_lines_one_byte_over_the_limit_stop(tmp_path, plan, corner):
    record = filled(-1, corner=corner)
    path = place(tmp_path, record, corner=corner)
    message = stopped(plan, tmp_path, "lines", corners=[corner])
    assert message.startswith(f"{path}: lines: {SCAN} at {corner} is short by 1 byte: ")
    assert f"run {record['run_id']}" in message


@pytest.mark.parametrize("key", ["base", "reserve"])
def test_base_and_reserve_count_against_the_limit(tmp_path, plan, key):
    record = filled(0)
    record[key] += 1
    place(tmp_path, record)
    assert "is short by 1 byte:" in stopped(plan, tmp_path, "lines")


def test_shortfall_message_gives_the_figures(tmp_path, plan):
    record = filled(-2)
    path = place(tmp_path, record)
    given = sum(line["bytes"] for line in record["lines"])
    assert stopped(plan, tmp_path, "lines") == (
        f"{path}: lines: {SCAN} at {NOMINAL} is short by 2 bytes: run {record['run_id']} gave out 3 lines of "
        f"{given} bytes, which with its base text of {record['base']} bytes and the reserve of "
        f"{record['reserve']} bytes pass the 51200 byte limit")


def test_shortfall_in_bytes(tmp_path, plan):
    place(tmp_path, filled(-123))
    assert "is short by 123 bytes:" in stopped(plan, tmp_path, "lines")


def test_every_cell_and_corner_of_the_slice_checked(tmp_path, plan):
    # the first cell and corner fit, so the check must go on to the later ones
    place(tmp_path, filled(1, cell="sg13g2_dlhq_1"), cell="sg13g2_dlhq_1")
    place(tmp_path, filled(1))
    place(tmp_path, filled(-2, corner=TARGET), corner=TARGET)
    message = stopped(plan, tmp_path, "lines", cells=["sg13g2_dlhq_1", SCAN], corners=[NOMINAL, TARGET])
    assert f"{SCAN} at {TARGET} is short by 2 bytes" in message


def test_cells_outside_the_slice_not_read(tmp_path, plan):
    place(tmp_path, "garbled", cell="sg13g2_dlhq_1")
    place(tmp_path, filled(-1, corner=TARGET), corner=TARGET)
    check_cached_budget(plan, tmp_path, [SCAN], [NOMINAL])


def test_no_run_checks_nothing(tmp_path, plan):
    check_cached_budget(plan, tmp_path, list(plan.cells), plan.output_corners())


def test_record_without_results_is_checked(tmp_path, plan):
    place(tmp_path, filled(-1), results=False)
    assert "is short by 1 byte" in stopped(plan, tmp_path, "lines")


def test_results_without_record_stop(tmp_path, plan):
    path = place(tmp_path, None)
    message = stopped(plan, tmp_path, "(file)")
    assert message.startswith(f"{path}: (file): missing") and f"{SCAN}.json" in message


@pytest.mark.parametrize("name, key", [
    ("not_json.budget.json", "(json)"),
    ("without_base.budget.json", "base"),
    ("duplicate_key.budget.json", "reserve"),
    ("nan_bytes.budget.json", "lines[0].bytes"),
])
def test_garbled_record_files_stop(tmp_path, plan, name, key):
    path = place(tmp_path, BUDGET_CASES / name)
    assert stopped(plan, tmp_path, key).startswith(f"{path}: {key}: ")


def test_unreadable_record_stops(tmp_path, plan):
    path = place(tmp_path, None)
    path.mkdir()
    assert stopped(plan, tmp_path, "(file)").startswith(f"{path}: (file): cannot read")


def edited(*edits):
    record = base_record()
    for where, value in edits:
        parent = record
        for step in where[:-1]:
            parent = parent[step]
        if value is DELETE:
            del parent[where[-1]]
        else:
            parent[where[-1]] = value
    return record


@pytest.mark.parametrize("key", BUDGET_KEYS)
def test_record_key_missing(tmp_path, plan, key):
    place(tmp_path, edited(([key], DELETE)))
    assert "missing" in stopped(plan, tmp_path, key)


@pytest.mark.parametrize("key", LINE_KEYS)
def test_line_key_missing(tmp_path, plan, key):
    place(tmp_path, edited((["lines", 1, key], DELETE)))
    assert "missing" in stopped(plan, tmp_path, f"lines[1].{key}")


@pytest.mark.parametrize("where, value, key, words", [
    (["format"], "plovt-budget-0", "format", "is not plovt-budget-1"),
    (["format"], 1, "format", "is not plovt-budget-1"),
    (["spare"], 0, "spare", "unknown key"),
    (["lines", 0, "spare"], 0, "lines[0].spare", "unknown key"),
    (["run_id"], 7, "run_id", "must be a string"),
    (["run_id"], "", "run_id", "is empty"),
    (["cell"], "sg13g2_dlhq_1", "cell", f"not the {SCAN}"),
    (["cell"], None, "cell", "must be a string"),
    (["corner"], TARGET, "corner", f"not the {NOMINAL}"),
    (["limit"], liberty.MAX_CELL_BYTES - 1, "limit", "writer's 51200 byte limit"),
    (["limit"], "51200", "limit", "must be an integer"),
    (["base"], -1, "base", "below 0"),
    (["base"], 39872.0, "base", "must be an integer"),
    (["base"], "39872", "base", "must be an integer"),
    (["base"], None, "base", "must be an integer"),
    (["reserve"], -1, "reserve", "below 0"),
    (["reserve"], 640.5, "reserve", "must be an integer"),
    (["spent"], True, "spent", "must be an integer"),
    (["left"], -liberty.MAX_CELL_BYTES - 1, "left", "below -51200"),
    (["left"], 1.5, "left", "must be an integer"),
    (["lines"], {"table": "setup_rising_D_rise"}, "lines", "must be a list"),
    (["lines", 2], 97, "lines[2]", "must be an object"),
    (["lines", 0, "bytes"], -1, "lines[0].bytes", "below 0"),
    (["lines", 0, "bytes"], 97.0, "lines[0].bytes", "must be an integer"),
    (["lines", 0, "bytes"], "97", "lines[0].bytes", "must be an integer"),
    (["lines", 0, "table"], "", "lines[0].table", "is empty"),
    (["lines", 0, "table"], 3, "lines[0].table", "must be a string"),
    (["lines", 0, "axis"], 2, "lines[0].axis", "outside 0 to 1"),
    (["lines", 0, "axis"], -1, "lines[0].axis", "outside 0 to 1"),
    (["lines", 0, "position"], "2.675e-10", "lines[0].position", "must be a number"),
    (["lines", 0, "position"], None, "lines[0].position", "must be a number"),
])
def test_garbled_record_stops(tmp_path, plan, where, value, key, words):
    path = place(tmp_path, edited((where, value)))
    message = stopped(plan, tmp_path, key)
    assert message.startswith(f"{path}: {key}: ") and words in message, message


def test_record_of_another_cell_stops(tmp_path, plan):
    # a record of sg13g2_dlhq_1 under the scan flip-flop's name, well inside the limit
    path = place(tmp_path, base_record(cell="sg13g2_dlhq_1"))
    message = stopped(plan, tmp_path, "cell")
    assert message == f"{path}: cell: sg13g2_dlhq_1 is not the {SCAN} that the file name gives"


def test_check_leaves_the_kit_grid_alone(tmp_path, monkeypatch, plan):
    # the record's own base stands for the cell's text, so a cell the writer could not size is still judged
    broken = dataclasses.replace(CELLS[SCAN], group=dict(CELLS[SCAN].group, kind="register"))
    monkeypatch.setattr(plan_module, "CELLS", dict(CELLS, **{SCAN: broken}))
    place(tmp_path, filled(0))
    check_cached_budget(plan, tmp_path, [SCAN], [NOMINAL])
    place(tmp_path, filled(-1))
    assert "is short by 1 byte" in stopped(plan, tmp_path, "lines")


def test_record_with_no_lines_fits(tmp_path, plan):
    place(tmp_path, edited((["lines"], [])))
    check_cached_budget(plan, tmp_path, [SCAN], [NOMINAL])


def test_base_of_nothing_is_read(tmp_path, plan):
    place(tmp_path, edited((["base"], 0)))
    check_cached_budget(plan, tmp_path, [SCAN], [NOMINAL])


def test_kit_grid_size_follows_the_writer(plan):
    header = kits.read_header(kits.shipped_liberty(plan.pdk, NOMINAL))
    command = (f"plovt characterise {DEFAULT} --cells {','.join(plan.cells)} "
               f"--corners {','.join(plan.output_corners())}")
    size = kit_grid_size(plan, SCAN, NOMINAL)
    assert size == largest_size(CELLS[SCAN], header, dict.fromkeys(REFINE_KEYS, 0), command)
    assert size <= liberty.MAX_CELL_BYTES


@pytest.mark.parametrize("corner", [NOMINAL, TARGET])
def test_run_at_the_limit_of_its_base_passes_where_the_kit_grid_would_not(tmp_path, plan, corner):
    # the kit-grid text at the widest numbers is longer than any real text of the cell
    record = filled(0, corner=corner)
    given = sum(line["bytes"] for line in record["lines"])
    assert kit_grid_size(plan, SCAN, corner) + given + record["reserve"] > liberty.MAX_CELL_BYTES
    place(tmp_path, record, corner=corner)
    check_cached_budget(plan, tmp_path, [SCAN], [corner])
