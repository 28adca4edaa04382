"""Aged three-stage path in OpenSTA against ngspice"""

import json
import math
import os
import re
import string
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import __version__, bench, kit as kits, liberty, netlists as corner_netlists, shipped

ROOT = Path(__file__).resolve().parents[2]
STA = ROOT / "sta"
PATH_BOUND = 0.10  # share of the ngspice arrival that OpenSTA may miss by, per launch edge
EDGES = ("rise", "fall")
DIGITS = 5
# An SDF value and a report entry each round to DIGITS, and three stages add up.
READBACK_NS = 5e-5
STA_SECONDS = 120


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    ties: tuple  # ((pin, level), ...)
    sense: str


@dataclass(frozen=True)
class Net:
    name: str
    capacitance: float  # fF to ground


@dataclass(frozen=True)
class PathDefinition:
    module: str
    stages: tuple
    nets: tuple  # the input port, one net after each stage, the last being the output port
    load: float  # fF on the output port
    transition: float  # ns, 20-80%, at the input port

    @property
    def input(self):
        return self.nets[0].name

    @property
    def output(self):
        return self.nets[-1].name

    @property
    def cells(self):
        return list(dict.fromkeys(stage.cell for stage in self.stages))

    def total_capacitance(self):
        """Every net capacitance and the load, in pF."""
        return (sum(net.capacitance for net in self.nets) + self.load) * 1e-3

    def output_edges(self, launch):
        """The edge at each stage output for a launch edge at the input port."""
        edges, edge = [], launch
        for stage in self.stages:
            if stage.sense == "negative_unate":
                edge = {"rise": "fall", "fall": "rise"}[edge]
            edges.append(edge)
        return edges


PATH = PathDefinition(
    module="aged_path",
    stages=(
        Stage("u1", "sky130_fd_sc_hd__mux2i_1", "S", "Y", (("A0", 0), ("A1", 1)), "negative_unate"),
        Stage("u2", "sky130_fd_sc_hd__o211ai_2", "A1", "Y", (("A2", 0), ("B1", 1), ("C1", 1)), "negative_unate"),
        Stage("u3", "sky130_fd_sc_hd__xor2_1", "A", "X", (("B", 0),), "positive_unate"),
    ),
    nets=(Net("S", 1.2), Net("n1", 2.6), Net("n2", 3.4), Net("X", 4.1)),
    load=10.0,
    transition=0.15,
)


def describe(path=PATH):
    stages = ", ".join(f"{stage.cell.removeprefix(kits.LIBRARY + '__')} {stage.input}-{stage.output} ("
                       + ", ".join(f"{pin}={level}" for pin, level in stage.ties) + ")" for stage in path.stages)
    nets = ", ".join(f"{net.name} {net.capacitance:g}" for net in path.nets)
    return (f"path {path.input} to {path.output} through {stages}; nets {nets} fF to ground, load {path.load:g} fF, "
            f"input transition {path.transition:g} ns")


# Design files

def verilog_text(path=PATH):
    wires = [net.name for net in path.nets[1:-1]]
    lines = [f"module {path.module} ({path.input}, {path.output});", f"  input {path.input};", f"  output {path.output};"]
    lines += [f"  wire {wire};" for wire in wires]
    lines.append("")
    for stage, before, after in zip(path.stages, path.nets, path.nets[1:]):
        pins = [f".{pin}(1'b{level})" for pin, level in stage.ties]
        pins += [f".{stage.input}({before.name})", f".{stage.output}({after.name})"]
        lines.append(f"  {stage.cell} {stage.instance} ({', '.join(pins)});")
    return "\n".join(lines + ["endmodule", ""])


def _net_pins(path, at):
    """((node, connection line) of the driver, and of the load) of net number at."""
    net = path.nets[at]
    if at == 0:
        driver = (net.name, f"*P {net.name} I")
    else:
        pin = f"{path.stages[at - 1].instance}:{path.stages[at - 1].output}"
        driver = (pin, f"*I {pin} O")
    if at == len(path.stages):
        load = (net.name, f"*P {net.name} O")
    else:
        pin = f"{path.stages[at].instance}:{path.stages[at].input}"
        load = (pin, f"*I {pin} I")
    return driver, load


