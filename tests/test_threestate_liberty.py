# Three-state cells: plan, tables and Liberty

import numpy as np
import pytest
from liberty.parser import parse_liberty

from snorc import kit, maptest
from snorc.char import function, liberty, library, measure, refine

PREFIX = "sky130_fd_sc_hd__"
EBUFN = PREFIX + "ebufn_8"
CELLS = [PREFIX + name for name in ("inv_1", "buf_1", "nand2_1")] + [EBUFN]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _unquote(value):
    return str(value).strip().strip('"')


@pytest.fixture(scope="module")
def kit_library():
    return kit.read_kit_liberty("tt", CELLS)


def test_plan_of_ebufn_8(kit_library):
    plan = library.plan_cell(EBUFN, kit_library)
    print("three_state", plan.three_state, "enabling", plan.enabling(), "holds", plan.holds)
    assert plan.three_state == {"Z": "(TE_B)"} and plan.enabling() == {"TE_B": 0}
    assert plan.states[("A", "Z")] == [function.ArcState("A", "Z", (), "positive_unate")]
    cases = plan.states[("TE_B", "Z")]
    assert [(case.side, case.level, case.rise_enables) for case in cases] == [((("A", 0),), 0, False), ((("A", 1),), 1, False)]

    # A toggles unseen while the driver is off, TE_B never leaves Z where it is
    assert plan.holds == {"A": [(("TE_B", 1),)]}


@pytest.mark.parametrize(
    "off, enabling",
    [("TE_B", {"TE_B": 0}), ("!TE", {"TE": 1}), ("(TE_B)", {"TE_B": 0})],
)
def test_enabling_levels(off, enabling):
    assert function.enabling_levels(function.Function(off)) == enabling


def test_a_three_state_function_with_two_enabling_states_fails():
    with pytest.raises(function.FunctionError, match="3 states of its pins enable the driver"):
        function.enabling_levels(function.Function("E1&E2"))


def _point(disable, enable, transition):
    return measure.PointResult((disable, enable), (0.0, transition), (2e-14, -2e-14), (1e-13, 1e-13), (1e-9, 1e-9))


def _swept(cases, offsets, slews, loads):
    """Results at every point of made-up tables that differ by case, slew and load (s)."""
    swept = {}
    for case, offset in zip(cases, offsets):
        swept[case] = {
            refine.point_key(slew, load): _point((0.05 + offset + 0.1 * slew + 2 * load) * 1e-9, (0.1 + offset + 0.3 * slew + 5 * load) * 1e-9,
                                                 (0.03 + offset + 0.2 * slew + 4 * load) * 1e-9)
            for slew in slews for load in loads
        }
    return swept


def test_enable_and_disable_tables_take_each_edge_from_its_level():
    slews, loads = np.array([0.01, 0.1, 1.0]), np.array([0.001, 0.01, 0.1])
    cases = function.three_state_cases(function.Driven("A", "TE_B"), "TE_B", "Z", ["A", "TE_B"])
    enable, disable = library.three_state_tables(cases, _swept(cases, (0.0, 0.5), slews, loads), slews, loads)
    grid = 0.1 * slews[:, None] + 2 * loads[None, :]
    print("enable", enable.timing_type, enable.sense, "disable", disable.timing_type, disable.sense)
    assert (enable.timing_type, enable.sense) == ("three_state_enable", "negative_unate")
    assert (disable.timing_type, disable.sense) == ("three_state_disable", "positive_unate")

    # Z rises on enable where A is high (offset 0.5), and a disable's cell_rise is 0 to Z, where A is low
    assert enable.cell_rise == pytest.approx(0.1 + 0.5 + 0.3 * slews[:, None] + 5 * loads[None, :])
    assert enable.cell_fall == pytest.approx(0.1 + 0.3 * slews[:, None] + 5 * loads[None, :])
    assert enable.rise_transition == pytest.approx(0.03 + 0.5 + 0.2 * slews[:, None] + 4 * loads[None, :])
    assert disable.cell_rise == pytest.approx(0.05 + grid)
    assert disable.cell_fall == pytest.approx(0.55 + grid)
    assert disable.rise_transition is None and disable.fall_transition is None


