import itertools

import pytest

from plovt import when
from plovt.when import WhenError

KIT_PINS = ("CLK", "D", "RESET_B", "Q", "Q_N")


def table(text, pins=("A", "B", "C")):
    return {values: when.evaluate(text, dict(zip(pins, values)))
            for values in itertools.product((0, 1), repeat=len(pins))}


def expected(rule, pins=("A", "B", "C")):
    return {values: bool(rule(*values)) for values in itertools.product((0, 1), repeat=len(pins))}


# OPERATORS

@pytest.mark.parametrize("text, rule", [
    ("A & B", lambda a, b, c: a and b),
    ("A * B", lambda a, b, c: a and b),
    ("A | B", lambda a, b, c: a or b),
    ("A + B", lambda a, b, c: a or b),
    ("A ^ B", lambda a, b, c: a != b),
    ("!A", lambda a, b, c: not a),
    ("A'", lambda a, b, c: not a),
    ("(A & B)'", lambda a, b, c: not (a and b)),
    ("A''", lambda a, b, c: a),
    ("!A'", lambda a, b, c: a),
    ("1", lambda a, b, c: True),
    ("0 | C", lambda a, b, c: c),
    ("1 & !0 & C", lambda a, b, c: c),
])
def test_operator(text, rule):
    assert table(text) == expected(rule)


def test_precedence():
    assert table("!A&B|C") == expected(lambda a, b, c: ((not a) and b) or c)
    assert table("A|B&C") == expected(lambda a, b, c: a or (b and c))
    assert table("A+B*C") == expected(lambda a, b, c: a or (b and c))
    assert table("!(A&B)") != table("!A&B")
    assert table("A^B&C") == expected(lambda a, b, c: (a != b) and c)
    assert table("A|B^C") == expected(lambda a, b, c: a or (b != c))


def test_names():
    assert when.names("(D * RESET_B * Q * !Q_N)") == {"D", "RESET_B", "Q", "Q_N"}
    assert when.names("1") == set()


# KIT FORMS

def test_kit_mixed_and():
    assert when.satisfying("!CLK&!D&RESET_B&!Q*Q_N", KIT_PINS) == {(0, 0, 1, 0, 1)}
    assert when.satisfying("(D * RESET_B * Q * !Q_N)", KIT_PINS) == {(0, 1, 1, 1, 0), (1, 1, 1, 1, 0)}


def test_equivalent_forms():
    pins = ("CLK", "D")
    assert when.satisfying("!CLK&D", pins) == when.satisfying("(D * !CLK)", pins) == {(0, 1)}
    assert when.satisfying("!CLK&D", pins) != when.satisfying("CLK&D", pins)


def test_free_pin():
    assert when.satisfying("A", ("A", "B")) == {(1, 0), (1, 1)}


# BAD INPUT

@pytest.mark.parametrize("text", [
    "(A&B", "A&B)", "((A)", "A&", "&A", "A|", "!", "A'B", "A B", "A $ B", "A&&B",
    "()", "", "   ", "10", "A-B", None,
])
def test_garbled(text):
    with pytest.raises(WhenError):
        when.parse(text)


def test_missing_name():
    with pytest.raises(WhenError, match="B"):
        when.evaluate("A&B", {"A": 1})
    with pytest.raises(WhenError, match="C"):
        when.satisfying("A&C", ("A", "B"))


def test_bad_assignment():
    with pytest.raises(WhenError):
        when.evaluate("A", {"A": 2})
    with pytest.raises(WhenError):
        when.satisfying("A", ("A", "A"))
