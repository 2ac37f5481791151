# Flip-flops: CLK to Q, setup, hold and minimum pulse width

from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from snorc import ngspice
from snorc.char import function
from snorc.char.measure import DECKS, STRETCHES, MeasureError, PointResult, attempt_name, deck_settings, load_lines, source_lines

# Each corner's settle time and search window (s). The settle time spaces the edges of the pulse that stores the
# flop's first state, and Q's level is judged that long after the measured clock edge, so it must exceed 1.1 times
# CLK to Q at the fixed load. The window bounds a setup or hold time, and the data settles its high end before
# the clock where it must have settled long before. It is at least -3 to +4 ns at ss_n40C_1v60, where the kit's
# setup and hold span -2.62 to +3.17 ns, and at the other corners at least twice the kit's span on either side.
TIMES = {
    "tt_025C_1v80": (1.0e-9, -1.5e-9, 1.5e-9),
    "ss_n40C_1v60": (3.5e-9, -3e-9, 4e-9),
    "ss_100C_1v60": (3.0e-9, -3.5e-9, 4.5e-9),
    "ff_n40C_1v95": (0.8e-9, -1.2e-9, 1.5e-9),
    "ff_100C_1v95": (0.8e-9, -1.2e-9, 1.5e-9),
}
START_TIME = 50e-12
FIRST_STEP = 20e-12
RESOLUTION = 0.5e-12
# a search of one entry that takes more probes than this fails it
PROBE_LIMIT = 48
# Q is judged captured past this share of the swing towards the captured level
LEVEL_SHARE = 0.9
# a CLK to Q transient prints this many steps from its start, the storing pulse included
STEPS = 2000
# when arcs are written where the states of an arc differ by more than this share of the bound at some entry
WHEN_SHARE = 0.5
CLOCK_FIELDS = ("tout", "tlo", "thi", "qinit", "vend", "epwr", "epb")
CONSTRAINT_KINDS = ("setup_rising", "hold_rising")
PULSE = "min_pulse_width"


class FlopError(Exception):
    pass


@dataclass
class Flop:
    """What the kit's Liberty says of a flop beside its pins: the ff group, the pins' roles and the constraint grids."""

    clock: str
    output: str
    state: tuple  # ("IQ", "IQ_N")
    next_state: str
    pin_types: dict  # data pin -> nextstate_type
    test_cell: list  # [(pin, direction, signal_type or "", function or "")] of the test_cell group
    test_next_state: str
    related: np.ndarray  # ns, related_pin_transition
    constrained: np.ndarray  # ns, constrained_pin_transition
    pulse_slews: np.ndarray  # ns, the clock's transition for min_pulse_width
    degrade: float  # violation_delay_degrade_pct / 100
    load: float  # pF, the fixed load on the output while a constraint is found
    times: tuple = None  # settle, window low, window high (s)

    @property
    def data_pins(self):
        return list(self.pin_types)


@dataclass(frozen=True)
class ClockState(function.ArcState):
    """CLK to Q with the data pins at a side state, one data pin moving so that Q rises and falls."""

    data: str = ""  # the pin that moves to the captured level
    first_rises: bool = True  # edge 1 gives Q's rise, edge 2 its fall

    @property
    def label(self):
        levels = "".join(str(value) for _, value in self.side)
        return f"{self.pin}-{self.output}-{self.data}{levels}"


@dataclass(frozen=True)
class ConstraintCase:
    """One table of one side state: setup or hold of a data pin's edge, or a clock pulse."""

    pin: str  # the constrained pin (the clock for a pulse)
    kind: str  # setup_rising, hold_rising or min_pulse_width
    edge: str  # rise or fall: the pin's edge, or for a pulse its high (rise) or low (fall) pulse
    side: tuple  # ((pin, level), ...) of every data pin held, and the moving data pin for a pulse
    init: int  # Q's level before the measured clock edge
    moved: tuple = ()  # (pin, before, after): the data pin's levels around its edge

    @property
    def table(self):
        return f"{self.edge}_constraint"

    @property
    def when(self):
        return function.when_text(self.side)

    @property
    def label(self):
        levels = "".join(str(value) for _, value in self.side)
        return f"{self.pin}-{self.kind}-{self.edge}-{levels}"


