# Flop leakage and input-pin power on sdfxtp_1

import time
from pathlib import Path

import numpy as np
import pytest

from snorc import kit, ngspice
from snorc.char import flop, floppower, leakage, measure
from snorc.char.leakage import LeakageError
from snorc.char.measure import MeasureError
from snorc.extract import magic

CELL = "sky130_fd_sc_hd__sdfxtp_1"
ROOT = Path(__file__).resolve().parent.parent
TT = kit.corner("tt")
PORTS = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]
INPUTS = ["CLK", "D", "SCD", "SCE"]
# the first load of the kit's index, and the least and greatest of its power_inputs slews
LOAD = 0.0005e-12
SLEWS = [0.01e-9, 1.5e-9]
# the capacitors that the capped cell adds on D (F)
TO_VPWR, TO_VPB, TO_VGND = 10e-15, 5e-15, 7e-15


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if path.is_file():
        return path
    print(f"extracting {CELL}")
    root = tmp_path_factory.mktemp("extract")
    return magic.extract_cell(CELL, out_dir=root / "extracted", work_dir=root / "work")


@pytest.fixture(scope="module")
def library():
    return kit.read_kit_liberty(TT.name, [CELL])


@pytest.fixture(scope="module")
def scan_flop(library):
    found = flop.read_flop(library.cells[CELL], CELL, 0.0034410100)
    found.times = flop.TIMES[TT.name]
    return found


def conditions(library, netlist, slews=SLEWS):
    return measure.Conditions(
        corner=TT,
        netlist=netlist,
        ports=PORTS,
        slews=np.asarray(slews),
        loads=np.array([LOAD]),
        ramp_factor=measure.ramp_factor(library),
        input_threshold=0.5,
        slew_low=0.2,
        slew_high=0.8,
        slew_derate=library.threshold("slew_derate_from_library"),
        inputs=tuple(INPUTS),
        outputs=("Q",),
    )


def state(text):
    """A state's levels from its when string, inputs in port order and Q last."""
    names = INPUTS + ["Q"]
    levels = {part.lstrip("!"): int(not part.startswith("!")) for part in text.split("&")}
    assert sorted(levels) == sorted(names)
    return {name: levels[name] for name in names}


# pins and sides
def test_ports_and_states_follow_the_port_order(scan_flop):
    inputs = floppower.flop_inputs(scan_flop, PORTS)
    states = floppower.flop_states(inputs, "Q")
    whens = [leakage.state_when(levels) for levels in states]
    print(f"inputs {inputs}, {len(states)} states from {whens[0]} to {whens[-1]}")
    assert inputs == INPUTS
    assert len(set(whens)) == 32
    assert whens[0] == "!CLK&!D&!SCD&!SCE&!Q" and whens[11] == "!CLK&D&!SCD&SCE&Q"
    assert floppower.store_levels(scan_flop, 1) == {"D": 1, "SCD": 0, "SCE": 0}


