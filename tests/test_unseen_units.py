import json
import shlex
import tomllib
from pathlib import Path

import numpy as np
import pytest

from plovt import measure, unseen
from plovt.cells import DFRBP_1, DLHQ_1, SDFBBP_1, condition_text, get_cell, leakage_states
from plovt.measure import MeasureError

ROWS = [1.0, 2.0, 4.0]
COLUMNS = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 3.5],
          [4.0, 5.5, 6.0],
          [7.0, 8.0, 10.0]]
TABLE = {"index": [ROWS, COLUMNS], "values": VALUES}
LINE = {"index": [ROWS], "values": [3.0, 5.0, 11.0]}


# NEAREST GRID VALUE

@pytest.mark.parametrize("point, expected", [
    ((2.9, 12.0), 4.0),
    ((3.1, 12.0), 7.0),
    ((1.2, 29.0), 2.0),
    ((1.2, 31.0), 3.5),
    ((3.1, 31.0), 10.0),
    ((0.5, 50.0), 3.5),
])
def test_grid_only(point, expected):
    assert unseen.grid_only(TABLE, point) == expected


@pytest.mark.parametrize("point, expected", [((1.4,), 3.0), ((2.9,), 5.0), ((3.1,), 11.0), ((5.0,), 11.0)])
def test_grid_only_line(point, expected):
    assert unseen.grid_only(LINE, point) == expected


@pytest.mark.parametrize("value, expected", [(2.9, 1), (3.1, 2), (1.49, 0), (1.51, 1)])
def test_nearest(value, expected):
    assert unseen.nearest(ROWS, value) == expected


# INTERPOLATION

def by_hand(x, y):
    i = 0 if x < ROWS[1] else 1
    j = 0 if y < COLUMNS[1] else 1
    dx = (x - ROWS[i]) / (ROWS[i + 1] - ROWS[i])
    dy = (y - COLUMNS[j]) / (COLUMNS[j + 1] - COLUMNS[j])
    low = VALUES[i][j] * (1 - dy) + VALUES[i][j + 1] * dy
    high = VALUES[i + 1][j] * (1 - dy) + VALUES[i + 1][j + 1] * dy
    return low * (1 - dx) + high * dx


@pytest.mark.parametrize("point", [(1.3, 17.0), (3.2, 33.0), (1.7, 35.0), (3.6, 12.0)])
def test_interpolated(point):
    value = unseen.interpolated(TABLE, point)
    assert value == measure.lookup(ROWS, COLUMNS, VALUES, *point)
    assert value == pytest.approx(by_hand(*point), rel=1e-12)
    assert value != unseen.grid_only(TABLE, point)


def test_interpolated_last_interval():
    assert unseen.interpolated(TABLE, (3.2, 33.0)) == pytest.approx(7.91, rel=1e-12)


@pytest.mark.parametrize("x, expected", [(1.25, 3.5), (3.2, 8.6)])
def test_interpolated_line(x, expected):
    value = unseen.interpolated(LINE, (x,))
    assert value == measure.lookup1(ROWS, LINE["values"], x)
    assert value == pytest.approx(expected, rel=1e-12)


def test_interpolated_garbled_table():
    values = [row[:] for row in VALUES]
    values[1][2] = np.nan
    with pytest.raises(MeasureError):
        unseen.interpolated({"index": [ROWS, COLUMNS], "values": values}, (3.2, 33.0))


# DRAWN POINTS

SLEWS = [0.0186, 0.5164, 1.263, 2.5074]  # ns, uneven on purpose


@pytest.mark.parametrize("index", [SLEWS, ROWS, [0.0, 1.0]])
def test_draw_off_grid(index):
    generator = np.random.default_rng(7)
    intervals = set()
    for _ in range(3000):
        value = unseen.draw(index, generator)
        assert index[0] < value < index[-1]
        position = int(np.searchsorted(index, value))
        left, right = index[position - 1], index[position]
        share = (value - left) / (right - left)
        assert unseen.OFF_GRID < share < 1 - unseen.OFF_GRID, f"{value} lies at {share:.4f} of its interval"
        intervals.add(position)
    assert intervals == set(range(1, len(index)))


# FIXED CASES

FIXED = Path(__file__).parent / "cases" / "unseen_fixed.json"
AXIS = [0.0186e-9, 0.26748e-9, 0.51636e-9, 1.263e-9, 2.5074e-9]  # s, as the Liberty reader scales ns