def read_flop(kit_cell, cell, load):
    """The flop's ff group, pin roles, test_cell and constraint grids from the kit's Liberty."""
    groups = kit_cell.get_groups("ff")
    if len(groups) != 1 or kit_cell.get_groups("latch") or kit_cell.get_groups("statetable"):
        raise FlopError(f"cell {cell}: snorc characterises a cell with one ff group and no latch or statetable")
    ff = groups[0]
    state = tuple(_unquote(name) for name in ff.args)
    clock_text = _unquote(ff["clocked_on"])
    if not clock_text.isidentifier():
        raise FlopError(f"cell {cell}: clocked_on {clock_text!r} is not a single pin; snorc times a rising clock pin")
    next_state = _unquote(ff["next_state"])
    pins = {_unquote(pin.args[0]): pin for pin in kit_cell.get_groups("pin")}
    outputs = [name for name, pin in pins.items() if _unquote(pin["direction"]) == "output"]
    if len(outputs) != 1 or _unquote(pins[outputs[0]]["function"]) != state[0]:
        raise FlopError(f"cell {cell}: snorc characterises a flop with one output whose function is {state[0]}")
    pin_types = {}
    for name, pin in pins.items():
        if pin.get("nextstate_type") is not None:
            pin_types[name] = _unquote(pin["nextstate_type"])
    unknown = sorted(set(function.Function(next_state).pins) - set(pin_types))
    if unknown:
        raise FlopError(f"cell {cell}: next_state names {', '.join(unknown)}, which has no nextstate_type")

    # grids and the criterion of the kit's constraint tables
    related, constrained, pulse, degrades = set(), set(), set(), set()
    for name, pin in pins.items():
        for timing in pin.get_groups("timing"):
            kind = _unquote(timing.get("timing_type", ""))
            if kind not in CONSTRAINT_KINDS + (PULSE,):
                continue
            degrades.add(float(timing["violation_delay_degrade_pct"]))
            for table_name in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(table_name):
                    first = tuple(np.asarray(table.get_array("index_1")).ravel())
                    if kind == PULSE:
                        pulse.add(first)
                    else:
                        related.add(first)
                        constrained.add(tuple(np.asarray(table.get_array("index_2")).ravel()))
    if len(related) != 1 or len(constrained) != 1 or len(pulse) != 1 or len(degrades) != 1:
        raise FlopError(f"cell {cell}: the kit's constraint tables use more than one grid or criterion, snorc expects one of each")

    # the test_cell: its flop and the pins' signal types
    tests = kit_cell.get_groups("test_cell")
    if len(tests) != 1:
        raise FlopError(f"cell {cell}: no test_cell group")
    test_ff = tests[0].get_groups("ff")
    if len(test_ff) != 1:
        raise FlopError(f"cell {cell}: the test_cell has no single ff group")
    test_pins = []
    for pin in tests[0].get_groups("pin"):
        test_pins.append((
            _unquote(pin.args[0]), _unquote(pin["direction"]), _unquote(pin.get("signal_type", "")), _unquote(pin.get("function", "")),
        ))
    return Flop(
        clock=clock_text, output=outputs[0], state=state, next_state=next_state, pin_types=pin_types, test_cell=test_pins,
        test_next_state=_unquote(test_ff[0]["next_state"]), related=np.array(related.pop()), constrained=np.array(constrained.pop()),
        pulse_slews=np.array(pulse.pop()), degrade=degrades.pop() / 100, load=load,
    )


def _unquote(value):
    return str(value).strip().strip('"')


def clock_states(flop):
    """A state for each side of each data pin that passes to Q (not the scan enable), in the pins' order."""
    logic = function.Function(flop.next_state)
    pins = flop.data_pins
    states = []
    for pin in pins:
        if flop.pin_types[pin] == "scan_enable":
            continue
        for state in function.sensitising_states(logic, pin, flop.output, pins):
            if state.sense != "positive_unate":
                raise FlopError(f"next_state {flop.next_state!r}: {pin} passes to {flop.output} inverted, snorc takes a non-inverting flop")
            states.append(ClockState(flop.clock, flop.output, state.side, "non_unate", pin))
    if not states:
        raise FlopError(f"next_state {flop.next_state!r}: no data pin passes to {flop.output}")
    return states


