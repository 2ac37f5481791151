# Stress parameters from the layout

import re
from dataclasses import dataclass, field
from pathlib import Path

from snorc.extract import ExtractError
from snorc.extract.extfile import ext_unit, read_ext_devices
from snorc.extract.spice import node_net

DIFF = (65, 20)
POLY = (66, 20)

# Magic's device location and the GDS agree to the database unit, and W to Magic's 5 nm grid
WIDTH_TOLERANCE = 0.0011

_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_")

# resistors of the kit's cells (conb_1's poly resistors), which take no stress parameters
RESISTOR_MODELS = ("sky130_fd_pr__res_generic_po",)


def is_transistor(model, where):
    """True for a transistor, False for a known resistor; any other device fails."""
    if _MODEL.match(model):
        return True
    if model in RESISTOR_MODELS:
        return False
    raise ExtractError(f"stress: {where} is neither a transistor nor a known resistor")


@dataclass
class Gate:
    box: tuple  # x0, y0, x1, y1 in um
    along_x: bool  # channel (source to drain) along x
    length: float
    width: float
    slices: list  # (start, end, sa, sb) in um, start and end across the channel
    sa: float = 0.0
    sb: float = 0.0
    before: tuple = None  # (gate index, gap) of the next gate toward lower coordinates in the same diffusion
    after: tuple = None

    def contains(self, x, y):
        x0, y0, x1, y1 = self.box
        return x0 <= x <= x1 and y0 <= y <= y1

    def where(self):
        return f"({self.box[0]:.3f}, {self.box[1]:.3f}) um"


@dataclass
class Stress:
    sa: float
    sb: float
    sd: float
    slices: list = field(default_factory=list)


def combine(slices, length):
    """SA or SB of a gate cut into slices, combined by width in 1/(S + L/2) as BSIM4 treats irregular diffusion."""
    total = sum(width for width, _ in slices)
    if total <= 0 or any(width <= 0 or distance < 0 for width, distance in slices):
        raise ExtractError(f"stress: slices {slices} have no positive width")
    inverse = sum(width / total / (distance + length / 2) for width, distance in slices)
    return 1 / inverse - length / 2


