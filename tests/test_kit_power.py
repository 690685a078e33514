import itertools
import json
import statistics
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from plovt import cells, kit_power
from plovt import kit as kits
from plovt.cells import DelayArc, Pin
from plovt.kit_power import Pair, PowerError
from plovt.liberty import write_cell_library
from bench_output import bench_figures
from result_cases import TYPICAL

CASES = Path(__file__).parent / "cases" / "kit_power"
REFERENCE = CASES / "reference.lib"
CELL = "sg13g2_dfrbp_1"
LATCH = "sg13g2_dlhq_1"


@pytest.fixture(autouse=True)
def signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "netlist.sp"))


def bench(capsys, ours, kit=REFERENCE, cell=CELL):
    assert kit_power.main(["--cell", cell, "--lib", str(ours), "--kit-lib", str(kit)]) == 0
    return bench_figures(capsys.readouterr().out)


def fails(*argv, match):
    with pytest.raises(SystemExit) as raised:
        kit_power.main([str(item) for item in argv])
    assert raised.value.code not in (0, None)
    assert match in str(raised.value.code)
    assert "\n" not in str(raised.value.code)


def pairs_of(ours):
    found = kit_power.pairs(kit_power.read_cell(ours, CELL), kit_power.read_cell(REFERENCE, CELL, extract=True))
    return {pair.label: pair for pair in found}


