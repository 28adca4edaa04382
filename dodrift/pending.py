"""Rules for the list of unmet figures"""

import re

# Sign-off checks whose misses are accuracy misses; the project's own accuracy proofs, and whether each is built.
SIGNOFF_ACCURACY = ("reference", "arcs")
ACCURACY_PROOFS = {"median": True, "heldout": False, "sigma": False, "path": False}
LEAST_WORDS = 3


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


def problems(text, config_names=("dodrift", "dodrift_full")):
    """Why the list may not stand: a garbled row, a reason too short, or an accuracy gate on it."""
    if text is None:
        return ["signoff/pending is missing"]
    if isinstance(config_names, str):
        config_names = (config_names,)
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
