# RC net reader

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse
from scipy.sparse.csgraph import connected_components


class NetError(Exception):
    pass


GROUND = "0"
GROUND_NAMES = ("0", "gnd")
KINDS = {"r": "R", "c": "C"}
GROUPS = ("training", "unseen")
# scale suffixes as powers of ten, so that 6f reads as exactly the float of 6e-15
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+))(?:e([+-]?\d+))?(meg|[tgkmunpfa])?$", re.I)


def parse_value(text, what="value"):
    """SPICE number with an optional scale suffix (note that M is milli and F is femto)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetError(f"garbled {what} {text!r}")
    significand, exponent, scale = match.groups()
    exponent = int(exponent or 0) + (SCALES[scale.lower()] if scale else 0)
    value = float(f"{significand}e{exponent}")
    if not math.isfinite(value):
        raise NetError(f"{what} {text!r} is not finite")
    return value


def _load_set(items):
    loads = {}
    for item in items:
        node, sign, text = item.partition("=")
        if not sign or not node or not text:
            raise NetError(f"garbled load {item!r}, not NODE=C")
        if node in loads:
            raise NetError(f"load on {node} is given twice")
        value = parse_value(text, f"load on {node}")
        if value < 0:
            raise NetError(f"load on {node} is negative ({text})")
        loads[node] = value
    if not loads:
        raise NetError("load set names no node")
    return loads


def parse_loads(text):
    """Loads of the --load option, e.g. far1=2f,far2=1f (F)."""
    try:
        return _load_set(item.strip() for item in text.split(","))
    except NetError as error:
        raise NetError(f"loads {text!r}: {error}") from None


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nodes: tuple
    value: float  # ohm or F
    line: int


@dataclass
class Stimuli:
    slews: list  # s
    loads: list  # of dict node -> F


@dataclass
class Net:
    path: Path
    title: str
    elements: list
    nodes: list
    swing: float | None  # V
    stimuli: dict
    zero_capacitors: list = field(default_factory=list)
    zero_resistors: list = field(default_factory=list)

    def capacitance(self):
        return sum(element.value for element in self.elements if element.kind == "C")


def _ground(node):
    return GROUND if node.lower() in GROUND_NAMES else node


def read_net(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetError(f"{path}: no such net file") from None
    except (OSError, UnicodeError) as error:
        raise NetError(f"{path}: cannot be read ({error})") from None

    def failure(number, message):
        return NetError(f"{path.name}: line {number}: {message}")

    # check the title line
    lines = text.splitlines()
    first = lines[0].strip() if lines else ""
    if not first.startswith("*") or first.startswith("*>"):
        raise failure(1, "the first line must be a title comment, because SPICE never reads it as an element")
    title = first[1:].strip()

    # sort lines into elements and directives, joining continuations
    cards = []
    directives = []
    joinable = False
    ended = None
    for number, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        if not line or (line.startswith("*") and not line.startswith("*>")):
            continue
        if ended:
            raise failure(number, f"{line.split()[0]} follows the .end of line {ended}")
        if line.startswith("+"):
            if not joinable:
                raise failure(number, "continuation line with no element above it")
            cards[-1][1] += " " + line[1:]
        elif line.startswith("*>"):
            directives.append((number, line[2:].split()))
            joinable = False
        elif line.startswith("."):
            card = line.split()[0]
            if card.lower() != ".end":
                raise failure(number, f"{card} is refused, a net file holds only R and C elements")
            ended = number
            joinable = False
        elif line[0].lower() in KINDS:
            cards.append([number, line])
            joinable = True
        else:
            raise failure(number, f"{line.split()[0]} is not a resistor or capacitor, a net file holds only R and C elements")

    # parse elements
    elements = []
    zero_capacitors = []
    zero_resistors = []
    nodes = []
    names = {}
    spellings = {}
    for number, card in cards:
        fields = card.split()
        name = fields[0]
        if len(fields) < 4:
            raise failure(number, f"{name} needs two nodes and a value")
        if len(fields) > 4:
            raise failure(number, f"{name} has fields after its value ({' '.join(fields[4:])})")
        if name.lower() in names:
            raise failure(number, f"{name} repeats the element name of line {names[name.lower()]}")
        names[name.lower()] = number
        try:
            value = parse_value(fields[3], f"value of {name}")
        except NetError as error:
            raise failure(number, str(error)) from None
        if value < 0:
            raise failure(number, f"value of {name} is {fields[3]}, which is negative")
        ends = (_ground(fields[1]), _ground(fields[2]))
        if ends[0] == ends[1]:
            raise failure(number, f"{name} has both ends on node {ends[0]}")

        # refuse two spellings of one node, since ngspice folds case
        for node in ends:
            if node == GROUND:
                continue
            known = spellings.get(node.lower())
            if known is None:
                spellings[node.lower()] = node
                nodes.append(node)
            elif known != node:
                raise failure(number, f"node {node} differs from node {known} only in case")
        element = Element(name, KINDS[name[0].lower()], ends, value, number)

        # set aside elements of value 0, since extractors write them at pin nodes
        if value == 0:
            (zero_capacitors if element.kind == "C" else zero_resistors).append(element)
        else:
            elements.append(element)
    if not (elements or zero_capacitors or zero_resistors):
        raise NetError(f"{path.name}: the net has no R or C element")

    # parse directives
    swing = None
    swing_line = None
    slews = {}
    loads = {}
    known_nodes = set(nodes)
    for number, words in directives:
        try:
            if not words:
                raise NetError("empty *> directive")
            head = words[0].lower()
            if head == "swing":
                if len(words) != 2:
                    raise NetError("swing takes one value in volts")
                if swing_line:
                    raise NetError(f"second swing, the first is on line {swing_line}")
                swing = parse_value(words[1], "swing")
                swing_line = number
                if swing <= 0:
                    raise NetError(f"swing {words[1]} is not positive")
            elif head in GROUPS:
                kind = words[1].lower() if len(words) > 1 else ""
                if kind == "slews":
                    if head in slews:
                        raise NetError(f"second {head} slews line, the first is on line {slews[head][0]}")
                    if len(words) < 3:
                        raise NetError(f"{head} slews names no slew")
                    values = [parse_value(word, f"{head} slew") for word in words[2:]]
                    for word, value in zip(words[2:], values):
                        if value <= 0:
                            raise NetError(f"{head} slew {word} is not positive")
                    slews[head] = (number, values)
                elif kind == "load":
                    load_set = _load_set(words[2:])
                    for node in load_set:
                        if node not in known_nodes:
                            raise NetError(f"{head} load on {node}, which is not a node of the net")
                    loads.setdefault(head, []).append((number, load_set))
                else:
                    raise NetError(f"{head} must be followed by slews or load")
            else:
                raise NetError(f"unknown directive *> {words[0]}")
        except NetError as error:
            raise failure(number, str(error)) from None

    # check the stimulus groups
    stimuli = {}
    for group in GROUPS:
        if group in slews and group not in loads:
            raise failure(slews[group][0], f"{group} slews but no {group} load line")
        if group in loads and group not in slews:
            raise failure(loads[group][0][0], f"{group} load but no {group} slews line")
        if group in slews:
            stimuli[group] = Stimuli(list(slews[group][1]), [load_set for _, load_set in loads[group]])
    if "training" in slews and "unseen" in slews:
        number, unseen = slews["unseen"]
        for value in unseen:
            if any(math.isclose(value, other, rel_tol=1e-9) for other in slews["training"][1]):
                raise failure(number, f"unseen slew {value:g} s is also a training slew")

        # the order is also chosen with no load at all, so an unloaded unseen set counts as seen
        seen = [_nonzero(load_set) for _, load_set in loads["training"]] + [{}]
        for number, load_set in loads["unseen"]:
            if _nonzero(load_set) in seen:
                raise failure(number, "unseen load set is also used to choose the order (a training set, or no load)")

    return Net(path, title, elements, nodes, swing, stimuli, zero_capacitors, zero_resistors)


def _nonzero(load_set):
    return {node: value for node, value in load_set.items() if value != 0}


@dataclass
class Mna:
    port: str
    nodes: list
    G: np.ndarray
    C: np.ndarray
    g_port: np.ndarray
    c_port: np.ndarray
    capacitance: float  # F, loads included
    joined: dict  # node -> the node it is joined to by resistors of 0 ohm, itself when alone
    shorted: list  # elements of nonzero value between joined nodes

    def row(self, node):
        """Row of a node's voltage in x, or None for a node joined to the port."""
        group = self.joined[node]
        return None if group == self.port else self.nodes.index(group)


