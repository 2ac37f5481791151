# Cell models and their tables

from dataclasses import dataclass, field

import numpy as np

from snorc import kit
from snorc.char import flop, function, leakage, measure, refine


class CharacteriseError(Exception):
    pass


@dataclass
class ArcTables:
    pin: str
    sense: str
    when: str = ""
    sdf_cond: str = ""
    timing_type: str = "combinational"
    cell_rise: np.ndarray = None
    cell_fall: np.ndarray = None
    rise_transition: np.ndarray = None
    fall_transition: np.ndarray = None


@dataclass
class InputPin:
    name: str
    rise_capacitance: float  # pF
    fall_capacitance: float
    power: tuple = None  # (rise_power, fall_power) in pJ over the slews, where the pin toggles with every output held
    clock: bool = False
    nextstate_type: str = ""
    constraints: list = field(default_factory=list)  # ConstraintArc of a flop's pin

    @property
    def capacitance(self):
        if self.rise_capacitance is None:
            return None
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class ConstraintArc:
    """Setup, hold or pulse width of one pin against the clock (ns), each entry the greatest over its side states."""

    kind: str
    related: str
    rise: np.ndarray
    fall: np.ndarray
    index_1: np.ndarray  # the clock's transition (ns)
    index_2: np.ndarray = None  # the constrained pin's transition (ns); None for a pulse
    fall_index: np.ndarray = None  # a pulse's fall_constraint index where it differs from its rise_constraint's


@dataclass
class OutputPin:
    name: str
    function: str
    loads: np.ndarray  # pF, the kit's load index of this pin, the template of its tables
    arcs: dict = field(default_factory=dict)  # pin -> [default ArcTables, when ArcTables ...]
    index: dict = field(default_factory=dict)  # pin -> (slews, loads) of its tables where refinement added points
    power: dict = field(default_factory=dict)  # pin -> (rise_power, fall_power) in pJ
    three_state: str = ""  # the function under which the output floats
    capacitance: tuple = None  # (rise, fall) in pF with the driver off, for a three-state output


@dataclass
class CellModel:
    name: str
    area: float
    slews: np.ndarray  # ns
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)  # when -> nW
    transients: int = 0
    refinement: list = field(default_factory=list)  # ArcRefinement of every arc
    flop: object = None  # flop.Flop of a sequential cell

    def left_out(self):
        """Arcs whose centres still exceed the bound after the last round."""
        return [arc for arc in self.refinement if arc.left_out]


@dataclass
class CellPlan:
    """Pins, functions, grid and arc states of one cell, as the kit's Liberty gives them."""

    name: str
    ports: list
    inputs: list
    outputs: list  # [(name, function text)] in the kit's order
    slews: np.ndarray  # ns
    loads: dict  # output -> pF
    states: dict = field(default_factory=dict)  # (pin, output) -> [ArcState]
    holds: dict = field(default_factory=dict)  # pin -> [side], states where every output holds
    three_state: dict = field(default_factory=dict)  # output -> the function under which it floats
    flop: object = None  # flop.Flop of a sequential cell
    pulses: list = field(default_factory=list)  # flop.ConstraintCase of each clock pulse
    partial: bool = False  # a flop reduced to one constraint table, with no leakage, power or capacitance

    @property
    def functions(self):
        return {
            name: function.Driven(text, self.three_state[name]) if name in self.three_state else function.Function(text)
            for name, text in self.outputs
        }

    def enabling(self):
        """Levels of the enable pins that turn every three-state driver on."""
        levels = {}
        for name, off in self.three_state.items():
            levels.update(function.enabling_levels(function.Function(off)))
        return levels

    def arc_states(self):
        return [state for states in self.states.values() for state in states]


