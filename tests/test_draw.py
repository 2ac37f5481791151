# Random draws against a written library

import math
import re

import numpy as np
import pytest

from snorc import cli, kit
from snorc.char import function, liberty, library, measure, refine
from snorc.compare import draw
from conftest import CASES

PREFIX = "sky130_fd_sc_hd__"
INV, NAND2, EBUFN = PREFIX + "inv_1", PREFIX + "nand2_1", PREFIX + "ebufn_8"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LIBRARY_NAME = "snorc_sky130_fd_sc_hd__tt_025C_1v80.lib"
THREE_STATE_LIBRARY = CASES / "draw" / "ebufn_8.lib"


@pytest.fixture(scope="module")
def nand2_library(tmp_path_factory):
    """nand2_1 on the kit's grid with made-up tables, a `when` arc and the default arc for each input."""
    kit_library = kit.read_kit_liberty("tt", [NAND2])
    plan = library.plan_cell(NAND2, kit_library)
    model = library.CellModel(NAND2, kit.kit_area(NAND2), plan.slews)
    output = library.OutputPin("Y", dict(plan.outputs)["Y"], plan.loads["Y"])
    for number, pin in enumerate(plan.inputs):
        model.inputs.append(library.InputPin(pin, 0.0023, 0.0022))
        states = plan.states[(pin, "Y")]
        tables = []
        for state in states:
            arc = library.ArcTables(pin, state.sense, state.when, state.sdf_cond)
            for offset, name in enumerate(TABLES):
                setattr(arc, name, 0.02 + 0.01 * number + 0.001 * offset + 0.3 * plan.slews[:, None] + 5.0 * output.loads[None, :])
            tables.append(arc)
        output.arcs[pin] = library.pin_arcs(pin, function.timing_sense(states), tables)
    model.outputs.append(output)
    model.leakage = {"!A&!B": 0.02, "A&B": 0.03}
    path = tmp_path_factory.mktemp("nand2") / LIBRARY_NAME
    liberty.write_library(path, kit_library, [model], "snorc lib --cells test")
    return path, plan


def _fails_in_one_line(arguments, capsys, says):
    assert draw.main(arguments) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    print(f"  {lines}")
    assert len(lines) == 1 and says in lines[0]


def test_draw_is_fixed_by_the_seed_and_stays_inside_the_index(nand2_library):
    path, plan = nand2_library
    print("the points of every arc come from the index ends of its tables, the same for one seed")
    _, arcs = draw.read_library(path, kit.corner("tt"))
    slews, loads = (plan.slews[0], plan.slews[-1]), (plan.loads["Y"][0], plan.loads["Y"][-1])
    assert [arc.name for arc in arcs] == [f"{NAND2} A-Y", f"{NAND2} B-Y"]
    for arc in arcs:
        assert arc.ranges() == (pytest.approx(slews), pytest.approx(loads))
    first = draw.library_points(arcs, 8, 1)
    again = draw.library_points(arcs, 8, 1)
    other = draw.library_points(arcs, 8, 2)
    print(f"  seed 1 first point {first[arcs[0].name][0]}, seed 2 first point {other[arcs[0].name][0]}")
    assert first == again and first != other
    assert all(len(points) == 8 for points in first.values())
    assert first[arcs[0].name] != first[arcs[1].name]
    for points in first.values():
        for slew, load in points:
            assert slews[0] <= slew <= slews[1] and loads[0] <= load <= loads[1]

    # many draws reach close to both ends of each index and never past them
    many = np.array(draw.draw_points(np.random.default_rng(7), slews, loads, 2000))
    for column, (low, high) in enumerate((slews, loads)):
        print(f"  {'slew' if column == 0 else 'load'} drawn {many[:, column].min():.5g} to {many[:, column].max():.5g} in {low:g} to {high:g}")
        assert np.all(many[:, column] >= low) and np.all(many[:, column] <= high)
        assert many[:, column].min() < low + 0.01 * (high - low) and many[:, column].max() > high - 0.01 * (high - low)


def test_arc_range_is_what_every_table_covers():
    wide = draw.Table(np.zeros((2, 2)), np.array([0.01, 1.5]), np.array([0.0005, 0.2]))
    narrow = draw.Table(np.zeros((3, 2)), np.array([0.02, 0.5, 1.2]), np.array([0.001, 0.18]))
    for first, second in ((wide, narrow), (narrow, wide)):
        arc = draw.LibraryArc("cell", "A", "Y", {"": {"cell_rise": first}, "B": {"cell_rise": second}})
        assert arc.ranges() == ((0.02, 1.2), (0.001, 0.18))


