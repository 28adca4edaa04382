"""dodrift command line"""

import argparse
import concurrent.futures
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import (__version__, ageing, bench, capacitance, characterise, devices, fit, kit as kits, liberty, model, netlists, pending, profiles,
               report, shipped, structure)

PREFIX = f"{kits.LIBRARY}__"
NOTE = ("Written by dodrift {version} ({command}) from its own ngspice runs of the kit's netlists at the {corner} corner. "
        "Generated file; edit the generator, not this file.")


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


PROOF_NOTE = (" This proof library holds every arc of the cell that passed, for the project's own proofs of the arcs it times; "
              "a cell that lost an arc is left out of every library that a user reads, so never hand this file to a user.")


def _note(corner, command, proof=False):
    return NOTE.format(version=__version__, command=command, corner=corner) + (PROOF_NOTE if proof else "")


def tables_path(build, corner, cell):
    return characterise.record_path(build, corner, cell)


def cell_library_path(build, corner, cell):
    return liberty.library_path(build, corner, cell)


def fit_path(build, cell):
    return Path(build) / "fit" / f"{cell}.json"


def steps_path(build, corner, cell):
    return Path(build) / "sigma" / corner / f"{cell}.json"


def open_view(arguments, names):
    """(kit, shipped view, build folder, model include) that every simulating command starts from."""
    kit = kits.open_kit(arguments.kit)
    view = shipped.read_kit(names, kit)
    build = Path(arguments.build)
    return kit, view, build, kits.model_include(kit, build / "models")


def corner_names():
    return [profiles.FRESH, *profiles.load_settings().profiles]


def device_figures(kit, build, runner):
    """(Vth, sigma_m, dVth/d(delvto)) per device geometry of every cell of the release, saved for the report."""
    vth = devices.threshold_voltages(kit, build, kits.CELLS, runner)
    sigma, slope = devices.mismatch_sigmas(kit, build, kits.CELLS, runner)
    formula = {geometry: devices.formula_sigma(kit, geometry) for geometry in sigma}
    devices.save(Path(build) / "devices" / "devices.json", vth, sigma, formula, slope)

    # Refuse a Monte Carlo that the kit's formula does not bear out
    for geometry in sorted(sigma):
        if not devices.agrees(sigma[geometry], formula[geometry], slope[geometry]):
            raise ValueError(f"{geometry.label}: sigma_m of {sigma[geometry] * 1e3:.2f} mV is not within "
                             f"{100 * devices.AGREEMENT:g}% of the formula's {formula[geometry] * 1e3:.2f} mV times the slope "
                             f"{slope[geometry]:.3f}")
    return vth, sigma, slope


def corner_vectors(cell, devices, settings, workload, sp):
    """{corner name: ΔVth per device} of every profile at one workload."""
    return {profiles.corner_name(name, workload): ageing.corner_shifts(cell, devices, profile, sp)[0]
            for name, profile in settings.profiles.items()}


