"""The TUM aging talk's comparisons"""

import concurrent.futures
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import (__version__, ageing, bench, characterise, devices, fit, kit as kits, liberty, model, netlists, profiles, shipped,
               structure)

# The TUM aging talk, "Aging analysis on gate level": slide "Degradation of critical path delay for ISCAS'85 benchmark
# circuits" (the aged output slope left out) and slide "Comparison: w and w/o individual transistor drifts"
TALK_UNDERESTIMATE = 0.24
TALK_OVERESTIMATE = 0.20
DELAY_KINDS = ("cell_rise", "cell_fall")
TRANSITION_KINDS = ("rise_transition", "fall_transition", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")
EDGES = ("rise", "fall")
FRESH_SLOPE = "fresh_slope"
SHARED = "shared_drift"
FORMS = ("written", FRESH_SLOPE, SHARED)
# Yosys maps c17 to nand2_1 alone
C17_CELL = f"{kits.LIBRARY}__nand2_1"
NOTE = ("Written by dodrift {version} (dodrift talk) for the TUM aging talk's comparison at the {corner} corner: {what}. "
        "Generated file; edit the generator, not this file.")
GROUP_START = re.compile(r'(\w+)\s*\(\s*"?([^"(){}]*?)"?\s*\)\s*\{|\}')


class TalkError(ValueError):
    pass


# Liberty groups

@dataclass
class Group:
    name: str
    argument: str
    start: int  # start of the header's line
    end: int = -1  # just past the closing brace
    children: list = field(default_factory=list)

    def child(self, name):
        return {child.name: child for child in self.children}.get(name)


def groups(text):
    """The group tree of a Liberty text, found by brace count."""
    root = Group("", "", 0, len(text))
    stack = [root]
    for found in GROUP_START.finditer(text):
        if found[0] == "}":
            if len(stack) == 1:
                raise TalkError("a closing brace has no group")
            stack.pop().end = found.end()
        else:
            group = Group(found[1], found[2].strip(), text.rfind("\n", 0, found.start()) + 1)
            stack[-1].children.append(group)
            stack.append(group)
    if len(stack) != 1:
        raise TalkError(f"the group {stack[-1].name} ({stack[-1].argument}) is not closed")
    return root


def _own_text(text, group):
    """The group's text without its child groups."""
    pieces, at = [], group.start
    for child in group.children:
        pieces.append(text[at:child.start])
        at = child.end
    return "".join(pieces) + text[at:group.end]


def _library(text, what):
    """The library group of a text that the Liberty parser accepts."""
    try:
        parse_liberty(text)
    except Exception as error:
        first = (str(error).splitlines() or [type(error).__name__])[0]
        raise TalkError(f"the {what} library cannot be parsed: {first[:200]}") from None
    libraries = [group for group in groups(text).children if group.name == "library"]
    if len(libraries) != 1:
        raise TalkError(f"the {what} library holds {len(libraries)} library groups")
    return libraries[0]


def timing_groups(text, library):
    """{cell: {(related_pin, pin, timing_sense): timing group}}."""
    found = {}
    for cell in library.children:
        if cell.name != "cell":
            continue
        keyed = found.setdefault(cell.argument, {})
        for pin in cell.children:
            if pin.name != "pin":
                continue
            for timing in pin.children:
                if timing.name != "timing":
                    continue
                own = _own_text(text, timing)
                related = re.search(r'\brelated_pin\s*:\s*"?([\w\[\]]+)"?\s*;', own)
                sense = re.search(r'\btiming_sense\s*:\s*"?(\w+)"?\s*;', own)
                if not related or not sense:
                    raise TalkError(f"{cell.argument}: a timing group of pin {pin.argument} has no related_pin or timing_sense")
                key = (related[1], pin.argument, sense[1])
                if key in keyed:
                    raise TalkError(f"{cell.argument}: {key[0]} to {key[1]} {key[2]} is given twice")
                keyed[key] = timing
    return found


def _templates(text, library):
    return {group.argument: text[group.start:group.end] for group in library.children if group.name == "lu_table_template"}


def fresh_slope_text(aged, fresh, name_suffix=FRESH_SLOPE, corner=""):
    """The aged library with every transition table, and its LVF sigma, taken from the fresh library's group of the same pin,
    related_pin and timing_sense, under a library name of its own."""
    aged_library, fresh_library = _library(aged, "aged"), _library(fresh, "fresh")
    aged_groups, fresh_groups = timing_groups(aged, aged_library), timing_groups(fresh, fresh_library)
    aged_templates, fresh_templates = _templates(aged, aged_library), _templates(fresh, fresh_library)
    if not any(aged_groups.values()):
        raise TalkError("the aged library holds no timing group")

    # Take each transition table from the fresh twin
    edits, carried = [], {}
    for cell, keyed in aged_groups.items():
        if cell not in fresh_groups:
            raise TalkError(f"the fresh library holds no cell {cell}")
        for key, timing in keyed.items():
            twin = fresh_groups[cell].get(key)
            if twin is None:
                raise TalkError(f"{cell}: {key[0]} to {key[1]} {key[2]} has no fresh twin")
            for kind in TRANSITION_KINDS:
                table = timing.child(kind)
                if table is None:
                    continue
                source = twin.child(kind)
                if source is None:
                    raise TalkError(f"{cell}: the fresh {key[0]} to {key[1]} {key[2]} has no {kind}")
                if source.argument not in fresh_templates:
                    raise TalkError(f"the fresh library does not define the template {source.argument}")
                carried[source.argument] = fresh_templates[source.argument]
                edits.append((table.start, table.end, fresh[source.start:source.end]))

    # Add the templates that only the fresh library defines
    added = []
    for template, definition in sorted(carried.items()):
        if template not in aged_templates:
            added.append(definition)
        elif re.sub(r"\s+", "", aged_templates[template]) != re.sub(r"\s+", "", definition):
            raise TalkError(f"the aged and fresh libraries define the template {template} differently")
    if added:
        last = max((group for group in aged_library.children if group.name == "lu_table_template"), key=lambda group: group.end,
                   default=None)
        if last is None:
            raise TalkError("the aged library defines no table template")
        edits.append((last.end, last.end, "\n" + "\n".join(added)))

    # Apply the edits from the end
    text = aged
    for start, end, replacement in sorted(edits, key=lambda edit: edit[0], reverse=True):
        text = text[:start] + replacement + text[end:]

    # Rename the library and replace its note
    name = aged_library.argument
    text, count = re.subn(rf'^library\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', f'library ("{name}_{name_suffix}") {{', text, count=1,
                          flags=re.M)
    if not count:
        raise TalkError("the aged library line cannot be renamed")
    note = NOTE.format(version=__version__, corner=corner or "aged",
                       what=f"the library {name} with the transition tables of {fresh_library.argument}")
    return f"/* {note} */\n" + re.sub(r"^\s*/\*.*?\*/\s*", "", text, count=1, flags=re.S)


def _same(first, second):
    """Whether two tables read back by liberty.timing_tables hold the same indices and values."""
    return all(np.array_equal(np.asarray(one, float), np.asarray(other, float)) for one, other in zip(first, second))


def write_fresh_slope(aged_path, fresh_path, target, corner=""):
    """Write the fresh-slope library and read it back: delays as aged, transitions as fresh, or it is removed and refused."""
    aged_path, fresh_path, target = Path(aged_path), Path(fresh_path), Path(target)
    for path in (aged_path, fresh_path):
        if not path.is_file():
            raise FileNotFoundError(f"{path} has not been written")
    text = fresh_slope_text(aged_path.read_text(), fresh_path.read_text(), corner=corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)

    # Check every table of every group
    try:
        cells = list(timing_groups(text, _library(text, "fresh-slope")))
        for cell in cells:
            kinds = DELAY_KINDS + TRANSITION_KINDS
            written = liberty.timing_tables(target, cell, kinds)
            aged = liberty.timing_tables(aged_path, cell, kinds)
            fresh = liberty.timing_tables(fresh_path, cell, kinds)
            if set(written) != set(aged):
                raise TalkError(f"{cell}: the fresh-slope library holds other timing groups than the aged one")
            for key, tables in written.items():
                if set(tables) != set(aged[key]):
                    raise TalkError(f"{cell}: {key} holds other tables than the aged group")
                for kind, table in tables.items():
                    if not _same(table, (fresh if kind in TRANSITION_KINDS else aged)[key][kind]):
                        raise TalkError(f"{cell}: {key} {kind} was not carried over")
    except BaseException:
        target.unlink(missing_ok=True)
        raise
    return target


# Shared drift

def shared_vector(cell, cell_devices, fraction, sp):
    """(ΔVth per device in netlist order, P_stress) with one drift for every PMOS, at P_stress = 1 − the mean SP of the cell's
    inputs with the path to the supply (C2) ignored; NMOS devices are not shifted."""
    if [device.name for device in cell_devices] != [device.name for device in cell.transistors]:
        raise TalkError(f"{cell.name}: the device figures do not follow the netlist's transistors")
    sp = structure.check_probabilities(cell, sp)
    stress = 1.0 - sum(sp.values()) / len(sp)
    vector = [profiles.drift(fraction, device.vth, stress) if device.type == structure.NBTI_TYPE else 0.0 for device in cell_devices]
    return np.array(vector), stress


def check_fit(fresh, cell_fit, written):
    """Refuse a fit that does not give the written corner's tables at the corner's own vector."""
    vector = written.proof.get("vector")
    if not vector or len(vector) != len(cell_fit.devices):
        raise TalkError(f"{written.cell} at {written.corner}: the table record holds no shift vector of the fit's devices")
    modelled = model.aged_cell(fresh, cell_fit, vector, written.corner)
    if len(modelled.arcs) != len(written.arcs):
        raise TalkError(f"{written.cell}: the fit and the table record of {written.corner} hold other arcs")
    for mine, theirs in zip(modelled.arcs, written.arcs):
        if mine.label != theirs.label:
            raise TalkError(f"{written.cell}: the fit's arc {mine.label} stands against {theirs.label} at {written.corner}")
        if not theirs.converged:
            continue
        for quantity, table in mine.tables.items():
            other = theirs.tables[quantity]
            if (table.slews, table.loads) != (other.slews, other.loads) or not np.allclose(table.values, other.values, rtol=0,
                                                                                           atol=1e-12):
                raise TalkError(f"{written.cell} {mine.label} {quantity}: the fit does not give the table written at {written.corner}; "
                                "characterise the cell again")


def shared_tables(fresh, cell_fit, written, vector, corner):
    """The table record of one shared vector from the fitted χ, with the arcs that the written corner leaves out left out."""
    tables = model.aged_cell(fresh, cell_fit, vector, corner)
    for arc, other in zip(tables.arcs, written.arcs, strict=True):
        for table in arc.tables.values():
            # No step decks ran at this vector, so the library carries no LVF
            table.sigma = []
            if not other.converged:
                table.converged = False
                table.failed = f"is left out at {written.corner}"

    # Take the written corner's pin capacitance, because only the tables should differ
    tables.capacitance = {pin: list(pair) for pin, pair in written.capacitance.items()}
    largest = max(table.slews[-1] for arc in tables.arcs for table in arc.tables.values())
    tables.max_capacitance = model.max_capacitance(tables, largest)
    return tables


# Figures

def shares(written, fresh_slope, shared):
    """(underestimate, overestimate) of the path degradation against the written libraries."""
    figures = (written, fresh_slope, shared)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures):
        raise TalkError(f"a degradation is not a number: {figures}")
    if written == 0:
        raise TalkError("the written degradation is zero, so no share can be given")
    return 1.0 - fresh_slope / written, shared / written - 1.0


