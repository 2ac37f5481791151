# Second bisection of sdfxtp_1's constraint tables

import argparse
import itertools
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from snorc import kit, ngspice
from snorc.char import flop, function, measure, refine

CELL = "sky130_fd_sc_hd__sdfxtp_1"
CLOCK, OUTPUT = "CLK", "Q"
DATA_PINS = ("D", "SCD", "SCE")
NEXT_STATE = "(D&!SCE) | (SCD&SCE)"
SETUP, HOLD, PULSE = "setup_rising", "hold_rising", "min_pulse_width"
EDGES = ("rise", "fall")
# the pulse tables store and capture through D with the scan pins low
PULSE_PIN = "D"
PULSE_SIDE = (("SCD", 0), ("SCE", 0))

DEGRADE = 0.10
LEVEL_SHARE = 0.9
THRESHOLD = 0.5
RESOLUTION = 0.5e-12
# each side of the starting bracket: 50 ps or 20% of the table's value, whichever is larger
BRACKET = 50e-12
BRACKET_SHARE = 0.2
# edges of the storing pulse and of the data's moves outside the probe
FAST = 20e-12
START = 100e-12
# The deck's largest time step. A delay at 1.5 ns slews moves 0.15 ps from 1 ps to 5 ps steps and 0.25 ps at
# 20 ps, within the bisection's 0.5 ps, and the slow corners' transients run past 20 ns, so CI takes 20 ps.
MAXIMUM_STEP = 20e-12
# a probe's data edge or pulse, read back from the waveform, must lie this close to the time written
PLACED = 0.05e-12
LOAD_NOTE = re.compile(r"fixed load of\s+([0-9.eE+-]+)\s*pF")
DECK = measure.DECKS / "constraint_check.sp"


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class State:
    """One side state of a table: the moving pin's levels in order, the held pins, and Q before and after the
    measured edge."""

    pin: str
    levels: tuple  # the moving pin's first level and each level it moves to
    side: tuple  # ((pin, level), ...)
    init: int
    captured: int

    @property
    def label(self):
        levels = " ".join(f"{name}={level}" for name, level in self.side)
        return f"{self.pin} {'-'.join(map(str, self.levels))} with {levels}"


@dataclass(frozen=True)
class Table:
    pin: str  # the constrained pin, CLK for a pulse
    kind: str
    edge: str  # rise or fall: the pin's edge, a high or a low pulse
    related: np.ndarray  # ns
    constrained: np.ndarray  # ns, None for a pulse
    values: np.ndarray  # ns

    @property
    def name(self):
        return f"{self.pin} {self.kind} {self.edge}_constraint"


@dataclass(frozen=True)
class Point:
    """One place of a table that is checked, and the table's value there (ns)."""

    table: Table
    where: str  # grid entry or cell centre
    related: float  # ns
    constrained: float  # ns, the clock's again for a pulse
    value: float

    @property
    def label(self):
        if self.table.kind == PULSE:
            return f"{self.table.name} ({self.where}) at CLK {self.related:.6g} ns"
        return f"{self.table.name} ({self.where}) at CLK {self.related:.6g} ns, {self.table.pin} {self.constrained:.6g} ns"


@dataclass
class Probe:
    value: float  # s
    delays: tuple  # s of each copy, None where Q does not cross towards the captured level
    levels: tuple  # V of Q at the stop
    passed: bool


@dataclass
class Direct:
    value: float  # s
    low: Probe
    high: Probe
    probes: int  # transients, the reference's among them
    floor: bool = False


@dataclass
class Check:
    point: Point
    direct: float  # ns
    share: float
    floor: bool = False

    def line(self):
        floor = ", the clock's ramp" if self.floor else ""
        return (f"{self.point.label}: table {self.point.value * 1e3:.2f} ps, direct {self.direct * 1e3:.2f} ps{floor}, "
                f"{self.share:.2f} of the bound")


# The criterion

