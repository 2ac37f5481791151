# Second bisection of sdfxtp_1's constraint tables

import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from snorc import kit, ngspice
from snorc.char import constraintcheck as check
from snorc.char import flop, measure, refine
from snorc.extract import magic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "constraintcheck"
CASE_LIBRARY = CASES / "sdfxtp_1_tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / f"{check.CELL}.spice"
CORNER = "tt_025C_1v80"
SLEWS = np.array([0.01, 0.5, 1.5])
# Q's fixed load while a constraint is found (pF), the kit's third load point
LOAD = 0.0034410100
VDD = 1.8


def flop_description(corner_name):
    return flop.Flop(
        clock=check.CLOCK, output=check.OUTPUT, state=("IQ", "IQ_N"), next_state=check.NEXT_STATE,
        pin_types={"D": "data", "SCD": "scan_in", "SCE": "scan_enable"}, test_cell=[], test_next_state="D",
        related=SLEWS, constrained=SLEWS, pulse_slews=SLEWS, degrade=check.DEGRADE, load=LOAD, times=flop.TIMES[corner_name],
    )


def flop_conditions(corner, factor, slews, netlist=NETLIST):
    return measure.Conditions(
        corner=corner, netlist=netlist, ports=check.netlist_ports(netlist), slews=slews * 1e-9, loads=slews * 1e-9,
        ramp_factor=factor, input_threshold=0.5, slew_low=0.2, slew_high=0.8, slew_derate=1.0,
        inputs=(check.CLOCK,) + check.DATA_PINS, outputs=(check.OUTPUT,),
    )


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """sdfxtp_1's extracted netlist, extracted here where build/extracted does not hold it yet."""
    if NETLIST.is_file():
        return NETLIST
    print(f"extracting {check.CELL}")
    root = tmp_path_factory.mktemp("extract")
    return magic.extract_cell(check.CELL, out_dir=root / "extracted", work_dir=root / "work")


def probe(value, passed):
    return check.Probe(value, (300e-12,), (VDD,), passed)


# The criterion

def test_push_out_limit_is_ten_percent():
    reference = 300e-12
    print(f"reference delay {reference * 1e12:g} ps, limit {reference * 1.1 * 1e12:g} ps")
    for push, captured in ((1.099, 1), (1.099, 0)):
        level = VDD if captured else 0.0
        assert check.passes(reference * push, level, reference, captured, VDD)
        print(f"  {(push - 1) * 100:.1f}% push-out, Q to {captured}: passes")
    for push, captured in ((1.101, 1), (1.101, 0)):
        level = VDD if captured else 0.0
        assert not check.passes(reference * push, level, reference, captured, VDD)
        print(f"  {(push - 1) * 100:.1f}% push-out, Q to {captured}: fails")

    # Q short of 90% of its swing, a crossing before the clock, or none, fails
    assert not check.passes(reference, 0.89 * VDD, reference, 1, VDD)
    assert not check.passes(reference, 0.11 * VDD, reference, 0, VDD)
    assert not check.passes(-1e-12, VDD, reference, 1, VDD)
    assert not check.passes(None, VDD, reference, 1, VDD)
    print("  Q at 89% of its swing, a negative delay and no crossing fail")


def test_judge_reads_delay_and_level_from_the_waveform():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]) * 1e-9
    clock = np.array([0.0, 0.0, VDD, VDD, VDD, VDD, VDD])
    q = np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD])
    delay, level = check.judge_copy(times, clock, q, VDD, 0, 1, 0.2e-9, "hand waveform")
    print(f"clock at 50% at 1.5 ns, Q at 50% at 3.5 ns: delay {delay * 1e9:.3f} ns, Q ends at {level:g} V")
    assert delay == pytest.approx(2e-9, rel=1e-12)
    assert level == VDD

    # Q that was not stored fails in one line
    with pytest.raises(check.CheckError, match="before the measured clock edge") as error:
        check.judge_copy(times, clock, q, VDD, 1, 0, 0.2e-9, "hand waveform")
    print(f"  {error.value}")
    with pytest.raises(check.CheckError, match="never rises") as error:
        check.judge_copy(times, np.zeros(7), q, VDD, 0, 1, 0.2e-9, "hand waveform")
    print(f"  {error.value}")


# The bracket and the worst share

