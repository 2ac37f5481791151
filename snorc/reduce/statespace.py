# State-space form of an RC net

from dataclasses import dataclass

import numpy as np
import scipy.linalg

from snorc.net.netlist import mna


class ReduceError(Exception):
    pass


@dataclass
class StateSpace:
    """x' = A x + B u, y = C x + D u, with one input and p outputs."""

    A: np.ndarray
    B: np.ndarray
    C: np.ndarray
    D: np.ndarray

    def __post_init__(self):
        self.A = np.atleast_2d(np.asarray(self.A, dtype=float))
        n = self.A.shape[0]
        self.B = np.asarray(self.B, dtype=float).reshape(n, -1)
        self.C = np.asarray(self.C, dtype=float).reshape(-1, n)
        self.D = np.asarray(self.D, dtype=float).reshape(self.C.shape[0], self.B.shape[1])

    @property
    def order(self):
        return self.A.shape[0]

    def transfer(self, s):
        """G(s) for an array of complex frequencies, shape (len(s), p, m)."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        n = self.order
        result = np.empty((s.size, self.C.shape[0], self.B.shape[1]), dtype=complex)
        for index, value in enumerate(s):
            if np.isinf(value):
                result[index] = self.D
            else:
                result[index] = self.D + self.C @ np.linalg.solve(value * np.eye(n) - self.A, self.B)
        return result

    def frequency(self, omega):
        """G(j omega) of the first input for omega >= 0 (inf allowed), shape (len(omega), p)."""
        omega = np.atleast_1d(np.asarray(omega, dtype=float))
        result = np.tile(self.D[:, 0].astype(complex), (omega.size, 1))
        finite = np.flatnonzero(np.isfinite(omega))
        if finite.size:
            result[finite] = self.transfer(1j * omega[finite])[:, :, 0]
        return result

    def dc_gain(self):
        """G(0) = D - C A^-1 B, one column per input."""
        return self.D - self.C @ np.linalg.solve(self.A, self.B)

    def modes(self):
        return Modes.of(self)


@dataclass
class Modes:
    """Diagonal form G(s) = d + sum_i c_i b_i / (s - l_i), for exact frequency and ramp responses."""

    poles: np.ndarray
    inputs: np.ndarray
    outputs: np.ndarray
    feedthrough: np.ndarray

    @classmethod
    def of(cls, system):
        poles, vectors = scipy.linalg.eig(system.A)
        if np.linalg.cond(vectors) > 1e10:
            raise ReduceError(f"state matrix of order {system.order} is close to defective, no modal form")
        inputs = np.linalg.solve(vectors, system.B[:, 0])
        outputs = system.C @ vectors
        return cls(poles, inputs, outputs, system.D[:, 0].astype(complex))

    @classmethod
    def symmetric(cls, symmetric_a, inputs, outputs, feedthrough):
        """Modes of a system whose A is symmetric in the given coordinates (one eigh)."""
        poles, vectors = scipy.linalg.eigh(symmetric_a)
        return cls(
            poles.astype(complex),
            (vectors.T @ inputs).astype(complex),
            (outputs @ vectors).astype(complex),
            np.asarray(feedthrough, dtype=complex),
        )

    def frequency(self, omega):
        """G(j omega) for omega >= 0 (inf allowed), shape (len(omega), p)."""
        omega = np.atleast_1d(np.asarray(omega, dtype=float))
        result = np.tile(self.feedthrough, (omega.size, 1))
        finite = np.isfinite(omega)
        s = 1j * omega[finite]
        weights = self.inputs[None, :] / (s[:, None] - self.poles[None, :])
        result[finite] += weights @ self.outputs.T
        return result

    def ramp(self, t, ramp_time):
        """Outputs for an input that rises from 0 to 1 in a straight line from t = 0 to ramp_time."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        if ramp_time <= 0:
            raise ReduceError(f"ramp time {ramp_time:g} s is not positive")
        states = (_ramp_state(t, self.poles) - _ramp_state(t - ramp_time, self.poles)) / ramp_time
        held = np.clip(t / ramp_time, 0.0, 1.0)
        return ((states * self.inputs[None, :]) @ self.outputs.T + held[:, None] * self.feedthrough[None, :]).real

    def dc_gain(self):
        return (self.feedthrough - self.outputs @ (self.inputs / self.poles)).real

    def step(self, t):
        """Outputs for a unit step at t = 0."""
        t = np.maximum(np.atleast_1d(np.asarray(t, dtype=float)), 0.0)[:, None]
        states = np.expm1(self.poles[None, :] * t) / self.poles[None, :]
        return ((states * self.inputs[None, :]) @ self.outputs.T + self.feedthrough[None, :]).real

    def step_slope(self, t):
        """Time derivative of step() for t > 0."""
        t = np.maximum(np.atleast_1d(np.asarray(t, dtype=float)), 0.0)[:, None]
        return ((np.exp(self.poles[None, :] * t) * self.inputs[None, :]) @ self.outputs.T).real

    def slowest_rate(self):
        return float(np.abs(self.poles.real).min())