def constraint_cases(flop):
    """Setup and hold of each data pin's rise and fall in every side state that lets it decide Q, and a clock pulse of
    each width sense storing either level."""
    logic = function.Function(flop.next_state)
    pins = flop.data_pins
    cases = []
    for pin in pins:
        states = function.sensitising_states(logic, pin, flop.output, pins)
        for kind in CONSTRAINT_KINDS:
            for edge, before, after in (("rise", 0, 1), ("fall", 1, 0)):
                for state in states:
                    side = tuple((name, level) for name, level in _full_side(state.side, pins, pin))
                    levels = {**dict(side), pin: before}
                    first = int(logic({name: bool(level) for name, level in levels.items()}))
                    # setup: Q starts at the level before the pin's edge and captures the one after it;
                    # hold: Q starts at the level after it and must capture the one before
                    init = first if kind == "setup_rising" else 1 - first
                    cases.append(ConstraintCase(pin, kind, edge, side, init, (pin, before, after)))
    data = next(pin for pin in pins if flop.pin_types[pin] == "data")
    quiet = function.sensitising_states(logic, data, flop.output, pins)[0]
    side = tuple(_full_side(quiet.side, pins, data))
    for edge in ("rise", "fall"):
        for captured in (1, 0):
            cases.append(ConstraintCase(flop.clock, PULSE, edge, side + ((data, captured),), 1 - captured, (data, 1 - captured, captured)))
    return cases


def _full_side(side, pins, pin):
    """Every data pin but pin at its side level, 0 where the function ignores it."""
    levels = dict(side)
    return [(name, levels.get(name, 0)) for name in pins if name != pin]


# CLK to Q

def clock_timeline(settle, fast, load=0.0):
    """Edges of a CLK to Q transient (s): the storing pulse t0 to t1, the fall at t2 and the measured rise at tc.

    Q settles after the storing edge at t1 as it does after the measured one, in a window that grows with its load.
    """
    t0 = START_TIME
    t1 = t0 + settle
    t2 = t1 + max(settle, clock_window(fast, load, settle))
    tc = t2 + fast + settle
    return t0, t1, t2, tc


def clock_window(slew_ramp, load, settle):
    """Time allowed after the measured clock edge begins (s)."""
    return 1.5 * slew_ramp + settle + 6e4 * load


def _rounded(value):
    return float(f"{value:.9g}")


def clock_block(key, slew, load, stretch, state, conditions, flop):
    """Two transients of one point: Q rises, then Q falls, each stored first and captured on the measured edge."""
    settle = flop.times[0]
    ramp = conditions.ramp_factor * slew
    fast = conditions.ramp_factor * conditions.slews[0]
    t0, t1, t2, tc = (_rounded(time) for time in clock_timeline(settle, fast, load))
    stop = _rounded(tc + stretch * clock_window(ramp, load, settle))
    step = max(0.5e-12, stop / STEPS)
    vdd = conditions.corner.vdd
    middle = conditions.input_threshold * vdd
    low, high_level = conditions.slew_low * vdd, conditions.slew_high * vdd
    lines = [f"* point {key}", f"alterparam ramp={ramp:.9g}", f"alterparam load={load:.9g}", f"alterparam t2={t2:.9g}",
             f"alterparam tc={tc:.9g}"]
    for edge, rises in ((1, True), (2, False)):
        direction = "rise" if rises else "fall"
        init, captured = (0.0, vdd) if rises else (vdd, 0.0)
        lines += [
            f"* Q {direction}s",
            f"alterparam init={init:g}",
            f"alterparam next={captured:g}",
            "reset",
            f"tran {step:.4g} {stop:.9g}",
            f"meas tran tout{edge} when v({state.output})={middle:.6g} {direction}=last",
            f"meas tran tlo{edge} when v({state.output})={low:.6g} {direction}=last",
            f"meas tran thi{edge} when v({state.output})={high_level:.6g} {direction}=last",
            f"meas tran qinit{edge} find v({state.output}) at={tc:.9g}",
            f"meas tran vend{edge} find v({state.output}) at={stop - 1e-12:.9g}",
            f"meas tran epwr{edge} integ i(vpwr) from={tc:.9g} to={stop:.9g}",
            f"meas tran epb{edge} integ i(vpb) from={tc:.9g} to={stop:.9g}",
        ]
        values = " ".join(f"{name}{edge}=$&{name}{edge}" for name in CLOCK_FIELDS)
        if edge == 1:
            lines.append(f'set first = "{values}"')
        else:
            lines.append(f'echo "REC {key} $first {values}"')
    lines.append(f'echo "WIN {key} tc={tc:.9g} ramp={ramp:.9g} stop={stop:.9g}"')
    return "\n".join(lines)


