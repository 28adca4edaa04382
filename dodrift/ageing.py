"""Aged corner characterisation"""

import bisect
import math
import statistics
from dataclasses import dataclass, field

import numpy as np
from scipy.stats import qmc

from . import bench, characterise, fit, grid, model, netlists, profiles, structure
from .characterise import QUANTITIES, state_value
from .prove.heldout import unphysical_drops as heldout_unphysical

HELDOUT_PCT = 5.0
HELDOUT_PS = 2.0
# A modelled drop below fresh smaller than this is within what the bench resolves (the arc bound's measurement share)
RESOLUTION_PS = 0.2
# An aged run lasts this many times the fresh run's settle time at the same point, plus the input ramp.
SETTLE_FACTOR = 1.5
# A side state may be left out of the fit and step decks where it is at least this much faster than the slowest.
SCREEN_PCT = 10.0
# Relative slack on the screen's limit, so that a gap of exactly SCREEN_PCT survives rounding
SCREEN_SLACK = 1e-12


def heldout_bound(value):
    """Allowed miss of the model against a direct run, in ns."""
    return max(HELDOUT_PCT / 100 * abs(value), HELDOUT_PS * 1e-3)


def combined(results, quantity):
    """A table entry from one point's side states: the largest delay or transition."""
    return max(state_value(result, quantity) for result in results.values())


@dataclass
class Miss:
    """The worst entry of one table against the direct runs."""

    ratio: float = 0.0
    where: str = ""
    slew: float = 0.0
    load: float = 0.0
    model: float = 0.0
    direct: float = 0.0

    def text(self):
        return (f"{self.ratio:.2f} times its bound at {self.where}, {self.slew:g} ns and {self.load * 1e3:g} fF "
                f"(model {self.model * 1e3:.2f} ps, direct {self.direct * 1e3:.2f} ps)")


@dataclass
class Judgement:
    """Held-out result of one cell at one corner."""

    misses: dict = field(default_factory=dict)  # (arc index, quantity): Miss
    invariant: list = field(default_factory=list)  # [arc index, quantity, slew, load, fresh, model, direct, physical, unshifted]


# Upper edges of the held-out histogram's bins, as shares of the bound
BINS = (0.25, 0.5, 0.75, 1.0, 1.5, 2.0, float("inf"))


def worst_miss(tables, direct, where, misses, counts=None):
    """Update misses with the model tables against direct runs at their grid points, and counts with a histogram of them."""
    for at, arc in enumerate(tables.arcs):
        for quantity, table in arc.tables.items():
            if not table.states:
                continue
            for slew, row in zip(table.slews, table.values):
                for load, value in zip(table.loads, row):
                    if (slew, load) not in direct[at]:
                        raise bench.BenchError(f"{tables.cell}: no direct run at {where}, {slew} ns and {load} pF")
                    if len(direct[at][slew, load]) != len(arc.states):
                        raise bench.BenchError(f"{tables.cell}: the direct runs at {where}, {slew} ns and {load} pF lack a side state")
                    measured = combined(direct[at][slew, load], quantity)
                    if not math.isfinite(measured):
                        raise bench.BenchError(f"{tables.cell}: the direct run at {where}, {slew} ns and {load} pF is not a number")
                    ratio = abs(value - measured) / heldout_bound(measured)
                    if counts is not None:
                        bins = counts.setdefault(f"{arc.label}/{quantity}", [0] * len(BINS))
                        bins[next(index for index, edge in enumerate(BINS) if ratio <= edge)] += 1
                    found = misses.setdefault((at, quantity), Miss())
                    if ratio > found.ratio:
                        misses[at, quantity] = Miss(ratio, where, slew, load, value, measured)


def state_misses(tables, direct, where, misses):
    """Update misses with the worst side-state entry of each table of more than one state against the direct run of that
    same state; reported only, because the table judges its slowest state, while every state within 3 sigma of it enters
    the sigma."""
    for at, arc in enumerate(tables.arcs):
        for quantity, table in arc.tables.items():
            if len(table.states) < 2:
                continue
            for state, values in enumerate(table.states):
                for slew, row in zip(table.slews, values):
                    for load, value in zip(table.loads, row):
                        if value is None:
                            continue
                        runs = direct[at].get((slew, load), {})
                        if state not in runs:
                            raise bench.BenchError(f"{tables.cell}: no direct run of side state {state} at {where}, {slew} ns "
                                                   f"and {load} pF")
                        measured = state_value(runs[state], quantity)
                        ratio = abs(value - measured) / heldout_bound(measured)
                        if ratio > misses.setdefault((at, quantity), Miss()).ratio:
                            misses[at, quantity] = Miss(ratio, f"{where}, side state {state}", slew, load, value, measured)