def tables_of_state(state, results, slews, loads):
    """Per-state delay and transition tables (ns) from the results at every point of a grid (ns, pF)."""
    shape = (len(slews), len(loads))
    first = np.zeros((2,) + shape)
    second = np.zeros((2,) + shape)
    for i in range(len(slews)):
        for j in range(len(loads)):
            point = results[refine.point_key(slews[i], loads[j])]
            first[:, i, j] = point.delay[0] * 1e9, point.transition[0] * 1e9
            second[:, i, j] = point.delay[1] * 1e9, point.transition[1] * 1e9
    # a clock state's first transient is Q's rise
    first_rises = isinstance(state, flop.ClockState) or state.sense == "positive_unate"
    rise, fall = (first, second) if first_rises else (second, first)
    return ArcTables(
        pin=state.pin,
        sense=state.sense,
        when=state.when,
        sdf_cond=state.sdf_cond,
        cell_rise=rise[0],
        cell_fall=fall[0],
        rise_transition=rise[1],
        fall_transition=fall[1],
    )


def three_state_tables(cases, swept, slews, loads):
    """Enable and disable arcs of an enable pin (ns), each entry the greatest over the cases that give its edge.

    Liberty reads a disable arc's cell_rise as the output's 0 to Z and cell_fall as its 1 to Z. Its transitions are
    written as the kit writes them for ebufn_8, a scalar 0, so the arc holds no transition table.
    """
    shape = (len(slews), len(loads))
    by_edge = {}
    for case in cases:
        enable_at = 0 if case.rise_enables else 1
        delay, transition, leave = np.zeros(shape), np.zeros(shape), np.zeros(shape)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                point = swept[case][refine.point_key(slew, load)]
                delay[i, j], transition[i, j] = point.delay[enable_at] * 1e9, point.transition[enable_at] * 1e9
                leave[i, j] = point.delay[1 - enable_at] * 1e9
        by_edge.setdefault(case.level, []).append((delay, transition, leave))
    if sorted(by_edge) != [0, 1]:
        raise CharacteriseError(f"pin {cases[0].pin}: {cases[0].output} is not driven to both levels by its cases")

    def greatest(level, part):
        return np.max(np.stack([tables[part] for tables in by_edge[level]]), axis=0)

    first = cases[0]
    enable_sense = "positive_unate" if first.rise_enables else "negative_unate"
    disable_sense = "negative_unate" if first.rise_enables else "positive_unate"
    enable = ArcTables(first.pin, enable_sense, timing_type="three_state_enable", cell_rise=greatest(1, 0), cell_fall=greatest(0, 0),
                       rise_transition=greatest(1, 1), fall_transition=greatest(0, 1))
    disable = ArcTables(first.pin, disable_sense, timing_type="three_state_disable", cell_rise=greatest(0, 2), cell_fall=greatest(1, 2))
    return enable, disable


def constraint_tables(cases, swept, related, constrained):
    """Each edge's table (ns) on an index, the greatest over the side states that apply."""
    greatest = {}
    for case in cases:
        values = np.array([[swept[case][refine.point_key(a, b)].value * 1e9 for b in constrained] for a in related])
        name = case.table
        greatest[name] = values if name not in greatest else np.maximum(greatest[name], values)
    return greatest


def default_arc(pin, sense, tables):
    """Arc without `when`: entry by entry, the greatest delay and, on its own, the greatest transition of the states.

    The greatest transition may come from another state than the greatest delay, so a tool that reads the default
    arc alone never sees a slew smaller than the cell can give. A non-unate pin's states give each output edge from
    either input edge, and both are taken into the greatest.
    """
    if not tables:
        raise CharacteriseError(f"pin {pin}: no arc state to take the default arc from")
    default = ArcTables(pin=pin, sense=sense)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        setattr(default, name, np.max(np.stack([getattr(table, name) for table in tables]), axis=0))
    return default


def pin_arcs(pin, sense, tables):
    """Default arc first, then a `when` arc for each state that has a condition; a lone state is the default alone."""
    return [default_arc(pin, sense, tables)] + [table for table in tables if table.when]


def _timing(arc):
    return {name: getattr(arc, name) for name in refine.TIMING_TABLES if getattr(arc, name) is not None}


