# Characterisation runs and their records

import hashlib
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from snorc import kit
from snorc.char import inputpower, leakage, library, measure
from snorc.char.library import CharacteriseError

RESULTS = "results.json"
AGAIN = "run snorc lib without --arc or --from-runs first"


def fingerprint(conditions):
    """Digest of the netlist, the deck templates and the settings of a run; snorc's code and the kit are not in it."""
    digest = hashlib.sha256()
    digest.update(Path(conditions.netlist).read_bytes())
    for name in sorted(measure.DECKS.glob("*.sp")):
        digest.update(name.read_bytes())
    settings = {key: value for key, value in vars(conditions).items() if key != "netlist"}
    digest.update(repr(sorted((key, repr(value)) for key, value in settings.items())).encode())
    return digest.hexdigest()[:16]


def save(run_dir, stamp, content):
    run_dir.mkdir(parents=True, exist_ok=True)
    temporary = run_dir / (RESULTS + ".tmp")
    temporary.write_text(json.dumps({"fingerprint": stamp, **content}))
    temporary.replace(run_dir / RESULTS)


def load(run_dir, stamp, what):
    """Results an earlier run left in run_dir; a missing, garbled or stale file fails."""
    path = Path(run_dir) / RESULTS
    try:
        content = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CharacteriseError(f"{what}: no results from an earlier run ({path}: {error.__class__.__name__}); {AGAIN}") from None
    if content.get("fingerprint") != stamp:
        raise CharacteriseError(f"{what}: the results in {path} were made from another netlist, corner or deck; {AGAIN}")
    return content


def _points(content, what, keys):
    """Grid results of one arc state, which must hold exactly the grid's points."""
    try:
        points = {
            key: measure.PointResult(*(tuple(value[name]) for name in ("delay", "transition", "charge", "energy", "span")))
            for key, value in content["points"].items()
        }
    except (KeyError, TypeError, AttributeError) as error:
        raise CharacteriseError(f"{what}: garbled results ({error})") from None
    if sorted(points) != sorted(keys):
        raise CharacteriseError(f"{what}: the results hold {len(points)} points, the grid {len(keys)}")
    return points


def _leakage(content, what, whens):
    leak = content.get("leakage")
    if not isinstance(leak, dict) or sorted(leak) != sorted(whens):
        raise CharacteriseError(f"{what}: the results do not hold every input state")
    return leak


def _input_power(content, what, count):
    figures = content.get("rise"), content.get("fall")
    if any(not isinstance(edge, list) or len(edge) != count for edge in figures):
        raise CharacteriseError(f"{what}: the results do not hold a figure for each of {count} slews")
    return figures


# Each job records its own seconds, which are core-seconds because every ngspice process runs one thread.
def _sweep_job(job):
    cell, state, conditions, run_dir, stamp = job
    start = time.time()
    results = measure.sweep(cell, state, conditions, run_dir)
    points = {key: asdict(point) for key, point in results.items()}
    save(run_dir, stamp, {"points": points, "seconds": time.time() - start})
    return results


def _leakage_job(job):
    plan, conditions, corner, run_dir, stamp = job
    start = time.time()
    power = leakage.leakage(plan.name, plan.inputs, plan.ports, conditions.netlist, corner, run_dir, conditions.model_set)
    save(run_dir, stamp, {"leakage": power, "seconds": time.time() - start})
    return power


def _input_power_job(job):
    plan, pin, side, conditions, folder, stamp, leak = job
    start = time.time()
    rise, fall = inputpower.input_power(plan.name, pin, [side], plan.outputs, conditions, folder, leak, plan.inputs)
    figures = {"rise": list(rise), "fall": list(fall), "transients": measure.TRANSIENTS_PER_POINT * len(rise), "seconds": time.time() - start}
    save(folder / inputpower.side_label(pin, side), stamp, figures)
    return rise, fall


def conditions_of(plan, output, corner, library_kit, netlist, model_set):
    check_thresholds(library_kit)
    return measure.Conditions(
        corner=corner,
        netlist=netlist,
        ports=plan.ports,
        slews=plan.slews * 1e-9,
        loads=plan.loads[output] * 1e-12,
        ramp_factor=measure.ramp_factor(library_kit),
        input_threshold=library_kit.threshold("input_threshold_pct_rise") / 100,
        slew_low=library_kit.threshold("slew_lower_threshold_pct_rise") / 100,
        slew_high=library_kit.threshold("slew_upper_threshold_pct_rise") / 100,
        slew_derate=library_kit.threshold("slew_derate_from_library"),
        model_set=model_set,
        inputs=tuple(plan.inputs),
        outputs=tuple(name for name, _ in plan.outputs),
    )


