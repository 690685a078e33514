from pathlib import Path

import pytest

from plovt import kit_power
from plovt.kit_power import PowerError

CASES = Path(__file__).parent / "cases" / "kit_power"
REFERENCE = CASES / "reference.lib"
CELL = "sg13g2_dfrbp_1"


@pytest.fixture(autouse=True)
def signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "netlist.sp"))


def bench(capsys, ours, kit=REFERENCE, cell=CELL):
    assert kit_power.main(["--cell", cell, "--lib", str(ours), "--kit-lib", str(kit)]) == 0
    figures, comments = {}, []
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("#"):
            comments.append(line)
        else:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, comments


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
    body = kit_power.cell_text(text, CELL)
    assert body.startswith("  cell (sg13g2_dfrbp_1) {")
    assert body.endswith("}") and "sg13g2_dlhq_1" not in body and "900" not in body
    with pytest.raises(PowerError, match="never closed"):
        kit_power.cell_text(text[:text.index("cell (sg13g2_dlhq_1)")].rstrip().rstrip("}"), CELL)
    with pytest.raises(PowerError, match="found 0"):
        kit_power.cell_text(text, "sg13g2_dfrbp")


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
    assert figures == {
        "internal_power_median_error_pct": pytest.approx(10),
        "internal_power_pairs": 11,
        "leakage_median_error_pct": pytest.approx(5),
        "leakage_pairs": 2,
        "median_error_pct": pytest.approx(10),
        "pairs": 13,
        "worst_error_pct": pytest.approx(25),
        "kit_tables_with_load_energy": 0,
        "raw_median_error_pct": pytest.approx(10),
    }
    assert comments == ["# worst: internal_power CLK fall_power default at input_transition_time 0.4 ns, 25.0000 %"]


def test_median_just_inside_worst_first(capsys):
    figures, comments = bench(capsys, CASES / "ours_inside.lib")
    assert figures["median_error_pct"] == pytest.approx(39.99)
    assert figures["median_error_pct"] <= kit_power.LIMIT_PCT
    assert figures["internal_power_median_error_pct"] == pytest.approx(29.995)
    assert figures["leakage_median_error_pct"] == pytest.approx(39.99)
    assert figures["worst_error_pct"] == pytest.approx(60)
    assert "Q rise_power from CLK at input_transition_time 0.1 ns, total_output_net_capacitance 0.01 pF" in comments[0]


def test_median_just_past_worst_last(capsys):
    figures, comments = bench(capsys, CASES / "ours_past.lib")
    assert figures["median_error_pct"] == pytest.approx(40.01)
    assert figures["median_error_pct"] > kit_power.LIMIT_PCT
    assert figures["internal_power_median_error_pct"] == pytest.approx(30.005)
    assert figures["leakage_median_error_pct"] == pytest.approx(55.005)
    assert figures["worst_error_pct"] == pytest.approx(70)
    assert "leakage when CLK&D&RESET_B&Q" in comments[0]


def test_corner_in_lib_path(tmp_path, capsys):
    folder = tmp_path / "typ_1p20V_25C"
    folder.mkdir()
    (folder / "plovt_typ_1p20V_25C.lib").write_text((CASES / "ours.lib").read_text())
    figures, _ = bench(capsys, tmp_path / "{corner}" / "plovt_{corner}.lib")
    assert figures["pairs"] == 13


# FAILURES

def test_no_pairs():
    fails("--cell", CELL, "--lib", CASES / "ours_disjoint.lib", "--kit-lib", REFERENCE, match="no pair")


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


def test_unshipped_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p08V_85C")
    fails("--cell", CELL, "--lib", CASES / "ours.lib", match="typ_1p08V_85C")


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