def passes(delay, level, reference, captured, vdd, degrade=DEGRADE):
    """Q ends past 90% of its swing towards the captured level, crossing its 50% after the clock's 50% and no more
    than degrade later than with the data settled long before."""
    at_level = level >= LEVEL_SHARE * vdd if captured else level <= (1 - LEVEL_SHARE) * vdd
    return bool(at_level and delay is not None and 0 < delay <= reference * (1 + degrade))


def crossings(times, values, level, rising):
    """Times at which values cross level in one direction, linear between samples."""
    below = values < level
    if rising:
        where = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        where = np.nonzero(~below[:-1] & below[1:])[0]
    share = (level - values[where]) / (values[where + 1] - values[where])
    return times[where] + share * (times[where + 1] - times[where])


def level_at(times, values, when):
    return float(np.interp(when, times, values))


def judge_copy(times, clock, q, vdd, init, captured, ramp, source):
    """Delay from the clock's last rising 50% to Q's last 50% towards the captured level, and Q's level at the stop."""
    middle = THRESHOLD * vdd
    edges = crossings(times, clock, middle, True)
    if not len(edges):
        raise CheckError(f"{source}: the clock never rises through {middle:.4g} V")
    edge = edges[-1]
    before = level_at(times, q, edge - ramp / 2)
    if abs(before - init * vdd) > (1 - LEVEL_SHARE) * vdd:
        raise CheckError(f"{source}: Q is at {before:.4g} V before the measured clock edge, where the storing pulse set {init * vdd:g} V")
    moves = crossings(times, q, middle, bool(captured))
    delay = float(moves[-1] - edge) if len(moves) else None
    return delay, float(q[-1])


