# Cause of ebufn_8's miss at tt

from pathlib import Path

import numpy as np

from snorc import kit
from snorc.char.liberty import library_name
from snorc.compare import CornersError
from snorc.compare.corners import SUBSET_ROOT, TABLES, _table, _unquote, error_pct, liberty_cells, load_studies
from snorc.extract import ExtractError
from snorc.extract.spice import node_net, read_netlist

CELL = f"{kit.LIBRARY}__ebufn_8"
BESIDE = f"{kit.LIBRARY}__a2bb2o_1"
CORNER = "tt_025C_1v80"
CONFIGURATIONS = ("plain-combined", "rc-stress", "c-stress")
# the R+C netlist first, then each step towards the kit's own netlist
CHAIN = ("rc-stress", "c-stress", "plain-combined")
NETWORK = "rc-stress"
RELATED, OUTPUT = "A", "Z"
TRANSITIONS = ("rise_transition", "fall_transition")
DELAYS = ("cell_rise", "cell_fall")
# (slew, load) indices into the kit's grid, and the first load index of the large side
POINTS = ((0, 0), (4, 4), (-1, -1))
SPLIT = 4
# (label, net, first group, second group), each group (kind, net of the terminal, gate net) or a port
NETWORKS = (
    ("Z pin to the pull-up drains", "Z", "Z", ("pfet", "Z", None)),
    ("Z pin to the pull-down drains", "Z", "Z", ("nfet", "Z", None)),
    ("between the two pull-up stacks", "a_407_309", ("pfet", "a_407_309", "TE_B"), ("pfet", "a_407_309", "a_116_47")),
    ("VPWR pin to the pfet sources", "VPWR", "VPWR", ("pfet", "VPWR", None)),
)


# Tables
def arc_tables(cell_group, related=RELATED, output=OUTPUT):
    """{table: (slews, loads, values)} of the one arc from related to output without `when`."""
    name = _unquote(cell_group.args[0])
    found = []
    for pin in cell_group.get_groups("pin"):
        if _unquote(pin.args[0]) != output:
            continue
        found += [timing for timing in pin.get_groups("timing")
                  if _unquote(timing.get("related_pin")) == related and timing.get("when") is None]
    if len(found) != 1:
        raise CornersError(f"{name}: {len(found)} arcs from {related} to {output} without when, expected one")
    tables = {}
    for table_name in TABLES:
        groups = found[0].get_groups(table_name)
        if len(groups) != 1:
            raise CornersError(f"{name}: arc {related} to {output} has {len(groups)} {table_name} tables")
        tables[table_name] = _table(groups[0], f"{name} {related} to {output} {table_name}")
    return tables


def at_point(table, slew, load, source):
    """A table's value at one of its own grid points; a point off the grid fails."""
    slews, loads, values = table
    rows = np.flatnonzero(np.isclose(slews, slew, rtol=1e-6, atol=0))
    columns = np.flatnonzero(np.isclose(loads, load, rtol=1e-6, atol=0))
    if len(rows) != 1 or len(columns) != 1:
        raise CornersError(f"{source}: {slew:g} ns, {load:g} pF is not a point of its grid")
    return float(values[rows[0], columns[0]])


def split_medians(own, reference, split, source):
    """Signed median error (%) over every kit slew, at the kit loads before index split and from it."""
    slews, loads, values = reference
    if not 0 < split < len(loads):
        raise CornersError(f"{source}: split at load index {split} leaves one side of {len(loads)} loads empty")
    sides = ([], [])
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            sides[j >= split].append(error_pct(at_point(own, slew, load, source), values[i, j]))
    return tuple(float(np.median(side)) for side in sides)


def time_label(ns):
    return f"{ns * 1e3:.3g} ps" if ns < 1 else f"{ns:.2g} ns"


def load_label(pf):
    return f"{pf * 1e3:.3g} fF" if pf < 0.1 else f"{pf:.2g} pF"


def library_path(root, configuration, cell=CELL, corner=CORNER):
    return Path(root) / configuration / "liberty" / cell / corner / f"{library_name(kit.corner(corner))}.lib"


