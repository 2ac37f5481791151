# Flop plan, tables and Liberty

import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from snorc import kit, maptest
from snorc.char import flop, leakage, liberty, library, measure, refine, runs
from snorc.char.library import CharacteriseError

PREFIX = "sky130_fd_sc_hd__"
SDFXTP = PREFIX + "sdfxtp_1"
DLXTP = PREFIX + "dlxtp_1"
CORNER = "tt_025C_1v80"
SMALL_FLOP = Path(__file__).resolve().parent / "cases" / "flop" / "small_flop.lib"
DATA_PINS = ("D", "SCD", "SCE")
KINDS = ("setup_rising", "hold_rising")
# the kit's 20% to 80% slews, so a full ramp is 1 / 0.6 of a slew
RAMP_FACTOR = 1 / 0.6
# D setup on a refined index of 5 x 4
REFINED_RELATED = np.array([0.01, 0.255, 0.5, 1.0, 1.5])
REFINED_CONSTRAINED = np.array([0.01, 0.5, 1.0, 1.5])
FALL_PULSE_INDEX = np.array([0.01, 0.25, 0.5, 1.5])


def _unquote(value):
    return str(value).strip().strip('"')


def _values(table):
    return np.asarray(table.get_array("values"), dtype=float)


def _axis(table, name):
    return np.asarray(table.get_array(name), dtype=float).ravel()


def next_state(levels):
    """sdfxtp_1's next_state, (D&!SCE) | (SCD&SCE), written out here to check the plan against."""
    return int((levels["D"] and not levels["SCE"]) or (levels["SCD"] and levels["SCE"]))


@pytest.fixture(scope="module")
def kit_library():
    print(f"reading {SDFXTP} and {DLXTP} from the kit's Liberty at {CORNER}")
    return kit.read_kit_liberty(CORNER, [SDFXTP, DLXTP])


@pytest.fixture
def plan(kit_library):
    return library.plan_flop(SDFXTP, kit_library)


# plan of sdfxtp_1

def test_pins_clock_states_and_grids_of_sdfxtp_1(kit_library, plan):
    found = plan.flop
    print(f"inputs {plan.inputs}, next_state {found.next_state}, pin types {found.pin_types}")
    assert plan.inputs == ["CLK", "D", "SCD", "SCE"]
    assert (found.clock, found.output, found.state) == ("CLK", "Q", ("IQ", "IQ_N"))
    assert found.pin_types == {"D": "data", "SCD": "scan_in", "SCE": "scan_enable"}

    # expect a clock state for each side of D and of SCD, none of SCE
    states = plan.states[("CLK", "Q")]
    print("clock states:", ", ".join(f"{state.data} when {state.when}" for state in states))
    assert [(state.data, state.when) for state in states] == [("D", "!SCD&!SCE"), ("D", "SCD&!SCE"), ("SCD", "!D&SCE"), ("SCD", "D&SCE")]
    assert all(state.sense == "non_unate" and state.first_rises for state in states)

    # read the kit's grids apart from read_flop
    kit_cell = kit_library.cells[SDFXTP]
    setup = next(timing for timing in kit_cell.get_group("pin", "D").get_groups("timing") if _unquote(timing["timing_type"]) == "setup_rising")
    pulse = kit_cell.get_group("pin", "CLK").get_groups("timing")[0]
    loads = _axis(kit_cell.get_group("pin", "Q").get_groups("timing")[0].get_groups("cell_rise")[0], "index_2")
    print(f"kit: Q loads {loads}, constraint index {_axis(setup.get_group('rise_constraint'), 'index_1')}")
    assert found.load == pytest.approx(loads[2]) and found.load == pytest.approx(0.00344101)
    assert plan.loads["Q"] == pytest.approx(loads)
    assert found.degrade == pytest.approx(0.10)
    assert found.related == pytest.approx(_axis(setup.get_group("rise_constraint"), "index_1"))
    assert found.constrained == pytest.approx(_axis(setup.get_group("rise_constraint"), "index_2"))
    assert found.pulse_slews == pytest.approx(_axis(pulse.get_group("rise_constraint"), "index_1"))
    assert found.related == pytest.approx([0.01, 0.5, 1.5])
    assert found.times == flop.TIMES[CORNER]


