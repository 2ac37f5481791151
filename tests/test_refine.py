# Grid refinement at the centres of grid cells

import json
import os
import subprocess
import sys

import numpy as np
import pytest
from liberty.parser import parse_liberty

from snorc import kit
from snorc.char import library, measure, refine, runs
from snorc.char.library import CharacteriseError, plan_cell
from snorc.char.refine import CentreFigure, RefineError
from conftest import CASES

INV, BUF = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"
CORNER = "tt_025C_1v80"
NETLISTS = CASES / "arc"
TABLE = "A-Y cell_rise"


# rule of a centre's share


def _figure(share, cell=(1, 0), table=TABLE):
    return CentreFigure(table, cell, 3.0, 0.75, 0.0, 0.0, share)


def test_share_is_taken_of_five_percent_or_two_ps():
    print("share: 5% of 1 ns is 0.05 ns, of 0.01 ns the 2 ps floor holds")
    assert refine.share(1.0255, 1.0) == pytest.approx(0.51)
    assert refine.share(0.9755, 1.0) == pytest.approx(0.49)
    assert refine.share(0.01102, 0.01) == pytest.approx(0.51)
    assert refine.share(0.04 + 0.002, 0.04) == pytest.approx(1.0)


def test_centre_just_past_half_the_bound_refines():
    slews, loads = np.array([1.0, 2.0, 4.0]), np.array([0.5, 1.0, 2.0])
    tables = {TABLE: np.outer(slews**2, np.ones(3)) + loads}
    grown = refine.refined(slews, loads, [_figure(0.51), _figure(0.2, (0, 1))], tables)
    print(f"centre at 0.51: index {grown}")
    assert grown is not None
    assert list(grown[0]) == [1.0, 2.0, 3.0, 4.0]
    assert list(grown[1]) == list(loads)

    for share in (0.49, refine.REFINE_SHARE):
        print(f"centre at {share}: no refinement")
        assert refine.refined(slews, loads, [_figure(share), _figure(0.2, (0, 1))], tables) is None


def test_constraint_centre_refines_only_past_the_whole_bound():
    slews, loads = np.array([0.01, 0.5, 1.5]), np.array([0.01, 0.5, 1.5])
    tables = {"greatest rise_constraint": np.outer(slews**2, np.ones(3)) + loads}
    threshold = refine.CONSTRAINT_REFINE_SHARE
    for share, grows in ((1.01, True), (threshold, False), (0.99, False), (0.6, False)):
        figure = _figure(share, (0, 0), "greatest rise_constraint")
        grown = refine.refined(slews, loads, [figure], tables, threshold)
        print(f"constraint centre at {share}: {'refined' if grows else 'kept'}")
        assert (grown is not None) == grows


def test_arc_whose_centres_exceed_the_whole_bound_is_left_out():
    for share, left in ((1.01, True), (refine.LEAVE_SHARE, False), (0.99, False)):
        arc = refine.ArcRefinement("A", "Y", np.ones(2), np.ones(2), np.ones(2), np.ones(2), [_figure(3.0), _figure(share)])
        print(f"last round at {share}: left out {arc.left_out}")
        assert arc.left_out == left


# axis of a cell's midpoint


AXIS_SLEWS, AXIS_LOADS = np.array([1.0, 2.0, 4.0]), np.array([0.5, 1.0, 2.0])


