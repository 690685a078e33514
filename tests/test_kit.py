import dataclasses
import re

import pytest

from plovt import kit
from plovt.kit import KitError

SHIPPED = {
    "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C",
    "slow_1p35V_125C", "typ_1p20V_25C", "typ_1p50V_25C",
}


@pytest.fixture(scope="module")
def sg13g2():
    return kit.get_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def typical(sg13g2):
    return kit.read_header(kit.shipped_liberty(sg13g2, "typ_1p20V_25C"))


def copied(sg13g2, tmp_path, old, new):
    text = kit.shipped_liberty(sg13g2, "typ_1p20V_25C").read_text()
    assert old in text
    path = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# KIT TABLE

def test_kit_files_present(sg13g2):
    for path in (sg13g2.netlist, sg13g2.models, sg13g2.lef, *sg13g2.osdi):
        assert path.is_file(), path
    assert sg13g2.sections["ss"] == "mos_ss"


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.get_kit("nokit")


def test_shipped_corners(sg13g2):
    assert set(kit.shipped_corners(sg13g2)) == SHIPPED
    assert kit.shipped_liberty(sg13g2, "typ_1p20V_25C").is_file()
    with pytest.raises(KitError):
        kit.shipped_liberty(sg13g2, "typ_1p08V_85C")


# HEADER HAND VALUES

def test_typical_header(typical):
    header = typical
    assert header.nom_voltage == pytest.approx(1.2), f"nom_voltage hand value 1.2 V, read {header.nom_voltage}"
    assert header.nom_temperature == 25
    assert header.process == "tt"
    assert header.corner == "typ_1p20V_25C"
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50
    assert header.slew_derate_from_library == 1
    assert header.time_unit == pytest.approx(1e-9)
    assert header.capacitive_load_unit == pytest.approx(1e-12)
    assert header.voltage_unit == 1.0
    assert header.current_unit == pytest.approx(1e-6)
    assert header.leakage_power_unit == pytest.approx(1e-12)


def test_typical_grids(typical):
    slews, loads = kit.delay_grid(typical)
    assert len(slews) == len(loads) == 7
    assert slews[0] == pytest.approx(0.0186e-9) and slews[-1] == pytest.approx(2.5074e-9)
    assert loads[0] == pytest.approx(0.001e-12) and loads[-1] == pytest.approx(0.3e-12)

    constrained, related = kit.constraint_grid(typical)
    assert len(constrained) == len(related) == 4
    assert constrained[1] == pytest.approx(0.51636e-9)
    assert kit.pulse_grid(typical) == constrained
    assert kit.power_grid(typical) == (slews, loads)
    assert kit.passive_power_grid(typical) == slews


def test_grid_needs_exactly_one_template(typical):
    delay = typical.templates["TIMING_DELAY_7x7ds1"]
    twice = dict(typical.templates, extra=dataclasses.replace(delay, name="extra"))
    with pytest.raises(KitError, match="2 templates"):
        kit.delay_grid(dataclasses.replace(typical, templates=twice))

    without = {name: template for name, template in typical.templates.items() if name != delay.name}
    with pytest.raises(KitError, match="0 templates"):
        kit.delay_grid(dataclasses.replace(typical, templates=without))


def test_slow_header(sg13g2):
    header = kit.read_header(kit.shipped_liberty(sg13g2, "slow_1p08V_125C"))
    assert header.nom_voltage == pytest.approx(1.08)
    assert header.nom_temperature == 125
    assert header.process == "ss"


# BROKEN HEADERS

def test_garbled_line(sg13g2, tmp_path):
    path = copied(sg13g2, tmp_path, "  nom_temperature : 25;\n", "  nom_temperature : 25\n")
    with pytest.raises(KitError, match=r"typ_1p20V_25C\.lib:\d+: cannot read"):
        kit.read_header(path)


@pytest.mark.parametrize("old, new", [
    ("  nom_voltage : 1.2;\n", "  nom_voltage : 1.2;\n  nom_voltage : 1.2;\n"),
    ("  nom_voltage : 1.2;\n", "  nom_voltage : 1.2V;\n"),
    ('index_1 ("0.0186, 0.51636, 1.263, 2.5074");', 'index_1 ("0.0186, 0.51636, 1.263 2.5074");'),
    ('index_2 ("0.0186, 0.51636, 1.263, 2.5074");', 'index_2 ("0.0186, 1.263, 0.51636, 2.5074");'),
    ("  operating_conditions (", "  output_current_template ("),
    ("*/\n\nlibrary", "\n\nlibrary"),
])
def test_broken_header(sg13g2, tmp_path, old, new):
    with pytest.raises(KitError, match=r"typ_1p20V_25C\.lib"):
        kit.read_header(copied(sg13g2, tmp_path, old, new))


def test_missing_nom_voltage(sg13g2, tmp_path):
    path = copied(sg13g2, tmp_path, "  nom_voltage : 1.2;\n", "")
    with pytest.raises(KitError, match="nom_voltage"):
        kit.read_header(path)


def test_unknown_unit(sg13g2, tmp_path):
    path = copied(sg13g2, tmp_path, 'time_unit : "1ns";', 'time_unit : "1ks";')
    with pytest.raises(KitError, match="time_unit"):
        kit.read_header(path)


