# Leakage stepped down in gmin

import math
import time

import pytest

from snorc import kit, ngspice
from snorc.char import leakage
from snorc.extract import magic
from conftest import CASES, PORTS

LEAKAGE = CASES / "leakage"
TT = kit.corner("tt")
GMINS = leakage.GMINS


def _steps(name, run_dir):
    return leakage.stepped_leakage(name, ["A"], PORTS, LEAKAGE / f"{name}.spice", TT, run_dir)


def _show(steps):
    for when, powers in steps.items():
        print(f"  {when}: " + ", ".join(f"{power * 1e15:.5g} fW at {gmin:g}" for gmin, power in powers))


# cells of plain elements
def test_resistors_read_v2_over_r_at_every_gmin(run_dir):
    print("resistors across the rails, the wells and from A to either rail leak V^2/R, which gmin does not touch")
    vdd = TT.vdd
    expected = {
        "!A": vdd**2 * (1 / 1e9 + 1 / 2e9 + 1 / 8e9),
        "A": vdd**2 * (1 / 1e9 + 1 / 2e9 + 1 / 4e9),
    }
    steps = _steps("resistors", run_dir)
    _show(steps)
    assert sorted(steps) == ["!A", "A"]
    for when, powers in steps.items():
        assert [gmin for gmin, _ in powers] == [1e-15, 1e-16]
        for _, power in powers:
            assert power == pytest.approx(expected[when], rel=1e-6)

    power = leakage.leakage("resistors", ["A"], PORTS, LEAKAGE / "resistors.spice", TT, run_dir.parent / "again")
    assert power["!A"] == pytest.approx(expected["!A"], rel=1e-6)
    assert power["A"] == pytest.approx(expected["A"], rel=1e-6)


def test_diode_settles_at_the_last_gmin(run_dir):
    print("a reverse diode carries gmin x vdd beside 1.6e-16 S, so the share 0.1 g / (1.6e-16 + 0.1 g) first drops under 2% at 1e-18")
    conductance = 1 / 6.25e15
    expected = [(gmin, TT.vdd**2 * (conductance + gmin)) for gmin in GMINS]
    shares = [0.1 * gmin / (conductance + 0.1 * gmin) for gmin in GMINS[:-1]]
    print("  shares by hand: " + ", ".join(f"{share:.2%}" for share in shares))
    assert [share >= 0.02 for share in shares] == [True, True, False]

    steps = _steps("diode_settles", run_dir)
    _show(steps)
    for powers in steps.values():
        assert [gmin for gmin, _ in powers] == list(GMINS)
        for (gmin, power), (_, value) in zip(powers, expected):
            assert power == pytest.approx(value, rel=1e-4), f"gmin {gmin:g}"

    power = leakage.leakage("diode_settles", ["A"], PORTS, LEAKAGE / "diode_settles.spice", TT, run_dir.parent / "again")
    assert power["A"] == pytest.approx(expected[-1][1], rel=1e-4)
    assert power["!A"] == pytest.approx(expected[-1][1], rel=1e-4)


def test_diode_still_moving_past_the_last_gmin_fails(run_dir):
    print("beside 1e-17 S the share at 1e-18 is 1e-18 / 1.1e-17 = 9.1%, so the cell fails and names its figures")
    with pytest.raises(leakage.LeakageError) as failure:
        leakage.leakage("diode_moves", ["A"], PORTS, LEAKAGE / "diode_moves.spice", TT, run_dir)
    message = str(failure.value)
    print(f"  {message}")
    for part in ("diode_moves", "tt_025C_1v80", "state !A", "3.272 fW at 1e-15", "0.03564 fW at 1e-18", "2% or more", "9.1%"):
        assert part in message


