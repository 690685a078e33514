import copy
import dataclasses
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from plovt import kit as kits
from plovt.kit import Header, Template
from plovt.liberty import (
    LibertyError, load_results, merge, read_leakage, read_pins, read_power, read_tables, write_cell_library,
)

CASES = Path(__file__).parent / "cases" / "results"
CORNER = "typ_1p20V_25C"
FF_RESULTS = CASES / f"sg13g2_dfrbp_1.{CORNER}.json"
LATCH_RESULTS = CASES / f"sg13g2_dlhq_1.{CORNER}.json"
POWER_RESULTS = CASES / f"sg13g2_dfrbp_1.{CORNER}.power.json"

# Grids of the result cases, so that their tables fit the templates and write no index lines
SLEWS = (0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
PULSE_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
CASE_TEMPLATES = {
    template.name: template for template in (
        Template("TIMING_DELAY_3x3", "lu_table_template", ("input_net_transition", "total_output_net_capacitance"),
                 ((0.0186, 0.0966, 0.3294), (0.001, 0.0234, 0.0648))),
        Template("CONSTRAINT_2x2", "lu_table_template", ("constrained_pin_transition", "related_pin_transition"),
                 ((0.0186, 0.51636), (0.0186, 0.3294))),
        Template("mpw_CONSTRAINT_4", "lu_table_template", ("constrained_pin_transition",), (PULSE_SLEWS,)),
        Template("POWER_7x7", "power_lut_template", ("input_transition_time", "total_output_net_capacitance"),
                 (SLEWS, LOADS)),
        Template("passive_POWER_7", "power_lut_template", ("input_transition_time",), (SLEWS,)),
    )
}

TYPICAL = Header(
    library="sg13g2_stdcell_typ_1p20V_25C",
    corner=CORNER,
    process="tt",
    nom_process=1,
    nom_voltage=1.2,
    nom_temperature=25,
    time_unit=1e-9,
    capacitive_load_unit=1e-12,
    voltage_unit=1.0,
    current_unit=1e-6,
    leakage_power_unit=1e-12,
    input_threshold_pct_rise=50,
    input_threshold_pct_fall=50,
    output_threshold_pct_rise=50,
    output_threshold_pct_fall=50,
    slew_lower_threshold_pct_rise=20,
    slew_lower_threshold_pct_fall=20,
    slew_upper_threshold_pct_rise=80,
    slew_upper_threshold_pct_fall=80,
    slew_derate_from_library=1,
    templates=CASE_TEMPLATES,
)

# Energy is then 1e-18 J and leakage 1e-9 W, so a swapped or unsquared unit shows in the text.
SCALED = dataclasses.replace(TYPICAL, time_unit=1e-12, voltage_unit=1e-3, leakage_power_unit=1e-9)


# HELPERS

def _results(path):
    return json.loads(path.read_text())


def _save(results, directory, name="changed.json"):
    path = directory / name
    path.write_text(json.dumps(results))
    return path


def _write(results, directory, header=TYPICAL):
    if isinstance(results, Path):
        cell = _results(results)["cell"]
    else:
        cell = results["cell"]
    return write_cell_library(results, header, directory / header.corner / f"{cell}.lib")


def _close(ours, theirs):
    return len(ours) == len(theirs) and all(
        math.isclose(a, b, rel_tol=5e-5, abs_tol=0) for a, b in zip(ours, theirs)
    )


def _same_table(entry, table):
    assert all(_close(ours, theirs) for ours, theirs in zip(entry["index"], table["index"]))
    assert len(entry["index"]) == len(table["index"])
    if len(table["index"]) == 1:
        assert _close(entry["values"], table["values"])
    else:
        assert len(entry["values"]) == len(table["values"])
        assert all(_close(ours, theirs) for ours, theirs in zip(entry["values"], table["values"]))


def _check_round_trip(results, lib_path):
    cell = results["cell"]

    # Timing
    read = read_tables(lib_path, cell)
    expected = [(arc, table) for arc in results["arcs"] for table in arc["tables"]]
    assert len(read) == len(expected)
    keyed = {(entry["pin"], entry["related_pin"], entry["timing_type"], entry["when"], entry["table"]): entry
             for entry in read}
    for arc, table in expected:
        entry = keyed[(arc["pin"], arc["related_pin"], arc["timing_type"], arc["when"], table["name"])]
        assert entry["timing_sense"] == arc["timing_sense"]
        _same_table(entry, table)

    # Internal power
    read = read_power(lib_path, cell)
    expected = [(group, table) for group in results.get("internal_power", []) for table in group["tables"]]
    assert len(read) == len(expected)
    keyed = {(entry["pin"], entry["related_pin"], entry["when"], entry["table"]): entry for entry in read}
    for group, table in expected:
        _same_table(keyed[(group["pin"], group["related_pin"], group["when"], table["name"])], table)

    # Leakage
    if "leakage" in results:
        total, states = read_leakage(lib_path, cell)
        assert _close([total], [results["cell_leakage_power"]])
        assert [state["when"] for state in states] == [state["when"] for state in results["leakage"]]
        assert _close([state["value"] for state in states], [state["value"] for state in results["leakage"]])


def _cell_group(lib_path, cell):
    library = parse_liberty(lib_path.read_text())
    return library, library.get_groups("cell", cell)[0]


# WRITE AND READ BACK

def test_ff_round_trip(tmp_path):
    lib_path = _write(FF_RESULTS, tmp_path)
    results = _results(FF_RESULTS)
    _check_round_trip(results, lib_path)

    text = lib_path.read_text()
    assert text.splitlines()[0] == (
        f"/* Generated by plovt from {results['command']}, run {results['run_id']}. */"
    )
    assert "comment :" not in text
    assert "wire_load" not in text

    library, cell = _cell_group(lib_path, "sg13g2_dfrbp_1")
    assert library.args == [f"plovt_{CORNER}"]
    assert library["nom_voltage"] == 1.2
    assert library["nom_temperature"] == 25
    assert library["delay_model"] == "table_lookup"
    assert library.get_attributes("voltage_map") == [["VDD", 1.2], ["VSS", 0]]
    assert library.get_groups("operating_conditions", CORNER)[0]["voltage"] == 1.2
    assert library["default_operating_conditions"] == CORNER

    flop = cell.get_groups("ff")[0]
    assert flop.args == ["IQ", "IQN"]
    assert flop["clocked_on"].value == "CLK"
    assert flop["next_state"].value == "D"
    assert flop["clear"].value == "!RESET_B"
    assert {group.args[0]: group["pg_type"] for group in cell.get_groups("pg_pin")} == {
        "VDD": "primary_power",
        "VSS": "primary_ground",
    }

    pins = read_pins(lib_path, "sg13g2_dfrbp_1")
    assert pins["Q"]["function"] == "IQ"
    assert pins["Q_N"]["function"] == "IQN"
    assert pins["CLK"]["clock"] and not pins["D"]["clock"]
    q_pin = cell.get_groups("pin", "Q")[0]
    assert q_pin["related_power_pin"] == "VDD" and q_pin["related_ground_pin"] == "VSS"


def test_latch_round_trip(tmp_path):
    lib_path = _write(LATCH_RESULTS, tmp_path)
    _check_round_trip(_results(LATCH_RESULTS), lib_path)

    library, cell = _cell_group(lib_path, "sg13g2_dlhq_1")
    latch = cell.get_groups("latch")[0]
    assert latch["enable"].value == "GATE"
    assert latch["data_in"].value == "D"
    assert library.get_groups("power_lut_template")[0].args == ["power_template_7x7"]

    # The 3x3 power tables leave the 7x7 template and carry their own index, the rest do not
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
            for table in group.groups:
                own = table.get("index_1") is not None
                assert own == (table.group_name in ("rise_power", "fall_power")), table.group_name

    tables = read_tables(lib_path, "sg13g2_dlhq_1")
    setup = [entry for entry in tables if entry["timing_type"] == "setup_falling"]
    assert {entry["table"] for entry in setup} == {"rise_constraint", "fall_constraint"}
    assert all(entry["timing_sense"] is None for entry in setup)


def test_units_in_written_text(tmp_path):
    text = _write(FF_RESULTS, tmp_path).read_text()

    assert 'index_1 ("0.0186, 0.0966, 0.3294");' in text
    assert 'index_2 ("0.001, 0.0234, 0.0648");' in text
    assert 'values ("0.1812, 0.2431, 0.3127", \\' in text
    for line in (
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        'leakage_power_unit : "1pW";',
        "capacitive_load_unit (1,pf);",
        'pulling_resistance_unit : "1kohm";',
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "input_threshold_pct_rise : 50;",
    ):
        assert line in text
    assert "index_" not in text.split("cell (")[1]


def test_power_values_in_picojoules(tmp_path):
    text = _write(LATCH_RESULTS, tmp_path).read_text()
    assert 'values ("0.00412, 0.00431, 0.00456", \\' in text


def test_input_capacitance_is_larger_of_rise_and_fall(tmp_path):
    pins = read_pins(_write(FF_RESULTS, tmp_path), "sg13g2_dfrbp_1")
    assert math.isclose(pins["CLK"]["capacitance"], 3.7e-15)  # fall is larger
    assert math.isclose(pins["D"]["capacitance"], 1.7e-15)  # rise is larger
    assert math.isclose(pins["D"]["fall_capacitance"], 1.4e-15)
    assert pins["Q"]["capacitance"] is None


@pytest.mark.parametrize("reverse", [False, True])
def test_max_transition_and_capacitance(tmp_path, reverse):
    results = _results(FF_RESULTS)
    if reverse:
        results["arcs"].reverse()
    _, cell = _cell_group(_write(results, tmp_path), "sg13g2_dfrbp_1")

    # Largest slew is on the constraint grid, largest load on the delay grid
    for name in ("CLK", "D", "RESET_B"):
        assert cell.get_groups("pin", name)[0]["max_transition"] == 0.51636
    for name in ("Q", "Q_N"):
        assert cell.get_groups("pin", name)[0]["max_capacitance"] == 0.0648


def test_table_off_the_template_grid_carries_its_own_index(tmp_path):
    results = _results(FF_RESULTS)
    for table in results["arcs"][1]["tables"]:
        table["index"][1] = [1e-15, 3.9e-14, 1.08e-13]
    lib_path = _write(results, tmp_path)

    library, _ = _cell_group(lib_path, "sg13g2_dfrbp_1")
    names = [group.args[0] for group in library.get_groups("lu_table_template")]
    assert names == ["delay_template_3x3", "constraint_template_2x2"]
    text = lib_path.read_text()
    assert text.count('          index_1 ("0.0186, 0.0966, 0.3294");') == 4
    assert text.count('          index_2 ("0.001, 0.039, 0.108");') == 4
    assert text.split("cell (")[1].count("index_") == 8
    _check_round_trip(results, lib_path)


def test_template_suffix_for_swapped_variables(tmp_path):
    results = _results(FF_RESULTS)
    table = results["arcs"][4]["tables"][1]
    table["variables"].reverse()
    table["index"].reverse()
    table["values"] = [list(column) for column in zip(*table["values"])]
    lib_path = _write(results, tmp_path)

    library, _ = _cell_group(lib_path, "sg13g2_dfrbp_1")
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert list(templates) == ["delay_template_3x3", "constraint_template_2x2", "constraint_template_2x2_2"]
    swapped = templates["constraint_template_2x2_2"]
    assert swapped["variable_1"] == "related_pin_transition"
    assert "index_" not in lib_path.read_text().split("cell (")[1]
    _check_round_trip(results, lib_path)


def test_when_and_comment_written(tmp_path):
    results = _results(FF_RESULTS)
    results["arcs"][0]["when"] = "RESET_B"
    results["comment"] = "model extrapolation"
    lib_path = _write(results, tmp_path)

    assert '  comment : "model extrapolation";' in lib_path.read_text().splitlines()
    _check_round_trip(results, lib_path)


def test_read_missing_cell_raises(tmp_path):
    lib_path = _write(FF_RESULTS, tmp_path)
    with pytest.raises(LibertyError, match="sg13g2_dlhq_1"):
        read_tables(lib_path, "sg13g2_dlhq_1")
    with pytest.raises(LibertyError, match="sg13g2_dlhq_1"):
        read_pins(lib_path, "sg13g2_dlhq_1")
    with pytest.raises(LibertyError):
        read_tables(tmp_path / "absent.lib", "sg13g2_dfrbp_1")


# STRICT INPUT

def _drop_top_key(results):
    del results["area_um2"]


def _drop_values(results):
    del results["arcs"][0]["tables"][0]["values"]


def _drop_pin_capacitance(results):
    del results["pins"][1]["rise_capacitance"]


def _drop_row(results):
    results["arcs"][0]["tables"][1]["values"].pop()


def _drop_column(results):
    results["arcs"][0]["tables"][1]["values"][2].pop()


def _nan_value(results):
    results["arcs"][2]["tables"][0]["values"][1][2] = math.nan


def _infinite_index(results):
    results["arcs"][3]["tables"][0]["index"][1][1] = math.inf


def _unknown_table(results):
    results["arcs"][0]["tables"][0]["name"] = "cell_rise_max"


def _unknown_variable(results):
    results["arcs"][0]["tables"][2]["variables"][0] = "input_slew"


def _repeated_index(results):
    points = results["arcs"][0]["tables"][0]["index"][0]
    points[2] = points[1]


def _decreasing_index(results):
    results["arcs"][3]["tables"][1]["index"][1].reverse()


def _unknown_timing_type(results):
    results["arcs"][1]["timing_type"] = "rising"


def _delay_without_transition(results):
    del results["arcs"][2]["tables"][1]


def _constraint_in_delay_arc(results):
    results["arcs"][0]["tables"].append(copy.deepcopy(results["arcs"][3]["tables"][0]))


def _wrong_corner(results):
    results["corner"] = "nokit_1p20V_25C"


def _wrong_format(results):
    results["format"] = "plovt-cell-results-0"


@pytest.mark.parametrize(
    "change, place",
    [
        (_drop_top_key, "top"),
        (_drop_values, "arcs[0].tables[0]"),
        (_drop_pin_capacitance, "pins[1]"),
        (_drop_row, "arcs[0].tables[1].values"),
        (_drop_column, "arcs[0].tables[1].values[2]"),
        (_nan_value, "arcs[2].tables[0].values[1]"),
        (_infinite_index, "arcs[3].tables[0].index[1]"),
        (_unknown_table, "arcs[0].tables[0]"),
        (_unknown_variable, "arcs[0].tables[2].variables"),
        (_repeated_index, "arcs[0].tables[0].index[0]"),
        (_decreasing_index, "arcs[3].tables[1].index[1]"),
        (_unknown_timing_type, "arcs[1].timing_type"),
        (_delay_without_transition, "arcs[2].tables"),
        (_constraint_in_delay_arc, "arcs[0].tables[4]"),
        (_wrong_corner, "corner"),
        (_wrong_format, "format"),
    ],
)
def test_bad_results_raise(tmp_path, change, place):
    results = _results(FF_RESULTS)
    change(results)
    path = _save(results, tmp_path)
    with pytest.raises(LibertyError) as caught:
        _write(path, tmp_path)
    assert str(caught.value).startswith(f"{path}: {place}:")
    assert not (tmp_path / CORNER / "sg13g2_dfrbp_1.lib").exists()


def test_garbled_or_missing_results_raise(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"format": "plovt-cell-results-1", "cell": ')
    with pytest.raises(LibertyError, match="garbled.json"):
        load_results(garbled)
    with pytest.raises(LibertyError, match="absent.json"):
        load_results(tmp_path / "absent.json")


# CLEAR AND PRESET EDGES

def _reset_arc(results, pin, timing_type, edges):
    """The RESET_B arc of the case, moved to pin, with timing_type and tables for the given output edges."""
    clear = results["arcs"][2]
    assert (clear["pin"], clear["related_pin"], clear["timing_type"]) == ("Q", "RESET_B", "clear")
    delay, transition = clear["tables"]
    tables = []
    for edge in edges:
        tables += [dict(copy.deepcopy(delay), name=f"cell_{edge}"),
                   dict(copy.deepcopy(transition), name=f"{edge}_transition")]
    sense = "positive_unate" if pin == "Q" else "negative_unate"
    results["arcs"][2] = dict(clear, pin=pin, timing_type=timing_type, timing_sense=sense, tables=tables)


# Q has the function IQ and Q_N the function IQN; the kit's sg13g2_dfrbp_1 has the Q_N preset arc with cell_rise.
@pytest.mark.parametrize("pin, timing_type, edges, written", [
    ("Q", "clear", ("fall",), True),
    ("Q", "clear", ("rise",), False),
    ("Q", "preset", ("rise",), True),
    ("Q", "preset", ("fall",), False),
    ("Q_N", "preset", ("rise",), True),
    ("Q_N", "preset", ("fall",), False),
    ("Q_N", "clear", ("fall",), True),
    ("Q_N", "clear", ("rise",), False),
    ("Q", "clear", ("rise", "fall"), False),
    ("Q_N", "preset", ("rise", "fall"), False),
])
def test_clear_and_preset_edges(tmp_path, pin, timing_type, edges, written):
    results = _results(FF_RESULTS)
    _reset_arc(results, pin, timing_type, edges)
    path = _save(results, tmp_path)
    if written:
        lib_path = _write(path, tmp_path)
        entries = [entry for entry in read_tables(lib_path, "sg13g2_dfrbp_1") if entry["related_pin"] == "RESET_B"
                   and entry["timing_type"] == timing_type]
        assert {(entry["pin"], entry["table"]) for entry in entries} == {
            (pin, f"cell_{edges[0]}"), (pin, f"{edges[0]}_transition")}
        return
    with pytest.raises(LibertyError) as caught:
        _write(path, tmp_path)
    assert str(caught.value).startswith(f"{path}: arcs[2].tables: a {timing_type} arc has only")
    assert not (tmp_path / CORNER / "sg13g2_dfrbp_1.lib").exists()


# SIZE LIMIT

def test_size_limit_boundary(tmp_path):
    results = _results(FF_RESULTS)
    results["comment"] = "x"
    size = _write(results, tmp_path).stat().st_size

    results["comment"] = "x" * (1 + 51200 - size)
    assert _write(results, tmp_path).stat().st_size == 51200

    results["comment"] += "x"
    with pytest.raises(LibertyError, match="51201 bytes"):
        _write(results, tmp_path)


def test_many_large_tables_raise(tmp_path):
    results = _results(FF_RESULTS)
    slews = [1.86e-11 * 1.4**step for step in range(13)]
    loads = [1e-15 * 1.5**step for step in range(13)]
    values = [[1e-10 * (1 + 0.0137 * row + 0.0291 * column) for column in range(13)] for row in range(13)]
    tables = [
        {"name": name, "variables": ["input_net_transition", "total_output_net_capacitance"],
         "index": [slews, loads], "values": values}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    ]
    results["arcs"] = [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
         "when": when, "tables": tables}
        for when in ("D", "!D", "RESET_B", "!RESET_B", "D&RESET_B", "!D&RESET_B", "D&!RESET_B", "!D&!RESET_B")
    ]
    with pytest.raises(LibertyError, match="byte limit"):
        _write(results, tmp_path)
    assert not (tmp_path / CORNER / "sg13g2_dfrbp_1.lib").exists()


# POWER, LEAKAGE AND PULSE WIDTH

def test_power_round_trip(tmp_path):
    lib_path = _write(POWER_RESULTS, tmp_path)
    results = _results(POWER_RESULTS)
    _check_round_trip(results, lib_path)

    library, cell = _cell_group(lib_path, "sg13g2_dfrbp_1")
    assert [group.args[0] for group in library.get_groups("lu_table_template")] == [
        "delay_template_3x3", "constraint_template_2x2", "pulse_template_4",
    ]
    assert [group.args[0] for group in library.get_groups("power_lut_template")] == [
        "power_template_7x7", "passive_power_template_7",
    ]
    text = lib_path.read_text()
    assert "index_" not in text.split("cell (")[1]
    lines = text.splitlines()
    start = lines.index("    area : 52.6176;")
    assert lines[start + 1:start + 3] == ["    cell_leakage_power : 540;", "    leakage_power () {"]

    pulses = [entry for entry in read_tables(lib_path, "sg13g2_dfrbp_1") if entry["timing_type"] == "min_pulse_width"]
    assert {(entry["pin"], entry["related_pin"], entry["table"]) for entry in pulses} == {
        ("CLK", "CLK", "rise_constraint"), ("CLK", "CLK", "fall_constraint"), ("RESET_B", "RESET_B", "fall_constraint"),
    }
    high = next(entry for entry in pulses if entry["pin"] == "CLK" and entry["table"] == "rise_constraint")
    assert len(high["index"]) == 1 and _close(high["values"], [1.1e-10, 2.7e-10, 4e-10, 5.2e-10])

    power = read_power(lib_path, "sg13g2_dfrbp_1")
    by_group = {}
    for entry in power:
        by_group.setdefault((entry["pin"], entry["related_pin"], entry["when"]), []).append(entry["table"])
    assert by_group == {
        ("Q", "CLK", None): ["rise_power", "fall_power"],
        ("Q", "RESET_B", None): ["fall_power"],
        ("CLK", None, "!D & RESET_B & !Q"): ["rise_power", "fall_power"],
        ("CLK", None, "D & RESET_B & Q"): ["rise_power", "fall_power"],
        ("D", None, None): ["rise_power", "fall_power"],
    }
    negative = next(entry for entry in power if entry["pin"] == "D" and entry["table"] == "fall_power")
    assert math.isclose(negative["values"][0], -3.1e-16, rel_tol=5e-5)

    total, states = read_leakage(lib_path, "sg13g2_dfrbp_1")
    assert math.isclose(total, 5.4e-10, rel_tol=5e-5)
    assert len(states) == 3


@pytest.mark.parametrize("header, energy, leakage", [
    (TYPICAL, 'values ("0.01, 0.0103, 0.0107,', "value : 500;"),
    (SCALED, 'values ("10000, 10300, 10700,', "value : 0.5;"),
])
def test_power_and_leakage_units(tmp_path, header, energy, leakage):
    lib_path = _write(POWER_RESULTS, tmp_path, header)
    text = lib_path.read_text()
    assert energy in text
    assert leakage in text
    _check_round_trip(_results(POWER_RESULTS), lib_path)


@pytest.mark.parametrize("reverse", [False, True])
def test_limits_ignore_power_grid(tmp_path, reverse):
    results = _results(POWER_RESULTS)
    if reverse:
        results["arcs"].reverse()
        results["internal_power"].reverse()
    _, cell = _cell_group(_write(results, tmp_path), "sg13g2_dfrbp_1")

    # Pulse width grid reaches 2.5074 ns, power grid reaches 0.3 pF
    assert cell.get_groups("pin", "CLK")[0]["max_transition"] == 2.5074
    assert cell.get_groups("pin", "Q")[0]["max_capacitance"] == 0.0648


@pytest.mark.parametrize("factor, fails", [
    (1 + 0.99e-9, False), (1 - 0.99e-9, False), (1 + 1.01e-9, True), (1 - 1.01e-9, True),
])
def test_leakage_mean_tolerance(tmp_path, factor, fails):
    results = _results(POWER_RESULTS)
    results["cell_leakage_power"] = sum(state["value"] for state in results["leakage"]) / 3 * factor
    if fails:
        with pytest.raises(LibertyError, match="cell_leakage_power: .* is not the mean"):
            _write(results, tmp_path)
    else:
        _write(results, tmp_path)


def test_zero_leakage_is_allowed(tmp_path):
    results = _results(POWER_RESULTS)
    results["leakage"][0]["value"] = 0.0
    results["cell_leakage_power"] = (6.4e-10 + 5e-10) / 3
    _, states = read_leakage(_write(results, tmp_path), "sg13g2_dfrbp_1")
    assert states[0]["value"] == 0


def test_read_leakage_without_leakage_raises(tmp_path):
    lib_path = _write(FF_RESULTS, tmp_path)
    assert read_power(lib_path, "sg13g2_dfrbp_1") == []
    with pytest.raises(LibertyError, match="cell_leakage_power"):
        read_leakage(lib_path, "sg13g2_dfrbp_1")


@pytest.mark.parametrize("old, new, reader, message", [
    ('values ("0.11, 0.27, 0.4, 0.52");', 'values ("0.11, 0.27, 0.4");', read_tables, "do not match the index"),
    ('values ("0.0019, 0.00195,', 'values ("0.0019, x,', read_power, "cannot read numbers"),
    ("      value : 640;\n", "", read_leakage, "leakage_power 1: expected one number"),
    ("    cell_leakage_power : 540;\n", "", read_leakage, "cell_leakage_power: expected one number"),
])
def test_garbled_power_library_raises(tmp_path, old, new, reader, message):
    lib_path = _write(POWER_RESULTS, tmp_path)
    text = lib_path.read_text()
    assert text.count(old) == 1
    lib_path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=message) as caught:
        reader(lib_path, "sg13g2_dfrbp_1")
    assert str(caught.value).startswith(f"{lib_path}: ")


