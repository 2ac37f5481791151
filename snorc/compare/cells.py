# Library cells at each corner

import argparse
import csv
import datetime
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from snorc import kit, ngspice
from snorc.char import liberty, measure
from snorc.char import runs as characterisation
from snorc.char.leakage import LeakageError
from snorc.char.library import CharacteriseError
from snorc.char.measure import MeasureError
from snorc.char.refine import RefineError
from snorc.char.runs import REFINEMENT
from snorc.compare import CornersError
from snorc.compare.corners import TABLES, _commit, _snorc, error_pct, read_reference, signoff_figures, summarise

ROOT = Path("build/cells")
RUNS = ROOT / "runs"
CELL_LIST = Path("cells.txt")
PROJECT_CONFIG = Path("signoff/snorc.toml")
REPORT = Path("reports/cells.md")
LIBRARY_ROOT = Path("liberty")
SAMPLE_CELLS = Path("tests/cases/ci_cells.txt")
SAMPLE_TABLE = Path("tests/cases/ci_table.txt")
SAMPLE_CORNER = "tt_025C_1v80"
SAMPLE_ROOT = LIBRARY_ROOT / "sample"
BLOCK_ROOT = Path("tests/cases/block/liberty")
NETLISTS = Path("build/extracted")
MEDIAN_LIMIT_PCT = 10.0
# signoff's arcs bound for a delay or slew
ARC_PCT, ARC_PS = 5.0, 2.0
TIMING_KINDS = ("delay", "slew")


def arc_share(item):
    """Distance of a table entry outside the range of ngspice figures of its item, over the bound (5% or 2 ps).

    signoff gives a range where more than one state or edge is allowed at the sampled point, and a single figure
    otherwise.
    """
    try:
        table, (fastest, slowest) = float(item["table_ps"]), item["ngspice_ps"]
        fastest, slowest = float(fastest), float(slowest)
    except (KeyError, TypeError, ValueError):
        raise CornersError(f"arcs item {item.get('name', '?')}: no table_ps and ngspice_ps figures") from None
    nearest = min(max(table, fastest), slowest)
    return abs(table - nearest) / max(ARC_PCT / 100 * abs(nearest), ARC_PS)


def grid_error(item):
    """Signed error (%) of a table entry against the nearest figure of signoff's ngspice range, 0 inside it."""
    arc_share(item)
    table, (fastest, slowest) = float(item["table_ps"]), (float(value) for value in item["ngspice_ps"])
    nearest = min(max(table, fastest), slowest)
    return 100 * (table - nearest) / nearest


def arcs_by_cell(report, cells):
    """Worst delay or slew item and the failed items of every cell, from signoff's report.json."""
    try:
        check = report["checks"]["arcs"]
        items = check["items"]
    except (KeyError, TypeError):
        raise CornersError("report.json: no arcs check") from None
    if check.get("status") not in ("pass", "fail"):
        raise CornersError(f"report.json: arcs check ended {check.get('status')!r}")
    result = {cell: {"worst": None, "grid": None, "timing_failed": [], "other_failed": []} for cell in cells}
    for item in items:
        parts = item.get("name", "").split("/")
        if len(parts) < 3 or parts[0] not in result:
            raise CornersError(f"arcs item {item.get('name')!r}: no cell of this run")
        entry = result[parts[0]]
        failed = item.get("status") != "pass"
        if parts[2] in TIMING_KINDS:
            share = arc_share(item)
            if entry["worst"] is None or share > entry["worst"][0]:
                entry["worst"] = (share, "/".join(parts[2:]))

            # on the grid signoff's ngspice and the table must agree far closer than the bound
            if parts[-1] != "between":
                error = grid_error(item)
                if entry["grid"] is None or abs(error) > abs(entry["grid"][0]):
                    entry["grid"] = (error, "/".join(parts[2:]))
            if failed:
                entry["timing_failed"].append(item["name"])
        elif failed:
            entry["other_failed"].append(f"{item['name']}: {item.get('text', '')}")
    absent = [cell for cell, entry in result.items() if entry["worst"] is None]
    if absent:
        raise CornersError(f"report.json: no delay or slew item of {', '.join(absent)}")
    return result