def variant(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# CELL TEXT

def test_cell_text_skips_braces_in_comments():
    text = REFERENCE.read_text()
    body = kits.cell_text(text, CELL)
    assert body.startswith("  cell (sg13g2_dfrbp_1) {")
    assert body.endswith("}") and "sg13g2_dlhq_1" not in body and "900" not in body
    with pytest.raises(kits.KitError, match="never closed"):
        kits.cell_text(text[:text.index("cell (sg13g2_dlhq_1)")].rstrip().rstrip("}"), CELL)
    with pytest.raises(kits.KitError, match="found 0"):
        kits.cell_text(text, "sg13g2_dfrbp")
    with pytest.raises(kits.KitError, match="holds no cell"):
        kits.one_cell_library(text[:text.index("cell (")], CELL)


# PAIRING

def test_output_power_common_points_only():
    found = pairs_of(CASES / "ours.lib")
    rise = sorted(label for label in found if label.startswith("Q rise_power from CLK"))
    assert rise == [
        "Q rise_power from CLK at input_transition_time 0.1 ns, total_output_net_capacitance 0.01 pF",
        "Q rise_power from CLK at input_transition_time 0.1 ns, total_output_net_capacitance 0.2 pF",
        "Q rise_power from CLK at input_transition_time 0.4 ns, total_output_net_capacitance 0.01 pF",
        "Q rise_power from CLK at input_transition_time 0.4 ns, total_output_net_capacitance 0.2 pF",
    ]
    assert not [label for label in found if label.startswith(("Q fall_power", "Q rise_power from RESET_B"))]

    # ps, fF and fJ in ours against ns, pF and pJ in the reference
    first = found[rise[0]]
    assert (first.ours, first.kit) == (pytest.approx(1.1e-12), pytest.approx(1.0e-12))
    assert first.error_pct == pytest.approx(10)
    assert found[rise[3]].error_pct == pytest.approx(10)


def test_index_tolerance(tmp_path):
    inside = variant(tmp_path, "ours_inside.lib", '"0.01, 0.05, 0.2"', '"0.0100000000005, 0.05, 0.2"')
    assert len([label for label in pairs_of(inside) if label.startswith("Q")]) == 6
    past = variant(tmp_path, "ours_past.lib", '"0.01, 0.05, 0.2"', '"0.010000001, 0.05, 0.2"')
    assert len([label for label in pairs_of(past) if label.startswith("Q")]) == 4


def test_input_power_by_state_set():
    found = pairs_of(CASES / "ours.lib")
    labels = sorted(label for label in found if label.startswith("CLK"))
    assert labels == [
        "CLK fall_power default at input_transition_time 0.1 ns",
        "CLK fall_power default at input_transition_time 0.4 ns",
        "CLK fall_power when RESET_B & D & Q_N' at input_transition_time 0.4 ns",
        "CLK rise_power default at input_transition_time 0.1 ns",
        "CLK rise_power default at input_transition_time 0.4 ns",
        "CLK rise_power when RESET_B & D & Q_N' at input_transition_time 0.1 ns",
        "CLK rise_power when RESET_B & D & Q_N' at input_transition_time 0.4 ns",
    ]
    assert found[labels[5]].error_pct == pytest.approx(20)
    assert found[labels[2]].error_pct == pytest.approx(10)


def test_leakage_when_kit_names_q_n():
    found = pairs_of(CASES / "ours.lib")
    leakage = {label: pair for label, pair in found.items() if label.startswith("leakage")}
    assert sorted(leakage) == ["leakage when !CLK&!D&RESET_B&!Q", "leakage when CLK&D&RESET_B&Q"]
    assert leakage["leakage when !CLK&!D&RESET_B&!Q"].kit == pytest.approx(100e-12)
    assert leakage["leakage when !CLK&!D&RESET_B&!Q"].ours == pytest.approx(110e-12)
    assert leakage["leakage when CLK&D&RESET_B&Q"].kit == pytest.approx(200e-12)


def test_same_state_twice_fails(tmp_path):
    path = variant(tmp_path, "ours.lib", 'when : "CLK&D&RESET_B&Q";', 'when : "!CLK&!D&RESET_B&Q_N";')
    with pytest.raises(PowerError, match="twice"):
        kit_power.read_cell(path, CELL)


# FIGURES

def test_figures(capsys):
    figures, comments = bench(capsys, CASES / "ours.lib")

    # Q rise from CLK starts with Q low, so neither CLK when-group holds and both defaults add in
    events = [abs(1.32 - 1.2) / 1.2, abs(4.22 - 4.2) / 4.2, 0, abs(5.8 - 5.3) / 5.3]
    passive = [0.2, 0, 0.1, 0.1, 0, 0, 0.25]
    leakage = [0.1, 0]
    median = sorted(events + passive + leakage)[6] * 100
    assert median == pytest.approx(100 * 0.5 / 5.3)
    assert figures == {
        "internal_power_median_error_pct": pytest.approx(median, abs=1e-4),
        "internal_power_pairs": 11,
        "event_median_error_pct": pytest.approx(100 * (0.02 / 4.2 + 0.5 / 5.3) / 2, abs=1e-4),
        "event_pairs": 4,
        "passive_median_error_pct": pytest.approx(10),
        "passive_pairs": 7,
        "leakage_median_error_pct": pytest.approx(5),
        "leakage_pairs": 2,
        "median_error_pct": pytest.approx(median, abs=1e-4),
        "pairs": 13,
        "worst_error_pct": pytest.approx(25),
        "kit_tables_with_load_energy": 0,
        "raw_median_error_pct": pytest.approx(median, abs=1e-4),
        "output_only_median_error_pct": pytest.approx(10),
    }
    assert comments == ["# worst: internal_power CLK fall_power default at input_transition_time 0.4 ns, 25.0000 %"]


def test_median_just_inside_worst_first(capsys):
    figures, comments = bench(capsys, CASES / "ours_events_inside.lib")
    assert figures["median_error_pct"] == pytest.approx(39.99)
    assert figures["median_error_pct"] <= kit_power.LIMIT_PCT
    assert figures["internal_power_median_error_pct"] == pytest.approx(39.99)
    assert figures["leakage_median_error_pct"] == pytest.approx(39.99)
    assert figures["worst_error_pct"] == pytest.approx(60)
    assert "Q rise_power from CLK on CLK rise, kit CLK default, ours CLK none at input_transition_time 0.1 ns, " \
           "total_output_net_capacitance 0.01 pF" in comments[0]


def test_median_just_past_worst_last(capsys):
    figures, comments = bench(capsys, CASES / "ours_events_past.lib")
    assert figures["median_error_pct"] == pytest.approx(40.01)
    assert figures["median_error_pct"] > kit_power.LIMIT_PCT
    assert figures["internal_power_median_error_pct"] == pytest.approx(40.01)
    assert figures["leakage_median_error_pct"] == pytest.approx(55.005)
    assert figures["worst_error_pct"] == pytest.approx(70)
    assert "leakage when CLK&D&RESET_B&Q" in comments[0]


def test_output_only_median_at_limit(capsys):
    figures, _ = bench(capsys, CASES / "ours_inside.lib")
    assert figures["output_only_median_error_pct"] == pytest.approx(39.99)
    assert figures["median_error_pct"] == pytest.approx(((4.1997 - 3.3) / 3.3 + (5.5996 - 4.2) / 4.2) / 2 * 100, abs=1e-4)

    figures, _ = bench(capsys, CASES / "ours_past.lib")
    assert figures["output_only_median_error_pct"] == pytest.approx(40.01)
    assert figures["median_error_pct"] == pytest.approx(((4.2003 - 3.3) / 3.3 + (5.6004 - 4.2) / 4.2) / 2 * 100, abs=1e-4)


def test_worst_either_order():
    small = Pair("internal_power", "small", 1.1, 1.0, event=True)
    large = Pair("internal_power", "large", 1.3, 1.0, event=True)
    leakage = Pair("leakage", "leakage", 1.0, 1.0)
    for found in ([small, large, leakage], [large, small, leakage]):
        values, worst = kit_power.figures(found)
        assert worst is large
        assert values["worst_error_pct"] == pytest.approx(30)
        assert (values["event_pairs"], values["passive_pairs"]) == (2, 0)


def test_corner_in_lib_path(tmp_path, capsys):
    folder = tmp_path / "typ_1p20V_25C"
    folder.mkdir()
    (folder / "plovt_typ_1p20V_25C.lib").write_text((CASES / "ours.lib").read_text())
    figures, _ = bench(capsys, tmp_path / "{corner}" / "plovt_{corner}.lib")
    assert figures["pairs"] == 13


# FAILURES

def test_no_pairs():
    fails("--cell", CELL, "--lib", CASES / "ours_disjoint.lib", "--kit-lib", REFERENCE, match="no pair")


def test_no_event_pairs(tmp_path):
    path = variant(tmp_path, "ours.lib", 'values ("1100, 4000", "2000, 5500");',
                   'index_2 ("20, 300");\n          values ("1100, 4000", "2000, 5500");')
    fails("--cell", CELL, "--lib", path, "--kit-lib", REFERENCE, match="no switching event pair")


def test_cell_not_described(tmp_path):
    ours = tmp_path / "ours.lib"
    ours.write_text((CASES / "ours.lib").read_text().replace("cell (sg13g2_dfrbp_1)", "cell (sg13g2_dfrbp_2)"))
    fails("--cell", "sg13g2_dfrbp_2", "--lib", ours, "--kit-lib", REFERENCE, match="plovt.cells")


def test_output_group_with_when_fails(tmp_path):
    path = variant(tmp_path, "ours.lib", 'related_pin : "CLK";', 'related_pin : "CLK";\n        when : "D";')
    fails("--cell", CELL, "--lib", path, "--kit-lib", REFERENCE, match="no event rule")


def test_event_without_arc_fails(tmp_path):
    kit = variant(tmp_path, "reference.lib", 'rise_power (scalar) {\n          values ("0");\n        }',
                  'rise_power (power_2x3) {\n          values ("1, 2, 3", "4, 5, 6");\n        }')
    fails("--cell", CELL, "--lib", CASES / "ours.lib", "--kit-lib", kit, match="0 delay arcs from RESET_B to Q rise")


def test_netlist_without_cell(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "netlist_instance_only.sp"))
    fails("--cell", CELL, "--lib", CASES / "ours.lib", "--kit-lib", REFERENCE, match=".subckt")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "missing.sp"))
    fails("--cell", CELL, "--lib", CASES / "ours.lib", "--kit-lib", REFERENCE, match="missing.sp")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    fails("--cell", CELL, "--lib", CASES / "ours.lib", "--kit-lib", REFERENCE, match="SIGNOFF_NETLIST")


def test_missing_file():
    fails("--cell", CELL, "--lib", CASES / "missing.lib", "--kit-lib", REFERENCE, match="missing.lib")
    fails("--cell", CELL, "--lib", CASES / "ours.lib", "--kit-lib", CASES / "missing.lib", match="missing.lib")


def test_missing_cell():
    fails("--cell", "sg13g2_dfrbp_2", "--lib", CASES / "ours.lib", "--kit-lib", REFERENCE, match="ours.lib")
    fails("--cell", "sg13g2_dfrbp_2", "--lib", REFERENCE, "--kit-lib", CASES / "ours.lib", match="ours.lib")


