"""Sigma proof against Monte Carlo"""

import math
import re
import statistics
from dataclasses import asdict, dataclass

import numpy as np
from sklearn.linear_model import LinearRegression

from .. import bench, devices
from ..characterise import QUANTITIES

SAMPLES = 200
SEED = 20261220  # sample k draws with seed SEED + k
TARGET_PS = 5.0
BOUND_PS = 1.5
LOWEST_RATIO = 0.75
HIGHEST_RATIO = 1.25
# Delay and transition table of each output edge, and the LVF group that Liberty gives each
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
SIGMA_KINDS = {quantity: f"ocv_sigma_{quantity}" for quantity in QUANTITIES}
# The CI sample's group with three side states that switch through different pull-down pairs, proven in CI beside the
# first group of each timing sense, and where Clark's maximum is judged against the Monte Carlo's maximum
CLARK_GROUPS = (("sky130_fd_sc_hd__o211ai_2", ("B1", "Y", "negative_unate")),)
CLARK_Z = 3.0  # standard errors of the Monte Carlo's ratio that the written ratio may lie from it


class ProofError(ValueError):
    pass


@dataclass
class Check:
    """One written sigma against the Monte Carlo at one point."""

    corner: str
    cell: str
    arc: str  # related pin - pin
    sense: str
    edge: str
    measure: str  # delay or transition
    slew: float  # ns
    load: float  # pF
    written: float  # ns
    monte_carlo: float  # ns
    difference: float  # ns, written less Monte Carlo
    ratio: float
    passed: bool
    # Reported only: the Monte Carlo's linear part over the drawn delvto, and its transistor furthest from the step decks
    linear: float = 0.0  # share of the Monte Carlo sigma that a linear fit on the draws explains
    device: str = ""
    device_model: float = 0.0  # ns, that transistor's part of the written sigma, s·σ_m
    device_monte_carlo: float = 0.0  # ns, its part by the Monte Carlo's slope on its draws, times the same delvto spread

    def text(self):
        return (f"{self.corner:<22}{self.cell:<10}{self.arc:<7}{self.edge:<6}{self.measure:<12}{self.slew:>9.4f}{self.load * 1e3:>9.3f}"
                f"{self.written * 1e3:>10.3f}{self.monte_carlo * 1e3:>10.3f}{self.difference * 1e3:>+9.3f}{self.ratio:>8.3f}  "
                + ("pass" if self.passed else "MISS")
                + f"{self.linear:>9.3f}  {self.device:<4}{self.device_model * 1e3:>8.3f}{self.device_monte_carlo * 1e3:>8.3f}")


HEADING = (f"{'corner':<22}{'cell':<10}{'arc':<7}{'edge':<6}{'measure':<12}{'slew ns':>9}{'load fF':>9}{'LVF ps':>10}"
           f"{'MC ps':>10}{'diff ps':>9}{'ratio':>8}{'':6}{'linear':>9}  {'dev':<4}{'LVF ps':>8}{'MC ps':>8}")


def selected_groups(keys, every=False, written=None, also=()):
    """Indices of the timing groups to prove: every written one, or the first written one of each timing sense in file order
    and the written groups whose keys are in also.

    written holds the keys that the library carries; a group left out of it cannot be proven, so the next of its sense is.
    """
    chosen, senses = [], set()
    for at, key in enumerate(keys):
        if written is not None and key not in written:
            continue
        if every or key[2] not in senses or key in also:
            senses.add(key[2])
            chosen.append(at)
    return chosen


def clark_point(shares, floor=BOUND_PS * 1e-3):
    """(slew, load) where the sigma over the side states is the smallest share of the slowest state's sigma, the first in row
    order on a tie, among the points that every table holds and where the slowest state's sigma is at least floor in ns.

    shares holds (slews, loads, [[share per load] per slew], [[slowest state's sigma per load] per slew]) of each table of
    one output edge. Below the sigma bound the written sigma is held to that bound alone, and there the Monte Carlo's
    spread is as much the bench's resolution and the response's curvature as the linear parts.
    """
    best, common = None, None
    for slews, loads, *_ in shares:
        points = {(slew, load) for slew in slews for load in loads}
        common = points if common is None else common & points
    for slews, loads, values, owns in shares:
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values) or \
                len(owns) != len(slews) or any(len(row) != len(loads) for row in owns):
            raise ProofError(f"a table of shares does not match its {len(slews)} slews and {len(loads)} loads")
        for slew, row, own_row in zip(slews, values, owns):
            for load, value, own in zip(loads, row, own_row):
                if not (math.isfinite(value) and value > 0 and math.isfinite(own) and own > 0):
                    raise ProofError(f"the share or sigma at {slew} ns and {load} pF is not a positive number")
                if (slew, load) not in common or own < floor:
                    continue
                if best is None or value < best[0]:
                    best = (value, (slew, load))
    if best is None:
        raise ProofError(f"no entry to choose Clark's point from with a sigma of {floor * 1e3:g} ps or more")
    return best[1]