def _power_table(results, number=0):
    return copy.deepcopy(results["internal_power"][0]["tables"][number])


def _when_unknown_pin(results):
    results["internal_power"][2]["when"] = "!D & RESET & !Q"


def _when_state_variable(results):
    results["leakage"][1]["when"] = "!CLK & D & RESET_B & IQ"


def _when_unbalanced(results):
    results["internal_power"][3]["when"] = "D & (RESET_B & Q"


def _when_missing_operator(results):
    results["arcs"][0]["when"] = "D RESET_B"


def _when_extra_operator(results):
    results["leakage"][0]["when"] = "!CLK & | !D"


def _leakage_not_mean(results):
    results["cell_leakage_power"] = 5.5e-10


def _leakage_negative(results):
    results["leakage"][0]["value"] = -1e-21


def _leakage_repeated_state(results):
    results["leakage"][2]["when"] = "!CLK&D&RESET_B&Q"


def _leakage_without_total(results):
    del results["cell_leakage_power"]


def _leakage_without_states(results):
    del results["leakage"]


def _energy_nan(results):
    results["internal_power"][0]["tables"][0]["values"][3][4] = math.nan


def _passive_energy_infinite(results):
    results["internal_power"][2]["tables"][1]["values"][2] = math.inf


def _passive_values_short(results):
    results["internal_power"][4]["tables"][0]["values"].pop()