def read_waveform(path, names):
    """Columns of a wrdata file with one time scale and vector names, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise CheckError(f"{path}: a waveform of {len(lines)} lines")
    header = lines[0].split()
    if header[:1] != ["time"] or sorted(header[1:]) != sorted(names):
        raise CheckError(f"{path}: columns {' '.join(header)}, expected time and {' '.join(names)}")
    try:
        table = np.array([[float(item) for item in line.split()] for line in lines[1:]])
    except ValueError:
        raise CheckError(f"{path}: garbled waveform line") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise CheckError(f"{path}: waveform rows do not all have {len(header)} columns")
    if not np.isfinite(table).all():
        raise CheckError(f"{path}: a waveform value that is not a finite number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise CheckError(f"{path}: the waveform's time goes backwards")
    return {name: table[:, index] for index, name in enumerate(header)}


# Side states

def next_state(levels):
    return int(function.Function(NEXT_STATE)({name: bool(level) for name, level in levels.items()}))


def states_of(table_pin, kind, edge):
    """Every side state that a table takes the greatest over: the held data pins where the pin decides Q."""
    if kind == PULSE:
        found = []
        for captured in (1, 0):
            levels = (1 - captured, captured)
            init = next_state({PULSE_PIN: levels[0], **dict(PULSE_SIDE)})
            final = next_state({PULSE_PIN: levels[1], **dict(PULSE_SIDE)})
            found.append(State(PULSE_PIN, levels, PULSE_SIDE, init, final))
        return found
    before, after = (0, 1) if edge == "rise" else (1, 0)
    others = [name for name in DATA_PINS if name != table_pin]
    found = []
    for held in itertools.product((0, 1), repeat=len(others)):
        side = tuple(zip(others, held))
        old = next_state({table_pin: before, **dict(side)})
        new = next_state({table_pin: after, **dict(side)})
        if old == new:
            continue

        # let setup take Q from the level before the edge to the one after, and hold the reverse
        if kind == SETUP:
            found.append(State(table_pin, (before, after), side, old, new))
        else:
            found.append(State(table_pin, (after, before, after), side, new, old))
    if not found:
        raise CheckError(f"{table_pin} {kind}: {NEXT_STATE} gives no side state in which {table_pin} decides Q")
    return found


# Decks

@dataclass(frozen=True)
class Timeline:
    """Absolute times of one probe (s): the clock's corners and the moving pin's ramps."""

    clock: tuple  # ((time, level 0 or 1), ...)
    moves: tuple  # ((50% time, ramp), ...) of the moving pin, one for each level it moves to
    edge: float  # the measured clock edge's 50%
    placed: float  # what the waveform must show: the data edge from the clock edge, or the pulse width
    stop: float


def _ramp(points, middle, ramp, before, after):
    points += [(middle - ramp / 2, before), (middle + ramp / 2, after)]


def timeline(kind, edge, value, bracket, clock_ramp, pin_ramp, long, reference=False):
    """One probe at value (s); bracket is (low, high) of every value that the point's probes take, so that the
    measured edge stays where it is for all of them. The clock falls and rises a long time apart to store Q's
    first level, and the data pin settles long before the measured edge."""
    low, high = bracket

    # store Q's first level
    points = [(0.0, 1)]
    first_fall = START + FAST / 2
    _ramp(points, first_fall, FAST, 1, 0)
    stored = first_fall + long
    _ramp(points, stored, FAST, 0, 1)
    moves = []
    settle = long

    # hold the clock high for a low pulse while the data moves, then fall and rise value later
    if kind == PULSE and edge == "fall":
        moved = stored + long
        moves.append((moved, FAST))
        falls = moved + FAST / 2 + long + clock_ramp / 2
        _ramp(points, falls, clock_ramp, 1, 0)
        rises = falls + value
        _ramp(points, rises, clock_ramp, 0, 1)
        stop = falls + max(high, long) + clock_ramp / 2 + settle
        return Timeline(tuple(points), tuple(moves), rises, value, stop)

    # fall, settle the data, and rise at the measured edge
    falls = stored + long
    _ramp(points, falls, FAST, 1, 0)
    quiet = falls + FAST / 2
    if kind == SETUP:
        earliest = max(high, long)
        rises = quiet + max(long + clock_ramp / 2, earliest + pin_ramp / 2)
        moves.append((rises - value, pin_ramp))
        stop = rises + clock_ramp / 2 + max(0.0, pin_ramp / 2 - low) + settle
        placed = -value
    elif kind == HOLD:
        moves.append((falls, FAST))
        rises = quiet + long + max(clock_ramp / 2, pin_ramp / 2 - low)
        if not reference:
            moves.append((rises + value, pin_ramp))
        stop = rises + max(clock_ramp / 2, high + pin_ramp / 2) + settle
        placed = value
    else:
        moves.append((falls, FAST))
        rises = quiet + long + clock_ramp / 2
        stop = rises + max(high, long) + clock_ramp / 2 + settle
        placed = value
    _ramp(points, rises, clock_ramp, 0, 1)
    if kind == PULSE:
        _ramp(points, rises + value, clock_ramp, 1, 0)
    return Timeline(tuple(points), tuple(moves), rises, placed, stop)


def _time(value):
    return f"{value * 1e12:.4f}p"


def pwl(points, vdd):
    """A PWL's text from (time, level) corners, as written; a corner that repeats the one before is dropped."""
    kept = []
    for when, level in points:
        text = _time(when)
        if kept and text == kept[-1][0]:
            if level != kept[-1][1]:
                raise CheckError(f"the waveform jumps at {text}s")
            continue
        if kept and float(text[:-1]) < float(kept[-1][0][:-1]):
            raise CheckError(f"the waveform's corners go back in time at {text}s")
        kept.append((text, level))
    return " ".join(f"{text} {vdd * level:g}" for text, level in kept)


def data_points(state, moves):
    points = [(0.0, state.levels[0])]
    for (middle, ramp), (before, after) in zip(moves, zip(state.levels, state.levels[1:])):
        _ramp(points, middle, ramp, before, after)
    return points


def copy_lines(index, state, moves, ports, load, vdd):
    """One copy of the cell: its moving pin's source, held pins, Q's load, and what Q must do, stated."""
    nets = {CLOCK: "clk", OUTPUT: f"q{index}", state.pin: f"d{index}"}
    nets.update({name: ("high" if level else "0") for name, level in state.side})
    nets.update({name: name for name in ("VGND", "VNB", "VPB", "VPWR")})
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CheckError(f"the netlist's ports {' '.join(missing)} are not pins of {CELL}")
    changes = ", then ".join(map(str, state.levels[: len(moves) + 1]))
    return "\n".join([
        f"* copy {index}: {state.pin} {changes}, {' '.join(f'{name}={level}' for name, level in state.side)}; "
        f"Q holds {state.init} before the measured edge and must take {state.captured}",
        f"vd{index} d{index} 0 pwl({pwl(data_points(state, moves), vdd)})",
        f"x{index} {' '.join(nets[port] for port in ports)} {CELL}",
        f"cq{index} q{index} 0 {load:.9g}",
    ])


