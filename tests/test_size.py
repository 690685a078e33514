import copy
import dataclasses
import json
import random
import re
import shlex
from pathlib import Path
from types import SimpleNamespace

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
FLOP, LATCH, SCAN = CELLS["sg13g2_dfrbp_1"], CELLS["sg13g2_dlhq_1"], CELLS["sg13g2_sdfbbp_1"]
WIDEST = {  # in ns, pJ, pF and pW
    ("time", False): "99.9999",
    ("time", True): "-99.9999",
    ("energy", True): "-9.999999",
    ("capacitance", False): "9.999999",
    ("leakage", False): "9999999.99",
}
WIDEST_OF_TEMPLATE = {"delay": WIDEST[("time", False)], "constraint": WIDEST[("time", True)],
                      "pulse": WIDEST[("time", False)], "power": WIDEST[("energy", True)],
                      "passive_power": WIDEST[("energy", True)]}


@pytest.fixture(scope="module")
def header():
    return kits.read_header(kits.shipped_liberty(kits.get_kit("ihp-sg13g2"), CORNER))


@pytest.fixture(scope="module")
def caps():
    return {name: value for name, value in json.loads(DEFAULT.read_text())["refine"].items() if name != "cells"}


# HELPERS

def _plan(tmp_path, cells=None, overrides=None, **changed):
    """The default plan with changed plan-wide caps, and its cells and their own caps where given."""
    raw = json.loads(DEFAULT.read_text())
    raw["refine"].update(changed)
    if cells is not None:
        raw["cells"] = list(cells)
        raw["refine"]["cells"] = {name: value for name, value in raw["refine"]["cells"].items() if name in cells}
    if overrides is not None:
        raw["refine"]["cells"] = overrides
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(raw))
    return path


def _reader_command(path):
    raw = json.loads(Path(path).read_text())
    corners = raw["shipped"] + [kits.corner_name(target["process"], target["vdd"], target["temp"])
                                for target in raw["targets"]]
    return f"plovt characterise {path} --cells {','.join(raw['cells'])} --corners {','.join(corners)}"


def _refused(path, key):
    with pytest.raises(PlanError) as caught:
        load_plan(path)
    assert caught.value.key == key, str(caught.value)
    return str(caught.value)


def _bytes_in(message):
    return int(re.search(r"takes (\d+) bytes on the kit's grids", message)[1])


def _cell_key(path, name):
    return f"cells[{json.loads(Path(path).read_text())['cells'].index(name)}]"


def _tables(text):
    """(template kind, index lines, values numbers) of every table in the cell."""
    found = []
    for match in re.finditer(r"^ +\w+ \((\w+?)_template_[\dx]+(?:_\d+)?\) \{\n(.*?)\n +\}$",
                             text.split("  cell (")[1], re.M | re.S):
        body = match[2]
        index = {int(number): points.split(", ") for number, points in re.findall(r'index_(\d) \("([^"]*)"\)', body)}
        values = [number for row in re.findall(r'"([^"]*)"', body.split("values (")[1]) for number in row.split(",")]
        found.append((match[1], index, values))
    return found


def _index_lines(text):
    """{template kind: set of the index lines its tables carry}."""
    found = {}
    for kind, index, _ in _tables(text):
        found.setdefault(kind, set()).add(tuple(sorted(index)))
    return found


# NUMBER TEXT

@pytest.mark.parametrize("value, text", [(0.99e-30, "0"), (-0.99e-30, "0"), (1.01e-30, "1.01e-30"),
                                         (-1.01e-30, "-1.01e-30"), (0.0, "0"), (-0.0, "0")])
def test_smallest_index_magnitude_is_written_as_zero(value, text):
    assert liberty._fmt(value) == text


@pytest.mark.parametrize("value", [1e30, -1e30, 1.2e31, float("inf"), float("nan")])
def test_largest_index_magnitude_is_refused(value):
    with pytest.raises(liberty.LibertyError, match="no value"):
        liberty._fmt(value)


