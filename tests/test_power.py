from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from plovt import measure
from plovt.cells import DLHQ_1
from plovt.characterise import delay_deck, delay_point, make_context, measure_arc
from plovt.deck import supply
from plovt.measure import MeasureError
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
VDD = 1.2
FF = 1e-15


# SYNTHETIC TRACES

LEAKAGE = 2e-9  # A
CHARGE = 30e-15  # C in the triangle
LOAD = 50 * FF
START, STOP = 1.2e-9, 4e-9
END = 5e-9


def triangle_trace(leakage=LEAKAGE):
    """Supply current as ngspice writes it, negative while the supply delivers."""
    time = np.linspace(0, END, 5001)
    peak = 2 * CHARGE / 1e-9
    pulse = np.interp(time, [1.5e-9, 2e-9, 2.5e-9], [0, peak, 0])
    return time, -(leakage + pulse)


def test_triangle_gives_its_charge():
    time, current = triangle_trace()
    assert measure.event_energy(time, current, VDD, START, STOP) == pytest.approx(VDD * CHARGE, rel=1e-9, abs=0)


# The leakage drifts by 4 nA over the trace, 0.8 nA over each settled span.
@pytest.mark.parametrize("ends", [(1e-9, 5e-9), (5e-9, 1e-9)])
def test_leakage_mean_of_ends(ends):
    time = np.linspace(0, END, 5001)
    leakage = np.interp(time, [0, END], ends)
    time, current = triangle_trace(leakage)
    inside = (time >= START) & (time <= STOP)
    drawn = VDD * (CHARGE + np.trapezoid(leakage[inside], time[inside]))
    guard = measure.SETTLED_GUARD
    mean = (np.interp(START - guard, time, leakage) + np.interp(STOP - guard, time, leakage)) / 2
    expected = drawn - VDD * mean * (STOP - START)
    assert measure.event_energy(time, current, VDD, START, STOP) == pytest.approx(expected, rel=1e-9, abs=0)


# SETTLED ENDS

def stepped_trace(at, step):
    """The triangle's trace with the supply current moving by step over the half nanosecond that ends
    SETTLED_GUARD before at, where the end current is read."""
    time, current = triangle_trace()
    read = at - measure.SETTLED_GUARD
    return time, current - np.interp(time, [read - 0.5e-9, read], [0, step])


LIMIT = measure.settled_limit(VDD, START, STOP)


def test_settled_limit_by_hand():
    # 0.1 fJ over 1.2 V and a 2.8 ns window
    assert LIMIT == pytest.approx(0.1e-15 / (1.2 * 2.8e-9), rel=1e-12)
    assert measure.settled_limit(VDD, START, START + 5.6e-9) == pytest.approx(LIMIT / 2, rel=1e-12)


@pytest.mark.parametrize("at", [START, STOP])
@pytest.mark.parametrize("step", [-0.99 * LIMIT, 0.99 * LIMIT])
def test_end_settled_just_inside_the_limit(at, step):
    time, current = stepped_trace(at, step)
    assert measure.current_spread(time, current, at) == pytest.approx(abs(step), rel=1e-6)
    measure.event_energy(time, current, VDD, START, STOP)


@pytest.mark.parametrize("at, end", [(START, "starts"), (STOP, "ends")])
@pytest.mark.parametrize("step", [-1.01 * LIMIT, 1.01 * LIMIT])
def test_end_unsettled_just_past_the_limit(at, end, step):
    time, current = stepped_trace(at, step)
    with pytest.raises(MeasureError, match=f"window {end} at"):
        measure.event_energy(time, current, VDD, START, STOP)


# The next input edge of a deck starts where a window ends, at a time the deck gives to 9 digits,
# so it can start a femtosecond before the end. Its current (50 uA here) must not come into the
# end current, nor the starting edge's into the start current.
NEXT_EDGE = 50e-6
HAIR = 1e-15


def edge_trace(at):
    """The triangle's trace, fine enough to resolve the hair, with a fast edge from at - HAIR on."""
    coarse = np.linspace(0, END, 5001)
    time = np.unique(np.concatenate((coarse, [at - HAIR, at - HAIR + 0.2e-12])))
    _, current = triangle_trace()
    current = np.interp(time, coarse, current)
    current = current - NEXT_EDGE * (time > at - HAIR) * (time < at + 20e-12)
    return time, current


def test_next_edge_a_hair_before_the_end_stays_out_of_the_leakage():
    time, current = edge_trace(STOP)
    assert measure.current_spread(time, current, STOP) < LIMIT / 100
    # the edge's charge inside the window is 50 uA x 1 fs, 5e-20 C of the triangle's 3e-14 C
    assert measure.event_energy(time, current, VDD, START, STOP) == pytest.approx(VDD * CHARGE, rel=1e-5)


