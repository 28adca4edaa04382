"""Table interpolation and grid refinement"""

import bisect
from dataclasses import dataclass, field

import numpy as np

MIDPOINT_PCT = 2.0
MIDPOINT_PS = 0.8
MOST_POINTS = 24
DIGITS = 7
# Misses within this relative distance of the worst are taken as tied with it.
TIED = 1e-9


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
    # Round a Python float, because numpy rounds a tie such as 0.00959105 the other way and the same grid read back from
    # JSON would then name other points.
    return round((float(low) + float(high)) / 2, DIGITS)


@dataclass
class Refinement:
    """One table's grid as it grows; values maps (slew, load) to a tuple of table quantities."""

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


def estimate(refinement, values, row, column, point, quantity):
    """Bilinear estimate at a point of one grid cell from that cell's four corners."""
    slews, loads = refinement.slews[row:row + 2], refinement.loads[column:column + 2]
    corners = [[values[slew, load][quantity] for load in loads] for slew in slews]
    return bilinear(slews, loads, corners, *point)


def miss(refinement, values, row, column, point):
    """Worst ratio of interpolation miss to bound at a point of the cell, over the grid's quantities."""
    return max(abs(estimate(refinement, values, row, column, point, quantity) - values[point][quantity])
               / bound(values[point][quantity]) for quantity in refinement.quantities)


def shares(refinement, values, row, column):
    """The centre's miss carried by each axis: the larger of the cell's two edge midpoint misses along it."""
    slew, load = refinement.centre(row, column)
    along_slew = max(miss(refinement, values, row, column, (slew, refinement.loads[at])) for at in (column, column + 1))
    along_load = max(miss(refinement, values, row, column, (refinement.slews[at], load)) for at in (row, row + 1))
    return along_slew, along_load


def axes(along_slew, along_load):
    """(split slews, split loads) for a missed cell from its two shares."""
    larger, smaller = max(along_slew, along_load), min(along_slew, along_load)
    # Split both where halving the larger share alone leaves the cell over its bound and the smaller share is
    # at least what halving leaves, since that axis would be the larger one in the next round.
    both = larger / 2 + smaller > 1 and smaller >= larger / 2
    return (both or along_slew >= along_load or along_slew > 1), (both or along_load > along_slew or along_load > 1)


def needed(refinement, values):
    """Points to simulate next: grid points and cell centres not yet known, then the edge midpoints of missed cells."""
    wanted = [point for point in refinement.grid_points() if point not in values]
    for row, column in refinement.cells():
        centre = refinement.centre(row, column)
        if centre not in values:
            wanted.append(centre)
    if wanted:
        return wanted
    for row, column in chosen(refinement, values):
        slew, load = refinement.centre(row, column)
        wanted += [(slew, refinement.loads[column]), (slew, refinement.loads[column + 1]),
                   (refinement.slews[row], load), (refinement.slews[row + 1], load)]
    return [point for point in dict.fromkeys(wanted) if point not in values]


def missed(refinement, values):
    """Cells whose centre misses the bilinear estimate from its four corners."""
    found, worst = [], 0.0
    refinement.ratios = {}
    for row, column in refinement.cells():
        ratio = miss(refinement, values, row, column, refinement.centre(row, column))
        worst = max(worst, ratio)
        refinement.ratios[row, column] = ratio
        if ratio > 1:
            found.append((row, column))
    refinement.worst = worst
    return found


def chosen(refinement, values):
    """The missed cells to split this round: the worst, with any tied with it."""
    cells = missed(refinement, values)
    return [cell for cell in cells if refinement.ratios[cell] >= (1 - TIED) * refinement.worst]


def step(refinement, values):
    """Add axis points where the worst centres miss, once their edge midpoints are known. Returns whether the grid changed."""
    if needed(refinement, values):
        raise GridError("step needs every grid point, centre and edge midpoint simulated first")
    cells = chosen(refinement, values)
    if not cells:
        refinement.converged = True
        return False
    slews, loads = set(), set()
    for row, column in cells:
        slew, load = refinement.centre(row, column)
        split_slew, split_load = axes(*shares(refinement, values, row, column))
        if split_slew:
            slews.add(slew)
        if split_load:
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
