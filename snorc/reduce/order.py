# Order from the tolerance

import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from snorc.reduce.balance import balance
from snorc.reduce.dbtr import reduce_system
from snorc.reduce.statespace import Modes, ReduceError

SLEW_LOW, SLEW_HIGH = 0.1, 0.9
DELAY_LEVEL = 0.5
GATE_SHARE = 0.05
GATE_TIME = 2e-12
GATE_VOLTS = 2e-3
SETTLE_RATES = 15.0

TOLERANCE = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)\s*(fs|ps|ns|s|%|uv|mv|v)\s*$", re.I)
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "s": 1.0}
VOLT_UNITS = {"uv": 1e-6, "mv": 1e-3, "v": 1.0}


@dataclass(frozen=True)
class Tolerance:
    text: str
    time: float | None = None
    share: float | None = None


def parse_tolerance(text, swing=None):
    """A time (2ps) or a voltage share of the swing (1%, 5mV)."""
    match = TOLERANCE.match(text)
    if not match:
        raise ReduceError(f"tolerance {text!r}: use a time (2ps) or a voltage share (1%, 5mV)")
    value, unit = float(match.group(1)), match.group(2).lower()
    if value <= 0:
        raise ReduceError(f"tolerance {text!r}: must be positive")
    if unit in TIME_UNITS:
        return Tolerance(text, time=value * TIME_UNITS[unit])
    if unit == "%":
        share = value / 100
    else:
        if not swing:
            raise ReduceError(f"tolerance {text!r}: a voltage needs the net's swing (a '*> swing' line)")
        share = value * VOLT_UNITS[unit] / swing
    if share >= 1:
        raise ReduceError(f"tolerance {text!r}: a share of the swing must be under 1")
    return Tolerance(text, share=share)


# Waveform figures

def time_grid(ramp_time, horizon):
    early = np.linspace(0.0, min(horizon, 4 * ramp_time), 801)
    late = np.geomspace(ramp_time / 100, horizon, 3000)
    return np.unique(np.concatenate([early, late]))


def horizon_of(modes, ramp_time):
    return ramp_time + SETTLE_RATES / modes.slowest_rate()


def _crossing(modes, row, ramp_time, t, values, level):
    sign = 1.0 if level >= 0 else -1.0
    above = np.flatnonzero(sign * values >= sign * level)
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return float(t[0])
    return brentq(lambda x: modes.ramp([x], ramp_time)[0, row] - level, t[index - 1], t[index], xtol=1e-17, rtol=1e-14)


def _peak(modes, row, ramp_time, t, values, sign):
    index = int(np.argmax(sign * values))
    low, high = t[max(index - 1, 0)], t[min(index + 1, t.size - 1)]
    found = minimize_scalar(
        lambda x: -sign * modes.ramp([x], ramp_time)[0, row], bounds=(low, high), method="bounded",
        options={"xatol": 1e-17},
    )
    if -found.fun >= sign * values[index]:
        return sign * -found.fun, float(found.x)
    return float(values[index]), float(t[index])


@dataclass
class SinkFigures:
    """Driven sink: (delay, slew) in s. Victim: (peak height in V, peak time in s). None where a crossing is missed."""

    sink: str
    victim: bool
    values: tuple


def figures(modes, sinks, victims, finals, ramp_time, swing, horizon, senses=None):
    """50% delay and 10-90% slew of driven sinks and the glitch peak of victims, for a port ramp of `swing` volts.

    Times are taken from the port's 50% crossing. A victim's peak is the extremum of largest magnitude, or of the
    sense given in `senses` (so that a model is read the way its full net was).
    """
    t = time_grid(ramp_time, horizon)
    waves = modes.ramp(t, ramp_time)
    start = ramp_time / 2
    result = []
    for row, (sink, victim) in enumerate(zip(sinks, victims)):
        values = waves[:, row]
        if victim:
            if senses is not None:
                sign = senses[row]
            else:
                sign = 1.0 if values.max() >= -values.min() else -1.0
            height, when = _peak(modes, row, ramp_time, t, values, sign)
            result.append(SinkFigures(sink, True, (height * swing, when - start)))
            continue
        final = finals[row]
        crossings = [_crossing(modes, row, ramp_time, t, values, share * final) for share in (DELAY_LEVEL, SLEW_LOW, SLEW_HIGH)]
        delay = None if crossings[0] is None else crossings[0] - start
        slew = None if None in crossings[1:] else crossings[2] - crossings[1]
        result.append(SinkFigures(sink, False, (delay, slew)))
    return result


def senses_of(figures_list):
    return [(1.0 if item.values[0] >= 0 else -1.0) if item.victim else None for item in figures_list]


# Errors over what is allowed

def ratio(full, model, allowed):
    """|model - full| / allowed; a value that one side has and the other lacks is infinite."""
    if full is None and model is None:
        return 0.0
    if full is None or model is None:
        return math.inf
    return abs(model - full) / allowed


def gate_ratios(full, model):
    """Worst ratios to the gates (5% or 2 ps, 5% or 2 mV) of one sink: (delay_slew, height, time)."""
    if full.victim:
        height = ratio(full.values[0], model.values[0], max(GATE_SHARE * abs(full.values[0]), GATE_VOLTS))
        time = ratio(full.values[1], model.values[1], max(GATE_SHARE * abs(full.values[1]), GATE_TIME))
        return None, height, time
    worst = max(
        ratio(value, other, max(GATE_SHARE * abs(value), GATE_TIME) if value is not None else GATE_TIME)
        for value, other in zip(full.values, model.values)
    )
    return worst, None, None