def invariant(fresh, aged, direct, unshifted):
    """[arc index, quantity, slew, load, fresh, model, direct, physical, unshifted] of every written delay entry that the
    model puts below fresh by more than the bench resolves.

    The direct run is judged against an unshifted run with the same window (unshifted), not against the fresh table, since
    the two windows alone move an entry by up to 0.5 ps.
    """
    found = []
    for at, (fresh_arc, aged_arc) in enumerate(zip(fresh.arcs, aged.arcs)):
        if not aged_arc.converged:
            continue
        for quantity in ("cell_rise", "cell_fall"):
            fresh_table, aged_table = fresh_arc.tables[quantity], aged_arc.tables[quantity]
            if not aged_table.states:
                continue
            for slew, fresh_row, aged_row in zip(aged_table.slews, fresh_table.values, aged_table.values):
                for load, before, after in zip(aged_table.loads, fresh_row, aged_row):
                    if after < before - RESOLUTION_PS * 1e-3:
                        measured = combined(direct[at][slew, load], quantity)
                        reference = combined(unshifted[at][slew, load], quantity)
                        found.append([at, quantity, slew, load, before, after, measured, measured < reference, reference])
    return found


# Windows

def settle_times(fresh):
    """{(arc, state, slew, load): {output edge: ns}} of every fresh run, from the fresh table record."""
    if fresh.corner != profiles.FRESH or len(fresh.settled) != len(fresh.arcs):
        raise bench.BenchError(f"{fresh.cell}: the fresh table record holds no settle times; characterise it at fresh again")
    found = {}
    for at, rows in enumerate(fresh.settled):
        for slew, load, state, rise, fall in rows:
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (rise, fall)):
                raise bench.BenchError(f"{fresh.cell}: a garbled settle time at {slew} ns and {load} pF")
            found[at, state, slew, load] = {"rise": rise, "fall": fall}
    return found


def sized_window(conditions, slew, load, settled):
    """The window of an aged run: the fresh run's settle time times SETTLE_FACTOR plus the input ramp, with the fresh
    run's time steps."""
    fresh = bench.fresh_window(conditions, slew, load)
    return bench.Window(bench.LEAD + SETTLE_FACTOR * settled + bench.full_ramp(conditions, slew), fresh.step, fresh.largest)


class Windows:
    """The sized Window of each input edge of an aged run, from the fresh record of the same cell."""

    def __init__(self, conditions, arcs, fresh):
        self.conditions, self.arcs, self.cell = conditions, arcs, fresh.cell
        self.settled = settle_times(fresh)

    def __call__(self, run):
        settled = self.settled.get((run.arc, run.state, run.slew, run.load))
        if settled is None:
            raise bench.BenchError(f"{self.cell}: no fresh run of {self.arcs[run.arc].name} state {run.state} at {run.slew} ns "
                                   f"and {run.load} pF sizes the window of its aged run")
        arc = self.arcs[run.arc]
        return tuple(sized_window(self.conditions, run.slew, run.load, settled[arc.output_edge(edge)]) for edge in ("rise", "fall"))


# Fit grid

def _along(axis, values, at):
    """Linear interpolation on one axis of known values {coordinate: ns}."""
    row = min(max(bisect.bisect_right(axis, at) - 1, 0), len(axis) - 2)
    share = (at - axis[row]) / (axis[row + 1] - axis[row])
    return (1 - share) * values[axis[row]] + share * values[axis[row + 1]]


def fit_grid(shipped_slews, shipped_loads, slews, loads, change, reference):
    """(slews, loads, worst) of the grid that a table's fit and step decks run: the shipped grid plus those added rows and
    columns of the written grid (slews by loads) where the ageing change misses its bilinear estimate.

    change and reference map every written point to the ageing change and to the aged value that sets its bound. Each
    round adds the row or column of the worst missed point, so that a bend in one row adds that row only; worst is the
    largest remaining miss over its bound.
    """
    if not set(shipped_slews) <= set(slews) or not set(shipped_loads) <= set(loads):
        raise grid.GridError("the written grid does not hold every shipped point")
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in change or (slew, load) not in reference]
    if missing:
        raise grid.GridError(f"no ageing change at {missing[0]}")
    if not all(math.isfinite(value) for value in list(change.values()) + list(reference.values())):
        raise grid.GridError("an ageing change is not a number")
    run_slews, run_loads = sorted(shipped_slews), sorted(shipped_loads)
    while True:
        table = [[change[slew, load] for load in run_loads] for slew in run_slews]
        worst, where = 0.0, None
        for slew in slews:
            for load in loads:
                if slew in run_slews and load in run_loads:
                    continue
                ratio = abs(grid.bilinear(run_slews, run_loads, table, slew, load) - change[slew, load]) / grid.bound(reference[slew, load])
                if ratio > worst:
                    worst, where = ratio, (slew, load)
        if worst <= 1:
            return run_slews, run_loads, worst
        slew, load = where
        if slew in run_slews:
            run_loads = sorted(run_loads + [load])
        elif load in run_loads:
            run_slews = sorted(run_slews + [slew])
        else:
            # Add the axis along which the point misses more
            along_slew = abs(_along(run_slews, {row: change[row, load] for row in run_slews}, slew) - change[slew, load])
            along_load = abs(_along(run_loads, {column: change[slew, column] for column in run_loads}, load) - change[slew, load])
            if along_slew >= along_load:
                run_slews = sorted(run_slews + [slew])
            else:
                run_loads = sorted(run_loads + [load])


