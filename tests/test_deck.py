import re

import pytest

from plovt.cells import Cell, Pin
from plovt.deck import Deck, DeckError, Instance, Prelude, Stimulus, loaded_files, source_line

NS = 1e-9
FS = 1e-15

RC_CELL = Cell(name="rcbuf", kind="ff", ports=("A", "Y", "VDD", "VSS"),
               pins=(Pin("A", "input"), Pin("Y", "output")), group={}, delay_arcs=(), constraints=())


def rc_deck():
    stimulus = Stimulus(["A"])
    stimulus.edge("A", 0.2 * NS, 0.02 * NS, 1)
    prelude = Prelude("", ".param vdd=1.2", (), (), 1.2)
    return Deck("rc", RC_CELL, prelude, stimulus.structure(), [Instance("XY", "Y")],
                {**stimulus.params(), "cload": 1e-15})


def tran(commands):
    match = re.search(r"^tran (\d+)e-13 (\d+)e-13 0 (\d+)e-13$", commands, re.MULTILINE)
    assert match, commands
    step, stop, maximum = (int(group) for group in match.groups())
    assert maximum == step
    return step, stop


# STIMULUS

def test_edge_to_same_level_raises():
    stimulus = Stimulus(["CLK", "D"], {"D": 1})
    with pytest.raises(DeckError):
        stimulus.edge("D", 1 * NS, 0.1 * NS, 1)
    with pytest.raises(DeckError):
        stimulus.edge("CLK", 1 * NS, 0.1 * NS, 0)

    stimulus.edge("CLK", 1 * NS, 0.1 * NS, 1)
    with pytest.raises(DeckError):
        stimulus.edge("CLK", 2 * NS, 0.1 * NS, 1)


def test_edge_overlap():
    stimulus = Stimulus(["CLK", "D"])
    stimulus.edge("CLK", 1 * NS, 0.2 * NS, 1)
    with pytest.raises(DeckError, match="overlaps"):
        stimulus.edge("CLK", 1.2 * NS - FS, 0.2 * NS, 0)

    stimulus.edge("D", 1 * NS, 0.2 * NS, 1)
    stimulus.edge("CLK", 1.2 * NS + FS, 0.2 * NS, 0)
    assert stimulus.level("CLK") == 0


def test_edge_start_after_zero():
    with pytest.raises(DeckError, match="too early"):
        Stimulus(["D"]).edge("D", 0.05 * NS, 0.1 * NS, 1)
    with pytest.raises(DeckError, match="too early"):
        Stimulus(["D"]).edge("D", 0.05 * NS - FS, 0.1 * NS, 1)
    with pytest.raises(DeckError):
        Stimulus(["D"]).edge("D", 1 * NS, 0.0, 1)

    Stimulus(["D"]).edge("D", 0.05 * NS + FS, 0.1 * NS, 1)


def test_set_skips_edge_at_level():
    stimulus = Stimulus(["D"], {"D": 1})
    stimulus.set("D", 1 * NS, 0.1 * NS, 1)
    stimulus.set("D", 2 * NS, 0.1 * NS, 0)
    assert stimulus.structure() == (("D", 1, (0,)),)


def test_params_hold_ramp_start_and_length():
    stimulus = Stimulus(["RESET_B", "CLK"])
    stimulus.edge("RESET_B", 0.2 * NS, 0.04 * NS, 1)
    stimulus.edge("CLK", 1.0 * NS, 0.1 * NS, 1)
    stimulus.edge("CLK", 2.0 * NS, 0.3 * NS, 0)

    assert stimulus.params() == pytest.approx({
        "reset_b_t1": 0.18 * NS, "reset_b_r1": 0.04 * NS,
        "clk_t1": 0.95 * NS, "clk_r1": 0.1 * NS,
        "clk_t2": 1.85 * NS, "clk_r2": 0.3 * NS,
    }, rel=1e-12)


def test_structure_ignores_times():
    def build(times, ramp):
        stimulus = Stimulus(["CLK", "D"], {"D": 1})
        stimulus.edge("CLK", times[0], ramp, 1)
        stimulus.edge("D", times[1], ramp, 0)
        return stimulus

    first = build((1 * NS, 2 * NS), 0.1 * NS)
    second = build((1.7 * NS, 1.1 * NS), 0.3 * NS)
    assert first.structure() == second.structure()
    assert first.params() != second.params()

    second.edge("CLK", 3 * NS, 0.1 * NS, 0)
    assert first.structure() != second.structure()

    third = Stimulus(["CLK", "D"])
    third.edge("CLK", 1 * NS, 0.1 * NS, 1)
    third.edge("D", 2 * NS, 0.1 * NS, 1)
    assert first.structure() != third.structure()


