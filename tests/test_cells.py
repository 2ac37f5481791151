# Cell study: shares, worst items and the verdict

import json

import pytest

from snorc.compare import cells
from snorc.compare.corners import CornersError

INV = "sky130_fd_sc_hd__inv_1"


def _item(name, table, slowest, status="pass"):
    return {"name": f"{INV}/tt_025C_1v80/{name}", "status": status, "table_ps": table, "ngspice_ps": [slowest * 0.9, slowest]}


def test_share_of_the_bound():
    print("5% of 100 ps is 5 ps, so 104 ps is a share of 0.8; under 40 ps the 2 ps floor holds; inside the range is 0")
    assert cells.arc_share(_item("delay/A-Y/rise", 104.0, 100.0)) == pytest.approx(0.8)
    assert cells.arc_share(_item("delay/A-Y/rise", 11.0, 10.0)) == pytest.approx(0.5)
    assert cells.arc_share(_item("slew/A-Y/fall", 96.0, 100.0)) == 0.0
    assert cells.arc_share(_item("delay/A-Y/fall", 86.0, 100.0)) == pytest.approx(4 / 4.5)


def test_item_without_figures_fails():
    with pytest.raises(CornersError, match="no table_ps"):
        cells.arc_share({"name": "x", "table_ps": 1.0})


def test_worst_item_in_both_orders():
    first, second = _item("delay/A-Y/rise", 103.0, 100.0), _item("slew/A-Y/fall", 104.5, 100.0)
    for order in ([first, second], [second, first]):
        report = {"checks": {"arcs": {"status": "pass", "items": order}}}
        worst = cells.arcs_by_cell(report, [INV])[INV]["worst"]
        print(f"  worst {worst}")
        assert worst[1] == "slew/A-Y/fall" and worst[0] == pytest.approx(0.9)
    assert first["ngspice_ps"][0] < first["table_ps"]


def test_failed_items_are_sorted_by_kind():
    items = [
        _item("delay/A-Y/rise", 110.0, 100.0, "fail"),
        {"name": f"{INV}/tt_025C_1v80/leakage/A", "status": "fail", "text": "ratio 3"},
        {"name": f"{INV}/tt_025C_1v80/energy/Y", "status": "pass", "text": ""},
    ]
    result = cells.arcs_by_cell({"checks": {"arcs": {"status": "fail", "items": items}}}, [INV])[INV]
    assert result["timing_failed"] == [f"{INV}/tt_025C_1v80/delay/A-Y/rise"]
    assert result["other_failed"] == [f"{INV}/tt_025C_1v80/leakage/A: ratio 3"]
    assert cells.verdict(5.0, result)[0].startswith("1 delay or slew items fail")


@pytest.mark.parametrize("report, says", [
    ({}, "no arcs check"),
    ({"checks": {"arcs": {"status": "error", "items": []}}}, "ended"),
    ({"checks": {"arcs": {"status": "pass", "items": [{"name": "nand2_1/tt/delay/A-Y"}]}}}, "no cell of this run"),
    ({"checks": {"arcs": {"status": "pass", "items": []}}}, "no delay or slew item"),
])
def test_garbled_or_short_reports_fail(report, says):
    with pytest.raises(CornersError, match=says):
        cells.arcs_by_cell(report, [INV])


def test_median_just_past_the_limit_leaves_the_cell_out():
    clean = {"timing_failed": []}
    assert cells.verdict(9.99, clean) == []
    assert cells.verdict(10.01, clean) == ["kit median 10.01% (limit 10%)"]