def test_constraint_cases_of_sdfxtp_1(plan):
    sides = {"D": {"!SCD&!SCE", "SCD&!SCE"}, "SCD": {"!D&SCE", "D&SCE"}, "SCE": {"!D&SCD", "D&!SCD"}}
    assert sorted(plan.states) == sorted([("CLK", "Q")] + [(pin, kind) for pin in DATA_PINS for kind in KINDS])
    for pin in DATA_PINS:
        for kind in KINDS:
            cases = plan.states[(pin, kind)]
            print(f"{pin} {kind}: " + ", ".join(f"{case.edge} when {case.when} Q from {case.init}" for case in cases))
            assert all(case.pin == pin and case.kind == kind for case in cases)
            assert sorted((case.edge, case.when) for case in cases) == sorted((edge, when) for edge in ("rise", "fall") for when in sides[pin])

            # check that setup starts Q at the level before the edge, hold at the level after it
            for case in cases:
                before, after = (0, 1) if case.edge == "rise" else (1, 0)
                assert case.moved == (pin, before, after)
                levels = {**dict(case.side), pin: before if kind == "setup_rising" else after}
                assert case.init == next_state(levels), case.label

    # check D's rise: setup stores 0 and captures 1, hold stores 1 and must capture 0
    assert {case.init for case in plan.states[("D", "setup_rising")] if case.edge == "rise"} == {0}
    assert {case.init for case in plan.states[("D", "hold_rising")] if case.edge == "rise"} == {1}


def test_pulse_cases_of_sdfxtp_1(plan):
    print("pulses:", ", ".join(f"{case.table} when {case.when} Q from {case.init}" for case in plan.pulses))
    assert len(plan.pulses) == 4
    assert sorted((case.edge, case.moved[2]) for case in plan.pulses) == [("fall", 0), ("fall", 1), ("rise", 0), ("rise", 1)]
    for case in plan.pulses:
        captured = case.moved[2]
        assert (case.pin, case.kind) == ("CLK", flop.PULSE)
        assert case.side == (("SCD", 0), ("SCE", 0), ("D", captured))
        assert case.moved == ("D", 1 - captured, captured) and case.init == 1 - captured


# read_flop refusals

def test_read_flop_refuses_a_latch(kit_library):
    with pytest.raises(flop.FlopError, match="one ff group and no latch") as error:
        flop.read_flop(kit_library.cells[DLXTP], DLXTP, 0.00344101)
    print(f"read_flop: {error.value}")
    with pytest.raises(CharacteriseError, match="one ff group and no latch") as error:
        library.plan_cell(DLXTP, kit_library)
    print(f"plan_cell: {error.value}")


def _small_flop(text):
    return parse_liberty(text).get_group("cell", "small_dff")


def _edited(text, marker, old, new):
    """The text with the first old after marker replaced by new."""
    head, found, tail = text.partition(marker)
    assert found and old in tail, (marker, old)
    return head + found + tail.replace(old, new, 1)


def test_read_flop_of_a_small_flop_on_one_grid():
    found = flop.read_flop(_small_flop(SMALL_FLOP.read_text()), "small_dff", 0.003)
    print(f"small_dff: related {found.related}, constrained {found.constrained}, pulse {found.pulse_slews}")
    assert found.related == pytest.approx([0.01, 0.5, 1.5]) and found.constrained == pytest.approx([0.01, 1.5])
    assert found.pulse_slews == pytest.approx([0.01, 0.5, 1.5]) and found.degrade == pytest.approx(0.1)
    assert found.pin_types == {"D": "data"} and found.test_next_state == "D"


@pytest.mark.parametrize(
    "what, marker, old, new",
    [
        ("hold related index", '"hold_rising"', 'index_1("0.01, 0.5, 1.5")', 'index_1("0.01, 0.6, 1.5")'),
        ("hold constrained index", '"hold_rising"', 'index_2("0.01, 1.5")', 'index_2("0.01, 1.0")'),
        ("pulse fall index", "fall_constraint", 'index_1("0.01, 0.5, 1.5")', 'index_1("0.01, 0.4, 1.5")'),
        ("hold criterion", '"hold_rising"', "violation_delay_degrade_pct : 10.0", "violation_delay_degrade_pct : 20.0"),
    ],
)
def test_read_flop_refuses_two_grids(what, marker, old, new):
    cell = _small_flop(_edited(SMALL_FLOP.read_text(), marker, old, new))
    with pytest.raises(flop.FlopError, match="more than one grid or criterion") as error:
        flop.read_flop(cell, "small_dff", 0.003)
    print(f"{what}: {error.value}")