@pytest.mark.parametrize("slew_curve, load_curve, chosen", [
    (5.0, 8.0, {"slew"}),
    (1.0, 40.0, {"load"}),
    (4.04, 8.0, {"slew"}),
    (1.0, 8.08, {"load"}),
    (4.0, 8.0, {"slew", "load"}),
    (1.0, 8.0, {"slew", "load"}),
    (3.0, 8.0, {"slew", "load"}),
])
def test_axis_with_the_larger_second_difference_gains_its_midpoint(slew_curve, load_curve, chosen):
    # f = a s^2 + b l^2, so the error at the middle of an interval of width h is h^2 |f''| / 8 along either axis
    table = slew_curve * AXIS_SLEWS[:, None] ** 2 + load_curve * AXIS_LOADS[None, :] ** 2
    by_slew = refine.axis_error(table[:, 0], AXIS_SLEWS, 0)
    by_load = refine.axis_error(table[0, :], AXIS_LOADS, 0)
    print(f"a {slew_curve}, b {load_curve}: slew error {by_slew:.4g}, load error {by_load:.4g}, {sorted(chosen)}")
    assert by_slew == pytest.approx(slew_curve * 1.0**2 * 2 / 8)
    assert by_load == pytest.approx(load_curve * 0.5**2 * 2 / 8)
    assert refine.axes(table, AXIS_SLEWS, AXIS_LOADS, (0, 0)) == chosen


def test_axis_error_takes_the_larger_curvature_at_either_end():
    index = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 0.0, 4.0])
    print(f"curved past the interval's upper end only: {refine.axis_error(values, index, 1):.4g}")
    assert refine.axis_error(values, index, 1) == pytest.approx(1.0 * 4.0 / 8)
    assert refine.axis_error(values, index, 0) == 0.0


# worst centre


def test_share_of_a_value_that_is_not_a_number_fails():
    for table, simulated in ((float("nan"), 0.1), (0.1, float("inf"))):
        with pytest.raises(refine.RefineError, match="has no share") as error:
            refine.share(table, simulated)
        print(f"  {error.value}")


def test_worst_centre_is_the_greatest_share_in_either_order():
    low, high = _figure(0.3, (0, 0)), _figure(0.7, (1, 1))
    print("worst of 0.3 and 0.7, both orders, and of two equal shares")
    assert refine.worst([low, high]) is high
    assert refine.worst([high, low]) is high
    twin = _figure(0.7, (0, 1))
    assert refine.worst([high, twin]) is high
    with pytest.raises(RefineError, match="no centre"):
        refine.worst([])


# interpolation on a refined index


KIT_SLEWS = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
KIT_LOADS = np.array([0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284])


def _refined_table():
    slews = np.sort(np.append(KIT_SLEWS, 0.5 * (KIT_SLEWS[-2] + KIT_SLEWS[-1])))
    table = 0.02 + 0.3 * slews[:, None] ** 2 + 2.0 * KIT_LOADS[None, :] + 1.5 * slews[:, None] * np.sqrt(KIT_LOADS[None, :])
    table += 0.001 * np.arange(table.size).reshape(table.shape) % 0.007
    return slews, table


def _by_hand(table, slews, loads, slew, load):
    row = [np.interp(slew, slews, table[:, column]) for column in range(len(loads))]
    return np.interp(load, loads, row)


def test_bilinear_on_a_refined_index():
    slews, table = _refined_table()
    assert table.shape == (8, 7)
    corners = [table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]]
    assert len(set(corners)) == 4
    for slew, load, where in (
        (0.2, 0.005, "off the grid in both axes"),
        (1.3, 0.12, "last interval of both axes"),
        (1.3, 0.005, "last slew interval"),
        (0.2, 0.12, "last load interval"),
        (slews[6], 0.12, "on the added slew"),
    ):
        value = refine.bilinear(table, slews, KIT_LOADS, slew, load)
        print(f"{where}: slew {slew:.4g} ns, load {load:.4g} pF: {value:.6f} ns")
        assert value == pytest.approx(_by_hand(table, slews, KIT_LOADS, slew, load), rel=1e-12)

    # the centre of the last cell is the mean of its corners, and the last point is the table's own
    centre = refine.bilinear(table, slews, KIT_LOADS, 0.5 * (slews[-2] + slews[-1]), 0.5 * (KIT_LOADS[-2] + KIT_LOADS[-1]))
    assert centre == pytest.approx(0.25 * (table[-2, -2] + table[-2, -1] + table[-1, -2] + table[-1, -1]), rel=1e-12)
    assert refine.bilinear(table, slews, KIT_LOADS, slews[-1], KIT_LOADS[-1]) == table[-1, -1]
    middle = refine.bilinear(table, slews, KIT_LOADS, 0.5 * (slews[2] + slews[3]), KIT_LOADS[4])
    assert middle == pytest.approx(0.5 * (table[2, 4] + table[3, 4]), rel=1e-12)


