# Balanced truncation against hand figures and second computations

import math

import numpy as np
import pytest
import scipy.linalg

from snorc.net.netlist import read_net
from snorc.reduce import balance as balance_module
from snorc.reduce.balance import balance, gramians, pivoted_cholesky, truncate
from snorc.reduce.dbtr import reciprocal, singular_perturbation, truncate_matched
from snorc.reduce.elmore import elmore
from snorc.reduce.hinf import hinf_error
from snorc.reduce.net import dc_gain_errors, reduce_at, reduce_net
from snorc.reduce.order import (
    SinkFigures, figures, gate_ratios, parse_tolerance, smallest_slope, training_set, worst,
)
from snorc.reduce.statespace import Modes, ReduceError, StateSpace, net_system
from conftest import CASES, zero_tree_text

TREE = CASES / "rc_tree_floating.spice"
BUS = CASES / "bus7.spice"


def write_net(tmp_path, text, name="hand.spice"):
    path = tmp_path / name
    path.write_text("* hand net\n" + text)
    return read_net(path)


def hankel_values(system):
    """Hankel singular values straight from scipy's Lyapunov solves, independent of balance()."""
    P = scipy.linalg.solve_continuous_lyapunov(system.A, -system.B @ system.B.T)
    Q = scipy.linalg.solve_continuous_lyapunov(system.A.T, -system.C.T @ system.C)
    values = np.sort(np.sqrt(np.abs(np.linalg.eigvals(P @ Q).real)))[::-1]
    return values


@pytest.fixture(scope="module")
def tree():
    return net_system(read_net(TREE), "in", ["out"])


@pytest.fixture(scope="module")
def bus():
    return net_system(read_net(BUS), "in1", ["far1", "far2"])


# Hand figures

def test_one_state_hankel_value(tmp_path):
    print("divider R1 = 1k, R2 = 3k with 10 fF: sigma = b c / (2 a) = R2 / (2 (R1 + R2)) = 0.375")
    net = write_net(tmp_path, "r1 in n1 1k\nr2 n1 0 3k\nc1 n1 0 10f\n")
    system = net_system(net, "in", ["n1"]).system
    a, b, c = -system.A[0, 0], system.B[0, 0], system.C[0, 0]
    by_hand = b * c / (2 * a)
    found = balance(system).hsv[0]
    print(f"  b c / (2 a) = {by_hand:.12f}, balance() = {found:.12f}")
    assert by_hand == pytest.approx(0.375, rel=1e-12)
    assert found == pytest.approx(by_hand, rel=1e-9)


def test_two_segment_elmore(tmp_path):
    print("ladder R1 = 100, C1 = 5 fF, R2 = 300, C2 = 2 fF: Elmore = R1 (C1 + C2) + R2 C2 = 1.3 ps")
    net = write_net(tmp_path, "r1 in n1 100\nc1 n1 0 5f\nr2 n1 n2 300\nc2 n2 0 2f\n")
    delays = elmore(net, "in", ["n1", "n2"])
    print(f"  n2 {delays['n2'] * 1e12:.6f} ps, n1 {delays['n1'] * 1e12:.6f} ps")
    assert delays["n2"] == pytest.approx(100 * 7e-15 + 300 * 2e-15, rel=1e-12)
    assert delays["n1"] == pytest.approx(100 * 7e-15, rel=1e-12)


def first_order(gain, tau):
    return StateSpace([[-1 / tau]], [[1 / tau]], [[gain]], [[0.0]])


def test_first_order_error_low_pass():
    print("error g2 / (1 + s tau2) on two outputs: H-infinity error sqrt(g1^2 + g2^2) at DC")
    full = StateSpace(np.diag([-1 / 10e-12, -1 / 40e-12]), [[1 / 10e-12], [1 / 40e-12]], [[0.7, 0.0], [0.0, 0.2]], [[0.0], [0.0]])
    reduced = StateSpace([[-1 / 10e-12]], [[1 / 10e-12]], [[0.7], [0.0]], [[0.0], [0.0]])
    error, omega = hinf_error(Modes.of(full), reduced)
    print(f"  measured {error:.12f} at omega {omega:.3g}, closed form 0.2")
    assert error == pytest.approx(0.2, rel=1e-9)
    assert omega == 0.0