def kit_grid_median(path, cell, arcs):
    """Median absolute error (%) of a cell's delay and slew entries at the kit's own grid points.

    signoff's reference takes every entry of the written tables and interpolates the kit's table at the points that
    refinement added. arcs maps each arc (PIN-OUT) to its refinement record, with the index it ends with and the
    kit's.
    """
    path = Path(path)
    errors = []
    try:
        with path.open(newline="") as handle:
            for number, row in enumerate(csv.DictReader(handle), start=2):
                if row["cell"] != cell or row["table"] not in TABLES:
                    continue
                record = arcs[row["arc"].split("@")[0]]
                i, j = (int(value) for value in row["index"].split())
                slews, loads = record["index"]
                kit_slews, kit_loads = record["kit_index"]
                if slews[i] in kit_slews and loads[j] in kit_loads:
                    errors.append(error_pct(float(row["own_ps"]), float(row["kit_ps"])))
    except OSError as error:
        raise CornersError(f"{path}: {error.strerror}") from None
    except (KeyError, ValueError, IndexError, TypeError, AttributeError) as error:
        raise CornersError(f"{path}:{number}: garbled row for {cell} ({error.__class__.__name__}: {error})") from None
    if not errors:
        raise CornersError(f"{path}: no entry of {cell} at the kit's grid points")
    return float(np.median(np.abs(errors)))


def refined_grid_median(reference, cell, runs, corner):
    """kit_grid_median of a cell with the index that each arc ends with, from the cell's refinement record."""
    path = Path(runs) / corner / cell / REFINEMENT
    try:
        records = {arc["arc"]: arc for arc in json.loads(path.read_text())["arcs"]}
    except (OSError, ValueError, KeyError, TypeError):
        raise CornersError(f"{path}: missing or garbled refinement record of {kit.short_cell_name(cell)}") from None
    return kit_grid_median(reference, cell, records)


def verdict(median, arcs, grid_median=None):
    """A cell enters the corner's library when it meets the kit median and every delay and slew item passes.

    The median must hold over the written tables, as signoff takes it, and at the kit's grid points alone, so that
    points added by refinement, where the kit's table is interpolated, do not carry a cell in.
    """
    reasons = []
    if median > MEDIAN_LIMIT_PCT:
        reasons.append(f"kit median {median:.2f}% (limit {MEDIAN_LIMIT_PCT:g}%)")
    elif grid_median is not None and grid_median > MEDIAN_LIMIT_PCT:
        reasons.append(
            f"kit median {grid_median:.2f}% at the kit's grid points (limit {MEDIAN_LIMIT_PCT:g}%), "
            f"{median:.2f}% over the refined index, where the kit's table is interpolated at the added points"
        )
    if arcs["timing_failed"]:
        reasons.append(f"{len(arcs['timing_failed'])} delay or slew items fail, first {arcs['timing_failed'][0]}")
    return reasons


def signoff_config(corner, cells, folder, project=PROJECT_CONFIG, name=None, libraries=None):
    import tomllib

    with Path(project).open("rb") as handle:
        settings = tomllib.load(handle)
    known = {entry.get("name"): entry for entry in settings.get("corner", [])}
    if corner not in known:
        raise CornersError(f"{project}: no corner {corner}")
    lines = [
        f"# Scratch sign-off of the cell study at {corner}",
        f"include = {json.dumps(settings['include'])}",
        f'name = "{name or f"cells-{corner}"}"',
        "",
        "[[corner]]",
        f'name = "{corner}"',
    ]
    lines += [f"{key} = {json.dumps(known[corner][key])}" for key in ("process", "vdd", "temp")]
    libraries = libraries or [f"{folder}/liberty/*/{corner}/*.lib"]
    lines.append("lib = [" + ", ".join(f'"{library}"' for library in libraries) + "]")
    lines += ["", "[library]", "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]"]
    lines.append(f'netlist = "{settings["library"]["netlist"]}"')
    return "\n".join(lines) + "\n"


def run_records(corner, cell, runs=RUNS):
    """Transients and core-seconds of one cell from the records its jobs left."""
    transients, seconds = 0, 0.0
    paths = sorted((Path(runs) / corner / cell).glob("*/results.json"))
    if not paths:
        raise CornersError(f"{cell} at {corner}: no run records in {Path(runs) / corner / cell}")
    for path in paths:
        try:
            content = json.loads(path.read_text())
        except ValueError:
            raise CornersError(f"{path}: not a run record") from None
        if "seconds" not in content:
            raise CornersError(f"{path}: no seconds")
        seconds += content["seconds"]
        transients += content.get("transients", 0)
        for point in content.get("points", {}).values():
            # a constraint entry's transients are its search's probes and its reference
            transients += point["probes"] + 1 if isinstance(point, dict) and "probes" in point else measure.TRANSIENTS_PER_POINT
    return transients, seconds