def test_run_records_count_and_refuse(tmp_path):
    folder = tmp_path / "tt_025C_1v80" / INV
    with pytest.raises(CornersError, match="no run records"):
        cells.run_records("tt_025C_1v80", INV, tmp_path)
    (folder / "A-Y").mkdir(parents=True)
    (folder / "A-Y" / "results.json").write_text('{"points": {"0_0": {}, "0_1": {}}, "seconds": 30}')
    (folder / "A-hold-1").mkdir()
    (folder / "A-hold-1" / "results.json").write_text('{"transients": 7, "seconds": 12}')
    assert cells.run_records("tt_025C_1v80", INV, tmp_path) == (11, 42.0)
    print("a constraint entry counts its probes and its reference")
    (folder / "D-setup").mkdir()
    (folder / "D-setup" / "results.json").write_text('{"points": {"0_0": {"value": 1e-10, "probes": 12}}, "seconds": 8}')
    assert cells.run_records("tt_025C_1v80", INV, tmp_path) == (24, 50.0)
    (folder / "leakage").mkdir()
    (folder / "leakage" / "results.json").write_text('{"leakage": {}}')
    with pytest.raises(CornersError, match="no seconds"):
        cells.run_records("tt_025C_1v80", INV, tmp_path)
    (folder / "leakage" / "results.json").write_text('{"leakage": ')
    with pytest.raises(CornersError, match="not a run record"):
        cells.run_records("tt_025C_1v80", INV, tmp_path)


def test_grid_error_against_the_nearest_figure():
    print("on the grid: 103 ps against 100 ps is +3%, 85.5 ps against a range from 90 ps is -5%, inside the range 0")
    assert cells.grid_error(_item("delay/A-Y/rise", 103.0, 100.0)) == pytest.approx(3.0)
    assert cells.grid_error(_item("delay/A-Y/rise", 85.5, 100.0)) == pytest.approx(-5.0)
    assert cells.grid_error(_item("delay/A-Y/rise", 95.0, 100.0)) == 0.0
    with pytest.raises(CornersError, match="no table_ps"):
        cells.grid_error({"name": "x", "table_ps": "garbled", "ngspice_ps": [1.0, 2.0]})


def test_worst_grid_item_in_both_orders_leaves_points_between_out():
    first, second = _item("delay/A-Y/rise", 101.5, 100.0), _item("slew/A-Y/fall", 97.5, 100.0 / 0.9)
    between = _item("delay/A-Y/fall/between", 120.0, 100.0)
    for order in ([first, second, between], [between, second, first]):
        report = {"checks": {"arcs": {"status": "pass", "items": order}}}
        grid = cells.arcs_by_cell(report, [INV])[INV]["grid"]
        print(f"  worst grid-point item {grid}")
        assert grid[1] == "slew/A-Y/fall" and grid[0] == pytest.approx(-2.5, rel=1e-9)


def _arc(name, before, after, added=(0, 0), left_out=False, table=None):
    def figure(share):
        return {"share": share, "table": table or f"{name} cell_fall", "slew": 1.0, "load": 0.01, "interpolated": 0.1, "simulated": 0.1}

    rounds = [figure(before)] + ([figure(after)] if any(added) else [])
    return {"arc": name, "added": list(added), "rounds": rounds, "left_out": left_out}


def _refinement(tmp_path, arcs):
    folder = tmp_path / "tt_025C_1v80" / INV
    folder.mkdir(parents=True, exist_ok=True)
    (folder / cells.REFINEMENT).write_text(json.dumps({"cell": INV, "arcs": arcs}))


def test_centre_summary_in_both_orders(tmp_path):
    print("the worst centre on the kit grid and after refinement may come from different arcs")
    first, second = _arc("A-Y", 1.12, 0.45, (4, 5)), _arc("B-Y", 0.48, 0.48, table="default cell_fall")
    for order in ([first, second], [second, first]):
        _refinement(tmp_path, order)
        summary = cells.centre_summary("tt_025C_1v80", INV, tmp_path)
        print(f"  {summary}")
        assert summary["before"] == [1.12, "A-Y cell_fall"]
        assert summary["after"] == [0.48, "B-Y default cell_fall"]
        assert summary["added"] == {"A-Y": [4, 5]} and summary["rounds"] == 1 and summary["left_out"] == []
    assert cells.centre_columns(summary).endswith("| A-Y +4 slews +5 loads")


def test_centre_summary_names_an_arc_left_out(tmp_path):
    _refinement(tmp_path, [_arc("A-Y", 1.6, 1.01, (2, 2), left_out=True)])
    summary = cells.centre_summary("tt_025C_1v80", INV, tmp_path)
    assert summary["left_out"] == ["A-Y"] and summary["after"][0] == 1.01


