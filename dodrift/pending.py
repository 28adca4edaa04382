"""Rules for the list of unmet figures"""

import re
import tomllib
from pathlib import Path

# Sign-off checks whose misses are accuracy misses; the project's own accuracy proofs, and whether each is built.
SIGNOFF_ACCURACY = ("reference", "arcs")
ACCURACY_PROOFS = {"median": True, "heldout": True, "sigma": True, "path": True}
LEAST_WORDS = 3
ARC_CHECK = "spec:arc"


def rows(text):
    """[(key, reason)] of a pending file; a line that is not KEY REASON raises ValueError."""
    found = []
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise ValueError(f"line {number} is not a key and a reason: {line.strip()[:80]}")
        found.append((parts[0], parts[1].strip()))
    return found


def config_names(folder):
    """Names of the sign-off configurations in a folder: each file's name key, or else its file name."""
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise ValueError(f"{folder} holds no sign-off configuration")
    names = []
    for path in paths:
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path} cannot be read: {error}") from None
        name = data.get("name", path.stem)
        if not isinstance(name, str) or "$" in name:
            raise ValueError(f"{path} names its configuration in a way this check cannot follow: {name!r}")
        names.append(name)
    return tuple(names)


def problems(text, config_names):
    """Why the list may not stand: a garbled row, a reason too short, or an accuracy gate on it."""
    if text is None:
        return ["signoff/pending is missing"]
    if not config_names:
        return ["no sign-off configuration is named, so no row can be judged"]
    try:
        found = rows(text)
    except ValueError as error:
        return [str(error)]
    complaints = []
    keys = [key for key, _ in found]
    complaints += [f"{key} is listed twice" for key in sorted({key for key in keys if keys.count(key) > 1})]
    for key, reason in found:
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if len(reason.split()) < LEAST_WORDS:
            complaints.append(f"{key} needs a reason of {LEAST_WORDS} words or more")
        if name in config_names and check in SIGNOFF_ACCURACY:
            complaints.append(f"{key} puts the accuracy check {check} on the list")
        if name == "spec" and check == "proof" and ACCURACY_PROOFS.get(item.split("/")[0]):
            complaints.append(f"{key} lists the accuracy proof {item}, which is built and must pass")
        if re.fullmatch(r"miss", name) and check in ACCURACY_PROOFS:
            complaints.append(f"{key} lists a miss of the accuracy proof {check}")
    return complaints


def arc_key(cell, corner, arc):
    return f"{ARC_CHECK}:{cell}/{corner}/{arc.related_pin}-{arc.pin}/{arc.timing_sense}"


def measured(table):
    """The figure a row must quote for a table that was left out: its miss of the direct runs, a drop below fresh that the
    direct run does not show, or else its grid's miss."""
    if table.worst_heldout > 1:
        return f"{table.worst_heldout:.2f} times its bound"
    if table.below_fresh > 0:
        return f"{table.below_fresh * 1e3:.2f} ps below fresh"
    return f"{table.worst_centre:.2f} times its bound"


def left_out_problems(text, built):
    """Why the list does not account for the arcs left out of a build; built is [(corner, CellTables)]."""
    try:
        reasons = dict(rows(text or ""))
    except ValueError as error:
        return [str(error)]
    complaints, judged = [], set()
    for corner, tables in built:
        for arc in tables.arcs:
            key = arc_key(tables.cell, corner, arc)
            judged.add(key)
            if arc.converged:
                if key in reasons:
                    complaints.append(f"{key} names an arc that is written; remove the row")
                continue
            if key not in reasons:
                complaints.append(f"{key} is left out of the library and no row names it ({arc.failed})")
                continue
            for quantity, table in arc.tables.items():
                quoted = re.search(rf"(?<![\d.]){re.escape(measured(table))}", reasons[key])
                if table.failed and (quantity not in reasons[key] or not quoted):
                    complaints.append(f"{key} must give the measured miss of {quantity}, {measured(table)}")
    cells = {(corner, tables.cell) for corner, tables in built}
    for key in reasons:
        if key.startswith(ARC_CHECK + ":") and key not in judged:
            cell, corner = (key.split(":", 2)[2].split("/") + [""])[:2]
            if (corner, cell) in cells:
                complaints.append(f"{key} names no timing group of {cell}")
    return complaints