def centre_summary(corner, cell, runs=RUNS):
    """Worst centre share of a cell's arcs on the kit's grid and after refinement, and the points each arc gained."""
    path = Path(runs) / corner / cell / REFINEMENT
    try:
        arcs = json.loads(path.read_text())["arcs"]
        figures = [(arc["arc"], arc["rounds"][0], arc["rounds"][-1], arc["added"], len(arc["rounds"]) - 1, arc["left_out"]) for arc in arcs]
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise CornersError(f"{path}: no refinement record ({error.__class__.__name__})") from None
    if not figures:
        return None
    before = max(figures, key=lambda entry: entry[1]["share"])
    after = max(figures, key=lambda entry: entry[2]["share"])

    # a state's table carries its label, which names the arc; the default arc's does not
    def item(arc, figure):
        return f"{arc} {figure['table']}" if figure["table"].startswith("default ") else figure["table"]

    return {
        "before": [before[1]["share"], item(before[0], before[1])],
        "after": [after[2]["share"], item(after[0], after[2])],
        "added": {name: added for name, _, _, added, _, _ in figures if any(added)},
        "rounds": max(entry[4] for entry in figures),
        "left_out": [name for name, *_, left in figures if left],
    }


def run(corners, jobs, cell_list=CELL_LIST, only=None, from_runs=False, resume=False, sample=True):
    """Characterise and judge every cell of the list at each corner; with only, those cells alone run again and the
    others keep their records and entries from the corner's last run. With from_runs, the chosen cells are taken
    from their records again, where a run was cut short after its ngspice runs, and with resume they run only what
    their records lack."""
    if shutil.which("signoff") is None:
        raise CornersError("signoff: not found on PATH")
    cells = kit.read_cell_list(cell_list)
    chosen = [kit.full_cell_name(name) for name in only] if only else cells
    unknown = sorted(set(chosen) - set(cells))
    if unknown:
        raise CornersError(f"{', '.join(unknown)}: not in {cell_list}")
    commit = _commit()
    for corner in corners:
        corner = kit.corner(corner).name
        folder = ROOT / corner
        command = f"python -m snorc.compare.cells run {corner} --jobs {jobs}" + " --from-runs" * from_runs + " --resume" * resume
        study = {"corner": corner, "commit": commit, "date": datetime.date.today().isoformat(), "jobs": jobs,
                 "command": command, "cells": {}}
        if only:
            try:
                earlier = json.loads((folder / "study.json").read_text())
            except (OSError, ValueError) as error:
                raise CornersError(f"{folder / 'study.json'}: no earlier run to keep the other cells from ({error.__class__.__name__})") from None
            study["cells"] = {cell: entry for cell, entry in earlier["cells"].items() if cell not in chosen}
            study["block"] = {cell: entry for cell, entry in earlier.get("block", {}).items() if cell not in chosen}
            study["runs"] = earlier.get("runs", [{key: earlier[key] for key in ("commit", "date", "jobs", "command")}])
            study["runs"].append({"commit": commit, "date": study["date"], "jobs": jobs, "command": command + " --cells " + " ".join(only)})
            for cell in chosen:
                if (RUNS / corner / cell).exists() and not (from_runs or resume):
                    shutil.rmtree(RUNS / corner / cell)
        elif from_runs or resume:
            raise CornersError("a replay or a resumed run takes --cells")
        else:
            for old in (folder, RUNS / corner):
                if old.exists():
                    shutil.rmtree(old)
        folder.mkdir(parents=True, exist_ok=True)
        log = folder / "snorc.log"

        # Characterise each cell on its own, so a cell that fails is listed and the others are still judged.
        for cell in chosen:
            one = folder / "lists" / f"{cell}.txt"
            one.parent.mkdir(exist_ok=True)
            one.write_text(cell + "\n")
            began = time.time()
            try:
                _snorc(["lib", "--cells", one, "--corner", corner, "--out", folder / "liberty" / cell,
                        "--run-dir", RUNS, "--jobs", jobs] + ["--from-runs"] * from_runs + ["--resume"] * resume, log)
                transients, seconds = run_records(corner, cell)
                study["cells"][cell] = {"transients": transients, "core_minutes": seconds / 60, "commit": commit,
                                        "centres": centre_summary(corner, cell)}
                if not from_runs:
                    study["cells"][cell]["minutes"] = (time.time() - began) / 60
            except CornersError as error:
                study["cells"][cell] = {"failed": str(error), "commit": commit}
                print(f"{corner}: {kit.short_cell_name(cell)} failed: {error}", flush=True)

                # a cell left out by its centres after the last round still has its records and figures
                if (RUNS / corner / cell / REFINEMENT).is_file():
                    transients, seconds = run_records(corner, cell)
                    study["cells"][cell].update({"transients": transients, "core_minutes": seconds / 60,
                                                 "centres": centre_summary(corner, cell)})
        study["cells"] = {cell: study["cells"][cell] for cell in cells if cell in study["cells"]}
        judged = [cell for cell in study["cells"] if "failed" not in study["cells"][cell]]

        # signoff's reference and arcs
        if judged:
            run_signoff(folder / "signoff.toml", signoff_config(corner, judged, folder), "logic,liberty,arcs,reference")
        if only:
            judge(corner, study, commit, command=command + " --cells " + " ".join(only), block_cells=chosen, sample=sample)
        else:
            judge(corner, study, commit, command=command, sample=sample)


