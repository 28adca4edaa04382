"""Aged tables from the canonical gate model"""

import copy
import math
import numbers

import numpy as np

from . import fit, grid


def state_tables(fresh_table, arc_fit, quantity, vector):
    """[[[ns per load] per slew] per side state]: q_fresh + Σ χ·ΔVth of every entry and side state, None where the state
    was left out of the fit."""
    vector = np.asarray(vector, float)
    aged = []
    for state, values in enumerate(fresh_table.states):
        rows = []
        for slew, row in zip(fresh_table.slews, values):
            entries = []
            for load, value in zip(fresh_table.loads, row):
                chi = fit.chi_at(arc_fit, quantity, state, slew, load)
                entries.append(None if chi is None else value + float(np.dot(chi, vector)))
            rows.append(entries)
        aged.append(rows)
    return aged


def stacked(states):
    """Side-state tables as one float array, with nan where a state was left out."""
    return np.array([[[np.nan if value is None else value for value in row] for row in table] for table in states], float)


def slowest(states):
    """The table of the slowest side state at every entry (largest delay or transition), and that state's index."""
    stack = stacked(states)
    if np.any(np.all(np.isnan(stack), axis=0)):
        raise fit.FitError("an entry has no side state left")
    return np.nanmax(stack, axis=0).tolist(), np.nanargmax(stack, axis=0).tolist()


def aged_cell(fresh, cell_fit, vector, corner):
    """A copy of the fresh table record with every entry aged by one shift vector."""
    aged = copy.deepcopy(fresh)
    aged.corner = corner
    aged.settled = []
    for arc, arc_fit in zip(aged.arcs, cell_fit.arcs):
        for quantity, table in arc.tables.items():
            if not table.states:
                continue
            table.states = state_tables(table, arc_fit, quantity, vector)
            table.values, chosen = slowest(table.states)
            table.slowest = chosen if quantity.startswith("cell_") else []
    return aged


def entry_sigma(sensitivities, sigmas):
    """sigma of one entry, √(Σ (s·σ_m)²) over every transistor."""
    return float(np.sqrt(np.sum((np.asarray(sensitivities, float) * np.asarray(sigmas, float)) ** 2)))


def entry_states(table, arc_steps, quantity, sigmas, row, column):
    """(means, parts) of one entry: each side state's value and its s·σ_m per transistor, or None for both where the state
    was left out of the fit or the step decks."""
    slew, load = table.slews[row], table.loads[column]
    means, parts = [], []
    for state, values in enumerate(table.states):
        local = None if values[row][column] is None else arc_steps.at(quantity, state, slew, load)
        # A state left out of the step decks is at least 10% faster than the slowest there, so it is skipped
        means.append(None if local is None else values[row][column])
        parts.append(None if local is None else (local * np.asarray(sigmas, float)).tolist())
    return means, parts


def sigma_entry(table, arc_steps, quantity, sigmas, row, column):
    """The sigma of one entry: the slowest side state's, or Clark's maximum over the states within 3σ of it."""
    return entry_sigma_over_states(*entry_states(table, arc_steps, quantity, sigmas, row, column))


def sigma_table(table, arc_steps, quantity, sigmas):
    """[[ns per load] per slew]: the sigma of every entry."""
    return [[sigma_entry(table, arc_steps, quantity, sigmas, row, column) for column in range(len(table.loads))]
            for row in range(len(table.slews))]


def point_index(table, slew, load):
    """(row, column) of a grid point of a table."""
    rows = [at for at, value in enumerate(table.slews) if math.isclose(value, slew, rel_tol=1e-9)]
    columns = [at for at, value in enumerate(table.loads) if math.isclose(value, load, rel_tol=1e-9)]
    if len(rows) != 1 or len(columns) != 1:
        raise fit.FitError(f"the table has no single grid point at {slew} ns and {load} pF")
    return rows[0], columns[0]


def slowest_state(table, row, column):
    """The side state with the largest value at one entry, the first on a tie; a state left out of the fit is passed over."""
    return int(np.nanargmax(stacked(table.states)[:, row, column]))


def clark_share(table, arc_steps, quantity, sigmas, row, column):
    """(sigma of the entry over its side states, the slowest state's own sigma, states within 3 sigma of the slowest) in ns."""
    means, parts = entry_states(table, arc_steps, quantity, sigmas, row, column)
    slowest = slowest_state(table, row, column)
    if parts[slowest] is None:
        raise fit.FitError(f"{quantity} at {table.slews[row]} ns and {table.loads[column]} pF: the slowest state has no local "
                           "sensitivities")
    own = entry_sigma(parts[slowest], np.ones(len(parts[slowest])))
    near = sum(mean is not None and means[slowest] - mean <= 3 * own for mean in means)
    return entry_sigma_over_states(means, parts), own, near


def entry_parts(table, arc_steps, quantity, sigmas, slew, load):
    """s·σ_m per transistor of one written entry, from the side state that it took, which the sigma proof reports."""
    row, column = point_index(table, slew, load)
    local = arc_steps.at(quantity, slowest_state(table, row, column), table.slews[row], table.loads[column])
    return (local * np.asarray(sigmas, float)).tolist()


