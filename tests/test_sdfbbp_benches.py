import copy
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from plovt import kit as kits
from plovt import measure, sweep, unseen
from plovt.cells import SDFBBP_1, condition_text, leakage_states, passive_states, state_when
from plovt.liberty import read_tables, write_cell_library
from plovt.search import PS
from bench_output import bench_figures
from result_cases import TYPICAL

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "unseen"
RESULTS = json.loads((CASES / "sg13g2_sdfbbp_1.typ_1p20V_25C.json").read_text())
CORNER = "typ_1p20V_25C"
CELL = SDFBBP_1.name
PULSES = "CLK:rise_constraint,CLK:fall_constraint,RESET_B:fall_constraint,SET_B:fall_constraint"
EDGE_KEYS = {constraint.key for constraint in SDFBBP_1.constraints if constraint.outcome == "edge"}


def write_library(folder, results=RESULTS):
    path = folder / CORNER / f"{CELL}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_cell_library(results, TYPICAL, path)
    return path


def constraint_table(key):
    constraint = next(item for item in SDFBBP_1.constraints if item.key == key)
    arc = next(arc for arc in RESULTS["arcs"] if (arc["pin"], arc["related_pin"], arc["timing_type"])
               == (constraint.pin, constraint.related_pin, constraint.timing_type))
    return next(table for table in arc["tables"] if table["name"] == constraint.table)


def library_value(key, constrained, related):
    table = constraint_table(key)
    return measure.lookup(table["index"][0], table["index"][1], table["values"], constrained, related)


# MADE-UP CELL

class MadeUpTrials:
    """A made-up cell that works from the library value plus its table's offset on."""

    offsets = {}
    calls = []

    def __init__(self, context, constraint, folder):
        self.constraint = constraint
        self.session = SimpleNamespace(transients=0, operating_points=0, cached=0, cpu_seconds=0.0)

    def reference(self, constrained, related):
        MadeUpTrials.calls.append((self.constraint.key, "reference", None))
        return tuple(200 * PS + number * PS for number in range(len(self.constraint.sides)))

    def passes(self, skew, constrained, related, reference):
        MadeUpTrials.calls.append((self.constraint.key, "trial", reference))
        needed = library_value(self.constraint.key, constrained, related) + self.offsets.get(self.constraint.key, PS)
        return skew >= needed

    def close(self):
        pass


def pulse_value(pin, kind, slew):
    arc = next(arc for arc in RESULTS["arcs"] if arc["pin"] == pin and arc["timing_type"] == "min_pulse_width")
    table = next(table for table in arc["tables"] if table["name"] == kind)
    return measure.lookup1(table["index"][0], table["values"], slew)


def made_up_pulse(context, session, deck, cell, pin, kind, output, new, width, slew):
    return width >= pulse_value(pin, kind, slew) + PS


def power_table(pin, related, when, name):
    group = next(group for group in RESULTS["internal_power"]
                 if (group["pin"], group["related_pin"], group["when"]) == (pin, related, when))
    return next(table for table in group["tables"] if table["name"] == name)


def made_up_delay_point(context, deck, build, session, related_pin, slew, load, name):
    """Every arc from related_pin, copies too, at the library's energy; a copy's is far off, so it must not be read."""
    found = {}
    for arc in (arc for arc in SDFBBP_1.delay_arcs if arc.related_pin == related_pin):
        edges = {}
        for edge in arc.edges:
            if arc.copy:
                energy = 1e-12
            else:
                table = power_table(arc.pin, arc.related_pin, None, f"{edge}_power")
                energy = measure.lookup(table["index"][0], table["index"][1], table["values"], slew, load)
            edges[edge] = ({}, 200 * PS, 50 * PS, energy)
        found[arc] = edges
    return found


def made_up_passive_point(context, deck, session, pin, slew, name, states):
    found = {}
    for state in states:
        condition, = [condition for condition in SDFBBP_1.passive[pin] if state in passive_states(SDFBBP_1, pin, condition)]
        for edge in ("rise", "fall"):
            table = power_table(pin, None, condition_text(condition, SDFBBP_1), f"{edge}_power")
            found[(tuple(state.items()), edge)] = measure.lookup1(table["index"][0], table["values"], slew)
    return found


