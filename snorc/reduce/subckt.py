# Reduced model as an ngspice subcircuit

import re
from pathlib import Path

import numpy as np
import scipy.optimize

from snorc.reduce.statespace import ReduceError, StateSpace

STATE_CAPACITANCE = 1e-12
STATE_NODE = "s_{}"
# below this share of the largest state peak a state is taken as never excited
ZERO_PEAK = 1e-12
SETTLING_SPAN = 20.0
GRID_POINTS = 4001


def _number(value):
    return f"{value:.12g}"


def step_peaks(model: StateSpace, swing: float) -> np.ndarray:
    """Signed peak of every state for a step of swing volts at the port, from the modal form."""
    n = model.order
    modes = StateSpace(model.A, model.B, np.eye(n), np.zeros((n, 1))).modes()
    poles = modes.poles
    if np.any(poles.real >= 0):
        raise ReduceError(f"model of order {n} has a pole at or right of the origin, no step peak")

    def states(t):
        return swing * modes.step(t)

    def slopes(t):
        return swing * modes.step_slope(t)

    # sample up to 20 slowest time constants, densely near every pole
    slowest = 1.0 / np.min(-poles.real)
    fastest = 1.0 / np.max(-poles.real)
    end = SETTLING_SPAN * slowest
    grid = np.unique(
        np.concatenate(
            [
                np.linspace(0.0, end, GRID_POINTS),
                np.geomspace(fastest / 100.0, end, GRID_POINTS),
            ]
        )
    )
    values = states(grid)
    finals = swing * modes.dc_gain()

    peaks = np.empty(n)
    for i in range(n):
        column = values[:, i]
        j = int(np.argmax(np.abs(column)))
        best = column[j]

        # refine an interior extreme on the root of its slope
        if 0 < j < grid.size - 1:
            left, right = grid[j - 1], grid[j + 1]
            low, high = slopes(left)[0, i], slopes(right)[0, i]
            if low * high < 0:
                root = scipy.optimize.brentq(lambda t: slopes(t)[0, i], left, right, xtol=1e-6 * (right - left))
                refined = states(root)[0, i]
                if abs(refined) > abs(best):
                    best = refined
        if abs(finals[i]) > abs(best):
            best = finals[i]
        peaks[i] = best

    largest = np.max(np.abs(peaks))
    for i, peak in enumerate(peaks):
        if largest == 0 or abs(peak) <= ZERO_PEAK * largest:
            raise ReduceError(f"state {i + 1} of {n} has no step response (peak {peak:.3g} V), so it cannot be scaled")
    return peaks


def scaled(model: StateSpace, swing: float) -> StateSpace:
    """Same transfer function, with every state peaking at +1 V for a step of swing volts at the port."""
    if swing == 0:
        raise ReduceError("swing is zero, no step to scale the states by")
    peaks = step_peaks(model, swing)

    # A balanced state can settle at tens of microvolts on its 1 pF node, where ngspice's charge tolerance no
    # longer holds the time step and delays shift, so every state is brought to a swing of about 1 V.
    # z = S x with S = diag(1 / peak)
    A = model.A * peaks[None, :] / peaks[:, None]
    B = model.B / peaks[:, None]
    C = model.C * peaks[None, :]
    return StateSpace(A, B, C, model.D.copy())


def subckt_text(model: StateSpace, name: str, port: str, sinks: list[str], header: list[str]) -> str:
    n = model.order
    sinks = list(sinks)
    if model.B.shape != (n, 1):
        raise ReduceError(f"model {name} has {model.B.shape[1]} inputs, the subcircuit takes one")
    if model.C.shape[0] != len(sinks):
        raise ReduceError(f"model {name} has {model.C.shape[0]} outputs for {len(sinks)} sinks")
    pins = [port] + sinks
    lowered = [pin.lower() for pin in pins]
    if len(set(lowered)) != len(lowered):
        raise ReduceError(f"model {name}: pins {' '.join(pins)} repeat a name")
    for pin in lowered:
        if pin in ("0", "gnd") or re.fullmatch(STATE_NODE.format(r"\d+"), pin):
            raise ReduceError(f"model {name}: pin {pin} clashes with ground or a state node")
    for matrix in (model.A, model.B, model.C, model.D):
        if not np.all(np.isfinite(matrix)):
            raise ReduceError(f"model {name} holds a value that is not finite")

    # write the title and header
    lines = [f"* snorc reduced model {name}"]
    for entry in header:
        for line in str(entry).splitlines():
            lines.append("* " + line.lstrip("* ").rstrip())
    lines.append(f"* The port draws no current, so drive {port} from a voltage source.")
    lines.append(f".subckt {name} {' '.join(pins)}")

    # place the state nodes
    lines.append("* states, 1 pF each")
    states = [STATE_NODE.format(i + 1) for i in range(n)]
    for i, node in enumerate(states):
        lines.append(f"c_{i + 1} {node} 0 {_number(STATE_CAPACITANCE)}")

    # stamp one row of A and B a state
    lines.append("* state equations")
    for i, node in enumerate(states):
        for j, control in enumerate(states):
            if model.A[i, j] != 0.0:
                lines.append(f"g_{i + 1}_{j + 1} 0 {node} {control} 0 {_number(STATE_CAPACITANCE * model.A[i, j])}")
        if model.B[i, 0] != 0.0:
            lines.append(f"g_{i + 1}_0 0 {node} {port} 0 {_number(STATE_CAPACITANCE * model.B[i, 0])}")

    # drive the sinks
    lines.append("* sink voltages")
    for k, sink in enumerate(sinks):
        terms = [(model.C[k, j], states[j]) for j in range(n) if model.C[k, j] != 0.0]
        if model.D[k, 0] != 0.0:
            terms.append((model.D[k, 0], port))
        lines.append(f"b_{k + 1} {sink} 0 v=")
        if not terms:
            lines.append("+ 0")
        for index, (gain, node) in enumerate(terms):
            text = _number(gain) if index == 0 else f"{gain:+.12g}"
            lines.append(f"+ {text}*v({node})")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_subckt(path, model, name, port, sinks, header) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt_text(model, name, port, sinks, header))
    return path
