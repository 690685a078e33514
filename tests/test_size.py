import dataclasses
import json
import random
import re
from pathlib import Path

import pytest

from plovt import kit as kits
from plovt import liberty, plan
from plovt.cells import CELLS, leakage_states
from plovt.kit import KitError
from plovt.liberty import LibertyError, read_leakage, read_pins, read_power, read_tables, write_cell_library
from plovt.plan import (
    REFINE_KEYS, REFINE_MAX, PlanError, largest_results, largest_size, load_plan, oversized_cell,
)

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "plans" / "default.json"
COMMITTED = ROOT / "lib" / "typ_1p20V_25C"
CORNER = "typ_1p20V_25C"
COMMAND = "plovt characterise plans/default.json --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --corners typ_1p20V_25C"
ZERO = dict.fromkeys(REFINE_KEYS, 0)
FLOP, LATCH = CELLS["sg13g2_dfrbp_1"], CELLS["sg13g2_dlhq_1"]


@pytest.fixture(scope="module")
def header():
    return kits.read_header(kits.shipped_liberty(kits.get_kit("ihp-sg13g2"), CORNER))


@pytest.fixture(scope="module")
def caps():
    return {name: value for name, value in json.loads(DEFAULT.read_text())["refine"].items() if name != "cells"}


# HELPERS

def _plan(tmp_path, cells=None, **changed):
    """The default plan with changed plan-wide caps and no cell of its own caps."""
    raw = json.loads(DEFAULT.read_text())
    raw["refine"].update(changed)
    del raw["refine"]["cells"]
    if cells is not None:
        raw["cells"] = cells
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(raw))
    return path


def _refused(path):
    with pytest.raises(PlanError) as caught:
        load_plan(path)
    assert caught.value.key == "refine", str(caught.value)
    return str(caught.value)


def _bytes_in(message):
    return int(re.search(r"could reach (\d+) bytes", message)[1])


def _reader_threshold(tmp_path, key):
    """The largest cap of key that the plan reader accepts, the other caps as in the default plan."""
    for cap in range(REFINE_MAX + 1):
        try:
            load_plan(_plan(tmp_path, **{key: cap}))
        except PlanError:
            return cap - 1
    return REFINE_MAX


def _table_numbers(text):
    cell_text = text.split("  cell (")[1]
    rows = re.findall(r'(?:values \(|index_\d \(|^ +)"([^"]*)"', cell_text, re.MULTILINE)
    return [number for row in rows for number in row.split(", ")]


# WIDEST NUMBERS

@pytest.mark.parametrize("value, text", [(0.99e-30, "0"), (-0.99e-30, "0"), (1.01e-30, "1.01e-30"),
                                         (-1.01e-30, "-1.01e-30"), (0.0, "0"), (-0.0, "0")])
def test_smallest_magnitude_is_written_as_zero(value, text):
    assert liberty._fmt(value) == text


@pytest.mark.parametrize("value", [1e30, -1e30, 1.2e31, float("inf"), float("nan")])
def test_largest_magnitude_is_refused(value):
    with pytest.raises(liberty.LibertyError, match="no value"):
        liberty._fmt(value)


def test_just_below_largest_magnitude_is_written():
    assert liberty._fmt(9.9999e29) == "9.9999e+29"


def test_widest_number_texts():
    generator = random.Random(11)
    magnitudes = [generator.uniform(1, 10) * 10.0 ** exponent for exponent in range(-320, 30)]
    magnitudes += [9.99995 * 10.0 ** exponent for exponent in range(-320, 29)]

    assert len(liberty._fmt(plan.WIDEST_VALUE)) == 11
    assert max(len(liberty._fmt(sign * value)) for value in magnitudes for sign in (1, -1)) == 11
    assert len(liberty._fmt(plan.WIDEST_POSITIVE)) == max(len(liberty._fmt(value)) for value in magnitudes) == 10
    assert len(f"{plan.WIDEST_AREA:.10g}") == max(len(f"{value:.10g}") for value in magnitudes) == 16


def test_every_table_number_is_widest(tmp_path, header, caps):
    for cell in CELLS.values():
        text = liberty.library_text(largest_results(cell, header, caps, COMMAND), header)
        numbers = _table_numbers(text)
        assert len(numbers) > 1000
        assert {len(number) for number in numbers} == {11}, cell.name


# LARGEST FILE

@pytest.mark.parametrize("name", ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])
def test_caps_zero_not_below_committed_library(header, name):
    committed = (COMMITTED / f"{name}.lib").stat().st_size
    assert largest_size(CELLS[name], header, ZERO, COMMAND) >= committed