def test_target_corner_prints_no_figure(monkeypatch, capsys):
    # the target's rows are bound to the shipped corners, so a figure printed there would be read by none
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p08V_85C")
    assert kit_power.main(["--cell", CELL, "--lib", str(CASES / "ours.lib"), "--plan", "plans/default.json"]) == 0
    out = capsys.readouterr().out
    assert "ships no typ_1p08V_85C" in out and "median_error_pct" not in out


def test_unshipped_corner_outside_the_plan_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p08V_85C")
    fails("--cell", CELL, "--lib", CASES / "ours.lib", match="typ_1p08V_85C")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p10V_85C")
    fails("--cell", CELL, "--lib", CASES / "ours.lib", "--plan", "plans/default.json", match="typ_1p10V_85C")


def test_garbled_plan_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p08V_85C")
    (tmp_path / "plan.json").write_text("{")
    fails("--cell", CELL, "--lib", CASES / "ours.lib", "--plan", tmp_path / "plan.json", match="plan.json")


def test_every_kit_power_row_is_bound_to_the_shipped_corners():
    config = tomllib.loads(Path("signoff/plovt.toml").read_text())
    shipped = set(kits.shipped_corners(kits.get_kit("ihp-sg13g2")))
    rows = [row for row in config["spec"] if ".".join(row["figure"].split(".")[:1]).startswith("kit_power_")]
    assert rows
    for row in rows:
        assert set(row["corners"]) <= shipped and row["reason"]
    assert {corner["name"] for corner in config["corner"]} - shipped == {"typ_1p08V_85C"}


@pytest.mark.parametrize("old, new, match", [
    ("RESET_B & D & Q_N'", "RESET_B & (D & Q_N'", "when"),
    ("RESET_B & D & Q_N'", "RESET_B & D & QN", "QN"),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nA";', "leakage_power_unit"),
    ('values ("220, 300");', 'values ("220");', "index sizes"),
    ('values ("220, 300");', 'values ("220, x");', "numbers"),
    ("power_template_2x2) {\n          values", "power_template_9x9) {\n          values", "template"),
])
def test_garbled_input(tmp_path, old, new, match):
    path = variant(tmp_path, "ours.lib", old, new)
    fails("--cell", CELL, "--lib", path, "--kit-lib", REFERENCE, match=match)


# KIT CONVENTION

HALF = 1.2 ** 2 / 2
LOADS = (1e-15, 1e-13, 3e-13)


def output_table(slope_share):
    """Q rise_power from CLK whose energy grows with load at slope_share of V^2/2, two slew rows."""
    points = {}
    for slew, base in ((2e-11, 30e-15), (5e-10, 40e-15)):
        for load in LOADS:
            point = (("input_transition_time", slew), ("total_output_net_capacitance", load))
            points[point] = base + slope_share * HALF * load
    return points


def kit_cell(points):
    return kit_power.Cell(Path("kit.lib"), CELL, ("CLK", "Q"), frozenset(),
                          {("Q", "CLK", "rise_power", frozenset()): (None, points)}, {})


@pytest.mark.parametrize("share, converted", [(1.0, True), (1.099, True), (0.901, True), (1.101, False),
                                              (0.899, False), (0.0, False)])
def test_half_load_energy_taken_off(share, converted):
    points = output_table(share)
    cell, names = kit_power.our_convention(kit_cell(points), 1.2)
    assert (names == ["Q rise_power from CLK"]) is converted
    for point, value in points.items():
        load = dict(point)["total_output_net_capacitance"]
        expected = value - HALF * load if converted else value
        assert cell.tables[("Q", "CLK", "rise_power", frozenset())][1][point] == pytest.approx(expected, abs=0)


def test_load_slope_median_of_rows():
    points = output_table(1.0)
    assert kit_power.load_slope(points) == pytest.approx(HALF)
    passive = {(("input_transition_time", 2e-11),): 1e-15, (("input_transition_time", 5e-10),): 2e-15}
    assert kit_power.load_slope(passive) is None


def test_nominal_voltage(tmp_path):
    assert kit_power.nominal_voltage(REFERENCE) == pytest.approx(1.2)
    bare = tmp_path / "bare.lib"
    bare.write_text("library (x) {\n  voltage_unit : \"1V\";\n  cell (a) {\n  }\n}\n")
    with pytest.raises(PowerError):
        kit_power.nominal_voltage(bare)


# SWITCHING EVENTS

def latch_pairs():
    ours = kit_power.read_cell(CASES / "latch_ours.lib", LATCH)
    kit = kit_power.read_cell(CASES / "latch_kit.lib", LATCH, extract=True)
    return {pair.label.split(" at ")[1]: pair
            for pair in kit_power.event_pairs(ours, kit, cells.get_cell(LATCH))}


def test_event_adds_kit_default_input_group():
    found = latch_pairs()
    assert len(found) == 4

    # D rises with GATE high and Q low: the kit's D when-group needs GATE low, so its default group
    # adds 0.3 pJ at 0.1 ns and 0.3 + (0.6 - 0.3) / 3 = 0.4 pJ at 0.2 ns. Ours has no group that holds.
    pair = found["input_transition_time 0.2 ns, total_output_net_capacitance 0.1 pF"]
    assert pair.kit == pytest.approx(1.0e-12 + 0.4e-12)
    assert pair.ours == pytest.approx(1100e-15)
    assert pair.label.startswith("Q rise_power from D on D rise, kit D default, ours D none at ")
    assert pair.event

    pair = found["input_transition_time 0.1 ns, total_output_net_capacitance 0.01 pF"]
    assert (pair.ours, pair.kit) == (pytest.approx(560e-15), pytest.approx(0.5e-12 + 0.3e-12))
    assert pair.error_pct == pytest.approx(30)


def test_latch_bench(capsys):
    figures, comments = bench(capsys, CASES / "latch_ours.lib", CASES / "latch_kit.lib", LATCH)
    assert (figures["event_pairs"], figures["passive_pairs"], figures["leakage_pairs"]) == (4, 2, 1)
    assert figures["median_error_pct"] == pytest.approx(20)
    assert figures["output_only_median_error_pct"] == pytest.approx(10)
    assert "Q rise_power from D on D rise, kit D default" in comments[0]


