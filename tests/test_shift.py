import copy
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from result_cases import PULSE_SLEWS, TYPICAL

from plovt import shift
from plovt.liberty import CONSTRAINT_TYPES, library_text
from plovt.shift import ShiftError, Table, common_points, compare_libraries, compare_tables, main

CASES = Path(__file__).parent / "cases" / "results"
CORNER = "typ_1p20V_25C"
FLOP = CASES / f"sg13g2_dfrbp_1.{CORNER}.power.json"
FLOP_TIMING = CASES / f"sg13g2_dfrbp_1.{CORNER}.json"
LATCH = CASES / f"sg13g2_dlhq_1.{CORNER}.json"
CELL = "sg13g2_dfrbp_1"
PS, FJ = 1e-12, 1e-15


# HELPERS

def _results(path=FLOP):
    return json.loads(path.read_text())


def _arc_table(results, pin, related_pin, timing_type, name):
    for arc in results["arcs"]:
        if (arc["pin"], arc["related_pin"], arc["timing_type"]) == (pin, related_pin, timing_type):
            return next(table for table in arc["tables"] if table["name"] == name)
    raise KeyError((pin, related_pin, timing_type, name))


def _power_table(results, pin, related_pin, when, name):
    for group in results["internal_power"]:
        if (group["pin"], group["related_pin"], group["when"]) == (pin, related_pin, when):
            return next(table for table in group["tables"] if table["name"] == name)
    raise KeyError((pin, related_pin, when, name))


def _library(results, path):
    path.write_text(library_text(results, TYPICAL))
    return path


def _run(tmp_path, base, changed, *options):
    base_path = base if isinstance(base, Path) else _library(base, tmp_path / "base.lib")
    changed_path = changed if isinstance(changed, Path) else _library(changed, tmp_path / "changed.lib")
    out = tmp_path / "report.md"
    status = main(["--cell", CELL, "--base", str(base_path), "--changed", str(changed_path), "--out", str(out),
                   *options])
    return status, out.read_text() if out.exists() else None


def _section(text, heading):
    lines = text.split(f"## {heading}\n\n", 1)[1].split("\n\n", 1)[0].splitlines()
    heads = _cells(lines[0])
    return [dict(zip(heads, _cells(line))) for line in lines[2:]]


def _cells(line):
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]


def _rows(text):
    return _section(text, "Tables")


def _row(text, pin, related_pin, kind, name, group=None):
    found = [row for row in _rows(text)
             if (row["Pin"], row["Related pin"], row["Kind"], row["Table"]) == (pin, related_pin, kind, name)
             and group in (None, row["Type"])]
    assert len(found) == 1, (pin, related_pin, kind, name)
    return found[0]


def _summary(text):
    return {row["Kind"]: row for row in _section(text, "Summary")}


def _number(cell):
    return float(re.match(r"[+-]?[0-9.e+-]+", cell)[0])


# INNER POINT

