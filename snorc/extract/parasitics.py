# Corrections of Magic's netlist

import re
from collections import defaultdict

from snorc.extract import ExtractError
from snorc.extract.spice import Device, Element, Netlist, node_net

# FETs whose models add rsh*nrs of source and drain resistance unless nrd and nrs are given
FET_MODEL = re.compile(r"sky130_fd_pr__[np]fet_")


def net_of(node, nets):
    """The net of a node of Magic's netlist: the name itself, or NET.n0, NET.t1 for extresist's subnodes."""
    if node in nets:
        return node
    base = node_net(node)
    for name in (base, base + "#"):
        if name in nets:
            return name
    raise ExtractError(f"node {node} belongs to no extracted net")


# Capacitance per net
def net_totals(netlist, nets):
    """Total capacitance (F) of each net: every capacitor with one end on it and the other on another net."""
    totals = dict.fromkeys(nets, 0.0)
    for capacitor in netlist.capacitors:
        first, second = net_of(capacitor.a, nets), net_of(capacitor.b, nets)
        if first != second:
            totals[first] += capacitor.value
            totals[second] += capacitor.value
    return totals


def split_capacitors(netlist, nets, substrate):
    """Ground capacitance (F) written on each net's pieces, and the coupling capacitors between each pair of nets."""
    ground = defaultdict(float)
    coupling = defaultdict(list)
    for capacitor in netlist.capacitors:
        first, second = net_of(capacitor.a, nets), net_of(capacitor.b, nets)
        if first == second:
            continue
        if substrate in (first, second):
            ground[second if first == substrate else first] += capacitor.value
        else:
            coupling[tuple(sorted((first, second)))].append(capacitor.value)
    return ground, coupling


def restore_couplings(netlist, ext):
    """Give every coupling capacitor its value from the .ext file, after checking that Magic wrote each exactly once.

    ext2spice rounds to 0.01 aF and writes a capacitor under 1 aF as 0, so the .ext value is the one kept.
    """
    nets = set(ext.nets)
    expected = defaultdict(list)
    for first, second, value in ext.couplings:
        expected[tuple(sorted((first, second)))].append(value)
    _, written = split_capacitors(netlist, nets, ext.substrate)
    for pair in sorted(set(expected) | set(written)):
        ours, theirs = written.get(pair, []), expected.get(pair, [])
        if len(ours) != len(theirs):
            raise ExtractError(
                f"coupling {pair[0]} to {pair[1]}: {len(ours)} capacitors in Magic's netlist, {len(theirs)} in the .ext file")
        for value, reference in zip(sorted(ours), sorted(theirs)):
            if abs(value - reference) > 0.01e-18 and not (value == 0.0 and reference < 1e-18):
                raise ExtractError(
                    f"coupling {pair[0]} to {pair[1]} is {value * 1e18:.3f} aF in Magic's netlist "
                    f"against {reference * 1e18:.3f} aF in the .ext file")

    # pair the written capacitors of each net pair with the .ext values in sorted order
    restored = Netlist(netlist.cell, list(netlist.ports), list(netlist.devices), list(netlist.resistors))
    pending = {pair: sorted(values) for pair, values in expected.items()}
    order = {pair: sorted(values) for pair, values in written.items()}
    for capacitor in netlist.capacitors:
        first, second = net_of(capacitor.a, nets), net_of(capacitor.b, nets)
        value = capacitor.value
        if first != second and ext.substrate not in (first, second):
            pair = tuple(sorted((first, second)))
            index = order[pair].index(value)
            order[pair][index] = None
            value = pending[pair][index]
        restored.capacitors.append(Element(capacitor.name, capacitor.a, capacitor.b, value))
    return restored


