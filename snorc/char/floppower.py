# Leakage and input-pin power of flops

import itertools
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from snorc import kit, ngspice
from snorc.char import function, leakage, measure
from snorc.char.flop import START_TIME
from snorc.char.inputpower import EDGES
from snorc.char.leakage import LeakageError
from snorc.char.measure import DECKS, MeasureError

# the output must stay within this share of vdd of the level that the state holds
LEVEL_SHARE = 0.1

# The sources' charges over an edge's window must sum, with the load's, to within 0.1% of the largest of them or
# 0.01 fC. Over every slew of sdfxtp_1's D and CLK at tt the residual stayed under 3.1e-5 of the largest charge.
BALANCE_SHARE = 1e-3
BALANCE_FLOOR = 1e-20

SUPPLIES = ("vpwr", "vpb", "vgnd", "vnb")
# the edges of the pulse that stores a leakage state (s); the state does not depend on them
STORE_RAMP = 20e-12
# A toggle's transient spends most of its time in the store before the edge, so ngspice's step is bounded at 5 ps
# rather than at the print step. At D's fastest slew that moved the supplies' charges by under 0.1% against a bound
# of the print step (0.56 ps), and ran five times faster.
LARGEST_STEP = 5e-12
_UNSAFE = re.compile(r"[^A-Za-z0-9_]")


# Pins, states and levels

def flop_inputs(flop, ports):
    """The clock and the data pins in port order."""
    names = {flop.clock, *flop.data_pins}
    inputs = [port for port in ports if port in names]
    if sorted(inputs) != sorted(names):
        raise MeasureError(f"ports {' '.join(ports)} lack {', '.join(sorted(names - set(inputs)))} of the flop")
    return inputs


def flop_states(inputs, output):
    """Every level of the inputs and the output, in binary order with the output last."""
    return leakage.input_states(list(inputs) + [output])


def level_text(state):
    return "".join(str(level) for level in state.values())


def store_levels(flop, level):
    """Data pin levels under which next_state is level: the first data pin at level, in its first side state."""
    logic = function.Function(flop.next_state)
    pins = flop.data_pins
    data = next(pin for pin in pins if flop.pin_types[pin] == "data")
    quiet = function.sensitising_states(logic, data, flop.output, pins)[0]
    levels = {name: 0 for name in pins}
    levels.update(dict(quiet.side))
    levels[data] = level
    return levels


def level_source(level):
    return "{vdd}" if level else "0"


def _off_level(value, level, vdd):
    return abs(value - level * vdd) > LEVEL_SHARE * vdd


# Netlist at the top level

def _device_nodes(tokens):
    """Positions of the node tokens of one device line."""
    kind = tokens[0][0].upper()
    if kind in "RC":
        return range(1, 3)
    if kind == "X":
        named = [index for index, token in enumerate(tokens) if "=" in token]
        end = named[0] if named else len(tokens)
        return range(1, end - 1)
    raise LeakageError(f"device {tokens[0]}: snorc places only X, R and C lines of an extracted cell at the top level")


def flat_netlist(text, cell, ports):
    """The cell's devices at the top level with its nets joined as the leakage deck joins them, every inner net renamed
    to a name that ngspice's vectors can carry (Magic's may hold '#'); returns the lines and the inner nodes."""
    header, body, names = None, [], {}
    inside = False
    for line in leakage.joined_nets(text).splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if header is not None or tokens[1] != cell:
                raise LeakageError(f"cell {cell}: the netlist holds a subcircuit {tokens[1]} beside its own")
            header, inside = tokens[2:], True
            if sorted(header) != sorted(ports):
                raise LeakageError(f"cell {cell}: the netlist's ports {' '.join(header)} are not {' '.join(ports)}")
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            raise LeakageError(f"cell {cell}: line {line!r} lies outside its subcircuit")
        for index in _device_nodes(tokens):
            net = tokens[index]
            if net not in header and net != "0":
                names.setdefault(net, "n_" + _UNSAFE.sub("_", net))
                tokens[index] = names[net]
        body.append(" ".join(tokens))
    if header is None:
        raise LeakageError(f"cell {cell}: no subcircuit {cell} in the netlist")
    inner = sorted(set(names.values()))
    if len(inner) != len(names):
        raise LeakageError(f"cell {cell}: two nets share a node name once renamed")
    return body, inner