@pytest.mark.parametrize("slew, load, says", [
    (1.6, 0.01, "slew 1.6 lies outside"),
    (0.005, 0.01, "slew 0.005 lies outside"),
    (0.2, 0.2, "load 0.2 lies outside"),
    (0.2, 0.0001, "load 0.0001 lies outside"),
])
def test_point_outside_the_index_fails(slew, load, says):
    slews, table = _refined_table()
    print(f"slew {slew} ns, load {load} pF must fail")
    with pytest.raises(RefineError, match=says):
        refine.bilinear(table, slews, KIT_LOADS, slew, load)


def test_table_of_the_wrong_shape_or_index_fails():
    slews, table = _refined_table()
    print("a 7 x 7 table on an 8 x 7 index, and an index out of order, must fail")
    with pytest.raises(RefineError, match="does not fit"):
        refine.bilinear(table[:7], slews, KIT_LOADS, 0.2, 0.005)
    with pytest.raises(RefineError, match="not increasing"):
        refine.bilinear(table, slews[::-1], KIT_LOADS, 0.2, 0.005)


# replay of run records


def smooth(slew, load):
    return 0.015 + 0.08 * slew + 2.5 * load + 0.6 * slew * load


def curved(slew, load):
    return 0.01 + slew**2.5 + 0.5 * load


def stepped(slew, load):
    # No midpoint reaches the step at 0.2 ns, so the cell that holds it misses in every round.
    return 0.02 + 0.5 * load + 0.05 * (slew > 0.2)


def _record(delay):
    seconds = delay * 1e-9
    return {
        "delay": [seconds, 1.2 * seconds],
        "transition": [0.9 * seconds, 1.1 * seconds],
        "charge": [1.5e-15, -1.4e-15],
        "energy": [2e-14, 1.8e-14],
        "span": [1e-9, 1e-9],
    }


class Replay:
    """Records of one cell at tt_025C_1v80, as an earlier run would leave them, from a delay function (ns) of slew and load."""

    def __init__(self, cell, run_root):
        self.kit_library = kit.read_kit_liberty(CORNER, [cell])
        self.plan = plan_cell(cell, self.kit_library)
        self.cell, self.run_root = cell, run_root
        self.folder = run_root / CORNER / cell
        (self.key, self.states), = self.plan.states.items()
        self.state = self.states[0]
        conditions = runs.conditions_of(self.plan, self.key[1], kit.corner(CORNER), self.kit_library, NETLISTS / f"{cell}.spice", "combined")
        self.stamp = runs.fingerprint(conditions)

    def indexes(self, function):
        """Index of each round as the rule gives it, at most two rounds after the kit's."""
        slews, loads = self.plan.slews, self.plan.loads[self.key[1]]
        found = [(slews, loads)]
        for _ in range(2):
            swept = {self.state: self.results(function, slews, loads)}
            figures, named = library.arc_centre_figures(self.states, swept, slews, loads)
            grown = refine.refined(slews, loads, figures, named)
            if grown is None:
                break
            slews, loads = grown
            found.append(grown)
        return found

    def results(self, function, slews, loads):
        points = refine.grid_points(slews, loads) + refine.centre_points(slews, loads)
        return {key: measure.PointResult(*(tuple(values) for values in _record(function(slew, load)).values())) for key, slew, load in points}

    def write(self, function, indexes=None):
        points = {}
        for slews, loads in indexes or self.indexes(function):
            for key, slew, load in refine.grid_points(slews, loads) + refine.centre_points(slews, loads):
                points[key] = _record(function(slew, load))
        runs.save(self.folder / self.state.label, self.stamp, {"points": points, "seconds": 0.0})
        runs.save(self.folder / "leakage", self.stamp, {"leakage": {"!A": 1.2e-12, "A": 2.3e-12}, "seconds": 0.0})
        assert not self.plan.holds
        return points

    def edit(self, change):
        path = self.folder / self.state.label / runs.RESULTS
        content = json.loads(path.read_text())
        change(content["points"])
        path.write_text(json.dumps(content))

    def characterise(self):
        _, (model,) = runs.characterise([self.cell], CORNER, NETLISTS, self.run_root, jobs=1, from_runs=True)
        return model


