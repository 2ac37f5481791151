# Grid sweeps of one arc in ngspice

from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from snorc import kit, ngspice
from snorc.char.refine import point_key

DECKS = Path(__file__).resolve().parent.parent / "decks"
# the templates that only a cell with a three-state output runs
THREE_STATE_DECKS = ("enable.sp", "disable.sp", "offcap.sp")


def flop_deck(name):
    """A template that only a flop runs."""
    return name in ("clock.sp", "constraint.sp") or name.startswith("flop")


# the second opinion on constraints, which no characterisation runs
SECOND_OPINION_DECKS = ("constraint_check.sp",)

EDGE_FIELDS = ("tin", "tout", "tlo", "thi", "vend", "q", "epwr", "epb")
FIELDS = tuple(f"{name}{edge}" for edge in (1, 2) for name in EDGE_FIELDS)
# an edge must end within 0.2% of swing of its rail, so that its energy and its slew are whole
SETTLED_SHARE = 0.002
# A missed point runs again with twice and then four times its window. fa_2's SUM falls about 1 ns after A at
# ss_n40C_1v60 even at the least load, and settles only in 2.3 times the window of the smallest point.
STRETCHES = (1.0, 2.0, 4.0)
START_TIME = 50e-12
# a grid point runs one transient for each input edge
TRANSIENTS_PER_POINT = 2


def attempt_name(label, attempt):
    return label + ("", "-again", "-again4")[attempt]


class MeasureError(Exception):
    pass


@dataclass
class Conditions:
    """Everything about the library that a deck needs."""

    corner: kit.Corner
    netlist: Path
    ports: list
    slews: np.ndarray  # s, the library's input_net_transition index
    loads: np.ndarray  # F
    ramp_factor: float  # full ramp time over the index slew
    input_threshold: float  # share of vdd
    slew_low: float
    slew_high: float
    slew_derate: float
    model_set: str = "combined"
    inputs: tuple = ()  # every input of the cell; those outside a state's side are held at 0
    outputs: tuple = ()  # every output of the cell, each loaded by the point's load
    held: tuple = ()  # ((pin, level), ...) held outside every side, the enable pins of three-state outputs
    flop: object = None  # the flop.Flop of a sequential cell: its pins' roles, fixed load and corner times


def ramp_factor(library):
    """Full 0-100% ramp over the index slew; the kit's driver must be a straight ramp."""
    voltages = library.driver_voltages
    times = library.driver_times
    if voltages[0] != 0.0 or voltages[-1] != 1.0:
        raise MeasureError("driver waveform does not span 0 to 1")
    factors = times[:, -1] / library.driver_slews
    if np.ptp(factors) > 1e-4 * factors.mean():
        raise MeasureError("driver waveform is not proportional to the slew")
    straight = times[:, -1:] * voltages[None, :]
    if np.max(np.abs(times - straight)) > 1e-6 * times.max():
        raise MeasureError("driver waveform is not a straight ramp")
    return float(factors.mean())


def window(slew, load, factor):
    """Time allowed for one edge to settle (s)."""
    return 1.5 * factor * slew + 0.5e-9 + 6e4 * load


def edge_times(slew, load, stretch, conditions):
    """Input edge and stop (s) of a transient of one edge, rounded as a deck prints them."""
    edge = stretch * window(slew, load, conditions.ramp_factor)
    return tuple(float(f"{time:.9g}") for time in (START_TIME, START_TIME + edge))


def point_lines(key, slew, stop, t1):
    """Print step of a point's transients and the first lines of its block: its name, ramp and edge time."""
    step = max(0.5e-12, (stop - t1) / 1000)
    return step, [f"* point {key}", f"alterparam ramp={slew:.9g}", f"alterparam t1={t1:.9g}"]


def edge_run(direction, before, after, vdd, step, stop):
    """Lines of one edge's transient from the operating point of its level before (0 or 1) to after."""
    return [
        f"* {direction} from the operating point",
        f"alterparam vfrom={before * vdd:.9g}",
        f"alterparam vto={after * vdd:.9g}",
        "reset",
        f"tran {step:.4g} {stop:.9g}",
    ]


def supply_lines(vdd_name="vdd"):
    return "\n".join(
        [
            f"vpwr VPWR 0 {{{vdd_name}}}",
            f"vpb VPB 0 {{{vdd_name}}}",
            "vgnd VGND 0 0",
            "vnb VNB 0 0",
        ]
    )