# Leakage: a transient stores Q, then an op from its end

def settle_time(cell, flop):
    if flop.times is None:
        raise MeasureError(f"cell {cell}: the flop has no settle time for its corner")
    return flop.times[0]


def store_times(settle):
    """The storing pulse's edges and the stop (s): the clock falls at t0, rises at t1, the inputs move at t2."""
    t0 = START_TIME
    return t0, t0 + settle, t0 + 2 * settle, t0 + 3 * settle


def store_block(index, state, stored, nodes, stop):
    """One state's transient: the store levels, the state's levels, and every node's level at the end."""
    when = leakage.state_when(state)
    lines = [f"* state {when}"]
    lines += [f"alterparam store_{name.lower()}={level}" for name, level in stored.items()]
    lines += [f"alterparam state_{name.lower()}={level}" for name, level in state.items()]
    lines += ["reset", f"tran {stop / 1000:.4g} {stop:.9g}"]
    lines += [f"meas tran v_{node} find v({node}) at={stop - 1e-12:.9g}" for node in nodes]
    values = " ".join(f"{node}=$&v_{node}" for node in nodes)
    lines.append(f'echo "REC s{index} {values}"')
    return "\n".join(lines)


def store_deck(cell, flop, inputs, body, nodes, corner, states, model_set="combined"):
    """Deck of one transient for each state, the output stored at the state's level and the inputs then moved."""
    output = flop.output
    t0, t1, t2, stop = store_times(settle_time(cell, flop))
    parameters = [f"store_{name.lower()}=0" for name in flop.data_pins] + [f"state_{name.lower()}=0" for name in inputs]
    sources = []
    for name in inputs:
        if name == flop.clock:
            stimulus = "0 {vdd} {t0} {vdd} {t0+fast} 0 {t1} 0 {t1+fast} {vdd} {t2} {vdd}"
        else:
            stimulus = f"0 {{store_{name.lower()}*vdd}} {{t2}} {{store_{name.lower()}*vdd}}"
        sources.append(f"v{name.lower()} {name} 0 pwl({stimulus} {{t2+fast}} {{state_{name.lower()}*vdd}})")
    blocks = []
    for index, state in enumerate(states):
        stored = store_levels(flop, state[output])
        blocks.append(store_block(index, {name: state[name] for name in inputs}, stored, nodes, stop))
    template = Template((DECKS / "flop_store.sp").read_text())
    return template.substitute(
        cell=cell,
        corner=corner.name,
        models=kit.model_header(corner.name, models=model_set),
        netlist="\n".join(body),
        options=ngspice.OPTIONS,
        temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}",
        fast=f"{STORE_RAMP:.9g}",
        t0=f"{t0:.9g}",
        t1=f"{t1:.9g}",
        t2=f"{t2:.9g}",
        levels=" ".join(parameters),
        supplies=measure.supply_lines(),
        sources="\n".join(sources),
        states="\n\n".join(blocks),
    )


def read_store(output, source, states, nodes, flop, vdd):
    """Every node's level at the end of each state's transient, as {index: {node: V}}; the output must be at the
    state's level."""
    records = ngspice.parse_records(output, source=source)
    keys = [f"s{index}" for index in range(len(states))]
    missed = ngspice.check_records(records, keys, nodes, source=source)
    if missed:
        raise LeakageError(f"{source}: no level of every node at {', '.join(missed)}")
    for key, state in zip(keys, states):
        value = records[key][flop.output]
        if _off_level(value, state[flop.output], vdd):
            raise LeakageError(f"{source}: {leakage.state_name(leakage.state_when(state))}: the storing pulse left "
                               f"{flop.output} at {value:.4g} V where the state holds {state[flop.output] * vdd:g} V")
    return {index: records[key] for index, key in enumerate(keys)}


def state_lines(index, inputs, vdd, output):
    """The leakage deck's gmin stepping of one input state, each record also giving the output's level."""
    block = leakage.state_block(index, inputs, vdd)
    block, reads = re.subn(r"^(\s*)let ireturn = ", rf"\1let qlevel = v({output})\n\1let ireturn = ", block, flags=re.M)
    block, records = re.subn(r'isupply=\$&isupply"$', 'isupply=$&isupply qlevel=$&qlevel"', block, flags=re.M)
    if not reads or reads != records:
        raise LeakageError("the leakage deck's stepping no longer reads ireturn once for each record")
    return block


