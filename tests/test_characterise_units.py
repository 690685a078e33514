import copy
import dataclasses

import numpy as np
import pytest

from plovt import characterise, stimuli
from plovt.cells import DFRBP_1, DLLRQ_1, SDFBBP_1, passive_states
from plovt.characterise import (DELAY_HALF_BOUND, ENERGY_HALF_BOUND, LATE, Context, Ledger, Trials, measure_arc,
                                 missing_timing, run_passive_refinement, search_record, settle)
from plovt.deck import Stimulus
from plovt.measure import MeasureError
from plovt.refine import table_misses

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
    """RESET_B falls at 1 ns and 3 ns with a 100 ps ramp, crossing 50% at 1.05 ns and 3.05 ns.

    Each release comes 1.5 ns after the fall, so the supply is flat over the last nanosecond of
    each energy window.
    """
    stimulus = Stimulus(DFRBP_1.inputs, {"RESET_B": 1})
    events = []
    for start, state in zip((1.0 * NS, 3.0 * NS), states):
        stimulus.edge("RESET_B", start + 50 * PS, 100 * PS, 0)
        stimulus.edge("RESET_B", start + 1.51 * NS, 20 * PS, 1)
        events.append(stimuli.Event(f"clock{state[0]}_data{state[1]}", "RESET_B", "fall", start, state))
    return stimuli.Sequence(stimulus, 5 * NS, events, 5 * PS)


def clear_vectors(delays, ramps, q_before_second=VDD, charges=(30e-15, 30e-15)):
    """Q falls centred delay after each RESET_B crossing and is loaded again in between.

    The supply gives a 100 pA leakage and a 100 ps triangle of the given charge after each
    RESET_B crossing.
    """
    time = np.arange(-100, 5001) * PS  # from -0.1 ns: the first window needs 1 ns and the 10 ps guard before it
    reset_b = np.interp(time, np.array([0, 1000, 1100, 2500, 2520, 3000, 3100, 4500, 4520]) * PS,
                        [VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD])
    points, levels = [0.0], [VDD]
    for crossing, delay, ramp in zip((1050 * PS, 3050 * PS), delays, ramps):
        centre = crossing + delay
        points += [centre - ramp / 2, centre + ramp / 2]
        levels += [levels[-1], 0.0]
        if crossing < 2 * NS:
            points += [2600 * PS, 2620 * PS]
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
    time = np.arange(-100, 5001) * PS  # from -0.1 ns: the first window needs 1 ns and the 10 ps guard before it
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

def summary(held=(), missing=()):
    return {"probes": 9, "midpoints": 6, "held": list(held), "held_misses": [0.2] * len(held),
            "lines": [{"axis": 0, "position": 2e-10}], "requests": [], "inserted": [1, 0], "missing": list(missing)}


def test_search_record_mean_trials():
    output = {"points": [{"trials": 3}, {"trials": 9}, {"trials": 4}], "probe_transients": 7,
              "refinement": summary(held=[[1e-10, 2e-10]])}
    record = search_record(output)
    assert record["points"] == 3
    assert record["mean_trials_per_point"] == pytest.approx(16 / 3, abs=0.005)
    assert record["probe_transients"] == 7
    assert record["probes"] == 9 and record["midpoints"] == 6
    assert record["probes_without_line"] == 1
    assert record["lines"] == [{"axis": 0, "position": 2e-10}]
    assert "largest_probe_miss_without_line" not in record


def test_search_record_of_a_measured_grid():
    entry = {"point": [1.0, 2.0], "misses": [1.3], "at_caps": True, "line": None, "centre": [1.3],
             "midpoints": [[0.1], [0.2]], "predicted": [1.0], "measured": [2.0]}
    output = {"refinement": summary(held=[[1.0, 1.0]], missing=[entry]), "keys": [], "copies": {"Q": {"share": 0.1}}}
    record = search_record(output)
    assert record["probe_transients"] == 9  # one transient a probe
    assert record["largest_probe_miss_without_line"] == 0.2
    assert record["missing"] == [{"point": [1.0, 2.0], "misses": [1.3], "at_caps": True}]
    assert record["copies"] == {"Q": {"share": 0.1}}


def test_search_record_without_its_refinement_fails():
    with pytest.raises(KeyError):
        search_record({"points": [{"trials": 3}]})


# TABLES LEFT OUT

JOB = "sg13g2_dfrbp_1/typ_1p20V_25C/refine_delay_RESET_B"
DELAY, ENERGY = ("Q", "clear", "", "cell_fall"), ("Q", "clear", "", "fall_power")
SLEW = ("Q", "clear", "", "fall_transition")  # holds throughout, so the grid stays