def run_signoff(config, text, checks):
    """Write a scratch configuration and run some of signoff's checks on it; a failed check is still a run."""
    config.write_text(text)
    words = ["signoff", "run", str(config), "--only", checks]
    print("$ " + " ".join(words), flush=True)
    result = subprocess.run(words, capture_output=True, text=True)
    config.with_suffix(".out").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise CornersError(f"signoff run {config}: exit {result.returncode}")


def judge(corner, study, commit, signoff_root=Path("build/signoff"), runs=RUNS, command=None, block_cells=None, sample=True):
    """Verdict of every cell from signoff's report of the corner, and the library of those that pass."""
    judged = [cell for cell in study["cells"] if "failed" not in study["cells"][cell]]
    if judged:
        out = Path(signoff_root) / f"cells-{corner}"
        reference = out / "models" / f"reference.{corner}.csv"
        figure = signoff_figures(out / "report.json", [corner], "extracted")[corner]
        summary = summarise(read_reference(reference), judged)
        arcs = arcs_by_cell(json.loads((out / "report.json").read_text()), judged)
        study["signoff_median"] = figure
        # a flop's constraints have a figure of their own, which signoff gives where a judged cell holds one
        if any("constraints" in summary["cells"][cell] for cell in judged):
            study["constraint_median"] = signoff_figures(out / "report.json", [corner], "constraints")[corner]
        for cell in judged:
            entry = study["cells"][cell]
            entry["median"] = summary["cells"][cell]["absolute"]
            entry["grid_median"] = refined_grid_median(reference, cell, runs, corner)
            entry["signed"] = summary["cells"][cell]["signed"]
            if "constraints" in summary["cells"][cell]:
                entry["constraint_median"] = summary["cells"][cell]["constraints"]["absolute"]
            entry["entries"] = summary["cells"][cell]["entries"]
            entry["worst"] = arcs[cell]["worst"]
            entry["grid"] = arcs[cell]["grid"]
            entry["other_failed"] = arcs[cell]["other_failed"]
            entry["out"] = verdict(entry["median"], arcs[cell], entry["grid_median"])

    # the corner's library from the records of the cells that pass
    passing = [cell for cell in judged if not study["cells"][cell]["out"]]
    study["library"] = passing
    write_library(corner, passing, commit)
    command = command or f"python -m snorc.compare.cells judge {corner}"
    study["block"] = {**study.get("block", {}), **write_block_libraries(corner, study, command, block_cells)}

    # A cell that refinement leaves out has no released table for signoff to judge, so its block library is judged.
    unjudged = [cell for cell, entry in study["block"].items() if "path" in entry and "failed" in study["cells"].get(cell, {})]
    if unjudged:
        for cell, figures in block_reference(corner, unjudged, signoff_root, runs).items():
            study["block"][cell].update(figures)
    # The sample's flop holds one constraint table, whose refinement judges that table alone, so it runs afresh.
    if corner == SAMPLE_CORNER and sample:
        _snorc(["lib", "--cells", SAMPLE_CELLS, "--corner", corner, "--out", SAMPLE_ROOT, "--run-dir", ROOT / "sample-runs",
                "--only", sample_table(), "--jobs", "2"], ROOT / corner / "snorc.log")
    (ROOT / corner / "study.json").write_text(json.dumps(study, indent=1) + "\n")
    print(f"{corner}: {len(passing)} of {len(study['cells'])} cells in the library", flush=True)