def test_hand_comparison_on_a_table_whose_corners_all_differ():
    print("3 x 3 table, four points: the last point, the last interval in both axes, and off the grid in both")
    slews, loads = np.array([0.1, 0.3, 0.7]), np.array([0.01, 0.03, 0.07])
    values = np.array([[0.10, 0.14, 0.22], [0.16, 0.21, 0.31], [0.25, 0.32, 0.45]])
    tables = {"cell_rise": draw.Table(values, slews, loads), "cell_fall": draw.Table(values / 10, slews, loads)}
    points = [(0.2, 0.015), (0.5, 0.05), (0.7, 0.07), (0.6, 0.02)]

    # bilinear by hand: 0.14125, 0.3225, 0.45 and 0.26 ns; cell_fall a tenth of each, where the 2 ps floor holds
    simulated = {"cell_rise": np.array([0.1346, 0.307, 0.45, 0.27]), "cell_fall": np.array([0.0125, 0.0305, 0.046, 0.0255])}
    figures = draw.compare("A-Y", tables, simulated, points)
    expected = {
        ("cell_rise", 0): (0.14125, 0.00665 / 0.00673),  # just under 1.0
        ("cell_rise", 1): (0.3225, 0.0155 / 0.01535),  # just past 1.0
        ("cell_rise", 2): (0.45, 0.0),
        ("cell_rise", 3): (0.26, 0.01 / 0.0135),
        ("cell_fall", 0): (0.014125, 0.001625 / 0.002),
        ("cell_fall", 1): (0.03225, 0.00175 / 0.002),
        ("cell_fall", 2): (0.045, 0.001 / 0.0023),
        ("cell_fall", 3): (0.026, 0.0005 / 0.002),
    }
    assert len(figures) == len(expected)
    for figure in figures:
        interpolated, share = expected[(figure.table.split()[1], figure.point)]
        print(f"  {figure.table} draw {figure.point}: table {figure.interpolated:.6g} ns, share {figure.share:.4f}")
        assert figure.interpolated == pytest.approx(interpolated, rel=1e-12)
        assert figure.share == pytest.approx(share, rel=1e-9)
    assert 1.0 < figures[1].share < 1.01 and 0.98 < figures[0].share < 1.0

    # the worst is the same in both orders, and only the draw past 1.0 counts
    for order in (figures, figures[::-1]):
        worst = refine.worst(order)
        assert (worst.table, worst.point) == ("A-Y cell_rise", 1)
    assert draw.draws_above(figures) == 1 and draw.draws_above(figures[::-1]) == 1
    assert draw.draws_above([figures[0]]) == 0

    with pytest.raises(draw.DrawError, match="3 simulated values for 4 points"):
        draw.compare("A-Y", tables, {**simulated, "cell_fall": simulated["cell_fall"][:3]}, points)


def _result(delays, transitions):
    return measure.PointResult(delays, transitions, (0.0, 0.0), (0.0, 0.0), (1e-9, 1e-9))


def test_default_arc_takes_the_greatest_state_and_the_edges_follow_the_sense():
    print("two states of a negative-unate arc, each the slower at one point")
    low = function.ArcState("A", "Y", (("B", 0),), "negative_unate")
    high = function.ArcState("A", "Y", (("B", 1),), "negative_unate")
    points = [(0.1, 0.01), (0.2, 0.02)]
    keys = [draw.point_key(*point) for point in points]
    results = {
        low: {keys[0]: _result((30e-12, 20e-12), (40e-12, 50e-12)), keys[1]: _result((31e-12, 22e-12), (41e-12, 52e-12))},
        high: {keys[0]: _result((35e-12, 18e-12), (39e-12, 55e-12)), keys[1]: _result((29e-12, 25e-12), (42e-12, 51e-12))},
    }
    simulated = {state: draw.simulated_values(state, results[state], points) for state in (low, high)}

    # negative unate: the input's rise (edge 1) gives the output's fall
    assert simulated[low]["cell_fall"] == pytest.approx([0.030, 0.031])
    assert simulated[low]["cell_rise"] == pytest.approx([0.020, 0.022])
    assert simulated[low]["rise_transition"] == pytest.approx([0.050, 0.052])
    for order in ((low, high), (high, low)):
        greatest = draw.greatest([simulated[state] for state in order])
        print(f"  greatest cell_fall {greatest['cell_fall']} ns")
        assert greatest["cell_fall"] == pytest.approx([0.035, 0.031])
        assert greatest["cell_rise"] == pytest.approx([0.020, 0.025])
        assert greatest["fall_transition"] == pytest.approx([0.040, 0.042])

    # the default table is judged against the greatest, each when table against its own state
    flat = {name: draw.Table(np.full((2, 2), 0.031), np.array([0.05, 0.3]), np.array([0.005, 0.03])) for name in TABLES}
    arc = draw.LibraryArc("cell", "A", "Y", {"": flat, "!B": flat, "B": flat})
    figures = draw.judge_arc(arc, [low, high], simulated, points)
    shares = {(figure.table, figure.point): figure.share for figure in figures}
    assert shares[("default cell_fall", 0)] == pytest.approx(0.004 / 0.002)
    assert shares[("A-Y-1 cell_fall", 0)] == pytest.approx(0.004 / 0.002)
    assert shares[("A-Y-0 cell_fall", 0)] == pytest.approx(0.001 / 0.002)

    with pytest.raises(draw.DrawError, match="no record of points"):
        draw.simulated_values(low, {keys[0]: results[low][keys[0]]}, points)


