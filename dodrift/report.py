"""Characterisation report"""

import dataclasses
import json
import math
from pathlib import Path

from . import ageing, characterise, devices, fit, grid, kit as kits, liberty, model, pending, profiles, shipped, structure
from .prove import heldout
from .prove import sigma as sigma_proof

DEFAULT_SP = 0.5


def _signoff(build, name):
    path = Path(build) / "signoff" / name / "report.json"
    if not path.exists():
        return None
    return json.loads(path.read_text())


def corner_drifts(cell, cell_devices, settings, corner, folder=profiles.WORKLOADS):
    """{PMOS: ΔVth in V} of one structure cell at a corner (a profile, with __WORKLOAD for another workload), as the corner's
    shift vector takes it."""
    profile, workload = profiles.split_corner(corner, settings)
    sp = profiles.load_workload(workload, {cell.name: cell}, folder)[cell.name]
    vector, _ = ageing.corner_shifts(cell, cell_devices, profile, sp)
    return {device.name: float(shift) for device, shift in zip(cell.transistors, vector) if device.type == structure.NBTI_TYPE}


def stress_rows(kit, cells, figures=None, corners=(), settings=None):
    """(cell, device, gate, W, L, talk, exact, [ΔVth in V per corner]) of every PMOS at SP 0.5 on every pin.

    figures is (vth, sigma, slope) per device geometry, as the build's device record holds them; without it no ΔVth is given.
    """
    rows = []
    for name in cells:
        cell = structure.read_cell(kits.subcircuit(kit, name))
        stress = structure.stress_probabilities(cell, {pin: DEFAULT_SP for pin in cell.inputs})
        drifts = []
        if figures is not None:
            cell_devices = ageing.cell_devices(cell, *figures, devices.device_key)
            drifts = [corner_drifts(cell, cell_devices, settings or profiles.load_settings(), corner) for corner in corners]
        for device in cell.transistors:
            if device.type == structure.NBTI_TYPE:
                rows.append((name, device.name, device.gate, device.width, device.length, *stress[device.name],
                             [drift[device.name] for drift in drifts]))
    return rows


def _short(name):
    return name.removeprefix(kits.LIBRARY + "__")


def device_lines(build):
    path = Path(build) / "devices" / "devices.json"
    record = devices.load(path)
    lines = ["## Devices", "",
             f"Vth is the gate-source voltage at which |I_D| = {devices.CRITERION_NA:g} nA · W/L, at |V_DS| = {devices.DRAIN_MV:g} mV, "
             f"V_SB = 0 and {devices.TEMPERATURE:g} °C, under the kit's tt section. sigma_m is the spread of that Vth over "
             f"{devices.DECKS * devices.SAMPLES} instances of the device under the tt_mm section ({devices.DECKS} decks of "
             f"{devices.SAMPLES}, seeds {devices.SEED} to {devices.SEED + devices.DECKS - 1}). The kit draws its mismatch as a "
             "term of delvto, whose sigma the formula gives (sw_mm_vth0 over √(W·L·mult) with the type's geometry factors). "
             "The slope is dVth/d(delvto) by least squares over the same instances, and the formula's sigma times the slope "
             f"must lie within {100 * devices.AGREEMENT:g}% of sigma_m.", "",
             "| device | W (um) | L (um) | Vth (V) | sigma_m (mV) | formula (mV) | slope | sigma_m / (slope · formula) |",
             "|---|---|---|---|---|---|---|---|"]
    vth, sigma, formula, slope = record
    for geometry in sorted(vth):
        lines.append(f"| {geometry.model.removeprefix(devices.PREFIX)} | {geometry.width:g} | {geometry.length:g} | {vth[geometry]:.4f} | "
                     f"{sigma[geometry] * 1e3:.2f} | {formula[geometry] * 1e3:.2f} | {slope[geometry]:.3f} | "
                     f"{sigma[geometry] / (slope[geometry] * formula[geometry]):.3f} |")
    return lines + [""]


def _kept_state(arc_fit, quantity, point):
    """The first side state that the fit kept at a point."""
    for state in range(len(arc_fit.chi[quantity])):
        if fit.chi_at(arc_fit, quantity, state, *point) is not None:
            return state
    raise fit.FitError(f"the fit keeps no side state at {point}")


