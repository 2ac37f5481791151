# Liberty writer

import numpy as np
import pytest
from liberty.parser import parse_liberty

from snorc import kit, maptest
from snorc.char import liberty, library

CELL = "sky130_fd_sc_hd__a2bb2o_1"


def _model(kit_library):
    slews = np.array([0.01, 0.1, 1.0])
    loads = np.array([0.0005, 0.01, 0.1])
    model = library.CellModel(CELL, kit.kit_area(CELL), slews)
    output = library.OutputPin("X", "(B1&B2) | (!A1_N&!A2_N)", loads)
    base = np.arange(9, dtype=float).reshape(3, 3) * 0.01 + 0.1
    for index, pin in enumerate(["A1_N", "A2_N", "B1", "B2"]):
        sense = "negative_unate" if pin.endswith("_N") else "positive_unate"
        state = library.ArcTables(pin, sense, "!A2_N&!B1&!B2" if pin == "A1_N" else "", "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0" if pin == "A1_N" else "")
        for offset, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
            setattr(state, name, base + index + offset * 0.001)
        output.arcs[pin] = [library.default_arc(pin, sense, [state]), state] if state.when else [state]
        model.inputs.append(library.InputPin(pin, 0.0014 + index * 1e-5, 0.0013))
        output.power[pin] = (base * 0.1, base * 0.05)
    model.outputs.append(output)
    model.leakage = {"!A1_N&!A2_N&!B1&!B2": 0.5, "A1_N&A2_N&B1&B2": 0.25}
    return model


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    kit_library = kit.read_kit_liberty("ss_n40C_1v60", [CELL])
    path = tmp_path_factory.mktemp("lib") / "test.lib"
    liberty.write_library(path, kit_library, [_model(kit_library)], "snorc lib --cells test")
    return path, kit_library


def test_tables_and_arcs_read_back(written):
    path, _ = written
    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    timings = cell.get_group("pin", "X").get_groups("timing")
    print(f"{len(timings)} timing groups")
    assert len(timings) == 5
    whens = [str(timing.get("when")).strip('"') for timing in timings if timing.get("when") is not None]
    assert whens == ["!A2_N&!B1&!B2"]
    b2 = [timing for timing in timings if str(timing["related_pin"]).strip('"') == "B2"][0]
    values = np.array(b2.get_group("cell_fall").get_array("values"))
    assert values[2, 1] == pytest.approx(0.1 + 0.07 + 3 + 0.001)
    assert values[1, 2] == pytest.approx(0.1 + 0.05 + 3 + 0.001)
    assert str(b2["timing_sense"]).strip('"') == "positive_unate"
    pin = cell.get_group("pin", "B2")
    assert float(pin["rise_capacitance"]) == pytest.approx(0.00143)
    assert float(pin["capacitance"]) == pytest.approx(0.5 * (0.00143 + 0.0013))


def test_near_equal_driver_points_stay_apart(written):
    print("the kit's ss_n40C driver index holds 1.7747680 and 1.7747683, which must stay increasing")
    path, kit_library = written
    group = parse_liberty(path.read_text()).get_groups("normalized_driver_waveform")[0]
    written_index = np.asarray(group.get_array("index_1")).ravel()
    assert np.all(np.diff(written_index) > 0)
    assert written_index == pytest.approx(kit_library.driver_slews, rel=1e-9)


def test_opensta_reads_it_without_warning(written):
    path, _ = written
    assert maptest.sta_read(path) == 1


def test_header_repeats_the_kit(written):
    path, kit_library = written
    text = parse_liberty(path.read_text())
    for name in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "input_threshold_pct_rise", "slew_derate_from_library"):
        assert float(text[name]) == kit_library.attributes[name]
    assert str(text["time_unit"]).strip('"') == "1ns"
    assert str(text["default_operating_conditions"]).strip('"') == "ss_n40C_1v60"


def _adder(slews):
    """A made-up two-output cell on fa_2's pins: COUT with two arcs a pin and SUM non-unate, loads of its own."""
    model = library.CellModel("sky130_fd_sc_hd__fa_2", kit.kit_area("sky130_fd_sc_hd__fa_2"), slews)
    base = np.arange(9, dtype=float).reshape(3, 3) * 0.01 + 0.2
    for pin in ("A", "B", "CIN"):
        model.inputs.append(library.InputPin(pin, 0.003, 0.0029, power=(np.array([0.001, 0.002, 0.003]), np.array([0.004, 0.005, 0.006]))))
    for name, text, loads, senses in (
        ("COUT", "(A&B) | (A&CIN) | (B&CIN)", np.array([0.0005, 0.01, 0.1]), ["positive_unate"]),
        ("SUM", "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)", np.array([0.0005, 0.02, 0.2]), ["positive_unate", "negative_unate"]),
    ):
        output = library.OutputPin(name, text, loads)
        for pin in ("A", "B", "CIN"):
            states = []
            for number, sense in enumerate(senses):
                state = library.ArcTables(pin, sense, f"when{number}", f"cond{number}")
                for offset, table in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
                    setattr(state, table, base + number + offset * 0.001)
                states.append(state)
            first, second = [name for name in ("A", "B", "CIN") if name != pin]
            for state, level in zip(states, ("!", "")):
                state.when = f"{level}{first}&!{second}"
                state.sdf_cond = f"{first} == 1'b{0 if level else 1} && {second} == 1'b0"
            output.arcs[pin] = library.pin_arcs(pin, "non_unate" if len(senses) > 1 else senses[0], states)
            output.power[pin] = (base * 0.1, base * 0.05)
        model.outputs.append(output)
    model.leakage = {"!A&!B&!CIN": 0.5, "A&B&CIN": 0.25}
    return model


def test_two_outputs_write_both_pins(tmp_path):
    print("fa_2-like cell: COUT and SUM each with its own function, loads and arcs; input pins carry power")
    kit_library = kit.read_kit_liberty("tt", ["sky130_fd_sc_hd__fa_2"])
    path = tmp_path / "adder.lib"
    model = _adder(np.array([0.01, 0.1, 1.0]))
    liberty.write_library(path, kit_library, [model], "snorc lib --cells test")
    cell = parse_liberty(path.read_text()).get_group("cell", "sky130_fd_sc_hd__fa_2")
    for output in model.outputs:
        pin = cell.get_group("pin", output.name)
        assert str(pin["function"]).strip('"') == output.function
        assert float(pin["max_capacitance"]) == pytest.approx(output.loads[-1])
        timings = pin.get_groups("timing")
        senses = {str(timing["timing_sense"]).strip('"') for timing in timings if timing.get("when") is None}
        print(f"  {output.name}: {len(timings)} timing groups, default senses {senses}")
        index = np.asarray(timings[0].get_group("cell_rise").get_array("index_2")).ravel()
        assert index == pytest.approx(output.loads)
    assert {str(t["timing_sense"]).strip('"') for t in cell.get_group("pin", "SUM").get_groups("timing") if t.get("when") is None} == {"non_unate"}
    power = cell.get_group("pin", "A").get_group("internal_power")
    assert np.asarray(power.get_group("fall_power").get_array("values")).ravel() == pytest.approx([0.004, 0.005, 0.006])
    assert maptest.sta_read(path) == 1
