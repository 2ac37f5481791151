# Internal power of input pins

from pathlib import Path
from string import Template

import numpy as np

from snorc import ngspice
from snorc.char import function, leakage, measure
from snorc.char.measure import DECKS, MeasureError

# edge, direction, input level before and after
EDGES = ((1, "rise", 0, 1), (2, "fall", 1, 0))


def side_label(pin, side):
    levels = "".join(str(level) for _, level in side)
    return f"{pin}-hold-{levels}" if levels else f"{pin}-hold"


def side_text(side):
    return leakage.state_when(dict(side)) if side else "no side input"


def edge_fields(edge, count):
    names = [f"vstart{edge}_{index}" for index in range(count)] + [f"vend{edge}_{index}" for index in range(count)]
    return tuple(names) + (f"epwr{edge}", f"epb{edge}")


def record_fields(outputs):
    return tuple(name for edge, *_ in EDGES for name in edge_fields(edge, len(outputs)))


def edge_times(slew, stretch, conditions):
    """Input edge and stop (s) of either transient, rounded as the deck prints them."""
    return measure.edge_times(slew, conditions.loads[0], stretch, conditions)


def point_block(key, slew, stretch, outputs, conditions):
    t1, stop = edge_times(slew, stretch, conditions)
    step, lines = measure.point_lines(key, conditions.ramp_factor * slew, stop, t1)
    vdd = conditions.corner.vdd
    for edge, direction, before, after in EDGES:
        # start each edge from the operating point of its input level
        lines += measure.edge_run(direction, before, after, vdd, step, stop)
        for index, output in enumerate(outputs):
            lines.append(f"meas tran vstart{edge}_{index} find v({output}) at={t1:.9g}")
        for index, output in enumerate(outputs):
            lines.append(f"meas tran vend{edge}_{index} find v({output}) at={stop - 1e-12:.9g}")
        lines += [
            f"meas tran epwr{edge} integ i(vpwr) from={t1:.9g} to={stop:.9g}",
            f"meas tran epb{edge} integ i(vpb) from={t1:.9g} to={stop:.9g}",
        ]

        # keep the readings in a variable, since the next reset starts a new plot
        values = " ".join(f"{name}=$&{name}" for name in edge_fields(edge, len(outputs)))
        lines.append(f'set edge{edge} = "{values}"')
    edges = " ".join(f"$edge{edge}" for edge, *_ in EDGES)
    lines.append(f'echo "REC {key} {edges}"')
    return "\n".join(lines)


def hold_deck(cell, pin, side, outputs, conditions, points, stretch):
    """Deck for a list of (key, slew) points of one side state."""
    names = [name for name, _ in outputs]
    blocks = [point_block(key, slew, stretch, names, conditions) for key, slew in points]
    template = Template((DECKS / "hold.sp").read_text())
    return template.substitute(
        cell=cell,
        pin=pin,
        when=side_text(side),
        outputs=" ".join(names),
        load=f"{conditions.loads[0]:.9g}",
        side=measure.source_lines(side),
        **measure.deck_settings(conditions),
        ports=" ".join(conditions.ports),
        loads=measure.load_lines(names),
        points="\n\n".join(blocks),
    )


def held_levels(cell, pin, side, outputs, three_state=None):
    """Level (0 or 1) that each output's function gives in the side state, whichever level pin takes.

    A three-state output that floats at both levels of pin has no level (None) and is not held to a rail.
    """
    three_state = three_state or {}
    values = {name: bool(level) for name, level in side}
    levels = []
    for name, text in outputs:
        try:
            logic = function.Driven(text, three_state[name]) if name in three_state else function.Function(text)
            low, high = logic({**values, pin: False}), logic({**values, pin: True})
        except function.FunctionError as error:
            raise MeasureError(f"{cell} {pin}: output {name}: {error}") from None
        if low != high:
            raise MeasureError(f"{cell} {pin}: output {name} = {text} follows {pin} when {side_text(side)}")
        levels.append(None if low is None else int(low))
    return levels


def _off_rail(record, outputs, levels, vdd, reading):
    """First (output, direction, start, end) whose reading is away from the output's rail."""
    for edge, direction, *_ in EDGES:
        for index, (name, level) in enumerate(zip(outputs, levels)):
            if level is None:
                continue
            start, end = record[f"vstart{edge}_{index}"], record[f"vend{edge}_{index}"]
            value = start if reading == "start" else end
            if abs(value - level * vdd) > measure.SETTLED_SHARE * vdd:
                return name, direction, start, end
    return None