def _passive_with_two_variables(results):
    results["internal_power"][2]["tables"][0] = _power_table(results)


def _output_power_one_variable(results):
    results["internal_power"][1]["tables"][0] = copy.deepcopy(results["internal_power"][2]["tables"][1])


def _output_power_without_related(results):
    results["internal_power"][0]["related_pin"] = None


def _output_power_related_to_output(results):
    results["internal_power"][1]["related_pin"] = "Q_N"


def _input_power_with_related(results):
    results["internal_power"][4]["related_pin"] = "CLK"


def _power_group_twice(results):
    results["internal_power"][3]["when"] = "!D&RESET_B&!Q"


def _power_table_twice(results):
    results["internal_power"][0]["tables"].append(_power_table(results, 1))


def _power_unknown_table(results):
    results["internal_power"][1]["tables"][0]["name"] = "power"


def _power_empty(results):
    results["internal_power"] = []


def _power_in_timing_arc(results):
    results["arcs"][0]["tables"].append(_power_table(results))


def _pulse_unrelated(results):
    results["arcs"][6]["related_pin"] = "D"


def _pulse_on_output(results):
    results["arcs"][6]["pin"] = results["arcs"][6]["related_pin"] = "Q"


def _pulse_two_variables(results):
    results["arcs"][6]["tables"][0] = copy.deepcopy(results["arcs"][3]["tables"][0])