def test_first_order_error_high_pass():
    print("error g s tau / (1 + s tau) peaks at infinite frequency with g = 0.3")
    tau = 25e-12
    full = first_order(0.3, tau)
    reduced = StateSpace([[-1 / tau]], [[1 / tau]], [[0.0]], [[0.3]])
    # full - reduced = 0.3/(1+s tau) - 0.3 = -0.3 s tau / (1 + s tau)
    error, omega = hinf_error(Modes.of(full), reduced)
    print(f"  measured {error:.12f} at omega {omega}")
    assert error == pytest.approx(0.3, rel=1e-9)
    assert math.isinf(omega)


def test_step_slope_of_one_pole(tmp_path):
    print("one pole of 50 ps: the normalised step response crosses 50% with slope 0.5 / tau")
    net = write_net(tmp_path, "r1 in n1 5k\nc1 n1 0 10f\n*> training slews 20p\n*> training load n1=0\n")
    case = training_set(net_system(net, "in", ["n1"]), "hand")
    assert smallest_slope([case]) == pytest.approx(0.5 / 50e-12, rel=1e-9)


def test_least_slope_in_both_orders(tmp_path):
    print("two driven sinks, 50 ps and 200 ps: the least slope is the slower one's whichever comes first")
    text = "r1 in n1 5k\nc1 n1 0 10f\nr2 in n2 20k\nc2 n2 0 10f\n"
    net = write_net(tmp_path, text)
    for sinks in (["n1", "n2"], ["n2", "n1"]):
        case = training_set(net_system(net, "in", sinks), "hand")
        slope = smallest_slope([case])
        print(f"  sinks {sinks}: {slope:.6g} 1/s")
        assert slope == pytest.approx(0.5 / 200e-12, rel=1e-9)


def test_ramp_figures_of_one_pole(tmp_path):
    print("one pole of 50 ps under a 0.1 ps ramp: delay ln2 tau, 10-90% slew ln9 tau")
    net = write_net(tmp_path, "r1 in n1 5k\nc1 n1 0 10f\n")
    system = net_system(net, "in", ["n1"])
    ramp = 0.1e-12 / 0.8
    [sink] = figures(system.modes(), system.sinks, system.victims, system.gains, ramp, 1.8, 1e-9)
    print(f"  delay {sink.values[0] * 1e12:.4f} ps, slew {sink.values[1] * 1e12:.4f} ps")
    assert sink.values[0] == pytest.approx(math.log(2) * 50e-12, abs=0.05e-12)
    assert sink.values[1] == pytest.approx(math.log(9) * 50e-12, abs=0.05e-12)


# Sign identity and the constant of the bound

def test_plain_truncation_offset_is_signed_tail(tree):
    print("RC tree to its one sink: G(0) - G_k(0) = 2 sum_{i>k} s_i sigma_i, DBTR offset 0")
    system = tree.system
    balancing = balance(system)
    T, Ti = balancing.transform(balancing.rank)
    signs = np.sign((T @ system.B)[:, 0] * (system.C @ Ti)[0])
    full = system.dc_gain()[0, 0]
    for k in range(1, balancing.rank):
        plain = full - truncate(system, balancing, k).dc_gain()[0, 0]
        tail = 2 * float(np.sum(signs[k:] * balancing.hsv[k:balancing.rank]))
        matched = full - truncate_matched(system, balancing, k).dc_gain()[0, 0]
        print(f"  k={k}: offset {plain:+.6e}, signed tail {tail:+.6e}, DBTR {matched:+.3e}")
        assert plain == pytest.approx(tail, abs=1e-9 * balancing.hsv[0])
        assert abs(matched) <= 1e-6 * abs(full)


def symmetric_ladder(segments=12):
    """Current-driven RC ladder read at its driven node: A = A^T and C = B^T in the coordinates of C^1/2."""
    resistance, capacitance = 200.0, 3e-15
    G = np.zeros((segments, segments))
    for i in range(segments - 1):
        G[i, i] += 1 / resistance
        G[i + 1, i + 1] += 1 / resistance
        G[i, i + 1] -= 1 / resistance
        G[i + 1, i] -= 1 / resistance
    G[-1, -1] += 1 / (4 * resistance)
    scale = 1 / math.sqrt(capacitance)
    A = -G * scale**2
    B = np.zeros((segments, 1))
    B[0, 0] = scale
    return StateSpace(A, B, B.T, [[0.0]])


