import copy

import numpy as np
import pytest

from plovt import stimuli
from plovt.cells import DFRBP_1, DLLRQ_1
from plovt.characterise import (DELAY_HALF_BOUND, ENERGY_HALF_BOUND, LATE, Context, Trials, measure_arc,
                                 missing_timing, search_record, table_misses)
from plovt.refine import Probe
from plovt.deck import Stimulus
from plovt.measure import MeasureError

PS = 1e-12
NS = 1e-9
VDD = 1.2


# SLOWEST SIDE STATE

CLEAR = DFRBP_1.delay_arcs[2]
THRESHOLDS = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
              "slew_lower": 20.0, "slew_upper": 80.0, "derate": 1.0}


def context(tmp_path):
    return Context(cell=DFRBP_1.name, corner="typ_1p20V_25C", kit="ihp-sg13g2", process="typ", vdd=VDD,
                   temp=25.0, thresholds=THRESHOLDS, delay_slews=(0.01 * NS,), delay_loads=(1e-15,),
                   constraint_slews=(0.01 * NS,), pulse_slews=(0.01 * NS,),
                   fast=0.0125 * NS,
                   trial_load=1e-15, folder=str(tmp_path), cache=None)


def clear_sequence(states):
    """RESET_B falls at 1 ns and 3 ns with a 100 ps ramp, crossing 50% at 1.05 ns and 3.05 ns."""
    stimulus = Stimulus(DFRBP_1.inputs, {"RESET_B": 1})
    events = []
    for start, state in zip((1.0 * NS, 3.0 * NS), states):
        stimulus.edge("RESET_B", start + 50 * PS, 100 * PS, 0)
        stimulus.edge("RESET_B", start + 1.01 * NS, 20 * PS, 1)
        events.append(stimuli.Event(f"clock{state[0]}_data{state[1]}", "RESET_B", "fall", start, state))
    return stimuli.Sequence(stimulus, 5 * NS, events, 5 * PS)


def clear_vectors(delays, ramps, q_before_second=VDD, charges=(30e-15, 30e-15)):
    """Q falls centred delay after each RESET_B crossing and is loaded again in between.

    The supply gives a 100 pA leakage and a 100 ps triangle of the given charge after each
    RESET_B crossing.
    """
    time = np.arange(5001) * PS
    reset_b = np.interp(time, np.array([0, 1000, 1100, 2000, 2020, 3000, 3100, 4000, 4020]) * PS,
                        [VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD])
    points, levels = [0.0], [VDD]
    for crossing, delay, ramp in zip((1050 * PS, 3050 * PS), delays, ramps):
        centre = crossing + delay
        points += [centre - ramp / 2, centre + ramp / 2]
        levels += [levels[-1], 0.0]
        if crossing < 2 * NS:
            points += [2500 * PS, 2520 * PS]
            levels += [0.0, q_before_second]
    q = np.interp(time, points, levels)
    supply = np.full_like(time, -100e-12)
    for crossing, amount in zip((1050 * PS, 3050 * PS), charges):
        peak = 2 * amount / (100 * PS)
        supply -= np.interp(time, [crossing, crossing + 50 * PS, crossing + 100 * PS], [0.0, peak, 0.0],
                            left=0.0, right=0.0)
    return {"time": time, "v(reset_b)": reset_b, "v(q_xq)": q, "i(vvdd_xq)": supply}


@pytest.mark.parametrize("slow_first", [True, False])
def test_measure_arc_keeps_slowest_state(tmp_path, slow_first):
    states = ((0, 1), (1, 0))
    delays, ramps = (70 * PS, 40 * PS), (80 * PS, 50 * PS)
    if not slow_first:
        delays, ramps = delays[::-1], ramps[::-1]
    slow = 0 if slow_first else 1

    charges = (50e-15, 20e-15) if slow_first else (20e-15, 50e-15)
    vectors = clear_vectors(delays, ramps, charges=charges)
    found = measure_arc(context(tmp_path), DFRBP_1, CLEAR, clear_sequence(states), vectors, 1e-15)

    assert set(found) == {"fall"}
    state, delay, slew, energy = found["fall"]
    assert state == states[slow]
    assert delay == pytest.approx(70 * PS, rel=1e-6)
    assert slew == pytest.approx(0.6 * 80 * PS, rel=1e-6)
    # a falling output charges no load, so the energy is the pulse alone: 50 fC at 1.2 V
    assert energy == pytest.approx(VDD * 50e-15, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "nan"])
