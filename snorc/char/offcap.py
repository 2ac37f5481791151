# Capacitance of a three-state pin with its driver off

from pathlib import Path
from string import Template

import numpy as np

from snorc import ngspice
from snorc.char import leakage, measure
from snorc.char.measure import DECKS, MeasureError

# ramp, direction, pin level before and after, and the ramp that starts from its end level
RAMPS = ((1, "rise", 0, 1, 2), (2, "fall", 1, 0, 1))
FIELDS = tuple(f"{name}{ramp}" for ramp, *_ in RAMPS for name in ("q", "idc"))
KEY = "off"

# The driver is off when the DC current through the source with the pin held at a ramp's end level, flowing for the
# whole window, would carry under 1% of the ramp's charge. That also bounds the leakage in the charge integral.
SETTLED_SHARE = 0.01


def side_label(output, side):
    return "-".join([output] + [f"{name}{level}" for name, level in side.items()])


def edge_times(slew, stretch, conditions):
    """Ramp start and stop (s) of either transient, rounded as the deck prints them."""
    return measure.edge_times(slew, 0.0, stretch, conditions)


def point_block(slew, stretch, conditions):
    t1, stop = edge_times(slew, stretch, conditions)
    step, lines = measure.point_lines(KEY, conditions.ramp_factor * slew, stop, t1)
    vdd = conditions.corner.vdd
    for ramp, direction, before, after, _ in RAMPS:
        # start each ramp from the operating point of its pin level, whose current is read before the ramp
        lines += measure.edge_run(direction, before, after, vdd, step, stop) + [
            f"meas tran q{ramp} integ i(vout) from={t1:.9g} to={stop:.9g}",
            f"meas tran idc{ramp} find i(vout) at={t1 / 2:.9g}",
        ]

        # keep the readings in a variable, since the next reset starts a new plot
        values = " ".join(f"{name}{ramp}=$&{name}{ramp}" for name in ("q", "idc"))
        lines.append(f'set ramp{ramp} = "{values}"')
    ramps = " ".join(f"$ramp{ramp}" for ramp, *_ in RAMPS)
    lines.append(f'echo "REC {KEY} {ramps}"')
    return "\n".join(lines)


def off_deck(cell, output, levels, conditions, stretch):
    """Deck of both ramps of the output pin with every input held at its level."""
    others = [name for name in conditions.outputs if name != output]
    template = Template((DECKS / "offcap.sp").read_text())
    return template.substitute(
        cell=cell,
        output=output,
        when=leakage.state_when(levels),
        load=f"{conditions.loads[0]:.9g}" if others else "0",
        held=measure.source_lines(levels.items()),
        **measure.deck_settings(conditions),
        ports=" ".join(conditions.ports),
        loads=measure.load_lines(others),
        points=point_block(conditions.slews[0], stretch, conditions),
    )


def read_record(text, source):
    """The deck's one record, or None when a measure missed; a garbled or short record fails."""
    records = ngspice.parse_records(text, source=source)
    missed = ngspice.check_records(records, [KEY], FIELDS, source=source)
    return None if missed else records[KEY]


def driven(record, span):
    """(direction, current, charge) of the first ramp whose DC current at its end level breaks the rule, or None.

    The current at the end of the window cannot decide this. A stack node that the off driver leaves floating
    charges through a transistor in subthreshold, so its current falls as 1/t and current times window levels off
    near C n kT/q. On ebufn_8 at tt with A high, the fall's current at the end of the window times the window is
    1.7% of its charge at 4 windows and still 0.96% at 64, while the DC current at 0 V is 36 pA. With the driver
    enabled and A low, the DC current at 1.8 V is 1.0 mA.
    """
    for ramp, direction, _, _, settled in RAMPS:
        charge, current = record[f"q{ramp}"], record[f"idc{settled}"]
        if not abs(current) * span < SETTLED_SHARE * abs(charge):
            return direction, current, charge
    return None


def capacitances(record, span, vdd, source):
    """Rise and fall capacitance (F) of a full record, each charge into the pin over its swing."""
    found = driven(record, span)
    if found:
        direction, current, charge = found
        level = vdd if direction == "rise" else 0.0
        raise MeasureError(
            f"{source}, {direction}: the driver is not off, a DC current of {current:.4g} A flows through the source "
            f"with the pin held at {level:g} V, which over the {span * 1e9:.4g} ns window is "
            f"{abs(current) * span / abs(charge):.3g} times the ramp's charge of {abs(charge):.4g} C (limit {SETTLED_SHARE:g})"
        )
    figures = []
    for ramp, direction, before, after, _ in RAMPS:
        # ngspice's source current flows into its plus node, so the charge into the pin is -q
        capacitance = -record[f"q{ramp}"] / ((after - before) * vdd)
        if not capacitance > 0:
            raise MeasureError(f"{source}, {direction}: capacitance {capacitance:.4g} F is not positive")
        figures.append(capacitance)
    return tuple(figures)


def side_capacitance(cell, output, levels, conditions, run_dir):
    """Rise and fall capacitance (F) with one set of input levels; a miss runs again with a longer window."""
    source = f"{cell} {output} with {leakage.state_when(levels)}"
    slew = conditions.slews[0]
    vdd = conditions.corner.vdd
    for attempt, stretch in enumerate(measure.STRETCHES):
        deck = off_deck(cell, output, levels, conditions, stretch)
        text = ngspice.run(deck, Path(run_dir), measure.attempt_name(KEY, attempt))
        record = read_record(text, source)
        if record is not None:
            t1, stop = edge_times(slew, stretch, conditions)
            return capacitances(record, stop - t1, vdd, source)
    raise MeasureError(f"{source}: no full record with {measure.STRETCHES[-1]:g} times the window")


def check_arguments(cell, output, off_levels, sides, conditions):
    if output not in conditions.ports:
        raise MeasureError(f"{cell} {output}: not a port of the cell ({' '.join(conditions.ports)})")
    if not off_levels:
        raise MeasureError(f"{cell} {output}: no input level turns the driver off")
    if not sides:
        raise MeasureError(f"{cell} {output}: no side state to measure in")
    if len(conditions.slews) == 0:
        raise MeasureError(f"{cell} {output}: no slew for the ramp")
    if len(conditions.loads) == 0 and any(name != output for name in conditions.outputs):
        raise MeasureError(f"{cell} {output}: no load for the other outputs")

    # the off levels and each side together set every other input exactly once
    others = sorted(name for name in conditions.inputs if name != output)
    for side in sides:
        named = sorted(list(off_levels) + list(side))
        levels = list(off_levels.values()) + list(side.values())
        if named != others or any(level not in (0, 1) for level in levels):
            raise MeasureError(
                f"{cell} {output}: off levels {off_levels!r} and side {side!r} do not set each of "
                f"{', '.join(others) or 'no input'} exactly once to 0 or 1"
            )


def off_capacitance(cell, output, off_levels, sides, conditions, run_dir):
    """Capacitance (pF) of a three-state output with its driver off, for a rising and a falling ramp of the pin.

    off_levels holds the input levels that turn the driver off and each side the levels of the other inputs; the
    result is the mean over the sides, each run in a folder of its own.
    """
    check_arguments(cell, output, off_levels, sides, conditions)
    figures = []
    for side in sides:
        levels = {**off_levels, **side}
        folder = Path(run_dir) / side_label(output, levels)
        figures.append(side_capacitance(cell, output, levels, conditions, folder))
    rise, fall = np.mean(figures, axis=0) * 1e12
    return float(rise), float(fall)
