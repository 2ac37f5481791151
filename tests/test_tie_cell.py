# Tie cell in snorc lib

import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from snorc import cli, kit, maptest
from snorc.char import leakage, liberty, library

CELL = "sky130_fd_sc_hd__conb_1"


def _plan(corner="tt"):
    return library.plan_cell(CELL, kit.read_kit_liberty(corner, [CELL]))


def test_cell_without_inputs_is_planned_with_no_arcs_and_one_leakage_state():
    plan = _plan()
    states = leakage.input_states(plan.inputs)
    print(f"conb_1: inputs {plan.inputs}, outputs {plan.outputs}, {len(plan.arc_states())} arc states, leakage states {states}")
    assert plan.inputs == [] and plan.ports == kit.kit_subckt(CELL)[0]
    assert plan.outputs == [("HI", "1"), ("LO", "0")]
    assert plan.states == {} and plan.holds == {} and plan.arc_states() == []
    assert len(plan.slews) == 0 and all(len(loads) == 0 for loads in plan.loads.values())
    assert states == [{}] and leakage.state_when(states[0]) == ""


def test_constant_output_naming_a_pin_fails():
    kit_library = kit.read_kit_liberty("tt", [CELL])
    kit_library.cells[CELL].get_group("pin", "HI")["function"] = '"A"'
    with pytest.raises(library.CharacteriseError) as error:
        library.plan_cell(CELL, kit_library)
    message = str(error.value)
    print(f"conb_1: fails with: {message}")
    assert "function of HI names A, which is no input" in message and "\n" not in message


def test_tie_cell_is_written_without_arcs_and_read_by_opensta(tmp_path):
    print("conb_1 with a stand-in leakage figure: pins, pg_pins, functions, area and one leakage group, no timing")
    kit_library = kit.read_kit_liberty("tt", [CELL])
    plan = library.plan_cell(CELL, kit_library)
    model = library.build_model(plan, kit.kit_area(CELL), {}, {"": 2e-12}, {}, kit.corner("tt").vdd)
    path = liberty.write_library(tmp_path / "tie.lib", kit_library, [model], "snorc lib --cells test")

    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    assert float(cell["area"]) == pytest.approx(kit.kit_area(CELL))
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.002)
    groups = cell.get_groups("leakage_power")
    assert len(groups) == 1 and groups[0].get("when") is None
    assert sorted(str(pin.args[0]).strip('"') for pin in cell.get_groups("pg_pin")) == ["VGND", "VNB", "VPB", "VPWR"]
    for name, text in plan.outputs:
        pin = cell.get_group("pin", name)
        print(f"  {name}: function {pin['function']}, {len(pin.get_groups('timing'))} timing groups")
        assert str(pin["function"]).strip('"') == text
        assert pin.get_groups("timing") == [] and pin.get_groups("internal_power") == []
        assert pin.get("max_capacitance") is None
    assert not any(name in path.read_text() for name in ("del_1_", "power_outputs_", "power_inputs_"))
    assert maptest.sta_read(path) == 1


def test_snorc_lib_writes_the_tie_cell_with_a_leakage_of_0(capsys, tmp_path):
    print("conb_1's netlist holds two poly resistors and no junction, so its one state reads exactly 0 A, balanced")
    netlists = tmp_path / "extracted"
    assert cli.main(["extract", CELL, "--out", str(netlists), "--work", str(tmp_path / "work")]) == 0
    cells = tmp_path / "cells.txt"
    cells.write_text(CELL + "\n")
    argv = ["lib", "--cells", str(cells), "--corner", "tt", "--netlists", str(netlists), "--out", str(tmp_path / "lib"),
            "--run-dir", str(tmp_path / "runs"), "--jobs", "1"]
    assert cli.main(argv) == 0
    print("  " + capsys.readouterr().out.strip().replace("\n", "\n  "))

    # the deck's readings, both sides exactly 0 at the first two gmins
    output = (tmp_path / "runs" / "tt_025C_1v80" / CELL / "leakage" / "leakage.out").read_text()
    steps = leakage.read_steps(output, CELL, [], kit.corner("tt"))
    print(f"  readings: {steps}")
    assert steps == {"": [(1e-15, 0.0), (1e-16, 0.0)]}

    # the written cell
    path = tmp_path / "lib" / "tt_025C_1v80" / "snorc_sky130_fd_sc_hd__tt_025C_1v80.lib"
    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    groups = cell.get_groups("leakage_power")
    print(f"  cell_leakage_power {cell['cell_leakage_power']}, leakage_power value {groups[0]['value']}")
    assert float(cell["cell_leakage_power"]) == 0 and len(groups) == 1 and float(groups[0]["value"]) == 0
    # look for a negative zero outside comments, because the header quotes the command's paths (pytest-0)
    assert "-0" not in re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    for name, text in (("HI", "1"), ("LO", "0")):
        pin = cell.get_group("pin", name)
        assert str(pin["function"]).strip('"') == text and pin.get_groups("timing") == []
    assert maptest.sta_read(path) == 1