def chi_lines(build, cells, view_timings):
    """χ at each arc's central shipped point, with the fit's residuals over the whole table; every entry goes to a CSV."""
    lines = ["## Sensitivities", "",
             "χ is fitted per table entry and side state by a least-squares line through the unshifted sample over "
             "64 Latin-hypercube shift vectors. The table gives χ at the central shipped grid point in ps/mV for the first side "
             "state that the fit kept there, the size of the grid that the fit decks ran for the table (the shipped grid plus "
             "the added rows and columns where the ageing change bends), and the fit's largest rms and worst residual over the "
             "table's entries in ps. Every entry is in `chi-<cell>.csv`.", ""]
    for name in cells:
        path = Path(build) / "fit" / f"{name}.json"
        cell_fit = fit.CellFit.load(path)
        header = " | ".join(cell_fit.devices)
        lines += [f"### {_short(name)}", "", "The box holds every NMOS at zero (\"held\"), since no corner of this release shifts "
                  f"an NMOS. The alpha-power baseline's alpha is {cell_fit.alpha:.3f}, from one run with every "
                  f"PMOS shifted by {cell_fit.uniform_shift * 1e3:.1f} mV.", "",
                  f"| arc | table | fit grid | state | {header} | rms | worst |", "|---|---|---|---|" + "---|" * (len(cell_fit.devices) + 2)]
        rows = ["arc,table,state,slew_ns,load_pf," + ",".join(f"chi_{device}_ps_per_mv" for device in cell_fit.devices) + ",rms_ps,worst_ps"]
        for arc_fit, timing in zip(cell_fit.arcs, view_timings[name]):
            if not arc_fit.points:
                continue
            label = characterise.arc_label(timing.related_pin, timing.pin, timing.timing_sense)
            point = (timing.slews[len(timing.slews) // 2], timing.loads[len(timing.loads) // 2])
            for quantity in characterise.QUANTITIES:
                state = _kept_state(arc_fit, quantity, point)
                chi = fit.chi_at(arc_fit, quantity, state, *point)
                rms = max(max(value for value in values if value is not None) for values in arc_fit.rms[quantity])
                worst = max(max(value for value in values if value is not None) for values in arc_fit.worst[quantity])
                slews, loads = arc_fit.grid(quantity)
                lines.append(f"| {label} | {quantity} | {len(slews)}x{len(loads)} | {state} | "
                             + " | ".join(f"{value:.4f}" if high > low else "held" for value, (low, high) in zip(chi, cell_fit.limits))
                             + f" | {rms * 1e3:.3f} | {worst * 1e3:.3f} |")
                for state, entries in enumerate(arc_fit.chi[quantity]):
                    for (slew, load), values, error, largest in zip(arc_fit.points, entries, arc_fit.rms[quantity][state],
                                                                    arc_fit.worst[quantity][state]):
                        if values is not None:
                            rows.append(f"{label},{quantity},{state},{slew},{load}," + ",".join(f"{value:.6g}" for value in values)
                                        + f",{error * 1e3:.4g},{largest * 1e3:.4g}")
        (Path(build) / "report" / f"chi-{_short(name)}.csv").write_text("\n".join(rows) + "\n")
        lines.append("")
        lines += screen_lines(cell_fit, view_timings[name])
    return lines


def screen_lines(cell_fit, timings):
    """The side-state runs that the screen left out of the fit and step decks, and the states restored."""
    lines = ["| arc | side states | fit points | side-state runs left out | restored states |", "|---|---|---|---|---|"]
    for arc_fit, timing in zip(cell_fit.arcs, timings):
        states = len(arc_fit.chi[characterise.QUANTITIES[0]])
        left_out = sum(not arc_fit.kept(state, point) for state in range(states) for point in arc_fit.points)
        lines.append(f"| {characterise.arc_label(timing.related_pin, timing.pin, timing.timing_sense)} | {states} | {len(arc_fit.points)} | {left_out} | "
                     f"{', '.join(map(str, arc_fit.restored)) or 'none'} |")
    return lines + [""]


def _position(values, value):
    found = [at for at, other in enumerate(values) if math.isclose(other, value, rel_tol=1e-9)]
    if len(found) != 1:
        raise ValueError(f"the written grid has no single point at {value}")
    return found[0]


def local_lines(build, cells, corners, view_timings):
    lines = ["## Local sensitivities", "",
             "The LVF sigma of an entry is √(Σ (s·σ_m)²) over every transistor of the cell, NMOS included, where s is the local "
             "sensitivity. Where more than one side state lies within three times the slowest state's sigma of the slowest, the "
             "entry's sigma is Clark's statistical maximum over them, with the covariance of two states Σ s_a·s_b·σ_m². "
             "At each corner's own shift vector two step decks per parallel group move the group's delvto (the "
             "parameter that the kit's mismatch moves) by sigma_m over the slope of the devices table, so that Vth moves by "
             "sigma_m in the direction that weakens the group in one deck and the other way in the other. The difference of the "
             "two over 2·sigma_m is the group's sensitivity, and each member takes an equal share. The step decks run every "
             "written point in the side states that the fit keeps there. χ is the least-squares slope "
             "over the whole fitting box and serves the aged tables only.", "",
             "Each table gives s / χ per transistor in ps/mV at the central shipped grid point, both of the first side state that "
             "the fit kept there, and the entry's sigma in ps as the LVF table holds it. s comes from "
             "`build/sigma/<corner>/<cell>.json`, χ from `build/fit/<cell>.json` and the side states from the corner's table record.", ""]
    for name in cells:
        cell_fit = fit.CellFit.load(Path(build) / "fit" / f"{name}.json")
        for corner in corners:
            steps = fit.CellSteps.load(Path(build) / "sigma" / corner / f"{name}.json")
            record = characterise.CellTables.load(Path(build) / "tables" / corner / f"{name}.json")
            if steps.devices != cell_fit.devices or not len(steps.arcs) == len(cell_fit.arcs) == len(record.arcs):
                raise fit.FitError(f"the local sensitivities of {name} at {corner} do not match its fit or its tables")
            lines += [f"### {_short(name)} at {corner}", "",
                      "| arc | table | " + " | ".join(f"{device} s / χ" for device in steps.devices) + " | sigma (ps) |",
                      "|---|---|" + "---|" * (len(steps.devices) + 1)]
            for arc_steps, arc_fit, arc, timing in zip(steps.arcs, cell_fit.arcs, record.arcs, view_timings[name], strict=True):
                if not arc_steps.points or not arc_fit.points:
                    continue
                point = (timing.slews[len(timing.slews) // 2], timing.loads[len(timing.loads) // 2])
                for quantity in characterise.QUANTITIES:
                    state = _kept_state(arc_fit, quantity, point)
                    local = arc_steps.at(quantity, state, *point)
                    chi = fit.chi_at(arc_fit, quantity, state, *point)
                    table = arc.tables[quantity]
                    sigma = (f"{model.sigma_entry(table, arc_steps, quantity, steps.sigma, _position(table.slews, point[0]), _position(table.loads, point[1])) * 1e3:.3f}"
                             if table.states else "not written")
                    lines.append(f"| {arc.label} | {quantity} | "
                                 + " | ".join(f"{value:.4f} / " + (f"{slope:.4f}" if high > low else "held")
                                              for value, slope, (low, high) in zip(local, chi, cell_fit.limits))
                                 + f" | {sigma} |")
            lines.append("")
    return lines


def _garbled(check):
    """The first field of a proof check that does not hold its type, or None."""
    for item in dataclasses.fields(check):
        value = getattr(check, item.name)
        if item.type is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                return item.name
        elif type(value) is not item.type:
            return item.name
    return None


def proof_checks(path):
    try:
        record = json.loads(Path(path).read_text())
        samples, seed = record["samples"], record["seed"]
        checks = [sigma_proof.Check(**check) for check in record["checks"]]
    except (TypeError, KeyError, json.JSONDecodeError) as error:
        raise ValueError(f"{path} is not a sigma proof record: {error}") from None
    for check in checks:
        if field := _garbled(check):
            raise ValueError(f"{path}: the {field} of a check is garbled ({check})")

    # Refuse a record of other samples, which the text of the report would misdescribe
    if (samples, seed) != (sigma_proof.SAMPLES, sigma_proof.SEED):
        raise ValueError(f"{path} holds {samples} samples from seed {seed}, not {sigma_proof.SAMPLES} from {sigma_proof.SEED}; "
                         "run dodrift prove sigma again")
    return checks


def sigma_lines(build, corners):
    path = Path(build) / "report" / "sigma.json"
    lines = ["## Sigma against Monte Carlo", ""]
    if not path.exists():
        return lines + ["The sigma proof was not run in this build.", ""]
    checks = proof_checks(path)
    lines += [f"`dodrift prove sigma` runs {sigma_proof.SAMPLES} samples of each corner's netlist under the kit's tt_mm section, "
              f"sample k with seed {sigma_proof.SEED} + k. Each timing group that it proves (every one with `--every-group`, else "
              "the first written one of each timing sense) is taken, for each output edge, at the written grid point whose delay sigma is "
              f"nearest {sigma_proof.TARGET_PS:g} ps. There the written LVF sigma of the delay and of the transition is compared "
              "with the standard deviation over the samples, each sample taking its largest value over the side states, so an entry "
              "whose sigma is Clark's maximum over several states is compared with the spread of the per-sample maximum. A figure "
              f"passes when the two differ by at most {sigma_proof.BOUND_PS:g} ps and the ratio of written to Monte Carlo sigma "
              f"is within {sigma_proof.LOWEST_RATIO:g} to {sigma_proof.HIGHEST_RATIO:g}. The rows are those of "
              "`build/report/sigma.json`.", "",
              "Each sample also prints the delvto that it drew for every transistor. The last three columns are reported only. "
              "The linear share is the part of the Monte Carlo spread that a least-squares fit on the draws explains. For the "
              "transistor whose part differs most, the part of the written sigma (s·σ_m) stands beside the part that the "
              "Monte Carlo's own slope gives with the same σ_m, both in ps and in the sense that weakens the transistor.", ""]
    for corner in corners:
        rows = [check for check in checks if check.corner == corner]
        lines += [f"### The {corner} corner", ""]
        if not rows:
            lines += [f"The sigma proof of this build holds no figure of the {corner} corner.", ""]
            continue
        lines += ["| cell | arc | edge | measure | slew (ns) | load (fF) | LVF (ps) | Monte Carlo (ps) | difference (ps) | ratio | result "
                  "| linear share | transistor | its part, LVF / Monte Carlo (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        lines += [f"| {row.cell} | {row.arc} | {row.edge} | {row.measure} | {row.slew:.4f} | {row.load * 1e3:.3f} | "
                  f"{row.written * 1e3:.3f} | {row.monte_carlo * 1e3:.3f} | {row.difference * 1e3:+.3f} | {row.ratio:.3f} | "
                  f"{'pass' if row.passed else 'MISS'} | {row.linear:.3f} | {row.device} | "
                  f"{row.device_model * 1e3:.3f} / {row.device_monte_carlo * 1e3:.3f} |" for row in rows]
        worst = max(rows, key=lambda row: abs(row.difference))
        lines += ["", f"The worst difference is {worst.difference * 1e3:+.3f} ps ({worst.cell} {worst.arc} {worst.edge} {worst.measure}), "
                  f"the ratio runs from {min(row.ratio for row in rows):.3f} to {max(row.ratio for row in rows):.3f}, and "
                  f"{sum(row.passed for row in rows)} of {len(rows)} figures pass.", ""]
    return lines


def _figures(record, key):
    """One table-keyed group of held-out figures of a record; a record from before the group was kept must be built again."""
    found = record.proof.get(key)
    if not isinstance(found, dict):
        raise ValueError(f"{_short(record.cell)} at {record.corner} holds no {key} figures, so the cell must be characterised "
                         "again at that corner")
    return found


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _entry(record, key, figures, table_key, table):
    """The [ratio, text] or [median, entries] of one table, or None where the table was not judged."""
    value = figures.get(table_key)
    if value is None and not table.states:
        return None
    if key == "degradation":
        valid = (isinstance(value, list) and len(value) == 2 and isinstance(value[1], int) and not isinstance(value[1], bool)
                 and value[1] >= 0 and (_real(value[0]) if value[1] else value[0] is None))
    else:
        valid = isinstance(value, list) and len(value) == 2 and _real(value[0]) and isinstance(value[1], str)
    if not valid:
        raise ValueError(f"{_short(record.cell)} at {record.corner} holds no valid {key} figure of {table_key} ({value!r}), "
                         "so the cell must be characterised again at that corner")
    return value


def _tables(record):
    for arc in record.arcs:
        for quantity, table in arc.tables.items():
            yield arc, arc.label, quantity, table


def unseen_lines(records, unseen_vectors):
    """The worst entry of each table at the unseen vectors, once for every aged corner; records is {corner: {cell: CellTables}}."""
    found, first = {}, {}
    for corner, cells in records.items():
        for name, record in cells.items():
            figures = _figures(record, "unseen_worst")
            if name not in found:
                found[name], first[name] = (record, figures), corner
                continue
            other = found[name][1]
            differing = sorted(key for key in set(figures) | set(other) if figures.get(key) != other.get(key))
            if differing:
                raise ValueError(f"{_short(name)} holds other unseen worst entries at {corner} than at {first[name]} "
                                 f"({', '.join(differing)}); characterise it again at every aged corner")

    lines = ["## Unseen vectors", "",
             f"Every aged table is also judged against direct runs at {unseen_vectors} unseen vectors, at every written grid point. An "
             "unseen vector is the shift that a seeded workload (an SP per pin) and profile share up to the ceiling give. The "
             "vectors and their model are the same at every aged corner, so the worst entry of each table is given here once, "
             f"over its bound of {ageing.HELDOUT_PCT:g}% or {ageing.HELDOUT_PS:g} ps, with the vector and grid point where it lies. "
             "Every corner's record must hold the same figures.", "",
             "| cell | arc | table | worst | entry |", "|---|---|---|---|---|"]
    for name, (record, figures) in found.items():
        for _, arc, quantity, table in _tables(record):
            value = _entry(record, "unseen_worst", figures, f"{arc}/{quantity}", table)
            ratio, text = ("not judged", "its fresh grid was left out") if value is None else (f"{value[0]:.2f}", value[1])
            lines.append(f"| {_short(name)} | {arc} | {quantity} | {ratio} | {text} |")
    return lines + [""]


def heldout_lines(corner, records, unseen_vectors):
    """The held-out table of one aged corner; records is {cell: CellTables}."""
    edges = ["≤0.25", "≤0.5", "≤0.75", "≤1", "≤1.5", "≤2", ">2"]
    lines = ["### Held-out tables", "",
             "Each table is compared with direct runs at every written grid point, with a bound of "
             f"{ageing.HELDOUT_PCT:g}% or {ageing.HELDOUT_PS:g} ps. The corner vector column gives the worst entry at the corner's own "
             f"vector over that bound. The histogram counts the entries of the corner's vector and the {unseen_vectors} unseen "
             "vectors together by the same share, and the status comes from the worst of both. The unseen vectors' own worst "
             "entries are under Unseen vectors.", "",
             "The degradation column gives the median over the written grid of (model − fresh)/(direct − unshifted) and, in "
             "parentheses, the number of entries it takes. Fresh is the fresh table, model the aged table, direct the run at the "
             "corner's vector and unshifted a run of the same window without shifts. An entry takes part only where direct and "
             f"unshifted differ by more than {heldout.DEGRADATION_FLOOR_PS:g} ps. The figure is reported only and gates nothing. "
             "It can run above 1 at a mild profile, because χ is the least-squares slope over the whole fitting box, so it "
             "overstates the change at a corner near the unshifted point.", "",
             "| cell | arc | table | corner vector | " + " | ".join(edges) + " | status | degradation |",
             "|---|---|---|---|" + "---|" * (len(edges) + 2)]
    for name, record in records.items():
        corner_worst, degradation = _figures(record, "corner_worst"), _figures(record, "degradation")
        for arc, label, quantity, table in _tables(record):
            key = f"{label}/{quantity}"
            worst = _entry(record, "corner_worst", corner_worst, key, table)
            change = _entry(record, "degradation", degradation, key, table)
            counts = record.proof.get("histogram", {}).get(key)
            status = _status(record, arc, table)
            lines.append(f"| {_short(name)} | {label} | {quantity} | {'not judged' if worst is None else f'{worst[0]:.2f}'} | "
                         + " | ".join(str(count) for count in counts or [""] * len(edges)) + f" | {status} | "
                         + ("not judged" if change is None else f"{'none' if change[0] is None else f'{change[0]:.2f}'} ({change[1]})")
                         + " |")
    return lines + [""]


def _status(record, arc, table):
    """What became of one table: written, kept in the proof library only because its cell lost another arc, or left out."""
    if arc.converged:
        return "written" if liberty.written_whole(record) else "proof library only"
    return "missed" if table.failed else "left out with its arc"


def whole_lines(corner, records):
    """The cells that a corner's libraries leave out whole, each with the arcs that took it out."""
    lines = [f"### Cells left out whole at {corner}", "",
             "A cell that loses any arc is left out of the corner's libraries, because OpenSTA drops every path through an input "
             "pin that has no arc and says nothing. Its passing arcs stay in its proof library, which only the project's proofs "
             "read.", ""]
    out = {name: [arc.label for arc in record.arcs if not arc.converged] for name, record in records.items()
           if not liberty.written_whole(record)}
    if not out:
        return lines + ["None.", ""]
    lines += ["| cell | arcs left out | arcs in the proof library |", "|---|---|---|"]
    for name, lost in out.items():
        kept = [arc.label for arc in records[name].arcs if arc.converged]
        lines.append(f"| {_short(name)} | {', '.join(lost)} | {', '.join(kept) or 'none'} |")
    return lines + [""]


def aged_records(build, corners, cells):
    """{corner: {cell: CellTables}} of the aged corners."""
    return {corner: {name: characterise.CellTables.load(Path(build) / "tables" / corner / f"{name}.json") for name in cells}
            for corner in corners}


def aged_lines(corner, records, settings):
    kit = kits.open_kit()
    profile, workload = profiles.split_corner(corner, settings)
    lines = [f"## The {corner} corner", "",
             f"The profile's largest shift is {100 * profile.fraction:g}% of |Vth| at full stress ({profile.years:g} years at "
             f"{profile.temperature:g} °C and {profile.voltage:g} V in the TUM aging talk, \"Identifying possible critical paths\", "
             f"slide \"Results\"), under the workload {workload}. ΔVth = f·|Vth|·P_stress^(1/6) for every PMOS and zero for every NMOS. "
             "Each shift is a DC source in series with the gate, which leaves out the change of body effect that a real threshold "
             "shift would bring.", ""]
    lines += ["| cell | device | gate | P_stress (talk) | P_stress (exact) | ΔVth (mV) |", "|---|---|---|---|---|---|"]
    for name, record in records.items():
        cell = structure.read_cell(kits.subcircuit(kit, name))
        sp = profiles.load_workload(workload, {name: cell})[name]
        stress = structure.stress_probabilities(cell, sp)
        for device, shift in zip(cell.transistors, record.proof["vector"]):
            if device.type == structure.NBTI_TYPE:
                lines.append(f"| {_short(name)} | {device.name} | {device.gate} | {stress[device.name].talk:.4f} | "
                             f"{stress[device.name].exact:.4f} | {shift * 1e3:.2f} |")

    lines += [""] + whole_lines(corner, records) + heldout_lines(corner, records, settings.heldout_vectors)

    lines += [f"The {settings.box_vectors} box vectors are drawn in the whole box, most of them with shifts that no workload gives "
              "(a lower PMOS of the stack shifted more than an upper one). Their worst entries are reported only.", "",
              "| cell | table | worst | entry |", "|---|---|---|---|"]
    for name, record in records.items():
        lines += [f"| {_short(name)} | {key} | {ratio:.2f} | {text} |" for key, (ratio, text) in sorted(record.proof.get("box", {}).items())
                  if ratio > 0.5]
    lines += ["", "Tables whose box worst is 0.5 or less are not shown.", ""]

    lines += ["### Central point", "", "Entries at each arc's central shipped grid point, in ps.", "",
              "| cell | arc | table | fresh | model | direct | model − fresh | direct − fresh |", "|---|---|---|---|---|---|---|---|"]
    for name, record in records.items():
        for central in record.proof["central"]:
            for quantity, (before, modelled, measured) in central["entries"].items():
                lines.append(f"| {_short(name)} | {central['arc']} | {quantity} | {before * 1e3:.2f} | {modelled * 1e3:.2f} | "
                             f"{measured * 1e3:.2f} | {(modelled - before) * 1e3:+.2f} | {(measured - before) * 1e3:+.2f} |")

    lines += ["", "### Alpha-power baseline", "",
              "The baseline of the TUM aging talk (\"State of the art\", slide \"Aged gate delay as function of parameter drift\") "
              "gives every delay the change α/(V_gs − V_th)·d_fresh·ΔVth with one shift, here the mean of the corner's PMOS shifts. "
              "Errors are over the bound of the unseen points, on the shipped grid's positive delays. The baseline gates nothing.", "",
              "| cell | alpha | shift (mV) | entries | baseline worst | baseline median | canonical worst | canonical median |",
              "|---|---|---|---|---|---|---|---|"]
    for name, record in records.items():
        base = record.proof["baseline"]
        lines.append(f"| {_short(name)} | {base['alpha']:.3f} | {base['shift'] * 1e3:.1f} | {base['entries']} | {base['worst']:.2f} | "
                     f"{base['median']:.2f} | {base['model_worst']:.2f} | {base['model_median']:.2f} |")

    lines += ["", "### Aged delay against fresh", "",
              f"Written delay entries that the model puts more than {ageing.RESOLUTION_PS:g} ps below fresh. The direct run at the "
              "corner's vector is compared with an unshifted run of the same window. Where it is below that run too, the entry is "
              "a measured exception of the physics and its table stands in `signoff/pending`. Where it is not, the arc is left out "
              "of the corner's library and listed.", "",
              "| cell | arc | table | entries | direct below too | largest drop (model, ps) |", "|---|---|---|---|---|---|"]
    for name, record in records.items():
        groups = {}
        for entry in record.proof["invariant"]:
            groups.setdefault((entry[0], entry[1]), []).append(entry)
        for (arc, quantity), entries in groups.items():
            drop = max(entry[4] - entry[5] for entry in entries)
            lines.append(f"| {_short(name)} | {arc} | {quantity} | {len(entries)} | {sum(bool(entry[7]) for entry in entries)} | "
                         f"{drop * 1e3:.2f} |")
        if not groups:
            lines.append(f"| {_short(name)} | every arc | none | 0 | 0 | 0 |")
    return lines + [""]


def write(build, corner, cells, run_note, aged_corners=(), aged_cells=()):
    build = Path(build)
    kit = kits.open_kit()
    lines = [f"# dodrift report", "", run_note, ""]

    figures = None
    if aged_corners and (build / "devices" / "devices.json").exists():
        vth, sigma, _, slope = devices.load(build / "devices" / "devices.json")
        figures = (vth, sigma, slope)
    shown = list(aged_corners) if figures is not None else []
    lines += ["## NBTI stress probability", "",
              f"Every input pin is at SP {DEFAULT_SP}. The talk's figure is P(C1)·P(C2) (the TUM aging talk, \"Aging analysis on "
              "gate level\", slide \"Calculating stress probability for NBTI\"); the exact figure is P(C1 ∧ C2) over the input vectors. "
              "NMOS devices carry no NBTI stress. The ΔVth of each aged corner is the one its shift vector takes, "
              "f·|Vth|·P_stress^(1/6) with the talk's product, the corner's share f and the Vth of the device record of this build.",
              ""]
    if aged_corners and figures is None:
        lines += ["The build holds no device record, so no ΔVth is given.", ""]
    lines += ["| cell | device | gate | W (um) | L (um) | talk | exact |" + "".join(f" ΔVth {corner} (mV) |" for corner in shown),
              "|---|---|---|---|---|---|---|" + "---|" * len(shown)]
    lines += [f"| {cell.removeprefix(kits.LIBRARY + '__')} | {device} | {gate} | {width:g} | {length:g} | {talk:.4f} | {exact:.4f} |"
              + "".join(f" {drift * 1e3:.2f} |" for drift in drifts)
              for cell, device, gate, width, length, talk, exact, drifts in stress_rows(kit, cells, figures, shown)]

    lines += ["", "## Fresh tables", "",
              f"Each table is refined until bilinear interpolation meets every cell centre within {grid.MIDPOINT_PCT:g}% or "
              f"{grid.MIDPOINT_PS:g} ps, with at most {grid.MOST_POINTS} points per axis. The worst centre miss is given as a "
              "share of that bound.", "",
              "| cell | arc | table | grid | added slews | added loads | worst centre | status |", "|---|---|---|---|---|---|---|---|"]
    misses, capacitances, costs, records = [], [], [], {}
    for name in cells:
        path = build / "tables" / corner / f"{name}.json"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; characterise {name} first")
        tables = records[name] = characterise.CellTables.load(path)
        short = name.removeprefix(kits.LIBRARY + "__")
        for arc in tables.arcs:
            label = f"{arc.related_pin} to {arc.pin} {arc.timing_sense.split('_')[0]}"
            for quantity, table in arc.tables.items():
                status = _status(tables, arc, table)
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
    lines += [""] + whole_lines(corner, records)

    if aged_corners and aged_cells:
        (build / "report").mkdir(parents=True, exist_ok=True)
        lines += device_lines(build)
        view = shipped.read_kit(list(aged_cells), kit)
        timings = {name: view.cells[name].timings for name in aged_cells}
        lines += chi_lines(build, aged_cells, timings)
        lines += local_lines(build, aged_cells, [profiles.FRESH, *aged_corners], timings)
        lines += sigma_lines(build, [profiles.FRESH, *aged_corners])
        settings = profiles.load_settings()
        records = aged_records(build, aged_corners, aged_cells)
        lines += unseen_lines(records, settings.heldout_vectors)
        for aged in aged_corners:
            lines += aged_lines(aged, records[aged], settings)
    lines += proof_lines(build, [profiles.FRESH, *aged_corners])
    target = build / "report" / "summary.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    return target


def path_lines(build, corners):
    """The path proof of each corner, from the records that dodrift prove path writes."""
    from .prove import path

    lines = ["## Aged path", "", path.describe() + ". OpenSTA times it with the proof libraries of its three cells at each corner and the project's SPEF, "
             f"and one ngspice deck of the corner's netlists gives the arrival from 50% to 50%. The bound is "
             f"{100 * path.PATH_BOUND:g}% of the ngspice arrival.", "",
             "| corner | launch | OpenSTA (ns) | ngspice (ns) | error | u1, u2, u3 OpenSTA/ngspice (ps) |", "|---|---|---|---|---|---|"]
    for corner in corners:
        record_file = path.record_path(build, corner)
        if not record_file.exists():
            raise FileNotFoundError(f"{record_file} is missing; run dodrift prove path first")
        record = json.loads(record_file.read_text())
        for edge in path.EDGES:
            found = record["edges"][edge]
            stages = ", ".join(f"{stage['opensta_delay'] * 1e3:.2f}/{stage['ngspice_delay'] * 1e3:.2f}" for stage in found["stages"])
            lines.append(f"| {corner} | {edge} | {found['opensta']:.5f} | {found['ngspice']:.5f} | {100 * found['error']:+.2f}% | "
                         f"{stages} |")
    return lines + [""]


def map_lines(build):
    """The table of the last mapping proof."""
    table = Path(build) / "report" / "map.txt"
    if not table.exists():
        raise FileNotFoundError(f"{table} is missing; run dodrift prove map first")
    return ["## Mapping", "", "Each mapping is proven equal to its source by Yosys's miter and sat, and OpenSTA times it with "
            "its library and reads back the SDF it wrote. A note under a row gives why ABC did not map it.", "", "```",
            *table.read_text().rstrip("\n").split("\n"), "```", ""]


def proof_lines(build, corners):
    from . import talk

    return path_lines(build, corners) + map_lines(build) + talk.report_lines(build) + [""]