def test_just_below_largest_index_magnitude_is_written():
    assert liberty._fmt(9.9999e29) == "9.9999e+29"


def test_widest_index_and_area_texts():
    generator = random.Random(11)
    magnitudes = [generator.uniform(1, 10) * 10.0 ** exponent for exponent in range(-320, 30)]
    magnitudes += [9.99995 * 10.0 ** exponent for exponent in range(-320, 29)]
    assert max(len(liberty._fmt(sign * value)) for value in magnitudes for sign in (1, -1)) == 11
    assert {len(liberty._fmt(point)) for point in plan._widest_axis(REFINE_MAX + 7, 1.0)} == {11}
    assert len(f"{plan.WIDEST_AREA:.10g}") == max(len(f"{value:.10g}") for value in magnitudes) == 16


@pytest.mark.parametrize("quantity, signed", list(WIDEST))
def test_widest_value_texts(header, quantity, signed):
    unit = liberty.quantity_unit(quantity, header)
    widest = liberty.widest_value(quantity, header, signed)
    assert liberty._value_text(widest, quantity, unit, signed) == WIDEST[(quantity, signed)]

    # Every magnitude that the writer takes, in every decade down to the step
    generator = random.Random(11)
    largest = abs(widest)
    magnitudes = [largest * generator.random() * 10.0 ** -decade for decade in range(12) for _ in range(40)]
    magnitudes += [largest * 10.0 ** -decade for decade in range(12)]
    texts = [liberty._value_text(sign * value, quantity, unit, signed)
             for value in magnitudes for sign in ((1, -1) if signed else (1,))]
    assert max(len(text) for text in texts) == len(WIDEST[(quantity, signed)])
    assert "-0" not in texts


# LARGEST FILE

def test_every_number_is_widest(header, caps):
    for cell in CELLS.values():
        text = liberty.library_text(largest_results(cell, header, caps, COMMAND), header)
        tables = _tables(text)
        assert len(tables) > 20, cell.name
        for kind, index, values in tables:
            assert set(values) == {WIDEST_OF_TEMPLATE[kind]}, (cell.name, kind)
            assert {len(point) for points in index.values() for point in points} <= {11}
        inputs = len(cell.inputs)
        assert text.count(f"capacitance : {WIDEST[('capacitance', False)]};") == 3 * inputs
        assert text.count(f"value : {WIDEST[('leakage', False)]};") == len(leakage_states(cell))
        assert f"cell_leakage_power : {WIDEST[('leakage', False)]};" in text


def test_index_lines_only_on_axes_that_can_leave_the_template(header):
    def lines(cell, **changed):
        return _index_lines(liberty.library_text(largest_results(cell, header, dict(ZERO, **changed), COMMAND),
                                                 header))

    assert lines(FLOP) == {kind: {()} for kind in ("delay", "constraint", "pulse", "power", "passive_power")}
    assert lines(FLOP, delay_load=1) == {"delay": {(2,)}, "power": {(2,)}, "constraint": {()}, "pulse": {()},
                                         "passive_power": {()}}
    assert lines(FLOP, delay_slew=1) == {"delay": {(1,)}, "power": {(1,)}, "constraint": {()}, "pulse": {()},
                                         "passive_power": {(1,)}}
    assert lines(FLOP, constraint_slew=1) == {"delay": {()}, "power": {()}, "constraint": {(1, 2)}, "pulse": {()},
                                              "passive_power": {()}}
    assert lines(FLOP, pulse_slew=1) == {"delay": {()}, "power": {()}, "constraint": {()}, "pulse": {(1,)},
                                         "passive_power": {()}}

    # sg13g2_dfrbpq_2 has loads of its own, so every output table carries them at any cap
    assert lines(CELLS["sg13g2_dfrbpq_2"]) == {"delay": {(2,)}, "power": {(2,)}, "constraint": {()},
                                               "pulse": {()}, "passive_power": {()}}