def test_scalar_input_table_is_kept():
    kit = kit_power.read_cell(CASES / "latch_kit.lib", LATCH, extract=True)
    closed_low = frozenset({(0, 0, 0), (1, 0, 0)})
    condition, tables = kit.inputs[("D", closed_low)]
    assert condition == "(!GATE * !Q)"
    assert tables["rise_power"] == 0.0
    assert sorted(tables["fall_power"].values()) == [pytest.approx(0.05e-12), pytest.approx(0.07e-12)]
    assert ("D", None, "rise_power", closed_low) not in kit.tables


def test_scalar_with_two_values_fails(tmp_path):
    path = tmp_path / "latch_kit.lib"
    path.write_text((CASES / "latch_kit.lib").read_text().replace('values ("0");', 'values ("0, 1");'))
    with pytest.raises(PowerError, match="scalar table holds 2 values"):
        kit_power.read_cell(path, LATCH, extract=True)


# INPUT GROUP RULE

SLOPE = {(("input_transition_time", 1e-10),): 1e-15, (("input_transition_time", 4e-10),): 4e-15}
OPEN_LOW = {"D": 0, "GATE": 1, "Q": 0}


def latch_cell(inputs):
    return kit_power.Cell(Path("kit.lib"), LATCH, ("D", "GATE", "Q"),
                          frozenset(itertools.product((0, 1), repeat=3)), {}, {}, inputs)


def test_matched_group_without_edge_gives_zero():
    cell = latch_cell({("D", frozenset({(0, 1, 0), (1, 1, 0)})): ("GATE & !Q", {"fall_power": SLOPE}),
                       ("D", None): (None, {"rise_power": SLOPE, "fall_power": SLOPE})})
    assert kit_power.input_energy(cell, "D", "rise", OPEN_LOW, 1e-10) == (0.0, "when GATE & !Q")
    assert kit_power.input_energy(cell, "D", "fall", OPEN_LOW, 1e-10) == (1e-15, "when GATE & !Q")


def test_default_group_where_no_when_holds():
    cell = latch_cell({("D", frozenset({(0, 1, 0), (1, 1, 0)})): ("GATE & !Q", {"rise_power": 0.5e-15}),
                       ("D", None): (None, {"rise_power": SLOPE})})
    closed = {"D": 0, "GATE": 0, "Q": 0}
    assert kit_power.input_energy(cell, "D", "rise", closed, 1e-10) == (1e-15, "default")
    assert kit_power.input_energy(cell, "D", "rise", closed, 2e-10) == (pytest.approx(2e-15), "default")
    assert kit_power.input_energy(cell, "D", "fall", closed, 1e-10) == (0.0, "default")
    assert kit_power.input_energy(cell, "D", "rise", OPEN_LOW, 1e-10) == (0.5e-15, "when GATE & !Q")


def test_two_groups_that_hold_fail():
    cell = latch_cell({("D", frozenset({(0, 1, 0), (1, 1, 0)})): ("GATE & !Q", {"rise_power": SLOPE}),
                       ("D", frozenset({(0, 1, 0)})): ("!D & GATE & !Q", {"rise_power": SLOPE})})
    with pytest.raises(PowerError, match="both hold"):
        kit_power.input_energy(cell, "D", "rise", OPEN_LOW, 1e-10)


def test_no_group_gives_zero():
    cell = latch_cell({("GATE", None): (None, {"rise_power": SLOPE})})
    assert kit_power.input_energy(cell, "D", "rise", OPEN_LOW, 1e-10) == (0.0, "none")
    assert kit_power.input_energy(latch_cell({}), "D", "rise", OPEN_LOW, 1e-10) == (0.0, "none")


def test_slew_off_the_table_fails():
    cell = latch_cell({("D", None): (None, {"rise_power": SLOPE})})
    for slew in (0.99e-10, 4.01e-10):
        with pytest.raises(PowerError, match="outside the table"):
            kit_power.input_energy(cell, "D", "rise", OPEN_LOW, slew)
    assert kit_power.input_energy(cell, "D", "rise", OPEN_LOW, 4e-10)[0] == 4e-15

    load = {(("total_output_net_capacitance", 1e-15),): 1e-15}
    with pytest.raises(PowerError, match="input_transition_time alone"):
        kit_power.input_energy(latch_cell({("D", None): (None, {"rise_power": load})}), "D", "rise", OPEN_LOW, 1e-10)


def test_state_without_a_pin_fails():
    with pytest.raises(PowerError, match="does not give GATE"):
        kit_power.input_energy(latch_cell({}), "D", "rise", {"D": 0, "Q": 0}, 1e-10)


def test_q_n_follows_q():
    kit = kit_power.read_cell(REFERENCE, CELL, extract=True)
    high = {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}
    assert kit_power.input_energy(kit, "CLK", "rise", high, 1e-10) == \
        (pytest.approx(0.5e-12), "when (D * RESET_B * Q * !Q_N)")
    assert kit_power.input_energy(kit, "CLK", "rise", {**high, "Q": 0}, 1e-10) == (pytest.approx(0.2e-12), "default")


def test_greatest_over_states_either_order():
    low = {"D": 0, "GATE": 0, "Q": 0}
    cell = latch_cell({("D", frozenset({(0, 0, 0)})): ("!D & !GATE & !Q", {"rise_power": 1e-15}),
                       ("D", frozenset({(0, 1, 0)})): ("!D & GATE & !Q", {"rise_power": 3e-15})})
    for states in ([low, OPEN_LOW], [OPEN_LOW, low]):
        assert kit_power.greatest_input_energy(cell, "D", "rise", states, 1e-10) == (3e-15, "when !D & GATE & !Q")


# EVENT STATES

def levels(text):
    return {name: int(level) for name, level in (item.split("=") for item in text.split())}


SCAN_CAPTURE_1 = ["CLK=0 D=0 SCD=1 SCE=1 RESET_B=1 SET_B=1 Q=0", "CLK=0 D=1 SCD=0 SCE=0 RESET_B=1 SET_B=1 Q=0",
                  "CLK=0 D=1 SCD=1 SCE=0 RESET_B=1 SET_B=1 Q=0", "CLK=0 D=1 SCD=1 SCE=1 RESET_B=1 SET_B=1 Q=0"]
SCAN_CAPTURE_0 = ["CLK=0 D=0 SCD=0 SCE=0 RESET_B=1 SET_B=1 Q=1", "CLK=0 D=0 SCD=0 SCE=1 RESET_B=1 SET_B=1 Q=1",
                  "CLK=0 D=0 SCD=1 SCE=0 RESET_B=1 SET_B=1 Q=1", "CLK=0 D=1 SCD=0 SCE=1 RESET_B=1 SET_B=1 Q=1"]