def clock_deck(cell, state, conditions, flop, points, stretch):
    fast = conditions.ramp_factor * conditions.slews[0]
    t0, t1, t2, _ = clock_timeline(flop.times[0], fast)
    template = Template((DECKS / "clock.sp").read_text())
    return template.substitute(
        cell=cell,
        clock=state.pin,
        output=state.output,
        data=state.data,
        when=state.when or "always",
        side=source_lines(state.side),
        **deck_settings(conditions),
        fast=f"{fast:.9g}",
        t0=f"{t0:.9g}",
        t1=f"{t1:.9g}",
        t2=f"{t2:.9g}",
        ports=" ".join(conditions.ports),
        loads=load_lines(conditions.outputs),
        points="\n\n".join(clock_block(key, slew, load, stretch, state, conditions, flop) for key, slew, load in points),
    )


def clock_record(record, window, key, conditions, source):
    """PointResult of one point: delays from the clock's 50% to Q's, Q's transitions, and the supplies' energy."""
    vdd = conditions.corner.vdd
    delays, transitions, energies = [], [], []
    tc, ramp, stop = window["tc"], window["ramp"], window["stop"]
    middle = tc + conditions.input_threshold * ramp
    for edge, rises in ((1, True), (2, False)):
        init = 0.0 if rises else vdd
        if abs(record[f"qinit{edge}"] - init) > (1 - LEVEL_SHARE) * vdd:
            raise FlopError(f"{source}: point {key}: Q is at {record[f'qinit{edge}']:.4g} V before the measured edge, where the storing pulse set {init:g} V")
        delay = record[f"tout{edge}"] - middle
        if delay <= 0:
            raise FlopError(f"{source}: point {key}: Q's last {'rise' if rises else 'fall'} comes {-delay * 1e12:.4g} ps before the clock edge")
        span = (record[f"thi{edge}"] - record[f"tlo{edge}"]) * (1 if rises else -1)
        if span <= 0:
            raise FlopError(f"{source}: point {key}: Q's slew is not positive ({span:.3g} s)")
        delays.append(delay)
        transitions.append(span / conditions.slew_derate)
        energies.append(-vdd * (record[f"epwr{edge}"] + record[f"epb{edge}"]))
    return PointResult(tuple(delays), tuple(transitions), (0.0, 0.0), tuple(energies), (stop - tc, stop - tc))


def _settled(record, vdd, share=0.002):
    return abs(record["vend1"] - vdd) <= share * vdd and abs(record["vend2"]) <= share * vdd


def _windows(output):
    windows = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0] == "WIN":
            windows[parts[1]] = {name: float(value) for name, value in (item.split("=") for item in parts[2:])}
    return windows


def clock_sweep(cell, state, conditions, run_dir, points, tag="", flop=None):
    """Points of one clock state, each with exactly one record; a miss runs again with a longer window."""
    flop = flop or conditions.flop
    keys = [key for key, _, _ in points]
    fields = tuple(f"{name}{edge}" for edge in (1, 2) for name in CLOCK_FIELDS)
    source = f"{cell} {state.label}"
    results, pending = {}, list(points)
    for attempt, stretch in enumerate(STRETCHES):
        output = ngspice.run(clock_deck(cell, state, conditions, flop, pending, stretch), Path(run_dir), attempt_name(state.label + tag, attempt))
        records = ngspice.parse_records(output, source=source)
        missed = set(ngspice.check_records(records, [key for key, _, _ in pending], fields, source=source))
        windows = _windows(output)
        for key, _, _ in pending:
            if key not in missed and not _settled(records[key], conditions.corner.vdd):
                missed.add(key)
            if key not in missed:
                if key not in windows:
                    raise MeasureError(f"{source}: point {key} has a record but no window line")
                results[key] = clock_record(records[key], windows[key], key, conditions, source)
        pending = [point for point in pending if point[0] in missed]
        if not pending:
            break
    if pending:
        raise MeasureError(f"{source}: no clean crossing at points {', '.join(key for key, _, _ in pending)} with {STRETCHES[-1]:g} times the window")
    return {key: results[key] for key in keys}


# Setup, hold and pulse width by search

@dataclass
class Entry:
    """One entry of a constraint table: its key, slews and the timeline of its probes (s)."""

    key: str
    related: float  # the clock's slew
    constrained: float  # the constrained pin's slew; the clock's again for a pulse
    rc: float  # full ramps
    rd: float
    tc: float  # the measured clock edge's 50% time; a low pulse's falling edge
    settle: float  # Q's level is judged this long after the measured edge
    stop: float
    step: float
    low: float  # the search window of the value
    high: float
    reference: float  # the value at which the data settled long before (or changes after the stop)