def sample_table(path=SAMPLE_TABLE):
    """The CI sample's constraint table, CELL:PIN-TYPE-EDGE, the one line of its file that is not a comment."""
    lines = [line.split("#")[0].strip() for line in Path(path).read_text().splitlines()]
    lines = [line for line in lines if line]
    if len(lines) != 1:
        raise CornersError(f"{path}: {len(lines)} tables, the CI sample takes one")
    return lines[0]


def write_library(corner, cells, commit, root=LIBRARY_ROOT):
    target = Path(root) / corner
    if not cells:
        if target.exists():
            shutil.rmtree(target)
        return
    target.mkdir(parents=True, exist_ok=True)
    lines = [f"# Cells of the {corner} library, written by python -m snorc.compare.cells at commit {commit}"]
    (target / "cells.txt").write_text("\n".join(lines + cells) + "\n")
    log = ROOT / corner / "snorc.log"
    _snorc(["lib", "--cells", target / "cells.txt", "--corner", corner, "--out", root, "--run-dir", RUNS, "--from-runs"], log)


def block_reference(corner, cells, signoff_root=Path("build/signoff"), runs=RUNS, root=BLOCK_ROOT):
    """Kit medians of block libraries from signoff's reference check, over the written tables and at the kit's points."""
    folder = ROOT / corner
    folder.mkdir(parents=True, exist_ok=True)
    name = f"cells-{corner}-block"
    libraries = [f"{root}/{corner}/{cell}.lib" for cell in cells]
    run_signoff(folder / "block.toml", signoff_config(corner, cells, folder, name=name, libraries=libraries), "reference")
    reference = Path(signoff_root) / name / "models" / f"reference.{corner}.csv"
    summary = summarise(read_reference(reference), cells)
    figures = {}
    for cell in cells:
        figures[cell] = {"median": summary["cells"][cell]["absolute"], "signed": summary["cells"][cell]["signed"],
                         "grid_median": refined_grid_median(reference, cell, runs, corner)}
        # a flop's constraints have signoff's figure of their own
        if "constraints" in summary["cells"][cell]:
            figures[cell]["constraint_median"] = signoff_figures(Path(signoff_root) / name / "report.json", [corner], "constraints")[corner]
    return figures


def run_commit(study, cell):
    """Commit of the last run of the study that characterised the cell, the whole list or the cell by name."""
    commit = None
    for one in study.get("runs", [study]):
        _, _, named = one["command"].partition(" --cells ")
        if not named or {cell, kit.short_cell_name(cell)} & set(named.split()):
            commit = one["commit"]
    if commit is None:
        raise CornersError(f"{cell}: no run of the study characterised it")
    return commit


def block_library_name(corner, cell):
    return f"{liberty.library_name(kit.corner(corner))}_{kit.short_cell_name(cell)}"


def write_block_libraries(corner, study, command, cells=None, root=BLOCK_ROOT, runs=RUNS, netlists=NETLISTS):
    """Each cell's own library of the corner from the records of the study's run, for the block and never released.

    The block is timed at every corner with every built cell, so a cell that misses the kit median or whose
    centres still miss after refinement is written as well, and its header says so. A cell without complete
    records gets no file, and its entry names the reason.
    """
    written = {}
    for cell, entry in study["cells"].items():
        if cells is not None and cell not in cells:
            continue
        if not (Path(runs) / corner / cell / REFINEMENT).is_file():
            written[cell] = {"failed": entry.get("failed", "no run records")}
            continue
        try:
            kit_library, models = characterisation.characterise(
                [cell], corner, netlists, runs, from_runs=True, progress=lambda *_: None
            )
        except (CharacteriseError, MeasureError, LeakageError, RefineError, ngspice.NgspiceError, kit.KitError) as error:
            written[cell] = {"failed": str(error)}
            print(f"{corner}: no block library of {kit.short_cell_name(cell)}: {error}", flush=True)
            continue

        # say why the released library leaves the cell out
        model = models[0]
        notes = [
            "A test input of the block, never released. Written by python -m snorc.compare.cells from the run",
            f"records of the cell study at commit {entry.get('commit') or run_commit(study, cell)}.",
        ]
        if model.left_out():
            notes.append("Left out of the corner's library, because centres still miss after refinement:")
            for arc in model.left_out():
                figure = arc.after
                notes.append(
                    f"{arc.pin}-{arc.output} {figure.table} at {characterisation.point_text((arc.pin, arc.output), figure.slew, figure.load)} "
                    f"is {figure.share:.2f} of the bound after {len(arc.rounds) - 1} rounds."
                )
        elif entry.get("out"):
            notes.append("Left out of the corner's library: " + "; ".join(entry["out"]) + ".")
        else:
            notes.append("The corner's library holds this cell with the same tables.")
        path = Path(root) / corner / f"{cell}.lib"
        liberty.write_library(path, kit_library, [model], command, name=block_library_name(corner, cell), notes=notes)
        written[cell] = {"path": str(path), "released": cell in study.get("library", [])}
    print(f"{corner}: {sum('path' in entry for entry in written.values())} block libraries in {Path(root) / corner}", flush=True)
    return written


