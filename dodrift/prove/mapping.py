"""Mapping with the written libraries"""

import concurrent.futures
import json
import os
import re
import signal
import string
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .. import kit as kits, logic, pending, profiles
from .path import flagged_lines

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPTS = ROOT / "yosys"
TIMING_SCRIPT = ROOT / "sta" / "map.tcl"
DESIGNS = ROOT / "tests" / "cases" / "map"
PREFIX = f"{kits.LIBRARY}__"
KEY = "spec:map"
MERGED_DESIGNS = ("c17", "own")
OWN_CELLS = ("nor3_1", "mux2i_1", "o211ai_2", "xor2_1")
# Every tool run is cut off after this many seconds, only to catch a hung process; a cut-off run fails.
TIMEOUT = 120
PROVEN = "SAT proof finished - no model found: SUCCESS!"
HEADING = f"{'library':<36}{'design':<10}{'mapper':<9}{'cells used':<48}{'equivalence':<13}OpenSTA"


FunctionError = logic.FunctionError


# Liberty functions

def _verilog(tree):
    """(fully parenthesised Verilog expression, operator count) of a logic.parse tree."""
    kind = tree[0]
    if kind == "pin":
        return tree[1], 0
    if kind == "const":
        return f"1'b{tree[1]}", 0
    if kind == "not":
        inner, count = _verilog(tree[1])
        return f"~{inner}", count + 1
    (left, left_count), (right, right_count) = _verilog(tree[1]), _verilog(tree[2])
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({left} {operator} {right})", left_count + right_count + 1


def verilog_function(text):
    """(Verilog expression, operator count) of a Liberty function, read by the same parser as the bench's side states."""
    return _verilog(logic.parse(text).tree)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict  # {pin: (Verilog expression, operator count)}
    reads: dict = field(default_factory=dict)  # {output: pins its function names}
    arcs: frozenset = frozenset()  # (related pin, output) of each timing group with cell_rise and cell_fall

    def missing_arcs(self):
        """(input, output) of each pin that a function names with no arc to that output."""
        return [(pin, output) for output, pins in self.reads.items() for pin in pins if (pin, output) not in self.arcs]

    @property
    def size(self):
        return sum(count for _, count in self.outputs.values())

    def buffer(self):
        """(input, output) where the cell's one output is one of its inputs, else None."""
        if len(self.outputs) == 1:
            (pin, (expression, _)), = self.outputs.items()
            if expression in self.inputs:
                return expression, pin
        return None


def library_cells(path):
    """{cell name: Cell} of a Liberty file, each output with its function and the arcs that reach it."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} has not been written")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ValueError(f"{path} cannot be read: {str(error).splitlines()[0] if str(error) else type(error).__name__}") from None
    cells = {}
    for group in library.get_groups("cell"):
        name = group.args[0].value
        inputs, outputs, reads, arcs = [], {}, {}, set()
        for pin in group.get_groups("pin"):
            direction, pin_name = str(pin["direction"]).strip('"'), pin.args[0].value
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                if pin["function"] is None:
                    raise ValueError(f"{path}: {name} pin {pin_name} has no function")
                function = logic.parse(str(pin["function"]).strip('"'))
                outputs[pin_name], reads[pin_name] = _verilog(function.tree), function.pins

                # Count a group only where it holds both delays, because OpenSTA builds no arc for the edge of a missing one
                for timing in pin.get_groups("timing"):
                    if timing.get_groups("cell_rise") and timing.get_groups("cell_fall"):
                        arcs.update((related, pin_name) for related in str(timing["related_pin"]).strip('"').split())
        if not outputs:
            raise ValueError(f"{path}: {name} has no output")
        cells[name] = Cell(name, inputs, outputs, reads, frozenset(arcs))
    if not cells:
        raise ValueError(f"{path} holds no cell")
    return cells


def cell_design(cell, top):
    """A module named top that assigns the cell's function to each output."""
    ports = cell.inputs + list(cell.outputs)
    return "\n".join([f"module {top} ({', '.join(ports)});", f"  input {', '.join(cell.inputs)};",
                      f"  output {', '.join(cell.outputs)};",
                      *[f"  assign {pin} = {expression};" for pin, (expression, _) in cell.outputs.items()], "endmodule", ""])


# Tool runs and their reports

