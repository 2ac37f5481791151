# Arcs from function strings and the default arc

import numpy as np
import pytest

from snorc import kit
from snorc.char import function, library, measure
from snorc.char.refine import point_key
from conftest import conditions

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


def test_default_arc_takes_the_greatest_delay_and_transition_in_both_orders():
    print("the default arc takes, entry by entry, the greatest delay and the greatest transition of the states")
    first = _tables([[1.0, 5.0]], [[10.0, 50.0]])
    second = _tables([[2.0, 4.0]], [[20.0, 40.0]])
    for order in ([first, second], [second, first]):
        default = library.default_arc("A", "positive_unate", order)
        assert default.cell_rise.tolist() == [[2.0, 5.0]]
        assert default.rise_transition.tolist() == [[20.0, 50.0]]
        assert default.cell_fall.tolist() == [[4.0, 10.0]]
        assert default.fall_transition.tolist() == [[40.0, 100.0]]


def test_default_transition_comes_from_another_state_than_the_delay():
    print("a faster state with a slower edge gives the default arc its transition (fa_2 B to SUM fall at tt)")
    # slow: 300 ps delay with a 49.6 ps edge; fast: 250 ps delay with a 69.0 ps edge
    slow = _tables([[0.300, 0.400]], [[0.0496, 0.0800]])
    fast = _tables([[0.250, 0.410]], [[0.0690, 0.0700]])
    for order in ([slow, fast], [fast, slow]):
        default = library.default_arc("A", "positive_unate", order)
        print(f"  cell_rise {default.cell_rise.tolist()}, rise_transition {default.rise_transition.tolist()}")
        assert default.cell_rise.tolist() == [[0.300, 0.410]]
        assert default.rise_transition.tolist() == [[0.0690, 0.0800]]
        assert default.cell_fall.tolist() == [[0.600, 0.820]]
        assert default.fall_transition.tolist() == [[0.1380, 0.1600]]


def test_default_arc_of_nothing_fails():
    with pytest.raises(library.CharacteriseError):
        library.default_arc("A", "positive_unate", [])


def test_lone_state_is_the_default_arc_alone():
    print("a pin with one state and no side input writes one arc; states with a condition add a when arc each")
    lone = _tables([[1.0, 5.0]], [[10.0, 50.0]])
    arcs = library.pin_arcs("A", "positive_unate", [lone])
    assert len(arcs) == 1 and arcs[0].when == ""
    first, second = _tables([[1.0, 5.0]], [[10.0, 50.0]]), _tables([[2.0, 4.0]], [[20.0, 40.0]])
    first.when, second.when = "B", "!B"
    arcs = library.pin_arcs("A", "positive_unate", [first, second])
    assert [arc.when for arc in arcs] == ["", "B", "!B"]


# Full adder on its truth table
FA_INPUTS = ["A", "B", "CIN"]
COUT = "(A&B) | (A&CIN) | (B&CIN)"
SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"


def test_full_adder_states():
    print("SUM from A follows A when B = CIN and inverts it otherwise; COUT from A needs B != CIN")
    cout, total = function.Function(COUT), function.Function(SUM)
    sum_states = {state.when: state.sense for state in function.sensitising_states(total, "A", "SUM", FA_INPUTS)}
    cout_states = {state.when: state.sense for state in function.sensitising_states(cout, "A", "COUT", FA_INPUTS)}
    print(f"  SUM: {sum_states}")
    print(f"  COUT: {cout_states}")
    assert sum_states == {
        "!B&!CIN": "positive_unate", "!B&CIN": "negative_unate", "B&!CIN": "negative_unate", "B&CIN": "positive_unate",
    }
    assert cout_states == {"!B&CIN": "positive_unate", "B&!CIN": "positive_unate"}
    assert function.timing_sense(function.sensitising_states(total, "A", "SUM", FA_INPUTS)) == "non_unate"

    # the hand truth table
    for levels in range(8):
        values = {pin: bool(levels >> index & 1) for index, pin in enumerate(FA_INPUTS)}
        ones = sum(values.values())
        assert cout(values) == (ones >= 2) and total(values) == (ones % 2 == 1)