def report_text(studies):
    lines = [
        "# Cells at each corner",
        "",
        "Each cell of cells.txt is characterised on its own at every corner on the R+C netlist with stress",
        "parameters, and signoff judges it (`--only logic,liberty,arcs,reference`, signoff 1.6c) in a scratch",
        "configuration of that corner. A cell enters the corner's library, liberty/CORNER/, when its median error",
        "against the kit's tables is at most 10% and every delay and slew item of signoff's arcs check passes. The",
        "library is then written from the same run records (`snorc lib --from-runs`), and liberty/CORNER/cells.txt",
        "lists its cells. Each cell's own library of the corner is written from the same records to",
        "tests/cases/block/liberty/CORNER/CELL.lib for the block, whether or not the released library holds it, and",
        "each corner below names the cells that the released library leaves out. You rerun one corner, and then this",
        "report, from the project's root:",
        "",
        "```",
        "python -m snorc.compare.cells run CORNER --jobs 8",
        "python -m snorc.compare.cells report",
        "```",
        "",
        "Transients count two for each simulated point of every arc state (grid points, centres and points added",
        "by refinement) and for each slew of every state in which an input toggles while the outputs hold, one for",
        "each input edge. A flop's constraint entry counts its search's probes and its reference. Core-minutes are the summed wall-clock time of the cell's ngspice jobs, each one process on",
        "one thread, so they exceed the CPU time where more processes ran than the machine has cores. The worst",
        "centre is the largest share of the bound (5% or 2 ps) by which a delay or transition table, interpolated at",
        "the centre of a grid cell, misses the simulated centre, over every state and the default arc, first on the",
        "kit's grid and then on the index that refinement ends with. Points added are the slews and loads that each",
        "arc's index gained. The kit median is the median absolute error of every delay and slew entry of the",
        "cell, `when` arcs included, from signoff's reference table, with the signed median beside it. signoff",
        "takes every entry of the written tables and interpolates the kit's table at the points that refinement",
        "added, so the median is also given at the kit's own grid points, and a cell must meet 10% in both. The worst",
        "item is the delay or slew entry of signoff's arcs check that lies furthest outside the range of ngspice",
        "figures that signoff gives for it, as a share of 5% or 2 ps. A share above 1 fails. The worst grid-point",
        "item is the entry at one of the kit's grid points that lies furthest outside that range, as a signed",
        "percentage of the nearest ngspice figure.",
        "",
        "## Edge start and output loads",
        "",
        "Each grid point runs one transient for each input edge, and each starts from the DC operating point of",
        "its input level. Every output of the cell carries the point's load. On the grid, the tables and",
        "signoff's ngspice must then agree within 2%. A second edge in the same transient inherits the charge",
        "that the first left on a floating stack node. tests/test_edge_start.py shows this on mux2i_4's S to Y",
        "@!A0&A1 rise at tt (23.05 ps, 0.5 fF), which takes 106.89 ps as the second edge and 111.05 ps from the",
        "operating point (-3.75%). An output left open changes the internal nodes that the output under test",
        "depends on. A tt run on 2026-12-20 with the decks of commit 22ade69 started every edge from the",
        "operating point but left COUT open. Its worst grid-point items were -0.27% for mux2i_4 and +3.30% for",
        "fa_2 (A to SUM, default rise, 708.2 ps against 685.5 ps at 53.13 ps and 34.65 fF). The runs below apply",
        "both rules.",
        "",
        "## Grid refinement",
        "",
        "OpenSTA interpolates a table linearly in its index values, so a table errs most near the centres of its",
        "grid cells. After the sweep of an arc, snorc simulates the centre of every grid cell in the same state and",
        "deck and compares the bilinear value of each delay and transition table with it. Where a centre misses by",
        "more than half of 5% or 2 ps, the cell's slew midpoint, load midpoint or both are added to the arc's index:",
        "the axis with the larger second difference across the cell, both where the two are within a factor of 2.",
        "Every state of the arc takes the same index, and the kit's points stay. After at most two rounds, an arc",
        "whose centres still miss by more than the whole bound leaves its cell out of the corner. Each table size",
        "has a template of its own, because yosys-abc refuses a table whose index is not its template's size.",
        "",
        "The libraries of commit 7f950b7 were scored against ngspice at random points between the grid points",
        "(`python -m snorc.compare.draw LIBRARY --corner CORNER --points 8 --seed 1 --jobs 2`, 2026-12-20). The",
        "score is not a gate. No draw exceeded the bound.",
        "",
        "| library | draws | arcs | above 1.0 | worst share of the bound |",
        "|---|---:|---:|---:|---|",
        "| tt_025C_1v80 | 136 | 17 | 0 | 0.42 (mux2i_4 A0 to Y @A1&!S cell_fall at 0.963 ns, 5.15 fF) |",
        "| ss_n40C_1v60 | 104 | 13 | 0 | 0.37 (fa_2 B to SUM @A&!CIN fall_transition at 4.86 ns, 36.6 fF) |",
        "| ss_100C_1v60 | 32 | 4 | 0 | 0.37 (nand2_1 B to Y @A rise_transition at 3.94 ns, 151 fF) |",
    ]
    for corner in kit.CORNERS:
        if corner not in studies:
            lines += ["", f"## {corner}", "", "Not run."]
            continue
        study = studies[corner]
        lines += [
            "", f"## {corner}", "",
            "Run: " + "; then ".join(f"`{one['command']}` at commit {one['commit']} on {one['date']}" for one in study.get("runs", [study])) + ".",
            f"signoff's median over the cells it judged is {study.get('signoff_median', float('nan')):.2f}%."
            + (f" Its median of sdfxtp_1's setup, hold and pulse width entries against the kit's"
               f" (kit_median_error_{corner}_constraints_pct), a figure and not a gate, is {study['constraint_median']:.2f}%."
               if "constraint_median" in study else ""),
            "",
            "| cell | transients | core-minutes | worst centre, kit grid | worst centre, refined | points added "
            "| kit median (signed) | kit median at the kit's points | worst delay or slew item (share) "
            "| worst grid-point item | in the library |",
            "|---|---:|---:|---|---|---|---:|---:|---|---|---|",
        ]
        for cell, entry in study["cells"].items():
            name = kit.short_cell_name(cell)
            centres = centre_columns(entry.get("centres"))
            if "failed" in entry:
                cost = f"{entry['transients']} | {entry['core_minutes']:.1f}" if "transients" in entry else " | "
                lines.append(f"| {name} | {cost} | {centres} | | | | | no, `snorc lib` failed: {entry['failed']} |")
                continue
            share, item = entry["worst"]
            error, grid_item = entry["grid"]
            place = "yes" if not entry["out"] else "no, " + "; ".join(entry["out"])
            lines.append(
                f"| {name} | {entry['transients']} | {entry['core_minutes']:.1f} | {centres} | {entry['median']:.2f}% "
                f"({entry['signed']:+.1f}%) | {entry['grid_median']:.2f}% | {share:.2f} ({item}) | {error:+.2f}% ({grid_item}) | {place} |"
            )
        lines += block_lines(corner, study)
        others = [(cell, text) for cell, entry in study["cells"].items() for text in entry.get("other_failed", [])]
        if others:
            lines += ["", "Rough comparisons that failed in the scratch run (those of cells in the library stand in",
                      "signoff/pending):", ""]
            lines += [f"- {text}" for _, text in others]
    return "\n".join(lines) + "\n"


