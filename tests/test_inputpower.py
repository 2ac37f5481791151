# Internal power of input pins against hand calculations

import re

import numpy as np
import pytest

from snorc import kit, ngspice
from snorc.char import inputpower, leakage, library, measure, runs
from snorc.extract import magic
from conftest import PORTS, conditions

SLEWS = [50e-12, 500e-12]
TT = kit.corner("tt")


def _resistor_power(run_dir, sides=((),), leak=None):
    setup = conditions("hold_resistor.spice", SLEWS, [2e-15])
    leak = leak if leak is not None else {"!A": TT.vdd**2 / 10e3, "A": 0.0}
    return inputpower.input_power("hold_resistor", "A", list(sides), [("X", "0")], setup, run_dir, leak, ["A"]), setup


def _patch_output(monkeypatch, edit):
    """Pass every ngspice run's printout through edit(output, call)."""
    run = ngspice.run
    calls = []

    def edited(deck, run_dir, name="deck"):
        calls.append(name)
        return edit(run(deck, run_dir, name), len(calls))

    monkeypatch.setattr(ngspice, "run", edited)
    return calls


# plain elements
def test_plain_capacitor_draws_nothing_from_the_supplies(run_dir):
    print("10 fF from A to VGND, X held high and Y held low: the pin's charge comes from the input source")
    setup = conditions("hold_cap.spice", SLEWS, [5e-15])
    setup.ports = PORTS + ["Y"]
    rise, fall = inputpower.input_power("hold_cap", "A", [()], [("X", "1"), ("Y", "0")], setup, run_dir, {"A": 0.0, "!A": 0.0}, ["A"])
    limit = 1e-3 * 10e-15 * TT.vdd**2 * 1e12
    for index, slew in enumerate(SLEWS):
        print(f"  slew {slew * 1e12:.0f} ps: rise {rise[index] * 1e3:.3g} fJ, fall {fall[index] * 1e3:.3g} fJ, limit {limit * 1e3:.4f} fJ")
    assert np.all(np.abs(rise) < limit) and np.all(np.abs(fall) < limit)


def test_resistor_to_vpwr_matches_the_hand_figure(run_dir):
    # VPWR gives V (V - vin(t)) / R while the input moves. The rise leads to A=1, which leaks nothing, so
    # rise = V/R * integral of (V - vin) over the ramp = V^2 ramp / (2 R). The fall leads to A=0, which leaks V^2/R,
    # and V^2/R (span - ramp/2) less V^2/R span leaves fall = -V^2 ramp / (2 R), whatever the window.
    print("10 kohm from A to VPWR: rise +V^2 ramp/2R, fall -V^2 ramp/2R")
    (rise, fall), setup = _resistor_power(run_dir)
    for index, slew in enumerate(SLEWS):
        ramp = setup.ramp_factor * slew
        hand = TT.vdd**2 * ramp / (2 * 10e3) * 1e12
        print(f"  slew {slew * 1e12:.0f} ps: rise {rise[index] * 1e3:.4f} fJ, fall {fall[index] * 1e3:.4f} fJ, hand {hand * 1e3:.4f} fJ")
        assert rise[index] == pytest.approx(hand, rel=1e-6)
        assert fall[index] == pytest.approx(-hand, rel=1e-6)


def test_each_edge_starts_from_the_operating_point(run_dir):
    # A switch ties n1 (10 fF) to VPWR while A is low. The rise opens it and leaves n1 floating at vdd, which a second
    # edge in the same transient would inherit and so draw nothing. From the operating point with A high, n1 sits at
    # vdd Rleak / (Roff + Rleak), and the fall draws Cn vdd (vdd - that) from VPWR.
    print("10 fF tied to VPWR while A is low and floating while A is high: the fall charges it from its DC level")
    setup = conditions("hold_floating.spice", SLEWS, [2e-15])
    leak = {"A": 0.0, "!A": TT.vdd**2 / 1e12}
    rise, fall = inputpower.input_power("hold_floating", "A", [()], [("X", "0")], setup, run_dir, leak, ["A"])
    floor = TT.vdd * 1e12 / (1e15 + 1e12)
    hand = 10e-15 * TT.vdd * (TT.vdd - floor) * 1e12
    for index, slew in enumerate(SLEWS):
        print(f"  slew {slew * 1e12:.0f} ps: rise {rise[index] * 1e3:.4g} fJ, fall {fall[index] * 1e3:.5g} fJ, hand {hand * 1e3:.5g} fJ")
    assert fall == pytest.approx([hand, hand], rel=1e-3)
    assert np.all(np.abs(rise) < 1e-3 * hand)