def _ramp_state(t, poles):
    """Response of x' = l x + u to u = t (t >= 0): (exp(l t) - 1 - l t) / l^2."""
    t = np.maximum(t, 0.0)[:, None]
    product = poles[None, :] * t
    return (np.expm1(product) - product) / poles[None, :] ** 2


@dataclass
class NetSystem:
    """A net in the coordinates w = L^T z, where C = L L^T makes A symmetric."""

    system: StateSpace
    port: str
    sinks: list
    victims: list
    gains: np.ndarray
    nodes: list
    capacitance: float
    shorted: list
    at_port: list  # sinks joined to the port by resistors of 0 ohm

    def modes(self):
        system = self.system
        return Modes.symmetric(system.A, system.B[:, 0], system.C, system.D[:, 0])


VICTIM_GAIN = 1e-3
SINGULAR_SHARE = 1e-9


def net_system(net, port, sinks, loads=None):
    """State space of a net driven by an ideal voltage at its port, outputs at the sinks sorted by DC gain."""
    loads = dict(loads or {})
    if len(set(sinks)) != len(sinks):
        raise ReduceError(f"{net.path.name}: a sink is named twice in {', '.join(sinks)}")
    matrices = mna(net, port, sinks, loads)
    nodes = list(matrices.nodes)
    G, C = matrices.G, matrices.C
    g_port, c_port = matrices.g_port, matrices.c_port

    # read each sink at its node, or straight from the port when joined to it
    outputs = np.zeros((len(sinks), len(nodes)))
    direct = np.zeros(len(sinks))
    at_port = []
    for row, sink in enumerate(sinks):
        index = matrices.row(sink)
        if index is None:
            direct[row] = 1.0
            at_port.append(sink)
        else:
            outputs[row, index] = 1.0
    if len(at_port) == len(sinks):
        raise ReduceError(
            f"{net.path.name}: every sink is joined to the port {port} by resistors of 0 ohm, so nothing is left to reduce"
        )

    # eliminate nodes without capacitance
    kept = np.flatnonzero(np.diag(C) > 0)
    dropped = np.flatnonzero(np.diag(C) <= 0)
    if kept.size == 0:
        raise ReduceError(f"{net.path.name}: no node but the port has capacitance, so the net has no state")
    if dropped.size:
        G_ke = G[np.ix_(kept, dropped)]
        solved = np.linalg.solve(G[np.ix_(dropped, dropped)], np.column_stack([G_ke.T, g_port[dropped]]))
        follow, follow_port = -solved[:, :-1], -solved[:, -1]
        G = G[np.ix_(kept, kept)] + G_ke @ follow
        g_port = g_port[kept] + G_ke @ follow_port
        direct = direct + outputs[:, dropped] @ follow_port
        outputs = outputs[:, kept] + outputs[:, dropped] @ follow
        C = C[np.ix_(kept, kept)]
        c_port = c_port[kept]
    state_nodes = [nodes[index] for index in kept]

    # factor C, naming the nodes of a singular one
    values = np.linalg.eigvalsh(C)
    if values[0] <= SINGULAR_SHARE * values[-1]:
        raise ReduceError(f"{net.path.name}: {_singular_nodes(C, state_nodes)}")
    L = np.linalg.cholesky(C)

    # symmetric coordinates w = L^T (x + C^-1 c_p u)
    shift = scipy.linalg.cho_solve((L, True), c_port)
    A = -scipy.linalg.solve_triangular(L, scipy.linalg.solve_triangular(L, G, lower=True).T, lower=True).T
    B = scipy.linalg.solve_triangular(L, G @ shift - g_port, lower=True)
    Cw = scipy.linalg.solve_triangular(L, outputs.T, lower=True).T
    D = direct - outputs @ shift
    A = (A + A.T) / 2
    system = StateSpace(A, B, Cw, D)

    # sort sinks by DC gain
    gains = system.dc_gain()[:, 0]
    order = sorted(range(len(sinks)), key=lambda row: (-round(abs(gains[row]), 9), row))
    system = StateSpace(A, B, Cw[order], D[order])
    gains = gains[order]
    return NetSystem(
        system, port, [sinks[row] for row in order], [bool(abs(gains[i]) < VICTIM_GAIN) for i in range(len(order))],
        gains, state_nodes, matrices.capacitance, matrices.shorted, at_port,
    )


def _singular_nodes(C, nodes):
    values, vectors = np.linalg.eigh(C)
    null = vectors[:, values <= SINGULAR_SHARE * max(values.max(), 0.0)]
    weight = np.abs(null).max(axis=1) if null.size else np.zeros(len(nodes))
    named = [nodes[i] for i in np.flatnonzero(weight > 0.1 * weight.max())] if weight.max() > 0 else nodes
    return f"capacitance matrix is singular at nodes {', '.join(named)} (a floating capacitor with no capacitance to ground)"