def probe_deck(table, states, line, corner, netlist, ports, load, waveform, probe):
    vdd = corner.vdd
    copies = [copy_lines(index, state, line.moves[: len(state.levels) - 1], ports, load, vdd) for index, state in enumerate(states)]
    expected = [f'echo "EXPECT {index} init={state.init} captured={state.captured}"' for index, state in enumerate(states)]
    vectors = ["v(clk)"] + [f"v(d{index}) v(q{index})" for index in range(len(states))]
    return Template(DECK.read_text()).substitute(
        cell=CELL,
        table=table.name,
        corner=corner.name,
        probe=probe,
        models=kit.model_header(corner.name),
        netlist=Path(netlist).resolve(),
        options=ngspice.OPTIONS,
        temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}",
        clock=pwl(line.clock, vdd),
        copies="\n\n".join(copies),
        step=_time(MAXIMUM_STEP),
        stop=_time(line.stop),
        maximum=_time(MAXIMUM_STEP),
        expected="\n".join(expected),
        waveform=waveform,
        vectors=" ".join(vectors),
    )


def read_expected(output, states, source):
    """The deck's own statement of what each copy's Q must do, which must be what the states ask."""
    found = {}
    for line in output.splitlines():
        parts = line.split()
        if parts[:1] != ["EXPECT"]:
            continue
        fields = dict(item.partition("=")[::2] for item in parts[2:])
        if len(parts) != 4 or not parts[1].isdigit() or set(fields) != {"init", "captured"}:
            raise CheckError(f"{source}: garbled line {line.strip()!r}")
        found[int(parts[1])] = (int(fields["init"]), int(fields["captured"]))
    wanted = {index: (state.init, state.captured) for index, state in enumerate(states)}
    if found != wanted:
        raise CheckError(f"{source}: the deck states Q {found}, the states ask {wanted}")


# A point's probes

@dataclass
class Job:
    point: Point
    states: list
    corner: kit.Corner
    netlist: Path
    ports: list
    ramp_factor: float
    load: float  # F
    folder: Path
    long: float  # s


class Bisection:
    """The probes of one point, run one deck at a time in the point's own folder."""

    def __init__(self, job):
        self.job = job
        self.count = 0
        self.references = None
        point = job.point
        self.clock_ramp = job.ramp_factor * point.related * 1e-9
        self.pin_ramp = job.ramp_factor * point.constrained * 1e-9
        self.bracket = start_bracket(point, self.clock_ramp)

    def run(self, value, reference=False):
        job = self.job
        table = job.point.table
        name = "reference" if reference else f"probe-{self.count:02d}"
        self.count += 1
        line = timeline(table.kind, table.edge, value, self.bracket, self.clock_ramp, self.pin_ramp, job.long, reference)
        waveform = f"{name}.dat"
        deck = probe_deck(table, job.states, line, job.corner, job.netlist, job.ports, job.load, waveform,
                          f"{name} at {value * 1e12:.4f} ps")
        source = f"{table.name} at {job.point.related:g}/{job.point.constrained:g} ns {name}"
        output = ngspice.run(deck, job.folder, name)
        read_expected(output, job.states, source)
        names = ["v(clk)"] + [f"v({kind}{index})" for index in range(len(job.states)) for kind in ("d", "q")]
        columns = read_waveform(Path(job.folder) / waveform, names)
        vdd = job.corner.vdd
        delays, levels = [], []
        for index, state in enumerate(job.states):
            copy = f"{source} copy {index}"
            times, clock, q = columns["time"], columns["v(clk)"], columns[f"v(q{index})"]
            check_placed(table, line, value, times, clock, columns[f"v(d{index})"], state, vdd, reference, copy)
            delay, level = judge_copy(times, clock, q, vdd, state.init, state.captured, self.clock_ramp, copy)
            delays.append(delay)
            levels.append(level)

        # keep a waveform only where it could not be judged
        (Path(job.folder) / waveform).unlink()
        if reference:
            for index, state in enumerate(job.states):
                if not passes(delays[index], levels[index], delays[index] or 0.0, state.captured, vdd, 0.0):
                    delay = "no crossing" if delays[index] is None else f"a delay of {delays[index] * 1e12:.4g} ps"
                    raise CheckError(f"{source} copy {index}: with the data settled long before, Q ends at {levels[index]:.4g} V "
                                     f"with {delay}, so the flop did not take {state.captured}")
            self.references = delays
            return Probe(value, tuple(delays), tuple(levels), True)
        passed = all(passes(delay, level, reference_delay, state.captured, vdd)
                     for delay, level, reference_delay, state in zip(delays, levels, self.references, job.states))
        return Probe(value, tuple(delays), tuple(levels), passed)