# synthetic results

def _clock_point(delay, transition):
    """Q's rise and fall at one point, delay and transition in ns."""
    return measure.PointResult(
        (delay * 1e-9, (delay + 0.02) * 1e-9), (transition * 1e-9, (transition - 0.01) * 1e-9), (0.0, 0.0), (6e-14, 4e-14), (2e-9, 2e-9),
    )


def _clock_swept(states, slews, loads, offsets):
    return {
        state: {refine.point_key(slew, load): _clock_point(0.3 + offset + 0.2 * slew + 3 * load, 0.05 + 0.4 * slew + 8 * load)
                for slew in slews for load in loads}
        for state, offset in zip(states, offsets)
    }


def _limit(kind, edge, related, constrained):
    """A made-up setup or hold (ns), hold negative at the fastest slews."""
    if kind == "setup_rising":
        value = 0.1 + 0.05 * related - 0.02 * constrained
    else:
        value = -0.05 - 0.02 * related + 0.01 * constrained
    return value + (0.02 if edge == "fall" else 0.0)


def _spread(order, i, j):
    """Offset of a side state (ns): the first lies above the second where i > j and below it where i < j."""
    return 0.01 * (i - j) * (1 if order == 0 else -1)


def _constraint_swept(plan, indexes):
    swept = {}
    for (pin, kind), cases in plan.states.items():
        if kind not in KINDS:
            continue
        related, constrained = indexes.get((pin, kind), (plan.flop.related, plan.flop.constrained))
        for case in cases:
            order = [other for other in cases if other.edge == case.edge].index(case)
            swept[case] = {
                refine.point_key(a, b): flop.ConstraintResult((_limit(kind, case.edge, a, b) + _spread(order, i, j)) * 1e-9, 0.3e-9, 12)
                for i, a in enumerate(related) for j, b in enumerate(constrained)
            }
    return swept


def _greatest(kind, edge, related, constrained):
    return np.array([[_limit(kind, edge, a, b) + 0.01 * abs(i - j) for j, b in enumerate(constrained)] for i, a in enumerate(related)])


def _pulse_value(case, slew):
    """A made-up pulse (ns); the level stored first lies above at slews under 0.3 ns and below beyond."""
    value = 0.2 + 0.1 * slew + (0.05 if case.edge == "fall" else 0.0)
    return value + (0.02 if (case.moved[2] == 1) == (slew < 0.3) else -0.02)


def _figure(name):
    return refine.CentreFigure(name, (0, 0), 0.255, 0.0, 0.3, 0.3, 0.1)


def _synthetic(plan, apart=(0.0, 0.01, 0.02, 0.03)):
    """Swept results, leakage, toggles, refinement and pulses of sdfxtp_1 on the kit's grids, D setup on 5 x 4."""
    found = plan.flop
    loads = plan.loads["Q"]
    indexes = {("D", "setup_rising"): (REFINED_RELATED, REFINED_CONSTRAINED)}
    swept = _clock_swept(plan.states[("CLK", "Q")], plan.slews, loads, apart)
    swept.update(_constraint_swept(plan, indexes))
    pulse_indexes = {"rise_constraint": found.pulse_slews, "fall_constraint": FALL_PULSE_INDEX}
    for case in plan.pulses:
        index = pulse_indexes[case.table]
        swept[case] = {refine.point_key(slew, slew): flop.ConstraintResult(_pulse_value(case, slew) * 1e-9, 0.3e-9, 10) for slew in index}
    pulses = {name: (index, [_figure(f"greatest {name}")]) for name, index in pulse_indexes.items()}
    whens = [leakage.state_when(state) for state in leakage.input_states(plan.inputs + ["Q"])]
    leak = {when: 1e-9 * (1 + number / len(whens)) for number, when in enumerate(whens)}
    toggles = {
        pin: {"rise": list(0.002 + 0.001 * number + 0.004 * plan.slews), "fall": list(0.001 + 0.003 * plan.slews),
              "rise_capacitance": 0.0017 + 1e-5 * number, "fall_capacitance": 0.0016, "transients": 40, "seconds": 1.0}
        for number, pin in enumerate(plan.inputs)
    }
    refinement = [refine.ArcRefinement("D", "setup_rising", found.related, found.constrained, REFINED_RELATED, REFINED_CONSTRAINED,
                                       [_figure("greatest rise_constraint")])]
    return swept, leak, toggles, refinement, pulses