def test_bound_constant_is_two_on_symmetric_net():
    print("state-space-symmetric net: plain truncation's H-infinity error exceeds 1 x tail and stays under 2 x tail")
    system = symmetric_ladder()
    balancing = balance(system)
    full = Modes.of(system)
    for k in range(1, 5):
        error, omega = hinf_error(full, truncate(system, balancing, k))
        tail = balancing.tail(k)
        print(f"  k={k}: error {error:.6e} at omega {omega:.3g}, tail {tail:.6e}, ratio {error / tail:.9f}")
        assert error > 1.5 * tail
        assert error <= 2 * tail * (1 + 1e-9)
        assert error == pytest.approx(2 * tail, rel=1e-6)


@pytest.mark.parametrize("case", ["tree", "bus"])
def test_error_under_bound(case, request):
    print("measured H-infinity error of both methods under 2 x the tail of Hankel values solved independently")
    system = request.getfixturevalue(case).system
    values = hankel_values(system)
    balancing = balance(system)
    full = Modes.of(system) if system.order < 20 else request.getfixturevalue(case).modes()
    for k in range(1, 6):
        bound = 2 * float(values[k:balancing.rank].sum())
        for method, reduce in (("btr", truncate), ("dbtr", truncate_matched)):
            error, _ = hinf_error(full, reduce(system, balancing, k))
            print(f"  {case} k={k} {method}: error {error:.4e}, bound {bound:.4e}")
            assert error <= bound * (1 + 1e-6), f"{method} at k={k}: H-infinity error {error:.4e} above the bound {bound:.4e}"
        if bound < 1e-3:
            break


# Second computations

@pytest.mark.parametrize("case", ["tree", "bus"])
def test_dbtr_equals_singular_perturbation(case, request):
    print("DBTR and the singular perturbation of the balanced system give one transfer function")
    system = request.getfixturevalue(case).system
    balancing = balance(system)
    omega = np.concatenate([[0.0], np.logspace(8, 13, 21), [np.inf]])
    for k in (1, 2, 4):
        matched = truncate_matched(system, balancing, k).frequency(omega)
        perturbed = singular_perturbation(system, balancing, k).frequency(omega)
        difference = np.abs(matched - perturbed).max()
        print(f"  {case} k={k}: largest difference {difference:.3e}")
        assert difference <= 1e-9


def test_reciprocal_swaps_zero_and_infinity(tree):
    system = tree.system
    swapped = reciprocal(system)
    print(f"G(0) {system.dc_gain()[0, 0]:.9f} = G_c(inf) {swapped.D[0, 0]:.9f}; G(inf) {system.D[0, 0]:.9f} = G_c(0)")
    assert swapped.D[0, 0] == pytest.approx(system.dc_gain()[0, 0], rel=1e-12)
    assert swapped.dc_gain()[0, 0] == pytest.approx(system.D[0, 0], abs=1e-12)
    assert np.allclose(reciprocal(swapped).frequency([0, 1e10, 1e11]), system.frequency([0, 1e10, 1e11]), rtol=1e-9)


def test_lyapunov_solutions_agree(bus):
    print("scipy's Lyapunov solver and the eigenbasis form agree on bus7")
    P, Q = gramians(bus.system, "dense")
    P2, Q2 = gramians(bus.system, "eigenbasis")
    print(f"  P {np.abs(P - P2).max() / np.abs(P).max():.2e}, Q {np.abs(Q - Q2).max() / np.abs(Q).max():.2e}")
    assert np.abs(P - P2).max() <= 1e-9 * np.abs(P).max()
    assert np.abs(Q - Q2).max() <= 1e-9 * np.abs(Q).max()


def test_large_nets_take_the_eigenbasis(bus, monkeypatch):
    monkeypatch.setattr(balance_module, "DENSE_LIMIT", 10)
    P, _ = gramians(bus.system)
    P2, _ = gramians(bus.system, "eigenbasis")
    assert np.array_equal(P, P2)


