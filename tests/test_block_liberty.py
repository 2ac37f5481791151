# Each cell's library of each corner for the block

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES
from snorc import cli, kit, maptest
from snorc.compare import cells

INV, BUF = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"
BLOCK = Path(__file__).parent / "cases" / "block" / "liberty"
# every cell of cells.txt has run at every corner, sdfxtp_1 included
BUILT = kit.read_cell_list(Path(__file__).parents[1] / "cells.txt")


def _study(tmp_path):
    print("inv_1 as a switch at tt: snorc lib leaves the run records that the block libraries are written from")
    listed = tmp_path / "cells.txt"
    listed.write_text(f"{INV}\n")
    arguments = ["lib", "--cells", str(listed), "--corner", "tt", "--netlists", str(CASES / "arc"), "--run-dir",
                 str(tmp_path / "runs"), "--jobs", "2", "--out", str(tmp_path / "lib")]
    assert cli.main(arguments) == 0
    return {"commit": "1234abc", "command": "python -m snorc.compare.cells run tt_025C_1v80 --jobs 2", "cells": {INV: {"out": ["kit median 10.01% (limit 10%)"]}, BUF: {"failed": "snorc lib: no netlist"}},
            "library": []}


def _header(path):
    return path.read_text().split("*/", 1)[0]


def test_block_library_holds_its_cell_and_says_it_is_never_released(tmp_path):
    study = _study(tmp_path)
    written = cells.write_block_libraries("tt_025C_1v80", study, "python -m snorc.compare.cells judge tt_025C_1v80",
                                          root=tmp_path / "block", runs=tmp_path / "runs", netlists=CASES / "arc")
    path = tmp_path / "block" / "tt_025C_1v80" / f"{INV}.lib"
    print(f"  written: {written}")
    assert written[INV] == {"path": str(path), "released": False}
    assert written[BUF] == {"failed": "snorc lib: no netlist"}
    assert not (tmp_path / "block" / "tt_025C_1v80" / f"{BUF}.lib").exists()

    header = _header(path)
    print(header)
    assert "never released" in header and "at commit 1234abc." in header
    assert "(python -m snorc.compare.cells judge tt_025C_1v80) at commit " in header
    assert "Left out of the corner's library: kit median 10.01% (limit 10%)." in header
    library = parse_liberty(path.read_text())
    assert str(library.args[0]).strip('"') == "snorc_sky130_fd_sc_hd__tt_025C_1v80_inv_1"
    assert [str(group.args[0]).strip('"') for group in library.get_groups("cell")] == [INV]
    assert maptest.sta_read(path) == 1

    # only the chosen cells are written again
    again = cells.write_block_libraries("tt_025C_1v80", study, "x", cells=[BUF], root=tmp_path / "again",
                                        runs=tmp_path / "runs", netlists=CASES / "arc")
    assert list(again) == [BUF] and not (tmp_path / "again").exists()


def test_report_names_the_cells_that_the_released_library_leaves_out():
    study = {
        "library": [INV],
        "cells": {INV: {"median": 7.41, "grid_median": 6.76}, BUF: {"median": 10.84, "grid_median": 10.89},
                  "sky130_fd_sc_hd__ebufn_8": {"failed": "snorc lib: no cell left to write"}},
        "block": {INV: {"path": "a"}, BUF: {"path": "b"}, "sky130_fd_sc_hd__ebufn_8": {"path": "c"}},
    }
    lines = cells.block_lines("ss_n40C_1v60", study)
    print("\n".join(lines))
    assert lines[1] == "tests/cases/block/liberty/ss_n40C_1v60/ holds inv_1, buf_1, ebufn_8."
    assert lines[2] == ("Of these the released library leaves out buf_1 (kit median 10.84%, 10.89% at the kit's points), "
                        "ebufn_8 (not judged by signoff, because refinement leaves it out).")
    study["block"]["sky130_fd_sc_hd__ebufn_8"].update({"median": 12.5, "grid_median": 13.25})
    assert cells.block_lines("ss_n40C_1v60", study)[2].endswith(
        "ebufn_8 (left out by refinement, kit median of its block library 12.50%, 13.25% at the kit's points).")
    print("a flop's block library carries signoff's constraint median as well")
    study["block"]["sky130_fd_sc_hd__ebufn_8"]["constraint_median"] = 9.2
    assert cells.block_lines("ss_n40C_1v60", study)[2].endswith(
        "13.25% at the kit's points, and signoff's median of its constraints against the kit "
        "(kit_median_error_ss_n40C_1v60_constraints_pct) 9.20%).")
    del study["block"]["sky130_fd_sc_hd__ebufn_8"]["constraint_median"]
    study["block"][BUF] = {"failed": "no run records"}
    assert "No file was written for buf_1 (no run records)." in cells.block_lines("ss_n40C_1v60", study)
    assert cells.block_lines("tt_025C_1v80", {"cells": {}}) == ["", "No block library was written from this run."]