def test_source_line():
    expected = "VCLK CLK 0 pwl(0 0 {clk_t1} 0 {clk_t1+clk_r1} {vdd} {clk_t2} {vdd} {clk_t2+clk_r2} 0)"
    assert source_line("CLK", 0, (1, 0)) == expected
    assert source_line("RESET_B", 1, ()) == "VRESET_B RESET_B 0 pwl(0 {vdd})"


# LOADED FILES

def test_loaded_files_follows_include_and_lib(tmp_path):
    (tmp_path / "lib").mkdir()
    top = tmp_path / "top.sp"
    top.write_text(".include cells.sp\n.lib 'lib/corners.lib' mos_tt\n")
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt inv A Y\n.ends\n")
    corners = tmp_path / "lib" / "corners.lib"
    corners.write_text(".lib mos_tt\n.inc models.lib\n.endl mos_tt\n\n.lib mos_ff\n.endl mos_ff\n")
    models = tmp_path / "lib" / "models.lib"
    models.write_text(".model nch nmos level=1\n")

    assert loaded_files([top]) == (top, cells, corners, models)


def test_loaded_files_once_each(tmp_path):
    first = tmp_path / "first.sp"
    second = tmp_path / "second.sp"
    first.write_text(".include second.sp\n")
    second.write_text(".include first.sp\n")
    assert loaded_files([first, second]) == (first, second)


def test_loaded_files_missing_raises(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".include absent.sp\n")
    with pytest.raises(DeckError, match="missing"):
        loaded_files([top])
    with pytest.raises(DeckError, match="missing"):
        loaded_files([tmp_path / "nothing.sp"])


# COMMANDS

def test_commands_parameters_must_match():
    deck = rc_deck()
    params = {"a_t1": 0.19 * NS, "a_r1": 0.02 * NS, "cload": 1e-15}
    deck.commands(params, 1 * NS, 10e-12, deck.vectors())

    with pytest.raises(DeckError, match="differ"):
        deck.commands({**params, "a_t2": 1 * NS}, 1 * NS, 10e-12, deck.vectors())
    del params["cload"]
    with pytest.raises(DeckError, match="differ"):
        deck.commands(params, 1 * NS, 10e-12, deck.vectors())


def test_commands_lines():
    deck = rc_deck()
    params = {"a_t1": 0.19 * NS, "a_r1": 0.02 * NS, "cload": 2e-15}
    lines = deck.commands(params, 1 * NS, 10e-12, deck.vectors()).splitlines()
    assert lines == ["alterparam a_r1=2e-11", "alterparam a_t1=1.9e-10", "alterparam cload=2e-15",
                     "reset", "tran 100e-13 10000e-13 0 100e-13", "write RAW v(a) v(y_xy) i(vvdd_xy)", "destroy all"]


@pytest.mark.parametrize("tstop, tmax, expected", [
    (5 * NS, 10e-12, (100, 50000)),
    (5 * NS + 1 * FS, 10e-12, (100, 50100)),
    (5 * NS - 1 * FS, 10e-12, (100, 50000)),
    (4.42 * NS, 7.26e-12, (73, 44238)),
    (1 * NS, 0.01e-12, (1, 10000)),
])
def test_commands_stop_on_step_grid(tstop, tmax, expected):
    deck = rc_deck()
    params = {"a_t1": 0.19 * NS, "a_r1": 0.02 * NS, "cload": 1e-15}
    step, stop = tran(deck.commands(params, tstop, tmax, deck.vectors()))
    assert (step, stop) == expected
    assert stop % step == 0
    assert stop * 1e-13 >= tstop * (1 - 1e-12)
    assert stop * 1e-13 < tstop + step * 1e-13


def test_commands_later_attempt_moves_stop():
    deck = rc_deck()
    params = {"a_t1": 0.19 * NS, "a_r1": 0.02 * NS, "cload": 1e-15}
    stops = [tran(deck.commands(params, 4.42 * NS, 10e-12, deck.vectors(), attempt))[1] for attempt in range(3)]
    assert stops == [44200, 44237, 44274]

    step, stop = tran(deck.commands(params, 1 * NS, 0.1e-12, deck.vectors(), 1))
    assert (step, stop) == (1, 10001)


def test_commands_finer_shrinks_the_step_off_powers_of_two_and_keeps_the_stop():
    deck = rc_deck()
    params = {"a_t1": 0.19 * NS, "a_r1": 0.02 * NS, "cload": 1e-15}
    found = [tran(deck.commands(params, 4.42 * NS, 10e-12, deck.vectors(), 0, finer)) for finer in range(3)]
    assert found == [(100, 44200), (70, 44200), (49, 44200)]
    assert tran(deck.commands(params, 1 * NS, 0.1e-12, deck.vectors(), 0, 3)) == (1, 10000)
