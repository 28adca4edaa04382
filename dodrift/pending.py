"""Rules for the list of unmet figures"""

import fnmatch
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


def _configuration(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} cannot be read: {error}") from None


def configurations(folder):
    """{name: (corner names, cell names)} of the sign-off configurations in a folder, with the files they include; a
    configuration is named by its name key, or else by its file name."""
    # Leave out the limits files that a configuration includes, which are no configuration of their own
    paths = sorted(path for path in Path(folder).glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise ValueError(f"{folder} holds no sign-off configuration")
    found = {}
    for path in paths:
        data = _configuration(path)
        name = data.get("name", path.stem)
        if not isinstance(name, str) or "$" in name:
            raise ValueError(f"{path} names its configuration in a way this check cannot follow: {name!r}")

        # Add the corners and cells of every included file
        parts, included = [data], data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            if "$" in other or "*" in other:
                raise ValueError(f"{path} includes {other}, which this check cannot follow")
            parts.append(_configuration(Path(folder).resolve().parent / other))
        corners = {corner.get("name") for part in parts for corner in part.get("corner", [])}
        cells = {cell for part in parts for cell in part.get("library", {}).get("cells", [])}
        found[name] = (frozenset(corners), frozenset(cells))
    return found


def config_names(folder):
    """Names of the sign-off configurations in a folder: each file's name key, or else its file name."""
    return tuple(configurations(folder))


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


def arc_name(arc):
    return f"{arc.related_pin}-{arc.pin}/{arc.timing_sense}"


def arc_key(cell, corner, arc):
    return f"{ARC_CHECK}:{cell}/{corner}/{arc_name(arc)}"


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


PRESENCE_CHECK = "liberty"


def presence_key(config, cell, corner):
    return f"{config}:{PRESENCE_CHECK}:{cell}/{corner}/present"


def _named(name, reason):
    return re.search(rf"(?<![\w]){re.escape(name)}(?![\w])", reason) is not None


def _row_for(key, reasons):
    """(row key, reason) of the row that covers a key, by its own name or by a pattern with * in NAME or ITEM."""
    if key in reasons:
        return key, reasons[key]
    for pattern, reason in reasons.items():
        if "*" in pattern and fnmatch.fnmatchcase(key, pattern):
            return pattern, reason
    return None, None


def presence_problems(text, built, configs):
    """Why the list does not account for the cells left out whole; built is [(corner, CellTables)], configs as
    configurations() gives them. Every configuration that signs off a cell at a corner where the cell lost an arc needs a
    presence row that names each lost arc and no written one, and a row for a cell that is written whole must go."""
    try:
        reasons = dict(rows(text or ""))
    except ValueError as error:
        return [str(error)]
    complaints, covered = [], {}
    for corner, tables in built:
        lost = [arc_name(arc) for arc in tables.arcs if not arc.converged]
        kept = [arc_name(arc) for arc in tables.arcs if arc.converged]
        for config, (corners, cells) in sorted(configs.items()):
            if corner not in corners or tables.cell not in cells:
                continue
            key = presence_key(config, tables.cell, corner)
            row, reason = _row_for(key, reasons)
            if row is not None:
                covered.setdefault(row, []).append(bool(lost))
            if not lost:
                if row == key:
                    complaints.append(f"{key} names a cell that is written whole; remove the row")
                continue
            if row is None:
                complaints.append(f"{key}: the cell is left out whole for {', '.join(lost)}, and no row names it")
                continue
            unnamed = [name for name in lost if not _named(name, reason)]
            if unnamed:
                complaints.append(f"{row} must name the arcs that took the cell out: {', '.join(unnamed)}")
            written = [name for name in kept if _named(name, reason)]
            if written:
                complaints.append(f"{row} names {', '.join(written)}, which the library writes")

    # Refuse a pattern row under which every cell it covers is written whole
    for row, needed in covered.items():
        if row not in reasons or "*" not in row or any(needed):
            continue
        complaints.append(f"{row} covers only cells that are written whole; remove the row")
    return complaints