def _pulse_with_sense(results):
    results["arcs"][6]["timing_sense"] = "non_unate"


def _pulse_index_two_lists(results):
    table = results["arcs"][7]["tables"][0]
    table["index"].append(table["index"][0])


@pytest.mark.parametrize(
    "change, place",
    [
        (_when_unknown_pin, "internal_power[2].when"),
        (_when_state_variable, "leakage[1].when"),
        (_when_unbalanced, "internal_power[3].when"),
        (_when_missing_operator, "arcs[0].when"),
        (_when_extra_operator, "leakage[0].when"),
        (_leakage_not_mean, "cell_leakage_power"),
        (_leakage_negative, "leakage[0].value"),
        (_leakage_repeated_state, "leakage[2].when"),
        (_leakage_without_total, "top"),
        (_leakage_without_states, "top"),
        (_energy_nan, "internal_power[0].tables[0].values[3]"),
        (_passive_energy_infinite, "internal_power[2].tables[1].values"),
        (_passive_values_short, "internal_power[4].tables[0].values"),
        (_passive_with_two_variables, "internal_power[2].tables[0]"),
        (_output_power_one_variable, "internal_power[1].tables[0]"),
        (_output_power_without_related, "internal_power[0].related_pin"),
        (_output_power_related_to_output, "internal_power[1].related_pin"),
        (_input_power_with_related, "internal_power[4].related_pin"),
        (_power_group_twice, "internal_power[3]"),
        (_power_table_twice, "internal_power[0].tables[2]"),
        (_power_unknown_table, "internal_power[1].tables[0]"),
        (_power_empty, "internal_power"),
        (_power_in_timing_arc, "arcs[0].tables[4]"),
        (_pulse_unrelated, "arcs[6].related_pin"),
        (_pulse_on_output, "arcs[6].pin"),
        (_pulse_two_variables, "arcs[6].tables[0]"),
        (_pulse_with_sense, "arcs[6].timing_sense"),
        (_pulse_index_two_lists, "arcs[7].tables[0].index"),
    ],
)
def test_bad_power_results_raise(tmp_path, change, place):
    results = _results(POWER_RESULTS)
    change(results)
    path = _save(results, tmp_path)
    with pytest.raises(LibertyError) as caught:
        _write(path, tmp_path)
    assert str(caught.value).startswith(f"{path}: {place}:")
    assert not (tmp_path / CORNER / "sg13g2_dfrbp_1.lib").exists()