@pytest.mark.parametrize("passed", (True, False))
def test_bracket_fails_where_both_ends_agree(passed):
    low, high = probe(180e-12, passed), probe(280e-12, passed)
    for first, second in ((low, high), (high, low)):
        with pytest.raises(check.CheckError, match="do not disagree") as error:
            check.check_bracket(first, second, "D setup_rising rise_constraint")
        message = str(error.value)
        print(message)
        assert "\n" not in message and "180.00 ps" in message and "280.00 ps" in message


def test_bracket_needs_the_larger_value_to_pass():
    failing, passing = probe(180e-12, False), probe(280e-12, True)
    for first, second in ((failing, passing), (passing, failing)):
        assert check.check_bracket(first, second, "hand") == (failing, passing)
    print("a failing 180 ps and a passing 280 ps make a bracket given in either order")
    with pytest.raises(check.CheckError, match="180.00 ps passes, 280.00 ps fails") as error:
        check.check_bracket(probe(180e-12, True), probe(280e-12, False), "hand")
    print(f"  reversed: {error.value}")

    # a pulse that passes at its ramp gives the ramp
    floor = probe(2.5e-9, True)
    assert check.check_bracket(floor, probe(3e-9, True), "hand", floor=2.5e-9) == (floor, floor)
    print("  a pulse passing at its 2.5 ns ramp gives the ramp")


def test_worst_share_in_both_orders():
    table = check.Table("D", check.SETUP, "rise", SLEWS, SLEWS, np.zeros((3, 3)))
    small = check.Check(check.Point(table, "grid entry", 1.5, 1.5, 0.2), 0.201, 0.1)
    large = check.Check(check.Point(table, "cell centre", 1.0, 1.0, 0.2), 0.22, 2.0)
    for checks in ([small, large], [large, small]):
        assert check.worst(checks) is large
    print(f"worst of shares 0.1 and 2.0 in both orders: {check.worst([small, large]).share}")
    with pytest.raises(check.CheckError):
        check.worst([])


# Waveforms and records

def test_garbled_or_missing_waveform_fails(tmp_path):
    names = ["v(clk)", "v(d0)", "v(q0)"]
    good = " time v(clk) v(d0) v(q0)\n" + "".join(f" {t:e} 0 0 0\n" for t in (0.0, 1e-9, 2e-9))
    cases = {
        "missing": None,
        "short": " time v(clk) v(d0) v(q0)\n 0 0 0 0\n",
        "columns": good.replace("v(q0)", "v(q1)"),
        "number": good.replace(" 1.000000e-09 ", " 1.0e-0x9 "),
        "row": good + " 3e-9 0 0\n",
        "finite": good + " 3e-9 0 nan 0\n",
        "backwards": good + " 1e-9 0 0 0\n",
    }
    (tmp_path / "good.dat").write_text(good)
    assert sorted(check.read_waveform(tmp_path / "good.dat", names)) == ["time"] + sorted(names)
    for name, text in cases.items():
        path = tmp_path / f"{name}.dat"
        if text is not None:
            path.write_text(text)
        with pytest.raises(check.CheckError) as error:
            check.read_waveform(path, names)
        print(f"{name}: {error.value}")
        assert "\n" not in str(error.value)


def test_deck_statement_of_q_must_match():
    states = check.states_of("D", check.SETUP, "rise")
    good = "EXPECT 0 init=0 captured=1\nEXPECT 1 init=0 captured=1\n"
    check.read_expected(good, states, "hand")
    for name, output in (
        ("missing", "EXPECT 0 init=0 captured=1\n"),
        ("swapped", "EXPECT 0 init=1 captured=0\nEXPECT 1 init=0 captured=1\n"),
        ("garbled", "EXPECT 0 init=0\nEXPECT 1 init=0 captured=1\n"),
    ):
        with pytest.raises(check.CheckError) as error:
            check.read_expected(output, states, "hand")
        print(f"{name}: {error.value}")
        assert "\n" not in str(error.value)


# Side states