def state_deck(cell, flop, inputs, body, nodes, levels, corner, index, state, model_set="combined"):
    """Deck of one state's op at each gmin, every node set to its level at the end of the storing transient."""
    vdd = corner.vdd
    when = leakage.state_when(state)
    template = Template((DECKS / "flop_leakage.sp").read_text())
    return template.substitute(
        cell=cell,
        corner=corner.name,
        when=when,
        models=kit.model_header(corner.name, models=model_set),
        netlist="\n".join(body),
        options=ngspice.OPTIONS,
        temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}",
        supplies=measure.supply_lines(),
        inputs="\n".join(f"v{name.lower()} {name} 0 0" for name in inputs),
        nodesets="\n".join(f".nodeset v({node})={levels[node]:.9g}" for node in nodes),
        state=state_lines(index, {name: state[name] for name in inputs}, vdd, flop.output),
    )


STATE_FIELDS = ("ireturn", "isupply", "qlevel")


def read_state(output, source, index, state, flop, vdd):
    """Power (W) at each gmin that the deck stepped to, as [(gmin, power), ...]; the output must stay at the state's
    level in every op and the sources must balance."""
    when = leakage.state_when(state)
    level = state[flop.output]
    records = ngspice.parse_records(output, source=source)
    powers, expected = [], []
    for gmin in leakage.GMINS:
        key = leakage.point_key(index, gmin)
        expected.append(key)
        if key not in records:
            break
        if ngspice.check_records({key: records[key]}, [key], STATE_FIELDS, source=source):
            raise LeakageError(f"{source}: no current or level at point {key}")
        record = records[key]
        if _off_level(record["qlevel"], level, vdd):
            raise LeakageError(f"{source}: {leakage.state_name(when)} at gmin {gmin:g}: the op put {flop.output} at "
                               f"{record['qlevel']:.4g} V where the state holds {level * vdd:g} V")
        leakage.check_balance(source, when, gmin, record["isupply"], record["ireturn"])
        # ngspice prints -0 for a sum of zero currents, which is written as 0
        power = vdd * record["ireturn"] if record["ireturn"] else 0.0
        if power < 0:
            raise LeakageError(f"{source}: {leakage.state_name(when)} draws {power:.3g} W at gmin {gmin:g}")
        powers.append((gmin, power))
        if leakage.settle(powers):
            break
    ngspice.check_records(records, expected, STATE_FIELDS, source=source)
    return powers


def _run(deck, folder, name, source):
    try:
        return ngspice.run(deck, folder, name)
    except ngspice.NgspiceError as error:
        raise LeakageError(f"{source}: {error}") from None


def stepped_states(cell, flop, ports, netlist, corner, run_dir, states=None, model_set="combined"):
    """Power (W) at each gmin stepped to of the given states (by default every one), as {when: [(gmin, power), ...]}.

    One transient stores every state, and each state's op then runs in a process and folder of its own.
    """
    inputs = flop_inputs(flop, ports)
    states = flop_states(inputs, flop.output) if states is None else states
    body, inner = flat_netlist(Path(netlist).read_text(), cell, ports)
    nodes = inner + [flop.output]
    source = f"{cell} at {corner.name} leakage"
    run_dir = Path(run_dir)

    deck = store_deck(cell, flop, inputs, body, nodes, corner, states, model_set)
    output = _run(deck, run_dir / "store", "store", source)
    levels = read_store(output, f"{source} store", states, nodes, flop, corner.vdd)

    steps = {}
    for index, state in enumerate(states):
        label = f"state-{level_text(state)}"
        deck = state_deck(cell, flop, inputs, body, nodes, levels[index], corner, index, state, model_set)
        output = _run(deck, run_dir / label, label, source)
        steps[leakage.state_when(state)] = read_state(output, source, index, state, flop, corner.vdd)
    return steps