# states that do not hold
def test_switching_output_fails_in_one_line(run_dir):
    print("X follows A where its function holds it low: one line names the cell, pin, state and output, with no second run")
    setup = conditions("cap_pin.spice", SLEWS, [1e-15])
    with pytest.raises(measure.MeasureError) as error:
        inputpower.input_power("cap_pin", "A", [()], [("X", "0")], setup, run_dir, {"A": 0.0, "!A": 0.0}, ["A"])
    message = str(error.value)
    print(f"  {message}")
    assert "\n" not in message
    assert re.match(r"cap_pin A with no side input: output X does not hold, 1.8 V before the input's fall where its function gives 0 V$", message)
    assert not list(run_dir.rglob("*-again.sp"))


def test_output_still_away_from_its_rail_after_the_last_window_fails(run_dir):
    print("A kicks X by 10% of vdd through 2.2 fF and X recovers in 22 us: three runs, then one line")
    setup = conditions("hold_stuck_dip.spice", SLEWS, [2e-15])
    with pytest.raises(measure.MeasureError) as error:
        inputpower.input_power("hold_stuck_dip", "A", [()], [("X", "1")], setup, run_dir, {"A": 0.0, "!A": 0.0}, ["A"])
    message = str(error.value)
    runs_made = sorted(path.name for path in run_dir.rglob("*.sp"))
    print(f"  runs {runs_made}")
    print(f"  {message}")
    assert "\n" not in message
    assert runs_made == ["A-hold-again.sp", "A-hold-again4.sp", "A-hold.sp"]
    match = re.match(r"hold_stuck_dip A with no side input: output X does not hold, 1.8 V before the input's rise and (\S+) V after it$", message)
    assert match and float(match.group(1)) == pytest.approx(1.1 * TT.vdd, abs=0.01 * TT.vdd)


def _record(vdd, levels=(1,)):
    record = {"epwr1": 0.0, "epb1": 0.0, "epwr2": 0.0, "epb2": 0.0}
    for index, level in enumerate(levels):
        for name in ("vstart1", "vend1", "vstart2", "vend2"):
            record[f"{name}_{index}"] = level * vdd
    return record


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("shift", [-1, 1])
@pytest.mark.parametrize("reading", ["vstart1_0", "vend1_0", "vstart2_0", "vend2_0"])
def test_hold_limit(reading, shift, level):
    print(f"{reading} of an output held at {level} moved by {shift:+d} x just past {measure.SETTLED_SHARE:.1%} of vdd fails, just inside passes")
    vdd = TT.vdd
    limit = measure.SETTLED_SHARE * vdd
    record = _record(vdd, (level,))
    record[reading] = level * vdd + shift * 0.99 * limit
    inputpower.check_hold(record, ["X"], [level], vdd, "cell")
    record[reading] = level * vdd + shift * 1.01 * limit
    direction = "rise" if reading.endswith("1_0") else "fall"
    with pytest.raises(measure.MeasureError, match=f"cell: output X does not hold, .* input's {direction}"):
        inputpower.check_hold(record, ["X"], [level], vdd, "cell")
    assert inputpower.settled(record, ["X"], [level], vdd) == reading.startswith("vstart")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_hold_limit_names_the_output_off_its_rail(order):
    print(f"two outputs held at {order}, only the second ends off its rail: the message names it")
    vdd = TT.vdd
    record = _record(vdd, order)
    record["vend2_1"] = order[1] * vdd + (0.1 if order[1] == 0 else -0.1)
    with pytest.raises(measure.MeasureError, match="output Y does not hold"):
        inputpower.check_hold(record, ["X", "Y"], list(order), vdd, "cell")
    assert not inputpower.settled(record, ["X", "Y"], list(order), vdd)


def test_function_that_follows_the_pin_fails(run_dir):
    setup = conditions("hold_resistor.spice", SLEWS, [2e-15])
    with pytest.raises(measure.MeasureError, match=r"^hold_resistor A: output X = !A follows A when no side input$"):
        inputpower.input_power("hold_resistor", "A", [()], [("X", "!A")], setup, run_dir, {"A": 0.0, "!A": 0.0}, ["A"])


