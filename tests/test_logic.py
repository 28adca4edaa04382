"""Liberty function tests"""

import itertools

import pytest

from dodrift import logic


@pytest.mark.parametrize("text, reference", [
    ("(!A&!B&!C)", lambda A, B, C: not (A or B or C)),
    ("(A&!B) | (!A&B)", lambda A, B, C: A != B),
    ("(A&B) | (A&C) | (B&C)", lambda A, B, C: A + B + C >= 2),
    ("A B' + C", lambda A, B, C: (A and not B) or C),
    ("!(A ^ B) * C", lambda A, B, C: (A == B) and C),
])
def test_functions_match_their_truth_tables(text, reference):
    function = logic.parse(text)
    for A, B, C in itertools.product((0, 1), repeat=3):
        assert function({"A": A, "B": B, "C": C}) == int(bool(reference(A, B, C)))


@pytest.mark.parametrize("text", ["", "(A&B", "A&", "A $ B", "A)"])
def test_garbled_functions_fail(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_unknown_pin_fails():
    with pytest.raises(logic.FunctionError):
        logic.parse("A&D")({"A": 1, "B": 0})


def test_side_states_of_mux2i_select():
    function = logic.parse("(!A0&!S) | (!A1&S)")
    pins = ["A0", "A1", "S"]
    assert logic.side_states(function, pins, "S", "negative_unate") == [{"A0": 0, "A1": 1}]
    assert logic.side_states(function, pins, "S", "positive_unate") == [{"A0": 1, "A1": 0}]
    assert logic.side_states(function, pins, "A0", "negative_unate") == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]


def test_side_states_of_full_adder_carry():
    function = logic.parse("(A&B) | (A&CIN) | (B&CIN)")
    assert logic.side_states(function, ["A", "B", "CIN"], "A", "positive_unate") == [{"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}]
    assert logic.side_states(function, ["A", "B", "CIN"], "A", "negative_unate") == []


def test_non_unate_sense_is_refused():
    with pytest.raises(logic.FunctionError):
        logic.side_states(logic.parse("A^B"), ["A", "B"], "A", "non_unate")


def test_pins_of_a_function():
    print("reading the pins that functions name")
    assert logic.parse("!((A1&A2)|B1|C1)").pins == ["A1", "A2", "B1", "C1"]
    assert logic.parse("(A&!S)|(A&B)|1").pins == ["A", "S", "B"]
