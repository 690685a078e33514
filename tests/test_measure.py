import math

import numpy as np
import pytest

from plovt.measure import (MeasureError, charge, crossing, delay, fastest, final_value_ok,
                           last_crossing, lookup, lookup1, no_reversal, slowest, stays_near,
                           transition)

NS = 1e-9
VDD = 1.2


# CROSSINGS

def test_crossing_between_samples():
    time = [0, 1, 2, 3]
    wave = [0, 0.8, 0.8, 0]
    assert crossing(time, wave, 0.3, "rise") == pytest.approx(0.375)
    assert crossing(time, wave, 0.3, "fall") == pytest.approx(2.625)


def test_crossing_after_start():
    time = [0, 1, 2, 3, 4]
    wave = [0, 1, 0, 1, 1]
    assert crossing(time, wave, 0.5, "rise") == pytest.approx(0.5)
    assert crossing(time, wave, 0.5, "rise", start=1.0) == pytest.approx(2.5)

    # already above the level at start, so the first edge does not count
    assert crossing(time, wave, 0.5, "rise", start=0.6) == pytest.approx(2.5)
    assert crossing(time, wave, 0.5, "rise", start=0.4) == pytest.approx(0.5)


def test_crossing_missing():
    time = [0, 1, 2]
    wave = [0, 0.5, 1.0]
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.5, "fall")
    with pytest.raises(MeasureError):
        crossing(time, wave, 1.1, "rise")
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.5, "rise", start=1.5)