# PER-TABLE INDEX

CONSTRAINED_SLEWS = [1.86e-11, 1.4e-10, 2.6748e-10, 5.1636e-10, 8.9e-10, 1.263e-9]
RELATED_SLEWS = [1.86e-11, 1.74e-10, 3.294e-10, 6.408e-10, 1.263e-9]
PULSE_POINTS = [1.86e-11, 2.6748e-10, 5.1636e-10, 1.263e-9, 2.5074e-9]


def _own_index_results():
    results = _results(POWER_RESULTS)
    setup = results["arcs"][3]["tables"][0]
    setup["index"] = [CONSTRAINED_SLEWS, RELATED_SLEWS]
    setup["values"] = [[1e-11 * (3 + row - 2 * column) for column in range(5)] for row in range(6)]
    pulse = results["arcs"][6]["tables"][0]
    pulse["index"] = [PULSE_POINTS]
    pulse["values"] = [1.1e-10, 1.9e-10, 2.7e-10, 4e-10, 5.2e-10]
    return results


def test_own_constraint_and_pulse_index(tmp_path):
    results = _own_index_results()
    lib_path = _write(results, tmp_path)
    _check_round_trip(results, lib_path)

    entries = {(entry["pin"], entry["timing_type"], entry["table"]): entry
               for entry in read_tables(lib_path, "sg13g2_dfrbp_1")}
    setup = entries[("D", "setup_rising", "rise_constraint")]
    assert [len(axis) for axis in setup["index"]] == [6, 5]
    assert _close(setup["index"][0], CONSTRAINED_SLEWS) and _close(setup["index"][1], RELATED_SLEWS)
    assert _close(setup["values"][5], [8e-11, 6e-11, 4e-11, 2e-11, 0.0])
    pulse = entries[("CLK", "min_pulse_width", "rise_constraint")]
    assert _close(pulse["index"][0], PULSE_POINTS)
    assert _close(pulse["values"], [1.1e-10, 1.9e-10, 2.7e-10, 4e-10, 5.2e-10])

    # Only these two tables leave their templates
    text = lib_path.read_text()
    cell_text = text.split("cell (")[1]
    assert cell_text.count("index_1") == 2 and cell_text.count("index_2") == 1
    assert '          index_1 ("0.0186, 0.14, 0.26748, 0.51636, 0.89, 1.263");' in text
    assert '          index_2 ("0.0186, 0.174, 0.3294, 0.6408, 1.263");' in text
    assert '          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");' in text
    fall = entries[("D", "setup_rising", "fall_constraint")]
    assert [len(axis) for axis in fall["index"]] == [2, 2]