def check_placed(table, line, value, times, clock, data, state, vdd, reference, source):
    """The probe's data edge from the clock edge, or its pulse width, read back from the waveform."""
    middle = THRESHOLD * vdd
    rising = crossings(times, clock, middle, True)
    falling = crossings(times, clock, middle, False)
    if not len(rising):
        raise CheckError(f"{source}: the clock never rises through {middle:.4g} V")
    edge = rising[-1]
    if table.kind == PULSE:
        if table.edge == "rise":
            later = falling[falling > edge]
            found = later[0] - edge if len(later) else None
        else:
            earlier = falling[falling < edge]
            found = edge - earlier[-1] if len(earlier) else None
    elif table.kind == HOLD and reference:
        return
    else:
        moves = crossings(times, data, middle, bool(state.levels[-1]))
        found = moves[-1] - edge if len(moves) else None
    if found is None or abs(found - line.placed) > PLACED:
        shown = "none" if found is None else f"{found * 1e12:.4f} ps"
        raise CheckError(f"{source}: the waveform places the probe at {shown}, the deck at {line.placed * 1e12:.4f} ps")


def start_bracket(point, clock_ramp):
    """Values (s) around the table's: 50 ps or 20% of it on each side, a pulse no narrower than its ramp."""
    value = point.value * 1e-9
    width = max(BRACKET, BRACKET_SHARE * abs(value))
    low, high = value - width, value + width
    if point.table.kind == PULSE:
        low, high = max(low, clock_ramp), max(high, clock_ramp + width)
    return low, high


def check_bracket(first, second, source, floor=None):
    """The two ends of a bracket, in either order, as (failing, passing); a larger value must pass.

    With floor (s), a pulse whose lower end lies on the floor and passes gives the floor.
    """
    low, high = sorted((first, second), key=lambda probe: probe.value)
    if floor is not None and low.passed and abs(low.value - floor) <= 1e-16:
        return low, low
    if low.passed or not high.passed:
        raise CheckError(
            f"{source}: the bracket's ends do not disagree as they must: {low.value * 1e12:.2f} ps "
            f"{'passes' if low.passed else 'fails'}, {high.value * 1e12:.2f} ps {'passes' if high.passed else 'fails'}"
        )
    return low, high


def bisect(job):
    """The point's constraint: the midpoint of a bracket of at most 0.5 ps with a failing low end and a passing high
    end, over every state at once, so that it is the greatest over them."""
    started = time.time()
    run = Bisection(job)
    source = f"{job.point.label}"
    low, high = run.bracket
    run.run(max(high, job.long), reference=True)
    floor = run.clock_ramp if job.point.table.kind == PULSE else None
    failing, passing = check_bracket(run.run(low), run.run(high), source, floor)
    if failing is passing:
        return Direct(failing.value, failing, passing, run.count, floor=True), time.time() - started
    while passing.value - failing.value > RESOLUTION:
        probe = run.run(0.5 * (failing.value + passing.value))
        if probe.passed:
            passing = probe
        else:
            failing = probe
    value = 0.5 * (failing.value + passing.value)
    return Direct(value, failing, passing, run.count), time.time() - started


