import copy
import json
from pathlib import Path

import pytest

from plovt.cells import DFRBP_1
from plovt.characterise import Ledger, allocate, insert_widest, reserve_bytes, text_bytes, with_line
from plovt.liberty import (MAX_CELL_BYTES, UNSIGNED_KINDS, LibertyError, table_kind, table_quantity,
                           widest_value)
from plovt.plan import (BUDGET_FORMAT, KIT_GRID, budget_path, check_cached_budget, largest_size, load_plan,
                        reader_command)

CASES = Path(__file__).parent / "cases"
PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
PREFIX = f"{DFRBP_1.name}/{CORNER}/"
DELAY = PREFIX + "refine_delay_CLK"
SETUP = PREFIX + "setup_rising_D_rise"
PULSE = PREFIX + "pulse_CLK_rise_constraint"
PASSIVE = PREFIX + "refine_passive_D"
NS = 1e-9


@pytest.fixture(scope="module")
def header():
    return load_plan(PLAN).header(CORNER)


@pytest.fixture
def results():
    return json.loads((CASES / "results" / f"{DFRBP_1.name}.{CORNER}.power.json").read_text())


def total(results, header):
    return text_bytes(results, header) + reserve_bytes(results)


def priced(results, header, job, axis, position):
    """Bytes that the line adds to the text alone, as allocate prices it."""
    return text_bytes(with_line(results, DFRBP_1, job, axis, position, header), header) - text_bytes(results, header)


# BUDGET LIMIT

@pytest.mark.parametrize("room, given", [(-1, False), (0, True), (1, True)])
def test_line_within_the_limit(results, header, room, given):
    trial = with_line(results, DFRBP_1, SETUP, 0, 0.2 * NS, header)
    limit = total(trial, header) + room
    ledger = Ledger()
    found = allocate(results, DFRBP_1, header, [(SETUP, 0, 0.2 * NS, 1.5)], {(SETUP, 0): 1}, ledger, 1, limit)
    added = priced(results, header, SETUP, 0, 0.2 * NS)
    if given:
        assert found == {SETUP: [(0, 0.2 * NS)]}
        assert ledger.lines == [{"table": "setup_rising_D_rise", "axis": 0, "position": 0.2 * NS, "bytes": added,
                                 "widest": added, "miss": 1.5, "round": 1}]
        assert ledger.refused == {}
        return
    assert found == {}
    assert ledger.lines == []
    assert list(ledger.refused) == [(SETUP, 0, 0.2 * NS)]
    assert ledger.refused[(SETUP, 0, 0.2 * NS)]["left"] == limit - total(results, header)


def test_refused_line_needs_more_than_is_left(results, header):
    trial = with_line(results, DFRBP_1, SETUP, 0, 0.2 * NS, header)
    ledger = Ledger()
    allocate(results, DFRBP_1, header, [(SETUP, 0, 0.2 * NS, 1.5)], {(SETUP, 0): 1}, ledger, 1,
             total(trial, header) - 1)
    refused = ledger.refused[(SETUP, 0, 0.2 * NS)]
    assert refused["bytes"] > refused["left"]


def test_line_refused_once_is_given_when_room_is_found(results, header):
    trial = with_line(results, DFRBP_1, SETUP, 1, 0.2 * NS, header)
    ledger = Ledger()
    request = [(SETUP, 1, 0.2 * NS, 1.5)]
    assert allocate(results, DFRBP_1, header, request, {(SETUP, 1): 1}, ledger, 1, total(trial, header) - 1) == {}
    assert list(ledger.refused) == [(SETUP, 1, 0.2 * NS)]
    assert allocate(results, DFRBP_1, header, request, {(SETUP, 1): 1}, ledger, 2, total(trial, header)) == {
        SETUP: [(1, 0.2 * NS)]}
    assert ledger.refused == {}
    assert [line["round"] for line in ledger.lines] == [2]


# WORST MISS PER BYTE FIRST

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("misses, winner", [
    ((1.5, 3.0), SETUP),  # the setup line misses less but costs a small share of the delay line's bytes
    ((0.05, 3.0), DELAY),
])
def test_worse_miss_per_byte_takes_the_line(results, header, reverse, misses, winner):
    lines = {SETUP: (0, 0.2 * NS), DELAY: (0, 0.05 * NS)}
    assert priced(results, header, SETUP, *lines[SETUP]) < priced(results, header, DELAY, *lines[DELAY]) / 10
    alone = [total(with_line(results, DFRBP_1, job, *lines[job], header), header) for job in lines]
    limit = max(alone)  # either line fits alone, both together do not
    requests = [(SETUP, *lines[SETUP], misses[0]), (DELAY, *lines[DELAY], misses[1])]
    if reverse:
        requests = requests[::-1]
    ledger = Ledger()
    found = allocate(results, DFRBP_1, header, requests, {(SETUP, 0): 1, (DELAY, 0): 1}, ledger, 1, limit)
    assert found == {winner: [lines[winner]]}
    loser = SETUP if winner == DELAY else DELAY
    assert list(ledger.refused) == [(loser, *lines[loser])]


