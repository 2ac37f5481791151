# snorc command line

import argparse
import shlex
import sys
import time
from pathlib import Path

from snorc import kit, ngspice

NOT_BUILT = {
    "sdf": "snorc sdf: not built yet",
    "plot": "snorc plot: not built yet",
}


def _errors():
    from snorc.char.flop import FlopError
    from snorc.char.function import FunctionError
    from snorc.char.leakage import LeakageError
    from snorc.char.library import CharacteriseError
    from snorc.char.measure import MeasureError
    from snorc.char.refine import RefineError
    from snorc.extract import ExtractError
    from snorc.net.netlist import NetError
    from snorc.reduce.statespace import ReduceError

    return (
        kit.KitError, ngspice.NgspiceError, MeasureError, CharacteriseError, LeakageError, FunctionError, ExtractError,
        NetError, ReduceError, RefineError, FlopError,
    )


def command_extract(arguments):
    from snorc.extract.magic import extract_cell

    kit.check_kit(arguments.kit)
    for name in arguments.cells:
        cell = kit.full_cell_name(name)
        start = time.time()
        path = extract_cell(cell, Path(arguments.out), Path(arguments.work), arguments.capacitance_only)
        print(f"snorc extract: {cell} -> {path} ({time.time() - start:.1f} s)")


def command_lib(arguments):
    from snorc.char import liberty, runs

    kit.check_kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    kit.check_model_set(arguments.models)
    cells = kit.read_cell_list(arguments.cells)
    start = time.time()

    # the kit's own subcircuits, one file per cell, in place of the extracted netlists
    netlists = Path(arguments.netlists or "build/extracted")
    if arguments.plain:
        netlists = Path(arguments.run_dir) / "plain"
        for cell in cells:
            kit.write_plain_netlist(cell, netlists, arguments.kit)

    kit_library, models = runs.characterise(
        cells, corner.name, netlists, Path(arguments.run_dir), jobs=arguments.jobs, model_set=arguments.models,
        arc=arguments.arc, from_runs=arguments.from_runs, only=arguments.only, resume=arguments.resume,
    )
    name = arguments.name or liberty.library_name(corner)
    path = Path(arguments.out) / corner.name / f"{name}.lib"
    command = "snorc lib --cells " + shlex.quote(str(arguments.cells)) + f" --corner {arguments.corner}"
    if arguments.plain:
        command += " --plain"
    elif arguments.netlists:
        command += " --netlists " + shlex.quote(arguments.netlists)
    if arguments.models != kit.MODEL_SETS[0]:
        command += f" --models {arguments.models}"
    if arguments.arc:
        command += f" --arc {arguments.arc}"
    if arguments.only:
        command += f" --only {arguments.only}"
    if arguments.name:
        command += f" --name {arguments.name}"
    if arguments.from_runs:
        command += " --from-runs"
    if arguments.resume:
        command += " --resume"
    if arguments.arc or arguments.from_runs or arguments.resume:
        command += " --run-dir " + shlex.quote(arguments.run_dir)
    transients = sum(model.transients for model in models)

    # a cell with an arc whose centres still miss after the last round of refinement is left out
    kept, reasons = [], []
    for model in models:
        for arc in model.left_out():
            figure = arc.after
            reasons.append(
                f"{model.name} {arc.pin}-{arc.output}: {figure.table} at {runs.point_text((arc.pin, arc.output), figure.slew, figure.load)} "
                f"is {figure.share:.2f} of the bound after {len(arc.rounds) - 1} rounds (table {figure.interpolated * 1e3:.4g} ps, "
                f"ngspice {figure.simulated * 1e3:.4g} ps)"
            )
        if not model.left_out():
            kept.append(model)

    # one line when nothing is left to write, else a line for each cell left out
    if kept:
        for reason in reasons:
            print(f"snorc lib: left out at {corner.name}: {reason}", file=sys.stderr)
    else:
        print(f"snorc lib: no cell left to write at {corner.name}: {'; '.join(reasons)}", file=sys.stderr)
        return 1
    liberty.write_library(path, kit_library, kept, command, plain=arguments.plain, model_set=arguments.models, name=name)
    print(f"snorc lib: {len(kept)} cells, {transients} transients in {time.time() - start:.0f} s -> {path}")