def clark_keys(cell):
    """Keys (related pin, pin, sense) of the cell's groups where Clark's maximum is judged."""
    return [key for name, key in CLARK_GROUPS if name == cell]


def nearest_point(slews, loads, values, target, allowed=None):
    """(slew, load) of the entry nearest target; the first in row order wins a tie. allowed limits the points."""
    best = None
    for slew, row in zip(slews, values):
        if len(row) != len(loads):
            raise ProofError(f"a row of {len(row)} values does not match {len(loads)} loads")
        for load, value in zip(loads, row):
            if not math.isfinite(value):
                raise ProofError(f"the sigma at {slew} ns and {load} pF is not a number")
            if allowed is not None and (slew, load) not in allowed:
                continue
            if best is None or abs(value - target) < best[0]:
                best = (abs(value - target), (slew, load))
    if best is None or len(values) != len(slews):
        raise ProofError("no grid point to choose from")
    return best[1]


def entry(table, slew, load):
    """The value at a grid point of a (slews, loads, values) table read from Liberty."""
    slews, loads, values = table
    matches = [(row, column) for row, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-9)
               for column, other in enumerate(loads) if math.isclose(other, load, rel_tol=1e-9)]
    if len(matches) != 1:
        raise ProofError(f"the table has no single grid point at {slew} ns and {load} pF")
    row, column = matches[0]
    return values[row][column]


def spread(values, what):
    """Sample standard deviation of one figure over the Monte Carlo samples."""
    if len(values) < SAMPLES:
        raise ProofError(f"{what}: {len(values)} samples, not {SAMPLES}")
    if not all(math.isfinite(value) for value in values):
        raise ProofError(f"{what}: a sample is not a number")
    try:
        return devices.spread(values, what)
    except bench.BenchError as error:
        raise ProofError(str(error)) from None


def judge(written, monte_carlo):
    """(difference, ratio, passed) of a written sigma against the Monte Carlo's, both in ns."""
    if not (math.isfinite(written) and written >= 0):
        raise ProofError(f"a written sigma of {written} ns is not a number of zero or more")
    if not (math.isfinite(monte_carlo) and monte_carlo > 0):
        raise ProofError(f"a Monte Carlo sigma of {monte_carlo} ns is not a positive number")
    difference, ratio = written - monte_carlo, written / monte_carlo
    return difference, ratio, abs(difference) <= BOUND_PS * 1e-3 and LOWEST_RATIO <= ratio <= HIGHEST_RATIO


def sample_values(outputs, conditions, arcs, runs, names, transistors=0):
    """([per run {output edge: (delays, transitions)}], [per sample delvto per transistor]) over the samples.

    outputs[k] is sample k's tagged text; transistors is how many drawn delvto each sample must print.
    """
    if len(outputs) != len(names):
        raise ProofError(f"{len(outputs)} Monte Carlo outputs for {len(names)} decks")
    found = [{edge: ([], []) for edge in EDGES} for _ in runs]
    draws = []
    for text, name in zip(outputs, names):
        if text is None:
            raise ProofError(f"{name} gave no output")
        results, _ = bench.parse_results(text, conditions, arcs, runs, deck=name)
        for at, result in enumerate(results):
            for edge, figure in result.items():
                found[at][edge][0].append(figure.delay)
                found[at][edge][1].append(figure.transition)
        if transistors:
            draws.append(read_draws(text, transistors, name))
    return found, draws