@pytest.mark.parametrize("content", [None, "{", '{"cell": "x"}', '{"arcs": [{"arc": "A-Y", "rounds": []}]}'])
def test_missing_or_garbled_refinement_record_fails(tmp_path, content):
    folder = tmp_path / "tt_025C_1v80" / INV
    folder.mkdir(parents=True)
    if content is not None:
        (folder / cells.REFINEMENT).write_text(content)
    with pytest.raises(CornersError, match="no refinement record") as error:
        cells.centre_summary("tt_025C_1v80", INV, tmp_path)
    print(f"  {error.value}")


def _reference(tmp_path, rows):
    path = tmp_path / "reference.csv"
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    lines += [f"{INV},{arc},combinational,cell_rise,{index},{own},{kit}" for arc, index, own, kit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


REFINED = {"A-Y": {"index": [[0.01, 0.5, 1.0], [0.001, 0.01]], "kit_index": [[0.01, 1.0], [0.001, 0.01]]}}


def test_kit_grid_median_takes_the_kit_points_alone(tmp_path):
    print("entries at the added slew 0.5 ns err 1%; at the kit's points 10%, 12%, -11% and 20%; a constraint row is not a delay")
    rows = [("A-Y", "0 0", 110, 100), ("A-Y@B", "0 1", 112, 100), ("A-Y", "2 0", 89, 100), ("A-Y", "2 1", 120, 100),
            ("A-Y", "1 0", 101, 100), ("A-Y", "1 1", 101, 100), ("A-Y@B", "1 1", 99, 100)]
    path = _reference(tmp_path, rows)
    path.write_text(path.read_text() + f"{INV},D-CLK,setup_rising,rise_constraint,0 0,300,100\n")
    median = cells.kit_grid_median(path, INV, REFINED)
    print(f"  {median:.2f}% at the kit's points")
    assert median == pytest.approx(11.5)


@pytest.mark.parametrize("rows, says", [
    ([("A-Y", "0 x", 110, 100)], "garbled row"),
    ([("A-Y", "3 0", 110, 100)], "garbled row"),
    ([("B-Y", "0 0", 110, 100)], "garbled row"),
    ([("A-Y", "1 0", 110, 100)], "no entry"),
])
def test_kit_grid_median_refuses_garbled_rows(tmp_path, rows, says):
    with pytest.raises(CornersError, match=says) as error:
        cells.kit_grid_median(_reference(tmp_path, rows), INV, REFINED)
    print(f"  {error.value}")
    with pytest.raises(CornersError, match="No such file"):
        cells.kit_grid_median(tmp_path / "none.csv", INV, REFINED)


def test_kit_grid_median_just_past_the_limit_leaves_the_cell_out():
    clean = {"timing_failed": []}
    assert cells.verdict(9.35, clean, 9.99) == []
    (reason,) = cells.verdict(9.35, clean, 10.01)
    print(f"  {reason}")
    assert reason.startswith("kit median 10.01% at the kit's grid points") and "9.35% over the refined index" in reason
    assert cells.verdict(10.01, clean, 9.0) == ["kit median 10.01% (limit 10%)"]


def test_running_some_cells_again_needs_the_corners_last_run(tmp_path, monkeypatch):
    listed = tmp_path / "cells.txt"
    listed.write_text("sky130_fd_sc_hd__inv_1\nsky130_fd_sc_hd__ebufn_8\n")
    monkeypatch.setattr(cells, "ROOT", tmp_path / "cells")
    monkeypatch.setattr(cells, "RUNS", tmp_path / "cells" / "runs")
    with pytest.raises(CornersError, match="nand2_1: not in"):
        cells.run(["tt"], 1, listed, only=["nand2_1"])
    with pytest.raises(CornersError, match="no earlier run to keep the other cells from"):
        cells.run(["tt"], 1, listed, only=["ebufn_8"])
    (tmp_path / "cells" / "tt_025C_1v80").mkdir(parents=True)
    (tmp_path / "cells" / "tt_025C_1v80" / "study.json").write_text("{garbled")
    with pytest.raises(CornersError, match="no earlier run"):
        cells.run(["tt"], 1, listed, only=["ebufn_8"])
    print("a cell outside the list, and a corner with no readable study.json, stop before any run")
