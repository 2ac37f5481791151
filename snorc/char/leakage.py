# Leakage of every input state

import itertools
import math
from pathlib import Path
from string import Template

from snorc import kit, ngspice
from snorc.char.measure import DECKS, supply_lines
from snorc.extract.spice import node_net

GMINS = (1e-15, 1e-16, 1e-17, 1e-18)
GMIN_SHARE = 0.02


class LeakageError(Exception):
    pass


def input_states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def state_when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def point_key(index, gmin):
    return f"s{index}_g{-round(math.log10(gmin))}"


def gmin_share(upper, lower):
    """Share of gmin current left in the lower of two readings a decade of gmin apart.

    The gmin current falls tenfold with each decade, so (P(g) - P(g/10)) / 9 is what remains of it in P(g/10).
    """
    return (upper - lower) / 9 / lower


def settle(powers):
    """(gmin, power, share) of the first reading whose gmin share is under the limit, or None."""
    for (_, upper), (gmin, lower) in zip(powers, powers[1:]):
        share = gmin_share(upper, lower)
        if abs(share) < GMIN_SHARE:
            return gmin, lower, share
    return None


def state_block(index, state, vdd):
    lines = [f"* state {state_when(state)}"]
    lines += [f"alter v{name.lower()} dc={vdd if level else 0:g}" for name, level in state.items()]

    # Read the current that returns through the sources at 0 V, which by KCL equals what the sources at vdd
    # deliver. The currents of the sources at vdd carry rounding of a few femtoamperes, as much as a cold state
    # leaks. With the reference moved to VPWR, that side read what the 0 V side reads here to four digits.
    grounded = ["vgnd", "vnb"] + [f"v{name.lower()}" for name, level in state.items() if not level]
    returned = " + ".join(f"i({source})" for source in grounded)

    # step down only while the share stays at the limit or above, judged on the printed figures as read_steps does
    last = len(GMINS) - 1
    depth = 0
    for step, gmin in enumerate(GMINS):
        block = [
            f"option gmin={gmin:g}",
            "op",
            f"let ireturn = {returned}",
            f'echo "REC {point_key(index, gmin)} ireturn=$&ireturn"',
        ]
        if step == 0:
            block += ['set lower = "$&ireturn"']
        elif step < last:
            block += [
                'set upper = "$lower"',
                'set lower = "$&ireturn"',
                "let share = abs(($upper - $lower) / 9 / $lower)",
                f"if share ge {GMIN_SHARE:g}",
            ]
        lines += ["  " * depth + line for line in block]
        if 0 < step < last:
            depth += 1
    lines += ["  " * level + "end" for level in reversed(range(depth))]
    return "\n".join(lines)


def net_name(token):
    return token if "=" in token else node_net(token)


def joined_nets(text):
    """The netlist with Magic's subnodes (NET.n1, NET.t0) joined to their net and the resistors inside a net dropped.

    Picoamperes drop nanovolts across the extracted resistors, so the operating point does not need them. Left in,
    their sub-ohm values put 47 S beside 1e-18 S of gmin in one matrix. ngspice then found no operating point for
    6 of the 64 states and gmins of a2bb2o_1 at ss_n40C_1v60, and at tt it read VGND 4.7 pA apart from VPWR.
    """
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            lines.append(line)
            continue
        nodes = [net_name(token) for token in tokens[1:]]
        if tokens[0][0] in "RrCc" and nodes[0] == nodes[1]:
            continue
        lines.append(" ".join([tokens[0]] + nodes))
    return "\n".join(lines) + "\n"


def leakage_deck(cell, inputs, ports, netlist, corner, model_set="combined"):
    vdd = corner.vdd
    sources = "\n".join(f"v{name.lower()} {name} 0 0" for name in inputs)
    blocks = [state_block(index, state, vdd) for index, state in enumerate(input_states(inputs))]
    template = Template((DECKS / "leakage.sp").read_text())
    return template.substitute(
        cell=cell,
        corner=corner.name,
        models=kit.model_header(corner.name, models=model_set),
        netlist=joined_nets(Path(netlist).read_text()),
        options=ngspice.OPTIONS,
        temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}",
        supplies=supply_lines(),
        inputs=sources,
        ports=" ".join(ports),
        states="\n\n".join(blocks),
    )


def read_steps(output, cell, inputs, corner):
    """Power (W) of every input state at each gmin the deck stepped to, as {when: [(gmin, power), ...]}."""
    source = f"{cell} at {corner.name} leakage"
    records = ngspice.parse_records(output, source=source)
    steps = {}
    expected = []
    for index, state in enumerate(input_states(inputs)):
        when = state_when(state)
        powers = []
        for gmin in GMINS:
            key = point_key(index, gmin)
            expected.append(key)
            current = records.get(key, {}).get("ireturn")
            if current is None:
                break
            power = corner.vdd * current
            if power <= 0:
                raise LeakageError(f"{source}: state {when} draws {power:.3g} W at gmin {gmin:g}")
            powers.append((gmin, power))
            if settle(powers):
                break
        steps[when] = powers

    # exactly the records that the deck's stepping leads to
    missed = [key for key in expected if key in records and records[key].get("ireturn") is None]
    if missed:
        raise LeakageError(f"{source}: no current at points {', '.join(missed)}")
    ngspice.check_records(records, expected, ("ireturn",), source=source)
    return steps


def stepped_leakage(cell, inputs, ports, netlist, corner, run_dir, model_set="combined"):
    """Power (W) of every input state at each gmin the deck stepped to."""
    try:
        output = ngspice.run(leakage_deck(cell, inputs, ports, netlist, corner, model_set), Path(run_dir), "leakage")
    except ngspice.NgspiceError as error:
        raise LeakageError(f"{cell} at {corner.name} leakage: {error}") from None
    return read_steps(output, cell, inputs, corner)


def leakage(cell, inputs, ports, netlist, corner, run_dir, model_set="combined"):
    """Static power (W) of each input state, keyed by its when string, once its gmin share has settled."""
    result = {}
    for when, powers in stepped_leakage(cell, inputs, ports, netlist, corner, run_dir, model_set).items():
        settled = settle(powers)
        if settled is None:
            figures = ", ".join(f"{power * 1e15:.4g} fW at {gmin:g}" for gmin, power in powers)
            shares = ", ".join(f"{gmin_share(upper, lower):.1%}" for (_, upper), (_, lower) in zip(powers, powers[1:]))
            raise LeakageError(
                f"{cell} at {corner.name}: state {when} reads {figures}; its extrapolated gmin share stays at "
                f"{GMIN_SHARE:.0%} or more down to gmin {GMINS[-1]:g} ({shares})"
            )
        result[when] = settled[1]
    return result