def read_draws(text, count, deck):
    """The delvto that one sample drew for each of count transistors, from its @draw lines."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("@draw"):
            continue
        match = re.fullmatch(r"@draw (\d+) (\S+)\s*", line)
        if not match or int(match[1]) >= count or int(match[1]) in found:
            raise ProofError(f"{deck}: garbled draw line: {line.strip()[:160]}")
        try:
            value = float(match[2])
        except ValueError:
            raise ProofError(f"{deck}: garbled draw line: {line.strip()[:160]}") from None
        if not math.isfinite(value):
            raise ProofError(f"{deck}: garbled draw line: {line.strip()[:160]}")
        found[int(match[1])] = value
    missing = [at for at in range(count) if at not in found]
    if missing:
        raise ProofError(f"{deck}: no draw of transistor {missing[0]}")
    return [found[at] for at in range(count)]


def linear_parts(samples, draws, scales):
    """(part per transistor in ns, share of the spread that a linear fit on the draws explains).

    Each part is the least-squares slope of the samples on that transistor's drawn delvto times its scale, the delvto
    spread that the written sigma assumes, so that it compares with the step decks' part alone. The share is the spread
    of the fitted values over the spread of the samples.
    """
    draws, samples = np.asarray(draws, float), np.asarray(samples, float)
    if draws.ndim != 2 or len(draws) != len(samples) or len(samples) < draws.shape[1] + 2:
        raise ProofError(f"{len(samples)} samples cannot be fitted on draws of shape {draws.shape}")
    if not np.all(np.isfinite(draws)) or np.any(np.ptp(draws, axis=0) == 0):
        raise ProofError("a transistor's draws are not numbers or do not vary")
    if len(scales) != draws.shape[1]:
        raise ProofError(f"{len(scales)} scales for {draws.shape[1]} transistors")
    fitted = LinearRegression().fit(draws, samples)
    explained = fitted.predict(draws).std(ddof=1) / samples.std(ddof=1)
    return (fitted.coef_ * np.asarray(scales, float)).tolist(), float(explained)


def furthest(devices, modelled, measured):
    """(device, modelled part, measured part) of the transistor whose parts differ most, the first on a tie."""
    if not len(devices) == len(modelled) == len(measured) or not devices:
        raise ProofError(f"{len(devices)} devices with {len(modelled)} modelled and {len(measured)} measured parts")
    at = max(range(len(devices)), key=lambda index: (abs(modelled[index] - measured[index]), -index))
    return devices[at], modelled[at], measured[at]


def point_values(found, runs, at, point, edge):
    """(delays, transitions) of one timing group, point and output edge: per sample the largest over side states."""
    chosen = [index for index, run in enumerate(runs) if run.arc == at and (run.slew, run.load) == point]
    if not chosen:
        raise ProofError(f"no Monte Carlo run of timing group {at} at {point}")
    delays = [max(found[index][edge][0][sample] for index in chosen) for sample in range(len(found[chosen[0]][edge][0]))]
    transitions = [max(found[index][edge][1][sample] for index in chosen) for sample in range(len(found[chosen[0]][edge][1]))]
    return delays, transitions


def check(corner, cell, arc, sense, edge, measure, point, written, samples, parts=None):
    """One Check; parts is (transistor names, modelled parts, Monte Carlo parts, linear share), reported only."""
    monte_carlo = spread(samples, f"{cell} {arc} {edge} {measure} at {corner}")
    difference, ratio, passed = judge(written, monte_carlo)
    found = Check(corner, cell, arc, sense, edge, measure, point[0], point[1], written, monte_carlo, difference, ratio, passed)
    if parts is not None:
        devices, modelled, measured, found.linear = parts
        found.device, found.device_model, found.device_monte_carlo = furthest(devices, modelled, measured)
    return found


def record(checks):
    return [asdict(item) for item in checks]


# Clark's maximum against the Monte Carlo's maximum

@dataclass
class ClarkCheck:
    """Clark's ratio of the sigma over the side states to the slowest state's own sigma, taken with the written parts at the
    state means that the Monte Carlo measured, against the Monte Carlo's ratio of the spread of each sample's maximum to
    the slowest state's spread, from the same samples."""

    corner: str
    cell: str
    arc: str
    edge: str
    measure: str
    place: str  # "proof" at the proof's point of the group and edge, "most" where Clark moves the edge's sigma most
    slew: float  # ns
    load: float  # pF
    states: int  # side states within 3 sigma of the slowest, which the written sigma folds
    written: float  # the LVF entry over the slowest state's sigma, at the model's state means (reported)
    judged: float  # Clark's ratio at the Monte Carlo's state means
    monte_carlo: float
    error: float  # the larger of the delta method's error of the Monte Carlo ratio and the spread of judged less Monte Carlo
    bound: float
    passed: bool
    dropped: float = 0.0  # reported only: the judged ratio with the correlation of the states taken as zero
    model_means: list = None  # ns per side state, the written model's
    monte_carlo_means: list = None  # ns per side state

    def text(self):
        return (f"{self.corner:<22}{self.cell:<10}{self.arc:<7}{self.edge:<6}{self.measure:<12}{self.place:<7}"
                f"{self.slew:>9.4f}{self.load * 1e3:>9.3f}{self.states:>7}{self.written:>9.4f}{self.judged:>9.4f}"
                f"{self.monte_carlo:>9.4f}{self.error:>9.4f}{self.bound:>9.4f}  " + ("pass" if self.passed else "MISS")
                + f"{self.dropped:>10.4f}  " + " ".join(f"{model * 1e3:.2f}/{measured * 1e3:.2f}" for model, measured
                                                         in zip(self.model_means, self.monte_carlo_means) if model is not None))