def entry(point, misses, centre=None, midpoints=None, predicted=None, measured=None, at_caps=True, line=None):
    """One cell that still misses, as the refinement records it."""
    count = len(misses)
    return {"point": list(point), "misses": list(misses), "at_caps": at_caps, "line": line,
            "centre": list(misses if centre is None else centre),
            "midpoints": midpoints if midpoints is not None else [[0.0] * count, [0.0] * count],
            "predicted": predicted, "measured": measured}


def measured_output(keys, missing):
    return {"axes": [[1.0, 3.0], [2.0, 6.0]], "keys": [list(key) for key in keys], "values": [[[0.0]]],
            "refinement": {"missing": missing}}


def vector_entry(point, keys, measured, predicted, **kwargs):
    bounds = [ENERGY_HALF_BOUND if key[3].endswith("_power") else DELAY_HALF_BOUND for key in keys]
    misses = table_misses(bounds)(np.array(measured), np.array(predicted)).tolist()
    return entry(point, misses, predicted=list(predicted), measured=list(measured), **kwargs)


@pytest.mark.parametrize("order", [0, 1])
def test_each_table_is_named_at_its_worst_cell(order):
    # at the first cell a delay is 3 ps off at 100 ps (1.2 half bounds) and an energy 0.5 fJ off at
    # 20 fJ (0.5); at the second the energy is 3 fJ off (3 half bounds) and the delay 0.9 ps (0.36)
    keys = [DELAY, ENERGY, SLEW]
    first = ([100e-12, 20e-15, 50e-12], [103e-12, 20.5e-15, 50e-12])
    second = ([100e-12, 20e-15, 50e-12], [100.9e-12, 23e-15, 50e-12])
    if order:
        keys = keys[::-1]
        first = tuple(vector[::-1] for vector in first)
        second = tuple(vector[::-1] for vector in second)
    missing = [vector_entry((1.0, 2.0), keys, *first), vector_entry((3.0, 4.0), keys, *second)]
    output = measured_output(keys, missing[::-1] if order else missing)
    settle(JOB, output, Ledger())
    reasons = {tuple(key): reason for key, reason in output["left_out_tables"]}
    assert set(reasons) == {DELAY, ENERGY}
    assert reasons[DELAY].startswith("Q clear cell_fall at (1, 2) gives 1.03e-10 against 1e-10 measured (+3.0%)")
    assert reasons[ENERGY].startswith("Q clear fall_power at (3, 4) gives 2.3e-14 against 2e-14 measured (+15.0%)")
    assert all(reason.endswith("past half the bound with every axis at its cap") for reason in reasons.values())


@pytest.mark.parametrize("predicted, named", [(102.49e-12, False), (102.51e-12, True)])
def test_table_just_past_half_the_bound_is_left_out(predicted, named):
    keys = [DELAY, ENERGY, SLEW]
    missing = [vector_entry((1.0, 2.0), keys, [100e-12, 20e-15, 50e-12], [predicted, 23e-15, 50e-12])]
    output = measured_output(keys, missing)
    settle(JOB, output, Ledger())
    assert [tuple(key) for key, _ in output["left_out_tables"]] == ([DELAY, ENERGY] if named else [ENERGY])


def test_only_the_tables_that_miss_are_left_out():
    keys = [DELAY, SLEW, ENERGY]
    missing = [entry((1.0, 2.0), [1.5, 0.2, 1.0], predicted=[1.0] * 3, measured=[2.0] * 3),
               entry((3.0, 4.0), [0.3, 1.0001, 0.1], predicted=[1.0] * 3, measured=[2.0] * 3)]
    output = measured_output(keys, missing)
    settle(JOB, output, Ledger())
    assert [tuple(key) for key, _ in output["left_out_tables"]] == keys[:2]
    assert output["left_out_tables"][1][1].startswith("Q clear fall_transition at (3, 4) gives")
    assert "left_out" not in output and output["axes"] is not None


def test_every_table_missing_leaves_the_grid_out():
    missing = [entry((1.0, 2.0), [1.5, 1.2], predicted=[1.0, 1.0], measured=[2.0, 2.0])]
    output = measured_output([DELAY, ENERGY], missing)
    settle(JOB, output, Ledger())
    assert output["left_out"].startswith("sg13g2_dfrbp_1 delay_RESET_B: every table misses; Q clear cell_fall at")
    assert output["axes"] is None and output["values"] is None
    assert "left_out_tables" not in output


