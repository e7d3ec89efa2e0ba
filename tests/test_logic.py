# Liberty functions and side states

import pytest

from askew.logic import Function, FunctionError, sensitising_states, when_string


def test_precedence():
    function = Function("!((A1*A2)+B1)")
    assert function({"A1": 1, "A2": 1, "B1": 0}) is False
    assert function({"A1": 1, "A2": 0, "B1": 0}) is True
    assert Function("A B + C")({"A": 1, "B": 0, "C": 0}) is False
    assert Function("A ^ B")({"A": 1, "B": 1}) is False
    assert Function("A'")({"A": 0}) is True


def test_garbled_function_fails():
    for text in ("A +", "(A", "A $ B"):
        with pytest.raises(FunctionError):
            Function(text)


def test_three_side_states_of_a21oi_b1():
    print("a21oi B1 is sensitised by three states of A1 and A2")
    states = sensitising_states(Function("!((A1*A2)+B1)"), "B1", ["A1", "A2", "B1"])
    assert sorted(when_string(state) for state, _ in states) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert {sense for _, sense in states} == {"negative_unate"}


def test_when_limits_the_states():
    states = sensitising_states(Function("!((A1*A2)+B1)"), "B1", ["A1", "A2", "B1"], when="!A1&A2")
    assert [when_string(state) for state, _ in states] == ["!A1&A2"]


def test_xnor_has_both_senses():
    states = sensitising_states(Function("!(A^B)"), "A", ["A", "B"])
    assert sorted((when_string(state), sense) for state, sense in states) == [
        ("!B", "negative_unate"), ("B", "positive_unate")]
