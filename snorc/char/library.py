# Cell characterisation into NLDM tables

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from snorc import kit
from snorc.char import function, leakage, measure


class CharacteriseError(Exception):
    pass


@dataclass
class ArcTables:
    pin: str
    sense: str
    when: str = ""
    sdf_cond: str = ""
    cell_rise: np.ndarray = None
    cell_fall: np.ndarray = None
    rise_transition: np.ndarray = None
    fall_transition: np.ndarray = None


@dataclass
class InputPin:
    name: str
    rise_capacitance: float  # pF
    fall_capacitance: float

    @property
    def capacitance(self):
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class CellModel:
    name: str
    area: float
    output: str
    function: str
    slews: np.ndarray  # ns
    loads: np.ndarray  # pF
    inputs: list = field(default_factory=list)
    arcs: dict = field(default_factory=dict)  # pin -> [default ArcTables, when ArcTables ...]
    power: dict = field(default_factory=dict)  # pin -> (rise_power, fall_power) in pJ
    leakage: dict = field(default_factory=dict)  # when -> nW
    transients: int = 0


def tables_of_state(state, results, slews, loads):
    """Per-state delay and transition tables (ns) from the grid results."""
    shape = (len(slews), len(loads))
    first = np.zeros((2,) + shape)
    second = np.zeros((2,) + shape)
    for i in range(len(slews)):
        for j in range(len(loads)):
            point = results[f"{i}_{j}"]
            first[:, i, j] = point.delay[0] * 1e9, point.transition[0] * 1e9
            second[:, i, j] = point.delay[1] * 1e9, point.transition[1] * 1e9
    rise, fall = (first, second) if state.sense == "positive_unate" else (second, first)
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


def slowest(pin, sense, tables):
    """Default arc: at each entry, the delay and transition of the state whose delay is largest there."""
    if not tables:
        raise CharacteriseError(f"pin {pin}: no arc state to take the slowest of")
    default = ArcTables(pin=pin, sense=sense)
    for delay_name, transition_name in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        delays = np.stack([getattr(table, delay_name) for table in tables])
        transitions = np.stack([getattr(table, transition_name) for table in tables])
        pick = np.argmax(delays, axis=0)
        setattr(default, delay_name, np.take_along_axis(delays, pick[None], axis=0)[0])
        setattr(default, transition_name, np.take_along_axis(transitions, pick[None], axis=0)[0])
    return default


def pin_arcs(pin, sense, tables):
    """Default arc first, then a `when` arc for each state that has a condition; a lone state is the default alone."""
    return [slowest(pin, sense, tables)] + [table for table in tables if table.when]


def _sweep_job(job):
    cell, state, conditions, run_dir = job
    return state, measure.sweep(cell, state, conditions, run_dir)


def _leakage_job(job):
    cell, inputs, ports, netlist, corner, run_dir, model_set = job
    return leakage.leakage(cell, inputs, ports, netlist, corner, run_dir, model_set)


def _grid(kit_cell, output):
    """Index grid of the kit's delay tables for this cell; every table of the cell must share it."""
    pin = kit_cell.get_group("pin", output)
    grids = set()
    for timing in pin.get_groups("timing"):
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables = timing.get_groups(name)
            if len(tables) != 1 or any(table.get(axis) is None for table in tables for axis in ("index_1", "index_2")):
                raise CharacteriseError(f"{kit_cell.args[0]}: kit table {name} of {output} has no index of its own, snorc reads grids from the tables")
            grids.add(tuple(tuple(np.asarray(tables[0].get_array(axis)).ravel()) for axis in ("index_1", "index_2")))
    if len(grids) != 1:
        raise CharacteriseError(f"{kit_cell.args[0]}: kit tables of {output} use {len(grids)} grids, snorc expects one")
    slews, loads = grids.pop()
    return np.array(slews), np.array(loads)


def _unquote(value):
    return str(value).strip().strip('"')


def plan_cell(cell, library):
    """Pins, function, grid and arc states of one cell."""
    if cell not in library.cells:
        raise CharacteriseError(f"cell {cell}: not in the kit Liberty of {library.corner.name}")
    kit_cell = library.cells[cell]
    ports, _ = kit.kit_subckt(cell)
    inputs, outputs = [], []
    for pin in kit_cell.get_groups("pin"):
        direction = _unquote(pin["direction"])
        (inputs if direction == "input" else outputs).append(_unquote(pin.args[0]))
    if len(outputs) != 1:
        raise CharacteriseError(f"cell {cell}: {len(outputs)} outputs, snorc characterises one")
    output = outputs[0]
    text = _unquote(kit_cell.get_group("pin", output)["function"])
    logic = function.Function(text)
    inputs = [port for port in ports if port in inputs]
    states = {pin: function.sensitising_states(logic, pin, output, inputs) for pin in inputs}
    slews, loads = _grid(kit_cell, output)
    return inputs, output, text, ports, states, slews, loads