def flop_leakage(cell, flop, ports, netlist, corner, run_dir, model_set="combined"):
    """Static power (W) of every state of the inputs and the output, keyed by its when string (inputs in port order,
    then the output), each settled in gmin as the combinational leakage is."""
    steps = stepped_states(cell, flop, ports, netlist, corner, run_dir, model_set=model_set)
    return {when: power for when, (_, power, _) in leakage.settle_states(cell, corner, steps).items()}


# Input pins toggled with the output held

@dataclass(frozen=True)
class ToggleSide:
    """One deck of a pin's toggles: the other inputs' levels and the output's stored level."""

    pin: str
    side: tuple  # ((pin, level), ...) of the data pins that do not toggle
    level: int  # the output's stored level
    clock: int = 0  # the clock's level while a data pin toggles

    @property
    def label(self):
        levels = "".join(str(level) for _, level in self.side)
        return f"{self.pin}-toggle-{levels}-q{self.level}" + (f"-c{self.clock}" if self.clock else "")


@dataclass
class TogglePower:
    pin: str
    rise_power: np.ndarray  # pJ per slew
    fall_power: np.ndarray
    rise_capacitance: float  # pF
    fall_capacitance: float
    transients: int = 0  # one for each edge of each slew of each side


def toggle_sides(flop, pin):
    """The clock with every data level under which next_state is the output's level, or a data pin in each side state
    that lets it decide next_state, each with the output low and high."""
    logic = function.Function(flop.next_state)
    pins = flop.data_pins
    sides = []
    for level in (0, 1):
        if pin == flop.clock:
            for levels in itertools.product((0, 1), repeat=len(pins)):
                if logic({name: bool(value) for name, value in zip(pins, levels)}) == bool(level):
                    sides.append(ToggleSide(pin, tuple(zip(pins, levels)), level))
            continue
        for state in function.sensitising_states(logic, pin, flop.output, pins):
            levels = dict(state.side)
            for clock in (0, 1):
                sides.append(ToggleSide(pin, tuple((name, levels.get(name, 0)) for name in pins if name != pin), level, clock))
    return sides


def toggle_times(slew, conditions, settle):
    """Store pulse edges t0 and t1, the move to the side state at t2, the pin's edge at tm and the stop (s)."""
    t0 = START_TIME
    tm = t0 + 3 * settle
    stop = tm + measure.window(slew, conditions.loads[0], conditions.ramp_factor)
    return tuple(float(f"{time:.9g}") for time in (t0, t0 + settle, t0 + 2 * settle, tm, stop))


def toggle_sources(side, flop, inputs):
    """The inputs' sources of one deck: the store, the side state at t2 and the pin's edge from vfrom to vto at tm."""
    stored = store_levels(flop, side.level)
    levels = dict(side.side)
    edge = "{tm} {vfrom} {tm+ramp} {vto}"
    lines = []
    for name in inputs:
        if name == flop.clock:
            clock = "0 {vdd} {t0} {vdd} {t0+fast} 0 {t1} 0 {t1+fast} {vdd}"
            # a data pin toggles with the master latch open (clock low) or shut (clock high)
            after = f"{{t2}} {{vdd}} {{t2+fast}} {{vfrom}} {edge}" if name == side.pin else "{t2} {vdd} {t2+fast} 0" if not side.clock else ""
            lines.append(f"v{name.lower()} {name} 0 pwl({clock} {after})")
            continue
        start = level_source(stored[name])
        after = f"{{vfrom}} {edge}" if name == side.pin else level_source(levels[name])
        lines.append(f"v{name.lower()} {name} 0 pwl(0 {start} {{t2}} {start} {{t2+fast}} {after})")
    return lines


def charge_names(inputs):
    return SUPPLIES + tuple(f"v{name.lower()}" for name in inputs)


def toggle_fields(edge, inputs):
    names = [f"qlow{edge}", f"qhigh{edge}", f"qstart{edge}", f"qend{edge}"]
    return tuple(names + [f"q{edge}_{source}" for source in charge_names(inputs)])