def edge_figures(sta, spice):
    """The degradations and shares of one launch edge; sta holds fresh and every form's arrival, spice fresh, written and shared."""
    degradation = {form: sta[form] - sta["fresh"] for form in FORMS}
    direct = {form: spice[form] - spice["fresh"] for form in ("written", SHARED)}
    under, over = shares(degradation["written"], degradation[FRESH_SLOPE], degradation[SHARED])
    if direct["written"] == 0:
        raise TalkError("the direct written degradation is zero")
    return {"sta": dict(sta), "spice": dict(spice), "degradation": degradation, "direct": direct, "underestimate": under,
            "overestimate": over, "direct_overestimate": direct[SHARED] / direct["written"] - 1.0}


def shared_check(check):
    """The record of the shared-drift library's OpenSTA arrival against its own ngspice run at one launch edge."""
    return {"opensta": check.sta, "ngspice": check.spice, "error": check.error, "passed": check.passed}


COLUMNS = (("corner", 22), ("edge", 6), ("written", 10), ("fresh slope", 13), ("shared", 10), ("ngspice written", 17),
           ("ngspice shared", 16), ("under", 9), ("talk", 6), ("over", 9), ("ngspice over", 14), ("talk", 6),
           ("shared error", 14))
HEADING = "".join(f"{name:<{width}}" if at < 2 else f"{name:>{width}}" for at, (name, width) in enumerate(COLUMNS))


