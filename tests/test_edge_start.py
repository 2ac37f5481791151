# Each edge from the operating point of its state, every output loaded

import re
import subprocess

from snorc import kit
from snorc.char import measure, runs
from snorc.char.library import plan_cell
from snorc.extract import magic

BOUND = 0.01


def _deck(cell, netlist, setup, ports, pin, output, side, loads, edges, stop):
    """A deck of this test: pin along the given (time, from, to) ramps, side inputs held, the delay of each edge."""
    corner = setup.corner
    vdd = corner.vdd
    points = [(0.0, edges[0][1])]
    for time, start, finish in edges:
        points += [(time, start), (time + setup.ramp_factor * setup.slews[0], finish)]
    source = " ".join(f"{time:.6g} {level:g}" for time, level in points)
    lines = [
        f"* {cell} {pin} to {output}, written by the test",
        kit.model_header(corner.name),
        f".include {netlist}",
        ".option klu method=gear reltol=1e-4",
        f".temp {corner.temp:g}",
        f"vpwr VPWR 0 {vdd:g}",
        f"vpb VPB 0 {vdd:g}",
        "vgnd VGND 0 0",
        "vnb VNB 0 0",
        f"vin {pin} 0 pwl({source})",
        f"xdut {' '.join(ports)} {cell}",
    ]
    lines += [f"v{name.lower()} {name} 0 {vdd * level:g}" for name, level in side]
    lines += [f"c{name.lower()} {name} 0 {load:.6g}" for name, load in loads]
    lines.append(f".tran {stop / 2000:.4g} {stop:.6g}")
    for number, (time, start, _) in enumerate(edges, start=1):
        direction_in = "fall" if start else "rise"
        lines += [
            f".meas tran tin{number} when v({pin})={vdd / 2:g} {direction_in}=1 td={time:.6g}",
            f".meas tran tout{number} when v({output})={vdd / 2:g} cross=1 td={time:.6g}",
            f".meas tran delay{number} param='tout{number} - tin{number}'",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _delays(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(delay\d)\s*=\s*(\S+)", result.stdout, re.M))
    if not found:
        raise AssertionError(f"{folder.name}: ngspice gave no delay ({result.stdout[-400:]}{result.stderr[-400:]})")
    return {key: float(value) for key, value in found.items()}


def _setup(tmp_path, cell, pin, output, when, slew_index, load_index):
    """Extracted netlist, plan, state and one-point conditions of an arc state at tt."""
    netlist = magic.extract_cell(cell, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    kit_library = kit.read_kit_liberty("tt", [cell])
    plan = plan_cell(cell, kit_library)
    state = next(state for state in plan.states[(pin, output)] if state.when == when)
    setup = runs.conditions_of(plan, output, kit.corner("tt"), kit_library, netlist, "combined")
    setup.slews, setup.loads = setup.slews[[slew_index]], setup.loads[[load_index]]
    span = measure.window(setup.slews[0], setup.loads[0], setup.ramp_factor)
    print(f"  slew {setup.slews[0] * 1e12:.2f} ps, load {setup.loads[0] * 1e15:.2f} fF, window {span * 1e12:.0f} ps")
    point = measure.sweep(cell, state, setup, tmp_path / "snorc", [("p", setup.slews[0], setup.loads[0])])["p"]
    return netlist, plan, state, setup, span, point


def test_each_edge_starts_from_its_operating_point(tmp_path):
    print("mux2i_4 S to Y @!A0&A1 at tt: snorc's point against single-edge decks from the operating point")
    cell = "sky130_fd_sc_hd__mux2i_4"
    netlist, plan, state, setup, span, point = _setup(tmp_path, cell, "S", "Y", "!A0&A1", 1, 0)
    vdd, start = setup.corner.vdd, measure.START_TIME
    side, loads = [("A0", 0), ("A1", 1)], [("Y", setup.loads[0])]

    def delays(edges, stop, name):
        return _delays(_deck(cell, netlist, setup, plan.ports, "S", "Y", side, loads, edges, stop), tmp_path / name)

    # edge 1 is S rising (Y falls), edge 2 is S falling (Y rises)
    single_rise = delays([(start, 0.0, vdd)], start + span, "rise")["delay1"]
    single_fall = delays([(start, vdd, 0.0)], start + span, "fall")["delay1"]
    both = delays([(start, 0.0, vdd), (start + span, vdd, 0.0)], start + 2 * span, "both")["delay2"]
    for label, snorc_delay, single in (("S rise, Y fall", point.delay[0], single_rise), ("S fall, Y rise", point.delay[1], single_fall)):
        error = snorc_delay / single - 1
        print(f"  {label}: snorc {snorc_delay * 1e12:.2f} ps, single-edge deck {single * 1e12:.2f} ps ({error:+.2%})")
        assert abs(error) <= BOUND
    second = both / single_fall - 1
    print(f"  the second edge of one two-edge transient: {both * 1e12:.2f} ps ({second:+.2%})")
    assert abs(second) > BOUND, "the case no longer shows the charge left by an earlier edge"


def test_every_output_carries_the_load(tmp_path):
    print("fa_2 A to SUM @B&!CIN at tt, A falling: snorc's point against decks with COUT loaded and open")
    cell = "sky130_fd_sc_hd__fa_2"
    netlist, plan, state, setup, span, point = _setup(tmp_path, cell, "A", "SUM", "B&!CIN", 2, 4)
    vdd, start, load = setup.corner.vdd, measure.START_TIME, setup.loads[0]
    side = [("B", 1), ("CIN", 0)]

    def delay(loads, name):
        deck = _deck(cell, netlist, setup, plan.ports, "A", "SUM", side, loads, [(start, vdd, 0.0)], start + span)
        return _delays(deck, tmp_path / name)["delay1"]

    loaded = delay([("COUT", load), ("SUM", load)], "loaded")
    open_cout = delay([("SUM", load)], "open")
    error = point.delay[1] / loaded - 1
    print(f"  snorc {point.delay[1] * 1e12:.2f} ps, COUT loaded {loaded * 1e12:.2f} ps ({error:+.2%}), "
          f"COUT open {open_cout * 1e12:.2f} ps")
    assert abs(error) <= BOUND
    assert abs(open_cout / loaded - 1) > BOUND, "the case no longer shows the load of the other output"