@pytest.fixture(scope="module")
def written(kit_library, tmp_path_factory):
    plan = library.plan_flop(SDFXTP, kit_library)
    swept, leak, toggles, refinement, pulses = _synthetic(plan)
    model = library.build_flop_model(plan, kit.kit_area(SDFXTP), swept, leak, toggles, kit_library.corner.vdd, refinement, pulses)
    path = tmp_path_factory.mktemp("flop") / "flop.lib"
    liberty.write_library(path, kit_library, [model], "snorc lib --cells sdfxtp_1")
    text = path.read_text()
    print(f"wrote {SDFXTP} with made-up results to {path} ({len(text.splitlines())} lines)")
    return path, text, parse_liberty(text).get_group("cell", SDFXTP), model


def _timings(cell, pin):
    return {_unquote(timing["timing_type"]): timing for timing in cell.get_group("pin", pin).get_groups("timing")}


def test_ff_group_and_pin_roles(written):
    _, _, cell, _ = written
    ff = cell.get_groups("ff")
    print(f"ff {ff[0].args}: clocked_on {ff[0]['clocked_on']}, next_state {ff[0]['next_state']}")
    assert len(ff) == 1 and [_unquote(name) for name in ff[0].args] == ["IQ", "IQ_N"]
    assert _unquote(ff[0]["clocked_on"]) == "CLK" and _unquote(ff[0]["next_state"]) == "(D&!SCE) | (SCD&SCE)"
    assert _unquote(cell.get_group("pin", "CLK")["clock"]) == "true"
    for pin, role in zip(DATA_PINS, ("data", "scan_in", "scan_enable")):
        group = cell.get_group("pin", pin)
        print(f"  {pin}: clock {group['clock']}, nextstate_type {group['nextstate_type']}, capacitance {group['capacitance']}")
        assert _unquote(group["clock"]) == "false" and _unquote(group["nextstate_type"]) == role
        assert float(group["capacitance"]) > 0 and group.get_groups("internal_power")


def test_min_pulse_width_of_the_clock(written):
    _, _, cell, _ = written
    timings = _timings(cell, "CLK")
    assert list(timings) == [flop.PULSE]
    timing = timings[flop.PULSE]
    print(f"CLK: {flop.PULSE} related_pin {timing['related_pin']}, related_output_pin {timing['related_output_pin']}")
    assert _unquote(timing["related_pin"]) == "CLK" and _unquote(timing["related_output_pin"]) == "Q"
    assert float(timing["violation_delay_degrade_pct"]) == pytest.approx(10)

    # check each pulse table on its own index, the greatest of the two levels stored
    for name, index, template in (("rise_constraint", [0.01, 0.5, 1.5], "constraint_3"), ("fall_constraint", FALL_PULSE_INDEX, "constraint_4")):
        table = timing.get_group(name)
        edge = "rise" if name == "rise_constraint" else "fall"
        expected = [0.22 + 0.1 * slew + (0.05 if edge == "fall" else 0.0) for slew in index]
        print(f"  {name} ({_unquote(table.args[0])}): {_values(table).ravel()}")
        assert _unquote(table.args[0]) == template
        assert _axis(table, "index_1") == pytest.approx(index)
        assert _values(table).ravel() == pytest.approx(expected)


def test_setup_and_hold_tables_hold_the_greatest_side(written):
    _, _, cell, _ = written
    for pin in DATA_PINS:
        timings = _timings(cell, pin)
        assert sorted(timings) == sorted(KINDS)
        for kind in KINDS:
            timing = timings[kind]
            assert _unquote(timing["related_pin"]) == "CLK" and timing.get("related_output_pin") is None
            assert float(timing["violation_delay_degrade_pct"]) == pytest.approx(10)
            for edge in ("rise", "fall"):
                table = timing.get_group(f"{edge}_constraint")
                related, constrained = _axis(table, "index_1"), _axis(table, "index_2")
                greatest = _greatest(kind, edge, related, constrained)
                print(f"{pin} {kind} {edge}: {_unquote(table.args[0])}, first row {_values(table)[0]}")
                assert _values(table) == pytest.approx(greatest, abs=1e-9)

                # check that each side lies under the table somewhere, so neither alone gives it
                sides = [np.array([[_limit(kind, edge, a, b) + _spread(order, i, j) for j, b in enumerate(constrained)]
                                   for i, a in enumerate(related)]) for order in (0, 1)]
                assert all(np.any(side < greatest - 1e-6) for side in sides)