# Gates of the GDS
def read_gates(gds, cell):
    """Every gate (poly over diffusion) of one cell of a GDS file, with its slices of constant SA and SB."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"stress: GDS file {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"stress: {gds} is not readable: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(cell):
        raise ExtractError(f"stress: cell {cell} is not in {gds}")
    top = layout.cell(cell)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            raise ExtractError(f"stress: {gds} has no layer {layer[0]}/{layer[1]}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    diff = region(DIFF)
    gate_region = (region(POLY) & diff).merged()
    span = top.bbox()

    def covered(x0, y0, x1, y1):
        return not (diff & db.Region(db.Box(x0, y0, x1, y1))).is_empty()

    # cut the diffusion along a line through one slice and keep the run that holds the gate
    def run(box, along_x, middle):
        if along_x:
            line = db.Region(db.Box(span.left, middle, span.right, middle + 1))
        else:
            line = db.Region(db.Box(middle, span.bottom, middle + 1, span.top))
        centre = db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)
        for piece in (diff & line).each():
            edges = piece.bbox()
            low, high = (edges.left, edges.right) if along_x else (edges.bottom, edges.top)
            inside = centre.x if along_x else centre.y
            if low <= inside <= high:
                return low, high
        raise ExtractError(f"stress: {cell}: gate at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um lies outside its diffusion")

    boxes = []
    for polygon in gate_region.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ExtractError(f"stress: {cell}: gate at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um is not a rectangle")
        boxes.append(box)
    boxes.sort(key=lambda box: (box.bottom, box.left))

    gates = []
    for box in boxes:
        middle_x, middle_y = (box.left + box.right) // 2, (box.bottom + box.top) // 2
        along_x = covered(box.left - 2, middle_y, box.left - 1, middle_y + 1) or covered(box.right + 1, middle_y, box.right + 2, middle_y + 1)
        along_y = covered(middle_x, box.bottom - 2, middle_x + 1, box.bottom - 1) or covered(middle_x, box.top + 1, middle_x + 1, box.top + 2)
        if along_x == along_y:
            raise ExtractError(f"stress: {cell}: gate at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um has no single channel direction")

        # slice the width where the diffusion outline steps
        low, high = (box.bottom, box.top) if along_x else (box.left, box.right)
        cuts = {low, high}
        for polygon in diff.each():
            for point in polygon.each_point_hull():
                value = point.y if along_x else point.x
                if low < value < high:
                    cuts.add(value)
        cuts = sorted(cuts)
        start, end = (box.left, box.right) if along_x else (box.bottom, box.top)
        slices = []
        for first, second in zip(cuts, cuts[1:]):
            outer_low, outer_high = run(box, along_x, (first + second) // 2)
            slices.append((first * dbu, second * dbu, (start - outer_low) * dbu, (outer_high - end) * dbu))

        # join neighbouring slices that see the same distances
        joined = [slices[0]]
        for piece in slices[1:]:
            if piece[2:] == joined[-1][2:]:
                joined[-1] = (joined[-1][0], piece[1], *piece[2:])
            else:
                joined.append(piece)
        slices = joined

        length = (end - start) * dbu
        width = (high - low) * dbu
        gate = Gate(
            (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu), along_x, length, width, slices,
            combine([(b - a, sa) for a, b, sa, _ in slices], length), combine([(b - a, sb) for a, b, _, sb in slices], length),
        )
        gates.append(gate)

    _neighbours(gates)
    return gates


def _neighbours(gates):
    """Next gate on each side along the channel that shares a diffusion run, with the gap between them."""
    for gate in gates:
        x0, y0, x1, y1 = gate.box
        for index, other in enumerate(gates):
            if other is gate or other.along_x != gate.along_x:
                continue
            u0, v0, u1, v1 = other.box
            if gate.along_x:
                before, after, low, high = x0 - u1, u0 - x1, v0, v1
            else:
                before, after, low, high = y0 - v1, v0 - y1, u0, u1

            # the other gate sits in this gate's run where a slice facing it reaches past the gap
            facing = [piece for piece in gate.slices if min(piece[1], high) - max(piece[0], low) > 1e-9]
            if 0 <= before and any(before <= piece[2] + 1e-9 for piece in facing):
                if gate.before is None or before < gate.before[1]:
                    gate.before = (index, round(before, 6))
            if 0 <= after and any(after <= piece[3] + 1e-9 for piece in facing):
                if gate.after is None or after < gate.after[1]:
                    gate.after = (index, round(after, 6))


# Gates to Magic's devices
def gate_of(device, gates, unit):
    """The gate whose lower-left corner is Magic's device location."""
    found = [gate for gate in gates if abs(gate.box[0] - device.x) < unit / 2 and abs(gate.box[1] - device.y) < unit / 2]
    if len(found) != 1:
        raise ExtractError(f"stress: device {device.label()} (line {device.line}) has {'no' if not found else len(found)} gate in the GDS")
    return found[0]


def stress_of_devices(gates, devices, unit):
    """SA, SB and SD of every Magic device, keyed by its index in devices; every gate must have one device."""
    owner = {}
    for index, device in enumerate(devices):
        gate = gate_of(device, gates, unit)
        if id(gate) in owner:
            raise ExtractError(f"stress: device {device.label()} shares its gate with another device")
        if device.width is not None and abs(gate.width - device.width) > WIDTH_TOLERANCE:
            raise ExtractError(f"stress: device {device.label()} has W {device.width:.3f} um, its gate {gate.width:.3f} um")
        owner[id(gate)] = index
    for gate in gates:
        if id(gate) not in owner:
            raise ExtractError(f"stress: gate at {gate.where()} has no device in the .ext file")

    result = {}
    for gate in gates:
        device = devices[owner[id(gate)]]

        # take SD from the fingers of the same transistor beside this gate
        gaps = []
        for side in (gate.before, gate.after):
            if side is None:
                continue
            other = devices[owner[id(gates[side[0]])]]
            if other.model == device.model and other.gate == device.gate:
                gaps.append(side[1])
        sd = sum(gaps) / len(gaps) if gaps else 0.0
        result[owner[id(gate)]] = Stress(gate.sa, gate.sb, sd, gate.slices)
    return result