def test_reverse_diode_reads_its_saturation_current(run_dir):
    print("a diode reversed by 1.8 V passes is plus gmin x vdd, which settles at 1e-17 with a share of 0.89%")
    saturation, thermal = 2e-15, 1.380649e-23 * 298.15 / 1.602176634e-19
    current = {gmin: saturation * (1 - math.exp(-TT.vdd / thermal)) + gmin * TT.vdd for gmin in GMINS}
    print("  by hand: " + ", ".join(f"{TT.vdd * value * 1e15:.5g} fW at {gmin:g}" for gmin, value in current.items()))
    steps = _steps("diode_reverse", run_dir)
    _show(steps)
    for powers in steps.values():
        assert [gmin for gmin, _ in powers] == [1e-15, 1e-16, 1e-17]
        for gmin, power in powers:
            assert power == pytest.approx(TT.vdd * current[gmin], rel=1e-3), f"gmin {gmin:g}"


def test_cell_without_operating_point_fails(run_dir):
    print("1 pA into a node that only a capacitor holds has no operating point, and the run fails")
    with pytest.raises(leakage.LeakageError, match="floating at tt_025C_1v80"):
        _steps("floating", run_dir)


# the stopping rule
@pytest.mark.parametrize("share", [0.0199, -0.0199])
def test_share_just_under_the_limit_settles(share):
    print(f"share {share:+.2%}: settles on the lower reading")
    powers = [(1e-15, 2e-15 * (1 + 9 * share)), (1e-16, 2e-15)]
    gmin, power, found = leakage.settle(powers)
    assert (gmin, power) == (1e-16, 2e-15)
    assert found == pytest.approx(share)


@pytest.mark.parametrize("share", [0.0201, -0.0201])
def test_share_just_over_the_limit_steps_on(share):
    print(f"share {share:+.2%}: not settled")
    assert leakage.settle([(1e-15, 2e-15 * (1 + 9 * share)), (1e-16, 2e-15)]) is None


def test_first_settled_reading_is_written():
    print("the rule stops at the first reading under the limit, not at a later one")
    powers = [(1e-15, 4e-15), (1e-16, 1.01e-15), (1e-17, 1.0e-15), (1e-18, 0.99e-15)]
    assert leakage.settle(powers)[:2] == (1e-17, 1.0e-15)
    assert leakage.settle(powers[:2]) is None


# the cell floor
SETTLED = [(1e-15, 100.9e-15), (1e-16, 100e-15)]


def _moving(last, excess):
    upper = last + 9 * excess
    return [(1e-15, 100 * upper), (1e-16, 10 * upper), (1e-17, upper), (1e-18, last)]


def _show_figures(figures):
    for when, (gmin, power, rule) in figures.items():
        print(f"  {when}: {power * 1e15:.5g} fW at {gmin:g} by {rule}")


@pytest.mark.parametrize("share", [0.0199, -0.0199])
def test_gmin_power_just_under_the_cell_floor_settles(share):
    print(f"gmin power {share:+.2%} of the cell's 60 fW at 1e-18: !A writes its last reading")
    steps = {"!A": _moving(20e-15, share * 60e-15), "A": SETTLED}
    assert leakage.settle(steps["!A"]) is None
    figures = leakage.settle_states("cell", TT, steps)
    _show_figures(figures)
    assert figures == {"!A": (1e-18, 20e-15, "cell floor"), "A": (1e-16, 100e-15, "own share")}


@pytest.mark.parametrize("share", [0.0201, -0.0201])
def test_gmin_power_just_over_the_cell_floor_fails(share):
    print(f"gmin power {share:+.2%} of the cell's 60 fW at 1e-18: !A fails and names its readings")
    steps = {"!A": _moving(20e-15, share * 60e-15), "A": SETTLED}
    with pytest.raises(leakage.LeakageError) as failure:
        leakage.settle_states("cell", TT, steps)
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message
    for part in ("cell at tt_025C_1v80: state !A reads", "20 fW at 1e-18", "2.01% of the cell's leakage of 60 fW"):
        assert part in message


