# Three-state enable and disable sweeps

import math
from pathlib import Path
from string import Template

from snorc import ngspice
from snorc.char import measure
from snorc.char.measure import DECKS, MeasureError

# A disabled output is pulled towards the other rail through PULL_OHMS, and its disable delay ends when it has
# gone DISABLE_SHARE of the way there from the level that the driver held against the pull. ebufn_8's pull-up
# holds Z at 10.3% below vdd against 20 kOhm at ss_n40C_1v60, its weakest corner, and 5% of the way through
# 20 kOhm adds 20 kOhm x C x 0.051 to the delay, 0.4 ns at the kit's largest load.
PULL_OHMS = 20e3
DISABLE_SHARE = 0.05
# The output floats at the operating point and is pulled to the other rail for PULL_WINDOW, through 12 time
# constants of its load, and let go of RELEASE_GAP before the edge, as signoff's runs start an enabled output.
# The internal node of ebufn_8's pull-up stack keeps what the pull leaves: held at 0 V from the operating point
# instead, Z rises 5.5% later at tt (89.8 ps against 84.8 ps at 10 ps and 10.2 fF).
PULL_WINDOW = 1.6e-9
RELEASE_GAP = 40e-12
PULL_TIME_CONSTANTS = 12
PULL_EXTRA_LOAD = 20e-15
ENABLE_FIELDS = measure.EDGE_FIELDS
# vend is read at the stop time, so a transient that stalls after Z has left still leaves its record short
DISABLE_FIELDS = ("tin", "vheld", "tleave", "vend", "q", "epwr", "epb")


def check_share(share):
    if not (isinstance(share, (int, float)) and math.isfinite(share) and 0 < share < 1):
        raise MeasureError(f"disable share {share!r} must lie between 0 and 1")
    return float(share)


def check_pull(ohms):
    if not (isinstance(ohms, (int, float)) and math.isfinite(ohms) and ohms > 0):
        raise MeasureError(f"disable pull {ohms!r} must be a resistance above 0 ohm")
    return float(ohms)


def edges(case):
    """(edge number, the pin rises, the edge enables) of both edges: 1 is the pin's rise, 2 its fall."""
    return ((1, True, case.rise_enables), (2, False, not case.rise_enables))


def _timing(slew, load, stretch, conditions, lead=0.0):
    t1 = measure.START_TIME + lead
    stop = t1 + stretch * measure.window(slew, load, conditions.ramp_factor)
    return t1, stop, max(0.5e-12, (stop - t1) / 1000)


def _point_lines(key, slew, load, t1, rises, case, conditions, pull=()):
    """First lines of a point's block: its edge, its load, the other rail and the pull's settings, then its run."""
    vdd = conditions.corner.vdd
    start, finish = (0.0, vdd) if rises else (vdd, 0.0)
    lines = [
        f"* point {key}",
        f"alterparam ramp={conditions.ramp_factor * slew:.6g}",
        f"alterparam load={load:.6g}",
        f"alterparam t1={t1:.6g}",
        *pull,
        f"alterparam vfrom={start:g}",
        f"alterparam vto={finish:g}",
        f"alterparam vother={(1 - case.level) * vdd:g}",
    ]
    return lines


def _enable_block(key, slew, load, stretch, case, edge, rises, conditions):
    t1, stop, step = _timing(slew, load, stretch, conditions, PULL_WINDOW + RELEASE_GAP)
    vdd = conditions.corner.vdd
    pull = [
        f"alterparam tpull={measure.START_TIME:.6g}",
        f"alterparam trelease={t1 - RELEASE_GAP:.6g}",
        f"alterparam lag={PULL_WINDOW / 50:.6g}",
        f"alterparam gpull={PULL_TIME_CONSTANTS * (load + PULL_EXTRA_LOAD) / PULL_WINDOW:.6g}",
    ]
    lines = _point_lines(key, slew, load, t1, rises, case, conditions, pull) + ["reset", f"tran {step:.4g} {stop:.6g}"]
    lines += measure._edge_measures(edge, case.pin, case.output, vdd, conditions, rises, bool(case.level), t1, stop)
    values = " ".join(f"{name}{edge}=$&{name}{edge}" for name in ENABLE_FIELDS)
    lines += [f'echo "REC {key} {values}"', f'echo "WIN {key} t1={t1:.9g} stop={stop:.9g}"']
    return "\n".join(lines)


