import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from plovt import kit as kits
from plovt import liberty
from plovt.cells import SLGCP_1
from plovt.liberty import (
    LibertyError, check_results, library_text, merge, read_leakage, read_pins, read_power, read_results, read_tables,
    write_cell_library,
)
from plovt.plan import REFINE_KEYS, largest_results, largest_size
from result_cases import TYPICAL

CASES = Path(__file__).parent / "cases" / "results"
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_slgcp_1"
GATE_RESULTS = CASES / f"{CELL}.{CORNER}.json"
FF_RESULTS = CASES / f"sg13g2_dfrbp_1.{CORNER}.power.json"
ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lib" / CORNER / f"{CELL}.lib"
ZERO = dict.fromkeys(REFINE_KEYS, 0)
COMMAND = f"plovt characterise plans/default.json --cells {CELL} --corners {CORNER}"

STATETABLE_LINES = [
    '  statetable ("CLK GATE SCE", "int_GATE") {',
    '    table : "L L L : - : L,\\',
    "             L L H : - : H,\\",
    "             L H L : - : H,\\",
    "             L H H : - : H,\\",
    '             H - - : - : N";',
    "  }",
]


@pytest.fixture(scope="module")
def header():
    return kits.read_header(kits.shipped_liberty(kits.get_kit("ihp-sg13g2"), CORNER))


# HELPERS

def _results():
    return json.loads(GATE_RESULTS.read_text())


def _write(results, directory, header=TYPICAL):
    cell = json.loads(results.read_text())["cell"] if isinstance(results, Path) else results["cell"]
    return write_cell_library(results, header, directory / header.corner / f"{cell}.lib")


def _pin(results, name):
    return next(pin for pin in results["pins"] if pin["name"] == name)


def _cell_block(text, cell):
    lines = text.splitlines()
    start = lines.index(f"  cell ({cell}) {{")
    return lines[start:lines.index("  }", start) + 1]


# WRITE AND READ BACK

