# Model sets, plain netlists and the five-corner study

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from snorc import cli, kit, ngspice
from snorc.compare import cells, corners

ROOT = Path(__file__).resolve().parent.parent
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


# Model sets
@pytest.mark.parametrize("process, corner", [("tt", "tt"), ("ss", "ss_100C_1v60"), ("ff", "ff_n40C_1v95")])
def test_discrete_files_of_each_corner(process, corner):
    paths = kit.model_includes(corner, models="discrete")
    names = [path.name for path in paths]
    print(f"{corner}: {', '.join(names)}")
    assert names == [
        f"sky130_fd_pr__nfet_01v8__{process}.pm3.spice",
        "sky130_fd_pr__nfet_01v8__mismatch.corner.spice",
        f"sky130_fd_pr__pfet_01v8_hvt__{process}.pm3.spice",
        "sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice",
    ]
    corner_file = (kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "corners" / f"{process}.spice").read_text()
    assert all(f"libs.ref/sky130_fd_pr/spice/{name}" in corner_file for name in names)
    assert all(path.is_file() and "libs.ref" in path.parts for path in paths)


def test_special_nfet_comes_with_the_discrete_nfet():
    print("the discrete nfet_01v8 file defines special_nfet_01v8 itself, so no file of its own is included")
    nfet = kit.model_includes("ss_n40C_1v60", models="discrete")[0]
    assert ".subckt  sky130_fd_pr__special_nfet_01v8 " in nfet.read_text()
    combined = [path.name for path in kit.model_includes("ss_n40C_1v60")]
    assert "sky130_fd_pr__special_nfet_01v8__ss.pm3.spice" in combined
    assert kit.model_header("tt") == kit.model_header("tt", models="combined")
    assert ".option scale=1.0u" in kit.model_header("tt", models="discrete")


def _fake_kit(tmp_path, corner_text):
    corners_dir = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "corners"
    corners_dir.mkdir(parents=True)
    if corner_text is not None:
        (corners_dir / "tt.spice").write_text(corner_text)
    return corners_dir


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    _fake_kit(tmp_path, '.include "../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice"\n'
              '.include "../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice"\n')
    with pytest.raises(kit.KitError) as error:
        kit.model_includes("tt", models="discrete")
    print(error.value)
    assert "sky130_fd_pr__nfet_01v8__tt.pm3.spice is missing" in str(error.value)
    assert "\n" not in str(error.value)


def test_corner_without_a_device_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    _fake_kit(tmp_path, '.include "../../../libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice"\n')
    with pytest.raises(kit.KitError, match="includes no model file of pfet_01v8_hvt") as error:
        kit.model_includes("tt", models="discrete")
    print(error.value)


def test_missing_corner_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    _fake_kit(tmp_path, None)
    with pytest.raises(kit.KitError, match=r"corners/tt.spice is missing") as error:
        kit.model_includes("tt", models="discrete")
    print(error.value)


