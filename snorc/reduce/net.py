# Reduction of one net

from dataclasses import dataclass

import numpy as np

from snorc.reduce.balance import balance
from snorc.reduce.dbtr import reduce_system
from snorc.reduce.elmore import elmore
from snorc.reduce.hinf import hinf_error
from snorc.reduce.order import choose_order, parse_tolerance, training_set
from snorc.reduce.statespace import ReduceError, net_system

METHODS = {"dbtr": "DC-gain matched balanced truncation", "btr": "balanced truncation"}


@dataclass
class Reduction:
    net: object
    system: object
    balancing: object
    choice: object
    model: object
    method: str
    tolerance: object
    hinf: float
    elmore: dict
    loads: dict


def training_loads(net, loads):
    """The case's training load sets and the loads of the written model."""
    stimuli = net.stimuli.get("training")
    if stimuli is None or not stimuli.slews:
        raise ReduceError(f"{net.path.name}: no training stimuli ('*> training slews' and '*> training load' lines)")
    if net.swing is None:
        raise ReduceError(f"{net.path.name}: no port swing ('*> swing' line) for the training stimuli")
    sets = [dict(load_set) for load_set in stimuli.loads]
    if dict(loads) not in sets:
        sets.append(dict(loads))
    return stimuli.slews, sets


def choose(net, port, sinks, loads, tolerance_text, method="dbtr"):
    """Order chosen at the training stimuli, as (choice, tolerance)."""
    if method not in METHODS:
        raise ReduceError(f"method {method}: unknown, use {' or '.join(METHODS)}")
    tolerance = parse_tolerance(tolerance_text, net.swing)
    slews, sets = training_loads(net, loads)
    training = []
    for load_set in sets:
        label = ",".join(f"{node}={value:g}" for node, value in sorted(load_set.items())) or "no load"
        training.append(training_set(net_system(net, port, sinks, load_set), label))
    return choose_order(training, tolerance, slews, net.swing, method), tolerance


def reduce_at(net, port, sinks, loads, order, method="dbtr"):
    """The full net with its loads, its balancing and the model at a given order."""
    system = net_system(net, port, sinks, loads)
    balancing = balance(system.system)
    if order > balancing.rank:
        raise ReduceError(f"{net.path.name}: order {order} exceeds the numerical rank {balancing.rank} with loads {loads}")
    return system, balancing, reduce_system(system.system, balancing, order, method)


def reduce_net(net, port, sinks, loads, tolerance_text, method="dbtr"):
    choice, tolerance = choose(net, port, sinks, loads, tolerance_text, method)
    system, balancing, model = reduce_at(net, port, sinks, loads, choice.order, method)
    error, _ = hinf_error(system.modes(), model)
    delays = elmore(net, port, system.sinks, loads)
    return Reduction(net, system, balancing, choice, model, method, tolerance, error, delays, dict(loads))


def load_text(loads):
    return ", ".join(f"{node}={value * 1e15:g}f" for node, value in sorted(loads.items())) or "none"


def zero_text(result):
    """Counts of the elements of value 0 and of those left between joined nodes."""
    net, shorted = result.net, result.system.shorted
    text = (f"{_count(net.zero_capacitors, 'capacitor')} of 0 F dropped, "
            f"{_count(net.zero_resistors, 'resistor')} of 0 ohm with their nodes joined")
    if shorted:
        names = " ".join(element.name for element in shorted)
        text += f", {_count(shorted, 'element')} between joined nodes dropped ({names})"
    return text


def _count(items, noun):
    return f"{len(items)} {noun}" + ("" if len(items) == 1 else "s")


def report(result):
    """Plain-text report of one reduction."""
    system, balancing, choice = result.system, result.balancing, result.choice
    k = choice.order
    shown = min(balancing.rank, max(k + 4, 8))
    lines = [
        f"net {result.net.path.name}: port {system.port}, {system.system.order} states, "
        f"total capacitance {system.capacitance * 1e15:.4g} fF, loads {load_text(result.loads)}",
        zero_text(result),
        f"method: {METHODS[result.method]} ({result.method})",
        f"Hankel singular values ({balancing.rank} above the numerical rank, first {shown}): "
        + " ".join(f"{value:.4g}" for value in balancing.hsv[:shown]),
    ]
    if system.at_port:
        lines.append(f"joined to the port by resistors of 0 ohm, so equal to it: {', '.join(system.at_port)}")
    if result.tolerance.time is not None:
        lines.append(
            f"tolerance {result.tolerance.text}: a voltage share of {choice.share:.4g} through the least 50% slope "
            "of the step response (an estimate, not a bound)"
        )
    else:
        lines.append(f"tolerance {result.tolerance.text}: a voltage share of {choice.share:.4g}")
    lines += [
        f"order from the bound: {choice.order_bound}; order verified at the training stimuli: {k} "
        f"(worst {choice.worst:.3g} of the tolerance)",
        f"bound 2 x tail: {balancing.bound(k):.4g}; measured H-infinity error: {result.hinf:.4g}",
        "",
        "| sink | kind | DC gain, full | DC gain, model | Elmore delay |",
        "|------|------|--------------:|---------------:|-------------:|",
    ]
    model_gains = result.model.dc_gain()[:, 0]
    for row, sink in enumerate(system.sinks):
        if system.victims[row]:
            kind, delay = "victim", "none (a victim's DC gain is 0, so it has no Elmore delay)"
        else:
            kind, delay = "driven", f"{result.elmore[sink] * 1e12:.4g} ps"
        lines.append(f"| {sink} | {kind} | {system.gains[row]:.12g} | {model_gains[row]:.12g} | {delay} |")
    return "\n".join(lines)


def model_header(result, command):
    balancing = result.balancing
    k = result.choice.order
    return [
        f"generated by snorc reduce ({command})",
        f"net {result.net.path.name}, port {result.system.port}, sinks {' '.join(result.system.sinks)}",
        f"method {METHODS[result.method]} ({result.method}), order {k} of {result.system.system.order} states",
        f"loads built in: {load_text(result.loads)}",
        zero_text(result),
        f"Hankel tail {balancing.tail(k):.6g}, bound 2 x tail {balancing.bound(k):.6g}, "
        f"measured H-infinity error {result.hinf:.6g}",
    ]


def gain_errors(full, reduced, victims):
    """Relative error for driven sinks, error against the port's unit gain for victims."""
    errors = []
    for row, victim in enumerate(victims):
        difference = abs(reduced[row] - full[row])
        errors.append(difference if victim else difference / abs(full[row]))
    return np.asarray(errors)


def dc_gain_errors(system, model):
    return gain_errors(system.gains, model.dc_gain()[:, 0], system.victims)
