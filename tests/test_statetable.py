import pytest

from plovt.statetable import StatetableError, covers, outcomes, parse_row

INPUTS, VARIABLES = ("CLK", "GATE", "SCE"), ("int_GATE",)
ROWS = [parse_row(row, INPUTS, VARIABLES) for row in
        ("L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N")]


@pytest.mark.parametrize("row, words", [
    ("L L : - : L", "does not have 3 input levels"),
    ("L L L : - : L : L", "does not have"),
    ("L L X : - : L", "level 'X'"),
    ("L L L : N : L", "level 'N'"),
    ("L L L : - : -", "level '-'"),
])
def test_garbled_rows_raise(row, words):
    with pytest.raises(StatetableError, match=words):
        parse_row(row, INPUTS, VARIABLES)


def test_covers_dash_and_levels():
    assert covers(("H", "-"), ("CLK", "GATE"), {"CLK": 1, "GATE": 0})
    assert not covers(("L", "-"), ("CLK", "GATE"), {"CLK": 1, "GATE": 0})


@pytest.mark.parametrize("held", [0, 1])
def test_open_latch_takes_gate_or_test_and_closed_one_holds(held):
    assert outcomes(ROWS, INPUTS, VARIABLES, {"CLK": 0, "GATE": 1, "SCE": 0, "int_GATE": held}) == {(1,): 2}
    assert outcomes(ROWS, INPUTS, VARIABLES, {"CLK": 1, "GATE": 0, "SCE": 0, "int_GATE": held}) == {(held,): 4}


@pytest.mark.parametrize("first", [True, False])
def test_disagreeing_rows_give_two_outcomes_in_either_order(first):
    extra = parse_row("L H L : - : L", INPUTS, VARIABLES)
    rows = [extra] + ROWS if first else ROWS + [extra]
    found = outcomes(rows, INPUTS, VARIABLES, {"CLK": 0, "GATE": 1, "SCE": 0, "int_GATE": 0})
    assert set(found) == {(0,), (1,)}


def test_uncovered_levels_give_nothing():
    assert outcomes(ROWS[:1], INPUTS, VARIABLES, {"CLK": 1, "GATE": 0, "SCE": 0, "int_GATE": 0}) == {}