def apply_sigma(tables, cell_steps):
    """Fill the sigma of every table of a cell at the corner of cell_steps."""
    if cell_steps.cell != tables.cell or len(cell_steps.arcs) != len(tables.arcs) or cell_steps.corner != tables.corner:
        raise fit.FitError(f"local sensitivities of {cell_steps.cell} at {cell_steps.corner} do not match the tables of "
                           f"{tables.cell} at {tables.corner}")
    for arc, arc_steps in zip(tables.arcs, cell_steps.arcs):
        for quantity, table in arc.tables.items():
            table.sigma = sigma_table(table, arc_steps, quantity, cell_steps.sigma) if table.states else []
    return tables


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _states(means, parts, skip):
    """[(mean, parts array)] of the states that count, refusing garbled input."""
    try:
        means, parts = list(means), list(parts)
    except TypeError as error:
        raise fit.FitError(f"means and parts must be lists: {error}") from None
    if len(means) != len(parts):
        raise fit.FitError(f"{len(means)} means against {len(parts)} lists of parts")
    states = []
    for mean, state in zip(means, parts):
        if skip and (mean is None or (_number(mean) and math.isnan(mean))):
            continue
        if not _number(mean) or not math.isfinite(mean):
            raise fit.FitError(f"the state mean {mean!r} is not a number")
        try:
            state = list(state)
        except TypeError:
            raise fit.FitError(f"the parts {state!r} are not a list") from None
        if not state or not all(_number(part) and math.isfinite(part) for part in state):
            raise fit.FitError(f"the parts {state!r} are not a list of numbers")
        states.append((float(mean), np.array(state, float)))
    if not states:
        raise fit.FitError("no state has a mean")
    if len({len(state) for _, state in states}) != 1:
        raise fit.FitError(f"the parts differ in length: {sorted({len(state) for _, state in states})}")
    return states


def _fold_order(state):
    """Slowest first, then the widest, then by parts, to make the result independent of the input order."""
    mean, parts = state
    return -mean, -float(parts @ parts), tuple(parts)


def statistical_max(means, parts):
    """(mean, sigma) in ns of the largest of several Gaussian states, by Clark's moments folded one state at a time.

    means[k] is the mean of state k and parts[k] its s·σ_m per transistor, so that the covariance of two states is the dot
    product of their parts.
    """
    states = sorted(_states(means, parts, skip=False), key=_fold_order)
    mean, linear = states[0]
    residual = 0.0
    for other_mean, other in states[1:]:
        theta = math.sqrt(float(np.sum((linear - other) ** 2)) + residual)
        if theta == 0.0:
            continue

        # Take moments about the running mean to keep the second moment from cancelling against the square of the first
        alpha = (mean - other_mean) / theta
        share = 0.5 * math.erfc(-alpha / math.sqrt(2.0))
        density = math.exp(-alpha * alpha / 2.0) / math.sqrt(2.0 * math.pi)
        behind = other_mean - mean
        first = behind * (1.0 - share) + theta * density
        second = ((float(linear @ linear) + residual) * share + (behind * behind + float(other @ other)) * (1.0 - share)
                  + behind * theta * density)
        variance = max(second - first * first, 0.0)

        # Carry the shared parts and an independent residual
        mean += first
        linear = share * linear + (1.0 - share) * other
        residual = max(variance - float(linear @ linear), 0.0)
    return mean, math.sqrt(float(linear @ linear) + residual)


def entry_sigma_over_states(means, parts, within=3.0):
    """sigma in ns of one entry over the side states within `within` sigma of the slowest.

    A state left out of the fit has a mean of None or nan and is skipped, parts and all. The slowest is the largest mean,
    and its own sigma sets the window.
    """
    if not _number(within) or not math.isfinite(within) or within < 0:
        raise fit.FitError(f"the window of {within!r} sigma is not a number of at least zero")
    states = _states(means, parts, skip=True)
    slowest_mean, slowest_parts = min(states, key=_fold_order)
    window = within * entry_sigma(slowest_parts, np.ones(len(slowest_parts)))
    near = [(mean, state) for mean, state in states if slowest_mean - mean <= window]
    if len(near) == 1:
        return entry_sigma(slowest_parts, np.ones(len(slowest_parts)))
    return statistical_max([mean for mean, _ in near], [state.tolist() for _, state in near])[1]


def reach(slews, loads, values, limit):
    """The smallest load at which the table's largest transition over slews reaches limit, or None where it never does."""
    largest = np.array(values, float).max(axis=0)
    if largest[0] >= limit:
        return loads[0]
    for at in range(1, len(loads)):
        if largest[at] >= limit:
            share = (limit - largest[at - 1]) / (largest[at] - largest[at - 1])
            return loads[at - 1] + share * (loads[at] - loads[at - 1])
    return None


def max_capacitance(tables, largest_slew):
    """{output pin: pF}: the largest load index, or less where a transition table reaches the largest slew index."""
    found = {}
    for arc in tables.arcs:
        if not arc.converged:
            continue
        for quantity in ("rise_transition", "fall_transition"):
            table = arc.tables[quantity]
            reached = reach(table.slews, table.loads, table.values, largest_slew)
            limit = table.loads[-1] if reached is None else reached
            found[arc.pin] = min(found.get(arc.pin, limit), limit)
    # Round down, so that the written limit never lies past the load where the transition reaches the index
    return {pin: math.floor(float(value) * 10 ** grid.DIGITS) / 10 ** grid.DIGITS for pin, value in found.items()}