@pytest.mark.parametrize("name, expected", [("sg13g2_dfrbp_1", 1), ("sg13g2_dfrbpq_2", -1)])
def test_cell_load_axis_decides_the_load_index(monkeypatch, header, name, expected):
    # dfrbp_1 made to take loads of its own, dfrbpq_2 made to take the template's
    cell = CELLS[name]
    size = largest_size(cell, header, ZERO, COMMAND)
    template = kits.delay_grid(header)[1]
    changed = template if expected < 0 else tuple(2 * load for load in template)
    monkeypatch.setattr(kits, "cell_load_axis", lambda header, name: changed)
    assert (largest_size(cell, header, ZERO, COMMAND) - size) * expected > 0


def test_unknown_cell_cannot_be_sized(header):
    with pytest.raises(KitError):
        largest_size(dataclasses.replace(LATCH, name="nokit_dlhq_1"), header, ZERO, COMMAND)


@pytest.mark.parametrize("name", list(CELLS))
def test_slice_tables_agree_with_characterise(header, name):
    from plovt import characterise

    context = SimpleNamespace(cell=name, corner=CORNER, delay_slews=kits.delay_grid(header)[0])
    assert plan.slice_tables(CELLS[name]) == characterise.slice_names(context)


@pytest.mark.parametrize("name", list(CELLS))
def test_first_line_is_the_longest_slice(header, name):
    names = plan.slice_tables(CELLS[name])
    results = largest_results(CELLS[name], header, ZERO, COMMAND)
    assert results["slice"]["tables"] == names
    words = ["plans/default.json", "--cells", name, "--corners", CORNER, "--tables", ",".join(names)]
    command = "plovt characterise " + " ".join(shlex.quote(word) for word in words)
    sliced = dict(results, command=command, slice={"tables": names, "base": f"lib/{CORNER}/{name}.lib",
                                                   "base_run_id": "20261221T012755-95599ee"})
    first = liberty.library_text(results, header).splitlines()[0]
    assert len(first) >= len(liberty.library_text(sliced, header).splitlines()[0])
    assert len(first) > len(liberty.library_text(dict(results, command=COMMAND, slice=None), header).splitlines()[0])


def _written_copies(cell):
    return dataclasses.replace(cell, delay_arcs=tuple(dataclasses.replace(arc, copy=False) for arc in cell.delay_arcs))


def test_when_copies_left_out_with_their_power(header):
    results = largest_results(SCAN, header, ZERO, COMMAND)
    assert [arc for arc in results["arcs"] if arc["when"] is not None] == []
    assert [group for group in results["internal_power"] if group["related_pin"] and group["when"]] == []
    assert "SCE == 1'b1" not in liberty.library_text(results, header)

    # Written, the copies add their two delay arcs and two power groups
    written = largest_results(_written_copies(SCAN), header, ZERO, COMMAND)
    assert len(written["arcs"]) == len(results["arcs"]) + 2
    assert len(written["internal_power"]) == len(results["internal_power"]) + 2
    assert largest_size(_written_copies(SCAN), header, ZERO, COMMAND) > largest_size(SCAN, header, ZERO, COMMAND)


def test_sdf_cond_of_when_arcs_counted(header):
    results = largest_results(_written_copies(SCAN), header, ZERO, COMMAND)
    conditions = [(arc["pin"], arc.get("sdf_cond")) for arc in results["arcs"] if arc["when"] is not None]
    assert conditions == [("Q", "SCE == 1'b1"), ("Q_N", "SCE == 1'b1")]
    assert liberty.library_text(results, header).count("""sdf_cond : "SCE == 1'b1";""") == 2


@pytest.mark.parametrize("name", [path.stem for path in sorted(COMMITTED.glob("sg13g2_*.lib"))])
def test_largest_not_below_committed_library(header, name):
    raw = json.loads(DEFAULT.read_text())
    cell_caps = {key: raw["refine"][key] for key in REFINE_KEYS} | raw["refine"].get("cells", {}).get(name, {})
    written = liberty.library_text(liberty.read_results(COMMITTED / f"{name}.lib", name), header)
    assert largest_size(CELLS[name], header, cell_caps, COMMAND) >= len(written.encode())