def entry(case, key, related, constrained, ramp_factor, times, fast):
    """The timeline of one entry (s): related and constrained are the slews of the clock and the pin."""
    settle, low, high = times
    rc, rd = ramp_factor * related, ramp_factor * constrained
    ready = START_TIME + 2 * settle + fast
    if case.kind == "setup_rising":
        # the data edge, v before the clock's 50%, begins after the storing pulse for every v of the window
        tc = ready + high + rd / 2
        stop = tc + settle
        reference = high
    elif case.kind == "hold_rising":
        # the data settles the window's high end before the clock at least, and changes back v after it
        tc = ready + max(high, rd / 2 - low) + rc / 2
        stop = tc + settle
        reference = settle + rd
    elif case.edge == "rise":
        # a high pulse: the clock rises at tc and falls v later; no pulse is narrower than its own ramp
        low, high = rc, rc + high
        tc = ready + times[2] + rc / 2
        stop = tc + max(settle, high + rc)
        reference = high
    else:
        # a low pulse: the clock falls at tc, having stayed high since the storing pulse, and rises v later
        low, high = rc, rc + high
        tc = ready + times[2] + rc / 2
        stop = tc + high + settle
        reference = high
    rounded = [_rounded(value) for value in (rc, rd, tc, settle, stop)]
    return Entry(key, related, constrained, *rounded, max(1e-12, stop / 500), _rounded(low), _rounded(high), _rounded(reference))


def stimulus_lines(case, clock):
    """The clock's and the moving data pin's sources of one case, in the deck's parameters."""
    storing = "0 {vdd} {t0} {vdd} {t0+fast} 0 {t1} 0 {t1+fast} {vdd}"
    pin, before, after = case.moved
    level = {0: "0", 1: "{vdd}"}
    if case.kind == "setup_rising":
        return [
            f"vclk {clock} 0 pwl({storing} {{t2}} {{vdd}} {{t2+fast}} 0 {{tc-rc/2}} 0 {{tc+rc/2}} {{vdd}})",
            f"vdat {pin} 0 pwl(0 {level[before]} {{tc-v-rd/2}} {level[before]} {{tc-v+rd/2}} {level[after]})",
        ]
    if case.kind == "hold_rising":
        return [
            f"vclk {clock} 0 pwl({storing} {{t2}} {{vdd}} {{t2+fast}} 0 {{tc-rc/2}} 0 {{tc+rc/2}} {{vdd}})",
            f"vdat {pin} 0 pwl(0 {level[after]} {{t2}} {level[after]} {{t2+fast}} {level[before]} "
            f"{{tc+v-rd/2}} {level[before]} {{tc+v+rd/2}} {level[after]})",
        ]
    if case.edge == "rise":
        return [
            f"vclk {clock} 0 pwl({storing} {{t2}} {{vdd}} {{t2+fast}} 0 {{tc-rc/2}} 0 {{tc+rc/2}} {{vdd}} {{tc+v-rc/2}} {{vdd}} {{tc+v+rc/2}} 0)",
            f"vdat {pin} 0 pwl(0 {level[before]} {{t2}} {level[before]} {{t2+fast}} {level[after]})",
        ]
    return [
        f"vclk {clock} 0 pwl({storing} {{tc-rc/2}} {{vdd}} {{tc+rc/2}} 0 {{tc+v-rc/2}} 0 {{tc+v+rc/2}} {{vdd}})",
        f"vdat {pin} 0 pwl(0 {level[before]} {{t2}} {level[before]} {{t2+fast}} {level[after]})",
    ]


def captured_level(case):
    return 1 - case.init


def judge_lines(case, item, output, vdd, middle_share):
    """Control lines that judge one probe: Q's last crossing towards the captured level, its level a settle time
    after the measured edge, the delay from the clock's 50%, and pass."""
    captured = captured_level(case)
    direction = "rise" if captured else "fall"
    level = f"qlevel ge {LEVEL_SHARE * vdd:.6g}" if captured else f"qlevel le {(1 - LEVEL_SHARE) * vdd:.6g}"
    # a measure that misses leaves delay at -1, which fails
    middle = f"{middle_share * vdd:.6g}"
    lines = ["let delay = -1", "let qlevel = -1"]
    if case.kind == PULSE and case.edge == "fall":
        # the measured edge is the low pulse's rise, v after tc
        lines += [
            f"let tmeas = {item.tc:.9g} + $x",
            'set tmeas = "$&tmeas"',
            f"let tlevel = {item.tc + item.settle - 1e-12:.9g} + $x",
            'set tlevel = "$&tlevel"',
            f"meas tran delay trig at=$tmeas targ v({output}) val={middle} {direction}=last",
            f"meas tran qlevel find v({output}) at=$tlevel",
        ]
    else:
        lines += [
            f"meas tran delay trig at={item.tc:.9g} targ v({output}) val={middle} {direction}=last",
            f"meas tran qlevel find v({output}) at={item.tc + item.settle - 1e-12:.9g}",
        ]
    lines.append(f"let pass = ({level}) and (delay gt 0) and (delay le $limit)")
    return lines


