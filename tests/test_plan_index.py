import copy
import json
from pathlib import Path

import pytest

from plovt.cells import get_cell
from plovt.liberty import read_results
from plovt.characterise import (Index, Ledger, SliceError, align_left_out, allocate, joined_corners, own_lines,
                                read_index, text_bytes, with_foreign, write_index)
from plovt.plan import load_plan

DEFAULT = "plans/default.json"
FLOP = "sg13g2_dfrbp_1"
NOMINAL, SHIPPED, TARGET = "typ_1p20V_25C", "typ_1p50V_25C", "typ_1p08V_85C"


@pytest.fixture(scope="module")
def plan():
    return load_plan(DEFAULT)


# CORNERS OF A RUN

def built(tmp_path, corner, cell=FLOP):
    path = tmp_path / "char" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("{}")


def test_a_corner_away_from_the_nominal_brings_the_nominal(plan, tmp_path):
    assert joined_corners(plan, [FLOP], [TARGET], tmp_path, tmp_path / "lib") == [NOMINAL, TARGET]


def test_the_nominal_alone_stays_alone(plan, tmp_path):
    assert joined_corners(plan, [FLOP], [NOMINAL], tmp_path, tmp_path / "lib") == [NOMINAL]


def test_corners_built_before_join_the_run(plan, tmp_path):
    built(tmp_path, SHIPPED)
    assert joined_corners(plan, [FLOP], [NOMINAL], tmp_path, tmp_path / "lib") == [NOMINAL, SHIPPED]
    built(tmp_path, TARGET, "sg13g2_dlhq_1")
    # a corner built for another cell only does not join
    assert joined_corners(plan, [FLOP], [NOMINAL], tmp_path, tmp_path / "lib") == [NOMINAL, SHIPPED]


def test_corners_with_a_library_join_the_run(plan, tmp_path):
    library = tmp_path / "lib" / TARGET / f"{FLOP}.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library () {}")
    assert joined_corners(plan, [FLOP], [NOMINAL], tmp_path, tmp_path / "lib") == [NOMINAL, TARGET]


def test_a_table_slice_away_from_the_nominal_is_refused(plan, tmp_path):
    with pytest.raises(SliceError, match="nominal"):
        joined_corners(plan, [FLOP], [TARGET], tmp_path, tmp_path / "lib", tables=["setup_rising_D_rise"])
    assert joined_corners(plan, [FLOP], [NOMINAL], tmp_path, tmp_path / "lib", tables=["setup_rising_D_rise"]) == [NOMINAL]


# THE INDEX FILE

def test_missing_index_is_empty(tmp_path):
    assert read_index(tmp_path, FLOP, NOMINAL) == Index({}, {}, {})


@pytest.mark.parametrize("text", ["{", '{"format": "plovt-index-1", "cell": "other", "tables": {}}',
                                  '{"format": "plovt-index-0", "cell": "sg13g2_dfrbp_1", "tables": {}}',
                                  '{"format": "plovt-index-1", "cell": "sg13g2_dfrbp_1", "tables": {"x": [{}]}}',
                                  '{"format": "plovt-index-1", "cell": "sg13g2_dfrbp_1", "tables": '
                                  '{"x": [{"lines": [[0, 1e-10]], "asked": [["a"], ["b"]]}]}}'])
def test_garbled_index_fails(tmp_path, text):
    (tmp_path / f"{FLOP}.json").write_text(text)
    with pytest.raises(SliceError, match="garbled"):
        read_index(tmp_path, FLOP, NOMINAL)


def test_a_round_without_its_corners_was_asked_by_the_nominal(tmp_path):
    (tmp_path / f"{FLOP}.json").write_text(json.dumps({
        "format": "plovt-index-1", "cell": FLOP, "tables": {"setup_rising_D_rise": [{"lines": [[0, 2e-10]]}]}}))
    assert read_index(tmp_path, FLOP, NOMINAL).asked == {"setup_rising_D_rise": [[[NOMINAL]]]}