def table_line(corner, edge, figures):
    """One row of the printed table: degradations in ps and shares in %."""
    degradation, direct = figures["degradation"], figures["direct"]
    cells = [corner, edge] + [f"{value * 1e3:.2f}" for value in (degradation["written"], degradation[FRESH_SLOPE],
                                                                  degradation[SHARED], direct["written"], direct[SHARED])]
    check = figures["shared_check"]
    cells += [f"{100 * figures['underestimate']:.1f}%", f"{100 * TALK_UNDERESTIMATE:g}%", f"{100 * figures['overestimate']:.1f}%",
              f"{100 * figures['direct_overestimate']:.1f}%", f"{100 * TALK_OVERESTIMATE:g}%", f"{100 * check['error']:+.2f}%"]
    line = "".join(f"{cell:<{width}}" if at < 2 else f"{cell:>{width}}" for at, (cell, (_, width)) in enumerate(zip(cells, COLUMNS)))
    return line + ("" if check["passed"] else "  MISS")


def c17_line(build, corner):
    path = Path(build) / "lib" / corner / f"{C17_CELL}.lib"
    if path.exists():
        return f"c17 at {corner}: nand2_1 is written at this corner, but this command does not time c17"
    return f"c17 at {corner}: its critical path cannot be timed, because mapped c17 uses nand2_1, which this corner leaves out"