def test_full_adder_outputs_switching_and_holding():
    functions = {"COUT": function.Function(COUT), "SUM": function.Function(SUM)}
    assert function.outputs_switching(functions, "A", (("B", 1), ("CIN", 0))) == ["COUT", "SUM"]
    assert function.outputs_switching(functions, "A", (("B", 1), ("CIN", 1))) == ["SUM"]
    assert function.holding_sides(functions, "A", FA_INPUTS) == []
    mux = {"Y": function.Function("(!A0&!S) | (!A1&S)")}
    print(f"mux2i A0 holds Y for {function.holding_sides(mux, 'A0', ['A0', 'A1', 'S'])}")
    assert function.holding_sides(mux, "A0", ["A0", "A1", "S"]) == [(("A1", 0), ("S", 1)), (("A1", 1), ("S", 1))]
    assert function.holding_sides(mux, "S", ["A0", "A1", "S"]) == [(("A0", 0), ("A1", 0)), (("A0", 1), ("A1", 1))]


def _point(first, second):
    return measure.PointResult((first, second), (2 * first, 2 * second), (0.0, 0.0), (0.0, 0.0), (1e-9, 1e-9))


def test_default_non_unate_arc_takes_the_greatest_per_output_edge():
    print("a positive state gives its rising output from the input rise, a negative one from the input fall")
    positive = function.ArcState("A", "SUM", (("B", 0),), "positive_unate")
    negative = function.ArcState("A", "SUM", (("B", 1),), "negative_unate")
    grid = [0.1], [0.01]
    # positive: input rise 30 ps (output rises), input fall 10 ps; negative: input rise 20 ps (output falls), fall 40 ps
    first = library.tables_of_state(positive, {point_key(0.1, 0.01): _point(30e-12, 10e-12)}, *grid)
    second = library.tables_of_state(negative, {point_key(0.1, 0.01): _point(20e-12, 40e-12)}, *grid)
    for order in ([first, second], [second, first]):
        default = library.default_arc("A", "non_unate", order)
        print(f"  cell_rise {default.cell_rise[0, 0] * 1e3:.0f} ps, cell_fall {default.cell_fall[0, 0] * 1e3:.0f} ps")
        assert default.sense == "non_unate"
        assert default.cell_rise[0, 0] == pytest.approx(0.040)
        assert default.rise_transition[0, 0] == pytest.approx(0.080)
        assert default.cell_fall[0, 0] == pytest.approx(0.020)
        assert default.fall_transition[0, 0] == pytest.approx(0.040)

    # the when arcs keep their own sense and edges
    assert first.cell_rise[0, 0] == pytest.approx(0.030) and first.sense == "positive_unate"
    assert second.cell_rise[0, 0] == pytest.approx(0.040) and second.sense == "negative_unate"


def test_garbled_function_of_a_cell_fails_with_its_name():
    cell = "sky130_fd_sc_hd__fa_2"
    kit_library = kit.read_kit_liberty("tt", [cell])
    kit_library.cells[cell].get_group("pin", "SUM")["function"] = '"(A&B"'
    with pytest.raises(library.CharacteriseError) as error:
        library.plan_cell(cell, kit_library)
    print(error.value)
    assert f"cell {cell}: output SUM" in str(error.value) and "\n" not in str(error.value)


def test_full_adder_plan_from_the_kit():
    plan = library.plan_cell("sky130_fd_sc_hd__fa_2", kit.read_kit_liberty("tt", ["sky130_fd_sc_hd__fa_2"]))
    counts = {f"{pin}-{output}": len(states) for (pin, output), states in plan.states.items()}
    print(f"fa_2 arcs and their states: {counts}")
    assert [name for name, _ in plan.outputs] == ["COUT", "SUM"]
    assert counts == {"A-COUT": 2, "A-SUM": 4, "B-COUT": 2, "B-SUM": 4, "CIN-COUT": 2, "CIN-SUM": 4}
    assert plan.holds == {}


