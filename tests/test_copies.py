import dataclasses

import numpy as np
import pytest

from plovt import stimuli
from plovt.cells import SDFBBP_1
from plovt.characterise import (Ledger, arc_key, copy_differences, copy_pairs, delay_arcs, measure_arc,
                                measured_refinement, missing_timing, settle)
from plovt.deck import Stimulus
from plovt.refine import Grid
from made_up_waves import CORNER, NS, PLAN, PS, VDD, piecewise, synthetic_context

FJ = 1e-15
COPY_Q, PLAIN_Q, COPY_Q_N, PLAIN_Q_N = SDFBBP_1.delay_arcs[:4]
NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
KEYS = sorted(arc_key(arc, name) for arc in (COPY_Q, PLAIN_Q, COPY_Q_N, PLAIN_Q_N) for name in NAMES)
BASE = {"cell": 100 * PS, "transition": 50 * PS, "power": 20 * FJ}


def base_value(name):
    return next(value for part, value in BASE.items() if part in name)


def vector_with(changes):
    """A vector over KEYS with every copy equal to its arc, but for the {key: value} changes."""
    return np.array([changes.get(key, base_value(key[3])) for key in KEYS])


def copy_key(name, pin="Q"):
    return (pin, "rising_edge", "SCE", name)


# PAIRS

def test_every_copy_pairs_with_its_unconditional_arc():
    pairs = copy_pairs(SDFBBP_1, KEYS)
    assert len(pairs) == 12
    assert all(copied[:3] == (copied[0], "rising_edge", "SCE") and base == (copied[0], "rising_edge", "", copied[3])
               for copied, base in pairs)
    assert {copied for copied, _ in pairs} == {key for key in KEYS if key[2] == "SCE"}


def test_copy_without_an_unconditional_arc_fails():
    cell = dataclasses.replace(SDFBBP_1, delay_arcs=tuple(arc for arc in SDFBBP_1.delay_arcs if arc != PLAIN_Q))
    with pytest.raises(RuntimeError, match="Q from CLK when SCE: 0 unconditional arcs to copy"):
        copy_pairs(cell, KEYS)


def test_copy_whose_arc_was_not_measured_fails():
    keys = [key for key in KEYS if key != ("Q", "rising_edge", "", "cell_fall")]
    with pytest.raises(ValueError):
        copy_differences(SDFBBP_1, keys, {(1e-10, 1e-15): np.ones(len(keys))})


# QUARTER OF THE BOUND

@pytest.mark.parametrize("name, base, bound", [
    ("cell_rise", 100 * PS, 5 * PS),  # 5% of 100 ps
    ("fall_transition", 20 * PS, 2 * PS),  # the 2 ps floor
    ("rise_power", 100 * FJ, 8 * FJ),  # 8% of 100 fJ
    ("fall_power", 20 * FJ, 2 * FJ),  # the 2 fJ floor
])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share", [0.249, 0.251])
def test_copy_just_past_a_quarter_of_the_bound_stops_the_run(name, base, bound, sign, share):
    point = (1e-10, 2e-15)
    vector = vector_with({("Q", "rising_edge", "", name): base, copy_key(name): base + sign * share * bound})
    if share > 0.25:
        with pytest.raises(RuntimeError, match=rf"sg13g2_sdfbbp_1 Q rising_edge SCE {name} differs from its "
                                               rf"unconditional arc by 25\.1% of the table's bound at \(1e-10, 2e-15\)"):
            copy_differences(SDFBBP_1, KEYS, {point: vector})
        return
    found = copy_differences(SDFBBP_1, KEYS, {point: vector})
    assert found[f"Q rising_edge SCE {name}"] == {"share": pytest.approx(0.249, abs=1e-4), "at": list(point)}
    assert len(found) == 12
    assert all(figures["share"] == 0.0 for other, figures in found.items() if other != f"Q rising_edge SCE {name}")


@pytest.mark.parametrize("order", [0, 1])
def test_copy_keeps_the_point_where_it_differs_most(order):
    # 0.1 and 0.2 of the 5 ps bound of a 100 ps delay
    points = {(1e-10, 1e-15): vector_with({copy_key("cell_rise", "Q_N"): 100.5 * PS}),
              (3e-10, 5e-15): vector_with({copy_key("cell_rise", "Q_N"): 99.0 * PS})}
    if order:
        points = dict(reversed(points.items()))
    found = copy_differences(SDFBBP_1, KEYS, points)
    assert found["Q_N rising_edge SCE cell_rise"] == {"share": pytest.approx(0.2), "at": [3e-10, 5e-15]}