# Liberty

@dataclass
class Library:
    path: Path
    corner: kit.Corner
    load: float  # pF, Q's fixed load
    tables: dict  # (pin, kind, edge) -> Table


def _unquote(value):
    return str(value).strip().strip('"')


def table_names():
    """Every table that the gate checks, as (pin, kind, edge)."""
    names = [(pin, kind, edge) for pin in DATA_PINS for kind in (SETUP, HOLD) for edge in EDGES]
    return names + [(CLOCK, PULSE, edge) for edge in EDGES]


def library_corner(library, source):
    """The corner that the library's operating conditions name, or failing those its own name."""
    name = library.get("default_operating_conditions")
    groups = library.get_groups("operating_conditions")
    if name is None and len(groups) == 1:
        name = groups[0].args[0]
    if name is None:
        name = _unquote(library.args[0]).rpartition("__")[2]
    try:
        corner = kit.corner(_unquote(name))
    except kit.KitError as error:
        raise CheckError(f"{source}: {error}") from None

    # match the conditions' voltage and temperature to the corner
    for group in groups:
        if _unquote(group.args[0]) != _unquote(name):
            continue
        for attribute, wanted in (("voltage", corner.vdd), ("temperature", corner.temp)):
            if group.get(attribute) is not None and abs(float(group[attribute]) - wanted) > 1e-9:
                raise CheckError(f"{source}: operating conditions {corner.name} give {attribute} {float(group[attribute]):g}, the corner {wanted:g}")
    return corner


def _index(group, templates, name, source):
    values = group.get_array(name) if group.get(name) is not None else None
    if values is None:
        template = templates.get(_unquote(group.args[0])) if group.args else None
        if template is None or template.get(name) is None:
            raise CheckError(f"{source}: no {name}, in the table or its template")
        values = template.get_array(name)
    values = np.asarray(values, dtype=float).ravel()
    if len(values) < 2 or np.any(np.diff(values) <= 0) or not np.isfinite(values).all():
        raise CheckError(f"{source}: {name} {list(values)} is not an increasing index of two points or more")
    return values


def read_table(timing, pin, kind, edge, templates, source):
    groups = timing.get_groups(f"{edge}_constraint")
    where = f"{source} pin {pin} {kind} {edge}_constraint"
    if len(groups) != 1:
        raise CheckError(f"{where}: {len(groups)} tables")
    group = groups[0]
    related = _index(group, templates, "index_1", where)
    constrained = None if kind == PULSE else _index(group, templates, "index_2", where)
    try:
        values = np.asarray(group.get_array("values"), dtype=float)
    except (TypeError, ValueError, KeyError, IndexError):
        raise CheckError(f"{where}: garbled values") from None
    shape = (1, len(related)) if kind == PULSE else (len(related), len(constrained))
    if values.shape != shape or not np.isfinite(values).all():
        raise CheckError(f"{where}: values of {values.shape} where the index gives {shape}")
    return Table(pin, kind, edge, related, constrained, values[0] if kind == PULSE else values)