def test_table_on_the_template_grid_writes_no_index(tmp_path):
    text = _write(POWER_RESULTS, tmp_path).read_text()
    header, cell_text = text.split("cell (")
    assert "index_" not in cell_text
    assert header.count("index_1") == 5 and header.count("index_2") == 3


def test_kit_grids_give_the_templates(tmp_path):
    header = kits.read_header(kits.shipped_liberty(kits.get_kit("ihp-sg13g2"), CORNER))
    results = _results(POWER_RESULTS)
    lib_path = _write(results, tmp_path, header)
    _check_round_trip(results, lib_path)

    library, cell = _cell_group(lib_path, "sg13g2_dfrbp_1")
    names = [group.args[0] for name in ("lu_table_template", "power_lut_template")
             for group in library.get_groups(name)]
    assert names == ["delay_template_7x7", "constraint_template_4x4", "pulse_template_4",
                     "power_template_7x7", "passive_power_template_7"]

    # The case's delay and constraint tables are smaller than the kit's grids, its power and pulse tables are not
    tables = [table for pin in cell.get_groups("pin")
              for group in pin.get_groups("timing") + pin.get_groups("internal_power") for table in group.groups]
    for table in tables:
        on_grid = table.args[0] in ("pulse_template_4", "power_template_7x7", "passive_power_template_7")
        assert (table.get("index_1") is None) == on_grid, table.args


