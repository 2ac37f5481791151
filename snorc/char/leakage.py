# Leakage of every input state

import itertools
from pathlib import Path
from string import Template

from snorc import kit, ngspice
from snorc.char.measure import DECKS, supply_lines


class LeakageError(Exception):
    pass


def input_states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def state_when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def leakage_deck(cell, inputs, ports, netlist, corner, model_set="combined"):
    vdd = corner.vdd
    sources = "\n".join(f"v{name.lower()} {name} 0 0" for name in inputs)
    blocks = []
    for index, state in enumerate(input_states(inputs)):
        lines = [f"* state {state_when(state)}"]
        lines += [f"alter v{name.lower()} dc={vdd if level else 0:g}" for name, level in state.items()]
        lines += ["op", "let ipwr = i(vpwr)", "let ipb = i(vpb)", f'echo "REC s{index} ipwr=$&ipwr ipb=$&ipb"']
        blocks.append("\n".join(lines))
    template = Template((DECKS / "leakage.sp").read_text())
    return template.substitute(
        cell=cell,
        corner=corner.name,
        models=kit.model_header(corner.name, models=model_set),
        netlist=Path(netlist).resolve(),
        options=ngspice.OPTIONS,
        temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}",
        supplies=supply_lines(),
        inputs=sources,
        ports=" ".join(ports),
        states="\n\n".join(blocks),
    )


def leakage(cell, inputs, ports, netlist, corner, run_dir, model_set="combined"):
    """Static power (W) drawn from VPWR and VPB in each input state, keyed by its when string."""
    output = ngspice.run(leakage_deck(cell, inputs, ports, netlist, corner, model_set), Path(run_dir), "leakage")
    states = input_states(inputs)
    keys = [f"s{index}" for index in range(len(states))]
    records = ngspice.parse_records(output, source=f"{cell} leakage")
    missed = ngspice.check_records(records, keys, ("ipwr", "ipb"), source=f"{cell} leakage")
    if missed:
        raise LeakageError(f"{cell} leakage: no current in states {', '.join(missed)}")
    result = {}
    for key, state in zip(keys, states):
        power = -corner.vdd * (records[key]["ipwr"] + records[key]["ipb"])
        if power <= 0:
            raise LeakageError(f"{cell} leakage: state {state_when(state)} draws {power:.3g} W")
        result[state_when(state)] = power
    return result