def test_crossing_bad_input():
    with pytest.raises(MeasureError):
        crossing([0, 1, 2], [0, np.nan, 1], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing([0, 2, 1], [0, 1, 1], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossing([0, 1, 2], [0, 1, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        crossing([0, 1, 2], [0, 1, 1], 0.5, "rise", start=3)


def test_last_crossing():
    time = [0, 1, 2, 3, 4]
    wave = [0, 1, 0, 1, 1]
    assert last_crossing(time, wave, 0.5, "rise", before=3.0) == pytest.approx(2.5)
    assert last_crossing(time, wave, 0.5, "rise", before=2.0) == pytest.approx(0.5)
    assert last_crossing(time, wave, 0.5, "fall", before=4.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        last_crossing(time, wave, 0.5, "rise", before=3.0, start=2.8)


# TIMING

def test_transition_rise_and_fall():
    time = np.array([0, 1, 2, 3, 5, 6]) * NS
    wave = [0, 0, VDD, VDD, 0, 0]
    assert transition(time, wave, VDD, 20, 80, "rise") == pytest.approx(0.6 * NS)
    assert transition(time, wave, VDD, 30, 70, "rise") == pytest.approx(0.4 * NS)
    assert transition(time, wave, VDD, 20, 80, "fall", start=2.5 * NS) == pytest.approx(1.2 * NS)
    assert transition(time, wave, VDD, 20, 80, "rise", derate=0.5) == pytest.approx(1.2 * NS)


def test_transition_takes_last_lower_crossing():
    time = [0, 1, 2, 3, 4]
    wave = [0, 0.36, 0.12, VDD, VDD]
    assert transition(time, wave, VDD, 20, 80, "rise") == pytest.approx((0.96 - 0.24) / 1.08)


def test_transition_missing_crossing():
    time = np.array([0, 1, 2, 3]) * NS
    wave = [0, 0, 0.9, 0.9]
    with pytest.raises(MeasureError):
        transition(time, wave, VDD, 20, 80, "rise")
    with pytest.raises(MeasureError):
        transition(time, [0.6, 0.6, VDD, VDD], VDD, 20, 80, "rise")
    with pytest.raises(MeasureError):
        transition(time, wave, VDD, 80, 20, "rise")
    with pytest.raises(MeasureError):
        transition(time, wave, VDD, 20, 80, "rise", derate=0)


def test_delay_known_offset():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    clock = [0, 0, VDD, VDD, VDD, VDD]
    q = [VDD, VDD, VDD, VDD, 0, 0]
    assert delay(time, clock, q, VDD, "rise", "fall") == pytest.approx(2.0 * NS)


def test_delay_ignores_output_edge_before_input():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    clock = [0, 0, VDD, VDD, VDD, VDD]
    q = [VDD, 0, VDD, VDD, 0, 0]
    assert delay(time, clock, q, VDD, "rise", "fall") == pytest.approx(2.0 * NS)
    with pytest.raises(MeasureError):
        delay(time, clock, q, VDD, "rise", "rise")


# LEVEL CHECKS

def test_final_value_limit():
    assert final_value_ok([0, VDD - 0.119], VDD, VDD)
    assert not final_value_ok([0, VDD - 0.121], VDD, VDD)
    assert final_value_ok([VDD, 0.119], 0.0, VDD)
    assert not final_value_ok([VDD, 0.121], 0.0, VDD)
    with pytest.raises(MeasureError):
        final_value_ok([], 0.0, VDD)
    with pytest.raises(MeasureError):
        final_value_ok([0, np.nan], 0.0, VDD)


def test_stays_near_dip():
    time = [0, 1, 2, 3, 4]
    assert stays_near(time, [VDD, VDD, VDD, VDD - 0.119, VDD], VDD, VDD, start=0)
    assert not stays_near(time, [VDD, VDD, VDD, VDD - 0.121, VDD], VDD, VDD, start=0)


def test_stays_near_interpolates_at_start():
    time = [0, 1, 2]
    wave = [VDD, 0, 0]
    assert stays_near(time, wave, 0.0, VDD, start=0.95)
    assert not stays_near(time, wave, 0.0, VDD, start=0.85)
    with pytest.raises(MeasureError):
        stays_near(time, wave, 0.0, VDD, start=2.5)


def test_no_reversal_rise():
    time = [0, 1, 2, 3, 4]
    assert no_reversal(time, [0, VDD, VDD - 0.108, VDD, VDD], "rise", 0.6, VDD, start=0)
    assert not no_reversal(time, [0, VDD, VDD - 0.132, VDD, VDD], "rise", 0.6, VDD, start=0)


def test_no_reversal_fall():
    time = [0, 1, 2, 3, 4]
    assert no_reversal(time, [VDD, 0, 0.108, 0, 0], "fall", 0.6, VDD, start=0)
    assert not no_reversal(time, [VDD, 0, 0.132, 0, 0], "fall", 0.6, VDD, start=0)


def test_no_reversal_from_running_extreme():
    time = [0, 1, 2, 3, 4]
    overshoot = [0, VDD + 0.05, VDD - 0.08, VDD, VDD]
    assert not no_reversal(time, overshoot, "rise", 0.6, VDD, start=0)


def test_no_reversal_needs_a_crossing():
    with pytest.raises(MeasureError):
        no_reversal([0, 1, 2], [0, 0.5, 0.5], "rise", 0.6, VDD, start=0)


# SUPPLY CHARGE

def test_charge_constant_current():
    time = np.array([0, 1, 2, 3, 4, 5]) * NS
    current = np.full(6, 2e-3)
    assert charge(time, current, 1.5 * NS, 3.25 * NS) == pytest.approx(3.5e-12)


def test_charge_ramp_current():
    time = np.array([0, 1, 2, 3]) * NS
    current = time * 1e6
    expected = 1e6 * ((2.5 * NS) ** 2 - (0.5 * NS) ** 2) / 2
    assert charge(time, current, 0.5 * NS, 2.5 * NS) == pytest.approx(expected)


def test_charge_bad_window():
    time = [0, 1, 2]
    current = [1, 1, 1]
    with pytest.raises(MeasureError):
        charge(time, current, 1.0, 1.0)
    with pytest.raises(MeasureError):
        charge(time, current, 1.5, 0.5)
    with pytest.raises(MeasureError):
        charge(time, current, 0.5, 2.5)
    with pytest.raises(MeasureError):
        charge(time, current, -0.5, 1.0)


# TABLE LOOKUP

INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 5.0],
         [3.0, 7.0, 11.0],
         [4.0, 9.0, 20.0]]


@pytest.mark.parametrize("x, y, expected", [
    (2.0, 20.0, 7.0),
    (4.0, 40.0, 20.0),
    (1.5, 15.0, (1 + 2 + 3 + 7) / 4),
    (3.0, 30.0, (7 + 11 + 9 + 20) / 4),
    (1.5, 30.0, (2 + 5 + 7 + 11) / 4),
    (3.0, 15.0, (3 + 7 + 4 + 9) / 4),
    (1.25, 35.0, 0.75 * 0.25 * 2 + 0.75 * 0.75 * 5 + 0.25 * 0.25 * 7 + 0.25 * 0.75 * 11),
    (5.0, 50.0, 0.25 * 7 - 0.75 * 9 + 2.25 * 20 - 0.75 * 11),
    (0.5, 5.0, 2.25 * 1 - 0.75 * 3 + 0.25 * 7 - 0.75 * 2),
])
def test_lookup(x, y, expected):
    assert lookup(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(expected)


@pytest.mark.parametrize("x, expected", [
    (2.0, 5.0), (1.5, 4.0), (3.0, 8.0), (5.0, 14.0), (0.0, 1.0),
])
def test_lookup1(x, expected):
    assert lookup1([1.0, 2.0, 4.0], [3.0, 5.0, 11.0], x) == pytest.approx(expected)


def test_lookup_bad_tables():
    with pytest.raises(MeasureError):
        lookup([1.0, 2.0, 2.0], INDEX_2, TABLE, 1.5, 15.0)
    with pytest.raises(MeasureError):
        lookup(INDEX_1, [10.0, 40.0, 20.0], TABLE, 1.5, 15.0)
    with pytest.raises(MeasureError):
        lookup(INDEX_1, INDEX_2[:2], TABLE, 1.5, 15.0)
    with pytest.raises(MeasureError):
        lookup(INDEX_1, INDEX_2, [row[:] for row in TABLE[:2]], 1.5, 15.0)
    with pytest.raises(MeasureError):
        lookup(INDEX_1, INDEX_2, [[1.0, 2.0, math.nan]] + TABLE[1:], 1.5, 15.0)
    with pytest.raises(MeasureError):
        lookup1([2.0, 1.0, 4.0], [3.0, 5.0, 11.0], 1.5)
    with pytest.raises(MeasureError):
        lookup1([1.0, 2.0, 4.0], [3.0, 5.0], 1.5)
    with pytest.raises(MeasureError):
        lookup1([1.0], [3.0], 1.0)


# WORST CASE

def test_slowest_and_fastest_both_orders():
    assert slowest({"d0": 1.0, "d1": 2.0}) == ("d1", 2.0)
    assert slowest({"d1": 2.0, "d0": 1.0}) == ("d1", 2.0)
    assert fastest({"d0": 1.0, "d1": 2.0}) == ("d0", 1.0)
    assert fastest({"d1": 2.0, "d0": 1.0}) == ("d0", 1.0)


def test_slowest_and_fastest_refuse_bad_input():
    for pick in (slowest, fastest):
        with pytest.raises(MeasureError):
            pick({})
        with pytest.raises(MeasureError):
            pick({"d0": 1.0, "d1": math.nan})