@pytest.mark.parametrize("case", ["tree", "bus"])
def test_balanced_gramians(case, request):
    print("the gramians of the truncated model equal the kept Hankel values")
    system = request.getfixturevalue(case).system
    balancing = balance(system)
    for k in (1, 3, balancing.rank):
        P, Q = gramians(truncate(system, balancing, k), "dense")
        target = np.diag(balancing.hsv[:k])
        scale = balancing.hsv[0]
        print(f"  {case} k={k}: P {np.abs(P - target).max() / scale:.2e}, Q {np.abs(Q - target).max() / scale:.2e}")
        assert np.abs(P - target).max() <= 1e-9 * scale
        assert np.abs(Q - target).max() <= 1e-9 * scale


def test_indefinite_gramian_factor(bus):
    print("the computed Q of bus7 is numerically indefinite, and the pivoted factor stops at its rank")
    _, Q = gramians(bus.system)
    least = np.linalg.eigvalsh(Q).min()
    R = pivoted_cholesky(Q)
    print(f"  least eigenvalue {least:.3e}, largest {np.linalg.eigvalsh(Q).max():.3e}, factor rows {R.shape[0]} of {Q.shape[0]}")
    assert R.shape[0] < Q.shape[0]
    assert np.abs(R.T @ R - Q).max() <= 1e-9 * np.abs(Q).max()


# Order, rank and sinks

def test_full_order_and_first_order(tree):
    system = tree.system
    balancing = balance(system)
    print(f"RC tree: numerical rank {balancing.rank} of {system.order} states")
    assert balancing.rank == system.order
    omega = np.array([0.0, 1e9, 1e10, 1e11, 1e12])
    whole = truncate_matched(system, balancing, system.order).frequency(omega)
    assert np.abs(whole - system.frequency(omega)).max() <= 1e-9
    first = truncate_matched(system, balancing, 1)
    assert first.order == 1
    assert first.dc_gain()[0, 0] == pytest.approx(1.0, rel=1e-9)


def test_order_past_rank_is_refused(bus):
    balancing = balance(bus.system)
    with pytest.raises(ReduceError, match="numerical rank"):
        balancing.transform(balancing.rank + 1)
    with pytest.raises(ReduceError, match="numerical rank"):
        balancing.transform(0)


def test_unreachable_tolerance_names_the_reachable_one():
    print("bus7 keeps 35 of its 112 states above the numerical rank, so a share of 1e-17 cannot be met")
    net = read_net(BUS)
    with pytest.raises(ReduceError, match=r"numerical rank 3[0-9]; the smallest reachable is [0-9.e+-]+%") as error:
        reduce_net(net, "in1", ["far1", "far2"], {}, "1e-15%")
    print(f"  {error.value}")
    reachable = float(str(error.value).rsplit(" ", 1)[1].rstrip("%"))
    print(f"  the named tolerance, {reachable:g}%, is met")
    result = reduce_net(net, "in1", ["far1", "far2"], {}, f"{reachable * 1.01:g}%")
    print(f"  order {result.choice.order} of rank {result.choice.rank}")
    assert result.choice.order <= result.choice.rank


def test_victims_sort_after_driven_sinks():
    net = read_net(BUS)
    for sinks in (["far2", "far1"], ["far1", "far2"]):
        system = net_system(net, "in1", sinks)
        print(f"  --out {','.join(sinks)}: sinks {system.sinks}, victims {system.victims}")
        assert system.sinks == ["far1", "far2"]
        assert system.victims == [False, True]


def test_dc_gain_of_both_methods(bus):
    print("DBTR keeps the DC gain of every sink; plain truncation misses far1 at low order")
    net = read_net(BUS)
    for k in (2, 5):
        system, _, model = reduce_at(net, "in1", ["far1", "far2"], {}, k, "dbtr")
        errors = dc_gain_errors(system, model)
        print(f"  k={k} dbtr: {errors}")
        assert errors.max() <= 1e-6, f"DBTR at k={k}: DC gain error {errors.max():.3g} above 1e-6"
    system, _, plain = reduce_at(net, "in1", ["far1", "far2"], {}, 2, "btr")
    print(f"  k=2 btr: {dc_gain_errors(system, plain)}")
    assert dc_gain_errors(system, plain)[0] > 1e-3


def test_worst_in_both_orders():
    assert worst([0.2, 0.9, None]) == (0.9, 1)
    assert worst([0.9, 0.2]) == (0.9, 0)
    assert worst([None, 0.2, 0.9]) == (0.9, 2)
    with pytest.raises(ReduceError):
        worst([None])


