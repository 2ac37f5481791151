# Five-corner study against the kit's tables

import argparse
import csv
import datetime
import json
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from snorc import kit
from snorc.char.liberty import library_name, source_commit
from snorc.compare import CornersError


@dataclass(frozen=True)
class Configuration:
    name: str
    netlist: str
    models: str
    plain: bool
    stress: bool = False
    capacitance_only: bool = False


CONFIGURATIONS = {
    configuration.name: configuration
    for configuration in (
        Configuration("plain-combined", "kit SPICE netlist, as it is", "combined", True),
        Configuration("plain-discrete", "kit SPICE netlist, as it is", "discrete", True),
        Configuration("rc", "`snorc extract` R+C, no stress parameters", "combined", False),
        Configuration("rc-stress", "`snorc extract` R+C, sa, sb and sd on every transistor", "combined", False, True),
        Configuration("c-stress", "`snorc extract --capacitance-only`, sa, sb and sd on every transistor", "combined", False, True, True),
    )
}
CELLS = tuple(f"{kit.LIBRARY}__{name}" for name in ("a2bb2o_1", "inv_1", "nand2_1", "buf_1"))
CORNERS = tuple(kit.CORNERS)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
REFERENCE_COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps")
ROOT = Path("build/corners")
SUBSET_ROOT = ROOT / "subset"
PROJECT_CONFIG = Path("signoff/snorc.toml")
REPORT = Path("reports/corners.md")
FINDINGS = "## What the figures show"
SUBSET = "## Runs of some cells and corners"
# signoff's figures are read from a CSV that holds 4 decimals of a picosecond
FIGURE_AGREEMENT_PCT = 0.01


# Errors against the kit
def read_reference(path):
    """(cell, arc, table, own, kit) of every row of signoff's reference CSV."""
    path = Path(path)
    if not path.is_file():
        raise CornersError(f"{path}: missing, signoff's reference wrote no table for this corner")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or any(column not in header for column in REFERENCE_COLUMNS):
            raise CornersError(f"{path}: header {header} lacks one of {', '.join(REFERENCE_COLUMNS)}")
        columns = {name: header.index(name) for name in REFERENCE_COLUMNS}
        for number, row in enumerate(reader, start=2):
            if len(row) != len(header):
                raise CornersError(f"{path}:{number}: garbled row, {len(row)} fields for {len(header)} columns")
            cell, arc, table = (row[columns[name]] for name in ("cell", "arc", "table"))
            if table not in TABLES + CONSTRAINT_TABLES:
                raise CornersError(f"{path}:{number}: table {table!r} is none of {', '.join(TABLES + CONSTRAINT_TABLES)}")
            try:
                own, reference = float(row[columns["own_ps"]]), float(row[columns["kit_ps"]])
            except ValueError:
                raise CornersError(f"{path}:{number}: garbled row, own_ps or kit_ps is not a number") from None
            if not (math.isfinite(own) and math.isfinite(reference)) or reference == 0:
                raise CornersError(f"{path}:{number}: own_ps {own} against kit_ps {reference} gives no error")
            rows.append((cell, arc, table, own, reference))
    if not rows:
        raise CornersError(f"{path}: no entries")
    return rows


def medians(errors):
    """Signed and absolute median (%) of relative errors (%)."""
    values = np.asarray(errors, dtype=float)
    return {"signed": float(np.median(values)), "absolute": float(np.median(np.abs(values))), "entries": len(values)}


def error_pct(own, reference):
    """Relative error as signoff takes it, so a negative kit delay (a slow input edge) keeps the sign of own - kit."""
    return 100 * (own - reference) / abs(reference)


