# Characterisation runs and their records

import dataclasses
import hashlib
import itertools
import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from snorc import kit
from snorc.char import floppower, flop, function, inputpower, leakage, library, measure, offcap, refine, threestate
from snorc.char.library import CharacteriseError

RESULTS = "results.json"
REFINEMENT = "refinement.json"
AGAIN = "run snorc lib without --arc or --from-runs first"


def fingerprint(conditions, three_state=False):
    """Digest of the netlist, the deck templates and the settings of a run; snorc's code and the kit are not in it.

    The three-state and flop templates and a setting at its default that came after the first records (held, flop)
    are left out where a cell does not use them, so that the records of the other cells stay valid.
    """
    digest = hashlib.sha256()
    digest.update(Path(conditions.netlist).read_bytes())
    flop = conditions.flop is not None
    for name in sorted(measure.DECKS.glob("*.sp")):
        if name.name in measure.SECOND_OPINION_DECKS or measure.flop_deck(name.name) and not flop:
            continue
        if three_state or name.name not in measure.THREE_STATE_DECKS:
            digest.update(name.read_bytes())
    settings = {key: value for key, value in vars(conditions).items() if key != "netlist" and not (key in ("held", "flop") and not value)}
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


def _points(content, what):
    """Results of one arc state by point; a garbled entry fails, naming its point."""
    points = content.get("points")
    if not isinstance(points, dict):
        raise CharacteriseError(f"{what}: the results hold no points")
    found = {}
    for key, value in points.items():
        try:
            found[key] = measure.PointResult(*(tuple(float(item) for item in value[name]) for name in ("delay", "transition", "charge", "energy", "span")))
        except (KeyError, TypeError, AttributeError, ValueError) as error:
            raise CharacteriseError(f"{what}: garbled record of point {key} ({error.__class__.__name__}: {error})") from None
        if any(len(figure) != 2 for figure in vars(found[key]).values()):
            raise CharacteriseError(f"{what}: garbled record of point {key} (a figure without both edges)")
        if not np.all(np.isfinite([vars(found[key])[name] for name in ("delay", "transition", "charge", "energy", "span")])):
            raise CharacteriseError(f"{what}: garbled record of point {key} (a figure that is not a finite number)")
    return found