def toggle_block(key, slew, side, conditions, flop, inputs):
    """Both edges of one slew, each a transient of its own from the store."""
    _, _, t2, tm, stop = toggle_times(slew, conditions, flop.times[0])
    vdd = conditions.corner.vdd
    output = flop.output
    step = max(0.5e-12, (stop - tm) / 1000)
    lines = [f"* point {key}", f"alterparam ramp={conditions.ramp_factor * slew:.9g}"]
    for edge, direction, before, after in EDGES:
        lines += [
            f"* {direction} after the store",
            f"alterparam vfrom={before * vdd:.9g}",
            f"alterparam vto={after * vdd:.9g}",
            "reset",
            f"tran {step:.4g} {stop:.9g} 0 {max(step, LARGEST_STEP):.4g}",
        ]
        lines += [
            f"meas tran qlow{edge} min v({output}) from={t2:.9g} to={stop:.9g}",
            f"meas tran qhigh{edge} max v({output}) from={t2:.9g} to={stop:.9g}",
            f"meas tran qstart{edge} find v({output}) at={tm:.9g}",
            f"meas tran qend{edge} find v({output}) at={stop - 1e-12:.9g}",
        ]
        lines += [f"meas tran q{edge}_{source} integ i({source}) from={tm:.9g} to={stop:.9g}" for source in charge_names(inputs)]

        # keep the readings in a variable, since the next reset starts a new plot
        values = " ".join(f"{name}=$&{name}" for name in toggle_fields(edge, inputs))
        lines.append(f'set edge{edge} = "{values}"')
    edges = " ".join(f"$edge{edge}" for edge, *_ in EDGES)
    lines.append(f'echo "REC {key} {edges}"')
    return "\n".join(lines)


def side_levels(side, flop):
    """Every input but the pin at its level through the deck, the clock's among them while a data pin toggles."""
    levels = dict(side.side)
    if side.pin != flop.clock:
        levels[flop.clock] = side.clock
    return levels


def side_when(side, flop, names):
    """When string of the named pins that keep their level through the deck, the output among them."""
    levels = {**side_levels(side, flop), flop.output: side.level}
    return leakage.state_when({name: levels[name] for name in names if name in levels})


def toggle_deck(cell, side, conditions, flop, inputs, points):
    """Deck of a list of (key, slew) points of one side."""
    t0, t1, t2, tm, _ = toggle_times(conditions.slews[0], conditions, flop.times[0])
    template = Template((DECKS / "flop_toggle.sp").read_text())
    return template.substitute(
        cell=cell,
        pin=side.pin,
        when=side_when(side, flop, inputs),
        output=flop.output,
        level=f"{side.level * conditions.corner.vdd:g}",
        **measure.deck_settings(conditions),
        fast=f"{conditions.ramp_factor * conditions.slews[0]:.9g}",
        t0=f"{t0:.9g}",
        t1=f"{t1:.9g}",
        t2=f"{t2:.9g}",
        tm=f"{tm:.9g}",
        sources="\n".join(toggle_sources(side, flop, inputs)),
        ports=" ".join(conditions.ports),
        load=f"{conditions.loads[0]:.9g}",
        points="\n\n".join(toggle_block(key, slew, side, conditions, flop, inputs) for key, slew in points),
    )


def check_held(record, edge, direction, level, vdd, source, output):
    """The output must stay within 10% of vdd of its stored level from the side state's move to the stop."""
    low, high = record[f"qlow{edge}"], record[f"qhigh{edge}"]
    if _off_level(low, level, vdd) or _off_level(high, level, vdd):
        raise MeasureError(f"{source}: {output} does not hold over the {direction}, it spans {low:.4g} to {high:.4g} V "
                           f"where the store set {level * vdd:g} V")


def check_toggle_balance(record, edge, direction, inputs, load, source):
    """Fail unless the charges of every source over the edge's window, with the load's, sum to near 0.

    Nothing in the cell connects to the deck's ground, so the currents of the sources and of the load into it sum to 0
    at every instant.
    """
    charges = [record[f"q{edge}_{name}"] for name in charge_names(inputs)]
    charges.append(load * (record[f"qend{edge}"] - record[f"qstart{edge}"]))
    residual = sum(charges)
    largest = max(abs(charge) for charge in charges)
    if abs(residual) > max(BALANCE_SHARE * largest, BALANCE_FLOOR):
        raise MeasureError(f"{source}: over the {direction} the sources' charges sum to {residual:.4g} C against a largest of "
                           f"{largest:.4g} C, where {BALANCE_SHARE:.1%} or {BALANCE_FLOOR:g} C is allowed")