def test_index_keeps_earlier_rounds_and_adds_new_ones(tmp_path):
    rounds = {"setup_rising_D_rise": [[[0, 2e-10]]]}
    asked = {"setup_rising_D_rise": [[[TARGET]]]}
    assert write_index(tmp_path, FLOP, Index({}, {}, {}), rounds, asked, "first-run")
    index = read_index(tmp_path, FLOP, NOMINAL)
    assert index.rounds == {"setup_rising_D_rise": [[(0, 2e-10)]]}
    assert index.asked == {"setup_rising_D_rise": [[[TARGET]]]}

    rounds = {"setup_rising_D_rise": [[[0, 2e-10]], [[1, 7e-10], [0, 9e-10]]], "delay_CLK": [[[0, 5e-11]]]}
    asked = {"setup_rising_D_rise": [[[TARGET]], [[NOMINAL], [NOMINAL, TARGET]]], "delay_CLK": [[[SHIPPED]]]}
    assert write_index(tmp_path, FLOP, index, rounds, asked, "second-run")
    data = json.loads((tmp_path / f"{FLOP}.json").read_text())
    assert [entry["run"] for entry in data["tables"]["setup_rising_D_rise"]] == ["first-run", "second-run"]
    again = read_index(tmp_path, FLOP, NOMINAL)
    assert again.rounds["delay_CLK"] == [[(0, 5e-11)]]
    assert again.asked["setup_rising_D_rise"][1] == [[NOMINAL], [NOMINAL, TARGET]]


def test_index_untouched_when_nothing_changed(tmp_path):
    assert not write_index(tmp_path, FLOP, Index({}, {}, {}), {"setup_rising_D_rise": []}, {}, "run")
    assert not (tmp_path / f"{FLOP}.json").exists()


def test_index_keeps_what_every_corner_left_out(tmp_path):
    left_out = {"hold_rising_D_rise": {"job": "misses by 9 ps", "tables": []}}
    assert write_index(tmp_path, FLOP, Index({}, {}, {}), {}, {}, "run", left_out)
    assert read_index(tmp_path, FLOP, NOMINAL).left_out == left_out


# CAPS AT EACH CORNER

ROUNDS = {"setup_rising_D_rise": [[[0, 2e-10], [1, 3e-10]], [[0, 7e-10]]]}
ASKED = {"setup_rising_D_rise": [[[NOMINAL], [NOMINAL, TARGET]], [[TARGET]]]}


def test_own_lines_count_only_the_corner_that_asked():
    assert own_lines(ROUNDS["setup_rising_D_rise"], ASKED["setup_rising_D_rise"], NOMINAL, 2) == [1, 1]
    assert own_lines(ROUNDS["setup_rising_D_rise"], ASKED["setup_rising_D_rise"], TARGET, 2) == [1, 1]
    assert own_lines(ROUNDS["setup_rising_D_rise"], ASKED["setup_rising_D_rise"], SHIPPED, 2) == [0, 0]


def test_lines_of_other_corners_widen_this_corner_caps(plan, tmp_path):
    from plovt.characterise import corner_caps, make_context
    context = make_context(plan, FLOP, TARGET, tmp_path, None)
    foreign = with_foreign(context, ROUNDS, ASKED)
    assert dict(foreign.foreign)["setup_rising_D_rise"] == (1, 0)
    assert corner_caps(foreign, "setup_rising_D_rise", (8, 8)) == (9, 8)
    assert corner_caps(foreign, "hold_rising_D_rise", (8, 8)) == (8, 8)


# BYTES OVER THE CORNERS

def results(values, leakage):
    table = {"name": "cell_rise", "variables": ["input_net_transition", "total_output_net_capacitance"],
             "index": [[1e-11, 2e-11], [1e-15, 2e-15]], "values": values}
    return {"cell": FLOP, "arcs": [{"pin": "Q", "tables": [table]}], "internal_power": [],
            "leakage": [{"when": "CLK", "value": leakage}], "cell_leakage_power": leakage}


