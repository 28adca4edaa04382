"""Write clark_o211ai_2.json from a build: the state means and parts of o211ai_2 B1 to Y at fresh at three entries"""

import json
import sys
from pathlib import Path

from dodrift import characterise, fit, model

NAME = "sky130_fd_sc_hd__o211ai_2"
# The proof's fall point and the entry where Clark moves fall_transition most, in the build of commit b3004a6
ENTRIES = (("fall_transition", 0.01, 0.0526674), ("fall_transition", 1.5, 0.0526674), ("cell_fall", 0.01, 0.0526674))


def main(build, commit):
    record = characterise.CellTables.load(Path(build) / "tables" / "fresh" / f"{NAME}.json")
    steps = fit.CellSteps.load(Path(build) / "sigma" / "fresh" / f"{NAME}.json")
    at = next(index for index, arc in enumerate(record.arcs) if arc.related_pin == "B1")
    found = {"note": f"written by tests/cases/sigma/clark_case.py from the fresh build of commit {commit}", "entries": []}
    for kind, slew, load in ENTRIES:
        table = record.arcs[at].tables[kind]
        row, column = model.point_index(table, slew, load)
        means, parts = model.entry_states(table, steps.arcs[at], kind, steps.sigma, row, column)
        clark, own, _ = model.clark_share(table, steps.arcs[at], kind, steps.sigma, row, column)
        found["entries"].append({"table": kind, "slew": slew, "load": load, "means": means, "parts": parts,
                                 "slowest": model.slowest_state(table, row, column), "ratio": clark / own})
    print(json.dumps(found, indent=1))


if __name__ == "__main__":
    main(*sys.argv[1:3])