def test_unknown_capacitive_unit(sg13g2, tmp_path):
    path = copied(sg13g2, tmp_path, "capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);")
    with pytest.raises(KitError, match="capacitive_load_unit"):
        kit.read_header(path)


def test_missing_liberty_file(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        kit.read_header(tmp_path / "absent.lib")


# CORNER NAMES

@pytest.mark.parametrize("word, vdd, temp, name", [
    ("typ", 1.08, 85, "typ_1p08V_85C"),
    ("typ", 0.9, -40, "typ_0p90V_m40C"),
    ("slow", 1.35, 125, "slow_1p35V_125C"),
    ("fast", 1.65, 0, "fast_1p65V_0C"),
])
def test_corner_name_round_trip(word, vdd, temp, name):
    assert kit.corner_name(word, vdd, temp) == name
    assert kit.parse_corner(name) == (word, vdd, temp)


def test_shipped_names_round_trip(sg13g2):
    for corner in kit.shipped_corners(sg13g2):
        assert kit.corner_name(*kit.parse_corner(corner)) == corner


@pytest.mark.parametrize("word, vdd, temp", [
    ("typ", 1.2, 25.5),
    ("nom", 1.2, 25),
    ("typ", 1.085, 25),
    ("typ", 0, 25),
    ("typ", float("nan"), 25),
])
def test_corner_name_rejects(word, vdd, temp):
    with pytest.raises(KitError):
        kit.corner_name(word, vdd, temp)


@pytest.mark.parametrize("name", [
    "typ_1p2V_25C", "typ_1p20V_25", "nom_1p20V_25C", "typ_1p20V_-40C",
    "typ_1p20V_025C", "typ_1p20V_m0C", "typ_0p00V_25C", "typ_1.20V_25C", "",
])
def test_parse_corner_rejects(name):
    with pytest.raises(KitError):
        kit.parse_corner(name)


# RAMP AND AREA

def test_full_ramp(typical):
    assert kit.full_ramp(typical, 18.6e-12, "rise") == pytest.approx(31e-12)
    assert kit.full_ramp(typical, 18.6e-12, "fall") == pytest.approx(31e-12)
    with pytest.raises(KitError):
        kit.full_ramp(typical, 18.6e-12, "up")


def test_full_ramp_uses_edge_thresholds(typical):
    header = dataclasses.replace(typical, slew_lower_threshold_pct_fall=10, slew_upper_threshold_pct_fall=90)
    assert kit.full_ramp(header, 18.6e-12, "fall") == pytest.approx(23.25e-12)
    assert kit.full_ramp(header, 18.6e-12, "rise") == pytest.approx(31e-12)


def test_cell_area(sg13g2):
    assert kit.cell_area(sg13g2, "sg13g2_dlhq_1") == pytest.approx(8.16 * 3.78)
    with pytest.raises(KitError, match="sg13g2_nocell"):
        kit.cell_area(sg13g2, "sg13g2_nocell")


# LOAD AXIS OF ONE CELL

def _kit_header():
    return kit.read_header(kit.shipped_liberty(kit.get_kit("ihp-sg13g2"), "typ_1p20V_25C"))


@pytest.mark.parametrize("cell, last", [
    ("sg13g2_dfrbpq_2", 600e-15), ("sg13g2_dfrbp_1", 300e-15), ("sg13g2_dllrq_1", 300e-15),
    ("sg13g2_dlhq_1", 300e-15), ("sg13g2_sdfbbp_1", 300e-15), ("sg13g2_slgcp_1", 300e-15),
])
def test_cell_load_axis(cell, last):
    header = _kit_header()
    loads = kit.cell_load_axis(header, cell)
    template = kit.delay_grid(header)[1]
    assert len(loads) == len(template) and loads[0] == template[0] == pytest.approx(1e-15)
    assert loads[-1] == pytest.approx(last)


def _kit_copy(tmp_path, cell, old=None, new=None):
    text = _kit_header().path.read_text()
    first = re.search(r"^[ \t]*cell\s*\(", text, re.MULTILINE).start()
    body = kit.cell_text(text, cell)
    if old is not None:
        assert old in body
        body = body.replace(old, new, 1)
    path = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    path.write_text(text[:first] + body + "\n}\n")
    return kit.read_header(path)


def test_cell_load_axis_of_a_copy_agrees(tmp_path):
    assert kit.cell_load_axis(_kit_copy(tmp_path, "sg13g2_dfrbpq_2"), "sg13g2_dfrbpq_2")[-1] == pytest.approx(600e-15)


def test_two_load_axes_in_one_cell_fail(tmp_path):
    header = _kit_copy(tmp_path, "sg13g2_dfrbpq_2", '"0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6"',
                       '"0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.7"')
    with pytest.raises(kit.KitError, match="2 load axes"):
        kit.cell_load_axis(header, "sg13g2_dfrbpq_2")


def test_missing_cell_has_no_load_axis(tmp_path):
    header = _kit_copy(tmp_path, "sg13g2_dfrbp_1")
    with pytest.raises(kit.KitError, match="expected one cell sg13g2_dfrbpq_2, found 0"):
        kit.cell_load_axis(header, "sg13g2_dfrbpq_2")
