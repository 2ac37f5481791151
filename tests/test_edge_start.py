# Each edge from the operating point of its state

import re
import subprocess

from snorc import kit
from snorc.char import measure, runs
from snorc.char.library import plan_cell
from snorc.extract import magic

CELL = "sky130_fd_sc_hd__mux2i_4"
SLEW_INDEX, LOAD_INDEX = 1, 0  # 23.05 ps and 0.5 fF in the kit's grid at tt
BOUND = 0.01


def _deck(netlist, setup, ports, ramp, load, edges, stop):
    """A deck of this test: S along the given (time, from, to) ramps, A0 low, A1 high, the delay of each edge."""
    corner = setup.corner
    vdd = corner.vdd
    points = [(0.0, edges[0][1])]
    for time, start, finish in edges:
        points += [(time, start), (time + ramp, finish)]
    source = " ".join(f"{time:.6g} {level:g}" for time, level in points)
    lines = [
        "* mux2i_4 S to Y with A0 low and A1 high, written by the test",
        kit.model_header(corner.name),
        f".include {netlist}",
        ".option klu method=gear reltol=1e-4",
        f".temp {corner.temp:g}",
        f"vpwr VPWR 0 {vdd:g}",
        f"vpb VPB 0 {vdd:g}",
        "vgnd VGND 0 0",
        "vnb VNB 0 0",
        "va0 A0 0 0",
        f"va1 A1 0 {vdd:g}",
        f"vs S 0 pwl({source})",
        f"xdut {' '.join(ports)} {CELL}",
        f"cload Y 0 {load:.6g}",
        f".tran {stop / 2000:.4g} {stop:.6g}",
    ]
    for number, (time, start, _) in enumerate(edges, start=1):
        direction_in = "fall" if start else "rise"
        direction_out = "rise" if start else "fall"
        lines += [
            f".meas tran tin{number} when v(S)={vdd / 2:g} {direction_in}=1 td={time:.6g}",
            f".meas tran tout{number} when v(Y)={vdd / 2:g} {direction_out}=1 td={time:.6g}",
            f".meas tran delay{number} param='tout{number} - tin{number}'",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _delays(deck, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(delay\d)\s*=\s*(\S+)", result.stdout, re.M))
    if not found:
        raise AssertionError(f"{name}: ngspice gave no delay ({result.stdout[-400:]}{result.stderr[-400:]})")
    return {key: float(value) for key, value in found.items()}


def test_each_edge_starts_from_its_operating_point(tmp_path):
    print("mux2i_4 S to Y @!A0&A1 at tt: snorc's point against single-edge decks from the operating point")
    netlist = magic.extract_cell(CELL, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    kit_library = kit.read_kit_liberty("tt", [CELL])
    plan = plan_cell(CELL, kit_library)
    state = next(state for state in plan.states[("S", "Y")] if state.when == "!A0&A1")
    setup = runs.conditions_of(plan, "Y", kit.corner("tt"), kit_library, netlist, "combined")
    slew, load = setup.slews[SLEW_INDEX], setup.loads[LOAD_INDEX]
    ramp = setup.ramp_factor * slew
    span = measure.window(slew, load, setup.ramp_factor)
    print(f"  slew {slew * 1e12:.2f} ps, load {load * 1e15:.2f} fF, window {span * 1e12:.0f} ps")

    # snorc's figures: edge 1 is S rising (Y falls), edge 2 is S falling (Y rises)
    point = measure.sweep(CELL, state, setup, tmp_path / "snorc", [("p", slew, load)])["p"]
    vdd = setup.corner.vdd
    start = measure.START_TIME
    single_rise = _delays(_deck(netlist, setup, plan.ports, ramp, load, [(start, 0.0, vdd)], start + span), tmp_path / "rise", "rise")
    single_fall = _delays(_deck(netlist, setup, plan.ports, ramp, load, [(start, vdd, 0.0)], start + span), tmp_path / "fall", "fall")
    edges = [(start, 0.0, vdd), (start + span, vdd, 0.0)]
    both = _delays(_deck(netlist, setup, plan.ports, ramp, load, edges, start + 2 * span), tmp_path / "both", "both")

    pairs = [("S rise, Y fall", point.delay[0], single_rise["delay1"]), ("S fall, Y rise", point.delay[1], single_fall["delay1"])]
    for label, snorc_delay, single in pairs:
        error = snorc_delay / single - 1
        print(f"  {label}: snorc {snorc_delay * 1e12:.2f} ps, single-edge deck {single * 1e12:.2f} ps ({error:+.2%})")
        assert abs(error) <= BOUND
    second = both["delay2"] / single_fall["delay1"] - 1
    print(f"  the second edge of one two-edge transient: {both['delay2'] * 1e12:.2f} ps ({second:+.2%})")
    assert abs(second) > BOUND, "the case no longer shows the charge left by an earlier edge"

