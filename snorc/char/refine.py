# Grid refinement: the centre of every grid cell checked, and points added where the bound needs them

from dataclasses import dataclass

import numpy as np

# signoff's arcs bound for a delay or slew: 5% or 2 ps, whichever is larger
BOUND_SHARE, BOUND_NS = 0.05, 0.002
# a centre above this share of the bound adds points to its grid cell
REFINE_SHARE = 0.5
# A constraint table's centre adds points only past the whole bound. signoff checks constraints at grid points
# alone, and at half the bound sdfxtp_1's D setup tables grew from 3 x 3 to 9 x 9 at tt.
CONSTRAINT_REFINE_SHARE = 1.0
# A constraint table takes one round, because each entry is a search of about 14 transients. At tt a second round
# grew sdfxtp_1's D setup tables to 8 x 6 for a worst centre of 1.02 of the bound.
CONSTRAINT_ROUNDS = 1
# a table whose centres still exceed this share after the last round leaves its cell out of the corner
LEAVE_SHARE = 1.0
ROUNDS = 2
# both axes gain a midpoint where their second differences are within this factor
AXIS_FACTOR = 2.0
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class RefineError(Exception):
    pass


def point_key(slew, load):
    """Name of a point by its index values (ns, pF), the same in a deck's records and in the run records."""
    return f"{float(slew):.10g}_{float(load):.10g}"


def midpoints(values):
    values = np.asarray(values, dtype=float)
    return 0.5 * (values[:-1] + values[1:])


def grid_points(slews, loads):
    """(key, slew, load) of every point of a grid, slew by slew."""
    return [(point_key(slew, load), slew, load) for slew in slews for load in loads]


def centre_points(slews, loads):
    """(key, slew, load) of the centre of every grid cell: the linear midpoint of both of its index intervals."""
    return grid_points(midpoints(slews), midpoints(loads))


def _interval(values, value, axis):
    """Index of the interval that holds value; the last interval holds the last point."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise RefineError(f"{axis} index {list(values)} is not increasing with two points or more")
    if not values[0] <= value <= values[-1]:
        raise RefineError(f"{axis} {value:g} lies outside the index {values[0]:g} to {values[-1]:g}")
    return min(int(np.searchsorted(values, value, side="right")) - 1, len(values) - 2)


def bilinear(table, slews, loads, slew, load):
    """Value of a table at (slew, load), linear in both index values as OpenSTA interpolates."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(slews), len(loads)):
        raise RefineError(f"table of {table.shape} does not fit an index of {len(slews)} x {len(loads)}")
    i = _interval(slews, slew, "slew")
    j = _interval(loads, load, "load")
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return (
        (1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
        + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1]
    )


def share(table_value, simulated):
    """Distance of an interpolated value from the simulated one, as a share of 5% or 2 ps, whichever is larger."""
    if not (np.isfinite(table_value) and np.isfinite(simulated)):
        raise RefineError(f"a table value of {table_value} against {simulated} simulated has no share")
    return abs(table_value - simulated) / max(BOUND_SHARE * abs(simulated), BOUND_NS)


@dataclass
class CentreFigure:
    table: str  # the arc state's label or "default", and the table's name
    cell: tuple  # (i, j), the grid cell whose centre this is
    slew: float  # ns
    load: float  # pF
    interpolated: float  # ns
    simulated: float  # ns
    share: float


def centre_figures(label, tables, centres, slews, loads):
    """Figure of every centre of each timing table of one arc state.

    tables maps a table's name to its values on the grid, centres to the simulated values at the centres of the
    grid cells. A three-state disable arc has delay tables alone.
    """
    figures = []
    middle_slews, middle_loads = midpoints(slews), midpoints(loads)
    names = [name for name in TIMING_TABLES + CONSTRAINT_TABLES if name in tables]
    if not names or sorted(names) != sorted(tables) or sorted(tables) != sorted(centres):
        raise RefineError(f"{label}: tables {sorted(tables)} against centres {sorted(centres)}, timing tables {', '.join(TIMING_TABLES + CONSTRAINT_TABLES)}")
    for name in names:
        values, simulated = np.asarray(tables[name]), np.asarray(centres[name])
        if simulated.shape != (len(middle_slews), len(middle_loads)):
            raise RefineError(f"{label} {name}: {simulated.shape} centre values for a grid of {len(slews)} x {len(loads)}")
        for i, slew in enumerate(middle_slews):
            for j, load in enumerate(middle_loads):
                value = bilinear(values, slews, loads, slew, load)
                figures.append(CentreFigure(f"{label} {name}", (i, j), slew, load, value, simulated[i, j], share(value, simulated[i, j])))
    return figures


