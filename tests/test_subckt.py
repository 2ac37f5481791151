# Written models against their nets in ngspice

import math

import numpy as np
import pytest
import scipy.linalg
from scipy.optimize import brentq

from snorc.net.netlist import NetError
from snorc.ngspice import NgspiceError
from snorc.reduce import playback
from snorc.reduce.playback import START_TIME, PlaybackError, dc_gains, play_back, victim_peak
from snorc.reduce.statespace import ReduceError, StateSpace
from snorc.reduce.subckt import scaled, write_subckt

SWING = 1.8
TAU = 50e-12
SEGMENT = "* one segment, 5k and 10 fF\nr1 in far 5k\nc1 far 0 10f\n"
VICTIM = "* line a held by 2k, victim v coupled by 5 fF and held by 4k\nr1 in a 2k\nc1 a 0 20f\ncc a v 5f\nrv v gnd 4k\ncv v 0 8f\n"
DIVIDER = "* divider at x without capacitance, so x follows the port\nr1 in x 1k\nr2 x 0 1k\nr3 x b 2k\nc1 b 0 10f\n"
LADDER = "* two segments with a leak to ground\nr1 in a 5k\nc1 a 0 10f\nr2 a b 3k\nc2 b 0 6f\nrg b 0 10k\n.end\n"


def segment_model():
    return StateSpace([[-1 / TAU]], [1 / TAU], [1.0], [0.0])


def two_state_model():
    A = np.array([[-3e10, 1e10], [2e9, -1e10]])
    B = np.array([5e10, 1e9])
    C = np.array([[1.0, 0.5], [0.3, 2.0]])
    D = np.array([0.2, -0.1])
    return StateSpace(A, B, C, D)


def from_mna(capacitance, conductance, port_conductance):
    """x' = A x + B u for C x' + G x = g u, observed at every node."""
    A = -np.linalg.solve(capacitance, conductance)
    B = np.linalg.solve(capacitance, port_conductance)
    n = len(port_conductance)
    return StateSpace(A, B, np.eye(n), np.zeros(n))


def segment_ramp(t, ramp):
    """Closed form of the one-segment net for a ramp of SWING volts lasting ramp, from its start."""
    rising = SWING / ramp * (t - TAU * -math.expm1(-t / TAU))
    settling = SWING - SWING * TAU / ramp * (math.exp(-(t - ramp) / TAU) - math.exp(-t / TAU))
    return rising if t <= ramp else settling