def test_toggle_sides(scan_flop):
    print("D with SCE low, SCD with SCE high, SCE with D and SCD apart, each with the clock low and high, and CLK where "
          "next_state is Q, each at Q low and high")
    expected = {
        "D": [(("SCD", 0), ("SCE", 0)), (("SCD", 1), ("SCE", 0))],
        "SCD": [(("D", 0), ("SCE", 1)), (("D", 1), ("SCE", 1))],
        "SCE": [(("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))],
    }
    for pin, sides in expected.items():
        found = floppower.toggle_sides(scan_flop, pin)
        print(f"  {pin}: {[side.label for side in found]}")
        assert [(side.side, side.level, side.clock) for side in found] == [
            (side, level, clock) for level in (0, 1) for side in sides for clock in (0, 1)
        ]
    clock = floppower.toggle_sides(scan_flop, "CLK")
    print(f"  CLK: {[side.label for side in clock]}")
    assert len(clock) == 8
    for side in clock:
        levels = dict(side.side)
        assert int((levels["D"] and not levels["SCE"]) or (levels["SCD"] and levels["SCE"])) == side.level


# the netlist at the top level
MAGIC_NAMES = """\
.subckt cell A VGND VNB VPB VPWR Y
X0 Y a_10_20#.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a_10_20#.n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 a_10_20#.t0 a_10_20#.n1 0.5
C0 a_10_20#.t0 VGND 1f
.ends
"""


def test_inner_nets_get_safe_names():
    print("Magic's a_10_20# and its subnodes become one node n_a_10_20_, the resistor inside it goes")
    body, inner = floppower.flat_netlist(MAGIC_NAMES, "cell", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    print("  " + "\n  ".join(body))
    assert inner == ["n_a_10_20_"]
    assert body == [
        "X0 Y n_a_10_20_ VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "X1 n_a_10_20_ A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "C0 n_a_10_20_ VGND 1f",
    ]


def test_nets_that_share_a_safe_name_fail():
    text = MAGIC_NAMES.replace("C0 a_10_20#.t0 VGND 1f", "C0 a_10_20#.t0 a_10_20_ 1f")
    with pytest.raises(LeakageError, match="two nets share a node name"):
        floppower.flat_netlist(text, "cell", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])


# leakage
def test_leakage_of_four_states(netlist, scan_flop, tmp_path):
    whens = ["!CLK&!D&!SCD&!SCE&!Q", "!CLK&!D&!SCD&!SCE&Q", "CLK&!D&SCD&!SCE&Q", "CLK&D&SCD&SCE&Q"]
    print(f"sdfxtp_1 at tt: {', '.join(whens)}, each stored, then an op from the transient's end")
    start = time.time()
    steps = floppower.stepped_states(CELL, scan_flop, PORTS, netlist, TT, tmp_path, states=[state(when) for when in whens])
    print(f"  {time.time() - start:.1f} s")
    figures = {}
    for when, powers in steps.items():
        settled = leakage.settle(powers)
        print(f"  {when}: " + ", ".join(f"{power * 1e12:.4f} pW at {gmin:g}" for gmin, power in powers))
        assert settled, when
        figures[when] = settled[1]
        assert 1e-12 < settled[1] < 100e-12

    # the op checked Q in every record; read the levels again
    for index, when in enumerate(whens):
        label = f"state-{floppower.level_text(state(when))}"
        records = ngspice.parse_records((tmp_path / label / f"{label}.out").read_text())
        levels = [record["qlevel"] for record in records.values()]
        print(f"  {when}: Q at {', '.join(f'{level:.4g}' for level in levels)} V")
        assert all(abs(level - state(when)["Q"] * TT.vdd) < 0.01 * TT.vdd for level in levels)

    # the two levels of Q under the same inputs are two states
    low, high = figures[whens[0]], figures[whens[1]]
    print(f"  Q low {low * 1e12:.4f} pW, Q high {high * 1e12:.4f} pW")
    assert abs(low - high) > 0.1 * high


def test_nodesets_of_the_other_q_fail(netlist, scan_flop, tmp_path, monkeypatch):
    print("the op of !CLK&!D&!SCD&!SCE&!Q started from the node levels of the same inputs with Q high keeps Q high, and fails")
    read = floppower.read_store

    def swapped(*arguments):
        levels = read(*arguments)
        return {0: levels[1], 1: levels[0]}

    monkeypatch.setattr(floppower, "read_store", swapped)
    whens = ["!CLK&!D&!SCD&!SCE&!Q", "!CLK&!D&!SCD&!SCE&Q"]
    with pytest.raises(LeakageError) as failure:
        floppower.stepped_states(CELL, scan_flop, PORTS, netlist, TT, tmp_path, states=[state(when) for when in whens])
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message
    assert "state !CLK&!D&!SCD&!SCE&!Q at gmin 1e-15: the op put Q at 1.8 V where the state holds 0 V" in message


STATE_RECORDS = "\n".join([
    "REC s3_g15 ireturn=1.1E-11 isupply=1.1E-11 qlevel=1.79",
    "REC s3_g16 ireturn=1E-11 isupply=1E-11 qlevel=1.79",
])


@pytest.mark.parametrize("edit, error, match", [
    (lambda text: text.replace("ireturn=1E-11", "ireturn=1E-1.1"), ngspice.NgspiceError, "garbled value ireturn='1E-1.1' for point s3_g16"),
    (lambda text: text.replace("REC s3_g16 ireturn=1E-11 isupply=1E-11 qlevel=1.79", ""), ngspice.NgspiceError, "no record for points s3_g16"),
    (lambda text: text.replace(" qlevel=1.79", "", 1), ngspice.NgspiceError, "short record for point s3_g15, no qlevel"),
    (lambda text: text.replace("qlevel=1.79", "qlevel=", 1), LeakageError, "no current or level at point s3_g15"),
    (lambda text: text.replace("qlevel=1.79", "qlevel=1.61", 1), LeakageError, "state !CLK&!D&!SCD&SCE&Q at gmin 1e-15: the op put Q at 1.61 V"),
    (lambda text: text + "\nREC s3_g17 ireturn=1E-11 isupply=1E-11 qlevel=1.79", ngspice.NgspiceError, "records for unknown points s3_g17"),
])
def test_bad_state_record_fails(scan_flop, edit, error, match):
    print(f"a state's records edited: fails with {match!r}")
    levels = state("!CLK&!D&!SCD&SCE&Q")
    powers = floppower.read_state(STATE_RECORDS, "cell", 3, levels, scan_flop, TT.vdd)
    assert powers == [(1e-15, pytest.approx(1.1e-11 * TT.vdd)), (1e-16, pytest.approx(1e-11 * TT.vdd))]
    with pytest.raises(error) as failure:
        floppower.read_state(edit(STATE_RECORDS), "cell", 3, levels, scan_flop, TT.vdd)
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message and match in message


STORE_RECORDS = "REC s0 n_a=0.1 Q=1E-9\nREC s1 n_a=1.7 Q=1.8"


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("n_a=1.7", "n_a=1.7.1"), "garbled value n_a='1.7.1' for point s1"),
    (lambda text: text.replace("REC s1 n_a=1.7 Q=1.8", ""), "no record for points s1"),
    (lambda text: text.replace(" Q=1E-9", ""), "short record for point s0, no Q"),
    (lambda text: text.replace("Q=1.8", "Q=1.61"), "state !CLK&!D&!SCD&!SCE&Q: the storing pulse left Q at 1.61 V"),
])
def test_bad_store_record_fails(scan_flop, edit, match):
    print(f"the store's records edited: fails with {match!r}")
    states = [state("!CLK&!D&!SCD&!SCE&!Q"), state("!CLK&!D&!SCD&!SCE&Q")]
    assert floppower.read_store(STORE_RECORDS, "cell", states, ["n_a", "Q"], scan_flop, TT.vdd)[1] == {"n_a": 1.7, "Q": 1.8}
    with pytest.raises((ngspice.NgspiceError, LeakageError)) as failure:
        floppower.read_store(edit(STORE_RECORDS), "cell", states, ["n_a", "Q"], scan_flop, TT.vdd)
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message and match in message