def test_three_state_groups_are_one_arc_of_their_pin():
    print("ebufn_8 with made-up tables: A-Z combinational, TE_B-Z an enable and a disable group")
    _, arcs = draw.read_library(THREE_STATE_LIBRARY, kit.corner("tt"))
    assert [(arc.name, arc.kind) for arc in arcs] == [(f"{EBUFN} A-Z", "combinational"), (f"{EBUFN} TE_B-Z", "three-state")]
    data, enable_pin = arcs
    print(f"  {enable_pin.name}: {', '.join(f'{key} {sorted(tables)}' for key, tables in enable_pin.timings.items())}")
    assert sorted(enable_pin.timings) == ["three_state_disable", "three_state_enable"]
    assert sorted(enable_pin.timings["three_state_enable"]) == sorted(TABLES)
    assert sorted(enable_pin.timings["three_state_disable"]) == ["cell_fall", "cell_rise"]
    disable = enable_pin.timings["three_state_disable"]["cell_fall"]
    assert list(disable.slews) == [0.01, 0.05, 0.8] and list(disable.loads) == [0.001, 0.03, 0.25]
    assert disable.values[2, 1] == pytest.approx(0.249)
    assert enable_pin.ranges() == ((0.01, 0.8), (0.001, 0.25))
    assert not enable_pin.whens and list(data.timings) == [""]

    # each arc fits the kit's states of its own kind and refuses the other's
    plan = library.plan_cell(EBUFN, kit.read_kit_liberty("tt", [EBUFN]))
    draw.match_states(data, plan.states[("A", "Z")])
    draw.match_states(enable_pin, plan.states[("TE_B", "Z")])
    with pytest.raises(draw.DrawError, match="timing groups are three-state, the kit's function gives combinational states"):
        draw.match_states(enable_pin, plan.states[("A", "Z")])
    with pytest.raises(draw.DrawError, match="timing groups are combinational, the kit's function gives three-state cases"):
        draw.match_states(data, plan.states[("TE_B", "Z")])


DISABLE_GROUP = r'(?s)\n            timing \(\) \{\n[^\n]*"TE_B";\n[^\n]*\n[^\n]*"three_state_disable";\n.*?\n            \}'
ENABLE_GROUP = r'(?s)\n            timing \(\) \{\n[^\n]*"TE_B";\n[^\n]*\n[^\n]*"three_state_enable";\n.*?\n            \}'
TABLED = 'fall_transition ("del_1_3_3") { index_1("0.01, 0.8"); index_2("0.001, 0.25"); values("0, 0", "0, 0"); }'


