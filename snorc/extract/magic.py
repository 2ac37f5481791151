# Magic extraction of kit cells

import argparse
import os
import re
import shutil
import string
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from snorc import kit
from snorc.extract import ExtractError
from snorc.extract.checks import BAND, check_band, check_devices, check_resistors, reorder_ports
from snorc.extract.extfile import ExtFile, read_ext, read_res_ext, read_res_resistors, sort_couplings
from snorc.extract.parasitics import fix_ground_capacitors, layout_resistance, net_totals, restore_dropped_couplings
from snorc.extract.spice import Device, Netlist, format_netlist, node_net, parse_device, read_netlist
from snorc.extract.stress import RESISTOR_MODELS, add_stress


SCRIPTS = Path(__file__).resolve().parent
SUPPLY_NETS = ("VPWR", "VGND", "VPB", "VNB")
MAGIC_TIMEOUT = 300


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


def run_magic(cell, script_name, run_dir, layout_dir=None, fresh=True, writes_netlist=True):
    """Run one Magic script on a cell and return the path of the netlist that it wrote, or of its .ext file.

    The folder is emptied first, or with fresh=False it must hold an earlier run, whose files stay.
    """
    run_dir = Path(run_dir)
    if run_dir.exists() and any(run_dir.iterdir()) and not (run_dir / ".magicrc").is_file():
        raise ExtractError(f"cell {cell}: {run_dir} holds files and is not a Magic run folder")
    if not fresh and not (run_dir / ".magicrc").is_file():
        raise ExtractError(f"cell {cell}: {run_dir} holds no earlier Magic run")
    if fresh and run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True, exist_ok=not fresh)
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
    for name in (f"{cell}.ext", netlist) if writes_netlist else (f"{cell}.ext",):
        if not (run_dir / name).is_file():
            raise ExtractError(f"cell {cell}: magic {script_name} wrote no {name}, see {run_dir / 'magic.log'}")
    return run_dir / (netlist if writes_netlist else f"{cell}.ext")


def resolve_sorted(cell, run_dir):
    """Sort the coupling lines of an R+C run's .ext file and run extresist and ext2spice again on it."""
    run_dir = Path(run_dir)
    sort_couplings(run_dir / f"{cell}.ext")

    # remove the first pass's results, so a second pass that writes nothing fails
    for name in (f"{cell}.res.ext", f"{cell}.spice"):
        (run_dir / name).unlink(missing_ok=True)
    netlist = run_magic(cell, "resolve.tcl", run_dir, fresh=False)
    if not (run_dir / f"{cell}.res.ext").is_file():
        raise ExtractError(f"cell {cell}: magic resolve.tcl wrote no {cell}.res.ext, see {run_dir / 'magic.log'}")
    return netlist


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
    stresses: dict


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
    run_magic(cell, "rc.tcl", run_root / "rc", writes_netlist=False)
    rc_path = resolve_sorted(cell, run_root / "rc")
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

    # set sa, sb and sd of every transistor from the kit's GDS
    try:
        gds = kit.kit_gds()
    except kit.KitError as error:
        raise ExtractError(str(error)) from None
    stresses = add_stress(fixed.devices, gds, cell, rc_path.parent / f"{cell}.ext", rc_path.parent / f"{cell}.res.ext")

    fixed.ports = reorder_ports(cell, fixed.ports, kit_ports)
    c_only.ports = reorder_ports(cell, c_only.ports, kit_ports)
    nets = signal_nets(ext)
    worst = check_band(cell, net_totals(fixed, ext.nets), net_totals(c_only, c_ext.nets), nets)
    return Extraction(
        cell, version, ext, c_ext, rnodes, magic_rc, fixed, c_only, scales, devices, nets, worst, rc_path, c_path, stresses
    )


def header(extraction):
    net, share, _ = extraction.worst
    stepped = sum(len(stress.slices) > 1 for stress in extraction.stresses.values())
    resistors = [device.model for device in extraction.fixed.devices if device.model in RESISTOR_MODELS]
    lines = [
        f"{extraction.cell}, extracted R+C",
        "generator: snorc extract",
        f"magic {extraction.version}, {kit.KIT} at {kit.pdk_root()}",
        "ground capacitors scaled to each net's substrate capacitance (coupling counted once)",
        "nrd=0 or nrs=0 where a source or drain lies in a resistor network, which holds its diffusion and contacts",
        f"devices: {extraction.devices}, W and L equal the kit netlist",
        "sa, sb and sd (um) on every transistor from the kit's GDS: sa and sb run along the channel to the outer",
        "diffusion edge through other gates, stepped diffusion is combined by width in 1/(S + L/2), and sd is the",
        "spacing to a finger of the same transistor (0 where there is none; BSIM4 reads sd only when nf > 1)",
        f"gates over stepped diffusion: {stepped} of {len(extraction.stresses)}",
        f"signal nets: {len(extraction.signal_nets)}, worst against C-only {net} {share * 100:+.3f}% (band {BAND * 100:g}%)",
    ]
    if resistors:
        lines.append(f"resistors: {len(resistors)} ({', '.join(sorted(set(resistors)))}) as Magic writes them, without sa, sb and sd")
    return lines