def library_tables(cell, axes=(AXIS, AXIS)):
    return [{"pin": constraint.pin, "related_pin": constraint.related_pin, "timing_type": constraint.timing_type,
             "table": constraint.table, "index": [list(axes[0]), list(axes[1])],
             "values": [[0.0] * len(axes[1]) for _ in axes[0]]}
            for constraint in cell.constraints]


def case(**changes):
    found = {"cell": "sg13g2_dfrbp_1", "constraint": "setup_rising_D_fall", "constrained_slew_ps": 787.38,
             "related_slew_ps": 304.93, "why": "a listed miss"}
    found.update(changes)
    return found


def fixed_file(tmp_path, cases, format_name=unseen.FIXED_FORMAT):
    path = tmp_path / "fixed.json"
    path.write_text(json.dumps({"format": format_name, "cases": cases}))
    return path


def refused(path, *words):
    with pytest.raises(SystemExit) as caught:
        unseen.read_fixed(path)
    message = str(caught.value.code)
    assert "\n" not in message
    for word in words:
        assert word in message
    return message


def test_fixed_good_file():
    cases = unseen.read_fixed(FIXED)
    assert [(item["cell"], item["constraint"]) for item in cases] == [("sg13g2_dfrbp_1", "setup_rising_D_fall")] * 2
    assert cases[0]["constrained"] == pytest.approx(787.38e-12, rel=1e-12)
    assert cases[0]["related"] == pytest.approx(304.93e-12, rel=1e-12)
    assert cases[1]["constrained"] == pytest.approx(734.09e-12, rel=1e-12)
    assert cases[1]["related"] == pytest.approx(1214.35e-12, rel=1e-12)
    assert [item["position"] for item in cases] == [0, 1]
    assert unseen.fixed_for(cases, DFRBP_1, library_tables(DFRBP_1)) == cases


def test_fixed_cell_without_cases():
    cases = unseen.read_fixed(FIXED)
    assert unseen.fixed_for(cases, DLHQ_1, library_tables(DLHQ_1)) == []


def test_fixed_empty_list(tmp_path):
    assert unseen.read_fixed(fixed_file(tmp_path, [])) == []


def test_fixed_missing_file(tmp_path):
    refused(tmp_path / "absent.json", "absent.json")


def test_fixed_binary_file(tmp_path):
    path = tmp_path / "fixed.json"
    path.write_bytes(b'{"format": "\xff\xfe"}')
    refused(path, "fixed.json")


@pytest.mark.parametrize("text", [
    '{"format": "plovt-unseen-fixed-1", "cases": [',
    '',
    'format = "plovt-unseen-fixed-1"',
    '{"format": "plovt-unseen-fixed-1", "cases": [], "cases": []}',
    '{"format": "plovt-unseen-fixed-1", "cases": [{"constrained_slew_ps": NaN}]}',
])
def test_fixed_garbled(tmp_path, text):
    path = tmp_path / "fixed.json"
    path.write_text(text)
    refused(path, "fixed.json")


@pytest.mark.parametrize("data", [
    [],
    {"format": unseen.FIXED_FORMAT},
    {"cases": []},
    {"format": unseen.FIXED_FORMAT, "cases": [], "seed": 7},
    {"format": unseen.FIXED_FORMAT, "cases": {}},
    {"format": "plovt-unseen-fixed-2", "cases": []},
])
def test_fixed_wrong_outline(tmp_path, data):
    path = tmp_path / "fixed.json"
    path.write_text(json.dumps(data))
    refused(path, "fixed.json")


@pytest.mark.parametrize("key", unseen.FIXED_KEYS)
def test_fixed_missing_key(tmp_path, key):
    item = case()
    del item[key]
    refused(fixed_file(tmp_path, [case(), item]), "cases[1]", key)


def test_fixed_unknown_key(tmp_path):
    refused(fixed_file(tmp_path, [case(load_pf=0.001)]), "cases[0]", "load_pf")


@pytest.mark.parametrize("key, value", [
    ("constrained_slew_ps", "787.38"), ("constrained_slew_ps", 0), ("related_slew_ps", -304.93),
    ("related_slew_ps", True), ("related_slew_ps", None), ("why", ""), ("why", 7), ("cell", None),
])
def test_fixed_bad_value(tmp_path, key, value):
    refused(fixed_file(tmp_path, [case(**{key: value})]), "cases[0]", key)