def write_net(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def write_model(tmp_path, model, name, port, sinks, swing=SWING):
    header = ["generator test_subckt", "method hand", f"order {model.order}"]
    return write_subckt(tmp_path / f"{name}-model.sp", scaled(model, swing), name, port, sinks, header)


def step_states(model, swing, t):
    """States for a step of swing volts from the matrix exponential, as a check on the modal route."""
    gain = np.linalg.solve(model.A, model.B[:, 0])
    return np.array([swing * (scipy.linalg.expm(model.A * value) @ gain - gain) for value in t])


# Scaling

def test_scaling_keeps_transfer_and_brings_states_to_1v():
    model = two_state_model()
    result = scaled(model, SWING)
    s = np.array([0.0, 1e9, 3e10j, 2e10 + 5e10j, 1e11, 1e12j])
    before, after = model.transfer(s), result.transfer(s)
    error = np.max(np.abs(after - before) / np.abs(before))
    print(f"two states: worst G(s) change {error:.2e} over {s.size} frequencies")
    assert error <= 1e-12

    slowest = 1 / np.min(-np.linalg.eigvals(model.A).real)
    t = np.linspace(0, 20 * slowest, 20001)
    raw = np.max(np.abs(step_states(model, SWING, t)), axis=0)
    peaks = np.max(np.abs(step_states(result, SWING, t)), axis=0)
    print(f"state peaks before {raw[0]:.4g} V and {raw[1]:.4g} V, after {peaks[0]:.5f} V and {peaks[1]:.5f} V")
    assert raw[0] / raw[1] > 3 or raw[1] / raw[0] > 3
    assert np.all(np.abs(peaks - 1) < 0.01)


def test_unexcited_state_is_refused():
    print("a state with no input and no coupling has no peak to scale by; 1e-11 of the largest peak is kept")
    A = np.diag([-1e10, -2e10])
    kept = scaled(StateSpace(A, [1e10, 0.2], [[1.0, 1.0]], [0.0]), SWING)
    assert np.all(np.isfinite(kept.A))
    with pytest.raises(ReduceError, match="state 2 of 2 has no step response"):
        scaled(StateSpace(A, [1e10, 2e-3], [[1.0, 1.0]], [0.0]), SWING)
    with pytest.raises(ReduceError, match="state 2 of 2 has no step response"):
        scaled(StateSpace(A, [1e10, 0.0], [[1.0, 0.0]], [0.0]), SWING)


def test_written_lines(tmp_path):
    path = write_model(tmp_path, two_state_model(), "pair", "in", ["far", "near"])
    text = path.read_text()
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* snorc reduced model pair"
    assert "draws no current" in text
    assert ".subckt pair in far near" in lines
    assert sum(line.startswith("g_") for line in lines) == 6
    assert "+ -0.1*v(in)" in lines
    assert "+ 0.2*v(in)" not in lines and "+ +0.2*v(in)" in lines


# One segment

def test_segment_matches_closed_form(tmp_path):
    net = write_net(tmp_path, "segment.sp", SEGMENT)
    model = write_model(tmp_path, segment_model(), "segment", "in", ["far"])
    slews = [20e-12, 80e-12]
    results = play_back(net, "in", ["far"], [False], {"far": SWING}, model, "segment", slews, {}, "0", SWING,
                        1.2e-9, 0.1e-12, tmp_path / "run")
    assert [item.point for item in results] == ["0_0", "0_1"]
    for item, slew in zip(results, slews):
        ramp = slew / 0.8
        crossing = lambda share: brentq(lambda t: segment_ramp(t, ramp) - share * SWING, 0, 1e-9, xtol=1e-18)
        delay, transition = crossing(0.5) - ramp / 2, crossing(0.9) - crossing(0.1)
        print(f"slew {slew:.3g}: ln(2) tau {math.log(2) * TAU:.4g}, hand delay {delay:.5g} slew {transition:.5g}, "
              f"full {item.full[0]:.5g} {item.full[1]:.5g}, model {item.model[0]:.5g} {item.model[1]:.5g}")
        assert item.full[0] == pytest.approx(delay, rel=0.01)
        assert item.full[1] == pytest.approx(transition, rel=0.01)
        assert abs(item.model[0] - item.full[0]) < 0.1e-12
        assert abs(item.model[1] - item.full[1]) < 0.1e-12


def test_settling_limit(tmp_path):
    print("the sink must be within 0.1% of swing of its final value at stop")
    net = write_net(tmp_path, "segment.sp", SEGMENT)
    model = write_model(tmp_path, segment_model(), "segment", "in", ["far"])
    ramp = 20e-12 / 0.8
    for share, passes in ((0.0008, True), (0.0012, False)):
        stop = START_TIME + brentq(lambda t: SWING - segment_ramp(t, ramp) - share * SWING, ramp, 1e-9, xtol=1e-18)
        arguments = (net, "in", ["far"], [False], {"far": SWING}, model, "segment", [20e-12], {}, "0", SWING,
                     stop, 0.1e-12, tmp_path / f"run-{share}")
        print(f"stop {stop:.4g} s leaves {share:.2%} of swing")
        if passes:
            play_back(*arguments)
        else:
            with pytest.raises(PlaybackError, match="point 0_0 sink far: the full net is at"):
                play_back(*arguments)


def test_feedthrough(tmp_path):
    print("x = 0.4 u + 0.2 b, so the model has a direct term and two sinks of unequal state gain")
    net = write_net(tmp_path, "divider.sp", DIVIDER)
    system = StateSpace([[-0.8 / 20e-12]], [0.4 / 20e-12], [[0.2], [1.0]], [0.4, 0.0])
    model = write_model(tmp_path, system, "divider", "in", ["x", "b"])
    finals = {"x": SWING / 2, "b": SWING / 2}
    results = play_back(net, "in", ["x", "b"], [False, False], finals, model, "divider", [20e-12, 60e-12], {}, "2",
                        SWING, 0.6e-9, 0.1e-12, tmp_path / "run")
    for item in results:
        print(f"{item.point} {item.sink}: full {item.full[0]:.5g} {item.full[1]:.5g}, model {item.model[0]:.5g} {item.model[1]:.5g}")
        assert abs(item.model[0] - item.full[0]) < 0.1e-12
        assert abs(item.model[1] - item.full[1]) < 0.1e-12
    assert results[0].full[0] < results[1].full[0]


# Victim

def victim_system():
    capacitance = np.array([[25e-15, -5e-15], [-5e-15, 13e-15]])
    conductance = np.diag([1 / 2e3, 1 / 4e3])
    return from_mna(capacitance, conductance, np.array([1 / 2e3, 0.0]))


def test_victim_peak(tmp_path):
    net = write_net(tmp_path, "victim.sp", VICTIM)
    for swing in (SWING, -SWING):
        model = write_model(tmp_path, victim_system(), "victim", "in", ["a", "v"], swing)
        results = play_back(net, "in", ["a", "v"], [False, True], {"a": swing, "v": 0.0}, model, "victim",
                            [30e-12], {}, "0", swing, 1.5e-9, 0.1e-12, tmp_path / f"run{swing:+g}")
        driven, victim = results
        print(f"swing {swing:+g}: a delay {driven.full[0]:.5g} / {driven.model[0]:.5g}, "
              f"v peak {victim.full[0]:.6g} V at {victim.full[1]:.5g} s, model {victim.model[0]:.6g} V at {victim.model[1]:.5g} s")
        assert victim.victim and not driven.victim
        assert math.copysign(1, victim.full[0]) == math.copysign(1, swing)
        assert abs(victim.model[0] - victim.full[0]) < 1e-3
        assert abs(victim.model[1] - victim.full[1]) < 1e-12


def test_victim_sense():
    print("the extreme of larger magnitude is taken, whichever comes first")
    assert victim_peak(0.5, 1e-10, -0.3, 2e-10) == (0.5, 1e-10, 1.0)
    assert victim_peak(0.3, 1e-10, -0.5, 2e-10) == (-0.5, 2e-10, -1.0)


def test_loads_are_added(tmp_path):
    print("a load of 10 fF on far doubles tau of the net only; the model has no load built in")
    net = write_net(tmp_path, "segment.sp", SEGMENT)
    model = write_model(tmp_path, segment_model(), "segment", "in", ["far"])
    (result,) = play_back(net, "in", ["far"], [False], {"far": SWING}, model, "segment", [20e-12], {"far": 10e-15},
                          "1", SWING, 2e-9, 0.1e-12, tmp_path / "run")
    print(f"full {result.full[0]:.4g} s, model {result.model[0]:.4g} s")
    assert result.point == "1_0"
    assert result.full[0] > 1.8 * result.model[0]
    with pytest.raises(NetError, match="load on nowhere"):
        play_back(net, "in", ["far"], [False], {"far": SWING}, model, "segment", [20e-12], {"nowhere": 1e-15},
                  "1", SWING, 2e-9, 0.1e-12, tmp_path / "run")


# DC gains

def test_dc_gains(tmp_path):
    net = write_net(tmp_path, "ladder.sp", LADDER)
    conductance = np.array([[1 / 5e3 + 1 / 3e3, -1 / 3e3], [-1 / 3e3, 1 / 3e3 + 1 / 10e3]])
    system = from_mna(np.diag([10e-15, 6e-15]), conductance, np.array([1 / 5e3, 0.0]))
    model = write_model(tmp_path, system, "ladder", "in", ["a", "b"])
    full, written = dc_gains(net, "in", ["a", "b"], model, "ladder", tmp_path / "run")
    hand = np.array([13 / 18, 10 / 18])
    print(f"hand {hand}, full {full}, model {written}")
    assert np.all(np.abs(full - hand) <= 1e-9 * hand)
    assert np.all(np.abs(written - full) <= 1e-9 * np.abs(full))


# Failures

def segment_arguments(tmp_path, **changes):
    arguments = dict(
        net_path=write_net(tmp_path, "segment.sp", SEGMENT), port="in", sinks=["far"], victims=[False],
        finals={"far": SWING}, model_path=write_model(tmp_path, segment_model(), "segment", "in", ["far"]),
        model_name="segment", slews=[20e-12], load_set={}, key="0", swing=SWING, stop=1e-9, step=0.1e-12,
        run_dir=tmp_path / "run",
    )
    arguments.update(changes)
    return arguments


def test_unreadable_model_fails(tmp_path):
    print("a model file that ngspice cannot read, or a model name it does not hold, fails")
    garbled = write_net(tmp_path, "garbled.sp", ".subckt segment in far\ng_1 0 s_1 s_1\n.ends segment\n")
    with pytest.raises(NgspiceError):
        play_back(**segment_arguments(tmp_path, model_path=garbled))
    with pytest.raises(NgspiceError):
        play_back(**segment_arguments(tmp_path, model_name="nosuch"))
    with pytest.raises(NgspiceError):
        dc_gains(write_net(tmp_path, "segment.sp", SEGMENT), "in", ["far"], garbled, "segment", tmp_path / "dc")


def test_bad_arguments_fail(tmp_path):
    print("a missing sink, final or flag, a driven sink that settles at 0 V and a stop inside the ramp all fail")
    with pytest.raises(NetError, match="sink nosuch is not a node"):
        play_back(**segment_arguments(tmp_path, sinks=["nosuch"], finals={"nosuch": SWING}))
    with pytest.raises(PlaybackError, match="no final voltage for sinks far"):
        play_back(**segment_arguments(tmp_path, finals={}))
    with pytest.raises(PlaybackError, match="2 victim flags for 1 sinks"):
        play_back(**segment_arguments(tmp_path, victims=[False, True]))
    with pytest.raises(PlaybackError, match="driven sink far settles at 0 V"):
        play_back(**segment_arguments(tmp_path, finals={"far": 0.0}))
    with pytest.raises(PlaybackError, match="ends before the slowest ramp"):
        play_back(**segment_arguments(tmp_path, stop=START_TIME + 20e-12 / 0.8))


def test_missed_crossing_names_the_sink(tmp_path):
    print("a stop of 45 ps ends before far reaches 50%")
    with pytest.raises(PlaybackError, match=r"point 0_0: sink far \(full, mid, hi\) missed"):
        play_back(**segment_arguments(tmp_path, stop=45e-12))


def test_crossing_missed_by_the_model_alone(tmp_path):
    print("a model with 30% of the net's DC gain never reaches 50%: its figures are None, not a failure")
    weak = StateSpace([[-1 / TAU]], [1 / TAU], [0.3], [0.0])
    model = write_model(tmp_path, weak, "weak", "in", ["far"])
    [figures] = play_back(**segment_arguments(tmp_path, model_path=model, model_name="weak"))
    print(f"  full {figures.full}, model {figures.model}")
    assert figures.full[0] is not None and figures.full[1] is not None
    assert figures.model == (None, None)