def probe_run(item):
    """Lines of one probe's transient at the value $x."""
    return ["alterparam v = $x", "reset", f"tran {item.step:.4g} {item.stop:.9g}"]


def search_lines(item, judge, degrade, floor=False, run=None):
    """One entry's search in ngspice's control language.

    A reference probe with the data settled long before gives the delay, and a probe passes where Q ends at the
    captured level with a delay at most degrade above the reference's. The search starts at $last (the neighbouring
    entry's value), steps outward doubling from 20 ps until two probes disagree, inside the window, and then bisects
    to 0.5 ps. Every probe prints a record keyed by entry and step. The entry ends in RES with the passing end, or in
    MISS naming the two probes where the window's end agrees with the probe before it. With floor, a window whose
    low end passes gives that end (a pulse no narrower than its ramp).
    """
    key = item.key
    run = probe_run(item) if run is None else run
    miss = f'echo "MISS {key} v1=$lastx pass1=$lastpass v2=$x pass2=$now window={item.low:.9g},{item.high:.9g}"'
    lines = [
        f"* entry {key}: clock {item.related * 1e9:.6g} ns, constrained pin {item.constrained * 1e9:.6g} ns",
        f"alterparam rc={item.rc:.9g}",
        f"alterparam rd={item.rd:.9g}",
        f"alterparam tc={item.tc:.9g}",
        f'set x = "{item.reference:.9g}"',
        "set limit = 1",
        *run,
        *judge,
        f'echo "REF {key} v=$x delay=$&delay qlevel=$&qlevel"',
        f"let limit = delay * {1 + degrade:.9g}",
        'set limit = "$&limit"',
        "let start = $last",
        f"if start lt {item.low:.9g}",
        f"  let start = {item.low:.9g}",
        "end",
        f"if start gt {item.high:.9g}",
        f"  let start = {item.high:.9g}",
        "end",
        'set x = "$&start"',
        f'set step = "{FIRST_STEP:.9g}"',
        'set lastx = "$x"',
        "set lastpass = -1",
        "set phase = 0",
        "set n = 0",
        "set done = 0",
        "while $done eq 0",
        *("  " + line for line in run + judge),
        f'  echo "REC {key}_$n v=$x delay=$&delay qlevel=$&qlevel pass=$&pass"',
        '  set now = "$&pass"',
        # phase 0: the first probe; 1: stepping outward; 2: bisecting
        "  if $phase eq 1",
        "    if $now ne $lastpass",
        "      set phase = 2",
        "      if $now eq 1",
        '        set hi = "$x"',
        '        set lo = "$lastx"',
        "      else",
        '        set hi = "$lastx"',
        '        set lo = "$x"',
        "      end",
        "    end",
        "  else",
        "    if $phase eq 2",
        "      if $now eq 1",
        '        set hi = "$x"',
        "      else",
        '        set lo = "$x"',
        "      end",
        "    end",
        "  end",
        "  if $phase lt 2",
        "    if $phase eq 1",
        "      let wide = $step * 2",
        '      set step = "$&wide"',
        "    end",
        "    if $now eq 1",
        "      let next = $x - $step",
        "    else",
        "      let next = $x + $step",
        "    end",
        f"    if next lt {item.low:.9g}",
        f"      let next = {item.low:.9g}",
        "    end",
        f"    if next gt {item.high:.9g}",
        f"      let next = {item.high:.9g}",
        "    end",
        # $x holds six digits, so a step that stays within 0.1 ps of it has reached the window's end
        "    let same = abs(next - $x)",
        "    if same le 1e-13",
    ]
    if floor:
        lines += [
            "      if $now eq 1",
            f'        echo "RES {key} value=$x floor=1"',
            '        set last = "$x"',
            "      else",
            "  " + miss,
            "      end",
        ]
    else:
        lines += ["    " + miss]
    lines += [
        "      set done = 1",
        "    else",
        "      set phase = 1",
        '      set lastx = "$x"',
        '      set lastpass = "$now"',
        '      set x = "$&next"',
        "    end",
        "  else",
        "    let width = $hi - $lo",
        f"    if width le {RESOLUTION * 1.001:.6g}",
        f'      echo "RES {key} value=$hi lo=$lo"',
        '      set last = "$hi"',
        "      set done = 1",
        "    else",
        "      let middle = ($hi + $lo) / 2",
        '      set x = "$&middle"',
        "    end",
        "  end",
        "  let count = $n + 1",
        '  set n = "$&count"',
        f"  if $n ge {PROBE_LIMIT}",
        "    if $done eq 0",
        f'      echo "MISS {key} probes=$n limit={PROBE_LIMIT}"',
        "      set done = 1",
        "    end",
        "  end",
        "end",
    ]
    return lines