ORDERS = [("big", "small", "cold"), ("cold", "small", "big"), ("small", "cold", "big")]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("excess, settles", [(0.6e-15, True), (0.9e-15, False)])
def test_cell_floor_is_the_mean_of_unequal_states(order, excess, settles):
    print(f"states {', '.join(order)}: the floor is 2% of the mean 33.83 fW, 0.677 fW, so {excess * 1e15:g} fW "
          f"{'settles' if settles else 'fails'} (2% of the largest would be 2 fW, of the smallest 0.02 fW)")
    states = {"big": SETTLED, "small": [(1e-15, 1.009e-15), (1e-16, 1e-15)], "cold": _moving(0.5e-15, excess)}
    steps = {when: states[when] for when in order}
    if settles:
        figures = leakage.settle_states("cell", TT, steps)
        _show_figures(figures)
        assert list(figures) == list(order)
        assert figures["cold"] == (1e-18, 0.5e-15, "cell floor")
        assert [figures[when][2] for when in ("big", "small")] == ["own share", "own share"]
    else:
        with pytest.raises(leakage.LeakageError, match="state cold reads .* 33.83 fW") as failure:
            leakage.settle_states("cell", TT, steps)
        print(f"  {failure.value}")


@pytest.mark.parametrize("order", [("hot", "cold"), ("cold", "hot")])
def test_cell_of_moving_states_alone_fails(order):
    print(f"states {', '.join(order)} both still move at 1e-18: the larger holds 2.2% against its own 10 fW, "
          "so it also holds 2% or more of the mean and fails, while the smaller would pass")
    states = {"hot": _moving(10e-15, 0.222e-15), "cold": _moving(0.05e-15, 0.0056e-15)}
    with pytest.raises(leakage.LeakageError) as failure:
        leakage.settle_states("cell", TT, {when: states[when] for when in order})
    message = str(failure.value)
    print(f"  {message}")
    assert "state hot reads" in message
    assert "state cold" not in message


def test_state_cut_short_fails():
    print("a moving state whose readings stop at 1e-17 fails rather than taking the floor")
    steps = {"!A": _moving(20e-15, 1e-18)[:3], "A": SETTLED}
    with pytest.raises(leakage.LeakageError, match="state !A reads .* down to gmin 1e-17"):
        leakage.settle_states("cell", TT, steps)


# records of the deck
RECORDS = "\n".join(
    [
        "REC s0_g15 ireturn=1.1E-15 isupply=1.1E-15",
        "REC s0_g16 ireturn=1E-15 isupply=1E-15",
        "REC s1_g15 ireturn=3E-15 isupply=3E-15",
        "REC s1_g16 ireturn=2E-15 isupply=2E-15",
        "REC s1_g17 ireturn=1.9E-15 isupply=1.9E-15",
    ]
)


def test_records_follow_the_stepping():
    print("!A settles at 1e-16 and A at 1e-17, exactly the records that the deck writes")
    steps = leakage.read_steps(RECORDS, "cell", ["A"], TT)
    _show(steps)
    assert [gmin for gmin, _ in steps["!A"]] == [1e-15, 1e-16]
    assert [gmin for gmin, _ in steps["A"]] == [1e-15, 1e-16, 1e-17]
    assert steps["A"][-1][1] == pytest.approx(TT.vdd * 1.9e-15)


def test_missing_record_fails():
    output = RECORDS.replace("REC s1_g17 ireturn=1.9E-15 isupply=1.9E-15", "")
    with pytest.raises(ngspice.NgspiceError, match="no record for points s1_g17"):
        leakage.read_steps(output, "cell", ["A"], TT)


def test_garbled_record_fails():
    output = RECORDS.replace("ireturn=2E-15", "ireturn=2E-1.5")
    with pytest.raises(ngspice.NgspiceError, match="garbled"):
        leakage.read_steps(output, "cell", ["A"], TT)


def test_empty_record_fails():
    output = RECORDS.replace("ireturn=2E-15", "ireturn=")
    with pytest.raises(leakage.LeakageError, match="no current at points s1_g16"):
        leakage.read_steps(output, "cell", ["A"], TT)