def test_gate_ratios_just_past_limits():
    print("delay 100 ps: 5 ps allowed; victim 0.3 V: 15 mV allowed; victim 10 mV: 2 mV allowed")
    driven = SinkFigures("far1", False, (100e-12, 20e-12))
    assert gate_ratios(driven, SinkFigures("far1", False, (104.9e-12, 20e-12)))[0] < 1
    assert gate_ratios(driven, SinkFigures("far1", False, (105.1e-12, 20e-12)))[0] > 1
    assert gate_ratios(driven, SinkFigures("far1", False, (100e-12, 22.1e-12)))[0] > 1
    assert gate_ratios(driven, SinkFigures("far1", False, (100e-12, 21.9e-12)))[0] < 1
    assert gate_ratios(driven, SinkFigures("far1", False, (None, 20e-12)))[0] == math.inf
    victim = SinkFigures("far2", True, (0.3, 40e-12))
    assert gate_ratios(victim, SinkFigures("far2", True, (0.3149, 40e-12)))[1] < 1
    assert gate_ratios(victim, SinkFigures("far2", True, (0.3151, 40e-12)))[1] > 1
    assert gate_ratios(victim, SinkFigures("far2", True, (0.3, 42.1e-12)))[2] > 1
    small = SinkFigures("far2", True, (0.010, 40e-12))
    assert gate_ratios(small, SinkFigures("far2", True, (0.0119, 40e-12)))[1] < 1
    assert gate_ratios(small, SinkFigures("far2", True, (0.0121, 40e-12)))[1] > 1


@pytest.mark.parametrize(
    "text, time, share",
    [("2ps", 2e-12, None), ("0.5ns", 0.5e-9, None), ("1%", None, 0.01), ("9mV", None, 0.005)],
)
def test_tolerances(text, time, share):
    tolerance = parse_tolerance(text, swing=1.8)
    assert tolerance.time == (pytest.approx(time) if time else None)
    assert tolerance.share == (pytest.approx(share) if share else None)


@pytest.mark.parametrize("text", ["2", "ps", "-2ps", "0ps", "2 parsecs", "150%", "5mV@"])
def test_garbled_tolerances_fail(text):
    with pytest.raises(ReduceError):
        parse_tolerance(text, swing=1.8)


def test_millivolts_need_a_swing():
    with pytest.raises(ReduceError, match="swing"):
        parse_tolerance("5mV", swing=None)


def test_floating_capacitor_alone_is_refused(tmp_path):
    print("two nodes joined by a capacitor with none to ground: C is singular and both are named")
    net = write_net(tmp_path, "r1 in a 100\nr2 a b 200\nr3 b 0 1k\ncf a b 5f\n")
    with pytest.raises(ReduceError, match="singular at nodes a, b"):
        net_system(net, "in", ["b"])


def test_nodes_without_capacitance_are_eliminated(tmp_path):
    print("a node with no capacitor is removed exactly: the net matches the same net with the resistors merged")
    split = write_net(tmp_path, "r1 in m 40\nr2 m n1 60\nc1 n1 0 10f\n", "split.spice")
    merged = write_net(tmp_path, "r1 in n1 100\nc1 n1 0 10f\n", "merged.spice")
    a = net_system(split, "in", ["n1", "m"])
    b = net_system(merged, "in", ["n1"])
    omega = np.array([0.0, 1e10, 1e12])
    assert a.system.order == 1
    assert a.sinks == ["n1", "m"]
    assert np.allclose(a.system.frequency(omega)[:, 0], b.system.frequency(omega)[:, 0], rtol=1e-12)
    # m follows n1 through the divider: v(m) = 0.6 u + 0.4 v(n1)
    assert np.allclose(a.system.frequency(omega)[:, 1], 0.6 + 0.4 * b.system.frequency(omega)[:, 0], rtol=1e-12)


# Elements of value 0

def openrcx_tree(tmp_path):
    path = tmp_path / "rc_tree_zero.spice"
    path.write_text(zero_tree_text())
    return read_net(path)