def test_negative_hold_is_written_as_it_is(written):
    _, text, cell, _ = written
    table = _timings(cell, "D")["hold_rising"].get_group("rise_constraint")
    first = _values(table)[0, 0]
    print(f"D hold rise at the fastest slews: {first}")
    assert first == pytest.approx(-0.0501) and first < 0
    assert re.search(r'values\("-0\.0501, ', text)


def test_refined_setup_index_has_its_own_template(written):
    _, text, cell, _ = written
    header = parse_liberty(text)
    templates = {_unquote(group.args[0]): group for group in header.get_groups("lu_table_template")}
    print("constraint templates:", ", ".join(sorted(name for name in templates if name.startswith(("vio", "constraint")))))
    assert {"vio_3_3", "vio_5_4", "constraint_3", "constraint_4"} <= set(templates)
    assert _axis(templates["vio_5_4"], "index_1") == pytest.approx(REFINED_RELATED)
    assert _axis(templates["vio_5_4"], "index_2") == pytest.approx(REFINED_CONSTRAINED)

    # check D setup on its own index, every other constraint on the kit's
    for pin in DATA_PINS:
        for kind, timing in _timings(cell, pin).items():
            for name in ("rise_constraint", "fall_constraint"):
                table = timing.get_group(name)
                refined = (pin, kind) == ("D", "setup_rising")
                assert _unquote(table.args[0]) == ("vio_5_4" if refined else "vio_3_3")
                assert _axis(table, "index_1") == pytest.approx(REFINED_RELATED if refined else [0.01, 0.5, 1.5])
                assert _axis(table, "index_2") == pytest.approx(REFINED_CONSTRAINED if refined else [0.01, 0.5, 1.5])
                assert _values(table).shape == ((5, 4) if refined else (3, 3))
    print("  D setup_rising tables carry the 5 x 4 index")


def test_test_cell_group(written):
    _, _, cell, _ = written
    tests = cell.get_groups("test_cell")
    assert len(tests) == 1
    ff = tests[0].get_group("ff")
    pins = {_unquote(pin.args[0]): _unquote(pin.get("signal_type", "")) for pin in tests[0].get_groups("pin")}
    print(f"test_cell: next_state {ff['next_state']}, signal types {pins}")
    assert _unquote(ff["clocked_on"]) == "CLK" and _unquote(ff["next_state"]) == "D"
    assert pins == {"CLK": "", "D": "", "Q": "test_scan_out", "SCD": "test_scan_in", "SCE": "test_scan_enable"}


def test_q_on_the_rising_clock(written):
    _, _, cell, model = written
    pin = cell.get_group("pin", "Q")
    timings = pin.get_groups("timing")
    whens = [_unquote(timing.get("when", "")) for timing in timings]
    print(f"Q: {len(timings)} timing groups, when {whens}")
    assert all(_unquote(timing["related_pin"]) == "CLK" for timing in timings)
    assert all(_unquote(timing["timing_type"]) == "rising_edge" and _unquote(timing["timing_sense"]) == "non_unate" for timing in timings)
    assert whens == ["", "!SCD&!SCE", "SCD&!SCE", "!D&SCE", "D&SCE"]
    assert [_unquote(timing.get("sdf_cond", "")) for timing in timings][1] == "SCD == 1'b0 && SCE == 1'b0"

    # check that the default arc holds the state of the greatest delay, 0.03 ns above the first
    default, first = _values(timings[0].get_group("cell_rise")), _values(timings[1].get_group("cell_rise"))
    assert default - first == pytest.approx(np.full(default.shape, 0.03))
    powers = pin.get_groups("internal_power")
    assert len(powers) == 1 and _unquote(powers[0]["related_pin"]) == "CLK"
    assert _values(powers[0].get_group("rise_power")).shape == (7, 7)
    assert pin.get("capacitance") is None and model.outputs[0].arcs["CLK"][0].when == ""


