# Arcs from function strings and the default arc

import numpy as np
import pytest

from snorc.char import function, library

A2BB2O = "(B1&B2) | (!A1_N&!A2_N)"
INPUTS = ["A1_N", "A2_N", "B1", "B2"]


def test_a2bb2o_states():
    logic = function.Function(A2BB2O)
    states = {pin: function.sensitising_states(logic, pin, "X", INPUTS) for pin in INPUTS}
    print({pin: [state.when for state in found] for pin, found in states.items()})
    assert [len(found) for found in states.values()] == [3, 3, 3, 3]
    assert [state.when for state in states["A1_N"]] == ["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"]
    assert [state.when for state in states["B2"]] == ["!A1_N&A2_N&B1", "A1_N&!A2_N&B1", "A1_N&A2_N&B1"]
    assert function.timing_sense(states["A1_N"]) == "negative_unate"
    assert function.timing_sense(states["B1"]) == "positive_unate"
    assert states["A1_N"][1].sdf_cond == "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b1"


def test_xor_is_non_unate():
    logic = function.Function("A^B")
    states = function.sensitising_states(logic, "A", "Y", ["A", "B"])
    assert [state.sense for state in states] == ["positive_unate", "negative_unate"]
    assert function.timing_sense(states) == "non_unate"


def test_operator_forms_agree():
    forms = ["(B1&B2) | (!A1_N&!A2_N)", "B1*B2 + A1_N'*A2_N'", "(B1 B2)|(!(A1_N|A2_N))"]
    logics = [function.Function(text) for text in forms]
    for levels in range(16):
        values = {pin: bool(levels >> index & 1) for index, pin in enumerate(INPUTS)}
        assert len({logic(values) for logic in logics}) == 1


@pytest.mark.parametrize("text", ["(A&B", "A&|B", "A & 2", ""])
def test_garbled_function_fails(text):
    with pytest.raises(function.FunctionError):
        function.Function(text)


def test_missing_pin_value_fails():
    with pytest.raises(function.FunctionError, match="no value for B"):
        function.Function("A&B")({"A": True})


def _tables(delay, transition):
    arc = library.ArcTables(pin="A", sense="positive_unate")
    arc.cell_rise = np.array(delay, dtype=float)
    arc.cell_fall = np.array(delay, dtype=float) * 2
    arc.rise_transition = np.array(transition, dtype=float)
    arc.fall_transition = np.array(transition, dtype=float) * 2
    return arc


def test_slowest_state_in_both_orders():
    print("the default arc takes, entry by entry, the delay and the transition of the slower state")
    first = _tables([[1.0, 5.0]], [[10.0, 50.0]])
    second = _tables([[2.0, 4.0]], [[20.0, 40.0]])
    for order in ([first, second], [second, first]):
        default = library.slowest("A", "positive_unate", order)
        assert default.cell_rise.tolist() == [[2.0, 5.0]]
        assert default.rise_transition.tolist() == [[20.0, 50.0]]
        assert default.cell_fall.tolist() == [[4.0, 10.0]]
        assert default.fall_transition.tolist() == [[40.0, 100.0]]


def test_slowest_of_nothing_fails():
    with pytest.raises(library.CharacteriseError):
        library.slowest("A", "positive_unate", [])


def test_lone_state_is_the_default_arc_alone():
    print("a pin with one state and no side input writes one arc; states with a condition add a when arc each")
    lone = _tables([[1.0, 5.0]], [[10.0, 50.0]])
    arcs = library.pin_arcs("A", "positive_unate", [lone])
    assert len(arcs) == 1 and arcs[0].when == ""
    first, second = _tables([[1.0, 5.0]], [[10.0, 50.0]]), _tables([[2.0, 4.0]], [[20.0, 40.0]])
    first.when, second.when = "B", "!B"
    arcs = library.pin_arcs("A", "positive_unate", [first, second])
    assert [arc.when for arc in arcs] == ["", "B", "!B"]