def test_clock_gate_round_trip_byte_for_byte(tmp_path):
    lib_path = _write(GATE_RESULTS, tmp_path)
    text = lib_path.read_text()
    read = read_results(lib_path, CELL)
    assert library_text(read, TYPICAL) == text

    expected = _results()
    assert read["group"] == expected["group"]
    assert read["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    assert [pin["name"] for pin in read["pins"]] == [pin["name"] for pin in expected["pins"]]
    for pin in expected["pins"]:
        found = _pin(read, pin["name"])
        assert {key: value for key, value in found.items() if "capacitance" not in key} == \
            {key: value for key, value in pin.items() if "capacitance" not in key}


def test_clock_gate_written_text(tmp_path):
    text = _write(GATE_RESULTS, tmp_path).read_text()
    block = [line[2:] for line in _cell_block(text, CELL)]

    assert block[1:3] == ["  area : 30.8448;", "  clock_gating_integrated_cell : latch_posedge_precontrol;"]
    assert block[3].startswith("  cell_leakage_power : ")
    start = block.index(STATETABLE_LINES[0])
    assert block[start:start + len(STATETABLE_LINES)] == STATETABLE_LINES
    assert block[start - 1] == "  }" and block[start + len(STATETABLE_LINES)] == "  pin (CLK) {"

    def pin_head(name, count):
        at = block.index(f"  pin ({name}) {{")
        return block[at + 1:at + 1 + count]

    assert pin_head("CLK", 4) == ["    direction : input;", "    clock : true;", "    clock_gate_clock_pin : true;",
                                  "    related_power_pin : VDD;"]
    assert pin_head("GATE", 2) == ["    direction : input;", "    clock_gate_enable_pin : true;"]
    assert pin_head("SCE", 2) == ["    direction : input;", "    clock_gate_test_pin : true;"]
    assert pin_head("GCLK", 3) == ["    direction : output;", "    clock_gate_out_pin : true;",
                                   '    state_function : "CLK & int_GATE";']
    assert pin_head("int_GATE", 3) == ["    direction : internal;", '    internal_node : "int_GATE";', "  }"]
    assert "    function :" not in "\n".join(block)


def test_committed_clock_gate_reads_back_byte_for_byte(header):
    text = COMMITTED.read_text()
    assert library_text(read_results(COMMITTED, CELL), header) == text


def test_clock_gate_readers(tmp_path):
    lib_path = _write(GATE_RESULTS, tmp_path)
    results = _results()

    pins = read_pins(lib_path, CELL)
    assert list(pins) == ["CLK", "GATE", "SCE", "GCLK", "int_GATE"]
    assert {name: pin["clock_gate"] for name, pin in pins.items()} == {
        "CLK": "clock", "GATE": "enable", "SCE": "test", "GCLK": "out", "int_GATE": None}
    assert pins["GCLK"]["state_function"] == "CLK & int_GATE" and pins["GCLK"]["function"] is None
    assert pins["int_GATE"]["direction"] == "internal" and pins["int_GATE"]["internal_node"] == "int_GATE"
    assert pins["int_GATE"]["capacitance"] is None and pins["CLK"]["clock"]

    timing = read_tables(lib_path, CELL)
    assert len(timing) == sum(len(arc["tables"]) for arc in results["arcs"])
    assert {(entry["pin"], entry["timing_type"], entry["timing_sense"]) for entry in timing} == {
        ("GCLK", "combinational", "positive_unate"), ("GATE", "setup_rising", None), ("GATE", "hold_rising", None),
        ("SCE", "setup_rising", None), ("SCE", "hold_rising", None), ("CLK", "min_pulse_width", None)}

    power = read_power(lib_path, CELL)
    assert len(power) == sum(len(group["tables"]) for group in results["internal_power"])
    assert {(entry["pin"], entry["when"]) for entry in power if entry["related_pin"] is None} == {
        ("CLK", "!GATE&!SCE"), ("GATE", "!CLK"), ("GATE", "CLK"), ("SCE", "!CLK"), ("SCE", "CLK")}

    total, states = read_leakage(lib_path, CELL)
    assert [state["when"] for state in states] == [state["when"] for state in results["leakage"]]
    assert total == pytest.approx(results["cell_leakage_power"], rel=1e-3)


# REFUSED RESULTS

def _set(path, value):
    def change(results):
        target = results
        for key in path[:-1]:
            target = target[key]
        target[path[-1]] = value
    return change


def _row(number, row):
    return _set(("group", "table", number), row)


def _rows(*rows):
    return _set(("group", "table"), list(rows))


def _drop_row(number):
    def change(results):
        del results["group"]["table"][number]
    return change


def _add_row(row, first=False):
    def change(results):
        rows = results["group"]["table"]
        rows.insert(0 if first else len(rows), row)
    return change


def _pin_key(name, key, value):
    def change(results):
        _pin(results, name)[key] = value
    return change


def _drop_pin_key(name, key):
    def change(results):
        del _pin(results, name)[key]
    return change


def _drop_key(key):
    def change(results):
        del results[key]
    return change


def _arc_on(pin, related_pin):
    def change(results):
        arc = copy.deepcopy(results["arcs"][0])
        arc.update(pin=pin, related_pin=related_pin)
        results["arcs"].append(arc)
    return change


def _power_on(pin):
    def change(results):
        results["internal_power"][1]["pin"] = pin
    return change


def _gate_on_a_latch_group(results):
    results["group"] = {"kind": "latch", "variables": ["IQ", "IQN"],
                        "attributes": {"enable": "!CLK", "data_in": "GATE|SCE"}}
    results["pins"] = [pin for pin in results["pins"] if pin["name"] != "int_GATE"]
    _pin(results, "GCLK")["state_function"] = "CLK & GATE"


def _gate_with_two_variables(results):
    results["group"].update(variables=["int_GATE", "int_SCE"], table=["L - - : - - : H H", "H - - : - - : N N"])


def _gate_with_function(results):
    gclk = _pin(results, "GCLK")
    del gclk["state_function"]
    gclk["function"] = "CLK & GATE"


def _variable_named_gclk(results):
    results["group"]["variables"] = ["GCLK"]
    _pin(results, "int_GATE")["internal_node"] = "GCLK"
    _pin(results, "GCLK")["state_function"] = "CLK & int_GATE"


def _ff_with_internal_pin(results):
    ff = json.loads(FF_RESULTS.read_text())
    ff["pins"].append({"name": "int_GATE", "direction": "internal", "internal_node": "int_GATE"})
    results.clear()
    results.update(ff)


@pytest.mark.parametrize("change, place, words", [
    # statetable rows
    (_row(0, "L L X : - : L"), "group.table[0]", "level 'X'"),
    (_row(4, "H - - : - : R"), "group.table[4]", "level 'R'"),
    (_row(1, "L L H : N : H"), "group.table[1]", "level 'N'"),
    (_row(2, "L H : - : H"), "group.table[2]", "does not have 3 input levels, 1 current and 1 next states"),
    (_row(2, "L H L H : - : H"), "group.table[2]", "does not have 3 input levels"),
    (_row(3, "L H H : - : H : H"), "group.table[3]", "does not have"),
    (_row(3, "L H H : - - : H"), "group.table[3]", "does not have"),
    (_row(0, "L L L: - : L"), "group.table[0]", "not spaced"),
    (_row(0, "L  L L : - : L"), "group.table[0]", "not spaced"),
    (_row(0, 7), "group.table[0]", "expected a string"),
    (_set(("group", "table"), []), "group.table", "non-empty list"),
    (_add_row("L L L : - : H"), "group.table[5]", "disagrees with row 0 at L L L L"),
    (_add_row("L L L : - : H", first=True), "group.table[1]", "disagrees with row 0 at L L L L"),
    (_add_row("- - H : - : L"), "group.table[5]", "disagrees with row 1"),
    (_drop_row(3), "group.table", "no row covers CLK=L GATE=H SCE=H int_GATE=L"),
    (_drop_row(4), "group.table", "no row covers CLK=H GATE=L SCE=L int_GATE=L"),
    (_row(4, "H - - : L : L"), "group.table", "no row covers CLK=H GATE=L SCE=L int_GATE=H"),
    (_row(4, "H - - : - : -"), "group.table[4]", "level '-'"),
    (_row(0, "L L L : - : -"), "group.table[0]", "level '-'"),
    # statetable names
    (_set(("group", "inputs"), ["CLK", "GATE", "TE"]), "group.inputs[2]", "no input pin 'TE'"),
    (_set(("group", "inputs"), ["CLK", "GATE", "GCLK"]), "group.inputs[2]", "no input pin 'GCLK'"),
    (_set(("group", "inputs"), ["CLK", "GATE", "SCE", "SCE"]), "group", "appears twice"),
    (_set(("group", "variables"), ["CLK"]), "group", "appears twice"),
    (_set(("group", "variables"), ["int GATE"]), "group.variables[0]", "bad name"),
    (_variable_named_gclk, "group.variables[0]", "'GCLK' is an output pin"),
    (_drop_key("group"), "top", "missing key 'group'"),
    (_set(("group", "kind"), "state_table"), "group.kind", "unknown group kind"),
    # output functions
    (_pin_key("GCLK", "function", "IQ"), "pins[3]", "either a function or a state_function"),
    (_drop_pin_key("GCLK", "state_function"), "pins[3]", "either a function or a state_function"),
    (_pin_key("GCLK", "state_function", "CLK & GCLK"), "pins[3].state_function", "'GCLK' is an output"),
    (_pin_key("GCLK", "state_function", "CLK & IQ"), "pins[3].state_function", "no pin 'IQ'"),
    (_pin_key("GCLK", "state_function", "CLK & (int_GATE"), "pins[3].state_function", "cannot parse"),
    # internal pins
    (_pin_key("int_GATE", "rise_capacitance", 1e-15), "pins[4].rise_capacitance", "only its internal_node"),
    (_pin_key("int_GATE", "clock", False), "pins[4].clock", "only its internal_node"),
    (_pin_key("int_GATE", "clock_gate_enable_pin", True), "pins[4].clock_gate_enable_pin", "only its internal_node"),
    (_drop_pin_key("int_GATE", "internal_node"), "pins[4]", "missing key 'internal_node'"),
    (_pin_key("int_GATE", "internal_node", "IQ"), "pins[4].internal_node", "not a variable of a statetable"),
    (_ff_with_internal_pin, "pins[5].internal_node", "not a variable of a statetable"),
    (_arc_on("int_GATE", "CLK"), "arcs[6].pin", "internal pin 'int_GATE' has no timing"),
    (_arc_on("GCLK", "int_GATE"), "arcs[6].related_pin", "internal pin 'int_GATE' has no timing"),
    (_power_on("int_GATE"), "internal_power[1].pin", "has no internal power"),
    # clock gating roles
    (_pin_key("SCE", "clock_gate_enable_pin", True), "clock_gating_integrated_cell",
     "one clock_gate_enable_pin, found 2 (GATE, SCE)"),
    (_drop_pin_key("SCE", "clock_gate_test_pin"), "clock_gating_integrated_cell",
     "one clock_gate_test_pin, found 0 (none)"),
    (_pin_key("GATE", "clock_gate_test_pin", True), "clock_gating_integrated_cell", "one clock_gate_test_pin, found 2"),
    (_pin_key("GCLK", "clock_gate_out_pin", False), "clock_gating_integrated_cell", "one clock_gate_out_pin, found 0"),
    (_pin_key("GATE", "clock_gate_out_pin", True), "clock_gating_integrated_cell", "one clock_gate_out_pin, found 2"),
    (lambda results: (_pin_key("GATE", "clock_gate_out_pin", True)(results),
                      _pin_key("GCLK", "clock_gate_out_pin", False)(results)),
     "clock_gating_integrated_cell", "clock_gate_out_pin GATE is an input, not an output"),
    (lambda results: (_pin_key("GCLK", "clock_gate_enable_pin", True)(results),
                      _pin_key("GATE", "clock_gate_enable_pin", False)(results)),
     "clock_gating_integrated_cell", "clock_gate_enable_pin GCLK is an output, not an input"),
    (_pin_key("CLK", "clock", False), "clock_gating_integrated_cell", "clock_gate_clock_pin CLK is not a clock"),
    (lambda results: (_pin_key("SCE", "clock_gate_test_pin", False)(results),
                      _pin_key("GATE", "clock_gate_test_pin", True)(results)),
     "clock_gating_integrated_cell", "pin GATE holds more than one role"),
    (_pin_key("GATE", "clock_gate_enable_pin", "true"), "pins[1].clock_gate_enable_pin", "true or false"),
    (_set(("clock_gating_integrated_cell",), "latch_negedge"), "clock_gating_integrated_cell",
     "unknown integrated clock gate"),
    (_drop_key("clock_gating_integrated_cell"), "clock_gating_integrated_cell",
     "pin CLK is a clock_gate_clock_pin of a cell that is no integrated clock gate"),
    # precontrol latch and output
    (_rows("L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H L - : - : N", "H H - : - : H"),
     "clock_gating_integrated_cell", "must hold while CLK is high, but CLK=1 GATE=1 SCE=0 int_GATE=0 gives int_GATE=1"),
    (_rows("H L L : - : L", "H L H : - : H", "H H L : - : H", "H H H : - : H", "L - - : - : N"),
     "clock_gating_integrated_cell",
     "must take GATE|SCE while CLK is low, but CLK=0 GATE=0 SCE=0 int_GATE=1 gives int_GATE=1"),
    (_row(1, "L L H : - : L"), "clock_gating_integrated_cell",
     "must take GATE|SCE while CLK is low, but CLK=0 GATE=0 SCE=1 int_GATE=0 gives int_GATE=0"),
    (lambda results: (_row(1, "L L H : - : L")(results), _row(2, "L H L : - : L")(results)),  # GATE & SCE
     "clock_gating_integrated_cell",
     "must take GATE|SCE while CLK is low, but CLK=0 GATE=0 SCE=1 int_GATE=0 gives int_GATE=0"),
    (_rows("L L L : - : N", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"),
     "clock_gating_integrated_cell",
     "must take GATE|SCE while CLK is low, but CLK=0 GATE=0 SCE=0 int_GATE=1 gives int_GATE=1"),
    (_pin_key("GCLK", "state_function", "CLK | int_GATE"), "clock_gating_integrated_cell",
     "the state_function 'CLK | int_GATE' of GCLK is not CLK&int_GATE, CLK=0 GATE=0 SCE=0 int_GATE=1 gives 1"),
    (_pin_key("GCLK", "state_function", "int_GATE"), "clock_gating_integrated_cell",
     "CLK=0 GATE=0 SCE=0 int_GATE=1 gives 1"),
    (_pin_key("GCLK", "state_function", "CLK & GATE"), "clock_gating_integrated_cell",
     "CLK=1 GATE=0 SCE=0 int_GATE=1 gives 0"),
    (_pin_key("GCLK", "state_function", "CLK & !int_GATE"), "clock_gating_integrated_cell",
     "CLK=1 GATE=0 SCE=0 int_GATE=0 gives 1"),
    (_gate_with_function, "clock_gating_integrated_cell", "the clock_gate_out_pin GCLK has no state_function"),
    (_gate_on_a_latch_group, "clock_gating_integrated_cell", "keeps its latch as the one variable of a statetable"),
    (_gate_with_two_variables, "clock_gating_integrated_cell", "keeps its latch as the one variable of a statetable"),
])
def test_bad_clock_gate_results_raise(tmp_path, change, place, words):
    results = _results()
    change(results)
    with pytest.raises(LibertyError, match=re.escape(f"<results>: {place}: ") + ".*" + re.escape(words)):
        check_results(results, "<results>")
    with pytest.raises(LibertyError, match=re.escape(words)):
        _write(results, tmp_path)
    assert not (tmp_path / CORNER / f"{CELL}.lib").exists()


def test_clock_gate_case_passes_check():
    check_results(_results(), str(GATE_RESULTS))


def _inputs(*names):
    return _set(("group", "inputs"), list(names))


@pytest.mark.parametrize("changes", [
    [_rows("L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : L : L", "H - - : H : H")],
    [_rows("L - H : - : H", "L H - : - : H", "L L L : - : L", "H - - : - : N")],
    [_inputs("SCE", "CLK", "GATE"),
     _rows("L L L : - : L", "H L L : - : H", "L L H : - : H", "H L H : - : H", "- H - : - : N")],
    [_pin_key("GCLK", "state_function", "int_GATE & CLK")],
    [_pin_key("GCLK", "state_function", "!(!CLK | !int_GATE)")],
    [_pin_key("GCLK", "state_function", "CLK & int_GATE & (SCE | !SCE)")],
])
def test_clock_gate_logic_judged_by_truth_table(tmp_path, changes):
    results = _results()
    for change in changes:
        change(results)
    check_results(results, "<results>")
    lib_path = _write(results, tmp_path)
    assert library_text(read_results(lib_path, CELL), TYPICAL) == lib_path.read_text()


def test_gate_roles_need_no_cell_attribute_when_absent():
    results = _results()
    del results["clock_gating_integrated_cell"]
    for pin in results["pins"]:
        for role in liberty.GATE_ROLES:
            pin.pop(liberty.clock_gate_key(role), None)
    text = library_text(results, TYPICAL)
    assert "clock_gat" not in text and "statetable (" in text


def test_function_none_beside_state_function_is_read_as_absent(tmp_path):
    results = _results()
    _pin(results, "GCLK")["function"] = None
    assert library_text(results, TYPICAL) == _write(GATE_RESULTS, tmp_path).read_text()


# GARBLED LIBRARIES

@pytest.mark.parametrize("old, new, words", [
    ("             L H L : - : H,\\", "             L H X : - : H,\\", "level 'X'"),
    ("             L H H : - : H,\\\n", "", "no row covers CLK=L GATE=H SCE=H int_GATE=L"),
    ('             H - - : - : N";', '             H - - : - : -";', "level '-'"),
    ('             H - - : - : N";', '             H L - : - : N,\\\n             H H - : - : H";',
     "must hold while CLK is high"),
    ('      state_function : "CLK & int_GATE";', '      state_function : "CLK | int_GATE";', "is not CLK&int_GATE"),
    ('  statetable ("CLK GATE SCE", "int_GATE") {', '  statetable ("CLK GATE TE", "int_GATE") {', "no input pin 'TE'"),
    ('  statetable ("CLK GATE SCE", "int_GATE") {', '  statetable ("CLK GATE SCE") {', "names its inputs and"),
    ('    table : "L L L : - : L,\\', '    tables : "L L L : - : L,\\', "the statetable has no table"),
    ("    pin (CLK) {", '    latch (IQ, IQN) {\n      enable : "CLK";\n      data_in : "GATE";\n    }\n    pin (CLK) {',
     "expected one ff, latch or statetable group, found 2"),
    ('      internal_node : "int_GATE";', '      internal_node : "int_GATE";\n      capacitance : 0.001;',
     "an internal pin has only its internal_node, not capacitance"),
    ('      state_function : "CLK & int_GATE";', '      state_function : "CLK & int_GATE";\n      function : "CLK";',
     "either a function or a state_function"),
    ("      clock_gate_test_pin : true;", "      clock_gate_enable_pin : true;", "one clock_gate_enable_pin, found 2"),
    ("    clock_gating_integrated_cell : latch_posedge_precontrol;\n", "", "no integrated clock gate"),
])
def test_garbled_clock_gate_library_raises(tmp_path, old, new, words):
    lib_path = _write(GATE_RESULTS, tmp_path)
    text = lib_path.read_text()
    assert text.count(old) == 1
    lib_path.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match=re.escape(words)):
        read_results(lib_path, CELL)


def test_more_than_one_role_on_a_pin_refused_by_read_pins(tmp_path):
    lib_path = _write(GATE_RESULTS, tmp_path)
    text = lib_path.read_text()
    lib_path.write_text(text.replace("      clock_gate_test_pin : true;",
                                     "      clock_gate_test_pin : true;\n      clock_gate_enable_pin : true;"))
    with pytest.raises(LibertyError, match="pin SCE: more than one clock_gate role"):
        read_pins(lib_path, CELL)


# MERGE

def _merged(tmp_path):
    ff_lib = _write(FF_RESULTS, tmp_path)
    gate_lib = _write(GATE_RESULTS, tmp_path)
    return ff_lib, gate_lib, merge([ff_lib, gate_lib], tmp_path / CORNER / f"plovt_{CORNER}.lib", CORNER)


def test_merge_flip_flop_and_clock_gate(tmp_path):
    ff_lib, gate_lib, merged = _merged(tmp_path)
    text = merged.read_text()
    assert text.count("library (") == 1 and text.count("operating_conditions (") == 1
    assert _cell_block(text, CELL) == _cell_block(gate_lib.read_text(), CELL)
    assert _cell_block(text, "sg13g2_dfrbp_1") == _cell_block(ff_lib.read_text(), "sg13g2_dfrbp_1")

    for lib_path in (gate_lib, merged):
        assert read_tables(lib_path, CELL) == read_tables(gate_lib, CELL)
        assert read_power(lib_path, CELL) == read_power(gate_lib, CELL)
        assert read_leakage(lib_path, CELL) == read_leakage(gate_lib, CELL)
        assert read_pins(lib_path, CELL) == read_pins(gate_lib, CELL)
    assert read_pins(merged, "sg13g2_dfrbp_1") == read_pins(ff_lib, "sg13g2_dfrbp_1")


# TOOLS

def _libraries(tmp_path):
    ff_lib, gate_lib, merged = _merged(tmp_path)
    return [(gate_lib, 1), (merged, 2)]


def test_opensta_reads_clock_gate(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    for lib_path, cell_count in _libraries(tmp_path):
        script = tmp_path / "read.tcl"
        script.write_text(
            f"read_liberty {lib_path}\n"
            f'puts "cells [llength [get_lib_cells plovt_{CORNER}/*]]"\n'
            f"foreach pin [get_lib_pins plovt_{CORNER}/{CELL}/*] {{\n"
            '  puts "pin [get_name $pin] [get_property $pin direction]"\n'
            "}\n"
        )
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=60)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert "Warning" not in output and "Error" not in output, output
        assert f"cells {cell_count}" in output, output
        assert "pin int_GATE internal" in output and "pin GCLK output" in output, output


def test_opensta_warns_on_an_unknown_statetable_input(tmp_path):
    # OpenSTA does check statetable inputs, so the clean reads above mean something
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    lib_path = _write(GATE_RESULTS, tmp_path)
    lib_path.write_text(lib_path.read_text().replace('statetable ("CLK GATE SCE"', 'statetable ("CLK GATE TE"'))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib_path}\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    assert "Warning" in run.stdout + run.stderr and "TE" in run.stdout + run.stderr