def test_header_names_the_fixed_load(written):
    _, text, _, _ = written
    header = text[: text.index("library (")]
    print(next(line.strip() for line in header.splitlines() if "fixed load" in line))
    assert header.lstrip().startswith("/*") and header.rstrip().endswith("*/")
    assert "hold Q at a fixed load of 0.00344101 pF" in header
    assert "10% above its delay" in header


def test_opensta_reads_the_flop(written):
    path, _, _, _ = written
    cells = maptest.sta_read(path)
    print(f"OpenSTA read {cells} cell with no warning")
    assert cells == 1


# when arcs of the clock

@pytest.mark.parametrize(
    "value, apart, count",
    [(0.2, 0.0049, 1), (0.2, 0.0051, 5), (0.02, 0.00098, 1), (0.02, 0.00102, 5)],
)
def test_when_arcs_only_past_half_the_bound(plan, value, apart, count):
    # move one state's cell_rise apart at one entry, where the bound is 5% of the value or 2 ps
    states = plan.states[("CLK", "Q")]
    slews, loads = plan.slews[:2], plan.loads["Q"][:2]
    swept = {}
    for number, state in enumerate(states):
        swept[state] = {}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                delay = value + (apart if (number, i, j) == (2, 1, 0) else 0.0)
                swept[state][refine.point_key(slew, load)] = _clock_point(delay, 0.05)
    tables = [library.tables_of_state(state, swept[state], slews, loads) for state in states]
    arcs = library.clock_arcs("CLK", tables, slews, loads)
    bound = max(0.05 * value, 0.002)
    print(f"{value} ns, one state {apart * 1e3:.3g} ps apart, {apart / bound:.2f} of the bound: {len(arcs)} arcs")
    assert len(arcs) == count
    assert arcs[0].when == "" and arcs[0].cell_rise[1, 0] == pytest.approx(value + apart)
    assert all(arc.timing_type == "rising_edge" and arc.sense == "non_unate" for arc in arcs)
    assert [arc.when for arc in arcs[1:]] == ([state.when for state in states] if count > 1 else [])


# one table of --only

@pytest.mark.parametrize("only", ["sdfxtp_1:D-setup_rising-rise", "sky130_fd_sc_hd__sdfxtp_1:SCE-hold_rising-fall"])
def test_reduce_to_table_keeps_one_pin_type_and_edge(plan, only):
    pin, kind, edge = re.fullmatch(r".*:(\w+)-(\w+)-(\w+)", only).groups()
    expected = [case for case in plan.states[(pin, kind)] if case.edge == edge]
    runs.reduce_to_table(plan, only)
    print(f"{only}: {', '.join(case.label for case in plan.states[(pin, kind)])}")
    assert plan.states == {(pin, kind): expected} and len(expected) == 2
    assert plan.pulses == [] and plan.partial


@pytest.mark.parametrize(
    "only",
    ["sdfxtp_1:D-setup_rising", "sdfxtp_1:Q-setup_rising-rise", "sdfxtp_1:D-setup_falling-rise", "sdfxtp_1:D-hold_rising-high",
     "sdfxtp_1:CLK-min_pulse_width-rise", "sdfxtp_1:CLK-Q", "sdfxtp_1"],
)
def test_reduce_to_table_refuses_a_bad_name(plan, only):
    states = dict(plan.states)
    with pytest.raises(CharacteriseError) as error:
        runs.reduce_to_table(plan, only)
    message = str(error.value)
    print(message)
    assert message.startswith(f"--only {only}:") and "\n" not in message
    assert plan.states == states and not plan.partial


def test_reduce_to_table_refuses_a_combinational_plan():
    plan = library.CellPlan(PREFIX + "inv_1", [], ["A"], [("Y", "!A")], np.array([0.01]), {"Y": np.array([0.001])})
    with pytest.raises(CharacteriseError, match="one constraint table of a flop"):
        runs.reduce_to_table(plan, "inv_1:A-setup_rising-rise")


