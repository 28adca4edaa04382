"""Timing groups of the written libraries"""

import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .. import characterise, kit as kits, logic, pending, profiles, shipped
from ..liberty import SIGMA_KINDS, SIGMA_TYPE, library_path

PREFIX = f"{kits.LIBRARY}__"
NLDM_KINDS = tuple(SIGMA_KINDS)
MERGED = "{build}/lib/ci/{corner}.lib"


@dataclass
class Check:
    path: Path
    cells: int = 0
    groups: int = 0
    problems: list = field(default_factory=list)

    def line(self):
        verdict = "pass" if not self.problems else f"FAIL, {len(self.problems)} problem" + ("s" if len(self.problems) > 1 else "")
        cells = f"{self.cells} cell" + ("" if self.cells == 1 else "s")
        return f"{self.path}: {cells}, {self.groups} timing groups, {verdict}"


def _word(value):
    """An attribute's text without quotes, or "" where it is absent."""
    if value is None:
        return ""
    if isinstance(value, list):
        return ", ".join(_word(item) for item in value)
    return str(getattr(value, "value", value)).strip('"')


def _name(group):
    return _word(group.args[0]) if group.args else ""


def _numbers(group, key):
    """The rows of a table attribute as lists of numbers, or None where it is absent or not numeric."""
    value = group[key]
    if value is None:
        return None
    try:
        return [[float(word) for word in _word(row).split(",")] for row in (value if isinstance(value, list) else [value])]
    except ValueError:
        return None


def _label(related_pin, pin, sense, kind="combinational"):
    return f"{related_pin or '(no related_pin)'} to {pin} ({sense or 'no timing_sense'}" + (f", {kind})" if kind != "combinational" else ")")


def _shape(rows):
    lengths = sorted(set(len(row) for row in rows))
    counts = " or ".join(str(length) for length in lengths) or "none"
    return f"{len(rows)} rows of {counts}"


def _table_problems(timing, required):
    """What is wrong with the tables of one timing group, each as a short phrase."""
    found, indices = [], {}
    for kind in (*NLDM_KINDS, *SIGMA_KINDS.values()):
        groups = timing.get_groups(kind)
        if not groups:
            if kind in required:
                found.append(f"no {kind}")
            continue
        if len(groups) > 1:
            found.append(f"{kind} {len(groups)} times")
        table = groups[0]

        # Read the indices and values
        read = {key: _numbers(table, key) for key in ("index_1", "index_2", "values")}
        unread = [key for key, rows in read.items() if not rows]
        if unread:
            found.append(f"{kind} without readable {', '.join(unread)}")
            continue
        if len(read["index_1"]) != 1 or len(read["index_2"]) != 1:
            found.append(f"{kind} index_1 or index_2 of more than one row")
            continue
        first, second, values = read["index_1"][0], read["index_2"][0], read["values"]
        indices[kind] = (first, second)

        # Check the shape against the indices
        if len(values) != len(first) or any(len(row) != len(second) for row in values):
            found.append(f"{kind} values of {_shape(values)}, not {len(first)} by {len(second)}")

        # Refuse a sigma that serves one side only, which leaves the other without LVF
        if kind in SIGMA_KINDS.values() and _word(table["sigma_type"]) != SIGMA_TYPE:
            found.append(f"{kind} of sigma_type {_word(table['sigma_type']) or 'none'}, not {SIGMA_TYPE}")

    # Compare each sigma grid with its NLDM grid
    for kind, sigma_kind in SIGMA_KINDS.items():
        if kind in indices and sigma_kind in indices and indices[kind] != indices[sigma_kind]:
            found.append(f"{sigma_kind} on another grid than {kind}")
    return found


def _cell_problems(path, group, cell, lvf, corner):
    """(problems, timing groups) of one written cell against its shipped view."""
    name = _name(group)
    short = name.removeprefix(PREFIX)
    required = NLDM_KINDS + (tuple(SIGMA_KINDS.values()) if lvf else ())
    found, keys, related = [], [], {}

    # Walk the timing groups of every pin
    for pin in group.get_groups("pin"):
        pin_name = _name(pin)
        for timing in pin.get_groups("timing"):
            key = (_word(timing["related_pin"]), pin_name, _word(timing["timing_sense"]), _word(timing["timing_type"]) or "combinational")
            keys.append(key)
            related.setdefault(pin_name, set()).add(key[0])
            found += [f"{path}: {short} {_label(*key)} at {corner}: {problem}" for problem in _table_problems(timing, required)]

    # Compare the groups with the shipped cell's, as a multiset
    written = Counter(keys)
    expected = Counter((timing.related_pin, timing.pin, timing.timing_sense, timing.timing_type) for timing in cell.timings)
    for key in (expected - written).elements():
        found.append(f"{path}: {short} {_label(*key)} at {corner}: the timing group is missing")
    for key in (written - expected).elements():
        what = "is repeated" if key in expected else "is not in the shipped cell"
        found.append(f"{path}: {short} {_label(*key)} at {corner}: the timing group {what}")

    # Check that every input of a function drives its output through a timing group
    inputs = {_name(pin) for pin in group.get_groups("pin") if _word(pin["direction"]) == "input"}
    for pin in group.get_groups("pin"):
        text = _word(pin["function"])
        if _word(pin["direction"]) != "output" or not text:
            continue
        try:
            named = set(logic.parse(text).pins)
        except logic.FunctionError as error:
            found.append(f"{path}: {short} pin {_name(pin)} at {corner}: function cannot be read: {error}")
            continue
        for input_pin in sorted((named & inputs) - related.get(_name(pin), set())):
            found.append(f"{path}: {short} {input_pin} to {_name(pin)} at {corner}: {input_pin} is in the function of "
                         f"{_name(pin)} but has no timing group to it, so OpenSTA drops every path through {input_pin} "
                         f"without a message")
    return found, len(keys)