def spef_text(path=PATH):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{path.module}"', '*DATE ""', '*VENDOR "dodrift"', '*PROGRAM "dodrift"',
             f'*VERSION "{__version__}"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             "*PORTS", f"{path.input} I", f"{path.output} O", ""]
    for at, net in enumerate(path.nets):
        (driver, driver_line), (load, load_line) = _net_pins(path, at)
        # Join the pins with a zero-ohm resistor, so that the net is one lumped capacitance. OpenSTA 3.1 times a net
        # whose pins are not joined without its SPEF capacitance and warns of nothing.
        lines += [f"*D_NET {net.name} {net.capacitance:g}", "*CONN", driver_line, load_line,
                  "*CAP", f"1 {driver} {net.capacitance:g}", "*RES", f"1 {driver} {load} 0", "*END", ""]
    return "\n".join(lines)


# OpenSTA

@dataclass(frozen=True)
class Row:
    pin: str
    cell: str  # cell of an instance pin, "in" or "out" for a port, "" for the external delay
    edge: str
    cap: float | None  # pF
    slew: float | None  # ns
    delay: float
    time: float


@dataclass(frozen=True)
class Timing:
    arrival: float  # ns at the output port
    stages: tuple  # ((instance, delay ns, slew ns), ...)
    rows: tuple

    def row(self, pin):
        found = [row for row in self.rows if row.pin == pin]
        if len(found) != 1:
            raise PathError(f"the path report holds {len(found)} rows of {pin}")
        return found[0]


def _tcl_word(value):
    text = str(value)
    if re.search(r"[{}\\\s]", text):
        raise PathError(f"{text!r} cannot be passed to OpenSTA as one word")
    return "{" + text + "}"