CLARK_HEADING = (f"{'corner':<22}{'cell':<10}{'arc':<7}{'edge':<6}{'measure':<12}{'point':<7}{'slew ns':>9}{'load fF':>9}{'states':>7}"
                 f"{'written':>9}{'judged':>9}{'MC':>9}{'s.e.':>9}{'bound':>9}{'':6}{'no corr.':>10}  state means ps, model/MC")
NULL_SETS = 2000  # Monte Carlo sets drawn from the written model to find the spread of judged less Monte Carlo
NULL_SEED = 20261221


def ratio_of_spreads(maxima, slowest, what):
    """(R, standard error of R) for R = s(maxima) / s(slowest), two spreads over the same samples.

    By the delta method, log R = (log s_M² − log s_S²) / 2, and over n samples Var(s_X²) = (m4_X − σ_X⁴) / n and
    Cov(s_M², s_S²) = (m22 − σ_M² σ_S²) / n, where m4 is a fourth central moment and m22 the mean of the product of the two
    squared deviations. So Var(log R) = [(m4_M/σ_M⁴ − 1) + (m4_S/σ_S⁴ − 1) − 2 (m22/(σ_M² σ_S²) − 1)] / (4n), with every
    moment taken from the samples. For Gaussian figures of correlation ρ this is (1 − ρ²)/n. Where the maximum seldom
    leaves the slowest state, the samples hold too few changes of state to show the error, which then reads too small, so
    the gate takes the larger of this and the error drawn from the written model (null_spread).
    """
    maxima, slowest = np.asarray(maxima, float), np.asarray(slowest, float)
    if maxima.shape != slowest.shape or maxima.ndim != 1 or len(maxima) < SAMPLES:
        raise ProofError(f"{what}: {maxima.shape} maxima against {slowest.shape} slowest samples, not {SAMPLES} of each")
    if not (np.all(np.isfinite(maxima)) and np.all(np.isfinite(slowest))):
        raise ProofError(f"{what}: a sample is not a number")
    if np.any(maxima < slowest):
        raise ProofError(f"{what}: a sample's maximum lies below its slowest state")
    count = len(maxima)
    deviation_m, deviation_s = maxima - maxima.mean(), slowest - slowest.mean()
    variance_m, variance_s = float(np.mean(deviation_m ** 2)), float(np.mean(deviation_s ** 2))
    if variance_m <= 0 or variance_s <= 0:
        raise ProofError(f"{what}: the samples do not vary")
    log_variance = ((np.mean(deviation_m ** 4) / variance_m ** 2 - 1) + (np.mean(deviation_s ** 4) / variance_s ** 2 - 1)
                    - 2 * (np.mean(deviation_m ** 2 * deviation_s ** 2) / (variance_m * variance_s) - 1)) / (4 * count)
    ratio = float(np.std(maxima, ddof=1) / np.std(slowest, ddof=1))
    return ratio, ratio * math.sqrt(max(float(log_variance), 0.0))


def _parts_matrix(parts, what):
    kept = [state for state, found in enumerate(parts) if found is not None]
    if not kept:
        raise ProofError(f"{what}: no side state has parts")
    matrix = np.array([parts[state] for state in kept], float)
    if matrix.ndim != 2 or not np.all(np.isfinite(matrix)):
        raise ProofError(f"{what}: the parts are not one list of numbers per state")
    return kept, matrix