def summarise(rows, cells):
    """Medians per cell, per cell and table, per cell over its arcs without `when`, and over the whole library, of
    delays and slews; a flop's constraints have a median of their own, which signoff gives as a figure alone."""
    errors, defaults, constraints = {}, {}, {}
    for cell, arc, table, own, reference in rows:
        error = error_pct(own, reference)
        if table in CONSTRAINT_TABLES:
            constraints.setdefault(cell, []).append(error)
            continue
        errors.setdefault(cell, {}).setdefault(table, []).append(error)
        # signoff names a `when` arc PIN-OUT@WHEN and compares it with the kit's arc of the same pins
        if "@" not in arc:
            defaults.setdefault(cell, []).append(error)
    missing = [cell for cell in cells if cell not in errors]
    if missing:
        raise CornersError(f"no reference entries for {', '.join(missing)}")
    summary = {"cells": {}}
    for cell in cells:
        tables = errors[cell]
        absent = [table for table in TABLES if table not in tables]
        if absent:
            raise CornersError(f"{cell}: no reference entries for {', '.join(absent)}")
        summary["cells"][cell] = medians([error for table in TABLES for error in tables[table]])
        summary["cells"][cell]["tables"] = {table: medians(tables[table]) for table in TABLES}
        if cell not in defaults:
            raise CornersError(f"{cell}: no reference entry of an arc without when")
        summary["cells"][cell]["default"] = medians(defaults[cell])
        if cell in constraints:
            summary["cells"][cell]["constraints"] = medians(constraints[cell])
    summary["library"] = medians([error for tables in errors.values() for values in tables.values() for error in values])
    return summary


# Spread against tt
def default_tables(cell_group):
    """{(pin, table): (slews, loads, values)} of the timing groups without `when`."""
    name = _unquote(cell_group.args[0])
    tables = {}
    for pin in cell_group.get_groups("pin"):
        if _unquote(pin.get("direction")) != "output":
            continue
        for timing in pin.get_groups("timing"):
            if timing.get("when") is not None:
                continue
            related = _unquote(timing.get("related_pin"))
            for table_name in TABLES:
                groups = timing.get_groups(table_name)
                if len(groups) != 1:
                    raise CornersError(f"{name}: arc {related} has {len(groups)} {table_name} tables")
                table = _table(groups[0], f"{name} {related} {table_name}")
                key = (related, table_name)
                if key in tables:
                    raise CornersError(f"{name}: two arcs from {related} without when")
                tables[key] = table
    if not tables:
        raise CornersError(f"{name}: no timing arc without when")
    return tables


def _table(group, source):
    try:
        slews = np.asarray(group.get_array("index_1"), dtype=float).ravel()
        loads = np.asarray(group.get_array("index_2"), dtype=float).ravel()
        values = np.asarray(group.get_array("values"), dtype=float)
    except (TypeError, ValueError, KeyError):
        raise CornersError(f"{source}: table without its own index or with unreadable values") from None
    if values.shape != (len(slews), len(loads)) or not np.all(np.isfinite(values)):
        raise CornersError(f"{source}: table of shape {values.shape} on a {len(slews)} x {len(loads)} grid")
    return slews, loads, values


def _unquote(value):
    return str(value).strip().strip('"')


def ratios(corner_tables, typical_tables, cell=""):
    """value(corner) / value(tt) at tt's grid points, the corner's table interpolated in its own grid."""
    result = []
    for key, (slews, loads, typical) in typical_tables.items():
        if key not in corner_tables:
            raise CornersError(f"{cell}: arc {key[0]} {key[1]} is at tt but not at the corner")
        corner_slews, corner_loads, values = corner_tables[key]
        lookup = RegularGridInterpolator((corner_slews, corner_loads), values, bounds_error=False, fill_value=np.nan)
        points = np.stack(np.meshgrid(slews, loads, indexing="ij"), axis=-1)
        ratio = lookup(points) / typical
        result += [float(value) for value in ratio.ravel() if np.isfinite(value)]
    missing = set(corner_tables) - set(typical_tables)
    if missing:
        raise CornersError(f"{cell}: arcs {sorted(missing)} are at the corner but not at tt")
    return result