def _cells_file(tmp_path, *cells):
    path = tmp_path / "cells.txt"
    path.write_text("".join(f"{cell}\n" for cell in cells))
    return path


def _lib(tmp_path, cells_file):
    command = [sys.executable, "-m", "snorc.cli", "lib", "--cells", str(cells_file), "--corner", CORNER,
               "--netlists", str(NETLISTS), "--run-dir", str(tmp_path / "runs"), "--out", str(tmp_path / "out"), "--from-runs"]
    return subprocess.run(command, capture_output=True, text=True, cwd=tmp_path, env={**os.environ, "OPENBLAS_NUM_THREADS": "1"},
                          timeout=300)


def test_smooth_table_keeps_the_kit_index(tmp_path):
    print("inv_1 records of a bilinear delay: one round, the kit's index written")
    replay = Replay(INV, tmp_path / "runs")
    replay.write(smooth)
    model = replay.characterise()
    (arc,) = model.refinement
    print(f"  worst centre {arc.after.share:.3g} of the bound")
    assert len(arc.rounds) == 1 and arc.after.share < 1e-6
    assert list(arc.slews) == list(replay.plan.slews) and list(arc.loads) == list(replay.plan.loads["Y"])
    assert model.outputs[0].index == {} and not model.left_out()
    saved = json.loads((replay.folder / runs.REFINEMENT).read_text())["arcs"][0]
    assert saved["added"] == [0, 0] and len(saved["rounds"]) == 1

    # the written tables carry the kit's index
    result = _lib(tmp_path, _cells_file(tmp_path, INV))
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / CORNER / "snorc_sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    cell = parse_liberty(text).get_group("cell", INV)
    for timing in cell.get_group("pin", "Y").get_groups("timing"):
        table = timing.get_group("cell_rise")
        assert np.ravel(table.get_array("index_1")) == pytest.approx(replay.plan.slews, rel=1e-9)
        assert np.ravel(table.get_array("index_2")) == pytest.approx(replay.plan.loads["Y"], rel=1e-9)


def test_curved_table_refines_twice_and_no_more(tmp_path):
    replay = Replay(INV, tmp_path / "runs")
    indexes = replay.indexes(curved)
    assert len(indexes) == 3
    points = replay.write(curved, indexes)
    print(f"inv_1 records of delay 0.01 + s^2.5 + 0.5 l: {len(points)} points through two rounds")

    # the records hold exactly what two rounds need, so a third would fail on a missing point
    model = replay.characterise()
    (arc,) = model.refinement
    shares = [float(figure.share) for figure in arc.rounds]
    print(f"  worst centre by round {[round(share, 3) for share in shares]}, index {len(arc.slews)} x {len(arc.loads)}")
    assert len(arc.rounds) == 3
    assert shares[0] > shares[1] > shares[2] > refine.REFINE_SHARE
    assert shares[2] <= refine.LEAVE_SHARE and not model.left_out()

    # slew alone gains points, each the midpoint of an interval, and the kit's points stay
    kit_slews = replay.plan.slews
    assert list(arc.loads) == list(replay.plan.loads["Y"])
    assert set(kit_slews) <= set(arc.slews)
    first = sorted(set(indexes[1][0]) - set(kit_slews))
    assert first == pytest.approx(list(0.5 * (kit_slews[3:-1] + kit_slews[4:])), rel=1e-12)
    assert list(arc.slews) == list(indexes[2][0])
    assert list(model.outputs[0].index["A"][0]) == list(arc.slews)
    saved = json.loads((replay.folder / runs.REFINEMENT).read_text())["arcs"][0]
    assert saved["added"] == [len(arc.slews) - 7, 0] and len(saved["rounds"]) == 3 and not saved["left_out"]

    # a centre of the second round's index missing from the records fails
    earlier = {point[0] for index in indexes[:2] for point in refine.grid_points(*index) + refine.centre_points(*index)}
    key, slew, load = next(point for point in refine.centre_points(*indexes[2]) if point[0] not in earlier)
    replay.edit(lambda records: records.pop(key))
    with pytest.raises(CharacteriseError) as error:
        replay.characterise()
    print(f"  {error.value}")
    assert f"slew {slew:.10g} ns, load {load:.10g} pF" in str(error.value) and "centre" in str(error.value)