def test_largest_file_reads_back(tmp_path, header, caps):
    for cell in CELLS.values():
        cell_caps = ZERO if cell is SCAN else caps
        delay = (7 + cell_caps["delay_slew"], 7 + cell_caps["delay_load"])
        constraint = (4 + cell_caps["constraint_slew"],) * 2
        pulse = (4 + cell_caps["pulse_slew"],)
        passive = (7 + cell_caps["delay_slew"],)
        results = largest_results(cell, header, cell_caps, COMMAND)
        path = write_cell_library(results, header, tmp_path / CORNER / f"{cell.name}.lib")
        assert path.stat().st_size == largest_size(cell, header, cell_caps, COMMAND)
        assert liberty.library_text(liberty.read_results(path, cell.name), header) == path.read_text()

        # Every table at its capped size, from its own index or the template's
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


def _random_results(largest, header, generator):
    """Results of the largest's shape with random figures: axes that can leave the template at any count up to
    the largest's, every value of any magnitude the writer takes, and a shorter first line."""
    results = copy.deepcopy(largest)
    for entry in results["arcs"] + results["internal_power"]:
        shapes = {}
        for table in entry["tables"]:
            kind = liberty._table_kind(table["name"], table["variables"])
            key = (kind, tuple(table["variables"]))
            if key not in shapes:
                index = []
                for points in table["index"]:
                    if points[0] < 0:  # an axis that can leave its template
                        count = generator.randint(2, len(points))
                        points = sorted(generator.sample(range(1, 300000), count))
                        points = [point * 1e-14 for point in points]
                    index.append(points)
                shapes[key] = index
            table["index"] = shapes[key]
            quantity = "energy" if kind in liberty.ENERGY_KINDS else "time"
            signed = kind not in liberty.UNSIGNED_KINDS
            largest_value = abs(liberty.widest_value(quantity, header, signed))

            def value():
                magnitude = largest_value * generator.random() * 10.0 ** -generator.randint(0, 6)
                return magnitude * generator.choice((1, -1) if signed else (1,))

            if len(table["index"]) == 1:
                table["values"] = [value() for _ in table["index"][0]]
            else:
                table["values"] = [[value() for _ in table["index"][1]] for _ in table["index"][0]]
    for pin in results["pins"]:
        if pin["direction"] == "input":
            pin["rise_capacitance"] = generator.uniform(1e-16, 1e-11)
            pin["fall_capacitance"] = generator.uniform(1e-16, 1e-11)
    for state in results["leakage"]:
        state["value"] = generator.uniform(0, 1e-5)
    results["cell_leakage_power"] = sum(state["value"] for state in results["leakage"]) / len(results["leakage"])
    results["area_um2"] = generator.uniform(1, 1000)
    results["run_id"] = "20261221T012755-95599ee"
    results["command"] = COMMAND
    if generator.random() < 0.5:
        results["slice"] = None
    else:
        results["slice"]["tables"] = results["slice"]["tables"][:3]
    return results


@pytest.mark.parametrize("seed", range(4))
def test_random_results_within_the_largest(header, caps, seed):
    generator = random.Random(seed)
    for cell in CELLS.values():
        cell_caps = ZERO if cell is SCAN else caps
        largest = largest_results(cell, header, cell_caps, COMMAND)
        size = len(liberty.library_text(largest, header).encode())
        results = _random_results(largest, header, generator)
        assert len(liberty.library_text(results, header).encode()) <= size, cell.name


# SIZE RULE IN THE PLAN READER

def test_default_plan_fits(header):
    cells = json.loads(DEFAULT.read_text())["cells"]
    assert SCAN.name in cells
    assert oversized_cell(header, _reader_command(DEFAULT), cells=cells) is None
    load_plan(DEFAULT)