def _net(node):
    return node_net(node).rstrip("#")


def c_only_with_stress(extraction):
    """The C-only netlist, each device with the sa, sb and sd of the R+C netlist's device of the same name.

    Magic names the devices of both runs in the same order, so a device is taken as the same one only where its
    model, W, L, area, perimeter and the nets of its terminals agree. nrd and nrs stay unwritten.
    """
    written = {device.name: device for device in extraction.fixed.devices}
    if len(written) != len(extraction.fixed.devices) or len(extraction.c_only.devices) != len(written):
        raise ExtractError(f"the C-only netlist has {len(extraction.c_only.devices)} devices, the R+C netlist {len(extraction.fixed.devices)}")
    devices = []
    for device in extraction.c_only.devices:
        other = written.get(device.name)
        if other is None:
            raise ExtractError(f"C-only device {device.name} is not in the R+C netlist")
        fields = {"model": (device.model, other.model), "nets": tuple(" ".join(map(_net, item.nodes)) for item in (device, other))}
        fields.update({key: (device.params.get(key), other.params.get(key)) for key in ("w", "l", "ad", "as", "pd", "ps")})
        for key, (ours, theirs) in fields.items():
            if ours != theirs:
                raise ExtractError(f"C-only device {device.name} has {key} {ours}, the R+C device of that name {theirs}")
        given = [key for key in ("sa", "sb", "sd", "nrd", "nrs") if key in device.params]
        if given:
            raise ExtractError(f"C-only device {device.name} already has {given[0]}")
        params = dict(device.params)
        params.update({key: other.params[key] for key in ("sa", "sb", "sd") if key in other.params})
        devices.append(Device(device.name, list(device.nodes), device.model, params))
    c_only = extraction.c_only
    return Netlist(c_only.cell, list(c_only.ports), devices, list(c_only.resistors), list(c_only.capacitors))


def c_only_header(extraction):
    kept = [line for line in header(extraction)[2:] if not line.startswith(("ground capacitors", "nrd=0", "devices:", "signal nets"))]
    return [
        f"{extraction.cell}, extracted C only, with stress parameters",
        "generator: snorc extract --capacitance-only",
        "no parasitic resistors: each net is one node, with its capacitance to the substrate as in the .ext file",
        "nrd and nrs are not written, so the models add their default diffusion resistance of 0.14/W squares, as they",
        "do for the kit netlist, because no resistor network holds the diffusion and contacts",
        f"devices: {extraction.devices}, model, W, L, nets, sa, sb and sd equal the R+C netlist device by device",
        *kept,
    ]


def write_extraction(extraction, out_dir, capacitance_only=False):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{extraction.cell}.spice"
    temporary = out_dir / f".{extraction.cell}.spice.tmp"
    if capacitance_only:
        text = format_netlist(c_only_with_stress(extraction), c_only_header(extraction))
    else:
        text = format_netlist(extraction.fixed, header(extraction))
    temporary.write_text(text)
    os.replace(temporary, path)
    return path


def extract_cell(cell: str, out_dir=Path("build/extracted"), work_dir=Path("build/extract"), capacitance_only=False) -> Path:
    """Extract one kit cell with Magic, check it, and write out_dir/CELL.spice (R+C, or C only)."""
    return write_extraction(extract(cell, work_dir), out_dir, capacitance_only)


def summary(extraction):
    """One line: devices, signal nets and the worst signal net against C-only."""
    net, share, _ = extraction.worst
    return (f"{extraction.cell}: {extraction.devices} devices, {len(extraction.signal_nets)} signal nets, "
            f"worst {net} {share * 100:+.2f}% against C-only")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorc.extract.magic")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path("build/extract"), help="folder of the Magic runs")
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        try:
            extraction = extract(cell, arguments.work)
            path = write_extraction(extraction, arguments.out)
        except ExtractError as error:
            print(f"snorc extract: {error}", file=sys.stderr)
            return 1
        print(f"snorc extract: {summary(extraction)}")
        print(f"snorc extract: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