def test_header_without_a_grid_raises(tmp_path):
    templates = {name: template for name, template in CASE_TEMPLATES.items() if name != "mpw_CONSTRAINT_4"}
    with pytest.raises(LibertyError, match="<results>: header: no pulse grid: .*0 templates"):
        _write(_results(POWER_RESULTS), tmp_path, dataclasses.replace(TYPICAL, templates=templates))
    assert not (tmp_path / CORNER / "sg13g2_dfrbp_1.lib").exists()

    # A cell without pulse tables does not need the pulse grid
    _write(_results(FF_RESULTS), tmp_path, dataclasses.replace(TYPICAL, templates=templates))


def test_merge_keeps_own_indices(tmp_path):
    results = _own_index_results()
    own_lib = _write(results, tmp_path)
    latch_lib = _write(LATCH_RESULTS, tmp_path)
    merged = merge([own_lib, latch_lib], tmp_path / CORNER / f"plovt_{CORNER}.lib", CORNER)

    text = merged.read_text()
    assert text.count("lu_table_template (constraint_template_2x2)") == 1
    _check_round_trip(results, merged)
    _check_round_trip(_results(LATCH_RESULTS), merged)


# MERGE

def test_merge_two_cells(tmp_path):
    ff_lib = _write(FF_RESULTS, tmp_path)
    latch_lib = _write(LATCH_RESULTS, tmp_path)
    merged = merge([ff_lib, latch_lib], tmp_path / CORNER / f"plovt_{CORNER}.lib", CORNER)

    text = merged.read_text()
    assert text.splitlines()[0] == (
        "/* Generated by plovt merge from sg13g2_dfrbp_1.lib, sg13g2_dlhq_1.lib. */"
    )
    assert text.count("library (") == 1
    assert text.count("operating_conditions (") == 1
    assert text.count("nom_voltage :") == 1
    assert text.count("lu_table_template (delay_template_3x3)") == 1

    library = parse_liberty(text)
    assert library.args == [f"plovt_{CORNER}"]
    assert [cell.args[0] for cell in library.get_groups("cell")] == ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
    _check_round_trip(_results(FF_RESULTS), merged)
    _check_round_trip(_results(LATCH_RESULTS), merged)