def test_partial_cell_holds_one_table(kit_library, plan, tmp_path):
    runs.reduce_to_table(plan, "sdfxtp_1:D-setup_rising-rise")
    swept = _constraint_swept(plan, {})
    model = library.build_flop_model(plan, kit.kit_area(SDFXTP), swept, {}, {}, kit_library.corner.vdd)
    path = liberty.write_library(tmp_path / "partial.lib", kit_library, [model], "snorc lib --only sdfxtp_1:D-setup_rising-rise")
    text = path.read_text()
    cell = parse_liberty(text).get_group("cell", SDFXTP)
    print(f"partial cell: {len(text.splitlines())} lines")
    assert len(cell.get_groups("ff")) == 1 and len(cell.get_groups("test_cell")) == 1
    assert cell.get("cell_leakage_power") is None and not cell.get_groups("leakage_power")
    assert "holds one constraint table alone" in text[: text.index("library (")]

    # check D's setup rise alone, with no capacitance, power or delay anywhere
    for name in plan.inputs + ["Q"]:
        pin = cell.get_group("pin", name)
        assert all(pin.get(attribute) is None for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"))
        assert not pin.get_groups("internal_power")
        timings = pin.get_groups("timing")
        if name != "D":
            assert not timings, name
            continue
        assert len(timings) == 1 and _unquote(timings[0]["timing_type"]) == "setup_rising"
        assert not timings[0].get_groups("fall_constraint")
        table = timings[0].get_group("rise_constraint")
        assert _values(table) == pytest.approx(_greatest("setup_rising", "rise", plan.flop.related, plan.flop.constrained), abs=1e-9)
    cells = maptest.sta_read(path)
    print(f"  OpenSTA read {cells} cell with no warning")
    assert cells == 1


# pulse rounds

def _pulse_swept(cases, values, floors=()):
    """Each case's pulses (ns) by slew; the second case lies 0.01 ns under the first, but where floors name a slew
    both sit at its ramp."""
    swept = {}
    for number, case in enumerate(cases):
        swept[case] = {}
        for slew, value in values.items():
            floored = slew in floors
            result = flop.ConstraintResult((value - (0.0 if floored else 0.01 * number)) * 1e-9, 0.3e-9, 10, floored)
            swept[case][refine.point_key(slew, slew)] = result
    return swept


@pytest.fixture
def rise_pulses(plan):
    return [case for case in plan.pulses if case.table == "rise_constraint"]


def test_pulse_round_adds_the_bend_of_a_floored_table(rise_pulses):
    # hold 0.2 ns at the fastest slew and the ramp itself from 0.255 ns up
    values = {0.01: 0.2}
    floors = (0.255, 0.5, 1.0, 1.5)
    values.update({slew: slew * RAMP_FACTOR for slew in floors})
    worst, grown = library.pulse_round(rise_pulses, _pulse_swept(rise_pulses, values, floors), [0.01, 0.5, 1.5], RAMP_FACTOR)
    print(f"worst {worst.share:.2f} of the bound at {worst.slew} ns, grown to {grown}")
    assert worst.slew == pytest.approx(0.255) and worst.share > 1
    assert grown == pytest.approx([0.01, 0.2 / RAMP_FACTOR, 0.5, 1.5])
    assert grown[1] == pytest.approx(0.12)


def test_pulse_round_adds_the_midpoint_of_a_smooth_table(rise_pulses):
    # bow the table below 0.5 ns and keep it linear above
    values = {slew: 0.2 + 0.1 * slew + 0.5 * max(0.0, 0.5 - slew) ** 2 for slew in (0.01, 0.255, 0.5, 1.0, 1.5)}
    worst, grown = library.pulse_round(rise_pulses, _pulse_swept(rise_pulses, values), [0.01, 0.5, 1.5], RAMP_FACTOR)
    print(f"worst {worst.share:.2f} of the bound at {worst.slew} ns, grown to {grown}")
    assert worst.slew == pytest.approx(0.255) and worst.share > 1
    assert grown == pytest.approx([0.01, 0.255, 0.5, 1.5])


def test_pulse_round_adds_nothing_within_the_bound(rise_pulses):
    values = {slew: 0.2 + 0.1 * slew for slew in (0.01, 0.255, 0.5, 1.0, 1.5)}
    worst, grown = library.pulse_round(rise_pulses, _pulse_swept(rise_pulses, values), [0.01, 0.5, 1.5], RAMP_FACTOR)
    print(f"linear table: worst {worst.share:.2g} of the bound, grown {grown}")
    assert grown is None and worst.share < 1e-6


@pytest.mark.parametrize("shares", [(0.3, 0.8), (0.8, 0.3)])
def test_pulse_round_takes_the_worst_midpoint(rise_pulses, shares):
    # set each midpoint under its interpolated value by the share of the bound asked
    index = [0.01, 0.5, 1.5]
    values = {slew: 0.2 + 0.1 * slew for slew in index}
    for slew, share in zip((0.255, 1.0), shares):
        values[slew] = (0.2 + 0.1 * slew) / (1 + refine.BOUND_SHARE * share)
    worst, grown = library.pulse_round(rise_pulses, _pulse_swept(rise_pulses, values), index, RAMP_FACTOR)
    print(f"shares {shares}: worst {worst.share:.3f} at {worst.slew} ns")
    assert grown is None
    assert worst.share == pytest.approx(0.8) and worst.slew == pytest.approx(0.255 if shares[0] > shares[1] else 1.0)
    assert worst.table == "greatest rise_constraint"


# clock power

def test_clock_power_by_hand(plan):
    # take two D states at one point: 0.01 pF at 1.8 V, so Q's rise charges 0.0324 pJ, and a 2 ns window
    states = plan.states[("CLK", "Q")][:2]
    slews, loads = np.array([0.1]), np.array([0.01])
    key = refine.point_key(0.1, 0.01)
    energies = {states[0]: (0.10e-12, 0.05e-12), states[1]: (0.12e-12, 0.07e-12)}
    swept = {state: {key: measure.PointResult((1e-10, 1e-10), (5e-11, 5e-11), (0.0, 0.0), energy, (2e-9, 2e-9))} for state, energy in energies.items()}

    # let every other state leak 1 W, so a wrong state shows at once
    whens = [leakage.state_when(state) for state in leakage.input_states(plan.inputs + ["Q"])]
    leak = dict.fromkeys(whens, 1.0)
    leak.update({"CLK&D&!SCD&!SCE&Q": 1e-6, "CLK&!D&!SCD&!SCE&!Q": 2e-6, "CLK&D&SCD&!SCE&Q": 3e-6, "CLK&!D&SCD&!SCE&!Q": 4e-6})
    rise, fall = library.clock_power(plan, states, swept, slews, loads, 1.8, leak)
    print(f"rise {rise.ravel()} pJ, fall {fall.ravel()} pJ")

    # work out rise as (0.1 - 0.002 - 0.0324 + 0.12 - 0.006 - 0.0324) / 2 and fall as (0.05 - 0.004 + 0.07 - 0.008) / 2
    assert rise == pytest.approx(np.array([[0.0736]]))
    assert fall == pytest.approx(np.array([[0.054]]))


def test_clock_point_whose_stored_level_has_not_settled_fails():
    print("Q at 1.292 V where the storing pulse set 1.8 V fails the point with one line; 10% of vdd off is the limit")
    from snorc.char.measure import Conditions

    corner = kit.corner("tt_025C_1v80")
    conditions = Conditions(corner=corner, netlist="x", ports=[], slews=np.array([1e-11]), loads=np.array([1e-15]), ramp_factor=1.0,
                            input_threshold=0.5, slew_low=0.2, slew_high=0.8, slew_derate=1.0)
    record = {"tout1": 1.3e-9, "tlo1": 1.28e-9, "thi1": 1.32e-9, "qinit1": 0.0, "epwr1": -1e-14, "epb1": 0.0,
              "tout2": 1.3e-9, "tlo2": 1.32e-9, "thi2": 1.28e-9, "qinit2": 1.8, "epwr2": -1e-14, "epb2": 0.0}
    window = {"tc": 1e-9, "ramp": 1e-11, "stop": 3e-9}
    assert flop.clock_record(record, window, "p", conditions, "test").delay[0] == pytest.approx(0.295e-9)
    for level, fails in ((1.62 - 1e-9, True), (1.62 + 1e-9, False), (1.292, True)):
        if fails:
            with pytest.raises(flop.FlopError, match="before the measured edge") as error:
                flop.clock_record({**record, "qinit2": level}, window, "p", conditions, "test")
            print(f"  Q at {level:.4f} V: {error.value}")
            assert "\n" not in str(error.value)
        else:
            flop.clock_record({**record, "qinit2": level}, window, "p", conditions, "test")
