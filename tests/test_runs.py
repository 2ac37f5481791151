# Characterisation runs, their records and the rerun of one arc

import json
from concurrent.futures import ProcessPoolExecutor

import numpy as np
import pytest
from liberty.parser import parse_liberty

from snorc import cli, kit
from snorc.char import measure, runs
from snorc.extract import magic
from snorc.char.library import CharacteriseError, plan_cell
from conftest import CASES

SWITCHES = CASES / "arc"
INV, BUF = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"


def _plans(*cells):
    kit_library = kit.read_kit_liberty("tt", cells)
    return [plan_cell(cell, kit_library) for cell in cells]


@pytest.mark.parametrize("text, found", [("A-Y", INV), ("inv_1:A-Y", INV), (f"{BUF}:A-X", BUF), ("A-X", BUF)])
def test_arc_names_one_arc(text, found):
    assert runs.parse_arc(text, _plans(INV, BUF)) == (found, "A", text.rpartition(":")[2].split("-")[1])


@pytest.mark.parametrize("text, says", [
    ("A-Y", "in sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1"),
    ("B-X", "in no cell"),
    ("buf_1:A-Y", "in no cell"),
    ("AY", "PIN-OUT"),
    ("A-", "PIN-OUT"),
])
def test_arc_that_names_no_single_arc_fails(text, says):
    with pytest.raises(CharacteriseError) as error:
        runs.parse_arc(text, _plans(INV, "sky130_fd_sc_hd__nand2_1"))
    print(error.value)
    assert says in str(error.value)


def test_missing_garbled_or_stale_results_fail(tmp_path):
    cases = ((None, "no results"), ("{", "no results"), (json.dumps({"fingerprint": "old"}), "another netlist"))
    for number, (content, says) in enumerate(cases):
        folder = tmp_path / f"case{number}"
        folder.mkdir()
        if content is not None:
            (folder / runs.RESULTS).write_text(content)
        with pytest.raises(CharacteriseError, match=says):
            runs.load(folder, "new", "inv_1 A-Y")
    runs.save(tmp_path / "garbled", "new", {"points": {"0_0": {"delay": [1.0]}}})
    with pytest.raises(CharacteriseError, match="garbled"):
        runs._points(runs.load(tmp_path / "garbled", "new", "x"), "x")


def test_results_short_of_the_states_or_garbled_fail():
    point = {"delay": [1, 2], "transition": [1, 2], "charge": [0, 0], "energy": [0, 0], "span": [1, 1]}
    assert runs._points({"points": {"0_0": point}}, "x")["0_0"].delay == (1, 2)
    for garbled in ({**point, "delay": [1]}, {**point, "span": ["a", 1]}, {"delay": [1, 2]}):
        with pytest.raises(CharacteriseError, match="garbled record of point 0_1") as error:
            runs._points({"points": {"0_0": point, "0_1": garbled}}, "x")
        print(f"  {error.value}")
    with pytest.raises(CharacteriseError, match="no points"):
        runs._points({"seconds": 1}, "x")
    with pytest.raises(CharacteriseError, match="every input state"):
        runs._leakage({"leakage": {"A": 1e-12}}, "x", ["A", "!A"])
    with pytest.raises(CharacteriseError, match="each of 7 slews"):
        runs._input_power({"rise": [0.0] * 7, "fall": [0.0] * 6}, "x", 7)


def _tables(path, cell):
    group = parse_liberty(path.read_text()).get_group("cell", cell)
    tables = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for name in ("cell_rise", "cell_fall"):
                tables[(pin.args[0], str(timing["related_pin"]), name)] = np.array(timing.get_group(name).get_array("values"))
    return tables


def test_one_arc_runs_again_and_the_rest_is_read_back(tmp_path, capsys):
    print("switch inverter and buffer: a full run, then --arc A-Y runs the inverter's arc alone")
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{INV}\n{BUF}\n")
    common = ["lib", "--cells", str(cells), "--corner", "tt", "--netlists", str(SWITCHES), "--run-dir", str(tmp_path / "runs"), "--jobs", "2"]
    assert cli.main(common + ["--out", str(tmp_path / "full")]) == 0
    full = capsys.readouterr().out
    print(full)
    # 49 grid points and 36 centres a cell, two transients each, and no centre that refines
    assert "340 transients" in full and "refined" not in full

    assert cli.main(common + ["--out", str(tmp_path / "arc"), "--arc", "A-Y"]) == 0
    again = capsys.readouterr().out
    print(again)
    assert "170 transients" in again
    name = "snorc_sky130_fd_sc_hd__tt_025C_1v80.lib"
    for cell in (INV, BUF):
        before, after = _tables(tmp_path / "full" / "tt_025C_1v80" / name, cell), _tables(tmp_path / "arc" / "tt_025C_1v80" / name, cell)
        assert before.keys() == after.keys() and before
        for key in before:
            assert after[key] == pytest.approx(before[key], rel=1e-6)
    assert "--arc A-Y" in (tmp_path / "arc" / "tt_025C_1v80" / name).read_text()

    # the same library again from the records alone
    assert cli.main(common + ["--out", str(tmp_path / "records"), "--from-runs"]) == 0
    assert "0 transients" in capsys.readouterr().out
    before, after = (tmp_path / "full" / "tt_025C_1v80" / name).read_text(), (tmp_path / "records" / "tt_025C_1v80" / name).read_text()
    assert before.split("*/", 1)[1] == after.split("*/", 1)[1]

    # a changed netlist makes every record stale
    changed = tmp_path / "changed"
    changed.mkdir()
    for cell in (INV, BUF):
        text = (SWITCHES / f"{cell}.spice").read_text()
        (changed / f"{cell}.spice").write_text(text.replace("2f", "3f"))
    arguments = common + ["--out", str(tmp_path / "stale"), "--arc", "A-Y"]
    arguments[arguments.index(str(SWITCHES))] = str(changed)
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    print(error)
    assert "another netlist" in error and error.count("\n") == 1


def _fa2_state(job):
    cell, state, setup, run_dir = job
    point = [("0_0", setup.slews[0], setup.loads[0])]
    return state, measure.sweep(cell, state, setup, run_dir, point)["0_0"]


def test_full_adder_measures_both_output_edges_of_every_state(tmp_path):
    print("fa_2 at tt: every state of every arc, at the least slew and load, gives both output edges")
    cell = "sky130_fd_sc_hd__fa_2"
    netlist = magic.extract_cell(cell, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    kit_library = kit.read_kit_liberty("tt", [cell])
    plan = plan_cell(cell, kit_library)
    jobs = []
    for (pin, output), states in plan.states.items():
        setup = runs.conditions_of(plan, output, kit.corner("tt"), kit_library, netlist, "combined")
        jobs += [(cell, state, setup, tmp_path / "runs" / state.label) for state in states]
    assert len(jobs) == 18
    with ProcessPoolExecutor(max_workers=2) as pool:
        for state, point in pool.map(_fa2_state, jobs):
            first, second = ("rise", "fall") if state.sense == "positive_unate" else ("fall", "rise")
            print(f"  {state.label:12s} {state.sense:15s} output {first} {point.delay[0] * 1e12:6.1f} ps, {second} {point.delay[1] * 1e12:6.1f} ps")
            assert 0 < point.delay[0] < 1e-9 and 0 < point.delay[1] < 1e-9
            assert point.transition[0] > 0 and point.transition[1] > 0
