# Capacitance study of an extraction

import argparse
import sys
import time
from collections import defaultdict
from pathlib import Path

from snorc import kit, ngspice
from snorc.extract import ExtractError
from snorc.extract.magic import extract, header
from snorc.extract.parasitics import FET_MODEL, net_of, net_totals, split_capacitors
from snorc.extract.spice import Device, Netlist, format_netlist, read_netlist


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
    parser = argparse.ArgumentParser(prog="python3 -m snorc.extract.study")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--work", type=Path, default=Path("build/extract"), help="folder of the Magic and study runs")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        try:
            study_report(cell, arguments.work)
        except (ExtractError, ngspice.NgspiceError) as error:
            print(f"snorc extract: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