@pytest.mark.parametrize("change, error", [
    ("isupply=", "no current at points s1_g16"),
    ("isupply=2E-1.5", "garbled"),
    ("", "short record for point s1_g16, no isupply"),
])
def test_bad_supply_current_fails(change, error):
    print(f"the supply current of s1_g16 written as {change or 'nothing'!r} fails")
    output = RECORDS.replace("ireturn=2E-15 isupply=2E-15", f"ireturn=2E-15 {change}".rstrip())
    with pytest.raises((leakage.LeakageError, ngspice.NgspiceError), match=error) as failure:
        leakage.read_steps(output, "cell", ["A"], TT)
    print(f"  {failure.value}")


# the balance of the sources
SETTLING = "\n".join(
    [
        "REC s0_g15 ireturn=1.1E-12 isupply=1.1E-12",
        "REC s0_g16 ireturn=1E-12 isupply=1E-12",
        "REC s1_g15 ireturn=2.1E-12 isupply=2.1E-12",
        "REC s1_g16 ireturn=2E-12 isupply=SUPPLY",
    ]
)


@pytest.mark.parametrize("larger", ["supplied", "returned"])
@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_sources_apart_by_a_share(larger, share, fails):
    print(f"state A at 1e-16 returns 2 pA, and the {larger} current is larger by {share:.2%} of it: "
          f"{'fails' if fails else 'passes'}")
    supplied = 2e-12 / (1 - share) if larger == "supplied" else 2e-12 * (1 - share)
    output = SETTLING.replace("SUPPLY", f"{supplied:.6E}")
    if not fails:
        steps = leakage.read_steps(output, "cell", ["A"], TT)
        assert steps["A"][-1] == (1e-16, pytest.approx(TT.vdd * 2e-12))
        return
    with pytest.raises(leakage.LeakageError) as failure:
        leakage.read_steps(output, "cell", ["A"], TT)
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message
    for part in ("cell at tt_025C_1v80 leakage: state A at gmin 1e-16", f"deliver {supplied:.5g} A", "and 2e-12 A returns",
                 "1.01% apart"):
        assert part in message


@pytest.mark.parametrize("residual", [2.99e-15, -2.99e-15, 3.01e-15, -3.01e-15])
def test_sources_apart_by_femtoamperes(residual):
    fails = abs(residual) > 3e-15
    print(f"state A at 1e-16 returns 2 fA and the sources at vdd deliver {residual * 1e15:+g} fA more, against the "
          f"3 fA floor: {'fails' if fails else 'passes'}")
    output = RECORDS.replace("ireturn=2E-15 isupply=2E-15", f"ireturn=2E-15 isupply={2e-15 + residual:.6E}")
    if not fails:
        leakage.read_steps(output, "cell", ["A"], TT)
        return
    with pytest.raises(leakage.LeakageError, match="state A at gmin 1e-16: the sources at vdd deliver") as failure:
        leakage.read_steps(output, "cell", ["A"], TT)
    print(f"  {failure.value}")


# readings of exactly 0 A
ZERO = "\n".join(
    [
        "REC s0_g15 ireturn=0 isupply=-0",
        "REC s0_g16 ireturn=-0 isupply=0",
        "REC s1_g15 ireturn=0 isupply=0",
        "REC s1_g16 ireturn=0 isupply=-0",
    ]
)


def test_zero_in_every_state_is_written_as_zero():
    print("every state reads exactly 0 A at 1e-15 and 1e-16, both sides: each settles there and writes 0 W")
    steps = leakage.read_steps(ZERO, "cell", ["A"], TT)
    _show(steps)
    assert steps == {"!A": [(1e-15, 0.0), (1e-16, 0.0)], "A": [(1e-15, 0.0), (1e-16, 0.0)]}
    figures = leakage.settle_states("cell", TT, steps)
    _show_figures(figures)
    assert figures == {"!A": (1e-16, 0.0, "own share"), "A": (1e-16, 0.0, "own share")}
    assert all(str(power) == "0.0" for _, power, _ in figures.values())