SIDES_SCAN = [f"CLK={clock} D={data} SCD=0 SCE=0 RESET_B=1 SET_B=1 Q=1" for clock in (0, 1) for data in (0, 1)]
SIDES_SET = [f"CLK={clock} D={data} SCD=0 SCE=0 RESET_B={clear} SET_B=1 Q=0"
             for clear in (1, 0) for clock in (0, 1) for data in (0, 1)]
SIDES_FF = [f"CLK={clock} D={data} RESET_B=1 Q=1" for clock in (0, 1) for data in (0, 1)]
EVENTS = [
    # cell, output, related pin, output edge, input edge, states before the input edge
    ("sg13g2_dfrbp_1", "Q", "CLK", "rise", "rise", ["CLK=0 D=1 RESET_B=1 Q=0"]),
    ("sg13g2_dfrbp_1", "Q", "CLK", "fall", "rise", ["CLK=0 D=0 RESET_B=1 Q=1"]),
    ("sg13g2_dfrbp_1", "Q_N", "CLK", "rise", "rise", ["CLK=0 D=0 RESET_B=1 Q=1"]),
    ("sg13g2_dfrbp_1", "Q_N", "CLK", "fall", "rise", ["CLK=0 D=1 RESET_B=1 Q=0"]),
    ("sg13g2_dfrbp_1", "Q", "RESET_B", "fall", "fall", SIDES_FF),
    ("sg13g2_dfrbp_1", "Q_N", "RESET_B", "rise", "fall", SIDES_FF),
    ("sg13g2_dfrbpq_2", "Q", "CLK", "rise", "rise", ["CLK=0 D=1 RESET_B=1 Q=0"]),
    ("sg13g2_dfrbpq_2", "Q", "CLK", "fall", "rise", ["CLK=0 D=0 RESET_B=1 Q=1"]),
    ("sg13g2_dfrbpq_2", "Q", "RESET_B", "fall", "fall", SIDES_FF),
    ("sg13g2_dllrq_1", "Q", "D", "rise", "rise", ["GATE_N=0 D=0 RESET_B=1 Q=0"]),
    ("sg13g2_dllrq_1", "Q", "D", "fall", "fall", ["GATE_N=0 D=1 RESET_B=1 Q=1"]),
    ("sg13g2_dllrq_1", "Q", "GATE_N", "rise", "fall", ["GATE_N=1 D=1 RESET_B=1 Q=0"]),
    ("sg13g2_dllrq_1", "Q", "GATE_N", "fall", "fall", ["GATE_N=1 D=0 RESET_B=1 Q=1"]),
    ("sg13g2_dllrq_1", "Q", "RESET_B", "fall", "fall",
     ["GATE_N=0 D=1 RESET_B=1 Q=1", "GATE_N=1 D=0 RESET_B=1 Q=1", "GATE_N=1 D=1 RESET_B=1 Q=1"]),
    ("sg13g2_dllrq_1", "Q", "RESET_B", "rise", "rise", ["GATE_N=0 D=1 RESET_B=0 Q=0"]),
    ("sg13g2_dlhq_1", "Q", "D", "rise", "rise", ["GATE=1 D=0 Q=0"]),
    ("sg13g2_dlhq_1", "Q", "D", "fall", "fall", ["GATE=1 D=1 Q=1"]),
    ("sg13g2_dlhq_1", "Q", "GATE", "rise", "rise", ["GATE=0 D=1 Q=0"]),
    ("sg13g2_dlhq_1", "Q", "GATE", "fall", "rise", ["GATE=0 D=0 Q=1"]),
    # sg13g2_sdfbbp_1, the arcs without a when: every selected-data level that captures the new value
    ("sg13g2_sdfbbp_1", "Q", "CLK", "rise", "rise", SCAN_CAPTURE_1),
    ("sg13g2_sdfbbp_1", "Q", "CLK", "fall", "rise", SCAN_CAPTURE_0),
    ("sg13g2_sdfbbp_1", "Q_N", "CLK", "rise", "rise", SCAN_CAPTURE_0),
    ("sg13g2_sdfbbp_1", "Q_N", "CLK", "fall", "rise", SCAN_CAPTURE_1),
    ("sg13g2_sdfbbp_1", "Q", "RESET_B", "fall", "fall", SIDES_SCAN),
    ("sg13g2_sdfbbp_1", "Q_N", "RESET_B", "rise", "fall", SIDES_SCAN),
    ("sg13g2_sdfbbp_1", "Q", "SET_B", "rise", "fall", SIDES_SET),
    ("sg13g2_sdfbbp_1", "Q_N", "SET_B", "fall", "fall", SIDES_SET),
    # sg13g2_slgcp_1: CLK moves GCLK only where the latch holds 1
    ("sg13g2_slgcp_1", "GCLK", "CLK", "rise", "rise",
     ["GATE=0 SCE=1 CLK=0 Q=1", "GATE=1 SCE=0 CLK=0 Q=1", "GATE=1 SCE=1 CLK=0 Q=1"]),
    ("sg13g2_slgcp_1", "GCLK", "CLK", "fall", "fall",
     [f"GATE={enable} SCE={test} CLK=1 Q=1" for enable in (0, 1) for test in (0, 1)]),
]


def arc_of(cell, pin, related, edge, when=None):
    found, = [arc for arc in cell.delay_arcs if arc.pin == pin and arc.related_pin == related and edge in arc.edges
              and arc.when == when]
    return found


@pytest.mark.parametrize("edge, states", [("rise", SCAN_CAPTURE_1), ("fall", SCAN_CAPTURE_0)])
def test_scan_events_with_select_high(edge, states):
    cell = cells.get_cell("sg13g2_sdfbbp_1")
    arc = arc_of(cell, "Q", "CLK", edge, "SCE")
    assert cells.event_states(cell, arc, edge) == [levels(state) for state in states if "SCE=1" in state]


@pytest.mark.parametrize("name, pin, related, edge, input_edge, states", EVENTS)
def test_event_states(name, pin, related, edge, input_edge, states):
    cell = cells.get_cell(name)
    arc = arc_of(cell, pin, related, edge)
    assert cells.input_edge(arc, edge) == input_edge
    assert cells.event_states(cell, arc, edge) == [levels(state) for state in states]


