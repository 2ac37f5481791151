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
    model = library.CellModel(CELL, kit.kit_area(CELL), "X", "(B1&B2) | (!A1_N&!A2_N)", slews, loads)
    base = np.arange(9, dtype=float).reshape(3, 3) * 0.01 + 0.1
    for index, pin in enumerate(["A1_N", "A2_N", "B1", "B2"]):
        sense = "negative_unate" if pin.endswith("_N") else "positive_unate"
        state = library.ArcTables(pin, sense, "!A2_N&!B1&!B2" if pin == "A1_N" else "", "A2_N == 1'b0 && B1 == 1'b0 && B2 == 1'b0" if pin == "A1_N" else "")
        for offset, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
            setattr(state, name, base + index + offset * 0.001)
        model.arcs[pin] = [library.slowest(pin, sense, [state]), state] if state.when else [state]
        model.inputs.append(library.InputPin(pin, 0.0014 + index * 1e-5, 0.0013))
        model.power[pin] = (base * 0.1, base * 0.05)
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