def test_largest_file_reads_back(tmp_path, header, caps):
    delay = (7 + caps["delay_slew"], 7 + caps["delay_load"])
    constraint = (4 + caps["constraint_slew"],) * 2
    pulse = (4 + caps["pulse_slew"],)
    passive = (7 + caps["delay_slew"],)
    for cell in CELLS.values():
        results = largest_results(cell, header, caps, COMMAND)
        path = write_cell_library(results, header, tmp_path / CORNER / f"{cell.name}.lib")
        assert path.stat().st_size == largest_size(cell, header, caps, COMMAND)

        # Every table carries its own index at the capped size
        timing = read_tables(path, cell.name)
        assert len(timing) == sum(len(arc["tables"]) for arc in results["arcs"])
        for entry in timing:
            if entry["timing_type"] == "min_pulse_width":
                expected = pulse
            elif entry["table"].endswith("constraint"):
                expected = constraint
            else:
                expected = delay
            assert tuple(len(axis) for axis in entry["index"]) == expected, entry["table"]
        power = read_power(path, cell.name)
        assert len(power) == sum(len(group["tables"]) for group in results["internal_power"])
        for entry in power:
            expected = delay if entry["related_pin"] else passive
            assert tuple(len(axis) for axis in entry["index"]) == expected

        _, states = read_leakage(path, cell.name)
        assert len(states) == len(leakage_states(cell))
        assert set(read_pins(path, cell.name)) == {pin.name for pin in cell.pins}


# SIZE RULE IN THE PLAN READER

def test_default_plan_fits(header, caps):
    assert oversized_cell(header, caps, COMMAND) is None
    load_plan(DEFAULT)


@pytest.mark.parametrize("key", ["constraint_slew", "delay_slew", "delay_load"])
def test_caps_just_past_the_limit_refused(tmp_path, key):
    threshold = _reader_threshold(tmp_path, key)
    assert 0 <= threshold < REFINE_MAX

    load_plan(_plan(tmp_path, **{key: threshold}))
    message = _refused(_plan(tmp_path, **{key: threshold + 1}))
    assert "sg13g2_dfrbp_1" in message
    assert _bytes_in(message) > liberty.MAX_CELL_BYTES


@pytest.mark.parametrize("key", ["constraint_slew", "delay_slew", "delay_load"])
def test_threshold_agrees_with_the_writer(tmp_path, header, caps, key):
    sizes = [largest_size(FLOP, header, dict(caps, **{key: cap}), COMMAND) for cap in range(REFINE_MAX + 1)]
    threshold = max(cap for cap, size in enumerate(sizes) if size <= liberty.MAX_CELL_BYTES)
    assert threshold < REFINE_MAX

    write_cell_library(largest_results(FLOP, header, dict(caps, **{key: threshold}), COMMAND), header,
                       tmp_path / "under.lib")
    with pytest.raises(LibertyError, match=f"{sizes[threshold + 1]} bytes is over the 51200 byte limit"):
        write_cell_library(largest_results(FLOP, header, dict(caps, **{key: threshold + 1}), COMMAND), header,
                           tmp_path / "over.lib")
    assert not (tmp_path / "over.lib").exists()


def test_cells_outside_the_plan_are_sized(tmp_path):
    threshold = _reader_threshold(tmp_path, "constraint_slew")
    path = _plan(tmp_path, cells=["sg13g2_dlhq_1"], constraint_slew=threshold + 1)
    assert "sg13g2_dfrbp_1" in _refused(path)


def test_limit_constant_applies_to_the_reader(tmp_path, monkeypatch):
    path = _plan(tmp_path)
    monkeypatch.setattr(liberty, "MAX_CELL_BYTES", 0)
    size = _bytes_in(_refused(path))

    monkeypatch.setattr(liberty, "MAX_CELL_BYTES", size)
    load_plan(path)
    monkeypatch.setattr(liberty, "MAX_CELL_BYTES", size - 1)
    message = _refused(path)
    assert f"sg13g2_dfrbp_1 could reach {size} bytes" in message and f"over the {size - 1} byte" in message


def test_pulse_cap_against_a_lowered_limit(header, caps):
    # No pulse cap up to the largest allowed reaches 50 KB with today's cells, so the limit is lowered.
    size = largest_size(FLOP, header, dict(caps, pulse_slew=3), COMMAND)
    assert oversized_cell(header, dict(caps, pulse_slew=3), COMMAND, limit=size) is None
    name, larger = oversized_cell(header, dict(caps, pulse_slew=4), COMMAND, limit=size)
    assert name == "sg13g2_dfrbp_1" and larger > size


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_cell_named_in_either_order(monkeypatch, header, caps, reverse):
    cells = dict(reversed(CELLS.items())) if reverse else dict(CELLS)
    monkeypatch.setattr(plan, "CELLS", cells)
    flop = largest_size(FLOP, header, caps, COMMAND)
    latch = largest_size(LATCH, header, caps, COMMAND)
    assert latch < flop

    assert oversized_cell(header, caps, COMMAND, limit=latch - 1) == ("sg13g2_dfrbp_1", flop)
    assert oversized_cell(header, caps, COMMAND, limit=latch) == ("sg13g2_dfrbp_1", flop)
    assert oversized_cell(header, caps, COMMAND, limit=flop) is None


# INPUTS THAT CANNOT BE SIZED

def test_header_without_a_grid_raises(header, caps):
    templates = {name: template for name, template in header.templates.items()
                 if template.variables != ("constrained_pin_transition",)}
    with pytest.raises(KitError, match="0 templates"):
        oversized_cell(dataclasses.replace(header, templates=templates), caps, COMMAND)


