import math

import numpy as np


class MeasureError(Exception):
    pass


EDGES = ("rise", "fall")


# INPUT CHECKS

def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, not {value}")
    return value


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


def _wave(wave, name="wave"):
    wave = np.asarray(wave)
    if np.iscomplexobj(wave):
        raise MeasureError(f"{name} is complex")
    try:
        wave = wave.astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if wave.ndim != 1 or wave.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array, shape is {wave.shape}")
    if not np.all(np.isfinite(wave)):
        raise MeasureError(f"{name} has NaN or infinite samples")
    return wave


def _trace(time, wave):
    time = _wave(time, "time")
    wave = _wave(wave)
    if time.shape != wave.shape:
        raise MeasureError(f"time has {time.size} samples, wave has {wave.size}")
    if time.size < 2:
        raise MeasureError("a trace needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    return time, wave


def _window(time, wave, start, stop=None):
    """Samples from start to stop, with interpolated end points."""
    start = _number(start, "start")
    stop = time[-1] if stop is None else _number(stop, "stop")
    if start < time[0] or start > time[-1] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the trace "
                           f"({time[0]:g} to {time[-1]:g} s)")
    if stop < start:
        raise MeasureError(f"window ends at {stop:g} s before it starts at {start:g} s")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return t, w


# CROSSINGS

def _crossings(t, w, level, edge):
    before, after = w[:-1], w[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    t0, t1 = t[hits], t[hits + 1]
    w0, w1 = w[hits], w[hits + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def crossing(time, wave, level, edge, start=0.0) -> float:
    time, wave = _trace(time, wave)
    level = _number(level, "level")
    t, w = _window(time, wave, start)
    found = _crossings(t, w, level, _edge(edge))
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} V after {t[0]:g} s")
    return float(found[0])


def last_crossing(time, wave, level, edge, before, start=0.0) -> float:
    time, wave = _trace(time, wave)
    level = _number(level, "level")
    t, w = _window(time, wave, start, before)
    found = _crossings(t, w, level, _edge(edge))
    if found.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} V between {t[0]:g} and {t[-1]:g} s")
    return float(found[-1])


# TIMING

def transition(time, wave, vdd, lower_pct, upper_pct, edge, start=0.0, derate=1.0) -> float:
    vdd = _positive(vdd, "vdd")
    derate = _positive(derate, "derate")
    lower_pct = _number(lower_pct, "lower_pct")
    upper_pct = _number(upper_pct, "upper_pct")
    if not 0 <= lower_pct < upper_pct <= 100:
        raise MeasureError(f"slew thresholds {lower_pct}% and {upper_pct}% are out of order")
    lower = vdd * lower_pct / 100
    upper = vdd * upper_pct / 100

    if _edge(edge) == "rise":
        end = crossing(time, wave, upper, "rise", start)
        begin = last_crossing(time, wave, lower, "rise", end, start)
    else:
        end = crossing(time, wave, lower, "fall", start)
        begin = last_crossing(time, wave, upper, "fall", end, start)
    return (end - begin) / derate


def delay(time, in_wave, out_wave, vdd, in_edge, out_edge, in_pct=50, out_pct=50,
          start=0.0) -> float:
    vdd = _positive(vdd, "vdd")
    t_in = crossing(time, in_wave, vdd * _number(in_pct, "in_pct") / 100, in_edge, start)
    t_out = crossing(time, out_wave, vdd * _number(out_pct, "out_pct") / 100, out_edge, t_in)
    return t_out - t_in


# LEVEL CHECKS

def _tolerance(vdd, pct):
    vdd = _positive(vdd, "vdd")
    pct = _number(pct, "pct")
    if pct < 0:
        raise MeasureError(f"pct must not be negative, not {pct}")
    return vdd * pct / 100


def final_value_ok(wave, expected_rail_volts, vdd, pct=10) -> bool:
    wave = _wave(wave)
    rail = _number(expected_rail_volts, "expected_rail_volts")
    return bool(abs(wave[-1] - rail) <= _tolerance(vdd, pct))


def stays_near(time, wave, rail, vdd, start, pct=10) -> bool:
    time, wave = _trace(time, wave)
    rail = _number(rail, "rail")
    _, w = _window(time, wave, start)
    return bool(np.all(np.abs(w - rail) <= _tolerance(vdd, pct)))


def no_reversal(time, wave, edge, level, vdd, start, pct=10) -> bool:
    """No retreat past pct of VDD once the wave has crossed level after start."""
    return no_retreat(time, wave, edge, vdd, crossing(time, wave, level, edge, start), pct=pct)


def no_retreat(time, wave, edge, vdd, start, stop=None, pct=10) -> bool:
    """True when a wave moving towards edge never falls back from its furthest point by more than pct of VDD."""
    limit = _tolerance(vdd, pct)
    time, wave = _trace(time, wave)
    _, w = _window(time, wave, start, stop)
    if edge == "rise":
        retreat = np.maximum.accumulate(w) - w
    else:
        retreat = w - np.minimum.accumulate(w)
    return bool(np.all(retreat <= limit))


# SUPPLY CHARGE

def charge(time, current, start, stop) -> float:
    time, current = _trace(time, current)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"charge window ends at {stop:g} s, not after its start at {start:g} s")
    t, i = _window(time, current, start, stop)
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


