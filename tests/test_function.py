# ------------------------------------------------------------------------------
# test_function.py     TLFF next state and the expression reader
# ------------------------------------------------------------------------------

import itertools

import pytest

from egret.char import function

PINS = ("D0", "D1", "D2", "T0", "T1", "T2")


def test_next_state_over_all_64_vectors():
    expression = function.tlff_next_state()
    vectors = list(itertools.product((0, 1), repeat=len(PINS)))
    assert len(vectors) == 64
    for bits in vectors:
        values = dict(zip(PINS, bits))
        data = values["D0"] + 3 * values["D1"] + 4 * values["D2"]
        threshold = values["T0"] + 3 * values["T1"] + 4 * values["T2"]
        assert function.evaluate(expression, values) == (data >= threshold), values


def test_next_state_has_one_term_per_threshold_code():
    expression = function.tlff_next_state()
    assert function.WEIGHTS == (1, 3, 4)
    assert expression.startswith("(!T0&!T1&!T2) | (T0&!T1&!T2&(D0|D1|D2)) | "
                                 "(!T0&T1&!T2&(D1|D2)) | (T0&T1&!T2&(D2|D0&D1)) | ")
    assert expression.count(" | ") == 7
    assert function.pins(expression) == sorted(PINS)


def test_cover_is_minimal():
    assert function.minimal_cover(0) == [()]
    assert function.minimal_cover(5) == [(0, 2), (1, 2)]
    assert function.minimal_cover(8) == [(0, 1, 2)]


@pytest.mark.parametrize("expression, values, expected", [
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, False),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, False),
    ("!A^B", {"A": 0, "B": 1}, False),
    ("A'", {"A": 0}, True),
    ("A B + C", {"A": 1, "B": 1, "C": 0}, True),
    ("A*1", {"A": 1}, True),
])
def test_expression_precedence(expression, values, expected):
    assert function.evaluate(expression, values) == expected


@pytest.mark.parametrize("expression", ["A&|B", "A % B", "(A|B", "A)"])
def test_unreadable_expression_fails(expression):
    with pytest.raises(function.FunctionError):
        function.evaluate(expression, {"A": 1, "B": 0})


def test_unknown_pin_fails():
    with pytest.raises(function.FunctionError, match="no value for C"):
        function.evaluate("A&C", {"A": 1})


def test_same_function():
    assert function.same_function("(!A)", "A'")
    assert function.same_function("A&(B|C)", "A&B|A&C")
    assert not function.same_function("A|B", "A&B")