def test_nothing_missing_leaves_the_output_alone():
    output = measured_output([DELAY, ENERGY], [])
    settle(JOB, output, Ledger())
    assert output == measured_output([DELAY, ENERGY], [])


def test_midpoints_give_the_reason_where_they_add_up_past_the_centre():
    missing = [entry((1.0, 2.0), [1.3, 0.0], centre=[0.4, 0.0], midpoints=[[0.7, 0.0], [0.6, 0.0]],
                     predicted=[1.0, 1.0], measured=[1.0, 1.0])]
    output = measured_output([DELAY, ENERGY], missing)
    settle(JOB, output, Ledger())
    (key, reason), = output["left_out_tables"]
    assert reason == ("Q clear cell_fall: the axis midpoints of the cell centred at (1, 2) miss by 35.0% and "
                      "30.0% of the bound, together past half of it with every axis at its cap")


def test_bytes_reason_names_the_refused_line():
    ledger = Ledger()
    ledger.refused[(JOB, 1, 4.0)] = {"bytes": 480, "left": 37}
    missing = [entry((1.0, 4.0), [1.5, 0.2], at_caps=False, line=[1, 4.0], predicted=[1.0, 1.0],
                     measured=[2.0, 2.0])]
    output = measured_output([DELAY, ENERGY], missing)
    settle(JOB, output, ledger)
    (key, reason), = output["left_out_tables"]
    assert reason.endswith("past half the bound when the cell's bytes ran out (its line needs 480 bytes, "
                           "37 are left)")


def test_cell_neither_at_its_caps_nor_refused_fails():
    ledger = Ledger()
    ledger.refused[(JOB, 0, 4.0)] = {"bytes": 480, "left": 37}  # another line than the cell's
    missing = [entry((1.0, 4.0), [1.5, 0.2], at_caps=False, line=[1, 4.0], predicted=[1.0, 1.0],
                     measured=[2.0, 2.0])]
    with pytest.raises(RuntimeError, match="neither at its caps nor refused"):
        settle(JOB, measured_output([DELAY, ENERGY], missing), ledger)


SETUP = "sg13g2_dfrbp_1/typ_1p20V_25C/setup_rising_D_rise"
PULSE = "sg13g2_dfrbp_1/typ_1p20V_25C/pulse_CLK_rise_constraint"


@pytest.mark.parametrize("order", [0, 1])
def test_searched_table_is_left_out_at_its_worst_cell(order):
    # the second cell misses more, so its figures name the table whichever cell comes first
    ps = 1e-12
    missing = [entry((1e-10, 2e-10), [1.5], predicted=[20 * ps], measured=[26 * ps]),
               entry((3e-10, 4e-10), [2.5], predicted=[30 * ps], measured=[40 * ps])]
    output = {"table": {"name": "rise_constraint"}, "points": [], "refinement": {"missing": missing[::-1] if order
                                                                               else missing}}
    settle(SETUP, output, Ledger())
    assert output["table"] is None
    assert output["left_out"] == ("sg13g2_dfrbp_1 setup_rising_D_rise: at (3e-10, 4e-10) the table gives 30.0 ps "
                                  "and the cell needs 40.0 ps, past half the bound with every axis at its cap")


def test_searched_table_whose_centre_held_names_its_midpoints():
    missing = [entry((1e-10, 2e-10), [1.25], centre=[0.0], midpoints=[[0.5], [0.75]], predicted=[20e-12])]
    output = {"table": {}, "points": [], "refinement": {"missing": missing}}
    settle(SETUP, output, Ledger())
    assert output["left_out"] == ("sg13g2_dfrbp_1 setup_rising_D_rise: the axis midpoints of the cell centred at "
                                  "(1e-10, 2e-10) miss by 2.0 and 3.0 ps, together past half the bound with every "
                                  "axis at its cap")


def test_pulse_table_loses_its_arc_for_bytes():
    ledger = Ledger()
    ledger.refused[(PULSE, 0, 5e-10)] = {"bytes": 12, "left": 3}
    missing = [entry((5e-10,), [1.4], midpoints=[], at_caps=False, line=[0, 5e-10], predicted=[50e-12],
                     measured=[55.6e-12])]
    output = {"arc": {"pin": "CLK"}, "points": [], "refinement": {"missing": missing}}
    settle(PULSE, output, ledger)
    assert output["arc"] is None
    assert output["left_out"] == ("sg13g2_dfrbp_1 pulse_CLK_rise_constraint: at (5e-10) the table gives 50.0 ps and "
                                  "the cell needs 55.6 ps, past half the bound when the cell's bytes ran out "
                                  "(its line needs 12 bytes, 3 are left)")