def block_lines(corner, study):
    """The cells that the block's libraries of the corner hold and the released library leaves out."""
    block = study.get("block")
    if block is None:
        return ["", "No block library was written from this run."]
    held = [cell for cell, entry in block.items() if "path" in entry]
    lines = ["", f"tests/cases/block/liberty/{corner}/ holds " + ", ".join(kit.short_cell_name(cell) for cell in held) + "."]
    missing = [f"{kit.short_cell_name(cell)} ({entry['failed']})" for cell, entry in block.items() if "path" not in entry]
    if missing:
        lines.append("No file was written for " + "; ".join(missing) + ".")
    outside = []
    for cell in held:
        if cell in study.get("library", []):
            continue
        entry = study["cells"][cell]
        if "median" in entry:
            outside.append(f"{kit.short_cell_name(cell)} (kit median {entry['median']:.2f}%, {entry['grid_median']:.2f}% at the kit's points)")
        elif "median" in block[cell]:
            constraints = block[cell].get("constraint_median")
            outside.append(
                f"{kit.short_cell_name(cell)} (left out by refinement, kit median of its block library "
                f"{block[cell]['median']:.2f}%, {block[cell]['grid_median']:.2f}% at the kit's points"
                + (f", and signoff's median of its constraints against the kit (kit_median_error_{corner}_constraints_pct)"
                   f" {constraints:.2f}%" if constraints is not None else "") + ")"
            )
        else:
            outside.append(f"{kit.short_cell_name(cell)} (not judged by signoff, because refinement leaves it out)")
    if outside:
        lines.append("Of these the released library leaves out " + ", ".join(outside) + ".")
    return lines