# toggles
@pytest.fixture(scope="module")
def flat_leakage():
    """A leakage of 10 pW in every state; the capped cell's difference from the cell does not depend on it."""
    states = floppower.flop_states(INPUTS, "Q")
    return {leakage.state_when(levels): 10e-12 for levels in states}


@pytest.fixture(scope="module")
def d_toggles(netlist, scan_flop, library, flat_leakage, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("d")
    start = time.time()
    result = floppower.toggle_power(CELL, scan_flop, "D", conditions(library, netlist), run_dir, flat_leakage)
    print(f"\n  D of sdfxtp_1 at {', '.join(f'{slew * 1e9:g}' for slew in SLEWS)} ns in {time.time() - start:.1f} s, "
          f"{result.transients} transients")
    # two edges of each slew in each of D's eight sides (two side states, Q low and high, the clock low and high)
    assert result.transients == 2 * 8 * len(SLEWS)
    return result, run_dir


def capped_netlist(netlist, folder):
    """sdfxtp_1 with capacitors from D to VPWR, VPB and VGND."""
    path = Path(folder) / "capped.spice"
    path.write_text("\n".join([
        f".include {Path(netlist).resolve()}",
        f".subckt capped {' '.join(PORTS)}",
        f"xcell {' '.join(PORTS)} {CELL}",
        f"cpwr D VPWR {TO_VPWR:g}",
        f"cpb D VPB {TO_VPB:g}",
        f"cgnd D VGND {TO_VGND:g}",
        ".ends",
    ]) + "\n")
    return path


def test_d_against_known_capacitors(d_toggles, netlist, scan_flop, library, flat_leakage, tmp_path):
    # D's rise puts C V on each capacitor, and the plates at VPWR and VPB send C V back into those sources,
    # so the supplies deliver -(Cpwr + Cpb) V^2 on the rise and as much on the fall.
    print(f"sdfxtp_1 against itself with {TO_VPWR * 1e15:g} fF to VPWR, {TO_VPB * 1e15:g} fF to VPB and {TO_VGND * 1e15:g} fF to VGND on D")
    cell, _ = d_toggles
    capped = floppower.toggle_power("capped", scan_flop, "D", conditions(library, capped_netlist(netlist, tmp_path)), tmp_path / "run", flat_leakage)
    energy = (TO_VPWR + TO_VPB) * TT.vdd**2 * 1e12
    capacitance = (TO_VPWR + TO_VPB + TO_VGND) * 1e12
    for index, slew in enumerate(SLEWS):
        rise, fall = capped.rise_power[index] - cell.rise_power[index], capped.fall_power[index] - cell.fall_power[index]
        print(f"  slew {slew * 1e9:g} ns: cell rise {cell.rise_power[index] * 1e3:.4f} fJ, fall {cell.fall_power[index] * 1e3:.4f} fJ; "
              f"capped less cell rise {rise * 1e3:.4f} fJ, fall {fall * 1e3:.4f} fJ, by hand -/+{energy * 1e3:.4f} fJ")
        assert rise == pytest.approx(-energy, rel=0.01)
        assert fall == pytest.approx(energy, rel=0.01)
    rise, fall = capped.rise_capacitance - cell.rise_capacitance, capped.fall_capacitance - cell.fall_capacitance
    print(f"  cell {cell.rise_capacitance * 1e3:.4f} and {cell.fall_capacitance * 1e3:.4f} fF; capped less cell {rise * 1e3:.4f} "
          f"and {fall * 1e3:.4f} fF, by hand {capacitance * 1e3:.4f} fF")
    assert rise == pytest.approx(capacitance, rel=0.01)
    assert fall == pytest.approx(capacitance, rel=0.01)
    assert 0.5e-3 < cell.rise_capacitance < 5e-3 and 0.5e-3 < cell.fall_capacitance < 5e-3


def test_sources_balance_and_a_missing_supply_does_not(d_toggles):
    _, run_dir = d_toggles
    outputs = sorted(run_dir.rglob("*.out"))
    print(f"every edge of {len(outputs)} decks: the sources' charges with the load's sum to near 0, and fail without VPB's")
    worst = 0.0
    for path in outputs:
        for key, record in ngspice.parse_records(path.read_text()).items():
            for edge, direction, _, _ in floppower.EDGES:
                floppower.check_toggle_balance(record, edge, direction, INPUTS, LOAD, path.stem)
                charges = [record[f"q{edge}_{name}"] for name in floppower.charge_names(INPUTS)]
                worst = max(worst, abs(sum(charges)) / max(abs(charge) for charge in charges))
                dropped = {**record, f"q{edge}_vpb": 0.0}
                with pytest.raises(MeasureError, match=f"over the {direction} the sources' charges sum to"):
                    floppower.check_toggle_balance(dropped, edge, direction, INPUTS, LOAD, path.stem)
    print(f"  worst residual {worst:.2e} of the largest charge, against {floppower.BALANCE_SHARE:g}")


def test_balance_message_is_one_line():
    record = {"qstart1": 0.0, "qend1": 0.0, **{f"q1_{name}": 0.0 for name in floppower.charge_names(INPUTS)}}
    record.update(q1_vpwr=-10e-15, q1_vgnd=9.9e-15)
    with pytest.raises(MeasureError) as failure:
        floppower.check_toggle_balance(record, 1, "rise", INPUTS, LOAD, "cell D")
    message = str(failure.value)
    print(f"  {message}")
    assert message == "cell D: over the rise the sources' charges sum to -1e-16 C against a largest of 1e-14 C, where 0.1% or 1e-20 C is allowed"


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_hold_limit(level, share, fails):
    vdd = TT.vdd
    print(f"Q stored at {level}, reaching {share:.1%} of vdd away from its rail: {'fails' if fails else 'passes'}")
    away = level * vdd + (share if level == 0 else -share) * vdd
    record = {"qlow1": min(away, level * vdd), "qhigh1": max(away, level * vdd)}
    if not fails:
        floppower.check_held(record, 1, "rise", level, vdd, "cell", "Q")
        return
    with pytest.raises(MeasureError, match="cell: Q does not hold over the rise"):
        floppower.check_held(record, 1, "rise", level, vdd, "cell", "Q")


def test_clock_edge_that_captures_the_other_level_fails(netlist, scan_flop, library, tmp_path):
    print("CLK rises with D high and SCE low while Q holds 0: Q rises, and the side fails in one line")
    side = floppower.ToggleSide("CLK", (("D", 1), ("SCD", 0), ("SCE", 0)), 0)
    setup = conditions(library, netlist, SLEWS[:1])
    with pytest.raises(MeasureError) as failure:
        floppower.toggle_sweep(CELL, side, setup, scan_flop, INPUTS, tmp_path)
    message = str(failure.value)
    print(f"  {message}")
    assert "\n" not in message
    assert message.startswith(f"{CELL} CLK with D&!SCD&!SCE&!Q at slew 0.01 ns: Q does not hold over the rise")


def test_missing_leakage_fails_before_any_run(netlist, scan_flop, library, flat_leakage, tmp_path):
    print("the leakage of CLK&D&SCD&!SCE&Q is missing: CLK's toggles fail before ngspice runs")
    leak = {when: power for when, power in flat_leakage.items() if when != "CLK&D&SCD&!SCE&Q"}
    with pytest.raises(MeasureError) as failure:
        floppower.toggle_power(CELL, scan_flop, "CLK", conditions(library, netlist), tmp_path, leak)
    message = str(failure.value)
    print(f"  {message}")
    assert message == f"{CELL} CLK: no leakage for states CLK&D&SCD&!SCE&Q"
    assert not list(tmp_path.rglob("*.sp"))