def run_tool(command, log, environment=None):
    """(exit status, output) of one run, with None for the status of a run that was cut off."""
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True,
                              timeout=TIMEOUT, env=environment)
        status, output = done.returncode, done.stdout
    except subprocess.TimeoutExpired as error:
        output = error.output.decode(errors="replace") if isinstance(error.output, bytes) else error.output or ""
        status = None
    except OSError as error:
        status, output = 127, f"ERROR: {command[0]} cannot be started: {error}\n"
    Path(log).write_text(output)
    return status, output


def yosys_environment():
    # Keep ABC's scratch files under a short TMPDIR, where Yosys's ABC does not hang
    return dict(os.environ, TMPDIR="/tmp")


def exit_text(status, tool="yosys"):
    """How a run ended: cut off, killed by a signal (its number and name) or with its exit status."""
    if status is None:
        return f"timed out after {TIMEOUT} s"
    if status < 0:
        try:
            name = f" ({signal.Signals(-status).name})"
        except ValueError:
            name = ""
        return f"{tool} was killed by signal {-status}{name}"
    return f"{tool} exited with status {status}"


def yosys_message(output, status):
    """How a failed Yosys run ended, with its error lines, ABC's own included, as one line."""
    lines = [line.split("ERROR:", 1)[1].strip() for line in output.splitlines() if "ERROR:" in line]
    lines += [line.removeprefix("ABC:").strip() for line in output.splitlines()
              if re.search(r"Error:|cannot", line) and "ERROR:" not in line and not line.startswith("Warning:")]

    # Cut every path down to its file name, so that ABC's temporary folders do not change the message from run to run and
    # a return code that ABC's own process gave (139 for a segmentation fault) is still read
    lines = dict.fromkeys(re.sub(r"\S*/([^/\s\"']+)", r"\1", line).rstrip(".") for line in lines if line)
    return ": ".join([exit_text(status), "; ".join(lines)]) if lines else exit_text(status)