@pytest.mark.parametrize("offsets", [(0.0, 0.2, 0.1, 0.7), (0.1, 0.0, 0.2, 0.7), (0.2, 0.1, 0.0, 0.7)])
def test_the_greatest_case_of_a_level_in_every_order(offsets):
    # Z = A&B floats while TE_B is high, so three cases drive it low and one high
    slews, loads = np.array([0.01, 0.1]), np.array([0.001, 0.01])
    cases = function.three_state_cases(function.Driven("A&B", "TE_B"), "TE_B", "Z", ["A", "B", "TE_B"])
    assert [case.level for case in cases] == [0, 0, 0, 1]
    enable, disable = library.three_state_tables(cases, _swept(cases, offsets, slews, loads), slews, loads)
    print(f"offsets {offsets}: enable cell_fall {enable.cell_fall[0, 0]:.3f}, disable cell_rise {disable.cell_rise[0, 0]:.3f}")
    assert enable.cell_fall[0, 0] == pytest.approx(0.1 + 0.2 + 0.3 * 0.01 + 5 * 0.001)
    assert disable.cell_rise[0, 0] == pytest.approx(0.05 + 0.2 + 0.1 * 0.01 + 2 * 0.001)


def test_centre_figures_of_the_disable_arc_take_its_delays_alone():
    slews, loads = np.array([0.01, 0.1, 1.0]), np.array([0.001, 0.01, 0.1])
    cases = function.three_state_cases(function.Driven("A", "TE_B"), "TE_B", "Z", ["A", "TE_B"])
    every = np.concatenate([slews, refine.midpoints(slews)]), np.concatenate([loads, refine.midpoints(loads)])
    figures, named = library.arc_centre_figures(cases, _swept(cases, (0.0, 0.5), *every), slews, loads)
    tables = sorted({figure.table for figure in figures})
    print("tables judged:", ", ".join(tables))
    assert tables == sorted([f"enable {name}" for name in TABLES] + ["disable cell_rise", "disable cell_fall"])
    assert sorted(named) == tables

    # the made-up tables are linear, so every centre lies on its bilinear value
    assert max(figure.share for figure in figures) < 1e-6


def _arc(pin, sense, slews, loads, offset, timing_type="combinational"):
    arc = library.ArcTables(pin, sense, timing_type=timing_type)
    for number, name in enumerate(TABLES):
        if timing_type == "three_state_disable" and "transition" in name:
            continue
        setattr(arc, name, 0.02 + offset + 0.001 * number + 0.3 * slews[:, None] + 5.0 * loads[None, :])
    return arc


def _model(plan):
    model = library.CellModel(plan.name, kit.kit_area(plan.name), plan.slews)
    for number, pin in enumerate(plan.inputs):
        model.inputs.append(library.InputPin(pin, 0.0023 + 1e-5 * number, 0.0022))
    for name, text in plan.outputs:
        three_state = plan.three_state.get(name, "")
        output = library.OutputPin(name, text, plan.loads[name], three_state=three_state, capacitance=(0.0172, 0.0169) if three_state else None)
        for number, pin in enumerate(plan.inputs):
            states = plan.states[(pin, name)]
            if isinstance(states[0], function.ThreeStateCase):
                output.arcs[pin] = [_arc(pin, "negative_unate", plan.slews, output.loads, 0.01, "three_state_enable"),
                                    _arc(pin, "positive_unate", plan.slews, output.loads, 0.02, "three_state_disable")]
                continue
            output.arcs[pin] = [_arc(pin, states[0].sense, plan.slews, output.loads, 0.01 * number)]
            base = 0.004 + 0.01 * plan.slews[:, None] + 0.05 * output.loads[None, :]
            output.power[pin] = (base, 0.8 * base)
        model.outputs.append(output)
    model.leakage = {"!" + "&!".join(plan.inputs): 0.02, "&".join(plan.inputs): 0.03}
    return model