def test_garbled_cell_description_refuses_the_plan(tmp_path, monkeypatch):
    broken = dataclasses.replace(LATCH, group=dict(LATCH.group, kind="register"))
    monkeypatch.setattr(plan, "CELLS", dict(CELLS, sg13g2_dlhq_1=broken))
    message = _refused(_plan(tmp_path))
    assert "cannot size" in message and "group.kind" in message


def test_nominal_header_without_a_grid_refuses_the_plan(tmp_path, monkeypatch):
    read_header = kits.read_header

    def without_pulse_grid(path):
        header = read_header(path)
        templates = {name: template for name, template in header.templates.items()
                     if template.variables != ("constrained_pin_transition",)}
        return dataclasses.replace(header, templates=templates)

    monkeypatch.setattr(kits, "read_header", without_pulse_grid)
    with pytest.raises(PlanError) as caught:
        load_plan(_plan(tmp_path))
    assert caught.value.key == "nominal" and "0 templates" in str(caught.value)


# CAPS OF ONE CELL

def _plan_with_overrides(tmp_path, overrides):
    raw = json.loads(DEFAULT.read_text())
    raw["refine"]["cells"] = overrides
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(raw))
    return path


def test_override_replaces_only_its_keys(tmp_path):
    loaded = load_plan(_plan_with_overrides(tmp_path, {"sg13g2_dlhq_1": {"delay_slew": 2}}))
    assert loaded.caps("sg13g2_dlhq_1") == dict(loaded.refine, delay_slew=2)
    assert loaded.caps("sg13g2_dfrbp_1") == loaded.refine
    assert loaded.refine["delay_slew"] == 0


@pytest.mark.parametrize("overrides, key, words", [
    ({"sg13g2_slgcp_1": {"delay_slew": 1}}, "refine.cells.sg13g2_slgcp_1", "not a cell of the plan"),
    ({"nokit_cell": {"delay_slew": 1}}, "refine.cells.nokit_cell", "not a cell of the plan"),
    ({"sg13g2_dlhq_1": {}}, "refine.cells.sg13g2_dlhq_1", "gives no cap"),
    ({"sg13g2_dlhq_1": 2}, "refine.cells.sg13g2_dlhq_1", "must be an object"),
    ({"sg13g2_dlhq_1": {"hold_slew": 1}}, "refine.cells.sg13g2_dlhq_1.hold_slew", "unknown key"),
    ({"sg13g2_dlhq_1": {"delay_slew": REFINE_MAX + 1}}, "refine.cells.sg13g2_dlhq_1.delay_slew", "outside"),
    ({"sg13g2_dlhq_1": {"delay_slew": -1}}, "refine.cells.sg13g2_dlhq_1.delay_slew", "outside"),
    ({"sg13g2_dlhq_1": {"delay_slew": True}}, "refine.cells.sg13g2_dlhq_1.delay_slew", "integer"),
    ([1, 2], "refine.cells", "must be an object"),
])
def test_bad_override_refused(tmp_path, overrides, key, words):
    with pytest.raises(PlanError) as caught:
        load_plan(_plan_with_overrides(tmp_path, overrides))
    assert caught.value.key == key and words in str(caught.value), str(caught.value)


def test_override_at_the_cap_limit_is_read(tmp_path):
    loaded = load_plan(_plan_with_overrides(tmp_path, {"sg13g2_dlhq_1": {"delay_load": 0, "pulse_slew": REFINE_MAX}}))
    assert loaded.caps("sg13g2_dlhq_1")["pulse_slew"] == REFINE_MAX


def test_override_that_passes_the_size_names_its_cell(tmp_path):
    # sg13g2_dllrq_1 at delay_slew 1 with the plan-wide constraint cap of 5 passes 51,200 bytes
    path = _plan_with_overrides(tmp_path, {"sg13g2_dllrq_1": {"delay_slew": 1}})
    with pytest.raises(PlanError) as caught:
        load_plan(path)
    assert caught.value.key == "refine.cells.sg13g2_dllrq_1", str(caught.value)
    assert "sg13g2_dllrq_1 could reach" in str(caught.value)


@pytest.mark.parametrize("reverse", [False, True])
def test_each_cell_sized_at_its_own_caps(monkeypatch, header, caps, reverse):
    # the latch's override makes it the largest file, past the flip-flop at the plan-wide caps
    cells = {name: CELLS[name] for name in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")}
    monkeypatch.setattr(plan, "CELLS", dict(reversed(cells.items())) if reverse else cells)
    overrides = {"sg13g2_dlhq_1": {"delay_slew": 8, "delay_load": 8}}
    latch = largest_size(LATCH, header, dict(caps, delay_slew=8, delay_load=8), COMMAND)
    flop = largest_size(FLOP, header, caps, COMMAND)
    assert latch > flop > largest_size(LATCH, header, caps, COMMAND)
    assert oversized_cell(header, caps, COMMAND, limit=flop) is None
    assert oversized_cell(header, caps, COMMAND, limit=flop, overrides=overrides) == ("sg13g2_dlhq_1", latch)
    assert oversized_cell(header, caps, COMMAND, limit=latch, overrides=overrides) is None