def test_read_at_the_end_itself_the_edge_would_pass_the_limit():
    # the same trace read at the end: the reading that stopped the unseen benches before the guard
    time, current = edge_trace(STOP)
    assert abs(np.interp(STOP, time, current) - np.interp(STOP - 1e-9, time, current)) > LIMIT


def test_starting_edge_a_hair_before_the_start_stays_out_of_the_leakage():
    time, current = edge_trace(START)
    assert measure.current_spread(time, current, START) < LIMIT / 100
    measure.event_energy(time, current, VDD, START, STOP)


def test_guard_by_hand():
    # 10 ps, four decades above the 1 fs step of a 9-digit time near 100 ns
    assert measure.SETTLED_GUARD == pytest.approx(10e-12)
    assert float(f"{120.0736912345e-9:.9g}") == pytest.approx(120.0736912345e-9, abs=1e-15)


def test_a_tail_still_falling_at_the_end_raises():
    # a load still charging at the window's end: 1 uA falling with a 1 ns time constant
    time, current = triangle_trace()
    current = current - 1e-6 * np.exp(-(time - 2.5e-9) / 1e-9) * (time > 2.5e-9)
    with pytest.raises(MeasureError, match="window ends at"):
        measure.event_energy(time, current, VDD, START, STOP)


def test_a_start_without_a_settled_span_before_it_raises():
    time, current = triangle_trace()
    with pytest.raises(MeasureError, match="less than"):
        measure.event_energy(time, current, VDD, 0.9e-9, STOP)


@pytest.mark.parametrize("output, load_energy", [
    ((0.0, VDD), LOAD * VDD ** 2),
    ((VDD, 0.0), 0.0),
    ((0.0, 0.9 * VDD), 0.9 * LOAD * VDD ** 2),
    ((0.1 * VDD, VDD), 0.9 * LOAD * VDD ** 2),
    ((VDD, VDD), 0.0),
])
def test_load_energy(output, load_energy):
    time, current = triangle_trace()
    energy = measure.event_energy(time, current, VDD, START, STOP, LOAD, output)
    assert energy == pytest.approx(VDD * CHARGE - load_energy, rel=1e-9, abs=0)


def test_load_ignored_without_output():
    time, current = triangle_trace()
    assert measure.event_energy(time, current, VDD, START, STOP, LOAD) == pytest.approx(VDD * CHARGE, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop", [(-1e-12, STOP), (START, END + 1e-12), (END + 1e-9, END + 2e-9),
                                         (STOP, START)])
def test_window_outside_trace(start, stop):
    time, current = triangle_trace()
    with pytest.raises(MeasureError):
        measure.event_energy(time, current, VDD, start, stop)


def test_nan_current():
    time, current = triangle_trace()
    current[2500] = np.nan
    with pytest.raises(MeasureError):
        measure.event_energy(time, current, VDD, START, STOP)


@pytest.mark.parametrize("output", [(None, VDD), (0.0, "high"), (0.0, np.nan)])
def test_garbled_output(output):
    time, current = triangle_trace()
    with pytest.raises(MeasureError):
        measure.event_energy(time, current, VDD, START, STOP, LOAD, output)


@pytest.mark.parametrize("vdd, load", [(np.nan, LOAD), (VDD, np.nan)])
def test_nan_vdd_or_load(vdd, load):
    time, current = triangle_trace()
    with pytest.raises(MeasureError):
        measure.event_energy(time, current, vdd, START, STOP, load, (0.0, VDD))


# D TO Q AT ONE SLEW AND SEVERAL LOADS

LIGHT, HEAVY, LARGEST = 1 * FF, 101 * FF, 300 * FF
CURRENT = f"i(v{supply('XQ')})"
OUTPUT = "v(q_xq)"


@dataclass
class Point:
    load: float
    found: dict  # edge: (state, delay, slew, energy)
    sequence: object
    vectors: dict


