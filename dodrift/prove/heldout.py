"""Aged tables against direct runs at unseen shift vectors"""

import math
import re
import statistics
from collections.abc import Mapping

from .. import liberty, pending

INVARIANT = "spec:invariant:aged_not_below_fresh"
# Written tables hold seven decimals of a nanosecond
WRITTEN_NS = 1e-6
WRITTEN_INDEX = 1e-9
# Entries whose direct run moves no more than this from its unshifted run take no part in the degradation ratio
DEGRADATION_FLOOR_PS = 1.0


def exception_key(cell, corner, arc, quantity):
    return f"{INVARIANT}/{cell}/{corner}/{arc.label}/{quantity}"


def exception_figure(entries):
    """The figure a row must quote for the delay entries that ageing speeds up in the model and the direct runs."""
    lowest = min(entries, key=lambda entry: (entry[6] - entry[8], entry[2], entry[3]))
    return (f"{len(entries)} entries; the largest drop at {lowest[2]:g} ns and {lowest[3] * 1e3:g} fF: fresh "
            f"{lowest[4] * 1e3:.2f} ps, model {lowest[5] * 1e3:.2f} ps, direct {lowest[6] * 1e3:.2f} ps against "
            f"{lowest[8] * 1e3:.2f} ps unshifted")


def unphysical_drops(judgement):
    """{arc index: {quantity: largest drop in ns}} of the entries the model puts below fresh while the direct run is not."""
    found = {}
    for entry in judgement.invariant:
        if not entry[7]:
            drops = found.setdefault(entry[0], {})
            drops[entry[1]] = max(drops.get(entry[1], 0.0), entry[4] - entry[5])
    return found


def quotes(reason, quantity, figure):
    return quantity in reason and re.search(rf"(?<![\d.]){re.escape(figure)}", reason) is not None


def judge(cell, corner, tables, judgement, written, pending_text):
    """(report rows, problems) of one cell at one corner.

    tables are the aged tables that the model gives, judgement the held-out result, written the timing tables read back
    from the cell's library at the corner, or from its proof library where the cell is left out whole (None where neither
    was written because every arc missed), pending_text the list of unmet figures. An arc
    must be left out and listed where a table misses the direct runs, or where the model puts an entry below fresh
    that the direct run does not.
    """
    try:
        reasons = dict(pending.rows(pending_text or ""))
    except ValueError as error:
        return [], [f"signoff/pending: {error}"]
    rows, problems = [], []
    written = written or {}
    unphysical = unphysical_drops(judgement)
    for at, arc in enumerate(tables.arcs):
        key = pending.arc_key(cell, corner, arc)
        found = (arc.related_pin, arc.pin, arc.timing_sense)
        misses = {quantity: judgement.misses[at, quantity] for quantity in arc.tables if (at, quantity) in judgement.misses}
        if not misses:
            rows.append((arc, None, "not judged: its fresh grid was left out"))
            if found in written:
                problems.append(f"{key} is written, but its fresh grid was left out")
            continue
        worst_quantity = max(misses, key=lambda quantity: (misses[quantity].ratio, quantity))
        worst = misses[worst_quantity]
        rows.append((arc, worst_quantity, worst))

        # Find why the arc must be left out
        figures = {quantity: f"{miss.ratio:.2f} times its bound" for quantity, miss in misses.items() if miss.ratio > 1}
        why = f"misses the direct runs ({worst_quantity} {worst.text()})"
        if not figures and at in unphysical:
            figures = {quantity: f"{drop * 1e3:.2f} ps below fresh" for quantity, drop in unphysical[at].items()}
            why = "is modelled below fresh where the direct run is not (" + ", ".join(
                f"{quantity} {figure}" for quantity, figure in figures.items()) + ")"
        if figures:
            if found in written:
                problems.append(f"{key} {why} but is written")
            if key not in reasons:
                problems.append(f"{key} {why} and no row of signoff/pending names it")
            else:
                problems += [f"{key} must give the measured miss of {quantity}, {figure}"
                             for quantity, figure in figures.items() if not quotes(reasons[key], quantity, figure)]
            continue
        if not arc.converged:
            continue
        if found not in written:
            problems.append(f"{key} meets the direct runs but is not in the written library")
            continue
        for quantity, table in arc.tables.items():
            slews, loads, values = written[found].get(quantity, ([], [], []))
            if (len(slews), len(loads)) != (len(table.slews), len(table.loads)) or \
                    max(abs(a - b) for a, b in zip(list(slews) + list(loads), table.slews + table.loads)) > WRITTEN_INDEX:
                problems.append(f"{key} {quantity}: the written grid is not the model's")
                continue
            error = max(abs(value - expected) for row, model_row in zip(values, table.values) for value, expected in zip(row, model_row))
            if error > WRITTEN_NS:
                problems.append(f"{key} {quantity}: a written entry differs from the model by {error * 1e3:.4f} ps")

    # List the physical exceptions of written arcs
    below = {}
    for entry in judgement.invariant:
        if entry[7] and entry[0] not in unphysical:
            below.setdefault(exception_key(cell, corner, tables.arcs[entry[0]], entry[1]), []).append(entry)
    for key, entries in below.items():
        figure = exception_figure(entries)
        if key not in reasons:
            problems.append(f"{key}: ageing speeds up {figure}, and no row of signoff/pending lists it")
        elif figure not in reasons[key]:
            problems.append(f"{key} must quote {figure}")
    for key in reasons:
        if key.startswith(f"{INVARIANT}/{cell}/{corner}/") and key not in below:
            problems.append(f"{key} lists an exception that the direct runs no longer show; remove the row")
    return rows, problems


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is not a number: {value!r}")
    return float(value)