def characterise_cells(arguments):
    names = [full_name(cell) for cell in arguments.cells]
    corners = list(dict.fromkeys(arguments.corner))
    if profiles.FRESH in corners[1:]:
        raise SystemExit("the fresh corner must come first, because every aged corner starts from the fresh tables")
    kit, view, build, models = open_view(arguments, names)
    if not shipped.waveform_matches(view.header):
        raise SystemExit("the shipped driver waveform is not the linear ramp that the bench applies")
    executor = concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs)
    runner = bench.Runner(build, arguments.jobs, executor, progress=sys.stderr.isatty())
    include = f"../../models/{models.name}"

    aged = any(corner != profiles.FRESH for corner in corners)
    lvf = {full_name(cell) for cell in arguments.lvf}
    if lvf - set(names):
        raise SystemExit(f"--lvf names cells that are not characterised here: {', '.join(sorted(lvf - set(names)))}")
    fresh_only = {full_name(cell) for cell in arguments.fresh_only}
    if fresh_only - set(names) or profiles.FRESH not in corners and fresh_only:
        raise SystemExit("--fresh-only names cells that are not characterised here, or no fresh corner is built")
    if aged or lvf:
        figures = device_figures(kit, build, runner)
    settings = profiles.load_settings()

    def one(name):
        """Every corner of one cell in order, so that a cell's aged corners start while other cells are still fresh.

        One Ager per workload serves the fresh LVF and every aged corner of that workload, whose fit it makes once.
        """
        cell = structure.read_cell(kits.subcircuit(kit, name))
        fresh, agers, fits, done = None, {}, {}, []
        for corner in corners[:1] if name in fresh_only else corners:
            if corner == profiles.FRESH:
                worker = characterise.Characteriser(view.cells[name], view.header, kits.subcircuit(kit, name), include, runner, corner)
                tables = fresh = worker.run()
                netlists.write_fresh(kit, build, name)
                steps = None
                if name in lvf:
                    ager = _ager(kit, view, runner, name, cell, figures, settings, profiles.DEFAULT_WORKLOAD, fresh, include, agers)
                    first = len(ager.characteriser.decks)
                    steps = ager.local_sensitivities(corner, None, ager.plan()[0])
                    tables.decks += ager.characteriser.decks[first:]
            else:
                profile, workload = profiles.split_corner(corner, settings)
                if fresh is None:
                    fresh_path = tables_path(build, profiles.FRESH, name)
                    if not fresh_path.exists():
                        raise FileNotFoundError(f"{fresh_path} is missing; characterise {name} at the fresh corner first")
                    fresh = characterise.CellTables.load(fresh_path)
                ager = _ager(kit, view, runner, name, cell, figures, settings, workload, fresh, include, agers)
                first = len(ager.characteriser.decks)
                sp = profiles.load_workload(workload, {name: cell})[name]
                vector, _ = ageing.corner_shifts(cell, ager.devices, profile, sp)
                if workload not in fits:
                    fits[workload] = ager.fit_cell()
                    fits[workload].save(fit_path(build, name))
                tables, _ = ager.corner(corner, vector, fits[workload])
                netlists.write_aged(kit, build, corner, name, dict(zip(fits[workload].devices, vector.tolist())))
                steps = ager.local_sensitivities(corner, vector, [ageing.plan_of(arc, len(tables.arcs[at].states))
                                                                  for at, arc in enumerate(fits[workload].arcs)])
                tables.decks = list(ager.characteriser.decks[first:])
            _finish(kit, view, build, corner, name, tables, steps)
            done.append((corner, tables))
        return done

    characterise.say(f"characterising {len(names)} cells at {', '.join(corners)} with {arguments.jobs} ngspice workers")
    left_out = []
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as cells:
            for done in cells.map(one, names):
                for corner, tables in done:
                    runs = sum(deck[1] for deck in tables.decks)
                    seconds = sum(deck[2] for deck in tables.decks)
                    grids = ", ".join(f"{arc.related_pin}{'+' if arc.timing_sense == 'positive_unate' else ''} "
                                      + "/".join(f"{len(table.slews)}x{len(table.loads)}" for table in arc.tables.values())
                                      for arc in tables.arcs)
                    characterise.say(f"  {tables.cell} at {corner}: {len(tables.decks)} decks, {runs} runs, {seconds:.1f} s of "
                                     f"ngspice; grids {grids}")
                    left_out += [f"{pending.arc_key(tables.cell, corner, arc)}: {arc.failed}" for arc in tables.arcs if not arc.converged]
    finally:
        executor.shutdown(cancel_futures=True)
    # A left-out arc fails the build later, in dodrift pending, unless a row of signoff/pending names it.
    for line in left_out:
        characterise.say(f"  left out: {line}")
    return 0


def _ager(kit, view, runner, name, cell, figures, settings, workload, fresh, include, agers):
    """The Ager of one cell at one workload, made once: the corner runs of every profile at that workload decide, with the
    held-out runs, which side states the fit restores, so that every corner of one workload shares one fit."""
    if workload not in agers:
        cell_devices = ageing.cell_devices(cell, *figures, devices.device_key)
        sp = profiles.load_workload(workload, {name: cell})[name]
        agers[workload] = ageing.Ager(view.cells[name], view.header, kits.subcircuit(kit, name), include, runner, fresh, cell_devices,
                                      settings, corner_vectors(cell, cell_devices, settings, workload, sp))
    return agers[workload]


def _finish(kit, view, build, corner, name, tables, steps):
    """Sigma, max_capacitance, the table record and the Liberty of one cell at one corner."""
    if steps is not None:
        steps.save(steps_path(build, corner, name))
        model.apply_sigma(tables, steps)
    largest_slew = max(table.slews[-1] for arc in tables.arcs for table in arc.tables.values())
    tables.max_capacitance = model.max_capacitance(tables, largest_slew)

    # Remove both libraries before the record is saved, so that no stale file stands beside a record that leaves an arc out
    library, proof = cell_library_path(build, corner, name), liberty.proof_library_path(build, corner, name)
    library.unlink(missing_ok=True)
    proof.unlink(missing_ok=True)
    tables.save(tables_path(build, corner, name))

    # Write every arc that passed to the proof library, and the cell's own library only where none was left out
    area = kits.cell_area(kit, name)
    if any(arc.converged for arc in tables.arcs):
        liberty.write_cell(proof, view.header, view.cells[name], tables, area, corner, _note(corner, "dodrift characterise", True),
                           proof=True)
    if liberty.written_whole(tables):
        liberty.write_cell(library, view.header, view.cells[name], tables, area, corner, _note(corner, "dodrift characterise"))


