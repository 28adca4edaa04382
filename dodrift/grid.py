"""Table interpolation and grid refinement"""

import bisect
from dataclasses import dataclass, field

import numpy as np

MIDPOINT_PCT = 2.0
MIDPOINT_PS = 0.8
MOST_POINTS = 16
# Each round splits only the cells within this share of the worst miss, so fewer points are spent per axis.
GREEDY = 0.8
DIGITS = 7


class GridError(ValueError):
    pass


def bilinear(slews, loads, values, slew, load):
    """Bilinear interpolation in a table indexed [slew][load]; outside the grid the end intervals are extended."""
    slews, loads, values = np.asarray(slews, float), np.asarray(loads, float), np.asarray(values, float)
    if values.shape != (len(slews), len(loads)):
        raise GridError(f"table of shape {values.shape} does not match indices of {len(slews)} and {len(loads)}")
    if len(slews) < 2 or len(loads) < 2 or np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0):
        raise GridError("each index needs two or more rising values")
    if not np.all(np.isfinite(values)):
        raise GridError("table holds a value that is not a number")
    row = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    x = (slew - slews[row]) / (slews[row + 1] - slews[row])
    y = (load - loads[column]) / (loads[column + 1] - loads[column])
    corners = values[row:row + 2, column:column + 2]
    return float((1 - x) * (1 - y) * corners[0, 0] + (1 - x) * y * corners[0, 1] + x * (1 - y) * corners[1, 0] + x * y * corners[1, 1])


def bound(value):
    """Allowed miss at a midpoint, in ns."""
    return max(MIDPOINT_PCT / 100 * abs(value), MIDPOINT_PS * 1e-3)


def midpoint(low, high):
    return round((low + high) / 2, DIGITS)


@dataclass
class Refinement:
    """One arc's grid as it grows; values maps (slew, load) to a tuple of table quantities."""

    slews: list
    loads: list
    quantities: tuple = (0, 1, 2, 3)  # which entries of each value tuple this grid must serve
    added_slews: list = field(default_factory=list)
    added_loads: list = field(default_factory=list)
    converged: bool = False
    failed: str = ""
    worst: float = 0.0  # worst centre miss as a share of its bound, at the last check
    ratios: dict = field(default_factory=dict, repr=False)

    def cells(self):
        return [(row, column) for row in range(len(self.slews) - 1) for column in range(len(self.loads) - 1)]

    def centre(self, row, column):
        return (midpoint(self.slews[row], self.slews[row + 1]), midpoint(self.loads[column], self.loads[column + 1]))

    def grid_points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]


def _miss(estimate, found, quantities):
    """Worst ratio of interpolation miss to bound over the chosen quantities."""
    return max(abs(estimate[at] - found[at]) / bound(found[at]) for at in quantities)


def needed(refinement, values):
    """Points to simulate next: grid points and cell centres not yet known, then the edge midpoints of missed cells."""
    wanted = [point for point in refinement.grid_points() if point not in values]
    for row, column in refinement.cells():
        centre = refinement.centre(row, column)
        if centre not in values:
            wanted.append(centre)
    if wanted:
        return wanted
    for row, column in _chosen(refinement, values):
        slew, load = refinement.centre(row, column)
        wanted += [(slew, refinement.loads[column]), (slew, refinement.loads[column + 1]),
                   (refinement.slews[row], load), (refinement.slews[row + 1], load)]
    return [point for point in dict.fromkeys(wanted) if point not in values]


def missed(refinement, values):
    """Cells whose centre misses the bilinear estimate from its four corners."""
    found, worst = [], 0.0
    refinement.ratios = {}
    for row, column in refinement.cells():
        corners = [values[refinement.slews[row + a], refinement.loads[column + b]] for a in (0, 1) for b in (0, 1)]
        estimate = np.mean(corners, axis=0)
        ratio = _miss(estimate, values[refinement.centre(row, column)], refinement.quantities)
        worst = max(worst, ratio)
        refinement.ratios[row, column] = ratio
        if ratio > 1:
            found.append((row, column))
    refinement.worst = worst
    return found


def _chosen(refinement, values):
    """The missed cells to split this round: those within GREEDY of the worst."""
    cells = missed(refinement, values)
    return [cell for cell in cells if refinement.ratios[cell] >= GREEDY * refinement.worst]


def step(refinement, values):
    """Add axis points where centres miss, once their edge midpoints are known. Returns whether the grid changed."""
    if needed(refinement, values):
        raise GridError("step needs every grid point, centre and edge midpoint simulated first")
    cells = _chosen(refinement, values)
    if not cells:
        refinement.converged = True
        return False
    slews, loads = set(), set()
    for row, column in cells:
        slew, load = refinement.centre(row, column)
        along_slew = max(_miss(np.mean([values[refinement.slews[row], refinement.loads[at]],
                                        values[refinement.slews[row + 1], refinement.loads[at]]], axis=0),
                               values[slew, refinement.loads[at]], refinement.quantities) for at in (column, column + 1))
        along_load = max(_miss(np.mean([values[refinement.slews[at], refinement.loads[column]],
                                        values[refinement.slews[at], refinement.loads[column + 1]]], axis=0),
                               values[refinement.slews[at], load], refinement.quantities) for at in (row, row + 1))
        # Split the axis that carries more of the centre's miss, and the other only where it misses alone.
        if along_slew >= along_load or along_slew > 1:
            slews.add(slew)
        if along_load > along_slew or along_load > 1:
            loads.add(load)
    refinement.slews = sorted(set(refinement.slews) | slews)
    refinement.loads = sorted(set(refinement.loads) | loads)
    refinement.added_slews = sorted(set(refinement.added_slews) | slews)
    refinement.added_loads = sorted(set(refinement.added_loads) | loads)
    if len(refinement.slews) > MOST_POINTS or len(refinement.loads) > MOST_POINTS:
        refinement.failed = (f"needs more than {MOST_POINTS} points per axis "
                             f"({len(refinement.slews)} slews, {len(refinement.loads)} loads); worst centre miss "
                             f"{refinement.worst:.2f} times its bound")
    return True
