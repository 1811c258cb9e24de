import itertools

import pytest

from bremlim.timing import logic
from bremlim.timing.logic import LogicError


def truth_table(function, inputs):
    return [logic.evaluate(function, dict(zip(inputs, bits))) for bits in itertools.product((0, 1), repeat=len(inputs))]


# Evaluation

@pytest.mark.parametrize("function, inputs, expected", [
    ("(A) | (SLEEP)", ["A", "SLEEP"], [0, 1, 1, 1]),
    ("(A&!SLEEP)", ["A", "SLEEP"], [0, 0, 1, 0]),
    ("!A", ["A"], [1, 0]),
    ("A*B + !C", ["A", "B", "C"], [1, 0, 1, 0, 1, 0, 1, 1]),
    ("A^B", ["A", "B"], [0, 1, 1, 0]),
    # XOR is taken before AND and OR, and chains by parity
    ("A^B^C", ["A", "B", "C"], [0, 1, 1, 0, 1, 0, 0, 1]),
    ("A^!B", ["A", "B"], [1, 0, 0, 1]),
], ids=["or", "and-not", "not", "sum-of-products", "xor", "xor-chain", "xor-not"])
def test_evaluate(function, inputs, expected):
    assert truth_table(function, inputs) == expected


@pytest.mark.parametrize("function", ["A && ?", "A &", "A | !", "(A | B"], ids=["stray", "dangling", "bare-not", "unclosed"])
def test_evaluate_garbled(function):
    with pytest.raises(LogicError):
        logic.evaluate(function, {"A": 1, "B": 0})


def test_evaluate_missing_value():
    with pytest.raises(LogicError, match="SLEEP"):
        logic.evaluate("A&!SLEEP", {"A": 1})


def test_names():
    assert logic.names("(A&!SLEEP) | (A)") == ["A", "SLEEP"]


# Arcs

def test_sensitising_positive_unate():
    assert logic.sensitising_states("(A) | (SLEEP)", ["A", "SLEEP"], "A") == [({"SLEEP": 0}, "positive_unate")]
    assert logic.timing_sense("(A) | (SLEEP)", ["A", "SLEEP"], "SLEEP") == "positive_unate"


def test_sensitising_negative_unate():
    assert logic.sensitising_states("(A&!SLEEP)", ["A", "SLEEP"], "SLEEP") == [({"A": 1}, "negative_unate")]
    assert logic.sensitising_states("!A", ["A"], "A") == [({}, "negative_unate")]
    assert logic.timing_sense("(A&!SLEEP)", ["A", "SLEEP"], "A") == "positive_unate"


def test_sensitising_xor():
    states = logic.sensitising_states("A^B", ["A", "B"], "A")
    assert states == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    assert logic.timing_sense("A^B", ["A", "B"], "A") == "non_unate"


def test_timing_sense_without_arc():
    assert logic.timing_sense("A", ["A", "SLEEP"], "SLEEP") is None


def test_steady_states():
    assert logic.steady_states("(A&!SLEEP)", ["A", "SLEEP"], "A") == [{"SLEEP": 1}]
    assert logic.steady_states("!A", ["A"], "A") == []


# When strings

@pytest.mark.parametrize("state, expected", [
    ({"A": 0, "SLEEP": 1}, "!A&SLEEP"),
    ({"SLEEP": 1, "A": 0}, "SLEEP&!A"),
    ({"A": 1}, "A"),
])
def test_when(state, expected):
    assert logic.when(state) == expected


def test_postfix_negation():
    assert logic.evaluate("A'", {"A": 1}) == 0
    assert logic.evaluate("(A&B)'", {"A": 1, "B": 1}) == 0
    assert logic.evaluate("A^B&C", {"A": 1, "B": 0, "C": 0}) == 0