def test_table_that_still_misses_leaves_its_cell_out(tmp_path):
    replay = Replay(INV, tmp_path / "runs")
    replay.write(stepped)
    model = replay.characterise()
    (arc,) = model.refinement
    print(f"inv_1 records of a step at 0.2 ns: worst centre by round {[round(float(figure.share), 2) for figure in arc.rounds]}")
    assert len(arc.rounds) == 3 and arc.after.share > refine.LEAVE_SHARE

    # cell_rise is the second edge at 1.2 times the step, and the table takes half of it at the centre
    assert arc.after.table == "A-Y cell_rise" and arc.after.slew < 0.2
    assert arc.after.interpolated - arc.after.simulated == pytest.approx(1.2 * 0.05 / 2, rel=1e-9)
    assert arc.after.share == pytest.approx(1.2 * 0.05 / 2 / refine.BOUND_NS, rel=1e-9)
    assert model.left_out() == [arc]

    # alone in the list, the cell leaves nothing to write
    result = _lib(tmp_path, _cells_file(tmp_path, INV))
    print(result.stderr)
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    figure = f"{arc.after.share:.2f} of the bound"
    (line,) = lines
    assert f"{INV} A-Y" in line and figure in line and "no cell left" in line
    assert not (tmp_path / "out").exists()

    # beside a cell that passes, the library is written without it
    Replay(BUF, tmp_path / "runs").write(smooth)
    result = _lib(tmp_path, _cells_file(tmp_path, INV, BUF))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    (line,) = result.stderr.splitlines()
    assert f"{INV} A-Y" in line and figure in line
    cells = {str(cell.args[0]).strip('"') for cell in parse_liberty(
        (tmp_path / "out" / CORNER / "snorc_sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()).get_groups("cell")}
    assert cells == {BUF}


def test_missing_centre_record_fails(tmp_path):
    replay = Replay(INV, tmp_path / "runs")
    replay.write(smooth)
    key, slew, load = refine.centre_points(replay.plan.slews, replay.plan.loads["Y"])[-1]
    replay.edit(lambda records: records.pop(key))
    with pytest.raises(CharacteriseError) as error:
        replay.characterise()
    message = str(error.value)
    print(f"missing centre {key}: {message}")
    assert "\n" not in message
    assert f"{INV} A-Y" in message and "centre" in message and f"slew {slew:.10g} ns, load {load:.10g} pF" in message


def _drop_energy(record):
    del record["energy"]


def _word_delay(record):
    record["delay"][0] = "fast"


def _single_delay(record):
    record["delay"] = [1e-10]


def _nan_delay(record):
    record["delay"][1] = float("nan")


@pytest.mark.parametrize("garble", [
    _drop_energy,
    _word_delay,
    _single_delay,
    _nan_delay,
])
def test_garbled_point_record_fails(tmp_path, garble):
    replay = Replay(INV, tmp_path / "runs")
    replay.write(smooth)
    key = refine.grid_points(replay.plan.slews, replay.plan.loads["Y"])[9][0]
    replay.edit(lambda records: garble(records[key]))
    with pytest.raises(CharacteriseError) as error:
        replay.characterise()
    message = str(error.value)
    print(f"{garble.__name__.strip('_')} at {key}: {message}")
    assert "\n" not in message
    assert INV in message and f"point {key}" in message