@pytest.mark.parametrize("corner", kit.CORNERS)
def test_committed_block_libraries_read_in_opensta_one_cell_each(corner):
    folder = BLOCK / corner
    print(f"{corner}: every built cell has its own library in {folder}")
    assert sorted(path.name for path in folder.glob("*.lib")) == sorted(f"{cell}.lib" for cell in BUILT)
    for cell in BUILT:
        path = folder / f"{cell}.lib"
        header = _header(path)
        assert "never released" in header and re.search(r"Generated by snorc \(python -m snorc\.compare\.cells \w+ ", header)
        library = parse_liberty(path.read_text())
        assert str(library.args[0]).strip('"') == cells.block_library_name(corner, cell)
        assert [str(group.args[0]).strip('"') for group in library.get_groups("cell")] == [cell]
        assert maptest.sta_read(path) == 1
        print(f"  {kit.short_cell_name(cell)}: read with no warning, one cell")

    # the block reads a corner's files together
    assert maptest.sta_read(*sorted(folder.glob("*.lib"))) == len(BUILT)


def test_two_libraries_of_one_name_fail_to_read_together(tmp_path):
    print("OpenSTA warns when a second library of the same name is read, which is why each file has a name of its own")
    source = Path(__file__).parents[1] / "liberty" / "sample" / "tt_025C_1v80" / "snorc_sky130_fd_sc_hd__tt_025C_1v80.lib"
    copies = [tmp_path / "one.lib", tmp_path / "two.lib"]
    for copy in copies:
        copy.write_text(source.read_text())
    assert maptest.sta_read(copies[0]) == source.read_text().count('\n    cell ("')
    with pytest.raises(maptest.MapError, match="already exists"):
        maptest.sta_read(*copies)


def test_block_libraries_are_judged_under_a_name_of_their_own():
    print("a block library left out by refinement is judged by signoff's reference under its own name and files")
    project = Path(__file__).parents[1] / "signoff" / "snorc.toml"
    libraries = [f"tests/cases/block/liberty/ss_100C_1v60/{cell}.lib" for cell in ("sky130_fd_sc_hd__ebufn_8", BUF)]
    text = cells.signoff_config("ss_100C_1v60", ["sky130_fd_sc_hd__ebufn_8", BUF], Path("build/cells/ss_100C_1v60"),
                                project=project, name="cells-ss_100C_1v60-block", libraries=libraries)
    print(text)
    assert 'name = "cells-ss_100C_1v60-block"' in text
    assert f'lib = ["{libraries[0]}", "{libraries[1]}"]' in text
    assert 'cells = ["sky130_fd_sc_hd__ebufn_8", "sky130_fd_sc_hd__buf_1"]' in text
    plain = cells.signoff_config("ss_100C_1v60", [BUF], Path("build/cells/ss_100C_1v60"), project=project)
    assert 'name = "cells-ss_100C_1v60"' in plain and 'lib = ["build/cells/ss_100C_1v60/liberty/*/ss_100C_1v60/*.lib"]' in plain
    with pytest.raises(cells.CornersError, match="no corner nokit_corner"):
        cells.signoff_config("nokit_corner", [BUF], Path("x"), project=project)


def test_a_cell_takes_the_commit_of_its_last_run():
    full = {"command": "python -m snorc.compare.cells run tt_025C_1v80 --jobs 2", "commit": "aaaaaaa"}
    again = {"command": "python -m snorc.compare.cells run tt_025C_1v80 --jobs 3 --cells sky130_fd_sc_hd__ebufn_8", "commit": "bbbbbbb"}
    short = {"command": "python -m snorc.compare.cells run tt_025C_1v80 --jobs 3 --cells buf_1 nand2_1", "commit": "ccccccc"}
    study = {"runs": [full, again, short]}
    print("runs: the whole list, then ebufn_8 by its full name, then buf_1 and nand2_1 by their short names")
    assert cells.run_commit(study, "sky130_fd_sc_hd__ebufn_8") == "bbbbbbb"
    assert cells.run_commit(study, BUF) == "ccccccc"
    assert cells.run_commit(study, INV) == "aaaaaaa"
    assert cells.run_commit({"runs": [short, full]}, BUF) == "aaaaaaa"
    assert cells.run_commit({"command": full["command"], "commit": "ddddddd"}, INV) == "ddddddd"
    with pytest.raises(cells.CornersError, match="inv_1: no run of the study characterised it"):
        cells.run_commit({"runs": [short]}, INV)


def test_a_configuration_that_signoff_cannot_read_stops_the_study(tmp_path):
    print("signoff exits 2 on a garbled scratch configuration, which is no verdict and stops the study")
    config = tmp_path / "block.toml"
    with pytest.raises(cells.CornersError, match=r"signoff run .*block\.toml: exit 2"):
        cells.run_signoff(config, "include = [\n", "reference")
    assert (tmp_path / "block.out").read_text().strip()