def run_sta(script, folder, variables, label):
    """OpenSTA's output from a driver that sets the variables and sources the script; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, value in variables.items():
        if isinstance(value, (list, tuple)):
            lines.append(f"set {name} [list {' '.join(_tcl_word(item) for item in value)}]")
        else:
            lines.append(f"set {name} {_tcl_word(value)}")
    lines.append(f"source {_tcl_word(script)}")
    driver = folder / f"{label}.tcl"
    driver.write_text("\n".join(lines) + "\n")
    try:
        finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", driver.name], cwd=folder, capture_output=True,
                                  text=True, timeout=STA_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PathError(f"OpenSTA could not run {driver}: {error}") from None
    output = finished.stdout + finished.stderr
    (folder / f"{label}.log").write_text(output)
    check_messages(output, label)
    if finished.returncode:
        raise PathError(f"OpenSTA {label} ended with exit code {finished.returncode}")
    return output


def flagged_lines(text):
    """The lines of an OpenSTA output that name a warning or an error."""
    return [line.strip() for line in text.split("\n") if re.search(r"\b(Warning|Error)\b", line)]


def check_messages(text, label="OpenSTA"):
    """Refuse output that holds any warning or error."""
    flagged = flagged_lines(text)
    if flagged:
        raise PathError(f"OpenSTA {label}: {flagged[0][:200]}")


def check_annotation(text, label="OpenSTA"):
    """Refuse output in which the SPEF leaves a driver unannotated."""
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.\s*$", text, re.M)
        if len(found) != 1:
            raise PathError(f"OpenSTA {label}: no count of {kind} drivers in the parasitic annotation report")
        if int(found[0]):
            raise PathError(f"OpenSTA {label}: the SPEF leaves {found[0]} drivers {kind}")


def sections(text, name):
    """{key: [lines]} of the blocks between '@name key' and '@end key'."""
    found, key = {}, None
    for line in text.split("\n"):
        opened = re.fullmatch(rf"@{name} (\w+)\s*", line)
        closed = re.fullmatch(r"@end (\w+)\s*", line)
        if opened:
            if key is not None or opened[1] in found:
                raise PathError(f"OpenSTA output opens {name} {opened[1]} twice or inside another block")
            key, found[opened[1]] = opened[1], []
        elif closed and closed[1] == key:
            key = None
        elif key is not None:
            found[key].append(line)
    if key is not None:
        raise PathError(f"OpenSTA output ends inside {name} {key}")
    return found


def _columns(header):
    """{column: right edge} of the report's column heading."""
    names = ("Cap", "Slew", "Delay", "Time")
    if not re.fullmatch(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*", header):
        return None
    return {name.lower(): header.index(name) + len(name) for name in names}


def _row(line, columns):
    match = re.fullmatch(r"(?P<numbers>[\s\d.eE+-]*?)\s(?P<edge>[\^v])\s(?P<what>\S.*?)\s*", line)
    if not match:
        return None
    values = {}
    for number in re.finditer(r"\S+", match["numbers"]):
        column = next((name for name, end in columns.items() if end == number.end()), None)
        try:
            value = float(number[0])
        except ValueError:
            return None
        if column is None or column in values or not math.isfinite(value):
            return None
        values[column] = value
    if "delay" not in values or "time" not in values:
        return None
    what = match["what"]
    if what == "input external delay":
        pin, cell = "", ""
    else:
        named = re.fullmatch(r"([\w/\[\]]+) \(([\w]+)\)", what)
        if not named:
            return None
        pin, cell = named[1], named[2]
    return Row(pin, cell, "rise" if match["edge"] == "^" else "fall", values.get("cap"), values.get("slew"), values["delay"],
               values["time"])


def parse_report(lines, launch, path=PATH):
    """The Timing of one launch edge from its report_checks lines; a line that is not understood raises."""
    rows, arrival, columns, seen = [], None, None, set()
    expected = {"start": rf"Startpoint: {re.escape(path.input)} \(input port\)",
                "end": rf"Endpoint: {re.escape(path.output)} \(output port\)",
                "group": r"Path Group: \S+", "type": r"Path Type: max", "unconstrained": r"\(Path is unconstrained\)"}
    for line in lines:
        if not line.strip() or re.fullmatch(r"-+\s*", line):
            continue
        if re.fullmatch(r"\s*No paths found\.\s*", line):
            raise PathError(f"{launch} launch: OpenSTA reports no path from {path.input} to {path.output}")
        known = next((key for key, pattern in expected.items() if re.fullmatch(pattern + r"\s*", line)), None)
        if known:
            if known in seen:
                raise PathError(f"{launch} launch: the report repeats: {line.strip()[:120]}")
            seen.add(known)
            continue
        if columns is None:
            columns = _columns(line)
            if columns is not None:
                continue
            raise PathError(f"{launch} launch: a line of the report is not understood: {line.strip()[:160]}")
        found = re.fullmatch(r"\s*(\S+)\s+data arrival time\s*", line)
        if found and arrival is None:
            try:
                arrival = float(found[1])
            except ValueError:
                raise PathError(f"{launch} launch: garbled arrival: {line.strip()[:160]}") from None
            continue
        row = _row(line, columns) if arrival is None else None
        if row is None:
            raise PathError(f"{launch} launch: a line of the report is not understood: {line.strip()[:160]}")
        rows.append(row)
    missing = [key for key in expected if key not in seen]
    if not rows and arrival is None:
        raise PathError(f"{launch} launch: OpenSTA reports no path from {path.input} to {path.output}")
    if missing or columns is None or arrival is None:
        raise PathError(f"{launch} launch: the report lacks its " + ", ".join(missing + ["columns"] * (columns is None)
                                                                            + ["arrival"] * (arrival is None)))
    return _timing(rows, arrival, launch, path)


def _timing(rows, arrival, launch, path):
    """Check the rows against the path's pins and edges."""
    edges = path.output_edges(launch)
    wanted = [("", "", launch), (path.input, "in", launch)]
    for stage, before, after in zip(path.stages, [launch] + edges, edges):
        wanted += [(f"{stage.instance}/{stage.input}", stage.cell, before),
                   (f"{stage.instance}/{stage.output}", stage.cell, after)]
    wanted.append((path.output, "out", edges[-1]))
    found = [(row.pin, row.cell, row.edge) for row in rows]
    if found != wanted:
        def listed(items):
            return ", ".join(f"{pin or 'launch'} {edge}" for pin, _, edge in items)
        raise PathError(f"{launch} launch: the report runs through {listed(found)}, not {listed(wanted)}")
    stages = []
    for stage in path.stages:
        row = next(row for row in rows if row.pin == f"{stage.instance}/{stage.output}")
        if row.cap is None or row.slew is None:
            raise PathError(f"{launch} launch: {row.pin} has no load or slew in the report")
        stages.append((stage.instance, row.delay, row.slew))
    if abs(rows[-1].time - arrival) > 1e-9:
        raise PathError(f"{launch} launch: the arrival {arrival} is not the time at {path.output}, {rows[-1].time}")
    return Timing(arrival, tuple(stages), tuple(rows))


def holding(libraries, cell):
    """The one library of several that holds a cell."""
    held = [library for library in libraries if f'cell ("{cell}")' in Path(library).read_text()]
    if len(held) != 1:
        raise PathError(f"{len(held)} of the libraries hold {cell}")
    return held[0]


def receiver_capacitances(libraries, path=PATH):
    """{net: the smaller of the rise and fall capacitance of the stage input that the net drives, in pF} from the libraries."""
    found = {}
    for stage, net in zip(path.stages[1:], path.nets[1:]):
        held = holding(libraries, stage.cell)
        pins = liberty.pin_capacitances(held, stage.cell)
        if stage.input not in pins:
            raise PathError(f"{held} gives no capacitance of {stage.cell} {stage.input}")
        found[net.name] = min(pins[stage.input])
    return found


def check_loads(timing, launch, receivers, path=PATH):
    """Refuse a report whose stage loads leave out the SPEF capacitance, on top of the pin or port load that the net drives."""
    for stage, net in zip(path.stages, path.nets[1:]):
        row = timing.row(f"{stage.instance}/{stage.output}")
        driven = path.load if net.name == path.output else receivers[net.name] * 1e3
        least = (net.capacitance + driven) * 1e-3
        if row.cap < least - 10 ** -DIGITS:
            raise PathError(f"{launch} launch: {row.pin} drives {row.cap:g} pF, less than the {least:g} pF of its net and load")


def timing_of(text, receivers, label="OpenSTA", path=PATH):
    """{edge: Timing} from the output of sta/path.tcl; receivers as receiver_capacitances gives them."""
    check_messages(text, label)
    check_annotation(text, label)
    reports = sections(text, "launch")
    timings = {}
    for edge in EDGES:
        if edge not in reports:
            raise PathError(f"OpenSTA {label}: no report of the {edge} launch")
        timings[edge] = parse_report(reports[edge], edge, path)
        check_loads(timings[edge], edge, receivers, path)
    return timings


def annotated_of(text, label="readback"):
    """(annotated, total) delay arcs from report_annotated_delay; an arc left unannotated raises."""
    lines = sections(text, "report").get("annotated")
    totals = [re.fullmatch(r"\s*(\d+)\s+(\d+)\s+(\d+)\s*", line) for line in lines or []]
    totals = [found for found in totals if found]
    if not totals:
        raise PathError(f"OpenSTA {label}: no count of annotated delays")
    total, annotated, left = map(int, totals[-1].groups())
    if left or annotated != total or not total:
        raise PathError(f"OpenSTA {label}: the SDF annotates {annotated} of {total} delay arcs")
    return annotated, total


def _variables(libraries, sdf, path, readback=False):
    return {"libraries": [str(Path(library).resolve()) for library in libraries], "verilog": "path.v", "top": path.module,
            "spef": "path.spef", "sdf": sdf, "readback": int(readback), "transition": f"{path.transition:g}",
            "load": f"{path.load * 1e-3:g}", "input": path.input, "output": path.output, "digits": DIGITS}


def write_design(folder, path=PATH, spef=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog_text(path))
    (folder / "path.spef").write_text(spef_text(path) if spef is None else spef)
    (folder / "path.sdf").unlink(missing_ok=True)


def sta_timing(libraries, folder, path=PATH, spef=None):
    """{edge: Timing} of the path from OpenSTA reading the libraries in order; writes path.sdf into folder."""
    for library in libraries:
        if not Path(library).is_file():
            raise PathError(f"{library} has not been written")
    write_design(folder, path, spef)
    output = run_sta(STA / "path.tcl", folder, _variables(libraries, "path.sdf", path), "path")
    timings = timing_of(output, receiver_capacitances(libraries, path), "path", path)
    if not (Path(folder) / "path.sdf").is_file():
        raise PathError("OpenSTA wrote no SDF")
    return timings


def readback_timing(libraries, folder, path=PATH):
    """({edge: Timing}, (annotated, total)) from OpenSTA reading the SDF that sta_timing wrote into folder."""
    if not (Path(folder) / "path.sdf").is_file():
        raise PathError(f"{folder} holds no path.sdf to read back")
    output = run_sta(STA / "path.tcl", folder, _variables(libraries, "path.sdf", path, readback=True), "readback")
    return timing_of(output, receiver_capacitances(libraries, path), "readback", path), annotated_of(output)


def check_readback(timings, readback):
    """Refuse a readback whose arrival at either launch differs from the first run by more than READBACK_NS."""
    for edge in EDGES:
        if abs(readback[edge].arrival - timings[edge].arrival) > READBACK_NS:
            raise PathError(f"the SDF readback gives {readback[edge].arrival:.5f} ns at the {edge} launch, not "
                            f"{timings[edge].arrival:.5f} ns")


# ngspice

@dataclass(frozen=True)
class SpiceEdge:
    arrival: float  # ns from the input's crossing to the output's
    crossings: tuple  # ns from the input's crossing to each stage output's


def _threshold(conditions, kind, edge):
    return conditions.vdd * conditions.thresholds[f"{kind}_threshold_pct_{edge}"] / 100


def _windows(conditions, path):
    """(start of each launch, stop, window) in ns."""
    window = bench.window(conditions, path.transition, path.total_capacitance())
    starts = {"rise": bench.LEAD, "fall": bench.LEAD + window}
    return starts, bench.LEAD + 2 * window, window


def _ports(netlist, stage, before, after):
    ports = []
    ties = dict(stage.ties)
    for port in bench.ports_of(netlist, stage.cell):
        if port in bench.SUPPLIES:
            ports.append(bench.node(port))
        elif port == stage.input:
            ports.append(bench.node(before.name))
        elif port == stage.output:
            ports.append(bench.node(after.name))
        elif port in ties:
            ports.append("tie_high" if ties[port] else "tie_low")
        else:
            raise PathError(f"{stage.instance}: port {port} of {stage.cell} is neither supply, path pin nor tied")
    return ports


def deck_text(netlists, models, conditions, name, path=PATH):
    """One deck of the whole path: a rising and then a falling launch at the input port in one transient."""
    missing = [cell for cell in path.cells if cell not in netlists]
    if missing:
        raise PathError(f"no netlist of {', '.join(missing)}")
    vdd = conditions.vdd
    ramp = bench.full_ramp(conditions, path.transition)
    starts, stop, window = _windows(conditions, path)
    supplies = [f"v_{bench.node(port)} {bench.node(port)} 0 {vdd if value == 'vdd' else 0:g}"
                for port, value in bench.SUPPLIES.items()]
    supplies += [f"v_tie_high tie_high 0 {vdd:g}", "v_tie_low tie_low 0 0"]
    points = [(0, 0), (starts["rise"], 0), (starts["rise"] + ramp, vdd), (starts["fall"], vdd), (starts["fall"] + ramp, 0)]
    source = (f"v_{bench.node(path.input)} {bench.node(path.input)} 0 pwl("
              + " ".join(f"{time * 1e-9:.9g} {volts:g}" for time, volts in points) + ")")
    capacitors = [f"c_{bench.node(net.name)} {bench.node(net.name)} 0 {net.capacitance:.6g}f" for net in path.nets]
    capacitors.append(f"c_load {bench.node(path.output)} 0 {path.load:.6g}f")
    instances = [f"x{stage.instance} {' '.join(_ports(netlists[stage.cell], stage, before, after))} {stage.cell}"
                 for stage, before, after in zip(path.stages, path.nets, path.nets[1:])]

    # Measure every stage output from the input's crossing, and the output's last crossing and final level
    control = [f"tran {stop / 2000:.4g}n {stop:.6g}n 0 {stop / 100:.4g}n"]
    for edge in EDGES:
        trigger = f"trig v({bench.node(path.input)}) val={_threshold(conditions, 'input', edge):.6g} {edge}=1"
        names = []
        for net, net_edge in zip(path.nets[1:], path.output_edges(edge)):
            target = f"targ v({bench.node(net.name)}) val={_threshold(conditions, 'output', net_edge):.6g}"
            names.append(f"{bench.node(net.name)}_{edge}")
            control.append(f"meas tran {names[-1]} {trigger} {target} {net_edge}=1")
            if net.name == path.output:
                control.append(f"meas tran last_{edge} {trigger} {target} {net_edge}=last")
        settled = starts[edge] + 0.95 * window
        control.append(f"meas tran level_{edge} find v({bench.node(path.output)}) at={settled:.6g}n")
        printed = " ".join(f"$&{item}" for item in names + [f"last_{edge}", f"level_{edge}"])
        control.append(f'echo "@path {edge} {printed}"')
    template = string.Template((bench.DECKS / "path.sp").read_text())
    return template.substitute(
        title=f"path {path.module} {name}", models=models, netlists="\n".join(netlists[cell].strip() for cell in path.cells),
        temp=f"{conditions.temperature:g}", options=bench.OPTIONS, supplies="\n".join(supplies), sources=source,
        capacitors="\n".join(capacitors), instances="\n".join(instances), control="\n".join(control))


def parse_spice(text, conditions, deck="path deck", path=PATH):
    """{edge: SpiceEdge} from the tagged output of deck_text; a missing or failed measure raises."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"@path (\w+)\b(.*)$", line)
        if not match:
            continue
        if match[1] not in EDGES or match[1] in found:
            raise PathError(f"{deck}: unexpected or repeated result line: {line.strip()[:160]}")
        found[match[1]] = match[2].split()
    edges = {}
    count = len(path.stages) + 2
    for edge in EDGES:
        if edge not in found:
            raise PathError(f"{deck}: the {edge} launch gave no result")
        try:
            values = [float(word) for word in found[edge]]
        except ValueError:
            raise PathError(f"{deck}: a measure of the {edge} launch failed: {' '.join(found[edge])[:160]}") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise PathError(f"{deck}: garbled result of the {edge} launch: {' '.join(found[edge])[:160]}")
        crossings, last, level = [value * 1e9 for value in values[:-2]], values[-2] * 1e9, values[-1]
        rail = conditions.vdd if path.output_edges(edge)[-1] == "rise" else 0.0
        if abs(level - rail) > bench.SETTLED * conditions.vdd:
            raise PathError(f"{deck}: {path.output} did not settle after the {edge} launch: {level:.3f} V")
        if abs(last - crossings[-1]) > bench.GLITCH:
            raise PathError(f"{deck}: {path.output} crosses its threshold more than once after the {edge} launch "
                            f"({crossings[-1] * 1e3:.2f} and {last * 1e3:.2f} ps)")
        if crossings[-1] <= 0:
            raise PathError(f"{deck}: the {edge} launch reaches {path.output} before the input crosses")
        edges[edge] = SpiceEdge(crossings[-1], tuple(crossings))
    return edges


def spice_stages(edge, path=PATH):
    """[(instance, ns)] between consecutive crossings of one launch."""
    times = (0.0,) + edge.crossings
    return [(stage.instance, after - before) for stage, before, after in zip(path.stages, times, times[1:])]


def spice_arrivals(netlists, models, conditions, runner, name, path=PATH):
    """{edge: ns} of the path in ngspice; netlists maps each cell to its subcircuit text, models is the include line's path
    as the runner's deck folder sees it."""
    text = deck_text(netlists, models, conditions, name, path)
    output = runner.run([(name, text)], label="path")[name]
    return {edge: result.arrival for edge, result in parse_spice(output, conditions, name, path).items()}


# Judgement

@dataclass(frozen=True)
class Check:
    edge: str
    sta: float  # ns
    spice: float  # ns

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice

    @property
    def passed(self):
        return abs(self.error) <= PATH_BOUND


def judge(sta, spice):
    """([Check per launch edge], the worst Check) of the OpenSTA against the ngspice arrivals."""
    missing = [edge for edge in EDGES if edge not in sta or edge not in spice]
    if missing:
        raise PathError(f"no arrival of the {' and '.join(missing)} launch")
    for edge in EDGES:
        if not (math.isfinite(sta[edge]) and math.isfinite(spice[edge]) and spice[edge] > 0):
            raise PathError(f"the {edge} launch has no usable arrival (OpenSTA {sta[edge]}, ngspice {spice[edge]})")
    checks = [Check(edge, sta[edge], spice[edge]) for edge in EDGES]
    return checks, max(checks, key=lambda check: abs(check.error))


def conditions_of(header):
    """The bench conditions at the library's nominal point, as the characterisation takes them."""
    if not shipped.waveform_matches(header):
        raise PathError("the library's driver waveform is not the linear ramp that the deck applies")
    return bench.Conditions(header.nominal["voltage"], header.nominal["temperature"], header.thresholds, header.slew_derate)


def record_path(build, corner):
    return Path(build) / "path" / f"{corner}.json"


def corner_libraries(build, corner, pattern=None, path=PATH):
    """The libraries that time the path at a corner: each stage cell's proof library, which keeps every arc that passed
    even where the cell is left out of the user's libraries, or the files that a pattern with {build}, {corner} and
    {cell} names."""
    if pattern is None:
        return [liberty.proof_library_path(build, corner, cell) for cell in path.cells]
    return list(dict.fromkeys(Path(pattern.format(build=build, corner=corner, cell=cell)) for cell in path.cells))


def check_stage_arcs(libraries, path=PATH):
    """Refuse libraries that lack an arc the path times, so that a miss on that arc fails the proof by name."""
    for stage in path.stages:
        held = holding(libraries, stage.cell)
        if (stage.input, stage.output, stage.sense) not in liberty.timing_tables(held, stage.cell):
            raise PathError(f"{held} holds no {stage.sense} arc of {stage.cell} from {stage.input} to {stage.output}, which "
                            "the path times")


@dataclass
class CornerTiming:
    """What OpenSTA gave at one corner, and the deck that checks it."""

    libraries: list
    conditions: bench.Conditions
    timings: dict
    readback: dict
    annotated: tuple
    deck: str
    text: str


def time_corner(build, corner, libraries, include):
    """Time the path at one corner in OpenSTA, read its SDF back and write the corner's deck."""
    missing = [str(library) for library in libraries if not Path(library).is_file()]
    if missing:
        raise PathError(f"{', '.join(missing)} not written")
    check_stage_arcs(libraries)

    # Take the bench conditions from every library, which must agree
    found = [conditions_of(shipped.read(holding(libraries, cell), [cell]).header) for cell in PATH.cells]
    if any(conditions != found[0] for conditions in found):
        raise PathError("the libraries disagree in their nominal conditions, thresholds or derate")
    conditions = found[0]

    folder = Path(build) / "path" / corner
    timings = sta_timing(libraries, folder)
    readback, annotated = readback_timing(libraries, folder)
    check_readback(timings, readback)
    cells = {}
    for cell in PATH.cells:
        netlist = corner_netlists.netlist_path(build, corner, cell)
        if not netlist.is_file():
            raise PathError(f"{netlist} has not been written")
        cells[cell] = netlist.read_text()
    return CornerTiming(list(libraries), conditions, timings, readback, annotated, f"path-{corner}",
                        deck_text(cells, include, conditions, corner))


def corner_record(corner, found, spice, checks, worst):
    edges = {}
    for check in checks:
        stages = zip(found.timings[check.edge].stages, spice_stages(spice[check.edge]))
        edges[check.edge] = {
            "opensta": check.sta, "ngspice": check.spice, "error": check.error, "passed": check.passed,
            "readback": found.readback[check.edge].arrival,
            "stages": [{"instance": instance, "opensta_delay": delay, "opensta_slew": slew, "ngspice_delay": measured}
                       for (instance, delay, slew), (_, measured) in stages]}
    return {"corner": corner, "libraries": [str(library) for library in found.libraries], "bound": PATH_BOUND, "path": asdict(PATH),
            "annotated": list(found.annotated), "worst": worst.edge, "passed": all(check.passed for check in checks),
            "edges": edges}


def _stage_text(timing, spice):
    return "  ".join(f"{instance} {delay * 1e3:.2f}/{measured * 1e3:.2f}"
                     for (instance, delay, _), (_, measured) in zip(timing.stages, spice_stages(spice)))


def prove(arguments):
    build = Path(arguments.build)
    kit = kits.open_kit(arguments.kit)
    include = f"../../models/{kits.model_include(kit, build / 'models').name}"
    runner = bench.Runner(build, arguments.jobs, progress=False)
    print(describe())
    print(f"OpenSTA arrival at {PATH.output} against ngspice, per launch edge at {PATH.input}; "
          f"bound {100 * PATH_BOUND:g}%", flush=True)
    problems, ready = [], {}

    # Time the path in OpenSTA and read its SDF back
    for corner in arguments.corners:
        record_path(build, corner).unlink(missing_ok=True)
        try:
            found = time_corner(build, corner, corner_libraries(build, corner, arguments.library), include)
        except (PathError, shipped.ShippedError, bench.BenchError, OSError) as error:
            problems.append(f"{corner}: {error}")
            continue
        timings, readback = found.timings, found.readback
        print(f"{corner}: OpenSTA rise {timings['rise'].arrival:.5f} ns, fall {timings['fall'].arrival:.5f} ns; SDF readback "
              f"rise {readback['rise'].arrival:.5f} ns, fall {readback['fall'].arrival:.5f} ns, "
              f"{found.annotated[0]} of {found.annotated[1]} delay arcs annotated", flush=True)
        ready[corner] = found

    # Run one deck per corner
    outputs = {}
    try:
        if ready:
            outputs = runner.run([(found.deck, found.text) for found in ready.values()], label="path")
    except bench.BenchError as error:
        problems.append(str(error))

    # Judge each corner and edge
    print(f"{'corner':<22}{'edge':<6}{'OpenSTA ns':>11}{'ngspice ns':>12}{'error':>9}   stage delays ps, OpenSTA/ngspice")
    for corner, found in ready.items():
        if found.deck not in outputs:
            continue
        try:
            spice = parse_spice(outputs[found.deck], found.conditions, found.deck)
            checks, worst = judge({edge: found.timings[edge].arrival for edge in EDGES},
                                  {edge: spice[edge].arrival for edge in EDGES})
        except PathError as error:
            problems.append(f"{corner}: {error}")
            continue
        for check in checks:
            print(f"{corner:<22}{check.edge:<6}{check.sta:>11.5f}{check.spice:>12.5f}{100 * check.error:>+8.2f}%   "
                  + _stage_text(found.timings[check.edge], spice[check.edge]) + ("" if check.passed else "  MISS"), flush=True)
            if not check.passed:
                problems.append(f"{corner} {check.edge} launch: OpenSTA {check.sta:.5f} ns against ngspice "
                                f"{check.spice:.5f} ns, {100 * check.error:+.2f}%, past {100 * PATH_BOUND:g}%")
        target = record_path(build, corner)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(corner_record(corner, found, spice, checks, worst), indent=1) + "\n")

    for problem in problems:
        print(f"prove path: {problem}", file=sys.stderr)
    print("prove path: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


def register(proofs):
    proof = proofs.add_parser("path", help="a three-stage path in OpenSTA against one ngspice deck of the corner's netlists")
    proof.add_argument("--corners", nargs="+", required=True)
    proof.add_argument("--library", help="libraries to time the path with instead of the stage cells' proof libraries, as a "
                                         "path with {build}, {corner} and {cell}, such as {build}/lib/ci/{corner}.lib")
    proof.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    proof.set_defaults(handler=prove)
    return proof