def arc_centre_figures(states, swept, slews, loads):
    """Figure of every centre of every timing table of an arc's states and of its default arc, and each table by
    the name its figures carry.

    The default arc's table holds the greatest entry of the states, and is judged against the greatest of their
    simulated centres.
    """
    middle_slews, middle_loads = refine.midpoints(slews), refine.midpoints(loads)
    if isinstance(states[0], flop.ConstraintCase):
        greatest = constraint_tables(states, swept, slews, loads)
        greatest_centres = constraint_tables(states, swept, middle_slews, middle_loads)
        # only the greatest over the side states is written, so only it is judged
        figures = refine.centre_figures("greatest", greatest, greatest_centres, slews, loads)
        return figures, {f"greatest {name}": values for name, values in greatest.items()}
    if isinstance(states[0], function.ThreeStateCase):
        figures, named = [], {}
        grid = three_state_tables(states, swept, slews, loads)
        centres = three_state_tables(states, swept, middle_slews, middle_loads)
        for label, table, centre in zip(("enable", "disable"), grid, centres):
            figures += refine.centre_figures(label, _timing(table), _timing(centre), slews, loads)
            named.update({f"{label} {name}": values for name, values in _timing(table).items()})
        return figures, named
    grid = [tables_of_state(state, swept[state], slews, loads) for state in states]
    centres = [tables_of_state(state, swept[state], middle_slews, middle_loads) for state in states]
    judged = [(state.label, table, centre) for state, table, centre in zip(states, grid, centres)]
    if len(states) > 1:
        sense = function.timing_sense(states)
        judged.append(("default", default_arc(states[0].pin, sense, grid), default_arc(states[0].pin, sense, centres)))
    figures, named = [], {}
    for label, table, centre in judged:
        figures += refine.centre_figures(label, _timing(table), _timing(centre), slews, loads)
        named.update({f"{label} {name}": values for name, values in _timing(table).items()})
    return figures, named


def _unquote(value):
    return str(value).strip().strip('"')


def _grid(kit_cell, output):
    """Index grid of the kit's delay tables of one output; every table of the pin must share it."""
    grids = set()
    for timing in kit_cell.get_group("pin", output).get_groups("timing"):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables = timing.get_groups(name)

            # a three-state disable arc's transitions are a scalar
            if len(tables) == 1 and _unquote(tables[0].args[0]) == "scalar" and _unquote(timing.get("timing_type", "")) == "three_state_disable":
                continue
            if len(tables) != 1 or any(table.get(axis) is None for table in tables for axis in ("index_1", "index_2")):
                raise CharacteriseError(f"{kit_cell.args[0]}: kit table {name} of {output} has no index of its own, snorc reads grids from the tables")
            grids.add(tuple(tuple(np.asarray(tables[0].get_array(axis)).ravel()) for axis in ("index_1", "index_2")))
    if len(grids) != 1:
        raise CharacteriseError(f"{kit_cell.args[0]}: kit tables of {output} use {len(grids)} grids, snorc expects one")
    slews, loads = grids.pop()
    return np.array(slews), np.array(loads)


