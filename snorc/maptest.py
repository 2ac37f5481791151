# Yosys mapping check

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

DESIGN = Path(__file__).resolve().parent.parent / "tests" / "cases" / "map" / "map_top.v"
TIMEOUT = 300

CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", re.M)
FLOP = re.compile(r"^\s*ff\s*\(", re.M)
YOSYS_FLOP = re.compile(r"^\$_(FF|SR|DFF\w*|SDFF\w*|ALDFF\w*|DLATCH\w*)_")
PROBLEM = re.compile(r"warning|error", re.I)
CAUSES = (
    re.compile(r"cell classes cannot be used"),
    re.compile(r"Assertion .* failed"),
    re.compile(r"ERROR"),
)


class MapError(Exception):
    pass


def library_cells(text):
    return set(CELL.findall(text))


def has_flops(text):
    return bool(FLOP.search(text))


def yosys_script(library, design, top, netlist, flops):
    lines = [
        f'read_liberty -lib "{library}"',
        f'read_verilog "{design}"',
        f"synth -top {top} -flatten",
    ]
    if flops:
        lines.append(f'dfflibmap -liberty "{library}"')
    lines += [
        f'abc -liberty "{library}"',
        "opt_clean",
        "check -assert",
        f'write_json "{netlist}"',
    ]
    return "\n".join(lines) + "\n"


def log_problems(log):
    return [line.strip() for line in log.splitlines() if PROBLEM.search(line)]


def failure_cause(log):
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for cause in CAUSES:
        for line in lines:
            if cause.search(line):
                return line
    return lines[-1] if lines else "no output"


def mapped_cells(netlist, top):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise MapError(f"module {top} is not in the mapped netlist")
    return [cell["type"] for cell in modules[top].get("cells", {}).values()]


def foreign_cells(types, cells):
    return sorted(set(types) - cells)


def foreign_message(foreign, library_flops):
    flops = [name for name in foreign if YOSYS_FLOP.match(name)]
    others = [name for name in foreign if name not in flops]
    if not flops or library_flops:
        return f"mapped cells not in the library: {', '.join(foreign)}"
    message = f"the design needs a flop and the library has none, so Yosys left {', '.join(flops)} unmapped"
    if others:
        message += f" (also not in the library: {', '.join(others)})"
    return message


def run_tool(label, command, work, environment=None):
    """Run one tool in its folder; a time-out, a non-zero exit or a warning or error line fails."""
    try:
        result = subprocess.run(
            command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise MapError(f"{label} did not finish in {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise MapError(f"{label} exited with {result.returncode}: {failure_cause(log)}")
    problems = log_problems(log)
    if problems:
        raise MapError(f"{label} log: {problems[0]}")
    return log


def sta_read(*libraries):
    """OpenSTA reads Liberty files in one session with no error or warning; returns the number of cells they hold."""
    libraries = [Path(library).resolve() for library in libraries]
    if shutil.which("sta") is None:
        raise MapError("sta is not on PATH")
    if not libraries or not all(library.is_file() for library in libraries):
        raise MapError("missing")
    with tempfile.TemporaryDirectory(prefix="sta", dir="/tmp") as work:
        script = Path(work) / "read.tcl"
        reads = "".join(f'read_liberty "{library}"\n' for library in libraries)
        script.write_text(f'{reads}puts "snorc cells [llength [get_lib_cells */*]]"\nexit\n')
        log = run_tool("OpenSTA", ["sta", "-no_init", "-no_splash", "-exit", str(script)], work)
    counts = re.findall(r"^snorc cells (\d+)$", log, re.M)
    if len(counts) != 1 or int(counts[0]) == 0:
        raise MapError("OpenSTA read no cell")
    return int(counts[0])


def map_library(library, design=DESIGN, top=None):
    """Map a test design with one Liberty file and return the cell types used; the top defaults to the file's stem."""
    library = Path(library).resolve()
    design = Path(design).resolve()
    top = top or design.stem

    # check inputs
    if shutil.which("yosys") is None:
        raise MapError("yosys is not on PATH")
    if not library.is_file():
        raise MapError("missing")
    if not design.is_file():
        raise MapError(f"test design {design} is missing")
    text = library.read_text(errors="replace")
    cells = library_cells(text)
    if not cells:
        raise MapError("no cell group")
    flops = has_flops(text)

    # run Yosys
    # A short private TMPDIR is used because yosys-abc hangs when TERM is unset and TMPDIR is long,
    # and because the Liberty-to-SCL cache in TMPDIR is keyed on the path and mtime only.
    with tempfile.TemporaryDirectory(prefix="map", dir="/tmp") as work:
        work = Path(work)
        netlist_path = work / "mapped.json"
        script = work / "map.ys"
        script.write_text(yosys_script(library, design, top, netlist_path, flops))
        environment = dict(os.environ, TMPDIR=str(work))
        run_tool("Yosys", ["yosys", "-q", "-s", str(script)], work, environment)
        try:
            netlist = json.loads(netlist_path.read_text())
        except (OSError, ValueError) as error:
            raise MapError(f"mapped netlist unreadable: {error}")

    # judge the netlist
    types = mapped_cells(netlist, top)
    if not types:
        raise MapError("the mapped netlist holds no cell")
    foreign = foreign_cells(types, cells)
    if foreign:
        raise MapError(foreign_message(foreign, flops))
    return types


def listed_key(library):
    return f"plan:ci:yosys_map:{Path(library).stem}"


def judge(outcomes, listed):
    """Failures that count: a library OpenSTA cannot read, an unlisted mapping miss, or a listed library that maps.

    Each outcome is (library, read error, map error), an error being None where the step passed.
    """
    failures = []
    for library, read_error, map_error in outcomes:
        key = listed_key(library)
        if read_error is not None:
            failures.append(f"{library}: OpenSTA: {read_error}")
        elif map_error is not None and key not in listed:
            failures.append(f"{library}: {map_error}")
        elif map_error is None and key in listed:
            failures.append(f"{library}: maps cleanly, so its row {key} must be removed")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snorc.maptest", description="Read each Liberty file with OpenSTA and map a small design with it in Yosys.")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--top", help="top module, by default the design file's stem")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)

    from snorc.pending import PendingError, read_pending

    try:
        listed = dict(read_pending(arguments.pending))
    except PendingError as error:
        print(f"maptest: FAIL {error}", flush=True)
        return 1

    outcomes = []
    for library in arguments.libraries:
        try:
            cells = sta_read(library)
        except MapError as error:
            outcomes.append((library, error, None))
            continue
        print(f"maptest: OpenSTA read {cells} cells from {library}", flush=True)
        print(f"maptest: mapping {arguments.top or Path(arguments.design).stem} with {library}", flush=True)
        try:
            types = map_library(library, arguments.design, arguments.top)
        except MapError as error:
            key = listed_key(library)
            if key in listed:
                print(f"maptest: listed miss {library}: {error} ({key})", flush=True)
            outcomes.append((library, None, error))
            continue
        counts = {name: types.count(name) for name in sorted(set(types))}
        used = ", ".join(f"{count} {name}" for name, count in counts.items())
        print(f"maptest: pass {library}: {len(types)} cells ({used})", flush=True)
        outcomes.append((library, None, None))

    failures = judge(outcomes, listed)
    for failure in failures:
        print(f"maptest: FAIL {failure}", flush=True)
    mapped = sum(map_error is None and read_error is None for _, read_error, map_error in outcomes)
    print(f"maptest: {mapped} of {len(outcomes)} libraries read and mapped, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