def merge_cells(arguments):
    names = [full_name(cell) for cell in arguments.cells]
    missing = [name for name in names if not tables_path(arguments.build, arguments.corner, name).exists()]
    if missing:
        raise SystemExit(f"not characterised yet at {arguments.corner}: {', '.join(missing)}")
    paths = []
    for name in names:
        path = cell_library_path(arguments.build, arguments.corner, name)
        _, arcs = record_arcs(arguments.build, arguments.corner, name)
        if arcs:
            print(f"left out of {arguments.corner}: {name}, whole, because {', '.join(arcs)} missed")
        elif path.exists():
            paths.append(path)
        else:
            raise SystemExit(f"{path} is missing, though every arc of {name} at {arguments.corner} passed")
    target = Path(arguments.out) if arguments.out else Path(arguments.build) / "lib" / f"{arguments.corner}.lib"
    liberty.merge(paths, target, arguments.corner, _note(arguments.corner, "dodrift merge"))
    print(f"merged {len(paths)} cells into {target}")
    return 0


def check_capacitance(arguments):
    name = full_name(arguments.cell)
    kit = kits.open_kit(arguments.kit)
    view = shipped.read_kit([name], kit)
    cell = view.cells[name]
    written = liberty.pin_capacitances(cell_library_path(arguments.build, arguments.corner, name), name)
    build = Path(arguments.build)
    models = kits.model_include(kit, build / "models")
    conditions = bench.Conditions(view.header.nominal["voltage"], view.header.nominal["temperature"],
                                  view.header.thresholds, view.header.slew_derate)
    arcs = bench.arcs_of(cell)
    decks = []
    for pin in cell.inputs:
        state = next(arc.states[0] for arc in arcs if arc.related == pin)
        decks.append((f"{name}-{arguments.corner}-match-{pin}",
                      capacitance.deck_text(name, kits.subcircuit(kit, name), f"../../models/{models.name}", conditions,
                                            cell.inputs, cell.outputs, pin, state, min(timing.loads[0] for timing in cell.timings))))
    outputs = bench.Runner(build, progress=False).run(decks)
    print(f"{name} input capacitance at {arguments.corner}, written (charge from the ramp source) against the charge "
          f"through {capacitance.RESISTANCE / 1e3:g} kohm; bound {100 * capacitance.AGREEMENT:g}%")
    print(f"{'pin':<5}{'edge':<6}{'written fF':>12}{'resistor fF':>13}{'difference':>12}{'50% match fF':>14}")
    failed = 0
    for pin, (deck, _) in zip(cell.inputs, decks):
        charged, matched = capacitance.parse(outputs[deck], conditions.vdd, deck)
        for (edge, stated, found, difference, within), delay in zip(capacitance.compare(written[pin], charged), matched):
            print(f"{pin:<5}{edge:<6}{stated * 1e3:>12.4f}{found * 1e3:>13.4f}{100 * difference:>11.2f}%{delay * 1e3:>14.4f}"
                  + ("" if within else "  MISS"))
            failed += not within
    return 1 if failed else 0


def measure_budget(arguments):
    """Time one fresh sample deck per cell on the shipped grid, as every fit and step deck will be, without the cache."""
    names = [full_name(cell) for cell in arguments.cells]
    kit, view, build, models = open_view(arguments, names)
    runner = bench.Runner(build / "budget", jobs=1, progress=False)
    rows = []
    print(f"{'cell':<28}{'arcs':>6}{'runs':>7}{'seconds':>10}{'ms a run':>10}")
    for name in names:
        worker = characterise.Characteriser(view.cells[name], view.header, kits.subcircuit(kit, name), f"../../../models/{models.name}",
                                            runner, arguments.corner)
        runs = [bench.Run(at, state, slew, load) for at, (arc, timing) in enumerate(zip(worker.arcs, view.cells[name].timings))
                for state in range(len(arc.states)) for slew in timing.slews for load in timing.loads]
        text = worker._deck("budget", runs)
        (runner.cache / f"{runner.key(text)}.out").unlink(missing_ok=True)
        runner.run([(f"{name}-budget", text)])
        seconds = runner.seconds[f"{name}-budget"]
        arcs = sum(len(arc.states) for arc in worker.arcs)
        rows.append((name, arcs, len(runs), seconds))
        print(f"{name:<28}{arcs:>6}{len(runs):>7}{seconds:>10.2f}{1000 * seconds / len(runs):>10.1f}", flush=True)
    report = build / "report" / f"budget-{arguments.corner}.csv"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("cell,arcs_with_side_states,runs,seconds\n" + "".join(f"{row[0]},{row[1]},{row[2]},{row[3]:.2f}\n" for row in rows))
    return 0