# Side-state screen

def faster(value, slowest):
    """Whether a state's value lies at least SCREEN_PCT below the slowest state's."""
    return slowest - value > 0 and slowest - value >= SCREEN_PCT / 100 * abs(slowest) * (1 - SCREEN_SLACK)


def screen_states(states, shipped_slews, shipped_loads, written_slews, written_loads, references):
    """{shipped point: side states kept} of one arc.

    references are the screening runs, each {point: {state: bench result}} at every shipped point. A state is left out
    at the four corners of a shipped grid cell that holds no added point where every screening run shows it SCREEN_PCT
    faster than the slowest state in every table quantity at all four corners. A point keeps a state wherever any grid
    cell that it bounds keeps it, because interpolation there needs it.
    """
    every = tuple(range(states))
    points = [(slew, load) for slew in shipped_slews for load in shipped_loads]
    for reference in references:
        for point in points:
            if point not in reference or sorted(reference[point]) != list(every):
                raise bench.BenchError(f"the screening runs lack a side state at {point[0]} ns and {point[1]} pF")
    if states == 1:
        return {point: every for point in points}

    passes = {}
    for row in range(len(shipped_slews) - 1):
        for column in range(len(shipped_loads) - 1):
            low_slew, high_slew = shipped_slews[row], shipped_slews[row + 1]
            low_load, high_load = shipped_loads[column], shipped_loads[column + 1]
            added = any(low_slew < slew < high_slew for slew in written_slews) or any(low_load < load < high_load for load in written_loads)
            corners = [(low_slew, low_load), (low_slew, high_load), (high_slew, low_load), (high_slew, high_load)]
            for state in every:
                passes[row, column, state] = not added and all(
                    faster(state_value(reference[corner][state], quantity),
                           max(state_value(result, quantity) for result in reference[corner].values()))
                    for reference in references for corner in corners for quantity in QUANTITIES)
    kept = {}
    for row, slew in enumerate(shipped_slews):
        for column, load in enumerate(shipped_loads):
            cells = [(cell_row, cell_column) for cell_row in (row - 1, row) for cell_column in (column - 1, column)
                     if 0 <= cell_row < len(shipped_slews) - 1 and 0 <= cell_column < len(shipped_loads) - 1]
            kept[slew, load] = tuple(state for state in every if not all(passes[cell + (state,)] for cell in cells))
    return kept


def restore(plan, samples, states):
    """Side states left out somewhere in plan ({point: states kept}) that a direct sample finds slowest where they were
    left out. samples are direct runs, each {point: {state: bench result}} with every side state."""
    found = set()
    for sample in samples:
        for point, kept in plan.items():
            left_out = [state for state in range(states) if state not in kept]
            if not left_out:
                continue
            if point not in sample or sorted(sample[point]) != list(range(states)):
                raise bench.BenchError(f"a direct run lacks a side state at {point[0]} ns and {point[1]} pF")
            taken = [quantity for quantity in QUANTITIES if all(characterise.MEASURES[quantity][0] in result
                                                                for result in sample[point].values())]
            if not taken:
                raise bench.BenchError(f"a direct run took no output edge at {point[0]} ns and {point[1]} pF")
            for quantity in taken:
                slowest = max(state_value(result, quantity) for result in sample[point].values())
                found |= {state for state in left_out if state_value(sample[point][state], quantity) >= slowest}
    return sorted(found)


def table_centres(table):
    """The centre of every grid cell of a table."""
    return [(grid.midpoint(table.slews[row], table.slews[row + 1]), grid.midpoint(table.loads[column], table.loads[column + 1]))
            for row in range(len(table.slews) - 1) for column in range(len(table.loads) - 1)]


def output_edges(grids):
    """{point: output edges} where grids maps each quantity to the (slews, loads) or the points at which it is needed."""
    found = {}
    for quantity, points in grids.items():
        if isinstance(points, tuple) and len(points) == 2 and not isinstance(points[0], tuple):
            points = [(slew, load) for slew in points[0] for load in points[1]]
        for point in points:
            found.setdefault(tuple(point), set()).add(characterise.MEASURES[quantity][0])
    return found


def joined(*samples):
    """One sample {point: {state: {output edge: result}}} from several runs of one vector, with every output edge that any of
    them took at a point; where two took the same edge, the first sample's result stands."""
    found = {}
    for sample in samples:
        for point, states in sample.items():
            for state, result in states.items():
                edges = found.setdefault(point, {}).setdefault(state, {})
                for edge, value in result.items():
                    edges.setdefault(edge, value)
    return found


def merged(*maps):
    """The union of several {point: output edges}."""
    found = {}
    for edges in maps:
        for point, needed in edges.items():
            found.setdefault(point, set()).update(needed)
    return found