def test_fixed_unknown_cell(tmp_path):
    refused(fixed_file(tmp_path, [case(cell="sg13g2_nocell_1")]), "cases[0]", "sg13g2_nocell_1")


@pytest.mark.parametrize("cell, constraint", [
    ("sg13g2_dfrbp_1", "setup_rising_D_sideways"),
    ("sg13g2_dlhq_1", "setup_rising_D_fall"),
    ("sg13g2_dfrbp_1", "setup_falling_D_fall"),
])
def test_fixed_unknown_constraint(tmp_path, cell, constraint):
    refused(fixed_file(tmp_path, [case(cell=cell, constraint=constraint)]), "cases[0]", constraint)


@pytest.mark.parametrize("key, value", [
    ("constrained_slew_ps", 18.59), ("constrained_slew_ps", 2507.41),
    ("related_slew_ps", 18.59), ("related_slew_ps", 2507.41),
])
def test_fixed_off_the_table(tmp_path, key, value):
    cases = unseen.read_fixed(fixed_file(tmp_path, [case(), case(**{key: value})]))
    with pytest.raises(SystemExit) as caught:
        unseen.fixed_for(cases, DFRBP_1, library_tables(DFRBP_1))
    message = str(caught.value.code)
    assert "fixed case 1" in message and key in message and f"{value:.2f}" in message


@pytest.mark.parametrize("constrained, related", [(18.6, 2507.4), (2507.4, 18.6)])
def test_fixed_on_the_table_ends(tmp_path, constrained, related):
    cases = unseen.read_fixed(fixed_file(tmp_path, [case(constrained_slew_ps=constrained,
                                                         related_slew_ps=related)]))
    assert unseen.fixed_for(cases, DFRBP_1, library_tables(DFRBP_1)) == cases


def test_fixed_own_table_index(tmp_path):
    # a refined table carries its own index, narrower here on the related axis
    tables = library_tables(DFRBP_1)
    tables[1]["index"][1] = AXIS[:4]
    cases = unseen.read_fixed(fixed_file(tmp_path, [case(related_slew_ps=1300.0)]))
    with pytest.raises(SystemExit):
        unseen.fixed_for(cases, DFRBP_1, tables)
    assert unseen.fixed_for(cases, DFRBP_1, library_tables(DFRBP_1)) == cases


def test_fixed_table_missing_from_library():
    cases = unseen.read_fixed(FIXED)
    tables = [table for table in library_tables(DFRBP_1) if table["table"] != "fall_constraint"]
    with pytest.raises(SystemExit) as caught:
        unseen.fixed_for(cases, DFRBP_1, tables)
    assert "fall_constraint" in str(caught.value.code)