def test_merge_header_mismatch_raises(tmp_path):
    ff_lib = _write(FF_RESULTS, tmp_path)
    latch_lib = _write(LATCH_RESULTS, tmp_path, dataclasses.replace(TYPICAL, nom_voltage=1.3))
    with pytest.raises(LibertyError, match="'nom_voltage' differs between .*dfrbp.* and .*dlhq"):
        merge([ff_lib, latch_lib], tmp_path / "merged.lib", CORNER)


@pytest.mark.parametrize("comment_first", [False, True])
def test_merge_comment_mismatch_raises(tmp_path, comment_first):
    results = _results(LATCH_RESULTS)
    results["comment"] = "model extrapolation"
    paths = [_write(FF_RESULTS, tmp_path), _write(results, tmp_path)]
    if comment_first:
        paths.reverse()
    with pytest.raises(LibertyError, match="'comment' differs"):
        merge(paths, tmp_path / "merged.lib", CORNER)


def test_merge_duplicate_cell_raises(tmp_path):
    ff_lib = _write(FF_RESULTS, tmp_path)
    with pytest.raises(LibertyError, match="cell sg13g2_dfrbp_1"):
        merge([ff_lib, ff_lib], tmp_path / "merged.lib", CORNER)


def test_merge_template_clash_raises(tmp_path):
    delay = CASE_TEMPLATES["TIMING_DELAY_3x3"]
    templates = dict(CASE_TEMPLATES, **{delay.name: dataclasses.replace(
        delay, indices=(delay.indices[0], (0.001, 0.039, 0.108)))})
    ff_lib = _write(FF_RESULTS, tmp_path)
    latch_lib = _write(LATCH_RESULTS, tmp_path, dataclasses.replace(TYPICAL, templates=templates))
    with pytest.raises(LibertyError, match="template delay_template_3x3 differs"):
        merge([ff_lib, latch_lib], tmp_path / "merged.lib", CORNER)


def test_merge_bad_inputs_raise(tmp_path):
    ff_lib = _write(FF_RESULTS, tmp_path)
    with pytest.raises(LibertyError, match="no cell libraries"):
        merge([], tmp_path / "merged.lib", CORNER)
    with pytest.raises(LibertyError, match="not plovt_nokit_1p20V_25C"):
        merge([ff_lib], tmp_path / "merged.lib", "nokit_1p20V_25C")

    garbled = tmp_path / "garbled.lib"
    lines = ff_lib.read_text().splitlines()
    lines.insert(5, "  nom_voltage 1.2")
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(LibertyError, match="garbled.lib: line 6"):
        merge([ff_lib, garbled], tmp_path / "merged.lib", CORNER)
    with pytest.raises(LibertyError, match="absent.lib"):
        merge([ff_lib, tmp_path / "absent.lib"], tmp_path / "merged.lib", CORNER)


# OTHER READERS

def _written_and_merged(tmp_path):
    ff_lib = _write(FF_RESULTS, tmp_path)
    latch_lib = _write(LATCH_RESULTS, tmp_path)
    merged = merge([ff_lib, latch_lib], tmp_path / CORNER / f"plovt_{CORNER}.lib", CORNER)
    power_lib = _write(POWER_RESULTS, tmp_path / "power")
    power_merged = merge([power_lib, latch_lib], tmp_path / "power" / f"plovt_{CORNER}.lib", CORNER)
    own_lib = _write(_own_index_results(), tmp_path / "own")
    own_merged = merge([own_lib, latch_lib], tmp_path / "own" / f"plovt_{CORNER}.lib", CORNER)
    return [(ff_lib, 1), (latch_lib, 1), (merged, 2), (power_lib, 1), (power_merged, 2), (own_lib, 1),
            (own_merged, 2)]


def test_opensta_reads_libraries(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    for lib_path, cell_count in _written_and_merged(tmp_path):
        script = tmp_path / "read.tcl"
        script.write_text(
            f"read_liberty {lib_path}\n"
            f'puts "cells [llength [get_lib_cells plovt_{CORNER}/*]]"\n'
        )
        run = subprocess.run(
            [sta, "-no_init", "-no_splash", "-exit", str(script)],
            capture_output=True, text=True, timeout=60,
        )
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert "Warning" not in output and "Error" not in output, output
        assert f"cells {cell_count}" in output, output


def test_yosys_reads_libraries(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    for lib_path, _ in _written_and_merged(tmp_path):
        run = subprocess.run(
            [yosys, "-q", "-p", f"read_liberty -lib {lib_path}"],
            capture_output=True, text=True, timeout=60,
        )
        assert run.returncode == 0, run.stdout + run.stderr
        assert "ERROR" not in run.stdout + run.stderr