@pytest.mark.parametrize("cap, given", [(0, []), (1, [(1, 0.3 * NS)]), (2, [(1, 0.3 * NS), (1, 0.1 * NS)])])
def test_cap_left_bounds_the_lines_of_an_axis(results, header, cap, given):
    # the larger miss goes first, and lines past the cap are neither given nor refused
    requests = [(SETUP, 1, 0.1 * NS, 1.2), (SETUP, 1, 0.3 * NS, 2.4)]
    ledger = Ledger()
    found = allocate(results, DFRBP_1, header, requests, {(SETUP, 1): cap}, ledger, 1, 10 ** 6)
    assert found == ({SETUP: given} if given else {})
    assert ledger.refused == {}
    assert len(ledger.lines) == len(given)


def test_lines_given_count_their_own_bytes(results, header):
    requests = [(SETUP, 0, 0.2 * NS, 1.5), (PASSIVE, 0, 0.05 * NS, 1.5)]
    ledger = Ledger()
    found = allocate(results, DFRBP_1, header, requests, {(SETUP, 0): 1, (PASSIVE, 0): 1}, ledger, 3, 10 ** 6)
    assert found == {SETUP: [(0, 0.2 * NS)], PASSIVE: [(0, 0.05 * NS)]}
    both = with_line(with_line(results, DFRBP_1, SETUP, 0, 0.2 * NS, header), DFRBP_1, PASSIVE, 0, 0.05 * NS, header)
    assert sum(line["bytes"] for line in ledger.lines) == text_bytes(both, header) - text_bytes(results, header)


def test_lines_of_one_table_on_both_axes_count_their_own_bytes(results, header):
    requests = [(SETUP, 0, 0.2 * NS, 1.5), (SETUP, 1, 0.2 * NS, 1.4)]
    ledger = Ledger()
    found = allocate(results, DFRBP_1, header, requests, {(SETUP, 0): 1, (SETUP, 1): 1}, ledger, 1, 10 ** 6)
    assert sorted(found[SETUP]) == [(0, 0.2 * NS), (1, 0.2 * NS)]
    both = with_line(with_line(results, DFRBP_1, SETUP, 0, 0.2 * NS, header), DFRBP_1, SETUP, 1, 0.2 * NS, header)
    assert sum(line["bytes"] for line in ledger.lines) == text_bytes(both, header) - text_bytes(results, header)


@pytest.mark.parametrize("job", [PREFIX + "refine_delay_SET_B", PREFIX + "pulse_SET_B_fall_constraint"])
def test_line_for_a_table_not_written_fails(results, header, job):
    with pytest.raises(RuntimeError, match="no written table takes the line"):
        allocate(results, DFRBP_1, header, [(job, 0, 0.2 * NS, 1.5)], {(job, 0): 1}, Ledger(), 1)


def test_table_of_no_kind_fails(results, header):
    garbled = copy.deepcopy(results)
    setup = next(arc for arc in garbled["arcs"] if arc["timing_type"] == "setup_rising")
    setup["tables"][0]["variables"] = ["input_net_transition", "total_output_net_capacitance"]
    with pytest.raises(LibertyError, match="is of no kind"):
        with_line(garbled, DFRBP_1, SETUP, 0, 0.2 * NS, header)


def test_results_without_arcs_fail(results, header):
    del results["arcs"]
    with pytest.raises(LibertyError, match="missing key 'arcs'"):
        allocate(results, DFRBP_1, header, [(SETUP, 0, 0.2 * NS, 1.5)], {(SETUP, 0): 1}, Ledger(), 1)


# RESERVE

def test_reserve_is_one_byte_a_number(results, header):
    # every table value, every leakage state and cell_leakage_power
    numbers = len(results["leakage"]) + 1 + sum(
        len(table["values"]) * (len(table["values"][0]) if isinstance(table["values"][0], list) else 1)
        for entry in results["arcs"] + results["internal_power"] for table in entry["tables"])
    assert reserve_bytes(results) == numbers
    # a slew line of the CLK grid: eight 3x3 timing tables and two 7x7 power tables
    trial = with_line(results, DFRBP_1, DELAY, 0, 0.05 * NS, header)
    assert reserve_bytes(trial) == numbers + 8 * 3 + 2 * 7