def plan_cell(cell, library):
    """Pins, functions, grid and arc states of one cell."""
    if cell not in library.cells:
        raise CharacteriseError(f"cell {cell}: not in the kit Liberty of {library.corner.name}")
    kit_cell = library.cells[cell]
    if any(kit_cell.get_groups(kind) for kind in ("ff", "latch", "statetable")):
        return plan_flop(cell, library)
    ports, _ = kit.kit_subckt(cell)
    inputs, outputs, three_state = [], [], {}
    for pin in kit_cell.get_groups("pin"):
        name = _unquote(pin.args[0])
        direction = _unquote(pin["direction"])
        if direction == "input":
            inputs.append(name)
        elif direction != "output":
            raise CharacteriseError(f"cell {cell}: pin {name} is an {direction} pin, which snorc does not characterise")
        else:
            outputs.append((name, _unquote(pin["function"])))
            if pin.get("three_state") is not None:
                three_state[name] = _unquote(pin["three_state"])
    if not outputs:
        raise CharacteriseError(f"cell {cell}: no output pin")
    inputs = [port for port in ports if port in inputs]

    # functions and the states that sensitise each arc
    functions, drives, enabling = {}, {}, {}
    for name, text in outputs:
        try:
            functions[name] = function.Function(text)
            drives[name] = function.Driven(text, three_state[name]) if name in three_state else functions[name]
            if name in three_state:
                enabling.update(function.enabling_levels(drives[name].off))
        except function.FunctionError as error:
            raise CharacteriseError(f"cell {cell}: output {name}: {error}") from None
        unknown = sorted(set(drives[name].pins) - set(inputs))
        if unknown:
            raise CharacteriseError(f"cell {cell}: function of {name} names {', '.join(unknown)}, which is no input")

    # A cell without inputs (the tie cell conb_1) has constant outputs and gets no arcs and no grid. Its one input
    # state is the leakage state without a when.
    if not inputs:
        return CellPlan(cell, ports, inputs, outputs, np.array([]), {name: np.array([]) for name, _ in outputs})

    # one slew index for the cell, a load index per output
    grids = {name: _grid(kit_cell, name) for name, _ in outputs}
    slews = grids[outputs[0][0]][0]
    if any(not np.array_equal(grid[0], slews) for grid in grids.values()):
        raise CharacteriseError(f"cell {cell}: the kit's outputs use different slew indices, snorc expects one")
    plan = CellPlan(cell, ports, inputs, outputs, slews, {name: grid[1] for name, grid in grids.items()}, three_state=three_state)

    # A data pin of a three-state output is timed with the driver on, and an enable pin gets the enable and disable
    # arcs of each state of the data pins. The enable pins stay out of the data arcs' when.
    timed = [name for name in inputs if name not in enabling]
    for pin in inputs:
        for name, _ in outputs:
            if pin in enabling and name in three_state:
                states = function.three_state_cases(drives[name], pin, name, inputs)
            elif pin in enabling:
                states = function.sensitising_states(functions[name], pin, name, inputs)
            else:
                states = function.sensitising_states(functions[name], pin, name, timed if name in three_state else inputs)
            if states:
                plan.states[(pin, name)] = states
        sides = function.holding_sides(drives, pin, inputs)
        if sides:
            plan.holds[pin] = sides
    return plan


def plan_flop(cell, library):
    """Pins, grids, clock states and constraint cases of a flop.

    Q carries the third load of the kit's index while a constraint is found, a light load of a few inputs.
    """
    kit_cell = library.cells[cell]
    ports, _ = kit.kit_subckt(cell)
    directions = {_unquote(pin.args[0]): _unquote(pin["direction"]) for pin in kit_cell.get_groups("pin")}
    inputs = [port for port in ports if directions.get(port) == "input"]
    slews, loads = _grid(kit_cell, next(name for name, direction in directions.items() if direction == "output"))
    try:
        found = flop.read_flop(kit_cell, cell, float(loads[2]))
    except flop.FlopError as error:
        raise CharacteriseError(str(error)) from None
    if sorted(inputs) != sorted([found.clock] + found.data_pins):
        raise CharacteriseError(f"cell {cell}: inputs {', '.join(inputs)} are not the clock and the data pins of next_state")
    found.times = flop.TIMES.get(library.corner.name)
    if found.times is None:
        raise CharacteriseError(f"cell {cell}: no settle time and window for corner {library.corner.name}")
    plan = CellPlan(cell, ports, inputs, [(found.output, found.state[0])], slews, {found.output: loads}, flop=found)
    plan.states[(found.clock, found.output)] = flop.clock_states(found)
    for case in flop.constraint_cases(found):
        if case.kind == flop.PULSE:
            plan.pulses.append(case)
        else:
            plan.states.setdefault((case.pin, case.kind), []).append(case)
    return plan