@dataclass
class ArcPlan:
    """Where the fit and step decks of one arc run."""

    points: dict  # (slew, load): side states run there
    grids: dict  # quantity: (slews, loads) of its fit grid
    refined: bool = False
    change_miss: float = 0.0
    restored: list = field(default_factory=list)

    def left_out(self, states):
        return sum(states - len(kept) for kept in self.points.values())


def plan_of(arc_fit, states):
    """The ArcPlan that a fit record ran."""
    points = {tuple(point): tuple(state for state in range(states) if arc_fit.kept(state, point)) for point in arc_fit.points}
    return ArcPlan(points, {quantity: tuple(arc_fit.grid(quantity)) for quantity in QUANTITIES}, arc_fit.refined,
                   arc_fit.change_miss, list(arc_fit.restored))


def arc_plan(shipped_slews, shipped_loads, tables, states, unshifted, far, held_out):
    """The ArcPlan of one arc.

    tables are the arc's written fresh tables by quantity; unshifted and far are the screening runs without shift and at
    the box's far corner, each {point: {state: bench result}} at every written point and cell centre; held_out are the
    corner and held-out runs at every written point, which restore a left-out side state that they find slowest. The
    plan's change_miss is the worst miss of the change at a table's cell centres, estimated on its fit grid, and is
    reported only.
    """
    grids, worst, refined = {}, 0.0, False
    for quantity, table in tables.items():
        own = [(slew, load) for slew in table.slews for load in table.loads] + table_centres(table)
        change = {point: combined(far[point], quantity) - combined(unshifted[point], quantity) for point in own}
        reference = {point: combined(far[point], quantity) for point in own}
        slews, loads, _ = fit_grid(shipped_slews, shipped_loads, table.slews, table.loads, change, reference)
        grids[quantity] = (slews, loads)
        refined |= (len(slews), len(loads)) != (len(shipped_slews), len(shipped_loads))

        # Report the worst miss of the change estimated on the fit grid at the table's own cell centres
        estimates = [[change[slew, load] for load in loads] for slew in slews]
        worst = max([worst] + [abs(grid.bilinear(slews, loads, estimates, *point) - change[point]) / grid.bound(reference[point])
                               for point in table_centres(table)])
    for quantity in QUANTITIES:
        grids.setdefault(quantity, (list(shipped_slews), list(shipped_loads)))

    # Screen the side states on the shipped grid and restore those that a direct run finds slowest
    slews = sorted({slew for table in tables.values() for slew in table.slews})
    loads = sorted({load for table in tables.values() for load in table.loads})
    kept = screen_states(states, shipped_slews, shipped_loads, slews, loads, [unshifted, far])
    points = {}
    for fit_slews, fit_loads in grids.values():
        for point in ((slew, load) for slew in fit_slews for load in fit_loads):
            points[point] = kept.get(point, tuple(range(states)))
    restored = restore(points, held_out, states)
    if restored:
        points = {point: tuple(sorted(set(kept_states) | set(restored))) for point, kept_states in points.items()}
    return ArcPlan(dict(sorted(points.items())), grids, refined, worst, restored)