# Resistance
def resistance(resistors, first, second):
    """Effective resistance (ohm) between two groups of nodes, each group's nodes joined, by nodal analysis."""
    first, second = set(first), set(second)
    if not first or not second:
        raise CornersError("resistance: a node group is empty")
    if first & second:
        raise CornersError(f"resistance: {', '.join(sorted(first & second))} in both groups")

    # join each group into one node
    def joined(node):
        return "<first>" if node in first else "<second>" if node in second else node

    neighbours = {}
    for a, b, ohms in resistors:
        if not (np.isfinite(ohms) and ohms > 0):
            raise CornersError(f"resistance: {ohms} ohm between {a} and {b}")
        a, b = joined(a), joined(b)
        if a != b:
            neighbours.setdefault(a, set()).add(b)
            neighbours.setdefault(b, set()).add(a)

    # keep the part of the network that the first group reaches
    reached, frontier = {"<first>"}, ["<first>"]
    while frontier:
        for node in neighbours.get(frontier.pop(), ()):
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    if "<second>" not in reached:
        raise CornersError(f"resistance: no resistor path from {sorted(first)[0]} to {sorted(second)[0]}")

    # ground the second group and drive 1 A into the first
    index = {node: number for number, node in enumerate(sorted(reached - {"<second>"}))}
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohms in resistors:
        a, b = joined(a), joined(b)
        if a == b or a not in reached:
            continue
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += 1 / ohms
                if other in index:
                    conductance[index[node], index[other]] -= 1 / ohms
    current = np.zeros(len(index))
    current[index["<first>"]] = 1
    return float(np.linalg.solve(conductance, current)[index["<first>"]])