def characterise(cells, corner_name, netlist_dir, run_root, jobs=None, progress=print, model_set="combined"):
    corner = kit.corner(corner_name)
    kit.model_includes(corner.name, models=model_set)
    library = kit.read_kit_liberty(corner.name, cells)
    jobs = jobs or os.cpu_count() or 1
    models = []
    for cell in cells:
        netlist = Path(netlist_dir) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"cell {cell}: no extracted netlist {netlist}, run snorc extract first")
        inputs, output, text, ports, states, slews, loads = plan_cell(cell, library)
        conditions = measure.Conditions(
            corner=corner,
            netlist=netlist,
            ports=ports,
            slews=slews * 1e-9,
            loads=loads * 1e-12,
            ramp_factor=measure.ramp_factor(library),
            input_threshold=library.threshold("input_threshold_pct_rise") / 100,
            slew_low=library.threshold("slew_lower_threshold_pct_rise") / 100,
            slew_high=library.threshold("slew_upper_threshold_pct_rise") / 100,
            slew_derate=library.threshold("slew_derate_from_library"),
            model_set=model_set,
        )
        _check_thresholds(library)
        # Every ngspice process gets a folder of its own, because each reads the .spiceinit of its folder
        # while the others start.
        run_dir = Path(run_root) / corner.name / cell
        sweep_jobs = [(cell, state, conditions, run_dir / state.label) for pin in inputs for state in states[pin]]
        progress(f"{cell} at {corner.name}: {len(sweep_jobs)} arc states x {len(slews) * len(loads)} points on {jobs} processes")

        with ProcessPoolExecutor(max_workers=jobs) as pool:
            leak_future = pool.submit(_leakage_job, (cell, inputs, ports, netlist, corner, run_dir / "leakage", model_set))
            swept = {}
            for state, results in pool.map(_sweep_job, sweep_jobs):
                swept[state] = results
                progress(f"  {state.label} ({state.when}) done")
            leak = leak_future.result()

        model = CellModel(cell, kit.kit_area(cell), output, text, slews, loads)
        model.leakage = {when: power * 1e9 for when, power in leak.items()}
        model.transients = sum(len(results) for results in swept.values())
        for pin in inputs:
            pin_states = states[pin]
            tables = [tables_of_state(state, swept[state], slews, loads) for state in pin_states]
            model.arcs[pin] = pin_arcs(pin, function.timing_sense(pin_states), tables)
            model.inputs.append(_pin_capacitance(pin, pin_states, swept, corner.vdd))
            model.power[pin] = _internal_power(pin_states, swept, slews, loads, corner.vdd, leak, inputs)
        models.append(model)
    return library, models


def _check_thresholds(library):
    for edge in ("rise", "fall"):
        if library.threshold(f"input_threshold_pct_{edge}") != library.threshold(f"output_threshold_pct_{edge}"):
            raise CharacteriseError("input and output delay thresholds differ, snorc measures one threshold")
        for name in ("input_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
            if library.threshold(f"{name}_rise") != library.threshold(f"{name}_fall"):
                raise CharacteriseError(f"{name} differs between rise and fall, snorc measures one")


def _pin_capacitance(pin, states, swept, vdd):
    """Charge over swing, averaged over every point of every sensitising state (pF)."""
    rise = [point.charge[0] for state in states for point in swept[state].values()]
    fall = [point.charge[1] for state in states for point in swept[state].values()]
    rise_cap, fall_cap = np.mean(rise) / vdd * 1e12, -np.mean(fall) / vdd * 1e12
    if rise_cap <= 0 or fall_cap <= 0:
        raise CharacteriseError(f"pin {pin}: charge over swing gives {rise_cap:.3g} and {fall_cap:.3g} pF")
    return InputPin(pin, rise_cap, fall_cap)


def _after_state(state, pin_level, inputs):
    levels = dict(state.side)
    levels[state.pin] = pin_level
    return leakage.state_when({name: levels[name] for name in inputs})


def _internal_power(states, swept, slews, loads, vdd, leak, inputs):
    """Energy (pJ) drawn from the supplies per output edge, less leakage and the load's C V^2, averaged over states."""
    rise = np.zeros((len(states), len(slews), len(loads)))
    fall = np.zeros_like(rise)
    for index, state in enumerate(states):
        positive = state.sense == "positive_unate"
        for i in range(len(slews)):
            for j, load in enumerate(loads):
                point = swept[state][f"{i}_{j}"]
                for edge, pin_level in ((0, 1), (1, 0)):
                    energy = point.energy[edge] - leak[_after_state(state, pin_level, inputs)] * point.span[edge]
                    output_rises = positive == (edge == 0)
                    if output_rises:
                        rise[index, i, j] = (energy - load * 1e-12 * vdd**2) * 1e12
                    else:
                        fall[index, i, j] = energy * 1e12
    return rise.mean(axis=0), fall.mean(axis=0)
