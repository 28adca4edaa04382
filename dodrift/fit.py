"""Sensitivity fit of the canonical gate model"""

import bisect
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.stats import qmc
from sklearn.linear_model import LinearRegression

from . import grid, structure

BOX_SIGMAS = 3.0
# Shift of every PMOS in the run that sets the alpha-power baseline, as a share of its |Vth|
UNIFORM_SHARE = 0.10


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    type: str
    vth: float  # V, signed
    sigma: float  # V
    slope: float = 1.0  # dVth/d(delvto)


def box(devices, ceiling):
    """[(lowest, highest) ΔVth] per device: for a PMOS its mismatch range and the ageing range up to the ceiling.

    An NMOS is held at zero. No corner of this release shifts an NMOS, and an NMOS range of ±3 sigma_m (about ±100 mV on
    nor3_1) bent the fitted PMOS sensitivities enough to miss the unseen points of slow-input falling delays.
    """
    limits = []
    for device in devices:
        if device.sigma <= 0:
            raise FitError(f"{device.name} has a mismatch sigma of {device.sigma}")
        reach = BOX_SIGMAS * device.sigma
        limits.append((-reach, ceiling * abs(device.vth) + reach) if device.type == structure.NBTI_TYPE else (0.0, 0.0))
    return limits


def draw(limits, count, seed):
    """count Latin-hypercube shift vectors in the box, one row each."""
    low, high = np.array(limits).T
    unit = qmc.LatinHypercube(d=len(limits), seed=seed).random(count)
    return low + unit * (high - low)


def unseen(limits, count, seed, fitted):
    """Seeded vectors of the box that are not among the fitted ones."""
    vectors = draw(limits, count, seed)
    for vector in vectors:
        if np.any(np.all(np.isclose(np.asarray(fitted), vector, rtol=0, atol=1e-9), axis=1)):
            raise FitError("an unseen vector equals a fitted one; choose another held-out seed")
    return vectors


def far_corner(devices, limits):
    """Every PMOS at the top of the box and every NMOS unshifted."""
    return np.array([top if device.type == structure.NBTI_TYPE else 0.0 for device, (_, top) in zip(devices, limits)])


def regress(vectors, values, fresh):
    """(χ per device, rms residual, worst residual) of one table entry; a device that the box holds still gets χ = 0.

    The line is fitted through the unshifted sample (fresh), because the aged table is q_fresh + Σ χ·ΔVth and a free
    intercept would put its offset from q_fresh into every aged entry.
    """
    vectors, values = np.asarray(vectors, float), np.asarray(values, float)
    if vectors.ndim != 2 or len(values) != len(vectors):
        raise FitError(f"{len(values)} samples do not match {len(vectors)} shift vectors")
    moved = np.ptp(vectors, axis=0) > 0
    if len(values) <= np.count_nonzero(moved):
        raise FitError(f"{len(values)} samples cannot fit {np.count_nonzero(moved)} sensitivities")
    if not np.all(np.isfinite(values)) or not np.isfinite(fresh):
        raise FitError("a fit sample is not a number")
    model = LinearRegression(fit_intercept=False).fit(vectors[:, moved], values - fresh)
    residuals = values - fresh - model.predict(vectors[:, moved])
    chi = np.zeros(vectors.shape[1])
    chi[moved] = model.coef_
    return chi, float(np.sqrt(np.mean(residuals ** 2))), float(np.max(np.abs(residuals)))


def _save(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(record)) + "\n")


def _load(kind, arc_kind, path, what):
    """A cell record of kind whose arcs are arc_kind, from a file written by _save."""
    try:
        data = json.loads(Path(path).read_text())
        data["arcs"] = [arc_kind(**arc) for arc in data["arcs"]]
        return kind(**data)
    except (TypeError, KeyError, AttributeError, json.JSONDecodeError) as error:
        raise FitError(f"{path} is not {what}: {error}") from None