def test_yosys_reads_clock_gate(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    for lib_path, _ in _libraries(tmp_path):
        run = subprocess.run([yosys, "-p", f"read_liberty -lib {lib_path}; write_verilog -blackboxes -noattr"
                                           f" {tmp_path / 'cells.v'}"],
                             capture_output=True, text=True, timeout=60)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert "ERROR" not in output and "Warning" not in output, output
        ports = re.search(rf"module {CELL}\(([^)]*)\)", (tmp_path / "cells.v").read_text())[1]
        assert ports.replace(" ", "").split(",") == ["CLK", "GATE", "SCE", "GCLK"]


# SIZE RULE

def test_largest_clock_gate_not_below_the_case(header):
    written = library_text(_results(), header)
    caps = {key: value for key, value in json.loads((ROOT / "plans" / "default.json").read_text())["refine"].items()
            if key != "cells"}
    for cell_caps in (ZERO, caps):
        assert largest_size(SLGCP_1, header, cell_caps, COMMAND) >= len(written.encode())


def test_largest_clock_gate_carries_the_new_lines(tmp_path, header):
    cell = SLGCP_1
    results = largest_results(cell, header, ZERO, COMMAND)
    path = write_cell_library(results, header, tmp_path / f"{CELL}.lib")
    text = path.read_text()
    assert library_text(read_results(path, CELL), header) == text

    block = [line[2:] for line in _cell_block(text, CELL)]
    assert block[2] == "  clock_gating_integrated_cell : latch_posedge_precontrol;"
    start = block.index(STATETABLE_LINES[0])
    assert block[start:start + len(STATETABLE_LINES)] == STATETABLE_LINES
    for role, pin in (("clock", "CLK"), ("enable", "GATE"), ("test", "SCE"), ("out", "GCLK")):
        at = block.index(f"  pin ({pin}) {{")
        assert f"    clock_gate_{role}_pin : true;" in block[at:at + 4], role
    assert f'    state_function : "{SLGCP_1.pin("GCLK").state_function}";' in block
    assert '    internal_node : "int_GATE";' in block

    # The cell attribute and the four role lines are counted
    plain = copy.deepcopy(results)
    del plain["clock_gating_integrated_cell"]
    for pin in plain["pins"]:
        for role in liberty.GATE_ROLES:
            pin.pop(liberty.clock_gate_key(role), None)
    extra = len("    clock_gating_integrated_cell : latch_posedge_precontrol;\n") + sum(
        len(f"      clock_gate_{role}_pin : true;\n") for role in liberty.GATE_ROLES)
    size = largest_size(cell, header, ZERO, COMMAND)
    assert size == len(library_text(plain, header).encode()) + extra == path.stat().st_size