def test_energy_of_outputs_that_switch_together_is_shared():
    print("fa_2 A with B != CIN moves COUT and SUM, so each output's power group carries half the energy")
    state = function.ArcState("A", "SUM", (("B", 1), ("CIN", 0)), "negative_unate")
    point = measure.PointResult((1e-11, 1e-11), (2e-11, 2e-11), (0.0, 0.0), (80e-15, 60e-15), (1e-9, 1e-9))
    swept = {state: {point_key(0.01, 0.0): point}}
    leak = {"A&B&!CIN": 0.0, "!A&B&!CIN": 0.0}
    whole = library.internal_power([state], swept, [0.01], [0.0], 1.8, leak, FA_INPUTS)
    half = library.internal_power([state], swept, [0.01], [0.0], 1.8, leak, FA_INPUTS, {state: 0.5})
    print(f"  fall {whole[1][0, 0] * 1e3:.1f} fJ whole, {half[1][0, 0] * 1e3:.1f} fJ shared")
    assert whole[1][0, 0] == pytest.approx(80e-3) and whole[0][0, 0] == pytest.approx(60e-3)
    assert half[1][0, 0] == pytest.approx(40e-3) and half[0][0, 0] == pytest.approx(30e-3)


def test_outputs_rising_on_each_input_edge():
    print("fa_2 A with B=1 and CIN=0: COUT rises with A and SUM rises as A falls")
    functions = {"COUT": function.Function(COUT), "SUM": function.Function(SUM)}
    side = (("B", 1), ("CIN", 0))
    assert function.outputs_rising(functions, "A", side, 1) == ["COUT"]
    assert function.outputs_rising(functions, "A", side, 0) == ["SUM"]
    assert function.outputs_rising(functions, "A", (("B", 1), ("CIN", 1)), 1) == ["SUM"]
    assert function.outputs_rising(functions, "A", (("B", 1), ("CIN", 1)), 0) == []


def test_energy_less_the_load_of_every_rising_output():
    print("two outputs rise on the input's rise: the supply energy less 2 C V^2, then shared between them")
    state = function.ArcState("A", "SUM", (("B", 0), ("CIN", 0)), "positive_unate")
    load = 0.01  # pF
    charged = 2 * load * 1e-12 * 1.8**2
    point = measure.PointResult((1e-11, 1e-11), (2e-11, 2e-11), (0.0, 0.0), (80e-15 + charged, 60e-15), (1e-9, 1e-9))
    swept = {state: {point_key(0.01, load): point}}
    leak = {"A&!B&!CIN": 0.0, "!A&!B&!CIN": 0.0}
    rise, fall = library.internal_power([state], swept, [0.01], [load], 1.8, leak, FA_INPUTS, {state: 0.5}, {state: (2, 0)})
    print(f"  rise {rise[0, 0] * 1e3:.2f} fJ, fall {fall[0, 0] * 1e3:.2f} fJ")
    assert rise[0, 0] == pytest.approx(40e-3) and fall[0, 0] == pytest.approx(30e-3)
    lone_rise, _ = library.internal_power([state], swept, [0.01], [load], 1.8, leak, FA_INPUTS, {state: 0.5})
    assert lone_rise[0, 0] == pytest.approx(0.5 * (80e-15 + charged / 2) * 1e12)


def test_arc_deck_loads_every_output():
    state = function.ArcState("A", "SUM", (("B", 1), ("CIN", 0)), "negative_unate")
    setup = conditions("switch_pole.spice", [10e-12], [1e-15])
    setup.outputs = ("COUT", "SUM")
    deck = measure.arc_deck("sky130_fd_sc_hd__fa_2", state, setup, [("0_0", 10e-12, 1e-15)], 1.0)
    loads = [line for line in deck.splitlines() if line.startswith("cload")]
    print(f"  {loads}")
    assert loads == ["cload0 COUT 0 {load}", "cload1 SUM 0 {load}"]
    for outputs in ((), ("COUT",)):
        setup.outputs = outputs
        with pytest.raises(measure.MeasureError) as error:
            measure.arc_deck("sky130_fd_sc_hd__fa_2", state, setup, [("0_0", 1e-11, 1e-15)], 1.0)
        print(f"  {error.value}")
        assert "output SUM is not among the outputs to load" in str(error.value) and "\n" not in str(error.value)
