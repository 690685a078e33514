import copy
import hashlib
import json
from pathlib import Path

import pytest

from plovt.plan import (
    REFINE_MAX, TEMP_MAX, TEMP_MIN, TOP_KEYS, UNSEEN_MAX, VDD_MAX, VDD_MIN, PlanError, load_plan,
)

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "plans" / "default.json"
CASES = Path(__file__).resolve().parent / "cases" / "plans"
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
    assert plan.cells == ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_dllrq_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1")
    assert plan.nominal == "typ_1p20V_25C"
    assert plan.sha256 == hashlib.sha256(DEFAULT.read_bytes()).hexdigest()
    assert plan.raw == json.loads(DEFAULT.read_text())
    assert plan.refine == {"constraint_slew": 8, "pulse_slew": 6, "delay_slew": 0, "delay_load": 3}
    assert plan.caps("sg13g2_dlhq_1") == plan.caps("sg13g2_dfrbp_1") == plan.refine
    assert plan.caps("sg13g2_dllrq_1") == {"constraint_slew": 8, "pulse_slew": 6, "delay_slew": 1, "delay_load": 3}
    assert plan.caps("sg13g2_dfrbpq_2") == {"constraint_slew": 8, "pulse_slew": 6, "delay_slew": 3, "delay_load": 3}
    assert (plan.per_table, plan.seed, plan.pool_limit) == (3, 7, "cores")


def test_scan_plan_loads_at_caps_of_zero():
    # the only caps at which sg13g2_sdfbbp_1 fits 50 KB
    plan = load_plan(DEFAULT.parent / "sdfbbp_1.json")
    assert plan.cells == ("sg13g2_sdfbbp_1",)
    assert plan.caps("sg13g2_sdfbbp_1") == {"constraint_slew": 0, "pulse_slew": 0, "delay_slew": 0, "delay_load": 0}
    raw = json.loads(DEFAULT.read_text())
    assert {key: value for key, value in plan.raw.items() if key not in ("cells", "refine")} == {
        key: value for key, value in raw.items() if key not in ("cells", "refine")}


def test_corner_lists():
    plan = load_plan(DEFAULT)
    assert plan.output_corners() == ["typ_1p20V_25C", "typ_1p08V_85C"]
    assert plan.target_corners() == ["typ_1p08V_85C"]
    fit = plan.fit_corners()
    assert len(fit) == 8
    assert "typ_1p20V_25C" not in fit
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
    rejected(write(tmp_path, changed((["nominal"], "typ_1p50V_25C"))), "nominal")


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