def _disable_block(key, slew, load, stretch, case, edge, rises, conditions, share):
    t1, stop, step = _timing(slew, load, stretch, conditions)
    vdd = conditions.corner.vdd
    other = (1 - case.level) * vdd
    middle = conditions.input_threshold * vdd
    leaving = "rise" if other > 0 else "fall"
    lines = _point_lines(key, slew, load, t1, rises, case, conditions) + [
        "reset",
        f"tran {step:.4g} {stop:.6g}",
        f"meas tran tin{edge} when v({case.pin})={middle:.6g} {'rise' if rises else 'fall'}=1 td={t1:.6g}",
        f"meas tran vheld{edge} find v({case.output}) at={t1:.6g}",
        # mark the level share of the way from the held level to the pull's rail
        f"let mark = vheld{edge} + {share:.6g} * ({other:g} - vheld{edge})",
        f"meas tran tleave{edge} when v({case.output})=$&mark {leaving}=1 td={t1:.6g}",
        f"meas tran vend{edge} find v({case.output}) at={stop - 1e-12:.6g}",
        f"meas tran q{edge} integ i(vin) from={t1:.6g} to={stop:.6g}",
        f"meas tran epwr{edge} integ i(vpwr) from={t1:.6g} to={stop:.6g}",
        f"meas tran epb{edge} integ i(vpb) from={t1:.6g} to={stop:.6g}",
    ]
    values = " ".join(f"{name}{edge}=$&{name}{edge}" for name in DISABLE_FIELDS)
    lines += [f'echo "REC {key} {values}"', f'echo "WIN {key} t1={t1:.9g} stop={stop:.9g}"']
    return "\n".join(lines)


def edge_deck(cell, case, conditions, points, stretch, enables, pull=PULL_OHMS, share=DISABLE_SHARE):
    """Deck of one edge of the pin, the enable or the disable, for a list of (key, slew, load) points of one state."""
    levels = measure.state_levels(cell, case, conditions)
    edge, rises = next((edge, rises) for edge, rises, enabling in edges(case) if enabling == enables)
    if enables:
        blocks = [_enable_block(key, slew, load, stretch, case, edge, rises, conditions) for key, slew, load in points]
        template, extra = "enable.sp", {}
    else:
        share = check_share(share)
        blocks = [_disable_block(key, slew, load, stretch, case, edge, rises, conditions, share) for key, slew, load in points]
        template, extra = "disable.sp", {"pull_ohms": f"{check_pull(pull):.6g}"}
    return Template((DECKS / template).read_text()).substitute(
        cell=cell,
        pin=case.pin,
        output=case.output,
        when=case.when or "always",
        side=measure.source_lines(levels.items()),
        **measure.deck_settings(conditions),
        ports=" ".join(conditions.ports),
        loads=measure.load_lines(conditions.outputs),
        points="\n\n".join(blocks),
        **extra,
    )


def enable_figures(record, edge, case, conditions, source):
    """Delay and transition (s) of an enable edge; the output must end on the rail of its level."""
    vdd = conditions.corner.vdd
    if abs(record[f"vend{edge}"] - case.level * vdd) > measure.SETTLED_SHARE * vdd:
        return None
    span = record[f"thi{edge}"] - record[f"tlo{edge}"]
    span = span if case.level else -span
    if span <= 0:
        raise MeasureError(f"{source}: enabled output slew is not positive ({span:.3g} s)")
    return record[f"tout{edge}"] - record[f"tin{edge}"], span / conditions.slew_derate


