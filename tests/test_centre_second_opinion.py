# Second opinion on a centre figure

import os
import re
import subprocess

import numpy as np
import pytest

from snorc import kit
from snorc.char import library, measure, refine, runs
from snorc.extract import magic

CELL = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
BOUND = 0.005
SHARE_BOUND = 0.02
SETTLED = 0.002
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MEASURES = ("tin", "tout", "tlow", "thigh", "vend")


def _ramp_factor(kit_library):
    """Full ramp time over the index slew, from the kit's driver waveform, which must be a straight ramp."""
    voltages, times, slews = kit_library.driver_voltages, kit_library.driver_times, kit_library.driver_slews
    assert voltages[0] == 0.0 and voltages[-1] == 1.0
    assert np.allclose(times, times[:, -1:] * voltages[None, :], rtol=0, atol=1e-6 * times.max())
    factors = times[:, -1] / slews
    assert np.ptp(factors) <= 1e-4 * factors.mean()
    return float(factors.mean())


def _deck(netlist, ports, kit_library, factor, slew, load, input_rises):
    """One input edge of A from the operating point of its level, Y loaded, the kit's thresholds measured."""
    corner = kit_library.corner
    vdd = corner.vdd
    input_edge = "rise" if input_rises else "fall"
    output_edge = "fall" if input_rises else "rise"
    start, finish = (0.0, vdd) if input_rises else (vdd, 0.0)
    delay_at = kit_library.threshold(f"input_threshold_pct_{input_edge}") / 100 * vdd
    output_at = kit_library.threshold(f"output_threshold_pct_{output_edge}") / 100 * vdd
    low = kit_library.threshold(f"slew_lower_threshold_pct_{output_edge}") / 100 * vdd
    high = kit_library.threshold(f"slew_upper_threshold_pct_{output_edge}") / 100 * vdd
    ramp = factor * slew
    begin = 100e-12
    stop = begin + ramp + 2e-9 + 1e5 * load
    lines = [
        f"* {CELL} A {input_edge} to Y {output_edge}, slew {slew:.6g} s, load {load:.6g} F, written by the test",
        kit.model_header(corner.name),
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        f".temp {corner.temp:g}",
        f"vpwr VPWR 0 {vdd:g}",
        f"vpb VPB 0 {vdd:g}",
        "vgnd VGND 0 0",
        "vnb VNB 0 0",
        f"vin A 0 pwl(0 {start:g} {begin:.6g} {start:g} {begin + ramp:.6g} {finish:g})",
        f"xdut {' '.join(ports)} {CELL}",
        f"cy Y 0 {load:.6g}",
        f".tran 2p {stop:.6g}",
        f".meas tran tin when v(A)={delay_at:.6g} {input_edge}=1",
        f".meas tran tout when v(Y)={output_at:.6g} {output_edge}=1",
        f".meas tran tlow when v(Y)={low:.6g} {output_edge}=1",
        f".meas tran thigh when v(Y)={high:.6g} {output_edge}=1",
        f".meas tran vend find v(Y) at={stop - 1e-12:.6g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _run(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / "edge.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    missing = [name for name in MEASURES if name not in found]
    assert result.returncode == 0 and not missing, (
        f"{folder.name}: ngspice exited with {result.returncode}, no {', '.join(missing) or 'measure missing'} "
        f"({result.stdout[-400:]}{result.stderr[-400:]})"
    )
    return {name: float(found[name]) for name in MEASURES}


def _own_point(netlist, ports, kit_library, factor, slew, load, folder):
    """Delay and transition tables (ns) of one point from the test's own decks, one per input edge."""
    vdd = kit_library.corner.vdd
    derate = kit_library.threshold("slew_derate_from_library")
    figures = {}

    # Y falls on the rise of A, because inv_1 is negative_unate
    for input_rises, name in ((True, "fall"), (False, "rise")):
        deck = _deck(netlist, ports, kit_library, factor, slew, load, input_rises)
        found = _run(deck, folder / f"a_{'rise' if input_rises else 'fall'}")
        final = 0.0 if input_rises else vdd
        assert abs(found["vend"] - final) <= SETTLED * vdd, f"{folder.name}: Y ends at {found['vend']:.4g} V"
        span = found["tlow"] - found["thigh"] if input_rises else found["thigh"] - found["tlow"]
        assert span > 0, f"{folder.name}: Y {name} slew of {span:.3g} s"
        figures[f"cell_{name}"] = (found["tout"] - found["tin"]) * 1e9
        figures[f"{name}_transition"] = span / derate * 1e9
    return figures


def _share(interpolated, simulated):
    return abs(interpolated - simulated) / max(0.05 * simulated, 0.002)


def test_centre_agrees_with_a_deck_of_its_own(tmp_path):
    print(f"{CELL} at {CORNER}: snorc's centre of the last slew and fifth load interval against the test's own decks")
    netlist = magic.extract_cell(CELL, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    kit_library = kit.read_kit_liberty(CORNER, [CELL])
    plan = library.plan_cell(CELL, kit_library)
    state = plan.states[("A", "Y")][0]
    assert state.sense == "negative_unate"
    slews, loads = plan.slews[5:7], plan.loads["Y"][4:6]
    slew, load = refine.midpoints(slews)[0], refine.midpoints(loads)[0]
    print(f"  centre {slew:.6g} ns, {load:.6g} pF of the cell {slews} ns x {loads} pF")

    # sweep the centre and its four grid points with snorc's deck
    conditions = runs.conditions_of(plan, "Y", kit.corner(CORNER), kit_library, netlist, "combined")
    grid = [(refine.point_key(s, l), s, l) for s in slews for l in loads]
    points = [(refine.point_key(slew, load), slew, load)] + grid
    results = measure.sweep(CELL, state, conditions, tmp_path / "snorc", [(key, s * 1e-9, l * 1e-12) for key, s, l in points])
    snorc_centre = library.tables_of_state(state, results, [slew], [load])
    snorc_grid = library.tables_of_state(state, results, slews, loads)
    print(f"  snorc swept {len(results)} points")

    # run the same points with the test's decks
    factor = _ramp_factor(kit_library)
    own = {}
    for key, s, l in points:
        own[key] = _own_point(netlist, plan.ports, kit_library, factor, s * 1e-9, l * 1e-12, tmp_path / "own" / key)
        print(f"  own decks at {key} done")

    # compare every point
    for key, s, l in points:
        for name in TABLES:
            snorc_value = getattr(library.tables_of_state(state, results, [s], [l]), name)[0, 0]
            error = snorc_value / own[key][name] - 1
            print(f"  {key} {name}: snorc {snorc_value * 1e3:.3f} ps, own {own[key][name] * 1e3:.3f} ps ({error:+.3%})")
            assert abs(error) <= BOUND, f"{key} {name}"

    # compare the centre's share of the bound
    centre_key = points[0][0]
    for name in TABLES:
        table = getattr(snorc_grid, name)
        interpolated = refine.bilinear(table, slews, loads, slew, load)
        assert interpolated == pytest.approx(np.mean(table), rel=1e-12)
        simulated = getattr(snorc_centre, name)[0, 0]
        snorc_share = refine.share(interpolated, simulated)
        own_interpolated = np.mean([own[key][name] for key, _, _ in grid])
        own_share = _share(own_interpolated, own[centre_key][name])
        print(f"  {name}: bilinear {interpolated * 1e3:.3f} ps, simulated {simulated * 1e3:.3f} ps, "
              f"share {snorc_share:.3f} (own decks {own_share:.3f})")
        assert abs(own_share - snorc_share) <= SHARE_BOUND, name