@pytest.fixture(scope="module")
def data_to_q(tmp_path_factory):
    folder = tmp_path_factory.mktemp("data_to_q")
    context = make_context(load_plan(PLAN), DLHQ_1.name, CORNER, folder, None)
    assert context.delay_loads[-1] == pytest.approx(LARGEST, rel=1e-9, abs=0)
    deck, build = delay_deck(context, "D")
    arc = next(arc for arc in DLHQ_1.delay_arcs if arc.related_pin == "D")
    slew = context.delay_slews[0]
    points = {}
    with Session(folder / "session", deck, Cache(None)) as session:
        for load in (LIGHT, HEAVY, LARGEST):
            name = f"load_{round(load / FF)}"
            found = delay_point(context, deck, build, session, "D", slew, load, name)
            # without a cache the raw file stays in the session folder under the point's name
            vectors = read_vectors(session.folder / f"{name}.raw", ["time"] + deck.vectors())
            points[load] = Point(load, found[arc], build(DLHQ_1, context.ramp(slew), load, context.fast), vectors)
    return context, arc, points


def event(point, edge):
    return next(item for item in point.sequence.events if item.edge == edge)


def supply_energy(context, point, edge):
    window = event(point, edge)
    current = point.vectors[CURRENT]
    return -context.vdd * measure.charge(point.vectors["time"], current, window.start, window.stop)


def load_energy(context, point, edge):
    window = event(point, edge)
    output = point.vectors[OUTPUT]
    ends = np.interp([window.start, window.stop], point.vectors["time"], output)
    return point.load * context.vdd * max(0.0, ends[1] - ends[0])


def test_supply_shows_load_energy(data_to_q):
    context, _, points = data_to_q
    difference = supply_energy(context, points[HEAVY], "rise") - supply_energy(context, points[LIGHT], "rise")
    expected = (HEAVY - LIGHT) * context.vdd ** 2
    assert expected == pytest.approx(144 * FF, rel=1e-9, abs=0)
    assert difference == pytest.approx(expected, rel=0.05, abs=0)


def test_rise_energy_similar_at_both_loads(data_to_q):
    _, _, points = data_to_q
    light, heavy = points[LIGHT].found["rise"][3], points[HEAVY].found["rise"][3]
    assert light > 0 and heavy > 0
    assert max(light, heavy) <= 1.3 * min(light, heavy), f"{light / FF:.2f} fJ and {heavy / FF:.2f} fJ"


# A rise value taken from the falling event would lack the 144 fJ that the load draws.
def test_rise_value_from_rising_event(data_to_q):
    context, _, points = data_to_q
    point = points[HEAVY]
    drawn = point.found["rise"][3] + point.load * context.vdd ** 2
    assert drawn == pytest.approx(supply_energy(context, point, "rise"), rel=0.05, abs=0)
    assert supply_energy(context, point, "fall") < 144 * FF / 4


def test_fall_draws_no_load_energy(data_to_q):
    context, _, points = data_to_q
    assert points[HEAVY].found["fall"][3] < 144 * FF / 4
    growth = supply_energy(context, points[HEAVY], "fall") - supply_energy(context, points[LIGHT], "fall")
    assert abs(growth) < 0.05 * 144 * FF


def test_measure_arc_edges(data_to_q):
    context, arc, points = data_to_q
    point = points[HEAVY]
    found = measure_arc(context, DLHQ_1, arc, point.sequence, point.vectors, point.load)
    assert found == point.found

    time, current, output = point.vectors["time"], point.vectors[CURRENT], point.vectors[OUTPUT]
    for edge in ("rise", "fall"):
        window = event(point, edge)
        ends = tuple(np.interp([window.start, window.stop], time, output))
        expected = measure.event_energy(time, current, context.vdd, window.start, window.stop, point.load, ends)
        assert found[edge][3] == expected
    assert abs(found["rise"][3] - found["fall"][3]) > 0.1 * found["fall"][3]


# LEAKAGE TERM

def leakage_term(context, point, edge):
    return supply_energy(context, point, edge) - load_energy(context, point, edge) - point.found[edge][3]


# The cell leaks about 0.3 nW, under 0.01 fJ over a window of 11 ns, so 1% of the event leaves ample room.
@pytest.mark.parametrize("load", [LIGHT, HEAVY])
def test_leakage_term_small(data_to_q, load):
    context, _, points = data_to_q
    for edge in ("rise", "fall"):
        energy = points[load].found[edge][3]
        term = leakage_term(context, points[load], edge)
        assert abs(term) <= 0.01 * abs(energy), f"{edge}: {term / FF:.3f} fJ of {energy / FF:.3f} fJ"


def test_leakage_term_small_at_largest_load(data_to_q):
    context, _, points = data_to_q
    for edge in ("rise", "fall"):
        energy = points[LARGEST].found[edge][3]
        term = leakage_term(context, points[LARGEST], edge)
        assert abs(term) <= 0.01 * abs(energy), f"{edge}: {term / FF:.3f} fJ of {energy / FF:.3f} fJ"
