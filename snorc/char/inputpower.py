# Internal power of input pins

from pathlib import Path
from string import Template

import numpy as np

from snorc import ngspice
from snorc.char import leakage, measure
from snorc.char.measure import DECKS, MeasureError


def side_label(pin, side):
    levels = "".join(str(level) for _, level in side)
    return f"{pin}-hold-{levels}" if levels else f"{pin}-hold"


def side_text(side):
    return leakage.state_when(dict(side)) if side else "no side input"


def record_fields(outputs):
    names = []
    for index in range(len(outputs)):
        names += [f"vstart{edge}_{index}" for edge in (1, 2)] + [f"vend{edge}_{index}" for edge in (1, 2)]
    return tuple(names) + ("epwr1", "epb1", "epwr2", "epb2")


def edge_times(slew, stretch, conditions):
    """Input rise, input fall and stop (s), rounded as the deck prints them."""
    edge = stretch * measure.window(slew, conditions.loads[0], conditions.ramp_factor)
    t1 = measure.START_TIME
    return tuple(float(f"{time:.9g}") for time in (t1, t1 + edge, t1 + 2 * edge))


def point_block(key, slew, stretch, outputs, conditions):
    t1, t2, stop = edge_times(slew, stretch, conditions)
    step = max(0.5e-12, (t2 - t1) / 1000)
    lines = [
        f"* point {key}",
        f"alterparam ramp={conditions.ramp_factor * slew:.9g}",
        f"alterparam t1={t1:.9g}",
        f"alterparam t2={t2:.9g}",
        "reset",
        f"tran {step:.4g} {stop:.9g}",
    ]
    # read each output at both ends of each edge, and the supplies over it
    for edge, (start, end) in ((1, (t1, t2)), (2, (t2, stop))):
        for index, output in enumerate(outputs):
            lines += [
                f"meas tran vstart{edge}_{index} find v({output}) at={start:.9g}",
                f"meas tran vend{edge}_{index} find v({output}) at={end - 1e-12:.9g}",
            ]
        lines += [
            f"meas tran epwr{edge} integ i(vpwr) from={start:.9g} to={end:.9g}",
            f"meas tran epb{edge} integ i(vpb) from={start:.9g} to={end:.9g}",
        ]
    values = " ".join(f"{name}=$&{name}" for name in record_fields(outputs))
    lines.append(f'echo "REC {key} {values}"')
    return "\n".join(lines)


def hold_deck(cell, pin, side, outputs, conditions, points, stretch):
    """Deck for a list of (key, slew) points of one side state."""
    blocks = [point_block(key, slew, stretch, outputs, conditions) for key, slew in points]
    template = Template((DECKS / "hold.sp").read_text())
    return template.substitute(
        cell=cell,
        pin=pin,
        when=side_text(side),
        outputs=" ".join(outputs),
        load=f"{conditions.loads[0]:.9g}",
        side=measure.source_lines(side),
        **measure.deck_settings(conditions),
        ports=" ".join(conditions.ports),
        loads="\n".join(f"cload{index} {output} 0 {{load}}" for index, output in enumerate(outputs)),
        points="\n\n".join(blocks),
    )


def check_hold(record, outputs, vdd, source):
    """Every output must end each edge where it started it."""
    for edge, direction in ((1, "rise"), (2, "fall")):
        for index, output in enumerate(outputs):
            start, end = record[f"vstart{edge}_{index}"], record[f"vend{edge}_{index}"]
            if abs(end - start) > measure.SETTLED_SHARE * vdd:
                raise MeasureError(
                    f"{source}: output {output} does not hold, {start:.4g} V before the input's {direction} and {end:.4g} V after it"
                )


def hold_sweep(cell, pin, side, outputs, conditions, run_dir):
    """Record and edge times of every slew for one side state; a missed measure runs again with a longer window."""
    source = f"{cell} {pin} with {side_text(side)}"
    points = [(str(index), slew) for index, slew in enumerate(conditions.slews)]
    fields = record_fields(outputs)
    results = {}
    pending = points
    for attempt, stretch in enumerate(measure.STRETCHES):
        name = measure.attempt_name(side_label(pin, side), attempt)
        deck = hold_deck(cell, pin, side, outputs, conditions, pending, stretch)
        output = ngspice.run(deck, Path(run_dir), name)
        records = ngspice.parse_records(output, source=source)
        missed = set(ngspice.check_records(records, [key for key, _ in pending], fields, source=source))

        # fail at once on a state that does not hold, since a longer window will not change that
        for key, slew in pending:
            if key not in missed:
                check_hold(records[key], outputs, conditions.corner.vdd, source)
                results[key] = records[key], edge_times(slew, stretch, conditions)
        pending = [point for point in pending if point[0] in missed]
        if not pending:
            break
    if pending:
        raise MeasureError(f"{source}: no full record at points {', '.join(key for key, _ in pending)} with {measure.STRETCHES[-1]:g} times the window")
    return [results[key] for key, _ in points]


def _check_arguments(cell, pin, sides, outputs, conditions, leak, inputs):
    if pin not in inputs:
        raise MeasureError(f"{cell} {pin}: not one of the inputs {', '.join(inputs)}")
    if not outputs:
        raise MeasureError(f"{cell} {pin}: no output to hold")
    if not sides:
        raise MeasureError(f"{cell} {pin}: no side state that holds the outputs")
    if len(conditions.loads) == 0 or len(conditions.slews) == 0:
        raise MeasureError(f"{cell} {pin}: no slew or load to measure at")
    others = sorted(name for name in inputs if name != pin)
    for side in sides:
        names = [name for name, _ in side]
        if sorted(names) != others or any(level not in (0, 1) for _, level in side):
            raise MeasureError(f"{cell} {pin}: side state {side!r} does not set each of {', '.join(others) or 'no input'} to 0 or 1")
        for when in (leakage.when_after(pin, level, side, inputs) for level in (1, 0)):
            if when not in leak:
                raise MeasureError(f"{cell} {pin}: no leakage for state {when}")


def input_power(cell, pin, sides, outputs, conditions, run_dir, leak, inputs):
    """Energy (pJ) from the supplies per input rise and fall with every output held, less leakage, averaged over sides."""
    _check_arguments(cell, pin, sides, outputs, conditions, leak, inputs)

    # sweep each side state in a process and folder of its own
    vdd = conditions.corner.vdd
    rise = np.zeros((len(sides), len(conditions.slews)))
    fall = np.zeros_like(rise)
    for row, side in enumerate(sides):
        after = [leakage.when_after(pin, level, side, inputs) for level in (1, 0)]
        results = hold_sweep(cell, pin, side, outputs, conditions, Path(run_dir) / side_label(pin, side))
        for column, (record, (t1, t2, stop)) in enumerate(results):
            # subtract the leakage of the state that the edge leads to over the whole window
            for edge, table, span in ((1, rise, t2 - t1), (2, fall, stop - t2)):
                energy = -vdd * (record[f"epwr{edge}"] + record[f"epb{edge}"])
                table[row, column] = (energy - leak[after[edge - 1]] * span) * 1e12
    return rise.mean(axis=0), fall.mean(axis=0)