def check_held(record, edge, case, conditions, source, pull=PULL_OHMS):
    """The driver must hold the output beyond the slew threshold on its own side against the pull."""
    vdd = conditions.corner.vdd
    held = record[f"vheld{edge}"]
    share = 1 - conditions.slew_high if case.level else conditions.slew_low
    if abs(held - case.level * vdd) > share * vdd:
        raise MeasureError(
            f"{source}: the driver holds {case.output} at {held:.4g} V against {pull:g} ohm, "
            f"more than {100 * share:g}% of the swing from its {case.level * vdd:g} V rail, so it does not drive"
        )


def disable_delay(record, edge):
    return record[f"tleave{edge}"] - record[f"tin{edge}"]


def edge_sweep(cell, case, conditions, run_dir, points, enables, tag="", pull=PULL_OHMS, share=DISABLE_SHARE):
    """Records of one edge at every point, each point again with a longer window where a measure missed."""
    source = f"{cell} {case.label}"
    edge = next(edge for edge, _, enabling in edges(case) if enabling == enables)
    fields = [f"{name}{edge}" for name in (ENABLE_FIELDS if enables else DISABLE_FIELDS)]
    found, pending = {}, points
    for attempt, stretch in enumerate(measure.STRETCHES):
        name = measure.attempt_name(f"{case.label}{tag}-{'enable' if enables else 'disable'}", attempt)
        # A transient that stalls runs again with the next window. ebufn_8's enable at ff_n40C_1v95 stalled as the
        # pull let go at 1.65 ns (16.5 ps, 43.1 fF) and ran with twice the window.
        output = ngspice.run(edge_deck(cell, case, conditions, pending, stretch, enables, pull, share), Path(run_dir), name, stalls=True)
        records = ngspice.parse_records(output, source=source)
        missed = set(ngspice.check_records(records, [key for key, _, _ in pending], fields, source=source))
        windows = measure._windows(output)
        for key, _, _ in pending:
            if key in missed:
                continue
            if key not in windows:
                raise MeasureError(f"{source}: point {key} has a record but no window line")
            record = records[key]
            if enables:
                figures = enable_figures(record, edge, case, conditions, source)
                if figures is None:
                    missed.add(key)
                    continue
            else:
                check_held(record, edge, case, conditions, source, pull)
                figures = disable_delay(record, edge), 0.0
            span = windows[key]["stop"] - windows[key]["t1"]
            charge = -record[f"q{edge}"]
            energy = -conditions.corner.vdd * (record[f"epwr{edge}"] + record[f"epb{edge}"])
            found[key] = (figures, charge, energy, span)
        pending = [point for point in pending if point[0] in missed]
        if not pending:
            return found
    what = "enabled output does not settle on its rail" if enables else f"output never leaves its held level by {100 * share:g}% of the way to the pull's rail"
    if ngspice.stalled(output):
        what += " (or its transient stalls on a timestep too small)"
    raise MeasureError(
        f"{source}: {what} at points {', '.join(key for key, _, _ in pending)} within {measure.STRETCHES[-1]:g} times the window"
    )


def sweep(cell, case, conditions, run_dir, points=None, tag="", pull=PULL_OHMS, share=DISABLE_SHARE):
    """Enable and disable of one state at every point, by default the grid, as PointResults whose first edge is the
    pin's rise and second its fall; a disable edge has a transition of 0."""
    share, pull = check_share(share), check_pull(pull)
    if points is None:
        points = measure.grid(conditions)
    by_edge = {enables: edge_sweep(cell, case, conditions, run_dir, points, enables, tag, pull, share) for enables in (True, False)}
    results = {}
    for key, _, _ in points:
        ordered = [by_edge[enabling][key] for _, _, enabling in edges(case)]
        results[key] = measure.PointResult(
            delay=tuple(figures[0] for figures, _, _, _ in ordered),
            transition=tuple(figures[1] for figures, _, _, _ in ordered),
            charge=tuple(charge for _, charge, _, _ in ordered),
            energy=tuple(energy for _, _, energy, _ in ordered),
            span=tuple(span for _, _, _, span in ordered),
        )
    return results