def _index(points, ran, quantity):
    """{(slew, load): row} of the points where a quantity ran: every point, or those in ran[quantity]."""
    if quantity is None or quantity not in ran:
        return {tuple(point): at for at, point in enumerate(points)}
    allowed = {tuple(point) for point in ran[quantity]}
    return {tuple(point): at for at, point in enumerate(points) if tuple(point) in allowed}


def _check_ran(record, path):
    for arc in record.arcs:
        points = {tuple(point) for point in arc.points}
        if any(not {tuple(point) for point in found} <= points for found in arc.ran.values()):
            raise FitError(f"{path}: a quantity ran at a point that the decks did not")


def _grid_of(grids, quantity, what):
    if quantity not in grids or len(grids[quantity]) != 2:
        raise FitError(f"the {what} holds no grid for {quantity}; characterise the cell again")
    return grids[quantity]


@dataclass
class ArcFit:
    points: list  # [[slew, load]] the fit decks ran
    refined: bool  # a table's fit grid holds added rows or columns
    change_miss: float  # worst miss of the ageing change at a table's cell centres, estimated on its fit grid, over its bound
    chi: dict  # quantity: [[[χ per device], or None where the state was left out, per point] per side state], ns/V
    rms: dict  # quantity: [[rms residual per point] per side state], ns
    worst: dict  # quantity: [[worst residual per point] per side state], ns
    grids: dict = field(default_factory=dict)  # quantity: [slews, loads] of the fit grid between whose points χ is interpolated
    restored: list = field(default_factory=list)  # side states that the screen left out and a corner or held-out run found slowest
    ran: dict = field(default_factory=dict)  # quantity: [[slew, load]] where its output edge ran; every point where absent

    def index(self, quantity=None):
        return _index(self.points, self.ran, quantity)

    def kept(self, state, point):
        """Whether the fit kept a side state at one of its points, in any quantity that ran there."""
        at = self.index()[tuple(point)]
        return any(self.chi[quantity][state][at] is not None for quantity in self.chi)

    def grid(self, quantity):
        return _grid_of(self.grids, quantity, "fit record")


@dataclass
class CellFit:
    cell: str
    devices: list  # names, in netlist order
    types: list
    limits: list  # [[lowest, highest]] per device
    seed: int
    vectors: list  # [[ΔVth per device] per sample]
    arcs: list  # ArcFit per timing group
    alpha: float = 0.0  # alpha-power baseline exponent of the cell
    uniform_shift: float = 0.0  # V on every PMOS in the baseline run
    alphas: list = field(default_factory=list)  # per delay entry of the shipped grid

    def save(self, path):
        _save(self, path)

    @classmethod
    def load(cls, path):
        found = _load(cls, ArcFit, path, "a fit record")
        if any(not isinstance(vector, list) or len(vector) != len(found.devices) for vector in found.vectors):
            raise FitError(f"{path}: a fit vector does not match the devices")
        for arc in found.arcs:
            for states in arc.chi.values():
                if any(len(rows) != len(arc.points) or any(row is not None and len(row) != len(found.devices) for row in rows)
                       for rows in states):
                    raise FitError(f"{path}: a χ table does not match the points or the devices")
        _check_ran(found, path)
        return found


def fit_arc(vectors, samples, fresh, plan, states, grids, refined=False, change_miss=0.0, restored=()):
    """χ of one arc from its samples, samples[sample][point][state] = {edge: bench.Edge}, and the unshifted sample fresh.

    plan maps each point the fit decks ran to the side states they ran there; a state left out of a point gets None.
    """
    from .characterise import QUANTITIES, state_value

    points = sorted(plan)
    chi, rms, worst, ran = {}, {}, {}, {}
    for quantity in QUANTITIES:
        chi[quantity], rms[quantity], worst[quantity] = [], [], []
        ran[quantity] = [list(point) for point in points if took(quantity, samples, point, plan[point])]
        if not all(took(quantity, [fresh], tuple(point), plan[tuple(point)]) for point in ran[quantity]):
            raise FitError(f"the unshifted runs lack the {quantity} of a point that the fit decks ran")
        taken = {tuple(point) for point in ran[quantity]}
        for state in range(states):
            rows = []
            for point in points:
                if state not in plan[point] or point not in taken:
                    rows.append((None, None, None))
                    continue
                values = [state_value(sample[point][state], quantity) for sample in samples]
                row = regress(vectors, values, state_value(fresh[point][state], quantity))
                rows.append((list(map(float, row[0])), row[1], row[2]))
            chi[quantity].append([row[0] for row in rows])
            rms[quantity].append([row[1] for row in rows])
            worst[quantity].append([row[2] for row in rows])
    return ArcFit([list(point) for point in points], refined, change_miss, chi, rms, worst,
                  {quantity: [list(slews), list(loads)] for quantity, (slews, loads) in grids.items()}, list(restored), ran)


