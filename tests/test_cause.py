# Cause of ebufn_8's miss: A to Z tables and resistor networks

import json
import subprocess
import sys

import numpy as np
import pytest

from snorc.compare import cause, corners

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.01, 0.02, 0.05, 0.4]
KIT_SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 1.5]
KIT_LOADS = [0.0102496, 0.0112606, 0.014316, 0.0235494, 0.0514532, 0.390619]
CELL_NETLIST = """* small ebufn_8
.subckt sky130_fd_sc_hd__ebufn_8 A TE_B VGND VNB VPB VPWR Z
X0 VPWR.t1 TE_B.t1 a_407_309.t1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 a_407_309.t2 a_116_47.t1 Z.t1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Z.t2 a_116_47.t2 a_455_47.t1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Z Z.t1 150
R1 Z Z.t2 100
R2 a_407_309.t1 a_407_309.t2 98
R3 VPWR VPWR.t1 81
.ends
"""


def _table(values, slews=SLEWS, loads=LOADS):
    rows = ", ".join('"' + ", ".join(f"{value:.9g}" for value in row) + '"' for row in values)
    return (f'index_1("{", ".join(f"{s:g}" for s in slews)}"); index_2("{", ".join(f"{c:g}" for c in loads)}"); '
            f"values({rows});")


def _plane(slews=SLEWS, loads=LOADS, offset=0.0):
    """Every entry differs, corners included."""
    return np.array([[0.02 + offset + 0.3 * s + 2 * c + 5 * s * c + 0.001 * i + 0.0003 * j
                      for j, c in enumerate(loads)] for i, s in enumerate(slews)])


def _cell(tables, slews=SLEWS, loads=LOADS, name="sky130_fd_sc_hd__ebufn_8", extra=""):
    """A cell whose arc from A to Z carries tables {name: values}, beside a `when` arc and a TE_B arc."""
    blocks = " ".join(f'{table} ("t") {{ {_table(values, slews, loads)} }}' for table, values in tables.items())
    decoy = " ".join(f'{table} ("t") {{ {_table(np.full((len(slews), len(loads)), 9.0), slews, loads)} }}'
                     for table in corners.TABLES)
    return (
        f'library (test) {{ cell ("{name}") {{ pin ("A") {{ direction : input; }} pin ("TE_B") {{ direction : input; }} '
        f'pin ("Z") {{ direction : output; '
        f'timing () {{ related_pin : "A"; timing_type : combinational; {blocks} }} '
        f'timing () {{ related_pin : "A"; when : "TE_B"; {decoy} }} '
        f'timing () {{ related_pin : "TE_B"; timing_type : three_state_enable; {decoy} }} {extra} }} }} }}'
    )


def _cells(tmp_path, text, name="cell.lib"):
    path = tmp_path / name
    path.write_text(text)
    return corners.liberty_cells(path)


def _kit_tables():
    return {table: _plane(KIT_SLEWS, KIT_LOADS, 0.01 * number) for number, table in enumerate(corners.TABLES)}


# Tables
def test_grid_points_are_read_and_a_point_off_the_grid_fails(tmp_path):
    values = _plane()
    assert len({values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]}) == 4
    table = (np.array(SLEWS), np.array(LOADS), values)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert cause.at_point(table, slew, load, "t") == values[i, j]
    print(f"last corner {cause.at_point(table, 1.5, 0.4, 't'):.6f}")

    # a refined table holds every kit point among its own
    slews, loads = [0.01, 0.1, 0.8, 1.5], [0.01, 0.02, 0.05, 0.2, 0.4]
    refined = (np.array(slews), np.array(loads), _plane(slews, loads))
    assert cause.at_point(refined, 1.5, 0.4, "t") == pytest.approx(values[-1, -1] + 0.001 + 0.0003)

    # off the grid in each axis, in the last interval of each
    for slew, load in ((1.2, 0.05), (0.1, 0.3), (1.2, 0.3)):
        with pytest.raises(corners.CornersError, match="is not a point of its grid") as error:
            cause.at_point(table, slew, load, "kit cell_rise")
        print(error.value)
        assert "\n" not in str(error.value)


@pytest.mark.parametrize("small, large", [(10.0, -20.0), (-20.0, 10.0)])
def test_split_by_load_keeps_each_side(small, large):
    reference = (np.array(SLEWS), np.array(LOADS), _plane())
    shares = np.array([[small, small + 1, large, large - 1] for _ in SLEWS])
    own = (np.array(SLEWS), np.array(LOADS), reference[2] * (1 + shares / 100))
    below, above = cause.split_medians(own, reference, 2, "t")
    print(f"small loads {small:+}%, large {large:+}%: split gives {below:+.2f}%, {above:+.2f}%")
    assert below == pytest.approx(small + 0.5) and above == pytest.approx(large - 0.5)


def test_split_needs_both_sides():
    reference = (np.array(SLEWS), np.array(LOADS), _plane())
    for split in (0, len(LOADS)):
        with pytest.raises(corners.CornersError, match="leaves one side") as error:
            cause.split_medians(reference, reference, split, "t")
        print(error.value)


