# Checks of an extraction

from collections import defaultdict

from snorc.extract import ExtractError
from snorc.extract.parasitics import net_of
from snorc.extract.spice import spice_number


# Both the kit netlist and Magic give W and L in microns for the kit's models
MICRON = 1e-6
SIZE_TOLERANCE = 1e-6

# ext2spice writes some resistors 0.5 mOhm above extresist's value
RESISTOR_TOLERANCE = 1e-3

# R+C total of a signal net against the C-only total of the same net
BAND = 0.03
BAND_FLOOR = 0.05e-18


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
    """Device count and every (model, W, L) of the extracted devices equal the kit's, as multisets.

    The kit's SPICE gives W and L of conb_1's poly resistors as it does for transistors (w=480000u l=45000u at its
    1u scale, Magic's w=0.48 l=0.045), so a resistor is compared in the same way.
    """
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