def clark_ratio(means, parts, slowest):
    """Clark's sigma over the states within 3 sigma of the slowest, over the slowest state's own sigma, at the given means."""
    from .. import model

    own = model.entry_sigma(parts[slowest], np.ones(len(parts[slowest])))
    return model.entry_sigma_over_states([None if found is None else float(mean) for mean, found in zip(means, parts)],
                                         parts) / own


def null_spread(means, parts, slowest, count=SAMPLES, sets=NULL_SETS, seed=NULL_SEED, what="case"):
    """(mean, standard deviation) of Clark's ratio at a set's own state means less the set's ratio of spreads, over seeded
    sets of count samples drawn from the Gaussian states that the parts and means give: what the gate's difference is
    where the written model is right."""
    kept, matrix = _parts_matrix(parts, what)
    if slowest not in kept:
        raise ProofError(f"{what}: the slowest state has no parts")
    generator = np.random.default_rng(seed)
    centre = np.array([means[state] for state in kept], float)
    at = kept.index(slowest)
    differences = []
    for _ in range(sets):
        draws = generator.standard_normal((count, matrix.shape[1])) @ matrix.T + centre
        ratio = float(np.std(draws.max(axis=1), ddof=1) / np.std(draws[:, at], ddof=1))
        differences.append(clark_ratio(draws.mean(axis=0), matrix.tolist(), at) - ratio)
    return float(np.mean(differences)), float(np.std(differences, ddof=1))


def clark_figures(samples, parts, slowest, what, sets=NULL_SETS):
    """(judged, Monte Carlo ratio, error, dropped, bias) of one entry from the Monte Carlo's samples per side state and the
    written parts (None for a state left out of the step decks). The Monte Carlo's maximum is taken over every state that
    it ran, and the sets drawn from the written model take theirs over the states that have parts."""
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or len(samples) != len(parts) or not 0 <= slowest < len(parts):
        raise ProofError(f"{what}: {samples.shape} samples do not match {len(parts)} states")
    ratio, plug_in = ratio_of_spreads(samples.max(axis=0), samples[slowest], what)
    if parts[slowest] is None:
        raise ProofError(f"{what}: the slowest state has no parts")
    means = samples.mean(axis=1)
    judged = clark_ratio(means, parts, slowest)
    dropped = clark_ratio(means, independent(parts), slowest)
    bias, spread = null_spread(means, parts, slowest, samples.shape[1], sets, what=what)
    return judged, ratio, max(plug_in, spread), dropped, bias


def check_entry(entry, modelled, what):
    """Refuse a written sigma that is not the model's to the library's rounding."""
    from .. import liberty

    if not (math.isfinite(entry) and math.isfinite(modelled)) or abs(entry - modelled) > liberty.ROUNDING * (1 + 1e-9):
        raise ProofError(f"{what}: the library holds {entry} ns where the model's sigma is {modelled} ns")


def judge_clark(judged, monte_carlo, error, bias=0.0):
    """(bound, passed): the judged ratio must lie within CLARK_Z standard errors, plus the size of the difference that the
    written model itself gives on average (bias), of the Monte Carlo's ratio.

    The bias is not zero where Clark's moments and a sample's ratio differ by construction: where the maximum never leaves
    the slowest state in 200 samples the ratio is 1 exactly, against Clark's 0.9999 or so.
    """
    for name, value in (("judged", judged), ("Monte Carlo", monte_carlo)):
        if not (math.isfinite(value) and value > 0):
            raise ProofError(f"a {name} ratio of {value} is not a positive number")
    if not (math.isfinite(error) and error >= 0 and math.isfinite(bias)):
        raise ProofError(f"a standard error of {error} or a bias of {bias} is not a number, or the error is below zero")
    bound = CLARK_Z * error + abs(bias)
    return bound, abs(judged - monte_carlo) <= bound


def independent(parts):
    """The parts of each state moved to transistors of its own, which keeps each state's sigma and drops every correlation."""
    width = sum(len(state) for state in parts if state is not None)
    found, start = [], 0
    for state in parts:
        if state is None:
            found.append(None)
            continue
        row = [0.0] * width
        row[start:start + len(state)] = state
        found.append(row)
        start += len(state)
    return found