def test_every_described_arc_has_an_event():
    described = {(cell.name, arc.pin, arc.related_pin, edge)
                 for cell in cells.CELLS.values() for arc in cell.delay_arcs for edge in arc.edges}
    assert described == {event[:4] for event in EVENTS}


@pytest.mark.parametrize("sense, rise, fall", [("positive_unate", "rise", "fall"), ("negative_unate", "fall", "rise")])
def test_input_edge_by_sense(sense, rise, fall):
    arc = DelayArc("Q", "D", "combinational", sense, ("rise", "fall"))
    assert (cells.input_edge(arc, "rise"), cells.input_edge(arc, "fall")) == (rise, fall)


def test_swapped_sense_contradicts_state():
    latch = cells.get_cell(LATCH)
    arc = DelayArc("Q", "D", "combinational", "negative_unate", ("rise", "fall"))
    for edge in ("rise", "fall"):
        with pytest.raises(ValueError, match="cannot start from"):
            cells.event_states(replace(latch, delay_arcs=(arc,)), arc, edge)


def test_unknown_arcs_raise():
    latch = cells.get_cell(LATCH)
    extra = replace(latch, pins=latch.pins + (Pin("SCE", "input"),))
    arc = DelayArc("Q", "SCE", "combinational", "positive_unate", ("rise",))
    with pytest.raises(KeyError, match="no role"):
        cells.role(extra, "SCE")
    with pytest.raises(KeyError, match="no role"):
        cells.event_states(extra, arc, "rise")

    flop = cells.get_cell(CELL)
    data = DelayArc("Q", "D", "combinational", "positive_unate", ("rise",))
    with pytest.raises(KeyError, match="no event rule"):
        cells.event_states(flop, data, "rise")
    with pytest.raises(KeyError, match="no fall edge"):
        cells.event_states(flop, data, "fall")
    with pytest.raises(KeyError, match="no input edge"):
        cells.input_edge(DelayArc("Q", "D", "combinational", "non_unate", ("rise",)), "rise")
    with pytest.raises(KeyError, match="no output edge"):
        cells.input_edge(flop.delay_arcs[0], "high")


def test_role_still_in_stimuli():
    from plovt import stimuli
    assert stimuli.role is cells.role
    assert [cells.role(cells.get_cell("sg13g2_dllrq_1"), pin) for pin in ("D", "GATE_N", "RESET_B")] == \
        ["data", "enable", "clear"]
    assert cells.role(cells.get_cell(CELL), "CLK") == "clock"


# SPEC ROWS AGAINST THE CELL DESCRIPTIONS

def test_event_pair_rows_count_every_kit_point():
    root = Path(__file__).parents[1]
    config = tomllib.loads((root / "signoff" / "plovt.toml").read_text())
    rows = {row["figure"]: row for row in config["spec"]}
    benches = [bench for bench in config["bench"] if bench["name"].startswith("kit_power_")]
    assert benches
    for bench in benches:
        cell = cells.get_cell(bench["cell"])
        header = kits.read_header(kits.shipped_liberty(kits.get_kit("ihp-sg13g2"), "typ_1p20V_25C"))
        slews, loads = kits.delay_grid(header)
        expected = sum(len(arc.edges) for arc in cell.delay_arcs if not arc.copy) * len(slews) * len(loads)
        assert rows[f"{bench['name']}.event_pairs"]["min"] == expected, cell.name
        assert rows[f"{bench['name']}.median_error_pct"]["max"] == kit_power.LIMIT_PCT


# STATETABLE CELLS

GATE = "sg13g2_slgcp_1"
GATE_CASES = {"ours": CASES / "gate_ours.lib", "kit": CASES / "gate_kit.lib"}


def gate_cells(ours=GATE_CASES["ours"], kit=GATE_CASES["kit"]):
    return kit_power.read_cell(ours, GATE), kit_power.read_cell(kit, GATE, extract=True)


def test_statetable_held_states():
    ours, kit = gate_cells()
    assert ours.pins == kit.pins == ("CLK", "GATE", "GCLK", "SCE")
    assert ours.variables == kit.variables == ("int_GATE",)

    # int_GATE is free while CLK is high and set by GATE|SCE while CLK is low
    levels = list(itertools.product((0, 1), repeat=4))
    steady = {(clock, enable, clock & held, test, held) for clock, enable, test, held in levels
              if clock or held == enable | test}
    assert ours.steady == kit.steady == steady
    assert ours.held == kit.held == {state[:4] for state in steady}
    assert len(kit.held) == 12 and (0, 1, 1, 0) not in kit.held


def test_state_the_statetable_forbids_is_not_held(tmp_path):
    # With GCLK on int_GATE alone the latch shows at the pins: while CLK is low GCLK must equal GATE|SCE
    path = variant(tmp_path, "gate_ours.lib", 'state_function : "CLK & int_GATE";', 'state_function : "int_GATE";')
    cell = kit_power.read_cell(path, GATE)
    assert {(0, 0, 0, 0), (0, 0, 1, 1), (0, 1, 1, 0), (1, 0, 0, 0), (1, 0, 1, 0)} <= cell.held
    assert not {(0, 0, 1, 0), (0, 0, 0, 1), (0, 1, 0, 0)} & cell.held
    assert len(cell.held) == 12

    path.write_text(path.read_text().replace('when : "!CLK&!GATE&SCE";', 'when : "!CLK&!GATE&!SCE&GCLK";'))
    with pytest.raises(PowerError, match="holds in no state the cell can take"):
        kit_power.read_cell(path, GATE)


def test_statetables_that_disagree_fail(tmp_path):
    # int_GATE differs while CLK is low, where GCLK is low whatever it holds, so only the statetables tell
    kit = variant(tmp_path, "gate_kit.lib", '"L L L : - : L,', '"L L L : - : H,')
    ours, changed = gate_cells(kit=kit)
    assert ours.held == changed.held
    with pytest.raises(PowerError, match="statetables"):
        kit_power.compared(ours, changed, cells.get_cell(GATE))