@pytest.mark.parametrize("upper, lower, share", [(0.0, 0.0, 0.0), (1e-15, 0.0, math.inf), (0.0, 1e-15, -1 / 9)])
def test_share_of_a_zero_reading(upper, lower, share):
    print(f"{upper:g} W then {lower:g} W: share {share:g}")
    assert leakage.gmin_share(upper, lower) == share


def test_zero_after_a_current_fails_in_a_cell_of_zeros():
    print("a state that reads 1 aW at 1e-17 and 0 at 1e-18 has not settled, and a cell of 0 W gives it no floor")
    steps = {"!A": [(1e-15, 0.0), (1e-16, 0.0)], "A": [(1e-15, 1e-16), (1e-16, 1e-17), (1e-17, 1e-18), (1e-18, 0.0)]}
    with pytest.raises(leakage.LeakageError) as failure:
        leakage.settle_states("cell", TT, steps)
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message and "state A reads" in message and "more than the cell's leakage of 0 fW" in message


@pytest.mark.parametrize("field", ["ireturn", "isupply"])
@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "-inf"])
def test_reading_that_is_not_finite_fails(field, text):
    print(f"s1_g16 reads {field}={text}: fails on one line with cell, corner and point (state 1 at gmin 1e-16)")
    record = {"ireturn": "2E-15", "isupply": "2E-15", field: text}
    output = RECORDS.replace("s1_g16 ireturn=2E-15 isupply=2E-15", f"s1_g16 ireturn={record['ireturn']} isupply={record['isupply']}")
    with pytest.raises(ngspice.NgspiceError) as failure:
        leakage.read_steps(output, "cell", ["A"], TT)
    message = str(failure.value)
    print(f"  {message}")
    assert message == f"cell at tt_025C_1v80 leakage: value {field}={text!r} for point s1_g16 is not finite"


def test_state_without_inputs_that_is_not_finite_fails():
    print("a cell without inputs fails on a reading of nan in its one state")
    with pytest.raises(ngspice.NgspiceError) as failure:
        leakage.read_steps("REC s0_g15 ireturn=nan isupply=0", "tie", [], TT)
    print(f"  {failure.value}")
    assert str(failure.value) == "tie at tt_025C_1v80 leakage: value ireturn='nan' for point s0_g15 is not finite"


@pytest.mark.parametrize("supplied", [1e-15, -1e-15, 1e-18])
def test_zero_return_against_a_supply_fails(supplied):
    print(f"state A returns exactly 0 A while the sources at vdd deliver {supplied:g} A, under the 3 fA floor: fails")
    output = ZERO.replace("REC s1_g15 ireturn=0 isupply=0", f"REC s1_g15 ireturn=0 isupply={supplied:E}")
    with pytest.raises(leakage.LeakageError) as failure:
        leakage.read_steps(output, "cell", ["A"], TT)
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message
    assert message.startswith(f"cell at tt_025C_1v80 leakage: state A at gmin 1e-15: the sources at vdd deliver {supplied:.5g} A")
    assert "none of it returns" in message


def test_supply_of_zero_against_a_return_keeps_the_floor():
    print("the other order: state A returns 2 fA while the sources at vdd deliver exactly 0 A, within 3 fA: passes as before")
    output = RECORDS.replace("ireturn=2E-15 isupply=2E-15", "ireturn=2E-15 isupply=0")
    steps = leakage.read_steps(output, "cell", ["A"], TT)
    _show(steps)
    assert steps["A"][1] == (1e-16, pytest.approx(TT.vdd * 2e-15))