def constraint_deck(cell, case, conditions, flop, items, judge=None):
    """Deck of one table's entries in one control loop, each entry starting from the value before it."""
    vdd = conditions.corner.vdd
    settle = flop.times[0]
    fast = conditions.ramp_factor * conditions.slews[0]
    judge = judge or (lambda item: judge_lines(case, item, flop.output, vdd, conditions.input_threshold))
    # the first entry starts at 0, which the deck moves to the window's nearest end where it lies outside
    blocks = ['set last = "0"']
    for item in items:
        blocks.append("\n".join(search_lines(item, judge(item), flop.degrade, floor=case.kind == PULSE)))
    template = Template((DECKS / "constraint.sp").read_text())
    return template.substitute(
        cell=cell,
        label=case.label,
        table=case.table,
        when=case.when or "always",
        side=source_lines(side_of(case)),
        **deck_settings(conditions),
        fast=f"{fast:.9g}",
        t0=f"{START_TIME:.9g}",
        t1=f"{START_TIME + settle:.9g}",
        t2=f"{START_TIME + 2 * settle:.9g}",
        stimulus="\n".join(stimulus_lines(case, flop.clock)),
        ports=" ".join(conditions.ports),
        output=flop.output,
        load=f"{flop.load * 1e-12:.9g}",
        entries="\n\n".join(blocks),
    )


def side_of(case):
    """The data pins held at a level through the case: all but the one that moves."""
    return tuple((name, level) for name, level in case.side if name != case.moved[0])


@dataclass
class ConstraintResult:
    value: float  # s
    reference: float  # the delay with the data settled long before (s)
    probes: int
    floor: bool = False  # a pulse whose window's low end passed, written as its ramp

    def as_record(self):
        return {"value": self.value, "reference": self.reference, "probes": self.probes, "floor": self.floor}


def _fields(parts, source, line):
    fields = {}
    for item in parts:
        name, equals, value = item.partition("=")
        if not equals:
            raise FlopError(f"{source}: garbled line {line!r}")
        if name in fields:
            raise FlopError(f"{source}: line {line!r} repeats {name}")
        fields[name] = value
    return fields


def _number(text, source, what):
    try:
        value = float(text)
    except ValueError:
        raise FlopError(f"{source}: {what} is {text!r}, not a number") from None
    if not np.isfinite(value):
        raise FlopError(f"{source}: {what} is {text!r}, not a finite number")
    return value


def read_search(output, source):
    """Every entry's reference, probes and end from a search deck's output, as {key: {"ref", "probes", "end"}}."""
    entries = {}
    for line in output.splitlines():
        parts = line.split()
        if not parts or parts[0] not in ("REF", "REC", "RES", "MISS"):
            continue
        if len(parts) < 2:
            raise FlopError(f"{source}: garbled line {line!r}")
        kind, name = parts[0], parts[1]
        fields = _fields(parts[2:], source, line)
        if kind == "REC":
            key, _, step = name.rpartition("_")
            if not key or not step.isdigit():
                raise FlopError(f"{source}: probe record {name!r} is not keyed by entry and step")
            probes = entries.setdefault(key, {}).setdefault("probes", {})
            if int(step) in probes:
                raise FlopError(f"{source}: two records of entry {key} step {step}")
            probes[int(step)] = fields
        else:
            entry_record = entries.setdefault(name, {})
            slot = "ref" if kind == "REF" else "end"
            if slot in entry_record:
                raise FlopError(f"{source}: entry {name} has two {'reference' if kind == 'REF' else 'end'} lines")
            entry_record[slot] = (kind, fields) if slot == "end" else fields
    return entries