def test_zero_elements_leave_the_model_unchanged(tmp_path):
    print("the RC tree with 0 ohm and 0 F elements gives the tree's order, Hankel values and model")
    zero = openrcx_tree(tmp_path)
    print(f"  {len(zero.zero_capacitors)} capacitors of 0 F, {len(zero.zero_resistors)} resistors of 0 ohm")
    assert (len(zero.zero_capacitors), len(zero.zero_resistors)) == (5, 3)
    omega = np.concatenate([[0.0], np.logspace(8, 13, 26), [np.inf]])
    for loads in ({}, {"out": 2e-15}):
        plain = reduce_net(read_net(TREE), "in", ["out"], loads, "2ps")
        joined = reduce_net(zero, "in", ["out"], loads, "2ps")
        rank = plain.balancing.rank
        difference = np.abs(plain.model.frequency(omega) - joined.model.frequency(omega)).max()
        print(f"  loads {loads}: order {plain.choice.order} and {joined.choice.order}, "
              f"Hankel values {np.abs(plain.balancing.hsv[:rank] / joined.balancing.hsv[:rank] - 1).max():.2e} apart, "
              f"transfer {difference:.2e} apart")
        assert sorted(joined.system.nodes) == sorted(plain.system.nodes)
        assert joined.choice.order == plain.choice.order
        assert joined.balancing.rank == rank
        np.testing.assert_allclose(joined.balancing.hsv[:rank], plain.balancing.hsv[:rank], rtol=1e-9)
        assert difference <= 1e-9
        assert joined.elmore["out"] == pytest.approx(plain.elmore["out"], rel=1e-12)
        assert joined.system.capacitance == pytest.approx(plain.system.capacitance, rel=1e-12)
        assert [element.name for element in joined.system.shorted] == ["rp"]


def test_port_joined_to_a_sink(tmp_path):
    print("pin is joined to the port in: it equals the port at every frequency, with Elmore delay 0")
    net = write_net(tmp_path, "rz in pin 0\ncpin pin 0 0\nr1 in a 1k\nc1 a 0 10f\n"
                    "*> swing 1.8\n*> training slews 20p\n*> training load a=1f\n")
    result = reduce_net(net, "in", ["a", "pin"], {}, "2ps")
    system = result.system
    row = system.sinks.index("pin")
    omega = np.array([0.0, 1e9, 1e11, 1e13, np.inf])
    print(f"  sinks {system.sinks}, joined to the port {system.at_port}, order {result.choice.order}")
    assert system.at_port == ["pin"]
    assert np.allclose(result.model.frequency(omega)[:, row], 1.0, rtol=0, atol=1e-12)
    assert np.allclose(system.system.frequency(omega)[:, row], 1.0, rtol=0, atol=1e-12)
    assert result.elmore == {"a": pytest.approx(10e-12, rel=1e-12), "pin": 0.0}
    print("  the time tolerance takes its slope from a alone: 0.5 / 10 ps")
    case = training_set(system, "hand")
    assert smallest_slope([case]) == pytest.approx(0.5 / 10e-12, rel=1e-9)


def test_time_tolerance_needs_a_sink_off_the_port(tmp_path):
    print("a sink at the port and a victim leave no 50% slope for a time tolerance, while a share still works")
    text = ("rz in pin 0\nr1 in a 1k\nc1 a 0 10f\nrh v 0 1k\ncc a v 2f\nr2 v w 100\ncw w 0 1f\n"
            "*> swing 1.8\n*> training slews 20p\n*> training load w=0\n")
    net = write_net(tmp_path, text)
    with pytest.raises(ReduceError) as caught:
        reduce_net(net, "in", ["pin", "w"], {}, "2ps")
    print(f"  {caught.value}")
    assert str(caught.value) == "a time tolerance needs at least one driven sink that is not joined to the port"
    result = reduce_net(net, "in", ["pin", "w"], {}, "1%")
    print(f"  1%: order {result.choice.order}, victims {result.system.victims}")
    assert result.system.victims == [False, True]


def test_every_sink_at_the_port_is_refused(tmp_path):
    net = write_net(tmp_path, "rz in pin 0\nr1 in a 1k\nc1 a 0 10f\n")
    with pytest.raises(ReduceError) as caught:
        net_system(net, "in", ["pin"])
    print(caught.value)
    assert str(caught.value) == "hand.spice: every sink is joined to the port in by resistors of 0 ohm, so nothing is left to reduce"