# Command

def _note(corner, what):
    return NOTE.format(version=__version__, corner=corner, what=what)


def _cell_library(build, corner, name):
    """The proof library, so that a path cell left out of the user's libraries for an arc off the path is still timed."""
    return liberty.proof_library_path(build, corner, name)


def _record(build, corner, name):
    path = Path(build) / "tables" / corner / f"{name}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; characterise {name} at {corner} first")
    return characterise.CellTables.load(path)


def _netlist(build, corner, name):
    path = netlists.netlist_path(build, corner, name)
    if not path.exists():
        raise FileNotFoundError(f"{path} has not been written")
    return path.read_text()


def _libraries(paths):
    missing = [str(path) for path in paths if not Path(path).exists()]
    if missing:
        raise FileNotFoundError(f"{', '.join(missing)} not written")
    return [Path(path) for path in paths]


def read_back(path, libraries, folder, timings):
    """(annotated, total) delay arcs of the SDF that OpenSTA wrote into folder, read back with the same libraries; a warning,
    an unannotated arc or another arrival raises."""
    readback, annotated = path.readback_timing(libraries, folder)
    path.check_readback(timings, readback)
    return annotated


def map_cells(mapping, build, corner, libraries, names, folder, jobs):
    """Map each cell library with a design of its own cell's function, by ABC or else extract, proven equal and timed as
    dodrift prove map does; (mappings, problems)."""
    cells = []
    for library, name in zip(libraries, names):
        short = name.removeprefix(mapping.PREFIX)
        label = str(Path(library).relative_to(build)).replace(mapping.PREFIX, "")
        cells.append(mapping.Mapping(f"talk:{label}", corner, Path(library), label, short, f"{short}_function",
                                     folder / short, cell=name))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(cells)))) as pool:
        done = list(pool.map(mapping.map_design, cells))
    problems = []
    for found in done:
        problems += found.problems()
        if found.mapper is None and not found.error:
            problems.append(f"{found.label} {found.design}: {found.reason()}")
    return done, problems


