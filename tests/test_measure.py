# Measurements against hand calculations

import math

import numpy as np
import pytest

from snorc import kit
from snorc.char import leakage, library, measure, runs
from snorc.char.refine import point_key
from conftest import CASES, PORTS, conditions, follower_state


def test_rc_step_delay_and_slew(run_dir):
    print("single RC pole driven by a near step: delay ln2 RC, 20-80 slew ln4 RC")
    loads = [1e-18, 10e-15]
    setup = conditions("rc_pole.spice", [0.1e-12], loads)
    results = measure.sweep("rc_pole", follower_state(), setup, run_dir)
    for j, load in enumerate(loads):
        tau = 10e3 * (10e-15 + load)
        point = results[point_key(0.1e-12 * 1e9, load * 1e12)]
        for edge in (0, 1):
            print(f"  load {load * 1e15:.0f} fF edge {edge}: delay {point.delay[edge] * 1e12:.2f} ps, slew {point.transition[edge] * 1e12:.2f} ps")
            assert point.delay[edge] == pytest.approx(math.log(2) * tau, rel=0.01)
            assert point.transition[edge] == pytest.approx(math.log(4) * tau, rel=0.01)


def test_slew_derate_scales_transition(run_dir):
    setup = conditions("rc_pole.spice", [0.1e-12], [1e-18])
    setup.slew_derate = 0.5
    (point,) = measure.sweep("rc_pole", follower_state(), setup, run_dir).values()
    assert point.transition[0] == pytest.approx(2 * math.log(4) * 100e-12, rel=0.01)


def test_pin_capacitance_of_plain_capacitor(run_dir):
    print("10 fF on the input: charge over swing gives 10 fF on both edges")
    state = follower_state()
    setup = conditions("cap_pin.spice", [10e-12, 100e-12], [1e-15])
    swept = {state: measure.sweep("cap_pin", state, setup, run_dir)}
    pin = library.pin_capacitance("A", [state], swept, setup.corner.vdd)
    print(f"  rise {pin.rise_capacitance * 1e3:.4f} fF, fall {pin.fall_capacitance * 1e3:.4f} fF")
    assert pin.rise_capacitance == pytest.approx(0.010, rel=0.01)
    assert pin.fall_capacitance == pytest.approx(0.010, rel=0.01)


def test_internal_energy_excludes_load(run_dir):
    print("switch to VPWR: the supply gives (10 fF + load) V^2 on the rise, internal energy is 10 fF V^2")
    state = follower_state()
    load = 5e-15
    setup = conditions("switch_pole.spice", [10e-12], [load])
    swept = {state: measure.sweep("switch_pole", state, setup, run_dir)}
    vdd = setup.corner.vdd
    (point,) = swept[state].values()
    assert point.energy[0] == pytest.approx((10e-15 + load) * vdd**2, rel=0.01)
    rise, fall = library.internal_power([state], swept, [10e-3], [load * 1e12], vdd, {"A": 0.0, "!A": 0.0}, ["A"])
    print(f"  internal rise {rise[0, 0] * 1e3:.3f} fJ, fall {fall[0, 0] * 1e3:.3f} fJ")
    assert rise[0, 0] == pytest.approx(10e-15 * vdd**2 * 1e12, rel=0.01)
    assert abs(fall[0, 0]) < 1e-3 * rise[0, 0]


def test_missed_window_is_run_again(run_dir):
    print("a 120 ps pole misses the first window and settles in the second")
    setup = conditions("slow_pole.spice", [0.1e-12], [1e-18])
    (point,) = measure.sweep("slow_pole", follower_state(), setup, run_dir).values()
    assert (run_dir / "A-X-again.sp").is_file()
    assert point.delay[0] == pytest.approx(math.log(2) * 120e-12, rel=0.01)


def test_missed_in_every_window_fails(run_dir):
    print("a 400 ps pole needs 2.5 ns to settle to 0.2%, more than four times the 0.5 ns window")
    setup = conditions("slower_pole.spice", [0.1e-12], [1e-18])
    with pytest.raises(measure.MeasureError, match="4 times the window"):
        measure.sweep("slower_pole", follower_state(), setup, run_dir)
    assert (run_dir / "A-X-again4.sp").is_file()