def test_no_capacitance_left_is_refused(tmp_path):
    print("a net whose only capacitor is 0 F has no state")
    net = write_net(tmp_path, "r1 in a 1k\nc1 a 0 0\nc2 in 0 3f\n")
    with pytest.raises(ReduceError) as caught:
        net_system(net, "in", ["a"])
    print(caught.value)
    assert str(caught.value) == "hand.spice: no node but the port has capacitance, so the net has no state"


def test_two_sinks_joined_read_one_node(tmp_path):
    net = write_net(tmp_path, "r1 in a 1k\nc1 a 0 10f\nr2 a b 500\nrz b c 0\nc2 b 0 4f\n")
    system = net_system(net, "in", ["c", "b", "a"])
    print(f"  sinks {system.sinks}, state nodes {system.nodes}")
    assert system.nodes == ["a", "c"]
    rows = [system.sinks.index(sink) for sink in ("b", "c")]
    np.testing.assert_array_equal(system.system.C[rows[0]], system.system.C[rows[1]])


def test_victim_lines_with_zero_elements(tmp_path):
    print("bus7: a 0 ohm holding resistor grounds near2, and a pin joined to far2 reads far2")
    text = BUS.read_text()
    grounded = text.replace("rhold2 near2 0 1000\n", "rhold2 near2 0 0\n")
    tied = text.replace("rhold2 near2 0 1000\n", "").replace(" near2 ", " 0 ")
    assert grounded != text and "near2" not in tied
    pinned = text.replace(".end\n", "") + "rzpin far2 far2_pin 0\ncpin far2_pin 0 0\nccpin far2_pin far1 0\n"
    cases = {}
    for name, body in (("grounded", grounded), ("tied", tied), ("pinned", pinned)):
        path = tmp_path / f"{name}.spice"
        path.write_text(body)
        cases[name] = read_net(path)
    omega = np.concatenate([[0.0], np.logspace(9, 13, 9)])
    pairs = ((cases["grounded"], ["far1", "far2"], cases["tied"], ["far1", "far2"]),
             (cases["pinned"], ["far1", "far2_pin"], read_net(BUS), ["far1", "far2"]))
    for net, sinks, reference, reference_sinks in pairs:
        system = net_system(net, "in1", sinks)
        expected = net_system(reference, "in1", reference_sinks)
        difference = np.abs(system.system.frequency(omega) - expected.system.frequency(omega)).max()
        values = balance(system.system).hsv[:10]
        print(f"  {net.path.name}: {system.system.order} states, victims {system.victims}, transfer {difference:.2e} apart")
        assert system.system.order == expected.system.order
        assert system.victims == expected.victims == [False, True]
        assert difference <= 1e-9
        np.testing.assert_allclose(values, balance(expected.system).hsv[:10], rtol=1e-9)


def _tiny_tree(tmp_path, value):
    text = zero_tree_text()
    for name in ("rz0 in in_1", "rz1 out_1 out_2", "rz2 out_2 out"):
        text = text.replace(f"{name} 0\n", f"{name} {value}\n")
    path = tmp_path / f"rc_tree_{value}.spice"
    path.write_text(text)
    return read_net(path)


def test_stiff_net_fails_in_one_line(tmp_path):
    print("three resistors of 1e-12 ohm in the RC tree: the order search fails with one line, not a traceback")
    with pytest.raises(ReduceError) as error:
        reduce_net(_tiny_tree(tmp_path, "1e-12"), "in", ["out"], {}, "2ps")
    print(f"  {error.value}")
    assert "sink out" in str(error.value) and "\n" not in str(error.value)


# A resistor of 1e-12 ohm should reduce like one of 0 ohm. The conductances then span about 15 decades, and the
# computed step response of the sink does not reach 50% within the horizon of the slowest mode;
# plan:case:reduce_sub_milliohm_resistors lists it.
@pytest.mark.xfail(raises=ReduceError, strict=True, reason="the step response of a net with 1e-12 ohm resistors does not reach 50% within its horizon")
def test_stiff_net_reduces_like_the_joined_one(tmp_path):
    stiff = reduce_net(_tiny_tree(tmp_path, "1e-12"), "in", ["out"], {}, "2ps")
    joined = reduce_net(openrcx_tree(tmp_path), "in", ["out"], {}, "2ps")
    assert stiff.choice.order == joined.choice.order