def test_garbled_function_fails(run_dir):
    setup = conditions("hold_resistor.spice", SLEWS, [2e-15])
    with pytest.raises(measure.MeasureError, match="^hold_resistor A: output X: function 'A &': "):
        inputpower.input_power("hold_resistor", "A", [()], [("X", "A &")], setup, run_dir, {"A": 0.0, "!A": 0.0}, ["A"])


def test_empty_side_list_fails(run_dir):
    with pytest.raises(measure.MeasureError, match="no side state"):
        _resistor_power(run_dir, sides=())


def test_side_state_without_every_input_fails(run_dir):
    with pytest.raises(measure.MeasureError, match="does not set each"):
        _resistor_power(run_dir, sides=((("B", 1),),))


def test_missing_leakage_state_fails(run_dir):
    with pytest.raises(measure.MeasureError, match="no leakage for state !A"):
        _resistor_power(run_dir, leak={"A": 0.0})


# records
def test_missing_record_fails(run_dir, monkeypatch):
    print("the record of the second slew is dropped from the printout")
    _patch_output(monkeypatch, lambda output, call: re.sub(r"^REC 1 .*$", "", output, flags=re.M))
    with pytest.raises(ngspice.NgspiceError, match="no record for points 1"):
        _resistor_power(run_dir)


def test_garbled_record_fails(run_dir, monkeypatch):
    _patch_output(monkeypatch, lambda output, call: re.sub(r"(REC 0 .*epwr1=)\S+", r"\g<1>1.2.3", output))
    with pytest.raises(ngspice.NgspiceError, match="garbled value epwr1"):
        _resistor_power(run_dir)


def test_missed_measure_is_run_again(run_dir, monkeypatch):
    print("a measure missed in the first run is taken from the second, with twice the window")
    calls = _patch_output(monkeypatch, lambda output, call: re.sub(r"(REC 1 .*epb2=)\S+", r"\1", output) if call == 1 else output)
    (rise, fall), setup = _resistor_power(run_dir)
    print(f"  runs {calls}")
    assert calls == ["A-hold", "A-hold-again"]
    hand = TT.vdd**2 * setup.ramp_factor * SLEWS[1] / (2 * 10e3) * 1e12
    assert rise[1] == pytest.approx(hand, rel=1e-6)

def test_dip_still_recovering_is_run_again(run_dir):
    # Each edge of A moves X by vdd Cc / Ctot, and R Ctot = 0.24 ns. At 50 ps X is still 9 mV off after the first
    # window (0.2% of vdd is 3.6 mV), at 500 ps the slower ramp leaves it settled. The charge that returns to VPWR
    # is Cc dVA less Ctot times what X has still to recover.
    print("X kicked by A through 2 fF and held by 11 kohm: the 50 ps point runs again with twice the window")
    setup = conditions("hold_slow_dip.spice", SLEWS, [2e-15])
    results = inputpower.hold_sweep("hold_slow_dip", "A", (), [("X", "1")], setup, run_dir)
    runs_made = sorted(path.name for path in run_dir.rglob("*.sp"))
    print(f"  runs {runs_made}")
    assert runs_made == ["A-hold-again.sp", "A-hold.sp"]
    vdd, total = TT.vdd, 2e-15 + 18e-15 + 2e-15
    for slew, (record, span, stretch), expected in zip(SLEWS, results, (2.0, 1.0)):
        charges = [record[f"epwr{edge}"] for edge in (1, 2)]
        hands = [sign * 2e-15 * vdd - total * (record[f"vend{edge}_0"] - vdd) for edge, sign in ((1, 1), (2, -1))]
        print(f"  slew {slew * 1e12:.0f} ps: stretch {stretch:g}, span {span * 1e9:.3f} ns, X ends at"
              f" {record['vend1_0']:.5f} and {record['vend2_0']:.5f} V, charge to VPWR {charges[0] * 1e15:.5f} and"
              f" {charges[1] * 1e15:.5f} fC, hand {hands[0] * 1e15:.5f} and {hands[1] * 1e15:.5f} fC")
        assert stretch == expected
        assert charges == pytest.approx(hands, rel=1e-3)
    first = ngspice.parse_records((run_dir / "A-hold.out").read_text())["0"]
    print(f"  first window of the 50 ps point: X ends at {first['vend1_0']:.5f} V")
    assert abs(first["vend1_0"] - vdd) > measure.SETTLED_SHARE * vdd