def test_unknown_model_set_fails(capsys, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("inv_1\n")
    assert cli.main(["lib", "--cells", str(cells), "--corner", "tt", "--plain", "--models", "typical"]) == 1
    error = capsys.readouterr().err.strip()
    print(error)
    assert "model set typical" in error and "\n" not in error


def _nand2_deck(models):
    ports, devices = kit.kit_subckt("sky130_fd_sc_hd__nand2_1")
    return "\n".join(
        ["* nand2_1 fall and rise delay", models, f".subckt sky130_fd_sc_hd__nand2_1 {' '.join(ports)}", *devices, ".ends",
         ngspice.OPTIONS, ".temp 100", "vpwr VPWR 0 1.6", "vpb VPB 0 1.6", "vgnd VGND 0 0", "vnb VNB 0 0", "vb B 0 1.6",
         "vin A 0 pwl(0 0 100p 0 200p 1.6 2n 1.6 2.1n 0)", f"xdut {' '.join(ports)} sky130_fd_sc_hd__nand2_1", "cload Y 0 5f",
         ".control", "tran 1p 4n", "meas tran tin when v(A)=0.8 rise=1", "meas tran tout when v(Y)=0.8 fall=1",
         "meas tran tin2 when v(A)=0.8 fall=1", "meas tran tout2 when v(Y)=0.8 rise=1",
         "let fall = tout - tin", "let rise = tout2 - tin2", 'echo "REC nand2 fall=$&fall rise=$&rise"', ".endc", ".end"]
    )


def test_discrete_files_equal_the_kit_lib(tmp_path):
    print("nand2_1 at ss_100C_1v60: the included files against `.lib sky130.lib.spice ss` (which loads in about 16 s)")
    library = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "sky130.lib.spice"
    delays = {}
    for name, models in (("files", kit.model_header("ss_100C_1v60", models="discrete")), ("lib", f".lib {library} ss")):
        output = ngspice.run(_nand2_deck(models), tmp_path / name, name)
        delays[name] = ngspice.parse_records(output, source=name)["nand2"]
        print(f"{name}: fall {delays[name]['fall'] * 1e12:.3f} ps, rise {delays[name]['rise'] * 1e12:.3f} ps")
    for edge in ("fall", "rise"):
        assert delays["files"][edge] == pytest.approx(delays["lib"][edge], rel=1e-9)


def test_header_names_the_netlists_and_models():
    from snorc.char import liberty

    for plain, model_set in ((False, "combined"), (True, "combined"), (True, "discrete")):
        line = liberty.source_line(plain, model_set)
        print(line)
        assert ("kit's SPICE netlists" in line) == plain and ("Magic R+C" in line) != plain
        assert ("discrete corner models" in line) == (model_set == "discrete")


# Plain netlists
def test_plain_netlist_keeps_the_kit_lines(tmp_path):
    cell = "sky130_fd_sc_hd__nand2_1"
    path = kit.write_plain_netlist(cell, tmp_path)
    ports, devices = kit.kit_subckt(cell)
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[1] == f".subckt {cell} {' '.join(ports)}"
    assert lines[2:-1] == devices and lines[-1] == ".ends"
    assert all("sa=" not in line and "ad=" not in line for line in devices)


# Medians against the kit
def _rows(cell, errors_by_table, arc="A-Y"):
    lines = []
    for table, errors in errors_by_table.items():
        for index, error in enumerate(errors):
            kit_ps = 100.0 + index
            lines.append(f"{cell},{arc},combinational,{table},0 {index},{kit_ps * (1 + error / 100):.9f},{kit_ps}")
    return lines


def _csv(tmp_path, lines, name="reference.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def test_medians_of_each_cell_and_table(tmp_path):
    above = {"cell_rise": [-5.0, 0.1, 7.0], "cell_fall": [-30.0, 20.0, 40.0], "rise_transition": [-12.0, -9.0, 3.0], "fall_transition": [2.0, 4.0, 60.0]}
    below = {"cell_rise": [-5.5, -0.15, 7.5], "cell_fall": [-41.0, -21.0, 31.0], "rise_transition": [13.0, 9.5, -3.5], "fall_transition": [-2.2, -4.4, -61.0]}
    lines = _rows("up", above) + _rows("down", below)
    for order, rows in (("as written", lines), ("reversed", lines[::-1])):
        summary = corners.summarise(corners.read_reference(_csv(tmp_path, rows)), ["up", "down"])
        up, down = summary["cells"]["up"], summary["cells"]["down"]
        print(f"{order}: up {up['signed']:+.3f}/{up['absolute']:.3f}, down {down['signed']:+.3f}/{down['absolute']:.3f}")
        assert up["tables"]["cell_rise"]["signed"] == pytest.approx(0.1)
        assert down["tables"]["cell_rise"]["signed"] == pytest.approx(-0.15)
        assert up["tables"]["cell_fall"]["signed"] == pytest.approx(20.0)
        assert up["tables"]["cell_fall"]["absolute"] == pytest.approx(30.0)
        assert down["tables"]["cell_fall"]["signed"] == pytest.approx(-21.0)
        assert down["tables"]["rise_transition"]["absolute"] == pytest.approx(9.5)

        # twelve entries: the middle two of the sorted errors are averaged
        assert up["entries"] == 12
        assert up["signed"] == pytest.approx((2.0 + 3.0) / 2)
        assert up["absolute"] == pytest.approx((7.0 + 9.0) / 2)
        assert down["signed"] == pytest.approx((-3.5 + -2.2) / 2)
        assert down["absolute"] == pytest.approx((7.5 + 9.5) / 2)
        assert summary["library"]["entries"] == 24
        assert summary["library"]["absolute"] == pytest.approx((7.5 + 9.0) / 2)


def test_negative_kit_delay_and_when_arcs(tmp_path):
    print("a kit delay of -20 ps against -10 ps is +50%; arcs with when count in the cell's median, not in its default one")
    tables = {table: [1.0 + step, 2.0 + step, 3.0 + step] for step, table in zip((0, 0.1, 0.2, 0.3), corners.TABLES)}
    when = {table: [-8.0 - step, -9.0 - step] for step, table in zip((0, 0.1, 0.2, 0.3), corners.TABLES)}
    lines = _rows("up", tables) + _rows("up", when, arc="A-Y@B")
    lines.append("up,A-Y,combinational,cell_rise,6 0,-10,-20")
    summary = corners.summarise(corners.read_reference(_csv(tmp_path, lines)), ["up"])
    up = summary["cells"]["up"]
    print(f"all arcs {up['signed']:+.2f}, default {up['default']['signed']:+.2f}, cell_rise {up['tables']['cell_rise']['signed']:+.2f}")
    assert corners.error_pct(-10.0, -20.0) == pytest.approx(50.0)
    assert corners.error_pct(-30.0, -20.0) == pytest.approx(-50.0)
    assert up["tables"]["cell_rise"]["signed"] == pytest.approx((1.0 + 2.0) / 2)
    assert up["default"]["entries"] == 13 and up["default"]["signed"] == pytest.approx(2.2)
    assert up["entries"] == 21 and up["signed"] == pytest.approx(1.2)


def test_constraints_have_a_median_of_their_own(tmp_path):
    print("a flop's setup entries err 40% and 60%, apart from its delays and slews, which err 1% to 4%")
    tables = {table: [1.0 + step, 2.0 + step, 3.0 + step, 4.0 + step] for step, table in zip((0, 0.1, 0.2, 0.3), corners.TABLES)}
    limits = {"rise_constraint": [40.0], "fall_constraint": [60.0]}
    for order, lines in (("as written", _rows("up", tables) + _rows("up", limits, arc="D-CLK")), ("reversed", None)):
        lines = lines or (_rows("up", limits, arc="D-CLK") + _rows("up", tables))
        up = corners.summarise(corners.read_reference(_csv(tmp_path, lines)), ["up"])["cells"]["up"]
        print(f"  {order}: delays and slews {up['absolute']:.2f}%, constraints {up['constraints']['absolute']:.2f}%")
        assert up["entries"] == 16 and up["absolute"] == pytest.approx((2.3 + 3.0) / 2)
        assert up["constraints"]["entries"] == 2 and up["constraints"]["absolute"] == pytest.approx(50.0)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(corners.CornersError, match="missing") as error:
        corners.read_reference(tmp_path / "reference.tt_025C_1v80.csv")
    print(error.value)


@pytest.mark.parametrize(
    "row, reason",
    [
        ("up,A-Y,combinational,cell_rise,0 0,12.5", "garbled row"),
        ("up,A-Y,combinational,cell_rise,0 0,abc,10.0", "not a number"),
        ("up,A-Y,combinational,cell_rise,0 0,12.5,0", "gives no error"),
        ("up,A-Y,combinational,rise_power,0 0,12.5,10.0", "rise_power"),
    ],
)
def test_garbled_row_fails(tmp_path, row, reason):
    path = _csv(tmp_path, _rows("up", {"cell_rise": [1.0]}) + [row])
    with pytest.raises(corners.CornersError, match=reason) as error:
        corners.read_reference(path)
    print(error.value)
    assert ":3:" in str(error.value) and "\n" not in str(error.value)


def test_empty_csv_and_missing_table_fail(tmp_path):
    with pytest.raises(corners.CornersError, match="no entries"):
        (tmp_path / "empty.csv").write_text(HEADER)
        corners.read_reference(tmp_path / "empty.csv")
    rows = corners.read_reference(_csv(tmp_path, _rows("up", {"cell_rise": [1.0], "cell_fall": [2.0], "rise_transition": [3.0]})))
    with pytest.raises(corners.CornersError, match="fall_transition") as error:
        corners.summarise(rows, ["up"])
    print(error.value)
    with pytest.raises(corners.CornersError, match="no reference entries for down"):
        corners.summarise(rows, ["up", "down"])


# Spread against tt
def _liberty(tables, name="cell_a", extra=""):
    """One cell whose arc from A to Y carries the given {table: (slews, loads, values)}."""
    blocks = []
    for table, (slews, loads, values) in tables.items():
        rows = ", ".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in values)
        blocks.append(
            f'{table} ("t") {{ index_1("{", ".join(f"{s:g}" for s in slews)}"); '
            f'index_2("{", ".join(f"{c:g}" for c in loads)}"); values({rows}); }}'
        )
    timing = 'timing () { related_pin : "A"; ' + " ".join(blocks) + " }"
    return (
        f'library (test) {{ cell ("{name}") {{ pin ("A") {{ direction : input; }} '
        f'pin ("Y") {{ direction : output; {timing} {extra} }} }} }}'
    )


def _plane(slews, loads, offset, slope_slew, slope_load):
    return slews, loads, np.array([[offset + slope_slew * s + slope_load * c for c in loads] for s in slews])


def _cells(tmp_path, name, text):
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return corners.liberty_cells(path)


def test_spread_at_tt_grid_points(tmp_path):
    slews, loads = [0.1, 1.0], [0.01, 0.1]
    typical = {table: _plane(slews, loads, 10 + index, 5, 100) for index, table in enumerate(corners.TABLES)}

    # same grid, every entry scaled by its own factor
    factors = np.array([[1.1, 1.3], [1.2, 1.4]])
    scaled = {table: (s, c, v * factors) for table, (s, c, v) in typical.items()}
    # an arc with `when` is not the default and must be ignored
    when_arc = 'timing () { related_pin : "A"; when : "B"; cell_rise ("t") { index_1("0.1, 1"); index_2("0.01, 0.1"); values("9, 9", "9, 9"); } }'
    tt_cells = _cells(tmp_path, "tt", _liberty(typical))
    corner_cells = _cells(tmp_path, "corner", _liberty(scaled, extra=when_arc))
    result = corners.spread(corner_cells, tt_cells, ["cell_a"])
    print(f"same grid: {result}")
    assert result["cell_a"] == pytest.approx(1.25)
    flipped = {table: (s, c, v * factors[::-1, ::-1]) for table, (s, c, v) in typical.items()}
    assert corners.spread(_cells(tmp_path, "flipped", _liberty(flipped)), tt_cells, ["cell_a"])["all"] == pytest.approx(1.25)

    # a wider grid: the corner's plane, interpolated at tt's points, is exact
    wide = {table: _plane([0.1, 2.0], [0.01, 0.2], 2 * (10 + index), 10, 200) for index, table in enumerate(corners.TABLES)}
    result = corners.spread(_cells(tmp_path, "wide", _liberty(wide)), tt_cells, ["cell_a"])
    print(f"wider grid: {result}")
    assert result["all"] == pytest.approx(2.0)

    # a narrower grid leaves tt's 1.0 ns slew out: ratios at 0.1 ns only
    narrow = {table: _plane([0.05, 0.5], [0.005, 0.2], 10 + index, 5, 300) for index, table in enumerate(corners.TABLES)}
    result = corners.spread(_cells(tmp_path, "narrow", _liberty(narrow)), tt_cells, ["cell_a"])
    expected = np.median([(10 + i + 0.5 + 300 * c) / (10 + i + 0.5 + 100 * c) for i in range(4) for c in loads])
    print(f"narrower grid: {result}, expected {expected:.4f}")
    assert result["all"] == pytest.approx(expected)


def test_spread_refuses_missing_arcs_and_garbled_liberty(tmp_path):
    slews, loads = [0.1, 1.0], [0.01, 0.1]
    typical = {table: _plane(slews, loads, 10, 5, 100) for table in corners.TABLES}
    tt_cells = _cells(tmp_path, "tt", _liberty(typical))
    short = {table: typical[table] for table in corners.TABLES[:3]}
    with pytest.raises(corners.CornersError, match="0 fall_transition tables") as error:
        corners.spread(_cells(tmp_path, "short", _liberty(short)), tt_cells, ["cell_a"])
    print(error.value)
    with pytest.raises(corners.CornersError, match="not in the corner library"):
        corners.spread(_cells(tmp_path, "other", _liberty(typical, name="cell_b")), tt_cells, ["cell_a"])
    # the same arc twice without `when`
    timing = _liberty(typical).split("direction : output; ")[1].rsplit(" } } }", 1)[0]
    with pytest.raises(corners.CornersError, match="two arcs from A without when"):
        corners.spread(_cells(tmp_path, "doubled", _liberty(typical, extra=timing)), tt_cells, ["cell_a"])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(_liberty(typical)[:-40])
    with pytest.raises(corners.CornersError, match="unreadable Liberty") as error:
        corners.liberty_cells(garbled)
    print(error.value)
    with pytest.raises(corners.CornersError, match="missing"):
        corners.liberty_cells(tmp_path / "none.lib")


# Report
def _study(name, signed):
    figures = {"signed": signed, "absolute": abs(signed) + 1, "entries": 196}
    cell = dict(figures, tables={table: figures for table in corners.TABLES}, default=figures)
    medians = {corner: {"cells": {c: cell for c in corners.CELLS}, "library": dict(figures, signoff=abs(signed) + 2)} for corner in corners.CORNERS}
    ratios = {corner: {c: 1.5 for c in corners.CELLS + ("all",)} for corner in corners.CORNERS}
    return {"command": f"python -m snorc.compare.corners run {name} --jobs 3", "commit": "abc1234", "seconds": {"total": 90},
            "medians": medians, "spread": ratios}


def test_report_marks_configurations_not_run(tmp_path):
    root = tmp_path / "corners"
    (root / "rc").mkdir(parents=True)
    (root / "rc" / "medians.json").write_text(json.dumps(_study("rc", -6.25)))
    studies = corners.load_studies(root)
    assert list(studies) == ["rc"]
    text = corners.report_text(studies, {corner: {c: 1.25 for c in corners.CELLS + ("all",)} for corner in corners.CORNERS},
                               "## What the figures show\n\nKept as written.")
    print(text[-1200:])
    assert "| rc | -6.2 / 7.2 | -6.2 / 7.2 |" in text
    assert "| rc-stress | not run | not run | not run | not run | not run |" in text
    assert "| plain-discrete | kit SPICE netlist, as it is | discrete | not run |" in text
    assert "| all four | kit | 1.250 |" in text and "| all four | plain-combined | not run |" in text
    assert text.rstrip().endswith("Kept as written.")

    # a medians file that lacks a corner is refused
    study = _study("rc", 3.0)
    del study["medians"]["ff_100C_1v95"]
    (root / "rc" / "medians.json").write_text(json.dumps(study))
    with pytest.raises(corners.CornersError, match="no medians at ff_100C_1v95"):
        corners.load_studies(root)
    (root / "rc" / "medians.json").write_text("{")
    with pytest.raises(corners.CornersError, match="not a medians file"):
        corners.load_studies(root)


# Scratch sign-off and netlists
def test_scratch_configuration_passes_validate(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff: not found on PATH")
    for name, configuration in corners.CONFIGURATIONS.items():
        text = corners.signoff_config(configuration, Path("build/corners") / name, project=ROOT / "signoff" / "snorc.toml")
        assert 'include = "signoff/snorc.limits.toml"' in text and "unlike_kit" not in text
        assert text.count("[[corner]]") == 5
        assert ("netlist =" in text) != configuration.plain
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
        print(f"{name}: {result.stdout.strip()} {result.stderr.strip()}")
        assert result.returncode == 0 and "valid" in result.stdout


def test_signoff_figure_must_be_there(tmp_path):
    report = tmp_path / "report.json"
    figures = {"kit_median_error_tt_025C_1v80_plain_pct": {"value": 12.5}}
    report.write_text(json.dumps({"checks": {"reference": {"status": "fail", "figures": figures}}}))
    assert corners.signoff_figures(report, ["tt_025C_1v80"], "plain") == {"tt_025C_1v80": 12.5}
    with pytest.raises(corners.CornersError, match="no figure kit_median_error_ss_n40C_1v60_plain_pct") as error:
        corners.signoff_figures(report, ["tt_025C_1v80", "ss_n40C_1v60"], "plain")
    print(error.value)
    report.write_text(json.dumps({"checks": {"reference": {"status": "error", "figures": {}}}}))
    with pytest.raises(corners.CornersError, match="ended 'error'"):
        corners.signoff_figures(report, ["tt_025C_1v80"], "plain")
    with pytest.raises(corners.CornersError, match="missing"):
        corners.signoff_figures(tmp_path / "none.json", ["tt_025C_1v80"], "plain")


def test_stress_parameters_match_the_configuration(tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    plain = "X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\nX1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nR0 A A.t0 12\n"
    stressed = plain.replace("l=0.15", "l=0.15 sa=0.265 sb=0.265 sd=0.28")
    half = plain.replace("w=1 l=0.15", "w=1 l=0.15 sa=0.265 sb=0.265 sd=0.28")
    for text, stress, fails in ((plain, False, None), (stressed, True, None), (stressed, False, "stress parameters on 2 of 2"),
                                (half, True, "1 of 2 transistors lack"), (half, False, "stress parameters on 1 of 2")):
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A VGND VNB VPB VPWR Y\n{text}.ends\n")
        print(f"stress {stress}, expecting {fails or 'a pass'}")
        if fails:
            with pytest.raises(corners.CornersError, match=fails):
                corners.check_stress(tmp_path, [cell], stress)
        else:
            corners.check_stress(tmp_path, [cell], stress)
    with pytest.raises(corners.CornersError, match="extracted netlist is missing"):
        corners.check_stress(tmp_path, ["sky130_fd_sc_hd__buf_1"], False)


def test_strip_stress_leaves_the_netlist_without_them(tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    plain = "X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15 nrd=0 nrs=0\nR0 A A.t0 12\n"
    stressed = plain.replace("nrs=0", "nrs=0 sa=0.26 sb=0.6914 sd=0")
    path = tmp_path / f"{cell}.spice"
    path.write_text(f".subckt {cell} A VGND VNB VPB VPWR Y\n{stressed}.ends\n")
    corners.strip_stress(tmp_path, [cell])
    print(path.read_text())
    assert path.read_text() == f".subckt {cell} A VGND VNB VPB VPWR Y\n{plain}.ends\n"
    corners.check_stress(tmp_path, [cell], False)

    # a transistor without all three is refused, as is a missing netlist
    path.write_text(f".subckt {cell} A VGND VNB VPB VPWR Y\n{plain.replace('nrs=0', 'nrs=0 sa=0.26')}.ends\n")
    with pytest.raises(corners.CornersError, match="expected sa, sb and sd"):
        corners.strip_stress(tmp_path, [cell])
    with pytest.raises(corners.CornersError, match="extracted netlist is missing"):
        corners.strip_stress(tmp_path, ["sky130_fd_sc_hd__buf_1"])


def test_report_lists_a_missed_cell():
    study = _study("rc-stress", 4.0)
    inv = "sky130_fd_sc_hd__inv_1"
    del study["medians"]["ss_n40C_1v60"]["cells"][inv]
    study["missed"] = {corner: {} for corner in corners.CORNERS}
    study["missed"]["ss_n40C_1v60"][inv] = "snorc lib: leakage of state !A does not settle"
    text = corners.report_text({"rc-stress": study}, {corner: {c: 1.25 for c in corners.CELLS + ("all",)} for corner in corners.CORNERS})
    print(text[text.index("### inv_1"):][:600])
    assert "| rc-stress | +4.0 / 5.0 | missed | +4.0 / 5.0 |" in text
    assert "- rc-stress, inv_1 at ss_n40C_1v60: snorc lib: leakage of state !A does not settle" in text


# Runs of some cells and corners
def test_subset_names_cells_and_corners_in_full():
    cells, places = corners.choose(["ebufn_8", "sky130_fd_sc_hd__a2bb2o_1", "ebufn_8"], ["tt"])
    print(f"subset: {cells} at {places}")
    assert cells == ("sky130_fd_sc_hd__ebufn_8", "sky130_fd_sc_hd__a2bb2o_1")
    assert places == ("tt_025C_1v80",)
    assert corners.choose() == (corners.CELLS, corners.CORNERS)
    assert corners.CONFIGURATIONS["c-stress"].capacitance_only and corners.CONFIGURATIONS["c-stress"].stress


@pytest.mark.parametrize("options, named", [
    (["--cells", "ebufn_8", "nosuch_1"], "sky130_fd_sc_hd__nosuch_1: not in the kit netlist"),
    (["--cells", "ebufn_8;"], "not a cell name"),
    (["--corners", "tt", "tt_125C_9v99"], "corner tt_125C_9v99: unknown"),
])
def test_subset_refuses_an_unknown_cell_or_corner(capsys, options, named):
    assert corners.main(["run", "c-stress", *options]) == 1
    error = capsys.readouterr().err.strip()
    print(error)
    assert named in error and "\n" not in error


def _subset_study(name, cells, absolute, grid):
    figures = {cell: {"signed": absolute, "absolute": absolute, "entries": 64, "grid": grid} for cell in cells}
    return {"command": f"python -m snorc.compare.corners run {name} --jobs 2 --cells ebufn_8 --corners tt_025C_1v80",
            "commit": "abc1234-dirty", "date": "2026-12-21", "seconds": {"total": 600}, "cells": cells,
            "corners": ["tt_025C_1v80"], "medians": {"tt_025C_1v80": {"cells": figures}}, "missed": {"tt_025C_1v80": {}}}


def test_subset_section_keeps_the_study_as_written(tmp_path):
    root, report = tmp_path / "subset", tmp_path / "corners.md"
    ebufn, a2bb2o = "sky130_fd_sc_hd__ebufn_8", "sky130_fd_sc_hd__a2bb2o_1"
    for name, cells, absolute in (("rc-stress", [ebufn, a2bb2o], 7.42), ("c-stress", [ebufn], 5.5)):
        (root / name).mkdir(parents=True)
        (root / name / "medians.json").write_text(json.dumps(_subset_study(name, cells, absolute, absolute + 1)))
    study = "# Five-corner study\n\nTables of the full study.\n\n## What the figures show\n\nKept as written.\n"
    report.write_text(study + "\n" + corners.SUBSET + "\n\nAn older section.\n")
    corners.report_subset(root, report)
    text = report.read_text()
    print(text[text.index(corners.SUBSET):])
    assert text.startswith(study) and "An older section" not in text
    assert "| rc-stress | `snorc extract` R+C, sa, sb and sd on every transistor | tt_025C_1v80 | 7.42, 8.42 | 7.42, 8.42 |" in text
    assert "| c-stress | `snorc extract --capacitance-only`, sa, sb and sd on every transistor | tt_025C_1v80 | 5.50, 6.50 | not run |" in text
    assert "abc1234-dirty | 2026-12-21 | 10.0 min |" in text

    # the full study's report keeps the section, and its findings end before it
    assert corners.kept_findings(report).rstrip().endswith("Kept as written.")
    assert corners.kept_subset(report).startswith(corners.SUBSET)
    spread = {corner: {c: 1.25 for c in corners.CELLS + ("all",)} for corner in corners.CORNERS}
    full = corners.report_text({"rc": _study("rc", 1.0)}, spread, corners.kept_findings(report))
    assert corners.SUBSET not in full and full.rstrip().endswith("Kept as written.")
    assert "| c-stress |" not in full and "| rc-stress | not run |" in full


def test_subset_report_refuses_missing_and_garbled_runs(tmp_path):
    root, report = tmp_path / "subset", tmp_path / "corners.md"
    with pytest.raises(corners.CornersError, match="no configuration has been run on some cells") as error:
        corners.report_subset(root, report)
    print(error.value)
    (root / "c-stress").mkdir(parents=True)
    study = _subset_study("c-stress", ["sky130_fd_sc_hd__ebufn_8"], 5.5, 6.5)
    del study["medians"]["tt_025C_1v80"]["cells"]["sky130_fd_sc_hd__ebufn_8"]["grid"]
    (root / "c-stress" / "medians.json").write_text(json.dumps(study))
    with pytest.raises(corners.CornersError, match="lacks the cells, figures or run") as error:
        corners.report_subset(root, report)
    print(error.value)
    (root / "c-stress" / "medians.json").write_text('{"corners": ["tt_025C_1v80"]}')
    with pytest.raises(corners.CornersError, match="not a medians file") as error:
        corners.report_subset(root, report)
    print(error.value)
    assert not report.exists()


def test_grid_median_needs_the_refinement_record(tmp_path):
    reference = tmp_path / "models" / "reference.tt_025C_1v80.csv"
    with pytest.raises(corners.CornersError, match="missing or garbled refinement record of ebufn_8") as error:
        cells.refined_grid_median(reference, "sky130_fd_sc_hd__ebufn_8", tmp_path / "runs", "tt_025C_1v80")
    print(error.value)
    record = tmp_path / "runs" / "tt_025C_1v80" / "sky130_fd_sc_hd__ebufn_8" / "refinement.json"
    record.parent.mkdir(parents=True)
    record.write_text('{"arcs": [{"index": ')
    with pytest.raises(corners.CornersError, match="missing or garbled"):
        cells.refined_grid_median(reference, "sky130_fd_sc_hd__ebufn_8", tmp_path / "runs", "tt_025C_1v80")


def test_subset_scratch_configuration_has_its_own_name():
    text = corners.signoff_config(corners.CONFIGURATIONS["c-stress"], Path("build/corners/subset/c-stress"),
                                  ["sky130_fd_sc_hd__ebufn_8"], ["tt_025C_1v80"], ROOT / "signoff" / "snorc.toml", "subset-c-stress")
    print(text)
    assert 'name = "corners-subset-c-stress"' in text and text.count("[[corner]]") == 1
    assert 'netlist = "build/corners/subset/c-stress/extracted/{cell}.spice"' in text
