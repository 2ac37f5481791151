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
CELL_SHARE = 0.02

# The sources at vdd and at 0 V must agree within 1% of the larger current or within 3 fA. Across 7 cells and 5
# corners, every reading of 100 fA or more agreed within 0.34%, and no smaller reading was more than 1.8 fA apart
# (mux2i_4 at ff_n40C_1v95). That is the solver's rounding, which is more than a cold state leaks.
BALANCE_SHARE = 0.01
BALANCE_FLOOR = 3e-15


class LeakageError(Exception):
    pass


def input_states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def state_when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def when_after(pin, level, side, inputs):
    """When string of every input once pin has moved to level; inputs outside side sit at 0."""
    levels = {name: 0 for name in inputs}
    levels.update(dict(side))
    levels[pin] = level
    return state_when(levels)


def point_key(index, gmin):
    return f"s{index}_g{-round(math.log10(gmin))}"


def gmin_power(upper, lower):
    """Gmin power left in the lower of two readings a decade of gmin apart.

    The gmin current falls tenfold with each decade, so (P(g) - P(g/10)) / 9 is what remains of it in P(g/10).
    """
    return (upper - lower) / 9


def gmin_share(upper, lower):
    """Share of gmin power in the lower reading.

    A lower reading of exactly 0 A has no share. After another 0 it has settled, because nothing in the cell moves
    with gmin, and after a current it has not, so the stepping goes on.
    """
    if lower == 0:
        return 0.0 if upper == 0 else math.inf
    return gmin_power(upper, lower) / lower


def settle(powers):
    """(gmin, power, share) of the first reading whose gmin share is under the limit, or None."""
    for (_, upper), (gmin, lower) in zip(powers, powers[1:]):
        share = gmin_share(upper, lower)
        if abs(share) < GMIN_SHARE:
            return gmin, lower, share
    return None


def state_name(when):
    return f"state {when}" if when else "the state without inputs"


def check_balance(source, when, gmin, supplied, returned):
    """Fail unless what the sources at vdd deliver returns through the sources at 0 V."""
    residual = abs(supplied - returned)
    larger = max(abs(supplied), abs(returned))

    # A return of exactly 0 A is written as 0 W, so it balances only against a supply of exactly 0 A. The 3 fA floor
    # stands for rounding in two solved currents, and here it would let up to 3 fA that nothing returns go unwritten.
    if returned == 0 and supplied != 0:
        raise LeakageError(
            f"{source}: {state_name(when)} at gmin {gmin:g}: the sources at vdd deliver {supplied:.5g} A and none "
            "of it returns through those at 0 V, where a return of exactly 0 A needs a supply of exactly 0 A"
        )
    if residual > max(BALANCE_SHARE * larger, BALANCE_FLOOR):
        raise LeakageError(
            f"{source}: {state_name(when)} at gmin {gmin:g}: the sources at vdd deliver {supplied:.5g} A and "
            f"{returned:.5g} A returns through those at 0 V, {residual / larger:.2%} apart where "
            f"{BALANCE_SHARE:.0%} or {BALANCE_FLOOR * 1e15:g} fA is allowed"
        )