def form_line(corner, form, annotated, mappings=None):
    """What was read back and mapped of one form at one corner, as one line."""
    read = "SDF not read back" if annotated is None else f"SDF read back with {annotated[0]} of {annotated[1]} delay arcs annotated"
    if mappings is None:
        return f"  {corner} {form.replace('_', ' ')}: {read}; its libraries are mapped by dodrift prove map"
    passed = all(not found.problems() and found.mapper for found in mappings)
    cells = ", ".join(f"{found.design} by {found.mapper or 'no mapper'}" + ("" if not found.problems() and found.mapper else " FAIL")
                      for found in mappings)
    return (f"  {corner} {form.replace('_', ' ')}: {read}; each cell's function mapped ({cells})"
            + (", proven equal by sat and timed by OpenSTA with and without its SDF" if passed else ""))


def corner_figures(context, corner):
    """({edge: figures}, the shared-drift record, problems) of one aged corner."""
    path, build, kit = context["path"], context["build"], context["kit"]
    names, view = context["names"], context["view"]
    profile, workload = profiles.split_corner(corner, context["settings"])
    folder = build / "talk" / corner
    problems = []

    # Make the fresh-slope libraries
    written = _libraries([_cell_library(build, corner, name) for name in names])
    fresh_slope = [write_fresh_slope(aged, fresh, folder / FRESH_SLOPE / f"{name}.lib", corner)
                   for name, aged, fresh in zip(names, written, context["fresh_libraries"])]

    # Make the shared-drift libraries and netlists
    shared, shared_netlists, record = [], {}, {}
    for name in names:
        cell = structure.read_cell(kits.subcircuit(kit, name))
        cell_devices = ageing.cell_devices(cell, *context["figures"], devices.device_key)
        sp = profiles.load_workload(workload, {name: cell})[name]
        vector, stress = shared_vector(cell, cell_devices, profile.fraction, sp)
        fresh, written_record = _record(build, profiles.FRESH, name), _record(build, corner, name)
        cell_fit = fit.CellFit.load(Path(build) / "fit" / f"{name}.json")
        if cell_fit.devices != [device.name for device in cell.transistors]:
            raise TalkError(f"{name}: the fit record's devices are not the netlist's")
        check_fit(fresh, cell_fit, written_record)
        tables = shared_tables(fresh, cell_fit, written_record, vector, f"{corner}_{SHARED}")
        shared.append(liberty.write_cell(folder / SHARED / f"{name}.lib", view.header, view.cells[name], tables,
                                         kits.cell_area(kit, name), tables.corner,
                                         _note(corner, f"one drift for every PMOS at P_stress {stress:.4f}, from the fitted sensitivities")))
        shared_netlists[name] = netlists.shifted(kits.subcircuit(kit, name), dict(zip(cell_fit.devices, vector.tolist())))
        record[name.removeprefix(f"{kits.LIBRARY}__")] = {"stress": stress, "shifts": dict(zip(cell_fit.devices, vector.tolist()))}

    # Time the path in OpenSTA and read each SDF back
    arrivals, annotated = {}, {}
    forms = {"written": written, FRESH_SLOPE: fresh_slope, SHARED: shared}
    for form, libraries in forms.items():
        characterise.say(f"  {corner}: timing the {form.replace('_', ' ')} path in OpenSTA")
        arrivals[form] = path.sta_timing(libraries, folder / form / "sta")
        try:
            annotated[form] = read_back(path, libraries, folder / form / "sta", arrivals[form])
        except (path.PathError, TalkError) as error:
            annotated[form] = None
            problems.append(f"{corner} {form.replace('_', ' ')}: {error}")

    # Map each fresh-slope and shared-drift library
    mapped = {}
    for form in (FRESH_SLOPE, SHARED):
        characterise.say(f"  {corner}: mapping the {form.replace('_', ' ')} libraries with Yosys")
        mapped[form], found = map_cells(context["mapping"], build, corner, forms[form], names, folder / form / "map",
                                        context["jobs"])
        problems += found
    for form in FORMS:
        characterise.say(form_line(corner, form, annotated[form], mapped.get(form)))

    # Run the path in ngspice, under the deck names of the path proof so that its cached runs serve
    characterise.say(f"  {corner}: running the written and shared-drift path in ngspice")
    direct = {"written": path.spice_arrivals({name: _netlist(build, corner, name) for name in names}, context["models"],
                                             context["conditions"], context["runner"], corner),
              SHARED: path.spice_arrivals(shared_netlists, context["models"], context["conditions"], context["runner"],
                                          f"{corner}_{SHARED}")}

    # Check the shared-drift libraries against their own ngspice run
    checks, _ = path.judge({edge: arrivals[SHARED][edge].arrival for edge in EDGES}, direct[SHARED])
    checks = {check.edge: check for check in checks}
    for check in checks.values():
        if not check.passed:
            problems.append(f"{corner} {check.edge} launch: the shared-drift libraries give {check.sta:.5f} ns in OpenSTA against "
                            f"{check.spice:.5f} ns in ngspice, {100 * check.error:+.2f}%, past {100 * path.PATH_BOUND:g}%")

    found = {}
    for edge in EDGES:
        sta = {"fresh": context["fresh_sta"][edge].arrival} | {form: arrivals[form][edge].arrival for form in FORMS}
        spice = {"fresh": context["fresh_spice"][edge]} | {form: direct[form][edge] for form in direct}
        try:
            found[edge] = edge_figures(sta, spice)
        except TalkError as error:
            raise TalkError(f"{corner}, {edge} launch: {error}") from None
        found[edge]["shared_check"] = shared_check(checks[edge])
        found[edge]["stages"] = {form: [list(stage) for stage in arrivals[form][edge].stages] for form in FORMS}
    return found, {"workload": workload, "fraction": profile.fraction, "cells": record}, problems