def restore_dropped_couplings(netlist, ext, rnodes):
    """Add back every coupling capacitor that ext2spice left out because extresist replaced its net.

    A net that extresist resolves completely loses its own node name (a killnode line), and ext2spice then
    writes none of its coupling capacitors. Each one is put back between the two nets' anchors: the net's own
    node where the netlist has it, else the net's rnode of largest capacitance.
    """
    nets = set(ext.nets)
    nodes = set(netlist.ports)
    nodes |= {node for device in netlist.devices for node in device.nodes}
    nodes |= {node for element in netlist.resistors + netlist.capacitors for node in (element.a, element.b)}
    largest = {}
    for name, value in rnodes:
        net = net_of(name, nets)
        if name in nodes and (net not in largest or value > largest[net][0]):
            largest[net] = (value, name)

    def anchor(net):
        if net in nodes:
            return net
        if net not in largest:
            raise ExtractError(f"net {net}: no node to carry its coupling capacitors")
        return largest[net][1]

    expected = defaultdict(list)
    for first, second, value in ext.couplings:
        expected[tuple(sorted((first, second)))].append(value)
    _, written = split_capacitors(netlist, nets, ext.substrate)
    restored = Netlist(netlist.cell, list(netlist.ports), list(netlist.devices), list(netlist.resistors), list(netlist.capacitors))
    names = {element.name.upper() for element in netlist.capacitors}
    index = 0
    for pair in sorted(expected):
        if written.get(pair):
            continue
        if pair[0] in nodes and pair[1] in nodes:
            raise ExtractError(f"coupling {pair[0]} to {pair[1]} is missing from Magic's netlist, though both nets kept their nodes")
        for value in expected[pair]:
            while f"C{index}" in names:
                index += 1
            names.add(f"C{index}")
            restored.capacitors.append(Element(f"C{index}", anchor(pair[0]), anchor(pair[1]), value))
    return restored


def fix_ground_capacitors(netlist, ext):
    """Scale the ground capacitors on each net's pieces so that they add up to the net's substrate capacitance.

    extresist moves every coupling capacitor of a resistive net onto its subnodes as capacitance to the
    substrate, and ext2spice still writes the coupling capacitors themselves, so Magic's netlist counts
    coupling twice. The scale keeps extresist's split of the capacitance across the subnodes.
    """
    nets = set(ext.nets)
    substrate = ext.substrate
    netlist = restore_couplings(netlist, ext)
    written, _ = split_capacitors(netlist, nets, substrate)

    # find the scale of each net
    scales = {}
    missing = []
    for net in sorted(nets - {substrate}):
        target = ext.ground.get(net, 0.0)
        if written.get(net, 0.0) > 0.0:
            scales[net] = target / written[net]
        elif target >= 1e-18:
            raise ExtractError(f"net {net}: Magic's netlist has no capacitance to {substrate}, the .ext file {target * 1e18:.3f} aF")
        elif target > 0.0:
            missing.append(net)

    # scale the ground capacitors
    fixed = Netlist(netlist.cell, list(netlist.ports), list(netlist.devices), list(netlist.resistors))
    for capacitor in netlist.capacitors:
        first, second = net_of(capacitor.a, nets), net_of(capacitor.b, nets)
        value = capacitor.value
        if substrate in (first, second) and first != second:
            net = second if first == substrate else first
            if net in scales:
                value *= scales[net]
            elif net in missing and net in (capacitor.a, capacitor.b):
                value = ext.ground[net]
                missing.remove(net)
        if value < 0.0:
            raise ExtractError(f"capacitor {capacitor.name} from {capacitor.a} to {capacitor.b} is negative ({value * 1e18:.3f} aF)")
        fixed.capacitors.append(Element(capacitor.name, capacitor.a, capacitor.b, value))

    # add the ground capacitors under 1 aF that ext2spice left out
    nodes = {node for device in netlist.devices for node in device.nodes} | set(netlist.ports)
    names = {element.name.upper() for element in fixed.capacitors}
    index = len(names)
    for net in missing:
        if net not in nodes:
            raise ExtractError(f"net {net}: no node to carry its {ext.ground[net] * 1e18:.3f} aF to {substrate}")
        while f"C{index}" in names:
            index += 1
        names.add(f"C{index}")
        fixed.capacitors.append(Element(f"C{index}", net, substrate, ext.ground[net]))
    return fixed, scales


def layout_resistance(devices, resistive_nodes):
    """FET copies with nrd or nrs of 0 on each source or drain whose node lies in one of Magic's resistor networks.

    Such a network runs through the terminal's diffusion and contacts, so the models' default of rsh*nrs would
    count that resistance twice. A terminal on a net that Magic left without resistors keeps the default.
    """
    written = []
    for device in devices:
        device = Device(device.name, list(device.nodes), device.model, dict(device.params))
        if FET_MODEL.match(device.model):
            if "nrd" in device.params or "nrs" in device.params:
                raise ExtractError(f"device {device.name} already has nrd or nrs")
            drain, _, source = device.nodes[:3]
            if drain in resistive_nodes:
                device.params["nrd"] = "0"
            if source in resistive_nodes:
                device.params["nrs"] = "0"
        written.append(device)
    return written