def _root(parent, node):
    while parent.get(node, node) != node:
        node = parent[node]
    return node


def join_nodes(net, named=()):
    """The node each node is joined to by resistors of 0 ohm, named ground, a named node or the first in the file."""
    precedence = {GROUND: 0}
    for node in list(named) + net.nodes:
        precedence.setdefault(node, len(precedence))
    parent = {}
    for element in net.zero_resistors:
        ends = sorted({_root(parent, node) for node in element.nodes}, key=precedence.get)
        for other in ends[1:]:
            parent[other] = ends[0]
    return {node: _root(parent, node) for node in precedence}


def spanning_zero_resistors(net):
    """Resistors of 0 ohm in file order, leaving out each one whose ends earlier ones already join."""
    parent = {}
    spanning = []
    for element in net.zero_resistors:
        a, b = (_root(parent, node) for node in element.nodes)
        if a != b:
            parent[b] = a
            spanning.append(element)
    return spanning


def mna(net, port, sinks, loads=None):
    """C x' + G x = -g_port u - c_port u' over every node but ground and the port, driven by u at the port."""
    where = net.path.name
    known = set(net.nodes)

    # check the port, sinks and loads
    if port.lower() in GROUND_NAMES:
        raise NetError(f"{where}: port {port} is ground")
    if port not in known:
        raise NetError(f"{where}: port {port} is not a node of the net")
    seen = set()
    for sink in sinks:
        if sink not in known:
            raise NetError(f"{where}: sink {sink} is not a node of the net")
        if sink == port:
            raise NetError(f"{where}: sink {sink} is the port")
        if sink in seen:
            raise NetError(f"{where}: sink {sink} is named twice")
        seen.add(sink)
    loads = dict(loads or {})
    for node, value in loads.items():
        if node not in known:
            raise NetError(f"{where}: load on {node}, which is not a node of the net")
        if not math.isfinite(value) or value < 0:
            raise NetError(f"{where}: load on {node} is {value:g} F, not a capacitance")

    # join the ends of resistors of 0 ohm, keeping the port's and the sinks' names
    joined = join_nodes(net, [port] + list(sinks))
    if joined[port] == GROUND:
        raise NetError(f"{where}: port {port} is joined to ground by resistors of 0 ohm")
    for sink in sinks:
        if joined[sink] == GROUND:
            raise NetError(f"{where}: sink {sink} is joined to ground by resistors of 0 ohm, so it never moves")
    for node in loads:
        if joined[node] == GROUND:
            raise NetError(f"{where}: load on {node}, which is joined to ground by resistors of 0 ohm")

    # number the joined nodes, leaving out those that only 0 F capacitors touch
    touched = {node for element in net.elements + net.zero_resistors for node in element.nodes}
    touched |= {port, *sinks, *loads}
    position = {GROUND: 0}
    for node in net.nodes:
        if node in touched:
            position.setdefault(joined[node], len(position))
    index = {node: position[joined[node]] for node in [GROUND] + net.nodes if joined[node] in position}

    # find nodes cut off from the port and ground
    resistors = [element for element in net.elements if element.kind == "R"]
    rows = [index[element.nodes[0]] for element in resistors]
    columns = [index[element.nodes[1]] for element in resistors]
    graph = scipy.sparse.coo_matrix((np.ones(len(rows)), (rows, columns)), shape=(len(position), len(position)))
    _, labels = connected_components(graph, directed=False)
    anchored = {labels[0], labels[position[port]]}
    stranded = [node for node in net.nodes if node in index and labels[index[node]] not in anchored]
    if len(stranded) == 1:
        raise NetError(f"{where}: node {stranded[0]} has no resistive path to the port {port} or to ground")
    if stranded:
        raise NetError(f"{where}: nodes {', '.join(stranded)} have no resistive path to the port {port} or to ground")

    # stamp with the ground row, then drop it
    full_g = np.zeros((len(position), len(position)))
    full_c = np.zeros((len(position), len(position)))
    shorted = []
    capacitance = 0.0
    for element in net.elements:
        a, b = (index[node] for node in element.nodes)
        if a == b:
            shorted.append(element)
            continue
        if element.kind == "R":
            matrix, value = full_g, 1.0 / element.value
        else:
            matrix, value = full_c, element.value
            capacitance += value
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value
    for node, value in loads.items():
        full_c[index[node], index[node]] += value
        capacitance += value

    # split off the port column
    kept_nodes = [node for node in position if node not in (GROUND, port)]
    kept = [position[node] for node in kept_nodes]
    driven = position[port]
    return Mna(
        port=port,
        nodes=kept_nodes,
        G=full_g[np.ix_(kept, kept)],
        C=full_c[np.ix_(kept, kept)],
        g_port=full_g[kept, driven],
        c_port=full_c[kept, driven],
        capacitance=capacitance,
        joined={node: joined[node] for node in net.nodes},
        shorted=shorted,
    )