def toggle_sweep(cell, side, conditions, flop, inputs, run_dir):
    """Energy from the supplies (J), charge into the pin (C) and window (s) of each edge at each slew of one side."""
    source = f"{cell} {side.pin} with {side_when(side, flop, inputs + [flop.output])}"
    points = [(str(index), slew) for index, slew in enumerate(conditions.slews)]
    vdd = conditions.corner.vdd
    output = ngspice.run(toggle_deck(cell, side, conditions, flop, inputs, points), Path(run_dir), side.label)
    records = ngspice.parse_records(output, source=source)
    fields = tuple(name for edge, *_ in EDGES for name in toggle_fields(edge, inputs))
    missed = ngspice.check_records(records, [key for key, _ in points], fields, source=source)
    if missed:
        raise MeasureError(f"{source}: a measure missed at slews {', '.join(missed)}")
    results = []
    for key, slew in points:
        record = records[key]
        _, _, _, tm, stop = toggle_times(slew, conditions, flop.times[0])
        edges = []
        for edge, direction, _, _ in EDGES:
            where = f"{source} at slew {slew * 1e9:g} ns"
            check_held(record, edge, direction, side.level, vdd, where, flop.output)
            check_toggle_balance(record, edge, direction, inputs, conditions.loads[0], where)
            energy = -vdd * (record[f"q{edge}_vpwr"] + record[f"q{edge}_vpb"])
            # charge into the pin: a source's current is positive into its plus node
            charge = -record[f"q{edge}_v{side.pin.lower()}"]
            edges.append((energy, charge, stop - tm))
        results.append(edges)
    return results


def toggle_power(cell, flop, pin, conditions, run_dir, leak):
    """Energy (pJ) from the supplies per rise and fall of pin with the output held, less the leakage of the state after
    the edge over its window, and charge over swing (pF), averaged over the side states and both output levels.

    leak holds the power (W) of every state as flop_leakage keys it.
    """
    inputs = flop_inputs(flop, conditions.ports)
    if pin not in inputs:
        raise MeasureError(f"{cell} {pin}: not one of the flop's inputs {', '.join(inputs)}")
    if len(conditions.slews) == 0 or len(conditions.loads) == 0:
        raise MeasureError(f"{cell} {pin}: no slew or load to measure at")
    # fail before any run where the flop has no times for its corner
    settle_time(cell, flop)
    vdd = conditions.corner.vdd
    sides = toggle_sides(flop, pin)

    # the state after each edge, whose leakage over the edge's window is taken off its energy
    after_edge = {}
    for side in sides:
        for _, direction, _, after in EDGES:
            levels = {**side_levels(side, flop), pin: after, flop.output: side.level}
            after_edge[side, direction] = leakage.state_when({name: levels[name] for name in inputs + [flop.output]})
    absent = sorted(set(after_edge.values()) - set(leak))
    if absent:
        raise MeasureError(f"{cell} {pin}: no leakage for states {', '.join(absent)}")

    # sweep each side in a process and folder of its own
    rise = np.zeros((len(sides), len(conditions.slews)))
    fall = np.zeros_like(rise)
    charges = {"rise": [], "fall": []}
    for row, side in enumerate(sides):
        results = toggle_sweep(cell, side, conditions, flop, inputs, Path(run_dir) / side.label)
        for column, edges in enumerate(results):
            for (_, direction, _, _), table, (energy, charge, span) in zip(EDGES, (rise, fall), edges):
                table[row, column] = (energy - leak[after_edge[side, direction]] * span) * 1e12
                charges[direction].append(charge)
    rise_capacitance = np.mean(charges["rise"]) / vdd * 1e12
    fall_capacitance = -np.mean(charges["fall"]) / vdd * 1e12
    if rise_capacitance <= 0 or fall_capacitance <= 0:
        raise MeasureError(f"{cell} {pin}: charge over swing gives {rise_capacitance:.3g} and {fall_capacitance:.3g} pF")
    transients = len(EDGES) * len(sides) * len(conditions.slews)
    return TogglePower(pin, rise.mean(axis=0), fall.mean(axis=0), rise_capacitance, fall_capacitance, transients)