def test_line_goes_into_the_job_tables_alone(results, header):
    trial = with_line(results, DFRBP_1, DELAY, 0, 0.05 * NS, header)
    grown = [(arc["pin"], arc["related_pin"], arc["timing_type"], table["name"])
             for arc, old in zip(trial["arcs"], results["arcs"])
             for table, before in zip(arc["tables"], old["tables"]) if table["index"] != before["index"]]
    grown += [(group["pin"], group["related_pin"], group["when"], table["name"])
              for group, old in zip(trial["internal_power"], results["internal_power"])
              for table, before in zip(group["tables"], old["tables"]) if table["index"] != before["index"]]
    assert grown == [(pin, "CLK", "rising_edge", name) for pin in ("Q", "Q_N")
                     for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")] + [
        ("Q", "CLK", None, "rise_power"), ("Q", "CLK", None, "fall_power")]
    assert results["arcs"][0]["tables"][0]["index"][0] == [1.86e-11, 9.66e-11, 3.294e-10]


# WIDEST LINE

def delay_table():
    # corners all differ
    return {"name": "cell_rise", "variables": ["input_net_transition", "total_output_net_capacitance"],
            "index": [[1e-11, 1e-10, 3e-10], [1e-15, 2e-14, 6e-14]],
            "values": [[1.1e-10, 1.2e-10, 1.3e-10], [1.4e-10, 1.5e-10, 1.6e-10], [1.7e-10, 1.8e-10, 1.9e-10]]}


@pytest.mark.parametrize("position, place", [(5e-11, 1), (2e-10, 2)])  # first and last interval
def test_widest_row_on_the_slew_axis(header, position, place):
    table = delay_table()
    insert_widest(table, 0, position, header)
    widest = widest_value("time", header, signed=False)
    assert table["index"] == [sorted([1e-11, 1e-10, 3e-10, position]), [1e-15, 2e-14, 6e-14]]
    rows = delay_table()["values"]
    assert table["values"] == rows[:place] + [[widest] * 3] + rows[place:]


@pytest.mark.parametrize("position, place", [(1e-14, 1), (4e-14, 2)])
def test_widest_column_on_the_load_axis(header, position, place):
    table = delay_table()
    insert_widest(table, 1, position, header)
    widest = widest_value("time", header, signed=False)
    assert table["index"] == [[1e-11, 1e-10, 3e-10], sorted([1e-15, 2e-14, 6e-14, position])]
    assert table["values"] == [row[:place] + [widest] + row[place:] for row in delay_table()["values"]]


@pytest.mark.parametrize("name, variables, quantity, signed", [
    ("rise_constraint", ["constrained_pin_transition", "related_pin_transition"], "time", True),
    ("rise_power", ["input_transition_time", "total_output_net_capacitance"], "energy", True),
])
def test_widest_value_follows_the_kind(header, name, variables, quantity, signed):
    table = {"name": name, "variables": variables, "index": [[1e-11, 3e-10], [1e-11, 3e-10]],
             "values": [[4e-11, 3e-11], [2e-11, 1e-11]]}
    insert_widest(table, 1, 2e-10, header)
    assert table["values"] == [[4e-11, widest_value(quantity, header, signed), 3e-11],
                               [2e-11, widest_value(quantity, header, signed), 1e-11]]
    assert table["values"][0][1] < 0


@pytest.mark.parametrize("position, place", [(2e-10, 1), (2e-9, 3)])
def test_widest_point_of_a_one_axis_table(header, position, place):
    values = [4.1e-11, 5.2e-11, 9.3e-11, 1.74e-10]
    table = {"name": "rise_constraint", "variables": ["constrained_pin_transition"],
             "index": [[1.86e-11, 5.1636e-10, 1.263e-09, 2.5074e-09]], "values": list(values)}
    insert_widest(table, 0, position, header)
    assert table["index"][0][place] == position and len(table["index"][0]) == 5
    assert table["values"] == values[:place] + [widest_value("time", header, signed=False)] + values[place:]


# BUDGET RECORD OF A RUN AT THE LIMIT

FEMTOFARAD = 1e-15


def test_base_is_the_text_before_the_first_line(results, header):
    ledger = Ledger()
    allocate(results, DFRBP_1, header, [(SETUP, 0, 0.2 * NS, 1.5)], {(SETUP, 0): 2}, ledger, 1)
    grown = with_line(results, DFRBP_1, SETUP, 0, 0.2 * NS, header)
    allocate(grown, DFRBP_1, header, [(SETUP, 0, 0.1 * NS, 1.5)], {(SETUP, 0): 1}, ledger, 2)
    assert len(ledger.lines) == 2
    assert ledger.base == text_bytes(results, header) < text_bytes(grown, header)