@pytest.mark.parametrize("slow_first", [True, False])
def test_a_line_is_priced_on_the_longest_corner(plan, slow_first):
    nominal = read_results(f"lib/{NOMINAL}/{FLOP}.lib", FLOP)
    slow = copy.deepcopy(nominal)
    slow["corner"] = TARGET
    for arc in slow["arcs"]:
        if arc["timing_type"] in ("rising_edge", "clear", "preset"):
            for table in arc["tables"]:
                table["values"] = [[value * 10 + 1.234e-12 for value in row] for row in table["values"]]
    corners = [(slow, plan.header(TARGET)), (nominal, plan.header(NOMINAL))]
    if not slow_first:
        corners.reverse()
    texts = [text_bytes(found, header) for found, header in corners]
    assert max(texts) > min(texts) + 100
    job = f"{FLOP}/{NOMINAL}/setup_rising_D_rise"
    ledger = Ledger()
    first, header = corners[0]
    given = allocate(first, get_cell(FLOP), header, [(job, 0, 3e-10, 2.0)], {(job, 0): 1}, ledger, 1,
                     max(texts) + 10, reserve=False, others=corners[1:])
    # the line would fit under the shorter corner's text, not under the longer one's
    assert given == {}
    assert ledger.refused[(job, 0, 3e-10)]["left"] == 10
    assert ledger.base == max(texts)
    ledger = Ledger()
    given = allocate(first, get_cell(FLOP), header, [(job, 0, 3e-10, 2.0)], {(job, 0): 1}, ledger, 1,
                     max(texts) + 1000, reserve=False, others=corners[1:])
    assert given == {job: [(0, 3e-10)]}


# LEFT OUT AT ONE CORNER, LEFT OUT AT ALL

class Place:
    def __init__(self, corner):
        self.corner = corner


@pytest.mark.parametrize("where", [NOMINAL, TARGET])
def test_a_table_left_out_at_one_corner_is_left_out_at_every_corner(where):
    by_cell = {FLOP: [Place(NOMINAL), Place(TARGET)]}
    outputs = {f"{FLOP}/{corner}/setup_rising_D_rise": {"table": {"values": []}} for corner in (NOMINAL, TARGET)}
    outputs[f"{FLOP}/{where}/setup_rising_D_rise"] = {"table": None, "left_out": "misses by 9 ps"}
    align_left_out(outputs, by_cell)
    for corner in (NOMINAL, TARGET):
        output = outputs[f"{FLOP}/{corner}/setup_rising_D_rise"]
        assert output["table"] is None and "misses by 9 ps" in output["left_out"]


@pytest.mark.parametrize("where", [NOMINAL, TARGET])
def test_a_delay_table_left_out_at_one_corner_is_left_out_at_every_corner(where):
    by_cell = {FLOP: [Place(NOMINAL), Place(TARGET)]}
    outputs = {f"{FLOP}/{corner}/refine_delay_CLK": {"axes": [], "values": []} for corner in (NOMINAL, TARGET)}
    outputs[f"{FLOP}/{where}/refine_delay_CLK"]["left_out_tables"] = [[["Q", "rising_edge", "", "cell_rise"],
                                                                        "misses by 3%"]]
    align_left_out(outputs, by_cell)
    for corner in (NOMINAL, TARGET):
        (entry,) = outputs[f"{FLOP}/{corner}/refine_delay_CLK"]["left_out_tables"]
        assert entry[0] == ["Q", "rising_edge", "", "cell_rise"] and "misses by 3%" in entry[1]