def pin_capacitance(pin, states, swept, vdd, keys=None):
    """Charge over swing, averaged over the points of every sensitising state (pF).

    keys gives each state's points to take, by default all. The kit's grid points are taken, so that the figure does
    not depend on where refinement adds points.
    """
    keys = keys or {state: list(swept[state]) for state in states}
    rise = [swept[state][key].charge[0] for state in states for key in keys[state]]
    fall = [swept[state][key].charge[1] for state in states for key in keys[state]]
    rise_cap, fall_cap = np.mean(rise) / vdd * 1e12, -np.mean(fall) / vdd * 1e12
    if rise_cap <= 0 or fall_cap <= 0:
        raise CharacteriseError(f"pin {pin}: charge over swing gives {rise_cap:.3g} and {fall_cap:.3g} pF")
    return InputPin(pin, rise_cap, fall_cap)


def internal_power(states, swept, slews, loads, vdd, leak, inputs, shares=None, rising=None):
    """Energy (pJ) drawn from the supplies per output edge, less leakage and C V^2 of the loads it charges, averaged
    over states.

    shares gives each state's part of that energy, 1 over the number of outputs that switch with it. rising gives,
    for each state, how many outputs rise on the input's rise and on its fall, each charging its own copy of the
    point's load; by default the output under test alone.
    """
    shares = shares or {state: 1.0 for state in states}
    rising = rising or {state: (1, 0) if state.sense == "positive_unate" else (0, 1) for state in states}
    rise = np.zeros((len(states), len(slews), len(loads)))
    fall = np.zeros_like(rise)
    for index, state in enumerate(states):
        positive = state.sense == "positive_unate"
        for i in range(len(slews)):
            for j, load in enumerate(loads):
                point = swept[state][refine.point_key(slews[i], load)]
                for edge, pin_level in ((0, 1), (1, 0)):
                    energy = point.energy[edge] - leak[leakage.when_after(state.pin, pin_level, state.side, inputs)] * point.span[edge]
                    energy -= rising[state][edge] * load * 1e-12 * vdd**2
                    output_rises = positive == (edge == 0)
                    if output_rises:
                        rise[index, i, j] = energy * 1e12 * shares[state]
                    else:
                        fall[index, i, j] = energy * 1e12 * shares[state]
    return rise.mean(axis=0), fall.mean(axis=0)


def build_model(plan, area, swept, leak, input_power, vdd, refinement=(), off_capacitance=None):
    """Cell model from the sweeps of every arc state, the leakage of every input state and the input-pin power.

    swept maps each ArcState to its results by point, leak each when string to W, and input_power each pin that has
    holding states to its (rise, fall) energy in pJ. refinement holds the ArcRefinement of each arc, with the
    index its tables take. off_capacitance gives each three-state output its (rise, fall) capacitance in pF with
    the driver off.
    """
    off_capacitance = off_capacitance or {}
    if sorted(off_capacitance) != sorted(plan.three_state):
        raise CharacteriseError(f"cell {plan.name}: capacitance with the driver off for {sorted(off_capacitance)}, three-state outputs {sorted(plan.three_state)}")
    model = CellModel(plan.name, area, plan.slews, refinement=list(refinement))
    indexes = {(arc.pin, arc.output): (arc.slews, arc.loads) for arc in refinement}
    model.leakage = {when: power * 1e9 for when, power in leak.items()}
    model.transients = measure.TRANSIENTS_PER_POINT * sum(len(swept[state]) for state in plan.arc_states())
    functions = plan.functions
    for pin in plan.inputs:
        states = [state for (name, _), found in plan.states.items() if name == pin for state in found]
        if not states:
            raise CharacteriseError(f"cell {plan.name}: input {pin} sensitises no output")
        kit_points = {state: [refine.point_key(slew, load) for slew in plan.slews for load in plan.loads[state.output]] for state in states}
        entry = pin_capacitance(pin, states, swept, vdd, kit_points)
        entry.power = input_power.get(pin)
        model.inputs.append(entry)
    for name, text in plan.outputs:
        output = OutputPin(name, text, plan.loads[name], three_state=plan.three_state.get(name, ""), capacitance=off_capacitance.get(name))
        for pin in plan.inputs:
            states = plan.states.get((pin, name))
            if not states:
                continue
            slews, loads = indexes.get((pin, name), (plan.slews, output.loads))
            if len(slews) != len(plan.slews) or len(loads) != len(output.loads):
                output.index[pin] = (slews, loads)
            # an enable pin's arcs get no internal power group
            if isinstance(states[0], function.ThreeStateCase):
                output.arcs[pin] = list(three_state_tables(states, swept, slews, loads))
                continue
            tables = [tables_of_state(state, swept[state], slews, loads) for state in states]
            output.arcs[pin] = pin_arcs(pin, function.timing_sense(states), tables)
            shares = {state: 1 / len(function.outputs_switching(functions, pin, state.side)) for state in states}
            rising = {
                state: tuple(len(function.outputs_rising(functions, pin, state.side, level)) for level in (1, 0))
                for state in states
            }
            output.power[pin] = internal_power(states, swept, slews, loads, vdd, leak, plan.inputs, shares, rising)
        model.outputs.append(output)
    return model