def test_missed_measure_in_every_window_fails(run_dir, monkeypatch):
    _patch_output(monkeypatch, lambda output, call: re.sub(r"(REC 1 .*epb2=)\S+", r"\1", output))
    with pytest.raises(measure.MeasureError, match="no full record at points 1 with 4 times the window"):
        _resistor_power(run_dir)


# mux2i_4 against the kit
def test_mux2i_4_a0_with_s_high(tmp_path):
    cell = "sky130_fd_sc_hd__mux2i_4"
    print(f"{cell} at tt, A0 toggling with S=1 and A1 at either level, beside the kit's A0 internal power")
    netlist = magic.extract_cell(cell, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    kit_library = kit.read_kit_liberty("tt", [cell])
    plan = library.plan_cell(cell, kit_library)
    setup = runs.conditions_of(plan, "Y", TT, kit_library, netlist, "combined")

    power = kit_library.cells[cell].get_group("pin", "A0").get_groups("internal_power")
    assert len(power) == 1
    kit_tables = {}
    for name in ("rise_power", "fall_power"):
        table = power[0].get_groups(name)[0]
        kit_tables[name] = np.asarray(table.get_array("values")).ravel()
        slews = np.asarray(table.get_array("index_1")).ravel()
    assert slews == pytest.approx(plan.slews)

    leak = leakage.leakage(cell, plan.inputs, plan.ports, netlist, TT, tmp_path / "leakage")
    sides = [(("A1", 0), ("S", 1)), (("A1", 1), ("S", 1))]
    assert plan.holds["A0"] == sides
    rise, fall = inputpower.input_power(cell, "A0", sides, plan.outputs, setup, tmp_path / "run", leak, plan.inputs)
    output, loads = "Y", plan.loads["Y"]

    print(f"  load {loads[0]:.4g} pF on {output}")
    print("  slew (ns)   rise snorc   rise kit   fall snorc   fall kit   (pJ)")
    for index, slew in enumerate(slews):
        print(
            f"  {slew:9.4f}   {rise[index]:10.5f}   {kit_tables['rise_power'][index]:8.5f}"
            f"   {fall[index]:10.5f}   {kit_tables['fall_power'][index]:8.5f}"
        )
    assert np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))
    assert np.all(rise < 0) and np.all(fall > 0), "signs differ from the kit's"


def test_o311ai_2_b1_with_a_slow_recovery(tmp_path):
    cell = "sky130_fd_sc_hd__o311ai_2"
    side = (("A1", 0), ("A2", 0), ("A3", 0), ("C1", 1))
    print(f"{cell} at tt, B1 toggling with {inputpower.side_text(side)}: Y is kicked below its rail and recovers through three pull-ups")
    netlist = magic.extract_cell(cell, out_dir=tmp_path / "extracted", work_dir=tmp_path / "work")
    kit_library = kit.read_kit_liberty("tt", [cell])
    plan = library.plan_cell(cell, kit_library)
    setup = runs.conditions_of(plan, "Y", TT, kit_library, netlist, "combined")
    assert side in plan.holds["B1"]

    leak = leakage.leakage(cell, plan.inputs, plan.ports, netlist, TT, tmp_path / "leakage")
    rise, fall = inputpower.input_power(cell, "B1", [side], plan.outputs, setup, tmp_path / "run", leak, plan.inputs)
    folder = tmp_path / "run" / inputpower.side_label("B1", side)
    runs_made = sorted(path.name for path in folder.glob("*.sp"))
    print(f"  runs {runs_made}")
    assert runs_made == ["B1-hold-0001-again.sp", "B1-hold-0001.sp"]

    first = ngspice.parse_records((folder / "B1-hold-0001.out").read_text())
    again = ngspice.parse_records((folder / "B1-hold-0001-again.out").read_text())
    print("  slew (ns)   Y after rise, first and second window (V)   rise (pJ)   fall (pJ)")
    for index, slew in enumerate(plan.slews):
        key = str(index)
        second = f"{again[key]['vend1_0']:.5f}" if key in again else "-"
        print(f"  {slew:9.4f}   {first[key]['vend1_0']:.5f}   {second:>7}   {rise[index]:9.6f}   {fall[index]:9.6f}")
    assert again and all(abs(first[key]["vend1_0"] - TT.vdd) > measure.SETTLED_SHARE * TT.vdd for key in again)
    assert np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))
    assert np.all(rise < 0) and np.all(fall > 0)