def tolerance_ratio(full, model, tolerance):
    """Worst ratio of one sink to the order-search tolerance (victim heights keep 5% or 2 mV)."""
    if full.victim:
        height = ratio(full.values[0], model.values[0], max(GATE_SHARE * abs(full.values[0]), GATE_VOLTS))
        time = ratio(full.values[1], model.values[1], tolerance)
        return max(height, time)
    return max(ratio(value, other, tolerance) for value, other in zip(full.values, model.values))


def worst(items):
    """(value, index) of the greatest value; None entries are ignored, and an empty list has no worst."""
    best = None
    for index, value in enumerate(items):
        if value is None:
            continue
        if best is None or value > best[0]:
            best = (value, index)
    if best is None:
        raise ReduceError("no figure to judge")
    return best


# Order search

@dataclass
class Training:
    """One net (one load set) used to choose the order."""

    net: object
    balancing: object
    modes: Modes
    label: str
    full: dict = field(default_factory=dict)


def training_set(net_system, label, method=None):
    return Training(net_system, balance(net_system.system, method), net_system.modes(), label)


def smallest_slope(training):
    """Least slope of the normalised step response at its 50% crossing over the driven sinks (1/s)."""
    slopes = []
    for case in training:
        modes = case.modes
        horizon = SETTLE_RATES / modes.slowest_rate()
        t = np.concatenate([[0.0], np.geomspace(horizon * 1e-7, horizon, 4000)])
        values = modes.step(t)
        for row, victim in enumerate(case.net.victims):
            if victim:
                continue
            final = case.net.gains[row]
            level = DELAY_LEVEL * final
            crossed = np.flatnonzero(np.sign(final) * values[:, row] >= abs(level))
            if not len(crossed):
                raise ReduceError(
                    f"sink {case.net.sinks[row]}: the step response never reaches 50% of its DC gain within "
                    f"{horizon:.3g} s, so a time tolerance cannot be turned into a voltage share"
                )
            index = crossed[0]
            # skip a sink that the step itself carries past 50% (one joined to the port), since a jump has no slope
            if index == 0:
                continue
            when = brentq(lambda x: modes.step([x])[0, row] - level, t[index - 1], t[index], xtol=1e-18)
            slopes.append(abs(modes.step_slope([when])[0, row] / final))
    if not slopes:
        raise ReduceError("a time tolerance needs at least one driven sink that is not joined to the port")
    return min(slopes)


@dataclass
class Choice:
    order: int
    order_bound: int
    share: float
    rank: int
    worst: float
    rows: list


def evaluate(case, order, slews, swing, method, tolerance):
    """Figures of the full net and of the model at `order` for every training slew."""
    model = reduce_system(case.net.system, case.balancing, order, method)
    model_modes = Modes.of(model)
    rows = []
    for slew in slews:
        ramp_time = slew / (SLEW_HIGH - SLEW_LOW)
        horizon = horizon_of(case.modes, ramp_time)
        if slew not in case.full:
            case.full[slew] = figures(case.modes, case.net.sinks, case.net.victims, case.net.gains, ramp_time, swing, horizon)
        full = case.full[slew]
        reduced = figures(model_modes, case.net.sinks, case.net.victims, case.net.gains, ramp_time, swing, horizon, senses_of(full))
        if tolerance.time is not None:
            scores = [tolerance_ratio(a, b, tolerance.time) for a, b in zip(full, reduced)]
        else:
            t = time_grid(ramp_time, horizon)
            error = np.abs(case.modes.ramp(t, ramp_time) - model_modes.ramp(t, ramp_time)).max(axis=0)
            scores = [
                max(error[row] / tolerance.share, tolerance_ratio(a, b, math.inf) if a.victim else 0.0)
                for row, (a, b) in enumerate(zip(full, reduced))
            ]
        for a, b, score in zip(full, reduced, scores):
            rows.append((case.label, slew, a, b, score))
    return rows


def choose_order(training, tolerance, slews, swing, method="dbtr"):
    """Least order whose bound meets the tolerance, raised until every training point meets it."""
    if not training:
        raise ReduceError("no training net to choose the order on")
    if not slews:
        raise ReduceError("no training slews to choose the order on")
    rank = min(case.balancing.rank for case in training)
    share = tolerance.share if tolerance.share is not None else tolerance.time * smallest_slope(training)

    # first candidate from the bound
    order_bound = None
    for order in range(1, rank + 1):
        if all(case.balancing.bound(order) <= share for case in training):
            order_bound = order
            break
    if order_bound is None:
        if tolerance.share is not None:
            reachable = max(case.balancing.bound(rank) for case in training)
            raise ReduceError(
                f"tolerance {tolerance.text} is beyond the numerical rank {rank}; "
                f"the smallest reachable is {reachable * 100:.3g}%"
            )
        order_bound = rank

    # raise until the training points pass
    rows = []
    for order in range(order_bound, rank + 1):
        rows = [row for case in training for row in evaluate(case, order, slews, swing, method, tolerance)]
        score = worst([row[4] for row in rows])[0]
        if score <= 1.0:
            return Choice(order, order_bound, share, rank, score, rows)
    reachable = _reachable(rows, tolerance)
    raise ReduceError(
        f"tolerance {tolerance.text} is not met at the numerical rank {rank}; the smallest reachable is {reachable}"
    )


def _reachable(rows, tolerance):
    score = worst([row[4] for row in rows])[0]
    if tolerance.time is not None:
        return f"{score * tolerance.time * 1e12:.3g}ps"
    return f"{score * tolerance.share * 100:.3g}%"
