"""Aged tables from the canonical gate model"""

import copy
import math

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


def sigma_entry(table, arc_steps, quantity, sigmas, row, column):
    """The sigma of one entry, from the local sensitivities of the side state that it took."""
    slew, load = table.slews[row], table.loads[column]
    state = int(np.nanargmax(stacked(table.states)[:, row, column]))
    return entry_sigma(arc_steps.at(quantity, state, slew, load), sigmas)


def sigma_table(table, arc_steps, quantity, sigmas):
    """[[ns per load] per slew]: the sigma of every entry."""
    return [[sigma_entry(table, arc_steps, quantity, sigmas, row, column) for column in range(len(table.loads))]
            for row in range(len(table.slews))]


def entry_parts(table, arc_steps, quantity, sigmas, slew, load):
    """s·σ_m per transistor of one written entry, from the side state that it took."""
    rows = [at for at, value in enumerate(table.slews) if math.isclose(value, slew, rel_tol=1e-9)]
    columns = [at for at, value in enumerate(table.loads) if math.isclose(value, load, rel_tol=1e-9)]
    if len(rows) != 1 or len(columns) != 1:
        raise fit.FitError(f"the table has no single grid point at {slew} ns and {load} pF")
    state = int(np.nanargmax(stacked(table.states)[:, rows[0], columns[0]]))
    local = arc_steps.at(quantity, state, table.slews[rows[0]], table.loads[columns[0]])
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