class Ager:
    """Fit and corner runs of one cell; deck names carry no corner, so corners share the fit decks through the cache.

    corners maps the name of every corner whose runs decide which left-out side states are restored to its shift vector.
    """

    def __init__(self, view_cell, header, netlist, models, runner, fresh, devices, settings, corners=None):
        self.cell = view_cell
        self.netlist = netlist
        self.fresh = fresh
        self.devices = devices
        self.settings = settings
        self.corners = dict(corners or {})
        self.characteriser = characterise.Characteriser(view_cell, header, netlist, models, runner, corner="aged")
        self.arcs = self.characteriser.arcs
        self.limits = fit.box(devices, settings.ceiling)
        self.vectors = fit.draw(self.limits, settings.fit_vectors, settings.fit_seed)
        names = [device.name for device in structure.read_cell(netlist).transistors]
        if names != [device.name for device in devices]:
            raise fit.FitError(f"{view_cell.name}: devices {names} do not match the fit's")
        if fresh is not None:
            self.characteriser.windows = Windows(self.characteriser.conditions, self.arcs, fresh)
        self._plan = None

    # Points of each arc

    def shipped_points(self, at):
        timing = self.cell.timings[at]
        return [(slew, load) for slew in timing.slews for load in timing.loads]

    def written_tables(self, at):
        return {quantity: table for quantity, table in self.fresh.arcs[at].tables.items() if table.states}

    def written_points(self, at):
        tables = self.written_tables(at).values()
        return sorted({(slew, load) for table in tables for slew in table.slews for load in table.loads})

    def centres(self, at):
        found = set()
        for table in self.written_tables(at).values():
            found |= set(table_centres(table))
        return sorted(found)

    def written_edges(self, at):
        """{written point: the output edges of the tables that hold it}."""
        return output_edges({quantity: (table.slews, table.loads) for quantity, table in self.written_tables(at).items()})

    def centre_edges(self, at):
        """{cell centre: the output edges of the tables whose grid cell it is the centre of}."""
        return output_edges({quantity: table_centres(table) for quantity, table in self.written_tables(at).items()})

    # Simulation

    def shifted_netlist(self, vector):
        return self.netlist if vector is None else netlists.shifted(
            self.netlist, {device.name: float(value) for device, value in zip(self.devices, vector)})

    def simulate(self, samples, edges=None):
        """{label: (per arc {point: {state: result}}, capacitances)} for {label: (vector or None, points per arc, probes[, steps])}.

        The points of an arc are a list, each run in every side state, or a dict {point: side states}. edges holds per arc
        {point: output edges}, or {label: that} for each sample, and a run at a point takes only the transients of those
        edges; a point it does not name takes both. The result of a run holds the output edges that it took.
        """
        batches, labels = {}, {}
        for label, (vector, points, probes, *steps) in samples.items():
            edges_of = edges.get(label) if isinstance(edges, dict) else edges
            runs = []
            for at, arc_points in enumerate(points):
                arc = self.arcs[at]
                every = range(len(arc.states))
                plan = arc_points if isinstance(arc_points, dict) else {point: every for point in arc_points}
                for (slew, load), states in plan.items():
                    needed = None if edges_of is None else edges_of[at].get((slew, load))
                    taken = bench.INPUT_EDGES if needed is None else tuple(
                        edge for edge in bench.INPUT_EDGES if arc.output_edge(edge) in needed)
                    runs += [bench.Run(at, state, slew, load, taken) for state in states]
            name = f"{self.cell.name}-{label}"
            batches[name] = (runs, tuple(probes), self.shifted_netlist(vector), *steps)
            labels[name] = label
        found = {}
        for name, (runs, _, results, capacitances) in self.characteriser._simulate(batches).items():
            per_arc = [dict() for _ in self.arcs]
            for run, result in zip(runs, results):
                per_arc[run.arc].setdefault((run.slew, run.load), {})[run.state] = result
            found[labels[name]] = (per_arc, capacitances)
        return found

    # Fit plan

    def uniform_shift(self):
        return fit.UNIFORM_SHARE * statistics.mean(abs(device.vth) for device in self.devices if device.type == structure.NBTI_TYPE)

    def held_out_samples(self):
        """The corner decks of every corner in self.corners and the unseen decks, as the held-out proof runs them."""
        arcs = range(len(self.arcs))
        points = [self.written_points(at) for at in arcs]
        samples = {f"corner-{corner}": (vector, points, characterise.capacitance_probes(self.cell, self.arcs))
                   for corner, vector in self.corners.items()}
        return samples | {f"unseen{number}": (unseen, points, ()) for number, unseen in enumerate(self.unseen())}

    def plan(self):
        """(ArcPlan per arc, screening runs): where the fit and step decks run, from the screening runs at the box's far
        corner and without shift, and the corner and held-out runs that restore a left-out side state."""
        if self._plan is not None:
            return self._plan
        far = fit.far_corner(self.devices, self.limits)
        uniform = np.array([self.uniform_shift() if device.type == structure.NBTI_TYPE else 0.0 for device in self.devices])
        arcs = range(len(self.arcs))
        characterise.say(f"  {self.cell.name}: screening the ageing change and the side states at the box's far corner")
        held_out = self.held_out_samples()
        runs = self.simulate({
            "far": (far, [sorted(set(self.written_points(at)) | set(self.centres(at))) for at in arcs], ()),
            "unshifted": (None, [self.written_points(at) for at in arcs], ()),
            "unshifted-centres": (None, [self.centres(at) for at in arcs], ()),
            "uniform": (uniform, [self.shipped_points(at) for at in arcs], ()),
        } | held_out, {"far": [merged(self.written_edges(at), self.centre_edges(at)) for at in arcs],
                       "unshifted-centres": [self.centre_edges(at) for at in arcs]}
           | {label: [self.written_edges(at) for at in arcs] for label in ["unshifted", "uniform", *held_out]})
        plans = []
        for at in arcs:
            timing = self.cell.timings[at]
            base = joined(runs["unshifted"][0][at], runs["unshifted-centres"][0][at])
            plan = arc_plan(timing.slews, timing.loads, self.written_tables(at), len(self.arcs[at].states), base,
                            runs["far"][0][at], [runs[label][0][at] for label in held_out])
            left_out = plan.left_out(len(self.arcs[at].states))
            characterise.say(f"  {self.cell.name}: {self.arcs[at].name} fits {len(plan.points)} points"
                             + (f" on added rows or columns (change miss at cell centres {plan.change_miss:.2f}, reported only)" if plan.refined else " on the shipped grid")
                             + (f", {left_out} side-state runs left out" if left_out else "")
                             + (f", side states {plan.restored} restored" if plan.restored else ""))
            plans.append(plan)
        self._plan = (plans, runs)
        return self._plan

    # Fit

    def fit_cell(self):
        pmos = [device for device in self.devices if device.type == structure.NBTI_TYPE]
        uniform_shift = self.uniform_shift()
        arcs = range(len(self.arcs))
        plans, screen = self.plan()

        characterise.say(f"  {self.cell.name}: {len(self.vectors)} fit decks")
        batch = {f"fit{number:02d}": (vector, [plan.points for plan in plans], ()) for number, vector in enumerate(self.vectors)}
        samples = self.simulate(batch, [output_edges(plan.grids) for plan in plans])
        ordered = [samples[f"fit{number:02d}"][0] for number in range(len(self.vectors))]
        fits = [fit.fit_arc(self.vectors, [sample[at] for sample in ordered], screen["unshifted"][0][at], plans[at].points,
                            len(self.arcs[at].states), plans[at].grids, plans[at].refined, plans[at].change_miss, plans[at].restored)
                for at in arcs]

        # Fit the talk's baseline alongside
        overdrive = self.characteriser.conditions.vdd - statistics.mean(abs(device.vth) for device in pmos)
        alphas = []
        for at in arcs:
            for quantity in ("cell_rise", "cell_fall"):
                table = self.fresh.arcs[at].tables[quantity]
                if not table.states:
                    continue
                for point in self.shipped_points(at):
                    fresh = combined(screen["unshifted"][0][at][point], quantity)
                    # Skip a delay of zero or less (slow input, light load), to which no proportional drift applies
                    if fresh <= 0:
                        continue
                    alphas.append(fit.alpha_of(fresh, combined(screen["uniform"][0][at][point], quantity), uniform_shift, overdrive))
        return fit.CellFit(self.cell.name, [device.name for device in self.devices], [device.type for device in self.devices],
                           [list(limit) for limit in self.limits], self.settings.fit_seed, self.vectors.tolist(), fits,
                           statistics.median(alphas), uniform_shift, alphas)

    def figures(self, aged, direct, cell_fit, vector):
        """Fresh, model and direct entries at each arc's central shipped point, and the alpha-power baseline's errors."""
        central, baseline, canonical = [], [], []
        pmos = [value for device, value in zip(self.devices, vector) if device.type == structure.NBTI_TYPE]
        shift = statistics.mean(pmos)
        overdrive = self.characteriser.conditions.vdd - statistics.mean(abs(device.vth) for device in self.devices
                                                                      if device.type == structure.NBTI_TYPE)
        for at, (fresh_arc, aged_arc) in enumerate(zip(self.fresh.arcs, aged.arcs)):
            timing = self.cell.timings[at]
            point = (timing.slews[len(timing.slews) // 2], timing.loads[len(timing.loads) // 2])
            entries = {}
            for quantity, table in aged_arc.tables.items():
                if not table.states:
                    continue
                row, column = table.slews.index(point[0]), table.loads.index(point[1])
                entries[quantity] = [fresh_arc.tables[quantity].values[row][column], table.values[row][column],
                                     combined(direct[at][point], quantity)]
                if not quantity.startswith("cell_"):
                    continue
                for slew, load in self.shipped_points(at):
                    row, column = table.slews.index(slew), table.loads.index(load)
                    before = fresh_arc.tables[quantity].values[row][column]
                    measured = combined(direct[at][slew, load], quantity)
                    if before <= 0:
                        continue
                    guess = before * (1 + cell_fit.alpha * shift / overdrive)
                    baseline.append(abs(guess - measured) / heldout_bound(measured))
                    canonical.append(abs(table.values[row][column] - measured) / heldout_bound(measured))
            central.append({"arc": aged_arc.label, "slew": point[0], "load": point[1], "entries": entries})
        return {"central": central, "baseline": {"alpha": cell_fit.alpha, "shift": shift, "entries": len(baseline),
                                                 "worst": max(baseline), "median": statistics.median(baseline),
                                                 "model_worst": max(canonical), "model_median": statistics.median(canonical)}}

    # Local sensitivities

    def step_points(self, at, plan):
        """{point: side states} of the step decks of one arc: every written point, with the side states that the fit kept.

        The step decks do not take the fit grid, which follows the PMOS ageing change only. The sigma of nor3_1 fall
        transitions rests on the NMOS of the switching input and bends like the fresh table, so on the fit grid its
        interpolation missed the Monte Carlo by a factor of 2 at added points.
        """
        every = tuple(range(len(self.arcs[at].states)))
        return {point: plan.points.get(point, every) for point in self.written_points(at)}

    def local_sensitivities(self, corner, vector, plans):
        """fit.CellSteps at one corner: on each parallel group of the corner's netlist, delvto steps that move Vth by sigma_m
        either way, run at every written point in the side states that the ArcPlan of each arc keeps.

        The step moves delvto, as the kit's mismatch does, rather than the gate source that carries the ageing shift. A
        gate source gave about half of the Monte Carlo's transition sensitivity to the switching input's own devices on
        nor3_1. Vth follows delvto with a slope of about 0.91 on the PMOS, so the step is sigma_m over that slope. The
        steps are taken both ways because a one-sided step read nor3_1 C to Y rise transition at ten_year_harsh 26% low.
        """
        cell = structure.read_cell(self.netlist)
        groups = [[[device.name for device in self.devices].index(name) for name in group] for group in structure.parallel_groups(cell)]
        arcs = range(len(self.arcs))
        samples, sigmas = {}, []
        for number, group in enumerate(groups):
            sigma = self.devices[group[0]].sigma
            if any(self.devices[member].sigma != sigma for member in group):
                raise fit.FitError(f"{self.cell.name}: the parallel group {group} mixes sigma_m values")
            sigmas.append(sigma)
            for way, sign in (("weaker", 1.0), ("stronger", -1.0)):
                steps = tuple(bench.Step(self.devices[member].name, cell.transistor(self.devices[member].name).model,
                                         sign * weakening(self.devices[member].type) * sigma / self.devices[member].slope)
                              for member in group)
                samples[f"{corner}-{way}{number}"] = (vector, [self.step_points(at, plans[at]) for at in arcs], (), steps)
        characterise.say(f"  {self.cell.name}: {len(samples)} step decks at {corner}")
        runs = self.simulate(samples, [self.written_edges(at) for at in arcs])
        arc_steps = [fit.arc_steps([runs[f"{corner}-weaker{number}"][0][at] for number in range(len(groups))],
                                   [runs[f"{corner}-stronger{number}"][0][at] for number in range(len(groups))],
                                   groups, sigmas, self.step_points(at, plans[at]), len(self.arcs[at].states), len(self.devices),
                                   {quantity: (table.slews, table.loads) for quantity, table in self.written_tables(at).items()})
                     for at in arcs]
        return fit.CellSteps(self.cell.name, corner, [device.name for device in self.devices], groups,
                             [device.sigma for device in self.devices],
                             [0.0] * len(self.devices) if vector is None else [float(value) for value in vector], arc_steps,
                             [device.slope for device in self.devices])

    # Corner and unseen vectors

    def unseen(self):
        """Vectors that some workload and profile up to the ceiling give, drawn by a seeded Latin hypercube."""
        cell = structure.read_cell(self.netlist)
        draw = qmc.LatinHypercube(d=1 + len(cell.inputs), seed=self.settings.heldout_seed).random(self.settings.heldout_vectors)
        vectors = []
        for share, *sp in draw:
            profile = profiles.Profile("unseen", self.settings.ceiling * share, 0.0, 0.0, 0.0)
            vectors.append(corner_shifts(cell, self.devices, profile, dict(zip(cell.inputs, sp)))[0])
        fitted = np.asarray(self.vectors)
        if any(np.any(np.all(np.isclose(fitted, vector, rtol=0, atol=1e-9), axis=1)) for vector in vectors):
            raise fit.FitError("an unseen vector equals a fitted one; choose another held-out seed")
        return vectors

    def box_vectors(self):
        """Vectors drawn in the whole box, most of which no workload gives; their errors are reported only."""
        return fit.unseen(self.limits, self.settings.box_vectors, self.settings.heldout_seed, self.vectors) \
            if self.settings.box_vectors else []

    def direct(self, corner, vector):
        """Direct runs on the written grid at a corner's vector, the unseen vectors and the box vectors."""
        arcs = range(len(self.arcs))
        points = [self.written_points(at) for at in arcs]
        samples = {f"corner-{corner}": (vector, points, characterise.capacitance_probes(self.cell, self.arcs))}
        samples |= {f"unseen{number}": (unseen, points, ()) for number, unseen in enumerate(self.unseen())}
        samples |= {f"box{number}": (inside, points, ()) for number, inside in enumerate(self.box_vectors())}
        samples["unshifted"] = (None, points, ())
        return self.simulate(samples, [self.written_edges(at) for at in arcs])

    def corner(self, corner, vector, cell_fit):
        """(aged tables with the arcs that miss left out, judgement) at one corner."""
        runs = self.direct(corner, vector)
        unseen_vectors = self.unseen()

        # Refuse a fit whose left-out side state a corner or held-out run finds slowest
        for at, arc_fit in enumerate(cell_fit.arcs):
            states = len(self.arcs[at].states)
            found = restore(plan_of(arc_fit, states).points, [runs[f"corner-{corner}"][0][at]]
                            + [runs[f"unseen{number}"][0][at] for number in range(len(unseen_vectors))], states)
            if found:
                raise fit.FitError(f"{self.cell.name}: the fit left out side states {found} of {self.arcs[at].name}, which the direct "
                                   f"runs at {corner} find slowest; characterise the cell again at {corner}")
        aged = model.aged_cell(self.fresh, cell_fit, vector, corner)
        judgement = Judgement()
        counts, own, unseen_misses, scores, states = {}, {}, {}, {}, {}
        worst_miss(aged, runs[f"corner-{corner}"][0], f"{corner}", own, counts)
        state_misses(aged, runs[f"corner-{corner}"][0], f"{corner}", states)
        for number, unseen in enumerate(unseen_vectors):
            modelled = model.aged_cell(self.fresh, cell_fit, unseen, f"unseen{number}")
            worst_miss(modelled, runs[f"unseen{number}"][0], f"unseen vector {number}", unseen_misses, counts)
            state_misses(modelled, runs[f"unseen{number}"][0], f"unseen vector {number}", states)
        for number, inside in enumerate(self.box_vectors()):
            modelled = model.aged_cell(self.fresh, cell_fit, inside, f"box{number}")
            worst_miss(modelled, runs[f"box{number}"][0], f"box vector {number}", scores)

        # Judge each table by its worst over the corner's vector and the unseen vectors, the corner's on a tie
        judgement.misses = dict(own)
        for key, miss in unseen_misses.items():
            if key not in judgement.misses or miss.ratio > judgement.misses[key].ratio:
                judgement.misses[key] = miss

        def table_key(at, quantity):
            return f"{aged.arcs[at].label}/{quantity}"

        aged.proof = {"histogram": counts, "bins": [edge if edge != float("inf") else None for edge in BINS],
                      "box": {table_key(*key): [miss.ratio, miss.text()] for key, miss in scores.items()},
                      "state_worst": {table_key(*key): [miss.ratio, miss.text()] for key, miss in states.items()},
                      "corner_worst": {table_key(*key): [miss.ratio, miss.text()] for key, miss in own.items()},
                      "unseen_worst": {table_key(*key): [miss.ratio, miss.text()] for key, miss in unseen_misses.items()},
                      "degradation": {table_key(*key): list(found) for key, found in
                                      degradation(self.fresh, aged, runs[f"corner-{corner}"][0], runs["unshifted"][0]).items()},
                      "vector": [float(value) for value in vector],
                      **self.figures(aged, runs[f"corner-{corner}"][0], cell_fit, vector)}

        # Leave out every arc with a table past the bound
        for (at, quantity), miss in judgement.misses.items():
            table = aged.arcs[at].tables[quantity]
            table.worst_heldout = miss.ratio
            if miss.ratio > 1:
                table.converged = False
                table.failed = f"misses the direct runs by {miss.text()}"
        judgement.invariant = invariant(self.fresh, aged, runs[f"corner-{corner}"][0], runs["unshifted"][0])

        # Leave out every arc that the model puts below fresh where the direct run is not
        for at, drops in heldout_unphysical(judgement).items():
            for quantity, drop in drops.items():
                table = aged.arcs[at].tables[quantity]
                table.converged, table.below_fresh = False, drop
                table.failed = f"is modelled below fresh where the direct run is not, by up to {drop * 1e3:.2f} ps"
        aged.proof["invariant"] = [[aged.arcs[entry[0]].label, *entry[1:]]
                                   for entry in judgement.invariant]
        rise_fall = runs[f"corner-{corner}"][1]
        aged.capacitance = {probe.pin: list(pair) for probe, pair in
                            zip(characterise.capacitance_probes(self.cell, self.arcs), rise_fall)}
        aged.decks = list(self.characteriser.decks)
        return aged, judgement


def degradation(fresh, aged, direct, unshifted):
    """{(arc index, quantity): (median, entries)} of (model − fresh)/(direct − unshifted) over each written table's grid, on the
    entries whose direct change passes the floor; reported only."""
    from .prove.heldout import degradation as heldout_degradation

    found = {}
    for at, (fresh_arc, aged_arc) in enumerate(zip(fresh.arcs, aged.arcs)):
        for quantity, table in aged_arc.tables.items():
            if not table.states:
                continue
            fresh_table = fresh_arc.tables[quantity]
            points = [(slew, load) for slew in table.slews for load in table.loads]
            values = [{(slew, load): value for slew, row in zip(table.slews, rows) for load, value in zip(table.loads, row)}
                      for rows in (fresh_table.values, table.values)]
            measured = [{point: combined(runs[at][point], quantity) for point in points} for runs in (direct, unshifted)]
            found[at, quantity] = heldout_degradation(*values, *measured)
    return found


def weakening(kind):
    """Sign of the delvto step that weakens a transistor of this type."""
    return -1.0 if kind == "pmos" else 1.0


def cell_devices(cell, vth, sigma, slope, key):
    """fit.Device of every transistor of a structure cell; vth, sigma and slope map a geometry, key gives a transistor's geometry."""
    return [fit.Device(device.name, device.type, vth[key(cell, device)], sigma[key(cell, device)], slope[key(cell, device)])
            for device in cell.transistors]


def corner_shifts(cell, devices, profile, sp):
    """(ΔVth per device in netlist order, {device: Stress}) of one cell at one profile and workload."""
    stress = structure.stress_probabilities(cell, sp)
    shifts = profiles.shifts(cell, profile.fraction, {device.name: device.vth for device in devices},
                             {name: value.talk for name, value in stress.items()})
    return np.array([shifts[device.name] for device in devices]), stress
