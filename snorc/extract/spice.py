# SPICE netlist reader and writer

import re
from dataclasses import dataclass, field

from snorc.extract import ExtractError


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)

# extresist's subnodes of a net: NET.n0, NET.t1
SUBNODE = re.compile(r"(.+)\.[nt]\d+")


def spice_number(text):
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIX[match.group(2).lower()]
    return value


def node_net(node):
    """Name of the net that a node of Magic's netlist belongs to, without extresist's .nK or .tK."""
    match = SUBNODE.fullmatch(node)
    return match.group(1) if match else node


# Netlists
@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Element:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def parse_device(line, source="netlist"):
    tokens = line.split()
    params = {}
    names = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise ExtractError(f"{source}: garbled device line {line!r}")
        else:
            names.append(token)
    if len(names) < 2:
        raise ExtractError(f"{source}: garbled device line {line!r}")
    return Device(tokens[0], names[:-1], names[-1], params)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text, cell, source="netlist"):
    """The flat subcircuit CELL of a SPICE text; an element that is not X, R or C fails."""
    netlist = None
    ended = False
    for line in _logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens = stripped.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if netlist is not None:
                raise ExtractError(f"{source}: second .subckt {tokens[1]}")
            if len(tokens) < 2 or tokens[1] != cell:
                raise ExtractError(f"{source}: .subckt {tokens[1] if len(tokens) > 1 else ''} is not {cell}")
            netlist = Netlist(cell, tokens[2:])
        elif keyword == ".ends":
            ended = True
        elif netlist is None or ended:
            raise ExtractError(f"{source}: line outside .subckt {cell}: {stripped!r}")
        elif keyword[0] == "x":
            netlist.devices.append(parse_device(stripped, source))
        elif keyword[0] in "rc":
            if len(tokens) != 4:
                raise ExtractError(f"{source}: garbled line {stripped!r}")
            try:
                value = spice_number(tokens[3])
            except ValueError:
                raise ExtractError(f"{source}: garbled value in {stripped!r}") from None
            element = Element(tokens[0], tokens[1], tokens[2], value)
            (netlist.resistors if keyword[0] == "r" else netlist.capacitors).append(element)
        else:
            raise ExtractError(f"{source}: unexpected line {stripped!r}")
    if netlist is None:
        raise ExtractError(f"{source}: no .subckt {cell}")
    if not ended:
        raise ExtractError(f"{source}: .subckt {cell} has no .ends")
    return netlist


def format_netlist(netlist, header_lines):
    lines = [f"* {line}" if line else "*" for line in header_lines]
    lines.append("")
    lines.append(f".subckt {netlist.cell} {' '.join(netlist.ports)}")
    for device in netlist.devices:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {params}".rstrip())

    # Magic writes parasitics and their two nodes in an order that changes from run to run, so both are sorted
    def order(element):
        return (*sorted((element.a, element.b)), element.value)

    for index, resistor in enumerate(sorted(netlist.resistors, key=order)):
        lines.append(f"R{index} {' '.join(sorted((resistor.a, resistor.b)))} {resistor.value:.6g}")
    for index, capacitor in enumerate(sorted(netlist.capacitors, key=order)):
        lines.append(f"C{index} {' '.join(sorted((capacitor.a, capacitor.b)))} {capacitor.value * 1e15:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