def source_lines(levels):
    """A source for each input held at a level, 0 or 1."""
    return "\n".join(f"v{name.lower()} {name} 0 {'{vdd}' if level else '0'}" for name, level in levels)


def deck_settings(conditions):
    """Template fields that every deck of a cell at one corner shares."""
    corner = conditions.corner
    return {
        "corner": corner.name,
        "models": kit.model_header(corner.name, models=conditions.model_set),
        "netlist": Path(conditions.netlist).resolve(),
        "options": ngspice.OPTIONS,
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:g}",
        "supplies": supply_lines(),
    }


def _edge_measures(edge, pin, output, vdd, conditions, in_rises, out_rises, start, stop):
    direction_in = "rise" if in_rises else "fall"
    direction_out = "rise" if out_rises else "fall"
    low, high = conditions.slew_low * vdd, conditions.slew_high * vdd
    middle = conditions.input_threshold * vdd
    return [
        f"meas tran tin{edge} when v({pin})={middle:.6g} {direction_in}=1 td={start:.6g}",
        f"meas tran tout{edge} when v({output})={middle:.6g} {direction_out}=1 td={start:.6g}",
        f"meas tran tlo{edge} when v({output})={low:.6g} {direction_out}=1 td={start:.6g}",
        f"meas tran thi{edge} when v({output})={high:.6g} {direction_out}=1 td={start:.6g}",
        f"meas tran vend{edge} find v({output}) at={stop - 1e-12:.6g}",
        f"meas tran q{edge} integ i(vin) from={start:.6g} to={stop:.6g}",
        f"meas tran epwr{edge} integ i(vpwr) from={start:.6g} to={stop:.6g}",
        f"meas tran epb{edge} integ i(vpb) from={start:.6g} to={stop:.6g}",
    ]


def point_block(key, slew, load, stretch, state, conditions):
    factor = conditions.ramp_factor
    edge = stretch * window(slew, load, factor)
    t1 = START_TIME
    stop = t1 + edge
    step = max(0.5e-12, edge / 1000)
    vdd = conditions.corner.vdd
    out_rises = state.sense == "positive_unate"
    lines = [
        f"* point {key}",
        f"alterparam ramp={factor * slew:.6g}",
        f"alterparam load={load:.6g}",
        f"alterparam t1={t1:.6g}",
    ]

    # Run each edge as a transient of its own from the operating point of its input level. A floating stack node
    # keeps the charge that an earlier edge left, and mux2i_4's S to Y @!A0&A1 rise at tt took 106.9 ps as the
    # second edge of one transient where it takes 111.0 ps from the operating point.
    for edge_number, in_rises in ((1, True), (2, False)):
        start, finish = (0.0, vdd) if in_rises else (vdd, 0.0)
        lines += [
            f"alterparam vfrom={start:g}",
            f"alterparam vto={finish:g}",
            "reset",
            f"tran {step:.4g} {stop:.6g}",
        ]
        output_rises = out_rises == in_rises
        lines += _edge_measures(edge_number, state.pin, state.output, vdd, conditions, in_rises, output_rises, t1, stop)

        # keep the first edge's figures, because the second transient replaces the plot they live in
        names = [f"{name}{edge_number}" for name in EDGE_FIELDS]
        values = " ".join(f"{name}=$&{name}" for name in names)
        if edge_number == 1:
            lines.append(f'set first = "{values}"')
        else:
            lines.append(f'echo "REC {key} $first {values}"')
    lines.append(f'echo "WIN {key} t1={t1:.9g} stop={stop:.9g}"')
    return "\n".join(lines)


def state_levels(cell, state, conditions):
    """Level of every input but the state's pin: its side, the held enable pins, and 0 for the rest."""
    if state.output not in conditions.outputs:
        raise MeasureError(f"{cell} {state.label}: output {state.output} is not among the outputs to load ({', '.join(conditions.outputs) or 'none'})")
    levels = dict(state.side)
    levels.update({name: dict(conditions.held).get(name, 0) for name in conditions.inputs if name != state.pin and name not in levels})
    return levels


def grid(conditions):
    """(key, slew, load) of every point of the conditions' index (s, F)."""
    return [(point_key(slew * 1e9, load * 1e12), slew, load) for slew in conditions.slews for load in conditions.loads]