def degradation_ratio(fresh, modelled, direct, unshifted):
    """The model's change from fresh over the direct run's change from its unshifted run, of one entry in ns."""
    fresh, modelled, direct, unshifted = (_number(value, f"the {name} entry") for value, name in
                                          zip((fresh, modelled, direct, unshifted), ("fresh", "model", "direct", "unshifted")))
    if direct == unshifted:
        raise ValueError(f"the direct run equals its unshifted run ({direct * 1e3:.2f} ps), so the entry has no measured change")
    return (modelled - fresh) / (direct - unshifted)


def degradation(fresh, modelled, direct, unshifted, floor_ps=DEGRADATION_FLOOR_PS):
    """(median ratio or None, entries) of one table given as {(slew, load): ns} per source.

    Only entries whose direct run moves more than floor_ps from its unshifted run take part, because a smaller change is
    within a few times what the bench resolves and its ratio would be noise.
    """
    floor = _number(floor_ps, "the floor") * 1e-3

    # Refuse tables on other grids
    sources = {"fresh": fresh, "model": modelled, "direct": direct, "unshifted": unshifted}
    for name, table in sources.items():
        if not isinstance(table, Mapping):
            raise ValueError(f"the {name} table is not a map of grid points: {table!r}")
        if set(table) != set(fresh):
            raise ValueError(f"the {name} table holds other grid points than the fresh table")
    if not fresh:
        raise ValueError("the tables hold no grid point")

    # Take the ratio of every entry past the floor
    ratios = []
    for point in fresh:
        values = [_number(table[point], f"the {name} entry at {point}") for name, table in sources.items()]
        if abs(values[2] - values[3]) > floor:
            ratios.append(degradation_ratio(*values))
    return (statistics.median(ratios) if ratios else None), len(ratios)


def written_tables(path, cell):
    """Timing tables of a written library, or None where the cell's library was not written."""
    return liberty.timing_tables(path, cell) if path.exists() else None


def report_lines(cell, corner, rows):
    lines = []
    for arc, quantity, worst in rows:
        label = f"{cell.removeprefix('sky130_fd_sc_hd__')} {arc.label.replace('-', ' to ')}"
        if quantity is None:
            lines.append(f"{corner:<22}{label:<22}{worst}")
        else:
            verdict = "meets" if worst.ratio <= 1 else "MISSES"
            lines.append(f"{corner:<22}{label:<22}{quantity:<17}{worst.ratio:>7.2f}  {verdict} at {worst.where}, {worst.slew:g} ns, "
                         f"{worst.load * 1e3:g} fF: model {worst.model * 1e3:.2f} ps, direct {worst.direct * 1e3:.2f} ps")
    return lines


def box_lines(cell, corner, box):
    """The worst table of each arc at the box vectors, which no gate judges."""
    return _worst_lines(cell, corner, box, "box vectors")


def state_lines(cell, corner, states):
    """The worst side-state entry of each arc of more than one state, against the direct run of the same state."""
    return _worst_lines(cell, corner, states, "each side state")


def _worst_lines(cell, corner, figures, what):
    """A line per arc with its worst table of figures {arc/table: [ratio, text]}, reported only."""
    worst = {}
    for key, (ratio, text) in figures.items():
        arc, quantity = key.split("/")
        if ratio > worst.get(arc, (-1.0,))[0]:
            worst[arc] = (ratio, quantity, text)
    return [f"{corner:<22}{cell.removeprefix('sky130_fd_sc_hd__') + ' ' + arc.replace('-', ' to '):<22}{quantity:<17}{ratio:>7.2f}  "
            f"reported only: {what}, {text}" for arc, (ratio, quantity, text) in sorted(worst.items())]