def probe_passes(delay, level, reference, captured, vdd, degrade):
    """The kit's criterion: Q ends past 90% of the swing towards the captured level, and its delay from the clock's
    50% is positive and at most degrade above the reference's."""
    at_level = level >= LEVEL_SHARE * vdd if captured else level <= (1 - LEVEL_SHARE) * vdd
    return bool(at_level and 0 < delay <= reference * (1 + degrade))


def judge_entry(key, found, captured, vdd, degrade, source, floor=False):
    """ConstraintResult of one entry from its records; anything missing, garbled or inconsistent fails in one line."""
    where = f"{source} entry {key}"
    if "ref" not in found:
        raise FlopError(f"{where}: no reference record")
    reference = _number(found["ref"].get("delay", ""), where, "the reference delay")
    reference_level = _number(found["ref"].get("qlevel", ""), where, "the reference level")
    if not probe_passes(reference, reference_level, reference, captured, vdd, 0.0):
        raise FlopError(f"{where}: with the data settled long before, Q ends at {reference_level:.4g} V with a delay of "
                        f"{reference * 1e12:.4g} ps, so the flop did not capture {captured}")
    probes = found.get("probes", {})
    if not probes or sorted(probes) != list(range(len(probes))):
        raise FlopError(f"{where}: probe records {sorted(probes)} are not steps 0 to {len(probes) - 1}")
    judged = []
    for step in sorted(probes):
        fields = probes[step]
        what = f"step {step}"
        v = _number(fields.get("v", ""), where, f"{what} v")
        delay = _number(fields.get("delay", ""), where, f"{what} delay")
        level = _number(fields.get("qlevel", ""), where, f"{what} qlevel")
        recorded = _number(fields.get("pass", ""), where, f"{what} pass")
        passes = probe_passes(delay, level, reference, captured, vdd, degrade)
        limit = reference * (1 + degrade)
        # the deck compares six printed digits; a delay within a part in 10^5 of the limit may go either way
        if bool(recorded) != passes and abs(delay - limit) > 1e-5 * limit:
            raise FlopError(f"{where}: {what} at {v * 1e12:.4g} ps is recorded as {'passing' if recorded else 'failing'}, "
                            f"but its delay {delay * 1e12:.4g} ps and level {level:.4g} V {'pass' if passes else 'fail'} the criterion")
        judged.append((v, bool(recorded)))
    if "end" not in found:
        raise FlopError(f"{where}: the search ended with no result line after {len(probes)} probes")
    kind, fields = found["end"]
    if kind == "MISS":
        named = " ".join(f"{name}={value}" for name, value in fields.items())
        raise FlopError(f"{where}: the search found no pass and fail within its window ({named})")
    value = _number(fields.get("value", ""), where, "the result")
    floored = fields.get("floor") == "1"
    if floored and not floor:
        raise FlopError(f"{where}: a floor result where the window's low end must fail")
    passing = [v for v, passed in judged if passed]
    failing = [v for v, passed in judged if not passed]
    if not any(abs(v - value) <= 1e-16 for v in passing):
        raise FlopError(f"{where}: the result {value * 1e12:.4g} ps is no passing probe")
    if not floored and not any(value - RESOLUTION * 1.001 - 1e-16 <= v < value for v in failing):
        raise FlopError(f"{where}: no failing probe lies within {RESOLUTION * 1e12:g} ps below the result {value * 1e12:.4g} ps")
    # a larger value must pass wherever a smaller one does
    if failing and passing and max(failing) > min(passing):
        raise FlopError(f"{where}: a probe fails at {max(failing) * 1e12:.4g} ps above one that passes at {min(passing) * 1e12:.4g} ps")
    return ConstraintResult(value, reference, len(probes), floored)


def constraint_sweep(cell, case, conditions, run_dir, points, tag="", flop=None):
    """Entries of one constraint table in one deck, each (key, related slew, constrained slew) in s."""
    flop = flop or conditions.flop
    fast = conditions.ramp_factor * conditions.slews[0]
    items = [entry(case, key, related, constrained, conditions.ramp_factor, flop.times, fast) for key, related, constrained in points]
    source = f"{cell} {case.label}"
    output = ngspice.run(constraint_deck(cell, case, conditions, flop, items), Path(run_dir), case.label + tag)
    found = read_search(output, source)
    extra = sorted(set(found) - {item.key for item in items})
    if extra:
        raise FlopError(f"{source}: records of unknown entries {', '.join(extra)}")
    return {
        item.key: judge_entry(item.key, found.get(item.key, {}), captured_level(case), conditions.corner.vdd, flop.degrade, source, case.kind == PULSE)
        for item in items
    }