def read_library(path, load=None):
    """The corner, Q's load and sdfxtp_1's constraint tables of a Liberty file; None where it holds no sdfxtp_1."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such Liberty file")
    text = path.read_text()
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CheckError(f"{path}: liberty-parser cannot read it ({error.__class__.__name__}: {str(error).splitlines()[0] if str(error) else ''})") from None
    cells = [group for group in library.get_groups("cell") if _unquote(group.args[0]) == CELL]
    if not cells:
        return None
    if len(cells) > 1:
        raise CheckError(f"{path}: {len(cells)} cells named {CELL}")
    cell = cells[0]
    corner = library_corner(library, path)
    if library.get("time_unit") is not None and _unquote(library["time_unit"]) != "1ns":
        raise CheckError(f"{path}: time_unit {_unquote(library['time_unit'])}, the gate reads 1ns")

    # read Q's load from the header's comment unless given
    if load is None:
        opening = re.search(r"^\s*library\s*\(", text, re.M)
        found = LOAD_NOTE.findall(text[: opening.start()] if opening else "")
        if len(set(found)) != 1:
            raise CheckError(f"{path}: the header's comment states no single fixed load of Q ('fixed load of N pF'), so give --load")
        load = float(found[0])
    if not (np.isfinite(load) and load > 0):
        raise CheckError(f"{path}: Q's fixed load of {load} pF")

    # check the next state that the side states come from
    flops = cell.get_groups("ff")
    if len(flops) != 1 or _unquote(flops[0].get("next_state", "")) != NEXT_STATE:
        shown = _unquote(flops[0].get("next_state", "")) if len(flops) == 1 else f"{len(flops)} ff groups"
        raise CheckError(f"{path}: {CELL} has next_state {shown!r}, the gate checks {NEXT_STATE!r}")

    # a library whose header says that the cell holds one constraint table alone (the CI sample) is checked in it
    header = text[: re.search(r"^\s*library\s*\(", text, re.M).start()] if re.search(r"^\s*library\s*\(", text, re.M) else ""
    alone = f"{CELL} holds one constraint table alone" in " ".join(header.split())
    templates = {_unquote(group.args[0]): group for group in library.get_groups("lu_table_template")}
    pins = {_unquote(group.args[0]): group for group in cell.get_groups("pin")}
    tables = {}
    for pin, kind, edge in table_names():
        if pin not in pins:
            raise CheckError(f"{path}: {CELL} has no pin {pin}")
        timings = [
            timing for timing in pins[pin].get_groups("timing")
            if _unquote(timing.get("timing_type", "")) == kind and timing.get("when") is None
        ]
        if alone and (not timings or not timings[0].get_groups(f"{edge}_constraint")):
            continue
        if len(timings) != 1:
            raise CheckError(f"{path}: pin {pin} has {len(timings)} {kind} timing groups without when, the gate reads one")
        timing = timings[0]
        if _unquote(timing.get("related_pin", "")) != CLOCK:
            raise CheckError(f"{path}: pin {pin} {kind} is related to {_unquote(timing.get('related_pin', ''))!r}, not {CLOCK}")
        degrade = timing.get("violation_delay_degrade_pct")
        if degrade is not None and abs(float(degrade) - 100 * DEGRADE) > 1e-9:
            raise CheckError(f"{path}: pin {pin} {kind} states violation_delay_degrade_pct {float(degrade):g}, the gate checks {100 * DEGRADE:g}")
        tables[(pin, kind, edge)] = read_table(timing, pin, kind, edge, templates, path)
    if alone and len(tables) != 1:
        raise CheckError(f"{path}: the header says {CELL} holds one constraint table alone, and it holds {len(tables)}")
    return Library(path, corner, load, tables)


def linear(values, index, at):
    """A pulse table's value at one clock slew, linear between its points."""
    index = np.asarray(index, dtype=float)
    if not index[0] <= at <= index[-1]:
        raise CheckError(f"CLK {at:g} ns lies outside the index {index[0]:g} to {index[-1]:g}")
    return float(np.interp(at, index, values))


def points_of(table):
    """The table's last grid entry and the centre of its last cell, each with the table's value there."""
    related = table.related
    if table.kind == PULSE:
        middle = 0.5 * (related[-2] + related[-1])
        return [
            Point(table, "grid entry", related[-1], related[-1], float(table.values[-1])),
            Point(table, "cell centre", middle, middle, linear(table.values, related, middle)),
        ]
    constrained = table.constrained
    middle = (0.5 * (related[-2] + related[-1]), 0.5 * (constrained[-2] + constrained[-1]))
    return [
        Point(table, "grid entry", related[-1], constrained[-1], float(table.values[-1, -1])),
        Point(table, "cell centre", *middle, float(refine.bilinear(table.values, related, constrained, *middle))),
    ]


def worst(checks):
    """The check with the greatest share; the first of equal ones."""
    if not checks:
        raise CheckError("no check to judge")
    return refine.worst(checks)


# The gate