def read_cell_netlist(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise CornersError(f"{path}: extracted netlist is missing")
    try:
        return read_netlist(path.read_text(), cell, str(path))
    except ExtractError as error:
        raise CornersError(str(error)) from None


def terminals(netlist, kind, net, gate=None):
    """Drain and source nodes on net of the transistors of a kind (pfet, nfet), optionally only those of one gate."""
    nodes = set()
    for device in netlist.devices:
        if f"__{kind}_" not in device.model or len(device.nodes) != 4:
            continue
        if gate is not None and node_net(device.nodes[1]) != gate:
            continue
        nodes |= {node for node in (device.nodes[0], device.nodes[2]) if node_net(node) == net}
    if not nodes:
        gated = f" gated by {gate}" if gate else ""
        raise CornersError(f"{netlist.cell}: no {kind} terminal on {net}{gated}")
    return nodes


def group_nodes(netlist, group):
    if isinstance(group, str):
        if group not in netlist.ports:
            raise CornersError(f"{netlist.cell}: no port {group}")
        return {group}
    return terminals(netlist, *group)


def group_label(group, count):
    if isinstance(group, str):
        return f"pin {group}"
    kind, net, gate = group
    return f"{count} {kind} terminals on {net}" + (f" gated by {gate}" if gate else "")


def network_rows(netlist, networks=NETWORKS):
    resistors = [(element.a, element.b, element.value) for element in netlist.resistors]
    rows = []
    for label, net, first, second in networks:
        nodes = [group_nodes(netlist, group) for group in (first, second)]
        ohms = resistance(resistors, *nodes)
        rows.append((label, net, group_label(first, len(nodes[0])), group_label(second, len(nodes[1])), ohms))
    return rows


# Section
def _row(*cells):
    return "| " + " | ".join(cells) + " |"


def _figure(value, reference):
    return f"{value * 1e3:.1f} ({error_pct(value, reference):+.1f}%)"


def cause_text(root=SUBSET_ROOT, kit_cell=None):
    """Markdown tables of the A to Z comparison and the resistances of ebufn_8, from the subset runs' records."""
    studies = load_studies(root, full=False)
    medians = {}
    for configuration in CONFIGURATIONS:
        try:
            figures = studies[configuration]["medians"][CORNER]["cells"]
            medians[configuration] = {cell: {name: float(figures[cell][name]) for name in ("signed", "absolute", "grid")}
                                      for cell in (CELL, BESIDE)}
        except (KeyError, TypeError, ValueError):
            raise CornersError(f"{Path(root) / configuration / 'medians.json'}: no medians of ebufn_8 and a2bb2o_1 at {CORNER}") from None
    if kit_cell is None:
        kit_cell = kit.read_kit_liberty(CORNER, [CELL]).cells[CELL]
    reference = arc_tables(kit_cell)
    slews, loads, _ = reference["cell_rise"]
    if len(slews) <= max(i for i, _ in POINTS) or len(loads) <= max(max(j for _, j in POINTS), SPLIT):
        raise CornersError(f"kit {kit.short_cell_name(CELL)}: a {len(slews)} x {len(loads)} grid lacks the points compared")
    points = [(slews[i], loads[j]) for i, j in POINTS]
    labels = [f"{time_label(slew)}, {load_label(load)}" for slew, load in points]

    own = {}
    for configuration in CONFIGURATIONS:
        path = library_path(root, configuration)
        cells = liberty_cells(path)
        if CELL not in cells:
            raise CornersError(f"{path}: no cell {CELL}")
        own[configuration] = arc_tables(cells[CELL])

    def values(configuration, table):
        return [at_point(own[configuration][table], slew, load, f"{configuration} {table}") for slew, load in points]

    kit_values = {table: [at_point(reference[table], slew, load, f"kit {table}") for slew, load in points] for table in TABLES}

    # transitions at three kit points
    lines = [
        f"A to Z of {kit.short_cell_name(CELL)} at {CORNER}, ps, each against the kit's table at the same point.",
        "",
        _row("configuration", kit.short_cell_name(CELL), kit.short_cell_name(BESIDE),
             *(f"{table.split('_')[0]}, {label}" for table in TRANSITIONS for label in labels)),
        "|---|---:|---:|" + "---:|" * (len(TRANSITIONS) * len(points)),
    ]
    for configuration in CONFIGURATIONS:
        figures = [f"{medians[configuration][cell]['absolute']:.2f}%, {medians[configuration][cell]['grid']:.2f}%"
                   for cell in (CELL, BESIDE)]
        entries = [_figure(value, kit_values[table][number]) for table in TRANSITIONS
                   for number, value in enumerate(values(configuration, table))]
        lines.append(_row(configuration, *figures, *entries))
    lines.append(_row("kit's table", "", "", *(f"{value * 1e3:.1f}" for table in TRANSITIONS for value in kit_values[table])))

    # delays at the same points
    lines += ["", _row("configuration", *(f"{table}, {label}" for table in DELAYS for label in labels)),
              "|---|" + "---:|" * (len(DELAYS) * len(points))]
    for configuration in CONFIGURATIONS:
        lines.append(_row(configuration, *(_figure(value, kit_values[table][number]) for table in DELAYS
                                           for number, value in enumerate(values(configuration, table)))))
    lines.append(_row("kit's table", *(f"{value * 1e3:.1f}" for table in DELAYS for value in kit_values[table])))

    # signed medians split by load
    below, above = f"loads to {load_label(loads[SPLIT - 1])}", f"loads from {load_label(loads[SPLIT])}"
    lines += ["", _row("configuration", f"transitions (rise, fall), {below}", f"transitions, {above}",
                       f"delays (rise, fall), {below}", f"delays, {above}"), "|---|---|---|---|---|"]
    for configuration in CONFIGURATIONS:
        split = {table: split_medians(own[configuration][table], reference[table], SPLIT, f"{configuration} {table}")
                 for table in TABLES}
        entries = [", ".join(f"{split[table][side]:+.1f}%" for table in tables)
                   for tables in (TRANSITIONS, DELAYS) for side in (0, 1)]
        lines.append(_row(configuration, *entries))

    # steps of the rise transition at the first point
    first = {configuration: values(configuration, "rise_transition")[0] for configuration in CHAIN}
    steps = [f"{higher} over {lower} {(first[higher] - first[lower]) * 1e3:.1f} ps" for higher, lower in zip(CHAIN, CHAIN[1:])]
    kit_first = kit_values["rise_transition"][0]
    lines += ["", f"At {labels[0]} the {CHAIN[0]} rise transition exceeds the kit's by {(first[CHAIN[0]] - kit_first) * 1e3:.1f} ps: "
              + ", ".join(steps) + f", {CHAIN[-1]} over the kit's table {(first[CHAIN[-1]] - kit_first) * 1e3:.1f} ps."]
    signed = ", ".join(f"{configuration} {medians[configuration][CELL]['signed']:+.1f}%" for configuration in CONFIGURATIONS)
    lines.append(f"Signed median of {kit.short_cell_name(CELL)} over the written tables: {signed}.")

    # resistances of the R+C netlist
    path = Path(root) / NETWORK / "extracted" / f"{CELL}.spice"
    lines += ["", f"Resistor network of {path}, each group's nodes joined:", "",
              _row("path", "net", "from", "to", "ohm"), "|---|---|---|---|---:|"]
    for label, net, first_group, second_group, ohms in network_rows(read_cell_netlist(path)):
        lines.append(_row(label, net, first_group, second_group, f"{ohms:.0f}"))
    return "\n".join(lines) + "\n"


def cause(root=SUBSET_ROOT):
    print(f"cause: {kit.short_cell_name(CELL)} at {CORNER} from {', '.join(CONFIGURATIONS)} under {root}", flush=True)
    print(cause_text(root), end="")
