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
    return inputpower.input_power("hold_resistor", "A", list(sides), ["X"], setup, run_dir, leak, ["A"]), setup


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
    rise, fall = inputpower.input_power("hold_cap", "A", [()], ["X", "Y"], setup, run_dir, {"A": 0.0, "!A": 0.0}, ["A"])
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


# states that do not hold
def test_switching_output_fails_in_one_line(run_dir):
    print("X follows A, so toggling A moves X: one line names the cell, pin, state and output, with no second run")
    setup = conditions("cap_pin.spice", SLEWS, [1e-15])
    with pytest.raises(measure.MeasureError) as error:
        inputpower.input_power("cap_pin", "A", [()], ["X"], setup, run_dir, {"A": 0.0, "!A": 0.0}, ["A"])
    message = str(error.value)
    print(f"  {message}")
    assert "\n" not in message
    assert re.match(r"cap_pin A with no side input: output X does not hold", message)
    assert not list(run_dir.rglob("*-again.sp"))


@pytest.mark.parametrize("shift", [-1, 1])
def test_hold_limit(shift):
    print(f"an output {'under' if shift < 0 else 'over'} its start by just past {measure.SETTLED_SHARE:.1%} of vdd fails, just inside passes")
    vdd = TT.vdd
    limit = measure.SETTLED_SHARE * vdd
    record = {"vstart1_0": vdd, "vend1_0": vdd, "vstart2_0": vdd, "vend2_0": vdd}
    record["vend2_0"] = vdd + shift * 0.99 * limit
    inputpower.check_hold(record, ["X"], vdd, "cell")
    record["vend2_0"] = vdd + shift * 1.01 * limit
    with pytest.raises(measure.MeasureError, match="input's fall"):
        inputpower.check_hold(record, ["X"], vdd, "cell")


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
    rise, fall = inputpower.input_power(cell, "A0", sides, ["Y"], setup, tmp_path / "run", leak, plan.inputs)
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
