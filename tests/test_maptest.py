# Yosys mapping check tests

from pathlib import Path

import pytest

from snorc import kit, maptest

PREFIX = "sky130_fd_sc_hd__"
FLOP_DESIGN = Path(__file__).resolve().parent / "cases" / "map" / "map_flop.v"
BLOCK = Path(__file__).resolve().parent / "cases" / "block" / "liberty"
SIX = ["a2bb2o_1", "mux2i_4", "fa_2", "inv_1", "buf_1", "nand2_1"]


def kit_library():
    return kit.kit_liberty("tt")


def sub_library(path, cells):
    """A copy of the kit's tt library holding only the named cells."""
    text = kit_library().read_text()
    first = text.index("cell (")
    groups = []
    for cell in cells:
        start = text.index(f'cell ("{PREFIX}{cell}")')
        groups.append(text[start:kit._group_end(text, start)])
    path.write_text(text[:first] + "\n".join(groups) + "\n}\n")
    return path


def no_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    return str(pending)


def test_kit_library_maps(capsys, tmp_path):
    library = kit_library()
    assert maptest.main([str(library), "--pending", no_rows(tmp_path)]) == 0
    output = capsys.readouterr().out
    print(output)
    assert f"pass {library}" in output

    types = maptest.map_library(library)
    print(f"cells: {types}")
    assert types and all(name.startswith(PREFIX) for name in types)