def centre_columns(centres):
    """Worst centre on the kit's grid, after refinement, and the slews and loads each arc gained."""
    if not centres:
        return " | | "
    before, after = centres["before"], centres["after"]
    added = ", ".join(f"{arc} +{slews} slews +{loads} loads" for arc, (slews, loads) in centres["added"].items()) or "none"
    return f"{before[0]:.2f} ({before[1]}) | {after[0]:.2f} ({after[1]}) | {added}"


def report(root=ROOT, path=REPORT, signoff_root=Path("build/signoff"), runs=RUNS):
    studies = {}
    for corner in kit.CORNERS:
        study = Path(root) / corner / "study.json"
        if not study.is_file():
            continue
        studies[corner] = json.loads(study.read_text())

        # worst items again from signoff's report, so that the share follows arc_share as it stands
        judged = [cell for cell, entry in studies[corner]["cells"].items() if "failed" not in entry]
        if judged:
            arcs = arcs_by_cell(json.loads((signoff_root / f"cells-{corner}" / "report.json").read_text()), judged)
            for cell in judged:
                studies[corner]["cells"][cell]["worst"] = arcs[cell]["worst"]
                studies[corner]["cells"][cell]["grid"] = arcs[cell]["grid"]
        for cell, entry in studies[corner]["cells"].items():
            if (Path(runs) / corner / cell / REFINEMENT).is_file():
                entry["centres"] = centre_summary(corner, cell, runs)
    if not studies:
        raise CornersError(f"{root}: no study.json, run a corner first")
    Path(path).write_text(report_text(studies))
    print(f"report -> {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m snorc.compare.cells")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="characterise, judge and write the libraries of some corners")
    one.add_argument("corners", nargs="+")
    one.add_argument("--jobs", type=int, default=2)
    one.add_argument("--cells", nargs="+", default=None, help="run these cells again and keep the others' records")
    one.add_argument("--from-runs", action="store_true", help="take the cells of --cells from their records, running nothing")
    one.add_argument("--resume", action="store_true", help="run the cells of --cells again where their records lack something")
    one.add_argument("--no-sample", action="store_true", help="leave liberty/sample as it is")
    again = commands.add_parser("judge", help="judge a corner again from its run records and signoff's report")
    again.add_argument("corners", nargs="+")
    commands.add_parser("report", help="write reports/cells.md")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            run(arguments.corners, arguments.jobs, only=arguments.cells, from_runs=arguments.from_runs, resume=arguments.resume,
                sample=not arguments.no_sample)
        elif arguments.command == "judge":
            for corner in arguments.corners:
                study = ROOT / kit.corner(corner).name / "study.json"
                if not study.is_file():
                    raise CornersError(f"{study}: missing, run the corner first")
                judge(kit.corner(corner).name, json.loads(study.read_text()), _commit())
        else:
            report()
    except (CornersError, kit.KitError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