def command_reduce(arguments):
    from snorc.net.netlist import parse_loads, read_net
    from snorc.reduce.net import model_header, reduce_net, report
    from snorc.reduce.subckt import scaled, write_subckt

    start = time.time()
    net = read_net(arguments.net)
    sinks = [sink for sink in arguments.out.split(",") if sink]
    loads = parse_loads(arguments.load) if arguments.load else {}
    result = reduce_net(net, arguments.port, sinks, loads, arguments.tol, arguments.method)
    print(report(result))

    # write the model
    name = f"{net.path.stem}_{result.method}{result.choice.order}"
    path = Path(arguments.model) if arguments.model else Path("build/reduced") / f"{net.path.stem}.sp"
    command = "snorc reduce " + " ".join(shlex.quote(word) for word in arguments.words)
    write_subckt(
        path, scaled(result.model, net.swing), name, result.system.port, result.system.sinks,
        model_header(result, command),
    )
    print(f"snorc reduce: {name} ({result.choice.order} states) -> {path} ({time.time() - start:.1f} s)")


def command_not_built(arguments):
    print(NOT_BUILT[arguments.command], file=sys.stderr)
    return 2


def parser():
    top = argparse.ArgumentParser(prog="snorc", description="Characterise sky130_fd_sc_hd cells and wires.")
    commands = top.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="Magic R+C extraction of kit cells")
    extract.add_argument("cells", nargs="+", help="kit cells, with or without the library prefix")
    extract.add_argument("--kit", default=kit.KIT, help=f"kit under $PDK_ROOT (default {kit.KIT})")
    extract.add_argument("--out", default="build/extracted", help="folder of the written CELL.spice (default build/extracted)")
    extract.add_argument("--work", default="build/extract", help="folder of the Magic runs (default build/extract)")
    extract.add_argument("--capacitance-only", action="store_true",
                         help="write Magic's C-only netlist with the R+C netlist's sa, sb and sd, and no resistors")
    extract.set_defaults(run=command_extract)

    lib = commands.add_parser("lib", help="characterise cells into Liberty")
    lib.add_argument("--cells", required=True, help="file listing the cells, one a line")
    lib.add_argument("--corner", required=True, help="tt or a full corner name such as ss_n40C_1v60")
    lib.add_argument("--kit", default=kit.KIT, help=f"process kit under $PDK_ROOT (default {kit.KIT})")
    netlists = lib.add_mutually_exclusive_group()
    netlists.add_argument("--netlists", default=None, help="folder of CELL.spice netlists (default build/extracted)")
    netlists.add_argument("--plain", action="store_true", help="the kit's SPICE netlist of each cell, as it is")
    lib.add_argument("--models", default=kit.MODEL_SETS[0], help="device models: combined (default) or discrete")
    lib.add_argument("--out", default="liberty", help="folder that receives CORNER/LIBRARY.lib (default liberty)")
    lib.add_argument("--run-dir", default="build/runs", help="folder of the run folders and their records (default build/runs)")
    lib.add_argument("--jobs", type=int, default=None, help="ngspice processes at a time (default the machine's cores)")
    rerun = lib.add_mutually_exclusive_group()
    rerun.add_argument("--arc", default=None, help="run one arc again (PIN-OUT or CELL:PIN-OUT) and take the rest from --run-dir")
    rerun.add_argument("--from-runs", action="store_true", help="run nothing, take every result from --run-dir")
    rerun.add_argument("--resume", action="store_true", help="take what an earlier run left in --run-dir and run only what it lacks")
    lib.add_argument("--only", default=None,
                     help="reduce a flop to one constraint table (CELL:PIN-TYPE-EDGE, such as sdfxtp_1:D-setup_rising-rise)")
    lib.add_argument("--name", default=None, help="library name and file name (default snorc_sky130_fd_sc_hd__CORNER)")
    lib.set_defaults(run=command_lib)

    reduce = commands.add_parser("reduce", help="reduce a linear RC net to an ngspice state-space subcircuit")
    reduce.add_argument("net", help="flat SPICE netlist of R and C elements with its *> stimulus lines")
    reduce.add_argument("--port", required=True, help="the driven node")
    reduce.add_argument("--out", required=True, help="sinks, comma separated")
    reduce.add_argument("--tol", required=True, help="a time (2ps) or a voltage share (1%%, 5mV)")
    reduce.add_argument("--load", default="", help="loads built into the model, e.g. far1=2f,far2=1f")
    reduce.add_argument("--method", default="dbtr", choices=["dbtr", "btr"], help="DC-gain matched (default) or plain balanced truncation")
    reduce.add_argument("--model", default=None, help="subcircuit file (default build/reduced/NET.sp)")
    reduce.set_defaults(run=command_reduce)

    for name in NOT_BUILT:
        stub = commands.add_parser(name, help="not built yet")
        stub.add_argument("arguments", nargs=argparse.REMAINDER)
        stub.set_defaults(run=command_not_built)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    arguments.words = list(sys.argv[2:] if argv is None else argv[1:])
    try:
        result = arguments.run(arguments)
    except _errors() as error:
        print(f"snorc {arguments.command}: {error}", file=sys.stderr)
        return 1
    return result or 0


if __name__ == "__main__":
    sys.exit(main())