def check_start(record, outputs, levels, vdd, source):
    """Every output must start each edge on the rail that its function gives."""
    found = _off_rail(record, outputs, levels, vdd, "start")
    if found:
        name, direction, start, _ = found
        rail = levels[outputs.index(name)] * vdd
        raise MeasureError(f"{source}: output {name} does not hold, {start:.4g} V before the input's {direction} where its function gives {rail:g} V")


def settled(record, outputs, levels, vdd):
    return _off_rail(record, outputs, levels, vdd, "end") is None


def check_hold(record, outputs, levels, vdd, source):
    """Every output must start and end each edge on the rail that its function gives."""
    check_start(record, outputs, levels, vdd, source)
    found = _off_rail(record, outputs, levels, vdd, "end")
    if found:
        name, direction, start, end = found
        raise MeasureError(f"{source}: output {name} does not hold, {start:.4g} V before the input's {direction} and {end:.4g} V after it")


def hold_sweep(cell, pin, side, outputs, conditions, run_dir, three_state=None):
    """Record, edge span (s) and stretch of every slew for one side state.

    A missed measure or an output still recovering runs again with a longer window.
    """
    source = f"{cell} {pin} with {side_text(side)}"
    names = [name for name, _ in outputs]
    levels = held_levels(cell, pin, side, outputs, three_state)
    vdd = conditions.corner.vdd
    points = [(str(index), slew) for index, slew in enumerate(conditions.slews)]
    fields = record_fields(names)
    results = {}
    pending = points
    for attempt, stretch in enumerate(measure.STRETCHES):
        name = measure.attempt_name(side_label(pin, side), attempt)
        deck = hold_deck(cell, pin, side, outputs, conditions, pending, stretch)
        output = ngspice.run(deck, Path(run_dir), name)
        records = ngspice.parse_records(output, source=source)
        again = set(ngspice.check_records(records, [key for key, _ in pending], fields, source=source))

        # an output off its rail at the operating point fails at once, one still recovering gets the next window
        last = attempt == len(measure.STRETCHES) - 1
        for key, slew in pending:
            if key in again:
                continue
            record = records[key]
            check_start(record, names, levels, vdd, source)
            if not last and not settled(record, names, levels, vdd):
                again.add(key)
                continue
            check_hold(record, names, levels, vdd, source)
            t1, stop = edge_times(slew, stretch, conditions)
            results[key] = record, stop - t1, stretch
        pending = [point for point in pending if point[0] in again]
        if not pending:
            break
    if pending:
        raise MeasureError(f"{source}: no full record at points {', '.join(key for key, _ in pending)} with {measure.STRETCHES[-1]:g} times the window")
    return [results[key] for key, _ in points]


def _check_arguments(cell, pin, sides, outputs, conditions, leak, inputs, three_state=None):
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
        held_levels(cell, pin, side, outputs, three_state)
        for when in (leakage.when_after(pin, after, side, inputs) for *_, after in EDGES):
            if when not in leak:
                raise MeasureError(f"{cell} {pin}: no leakage for state {when}")


def input_power(cell, pin, sides, outputs, conditions, run_dir, leak, inputs, three_state=None):
    """Energy (pJ) from the supplies per input rise and fall with every output held, less leakage, averaged over sides.

    outputs holds (name, function) pairs and three_state the function under which each three-state output floats,
    as the cell plan does.
    """
    _check_arguments(cell, pin, sides, outputs, conditions, leak, inputs, three_state)

    # sweep each side state in a process and folder of its own
    vdd = conditions.corner.vdd
    rise = np.zeros((len(sides), len(conditions.slews)))
    fall = np.zeros_like(rise)
    for row, side in enumerate(sides):
        results = hold_sweep(cell, pin, side, outputs, conditions, Path(run_dir) / side_label(pin, side), three_state)
        for column, (record, span, _) in enumerate(results):
            # subtract the leakage of the state that the edge leads to over the edge's span
            for (edge, _, _, after), table in zip(EDGES, (rise, fall)):
                energy = -vdd * (record[f"epwr{edge}"] + record[f"epb{edge}"])
                table[row, column] = (energy - leak[leakage.when_after(pin, after, side, inputs)] * span) * 1e12
    return rise.mean(axis=0), fall.mean(axis=0)