def _constraints(content, what):
    """Results of one constraint case by entry; a garbled entry fails, naming it."""
    points = content.get("points")
    if not isinstance(points, dict):
        raise CharacteriseError(f"{what}: the results hold no entries")
    found = {}
    for key, value in points.items():
        try:
            found[key] = flop.ConstraintResult(float(value["value"]), float(value["reference"]), int(value["probes"]), bool(value["floor"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError(f"{what}: garbled record of entry {key} ({error.__class__.__name__}: {error})") from None
        if not np.isfinite([found[key].value, found[key].reference]).all():
            raise CharacteriseError(f"{what}: garbled record of entry {key} (a figure that is not a finite number)")
    return found


def results_of(state, content, what):
    return _constraints(content, what) if isinstance(state, flop.ConstraintCase) else _points(content, what)


def transients_of(result):
    """Transients behind one point: one an input edge, or a search's probes and its reference."""
    if isinstance(result, flop.ConstraintResult):
        return result.probes + 1
    return measure.TRANSIENTS_PER_POINT


def second_unit(key):
    """Unit of an arc's second index: pF of a load, or ns of a constrained pin's transition."""
    return 1e-9 if key[1].split()[0] in flop.CONSTRAINT_KINDS + (flop.PULSE,) else 1e-12


def point_text(key, slew, second, digits=".4g"):
    """A point of an arc's index in words: the slew and the load, or the clock's and the pin's slews."""
    if key[1].startswith(flop.PULSE):
        return f"clock slew {slew:{digits}} ns"
    if second_unit(key) == 1e-9:
        return f"clock slew {slew:{digits}} ns, pin slew {second:{digits}} ns"
    return f"slew {slew:{digits}} ns, load {second:{digits}} pF"


def missing_points(swept, slews, loads):
    """Grid points and centres of an index (ns, pF) that swept lacks, each as (key, slew, load, kind)."""
    wanted = [(*point, "grid point") for point in refine.grid_points(slews, loads)]
    wanted += [(*point, "centre") for point in refine.centre_points(slews, loads)]
    return [point for point in wanted if point[0] not in swept]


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


def sweeper(state):
    """The sweep of an arc state: a three-state case's enable and disable, a flop's clock edge or constraint search,
    or an input's two edges."""
    if isinstance(state, function.ThreeStateCase):
        return threestate.sweep
    if isinstance(state, flop.ClockState):
        return flop.clock_sweep
    if isinstance(state, flop.ConstraintCase):
        return flop.constraint_sweep
    return measure.sweep


# Each job records its own seconds, which are core-seconds because every ngspice process runs one thread.
def _sweep_job(job):
    """Points of one arc state in one round of refinement; the record keeps every point of the earlier rounds."""
    cell, state, conditions, run_dir, stamp, points, round_number, *resumed = job
    start = time.time()
    earlier = {"points": {}, "seconds": 0.0}
    if round_number:
        earlier = load(run_dir, stamp, f"{cell} {state.label}")
    elif resumed and resumed[0]:
        earlier = records_or_none(run_dir, stamp, f"{cell} {state.label}") or earlier
    tag = f"-r{round_number}" if round_number else "-resumed" if earlier["points"] else ""
    results = sweeper(state)(cell, state, conditions, run_dir, points, tag)
    points = {**earlier["points"], **{key: asdict(point) for key, point in results.items()}}
    save(run_dir, stamp, {"points": points, "seconds": earlier["seconds"] + time.time() - start})
    return results


def records_or_none(run_dir, stamp, what):
    """The records an earlier run left in run_dir, or None where it left none of this fingerprint."""
    if not (Path(run_dir) / RESULTS).is_file():
        return None
    try:
        return load(run_dir, stamp, what)
    except CharacteriseError:
        return None


def _leakage_job(job):
    plan, conditions, corner, run_dir, stamp = job
    start = time.time()
    if plan.flop:
        power = floppower.flop_leakage(plan.name, plan.flop, plan.ports, conditions.netlist, corner, run_dir, conditions.model_set)
    else:
        power = leakage.leakage(plan.name, plan.inputs, plan.ports, conditions.netlist, corner, run_dir, conditions.model_set)
    save(run_dir, stamp, {"leakage": power, "seconds": time.time() - start})
    return power


def _off_capacitance_job(job):
    plan, output, conditions, run_dir, stamp = job
    start = time.time()
    off = {name: 1 - level for name, level in function.enabling_levels(function.Function(plan.three_state[output])).items()}
    others = [name for name in plan.inputs if name not in off]
    sides = [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]
    rise, fall = offcap.off_capacitance(plan.name, output, off, sides, conditions, run_dir)
    # one transient for each ramp of each side
    transients = 2 * len(sides)
    save(run_dir, stamp, {"rise": rise, "fall": fall, "transients": transients, "seconds": time.time() - start})
    return (rise, fall), transients


def _off_capacitance(content, what):
    figures = content.get("rise"), content.get("fall")
    if not all(isinstance(figure, (int, float)) and np.isfinite(figure) and figure > 0 for figure in figures):
        raise CharacteriseError(f"{what}: the results hold no rise and fall capacitance")
    return figures


def _toggle_job(job):
    plan, pin, conditions, folder, stamp, leak = job
    start = time.time()
    found = floppower.toggle_power(plan.name, plan.flop, pin, conditions, folder, leak)
    figures = {
        "rise": list(map(float, found.rise_power)), "fall": list(map(float, found.fall_power)),
        "rise_capacitance": float(found.rise_capacitance), "fall_capacitance": float(found.fall_capacitance),
        "transients": int(found.transients), "seconds": time.time() - start,
    }
    save(folder, stamp, figures)
    return figures


def _toggle(content, what, count):
    rise, fall = _input_power(content, what, count)
    capacitances = content.get("rise_capacitance"), content.get("fall_capacitance")
    if not all(isinstance(value, (int, float)) and np.isfinite(value) and value > 0 for value in capacitances):
        raise CharacteriseError(f"{what}: the results hold no rise and fall capacitance")
    if not np.isfinite(rise + fall).all():
        raise CharacteriseError(f"{what}: garbled record (an energy that is not a finite number)")
    return content


def toggle_label(pin):
    return f"{pin}-toggle"


def flop_conditions(plan, base):
    """Conditions of a flop's constraint searches, by timing type: the clock's slews by the pin's (s)."""
    found = plan.flop
    return {
        kind: dataclasses.replace(base, slews=found.related * 1e-9, loads=found.constrained * 1e-9) for kind in flop.CONSTRAINT_KINDS
    } | {flop.PULSE: dataclasses.replace(base, slews=found.pulse_slews * 1e-9, loads=found.pulse_slews * 1e-9)}


def _pulse_job(job):
    """Rounds of one pulse table: each case's entries at the index and its midpoints, with points added where a
    midpoint misses; with run False the records of an earlier run are judged again. Returns the entries of each case,
    the index, the worst midpoint of each round and the entries that ran here."""
    cell, cases, conditions, folder, stamp, run, *resumed = job
    found = conditions.flop
    results = {case: {} for case in cases}
    for case in cases:
        what = f"{cell} {case.label}"
        if not run:
            results[case] = _constraints(load(folder / case.label, stamp, what), what)
        elif resumed and resumed[0] and (content := records_or_none(folder / case.label, stamp, what)):
            results[case] = _constraints(content, what)
    index, history, ran = np.asarray(found.pulse_slews, dtype=float), [], {case: set() for case in cases}
    for round_number in range(refine.ROUNDS + 1):
        wanted = library.pulse_points(index)
        for case in cases:
            missing = [value for value in wanted if refine.point_key(value, value) not in results[case]]
            if not missing:
                continue
            if not run:
                raise CharacteriseError(f"{cell} {case.label}: no record of the entry at {missing[0]:.10g} ns in {folder / case.label / RESULTS}; {AGAIN}")
            points = [(refine.point_key(value, value), value * 1e-9, value * 1e-9) for value in missing]
            _sweep_job((cell, case, conditions, folder / case.label, stamp, points, round_number, bool(results[case])))
            ran[case].update(key for key, _, _ in points)
            results[case].update(_constraints(load(folder / case.label, stamp, case.label), case.label))
        worst, grown = library.pulse_round(cases, results, index, conditions.ramp_factor)
        history.append(worst)
        if grown is None or round_number == refine.ROUNDS:
            break
        index = grown
    return results, index, history, ran


def off_label(output):
    return f"{output}-off"


def _input_power_job(job):
    plan, pin, side, conditions, folder, stamp, leak = job
    start = time.time()
    rise, fall = inputpower.input_power(plan.name, pin, [side], plan.outputs, conditions, folder, leak, plan.inputs, plan.three_state)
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
        held=tuple(sorted(plan.enabling().items())),
        flop=plan.flop,
    )


def reduce_to_table(plan, only):
    """Keep one constraint table of a flop's plan: the cases of one pin, timing type and edge."""
    cell, _, table = only.partition(":")
    pin, _, rest = table.partition("-")
    kind, _, edge = rest.rpartition("-")
    cases = [case for case in plan.states.get((pin, kind), []) if case.edge == edge] if plan.flop else []
    if not cases:
        raise CharacteriseError(f"--only {only}: give one constraint table of a flop as CELL:PIN-TYPE-EDGE, such as sdfxtp_1:D-setup_rising-rise")
    plan.states = {(pin, kind): cases}
    plan.pulses = []
    plan.partial = True


def kit_index(plan, key):
    """The kit's index of an arc: the clock's slews by the load, or by the constrained pin's slews."""
    if plan.flop and key[1] in flop.CONSTRAINT_KINDS:
        return plan.flop.related, plan.flop.constrained
    return plan.slews, plan.loads[key[1]]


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
                 from_runs=False, only=None, resume=False):
    """Models of every cell; with arc, only that arc's states run, and with from_runs none does. With only
    (CELL:PIN-TYPE-EDGE), that flop is reduced to one constraint table. With resume, every job first takes the
    records of its own fingerprint that an earlier run left, and runs only what they lack.

    Whatever does not run is read from the records that earlier runs left in run_root.
    """
    corner = kit.corner(corner_name)
    kit.model_includes(corner.name, models=model_set)
    library_kit = kit.read_kit_liberty(corner.name, cells)
    jobs = jobs or os.cpu_count() or 1

    # plans and conditions
    if only and kit.full_cell_name(only.partition(":")[0]) not in cells:
        raise CharacteriseError(f"--only {only}: the cell is not in the list; give one constraint table as CELL:PIN-TYPE-EDGE")
    plans, setups = [], {}
    for cell in cells:
        netlist = Path(netlist_dir) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"cell {cell}: no extracted netlist {netlist}, run snorc extract first")
        plan = library.plan_cell(cell, library_kit)
        plans.append(plan)
        if only and kit.full_cell_name(only.partition(":")[0]) == cell:
            reduce_to_table(plan, only)
        for output, _ in plan.outputs:
            conditions = conditions_of(plan, output, corner, library_kit, netlist, model_set)
            setups[(cell, output)] = (conditions, fingerprint(conditions, bool(plan.three_state)))
        if plan.flop:
            for kind, conditions in flop_conditions(plan, setups[(cell, plan.flop.output)][0]).items():
                setups[(cell, kind)] = (conditions, fingerprint(conditions))
    rerun = parse_arc(arc, plans) if arc else None
    fresh = rerun is None and not from_runs

    def runs(plan, key):
        return fresh or (plan.name, *key) == rerun

    # Every ngspice process gets a folder of its own, because each reads the .spiceinit of its folder while the
    # others start.
    swept, leaks, powers = {}, {}, {}
    arcs = [(plan, key, states) for plan in plans for key, states in plan.states.items()]
    index = {(plan.name, key): kit_index(plan, key) for plan, key, _ in arcs}
    history = {(plan.name, key): [] for plan, key, _ in arcs}
    ran = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # leakage first, because the input-pin power of a cell waits for it
        leak_futures = {}
        for plan in plans:
            conditions, stamp = setups[(plan.name, plan.outputs[0][0])]
            folder = Path(run_root) / corner.name / plan.name
            kept = resume and records_or_none(folder / "leakage", stamp, f"{plan.name} leakage")
            if plan.partial:
                leaks[plan.name] = {}
            elif fresh and not kept:
                leak_futures[plan.name] = pool.submit(_leakage_job, (plan, conditions, corner, folder / "leakage", stamp))
            else:
                whens = [leakage.state_when(state) for state in leakage.input_states(plan.inputs + ([plan.flop.output] if plan.flop else []))]
                what = f"{plan.name} leakage"
                leaks[plan.name] = _leakage(load(folder / "leakage", stamp, what), what, whens)

        # records of the arcs that do not run
        for plan, key, states in arcs:
            folder = Path(run_root) / corner.name / plan.name
            for state in states:
                if runs(plan, key):
                    swept[(plan.name, state)] = {}
                    ran[(plan.name, state)] = set()
                    kept = resume and records_or_none(folder / state.label, setups[(plan.name, key[1])][1], state.label)
                    if kept:
                        swept[(plan.name, state)] = results_of(state, kept, f"{plan.name} {state.label}")
                else:
                    what = f"{plan.name} {state.label}"
                    swept[(plan.name, state)] = results_of(state, load(folder / state.label, setups[(plan.name, key[1])][1], what), what)

        def submit_round(round_number, active):
            """A job for each state whose grid points or centres are not yet in swept."""
            futures = {}
            for plan, key, states in active:
                slews, loads = index[(plan.name, key)]
                conditions, stamp = setups[(plan.name, key[1])]
                folder = Path(run_root) / corner.name / plan.name
                for state in states:
                    missing = missing_points(swept[(plan.name, state)], slews, loads)
                    if not missing:
                        continue
                    if not runs(plan, key):
                        _, slew, load, kind = missing[0]
                        raise CharacteriseError(
                            f"{plan.name} {key[0]}-{key[1]} {state.label}: no record of the {kind} at {point_text(key, slew, load, '.10g')} "
                            f"in {folder / state.label / RESULTS}; {AGAIN}"
                        )
                    points = [(name, slew * 1e-9, load * second_unit(key)) for name, slew, load, _ in missing]
                    job = (plan.name, state, conditions, folder / state.label, stamp, points, round_number, resume)
                    futures[(plan.name, state)] = pool.submit(_sweep_job, job)
                    ran[(plan.name, state)].update(name for name, _, _ in points)
            return futures

        def judge_round(round_number, active):
            """Centre figures of each arc; the arcs whose index gains points go on to the next round."""
            going_on = []
            for plan, key, states in active:
                slews, loads = index[(plan.name, key)]
                figures, named = library.arc_centre_figures(states, {state: swept[(plan.name, state)] for state in states}, slews, loads)
                worst = refine.worst(figures)
                history[(plan.name, key)].append(worst)
                constraint = key[1] in flop.CONSTRAINT_KINDS
                threshold = refine.CONSTRAINT_REFINE_SHARE if constraint else refine.REFINE_SHARE
                last = refine.CONSTRAINT_ROUNDS if constraint else refine.ROUNDS
                grown = refine.refined(slews, loads, figures, named, threshold) if round_number < last else None
                progress(
                    f"  {plan.name} {key[0]}-{key[1]} round {round_number}: {len(slews)} x {len(loads)} points, worst centre "
                    f"{worst.share:.2f} of the bound ({worst.table} at {point_text(key, worst.slew, worst.load)})"
                    + (f", refined to {len(grown[0])} x {len(grown[1])}" if grown is not None else "")
                )
                if grown is not None:
                    index[(plan.name, key)] = grown
                    going_on.append((plan, key, states))
            return going_on

        active = arcs
        sweep_futures = submit_round(0, active)
        for plan in plans:
            count = sum(len(states) for key, states in plan.states.items() if runs(plan, key))
            points = len(plan.slews) * len(plan.loads[plan.outputs[0][0]]) if plan.inputs else 0
            progress(f"{plan.name} at {corner.name}: {count} arc states x {points} grid points and their centres on {jobs} processes")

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

        # a flop's pins toggled with Q held, and its clock pulses
        toggle_futures, toggles, pulse_futures = {}, {}, {}
        for plan in plans:
            if not plan.flop or plan.partial:
                continue
            conditions, stamp = setups[(plan.name, plan.flop.output)]
            conditions = dataclasses.replace(conditions, loads=np.array([plan.flop.load * 1e-12]))
            folder = Path(run_root) / corner.name / plan.name
            for pin in plan.inputs:
                what = f"{plan.name} {toggle_label(pin)}"
                if resume and (kept := records_or_none(folder / toggle_label(pin), stamp, what)):
                    toggles[(plan.name, pin)] = _toggle(kept, what, len(plan.slews))
                elif fresh:
                    job = (plan, pin, conditions, folder / toggle_label(pin), stamp, leaks[plan.name])
                    toggle_futures[(plan.name, pin)] = pool.submit(_toggle_job, job)
                else:
                    toggles[(plan.name, pin)] = _toggle(load(folder / toggle_label(pin), stamp, what), what, len(plan.slews))
            pulse_conditions, pulse_stamp = setups[(plan.name, flop.PULSE)]
            for name in refine.CONSTRAINT_TABLES:
                cases = [case for case in plan.pulses if case.table == name]
                job = (plan.name, cases, pulse_conditions, folder, pulse_stamp, fresh, resume)
                pulse_futures[(plan.name, name)] = pool.submit(_pulse_job, job)

        # three-state outputs with the driver off
        off_futures, off_figures = {}, {}
        for plan in plans:
            for output in plan.three_state:
                conditions, stamp = setups[(plan.name, output)]
                folder = Path(run_root) / corner.name / plan.name / off_label(output)
                if fresh:
                    off_futures[(plan.name, output)] = pool.submit(_off_capacitance_job, (plan, output, conditions, folder, stamp))
                else:
                    what = f"{plan.name} {off_label(output)}"
                    off_figures[(plan.name, output)] = _off_capacitance(load(folder, stamp, what), what)

        # rounds of refinement: each waits for every state of its arcs
        for round_number in range(refine.ROUNDS + 1):
            for (cell, state), future in sweep_futures.items():
                swept[(cell, state)].update(future.result())
                progress(f"  {cell} {state.label} ({state.when or 'always'}) round {round_number} done")
            active = judge_round(round_number, active)
            if not active:
                break
            sweep_futures = submit_round(round_number + 1, active)
        for key, future in power_futures.items():
            powers[key] = future.result()
        for key, future in toggle_futures.items():
            toggles[key] = future.result()
        pulses = {}
        for (cell, name), future in pulse_futures.items():
            results, pulse_index, pulse_history, pulse_ran = future.result()
            pulses[(cell, name)] = (pulse_index, pulse_history)
            for case, found in results.items():
                swept[(cell, case)] = found
                ran[(cell, case)] = pulse_ran[case]
        off_transients = {}
        for key, future in off_futures.items():
            off_figures[key], off_transients[key] = future.result()

    # models
    models = []
    for plan in plans:
        input_power = {}
        for pin, sides in plan.holds.items():
            figures = np.array([powers[(plan.name, pin, side)] for side in sides], dtype=float)
            input_power[pin] = tuple(figures.mean(axis=0))
        cell_swept = {state: results for (cell, state), results in swept.items() if cell == plan.name}
        refinement = [
            refine.ArcRefinement(key[0], key[1], *kit_index(plan, key), *index[(plan.name, key)], history[(plan.name, key)])
            for key in plan.states
        ]
        off_capacitance = {output: figures for (cell, output), figures in off_figures.items() if cell == plan.name}
        if plan.flop:
            cell_toggles = {pin: figures for (cell, pin), figures in toggles.items() if cell == plan.name}
            cell_pulses = {name: found for (cell, name), found in pulses.items() if cell == plan.name}
            model = library.build_flop_model(plan, kit.kit_area(plan.name), cell_swept, leaks[plan.name], cell_toggles, corner.vdd, refinement,
                                             cell_pulses)
        else:
            model = library.build_model(plan, kit.kit_area(plan.name), cell_swept, leaks[plan.name], input_power, corner.vdd, refinement,
                                        off_capacitance)
        # count only what ran here
        model.transients = sum(transients_of(swept[(cell, state)][key]) for (cell, state), keys in ran.items() if cell == plan.name for key in keys)
        model.transients += measure.TRANSIENTS_PER_POINT * sum(len(plan.slews) for key in power_futures if key[0] == plan.name)
        model.transients += sum(toggles[key]["transients"] for key in toggle_futures if key[0] == plan.name)
        model.transients += sum(count for (cell, _), count in off_transients.items() if cell == plan.name)
        save_refinement(Path(run_root) / corner.name / plan.name, model)
        models.append(model)
    return library_kit, models


def save_refinement(folder, model):
    """What the centres of each arc of a cell gave, beside its run records, for reports."""
    folder.mkdir(parents=True, exist_ok=True)
    content = {"cell": model.name, "arcs": [arc.summary() for arc in model.refinement]}
    temporary = folder / (REFINEMENT + ".tmp")
    temporary.write_text(json.dumps(content, indent=1) + "\n")
    temporary.replace(folder / REFINEMENT)