def check_library(path, shipped_cells, lvf_cells, corner, expected=()):
    """The Check of one written library; cells in expected must be held by it."""
    path = Path(path)
    check = Check(path)
    if not path.is_file():
        check.problems.append(f"{path} at {corner}: the library does not exist")
        return check

    # Parse the whole library; liberty-parser raises lark's own errors, and each is a failed check
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        reason = (str(error).strip().splitlines() or [type(error).__name__])[0][:200]
        check.problems.append(f"{path} at {corner}: the library cannot be parsed: {reason}")
        return check
    groups = library.get_groups("cell") if library.group_name == "library" else []
    if not groups:
        check.problems.append(f"{path} at {corner}: the library holds no cell group")
        return check

    # Check each cell against its shipped view
    names = Counter(_name(group) for group in groups)
    for name in sorted(set(expected) - set(names)):
        check.problems.append(f"{path}: {name.removeprefix(PREFIX)} at {corner}: the library does not hold the cell")
    for name, count in names.items():
        if count > 1:
            check.problems.append(f"{path}: {name.removeprefix(PREFIX)} at {corner}: the cell is written {count} times")
    for group in groups:
        name = _name(group)
        check.cells += 1
        if name not in shipped_cells:
            check.problems.append(f"{path}: {name.removeprefix(PREFIX) or '(unnamed cell)'} at {corner}: the shipped view "
                                  f"holds no such cell")
            continue
        found, count = _cell_problems(path, group, shipped_cells[name], name in lvf_cells, corner)
        check.problems += found
        check.groups += count
    return check


def library_problems(path, shipped_cells, lvf_cells, corner, expected=()):
    """Why a written library would not time every arc of its cells as the shipped library does; empty when it passes."""
    return check_library(path, shipped_cells, lvf_cells, corner, expected).problems


# The command

def register(proofs):
    proof = proofs.add_parser("libraries", help="timing groups and tables of every written library against the shipped cells")
    proof.add_argument("--corners", nargs="+", required=True)
    proof.add_argument("--cells", nargs="+", required=True)
    proof.add_argument("--lvf", nargs="*", default=[], metavar="CELL",
                       help="cells that carry LVF at the fresh corner; at an aged corner every cell does")
    proof.add_argument("--merged", default=MERGED,
                       help=f"merged library of each corner, or none to skip it (default: {MERGED})")
    proof.set_defaults(handler=prove_libraries)
    return proof


def prove_libraries(arguments):
    build = Path(arguments.build)
    names = [cell if cell.startswith(PREFIX) else PREFIX + cell for cell in arguments.cells]
    lvf = {cell if cell.startswith(PREFIX) else PREFIX + cell for cell in arguments.lvf}
    problems = [f"--lvf names {name}, which is not in --cells" for name in sorted(lvf - set(names))]
    view = shipped.read_kit(names, kits.open_kit(arguments.kit))
    print("timing groups of every written library against the shipped cells, each with its NLDM tables and, where the cell "
          "carries LVF, its sigma tables on the same grid", flush=True)

    for corner in arguments.corners:
        carried = lvf if corner == profiles.FRESH else set(names)
        checks, written = [], []

        # Check each cell's own library against its table record, which says whether the cell is written whole
        for name in names:
            path, record = library_path(build, corner, name), characterise.record_path(build, corner, name)
            if not record.exists():
                problems.append(f"{name.removeprefix(PREFIX)} at {corner}: {record} is missing, so its library cannot be judged")
                continue
            lost = [pending.arc_name(arc) for arc in characterise.CellTables.load(record).arcs if not arc.converged]
            if lost and path.exists():
                problems.append(f"{path} at {corner}: the cell is written, though its record leaves out {', '.join(lost)}")
                continue
            if not lost and not path.exists():
                problems.append(f"{path} at {corner}: every arc of the cell passed, and its library is not written")
                continue
            if lost:
                print(f"{corner}/{name.removeprefix(PREFIX)}: left out whole for {', '.join(lost)}", flush=True)
                continue
            written.append(name)
            checks.append(check_library(path, {name: view.cells[name]}, carried & {name}, corner, [name]))
            print(checks[-1].line(), flush=True)

        # Check the merged library, which must hold every cell written at the corner
        if arguments.merged != "none":
            path = Path(arguments.merged.format(build=build, corner=corner))
            checks.append(check_library(path, view.cells, carried, corner, written))
            print(checks[-1].line(), flush=True)

        if not checks:
            problems.append(f"{corner}: no library was checked")
        problems += [problem for check in checks for problem in check.problems]

    sys.stdout.flush()
    for problem in problems:
        print(f"prove libraries: {problem}", file=sys.stderr, flush=True)
    print("prove libraries: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0