def cells_used(text):
    """{cell type: count} of the whole design in a Yosys `stat -json` report."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"the stat report is not JSON ({error.msg})") from None
    design = report.get("design") if isinstance(report, dict) else None
    if design is None and isinstance(report, dict) and len(report.get("modules") or {}) == 1:
        design = next(iter(report["modules"].values()))
    counts = design.get("num_cells_by_type") if isinstance(design, dict) else None
    if not isinstance(counts, dict) or not all(isinstance(name, str) and isinstance(count, int) and not isinstance(count, bool)
                                               and count > 0 for name, count in counts.items()):
        raise ValueError("the stat report gives no count of cells by type")
    return dict(counts)


def cells_text(counts):
    """Cell counts, most used first, as '6 nand2_1, 1 inv_8'."""
    if not counts:
        return "no cells"
    return ", ".join(f"{count} {name.removeprefix(PREFIX)}" for name, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])))


def equivalence_verdict(output, status):
    """'pass', or why the equivalence run did not prove the netlists equal."""
    if status is None:
        return f"timed out after {TIMEOUT} s"
    if re.search(r"model found: FAIL|proof did fail", output):
        return "sat found a counterexample"
    if status != 0:
        return yosys_message(output, status)
    if PROVEN not in output:
        return "the sat output holds no verdict"
    return "pass"


def timing_verdict(output, status, what):
    """'pass', or why one OpenSTA run failed: a Warning or Error line, an exit status, or no reported path."""
    if status is None:
        return f"{what}: timed out after {TIMEOUT} s"
    flagged = flagged_lines(output)
    if flagged:
        return f"{what}: {flagged[0]}"
    if status != 0:
        return f"{what}: {exit_text(status, 'sta')}"
    if not re.search(r"^\s*-?[\d.]+\s+data arrival time", output, re.MULTILINE):
        return f"{what}: no path was reported"
    return "pass"


# One mapping

@dataclass
class Mapping:
    key: str
    corner: str
    library: Path
    label: str
    design: str
    top: str
    folder: Path
    source: Path = None
    cell: str = None
    mapper: str = None
    cells: dict = field(default_factory=dict)
    abc: str = ""
    extract: str = ""
    equivalence: str = "-"
    timing: str = "-"
    error: str = ""
    timed_out: list = field(default_factory=list)

    def needs_row(self):
        """Whether the list must name this mapping: no mapper at all, or an own design that ABC does not map to the four cells."""
        if self.error:
            return False
        if self.design == "own":
            return self.mapper != "abc" or any(PREFIX + cell not in self.cells for cell in OWN_CELLS)
        return self.mapper is None

    def figure(self):
        """What happened, as a row of the list must quote it."""
        parts = [f"ABC maps it to {cells_text(self.cells)}" if self.mapper == "abc" else self.abc]
        if self.mapper == "extract":
            parts.append(f"extract maps it to {cells_text(self.cells)}")
        elif self.mapper is None:
            parts.append(self.extract)
        return "; ".join(parts)

    def reason(self):
        """A reason for the row, from which the list may phrase its own."""
        if self.design == "own":
            opening = "the own design does not map by ABC to " + ", ".join(OWN_CELLS)
        elif self.design == "c17":
            opening = "c17 does not map with the merged library"
        else:
            opening = f"neither ABC nor extract maps the function of {self.design} with its own library"
        return f"{opening}: {self.figure()}"

    def problems(self):
        found = [f"{self.label} {self.design}: {self.error}"] if self.error else []
        found += [f"{self.label} {self.design}: {what} timed out after {TIMEOUT} s" for what in self.timed_out]
        if self.mapper is not None and self.equivalence != "pass":
            found.append(f"{self.label} {self.design}: the {self.mapper} netlist is not proven equal to its source ({self.equivalence})")
        if self.mapper is not None and self.timing != "pass":
            found.append(f"{self.label} {self.design}: OpenSTA {self.timing}")
        return found

    def line(self):
        verdict = {"pass": "pass", "-": "-"}
        return (f"{self.label:<36}{self.design:<10}{self.mapper or 'none':<9}{cells_text(self.cells):<48}"
                f"{verdict.get(self.equivalence, 'FAIL'):<13}{verdict.get(self.timing, 'FAIL')}")


def _script(name, folder, **values):
    text = string.Template((SCRIPTS / f"{name}.ys").read_text()).substitute(values)
    path = folder / f"{name}.ys"
    path.write_text(text)
    return path


def _mapped(status, stat, library):
    """(counts, message): the counts of a run that left only library cells, else the message saying what it left,
    with no message for a run that failed."""
    if status != 0:
        return None, None
    if not stat.exists():
        return None, "writes no stat report"
    try:
        counts = cells_used(stat.read_text())
    except ValueError as error:
        return None, f"writes a stat report that cannot be read ({error})"
    if counts and all(name in library for name in counts):
        return counts, ""
    return None, f"leaves {cells_text(counts)}"


def _abc(mapping, library):
    stat, netlist = mapping.folder / "abc.json", mapping.folder / "abc.v"
    for path in (stat, netlist):
        path.unlink(missing_ok=True)
    script = _script("abc", mapping.folder, source=mapping.source, top=mapping.top, liberty=mapping.library, stat=stat, mapped=netlist)
    status, output = run_tool(["yosys", "-s", str(script)], mapping.folder / "abc.log", yosys_environment())
    if status is None:
        mapping.timed_out.append("ABC")
    counts, message = _mapped(status, stat, library)
    if counts:
        mapping.mapper, mapping.cells = "abc", counts
        return netlist
    mapping.abc = f"ABC {message}" if message else yosys_message(output, status)
    if not mapping.abc.startswith("ABC"):
        mapping.abc = f"ABC: {mapping.abc}"
    if not any(re.fullmatch(r"~\w+", expression) for cell in library.values() for expression, _ in cell.outputs.values()):
        mapping.abc += "; the library holds no inverter"
    return None


def _extract(mapping, library):
    stat, netlist = mapping.folder / "extract.json", mapping.folder / "extract.v"
    for path in (stat, netlist):
        path.unlink(missing_ok=True)

    # Match larger cells first, so that an inverter does not take the inputs of a larger gate. A buffer cell is no
    # needle, because its function is a bare wire, and goes in by insbuf on every direct connection instead. Each needle
    # is also tried without the default port swaps, because with them Yosys 0.69 finds no match of mux2i_1's own function.
    needles = sorted((cell for cell in library.values() if cell.size), key=lambda cell: (-cell.size, cell.name))
    buffers = [cell.buffer() + (cell.name,) for cell in library.values() if cell.buffer()]
    script = _script("extract", mapping.folder, liberty=mapping.library, source=mapping.source, top=mapping.top, stat=stat,
                     mapped=netlist,
                     needles="\n".join(f"design -reset\ndesign -copy-from library {cell.name}\ndesign -save needle{at}"
                                       for at, cell in enumerate(needles)),
                     buffers="\n".join(f"insbuf -buf {name} {pin} {output}" for pin, output, name in buffers[:1]),
                     extracts="\n".join(f"extract -map %needle{at}\nextract -nodefaultswaps -map %needle{at}"
                                         for at in range(len(needles))))
    status, output = run_tool(["yosys", "-s", str(script)], mapping.folder / "extract.log", yosys_environment())
    if status is None:
        mapping.timed_out.append("extract")
    counts, message = _mapped(status, stat, library)
    if counts:
        mapping.mapper, mapping.cells = "extract", counts
        return netlist
    if message is None:
        mapping.extract = f"extract: {yosys_message(output, status)}"
    else:
        mapping.extract = f"extract {message}"
        try:
            mapping.cells = cells_used(stat.read_text())
        except (OSError, ValueError):
            pass
    return None


def _equivalence(mapping, netlist):
    script = _script("equivalence", mapping.folder, source=mapping.source, top=mapping.top, liberty=mapping.library, mapped=netlist)
    status, output = run_tool(["yosys", "-s", str(script)], mapping.folder / "equivalence.log", yosys_environment())
    if status is None:
        mapping.timed_out.append("the equivalence run")
    return equivalence_verdict(output, status)


def _timing(mapping, netlist):
    sdf = mapping.folder / "mapped.sdf"
    sdf.unlink(missing_ok=True)
    for run in ("write", "annotate"):
        environment = dict(os.environ, MAP_LIBERTY=str(mapping.library), MAP_NETLIST=str(netlist), MAP_TOP=mapping.top,
                           MAP_SDF=str(sdf), MAP_PASS=run)
        status, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], mapping.folder / f"sta_{run}.log",
                                  environment)
        what = "the run that writes the SDF" if run == "write" else "the run that reads the SDF back"
        if status is None:
            mapping.timed_out.append(what)
        verdict = timing_verdict(output, status, what)
        if verdict != "pass":
            return verdict
        if run == "write" and not sdf.exists():
            return f"{what}: no SDF was written"
    return "pass"


def map_design(mapping):
    """Map one design with one library by ABC, or else by extract, and prove and time what maps."""
    mapping.folder.mkdir(parents=True, exist_ok=True)
    try:
        library = library_cells(mapping.library)
        if mapping.cell is not None:
            if mapping.cell not in library:
                raise ValueError(f"{mapping.library} holds no cell {mapping.cell}")
            mapping.source = mapping.folder / "design.v"
            mapping.source.write_text(cell_design(library[mapping.cell], mapping.top))
    except (FileNotFoundError, ValueError) as error:
        mapping.error = str(error)
        return mapping

    # Keep ABC away from an input with no arc, because &nf crashes on it and map asserts on its zero delay
    missing = [f"{cell.name} pin {pin} has no arc to {output}" for cell in library.values() for pin, output in cell.missing_arcs()]
    if missing:
        mapping.abc = f"ABC not run: {'; '.join(missing)}"
        for name in ("abc.ys", "abc.log", "abc.json", "abc.v"):
            (mapping.folder / name).unlink(missing_ok=True)

    # Map by ABC, and by extract where ABC does not
    netlist = (None if missing else _abc(mapping, library)) or _extract(mapping, library)
    if netlist is None:
        return mapping

    # Prove the mapping and time it
    mapping.equivalence = _equivalence(mapping, netlist)
    mapping.timing = _timing(mapping, netlist)
    return mapping


# The list of unmet figures

def item_key(corner, design):
    return f"{KEY}:{corner}/{design}"


def list_problems(mappings, reasons, judged, corners=()):
    """Why the list does not stand for these mappings: a needed row missing or not quoting what happened, or a row that
    names a mapping that now maps cleanly. judged holds every key that this run could judge, and a row under one of the
    corners that names no such key is refused; rows under other corners are left alone."""
    found = []
    for key in reasons:
        corner = key.removeprefix(f"{KEY}:").split("/")[0] if key.startswith(f"{KEY}:") else None
        if corner in corners and key not in judged:
            found.append(f"{key} names no design or cell of the map proof at {corner}; remove the row")
    by_key = {mapping.key: mapping for mapping in mappings}
    for mapping in mappings:
        if not mapping.needs_row():
            continue
        if mapping.key not in reasons:
            found.append(f"{mapping.key} is not mapped as required, and no row of signoff/pending names it; the row could read: "
                         f"{mapping.key}   {mapping.reason()}")
        elif mapping.figure() not in reasons[mapping.key]:
            found.append(f"{mapping.key} must give what happened: {mapping.figure()}")
    for key in reasons:
        if key in by_key and not by_key[key].needs_row() and not by_key[key].error:
            found.append(f"{key} names a mapping that now maps cleanly; remove the row")
        elif key in judged and key not in by_key:
            found.append(f"{key} names a library that is not written at its corner; remove the row")
    return found


# The command

def register(proofs):
    proof = proofs.add_parser("map", help="Yosys mapping of c17, the own design and each cell's function with every written "
                                          "library, proven equal and timed by OpenSTA")
    proof.add_argument("--corners", nargs="+", required=True)
    proof.add_argument("--cells", nargs="+", required=True)
    proof.add_argument("--library", help="merged library of each corner, with {corner} in the path "
                                         "(default: BUILD/lib/ci/{corner}.lib)")
    proof.add_argument("--aged-cells", nargs="*", help="cells built at the aged corners as well (default: every cell)")
    proof.add_argument("--pending", default="signoff/pending")
    proof.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    proof.set_defaults(handler=prove_map)


def prove_map(arguments):
    from ..cli import cell_library_path, record_arcs

    build = Path(arguments.build)
    pattern = getattr(arguments, "library", None) or str(build / "lib" / "ci" / "{corner}.lib")
    path = Path(arguments.pending)
    text = path.read_text() if path.exists() else None
    problems = [] if text is not None else [f"{path} is missing"]
    try:
        reasons = dict(pending.rows(text or ""))
    except ValueError as error:
        reasons, problems = {}, problems + [f"{path}: {error}"]
    print(f"c17 and the own design with each corner's merged library, and each cell's function with its own library; mapped by "
          f"ABC, else by extract, proven equal by sat and timed by OpenSTA with and without its SDF", flush=True)

    # Collect the mappings
    aged_cells = [cell.removeprefix(PREFIX) for cell in (getattr(arguments, "aged_cells", None) or arguments.cells)]
    mappings, judged = [], set()
    for corner in arguments.corners:
        merged = Path(pattern.format(corner=corner))
        for design in MERGED_DESIGNS:
            judged.add(item_key(corner, design))
            mappings.append(Mapping(item_key(corner, design), corner, merged, _label(merged, build), design, design,
                                    build / "map" / corner / design, source=DESIGNS / f"{design}.v"))
        for short in arguments.cells:
            short = short.removeprefix(PREFIX)
            name = PREFIX + short
            judged.add(item_key(corner, short))
            library = cell_library_path(build, corner, name)
            if corner != profiles.FRESH and short not in aged_cells:
                print(f"{corner}/{short}: built at the fresh corner only", flush=True)
                continue
            _, lost = record_arcs(build, corner, name)
            if lost:
                print(f"{corner}/{short}: left out whole for {', '.join(lost)}", flush=True)
                continue
            mappings.append(Mapping(item_key(corner, short), corner, library, _label(library, build), short, f"{short}_function",
                                    build / "map" / corner / "cells" / short, cell=name))

    # Map, prove and time each in a worker of its own
    lines = [HEADING]
    print(HEADING, flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, len(mappings)))) as pool:
        for mapping in pool.map(map_design, mappings):
            found = [mapping.line()] + [f"    {note}" for note in (mapping.abc, mapping.extract if mapping.mapper is None else "",
                                                                  mapping.error) if note]
            for line in found:
                print(line, flush=True)
            lines += found
            problems += mapping.problems()
    problems += list_problems(mappings, reasons, judged, arguments.corners)

    report = build / "report" / "map.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    sys.stdout.flush()
    for problem in problems:
        print(f"prove map: {problem}", file=sys.stderr, flush=True)
    print("prove map: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


def _label(path, build):
    try:
        text = str(Path(path).relative_to(build / "lib"))
    except ValueError:
        text = str(path)
    return text.replace(PREFIX, "")
