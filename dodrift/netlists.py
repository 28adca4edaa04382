"""Corner netlists"""

from pathlib import Path

from . import kit as kits


def netlist_path(build, corner, cell):
    return Path(build) / "netlist" / corner / f"{cell}.sp"


def write_fresh(kit, build, cell):
    """The fresh corner simulates the kit's subcircuit exactly as shipped."""
    path = netlist_path(build, "fresh", cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = kits.subcircuit(kit, cell)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path