def made_up_currents(context, cell, states, folder):
    values = {entry["when"]: entry["value"] for entry in RESULTS["leakage"]}
    return [values[state_when(cell, state)] / context.vdd for state in states]


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* made-up header\n")
    environment = {"SIGNOFF_CORNER": CORNER, "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "bench"),
                   "SIGNOFF_NETLIST": str(kits.get_kit("ihp-sg13g2").netlist), "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TEMP": "25"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(unseen, "Trials", MadeUpTrials)
    monkeypatch.setattr(unseen, "pulse_passes", made_up_pulse)
    monkeypatch.setattr(unseen, "delay_point", made_up_delay_point)
    monkeypatch.setattr(unseen, "passive_point", made_up_passive_point)
    monkeypatch.setattr(unseen, "settled_currents", made_up_currents)
    monkeypatch.setattr(MadeUpTrials, "offsets", {})
    monkeypatch.setattr(MadeUpTrials, "calls", [])
    pending = tmp_path / "pending"
    pending.write_text("plan:targets   not built yet\n")
    return tmp_path, pending


def run_bench(capsys, folder, pending, *extra, library=None):
    library = library or write_library(folder)
    code = unseen.main(["--plan", str(ROOT / "plans" / "default.json"), "--cell", CELL,
                        "--lib", str(folder / "{corner}" / library.name), "--fixed", str(ROOT / "tests" / "cases" /
                                                                                          "unseen_fixed.json"),
                        "--pending", str(pending), *extra])
    assert code == 0
    return bench_figures(capsys.readouterr().out)


# UNSEEN BENCH

def test_every_table_read(bench, capsys):
    folder, pending = bench
    figures, _ = run_bench(capsys, folder, pending, "--pulses", PULSES)
    assert (figures["constraint_points"], figures["constraint_misses"]) == (54, 0)
    assert (figures["fixed_points"], figures["fixed_misses"]) == (0, 0)
    assert (figures["pulse_points"], figures["pulse_misses"]) == (12, 0)
    assert (figures["power_points"], figures["power_misses"]) == (44, 0)
    assert (figures["leakage_points"], figures["leakage_misses"]) == (80, 0)
    assert len(leakage_states(SDFBBP_1)) == 80
    for constraint in SDFBBP_1.constraints:
        for number in range(3):
            assert figures[f"{constraint.key}_{number}_works"] == 1
            assert figures[f"{constraint.key}_{number}_disturbed"] == 1
    assert figures["non_seq_setup_rising_SET_B_rise_2_library_ps"] == pytest.approx(
        library_value("non_seq_setup_rising_SET_B_rise", figures["non_seq_setup_rising_SET_B_rise_2_constrained_slew_ps"]
                      * PS, figures["non_seq_setup_rising_SET_B_rise_2_related_slew_ps"] * PS) / PS, abs=0.006)
    for pin, kind in (("CLK", "rise"), ("CLK", "fall"), ("RESET_B", "fall"), ("SET_B", "fall")):
        assert [figures[f"pulse_{pin}_{kind}_constraint_{number}_works"] for number in range(3)] == [1, 1, 1]


def test_references_by_outcome(bench, capsys):
    # edge tables take one long-skew delay per side block at each point, level and steady tables none
    folder, pending = bench
    run_bench(capsys, folder, pending)
    references = {key for key, kind, _ in MadeUpTrials.calls if kind == "reference"}
    assert references == EDGE_KEYS and len(EDGE_KEYS) == 14
    for key, kind, reference in MadeUpTrials.calls:
        if kind != "trial":
            continue
        constraint = next(item for item in SDFBBP_1.constraints if item.key == key)
        if key in EDGE_KEYS:
            assert len(reference) == len(constraint.sides)
        else:
            assert reference is None, key
    non_seq = [constraint for constraint in SDFBBP_1.constraints if constraint.outcome == "level"]
    assert [constraint.key for constraint in non_seq] == ["non_seq_setup_rising_SET_B_rise",
                                                          "non_seq_hold_rising_SET_B_rise"]
    assert all(len(constraint.sides) == 4 for constraint in non_seq)


@pytest.mark.parametrize("offset_ps, misses", [(7.99, 0), (8.01, 3), (-7.99, 0), (-8.01, 3)])
def test_non_seq_just_past_the_margin(bench, capsys, offset_ps, misses):
    folder, pending = bench
    MadeUpTrials.offsets = {"non_seq_hold_rising_SET_B_rise": offset_ps * PS}
    figures, _ = run_bench(capsys, folder, pending)
    assert figures["constraint_misses"] == misses
    errors = [value for name, value in figures.items() if name.endswith("_error_ps")]
    assert errors == ([pytest.approx(-offset_ps, abs=0.5)] * 3 if misses else [])
    assert all(name.startswith("non_seq_hold_rising_SET_B_rise_") for name in figures if name.endswith("_error_ps"))


def test_left_out_non_seq_table(bench, capsys):
    folder, pending = bench
    results = copy.deepcopy(RESULTS)
    results["arcs"] = [arc for arc in results["arcs"] if arc["timing_type"] != "non_seq_hold_rising"]
    library = write_library(folder, results)
    pending.write_text(f"miss:{CELL}/{CORNER}/non_seq_hold_rising_SET_B_rise   misses by 9 ps at its cap\n")
    figures, comments = run_bench(capsys, folder, pending, library=library)
    assert figures["constraint_points"] == 51
    assert "# non_seq_hold_rising_SET_B_rise: left out of the library, misses by 9 ps at its cap" in comments

    pending.write_text("")
    with pytest.raises(SystemExit, match="no rise_constraint of non_seq_hold_rising SET_B from RESET_B"):
        run_bench(capsys, folder, pending, library=library)


def test_library_with_a_copy_group_stops(bench, capsys):
    # the when SCE copies are never written, so a library that carries one is refused
    folder, pending = bench
    results = copy.deepcopy(RESULTS)
    group = copy.deepcopy(next(group for group in results["internal_power"]
                               if (group["pin"], group["related_pin"]) == ("Q", "CLK")))
    results["internal_power"].append({**group, "when": "SCE"})
    with pytest.raises(SystemExit, match="no fresh energy for Q rise_power SCE"):
        run_bench(capsys, folder, pending, library=write_library(folder, results))


def test_every_leakage_state_named_once():
    whens = [entry["when"] for entry in RESULTS["leakage"]]
    states = [unseen.state_of(SDFBBP_1, text) for text in whens]
    assert states == leakage_states(SDFBBP_1)
    with pytest.raises(SystemExit, match="names 2 states"):
        unseen.state_of(SDFBBP_1, "!CLK&!D&RESET_B&!SCD&!SCE&SET_B")


# SWEEP

def sweep_run(folder, pending, monkeypatch):
    monkeypatch.setattr(sweep, "Trials", MadeUpTrials)
    monkeypatch.setattr(sweep, "run_jobs", lambda jobs, limit: {name: job(*arguments) for name, job, arguments in jobs})
    out = folder / "sweep.md"
    code = sweep.main(["--plan", str(ROOT / "plans" / "default.json"), "--corner", CORNER,
                       "--lib", str(folder / "{corner}" / f"{CELL}.lib"), "--cells", CELL, "--out", str(out),
                       "--build", str(folder / "sweep"), "--pending", str(pending)])
    assert code == 0
    return out.read_text()


def test_sweep_reads_every_table(bench, capsys, monkeypatch):
    folder, pending = bench
    write_library(folder)
    MadeUpTrials.offsets = {"non_seq_hold_rising_SET_B_rise": 9 * PS, "non_seq_setup_rising_SET_B_rise": -3 * PS}
    text = sweep_run(folder, pending, monkeypatch)

    # one grid cell a table in the made-up library, so two points each
    assert "2 of 36 points miss by more than 8 ps." in text
    assert "comes from run case-sdfbbp" in text
    rows = [line.split("|")[1:-1] for line in text.splitlines() if line.startswith(f"| {CELL} |")]
    worst = {row[1].strip(): row for row in rows if len(row) == 8}
    assert sorted(worst) == sorted(constraint.key for constraint in SDFBBP_1.constraints)
    assert worst["non_seq_hold_rising_SET_B_rise"][7].strip() == "2 of 2"
    assert float(worst["non_seq_hold_rising_SET_B_rise"][4]) == pytest.approx(-9.0, abs=0.5)
    assert float(worst["non_seq_setup_rising_SET_B_rise"][4]) == pytest.approx(3.0, abs=0.5)
    references = {key for key, kind, _ in MadeUpTrials.calls if kind == "reference"}
    assert references == EDGE_KEYS
    assert all(reference is None for key, kind, reference in MadeUpTrials.calls
               if kind == "trial" and key not in EDGE_KEYS)
    printed = capsys.readouterr().out
    assert "2 of 36 points past 8 ps" in printed


def test_sweep_left_out_non_seq_table(bench, capsys, monkeypatch):
    folder, pending = bench
    results = copy.deepcopy(RESULTS)
    results["arcs"] = [arc for arc in results["arcs"] if arc["timing_type"] != "non_seq_setup_rising"]
    write_library(folder, results)
    pending.write_text(f"miss:{CELL}/{CORNER}/non_seq_setup_rising_SET_B_rise   misses by 5 ps at its cap\n")
    text = sweep_run(folder, pending, monkeypatch)
    assert "0 of 34 points miss by more than 8 ps." in text
    assert f"| {CELL} | non_seq_setup_rising_SET_B_rise | misses by 5 ps at its cap |" in text


def test_sweep_points_inside_each_grid_cell(tmp_path):
    tables = [table for table in read_tables(write_library(tmp_path), CELL)
              if table["timing_type"].startswith("non_seq")]
    assert len(tables) == 2
    for table in tables:
        points = sweep.probe_points(*table["index"])
        assert len(points) == 2 * (len(table["index"][0]) - 1) * (len(table["index"][1]) - 1)
        for _, _, constrained, related in points:
            assert table["index"][0][0] < constrained < table["index"][0][1]
            assert table["index"][1][0] < related < table["index"][1][1]