def arc_deck(cell, state, conditions, points, stretch):
    """Deck for a list of (key, slew, load) points of one arc state."""
    levels = state_levels(cell, state, conditions)
    blocks = [point_block(key, slew, load, stretch, state, conditions) for key, slew, load in points]
    template = Template((DECKS / "arc.sp").read_text())
    return template.substitute(
        cell=cell,
        pin=state.pin,
        output=state.output,
        when=state.when or "always",
        side=source_lines(levels.items()),
        **deck_settings(conditions),
        ports=" ".join(conditions.ports),
        loads=load_lines(conditions.outputs),
        points="\n\n".join(blocks),
    )


def load_lines(outputs):
    """The point's load on every output of the cell.

    An output that is not under test still loads the cell's internal nodes. fa_2's A to SUM @B&!CIN rise at tt (53 ps,
    34.65 fF) takes 708.2 ps with COUT open and 685.4 ps with COUT loaded as well, which is how signoff runs it.
    """
    return "\n".join(f"cload{index} {output} 0 {{load}}" for index, output in enumerate(outputs))


@dataclass
class PointResult:
    delay: tuple  # edge 1, edge 2 (s)
    transition: tuple  # edge 1, edge 2 (s), library units after derate
    charge: tuple  # into the pin during edge 1 and edge 2 (C)
    energy: tuple  # from the supplies during edge 1 and edge 2 (J)
    span: tuple  # edge windows (s), each edge a transient of its own


def _windows(output):
    windows = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "WIN":
            windows[parts[1]] = {name: float(value) for name, value in (item.split("=") for item in parts[2:])}
    return windows


def _settled(record, state, vdd):
    first = vdd if state.sense == "positive_unate" else 0.0
    return abs(record["vend1"] - first) <= SETTLED_SHARE * vdd and abs(record["vend2"] - (vdd - first)) <= SETTLED_SHARE * vdd


def reduce_record(record, window_record, state, conditions):
    vdd = conditions.corner.vdd
    derate = conditions.slew_derate
    delays, transitions, charges, energies = [], [], [], []
    for edge, rises in ((1, state.sense == "positive_unate"), (2, state.sense != "positive_unate")):
        delays.append(record[f"tout{edge}"] - record[f"tin{edge}"])
        span = record[f"thi{edge}"] - record[f"tlo{edge}"]
        if not rises:
            span = -span
        if span <= 0:
            raise MeasureError(f"{state.label}: output {edge} slew is not positive ({span:.3g} s)")
        transitions.append(span / derate)
        charges.append(record[f"q{edge}"])
        energies.append(-vdd * (record[f"epwr{edge}"] + record[f"epb{edge}"]))
    span = window_record["stop"] - window_record["t1"]
    spans = (span, span)
    # pin charge: ngspice's source current is positive into its plus node, so charge into the pin is -q
    return PointResult(tuple(delays), tuple(transitions), (-charges[0], -charges[1]), tuple(energies), spans)


def sweep(cell, state, conditions, run_dir, points=None, tag=""):
    """Points of one arc state, by default the grid, each with exactly one record; a miss runs again with a longer
    window. Each point is a (key, slew, load) in s and F; tag names the decks of a later round apart."""
    if points is None:
        points = grid(conditions)
    keys = [key for key, _, _ in points]
    results = {}
    pending = points
    for attempt, stretch in enumerate(STRETCHES):
        name = attempt_name(state.label + tag, attempt)
        output = ngspice.run(arc_deck(cell, state, conditions, pending, stretch), Path(run_dir), name)
        records = ngspice.parse_records(output, source=f"{cell} {state.label}")
        missed = set(ngspice.check_records(records, [key for key, _, _ in pending], FIELDS, source=f"{cell} {state.label}"))
        windows = _windows(output)
        for key, _, _ in pending:
            if key not in missed and not _settled(records[key], state, conditions.corner.vdd):
                missed.add(key)
            if key not in missed:
                if key not in windows:
                    raise MeasureError(f"{cell} {state.label}: point {key} has a record but no window line")
                results[key] = reduce_record(records[key], windows[key], state, conditions)
        pending = [point for point in pending if point[0] in missed]
        if not pending:
            break
    if pending:
        raise MeasureError(
            f"{cell} {state.label}: no clean crossing at points {', '.join(key for key, _, _ in pending)} with {STRETCHES[-1]:g} times the window"
        )
    return {key: results[key] for key in keys}