def test_missing_library_fails(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert maptest.main([str(missing), "--pending", no_rows(tmp_path)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert f"FAIL {missing}: OpenSTA: missing" in output


def test_truncated_library_fails(tmp_path):
    text = kit_library().read_text()
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(maptest.MapError) as error:
        maptest.map_library(truncated)
    print(error.value)
    assert "exited with" in str(error.value)


def test_library_without_the_function_fails(tmp_path):
    library = sub_library(tmp_path / "buffer.lib", ["buf_1"])
    with pytest.raises(maptest.MapError) as error:
        maptest.map_library(library)
    print(error.value)


def test_design_with_no_cell_fails(tmp_path):
    design = tmp_path / "wires.v"
    design.write_text("module wires (input a, output y);\n  assign y = a;\nendmodule\n")
    with pytest.raises(maptest.MapError, match="no cell") as error:
        maptest.map_library(kit_library(), design, "wires")
    print(error.value)


def test_cells_outside_the_library_are_named():
    netlist = {"modules": {"top": {"cells": {"u1": {"type": "and2"}, "u2": {"type": "$_NOT_"}}}}}
    types = maptest.mapped_cells(netlist, "top")
    assert maptest.foreign_cells(types, {"and2", "or2"}) == ["$_NOT_"]
    assert maptest.foreign_cells(types, {"and2", "$_NOT_"}) == []
    with pytest.raises(maptest.MapError, match="not in the mapped netlist"):
        maptest.mapped_cells(netlist, "other")


def test_log_lines_are_judged():
    log = "Loading\nWarning: Replacing memory\nABC RESULTS: 2 cells\nERROR: ABC failed\n"
    assert maptest.log_problems(log) == ["Warning: Replacing memory", "ERROR: ABC failed"]
    assert maptest.log_problems("ABC RESULTS: 2 cells\n") == []


def test_library_text_is_read():
    text = 'library (x) {\n  cell ("and2") {\n  }\n  cell (dff) {\n    ff ("IQ", "IQN") {\n    }\n  }\n}\n'
    assert maptest.library_cells(text) == {"and2", "dff"}
    assert maptest.has_flops(text)
    assert not maptest.has_flops(text.replace("ff (", "latch ("))


def test_listed_miss_does_not_fail_and_a_cleared_row_does(tmp_path, capsys):
    print("a miss under its own row is printed, not failed; a listed library that maps must lose its row")
    buffer = sub_library(tmp_path / "buffer.lib", ["buf_1"])
    pending = tmp_path / "pending"
    pending.write_text(f"{maptest.listed_key(buffer)}  a buffer cannot map the design\n")
    assert maptest.main([str(buffer), "--pending", str(pending)]) == 0
    assert "listed miss" in capsys.readouterr().out

    pending.write_text(f"{maptest.listed_key(kit_library())}  stale row\n")
    assert maptest.main([str(kit_library()), "--pending", str(pending)]) == 1
    assert "must be removed" in capsys.readouterr().out


def test_judge_in_both_orders():
    ok, bad = ("a.lib", None, None), ("b.lib", None, "refused")
    for outcomes in ([ok, bad], [bad, ok]):
        assert maptest.judge(outcomes, {}) == ["b.lib: refused"]
        assert maptest.judge(outcomes, {maptest.listed_key("b.lib"): "r"}) == []


def test_unread_library_fails_even_when_listed():
    outcomes = [("b.lib", "syntax error", None)]
    assert maptest.judge(outcomes, {maptest.listed_key("b.lib"): "r"}) == ["b.lib: OpenSTA: syntax error"]


def test_opensta_reads_the_kit_library():
    assert maptest.sta_read(kit_library()) > 100


def test_opensta_read_fails_on_truncated_and_missing(tmp_path):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(kit_library().read_text()[:5000])
    with pytest.raises(maptest.MapError, match="OpenSTA exited"):
        maptest.sta_read(truncated)
    with pytest.raises(maptest.MapError, match="missing"):
        maptest.sta_read(tmp_path / "none.lib")


def test_missing_pending_list_fails(tmp_path, capsys):
    assert maptest.main([str(kit_library()), "--pending", str(tmp_path / "none")]) == 1
    assert "missing" in capsys.readouterr().out


def fake_yosys(tmp_path, monkeypatch, body):
    """Put a stand-in yosys first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "yosys"
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


def test_six_cells_map_the_top_design(tmp_path):
    print("the six-cell set maps map_top with its own cells only")
    library = sub_library(tmp_path / "six.lib", SIX)
    types = maptest.map_library(library)
    print(f"cells: {types}")
    assert set(types) <= {PREFIX + cell for cell in SIX}
    assert PREFIX + "nand2_1" in types


@pytest.mark.parametrize("missing, message", [
    ("buf_1", "ERROR: ABC failed"),
    ("inv_1", "ERROR: ABC failed"),
    ("nand2_1", "Assertion"),
])
def test_library_short_of_a_basic_cell_fails(tmp_path, capsys, missing, message):
    library = sub_library(tmp_path / f"no_{missing}.lib", [cell for cell in SIX if cell != missing])
    assert maptest.main([str(library), "--pending", no_rows(tmp_path)]) == 1
    output = capsys.readouterr().out
    print(output)
    failures = [line for line in output.splitlines() if line.startswith(f"maptest: FAIL {library}: Yosys exited with")]
    assert len(failures) == 1 and message in failures[0]


def test_flop_design_without_a_flop_fails(tmp_path, capsys):
    library = sub_library(tmp_path / "six.lib", SIX)
    arguments = [str(library), "--design", str(FLOP_DESIGN), "--pending", no_rows(tmp_path)]
    assert maptest.main(arguments) == 1
    output = capsys.readouterr().out
    print(output)
    assert f"FAIL {library}: the design needs a flop and the library has none, so Yosys left $_DFF_P_ unmapped\n" in output


def test_kit_library_maps_the_flop_design():
    print("dfflibmap places a kit flop")
    types = maptest.map_library(kit_library(), FLOP_DESIGN)
    print(f"cells: {types}")
    assert any(name.startswith(PREFIX + "df") for name in types)
    assert all(name.startswith(PREFIX) for name in types)


def block_library(path, cells, corner="tt_025C_1v80"):
    """The block's libraries of the named cells at a corner, written by the cell study, joined into one library."""
    groups, header = [], None
    for cell in cells:
        text = (BLOCK / corner / f"{PREFIX}{cell}.lib").read_text()
        first = text.index("cell (")
        header = header or text[:first]
        start = text.index(f'cell ("{PREFIX}{cell}")')
        groups.append(text[start:kit._group_end(text, start)])
    path.write_text(header + "\n".join(groups) + "\n}\n")
    return path


# Yosys 0.69 dfflibmap finds no D flop in sdfxtp_1, whose next_state is "(D&!SCE) | (SCD&SCE)", whether its test_cell
# is there (snorc's library) or not, and stops with "ERROR: FF map_flop.$auto$ff.cc:337:slice$82 (type $_DFF_P_)
# cannot be legalized: D flip-flops are not supported".
@pytest.mark.xfail(raises=maptest.MapError, strict=True, reason="dfflibmap cannot use the scan flop sdfxtp_1")
def test_flop_design_maps_with_sdfxtp_1(tmp_path):
    library = block_library(tmp_path / "seven.lib", SIX + ["sdfxtp_1"])
    assert "test_cell" in library.read_text()
    try:
        types = maptest.map_library(library, FLOP_DESIGN)
    except maptest.MapError as error:
        print(f"expected failure: {error}")
        assert "D flip-flops are not supported" in str(error)
        raise
    print(f"cells: {types}")
    assert PREFIX + "sdfxtp_1" in types


def test_flop_cells_left_by_yosys_are_named():
    assert maptest.foreign_message(["$_DFF_P_"], False) == (
        "the design needs a flop and the library has none, so Yosys left $_DFF_P_ unmapped")
    assert maptest.foreign_message(["$_DFF_P_", "$_NOT_"], False).endswith("(also not in the library: $_NOT_)")
    assert maptest.foreign_message(["$_DFF_P_"], True) == "mapped cells not in the library: $_DFF_P_"
    assert maptest.foreign_message(["$_NOT_"], False) == "mapped cells not in the library: $_NOT_"
    for name in ("$_DFF_P_", "$_DFFE_PP_", "$_SDFF_PP0_", "$_DLATCH_P_", "$_ALDFF_PP_", "$_SR_PP_", "$_FF_"):
        assert maptest.YOSYS_FLOP.match(name), name
    for name in ("$_NOT_", "$_MUX_", "$_NAND_", "sky130_fd_sc_hd__dfxtp_1"):
        assert not maptest.YOSYS_FLOP.match(name), name


def test_missing_design_fails(tmp_path, capsys):
    arguments = [str(kit_library()), "--design", str(tmp_path / "none.v"), "--pending", no_rows(tmp_path)]
    assert maptest.main(arguments) == 1
    output = capsys.readouterr().out
    print(output)
    assert "none.v is missing" in output


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(maptest.MapError, match="yosys is not on PATH") as error:
        maptest.map_library(kit_library())
    print(error.value)


def test_yosys_time_out_fails(tmp_path, monkeypatch):
    fake_yosys(tmp_path, monkeypatch, "exec sleep 5")
    monkeypatch.setattr(maptest, "TIMEOUT", 0.5)
    with pytest.raises(maptest.MapError, match="did not finish in 0.5 s") as error:
        maptest.map_library(kit_library())
    print(error.value)


def test_unwritten_netlist_fails(tmp_path, monkeypatch):
    fake_yosys(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(maptest.MapError, match="mapped netlist unreadable") as error:
        maptest.map_library(kit_library())
    print(error.value)