SETTLED_SPAN = 1e-9  # the supply current is judged over this much trace before each end of a window
SETTLED_ENERGY = 0.1e-15  # a twentieth of the 2 fJ floor of the internal power bound
# The end currents are read this long before each end of a window. A window ends where the next
# input edge of the deck starts, and the deck gives that time to 9 digits (1 fs near 100 ns),
# so the edge can start a hair before the end: read at the end itself, the current of a fast
# input edge (50 uA) came into the reading (16.5 nA on sg13g2_dfrbp_1's D deck at 120 ns).
SETTLED_GUARD = 10e-12


def current_spread(time, supply_current, at):
    """Spread of the supply current over the SETTLED_SPAN that ends SETTLED_GUARD before at.

    Raises where the trace does not reach that far before at, because then nothing shows
    that the supply has settled.
    """
    time, supply_current = _trace(time, supply_current)
    at = _number(at, "at")
    if at - SETTLED_GUARD - SETTLED_SPAN < time[0]:
        raise MeasureError(f"the trace starts at {time[0]:g} s, less than {SETTLED_GUARD + SETTLED_SPAN:g} s "
                           f"before {at:g} s")
    _, span = _window(time, supply_current, at - SETTLED_GUARD - SETTLED_SPAN, at - SETTLED_GUARD)
    return float(np.max(span) - np.min(span))


def settled_limit(vdd, start, stop):
    """Largest spread at either end of a window: it moves the leakage term by at most SETTLED_ENERGY."""
    return SETTLED_ENERGY / (vdd * (stop - start))


def event_energy(time, supply_current, vdd, start, stop, load=0.0, output=None) -> float:
    """Internal energy of one event, the definition used for every power table.

    The energy drawn from the supply over [start, stop], less the leakage over the window and
    less what the supply gave the load where the output rises: C*VDD times the output's rise
    over the window, which is C*V^2 once the output has settled. The leakage current is the
    mean of the supply currents read SETTLED_GUARD before the window's two ends. Over the
    SETTLED_SPAN that ends there the current may move by no more than settled_limit, or the
    event raises. ngspice gives
    a source's current into its positive node, so the supply delivers -i. output is the
    output's voltage at start and at stop.
    """
    vdd, load = _number(vdd, "vdd"), _number(load, "load")
    if vdd <= 0 or load < 0:
        raise MeasureError(f"vdd {vdd:g} V and load {load:g} F must be positive")
    drawn = -vdd * charge(time, supply_current, start, stop)
    time, supply_current = _trace(time, supply_current)
    limit = settled_limit(vdd, start, stop)
    for end, at in (("starts", start), ("ends", stop)):
        spread = current_spread(time, supply_current, at)
        if spread > limit:
            raise MeasureError(f"the energy window {end} at {at:.4g} s before the supply settles: its current "
                               f"moves {spread * 1e9:.3g} nA over the {SETTLED_SPAN * 1e9:g} ns before, "
                               f"more than {limit * 1e9:.3g} nA")
    leakage = -(np.interp(start - SETTLED_GUARD, time, supply_current)
                + np.interp(stop - SETTLED_GUARD, time, supply_current)) / 2
    load_energy = 0.0
    if output is not None:
        load_energy = load * vdd * max(0.0, _number(output[1], "output at stop") - _number(output[0], "output at start"))
    return float(drawn - vdd * leakage * (stop - start) - load_energy)


# TABLE LOOKUP

def _index(index, name):
    index = _wave(index, name)
    if index.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if np.any(np.diff(index) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return index


def _interval(index, x):
    """Grid interval holding x, or the edge interval when x is outside."""
    lower = int(np.clip(np.searchsorted(index, x, side="right") - 1, 0, index.size - 2))
    fraction = (x - index[lower]) / (index[lower + 1] - index[lower])
    return lower, fraction


def lookup1(index, values, x) -> float:
    index = _index(index, "index")
    values = _wave(values, "values")
    if values.shape != index.shape:
        raise MeasureError(f"table has {values.size} values for {index.size} index points")
    i, dx = _interval(index, _number(x, "x"))
    return float((1 - dx) * values[i] + dx * values[i + 1])


def lookup(index_1, index_2, values, x, y) -> float:
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("table values are not numeric") from None
    if table.shape != (index_1.size, index_2.size):
        raise MeasureError(f"table shape {table.shape} does not match the index lengths "
                           f"({index_1.size}, {index_2.size})")
    if not np.all(np.isfinite(table)):
        raise MeasureError("table has NaN or infinite values")

    i, dx = _interval(index_1, _number(x, "x"))
    j, dy = _interval(index_2, _number(y, "y"))
    return float((1 - dx) * (1 - dy) * table[i, j]
                 + dx * (1 - dy) * table[i + 1, j]
                 + dx * dy * table[i + 1, j + 1]
                 + (1 - dx) * dy * table[i, j + 1])


# WORST CASE

def _pick(candidates, choose, word):
    if not candidates:
        raise MeasureError(f"no candidates for the {word} case")
    values = {key: _number(value, f"candidate {key!r}") for key, value in candidates.items()}
    key = choose(values, key=values.get)
    return key, values[key]


def slowest(candidates: dict):
    return _pick(candidates, max, "slowest")


def fastest(candidates: dict):
    return _pick(candidates, min, "fastest")