def compare(arguments):
    """Time the path in every form at every corner, print the table and write talk.json; the problems found."""
    from .prove import mapping, path

    build = Path(arguments.build)
    target = build / "talk.json"
    target.unlink(missing_ok=True)
    kit = kits.open_kit(arguments.kit)
    settings = profiles.load_settings()
    corners = list(dict.fromkeys(arguments.corners))
    for corner in corners:
        profiles.split_corner(corner, settings)
    names = path.PATH.cells
    view = shipped.read_kit(names, kit)
    vth, sigma, _, slope = devices.load(build / "devices" / "devices.json")
    context = {"path": path, "mapping": mapping, "build": build, "kit": kit, "settings": settings, "names": names, "view": view,
               "figures": (vth, sigma, slope), "models": f"../../models/{kits.model_include(kit, build / 'models').name}",
               "conditions": path.conditions_of(view.header), "runner": bench.Runner(build, arguments.jobs, progress=False),
               "jobs": arguments.jobs}

    # Time the fresh path and read its SDF back
    characterise.say("talk: timing the fresh path in OpenSTA and ngspice")
    problems = []
    context["fresh_libraries"] = _libraries([_cell_library(build, profiles.FRESH, name) for name in names])
    folder = build / "talk" / profiles.FRESH / "sta"
    context["fresh_sta"] = path.sta_timing(context["fresh_libraries"], folder)
    try:
        annotated = read_back(path, context["fresh_libraries"], folder, context["fresh_sta"])
    except (path.PathError, TalkError) as error:
        annotated = None
        problems.append(f"{profiles.FRESH}: {error}")
    characterise.say(form_line(profiles.FRESH, "path", annotated))
    context["fresh_spice"] = path.spice_arrivals({name: _netlist(build, profiles.FRESH, name) for name in names}, context["models"],
                                                 context["conditions"], context["runner"], profiles.FRESH)

    results = {}
    for corner in corners:
        edges, shared, found = corner_figures(context, corner)
        results[corner] = {"edges": edges, "shared": shared, "c17": c17_line(build, corner)}
        problems += found

    # Print the table
    print("path degradation (aged less fresh arrival) in ps: written libraries, fresh output slope, one shared drift; "
          "ngspice written and shared; shares against the written libraries and in ngspice with the TUM aging talk's figures, "
          "reported only; shared error is the shared-drift arrival in OpenSTA against ngspice, within "
          f"{100 * path.PATH_BOUND:g}%")
    print(HEADING)
    for corner, found in results.items():
        for edge in EDGES:
            print(table_line(corner, edge, found["edges"][edge]))
    for found in results.values():
        print(found["c17"])

    # Write the record only when every check passed
    if problems:
        return problems
    record = {"talk": {"underestimate": TALK_UNDERESTIMATE, "overestimate": TALK_OVERESTIMATE}, "bound": path.PATH_BOUND,
              "cells": [name.removeprefix(f"{kits.LIBRARY}__") for name in names],
              "fresh": {"sta": {edge: context["fresh_sta"][edge].arrival for edge in EDGES}, "spice": dict(context["fresh_spice"])},
              "corners": results}
    target.write_text(json.dumps(record, indent=1) + "\n")
    return []