def netlist_ports(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no netlist")
    match = re.search(rf"^\.subckt\s+{re.escape(CELL)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match:
        raise CheckError(f"{path}: no .subckt {CELL}")
    return match.group(1).split()


def ramp_factor(corner):
    return measure.ramp_factor(kit.read_kit_liberty(corner.name))


def check_point(job):
    direct, seconds = bisect(job)
    share = refine.share(job.point.value, direct.value * 1e9)
    return Check(job.point, direct.value * 1e9, share, direct.floor), direct, seconds


def jobs_of(library, netlists, runs, factors):
    netlist = Path(netlists) / f"{CELL}.spice"
    ports = netlist_ports(netlist)
    if library.corner.name not in factors:
        factors[library.corner.name] = ramp_factor(library.corner)
    jobs = []
    for (pin, kind, edge), table in library.tables.items():
        states = states_of(PULSE_PIN if kind == PULSE else pin, kind, edge)
        for point in points_of(table):
            where = "grid" if point.where == "grid entry" else "centre"
            # the corner's library and the CI sample's share a name, so their folders carry the folder above the corner
            folder = Path(runs) / library.corner.name / f"{library.path.parent.parent.name}-{library.path.stem}" / f"{pin}-{kind}-{edge}-{where}"
            jobs.append(Job(point, states, library.corner, netlist, ports, factors[library.corner.name], library.load * 1e-12, folder,
                            flop.TIMES[library.corner.name][2]))
    return jobs


def _run_job(job):
    # clear an earlier run's decks, so that the folder holds this run's alone
    if job.folder.exists():
        for stale in job.folder.iterdir():
            if stale.suffix in (".sp", ".out", ".dat"):
                stale.unlink()
    return check_point(job)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m snorc.char.constraintcheck",
        description=f"Check the constraint tables of {CELL} in Liberty files against a second bisection in ngspice.",
    )
    parser.add_argument("liberty", nargs="+", type=Path, help="Liberty files; those without the cell are skipped")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"), help="folder of the extracted netlist CELL.spice")
    parser.add_argument("--runs", type=Path, default=Path("build/constraintcheck"), help="folder of the probes' decks and waveforms")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--load", type=float, help="Q's fixed load (pF), where a library's header states none")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # read every library
    failed, jobs, holding = False, [], 0
    factors = {}
    for path in arguments.liberty:
        try:
            library = read_library(path, arguments.load)
            if library is None:
                print(f"{path}: holds no {CELL}, skipped", flush=True)
                continue
            holding += 1
            found = jobs_of(library, arguments.netlists, arguments.runs, factors)
        except Exception as error:
            message = _message(error)
            print(f"FAIL {message}" if message.startswith(str(path)) else f"FAIL {path}: {message}", flush=True)
            failed = True
            continue
        print(f"{path}: {CELL} at {library.corner.name}, Q loaded with {library.load:g} pF, {len(found)} checks", flush=True)
        jobs += [(path, job) for job in found]
    if not holding:
        if not failed:
            print(f"FAIL no library given holds {CELL}", flush=True)
        return 1

    # bisect every point and print each check in order
    started = time.time()
    checks = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [(path, job, pool.submit(_run_job, job)) for path, job in jobs]
        for path, job, future in futures:
            try:
                check, direct, seconds = future.result()
            except Exception as error:
                print(f"FAIL {path} {job.point.label}: {_message(error)}", flush=True)
                failed = True
                continue
            checks.append(check)
            print(f"{path.name} {check.line()} ({direct.probes} transients, {seconds:.0f} s)", flush=True)
    if checks:
        found = worst(checks)
        print(f"worst: {found.share:.2f} of the bound, {found.point.label} in {len(checks)} checks, {time.time() - started:.0f} s", flush=True)
    if failed or not checks:
        return 1
    return 1 if found.share > 1 else 0


def _message(error):
    if isinstance(error, (CheckError, ngspice.NgspiceError, kit.KitError, refine.RefineError, measure.MeasureError)):
        return str(error)
    return f"{error.__class__.__name__}: {error}"


if __name__ == "__main__":
    sys.exit(main())