def test_scan_flip_flop_fits_on_the_kit_grids(header):
    size = largest_size(SCAN, header, ZERO, _reader_command(DEFAULT))
    print(f"{SCAN.name} on the kit's grids: {size} bytes")
    assert size <= liberty.MAX_CELL_BYTES
    assert SCAN.name in load_plan(DEFAULT).cells


@pytest.mark.parametrize("key", REFINE_KEYS)
def test_caps_do_not_enter_the_size_rule(tmp_path, header, caps, key):
    # the scan flip-flop at the largest cap of any axis could pass 50 KB, and the plan is still read
    path = _plan(tmp_path, overrides={SCAN.name: {key: REFINE_MAX}}, **{key: REFINE_MAX})
    assert largest_size(SCAN, header, dict(caps, **{key: REFINE_MAX}), _reader_command(path)) > liberty.MAX_CELL_BYTES
    assert load_plan(path).caps(SCAN.name)[key] == REFINE_MAX


def test_overrides_do_not_enter_the_size_rule(tmp_path, monkeypatch, header):
    plain = _plan(tmp_path)
    size = largest_size(SCAN, header, ZERO, _reader_command(plain))
    monkeypatch.setattr(liberty, "MAX_CELL_BYTES", size - 1)
    message = _refused(plain, _cell_key(plain, SCAN.name))
    for overrides in ({SCAN.name: dict(ZERO)}, {SCAN.name: dict.fromkeys(REFINE_KEYS, REFINE_MAX)}):
        path = _plan(tmp_path, overrides=overrides)
        assert _refused(path, _cell_key(path, SCAN.name)) == message
        assert _bytes_in(message) == size


def test_limit_constant_applies_to_the_reader(tmp_path, monkeypatch, header):
    path = _plan(tmp_path)
    monkeypatch.setattr(liberty, "MAX_CELL_BYTES", 0)
    with pytest.raises(PlanError) as caught:
        load_plan(path)
    name, size = re.search(r"(\w+) takes (\d+) bytes", str(caught.value)).groups()
    assert (name, int(size)) == (SCAN.name, largest_size(SCAN, header, ZERO, _reader_command(path)))

    # Just under and just over
    monkeypatch.setattr(liberty, "MAX_CELL_BYTES", int(size))
    load_plan(path)
    monkeypatch.setattr(liberty, "MAX_CELL_BYTES", int(size) - 1)
    message = _refused(path, _cell_key(path, name))
    assert f"{name} takes {size} bytes on the kit's grids" in message and f"over the {int(size) - 1} byte" in message


def test_cells_outside_the_plan_are_not_sized(tmp_path, monkeypatch, header):
    path = _plan(tmp_path, cells=["sg13g2_dlhq_1", SCAN.name])
    size = largest_size(SCAN, header, ZERO, _reader_command(path))
    monkeypatch.setattr(liberty, "MAX_CELL_BYTES", size - 1)
    assert f"{SCAN.name} takes {size} bytes" in _refused(path, "cells[1]")
    load_plan(_plan(tmp_path, cells=["sg13g2_dlhq_1"]))


@pytest.mark.parametrize("name, key", [("sg13g2_dfrbp_1", "delay_slew"), ("sg13g2_sdfbbp_1", "constraint_slew"),
                                       ("sg13g2_sdfbbp_1", "delay_slew"), ("sg13g2_sdfbbp_1", "delay_load")])