def clock_arcs(pin, tables, slews, loads):
    """The default arc of a clock pin, and a when arc for each state where the states differ.

    The states differ where some entry of one lies further than half the bound from the greatest, which the default
    arc holds.
    """
    default = default_arc(pin, "non_unate", tables)
    differ = False
    for table in tables:
        for name in refine.TIMING_TABLES:
            greatest, own = getattr(default, name), getattr(table, name)
            shares = [refine.share(a, b) for a, b in zip(greatest.ravel(), own.ravel())]
            differ |= max(shares) > flop.WHEN_SHARE
    arcs = [default] + (tables if differ else [])
    for arc in arcs:
        arc.timing_type = "rising_edge"
        arc.sense = "non_unate"
    return arcs


def flop_levels(plan, state, captured, clock=1):
    """Levels of the inputs and Q once a clock state's edge has stored captured."""
    levels = {name: 0 for name in plan.inputs}
    levels.update(dict(state.side))
    levels[state.data] = captured
    levels[plan.flop.clock] = clock
    levels[plan.flop.output] = captured
    return levels


def clock_power(plan, states, swept, slews, loads, vdd, leak):
    """Energy (pJ) of Q's rise and fall on the clock's edge, less leakage and C V^2 of the load, averaged over states."""
    rise = np.zeros((len(states), len(slews), len(loads)))
    fall = np.zeros_like(rise)
    for index, state in enumerate(states):
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                point = swept[state][refine.point_key(slew, load)]
                for edge, captured in ((0, 1), (1, 0)):
                    after = leakage.state_when(flop_levels(plan, state, captured))
                    energy = point.energy[edge] - leak[after] * point.span[edge] - captured * load * 1e-12 * vdd**2
                    (rise if captured else fall)[index, i, j] = energy * 1e12
    return rise.mean(axis=0), fall.mean(axis=0)


def pulse_tables(cases, swept, slews):
    """A pulse table (ns) over slews, each entry the greatest over the levels stored."""
    values = np.array([[swept[case][refine.point_key(slew, slew)].value * 1e9 for slew in slews] for case in cases])
    return values.max(axis=0)


def pulse_points(slews):
    """Slews (ns) of a pulse index and of the midpoint of each of its intervals."""
    return sorted(set(map(float, slews)) | set(map(float, refine.midpoints(slews))))