# PASSIVE CONDITIONS THE CENSUS LEFT OUT

SET_STATES = [passive_states(SDFBBP_1, "SET_B", condition)[0] for condition in SDFBBP_1.passive["SET_B"]]
PASSIVE_SLEWS = (0.02 * NS, 0.5 * NS, 1.3 * NS)
FJ = 1e-15


def set_energy(state_number, slew, bent):
    """10 fJ plus 5 fJ a nanosecond of slew, and 6 fJ more in the middle of the first interval where bent."""
    low, high = PASSIVE_SLEWS[:2]
    bend = np.sin(np.pi * (slew - low) / (high - low)) if bent and low < slew < high else 0.0
    return (10 + 2 * state_number + 5 * slew / NS + 6 * bend) * FJ


def refined_set(monkeypatch, tmp_path, bent, left_out, lines=2):
    """run_passive_refinement of SET_B over made-up energies; bent and left_out are numbers of the two conditions."""
    def point(context, deck, session, pin, slew, name, states=None):
        return {(tuple(state.items()), edge): set_energy(number, slew, number in bent)
                for number, state in enumerate(states) for edge in ("rise", "fall")}

    monkeypatch.setattr(characterise, "passive_point", point)
    monkeypatch.setattr(characterise, "passive_deck", lambda context, pin, states=None: None)
    made_up = dataclasses.replace(context(tmp_path), cell=SDFBBP_1.name, delay_slews=PASSIVE_SLEWS,
                                  refine=(("delay_slew", lines),))
    measured = {(tuple(state.items()), edge, i): set_energy(number, slew, number in bent)
                for number, state in enumerate(SET_STATES) for edge in ("rise", "fall")
                for i, slew in enumerate(PASSIVE_SLEWS)}
    census = [{"when": f"condition {number}", **({"left_out": "made-up spread"} if number in left_out else {})}
              for number in range(2)]
    passive = {"measured": measured, "states": SET_STATES, "census": census}
    return run_passive_refinement(made_up, "SET_B", passive)


@pytest.mark.parametrize("dropped", [0, 1])
def test_condition_left_out_by_the_census_asks_for_no_line(monkeypatch, tmp_path, dropped):
    # the bend is 6 half bounds of the 1 fJ floor
    output = refined_set(monkeypatch, tmp_path, {dropped}, {dropped})
    assert output["unjudged"] == 2
    assert output["refinement"]["requests"] == [] and output["refinement"]["missing"] == []
    assert output["axes"] == [list(PASSIVE_SLEWS)]


@pytest.mark.parametrize("dropped", [0, 1])
def test_condition_kept_by_the_census_asks_for_its_line(monkeypatch, tmp_path, dropped):
    output = refined_set(monkeypatch, tmp_path, {1 - dropped}, {dropped})
    assert output["unjudged"] == 2
    (request,) = output["refinement"]["requests"]
    assert (request["axis"], request["position"]) == (0, sum(PASSIVE_SLEWS[:2]) / 2)
    assert request["miss"] == pytest.approx(6.0)


def test_census_that_left_nothing_out_judges_every_condition(monkeypatch, tmp_path):
    output = refined_set(monkeypatch, tmp_path, {0}, set())
    assert output["unjudged"] == 0
    assert len(output["refinement"]["requests"]) == 1


@pytest.mark.parametrize("dropped", [0, 1])
def test_grid_whose_kept_condition_misses_at_its_cap_is_left_out_whole(monkeypatch, tmp_path, dropped):
    output = refined_set(monkeypatch, tmp_path, {0, 1}, {dropped}, lines=0)
    settle(f"{SDFBBP_1.name}/typ_1p20V_25C/refine_passive_SET_B", output, Ledger())
    assert output["left_out"].startswith("sg13g2_sdfbbp_1 passive_SET_B: every table misses; ")
    assert output["left_out"].count("with every axis at its cap") == 2
    assert output["axes"] is None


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


@pytest.mark.parametrize("misses", [[0.3, 0.7], [0.7, 0.3]])
def test_search_record_keeps_the_largest_held_miss(misses):
    refinement = dict(summary(held=[[1.0, 1.0], [2.0, 2.0]]), held_misses=misses)
    record = search_record({"refinement": refinement, "keys": []})
    assert record["probes_without_line"] == 2
    assert record["largest_probe_miss_without_line"] == 0.7


def test_search_record_with_no_held_probe():
    record = search_record({"refinement": summary(), "keys": []})
    assert record["probes_without_line"] == 0 and record["largest_probe_miss_without_line"] == 0.0
