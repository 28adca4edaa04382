"""Characterisation report"""

import json
from pathlib import Path

from . import characterise, grid, kit as kits, pending, structure

DEFAULT_SP = 0.5


def _signoff(build, name):
    path = Path(build) / "signoff" / name / "report.json"
    if not path.exists():
        return None
    return json.loads(path.read_text())


def stress_rows(kit, cells):
    """(cell, device, gate, W, L, talk, exact) at SP 0.5 on every pin."""
    rows = []
    for name in cells:
        cell = structure.read_cell(kits.subcircuit(kit, name))
        stress = structure.stress_probabilities(cell, {pin: DEFAULT_SP for pin in cell.inputs})
        for device in cell.transistors:
            if device.type == structure.NBTI_TYPE:
                rows.append((name, device.name, device.gate, device.width, device.length, *stress[device.name]))
    return rows


def write(build, corner, cells, run_note):
    build = Path(build)
    kit = kits.open_kit()
    lines = [f"# dodrift report, {corner} corner", "", run_note, ""]

    lines += ["## NBTI stress probability", "",
              f"Every input pin is at SP {DEFAULT_SP}. The talk's figure is P(C1)·P(C2) (the TUM aging talk, \"Aging analysis on "
              "gate level\", slide \"Calculating stress probability for NBTI\"); the exact figure is P(C1 ∧ C2) over the input vectors. "
              "NMOS devices carry no NBTI stress.", "",
              "| cell | device | gate | W (um) | L (um) | talk | exact |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {cell.removeprefix(kits.LIBRARY + '__')} | {device} | {gate} | {width:g} | {length:g} | {talk:.4f} | {exact:.4f} |"
              for cell, device, gate, width, length, talk, exact in stress_rows(kit, cells)]

    lines += ["", "## Fresh tables", "",
              f"Each table is refined until bilinear interpolation meets every cell centre within {grid.MIDPOINT_PCT:g}% or "
              f"{grid.MIDPOINT_PS:g} ps, with at most {grid.MOST_POINTS} points per axis. The worst centre miss is given as a "
              "share of that bound.", "",
              "| cell | arc | table | grid | added slews | added loads | worst centre | status |", "|---|---|---|---|---|---|---|---|"]
    misses, capacitances, costs = [], [], []
    for name in cells:
        path = build / "tables" / corner / f"{name}.json"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; characterise {name} first")
        tables = characterise.CellTables.load(path)
        short = name.removeprefix(kits.LIBRARY + "__")
        for arc in tables.arcs:
            label = f"{arc.related_pin} to {arc.pin} {arc.timing_sense.split('_')[0]}"
            for quantity, table in arc.tables.items():
                status = "written" if arc.converged else ("missed" if table.failed else "left out with its arc")
                lines.append(f"| {short} | {label} | {quantity} | {len(table.slews)}x{len(table.loads)} | {len(table.added_slews)} | "
                             f"{len(table.added_loads)} | {table.worst_centre:.2f} | {status} |")
                if table.failed:
                    misses.append(f"{short} {label} {quantity}: {table.failed}")
        capacitances += [(short, pin, rise, fall) for pin, (rise, fall) in tables.capacitance.items()]
        costs.append((short, len(tables.decks), sum(deck[1] for deck in tables.decks)))

    lines += ["", "## Input capacitance", "", "Charge from the ramp source over the swing, with the output at the smallest load.", "",
              "| cell | pin | rise (fF) | fall (fF) |", "|---|---|---|---|"]
    lines += [f"| {cell} | {pin} | {rise * 1e3:.4f} | {fall * 1e3:.4f} |" for cell, pin, rise, fall in capacitances]

    lines += ["", "## Decks", "", "Decks and runs that the last characterisation of each cell asked for, cached or not.", "",
              "| cell | decks | runs |", "|---|---|---|"]
    lines += [f"| {cell} | {decks} | {runs} |" for cell, decks, runs in costs]

    lines += ["", "## Sign-off", ""]
    for config in pending.config_names(Path("signoff")):
        found = _signoff(build, config)
        if found is None:
            lines.append(f"The sign-off configuration {config} was not run in this build.")
            continue
        figures = ", ".join(f"{key} = {value:.4g}" for key, value in found.get("figures", {}).items())
        lines.append(f"The sign-off configuration {config}: {found.get('verdict', 'no verdict')}" + (f" ({figures})" if figures else "") + ".")

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    lines.append("")
    target = build / "report" / f"summary-{corner}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    return target
