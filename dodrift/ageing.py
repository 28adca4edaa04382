"""Aged corner characterisation"""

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
STRETCH = 2.0
# A modelled drop below fresh smaller than this is within what the bench resolves (the arc bound's measurement share)
RESOLUTION_PS = 0.2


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
                        bins = counts.setdefault(f"{arc.related_pin}-{arc.pin}/{quantity}", [0] * len(BINS))
                        bins[next(index for index, edge in enumerate(BINS) if ratio <= edge)] += 1
                    found = misses.setdefault((at, quantity), Miss())
                    if ratio > found.ratio:
                        misses[at, quantity] = Miss(ratio, where, slew, load, value, measured)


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


class Ager:
    """Fit and corner runs of one cell; deck names carry no corner, so corners share the fit decks through the cache."""

    def __init__(self, view_cell, header, netlist, models, runner, fresh, devices, settings):
        self.cell = view_cell
        self.netlist = netlist
        self.fresh = fresh
        self.devices = devices
        self.settings = settings
        self.characteriser = characterise.Characteriser(view_cell, header, netlist, models, runner, corner="aged")
        # Weakened pull-ups approach the rail slowly, so aged runs get twice the fresh window.
        self.characteriser.stretch = STRETCH
        self.arcs = self.characteriser.arcs
        self.limits = fit.box(devices, settings.ceiling)
        self.vectors = fit.draw(self.limits, settings.fit_vectors, settings.fit_seed)
        names = [device.name for device in structure.read_cell(netlist).transistors]
        if names != [device.name for device in devices]:
            raise fit.FitError(f"{view_cell.name}: devices {names} do not match the fit's")

    # Points of each arc

    def shipped_points(self, at):
        timing = self.cell.timings[at]
        return [(slew, load) for slew in timing.slews for load in timing.loads]

    def written_points(self, at):
        tables = [table for table in self.fresh.arcs[at].tables.values() if table.states]
        return sorted({(slew, load) for table in tables for slew in table.slews for load in table.loads})

    def centres(self, at):
        found = set()
        for table in self.fresh.arcs[at].tables.values():
            if table.states:
                found |= {(grid.midpoint(table.slews[row], table.slews[row + 1]), grid.midpoint(table.loads[column], table.loads[column + 1]))
                          for row in range(len(table.slews) - 1) for column in range(len(table.loads) - 1)}
        return sorted(found)

    # Simulation

    def shifted_netlist(self, vector):
        return self.netlist if vector is None else netlists.shifted(
            self.netlist, {device.name: float(value) for device, value in zip(self.devices, vector)})

    def simulate(self, samples):
        """{label: (per arc {point: {state: result}}, capacitances)} for {label: (vector or None, points per arc, probes[, steps])}."""
        batches, labels = {}, {}
        for label, (vector, points, probes, *steps) in samples.items():
            runs = [bench.Run(at, state, slew, load) for at, arc_points in enumerate(points) for slew, load in arc_points
                    for state in range(len(self.arcs[at].states))]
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

    # Fit

    def change_miss(self, at, far, fresh_centres):
        """Worst miss of the ageing change (far corner less fresh) interpolated from the shipped grid, over its bound."""
        timing = self.cell.timings[at]
        worst = 0.0
        for quantity, table in self.fresh.arcs[at].tables.items():
            if not table.states:
                continue
            fresh = {(slew, load): value for slew, row in zip(table.slews, table.values) for load, value in zip(table.loads, row)}
            fresh |= {point: combined(results, quantity) for point, results in fresh_centres[at].items()}
            change = {point: combined(far[at][point], quantity) - fresh[point] for point in fresh if point in far[at]}
            shipped = [[change[slew, load] for load in timing.loads] for slew in timing.slews]
            for point, value in change.items():
                estimate = grid.bilinear(timing.slews, timing.loads, shipped, *point)
                worst = max(worst, abs(estimate - value) / grid.bound(value + fresh[point]))
        return worst

    def uniform_shift(self):
        return fit.UNIFORM_SHARE * statistics.mean(abs(device.vth) for device in self.devices if device.type == structure.NBTI_TYPE)

    def screen(self):
        """(screening runs, change miss per arc, points per arc) that decide where the fit and step decks run."""
        far = fit.far_corner(self.devices, self.limits)
        uniform = np.array([self.uniform_shift() if device.type == structure.NBTI_TYPE else 0.0 for device in self.devices])
        arcs = range(len(self.arcs))
        characterise.say(f"  {self.cell.name}: screening the ageing change at the box's far corner")
        screen = self.simulate({
            "far": (far, [sorted(set(self.written_points(at)) | set(self.centres(at))) for at in arcs], ()),
            "fresh-centres": (None, [self.centres(at) for at in arcs], ()),
            "uniform": (uniform, [self.shipped_points(at) for at in arcs], ()),
        })
        misses = [self.change_miss(at, screen["far"][0], screen["fresh-centres"][0]) for at in arcs]
        points = [self.written_points(at) if misses[at] > 1 else self.shipped_points(at) for at in arcs]
        for at in arcs:
            if misses[at] > 1:
                characterise.say(f"  {self.cell.name}: {self.arcs[at].name} ageing change misses its shipped-grid estimate "
                                 f"by {misses[at]:.2f} times the bound, so its fit and step decks run the added points too")
        return screen, misses, points

    def fit_cell(self):
        pmos = [device for device in self.devices if device.type == structure.NBTI_TYPE]
        uniform_shift = self.uniform_shift()
        arcs = range(len(self.arcs))
        screen, misses, points = self.screen()

        characterise.say(f"  {self.cell.name}: {len(self.vectors)} fit decks")
        batch = {f"fit{number:02d}": (vector, points, ()) for number, vector in enumerate(self.vectors)}
        # Name the unshifted sample as the proof names its unshifted deck, so that on refined arcs both are one deck
        samples = self.simulate(batch | {"unshifted": (None, points, ())})
        ordered = [samples[f"fit{number:02d}"][0] for number in range(len(self.vectors))]
        fits = [fit.fit_arc(self.vectors, [sample[at] for sample in ordered], samples["unshifted"][0][at], points[at],
                            len(self.arcs[at].states), misses[at] > 1, misses[at]) for at in arcs]

        # Fit the talk's baseline alongside
        overdrive = self.characteriser.conditions.vdd - statistics.mean(abs(device.vth) for device in pmos)
        alphas = []
        for at in arcs:
            for quantity in ("cell_rise", "cell_fall"):
                table = self.fresh.arcs[at].tables[quantity]
                if not table.states:
                    continue
                for point in self.shipped_points(at):
                    fresh = table.values[table.slews.index(point[0])][table.loads.index(point[1])]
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
            central.append({"arc": f"{aged_arc.related_pin}-{aged_arc.pin}", "slew": point[0], "load": point[1], "entries": entries})
        return {"central": central, "baseline": {"alpha": cell_fit.alpha, "shift": shift, "entries": len(baseline),
                                                 "worst": max(baseline), "median": statistics.median(baseline),
                                                 "model_worst": max(canonical), "model_median": statistics.median(canonical)}}

    # Local sensitivities

    def local_sensitivities(self, corner, vector, points):
        """fit.CellSteps at one corner: on each parallel group of the corner's netlist, a delvto step that moves Vth by sigma_m.

        The step moves delvto, as the kit's mismatch does, rather than the gate source that carries the ageing shift. A
        gate source gave about half of the Monte Carlo's transition sensitivity to the switching input's own devices on
        nor3_1. Vth follows delvto with a slope of about 0.91 on the PMOS, so the step is sigma_m over that slope.
        """
        cell = structure.read_cell(self.netlist)
        groups = [[[device.name for device in self.devices].index(name) for name in group] for group in structure.parallel_groups(cell)]
        arcs = range(len(self.arcs))
        if vector is None:
            base_label, samples = "unshifted", {"unshifted": (None, points, ())}
        else:
            base_label = f"corner-{corner}"
            samples = {base_label: (vector, [self.written_points(at) for at in arcs], characterise.capacitance_probes(self.cell, self.arcs))}
        sigmas = []
        for number, group in enumerate(groups):
            sigma = self.devices[group[0]].sigma
            if any(self.devices[member].sigma != sigma for member in group):
                raise fit.FitError(f"{self.cell.name}: the parallel group {group} mixes sigma_m values")
            sigmas.append(sigma)
            steps = tuple(bench.Step(self.devices[member].name, cell.transistor(self.devices[member].name).model,
                                     weakening(self.devices[member].type) * sigma / self.devices[member].slope) for member in group)
            samples[f"{corner}-step{number}"] = (vector, points, (), steps)
        characterise.say(f"  {self.cell.name}: {len(groups)} step decks at {corner}")
        runs = self.simulate(samples)
        arc_steps = [fit.arc_steps(runs[base_label][0][at], [runs[f"{corner}-step{number}"][0][at] for number in range(len(groups))],
                                   groups, sigmas, points[at], len(self.arcs[at].states), len(self.devices)) for at in arcs]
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
        return self.simulate(samples)

    def corner(self, corner, vector, cell_fit):
        """(aged tables with the arcs that miss left out, judgement) at one corner."""
        runs = self.direct(corner, vector)
        timings = self.cell.timings
        aged = model.aged_cell(self.fresh, cell_fit, timings, vector, corner)
        judgement = Judgement()
        counts = {}
        worst_miss(aged, runs[f"corner-{corner}"][0], f"{corner}", judgement.misses, counts)
        for number, unseen in enumerate(self.unseen()):
            modelled = model.aged_cell(self.fresh, cell_fit, timings, unseen, f"unseen{number}")
            worst_miss(modelled, runs[f"unseen{number}"][0], f"unseen vector {number}", judgement.misses, counts)
        scores = {}
        for number, inside in enumerate(self.box_vectors()):
            modelled = model.aged_cell(self.fresh, cell_fit, timings, inside, f"box{number}")
            worst_miss(modelled, runs[f"box{number}"][0], f"box vector {number}", scores)
        aged.proof = {"histogram": counts, "bins": [edge if edge != float("inf") else None for edge in BINS],
                      "box": {f"{aged.arcs[at].related_pin}-{aged.arcs[at].pin}/{quantity}": [miss.ratio, miss.text()]
                              for (at, quantity), miss in scores.items()},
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
        aged.proof["invariant"] = [[f"{aged.arcs[entry[0]].related_pin}-{aged.arcs[entry[0]].pin}", *entry[1:]]
                                   for entry in judgement.invariant]
        rise_fall = runs[f"corner-{corner}"][1]
        aged.capacitance = {probe.pin: list(pair) for probe, pair in
                            zip(characterise.capacitance_probes(self.cell, self.arcs), rise_fall)}
        aged.decks = list(self.characteriser.decks)
        return aged, judgement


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