def test_arc_from_a_to_z_without_when(tmp_path):
    tables = {table: _plane(offset=0.01 * number) for number, table in enumerate(corners.TABLES)}
    found = cause.arc_tables(_cells(tmp_path, _cell(tables))["sky130_fd_sc_hd__ebufn_8"])
    print(f"arc tables: {', '.join(found)}")
    for table in corners.TABLES:
        assert np.array_equal(found[table][2], np.round(tables[table], 9))

    # a second arc without when, or none
    doubled = _cell(tables, extra=f'timing () {{ related_pin : "A"; cell_rise ("t") {{ {_table(_plane())} }} }}')
    with pytest.raises(corners.CornersError, match="2 arcs from A to Z without when") as error:
        cause.arc_tables(_cells(tmp_path, doubled)["sky130_fd_sc_hd__ebufn_8"])
    print(error.value)
    with pytest.raises(corners.CornersError, match="0 arcs from B to Z"):
        cause.arc_tables(_cells(tmp_path, _cell(tables))["sky130_fd_sc_hd__ebufn_8"], related="B")
    short = {table: tables[table] for table in corners.TABLES[:3]}
    with pytest.raises(corners.CornersError, match="0 fall_transition tables") as error:
        cause.arc_tables(_cells(tmp_path, _cell(short))["sky130_fd_sc_hd__ebufn_8"])
    print(error.value)


def test_labels_of_the_points():
    labels = [f"{cause.time_label(s)}, {cause.load_label(c)}" for s, c in ((0.01, 0.0102496), (0.282311, 0.0514532), (1.5, 0.390619))]
    print(labels)
    assert labels == ["10 ps, 10.2 fF", "282 ps, 51.5 fF", "1.5 ns, 0.39 pF"]


# Resistance
def test_resistance_of_series_and_parallel_resistors():
    # a1 and a2 joined: 100 || 100, then 200 || 300, then 30 in series
    resistors = [("a1", "m", 100), ("a2", "m", 100), ("m", "n", 200), ("m", "n", 300), ("n", "b", 30),
                 ("n", "stub", 1000), ("p", "q", 10)]
    ohms = cause.resistance(resistors, {"a1", "a2"}, {"b"})
    print(f"50 + 120 + 30 ohm by hand, solved {ohms:.6f} ohm")
    assert ohms == pytest.approx(200)
    assert cause.resistance(resistors, {"b"}, {"a1", "a2"}) == pytest.approx(200)

    # the second group joined as well: a1 to b1 and b2, 10 + (20 || 60)
    assert cause.resistance([("a1", "m", 10), ("m", "b1", 20), ("m", "b2", 60)], {"a1"}, {"b1", "b2"}) == pytest.approx(25)


def test_resistance_without_a_path_fails():
    resistors = [("a", "m", 100), ("b", "n", 100)]
    with pytest.raises(corners.CornersError, match="no resistor path from a to b") as error:
        cause.resistance(resistors, {"a"}, {"b"})
    print(error.value)
    assert "\n" not in str(error.value)
    with pytest.raises(corners.CornersError, match="in both groups"):
        cause.resistance(resistors, {"a", "m"}, {"m"})
    with pytest.raises(corners.CornersError, match="empty"):
        cause.resistance(resistors, set(), {"b"})
    with pytest.raises(corners.CornersError, match="0 ohm between a and m"):
        cause.resistance([("a", "m", 0), ("m", "b", 1)], {"a"}, {"b"})


def test_groups_named_by_device_terminals(tmp_path):
    path = tmp_path / "ebufn_8.spice"
    path.write_text(CELL_NETLIST)
    netlist = cause.read_cell_netlist(path)

    # drain and source of X1 are swapped against X2, and each is taken by its net
    assert cause.terminals(netlist, "pfet", "Z") == {"Z.t1"}
    assert cause.terminals(netlist, "nfet", "Z") == {"Z.t2"}
    assert cause.terminals(netlist, "pfet", "a_407_309", "TE_B") == {"a_407_309.t1"}
    assert cause.terminals(netlist, "pfet", "a_407_309", "a_116_47") == {"a_407_309.t2"}
    rows = cause.network_rows(netlist)
    for row in rows:
        print(row)
    assert [round(row[-1], 6) for row in rows] == [150, 100, 98, 81]
    with pytest.raises(corners.CornersError, match="no nfet terminal on a_407_309 gated by TE_B") as error:
        cause.terminals(netlist, "nfet", "a_407_309", "TE_B")
    print(error.value)
    with pytest.raises(corners.CornersError, match="no port VDD"):
        cause.group_nodes(netlist, "VDD")


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(corners.CornersError, match="extracted netlist is missing") as error:
        cause.read_cell_netlist(tmp_path / "none.spice")
    print(error.value)
    path = tmp_path / "garbled.spice"
    path.write_text(CELL_NETLIST.replace("R2 a_407_309.t1 a_407_309.t2 98", "R2 a_407_309.t1 98"))
    with pytest.raises(corners.CornersError, match="garbled line") as error:
        cause.read_cell_netlist(path)
    print(error.value)
    assert "\n" not in str(error.value)
    path.write_text(CELL_NETLIST.replace(".ends\n", ""))
    with pytest.raises(corners.CornersError, match="has no .ends"):
        cause.read_cell_netlist(path)