def test_fixed_required_option(tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        unseen.main(["--plan", "plans/default.json", "--cell", "sg13g2_dlhq_1", "--lib", "x.lib"])
    assert caught.value.code == 2
    assert "--fixed" in capsys.readouterr().err


def test_fixed_read_before_any_run(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as caught:
        unseen.main(["--plan", "plans/default.json", "--cell", "sg13g2_dlhq_1", "--lib", "x.lib",
                     "--fixed", str(tmp_path / "absent.json"), "--pending", "signoff/pending"])
    assert "absent.json" in str(caught.value.code)


# SPEC ROWS AGAINST THE PLAN AND THE FIXED FILE

ROOT = Path(__file__).parents[1]


def unseen_benches():
    config = tomllib.loads((ROOT / "signoff" / "plovt.toml").read_text())
    rows = {row["figure"]: row for row in config["spec"]}
    benches = [bench for bench in config["bench"] if bench["name"].startswith("unseen_")]
    assert benches
    return benches, rows


def test_spec_counts_every_point():
    benches, rows = unseen_benches()
    for bench in benches:
        words = shlex.split(bench["command"])
        # the plan's own reader also sizes the largest libraries, which this check does not need
        plan = json.loads((ROOT / words[words.index("--plan") + 1]).read_text())
        cases = unseen.read_fixed(ROOT / words[words.index("--fixed") + 1])
        cell = get_cell(bench["cell"])
        assert words[words.index("--cell") + 1] == cell.name
        missing = unseen.left_out(ROOT / words[words.index("--pending") + 1], cell.name, plan["nominal"])
        tables = [constraint for constraint in cell.constraints if constraint.key not in missing]
        assert rows[f"{bench['name']}.constraint_points"]["min"] == plan["unseen"]["per_table"] * len(tables)
        assert rows[f"{bench['name']}.constraint_misses"]["max"] == 0
        assert rows[f"{bench['name']}.fixed_misses"]["max"] == 0
        own = sum(item["cell"] == cell.name for item in cases)
        assert rows.get(f"{bench['name']}.fixed_points", {"min": 0})["min"] == own
        pulses = words[words.index("--pulses") + 1].split(",") if "--pulses" in words else []
        if pulses:
            drawn = [name for name in pulses if "pulse_" + name.replace(":", "_") not in missing]
            assert rows[f"{bench['name']}.pulse_points"]["min"] == plan["unseen"]["per_table"] * len(drawn)
            assert rows[f"{bench['name']}.pulse_misses"]["max"] == 0
        else:
            assert f"{bench['name']}.pulse_points" not in rows


def power_tables(cell, missing):
    """Internal power tables the library carries: every written arc's and every passive condition's, less the
    pieces that the pending list names as left out (a pin's whole grid, one table, or a condition)."""
    found = []
    for arc in cell.delay_arcs:
        if arc.copy or f"delay_{arc.related_pin}" in missing:
            continue
        for edge in arc.edges:
            piece = ".".join(part for part in (arc.pin, arc.when, f"{edge}_power") if part)
            if f"delay_{arc.related_pin}.{piece}" not in missing:
                found.append((arc.pin, arc.related_pin, arc.when, f"{edge}_power"))
    for pin, conditions in cell.passive.items():
        head = f"passive_{pin}"
        for condition in conditions:
            text = condition_text(condition, cell)
            if head in missing or f"{head}.{text}" in missing:
                continue
            found += [(pin, None, text, f"{edge}_power") for edge in ("rise", "fall")
                      if f"{head}.{text}.{edge}_power" not in missing]
    return found


def test_power_tables_of_the_scan_cell():
    # the when copies of CLK to Q and Q_N carry no power group of their own
    assert len(power_tables(SDFBBP_1, {})) == 8 + 2 * 18
    assert not [table for table in power_tables(SDFBBP_1, {}) if table[1] == "CLK" and table[2]]
    missing = {"delay_CLK.Q.rise_power": "a", "passive_SCE.CLK": "b", "passive_D.SCE.fall_power": "c",
               "passive_SET_B": "d"}
    assert len(power_tables(SDFBBP_1, missing)) == 7 + 2 * 15 - 1
    assert len(power_tables(SDFBBP_1, {"delay_CLK": "e"})) == 4 + 2 * 18


def test_spec_counts_every_power_table_and_state():
    benches, rows = unseen_benches()
    for bench in benches:
        words = shlex.split(bench["command"])
        plan = json.loads((ROOT / words[words.index("--plan") + 1]).read_text())
        cell = get_cell(bench["cell"])
        missing = unseen.left_out(ROOT / words[words.index("--pending") + 1], cell.name, plan["nominal"])
        assert rows[f"{bench['name']}.power_points"]["min"] == len(power_tables(cell, missing)), cell.name
        assert rows[f"{bench['name']}.leakage_points"]["min"] == len(leakage_states(cell)), cell.name
        assert rows[f"{bench['name']}.power_misses"]["max"] == 0
        assert rows[f"{bench['name']}.leakage_misses"]["max"] == 0


# LEFT-OUT TABLES

def test_left_out_reads_own_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# FIGURES\n"
                    "miss:sg13g2_dfrbp_1/typ_1p20V_25C/hold_rising_D_rise   misses by 6.1 ps at the cap\n"
                    "miss:sg13g2_dfrbp_1/slow_1p08V_125C/setup_rising_D_rise   other corner\n"
                    "miss:sg13g2_dlhq_1/typ_1p20V_25C/hold_falling_D_rise   other cell\n"
                    "plan:targets   not built yet\n")
    assert unseen.left_out(path, "sg13g2_dfrbp_1", "typ_1p20V_25C") == {
        "hold_rising_D_rise": "misses by 6.1 ps at the cap"}
    assert unseen.left_out(path, "sg13g2_dlhq_1", "slow_1p08V_125C") == {}


def test_left_out_missing_list_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read the pending list"):
        unseen.left_out(tmp_path / "pending", "sg13g2_dfrbp_1", "typ_1p20V_25C")


def test_left_out_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("miss:sg13g2_dfrbp_1/typ_1p20V_25C/hold_rising_D_rise\n")
    with pytest.raises(SystemExit, match="gives no reason"):
        unseen.left_out(path, "sg13g2_dfrbp_1", "typ_1p20V_25C")


# PULSE ROWS

def pulse_table(values):
    return {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "table": "rise_constraint",
            "index": [[0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9]], "values": values}


@pytest.mark.parametrize("limit, misses", [(80e-12, 0), (95e-12, 3), (65e-12, 3)])
def test_pulse_rows_work_and_disturbed(monkeypatch, tmp_path, capsys, limit, misses):
    # the made-up cell passes every pulse of at least limit; the library says 80 ps everywhere
    from plovt.cells import SLGCP_1
    from plovt.characterise import make_context
    from plovt.plan import load_plan

    context = make_context(load_plan(ROOT / "plans" / "default.json"), SLGCP_1.name, "typ_1p20V_25C", tmp_path, None)
    monkeypatch.setattr(unseen, "pulse_passes", lambda *arguments: arguments[-2] >= limit)
    unseen.pulse_rows(context, SLGCP_1, [pulse_table([80e-12] * 4)], ["CLK:rise_constraint"], tmp_path, 7, 3)
    text = capsys.readouterr().out
    assert "pulse_points = 3" in text and f"pulse_misses = {misses}" in text


def test_pulse_rows_unknown_table_fails(tmp_path):
    from plovt.cells import SLGCP_1

    with pytest.raises(SystemExit, match="has no min_pulse_width"):
        unseen.pulse_rows(None, SLGCP_1, [], ["CLK:high"], tmp_path, 7, 3)
    with pytest.raises(SystemExit, match="the library has no min_pulse_width"):
        unseen.pulse_rows(None, SLGCP_1, [], ["CLK:rise_constraint"], tmp_path, 7, 3)


def pulse_context(tmp_path, cell):
    from plovt.characterise import make_context
    from plovt.plan import load_plan

    return make_context(load_plan(ROOT / "plans" / "default.json"), cell.name, "typ_1p20V_25C", tmp_path, None)


def flip_flop_pulse_tables(values):
    return [dict(pulse_table(values), pin=pin, related_pin=pin, table=kind)
            for pin, kind in (("CLK", "rise_constraint"), ("CLK", "fall_constraint"), ("RESET_B", "fall_constraint"))]


@pytest.mark.parametrize("limit_ps, misses", [(87.99, 0), (88.01, 3), (72.01, 0), (71.99, 3)])
def test_pulse_rows_just_past_each_limit(monkeypatch, tmp_path, capsys, limit_ps, misses):
    # works at 80 + 8 ps and is disturbed at 80 - 8 ps only while the made-up cell needs between the two
    monkeypatch.setattr(unseen, "pulse_passes", lambda *arguments: arguments[-2] >= limit_ps * 1e-12)
    unseen.pulse_rows(pulse_context(tmp_path, DFRBP_1), DFRBP_1, flip_flop_pulse_tables([80e-12] * 4),
                      ["RESET_B:fall_constraint"], tmp_path, 7, 3)
    text = capsys.readouterr().out
    assert "pulse_points = 3" in text and f"pulse_misses = {misses}" in text
    # a miss is bisected, and the error is the library value less the width the cell needs
    errors = [float(line.split(" = ")[1]) for line in text.splitlines() if "_error_ps" in line]
    assert errors == ([pytest.approx(80 - limit_ps, abs=0.5)] * 3 if misses else [])


def test_pulse_rows_of_every_flip_flop_pulse(monkeypatch, tmp_path, capsys):
    seen = []
    monkeypatch.setattr(unseen, "pulse_passes", lambda *arguments: seen.append(arguments[4:8]) or
                        arguments[-2] >= 80e-12)
    names = ["CLK:rise_constraint", "CLK:fall_constraint", "RESET_B:fall_constraint"]
    unseen.pulse_rows(pulse_context(tmp_path, DFRBP_1), DFRBP_1, flip_flop_pulse_tables([80e-12] * 4), names,
                      tmp_path, 7, 3)
    text = capsys.readouterr().out
    assert "pulse_points = 9" in text and "pulse_misses = 0" in text
    assert sorted(set(seen)) == [("CLK", "fall_constraint", "Q", 1), ("CLK", "rise_constraint", "Q", 1),
                                 ("RESET_B", "fall_constraint", "Q", 0)]
    for name in ("CLK_rise_constraint", "CLK_fall_constraint", "RESET_B_fall_constraint"):
        assert [line.split(" = ")[0] for line in text.splitlines() if line.startswith(f"pulse_{name}_")] == [
            f"pulse_{name}_{number}_{field}" for number in range(3)
            for field in ("slew_ps", "library_ps", "works", "disturbed")]


def test_pulse_rows_always_bisect(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(unseen, "pulse_passes", lambda *arguments: arguments[-2] >= 77e-12)
    unseen.pulse_rows(pulse_context(tmp_path, DFRBP_1), DFRBP_1, flip_flop_pulse_tables([80e-12] * 4),
                      ["CLK:rise_constraint"], tmp_path, 7, 2, always_bisect=True)
    text = capsys.readouterr().out
    assert "pulse_misses = 0" in text
    errors = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if "_error_ps" in line}
    assert errors == {f"pulse_CLK_rise_constraint_{number}_error_ps": pytest.approx(3.0, abs=0.5) for number in range(2)}


def test_pulse_names():
    assert unseen.pulse_names(DFRBP_1, ["RESET_B:fall_constraint", "CLK:rise_constraint"]) == [
        ("RESET_B", "fall_constraint"), ("CLK", "rise_constraint")]
    assert unseen.pulse_names(DFRBP_1, []) == []
    with pytest.raises(SystemExit, match="names CLK:rise_constraint twice"):
        unseen.pulse_names(DFRBP_1, ["CLK:rise_constraint", "RESET_B:fall_constraint", "CLK:rise_constraint"])
    for name in ("CLK", "CLK:", "RESET_B:rise_constraint", "GATE:rise_constraint", ""):
        with pytest.raises(SystemExit, match="has no min_pulse_width") as caught:
            unseen.pulse_names(DFRBP_1, [name])
        assert "CLK:rise_constraint, CLK:fall_constraint, RESET_B:fall_constraint" in str(caught.value.code)


def test_pulse_rows_left_out(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(unseen, "pulse_passes", lambda *arguments: arguments[-2] >= 80e-12)
    tables = [table for table in flip_flop_pulse_tables([80e-12] * 4) if table["pin"] != "RESET_B"]
    missing = {"pulse_RESET_B_fall_constraint": "misses by 9 ps at its cap"}
    names = ["CLK:rise_constraint", "RESET_B:fall_constraint"]
    unseen.pulse_rows(pulse_context(tmp_path, DFRBP_1), DFRBP_1, tables, names, tmp_path, 7, 3, missing)
    text = capsys.readouterr().out
    assert "# pulse_RESET_B_fall_constraint: left out of the library, misses by 9 ps at its cap" in text
    assert "pulse_points = 3" in text and "pulse_RESET_B_fall_constraint_0" not in text

    # listed but present, or absent and not listed
    with pytest.raises(SystemExit, match="listed as left out, but the library has it"):
        unseen.pulse_tables(DFRBP_1, flip_flop_pulse_tables([80e-12] * 4), names, missing)
    with pytest.raises(SystemExit, match="the library has no min_pulse_width fall_constraint of RESET_B"):
        unseen.pulse_tables(DFRBP_1, tables, names, {})


def test_pulses_checked_before_any_run(tmp_path, monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    for pulses, match in (("CLK:rise_constraint,CLK:rise_constraint", "twice"), ("SET_B:fall_constraint", "SET_B")):
        with pytest.raises(SystemExit, match=match):
            unseen.main(["--plan", "plans/default.json", "--cell", "sg13g2_dfrbp_1", "--lib", "x.lib",
                         "--fixed", str(FIXED), "--pending", "signoff/pending", "--pulses", pulses])
    with pytest.raises(SystemExit, match="sg13g2_nocell_1"):
        unseen.main(["--plan", "plans/default.json", "--cell", "sg13g2_nocell_1", "--lib", "x.lib",
                     "--fixed", str(FIXED), "--pending", "signoff/pending"])