def _base(node):
    return node_net(node).rstrip("#")


def match_netlist(netlist_devices, ext_devices, res_devices=()):
    """Index of the Magic device of every netlist transistor, by model, nets, W and L, then by the subnodes of extresist."""
    located = {(round(device.x, 4), round(device.y, 4)): device for device in res_devices}
    matches = {}
    for device in netlist_devices:
        if not _MODEL.match(device.model):
            raise ExtractError(f"stress: netlist device {device.name} is not a transistor ({device.model})")
        if len(device.nodes) != 4:
            raise ExtractError(f"stress: netlist device {device.name} has {len(device.nodes)} nodes, expected d g s b")
        drain, gate, source, bulk = device.nodes
        width, length = float(device.params.get("w", "nan")), float(device.params.get("l", "nan"))
        candidates = [
            index for index, ext in enumerate(ext_devices)
            if ext.model == device.model and _base(ext.gate) == _base(gate) and _base(ext.bulk) == _base(bulk)
            and sorted(map(_base, ext.terminals)) == sorted((_base(drain), _base(source)))
            and abs(ext.width - width) < WIDTH_TOLERANCE and abs(ext.length - length) < WIDTH_TOLERANCE
        ]

        # break a tie between fingers on the same nets by the subnodes that extresist gave each device
        label = f"stress: netlist device {device.name} ({device.model}, gate {gate})"
        if len(candidates) > 1:
            by_subnodes = [
                index for index in candidates
                if (res := located.get((round(ext_devices[index].x, 4), round(ext_devices[index].y, 4))))
                and res.gate == gate and sorted(res.terminals) == sorted((drain, source))
            ]
            if len(by_subnodes) != 1:
                raise ExtractError(f"{label} matches {len(candidates)} devices of the .ext file and {len(by_subnodes)} by extresist's subnodes")
            candidates = by_subnodes
        if len(candidates) != 1:
            raise ExtractError(f"{label} matches no device of the .ext file")
        if candidates[0] in matches.values():
            raise ExtractError(f"stress: netlist device {device.name} matches a device already taken")
        matches[device.name] = candidates[0]
    if len(matches) != len(ext_devices):
        raise ExtractError(f"stress: the netlist has {len(matches)} transistors, the .ext file {len(ext_devices)}")
    return matches


def _um(value):
    return f"{round(value, 4):g}"


def add_stress(netlist_devices, gds, cell, ext_path, res_path=None):
    """Set sa, sb and sd (um) on every transistor of the netlist from the cell's GDS; returns the stresses by device.

    A known resistor keeps its line as Magic wrote it, and any other device fails.
    """
    for device in netlist_devices:
        if any(key in device.params for key in ("sa", "sb", "sd")):
            raise ExtractError(f"stress: netlist device {device.name} already has sa, sb or sd")
    unit = ext_unit(ext_path)

    # keep the transistors of both files and of the netlist
    def transistors_of(path):
        return [
            device for device in read_ext_devices(path, unit)
            if is_transistor(device.model, f"device {device.model} at ({device.x:.3f}, {device.y:.3f}) um ({path}:{device.line})")
        ]

    ext_devices = transistors_of(ext_path)
    res_devices = transistors_of(res_path) if res_path else []
    transistors = [device for device in netlist_devices if is_transistor(device.model, f"netlist device {device.name} ({device.model})")]

    gates = read_gates(gds, cell)
    stresses = stress_of_devices(gates, ext_devices, unit)
    matches = match_netlist(transistors, ext_devices, res_devices)
    result = {}
    for device in transistors:
        stress = stresses[matches[device.name]]
        device.params.update(sa=_um(stress.sa), sb=_um(stress.sb), sd=_um(stress.sd))
        result[device.name] = stress
    return result