def state_block(index, state, vdd):
    lines = [f"* state {state_when(state)}"]
    lines += [f"alter v{name.lower()} dc={vdd if level else 0:g}" for name, level in state.items()]

    # Read the current that returns through the sources at 0 V as the leakage, and what the sources at vdd deliver
    # beside it for the balance check.
    grounded = ["vgnd", "vnb"] + [f"v{name.lower()}" for name, level in state.items() if not level]
    raised = ["vpwr", "vpb"] + [f"v{name.lower()}" for name, level in state.items() if level]
    returned = " + ".join(f"i({source})" for source in grounded)
    supplied = " + ".join(f"i({source})" for source in raised)

    # step down only while the share stays at the limit or above, judged on the printed figures as read_steps does
    # and with a reading of 0 A taken as gmin_share takes it, since ngspice stops on a division by 0
    last = len(GMINS) - 1
    depth = 0
    for step, gmin in enumerate(GMINS):
        block = [
            f"option gmin={gmin:g}",
            "op",
            f"let ireturn = {returned}",
            f"let isupply = -({supplied})",
            f'echo "REC {point_key(index, gmin)} ireturn=$&ireturn isupply=$&isupply"',
        ]
        if step == 0:
            block += ['set lower = "$&ireturn"']
        elif step < last:
            block += [
                'set upper = "$lower"',
                'set lower = "$&ireturn"',
                "if $lower eq 0",
                "  let share = $upper ne 0",
                "else",
                "  let share = abs(($upper - $lower) / 9 / $lower)",
                "end",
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
            record = records.get(key, {})
            current, supplied = record.get("ireturn"), record.get("isupply")
            if current is None:
                break

            # a record without its supply current fails below, once the stepping has named every record
            if supplied is not None:
                check_balance(source, when, gmin, supplied, current)
            # ngspice prints -0 for a sum of zero currents, which is written as 0
            power = corner.vdd * current if current else 0.0
            if power < 0:
                raise LeakageError(f"{source}: {state_name(when)} draws {power:.3g} W at gmin {gmin:g}")
            powers.append((gmin, power))
            if settle(powers):
                break
        steps[when] = powers

    # exactly the records that the deck's stepping leads to
    fields = ("ireturn", "isupply")
    missed = [key for key in expected if any(records.get(key, {}).get(field, 0) is None for field in fields)]
    if missed:
        raise LeakageError(f"{source}: no current at points {', '.join(missed)}")
    ngspice.check_records(records, expected, fields, source=source)
    return steps


def stepped_leakage(cell, inputs, ports, netlist, corner, run_dir, model_set="combined"):
    """Power (W) of every input state at each gmin the deck stepped to."""
    try:
        output = ngspice.run(leakage_deck(cell, inputs, ports, netlist, corner, model_set), Path(run_dir), "leakage")
    except ngspice.NgspiceError as error:
        raise LeakageError(f"{cell} at {corner.name} leakage: {error}") from None
    return read_steps(output, cell, inputs, corner)


def settle_states(cell, corner, steps):
    """(gmin, power, rule) written for every state, keyed by its when string."""
    own = {when: settle(powers) for when, powers in steps.items()}
    figures = {when: own[when][1] if own[when] else powers[-1][1] for when, powers in steps.items()}
    cell_power = sum(figures.values()) / len(figures)

    # Accept a state still moving at the last gmin when its gmin power there is under 2% of the cell's leakage.
    # A cold state can leak as little as the 2.6 aW that 1e-18 S draws across one junction reversed by 1.6 V, so
    # its own share never settles, but its error is still small against the mean of all states.
    result, failures = {}, []
    for when, powers in steps.items():
        if own[when]:
            result[when] = (*own[when][:2], "own share")
            continue
        excess = gmin_power(powers[-2][1], powers[-1][1])
        if powers[-1][0] == GMINS[-1] and abs(excess) < CELL_SHARE * cell_power:
            result[when] = (*powers[-1], "cell floor")
            continue
        readings = ", ".join(f"{power * 1e15:.4g} fW at {gmin:g}" for gmin, power in powers)
        shares = ", ".join(f"{gmin_share(upper, lower):.1%}" for (_, upper), (_, lower) in zip(powers, powers[1:]))
        against = f"{abs(excess) / cell_power:.2%} of" if cell_power else "more than"
        failures.append(
            f"{cell} at {corner.name}: {state_name(when)} reads {readings}; its extrapolated gmin share stays at "
            f"{GMIN_SHARE:.0%} or more down to gmin {powers[-1][0]:g} ({shares}), and its gmin power there, "
            f"{excess * 1e15:.4g} fW, is {against} the cell's leakage of "
            f"{cell_power * 1e15:.4g} fW, against the {CELL_SHARE:.0%} allowed"
        )
    if failures:
        raise LeakageError("; ".join(failures))
    return result


def leakage(cell, inputs, ports, netlist, corner, run_dir, model_set="combined"):
    """Static power (W) of each input state, keyed by its when string, as settle_states writes it."""
    steps = stepped_leakage(cell, inputs, ports, netlist, corner, run_dir, model_set)
    return {when: power for when, (_, power, _) in settle_states(cell, corner, steps).items()}