# NEVER JUDGED, NEVER WRITTEN

def bent(x, y):
    """Every table straight, but the copied Q cell_rise bends by 20 ps in the first slew interval."""
    vector = vector_with({}) * (1 + x / NS + y / (100 * FJ))
    if 1e-11 < x < 2e-10:
        vector[KEYS.index(copy_key("cell_rise"))] += 20 * PS * np.sin(np.pi * (x - 1e-11) / 1.9e-10)
    return vector


def test_copy_asks_for_no_line():
    slews, loads = [1e-11, 2e-10, 5e-10], [1e-15, 2e-14, 6e-14]
    grid = Grid([slews, loads], {(x, y): bent(x, y) for x in slews for y in loads})
    bounds = [(0.04, FJ) if key[3].endswith("_power") else (0.025, PS) for key in KEYS]
    judged = [key[2] != "SCE" for key in KEYS]
    refinement = measured_refinement(grid, bounds, lambda point: bent(*point), (2, 2), "CLK grid", judged)
    refinement.probe()
    assert refinement.requests() == []
    unjudged = measured_refinement(Grid([slews, loads], dict(grid.values)), bounds, lambda point: bent(*point),
                                   (2, 2), "CLK grid")
    unjudged.probe()
    assert [axis for axis, _, _ in unjudged.requests()] == [0]


def test_copy_is_never_written():
    slews, loads = [1e-11, 2e-10], [1e-15, 2e-14]
    values = [[bent(x, y).tolist() for y in loads] for x in slews]
    refined = {"axes": [slews, loads], "keys": KEYS, "values": values}
    arcs, groups = delay_arcs(synthetic_context(SDFBBP_1.name), "CLK", refined)
    assert [(arc["pin"], arc["when"]) for arc in arcs] == [("Q", None), ("Q_N", None)]
    assert [(group["pin"], group["when"]) for group in groups] == [("Q", None), ("Q_N", None)]
    position = KEYS.index(("Q", "rising_edge", "", "cell_rise"))
    assert arcs[0]["tables"][0]["values"] == [[row[position] for row in line] for line in values]


def test_copy_is_not_missing_from_the_results():
    from plovt.plan import largest_results, load_plan

    caps = {"constraint_slew": 0, "pulse_slew": 0, "delay_slew": 0, "delay_load": 0}
    results = largest_results(SDFBBP_1, load_plan(PLAN).header(CORNER), caps, "plovt characterise")
    assert all(arc.get("when") is None for arc in results["arcs"] if arc["related_pin"] == "CLK")
    assert missing_timing(SDFBBP_1, results) == []


# LEFT OUT WHOLE

GRID_KEYS = [("Q", "rising_edge", "", "cell_rise"), ("Q", "rising_edge", "", "rise_transition"),
             copy_key("cell_rise"), copy_key("rise_transition")]


@pytest.mark.parametrize("misses, whole", [([1.5, 1.2, 0.0, 0.0], True), ([1.5, 0.4, 0.0, 0.0], False),
                                           ([0.4, 1.5, 0.0, 0.0], False)])
@pytest.mark.parametrize("counted", [True, False])  # as the delay refinement records it, or by the copies alone
def test_grid_is_left_out_whole_when_every_table_but_the_copies_misses(misses, whole, counted):
    entry = {"point": [1e-10, 1e-14], "misses": misses, "at_caps": True, "line": None, "centre": misses,
             "midpoints": [[0.0] * 4, [0.0] * 4], "predicted": [1e-10] * 4, "measured": [1.1e-10] * 4}
    output = {"axes": [[1e-11, 2e-10], [1e-15, 2e-14]], "keys": [list(key) for key in GRID_KEYS], "values": [],
              "refinement": {"missing": [entry]},
              "copies": {"Q rising_edge SCE cell_rise": {"share": 0.1, "at": [1e-10, 1e-14]},
                         "Q rising_edge SCE rise_transition": {"share": 0.0, "at": [1e-10, 1e-14]}}}
    if counted:
        output["unjudged"] = 2
    settle(f"{SDFBBP_1.name}/{CORNER}/refine_delay_CLK", output, Ledger())
    if whole:
        assert output["left_out"].startswith("sg13g2_sdfbbp_1 delay_CLK: every table misses; ")
        assert output["axes"] is None
        return
    assert "left_out" not in output
    assert [tuple(key) for key, _ in output["left_out_tables"]] == [GRID_KEYS[misses.index(1.5)]]