def test_side_states_follow_the_next_state():
    expected = {
        ("D", check.SETUP, "rise"): [(("SCD", 0), ("SCE", 0)), (("SCD", 1), ("SCE", 0))],
        ("SCD", check.HOLD, "fall"): [(("D", 0), ("SCE", 1)), (("D", 1), ("SCE", 1))],
        ("SCE", check.SETUP, "rise"): [(("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))],
    }
    for (pin, kind, edge), sides in expected.items():
        states = check.states_of(pin, kind, edge)
        assert [state.side for state in states] == sides
        print(f"{pin} {kind} {edge}: {', '.join(state.label for state in states)}")

    # SCE rising with D high and SCD low takes Q from 1 to 0 on setup, and hold asks the reverse
    setup = check.states_of("SCE", check.SETUP, "rise")[1]
    hold = check.states_of("SCE", check.HOLD, "rise")[1]
    assert (setup.init, setup.captured, setup.levels) == (1, 0, (0, 1))
    assert (hold.init, hold.captured, hold.levels) == (0, 1, (1, 0, 1))
    pulses = check.states_of("D", check.PULSE, "rise")
    assert [(state.init, state.captured) for state in pulses] == [(0, 1), (1, 0)]


def test_probe_timeline_places_the_edges():
    ramp, pin_ramp, long = 2.5e-9, 0.8e-9, 3e-9
    for kind, edge, value in ((check.SETUP, "rise", 0.2e-9), (check.HOLD, "fall", -0.1e-9), (check.PULSE, "rise", 2.6e-9),
                              (check.PULSE, "fall", 2.6e-9)):
        line = check.timeline(kind, edge, value, (-0.3e-9, 2.8e-9), ramp, pin_ramp, long)
        times = [when for when, _ in line.clock]
        assert times == sorted(times) and line.stop > line.edge
        if kind == check.SETUP:
            assert line.moves[-1][0] == pytest.approx(line.edge - value, abs=1e-18)
        elif kind == check.HOLD:
            assert line.moves[-1][0] == pytest.approx(line.edge + value, abs=1e-18)
        print(f"{kind} {edge} at {value * 1e12:g} ps: measured edge {line.edge * 1e9:.4f} ns, stop {line.stop * 1e9:.4f} ns")


# Interpolation

def test_interpolation_off_the_grid_in_both_axes():
    index_1 = np.array([0.01, 0.5, 1.5])
    index_2 = np.array([0.01, 0.5, 1.5])
    values = np.array([[0.10, 0.20, 0.32], [0.15, 0.27, 0.41], [0.22, 0.36, 0.57]])
    table = check.Table("D", check.SETUP, "fall", index_1, index_2, values)

    # the centre of the last cell, (1.0, 1.0), is the mean of its corners
    centre = check.points_of(table)[1]
    hand = (0.27 + 0.41 + 0.36 + 0.57) / 4
    print(f"centre of the last cell at {centre.related:g}, {centre.constrained:g} ns: {centre.value:.6f} ns, by hand {hand:.6f} ns")
    assert (centre.related, centre.constrained) == (1.0, 1.0)
    assert centre.value == pytest.approx(hand, abs=1e-12)
    assert check.points_of(table)[0].value == 0.57

    # off-centre in the last interval of both axes: u = 0.3, v = 0.8
    u, v = 0.3, 0.8
    hand = (1 - u) * (1 - v) * 0.27 + u * (1 - v) * 0.36 + (1 - u) * v * 0.41 + u * v * 0.57
    found = refine.bilinear(values, index_1, index_2, 0.5 + u, 0.5 + v)
    print(f"at 0.8, 1.3 ns: {found:.6f} ns, by hand {hand:.6f} ns")
    assert found == pytest.approx(hand, abs=1e-12)

    # the pulse table between its last two points
    pulse = check.Table("CLK", check.PULSE, "rise", index_1, None, np.array([0.24, 0.83, 2.50]))
    middle = check.points_of(pulse)[1]
    assert middle.value == pytest.approx((0.83 + 2.50) / 2, abs=1e-12)
    assert check.linear(pulse.values, index_1, 1.2) == pytest.approx(0.83 + 0.7 * (2.50 - 0.83), abs=1e-12)
    print(f"pulse at 1.0 ns: {middle.value:.4f} ns, at 1.2 ns: {check.linear(pulse.values, index_1, 1.2):.4f} ns")


# Liberty files

def liberty_text(corner=CORNER, cell=check.CELL, drop=None, load_note=True, only=None, note=""):
    """A Liberty file of hand values with every table, or without the pin's timing group named by drop, or with the
    one table named by only ((pin, kind, edge)) and no pulse."""
    grid = '"0.01, 0.5, 1.5"'
    rows = '"0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5"'
    pins = []
    for pin in check.DATA_PINS:
        timings = []
        for kind in (check.SETUP, check.HOLD):
            if (pin, kind) == drop or only and (pin, kind) != only[:2]:
                continue
            tables = "".join(
                f"rise_constraint (\"vio\") {{ index_1({grid}); index_2({grid}); values({rows}); }}".replace("rise", edge)
                for edge in ("rise", "fall") if not only or edge == only[2]
            )
            timings.append(f'timing () {{ related_pin : "CLK"; timing_type : "{kind}"; violation_delay_degrade_pct : 10; {tables} }}')
        pins.append(f'pin ("{pin}") {{ direction : "input"; {" ".join(timings)} }}')
    pulse = "".join(f'{edge}_constraint ("pulse") {{ index_1({grid}); values("0.2, 0.8, 2.5"); }}' for edge in ("rise", "fall"))
    clock = "" if only else f'timing () {{ related_pin : "CLK"; timing_type : "min_pulse_width"; {pulse} }}'
    note = (f"Q carries a fixed load of {LOAD} pF. " if load_note else "") + note
    return (
        f"/* A test input written by tests/test_constraint_check.py with hand values. {note} */\n"
        f'library ("test_{corner}") {{\n time_unit : "1ns";\n default_operating_conditions : "{corner}";\n'
        f' operating_conditions ("{corner}") {{ voltage : 1.8; temperature : 25; }}\n'
        f' cell ("{cell}") {{\n  ff ("IQ","IQ_N") {{ clocked_on : "CLK"; next_state : "{check.NEXT_STATE}"; }}\n'
        f'  pin ("CLK") {{ direction : "input"; {clock} }}\n'
        f'  {" ".join(pins)}\n  pin ("Q") {{ direction : "output"; function : "IQ"; }}\n }}\n}}\n'
    )


def test_hand_library_reads_every_table(tmp_path):
    path = tmp_path / "hand.lib"
    path.write_text(liberty_text())
    library = check.read_library(path)
    print(f"{path.name}: {library.corner.name}, load {library.load} pF, {len(library.tables)} tables")
    assert library.corner.name == CORNER and library.load == LOAD
    assert sorted(library.tables) == sorted(check.table_names()) and len(library.tables) == 14
    assert library.tables[("SCE", check.HOLD, "fall")].values[2, 1] == 0.4


def test_library_whose_cell_holds_one_table_alone(tmp_path):
    print("the CI sample's header says sdfxtp_1 holds one table alone: that table is read; two tables, or none, fail")
    note = f"{check.CELL} holds one constraint table alone, with no delay, power or capacitance."
    path = tmp_path / "one.lib"
    path.write_text(liberty_text(only=("SCD", check.HOLD, "fall"), note=note))
    library = check.read_library(path)
    print(f"  {path.name}: {sorted(library.tables)}")
    assert sorted(library.tables) == [("SCD", check.HOLD, "fall")]
    path.write_text(liberty_text(note=note))
    with pytest.raises(check.CheckError, match="holds one constraint table alone, and it holds 14"):
        check.read_library(path)
    path.write_text(liberty_text(only=("SCD", check.HOLD, "fall")))
    with pytest.raises(check.CheckError, match="0 hold_rising timing groups|0 setup_rising timing groups"):
        check.read_library(path)


def test_gate_fails_on_a_library_it_cannot_check(tmp_path, capsys):
    cases = {
        "no cell": (liberty_text(cell="sky130_fd_sc_hd__inv_1"), "no library given holds"),
        "table missing": (liberty_text(drop=("SCD", check.HOLD)), "pin SCD has 0 hold_rising timing groups"),
        "unknown corner": (liberty_text(corner="tt_027C_1v80"), "corner tt_027C_1v80: unknown"),
        "no load": (liberty_text(load_note=False), "states no single fixed load"),
        "garbled": (liberty_text().replace('values("0.2, 0.8, 2.5")', 'values("0.2, 0.8")', 1), "values of (1, 2)"),
    }
    for name, (text, expected) in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.lib"
        path.write_text(text)
        status = check.main([str(path), "--runs", str(tmp_path / "runs")])
        printed = capsys.readouterr().out.strip().splitlines()
        with capsys.disabled():
            print(f"{name}: exit {status}, {' / '.join(printed)}")
        assert status != 0 and printed[-1].startswith("FAIL") and expected in printed[-1]
    with pytest.raises(check.CheckError, match="no such Liberty file"):
        check.read_library(tmp_path / "absent.lib")


def test_library_without_the_cell_is_skipped_beside_one_with_it(tmp_path, capsys, monkeypatch):
    other = tmp_path / "other.lib"
    other.write_text(liberty_text(cell="sky130_fd_sc_hd__inv_1"))
    held = tmp_path / "held.lib"
    held.write_text(liberty_text())

    # stand-ins for the bisection: the table's own value, then one 10% off at a single point
    monkeypatch.setattr(check, "ramp_factor", lambda corner: 1 / 0.6)
    monkeypatch.setattr(check, "netlist_ports", lambda path: ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"])

    def agreeing(job):
        return check.Direct(job.point.value * 1e-9, None, None, 1), 0.0

    def one_off(job):
        off = 1.1 if (job.point.table.pin, job.point.where) == ("SCE", "cell centre") and job.point.table.kind == check.HOLD else 1.0
        return check.Direct(off * job.point.value * 1e-9, None, None, 1), 0.0

    def crashing(job):
        raise RuntimeError("a crash in the bisection")

    for name, stand_in, expected in (("agreeing", agreeing, 0), ("one centre 10% off", one_off, 1), ("crashing", crashing, 1)):
        monkeypatch.setattr(check, "bisect", stand_in)
        status = check.main([str(other), str(held), "--runs", str(tmp_path / "runs")])
        printed = capsys.readouterr().out.strip().splitlines()
        with capsys.disabled():
            print(f"{name}: exit {status}, {len(printed)} lines, first {printed[0]!r}, last {printed[-1]!r}")
        assert status == expected
        assert printed[0] == f"{other}: holds no {check.CELL}, skipped"
    assert any(line.startswith("FAIL") and "RuntimeError" in line for line in printed)


def test_case_library_holds_flop_figures():
    library = check.read_library(CASE_LIBRARY)
    print(f"{CASE_LIBRARY.name}: {library.corner.name}, load {library.load} pF, {len(library.tables)} tables")
    assert library.corner.name == CORNER and library.load == LOAD
    assert "written by" in CASE_LIBRARY.read_text().splitlines()[1]
    for name, table in library.tables.items():
        assert table.values.shape == ((3,) if table.kind == check.PULSE else (3, 3)), name


def test_gate_checks_one_table_of_the_case_library(tmp_path, monkeypatch, capsys, netlist):
    needs_ngspice()
    monkeypatch.setattr(check, "table_names", lambda: [("D", check.SETUP, "rise")])
    started = time.time()
    status = check.main([str(CASE_LIBRARY), "--netlists", str(netlist.parent), "--runs", str(tmp_path / "runs")])
    printed = capsys.readouterr().out.strip().splitlines()
    with capsys.disabled():
        print("\n".join(printed))
        print(f"exit {status} in {time.time() - started:.0f} s")
    assert status == 0
    assert sum("D setup_rising rise_constraint" in line and "of the bound (" in line for line in printed) == 2
    assert printed[-1].startswith("worst: ")


# One entry against snorc's own search

def test_setup_entry_agrees_with_the_flop_search(tmp_path, netlist):
    needs_ngspice()
    corner = kit.corner(CORNER)
    factor = measure.ramp_factor(kit.read_kit_liberty(corner.name))
    description = flop_description(corner.name)
    case = next(case for case in flop.constraint_cases(description) if case.label == "D-setup_rising-fall-00")
    related, constrained = 0.5, 0.5
    print(f"{case.label} at CLK {related} ns, D {constrained} ns, {CORNER}")

    started = time.time()
    conditions = flop_conditions(corner, factor, SLEWS, netlist)
    key = refine.point_key(related, constrained)
    found = flop.constraint_sweep(check.CELL, case, conditions, tmp_path / "flop", [(key, related * 1e-9, constrained * 1e-9)], flop=description)
    search = found[key].value
    print(f"  flop.constraint_sweep: {search * 1e12:.2f} ps in {found[key].probes} probes, {time.time() - started:.0f} s")

    # the second deck, bracketed around the search's value with that state alone
    started = time.time()
    state = next(state for state in check.states_of("D", check.SETUP, "fall") if state.side == case.side)
    table = check.Table("D", check.SETUP, "fall", SLEWS, SLEWS, None)
    point = check.Point(table, "grid entry", related, constrained, search * 1e9)
    job = check.Job(point, [state], corner, netlist, check.netlist_ports(netlist), factor, LOAD * 1e-12, tmp_path / "second",
                    flop.TIMES[corner.name][2])
    direct, _ = check.bisect(job)
    print(f"  second deck: {direct.value * 1e12:.2f} ps in {direct.probes} transients, {time.time() - started:.0f} s")
    difference = abs(direct.value - search)
    print(f"  difference {difference * 1e12:.2f} ps")
    assert difference <= max(1e-12, 0.05 * abs(search))


# The case library

def write_case(path=CASE_LIBRARY, corner_name=CORNER, jobs=2):
    """Run snorc's flop search over every case and write the greatest over each table's states as a Liberty file."""
    corner = kit.corner(corner_name)
    factor = measure.ramp_factor(kit.read_kit_liberty(corner.name))
    description = flop_description(corner.name)
    cases = flop.constraint_cases(description)
    runs = ROOT / "build" / "constraintcheck" / "case" / corner.name

    def sweep(case):
        started = time.time()
        if case.kind == flop.PULSE:
            points = [(refine.point_key(slew, slew), slew * 1e-9, slew * 1e-9) for slew in SLEWS]
        else:
            points = [(refine.point_key(a, b), a * 1e-9, b * 1e-9) for a in SLEWS for b in SLEWS]
        found = flop.constraint_sweep(check.CELL, case, flop_conditions(corner, factor, SLEWS), runs / case.label, points, flop=description)
        print(f"  {case.label}: {len(points)} entries in {time.time() - started:.0f} s", flush=True)
        return case, [found[key].value * 1e9 for key, _, _ in points]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(sweep, cases))
    tables = {}
    for case, values in results:
        shape = (3,) if case.kind == flop.PULSE else (3, 3)
        name = (case.pin, case.kind, case.edge)
        tables[name] = np.maximum(tables.get(name, np.full(shape, -np.inf)), np.reshape(values, shape))

    def row(values):
        return '"' + ", ".join(f"{value:.7g}" for value in values) + '"'

    def table_lines(pin, kind):
        lines = []
        for edge in check.EDGES:
            values = tables[(pin, kind, edge)]
            if kind == flop.PULSE:
                lines += [f'                {edge}_constraint ("constraint_3_0_1") {{', f"                    index_1({row(SLEWS)});",
                          f"                    values({row(values)});", "                }"]
            else:
                body = ", \\\n                           ".join(row(line) for line in values)
                lines += [f'                {edge}_constraint ("vio_3_3_1") {{', f"                    index_1({row(SLEWS)});",
                          f"                    index_2({row(SLEWS)});", f"                    values({body});", "                }"]
        return lines

    def timing(pin, kind):
        return (["            timing () {", f'                related_pin : "{check.CLOCK}";', f'                timing_type : "{kind}";',
                 "                violation_delay_degrade_pct : 10;"] + table_lines(pin, kind) + ["            }"])

    lines = [
        "/* snorc_sdfxtp_1_constraint_test",
        "   A test input of tests/test_constraint_check.py, written by `python tests/test_constraint_check.py` from",
        f"   snorc.char.flop.constraint_sweep runs at {corner.name} on build/extracted/{check.CELL}.spice.",
        "   Each table holds the greatest over the side states of snorc.char.flop.constraint_cases.",
        f"   Q carries a fixed load of {LOAD} pF. No table comes from the kit's library. */",
        'library ("snorc_sdfxtp_1_constraint_test") {',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    capacitive_load_unit(1, "pf");',
        f'    default_operating_conditions : "{corner.name}";',
        f'    operating_conditions ("{corner.name}") {{',
        f"        voltage : {corner.vdd:g};",
        "        process : 1;",
        f"        temperature : {corner.temp:g};",
        "    }",
        '    lu_table_template ("vio_3_3_1") {',
        '        variable_1 : "related_pin_transition";',
        '        variable_2 : "constrained_pin_transition";',
        f"        index_1({row(SLEWS)});",
        f"        index_2({row(SLEWS)});",
        "    }",
        '    lu_table_template ("constraint_3_0_1") {',
        '        variable_1 : "related_pin_transition";',
        f"        index_1({row(SLEWS)});",
        "    }",
        f'    cell ("{check.CELL}") {{',
        '        ff ("IQ","IQ_N") {',
        f'            clocked_on : "{check.CLOCK}";',
        f'            next_state : "{check.NEXT_STATE}";',
        "        }",
        f'        pin ("{check.CLOCK}") {{',
        '            direction : "input";',
        '            clock : "true";',
        *timing(check.CLOCK, flop.PULSE),
        "        }",
    ]
    for pin in check.DATA_PINS:
        lines += [f'        pin ("{pin}") {{', '            direction : "input";', *timing(pin, check.SETUP), *timing(pin, check.HOLD), "        }"]
    lines += [f'        pin ("{check.OUTPUT}") {{', '            direction : "output";', '            function : "IQ";', "        }", "    }", "}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    ngspice.ngspice_binary()
    write_case(jobs=int(sys.argv[1]) if len(sys.argv) > 1 else 2)