def test_point_that_settles_in_four_windows_is_kept(run_dir):
    print("a 200 ps pole settles to 0.2% in 1.25 ns, so it misses twice and is kept from the third run")
    setup = conditions("slowest_kept_pole.spice", [0.1e-12], [1e-18])
    (point,) = measure.sweep("slowest_kept_pole", follower_state(), setup, run_dir).values()
    assert (run_dir / "A-X-again4.sp").is_file()
    assert point.delay[0] == pytest.approx(math.log(2) * 200e-12, rel=0.01)


def test_negative_unate_state_swaps_edges(run_dir):
    print("a follower declared negative unate never crosses the way it expects, so the sweep fails")
    setup = conditions("rc_pole.spice", [0.1e-12], [1e-18])
    with pytest.raises(measure.MeasureError):
        measure.sweep("rc_pole", follower_state("negative_unate"), setup, run_dir)


def test_leakage_of_plain_resistors(run_dir):
    print("1 Gohm across the rails and 2 Gohm across the wells leak V^2/R in every state")
    corner = kit.corner("tt")
    power = leakage.leakage("leak_resistor", ["A"], PORTS, CASES / "measure" / "leak_resistor.spice", corner, run_dir)
    expected = corner.vdd**2 / 1e9 + corner.vdd**2 / 2e9
    assert sorted(power) == ["!A", "A"]
    for state, value in power.items():
        print(f"  {state}: {value * 1e9:.4f} nW")
        assert value == pytest.approx(expected, rel=0.01)


def test_leakage_into_the_supply_fails(run_dir):
    with pytest.raises(leakage.LeakageError, match="draws"):
        leakage.leakage("leak_backwards", ["A"], PORTS, CASES / "measure" / "leak_backwards.spice", kit.corner("tt"), run_dir)


class _Driver:
    def __init__(self, times):
        self.driver_slews = np.array([0.01, 0.1, 1.0])
        self.driver_voltages = np.array([0.0, 0.5, 1.0])
        self.driver_times = np.array(times, dtype=float)


def test_ramp_factor_of_the_kit_driver():
    library = kit.read_kit_liberty("tt")
    assert measure.ramp_factor(library) == pytest.approx(1 / 0.6, rel=1e-6)


def test_ramp_factor_refuses_other_waveforms():
    print("a bent waveform and a factor that moves with the slew are refused, each just past its limit")
    ramp = [[0, 0.5 * f, f] for f in (0.01 / 0.6, 0.1 / 0.6, 1.0 / 0.6)]
    assert measure.ramp_factor(_Driver(ramp)) == pytest.approx(1 / 0.6)
    bent = [row[:] for row in ramp]
    bent[2][1] += 2e-6 * bent[2][2]
    with pytest.raises(measure.MeasureError, match="not a straight ramp"):
        measure.ramp_factor(_Driver(bent))
    bent[2][1] = ramp[2][1] + 0.5e-6 * ramp[2][2]
    assert measure.ramp_factor(_Driver(bent))
    stretched = [row[:] for row in ramp]
    stretched[2] = [value * (1 + 2e-4) for value in stretched[2]]
    with pytest.raises(measure.MeasureError, match="not proportional"):
        measure.ramp_factor(_Driver(stretched))
    shifted = _Driver(ramp)
    shifted.driver_voltages = np.array([0.1, 0.5, 1.0])
    with pytest.raises(measure.MeasureError, match="span 0 to 1"):
        measure.ramp_factor(shifted)


def test_thresholds_that_differ_are_refused():
    class Library:
        def __init__(self, values):
            self.values = values

        def threshold(self, name):
            return self.values.get(name, 50.0)

    runs.check_thresholds(Library({}))
    for name in ("output_threshold_pct_fall", "slew_lower_threshold_pct_fall"):
        with pytest.raises(library.CharacteriseError):
            runs.check_thresholds(Library({name: 40.0}))
