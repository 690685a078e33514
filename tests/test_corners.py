import shutil
from pathlib import Path

import pytest

from plovt import corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"
MERGED = ROOT / "lib" / "typ_1p20V_25C" / "plovt_typ_1p20V_25C.lib"


def run(capsys, *paths):
    status = corners.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return status, out, err


def sta_order(*paths):
    names = [corners.corner_of(path) for path in paths]
    return corners.run_order(shutil.which("sta"), names, list(paths))


def derived(tmp_path, name, *changes):
    text = (CASES / name).read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    library = tmp_path / name
    library.write_text(text)
    return library


def two_cells(tmp_path):
    text = (CASES / "slow.lib").read_text()
    start = text.index("  cell (made_up_dff)")
    end = text.rindex("}")
    two = tmp_path / "slow.lib"
    two.write_text(text[:end] + text[start:end].replace("made_up_dff", "made_up_dff_2") + "}\n")
    return two


def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    sta = folder / "sta"
    sta.write_text("#!/bin/sh\n" + body + "\n")
    sta.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


# SAME ARCS

def test_corners_that_differ_only_in_values_pass(capsys):
    status, out, err = run(capsys, CASES / "slow.lib", CASES / "fast.lib")
    assert status == 0, err
    assert out.splitlines() == [
        "corners: same cells, pins, groups, when conditions and indices at slow, fast (1 cell, 14 tables)",
        "corners: order slow, fast: clean, 1 cell linked; made_up_dff CLK -> Q rise slow 0.40, fast 0.20",
        "corners: order fast, slow: clean, 1 cell linked; made_up_dff CLK -> Q rise fast 0.20, slow 0.40",
        "corners: PASS, 2 libraries with the same groups and indices, read side by side in both orders "
        "without a warning"]


@pytest.mark.parametrize("first, second", [("slow", "fast_own_index"), ("fast_own_index", "slow")])
def test_own_index_with_the_template_points_passes(capsys, first, second):
    status, _, err = run(capsys, CASES / f"{first}.lib", CASES / f"{second}.lib")
    assert status == 0, err