@pytest.mark.parametrize("old, new, says", [
    (r'(rise_transition \("scalar"\) \{\n\s*values\(")0', r"\g<1>0.012", "rise_transition: 0.012, a disable's transition must be the scalar 0"),
    (r'(fall_transition \("scalar"\) \{\n\s*values\(")0', r"\g<1>0, 0", "fall_transition: 0, 0, a disable's transition must be the scalar 0"),
    (r'fall_transition \("scalar"\) \{\n\s*values\("0"\);\n\s*\}', TABLED, "fall_transition: a table on an index"),
    (r'(fall_transition \("scalar"\) \{\n\s*values\(")0', r"\1x", "fall_transition: garbled table"),
    (r'\n\s*rise_transition \("scalar"\) \{\n\s*values\("0"\);\n\s*\}', "", "rise_transition: 0 tables, a disable's transition must be"),
    (DISABLE_GROUP, "", "TE_B-Z: no three_state_disable group, a three-state arc needs both"),
    (ENABLE_GROUP, "", "TE_B-Z: no three_state_enable group, a three-state arc needs both"),
    (r'(timing_type : "three_state_disable";)', r'\1 when : "A";', 'three_state_disable group with when "A"'),
    (r'(timing_type : "three_state_enable";)', r'\1 when : "!A";', 'three_state_enable group with when "!A"'),
    (DISABLE_GROUP, r"\g<0>\g<0>", "two timing groups for three_state_disable"),
    (r'timing_type : "three_state_disable"', 'timing_type : "rising_edge"', "timing type rising_edge, which draw does not judge"),
    (r'timing_type : "three_state_enable"', 'timing_type : "combinational"', "both combinational and three-state timing groups"),
    (r'timing_type : "combinational"', 'timing_type : "three_state_enable"', "A-Z: the library's timing groups are three-state"),
    (r'(cell_rise \("del_1_3_3"\) \{\n\s*index_1\("0.01, 0.05[^)]*\);\n\s*index_2\([^)]*\);\n\s*values\("0.061)', r"\1x",
     "TE_B-Z three_state_disable cell_rise: garbled table"),
])
def test_broken_three_state_arc_fails_in_one_line(tmp_path, capsys, old, new, says):
    text = THREE_STATE_LIBRARY.read_text()
    text, count = re.subn(old, new, text, count=1)
    assert count == 1
    broken = tmp_path / LIBRARY_NAME
    broken.write_text(text)
    print(f"{says}:")
    _fails_in_one_line([str(broken), "--corner", "tt", "--netlists", str(tmp_path)], capsys, says)


def _three_state_result(disable, enable, transition):
    return measure.PointResult((disable * 1e-9, enable * 1e-9), (0.0, transition * 1e-9), (0.0, 0.0), (0.0, 0.0), (1e-9, 1e-9))


def test_three_state_tables_are_judged_against_the_greatest_case_of_each_level():
    print("Z = A&B floats while TE_B is high: three cases drive it low, one high; two draws on the diagonal of 2 x 2 tables")
    cases = function.three_state_cases(function.Driven("A&B", "TE_B"), "TE_B", "Z", ["A", "B", "TE_B"])
    assert [case.level for case in cases] == [0, 0, 0, 1] and not cases[0].rise_enables
    points = [(0.1, 0.01), (0.2, 0.02)]
    keys = [draw.point_key(*point) for point in points]

    # (disable, enable, enable transition) in ns of each case at each point; a different low case is the greatest at each
    figures_of = [
        [(0.040, 0.070, 0.030), (0.052, 0.075, 0.040)],
        [(0.046, 0.066, 0.031), (0.048, 0.079, 0.038)],
        [(0.043, 0.068, 0.034), (0.049, 0.077, 0.036)],
        [(0.050, 0.090, 0.050), (0.060, 0.100, 0.060)],
    ]
    results = {case: {key: _three_state_result(*figures) for key, figures in zip(keys, rows)} for case, rows in zip(cases, figures_of)}

    # the tables hold the greatest case at both draws, but for enable cell_fall at the first (2 ps high) and
    # disable cell_rise at the second (3 ps high)
    def table(first, second):
        return draw.Table(np.array([[first, first + 0.004], [second - 0.003, second]]), np.array([0.1, 0.2]), np.array([0.01, 0.02]))

    arc = draw.LibraryArc(EBUFN, "TE_B", "Z", kind="three-state", timings={
        "three_state_enable": {"cell_rise": table(0.090, 0.100), "cell_fall": table(0.072, 0.079),
                               "rise_transition": table(0.050, 0.060), "fall_transition": table(0.034, 0.040)},
        "three_state_disable": {"cell_rise": table(0.046, 0.055), "cell_fall": table(0.050, 0.060)},
    })
    expected = {("enable cell_fall", 0): 0.002 / 0.0035, ("disable cell_rise", 1): 0.003 / 0.0026}
    for order in (cases, cases[::-1]):
        simulated = draw.three_state_values(order, results, points)
        print(f"  disable cell_rise {simulated['disable']['cell_rise']} ns, enable fall_transition {simulated['enable']['fall_transition']} ns")
        assert simulated["disable"]["cell_rise"] == pytest.approx([0.046, 0.052])
        assert simulated["disable"]["cell_fall"] == pytest.approx([0.050, 0.060])
        assert simulated["enable"]["cell_fall"] == pytest.approx([0.070, 0.079])
        assert simulated["enable"]["fall_transition"] == pytest.approx([0.034, 0.040])
        assert simulated["enable"]["rise_transition"] == pytest.approx([0.050, 0.060])
        assert sorted(simulated["disable"]) == ["cell_fall", "cell_rise"]
        figures = draw.judge_three_state(arc, simulated, points)
        assert len(figures) == 2 * (4 + 2) and {figure.cell for figure in figures} == {EBUFN}
        for figure in figures:
            assert figure.share == pytest.approx(expected.get((figure.table, figure.point), 0.0), abs=1e-9)

        # the worst is the disable entry in both orders, the only draw past the bound
        for listed in (figures, figures[::-1]):
            worst = refine.worst(listed)
            print(f"  worst {worst.table} draw {worst.point}: {worst.share:.4f}")
            assert (worst.table, worst.point) == ("disable cell_rise", 1)
        assert draw.draws_above(figures) == 1

    with pytest.raises(draw.DrawError, match="TE_B-Z-01: no record of points"):
        draw.three_state_values(cases, {**results, cases[1]: {keys[0]: results[cases[1]][keys[0]]}}, points)