def run_to_the_limit(results, header):
    """One round of eighteen slew and eighteen load lines of the CLK grid asked for, more than the limit takes."""
    requests = []
    for number in range(18):
        requests.append((DELAY, 0, (0.02 + 0.017 * number) * NS, 3.0 - 0.1 * number))
        requests.append((DELAY, 1, (1.5 + 3.5 * number) * FEMTOFARAD, 2.95 - 0.1 * number))
    caps_left = {(DELAY, 0): 18, (DELAY, 1): 18}
    ledger = Ledger()
    given = allocate(results, DFRBP_1, header, requests, caps_left, ledger, 1)
    for axis, _ in given[DELAY]:
        caps_left[(DELAY, axis)] -= 1
    return ledger, given, caps_left


def granted(results, given, header):
    """The results with the lines given, as the rerun of their tables measures them.

    A measured number is shorter than the widest text, so each widest number of a table becomes
    the table's first value.
    """
    found = results
    for job, lines in given.items():
        for axis, position in lines:
            found = with_line(found, DFRBP_1, job, axis, position, header)
    found = copy.deepcopy(found)
    for entry in found["arcs"] + found["internal_power"]:
        for table in entry["tables"]:
            kind = table_kind(table["name"], table["variables"])
            widest = widest_value(table_quantity(kind), header, signed=kind not in UNSIGNED_KINDS)
            rows = table["values"] if isinstance(table["values"][0], list) else [table["values"]]
            first = rows[0][0]
            for row in rows:
                row[:] = [first if value == widest else value for value in row]
    return found


def budget_record(ledger, results, header):
    """The budget record that characterise writes for a whole run, once the last lines are solved."""
    spent, reserve = text_bytes(results, header), reserve_bytes(results)
    ledger.solved(spent)
    return {"format": BUDGET_FORMAT, "run_id": "00000000T000000-0000000", "cell": DFRBP_1.name, "corner": CORNER,
            "limit": MAX_CELL_BYTES, "base": ledger.base, "reserve": reserve, "spent": spent,
            "left": MAX_CELL_BYTES - reserve - spent,
            "lines": [{key: line[key] for key in ("table", "axis", "position", "bytes")} for line in ledger.lines]}


def checked(tmp_path, record):
    path = budget_path(tmp_path, DFRBP_1.name, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    check_cached_budget(load_plan(PLAN), tmp_path, [DFRBP_1.name], [CORNER])


def kit_grid_size(header):
    plan = load_plan(PLAN)
    return largest_size(DFRBP_1, header, KIT_GRID, reader_command(plan.path, plan.cells, plan.output_corners()))


def test_record_of_a_run_at_the_limit_passes_the_check(tmp_path, results, header):
    ledger, given, _ = run_to_the_limit(results, header)
    assert ledger.base == text_bytes(results, header)
    assert ledger.refused and all(figures["bytes"] > figures["left"] for figures in ledger.refused.values())
    final = granted(results, given, header)
    record = budget_record(ledger, final, header)
    given_bytes = sum(line["bytes"] for line in record["lines"])
    assert record["base"] + given_bytes + record["reserve"] <= MAX_CELL_BYTES
    assert kit_grid_size(header) + given_bytes + record["reserve"] > MAX_CELL_BYTES
    checked(tmp_path, record)


def test_record_of_two_rounds_at_the_limit_passes_the_check(tmp_path, results, header):
    ledger, given, caps_left = run_to_the_limit(results, header)
    first = granted(results, given, header)
    assert total(first, header) <= MAX_CELL_BYTES
    refused = [(job, axis, position, 1.0) for job, axis, position in ledger.refused]
    again = allocate(first, DFRBP_1, header, refused, caps_left, ledger, 2)
    assert again, "the second round gives no line"
    final = granted(first, again, header)
    assert total(final, header) <= MAX_CELL_BYTES
    checked(tmp_path, budget_record(ledger, final, header))


# REAL BYTES OF SOLVED LINES

@pytest.mark.parametrize("growth, shares", [(0, [0, 0]), (30, [10, 20]), (31, [10, 21]), (60, [20, 40])])
def test_solved_lines_share_their_real_bytes(growth, shares):
    ledger = Ledger()
    ledger.text = 1000
    ledger.unsolved = [{"widest": 20, "bytes": 20, "round": 1}, {"widest": 40, "bytes": 40, "round": 1}]
    lines = list(ledger.unsolved)
    ledger.solved(1000 + growth)
    assert [line["bytes"] for line in lines] == shares
    assert sum(shares) == growth
    assert ledger.unsolved == []


@pytest.mark.parametrize("growth", [-1, 61])
def test_solved_lines_outside_their_widest_text_fail(growth):
    ledger = Ledger()
    ledger.text = 1000
    ledger.unsolved = [{"widest": 20, "bytes": 20, "round": 1}, {"widest": 40, "bytes": 40, "round": 1}]
    with pytest.raises(RuntimeError, match="added"):
        ledger.solved(1000 + growth)


def test_nothing_unsolved_is_left_alone():
    ledger = Ledger()
    ledger.solved(5)
    assert ledger.lines == [] and ledger.text is None