def _second_difference(values, index, lower):
    """Second divided difference of values over the points lower, lower + 1 and lower + 2 of index."""
    x, f = index[lower:lower + 3], values[lower:lower + 3]
    return 2 * ((f[2] - f[1]) / (x[2] - x[1]) - (f[1] - f[0]) / (x[1] - x[0])) / (x[2] - x[0])


def axis_error(values, index, lower):
    """Estimated error at the middle of interval lower from the curvature along one axis.

    Linear interpolation misses a curve f by h^2 |f''| / 8 at the middle of an interval of width h. f'' is taken at
    both ends of the interval, from the three points around each that the index holds, and the larger is used.
    """
    values, index = np.asarray(values, dtype=float), np.asarray(index, dtype=float)
    width = index[lower + 1] - index[lower]
    curvatures = [abs(_second_difference(values, index, start)) for start in (lower - 1, lower) if 0 <= start and start + 2 < len(index)]
    return width**2 * max(curvatures, default=0.0) / 8


def axes(table, slews, loads, cell):
    """Axes that gain their midpoint in a grid cell: the one whose second difference across the cell is larger, and
    both where the two are within a factor of 2."""
    table = np.asarray(table, dtype=float)
    i, j = cell
    by_slew = max(axis_error(table[:, column], slews, i) for column in (j, j + 1))
    by_load = max(axis_error(table[row, :], loads, j) for row in (i, i + 1))
    if by_slew > AXIS_FACTOR * by_load:
        return {"slew"}
    if by_load > AXIS_FACTOR * by_slew:
        return {"load"}
    return {"slew", "load"}


def refined(slews, loads, figures, tables, threshold=REFINE_SHARE):
    """Index of the next round, or None where no centre exceeds the share that refines.

    tables maps each figure's table name to its values on the grid. The kit's points stay, and every point added is
    the midpoint of an interval.
    """
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    split_slews, split_loads = set(), set()
    for figure in figures:
        if figure.share <= threshold:
            continue
        chosen = axes(tables[figure.table], slews, loads, figure.cell)
        if "slew" in chosen:
            split_slews.add(figure.cell[0])
        if "load" in chosen:
            split_loads.add(figure.cell[1])
    if not split_slews and not split_loads:
        return None
    new_slews = np.sort(np.concatenate([slews, [0.5 * (slews[i] + slews[i + 1]) for i in sorted(split_slews)]]))
    new_loads = np.sort(np.concatenate([loads, [0.5 * (loads[j] + loads[j + 1]) for j in sorted(split_loads)]]))
    return new_slews, new_loads


def worst(figures):
    """The figure with the greatest share; the first of equal ones."""
    if not figures:
        raise RefineError("no centre figure to judge")
    best = figures[0]
    for figure in figures[1:]:
        if figure.share > best.share:
            best = figure
    return best


@dataclass
class ArcRefinement:
    """What the centres of one arc gave in each round, and the index it ends with."""

    pin: str
    output: str
    kit_slews: np.ndarray
    kit_loads: np.ndarray
    slews: np.ndarray = None
    loads: np.ndarray = None
    rounds: list = None  # the worst CentreFigure of each index judged, kit's first

    @property
    def before(self):
        return self.rounds[0]

    @property
    def after(self):
        return self.rounds[-1]

    @property
    def left_out(self):
        return self.after.share > LEAVE_SHARE

    def summary(self):
        def entry(figure):
            return {"share": float(figure.share), "table": figure.table, "slew": float(figure.slew), "load": float(figure.load),
                    "interpolated": float(figure.interpolated), "simulated": float(figure.simulated)}

        return {
            "arc": f"{self.pin}-{self.output}",
            "kit_index": [list(map(float, self.kit_slews)), list(map(float, self.kit_loads))],
            "index": [list(map(float, self.slews)), list(map(float, self.loads))],
            "added": [len(self.slews) - len(self.kit_slews), len(self.loads) - len(self.kit_loads)],
            "rounds": [entry(figure) for figure in self.rounds],
            "left_out": bool(self.left_out),
        }