def test_inner_point_is_named_with_both_values(tmp_path):
    base = _results()
    table = _arc_table(base, "Q", "CLK", "rising_edge", "cell_rise")
    corners = [table["values"][i][j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4

    changed = copy.deepcopy(base)
    _arc_table(changed, "Q", "CLK", "rising_edge", "cell_rise")["values"][1][1] += 12.3 * PS
    status, text = _run(tmp_path, base, changed)

    assert status == 0
    row = _row(text, "Q", "CLK", "delay", "cell_rise")
    assert row["Points"] == "9"
    assert row["Change"] == "+12.3 ps"
    assert row["At"] == "slew 96.6 ps, load 23.4 fF"
    assert row["Base"] == "257.4 ps"
    assert row["Changed"] == "269.7 ps"
    assert row["Relative"] == "+4.779%"
    assert row["Relative at"] == row["At"]
    assert _summary(text)["delay"]["Change in"] == "Q CLK rising_edge cell_rise"
    assert _row(text, "Q", "CLK", "delay", "cell_fall")["Change"] == "0 ps"


@pytest.mark.parametrize("shifts", [(2.0, 4.0), (4.0, 2.0)])
def test_larger_point_of_a_table_is_picked(tmp_path, shifts):
    base = _results()
    changed = copy.deepcopy(base)
    values = _arc_table(changed, "Q", "CLK", "rising_edge", "cell_fall")["values"]
    values[0][2] += shifts[0] * PS
    values[2][0] += shifts[1] * PS
    _, text = _run(tmp_path, base, changed)

    row = _row(text, "Q", "CLK", "delay", "cell_fall")
    assert row["Change"] == "+4 ps"
    expected = "slew 18.6 ps, load 64.8 fF" if shifts[0] > shifts[1] else "slew 329.4 ps, load 1 fF"
    assert row["At"] == expected


# LARGEST IN THE SUMMARY

@pytest.mark.parametrize("shifts", [(3.0, 5.0), (5.0, 3.0)])
def test_larger_table_is_picked_for_the_summary(tmp_path, shifts):
    base = _results()
    changed = copy.deepcopy(base)
    _arc_table(changed, "Q", "CLK", "rising_edge", "cell_rise")["values"][2][2] += shifts[0] * PS
    _arc_table(changed, "Q_N", "CLK", "rising_edge", "cell_fall")["values"][0][0] += shifts[1] * PS
    _, text = _run(tmp_path, base, changed)

    larger = "Q CLK rising_edge cell_rise" if shifts[0] > shifts[1] else "Q_N CLK rising_edge cell_fall"
    summary = _summary(text)["delay"]
    assert summary["Largest change"] == "+5 ps"
    assert summary["Change in"] == larger
    rows = [row for row in _rows(text) if row["Kind"] == "delay"]
    assert f"{rows[0]['Pin']} {rows[0]['Related pin']} {rows[0]['Type']} {rows[0]['Table']}" == larger
    assert [row["Change"] for row in rows[:2]] == ["+5 ps", "+3 ps"]


@pytest.mark.parametrize("swap", [False, True])
def test_largest_relative_is_picked_apart_from_largest_change(tmp_path, swap):
    base = _results()
    setup = [_arc_table(base, "D", "CLK", "setup_rising", name) for name in ("rise_constraint", "fall_constraint")]
    if swap:
        setup.reverse()
    setup[0]["values"][0][0] = 20 * PS
    setup[1]["values"][0][0] = 200 * PS
    changed = copy.deepcopy(base)
    steep = _arc_table(changed, "D", "CLK", "setup_rising", setup[0]["name"])
    large = _arc_table(changed, "D", "CLK", "setup_rising", setup[1]["name"])
    steep["values"][0][0] += 1 * PS
    large["values"][0][0] += 2 * PS
    _, text = _run(tmp_path, base, changed)

    summary = _summary(text)["setup_rising"]
    assert summary["Largest change"] == "+2 ps"
    assert summary["Change in"] == f"D CLK setup_rising {large['name']}"
    assert summary["Largest relative"] == "+5%"
    assert summary["Relative in"] == f"D CLK setup_rising {steep['name']}"


# SIGN

def test_equal_shifts_of_both_signs_keep_their_sign(tmp_path):
    base = _results()
    changed = copy.deepcopy(base)
    _arc_table(changed, "Q", "CLK", "rising_edge", "rise_transition")["values"][1][2] += 4 * PS
    _arc_table(changed, "Q", "CLK", "rising_edge", "fall_transition")["values"][1][2] -= 4 * PS
    _, text = _run(tmp_path, base, changed)

    rise = _row(text, "Q", "CLK", "transition", "rise_transition")
    fall = _row(text, "Q", "CLK", "transition", "fall_transition")
    assert rise["Change"] == "+4 ps" and rise["Relative"].startswith("+")
    assert fall["Change"] == "-4 ps" and fall["Relative"].startswith("-")

    # A tie goes to the first row of the kind, with that row's sign
    summary = _summary(text)["transition"]
    first = [row for row in _rows(text) if row["Kind"] == "transition"][0]
    assert summary["Change in"] == f"Q CLK rising_edge {first['Table']}"
    assert summary["Largest change"] == first["Change"]


@pytest.mark.parametrize("swap", [False, True])
def test_larger_negative_shift_wins(tmp_path, swap):
    base = _results()
    changed = copy.deepcopy(base)
    shifts = (4.0, -5.0) if not swap else (-5.0, 4.0)
    _arc_table(changed, "Q", "CLK", "rising_edge", "rise_transition")["values"][0][1] += shifts[0] * PS
    _arc_table(changed, "Q", "CLK", "rising_edge", "fall_transition")["values"][0][1] += shifts[1] * PS
    _, text = _run(tmp_path, base, changed)

    assert _summary(text)["transition"]["Largest change"] == "-5 ps"


# REFINED INDEX

def _refine(table, axis, point, value):
    """Inserts an index point (library units) into a 2-D table, with value in every new cell."""
    scale = 1e-9 if axis == 0 else 1e-12
    index = table["index"][axis]
    position = next(number for number, old in enumerate(index) if old > point * scale)
    index.insert(position, point * scale)
    if axis == 0:
        table["values"].insert(position, [value] * len(table["index"][1]))
    else:
        for row in table["values"]:
            row.insert(position, value)


@pytest.mark.parametrize("base_points, changed_points, compared", [
    ([], [(0, 0.2)], 9),
    ([(0, 0.05)], [(0, 0.2)], 9),
    ([(0, 0.2)], [(0, 0.2)], 12),
    ([(1, 0.01)], [(0, 0.2), (1, 0.05)], 9),
    ([(0, 0.2), (1, 0.05)], [(0, 0.2), (1, 0.05)], 16),
])
def test_only_common_index_points_are_compared(tmp_path, base_points, changed_points, compared):
    base = _results()
    changed = copy.deepcopy(base)
    for axis, point in base_points:
        _refine(_arc_table(base, "Q", "CLK", "rising_edge", "cell_rise"), axis, point, 1 * PS)
    for axis, point in changed_points:
        _refine(_arc_table(changed, "Q", "CLK", "rising_edge", "cell_rise"), axis, point, 1 * PS)
    status, text = _run(tmp_path, base, changed)

    assert status == 0
    row = _row(text, "Q", "CLK", "delay", "cell_rise")
    assert row["Points"] == str(compared)
    assert row["Change"] == "0 ps"


def test_refined_points_on_one_side_are_not_compared(tmp_path):
    base = _results()
    changed = copy.deepcopy(base)
    _refine(_arc_table(changed, "Q", "CLK", "rising_edge", "cell_rise"), 0, 0.2, 900 * PS)
    _arc_table(changed, "Q", "CLK", "rising_edge", "cell_rise")["values"][0][0] += 1 * PS
    _, text = _run(tmp_path, base, changed)

    row = _row(text, "Q", "CLK", "delay", "cell_rise")
    assert (row["Points"], row["Change"], row["At"]) == ("9", "+1 ps", "slew 18.6 ps, load 1 fF")


def test_table_with_no_common_point_fails(tmp_path, capsys):
    base = _results()
    changed = copy.deepcopy(base)
    table = _arc_table(changed, "CLK", "CLK", "min_pulse_width", "rise_constraint")
    table["index"] = [[point * 1.01e-9 for point in PULSE_SLEWS]]
    status, text = _run(tmp_path, base, changed)

    assert status == 2 and text is None
    assert "CLK CLK min_pulse_width rise_constraint: no index point is in both tables" in capsys.readouterr().err


def test_tables_of_different_dimension_fail():
    one = Table("delay", "Q", "CLK", "rising_edge", None, "cell_rise", "ps", ("input_net_transition",),
                [[1e-11, 2e-11]], [100.0, 110.0])
    two = Table("delay", "Q", "CLK", "rising_edge", None, "cell_rise", "ps",
                ("input_net_transition", "total_output_net_capacitance"), [[1e-11, 2e-11], [1e-15]],
                [[100.0], [110.0]])
    with pytest.raises(ShiftError, match="1 index axes in the base file, 2 in the changed file"):
        compare_tables(one, two)


def test_index_tolerance_limit():
    point = 96.6e-12
    assert common_points([point], [point * (1 + 0.9e-9)]) == [(0, 0)]
    assert common_points([point], [point * (1 + 1.1e-9)]) == []
    assert common_points([1e-11, 2e-11, 3e-11], [2e-11, 2.5e-11, 3e-11]) == [(1, 0), (2, 2)]


# ZERO BASE

def _scalar(value):
    return Table("leakage", None, None, None, None, "cell_leakage_power", "pW", (), [], value)


@pytest.mark.parametrize("base, defined", [(1e-18, False), (-1e-18, False), (0.0, False), (1.01e-18, True),
                                           (-1.01e-18, True)])
def test_zero_base_limit(base, defined):
    found = compare_tables(_scalar(base), _scalar(base + 2e-18))
    assert (found.relative is not None) == defined
    assert found.zero_bases == (0 if defined else 1)
    if defined:
        assert math.isclose(found.relative, 2e-18 / abs(base) * 100, rel_tol=1e-9)


def test_zero_base_is_named(tmp_path):
    base = _results()
    hold = _arc_table(base, "D", "CLK", "hold_rising", "rise_constraint")
    hold["values"] = [[0.0, 0.0], [0.0, 0.0]]
    _arc_table(base, "D", "CLK", "hold_rising", "fall_constraint")["values"][1][0] = 0.0
    changed = copy.deepcopy(base)
    _arc_table(changed, "D", "CLK", "hold_rising", "rise_constraint")["values"][0][1] = 3 * PS
    fall = _arc_table(changed, "D", "CLK", "hold_rising", "fall_constraint")
    fall["values"][1][0] = 2 * PS
    fall["values"][0][0] += 1 * PS
    status, text = _run(tmp_path, base, changed)

    assert status == 0
    rise_row = _row(text, "D", "CLK", "hold_rising", "rise_constraint")
    assert (rise_row["Change"], rise_row["Base"], rise_row["Changed"]) == ("+3 ps", "0 ps", "3 ps")
    assert rise_row["Relative"] == "zero base"
    fall_row = _row(text, "D", "CLK", "hold_rising", "fall_constraint")
    assert fall_row["Change"] == "+2 ps"
    assert fall_row["Relative"].endswith("(zero base at 1 of 4 points)")
    assert _number(fall_row["Relative"]) > 0

    summary = _summary(text)["hold_rising"]
    assert summary["Change in"] == "D CLK hold_rising rise_constraint"
    assert summary["Relative in"] == "D CLK hold_rising fall_constraint"


# MISSING AND BAD FILES

@pytest.mark.parametrize("side", ["base", "changed"])
def test_table_in_one_file_is_listed(tmp_path, capsys, side):
    full = _results()
    short = copy.deepcopy(full)
    arc = next(arc for arc in short["arcs"] if arc["timing_type"] == "hold_rising")
    arc["tables"] = [table for table in arc["tables"] if table["name"] != "fall_constraint"]
    base, changed = (full, short) if side == "base" else (short, full)
    status, text = _run(tmp_path, base, changed)

    assert status == 1
    assert _section(text, "Tables in one file only") == [
        {"Kind": "hold_rising", "Table": "D CLK hold_rising fall_constraint", "Only in": side},
    ]
    assert _row(text, "D", "CLK", "hold_rising", "rise_constraint")["Points"] == "4"
    assert "D CLK hold_rising fall_constraint is only in the" in capsys.readouterr().err


def test_library_without_power_lists_every_missing_table(tmp_path):
    status, text = _run(tmp_path, _results(FLOP_TIMING), _results(FLOP))

    assert status == 1
    missing = _section(text, "Tables in one file only")
    assert {row["Only in"] for row in missing} == {"changed"}
    kinds = {row["Kind"] for row in missing}
    assert kinds == {"min_pulse_width", "output internal power", "input power", "leakage"}
    assert sum(row["Kind"] == "leakage" for row in missing) == 4
    assert len(_rows(text)) == 15 + 9


def test_identical_libraries(tmp_path):
    status, text = _run(tmp_path, _results(), _results())

    assert status == 0
    assert "Tables in one file only" not in text
    assert {row["Change"].split()[0] for row in _rows(text)} == {"0"}
    assert list(_summary(text)) == ["delay", "transition", "setup_rising", "hold_rising", "recovery_rising",
                                    "min_pulse_width", "output internal power", "input power", "capacitance",
                                    "leakage"]


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (plovt_typ_1p20V_25C) {\n  cell (sg13g2_dfrbp_1) { area : ; }}}\n")
    status, text = _run(tmp_path, _results(), garbled)

    assert status == 2 and text is None
    assert str(garbled) in capsys.readouterr().err


@pytest.mark.parametrize("share", [0.3, 0.6, 0.95])
def test_truncated_file_fails(tmp_path, capsys, share):
    whole = library_text(_results(), TYPICAL)
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(whole[:int(len(whole) * share)])
    status, text = _run(tmp_path, _results(), truncated)

    assert status == 2 and text is None
    assert str(truncated) in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    status, text = _run(tmp_path, tmp_path / "absent.lib", _results())

    assert status == 2 and text is None
    assert "absent.lib" in capsys.readouterr().err


@pytest.mark.parametrize("side", ["base", "changed"])
def test_other_cell_fails(tmp_path, capsys, side):
    latch = _library(_results(LATCH), tmp_path / "latch.lib")
    base, changed = (latch, _results()) if side == "base" else (_results(), latch)
    status, text = _run(tmp_path, base, changed)

    assert status == 2 and text is None
    assert f"expected one cell {CELL}, found 0" in capsys.readouterr().err


def test_table_given_twice_fails(tmp_path, capsys):
    # the writer refuses a second arc, so the file is given one by hand: the first timing group again
    changed = _library(_results(), tmp_path / "changed.lib")
    text = changed.read_text()
    start = text.index("      timing () {")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    changed.write_text(text[:end] + text[start:end] + text[end:])
    status, text = _run(tmp_path, _results(), changed)

    assert status == 2 and text is None
    assert "CLK CLK min_pulse_width rise_constraint appears twice" in capsys.readouterr().err


# HAND CALCULATION

def test_relative_change_by_hand(tmp_path):
    base = _results()
    _arc_table(base, "Q", "CLK", "rising_edge", "cell_rise")["values"][0][0] = 0.2e-9
    _power_table(base, "Q", "CLK", None, "rise_power")["values"][0][0] = 4.0 * FJ
    changed = copy.deepcopy(base)
    _arc_table(changed, "Q", "CLK", "rising_edge", "cell_rise")["values"][0][0] = 0.2113e-9
    _power_table(changed, "Q", "CLK", None, "rise_power")["values"][0][0] = 3.7 * FJ
    _, text = _run(tmp_path, base, changed)

    # By hand: 11.3 ps / 200 ps = 5.65 % and -0.3 fJ / 4 fJ = -7.5 %
    delay = _row(text, "Q", "CLK", "delay", "cell_rise")
    assert (delay["Change"], delay["Relative"]) == ("+11.3 ps", "+5.65%")
    power = _row(text, "Q", "CLK", "output internal power", "rise_power")
    assert (power["Change"], power["Relative"]) == ("-0.3 fJ", "-7.5%")
    assert (power["Base"], power["Changed"], power["At"]) == ("4 fJ", "3.7 fJ", "slew 18.6 ps, load 1 fF")

    shifts, missing = compare_libraries(tmp_path / "base.lib", tmp_path / "changed.lib", CELL)
    assert missing == []
    found = {(item.table.pin, item.table.name): item for item in shifts}
    assert math.isclose(found[("Q", "cell_rise")].relative, 11.3 / 200 * 100, rel_tol=1e-9)
    assert math.isclose(found[("Q", "rise_power")].relative, -0.3 / 4.0 * 100, rel_tol=1e-9)


# EVERY KIND

def test_every_kind_in_its_unit(tmp_path):
    base = _results()
    changed = copy.deepcopy(base)
    _arc_table(changed, "RESET_B", "CLK", "recovery_rising", "rise_constraint")["values"][1][1] += 6 * PS
    _arc_table(changed, "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")["values"][2] -= 7 * PS
    _power_table(changed, "CLK", None, "D&RESET_B&Q", "fall_power")["values"][3] += 0.5 * FJ
    next(pin for pin in changed["pins"] if pin["name"] == "D")["fall_capacitance"] += 0.2 * FJ
    changed["leakage"][1]["value"] += 30e-12
    changed["cell_leakage_power"] += 10e-12
    _, text = _run(tmp_path, base, changed)

    summary = _summary(text)
    assert summary["recovery_rising"]["Largest change"] == "+6 ps"
    pulse = _row(text, "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")
    assert (pulse["Change"], pulse["At"]) == ("-7 ps", "RESET_B slew 1263 ps")
    power = _row(text, "CLK", "", "input power", "fall_power", "power, when D&RESET_B&Q")
    assert (power["Change"], power["At"], power["Points"]) == ("+0.5 fJ", "slew 329.4 ps", "7")
    assert summary["capacitance"]["Largest change"] == "+0.2 fF"
    assert summary["capacitance"]["Change in"] == "D fall_capacitance"
    assert _row(text, "D", "", "capacitance", "capacitance")["Change"] == "0 fF"
    assert summary["leakage"]["Largest change"] == "+30 pW"
    assert summary["leakage"]["Change in"] == "leakage_power when !CLK&D&RESET_B&Q"
    assert _row(text, "", "", "leakage", "cell_leakage_power")["Change"] == "+10 pW"


def test_constraint_order_covers_every_constraint_type():
    assert set(shift.CONSTRAINT_ORDER) == CONSTRAINT_TYPES
    assert len(shift.CONSTRAINT_ORDER) == len(CONSTRAINT_TYPES)


# COMMAND

def test_heading_names_files_and_runs(tmp_path):
    _, text = _run(tmp_path, _results(), _results(), "--base-run", "run-a", "--changed-run", "run-b")
    lines = text.splitlines()
    assert lines[0] == f"# Table shift of {CELL}"
    assert lines[2] == f"- Base: `{tmp_path / 'base.lib'}`, run run-a"
    assert lines[3] == f"- Changed: `{tmp_path / 'changed.lib'}`, run run-b"


def test_module_writes_to_stdout(tmp_path):
    base = _library(_results(), tmp_path / "base.lib")
    changed = _library(_results(), tmp_path / "changed.lib")
    done = subprocess.run([sys.executable, "-m", "plovt.shift", "--cell", CELL, "--base", str(base),
                           "--changed", str(changed)], capture_output=True, text=True, check=False)

    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"# Table shift of {CELL}\n")
    assert "## Summary" in done.stdout


def test_unwritable_report_fails(tmp_path, capsys):
    base = _library(_results(), tmp_path / "base.lib")
    status = main(["--cell", CELL, "--base", str(base), "--changed", str(base),
                   "--out", str(tmp_path / "absent" / "report.md")])

    assert status == 2
    assert "cannot write" in capsys.readouterr().err


# LEAST CHANGE

@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_least_change_over_a_shifted_table(tmp_path, order):
    # every point moves, by 9 ps at most and 3 ps at least, in either order of the two points
    base = _results()
    changed = copy.deepcopy(base)
    values = _arc_table(changed, "Q", "CLK", "rising_edge", "cell_rise")["values"]
    for row in values:
        for j in range(len(row)):
            row[j] += 5 * PS
    values[0][order[0]] += 4 * PS
    values[0][order[1]] -= 2 * PS
    status, text = _run(tmp_path, base, changed)
    assert status == 0
    row = _row(text, "Q", "CLK", "delay", "cell_rise")
    assert (row["Change"], row["Least"]) == ("+9 ps", "3 ps")
    assert _row(text, "Q", "CLK", "delay", "cell_fall")["Least"] == "0 ps"