# SLOWEST SIDE STATE

STATES = {
    "data": (("CLK", 0), ("D", 1), ("RESET_B", 1), ("SCD", 0), ("SCE", 0), ("SET_B", 1), ("Q", 0)),
    "scan": (("CLK", 0), ("D", 0), ("RESET_B", 1), ("SCD", 1), ("SCE", 1), ("SET_B", 1), ("Q", 0)),
}
DELAYS = {"data": 70 * PS, "scan": 40 * PS}
RAMPS = {"data": 50 * PS, "scan": 80 * PS}  # the faster state has the slower edge
CHARGES = {"data": 20 * FJ, "scan": 50 * FJ}  # and draws more


def clock_sequence(order):
    """CLK rises at 1 ns and 3 ns with a 100 ps ramp, crossing 50% at 1.05 ns and 3.05 ns, and falls 1.5 ns later."""
    stimulus = Stimulus(SDFBBP_1.inputs, {"RESET_B": 1, "SET_B": 1})
    events = []
    for start, state in zip((1.0 * NS, 3.0 * NS), order):
        stimulus.edge("CLK", start + 50 * PS, 100 * PS, 1)
        stimulus.edge("CLK", start + 1.51 * NS, 20 * PS, 0)
        events.append(stimuli.Event(state, "CLK", "rise", start, STATES[state]))
    return stimuli.Sequence(stimulus, 5 * NS, events, 5 * PS)


def clock_vectors(order):
    """Q rises each state's delay after each CLK crossing, and is loaded low again in between."""
    time = np.arange(-100, 5001) * PS  # from -0.1 ns: the first window needs 1 ns and the 10 ps guard before it
    clock = piecewise(time, (0, 0), (1000, 0), (1100, VDD), (2500, VDD), (2520, 0), (3000, 0), (3100, VDD),
                      (4500, VDD), (4520, 0), (5000, 0))
    corners = [(0, 0.0)]
    supply = np.full_like(time, -100e-12)
    for crossing, state in zip((1050, 3050), order):
        centre, half = crossing + DELAYS[state] / PS, RAMPS[state] / PS / 2
        corners += [(centre - half, 0.0), (centre + half, VDD)]
        if crossing < 2000:
            corners += [(2600, VDD), (2620, 0.0)]
        peak = 2 * CHARGES[state] / (100 * PS)
        supply -= np.interp(time, np.array([crossing, crossing + 50, crossing + 100]) * PS, [0.0, peak, 0.0],
                            left=0.0, right=0.0)
    return {"time": time, "v(clk)": clock, "v(q_xq)": piecewise(time, *corners, (5000, VDD)),
            "i(vvdd_xq)": supply}


@pytest.mark.parametrize("order", [("data", "scan"), ("scan", "data")])
def test_unequal_side_states_give_the_same_arc_in_either_order(order):
    # the rise alone, so that two events measure the whole arc
    plain, copied = (dataclasses.replace(arc, edges=("rise",)) for arc in (PLAIN_Q, COPY_Q))
    context = synthetic_context(SDFBBP_1.name)
    sequence, vectors = clock_sequence(order), clock_vectors(order)
    state, delay, slew, energy = measure_arc(context, SDFBBP_1, plain, sequence, vectors, 1e-15)["rise"]
    assert state == STATES["data"]
    assert delay == pytest.approx(70 * PS, rel=1e-6)
    assert slew == pytest.approx(0.6 * 80 * PS, rel=1e-6)
    load_energy = 1e-15 * VDD * VDD
    assert energy == pytest.approx(VDD * 50 * FJ - load_energy, rel=1e-3)

    # the copy sees the scan state alone, so it is never slower than its arc
    state, delay, slew, energy = measure_arc(context, SDFBBP_1, copied, sequence, vectors, 1e-15)["rise"]
    assert state == STATES["scan"]
    assert delay == pytest.approx(40 * PS, rel=1e-6)
    assert slew == pytest.approx(0.6 * 80 * PS, rel=1e-6)