def commit():
    """The checked-out commit, and whether the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"at commit {head}" + (" with uncommitted changes" if changed else "")


def write_report(arguments):
    names = [full_name(cell) for cell in arguments.cells]
    note = (f"Made by `dodrift report` from the build of `{arguments.made_by}` {commit()}, dodrift {__version__}.")
    path = report.write(arguments.build, "fresh", names, note, arguments.aged_corners, [full_name(cell) for cell in arguments.aged_cells])
    print(f"wrote {path}")
    return 0


def check_pending(arguments):
    path = Path(arguments.pending)
    text = path.read_text() if path.exists() else None
    print(text or "", end="")
    configs = pending.configurations(arguments.signoff)
    problems = pending.problems(text, tuple(configs))
    if arguments.cells or arguments.aged_cells:
        built = []
        pairs = [(corner, cell) for corner in arguments.corners for cell in arguments.cells]
        pairs += [(corner, cell) for corner in arguments.aged_corners for cell in arguments.aged_cells]
        for corner, name in pairs:
            tables = tables_path(arguments.build, corner, full_name(name))
            if not tables.exists():
                problems.append(f"{full_name(name)} has no tables at {corner}, so its left-out arcs cannot be judged")
                continue
            built.append((corner, characterise.CellTables.load(tables)))
        problems += pending.left_out_problems(text, built)
        problems += pending.presence_problems(text, built, configs)
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    return 1 if problems else 0


def record_arcs(build, corner, name):
    """(kept, lost): the arcs, as RELATED-PIN/SENSE, that a cell's table record at a corner writes and leaves out; none
    where it has no record."""
    path = tables_path(build, corner, name)
    if not path.exists():
        return [], []
    arcs = characterise.CellTables.load(path).arcs
    return [pending.arc_name(arc) for arc in arcs if arc.converged], [pending.arc_name(arc) for arc in arcs if not arc.converged]


def left_out_whole(build, corner, name):
    """Whether a cell is left out of a corner's libraries because its table record there leaves out an arc, which its
    spec:arc and presence rows in signoff/pending must then name."""
    return not cell_library_path(build, corner, name).exists() and bool(record_arcs(build, corner, name)[1])


def prove_heldout(arguments):
    names = [full_name(cell) for cell in arguments.cells]
    kit, view, build, models = open_view(arguments, names)
    runner = bench.Runner(build, arguments.jobs, progress=False)
    figures = device_figures(kit, build, runner)
    path = Path(arguments.pending)
    text = path.read_text() if path.exists() else None
    problems = [] if text is not None else [f"{path} is missing"]
    print(f"aged tables against direct runs at each corner's vector and {profiles.load_settings().heldout_vectors} unseen vectors; "
          f"worst entry of each arc over the bound of {ageing.HELDOUT_PCT:g}% or {ageing.HELDOUT_PS:g} ps")
    print(f"{'corner':<22}{'arc':<22}{'table':<17}{'ratio':>7}  worst entry")

    # Judge each cell and corner in a process of its own, since the judgement is Python over cached decks
    tasks = [(build, arguments.kit, view, corner, name, figures, f"../../models/{models.name}", text)
             for corner in arguments.corners for name in names]
    lines = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(arguments.jobs, len(tasks)))) as pool:
        for found_lines, found in pool.map(_heldout_one, *zip(*tasks)):
            for line in found_lines:
                print(line, flush=True)
            lines += found_lines
            problems += found
    report = build / "report" / "heldout.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    for problem in problems:
        print(f"prove heldout: {problem}", file=sys.stderr)
    print("prove heldout: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


def _heldout_one(build, kit_name, view, corner, name, figures, models, text):
    """(report lines, problems) of one cell at one corner; any deck that the cache lacks runs here, one at a time."""
    from .prove import heldout

    kit = kits.open_kit(kit_name)
    runner = bench.Runner(build, 1, progress=False)
    settings = profiles.load_settings()
    profile, workload = profiles.split_corner(corner, settings)
    fresh_path = tables_path(build, profiles.FRESH, name)
    if not fresh_path.exists():
        return [], [f"{fresh_path} is missing; characterise {name} at the fresh corner first"]
    cell = structure.read_cell(kits.subcircuit(kit, name))
    ager = _ager(kit, view, runner, name, cell, figures, settings, workload, characterise.CellTables.load(fresh_path), models, {})
    vector, _ = ageing.corner_shifts(cell, ager.devices, profile, profiles.load_workload(workload, {name: cell})[name])
    cell_fit = fit.CellFit.load(fit_path(build, name))
    if cell_fit.vectors != ager.vectors.tolist() or cell_fit.devices != [device.name for device in ager.devices]:
        return [], [f"{fit_path(build, name)} was fitted on other vectors or devices; characterise {name} again"]
    tables, judgement = ager.corner(corner, vector, cell_fit)
    written = heldout.written_tables(liberty.proven_library(build, corner, name), name)
    rows, found = heldout.judge(name, corner, tables, judgement, written, text)
    return (heldout.report_lines(name, corner, rows) + heldout.state_lines(name, corner, tables.proof.get("state_worst", {}))
            + heldout.box_lines(name, corner, tables.proof.get("box", {}))), found


def prove_sigma(arguments):
    from .prove import sigma as proof

    names = [full_name(cell) for cell in arguments.cells]
    kit, view, build, _ = open_view(arguments, names)
    mismatch = kits.model_include(kit, build / "models", "tt_mm")
    runner = bench.Runner(build, arguments.jobs, progress=False)
    problems, checks, clarks = [], [], []
    print(f"written LVF against {proof.SAMPLES} seeded tt_mm samples of each corner's netlist, at the point of each timing group "
          f"and output edge whose delay sigma is nearest {proof.TARGET_PS:g} ps; bound {proof.BOUND_PS:g} ps and a ratio of "
          f"{proof.LOWEST_RATIO:g} to {proof.HIGHEST_RATIO:g}")
    print(proof.HEADING)
    for corner in arguments.corners:
        for name in names:
            short = name.removeprefix(PREFIX)
            library, netlist = liberty.proven_library(build, corner, name), netlists.netlist_path(build, corner, name)
            kept, lost = record_arcs(build, corner, name)
            if lost and not kept:
                print(f"{corner:<22}{short:<10}every arc misses, so no sigma is proven", flush=True)
                continue
            if lost:
                print(f"{corner:<22}{short:<10}left out whole for {', '.join(lost)}; the proof library's arcs are proven", flush=True)
            missing = [str(path) for path in (library, netlist) if not path.exists()]
            if missing:
                problems.append(f"{short} at {corner}: {', '.join(missing)} not written")
                continue
            try:
                found, clark = _sigma_checks(proof, kit, view, build, corner, name, library, netlist, mismatch, runner,
                                             arguments.every_group)
            except (proof.ProofError, bench.BenchError, structure.StructureError, kits.KitError, ValueError) as error:
                problems.append(f"{short} at {corner}: {error}")
                continue
            clarks += clark
            for item in clark:
                if not item.passed:
                    problems.append(f"{short} {item.arc} {item.edge} {item.measure} at {corner} ({item.place} point): Clark's ratio "
                                    f"{item.judged:.4f} at the measured means against the Monte Carlo's {item.monte_carlo:.4f}, "
                                    f"past {item.bound:.4f} (written ratio {item.written:.4f}, reported only)")
            for item in found:
                print(item.text(), flush=True)
                if not item.passed:
                    problems.append(f"{short} {item.arc} {item.edge} {item.measure} at {corner}: written {item.written * 1e3:.3f} ps "
                                    f"against {item.monte_carlo * 1e3:.3f} ps")
            checks += found
    for corner in arguments.corners:
        mine = [item for item in checks if item.corner == corner]
        if mine:
            worst = max(mine, key=lambda item: abs(item.difference))
            print(f"{corner}: {len(mine)} figures, worst difference {worst.difference * 1e3:+.3f} ps, ratio "
                  f"{min(item.ratio for item in mine):.3f} to {max(item.ratio for item in mine):.3f}")
        else:
            problems.append(f"{corner}: no figure was proven")
    wanted = {(corner, name.removeprefix(PREFIX), characterise.arc_label(*key)) for corner in arguments.corners for name in names
              for key in proof.clark_keys(name)}
    if wanted:
        print(f"Clark's maximum: the ratio of the sigma over the side states within 3 sigma of the slowest to the slowest state's "
              f"sigma, from the written parts at the state means that the Monte Carlo measured, against the Monte Carlo's ratio of "
              f"the spread of each sample's maximum to the slowest state's spread, within {proof.CLARK_Z:g} standard errors of their "
              "difference; the written ratio at the model's means, the ratio with the correlation of the states dropped and the state "
              "means are reported only")
        print(proof.CLARK_HEADING)
        for item in clarks:
            print(item.text())
        for corner, short, arc in sorted(wanted - {(item.corner, item.cell, item.arc) for item in clarks}):
            problems.append(f"{short} {arc} at {corner}: Clark's maximum was not judged")
    report = build / "report" / "sigma.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({"samples": proof.SAMPLES, "seed": proof.SEED, "checks": proof.record(checks),
                                  "clark": proof.record(clarks)}, indent=1) + "\n")
    for problem in problems:
        print(f"prove sigma: {problem}", file=sys.stderr)
    print("prove sigma: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


def _sigma_checks(proof, kit, view, build, corner, name, library, netlist, mismatch, runner, every):
    """The checks of one cell at one corner: choose the points from the written LVF, run the samples, compare."""
    cell = view.cells[name]
    transistors = structure.read_cell(kits.subcircuit(kit, name)).transistors
    steps = fit.CellSteps.load(steps_path(build, corner, name))
    record = characterise.CellTables.load(tables_path(build, corner, name))
    if steps.devices != [device.name for device in transistors] or len(record.arcs) != len(cell.timings):
        raise proof.ProofError(f"the local sensitivities or tables of {name} at {corner} do not match its netlist")
    written = liberty.timing_tables(library, name, tuple(proof.EDGES["rise"] + proof.EDGES["fall"]) + tuple(proof.SIGMA_KINDS.values()))
    worker = characterise.Characteriser(cell, view.header, netlist.read_text(), f"../../models/{mismatch.name}", runner,
                                        corner=f"{corner} Monte Carlo")
    worker.windows = ageing.Windows(worker.conditions, worker.arcs, characterise.CellTables.load(tables_path(build, profiles.FRESH, name)))
    keys = [(timing.related_pin, timing.pin, timing.timing_sense) for timing in cell.timings]

    # Choose the point of each written timing group and output edge
    for key in keys:
        if key not in written:
            characterise.say(f"  {name.removeprefix(PREFIX)} {key[0]}-{key[1]} at {corner} is left out of the library, so its sigma "
                             "is not proven")
    clark = proof.clark_keys(name)
    for key in clark:
        if key not in written:
            raise proof.ProofError(f"{key[0]}-{key[1]} is left out of the library, so Clark's maximum cannot be judged there")
    selections = []
    for at in proof.selected_groups(keys, every, written, clark):
        tables = written[keys[at]]
        for edge, kinds in proof.EDGES.items():
            sigma_kinds = [proof.SIGMA_KINDS[kind] for kind in kinds]
            absent = [kind for kind in sigma_kinds if kind not in tables]
            if absent:
                raise proof.ProofError(f"{keys[at][0]}-{keys[at][1]} has no {' or '.join(absent)}")
            slews, loads, _ = tables[sigma_kinds[1]]
            point = proof.nearest_point(*tables[sigma_kinds[0]], proof.TARGET_PS * 1e-3, {(s, l) for s in slews for l in loads})
            selections.append((at, edge, point))
    if not selections:
        raise proof.ProofError("no timing group to prove")

    # Clark's maximum is judged at the proof's points of its groups, and for each output edge where it moves the sigma most
    judged = [(at, edge, point) for at, edge, point in selections if keys[at] in clark]
    for key in clark:
        at = keys.index(key)
        for edge, kinds in proof.EDGES.items():
            shares = []
            for kind in kinds:
                table = record.arcs[at].tables[kind]
                entries = [[model.clark_share(table, steps.arcs[at], kind, steps.sigma, row, column) for column in range(len(table.loads))]
                           for row in range(len(table.slews))]
                shares.append((table.slews, table.loads, [[clark / own for clark, own, _ in row] for row in entries],
                               [[own for _, own, _ in row] for row in entries]))
            judged.append((at, edge, proof.clark_point(shares)))

    # Run one deck per sample holding every selected run
    runs = list(dict.fromkeys(bench.Run(at, state, *point) for at, _, point in selections + judged
                              for state in range(len(worker.arcs[at].states))))
    decks = []
    drawn = [(device.name, device.model) for device in transistors]
    for sample in range(proof.SAMPLES):
        worker.seed = proof.SEED + sample
        decks.append((f"{name}-{corner}-mc{sample:03d}", worker._deck(f"mc{sample:03d}", runs, drawn=drawn)))
    outputs = runner.run(decks, label=f"{name} {corner} Monte Carlo")
    found, draws = proof.sample_values([outputs.get(deck) for deck, _ in decks], worker.conditions, worker.arcs, runs,
                                       [deck for deck, _ in decks], len(transistors))

    # Turn each draw to the weakening sense of the step decks
    draws = [[ageing.weakening(device.type) * value for device, value in zip(transistors, sample)] for sample in draws]

    # Compare each written sigma
    checks = []
    for at, edge, point in selections:
        tables = written[keys[at]]
        for measure, kind, samples in zip(("delay", "transition"), proof.EDGES[edge], proof.point_values(found, runs, at, point, edge)):
            modelled = model.entry_parts(record.arcs[at].tables[kind], steps.arcs[at], kind, steps.sigma, *point)
            measured, linear = proof.linear_parts(samples, draws, [sigma / slope for sigma, slope in zip(steps.sigma, steps.slope)])
            checks.append(proof.check(corner, name.removeprefix(PREFIX), characterise.arc_label(*keys[at]), keys[at][2], edge, measure,
                                      point, proof.entry(tables[proof.SIGMA_KINDS[kind]], *point), samples,
                                      (steps.devices, modelled, measured, linear)))

    # Judge Clark's maximum where the states switch through different transistors
    clarks = []
    for at, edge, point in dict.fromkeys(judged):
        tables = written[keys[at]]
        chosen = {runs[index].state: index for index, run in enumerate(runs) if run.arc == at and (run.slew, run.load) == point}
        for index, (measure, kind) in enumerate(zip(("delay", "transition"), proof.EDGES[edge])):
            table = record.arcs[at].tables[kind]
            row, column = model.point_index(table, *point)
            means, parts = model.entry_states(table, steps.arcs[at], kind, steps.sigma, row, column)
            slowest = model.slowest_state(table, row, column)
            modelled, own, near = model.clark_share(table, steps.arcs[at], kind, steps.sigma, row, column)
            what = f"{name.removeprefix(PREFIX)} {keys[at][0]}-{keys[at][1]} {edge} {measure} at {corner}"

            # Refuse a library whose entry is not the model's sigma
            entry = proof.entry(tables[proof.SIGMA_KINDS[kind]], *point)
            proof.check_entry(entry, modelled, what)
            samples = [found[chosen[state]][edge][index] for state in range(len(worker.arcs[at].states))]
            judged_ratio, ratio, error, dropped, bias = proof.clark_figures(samples, parts, slowest, what)
            bound, passed = proof.judge_clark(judged_ratio, ratio, error, bias)
            clarks.append(proof.ClarkCheck(corner, name.removeprefix(PREFIX), characterise.arc_label(*keys[at]), edge, measure,
                                           "proof" if (at, edge, point) in selections else "most", *point, near, entry / own,
                                           judged_ratio, ratio, error, bound, passed, dropped, means,
                                           [float(np.mean(values)) for values in samples]))
    return checks, clarks


def prove_slews(arguments):
    from .prove import slews

    names = [full_name(cell) for cell in arguments.cells]
    problems = []
    print(f"written transitions at loads up to max_capacitance against the largest slew index")
    for corner in arguments.corners:
        for name in names:
            path = cell_library_path(arguments.build, corner, name)
            _, lost = record_arcs(arguments.build, corner, name)
            if lost and not path.exists():
                print(f"{corner:<22}{name.removeprefix(PREFIX):<12}left out whole for {', '.join(lost)}")
                continue
            if not path.exists():
                problems.append(f"{path} has not been written")
                continue
            view = shipped.read(path, [name]).cells[name]
            largest = max(timing.slews[-1] for timing in view.timings)
            limits = slews.pin_limits(path, name)
            found = slews.past_range(liberty.timing_tables(path, name), limits, largest)
            print(f"{corner:<22}{name.removeprefix(PREFIX):<12}max_capacitance "
                  + ", ".join(f"{pin} {value * 1e3:.4g} fF" for pin, value in limits.items())
                  + f"; {len(found)} transitions past {largest:g} ns")
            problems += [f"{name} at {corner}: {related} to {pin} {kind} is {value:.4f} ns at {slew:g} ns and {load * 1e3:g} fF, past "
                         f"{largest:g} ns" for related, pin, kind, slew, load, value in found]
    for problem in problems:
        print(f"prove slews: {problem}", file=sys.stderr)
    print("prove slews: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dodrift", description="Aged NLDM and LVF characterisation with ngspice")
    parser.add_argument("--build", default="build", help="folder for every built file (default: build)")
    parser.add_argument("--kit", default=kits.KIT, help="process kit under $PDK_ROOT (default: sky130A)")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterise", help="simulate cells and write their Liberty and netlists")
    command.add_argument("--corner", nargs="+", default=["fresh"],
                         help="fresh, or a profile of profiles.toml, with __WORKLOAD for another workload; several corners are "
                              "built in the order given, each cell going on to its next corner as soon as it is done")
    command.add_argument("--cells", nargs="+", required=True)
    command.add_argument("--lvf", nargs="*", default=[], metavar="CELL",
                         help="cells whose fresh Liberty carries LVF sigma; at an aged corner every cell does")
    command.add_argument("--fresh-only", nargs="*", default=[], metavar="CELL", help="cells built at the fresh corner only")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    command.set_defaults(handler=characterise_cells)

    command = commands.add_parser("merge", help="merge a corner's cell libraries into one")
    command.add_argument("--corner", default="fresh")
    command.add_argument("--cells", nargs="+", required=True)
    command.add_argument("--out", help="merged file (default: BUILD/lib/CORNER.lib)")
    command.set_defaults(handler=merge_cells)

    command = commands.add_parser("capacitance", help="compare written pin capacitance with a resistor-charge simulation")
    command.add_argument("--corner", default="fresh", choices=["fresh"])
    command.add_argument("--cell", required=True)
    command.set_defaults(handler=check_capacitance)

    command = commands.add_parser("budget", help="time one uncached shipped-grid deck per cell on one ngspice worker")
    command.add_argument("--corner", default="fresh", choices=["fresh"])
    command.add_argument("--cells", nargs="+", required=True)
    command.set_defaults(handler=measure_budget)

    command = commands.add_parser("report", help="write the report of a build")
    command.add_argument("--cells", nargs="+", required=True, help="cells built at the fresh corner")
    command.add_argument("--aged-corners", nargs="+", default=[])
    command.add_argument("--aged-cells", nargs="+", default=[])
    command.add_argument("--made-by", default="make", help="the command whose build is reported")
    command.set_defaults(handler=write_report)

    command = commands.add_parser("pending", help="print signoff/pending; fail if an accuracy gate stands on it or a "
                                                  "left-out arc is not on it")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--signoff", default="signoff", help="folder of the sign-off configurations whose rows are judged")
    command.add_argument("--corners", nargs="+", default=["fresh"])
    command.add_argument("--cells", nargs="+", default=[], help="built cells whose left-out arcs must stand on the list")
    command.add_argument("--aged-corners", nargs="*", default=[])
    command.add_argument("--aged-cells", nargs="*", default=[], help="cells built at the aged corners as well")
    command.set_defaults(handler=check_pending)

    command = commands.add_parser("prove", help="prove the written models against direct runs")
    proofs = command.add_subparsers(dest="proof", required=True)
    proof = proofs.add_parser("heldout", help="aged tables against direct runs at each corner's vector and at unseen vectors")
    proof.add_argument("--corners", nargs="+", required=True)
    proof.add_argument("--cells", nargs="+", required=True)
    proof.add_argument("--pending", default="signoff/pending")
    proof.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    proof.set_defaults(handler=prove_heldout)

    proof = proofs.add_parser("sigma", help="written LVF sigma against a seeded Monte Carlo of each corner's netlist")
    proof.add_argument("--corners", nargs="+", required=True)
    proof.add_argument("--cells", nargs="+", required=True)
    proof.add_argument("--every-group", action="store_true",
                       help="prove every timing group, not the first of each timing sense")
    proof.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    proof.set_defaults(handler=prove_sigma)

    proof = proofs.add_parser("slews", help="written transitions within the slew range up to max_capacitance")
    proof.add_argument("--corners", nargs="+", required=True)
    proof.add_argument("--cells", nargs="+", required=True)
    proof.set_defaults(handler=prove_slews)

    # Path, mapping and the talk's comparisons
    from .prove import mapping, path, written
    from . import talk

    path.register(proofs)
    mapping.register(proofs)
    written.register(proofs)
    talk.register(commands)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kits.KitError, shipped.ShippedError, bench.BenchError, structure.StructureError, FileNotFoundError, ValueError) as error:
        print(f"dodrift: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