@pytest.fixture(scope="module")
def written(kit_library, tmp_path_factory):
    print("inv_1, buf_1, nand2_1 and ebufn_8 with made-up tables on the kit's grids")
    models = [_model(library.plan_cell(cell, kit_library)) for cell in CELLS]
    path = tmp_path_factory.mktemp("threestate") / "threestate.lib"
    liberty.write_library(path, kit_library, models, "snorc lib --cells test")
    return path


def test_three_state_pin_in_liberty(written):
    parsed = parse_liberty(written.read_text())
    pin = parsed.get_group("cell", EBUFN).get_group("pin", "Z")
    print("Z:", {key: pin.get(key) for key in ("three_state", "capacitance", "rise_capacitance", "fall_capacitance")})
    assert _unquote(pin["three_state"]) == "(TE_B)"
    assert float(pin["rise_capacitance"]) == pytest.approx(0.0172) and float(pin["fall_capacitance"]) == pytest.approx(0.0169)
    assert float(pin["capacitance"]) == pytest.approx(0.01705)
    kinds = {_unquote(timing["timing_type"]): timing for timing in pin.get_groups("timing") if _unquote(timing["related_pin"]) == "TE_B"}
    assert sorted(kinds) == ["three_state_disable", "three_state_enable"]
    assert _unquote(kinds["three_state_enable"]["timing_sense"]) == "negative_unate"
    assert _unquote(kinds["three_state_disable"]["timing_sense"]) == "positive_unate"
    for name in ("rise_transition", "fall_transition"):
        table = kinds["three_state_disable"].get_group(name)
        assert _unquote(table.args[0]) == "scalar"
        assert np.asarray(table.get_array("values")).ravel() == pytest.approx([0.0])
    assert np.asarray(kinds["three_state_disable"].get_group("cell_rise").get_array("values")).shape == (7, 7)


def test_opensta_reads_and_yosys_maps_with_a_three_state_cell(written):
    cells = maptest.sta_read(written)
    print(f"  OpenSTA read {cells} cells with no warning")
    assert cells == len(CELLS)
    types = maptest.map_library(written)
    print(f"  Yosys mapped map_top to {', '.join(sorted(types))}")
    assert set(types) <= set(CELLS) and EBUFN not in types


CELL_TEXT = """library (test) {
  cell (tbuf) {
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_type : %s;
        cell_rise (del_1_2_2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
        cell_fall (del_1_2_2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
        rise_transition (scalar) { values ("0"); }
        fall_transition (del_1_2_2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
"""


@pytest.mark.parametrize("timing_type, taken", [("three_state_disable", True), ("combinational", False), ("three_state_enable", False)])
def test_a_scalar_table_is_taken_on_a_disable_arc_alone(timing_type, taken):
    cell = parse_liberty(CELL_TEXT % timing_type).get_group("cell", "tbuf")
    print(f"{timing_type}: a scalar rise_transition is {'taken' if taken else 'refused'}")
    if taken:
        slews, loads = library._grid(cell, "Z")
        assert list(slews) == [0.01, 0.1] and list(loads) == [0.001, 0.01]
    else:
        with pytest.raises(library.CharacteriseError, match="no index of its own"):
            library._grid(cell, "Z")


def test_a_three_state_model_without_its_off_capacitance_fails(kit_library):
    plan = library.plan_cell(EBUFN, kit_library)
    for given in (None, {"Y": (0.017, 0.016)}):
        with pytest.raises(library.CharacteriseError, match="capacitance with the driver off") as error:
            library.build_model(plan, 26.28, {}, {}, {}, 1.8, off_capacitance=given)
        print(f"off capacitance {given}: {error.value}")