def took(quantity, samples, point, states):
    """Whether the runs at a point took the output edge of a quantity, which every sample and side state must agree on."""
    from .characterise import MEASURES

    edge = MEASURES[quantity][0]
    found = {edge in sample[point][state] for sample in samples for state in states}
    if len(found) != 1:
        raise FitError(f"the runs at {point} disagree on whether they took the {edge} output edge")
    return found.pop()


def at_point(index, table, slews, loads, slew, load):
    """One value per device at a point: as simulated where the decks ran, else interpolated on the grid slews by loads.

    index maps each simulated (slew, load) to its row of table, which holds one value per device, or None where the
    side state was left out there. A left-out entry at the point itself gives None; one at a corner of the grid cell that
    interpolation needs fails.
    """
    if (slew, load) in index:
        found = table[index[slew, load]]
        return None if found is None else np.array(found)
    missing = [(s, l) for s in slews for l in loads if (s, l) not in index]
    if missing:
        raise FitError(f"the simulated grid lacks grid point {missing[0]}")
    if len(slews) < 2 or len(loads) < 2:
        raise FitError(f"a grid of {len(slews)} slews and {len(loads)} loads cannot be interpolated")

    # Take the grid cell that bilinear interpolation would, so that only its corners must hold the state
    row = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    cell_slews, cell_loads = slews[row:row + 2], loads[column:column + 2]
    corners = [[table[index[s, l]] for l in cell_loads] for s in cell_slews]
    if any(value is None for pair in corners for value in pair):
        raise FitError(f"the interpolation at {slew} ns and {load} pF needs a side state that was left out")
    devices = len(corners[0][0])
    return np.array([grid.bilinear(cell_slews, cell_loads, [[value[device] for value in pair] for pair in corners], slew, load)
                     for device in range(devices)])


def chi_at(arc_fit, quantity, state, slew, load):
    """χ per device of one entry, fitted where the fit decks ran and interpolated on the table's fit grid elsewhere."""
    slews, loads = arc_fit.grid(quantity)
    if quantity not in arc_fit.chi or not 0 <= state < len(arc_fit.chi[quantity]):
        raise FitError(f"the fit record holds no χ of {quantity} in side state {state}")
    return at_point(arc_fit.index(quantity), arc_fit.chi[quantity][state], slews, loads, slew, load)


def alpha_of(fresh, uniform, shift, overdrive):
    """Exponent of the talk's baseline ∂d/∂Vth = α/(V_gs − V_th)·d, from a fresh and a uniformly shifted delay."""
    if fresh <= 0 or shift <= 0 or overdrive <= 0:
        raise FitError(f"no alpha from a delay of {fresh} ns, a shift of {shift} V and an overdrive of {overdrive} V")
    return (uniform / fresh - 1) * overdrive / shift


# Local sensitivities