def test_the_plan_index_leaves_a_table_out_at_a_corner_run_alone():
    by_cell = {FLOP: [Place(NOMINAL)]}
    outputs = {f"{FLOP}/{NOMINAL}/setup_rising_D_rise": {"table": {"values": []}, "refinement": {}}}
    align_left_out(outputs, by_cell, {FLOP: {"setup_rising_D_rise": {"job": "misses at the target", "tables": []}}})
    output = outputs[f"{FLOP}/{NOMINAL}/setup_rising_D_rise"]
    assert output["table"] is None and "misses at the target" in output["left_out"]


@pytest.mark.parametrize("where", [NOMINAL, TARGET])
def test_a_census_condition_left_out_at_one_corner_is_left_out_at_every_corner(where):
    by_cell = {FLOP: [Place(NOMINAL), Place(TARGET)]}
    outputs = {f"{FLOP}/{corner}/passive_CLK": {"census": [{"when": "D"}, {"when": "!D"}]}
               for corner in (NOMINAL, TARGET)}
    outputs[f"{FLOP}/{where}/passive_CLK"]["census"][1]["left_out"] = "states differ"
    align_left_out(outputs, by_cell)
    for corner in (NOMINAL, TARGET):
        census = outputs[f"{FLOP}/{corner}/passive_CLK"]["census"]
        assert "left_out" not in census[0] and "states differ" in census[1]["left_out"]


# THE COMMITTED INDEX

def committed_lines(corner_wanted, corner_unwanted):
    """(cell, constraint, axis, position) of every committed constraint line asked by one corner and not another."""
    found = []
    for path in sorted(Path("lib/index").glob("*.json")):
        cell = get_cell(path.stem)
        index = read_index(path.parent, path.stem, NOMINAL)
        keys = {constraint.key: constraint for constraint in cell.constraints}
        for table, rounds in index.rounds.items():
            if table not in keys:
                continue
            for lines, corners in zip(rounds, index.asked[table]):
                for (axis, position), asking in zip(lines, corners):
                    if corner_wanted in asking and corner_unwanted not in asking:
                        found.append((cell, keys[table], axis, position))
    return found


def test_a_line_asked_for_at_the_target_alone_stands_at_every_corner():
    lines = committed_lines(TARGET, NOMINAL)
    assert lines, "no committed line was asked for by the target alone"
    for cell, constraint, axis, position in lines:
        for corner in (NOMINAL, SHIPPED, TARGET):
            results = read_results(f"lib/{corner}/{cell.name}.lib", cell.name)
            arc = next(arc for arc in results["arcs"]
                       if (arc["pin"], arc["related_pin"], arc["timing_type"])
                       == (constraint.pin, constraint.related_pin, constraint.timing_type))
            entry = next(entry for entry in arc["tables"] if entry["name"] == constraint.table)
            assert any(abs(point - position) <= 1e-4 * position for point in entry["index"][axis]), \
                (cell.name, constraint.key, corner, position)


# CELLS KEPT OUT AT THE NOMINAL

def results_at(tmp_path, corner, cell=FLOP, text='{"arcs": []}'):
    path = tmp_path / "char" / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_a_cell_kept_out_by_a_nominal_run_is_not_run_elsewhere(plan, tmp_path):
    from plovt.characterise import kept_out_at_nominal
    results_at(tmp_path, NOMINAL)
    assert kept_out_at_nominal(plan, [FLOP], tmp_path) == {FLOP}


def test_a_cell_with_results_at_another_corner_is_run_again(plan, tmp_path):
    # a table left out at the other corner kept it out at the nominal too, so only a new run can tell
    from plovt.characterise import kept_out_at_nominal
    results_at(tmp_path, NOMINAL)
    results_at(tmp_path, TARGET)
    assert kept_out_at_nominal(plan, [FLOP], tmp_path) == set()


def test_garbled_nominal_results_fail(plan, tmp_path):
    from plovt.characterise import kept_out_at_nominal
    results_at(tmp_path, NOMINAL, text="{")
    with pytest.raises(SliceError, match="garbled"):
        kept_out_at_nominal(plan, [FLOP], tmp_path)