def pulse_round(cases, swept, slews, ramp_factor):
    """The worst midpoint figure of a pulse table, and the index of the next round or None.

    An interval whose midpoint misses by more than the bound gains a point. Where its lower end's pulse is longer
    than its ramp and its upper end's is the ramp itself (the floor), the point is the slew whose ramp equals the
    lower end's pulse, where the table bends; elsewhere it is the midpoint.
    """
    slews = np.asarray(slews, dtype=float)
    grid, middle = pulse_tables(cases, swept, slews), pulse_tables(cases, swept, refine.midpoints(slews))
    figures, added = [], []
    for i, slew in enumerate(refine.midpoints(slews)):
        value = float(np.interp(slew, slews, grid))
        figure = refine.CentreFigure(f"greatest {cases[0].table}", (i, 0), float(slew), 0.0, value, float(middle[i]), refine.share(value, middle[i]))
        figures.append(figure)
        if figure.share <= refine.CONSTRAINT_REFINE_SHARE:
            continue
        bend = grid[i] / ramp_factor
        floored = [any(swept[case][refine.point_key(end, end)].floor for case in cases) for end in slews[i:i + 2]]
        added.append(bend if floored == [False, True] and slews[i] < bend < slews[i + 1] else float(slew))
    grown = np.array(sorted(set(map(float, slews)) | set(added))) if added else None
    return refine.worst(figures), grown


def build_flop_model(plan, area, swept, leak, toggles, vdd, refinement=(), pulses=None):
    """Model of a flop from its clock states, constraint searches, pulses, toggles with Q held, and leakage.

    toggles maps each input to its run record (rise and fall energy in pJ over the slews, and the capacitances in pF).
    pulses maps each pulse table's name to its index (ns) and the worst midpoint figure of each round.
    """
    found = plan.flop
    none = np.array([0.0])
    pulses = pulses or {}
    pulse_arcs = [
        refine.ArcRefinement(found.clock, f"{flop.PULSE} {name}", found.pulse_slews, none, index, none, history)
        for name, (index, history) in sorted(pulses.items())
    ]
    model = CellModel(plan.name, area, plan.slews, refinement=list(refinement) + pulse_arcs, flop=found)
    indexes = {(arc.pin, arc.output): (arc.slews, arc.loads) for arc in refinement}
    model.leakage = {when: power * 1e9 for when, power in leak.items()}

    # inputs, their capacitance and energy with Q held, and their constraints
    for pin in plan.inputs:
        if plan.partial:
            entry = InputPin(pin, None, None)
        else:
            record = toggles[pin]
            entry = InputPin(pin, record["rise_capacitance"], record["fall_capacitance"], power=(np.array(record["rise"]), np.array(record["fall"])))
        entry.clock = pin == found.clock
        entry.nextstate_type = found.pin_types.get(pin, "")
        for kind in flop.CONSTRAINT_KINDS:
            cases = plan.states.get((pin, kind))
            if not cases:
                continue
            related, constrained = indexes.get((pin, kind), (found.related, found.constrained))
            greatest = constraint_tables(cases, swept, related, constrained)
            entry.constraints.append(ConstraintArc(kind, found.clock, greatest.get("rise_constraint"), greatest.get("fall_constraint"), related, constrained))
        if entry.clock and pulses:
            tables = {}
            for name, (index, _) in pulses.items():
                tables[name] = (index, pulse_tables([case for case in plan.pulses if case.table == name], swept, index))
            (rise_index, rise), (fall_index, fall) = tables["rise_constraint"], tables["fall_constraint"]
            entry.constraints.append(ConstraintArc(flop.PULSE, found.clock, rise, fall, rise_index, fall_index=fall_index))
        model.inputs.append(entry)

    # Q on the clock's edge
    output = OutputPin(found.output, found.state[0], plan.loads[found.output])
    if plan.partial:
        model.outputs.append(output)
        return model
    states = plan.states[(found.clock, found.output)]
    slews, loads = indexes.get((found.clock, found.output), (plan.slews, output.loads))
    if len(slews) != len(plan.slews) or len(loads) != len(output.loads):
        output.index[found.clock] = (slews, loads)
    tables = [tables_of_state(state, swept[state], slews, loads) for state in states]
    output.arcs[found.clock] = clock_arcs(found.clock, tables, slews, loads)
    output.power[found.clock] = clock_power(plan, states, swept, slews, loads, vdd, leak)
    model.outputs.append(output)
    return model