def check_thresholds(library_kit):
    for edge in ("rise", "fall"):
        if library_kit.threshold(f"input_threshold_pct_{edge}") != library_kit.threshold(f"output_threshold_pct_{edge}"):
            raise CharacteriseError("input and output delay thresholds differ, snorc measures one threshold")
        for name in ("input_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
            if library_kit.threshold(f"{name}_rise") != library_kit.threshold(f"{name}_fall"):
                raise CharacteriseError(f"{name} differs between rise and fall, snorc measures one")


def parse_arc(text, plans):
    """(cell, pin, output) of an arc given as PIN-OUT or CELL:PIN-OUT; it must name exactly one arc."""
    cell_name, _, arc = text.rpartition(":")
    pin, _, output = arc.partition("-")
    if not pin or not output:
        raise CharacteriseError(f"arc {text!r}: give it as PIN-OUT or CELL:PIN-OUT")
    found = [plan.name for plan in plans if (pin, output) in plan.states]
    if cell_name:
        full = kit.full_cell_name(cell_name)
        found = [name for name in found if name == full]
    if len(found) != 1:
        where = f"in {', '.join(found)}" if found else "in no cell of the list"
        raise CharacteriseError(f"arc {text}: {pin} to {output} is {where}; it must name exactly one arc")
    return found[0], pin, output


def characterise(cells, corner_name, netlist_dir, run_root, jobs=None, progress=print, model_set="combined", arc=None,
                 from_runs=False):
    """Models of every cell; with arc, only that arc's states run, and with from_runs none does.

    Whatever does not run is read from the records that earlier runs left in run_root.
    """
    corner = kit.corner(corner_name)
    kit.model_includes(corner.name, models=model_set)
    library_kit = kit.read_kit_liberty(corner.name, cells)
    jobs = jobs or os.cpu_count() or 1

    # plans and conditions
    plans, setups = [], {}
    for cell in cells:
        netlist = Path(netlist_dir) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"cell {cell}: no extracted netlist {netlist}, run snorc extract first")
        plan = library.plan_cell(cell, library_kit)
        plans.append(plan)
        for output, _ in plan.outputs:
            conditions = conditions_of(plan, output, corner, library_kit, netlist, model_set)
            setups[(cell, output)] = (conditions, fingerprint(conditions))
    rerun = parse_arc(arc, plans) if arc else None
    fresh = rerun is None and not from_runs

    def runs(plan, key):
        return fresh or (plan.name, *key) == rerun

    # Every ngspice process gets a folder of its own, because each reads the .spiceinit of its folder while the
    # others start.
    swept, leaks, powers = {}, {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # leakage first, because the input-pin power of a cell waits for it
        leak_futures, sweep_futures = {}, {}
        for plan in plans:
            conditions, stamp = setups[(plan.name, plan.outputs[0][0])]
            folder = Path(run_root) / corner.name / plan.name
            if fresh:
                leak_futures[plan.name] = pool.submit(_leakage_job, (plan, conditions, corner, folder / "leakage", stamp))
            else:
                whens = [leakage.state_when(state) for state in leakage.input_states(plan.inputs)]
                what = f"{plan.name} leakage"
                leaks[plan.name] = _leakage(load(folder / "leakage", stamp, what), what, whens)

        # arc sweeps
        for plan in plans:
            folder = Path(run_root) / corner.name / plan.name
            count = 0
            for key, states in plan.states.items():
                conditions, stamp = setups[(plan.name, key[1])]
                for state in states:
                    if runs(plan, key):
                        job = (plan.name, state, conditions, folder / state.label, stamp)
                        sweep_futures[(plan.name, state)] = pool.submit(_sweep_job, job)
                        count += 1
                    else:
                        what = f"{plan.name} {state.label}"
                        keys = [f"{i}_{j}" for i in range(len(plan.slews)) for j in range(len(plan.loads[key[1]]))]
                        swept[(plan.name, state)] = _points(load(folder / state.label, stamp, what), what, keys)
            points = len(plan.slews) * len(plan.loads[plan.outputs[0][0]])
            progress(f"{plan.name} at {corner.name}: {count} arc states x {points} points on {jobs} processes")

        # input-pin power
        power_futures = {}
        for plan in plans:
            conditions, stamp = setups[(plan.name, plan.outputs[0][0])]
            folder = Path(run_root) / corner.name / plan.name
            if plan.name in leak_futures:
                leaks[plan.name] = leak_futures[plan.name].result()
            for pin, sides in plan.holds.items():
                for side in sides:
                    label = inputpower.side_label(pin, side)
                    if fresh:
                        job = (plan, pin, side, conditions, folder, stamp, leaks[plan.name])
                        power_futures[(plan.name, pin, side)] = pool.submit(_input_power_job, job)
                    else:
                        what = f"{plan.name} {label}"
                        powers[(plan.name, pin, side)] = _input_power(load(folder / label, stamp, what), what, len(plan.slews))
        for (cell, state), future in sweep_futures.items():
            swept[(cell, state)] = future.result()
            progress(f"  {cell} {state.label} ({state.when or 'always'}) done")
        for key, future in power_futures.items():
            powers[key] = future.result()

    # models
    models = []
    for plan in plans:
        input_power = {}
        for pin, sides in plan.holds.items():
            figures = np.array([powers[(plan.name, pin, side)] for side in sides], dtype=float)
            input_power[pin] = tuple(figures.mean(axis=0))
        cell_swept = {state: results for (cell, state), results in swept.items() if cell == plan.name}
        model = library.build_model(plan, kit.kit_area(plan.name), cell_swept, leaks[plan.name], input_power, corner.vdd)
        # count only what ran here
        model.transients = measure.TRANSIENTS_PER_POINT * sum(len(swept[key]) for key in sweep_futures if key[0] == plan.name)
        model.transients += measure.TRANSIENTS_PER_POINT * sum(len(plan.slews) for key in power_futures if key[0] == plan.name)
        models.append(model)
    return library_kit, models