def test_gate_state_levels():
    ours, kit = gate_cells()
    held_high = {"CLK": 1, "GATE": 0, "SCE": 0, "Q": 1}
    assert kit_power.input_energy(kit, "CLK", "fall", held_high, 1e-10) == (pytest.approx(0.1e-12), "default")
    assert kit_power.input_energy(ours, "CLK", "fall", held_high, 1e-10) == (0.0, "none")
    assert kit_power.input_energy(ours, "CLK", "fall", {**held_high, "Q": 0}, 1e-10) == \
        (pytest.approx(150e-15), "when !GATE&!SCE&!GCLK")
    assert kit_power.input_energy(ours, "CLK", "fall", {**held_high, "SCE": 1}, 1e-10) == (0.0, "none")

    with pytest.raises(PowerError, match="statetable does not hold"):
        kit_power.input_energy(kit, "CLK", "rise", {"CLK": 0, "GATE": 0, "SCE": 0, "Q": 1}, 1e-10)
    with pytest.raises(PowerError, match="does not give GATE"):
        kit_power.input_energy(kit, "CLK", "fall", {"CLK": 1, "SCE": 0, "Q": 1}, 1e-10)
    with pytest.raises(PowerError, match="does not give Q"):
        kit_power.input_energy(kit, "CLK", "fall", {"CLK": 1, "GATE": 0, "SCE": 0}, 1e-10)
    with pytest.raises(PowerError, match="TE, which is no pin"):
        kit_power.input_energy(kit, "CLK", "fall", {**held_high, "TE": 0}, 1e-10)
    with pytest.raises(PowerError, match="one stored value Q"):
        kit_power.input_energy(replace(kit, variables=("int_GATE", "int_SCE")), "CLK", "fall", held_high, 1e-10)


def test_gate_event_both_edges():
    ours, kit = gate_cells()
    found = {pair.label: pair for pair in kit_power.event_pairs(ours, kit, cells.get_cell(GATE))}
    assert len(found) == 8 and all(pair.event for pair in found.values())
    assert len([label for label in found if label.startswith("GCLK rise_power from CLK on CLK rise")]) == 4
    assert len([label for label in found if label.startswith("GCLK fall_power from CLK on CLK fall")]) == 4

    # CLK rises into GCLK only where GATE or SCE has set the latch, so our !GATE&!SCE&!GCLK group never holds
    rise = found["GCLK rise_power from CLK on CLK rise, kit CLK default, ours CLK none at "
                 "input_transition_time 0.4 ns, total_output_net_capacitance 0.01 pF"]
    assert (rise.ours, rise.kit) == (pytest.approx(1.5e-12), pytest.approx(1.4e-12 + 0.5e-12))

    # CLK falls out of GCLK with the latch at 1, where our CLK group needs GCLK low
    falls = [label for label in found if label.startswith("GCLK fall_power from CLK on CLK fall")]
    assert all(", ours CLK none at " in label for label in falls)
    fall = found["GCLK fall_power from CLK on CLK fall, kit CLK default, ours CLK none at "
                 "input_transition_time 0.1 ns, total_output_net_capacitance 0.01 pF"]
    assert (fall.ours, fall.kit) == (pytest.approx(0.9e-12), pytest.approx(0.8e-12 + 0.1e-12))


def test_gate_clock_group_without_gclk_charged_on_the_fall(tmp_path):
    # Without GCLK the condition holds with the latch at 1, so every CLK fall is charged
    path = variant(tmp_path, "gate_ours.lib", 'when : "!GATE&!SCE&!GCLK";', 'when : "!GATE&!SCE";')
    ours, kit = gate_cells(ours=path)
    held_high = {"CLK": 1, "GATE": 0, "SCE": 0, "Q": 1}
    assert kit_power.input_energy(ours, "CLK", "fall", held_high, 1e-10) == \
        (pytest.approx(150e-15), "when !GATE&!SCE")

    found = {pair.label: pair for pair in kit_power.event_pairs(ours, kit, cells.get_cell(GATE))}
    falls = [label for label in found if label.startswith("GCLK fall_power from CLK on CLK fall")]
    assert len(falls) == 4 and all(", ours CLK when !GATE&!SCE at " in label for label in falls)
    fall = found["GCLK fall_power from CLK on CLK fall, kit CLK default, ours CLK when !GATE&!SCE at "
                 "input_transition_time 0.1 ns, total_output_net_capacitance 0.01 pF"]
    assert (fall.ours, fall.kit) == (pytest.approx(0.9e-12 + 150e-15), pytest.approx(0.8e-12 + 0.1e-12))


def test_gate_bench(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "gate_netlist.sp"))
    figures, comments = bench(capsys, GATE_CASES["ours"], GATE_CASES["kit"], GATE)
    events = [0.1 / 1.2, 0.1 / 1.4, 0.4 / 1.9, 0.4 / 2.1, 0, 0.1 / 1.1, 0.3 / 1.6, 0.3 / 1.8]
    passive = [0.1, 0.1, 0, 0]  # GATE when !CLK, the one input state set both give
    leakage = [0.1, 0]  # the kit's !GATE&SCE&!GCLK spans two of our states and pairs with neither
    assert (figures["event_pairs"], figures["passive_pairs"], figures["leakage_pairs"]) == (8, 4, 2)
    assert figures["event_median_error_pct"] == pytest.approx(statistics.median(events) * 100, abs=1e-4)
    assert figures["median_error_pct"] == pytest.approx(statistics.median(events + passive + leakage) * 100,
                                                        abs=1e-4)
    assert figures["worst_error_pct"] == pytest.approx(0.4 / 1.9 * 100, abs=1e-4)
    assert comments == ["# worst: internal_power GCLK rise_power from CLK on CLK rise, kit CLK default, ours CLK none "
                        "at input_transition_time 0.4 ns, total_output_net_capacitance 0.01 pF, 21.0526 %"]


def test_gate_described_pins_still_checked():
    ours, kit = gate_cells()
    described = cells.get_cell(GATE)
    extra = replace(described, pins=described.pins + (Pin("TE", "input"),))
    with pytest.raises(PowerError, match="CLK, GATE, GCLK, SCE, TE in plovt.cells"):
        kit_power.event_pairs(ours, kit, extra)