def test_threshold_agrees_with_the_writer(tmp_path, header, caps, name, key):
    base = ZERO if name == SCAN.name else caps
    sizes = [largest_size(CELLS[name], header, dict(base, **{key: cap}), COMMAND) for cap in range(REFINE_MAX + 1)]
    threshold = max(cap for cap, size in enumerate(sizes) if size <= liberty.MAX_CELL_BYTES)
    assert threshold < REFINE_MAX

    write_cell_library(largest_results(CELLS[name], header, dict(base, **{key: threshold}), COMMAND), header,
                       tmp_path / "under.lib")
    with pytest.raises(LibertyError, match=f"{sizes[threshold + 1]} bytes is over the 51200 byte limit"):
        write_cell_library(largest_results(CELLS[name], header, dict(base, **{key: threshold + 1}), COMMAND), header,
                           tmp_path / "over.lib")
    assert not (tmp_path / "over.lib").exists()


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_cell_named_in_either_order(monkeypatch, header, reverse):
    cells = {cell.name: cell for cell in (FLOP, LATCH)}
    monkeypatch.setattr(plan, "CELLS", dict(reversed(cells.items())) if reverse else cells)
    flop = largest_size(FLOP, header, ZERO, COMMAND)
    latch = largest_size(LATCH, header, ZERO, COMMAND)
    assert latch < flop

    assert oversized_cell(header, COMMAND, limit=latch - 1) == ("sg13g2_dfrbp_1", flop)
    assert oversized_cell(header, COMMAND, limit=latch) == ("sg13g2_dfrbp_1", flop)
    assert oversized_cell(header, COMMAND, limit=flop - 1) == ("sg13g2_dfrbp_1", flop)
    assert oversized_cell(header, COMMAND, limit=flop) is None


# REAL SIZE OF THE COMMITTED LIBRARIES

UNBUILT = {SCAN.name: "run 20261221T115158-d5eda1a kept it out of the library when its bytes ran out, so no file "
                      "of it is committed at any output corner"}
OUTPUT_CORNERS = ["typ_1p20V_25C", "typ_1p50V_25C", "typ_1p08V_85C"]


@pytest.mark.parametrize("corner", OUTPUT_CORNERS)
@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=FileNotFoundError, reason=UNBUILT[name]))
    if name in UNBUILT else name for name in json.loads(DEFAULT.read_text())["cells"]])
def test_committed_library_written_again_from_its_results(tmp_path, name, corner):
    header = load_plan(DEFAULT).header(corner)
    path = ROOT / "lib" / corner / f"{name}.lib"
    committed = path.read_bytes()
    results = liberty.read_results(path, name)
    assert liberty.library_text(results, header).encode() == committed
    assert len(committed) <= liberty.MAX_CELL_BYTES
    assert write_cell_library(results, header, tmp_path / f"{name}.lib").read_bytes() == committed


def test_output_corners_are_the_plan_s():
    assert load_plan(DEFAULT).output_corners() == OUTPUT_CORNERS


# INPUTS THAT CANNOT BE SIZED

def test_header_without_a_grid_raises(header):
    templates = {name: template for name, template in header.templates.items()
                 if template.variables != ("constrained_pin_transition",)}
    with pytest.raises(KitError, match="0 templates"):
        oversized_cell(dataclasses.replace(header, templates=templates), COMMAND)


def test_garbled_cell_description_refuses_the_plan(tmp_path, monkeypatch):
    broken = dataclasses.replace(LATCH, group=dict(LATCH.group, kind="register"))
    monkeypatch.setattr(plan, "CELLS", dict(CELLS, sg13g2_dlhq_1=broken))
    message = _refused(_plan(tmp_path), "cells")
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

def test_override_replaces_only_its_keys(tmp_path):
    loaded = load_plan(_plan(tmp_path, overrides={"sg13g2_dlhq_1": {"delay_slew": 2}}))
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
    cells = [name for name in json.loads(DEFAULT.read_text())["cells"] if name != "sg13g2_slgcp_1"]
    with pytest.raises(PlanError) as caught:
        load_plan(_plan(tmp_path, cells=cells, overrides=overrides))
    assert caught.value.key == key and words in str(caught.value), str(caught.value)


def test_override_at_the_cap_limit_is_read(tmp_path):
    path = _plan(tmp_path, overrides={"sg13g2_dlhq_1": {"delay_load": 0, "pulse_slew": REFINE_MAX}})
    assert load_plan(path).caps("sg13g2_dlhq_1")["pulse_slew"] == REFINE_MAX