def handle(arguments):
    try:
        problems = compare(arguments)
    except (TalkError, ValueError, RuntimeError, OSError) as error:
        problems = [str(error)]
    for problem in problems:
        print(f"talk: {problem}", file=sys.stderr)
    print("talk: " + ("FAIL" if problems else "done"))
    return 1 if problems else 0


def register(commands):
    command = commands.add_parser("talk", help="the TUM aging talk's two comparisons on the aged path, reported only, with "
                                               "the shared-drift libraries checked against ngspice")
    command.add_argument("--corners", nargs="+", required=True, help="aged corners")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.set_defaults(handler=handle)
    return command


# Report

def report_lines(build):
    path = Path(build) / "talk.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run dodrift talk first")
    record = json.loads(path.read_text())
    talk = record["talk"]
    lines = ["## The TUM aging talk's comparisons", "",
             f"The path ({', '.join(record['cells'])}) is timed in OpenSTA at each aged corner in three forms, and its degradation "
             "is the aged arrival less the fresh one, per launch edge at S. Written takes the corner's own libraries. Fresh slope "
             "takes the aged delay tables with the fresh transition tables, so every stage sees fresh input slews. Shared drift "
             "takes one ΔVth for every PMOS of a cell, at P_stress = 1 − the mean SP of its inputs, written from the fitted χ "
             "without a new simulation. The ngspice columns run the path's own deck with the corner's netlists and with the "
             "shared drift. The underestimate is 1 − fresh slope / written and the overestimate is shared / written − 1. The "
             "overestimate is also taken from the two ngspice columns. The talk gives "
             f"{100 * talk['underestimate']:g}% (\"Aging analysis on gate level\", slide \"Degradation of critical path delay for "
             f"ISCAS'85 benchmark circuits\") and {100 * talk['overestimate']:g}% (slide \"Comparison: w and w/o individual "
             "transistor drifts\"). The shares are reported only. The shared-drift arrival in OpenSTA must lie within "
             f"{100 * record['bound']:g}% of its own ngspice run, every SDF of the comparison is read back by OpenSTA, and every "
             "fresh-slope and shared-drift library is mapped by Yosys.", "",
             "| corner | edge | written (ps) | fresh slope (ps) | shared drift (ps) | ngspice written (ps) | ngspice shared (ps) | "
             "underestimate | talk | overestimate | ngspice overestimate | talk | shared drift, OpenSTA against ngspice |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, found in record["corners"].items():
        for edge in EDGES:
            figures = found["edges"][edge]
            degradation, direct = figures["degradation"], figures["direct"]
            lines.append(f"| {corner} | {edge} | {degradation['written'] * 1e3:.2f} | {degradation[FRESH_SLOPE] * 1e3:.2f} | "
                         f"{degradation[SHARED] * 1e3:.2f} | {direct['written'] * 1e3:.2f} | {direct[SHARED] * 1e3:.2f} | "
                         f"{100 * figures['underestimate']:.1f}% | {100 * talk['underestimate']:g}% | "
                         f"{100 * figures['overestimate']:.1f}% | {100 * figures['direct_overestimate']:.1f}% | "
                         f"{100 * talk['overestimate']:g}% | {100 * figures['shared_check']['error']:+.2f}% |")
    lines.append("")
    lines += [f"{found['c17']}." for found in record["corners"].values()]
    return lines + [""]
