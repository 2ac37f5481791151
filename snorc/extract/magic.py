# Magic extraction of kit cells

import argparse
import os
import re
import shutil
import string
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from snorc import kit, ngspice


class ExtractError(Exception):
    pass


SCRIPTS = Path(__file__).resolve().parent
SUPPLY_NETS = ("VPWR", "VGND", "VPB", "VNB")
MAGIC_TIMEOUT = 300

# Both the kit netlist and Magic give W and L in microns for the kit's models
MICRON = 1e-6
SIZE_TOLERANCE = 1e-6

# ext2spice writes some resistors 0.5 mOhm above extresist's value
RESISTOR_TOLERANCE = 1e-3

# R+C total of a signal net against the C-only total of the same net
BAND = 0.03
BAND_FLOOR = 0.05e-18

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
_SUBNODE = re.compile(r"(.+)\.[nt]\d+")

# FETs whose models add rsh*nrs of source and drain resistance unless nrd and nrs are given
FET_MODEL = re.compile(r"sky130_fd_pr__[np]fet_")


def spice_number(text):
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIX[match.group(2).lower()]
    return value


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

    # Magic writes parasitics in an order that changes from run to run, so they are sorted and renumbered
    def order(element):
        return (*sorted((element.a, element.b)), element.value)

    for index, resistor in enumerate(sorted(netlist.resistors, key=order)):
        lines.append(f"R{index} {resistor.a} {resistor.b} {resistor.value:.6g}")
    for index, capacitor in enumerate(sorted(netlist.capacitors, key=order)):
        lines.append(f"C{index} {capacitor.a} {capacitor.b} {capacitor.value * 1e15:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# Magic's .ext and .res.ext files
@dataclass
class ExtFile:
    substrate: str
    ground: dict
    couplings: list
    geometry: dict
    nets: list


def _lines(path):
    """Non-empty lines of one of Magic's files as (number, tokens, line); a missing file fails."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if tokens:
            yield number, tokens, line.strip()


def read_ext(path):
    """Substrate node, each node's capacitance to it (F), the coupling capacitors and the area-perimeter pairs."""
    cscale = None
    substrate = None
    ground = {}
    couplings = []
    geometry = {}
    nets = []
    for number, tokens, line in _lines(path):
        try:
            if tokens[0] == "scale":
                cscale = float(tokens[2])
            elif tokens[0] in ("node", "substrate"):
                name = tokens[1].strip('"')
                ground[name] = float(tokens[3]) * cscale * 1e-18
                values = [int(value) for value in tokens[7:]]
                geometry[name] = list(zip(values[0::2], values[1::2]))
                nets.append(name)
                if tokens[0] == "substrate":
                    substrate = name
            elif tokens[0] == "cap":
                couplings.append((tokens[1].strip('"'), tokens[2].strip('"'), float(tokens[3]) * cscale * 1e-18))
            elif tokens[0] in ("equiv", "killnode", "merge"):
                raise ExtractError(f"{path}:{number}: {tokens[0]} lines are not handled")
        except (IndexError, ValueError, TypeError):
            raise ExtractError(f"{path}:{number}: garbled line {line!r}") from None
    if substrate is None:
        raise ExtractError(f"{path}: no substrate node")
    return ExtFile(substrate, ground, couplings, geometry, nets)


def read_res_ext(path):
    """Capacitance (F) of every rnode of extresist, by rnode name."""
    return _read_res_file(path)[0]


def read_res_resistors(path):
    """Every resistor of extresist as (node, node, ohms)."""
    return _read_res_file(path)[1]


def _read_res_file(path):
    cscale = 1.0
    rnodes = []
    resistors = []
    for number, tokens, line in _lines(path):
        try:
            if tokens[0] == "scale":
                cscale = float(tokens[2])
            elif tokens[0] == "rnode":
                rnodes.append((tokens[1].strip('"'), float(tokens[3]) * cscale * 1e-18))
            elif tokens[0] == "resist":
                resistors.append((tokens[1].strip('"'), tokens[2].strip('"'), float(tokens[3])))
            elif tokens[0] not in ("device", "killnode"):
                raise ExtractError(f"{path}:{number}: unexpected line {line!r}")
        except (IndexError, ValueError):
            raise ExtractError(f"{path}:{number}: garbled line {line!r}") from None
    return rnodes, resistors


def check_resistors(netlist, resistors, nets):
    """The netlist's resistors are extresist's, less those whose two ends are one node, to ext2spice's rounding.

    ext2spice renames a replaced net's subnodes (a_76_199# becomes a_76_199.n0), so nodes are compared with any
    '#' dropped.
    """
    def pairs(items):
        grouped = defaultdict(list)
        for first, second, value in items:
            grouped[tuple(sorted(node.replace("#", "") for node in (first, second)))].append(value)
        return {pair: sorted(values) for pair, values in grouped.items()}

    expected = pairs((first, second, value) for first, second, value in resistors if first != second)
    written = pairs((resistor.a, resistor.b, resistor.value) for resistor in netlist.resistors)
    for pair in sorted(set(expected) | set(written)):
        ours, theirs = written.get(pair, []), expected.get(pair, [])
        if len(ours) != len(theirs):
            raise ExtractError(f"resistors {pair[0]} to {pair[1]}: {len(ours)} written, {len(theirs)} in the .res.ext file")
        for value, reference in zip(ours, theirs):
            if abs(value - reference) > RESISTOR_TOLERANCE * max(abs(reference), 1.0):
                raise ExtractError(f"resistor {pair[0]} to {pair[1]} is {value:g} ohm, {reference:g} ohm in the .res.ext file")
    for pair in written:
        for node in pair:
            net_of(node, nets)
    return sum(len(values) for values in written.values())


def net_of(node, nets):
    """The net of a node of Magic's netlist: the name itself, or NET.n0, NET.t1 for extresist's subnodes."""
    if node in nets:
        return node
    match = _SUBNODE.fullmatch(node)
    base = match.group(1) if match else node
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


# Checks
def _size(device, key, source):
    try:
        return spice_number(device.params[key]) * MICRON
    except KeyError:
        raise ExtractError(f"{source}: device {device.name} has no {key}") from None
    except ValueError:
        raise ExtractError(f"{source}: device {device.name} has {key}={device.params[key]}") from None


def device_sizes(devices, source):
    sizes = []
    for device in devices:
        try:
            count = int(spice_number(device.params.get("m", device.params.get("mult", "1"))))
        except ValueError:
            raise ExtractError(f"{source}: device {device.name} has a garbled multiplier") from None
        sizes += [(device.model, _size(device, "w", source), _size(device, "l", source), device.name)] * count
    return sizes


def _close(first, second):
    return abs(first - second) <= SIZE_TOLERANCE * max(abs(first), abs(second))


def check_devices(cell, extracted, reference):
    """Device count and every (model, W, L) of the extracted devices equal the kit's, as multisets."""
    ours = device_sizes(extracted, "extracted netlist")
    theirs = device_sizes(reference, "kit netlist")
    if len(ours) != len(theirs):
        raise ExtractError(f"cell {cell}: {len(ours)} devices extracted, {len(theirs)} in the kit netlist")
    left = list(theirs)
    for model, width, length, name in sorted(ours):
        for index, (other_model, other_width, other_length, _) in enumerate(left):
            if model == other_model and _close(width, other_width) and _close(length, other_length):
                del left[index]
                break
        else:
            raise ExtractError(
                f"cell {cell}: extracted device {name} ({model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u) "
                f"has no match in the kit netlist")
    return len(ours)


def band_limit(reference):
    return max(BAND * abs(reference), BAND_FLOOR)


def check_band(cell, rc_totals, c_totals, nets):
    """Each net's R+C total lies within the band of its C-only total; returns the worst net and its share."""
    worst = None
    failures = []
    for net in nets:
        if net not in rc_totals or net not in c_totals:
            raise ExtractError(f"cell {cell}: net {net} is missing from the {'R+C' if net not in rc_totals else 'C-only'} netlist")
        difference = rc_totals[net] - c_totals[net]
        share = difference / c_totals[net] if c_totals[net] else float("inf") if difference else 0.0
        if worst is None or abs(difference) / band_limit(c_totals[net]) > abs(worst[2]) / band_limit(c_totals[worst[0]]):
            worst = (net, share, difference)
        if abs(difference) > band_limit(c_totals[net]):
            failures.append(net)
    if failures:
        net, share, difference = worst
        raise ExtractError(
            f"cell {cell}: net {net} has {rc_totals[net] * 1e15:.4f} fF with R+C against {c_totals[net] * 1e15:.4f} fF "
            f"C-only ({share * 100:+.1f}%, band {BAND * 100:g}%), {len(failures)} nets out of band")
    return worst


def reorder_ports(cell, magic_ports, kit_ports):
    missing = [port for port in kit_ports if port not in magic_ports]
    extra = [port for port in magic_ports if port not in kit_ports]
    if missing:
        raise ExtractError(f"cell {cell}: port {', '.join(missing)} of the kit netlist is missing from the extraction")
    if extra:
        raise ExtractError(f"cell {cell}: extracted port {', '.join(extra)} is not in the kit netlist")
    return list(kit_ports)


# Magic runs
def magic_binary():
    path = shutil.which("magic")
    if path is None:
        raise ExtractError("magic: not found on PATH")
    return path


def magic_version():
    try:
        result = subprocess.run([magic_binary(), "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise ExtractError("magic --version ran past 60 s") from None
    version = result.stdout.strip().splitlines()[0] if result.stdout.strip() else ""
    if result.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", version):
        raise ExtractError(f"magic --version gave {version!r} with exit {result.returncode}")
    return version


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


def run_magic(cell, script_name, run_dir, layout_dir=None):
    """Run one Magic script on a cell in a fresh folder and return the path of the netlist that it wrote."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        if any(run_dir.iterdir()) and not (run_dir / ".magicrc").is_file():
            raise ExtractError(f"cell {cell}: {run_dir} holds files and is not a Magic run folder")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    root = kit.pdk_root()
    magicrc = root / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}.magicrc"
    if not magicrc.is_file():
        raise ExtractError(f"cell {cell}: {magicrc} is missing")
    layout_dir = Path(layout_dir).resolve() if layout_dir else root / kit.KIT / "libs.ref" / kit.LIBRARY / "mag"
    rc_text = magicrc.read_text() + f"\naddpath {layout_dir}\n"

    (run_dir / ".magicrc").write_text(rc_text)

    netlist = f"{cell}.spice"
    template = string.Template((SCRIPTS / script_name).read_text())
    (run_dir / script_name).write_text(template.substitute(cell=cell, netlist=netlist))

    environment = dict(os.environ, PDK_ROOT=str(root))
    try:
        result = subprocess.run(
            [magic_binary(), "-dnull", "-noconsole", script_name],
            cwd=run_dir, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=MAGIC_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise ExtractError(f"cell {cell}: magic {script_name} ran past {MAGIC_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (run_dir / "magic.log").write_text(log)
    if result.returncode != 0:
        raise ExtractError(f"cell {cell}: magic {script_name} exited with {result.returncode}, see {run_dir / 'magic.log'}")

    # Magic exits with 0 after an error in the script, so its log is read
    errors = [line.strip() for line in log.splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise ExtractError(f"cell {cell}: magic {script_name}: {errors[0]}")
    if f"Cell {cell} read from path" not in log:
        raise ExtractError(f"cell {cell}: magic {script_name} did not read the kit layout, see {run_dir / 'magic.log'}")
    for name in (f"{cell}.ext", netlist):
        if not (run_dir / name).is_file():
            raise ExtractError(f"cell {cell}: magic {script_name} wrote no {name}, see {run_dir / 'magic.log'}")
    return run_dir / netlist


@dataclass
class Extraction:
    cell: str
    version: str
    ext: ExtFile
    c_ext: ExtFile
    rnodes: list
    magic_rc: Netlist
    fixed: Netlist
    c_only: Netlist
    scales: dict
    devices: int
    signal_nets: list
    worst: tuple
    rc_path: Path
    c_only_path: Path


def signal_nets(ext):
    return [net for net in ext.nets if net != ext.substrate and net not in SUPPLY_NETS]


def extract(cell, work_dir=Path("build/extract")):
    """Both Magic runs, the fix of the ground capacitors and both checks, without writing the result."""
    try:
        cell = kit.full_cell_name(cell)
        kit.kit_layout(cell)
        kit_ports, kit_devices = kit.kit_subckt(cell)
    except kit.KitError as error:
        raise ExtractError(str(error)) from None
    try:
        return _extract(cell, kit_ports, kit_devices, Path(work_dir) / cell)
    except ExtractError as error:
        if cell in str(error):
            raise
        raise ExtractError(f"cell {cell}: {error}") from None


def _extract(cell, kit_ports, kit_devices, run_root):
    version = magic_version()

    # extract R+C and C only
    rc_path = run_magic(cell, "rc.tcl", run_root / "rc")
    c_path = run_magic(cell, "c.tcl", run_root / "c")
    ext = read_ext(rc_path.parent / f"{cell}.ext")
    c_ext = read_ext(c_path.parent / f"{cell}.ext")
    rnodes = read_res_ext(rc_path.parent / f"{cell}.res.ext")
    magic_rc = read_netlist(rc_path.read_text(), cell, str(rc_path))
    c_only = read_netlist(c_path.read_text(), cell, str(c_path))
    if sorted(ext.nets) != sorted(c_ext.nets):
        raise ExtractError("the R+C and C-only extractions have different nets")

    # check the resistors against extresist's own list
    check_resistors(magic_rc, read_res_resistors(rc_path.parent / f"{cell}.res.ext"), set(ext.nets))

    # restore dropped coupling and remove the doubled coupling
    fixed, scales = fix_ground_capacitors(restore_dropped_couplings(magic_rc, ext, rnodes), ext)
    c_only, c_scales = fix_ground_capacitors(c_only, c_ext)
    for net, scale in c_scales.items():
        if abs(scale - 1.0) > 1e-3 + 0.01e-18 / max(c_ext.ground[net], 1e-30):
            raise ExtractError(f"C-only capacitance of {net} to {c_ext.substrate} differs from the .ext file (scale {scale:.4f})")

    # check devices, ports and capacitance
    devices = check_devices(cell, fixed.devices, [parse_device(line, "kit netlist") for line in kit_devices])
    fixed.devices = layout_resistance(fixed.devices, {node for resistor in fixed.resistors for node in (resistor.a, resistor.b)})
    fixed.ports = reorder_ports(cell, fixed.ports, kit_ports)
    c_only.ports = reorder_ports(cell, c_only.ports, kit_ports)
    nets = signal_nets(ext)
    worst = check_band(cell, net_totals(fixed, ext.nets), net_totals(c_only, c_ext.nets), nets)
    return Extraction(cell, version, ext, c_ext, rnodes, magic_rc, fixed, c_only, scales, devices, nets, worst, rc_path, c_path)


def header(extraction):
    net, share, _ = extraction.worst
    return [
        f"{extraction.cell}, extracted R+C",
        "generator: snorc extract",
        f"magic {extraction.version}, {kit.KIT} at {kit.pdk_root()}",
        "ground capacitors scaled to each net's substrate capacitance (coupling counted once)",
        "nrd=0 or nrs=0 where a source or drain lies in a resistor network, which holds its diffusion and contacts",
        f"devices: {extraction.devices}, W and L equal the kit netlist",
        f"signal nets: {len(extraction.signal_nets)}, worst against C-only {net} {share * 100:+.3f}% (band {BAND * 100:g}%)",
    ]


def write_extraction(extraction, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{extraction.cell}.spice"
    temporary = out_dir / f".{extraction.cell}.spice.tmp"
    temporary.write_text(format_netlist(extraction.fixed, header(extraction)))
    os.replace(temporary, path)
    return path


def extract_cell(cell: str, out_dir=Path("build/extracted"), work_dir=Path("build/extract")) -> Path:
    """Extract one kit cell with Magic (R+C), check it, and write out_dir/CELL.spice."""
    return write_extraction(extract(cell, work_dir), out_dir)


def summary(extraction):
    """One line: devices, signal nets and the worst signal net against C-only."""
    net, share, _ = extraction.worst
    return (f"{extraction.cell}: {extraction.devices} devices, {len(extraction.signal_nets)} signal nets, "
            f"worst {net} {share * 100:+.2f}% against C-only")


# Capacitance study
STUDY_CELL = "sky130_fd_sc_hd__a2bb2o_1"
STUDY_INPUT = "A1_N"
STUDY_OUTPUT = "X"
STUDY_LOW = ("A2_N", "B1", "B2")
STUDY_LOAD = 5e-15
STUDY_RAMP = 100e-12


def study_rows(extraction):
    """Per net: substrate, coupling and rnode sums from Magic's files, what Magic wrote, and the totals of the three netlists (F)."""
    ext = extraction.ext
    nets = set(ext.nets)
    coupling = defaultdict(float)
    for first, second, value in ext.couplings:
        coupling[first] += value
        coupling[second] += value
    rnodes = defaultdict(float)
    for name, value in extraction.rnodes:
        rnodes[net_of(name, nets)] += value
    ground, written = split_capacitors(extraction.magic_rc, nets, ext.substrate)
    coupling_written = defaultdict(float)
    for pair, values in written.items():
        for net in pair:
            coupling_written[net] += sum(values)
    magic_rc = extraction.magic_rc
    nodes = set(magic_rc.ports) | {node for device in magic_rc.devices for node in device.nodes}
    nodes |= {node for element in magic_rc.resistors + magic_rc.capacitors for node in (element.a, element.b)}
    c_only = net_totals(extraction.c_only, extraction.c_ext.nets)
    raw = net_totals(magic_rc, nets)
    fixed = net_totals(extraction.fixed, nets)
    rows = []
    for net in ext.nets:
        if net == ext.substrate:
            continue
        rows.append({
            "net": net, "signal": net in extraction.signal_nets, "resistive": net in rnodes, "kept": net in nodes,
            "substrate": ext.ground[net], "coupling": coupling[net], "rnodes": rnodes.get(net, 0.0),
            "ground_written": ground.get(net, 0.0), "coupling_written": coupling_written[net],
            "c_only": c_only[net], "raw": raw[net], "fixed": fixed[net],
        })
    return rows


def delay_deck(cell, netlist_path, ports, corner="tt"):
    this = kit.corner(corner)
    lines = [
        f"* {cell} {STUDY_INPUT} to {STUDY_OUTPUT} on {Path(netlist_path).name}",
        kit.model_header(corner),
        f".include {Path(netlist_path).resolve()}",
        ngspice.OPTIONS,
        f".temp {this.temp:g}",
        f"vvpwr VPWR 0 {this.vdd:g}",
        f"vvpb VPB 0 {this.vdd:g}",
        "vvgnd VGND 0 0",
        "vvnb VNB 0 0",
    ]
    lines += [f"v{pin.lower()} {pin} 0 0" for pin in STUDY_LOW]
    ramp = STUDY_RAMP
    lines += [
        f"vin {STUDY_INPUT} 0 pwl(0 0 200p 0 {200e-12 + ramp:.4g} {this.vdd:g} 1.5n {this.vdd:g} {1.5e-9 + ramp:.4g} 0)",
        f"xdut {' '.join(ports)} {cell}",
        f"cload {STUDY_OUTPUT} 0 {STUDY_LOAD:.4g}",
        ".control",
        "tran 0.1p 3n",
        f"meas tran input_rise trig v({STUDY_INPUT}) val={this.vdd / 2:g} rise=1 targ v({STUDY_OUTPUT}) val={this.vdd / 2:g} fall=1",
        f"meas tran input_fall trig v({STUDY_INPUT}) val={this.vdd / 2:g} fall=1 targ v({STUDY_OUTPUT}) val={this.vdd / 2:g} rise=1",
        "echo REC delay output_fall=$&input_rise output_rise=$&input_fall",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def models_default_resistance(netlist):
    """A copy of the netlist whose devices carry no nrd or nrs, so the models' default of 0.14/w squares applies."""
    devices = [Device(device.name, list(device.nodes), device.model,
                      {key: value for key, value in device.params.items() if key not in ("nrd", "nrs")})
               for device in netlist.devices]
    return Netlist(netlist.cell, list(netlist.ports), devices, list(netlist.resistors), list(netlist.capacitors))


def study_delays(extraction, work_dir, corner="tt"):
    """50% delays (s) from the study input to the output on C-only, Magic's R+C, snorc's R+C and its copy with the models' nrd and nrs."""
    run_root = Path(work_dir) / extraction.cell / "study"
    run_root.mkdir(parents=True, exist_ok=True)
    default_path = run_root / f"{extraction.cell}.default_nrs.spice"
    fixed_path = run_root / f"{extraction.cell}.fixed.spice"
    netlists = {
        "C-only, models' default nrd and nrs": extraction.c_only_path,
        "R+C as Magic wrote it": extraction.rc_path,
        "R+C, coupling counted once, models' default nrd and nrs": default_path,
        "R+C as snorc writes it": fixed_path,
    }

    # write snorc's netlist and a copy without nrd and nrs
    written = header(extraction)
    study_header = [line for line in written if "nrd=" not in line]
    study_header.append("study copy: no nrd or nrs, so the models' default source and drain resistance applies")
    default_path.write_text(format_netlist(models_default_resistance(extraction.fixed), study_header))
    fixed_path.write_text(format_netlist(extraction.fixed, written))

    # run the testbench on each netlist
    delays = {}
    for index, (label, path) in enumerate(netlists.items()):
        print(f"delay testbench on {Path(path).name} ({label})", flush=True)
        ports = read_netlist(Path(path).read_text(), extraction.cell, str(path)).ports
        output = ngspice.run(delay_deck(extraction.cell, path, ports, corner), run_root / f"run{index}", "delay")
        records = ngspice.parse_records(output, str(run_root / f"run{index}"))
        if ngspice.check_records(records, ["delay"], ["output_rise", "output_fall"], label):
            raise ExtractError(f"{label}: a delay measure missed")
        delays[label] = records["delay"]
    return delays


def _device_nets(netlist, nets):
    return sorted((device.model, device.params.get("w"), device.params.get("l"), tuple(net_of(node, nets) for node in device.nodes))
                  for device in netlist.devices)


def _couplings(netlist, ext):
    _, written = split_capacitors(netlist, set(ext.nets), ext.substrate)
    return {pair: sorted(values) for pair, values in written.items()}


def _aF(value):
    return f"{value * 1e18:.1f}"


def _terminals(netlist):
    """Source and drain terminals of the FETs, and how many of them carry nrd=0 or nrs=0."""
    fets = [device for device in netlist.devices if FET_MODEL.match(device.model)]
    zero = sum((device.params.get("nrd") == "0") + (device.params.get("nrs") == "0") for device in fets)
    return zero, 2 * len(fets)


def study_report(cell=STUDY_CELL, work_dir=Path("build/extract")):
    print(f"extracting {cell} under {work_dir}", flush=True)
    extraction = extract(cell, work_dir)
    rows = sorted(study_rows(extraction), key=lambda row: (not row["signal"], not row["kept"], row["net"]))
    print(f"Magic {extraction.version}, {time.strftime('%Y-%m-%d')}, cell {extraction.cell}")
    print()
    print("Double count, from the .ext and .res.ext files and Magic's R+C netlist (aF)")
    print()
    print("| net | own node kept | substrate (.ext) | coupling (.ext) | rnodes (.res.ext) | ground written by Magic | "
          "coupling written by Magic | ground written less substrate less rnodes |")
    print("|-----|:--:|----:|----:|----:|----:|----:|----:|")
    for row in rows:
        rest = row["ground_written"] - row["substrate"] - row["rnodes"]
        print(f"| {row['net']} | {'yes' if row['kept'] else 'no'} | {_aF(row['substrate'])} | {_aF(row['coupling'])} | "
              f"{_aF(row['rnodes'])} | {_aF(row['ground_written'])} | {_aF(row['coupling_written'])} | {rest * 1e18:+.2f} |")
    print()
    print("Net totals (fF)")
    print()
    print("| net | C-only | R+C as Magic wrote it | R+C as snorc writes it | snorc against C-only |")
    print("|-----|----:|----:|----:|----:|")
    for row in rows:
        share = (row["fixed"] - row["c_only"]) / row["c_only"] * 100 if row["c_only"] else 0.0
        name = row["net"] + ("" if row["signal"] else " (supply)")
        print(f"| {name} | {row['c_only'] * 1e15:.4f} | {row['raw'] * 1e15:.4f} | {row['fixed'] * 1e15:.4f} | {share:+.2f}% |")
    print()
    print("All capacitors (fF): " + ", ".join(f"{key} {sum(c.value for c in netlist.capacitors) * 1e15:.3f}"
          for key, netlist in (("C-only", extraction.c_only), ("Magic R+C", extraction.magic_rc), ("snorc R+C", extraction.fixed))))

    # count the coupling capacitors that ext2spice dropped and where snorc put them back
    nets = set(extraction.ext.nets)
    _, magic_pairs = split_capacitors(extraction.magic_rc, nets, extraction.ext.substrate)
    dropped = [coupling for coupling in extraction.ext.couplings if tuple(sorted(coupling[:2])) not in magic_pairs]
    print(f"coupling capacitors: .ext {len(extraction.ext.couplings)}, written by Magic "
          f"{len(extraction.ext.couplings) - len(dropped)}, restored by snorc {len(dropped)} "
          f"({sum(value for *_, value in dropped) * 1e15:.3f} fF)")
    rnode_capacitance = dict(extraction.rnodes)
    for row in rows:
        if row["kept"]:
            continue
        anchors = sorted({node for capacitor in extraction.fixed.capacitors for node in (capacitor.a, capacitor.b)
                          if node not in nets and net_of(node, nets) == row["net"]
                          and extraction.ext.substrate not in (net_of(capacitor.a, nets), net_of(capacitor.b, nets))})
        shares = ", ".join(f"{anchor} ({rnode_capacitance.get(anchor, 0.0) / row['rnodes'] * 100:.0f}% of the net's rnode capacitance)"
                           if row["rnodes"] else anchor for anchor in anchors)
        print(f"  {row['net']}: {_aF(row['coupling'])} aF of coupling on {shares or 'no node'}")

    # compare the netlists element by element
    print()
    print(f"devices on the same nets: {_device_nets(extraction.fixed, nets) == _device_nets(extraction.c_only, nets)}")
    print(f"coupling capacitors equal: {_couplings(extraction.fixed, extraction.ext) == _couplings(extraction.c_only, extraction.c_ext)}")
    print(f"resistors: snorc R+C {len(extraction.fixed.resistors)}, C-only {len(extraction.c_only.resistors)}")
    zero, terminals = _terminals(extraction.fixed)
    print(f"source and drain terminals with nrd=0 or nrs=0: {zero} of {terminals}")

    # print what the hand check of the well needs
    print()
    for net in ("VPB", "X"):
        if net not in extraction.c_ext.geometry:
            continue
        pairs = [(index, area, perimeter) for index, (area, perimeter) in enumerate(extraction.c_ext.geometry[net]) if area or perimeter]
        print(f"{net}: C-only .ext substrate {extraction.c_ext.ground[net] * 1e18:.3f} aF, "
              f"(class, area, perimeter) in internal units {pairs}")
    print()
    if extraction.cell != STUDY_CELL:
        print(f"Delays: the testbench drives the pins of {STUDY_CELL} only")
        return extraction, rows, {}
    delays = study_delays(extraction, work_dir)
    print()
    print(f"Delays {STUDY_INPUT} to {STUDY_OUTPUT} (ps), tt, {STUDY_RAMP * 1e12:g} ps ramp, {STUDY_LOAD * 1e15:g} fF")
    print()
    print(f"| netlist | {STUDY_OUTPUT} rise | {STUDY_OUTPUT} fall |")
    print("|---------|----:|----:|")
    for label, record in delays.items():
        print(f"| {label} | {record['output_rise'] * 1e12:.2f} | {record['output_fall'] * 1e12:.2f} |")
    return extraction, rows, delays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorc.extract.magic")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path("build/extract"), help="folder of the Magic and study runs")
    parser.add_argument("--study", action="store_true", help="print the capacitance study of the cells")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        try:
            if arguments.study:
                study_report(cell, arguments.work)
                continue
            extraction = extract(cell, arguments.work)
            path = write_extraction(extraction, arguments.out)
        except (ExtractError, ngspice.NgspiceError) as error:
            print(f"snorc extract: {error}", file=sys.stderr)
            return 1
        print(f"snorc extract: {summary(extraction)}")
        print(f"snorc extract: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