@pytest.mark.parametrize("old, new, match", [
    ("L L H : - : H,", "L L : - : H,", "statetable row 'L L : - : H'"),
    ("H - - : - : N", "H - - : - : X", "statetable row 'H - - : - : X'"),
    ("L H H : - : H,\\\n               H - - : - : N", "L H H : - : H", "no statetable row covers CLK=1"),
    ("H - - : - : N", "H - - : - : N,\\\n               H H - : - : L",
     "rows disagree at CLK=1 GATE=1 SCE=0 int_GATE=1"),
    ('("CLK GATE SCE", "int_GATE")', '("CLK GATE TE", "int_GATE")', "TE is not an input pin"),
    ('("CLK GATE SCE", "int_GATE")', '("CLK GATE SCE", "GCLK")', "clash"),
    ('("CLK GATE SCE", "int_GATE")', '("CLK GATE SCE")', "names its inputs and its variables"),
    ('table : "L L L', 'tables : "L L L', "no table"),
    ('internal_node : "int_GATE";', 'internal_node : "int_G";', "no statetable variable"),
    ('state_function : "CLK & int_GATE";', 'state_function : "CLK & int_G";', "state_function"),
    ('state_function : "CLK & int_GATE";', 'function : "CLK";\n      state_function : "CLK & int_GATE";',
     "both a function and a state_function"),
    ("    pin (CLK) {", "    latch (IQ, IQN) {\n      enable : \"CLK\";\n      data_in : \"GATE\";\n    }\n"
                        "    pin (CLK) {", "more than one ff, latch or statetable group"),
])
def test_garbled_statetable(tmp_path, monkeypatch, old, new, match):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "gate_netlist.sp"))
    path = variant(tmp_path, "gate_ours.lib", old, new)
    fails("--cell", GATE, "--lib", path, "--kit-lib", GATE_CASES["kit"], match=match)


# SCAN FLIP-FLOP

SCAN = "sg13g2_sdfbbp_1"
SHIPPED = kits.shipped_liberty(kits.get_kit("ihp-sg13g2"), "typ_1p20V_25C")
UNSEEN_CASES = Path(__file__).parent / "cases" / "unseen"


@pytest.fixture(scope="module")
def scan_kit():
    return kit_power.read_cell(SHIPPED, SCAN, extract=True)


def without_copies(cell):
    """The kit's cell as our writer gives it: no output group with a when, because the when SCE copies are never written."""
    return replace(cell, tables={key: value for key, value in cell.tables.items() if key[1] is None or key[3] is None})


def test_scan_event_takes_the_written_arc():
    cell = cells.get_cell(SCAN)
    states, edge = kit_power._event(cell, "Q", "CLK", "rise")
    assert (states, edge) == ([levels(state) for state in SCAN_CAPTURE_1], "rise")
    assert [arc.when for arc in cell.delay_arcs if arc.copy] == ["SCE", "SCE"]

    # with the copy marked as a written arc, two arcs claim the event
    uncopied = replace(cell, delay_arcs=tuple(replace(arc, copy=False) for arc in cell.delay_arcs))
    with pytest.raises(PowerError, match="2 delay arcs from CLK to Q rise in plovt.cells that are written"):
        kit_power._event(uncopied, "Q", "CLK", "rise")
    alone = replace(cell, delay_arcs=tuple(arc for arc in cell.delay_arcs if arc.when != "SCE" and arc.pin != "Q_N"))
    assert kit_power._event(alone, "Q", "CLK", "fall")[0] == [levels(state) for state in SCAN_CAPTURE_0]
    with pytest.raises(PowerError, match="0 delay arcs from CLK to Q_N rise"):
        kit_power._event(alone, "Q_N", "CLK", "rise")


def test_scan_kit_against_itself(scan_kit):
    copies = [key for key in scan_kit.tables if key[1] is not None and key[3] is not None]
    assert sorted(key[:3] for key in copies) == [("Q", "CLK", "fall_power"), ("Q", "CLK", "rise_power"),
                                                 ("Q_N", "CLK", "fall_power"), ("Q_N", "CLK", "rise_power")]
    ours = without_copies(scan_kit)
    found = kit_power.compared(ours, scan_kit, cells.get_cell(SCAN))
    values, _ = kit_power.figures(found)
    header = kits.read_header(SHIPPED)
    slews, loads = kits.delay_grid(header)
    assert values["event_pairs"] == 8 * len(slews) * len(loads) == 392
    assert values["leakage_pairs"] == len(scan_kit.leakage) == 21
    assert values["passive_pairs"] > 0
    assert values["median_error_pct"] == values["worst_error_pct"] == 0
    assert not [pair for pair in found if " when SCE" in pair.label]


@pytest.mark.parametrize("scaled, errors", [("copies", False), ("unconditional", True)])
def test_scan_events_pair_with_the_kit_unconditional_tables(scan_kit, scaled, errors):
    def scale(key):
        copy = key[1] is not None and key[3] is not None
        return key[1] == "CLK" and copy == (scaled == "copies")

    kit = replace(scan_kit, tables={key: (when, {point: 3 * value for point, value in points.items()})
                                    if scale(key) else (when, points) for key, (when, points) in scan_kit.tables.items()})
    found = [pair for pair in kit_power.event_pairs(without_copies(scan_kit), kit, cells.get_cell(SCAN))
             if " from CLK " in pair.label]
    assert len(found) == 4 * 49
    assert all((pair.error_pct > 1) is errors for pair in found)


def test_scan_library_of_ours_read(tmp_path, capsys, monkeypatch):
    results = json.loads((UNSEEN_CASES / "sg13g2_sdfbbp_1.typ_1p20V_25C.json").read_text())
    path = tmp_path / "sg13g2_sdfbbp_1.lib"
    write_cell_library(results, TYPICAL, path)
    ours = kit_power.read_cell(path, SCAN)
    assert ours.pins == ("CLK", "D", "Q", "Q_N", "RESET_B", "SCD", "SCE", "SET_B")
    assert len(ours.leakage) == 80 and all(len(states) == 1 for states in ours.leakage)
    assert len(ours.inputs) == 18
    assert sorted(key[:3] for key in ours.tables if key[1] is not None) == sorted(
        (arc.pin, arc.related_pin, f"{edge}_power") for arc in cells.get_cell(SCAN).delay_arcs if not arc.copy
        for edge in arc.edges)

    # The made-up tables lie on three of the kit's slews and loads. Of the kit's 21 leakage states one,
    # !CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N, holds Q high while RESET_B clears it, so it pairs with none of ours.
    monkeypatch.setenv("SIGNOFF_NETLIST", str(kits.get_kit("ihp-sg13g2").netlist))
    figures, comments = bench(capsys, path, SHIPPED, SCAN)
    assert (figures["event_pairs"], figures["leakage_pairs"]) == (8 * 9, 20)
    assert figures["median_error_pct"] >= 0 and comments[-1].startswith("# worst: ")