def test_measure_arc_bad_supply_current_raises(tmp_path, damage):
    vectors = clear_vectors((70 * PS, 40 * PS), (80 * PS, 50 * PS))
    if damage == "missing":
        del vectors["i(vvdd_xq)"]
    else:
        vectors["i(vvdd_xq)"][1500] = np.nan
    with pytest.raises((MeasureError, KeyError)):
        measure_arc(context(tmp_path), DFRBP_1, CLEAR, clear_sequence(((0, 1), (1, 0))), vectors, 1e-15)


def test_measure_arc_missing_edge_raises(tmp_path):
    vectors = clear_vectors((40 * PS, 70 * PS), (50 * PS, 80 * PS))
    vectors["v(q_xq)"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(MeasureError):
        measure_arc(context(tmp_path), DFRBP_1, CLEAR, clear_sequence(((0, 1), (1, 0))), vectors, 1e-15)


def test_measure_arc_state_without_edge_raises(tmp_path):
    vectors = clear_vectors((40 * PS, 70 * PS), (50 * PS, 80 * PS), q_before_second=0.0)
    with pytest.raises(MeasureError):
        measure_arc(context(tmp_path), DFRBP_1, CLEAR, clear_sequence(((0, 1), (1, 0))), vectors, 1e-15)


@pytest.mark.parametrize("slow_first", [True, False])
def test_measure_arc_takes_each_figure_at_its_greatest(tmp_path, slow_first):
    # the slower state has the faster edge and the smaller charge, so no state gives all three
    states = ((0, 1), (1, 0))
    delays, ramps, charges = (70 * PS, 40 * PS), (50 * PS, 80 * PS), (20e-15, 50e-15)
    if not slow_first:
        delays, ramps, charges = delays[::-1], ramps[::-1], charges[::-1]
    slow = 0 if slow_first else 1

    vectors = clear_vectors(delays, ramps, charges=charges)
    state, delay, slew, energy = measure_arc(context(tmp_path), DFRBP_1, CLEAR, clear_sequence(states), vectors,
                                             1e-15)["fall"]
    assert state == states[slow]
    assert delay == pytest.approx(70 * PS, rel=1e-6)
    assert slew == pytest.approx(0.6 * 80 * PS, rel=1e-6)
    assert energy == pytest.approx(VDD * 50e-15, rel=1e-3)


# LATCH CLEAR AND PRESET

LATCH_CLEAR, LATCH_PRESET = (arc for arc in DLLRQ_1.delay_arcs if arc.related_pin == "RESET_B")


def latch_clear_sequence():
    """RESET_B falls and rises with the latch open and D high, crossing 50% at 1.05 ns and 3.05 ns."""
    stimulus = Stimulus(DLLRQ_1.inputs, {"GATE_N": 0, "D": 1, "RESET_B": 1})
    stimulus.edge("RESET_B", 1.05 * NS, 100 * PS, 0)
    stimulus.edge("RESET_B", 3.05 * NS, 100 * PS, 1)
    events = [stimuli.Event("gate_n0_data1", "RESET_B", "fall", 1.0 * NS, (0, 1)),
              stimuli.Event("gate_n0_data1_release", "RESET_B", "rise", 3.0 * NS, (0, 1))]
    return stimuli.Sequence(stimulus, 5 * NS, events, 5 * PS)


def latch_clear_vectors(fall_delay, rise_delay):
    """Q falls fall_delay after the first crossing and rises rise_delay after the second, or stays low for None."""
    time = np.arange(5001) * PS
    reset_b = np.interp(time, np.array([0, 1000, 1100, 3000, 3100]) * PS, [VDD, VDD, 0, 0, VDD])
    points, levels = [0.0, 1050 * PS + fall_delay - 20 * PS, 1050 * PS + fall_delay + 20 * PS], [VDD, VDD, 0.0]
    if rise_delay is not None:
        points += [3050 * PS + rise_delay - 25 * PS, 3050 * PS + rise_delay + 25 * PS]
        levels += [0.0, VDD]
    q = np.interp(time, points, levels)
    supply = np.full_like(time, -100e-12)
    for crossing in (1050 * PS, 3050 * PS):
        supply -= np.interp(time, [crossing, crossing + 50 * PS, crossing + 100 * PS], [0.0, 0.6e-3, 0.0],
                            left=0.0, right=0.0)
    return {"time": time, "v(reset_b)": reset_b, "v(q_xq)": q, "i(vvdd_xq)": supply}


def test_latch_clear_and_preset_take_their_own_edge(tmp_path):
    sequence, vectors = latch_clear_sequence(), latch_clear_vectors(60 * PS, 80 * PS)
    clear = measure_arc(context(tmp_path), DLLRQ_1, LATCH_CLEAR, sequence, vectors, 1e-15)
    preset = measure_arc(context(tmp_path), DLLRQ_1, LATCH_PRESET, sequence, vectors, 1e-15)

    assert (LATCH_CLEAR.timing_type, LATCH_PRESET.timing_type) == ("clear", "preset")
    assert set(clear) == {"fall"} and set(preset) == {"rise"}
    assert clear["fall"][0] == preset["rise"][0] == (0, 1)
    assert clear["fall"][1] == pytest.approx(60 * PS, rel=1e-6)
    assert preset["rise"][1] == pytest.approx(80 * PS, rel=1e-6)
    assert preset["rise"][2] == pytest.approx(0.6 * 50 * PS, rel=1e-6)


def test_preset_without_rise_raises(tmp_path):
    sequence, vectors = latch_clear_sequence(), latch_clear_vectors(60 * PS, None)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure_arc(context(tmp_path), DLLRQ_1, LATCH_PRESET, sequence, vectors, 1e-15)

    # the clear arc skips the release, so its own edge is still measured
    clear = measure_arc(context(tmp_path), DLLRQ_1, LATCH_CLEAR, sequence, vectors, 1e-15)
    assert clear["fall"][1] == pytest.approx(60 * PS, rel=1e-6)


# TRANSPARENT RECOVERY OUTCOME ON A DRAWN TRACE

RECOVERY = next(item for item in DLLRQ_1.constraints if item.key == "recovery_rising_RESET_B_rise")
REFERENCE = 80 * PS


class DrawnTrials(Trials):
    """Trials whose Q is drawn: it rises to final, crossing 50% delay after RESET_B crosses 50%."""

    def __init__(self, context, constraint, delay, final):
        self.context, self.cell, self.constraint = context, DLLRQ_1, constraint
        self.load = context.trial_load
        self.instances = stimuli.trial_instances(constraint)
        self.delay, self.final = delay, final

    def simulate(self, skew, constrained_slew, related_slew):
        sequence = self.sequence(skew, constrained_slew, related_slew)
        time = np.arange(0.0, sequence.tstop, PS)
        vectors = {"time": time}
        for pin in DLLRQ_1.inputs:
            points, levels = [0.0], [sequence.stimulus.initial[pin] * VDD]
            for t50, ramp, level in sequence.stimulus.events[pin]:
                points += [t50 - ramp / 2, t50 + ramp / 2]
                levels += [levels[-1], level * VDD]
            vectors[f"v({pin.lower()})"] = np.interp(time, points, levels)
        release = sequence.stimulus.events["RESET_B"][0][0]
        start = release + self.delay - 0.5 * VDD / self.final * 40 * PS
        vectors["v(q_xq)"] = np.interp(time, [start, start + 40 * PS], [0.0, self.final])
        return sequence, vectors


@pytest.mark.parametrize("share, passed", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_recovery_late_limit(tmp_path, share, passed):
    trials = DrawnTrials(context(tmp_path), RECOVERY, share * LATE * REFERENCE, VDD)
    assert trials.constraint.outcome == "transparent"
    outcome, delay = trials.outcome(300 * PS, 0.01 * NS, 0.01 * NS, REFERENCE)
    assert outcome is passed
    assert delay == pytest.approx(share * LATE * REFERENCE, rel=1e-6)


@pytest.mark.parametrize("final, passed", [(0.9 * VDD + 1e-3, True), (0.9 * VDD - 1e-3, False)])
def test_recovery_final_value_limit(tmp_path, final, passed):
    trials = DrawnTrials(context(tmp_path), RECOVERY, REFERENCE, final)
    assert trials.outcome(300 * PS, 0.01 * NS, 0.01 * NS, REFERENCE)[0] is passed


# RUN RECORD OF A SEARCHED TABLE

def test_search_record_mean_trials():
    output = {"points": [{"trials": 3}, {"trials": 9}, {"trials": 4}],
              "probes": {"transients": 7, "held": [[1e-10, 2e-10]], "lines": [{"axis": 0}]}}
    record = search_record(output)
    assert record["points"] == 3
    assert record["mean_trials_per_point"] == pytest.approx(16 / 3, abs=0.005)
    assert record["probe_transients"] == 7
    assert record["probes_without_line"] == [[1e-10, 2e-10]]


class VectorProbe:
    def __init__(self, vectors):
        self.vectors = vectors


@pytest.mark.parametrize("order", [0, 1])
def test_table_misses_names_each_table_alone(order):
    # at the first probe a delay is 3 ps off at 100 ps (1.2 half bounds) and an energy 0.5 fJ off at
    # 20 fJ (0.5); at the second the energy is 3 fJ off (3 half bounds) and the delay 0.9 ps (0.36)
    keys = [("Q", "clear", "", "cell_fall"), ("Q", "clear", "", "fall_power")]
    first = ([100e-12, 20e-15], [103e-12, 20.5e-15])
    second = ([100e-12, 20e-15], [100.9e-12, 23e-15])
    if order:
        keys = keys[::-1]
        first = tuple(pair[::-1] for pair in first)
        second = tuple(pair[::-1] for pair in second)
    bounds = [ENERGY_HALF_BOUND if key[3].endswith("_power") else DELAY_HALF_BOUND for key in keys]
    probe = VectorProbe({(1.0, 2.0): tuple(np.array(part) for part in first),
                         (3.0, 4.0): tuple(np.array(part) for part in second),
                         (5.0, 6.0): (np.array([1.0, 1.0]), np.array([9.0, 9.0]))})
    record = [Probe((1.0, 2.0), None, False), Probe((3.0, 4.0), None, False),
              Probe((5.0, 6.0), None, False, (0, 5.0))]  # the last added a line, so it is not judged
    found = table_misses(keys, bounds, probe, record)
    delay, energy = ("Q", "clear", "", "cell_fall"), ("Q", "clear", "", "fall_power")
    assert set(found) == {delay, energy}
    assert found[delay][0] == (1.0, 2.0) and found[delay][1] == pytest.approx(103e-12)
    assert found[energy][0] == (3.0, 4.0) and found[energy][1] == pytest.approx(23e-15)


def test_table_misses_just_inside_half_the_bound():
    keys = [("Q", "clear", "", "cell_fall")]
    probe = VectorProbe({(1.0, 2.0): (np.array([100e-12]), np.array([102.49e-12]))})
    assert table_misses(keys, [DELAY_HALF_BOUND], probe, [Probe((1.0, 2.0), None, False)]) == {}
    probe = VectorProbe({(1.0, 2.0): (np.array([100e-12]), np.array([102.51e-12]))})
    assert list(table_misses(keys, [DELAY_HALF_BOUND], probe, [Probe((1.0, 2.0), None, False)])) == keys


class FakeSession:
    transients, operating_points, cached, cpu_seconds = 5, 0, 0, 1.0


# CELLS KEPT OUT OF THE LIBRARY

@pytest.fixture(scope="module")
def scan_results():
    from plovt.cells import SDFBBP_1
    from plovt.plan import largest_results, load_plan

    plan = load_plan("plans/default.json")
    caps = {"constraint_slew": 0, "pulse_slew": 0, "delay_slew": 0, "delay_load": 0}
    return SDFBBP_1, largest_results(SDFBBP_1, plan.header("typ_1p20V_25C"), caps, "plovt characterise")


def without(results, keep):
    found = copy.deepcopy(results)
    for arc in found["arcs"]:
        arc["tables"] = [table for table in arc["tables"] if keep(arc, table)]
    found["arcs"] = [arc for arc in found["arcs"] if arc["tables"]]
    return found


def test_whole_results_miss_nothing(scan_results):
    cell, results = scan_results
    assert missing_timing(cell, results) == []


@pytest.mark.parametrize("pin, related, timing_type, when, name, text", [
    ("Q", "CLK", "rising_edge", "SCE", "rise_transition", "Q from CLK rising_edge when SCE rise_transition"),
    ("Q", "CLK", "rising_edge", None, "cell_fall", "Q from CLK rising_edge cell_fall"),
    ("Q_N", "SET_B", "clear", None, "cell_fall", "Q_N from SET_B clear cell_fall"),
    ("SCE", "CLK", "hold_rising", None, "fall_constraint", "SCE from CLK hold_rising fall_constraint"),
    ("SET_B", "RESET_B", "non_seq_setup_rising", None, "rise_constraint",
     "SET_B from RESET_B non_seq_setup_rising rise_constraint"),
    ("SET_B", "SET_B", "min_pulse_width", None, "fall_constraint", "SET_B from SET_B min_pulse_width fall_constraint"),
])
def test_one_missing_timing_table_is_named(scan_results, pin, related, timing_type, when, name, text):
    cell, results = scan_results
    dropped = without(results, lambda arc, table: (arc["pin"], arc["related_pin"], arc["timing_type"],
                                                   arc.get("when"), table["name"]) != (pin, related, timing_type,
                                                                                        when, name))
    assert missing_timing(cell, dropped) == [text]


def test_missing_power_keeps_the_cell(scan_results):
    cell, results = scan_results
    found = copy.deepcopy(results)
    found["internal_power"] = found["internal_power"][1:]
    assert missing_timing(cell, found) == []


def test_garbled_results_raise(scan_results):
    cell, results = scan_results
    found = copy.deepcopy(results)
    del found["arcs"][0]["tables"][0]["name"]
    with pytest.raises(KeyError):
        missing_timing(cell, found)