def test_real_library_against_itself_under_another_corner_passes(tmp_path, capsys):
    # A second corner of the plan has its own library name, and OpenSTA warns (1140) on a name read twice
    text = MERGED.read_text()
    for old, new in (("library (plovt_typ_1p20V_25C)", "library (plovt_typ_copy)"),
                     ("operating_conditions (typ_1p20V_25C)", "operating_conditions (typ_copy)"),
                     ("default_operating_conditions : typ_1p20V_25C;", "default_operating_conditions : typ_copy;")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    copy = tmp_path / "typ_copy" / "plovt_typ_copy.lib"
    copy.parent.mkdir()
    copy.write_text(text)
    status, out, err = run(capsys, MERGED, copy)
    assert status == 0, err
    assert "same cells, pins, groups, when conditions and indices at typ_1p20V_25C, typ_copy (5 cells, " in out
    assert "order typ_1p20V_25C, typ_copy: clean, 5 cells linked" in out
    assert "order typ_copy, typ_1p20V_25C: clean, 5 cells linked" in out


# ONE GROUP, WHEN OR INDEX MORE OR FEWER

@pytest.mark.parametrize("first, second, message", [
    ("slow", "fast_leakage", 'leakage_power (when "D") is at slow and not at fast'),
    ("fast_leakage", "slow", 'leakage_power (when "D") is at slow and not at fast'),
    ("slow", "fast_power_when", 'pin CLK internal_power (when "D") is at slow and not at fast'),
    ("fast_power_when", "slow", 'pin CLK internal_power (when "D&!Q") is at fast and not at slow'),
    ("slow", "fast_index", "pin Q timing (related_pin CLK, timing_type rising_edge) cell_rise index_1 is "
                           "(0, 0.5) at slow and (0, 0.4) at fast"),
    ("fast_index", "slow", "pin Q timing (related_pin CLK, timing_type rising_edge) cell_rise index_1 is "
                           "(0, 0.4) at fast and (0, 0.5) at slow"),
])
def test_group_or_index_at_one_corner_only_fails(capsys, first, second, message):
    # OpenSTA reads each of these pairs without a warning
    status, out, err = run(capsys, CASES / f"{first}.lib", CASES / f"{second}.lib")
    assert status == 1 and out == ""
    assert err == f"corners: FAIL cell made_up_dff {message}\n"


def test_table_on_swapped_variables_fails(tmp_path, capsys):
    swapped = derived(tmp_path, "fast.lib", (
        "  cell (made_up_dff) {",
        "  lu_table_template (delay_swapped) {\n    variable_1 : total_output_net_capacitance;\n"
        "    variable_2 : input_net_transition;\n    index_1 (\"0, 0.5\");\n    index_2 (\"0, 0.1\");\n  }\n"
        "  cell (made_up_dff) {"), ("cell_rise (delay_2x2)", "cell_rise (delay_swapped)"))
    status, _, err = run(capsys, CASES / "slow.lib", swapped)
    assert status == 1
    assert ("cell_rise is (input_net_transition, total_output_net_capacitance) at slow and "
            "(total_output_net_capacitance, input_net_transition) at fast") in err


@pytest.mark.parametrize("first, second", [("slow", "fast_when"), ("fast_when", "slow")])
def test_when_copy_of_clock_to_q_in_one_corner_fails(capsys, first, second):
    status, out, err = run(capsys, CASES / f"{first}.lib", CASES / f"{second}.lib")
    assert status == 1 and out == ""
    assert err == ('corners: FAIL cell made_up_dff pin Q timing (related_pin CLK, timing_type rising_edge, when "D") '
                   "is at fast and not at slow\n")


@pytest.mark.parametrize("first, second", [("slow", "fast_no_hold"), ("fast_no_hold", "slow")])
def test_hold_arc_missing_from_one_corner_fails(capsys, first, second):
    status, _, err = run(capsys, CASES / f"{first}.lib", CASES / f"{second}.lib")
    assert status == 1
    assert err == ("corners: FAIL cell made_up_dff pin D timing (related_pin CLK, timing_type hold_rising) "
                   "is at slow and not at fast\n")


@pytest.mark.parametrize("two_first", [True, False])
def test_cell_missing_from_one_corner_fails(tmp_path, capsys, two_first):
    two = two_cells(tmp_path)
    paths = [two, CASES / "fast.lib"] if two_first else [CASES / "fast.lib", two]
    status, _, err = run(capsys, *paths)
    assert status == 1
    assert err == "corners: FAIL cell made_up_dff_2 is at slow and not at fast\n"


def test_third_library_that_differs_fails(tmp_path):
    third = derived(tmp_path, "fast_index.lib", ("(fast)", "(third)"), (": fast;", ": third;"))
    with pytest.raises(corners.CornersError, match=r"index_1 is \(0, 0.5\) at slow and \(0, 0.4\) at third$"):
        corners.compare([CASES / "slow.lib", CASES / "fast.lib", third], ["slow", "fast", "third"])


# OPENSTA ON ITS OWN
# The comparison fails these cases first, and OpenSTA has to fail them as well.

@pytest.mark.parametrize("first, second", [("slow", "fast_when"), ("fast_when", "slow")])
def test_opensta_warns_on_a_when_copy_of_clock_to_q(first, second):
    order = ", ".join(name.removesuffix("_when") for name in (first, second))
    with pytest.raises(corners.CornersError) as caught:
        sta_order(CASES / f"{first}.lib", CASES / f"{second}.lib")
    assert str(caught.value) == (f"order {order}: Warning 1111: cell made_up_fast/made_up_dff CLK -> Q timing group "
                                 "Reg Clk to Q not found in cell made_up_slow/made_up_dff.")


@pytest.mark.parametrize("first, second", [("slow", "fast_no_hold"), ("fast_no_hold", "slow")])
def test_opensta_warns_on_a_missing_hold_arc(first, second):
    with pytest.raises(corners.CornersError,
                       match="Warning 1111: cell made_up_slow/made_up_dff CLK -> D timing group hold not found"):
        sta_order(CASES / f"{first}.lib", CASES / f"{second}.lib")


@pytest.mark.parametrize("two_first", [True, False])
def test_opensta_fails_a_cell_missing_from_one_corner(tmp_path, two_first):
    two = two_cells(tmp_path)
    paths = [two, CASES / "fast.lib"] if two_first else [CASES / "fast.lib", two]
    with pytest.raises(corners.CornersError,
                       match="Error: 1112 Liberty cell made_up_slow/made_up_dff_2 for corner fast/min not found."):
        sta_order(*paths)


def test_same_library_name_at_two_corners_fails(tmp_path, capsys):
    copy = tmp_path / "fast_copy.lib"
    copy.write_text((CASES / "fast.lib").read_text().replace("(fast)", "(fast_copy)").replace(": fast;", ": fast_copy;"))
    status, _, err = run(capsys, CASES / "fast.lib", copy)
    assert status == 1
    assert "Warning 1140:" in err and "library made_up_fast already exists." in err


# INPUTS

def test_one_library_fails(capsys):
    status, out, err = run(capsys, CASES / "slow.lib")
    assert status == 1 and out == ""
    assert err == "corners: FAIL 1 libraries given, two or more are compared\n"


def test_missing_library_fails(tmp_path, capsys):
    status, _, err = run(capsys, CASES / "slow.lib", tmp_path / "fast.lib")
    assert status == 1
    assert "cannot read the library" in err


def test_garbled_library_fails(tmp_path, capsys):
    cut = tmp_path / "fast.lib"
    text = (CASES / "fast.lib").read_text()
    cut.write_text(text[:text.index("    pin (Q) {") + 20])
    status, _, err = run(capsys, CASES / "slow.lib", cut)
    assert status == 1
    assert f"{cut}: cannot parse Liberty: Error on line " in err


@pytest.mark.parametrize("change, message", [
    (("cell_rise (delay_2x2)", "cell_rise (delay_3x3)"), "cell_rise: template delay_3x3 is not in the library"),
    (("cell_rise (delay_2x2)", "cell_rise ()"), "cell_rise: the table names no template"),
    (('    index_2 ("0, 0.1");\n  }\n  lu_table_template (constraint_2x2)',
      "  }\n  lu_table_template (constraint_2x2)"),
     "cell_rise: no index_2 in the table or in template delay_2x2"),
    (('index_1 ("0, 0.5");\n    index_2 ("0, 0.1");\n  }\n  lu_table_template', 'index_1 ("0, 0.5x");\n'
      '    index_2 ("0, 0.1");\n  }\n  lu_table_template'), "cell_rise index_1: cannot read the points '0, 0.5x'"),
    (('    leakage_power () {\n      when : "D";', '    leakage_power () {\n      when : "!D";'),
     'leakage_power (when "!D") is written twice'),
    (("timing_type : hold_rising;", "timing_type : setup_rising;"),
     "timing (related_pin CLK, timing_type setup_rising) is written twice"),
    (("  cell (made_up_dff) {", "  cell (made_up_dff) {\n    bus (DATA) {\n    }"), "bus groups are not compared"),
    (("  cell (made_up_dff) {", "  ignored (made_up_dff) {"), "no cell in the library")])
def test_library_the_comparison_cannot_read_fails(tmp_path, capsys, change, message):
    garbled = derived(tmp_path, "fast.lib", change)
    status, out, err = run(capsys, CASES / "slow.lib", garbled)
    assert status == 1 and out == ""
    assert err.startswith(f"corners: FAIL {garbled}: ") and err.endswith(f"{message}\n"), err


def test_same_corner_twice_fails(capsys):
    status, _, err = run(capsys, CASES / "fast.lib", CASES / "fast_when.lib")
    assert status == 1
    assert "corner fast given more than once" in err


def test_library_without_operating_conditions_takes_its_folder_name(tmp_path):
    library = tmp_path / "ss_1p08V_125C" / "plain.lib"
    library.parent.mkdir()
    text = (CASES / "slow.lib").read_text()
    library.write_text(text.replace("  operating_conditions (slow) {", "  ignored (slow) {"))
    assert corners.corner_of(library) == "ss_1p08V_125C"


# OPENSTA

def test_sta_missing_from_path_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run(capsys, CASES / "slow.lib", CASES / "fast.lib")
    assert status == 1
    assert "OpenSTA (sta) is not on PATH" in err


def test_sta_exiting_with_an_error_fails(tmp_path, monkeypatch, capsys):
    fake_sta(tmp_path, monkeypatch, "echo 'corners: 2 corners, 1 cells linked'\nexit 3")
    status, _, err = run(capsys, CASES / "slow.lib", CASES / "fast.lib")
    assert status == 1
    assert "OpenSTA exited with 3" in err


def test_sta_stopping_early_fails(tmp_path, monkeypatch, capsys):
    fake_sta(tmp_path, monkeypatch, "exit 0")
    status, _, err = run(capsys, CASES / "slow.lib", CASES / "fast.lib")
    assert status == 1
    assert "OpenSTA stopped before the end of corners.tcl" in err


def test_sta_running_past_the_time_limit_fails(tmp_path, monkeypatch, capsys):
    fake_sta(tmp_path, monkeypatch, f"exec {shutil.which('sleep')} 5")
    monkeypatch.setattr(corners, "TIMEOUT", 0.5)
    status, _, err = run(capsys, CASES / "slow.lib", CASES / "fast.lib")
    assert status == 1
    assert "OpenSTA ran past 0.5 s" in err


def test_warning_in_the_reversed_order_only_fails(tmp_path, monkeypatch, capsys):
    fake_sta(tmp_path, monkeypatch,
             'case "$CORNERS" in fast*) echo "Warning 1111: made up";; esac\n'
             "echo 'corners: 2 corners, 1 cells linked'")
    status, _, err = run(capsys, CASES / "slow.lib", CASES / "fast.lib")
    assert status == 1
    assert err == "corners: FAIL order fast, slow: Warning 1111: made up\n"


def test_clock_to_q_line_with_the_wrong_count_of_values_fails():
    lines = ["clock to Q of made_up_dff", "CLK -> Q Reg Clk to Q", "  ^ -> ^ 0.40:0.40:0.20"]
    with pytest.raises(corners.CornersError, match="unparsed CLK -> Q line"):
        corners.clock_to_q(lines, ["slow", "fast"])


def test_clock_to_q_skips_a_conditional_arc():
    lines = ["clock to Q of made_up_dff", "CLK -> Q Reg Clk to Q", "  Condition: D", "  ^ -> ^ 0.20:0.20:0.20:0.20",
             "CLK -> Q Reg Clk to Q", "  ^ -> ^ 0.20:0.21:0.40:0.41"]
    assert corners.clock_to_q(lines, ["fast", "slow"]) == "made_up_dff CLK -> Q rise fast 0.21, slow 0.41"