@dataclass
class ArcSteps:
    points: list  # [[slew, load]] the step decks ran
    sensitivity: dict  # quantity: [[[s per device], or None where the state was left out, per point] per side state], ns/V
    grids: dict = field(default_factory=dict)  # quantity: [slews, loads] between whose points s is interpolated
    ran: dict = field(default_factory=dict)  # quantity: [[slew, load]] where its output edge ran; every point where absent

    def index(self, quantity=None):
        return _index(self.points, self.ran, quantity)

    def grid(self, quantity):
        return _grid_of(self.grids, quantity, "record of local sensitivities")

    def at(self, quantity, state, slew, load):
        """s per device of one entry and side state, interpolated off the points the step decks ran."""
        slews, loads = self.grid(quantity)
        if quantity not in self.sensitivity or not 0 <= state < len(self.sensitivity[quantity]):
            raise FitError(f"the record holds no sensitivity of {quantity} in side state {state}")
        return at_point(self.index(quantity), self.sensitivity[quantity][state], slews, loads, slew, load)


@dataclass
class CellSteps:
    cell: str
    corner: str
    devices: list  # names, in netlist order
    groups: list  # [[device index]] per parallel group
    sigma: list  # sigma_m per device, V
    vector: list  # the corner's ΔVth per device
    arcs: list  # ArcSteps per timing group
    slope: list = field(default_factory=list)  # dVth/d(delvto) per device; each step moved delvto by sigma over it

    def save(self, path):
        _save(self, path)

    @classmethod
    def load(cls, path):
        found = _load(cls, ArcSteps, path, "a record of local sensitivities")

        # Check every list against the devices
        count = len(found.devices)
        if len(found.sigma) != count or len(found.vector) != count or len(found.slope) != count:
            raise FitError(f"{path}: sigma_m, the slope or the shift vector does not match the {count} devices")
        if sorted(device for group in found.groups for device in group) != list(range(count)):
            raise FitError(f"{path}: the parallel groups do not hold each device once")
        for arc in found.arcs:
            for states in arc.sensitivity.values():
                if any(len(rows) != len(arc.points) or any(row is not None and len(row) != count for row in rows) for rows in states):
                    raise FitError(f"{path}: a sensitivity table does not match the points or the devices")
        _check_ran(found, path)
        return found


def arc_steps(weaker, stronger, groups, sigmas, plan, states, devices, grids):
    """Local sensitivities of one arc from two step decks per parallel group, one each way.

    weaker[group][point][state] and stronger[group][point][state] are bench results of the group's Vth moved by sigmas[group]
    in V in the direction that weakens it and in the other; groups hold device indices. plan maps each point the decks ran
    to its side states, and a state left out gets None. Each member takes an equal share of its group's sensitivity, the
    central difference over the two steps.
    """
    from .characterise import QUANTITIES, state_value

    members = sorted(device for group in groups for device in group)
    if members != list(range(devices)):
        raise FitError(f"the parallel groups {groups} do not hold each of {devices} devices once")
    if not len(weaker) == len(stronger) == len(sigmas) == len(groups):
        raise FitError(f"{len(weaker)} and {len(stronger)} step decks and {len(sigmas)} steps do not match {len(groups)} groups")
    if not all(math.isfinite(sigma) and sigma > 0 for sigma in sigmas):
        raise FitError(f"a step of {sigmas} V is not a positive number")
    points = sorted(plan)
    sensitivity, ran = {}, {}
    for quantity in QUANTITIES:
        sensitivity[quantity] = []
        ran[quantity] = [list(point) for point in points if took(quantity, [*weaker, *stronger], point, plan[point])]
        taken = {tuple(point) for point in ran[quantity]}
        for state in range(states):
            rows = []
            for point in points:
                if state not in plan[point] or point not in taken:
                    rows.append(None)
                    continue
                row = [0.0] * devices
                for group, sigma, up, down in zip(groups, sigmas, weaker, stronger):
                    share = (state_value(up[point][state], quantity) - state_value(down[point][state], quantity)) / (2 * sigma) / len(group)
                    if not math.isfinite(share):
                        raise FitError(f"the step of devices {group} at {point} is not a number")
                    for device in group:
                        row[device] = share
                rows.append(row)
            sensitivity[quantity].append(rows)
    return ArcSteps([list(point) for point in points], sensitivity,
                    {quantity: [list(slews), list(loads)] for quantity, (slews, loads) in grids.items()}, ran)
