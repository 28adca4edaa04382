"""Corner netlists"""

import re
from pathlib import Path

from . import kit as kits, structure

SOURCE_DIGITS = 6


class NetlistError(ValueError):
    pass


def netlist_path(build, corner, cell):
    return Path(build) / "netlist" / corner / f"{cell}.sp"


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def write_fresh(kit, build, cell):
    """The fresh corner simulates the kit's subcircuit exactly as shipped."""
    return _write(netlist_path(build, "fresh", cell), kits.subcircuit(kit, cell))


def gate_node(device):
    return f"shifted_gate_{device.lower()}"


def shifted(text, shifts):
    """The subcircuit with a DC source in series with every gate, of the same name and ports.

    The source raises a PMOS gate and lowers an NMOS gate by the device's shift, so a positive shift weakens either
    type. It leaves out the change of body effect that a real threshold shift would bring.
    """
    cell = structure.read_cell(text)
    names = {device.name for device in cell.transistors}
    if set(shifts) != names:
        raise NetlistError(f"{cell.name}: shifts are given for {sorted(shifts)}, the devices are {sorted(names)}")
    nets = set(cell.graph.nodes)
    cards = structure._cards(text)
    lines, sources = [cards[0]], []
    for card in cards[1:]:
        if re.match(r"\.ends\b", card, re.I):
            break
        tokens = card.split()
        device = cell.transistor(tokens[0])
        node = gate_node(device.name)
        if node in nets:
            raise NetlistError(f"{cell.name}: net {node} already exists")
        value = shifts[device.name] if device.type == "pmos" else -shifts[device.name]
        sources.append(f"v_shift_{device.name.lower()} {node} {device.gate} {value:.{SOURCE_DIGITS}f}")
        lines.append(" ".join(tokens[:2] + [node] + tokens[3:]))
    return "\n".join(lines + sources + [".ends", ""])


def write_aged(kit, build, corner, cell, shifts):
    return _write(netlist_path(build, corner, cell), f"* {corner} shift sources, written by dodrift\n"
                  + shifted(kits.subcircuit(kit, cell), shifts))