def test_missing_library_fails_in_one_line(tmp_path, capsys):
    _fails_in_one_line([str(tmp_path / "none.lib"), "--corner", "tt"], capsys, "no such file")


@pytest.mark.parametrize("old, new, says", [
    (r'(cell_fall \("del_1_7_7"\) \{\n\s*index_1\([^)]*\);\n\s*index_2\([^)]*\);\n\s*values\(")[0-9.e+-]+', r"\1x", "garbled table"),
    (r'(cell_rise \("del_1_7_7"\) \{\n\s*index_1\([^)]*\);\n)\s*index_2\([^)]*\);\n', r"\1", "no index of its own"),
    (r'(rise_transition \("del_1_7_7"\) \{\n\s*index_1\([^)]*\);\n\s*index_2\([^)]*\);\n\s*values\("[^"]*"), \\\n[^)]*\);', r"\1);",
     "1 x 7 values for an index of 7 x 7"),
    (r'when : "B";', 'when : "!B";', 'no when arc "B"'),
    (r'cell \("sky130_fd_sc_hd__nand2_1"\)', 'cell ("sky130_fd_sc_hd__nocell_1")', "not in"),
    (r'default_operating_conditions : "tt_025C_1v80"', 'default_operating_conditions : "ss_n40C_1v60"', "not tt_025C_1v80"),
])
def test_broken_library_fails_in_one_line(nand2_library, tmp_path, capsys, old, new, says):
    path, _ = nand2_library
    text, count = re.subn(old, new, path.read_text(), count=1)
    assert count == 1
    broken = tmp_path / LIBRARY_NAME
    broken.write_text(text)
    print(f"{says}:")
    _fails_in_one_line([str(broken), "--corner", "tt", "--netlists", str(tmp_path)], capsys, says)


def test_small_run_on_a_switch_inverter(tmp_path, capsys):
    print("inv_1 as a switch: snorc lib writes the library, then two draws at tt on one process")
    cells = tmp_path / "cells.txt"
    cells.write_text(f"{INV}\n")
    switches = CASES / "arc"
    arguments = ["lib", "--cells", str(cells), "--corner", "tt", "--netlists", str(switches), "--run-dir", str(tmp_path / "runs"),
                 "--jobs", "2", "--out", str(tmp_path / "lib")]
    assert cli.main(arguments) == 0
    print(capsys.readouterr().out)
    path = tmp_path / "lib" / "tt_025C_1v80" / LIBRARY_NAME

    common = [str(path), "--corner", "tt_025C_1v80", "--points", "2", "--jobs", "1", "--run-dir", str(tmp_path / "draw")]
    capsys.readouterr()
    assert draw.main(common + ["--netlists", str(switches)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    print("\n".join(lines))
    assert str(path) in lines[0] and "--points 2 --seed 1" in lines[0]
    assert any(line.startswith(f"{INV} A-Y: worst ") for line in lines)
    summary = re.fullmatch(r"draw: 2 draws on 1 arcs, (\d+) above 1\.0 of the bound, worst (\S+) in .*", lines[-1])
    assert summary and math.isfinite(float(summary.group(2)))
    assert (tmp_path / "draw" / INV / "A-Y" / "A-Y.sp").is_file()

    # a cell without a netlist
    _fails_in_one_line(common + ["--netlists", str(tmp_path)], capsys, f"cell {INV}: no netlist")