def spread(corner_cells, typical_cells, cells):
    """Median ratio to tt per cell and over the cells, from {cell: liberty-parser cell group} at both corners."""
    result, every = {}, []
    for cell in cells:
        for side, groups in (("corner", corner_cells), ("tt", typical_cells)):
            if cell not in groups:
                raise CornersError(f"{cell}: not in the {side} library")
        values = ratios(default_tables(corner_cells[cell]), default_tables(typical_cells[cell]), cell)
        if not values:
            raise CornersError(f"{cell}: no tt grid point lies inside the corner's grid")
        result[cell] = float(np.median(values))
        every += values
    result["all"] = float(np.median(every))
    return result


def liberty_cells(path):
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise CornersError(f"{path}: library is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CornersError(f"{path}: unreadable Liberty ({type(error).__name__})") from None
    return {_unquote(group.args[0]): group for group in library.get_groups("cell")}


def kit_cells(corner_name, cells):
    return kit.read_kit_liberty(corner_name, cells).cells


# Scratch sign-off configuration
def signoff_config(configuration, folder, cells=CELLS, corners=CORNERS, project=PROJECT_CONFIG, label=None):
    """Text of a configuration that judges the study's libraries with the project's corners and locked limits."""
    project = Path(project)
    if not project.is_file():
        raise CornersError(f"{project}: missing, the study copies its corners")
    with project.open("rb") as handle:
        settings = tomllib.load(handle)
    if "include" not in settings:
        raise CornersError(f"{project}: includes no limits file")
    known = {corner.get("name"): corner for corner in settings.get("corner", [])}
    lines = [
        f"# Scratch sign-off of the five-corner study, configuration {configuration.name}",
        f"include = {json.dumps(settings['include'])}",
        f'name = "corners-{label or configuration.name}"',
    ]
    for name in corners:
        if name not in known:
            raise CornersError(f"{project}: no corner {name}")
        lines += ["", "[[corner]]", f'name = "{name}"']
        for key in ("process", "vdd", "temp"):
            if key not in known[name]:
                raise CornersError(f"{project}: corner {name} has no {key}")
            lines.append(f"{key} = {json.dumps(known[name][key])}")
        lines.append(f'lib = ["{Path(folder) / "liberty"}/*/{name}/*.lib"]')
    lines += ["", "[library]", "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]"]
    if not configuration.plain:
        lines.append(f'netlist = "{Path(folder) / "extracted"}/{{cell}}.spice"')
    return "\n".join(lines) + "\n"


def signoff_figures(report_path, corners, bar):
    """signoff's whole-library median of each corner from its report.json."""
    report_path = Path(report_path)
    if not report_path.is_file():
        raise CornersError(f"{report_path}: missing, signoff wrote no report")
    try:
        report = json.loads(report_path.read_text())
        check = report["checks"]["reference"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise CornersError(f"{report_path}: no reference check in the report") from None
    if check.get("status") not in ("pass", "fail"):
        raise CornersError(f"{report_path}: reference check ended {check.get('status')!r}")
    figures = check.get("figures", {})
    result = {}
    for corner in corners:
        name = f"kit_median_error_{corner}_{bar}_pct"
        if not isinstance(figures.get(name), dict) or not isinstance(figures[name].get("value"), (int, float)):
            raise CornersError(f"{report_path}: no figure {name}")
        result[corner] = float(figures[name]["value"])
    return result


# Netlists
DEVICE = re.compile(r"^[Xx]\S*\s.*\bsky130_fd_pr__\S*fet\S*\s", re.M)


STRESS = re.compile(r" (sa|sb|sd)=\S+")


def strip_stress(folder, cells):
    """Remove sa, sb and sd from every transistor, which leaves the netlist that snorc wrote before it had them."""
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise CornersError(f"{path}: extracted netlist is missing")
        lines = []
        for line in path.read_text().splitlines():
            if DEVICE.match(line + " "):
                found = STRESS.findall(line)
                if sorted(found) != ["sa", "sb", "sd"]:
                    raise CornersError(f"{path}: transistor {line.split()[0]} carries {found or 'no'} stress parameters, expected sa, sb and sd")
                line = STRESS.sub("", line)
            lines.append(line)
        path.write_text("\n".join(lines) + "\n")


def check_stress(folder, cells, stress):
    """rc carries no stress parameter on any transistor, rc-stress carries sa, sb and sd on every one."""
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise CornersError(f"{path}: extracted netlist is missing")
        devices = [line for line in path.read_text().splitlines() if DEVICE.match(line + " ")]
        if not devices:
            raise CornersError(f"{path}: no transistor")
        carrying = [all(re.search(rf"\b{name}=", line) for name in ("sa", "sb", "sd")) for line in devices]
        touched = [any(re.search(rf"\b{name}=", line) for name in ("sa", "sb", "sd")) for line in devices]
        if stress and not all(carrying):
            raise CornersError(f"{path}: {carrying.count(False)} of {len(devices)} transistors lack sa, sb or sd")
        if not stress and any(touched):
            raise CornersError(f"{path}: stress parameters on {touched.count(True)} of {len(devices)} transistors, use rc-stress")


# Runs
def _commit():
    commit = source_commit()
    if commit == "unknown":
        raise CornersError("git: cannot name the commit of this run")
    return commit


def _snorc(arguments, log):
    words = [str(argument) for argument in arguments]
    print("$ snorc " + shlex.join(words), flush=True)
    with open(log, "a") as handle:
        result = subprocess.run([sys.executable, "-m", "snorc.cli", *words], stdout=handle, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        last = result.stderr.strip().splitlines()
        line = last[-1] if last else f"exit {result.returncode}"
        raise CornersError(line if line.startswith(f"snorc {words[0]}:") else f"snorc {words[0]}: {line}")


def choose(cells=None, corners=None):
    """Full cell and corner names of a subset run, each checked against the kit; None keeps the study's own."""
    try:
        chosen = tuple(dict.fromkeys(kit.full_cell_name(cell) for cell in cells)) if cells else CELLS
        for cell in chosen:
            kit.kit_subckt(cell)
        places = tuple(dict.fromkeys(kit.corner(corner).name for corner in corners)) if corners else CORNERS
    except kit.KitError as error:
        raise CornersError(str(error)) from None
    return chosen, places


def run(name, jobs, cells=None, corners=None):
    if name not in CONFIGURATIONS:
        raise CornersError(f"configuration {name}: unknown, use one of {', '.join(CONFIGURATIONS)}")
    configuration = CONFIGURATIONS[name]
    cells, corners = choose(cells, corners)
    subset = (cells, corners) != (CELLS, CORNERS)
    if shutil.which("signoff") is None:
        raise CornersError("signoff: not found on PATH")
    command = f"python -m snorc.compare.corners run {name} --jobs {jobs}"
    if subset:
        command += " --cells " + " ".join(map(_short, cells)) + " --corners " + " ".join(corners)
    commit = _commit()
    folder = (SUBSET_ROOT if subset else ROOT) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log = folder / "snorc.log"
    seconds = {}
    start = time.time()

    # netlists
    lib_options = ["--plain"] if configuration.plain else ["--netlists", folder / "extracted"]
    lib_options += ["--models", configuration.models]
    if not configuration.plain:
        began = time.time()
        only = ["--capacitance-only"] if configuration.capacitance_only else []
        _snorc(["extract", *cells, "--out", folder / "extracted", "--work", folder / "extract", *only], log)
        if not configuration.stress:
            strip_stress(folder / "extracted", cells)
        check_stress(folder / "extracted", cells, configuration.stress)
        seconds["extract"] = time.time() - began

    # Characterise each cell on its own, so a cell that fails at a corner is listed as a miss and the others
    # are still judged there.
    missed = {corner: {} for corner in corners}
    for corner in corners:
        began = time.time()
        for cell in cells:
            cells_file = folder / "cells" / f"{cell}.txt"
            cells_file.parent.mkdir(exist_ok=True)
            cells_file.write_text(cell + "\n")
            try:
                _snorc(["lib", "--cells", cells_file, "--corner", corner, "--out", folder / "liberty" / cell,
                        "--run-dir", folder / "runs" / cell, "--jobs", jobs, *lib_options], log)
            except CornersError as error:
                missed[corner][cell] = str(error)
                print(f"{name} {corner}: {_short(cell)} missed: {error}", flush=True)
        if len(missed[corner]) == len(cells):
            raise CornersError(f"{corner}: no cell was characterised")
        seconds[corner] = time.time() - began
        print(f"{name} {corner}: {seconds[corner]:.0f} s", flush=True)

    # signoff's reference
    began = time.time()
    config = folder / "signoff.toml"
    label = f"subset-{name}" if subset else name
    config.write_text(signoff_config(configuration, folder, cells, corners, label=label))
    print(f"$ signoff run {config} --only reference", flush=True)
    result = subprocess.run(["signoff", "run", str(config), "--only", "reference"], capture_output=True, text=True)
    (folder / "signoff.out").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        last = (result.stdout + result.stderr).strip().splitlines()
        raise CornersError(f"signoff run {config}: exit {result.returncode}, {last[-1] if last else 'no output'}")
    seconds["signoff"] = time.time() - began
    out = Path("build/signoff") / f"corners-{label}"
    bar = "plain" if configuration.plain else "extracted"
    figures = signoff_figures(out / "report.json", corners, bar)

    # medians, checked against signoff's own figure
    study = {
        "configuration": name, "netlist": configuration.netlist, "models": configuration.models,
        "command": command, "commit": commit, "date": datetime.date.today().isoformat(),
        "cells": list(cells), "corners": list(corners), "bar": bar, "medians": {}, "seconds": seconds,
        "missed": missed,
    }
    # the cell study imports this module, so its median at the kit's points is imported here
    from snorc.compare.cells import refined_grid_median

    for corner in corners:
        judged = [cell for cell in cells if cell not in missed[corner]]
        summary = summarise(read_reference(out / "models" / f"reference.{corner}.csv"), judged)
        own = summary["library"]["absolute"]
        if abs(own - figures[corner]) > FIGURE_AGREEMENT_PCT:
            raise CornersError(f"{corner}: the CSV's median {own:.3f}% differs from signoff's figure {figures[corner]:.3f}%")
        summary["library"]["signoff"] = figures[corner]
        if subset:
            for cell in judged:
                reference = out / "models" / f"reference.{corner}.csv"
                summary["cells"][cell]["grid"] = refined_grid_median(reference, cell, folder / "runs" / cell, corner)
        study["medians"][corner] = summary

    # spread of the plain netlist
    if configuration.plain and subset:
        print(f"{name}: no spread, because it needs the study's every cell and corner", flush=True)
    elif configuration.plain and any(missed.values()):
        print(f"{name}: no spread, because it needs every cell at every corner", flush=True)
    elif configuration.plain:
        libraries = {}
        for corner in corners:
            libraries[corner] = {}
            for cell in cells:
                libraries[corner].update(liberty_cells(folder / "liberty" / cell / corner / f"{library_name(kit.corner(corner))}.lib"))
        study["spread"] = {corner: spread(libraries[corner], libraries[corners[0]], cells) for corner in corners}
    seconds["total"] = time.time() - start
    (folder / "medians.json").write_text(json.dumps(study, indent=1) + "\n")
    print(f"{name}: {seconds['total']:.0f} s -> {folder / 'medians.json'}")


# Report
def _pair(figures):
    return f"{figures['signed']:+.1f} / {figures['absolute']:.1f}"


def _short(cell):
    return kit.short_cell_name(cell)


def _row(*cells):
    return "| " + " | ".join(cells) + " |"


def _heads(*labels):
    return [_row(*labels, *CORNERS), "|" + "---|" * len(labels) + "---:|" * len(CORNERS)]


def load_studies(root=ROOT, full=True):
    """Records of each configuration run under root, at every corner of the study or, with full=False, of the run."""
    studies = {}
    for name in CONFIGURATIONS:
        path = Path(root) / name / "medians.json"
        if path.is_file():
            try:
                studies[name] = json.loads(path.read_text())
                wanted = CORNERS if full else studies[name]["corners"]
                missing = [corner for corner in wanted if corner not in studies[name]["medians"]]
            except (json.JSONDecodeError, KeyError, TypeError):
                raise CornersError(f"{path}: not a medians file of this study") from None
            if missing:
                raise CornersError(f"{path}: no medians at {', '.join(missing)}")
    return studies


def report_text(studies, kit_spread, findings=""):
    not_run = ["not run"] * len(CORNERS)

    # c-stress came for the runs of some cells, so it is listed here only once it has a full run
    listed = [name for name in CONFIGURATIONS if name in studies or not CONFIGURATIONS[name].capacitance_only]
    lines = [
        "# Five-corner study",
        "",
        "This study shows how far the tables of a2bb2o_1, inv_1, nand2_1 and buf_1 lie from the kit's own at the five",
        "corners, for four combinations of netlist and device models. snorc characterises each configuration with",
        "`snorc lib`, and signoff's reference check compares every delay and slew table of every arc, `when` arcs",
        "included, with the kit's table for the same pins at the same corner. An error is (snorc - kit) / |kit|, so a",
        "negative kit delay keeps the sign of the difference. You rerun one configuration, and then this report, from",
        "the project's root:",
        "",
        "```",
        "python -m snorc.compare.corners run plain-combined --jobs 3",
        "python -m snorc.compare.corners report",
        "```",
        "",
        "Each run empties build/corners/CONFIG/, extracts the cells there for the R+C configurations, writes the",
        "libraries and a scratch signoff configuration (signoff.toml, which includes the locked limits), runs",
        "`signoff run ... --only reference`, and saves the medians in medians.json. The report is assembled from every",
        "medians.json present and keeps its last section as written.",
        "",
        "## Configurations",
        "",
        "| configuration | netlist | models | command | commit | time |",
        "|---|---|---|---|---|---:|",
    ]
    for name in listed:
        configuration = CONFIGURATIONS[name]
        if name in studies:
            study = studies[name]
            lines.append(
                _row(name, configuration.netlist, configuration.models, f"`{study['command']}`", study["commit"],
                     f"{study['seconds']['total'] / 60:.1f} min")
            )
        else:
            lines.append(_row(name, configuration.netlist, configuration.models, "not run", "", ""))

    lines += [
        "",
        "The discrete set holds the nfet_01v8 and pfet_01v8_hvt files that libs.tech/ngspice/corners/PROCESS.spice",
        "includes (each device's .pm3 file and its mismatch file), with `.option scale=1.0u` from all.spice. The",
        "nfet_01v8 file defines special_nfet_01v8 as a plain nfet_01v8, so that device needs no file of its own. On",
        "nand2_1 at ss_100C_1v60 these files give the same delays as `.lib sky130.lib.spice ss`",
        "(tests/test_corners.py), and a deck loads in 0.25 s instead of 16 s.",
    ]

    # each cell
    lines += ["", "## Medians per cell", "", "Each entry is the signed and the absolute median error in percent."]
    for cell in CELLS:
        lines += ["", f"### {_short(cell)}", ""] + _heads("configuration")
        for name in listed:
            if name not in studies:
                lines.append(_row(name, *not_run))
                continue
            figures = [studies[name]["medians"][corner]["cells"].get(cell) for corner in CORNERS]
            row = [_pair(entry) if entry else "missed" for entry in figures]
            default = [_pair(entry["default"]) if entry else "missed" for entry in figures]
            lines.append(_row(name, *row))
            if default != row:
                lines.append(_row(f"{name}, arcs without when", *default))

    # whole library
    first = next(iter(studies.values()))["medians"][CORNERS[0]]["cells"]
    counts = ", ".join(f"{first[cell]['entries']} entries of {_short(cell)}" for cell in CELLS)
    lines += [
        "",
        "## Library median",
        "",
        "signoff gates the absolute median over every entry that it compares, at most 10% for R+C netlists and 25% for",
        "plain ones. The entries are not weighted by cell:",
        f"{counts}.",
        "",
    ] + _heads("configuration")
    for name in listed:
        if name in studies:
            lines.append(_row(name, *(f"{studies[name]['medians'][corner]['library']['signoff']:.2f}" for corner in CORNERS)))
        else:
            lines.append(_row(name, *not_run))

    # misses
    misses = [(name, corner, cell, reason) for name, study in studies.items()
              for corner, cells in study.get("missed", {}).items() for cell, reason in cells.items()]
    if misses:
        lines += ["", "A cell that `snorc lib` could not characterise at a corner is missed there, and the library",
                  "median of that corner is taken over the other cells:", ""]
        lines += [f"- {name}, {_short(cell)} at {corner}: {reason}" for name, corner, cell, reason in misses]

    # each table
    lines += ["", "## Medians per table", "", "Signed and absolute median error in percent, per cell and table."]
    for name, study in studies.items():
        lines += ["", f"### {name}", ""] + _heads("cell", "table")
        for cell in CELLS:
            for table in TABLES:
                entries = [study["medians"][corner]["cells"].get(cell) for corner in CORNERS]
                row = [_pair(entry["tables"][table]) if entry else "missed" for entry in entries]
                lines.append(_row(_short(cell), table, *row))

    # spread
    lines += [
        "",
        "## Spread against tt",
        "",
        "Each entry is the median over the four tables of every arc without `when` of value(corner) / value(tt), at",
        "tt's grid points. The kit's grids differ between corners (ss corners reach 5 ns, and every corner has its own",
        "loads), so the corner's table is interpolated bilinearly in its own grid at tt's points. snorc writes the",
        "kit's grid of each corner, so its tables and the kit's are treated alike.",
        "",
    ] + _heads("cells", "tables")
    for cell in ("all",) + CELLS:
        label = "all four" if cell == "all" else _short(cell)
        sources = [("kit", kit_spread)] + [(name, studies.get(name, {}).get("spread")) for name in ("plain-combined", "plain-discrete")]
        for source, values in sources:
            row = [f"{values[corner][cell]:.3f}" for corner in CORNERS] if values else not_run
            lines.append(_row(label, source, *row))

    lines += ["", findings.strip() if findings.strip() else FINDINGS, ""]
    return "\n".join(lines)


def kept_findings(path=REPORT):
    path = Path(path)
    if not path.is_file():
        return ""
    text = path.read_text()
    start, end = text.find(FINDINGS), text.find(SUBSET)
    if start < 0:
        return ""
    return text[start:end] if end > start else text[start:]


def kept_subset(path=REPORT):
    text = Path(path).read_text() if Path(path).is_file() else ""
    start = text.find(SUBSET)
    return text[start:] if start >= 0 else ""


def report(root=ROOT, path=REPORT):
    studies = load_studies(root)
    if not studies:
        raise CornersError(f"{root}: no configuration has been run")
    kits = {corner: kit_cells(corner, CELLS) for corner in CORNERS}
    kit_spread = {corner: spread(kits[corner], kits[CORNERS[0]], CELLS) for corner in CORNERS}
    subset = kept_subset(path)
    Path(path).write_text(report_text(studies, kit_spread, kept_findings(path)) + ("\n" + subset if subset else ""))
    print(f"report: {', '.join(studies)} -> {path}")


def subset_text(studies):
    """The section of the subset runs: each cell's absolute median over the written tables and at the kit's points."""
    cells = list(dict.fromkeys(cell for study in studies.values() for cell in study["cells"]))
    lines = [
        SUBSET,
        "",
        "A run with `--cells` or `--corners` characterises only those cells and corners, under",
        f"{SUBSET_ROOT}/CONFIG/, so the records of the study above stay as they are. Each entry is the cell's absolute",
        "median error in percent as signoff's reference check takes it over the written tables, and then at the kit's",
        "own grid points alone, as the cell study judges it. The time is the run's wall time. You write this section",
        "again from the runs' records with `python -m snorc.compare.corners report --subset`.",
        "",
        _row("configuration", "netlist", "corner", *map(_short, cells), "command", "commit", "date", "time"),
        "|---|---|---|" + "---:|" * len(cells) + "---|---|---|---:|",
    ]
    misses = []
    for name, study in studies.items():
        for corner in study["corners"]:
            entries = []
            for cell in cells:
                figures = study["medians"][corner]["cells"].get(cell)
                if cell not in study["cells"]:
                    entries.append("not run")
                elif figures is None:
                    entries.append("missed")
                    misses.append(f"- {name}, {_short(cell)} at {corner}: {study['missed'][corner][cell]}")
                else:
                    entries.append(f"{figures['absolute']:.2f}, {figures['grid']:.2f}")
            lines.append(_row(name, CONFIGURATIONS[name].netlist, corner, *entries, f"`{study['command']}`",
                              study["commit"], study["date"], f"{study['seconds']['total'] / 60:.1f} min"))
    if misses:
        lines += ["", "A missed cell is one that `snorc lib` could not characterise there:", "", *misses]
    return "\n".join(lines) + "\n"


def report_subset(root=SUBSET_ROOT, path=REPORT):
    studies = load_studies(root, full=False)
    if not studies:
        raise CornersError(f"{root}: no configuration has been run on some cells or corners")
    try:
        studies_text = subset_text(studies)
    except (KeyError, TypeError):
        raise CornersError(f"{root}: a medians file lacks the cells, figures or run of a subset run") from None
    text = Path(path).read_text() if Path(path).is_file() else ""
    start = text.find(SUBSET)
    kept = (text[:start] if start >= 0 else text).rstrip("\n")
    Path(path).write_text((kept + "\n\n" if kept else "") + studies_text)
    print(f"report: {', '.join(studies)} -> {path}, section {SUBSET[3:]}")


def main(argv=None):
    top = argparse.ArgumentParser(prog="python -m snorc.compare.corners", description="Five-corner study against the kit's tables.")
    commands = top.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="characterise and judge one configuration")
    one.add_argument("configuration", help=", ".join(CONFIGURATIONS))
    one.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default 2)")
    one.add_argument("--cells", nargs="+", help=f"only these cells, written under {SUBSET_ROOT}")
    one.add_argument("--corners", nargs="+", help=f"only these corners, written under {SUBSET_ROOT}")
    assemble = commands.add_parser("report", help=f"assemble {REPORT} from every configuration run")
    assemble.add_argument("--subset", action="store_true", help=f"write only its section of the runs under {SUBSET_ROOT}")
    commands.add_parser("cause", help=f"print the tables of ebufn_8's cause of the miss from the runs under {SUBSET_ROOT}")
    arguments = top.parse_args(argv)
    try:
        if arguments.command == "run":
            run(arguments.configuration, arguments.jobs, arguments.cells, arguments.corners)
        elif arguments.command == "cause":
            from snorc.compare.cause import cause

            cause()
        elif arguments.subset:
            report_subset()
        else:
            report()
    except (CornersError, kit.KitError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