# a2bb2o_1 cold
def test_a2bb2o_1_cold_state_repeats(tmp_path):
    print("a2bb2o_1 at ss_n40C_1v60, state A1_N&!A2_N&B1&B2: two runs in fresh processes agree to 2%")
    cell = "sky130_fd_sc_hd__a2bb2o_1"
    netlist = magic.extract_cell(cell, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    ports, _ = kit.kit_subckt(cell)
    inputs = ["A1_N", "A2_N", "B1", "B2"]
    corner = kit.corner("ss_n40C_1v60")
    when = "A1_N&!A2_N&B1&B2"

    steps = leakage.stepped_leakage(cell, inputs, ports, netlist, corner, tmp_path / "first")
    _show({when: steps[when]})
    gmin, first, share = leakage.settle(steps[when])
    print(f"  settled at {gmin:g} with a share of {share:.2%}")
    assert gmin == 1e-18

    second = leakage.leakage(cell, inputs, ports, netlist, corner, tmp_path / "second")[when]
    print(f"  first run {first * 1e15:.4f} fW, second run {second * 1e15:.4f} fW")
    assert second == pytest.approx(first, rel=0.02)


# mux2_1 at tt
def test_mux2_1_reads_what_signoff_reads(tmp_path):
    print("mux2_1 at tt, state A0&!A1&!S: within a factor of 1.35 of signoff's 4.36 pW, its sources balanced")
    cell = "sky130_fd_sc_hd__mux2_1"
    netlist = magic.extract_cell(cell, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    ports, _ = kit.kit_subckt(cell)
    steps = leakage.stepped_leakage(cell, ["A0", "A1", "S"], ports, netlist, TT, tmp_path / "run")
    _show(steps)
    power = leakage.leakage(cell, ["A0", "A1", "S"], ports, netlist, TT, tmp_path / "again")["A0&!A1&!S"]
    print(f"  A0&!A1&!S writes {power * 1e12:.4g} pW, {power / 4.36e-12:.3f} of signoff's")
    assert 4.36e-12 / 1.35 < power < 4.36e-12 * 1.35


# cold states of small cells
COLD = {
    "sky130_fd_sc_hd__inv_1": (["A"], {"!A"}),
    "sky130_fd_sc_hd__nand2_1": (["A", "B"], {"!A&!B", "!A&B", "A&!B"}),
}


@pytest.mark.parametrize("cell", COLD)
def test_cold_states_settle_on_the_cell_floor(cell, tmp_path):
    inputs, floored = COLD[cell]
    print(f"{cell} at ss_n40C_1v60: {', '.join(sorted(floored))} leak attowatts and settle on the cell floor")
    start = time.time()
    netlist = magic.extract_cell(cell, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    ports, _ = kit.kit_subckt(cell)
    corner = kit.corner("ss_n40C_1v60")
    steps = leakage.stepped_leakage(cell, inputs, ports, netlist, corner, tmp_path / "run")
    _show(steps)
    figures = leakage.settle_states(cell, corner, steps)
    _show_figures(figures)
    print(f"  extraction and run took {time.time() - start:.1f} s")
    assert set(figures) == {leakage.state_when(state) for state in leakage.input_states(inputs)}
    assert {when for when, (_, _, rule) in figures.items() if rule == "cell floor"} == floored
    for when in floored:
        assert figures[when] == (1e-18, steps[when][-1][1], "cell floor")


def test_every_failing_state_is_named_on_one_line():
    print("two states that fail, one big enough to carry the mean, are named together on one line")
    steps = {"hot": _moving(10e-15, 0.222e-15), "warm": _moving(8e-15, 0.2e-15)}
    with pytest.raises(leakage.LeakageError) as failure:
        leakage.settle_states("cell", TT, steps)
    message = str(failure.value)
    print(f"  {message}")
    assert "state hot reads" in message and "state warm reads" in message and "\n" not in message


def test_state_after_an_edge():
    print("the state after a move of A: side inputs as given, the others at 0")
    assert leakage.when_after("A", 1, (("B", 1),), ["A", "B", "C"]) == "A&B&!C"
    assert leakage.when_after("A", 0, (("C", 1), ("B", 0)), ["A", "B", "C"]) == "!A&!B&C"