# Section
def _runs(tmp_path, factors):
    """Subset runs under tmp_path whose A to Z tables are the kit's times a factor per configuration."""
    kit_tables = _kit_tables()
    for configuration, factor in factors.items():
        folder = tmp_path / configuration
        library = cause.library_path(tmp_path, configuration)
        library.parent.mkdir(parents=True)
        # the runs refine the grid, so their tables hold more points than the kit's
        slews = KIT_SLEWS[:5] + [0.8] + KIT_SLEWS[5:]
        tables = {table: np.insert(values, 5, values[4] + 0.5, axis=0) * factor for table, values in kit_tables.items()}
        library.write_text(_cell(tables, slews, KIT_LOADS))
        share = 100 * (factor - 1)
        figures = {cell: {"signed": share, "absolute": abs(share), "grid": 2 * abs(share), "entries": 64}
                   for cell in (cause.CELL, cause.BESIDE)}
        study = {"corners": [cause.CORNER], "medians": {cause.CORNER: {"cells": figures}}}
        (folder / "medians.json").write_text(json.dumps(study))
    (tmp_path / "rc-stress" / "extracted").mkdir()
    (tmp_path / "rc-stress" / "extracted" / f"{cause.CELL}.spice").write_text(CELL_NETLIST)
    return kit_tables


def test_section_from_the_runs(tmp_path):
    kit_tables = _runs(tmp_path, {"plain-combined": 0.9, "rc-stress": 1.2, "c-stress": 1.1})
    kit_cell = _cells(tmp_path, _cell(kit_tables, KIT_SLEWS, KIT_LOADS))[cause.CELL]
    text = cause.cause_text(tmp_path, kit_cell)
    print(text)
    rise = kit_tables["rise_transition"]
    assert "| configuration | ebufn_8 | a2bb2o_1 | rise, 10 ps, 10.2 fF | rise, 282 ps, 51.5 fF | rise, 1.5 ns, 0.39 pF |" in text
    assert f"| rc-stress | 20.00%, 40.00% | 20.00%, 40.00% | {rise[0, 0] * 1.2e3:.1f} (+20.0%) |" in text
    assert f"| kit's table |  |  | {rise[0, 0] * 1e3:.1f} | {rise[4, 4] * 1e3:.1f} | {rise[-1, -1] * 1e3:.1f} |" in text
    assert "| plain-combined | -10.0%, -10.0% | -10.0%, -10.0% | -10.0%, -10.0% | -10.0%, -10.0% |" in text
    assert "loads to 23.5 fF" in text and "loads from 51.5 fF" in text
    first = rise[0, 0] * 1e3
    assert f"exceeds the kit's by {0.2 * first:.1f} ps: rc-stress over c-stress {0.1 * first:.1f} ps" in text
    assert "| Z pin to the pull-up drains | Z | pin Z | 1 pfet terminals on Z | 150 |" in text
    assert "| VPWR pin to the pfet sources | VPWR | pin VPWR | 1 pfet terminals on VPWR | 81 |" in text


def test_section_refuses_missing_runs_and_libraries(tmp_path):
    kit_tables = _runs(tmp_path, {"plain-combined": 0.9, "rc-stress": 1.2, "c-stress": 1.1})
    kit_cell = _cells(tmp_path, _cell(kit_tables, KIT_SLEWS, KIT_LOADS))[cause.CELL]
    library = cause.library_path(tmp_path, "c-stress")
    text = library.read_text()

    small = {table: _plane(offset=0.01 * number) for number, table in enumerate(corners.TABLES)}
    with pytest.raises(corners.CornersError, match="a 3 x 4 grid lacks the points compared") as error:
        cause.cause_text(tmp_path, _cells(tmp_path, _cell(small), "small.lib")[cause.CELL])
    print(error.value)

    library.write_text(text[:-60])
    with pytest.raises(corners.CornersError, match="unreadable Liberty") as error:
        cause.cause_text(tmp_path, kit_cell)
    print(error.value)
    library.unlink()
    with pytest.raises(corners.CornersError, match="library is missing") as error:
        cause.cause_text(tmp_path, kit_cell)
    print(error.value)
    library.write_text(text.replace(cause.CELL, "sky130_fd_sc_hd__ebufn_4"))
    with pytest.raises(corners.CornersError, match="no cell sky130_fd_sc_hd__ebufn_8") as error:
        cause.cause_text(tmp_path, kit_cell)
    print(error.value)

    (tmp_path / "rc-stress" / "medians.json").unlink()
    with pytest.raises(corners.CornersError, match="rc-stress/medians.json: no medians of ebufn_8") as error:
        cause.cause_text(tmp_path, kit_cell)
    print(error.value)


def test_command_without_runs_fails_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "snorc.compare.corners", "cause"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith("corners: build/corners/subset/plain-combined/medians.json: no medians")
    assert result.stderr.count("\n") == 1
