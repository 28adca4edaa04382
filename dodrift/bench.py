"""Transient bench"""

import concurrent.futures
import hashlib
import math
import os
import re
import shutil
import string
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

from . import logic

DECKS = Path(__file__).resolve().parent.parent / "decks"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0, "VNB": 0}
# The same integration settings as the sign-off runs: gear with a charge tolerance fine enough for femtofarads.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
LEAD = 0.05  # ns before the first input edge
SETTLED = 0.02  # share of the swing an output may still lack at the end of its transient
GLITCH = 0.5e-3  # ns between the first and last threshold crossing of one edge
STEP_TOLERANCE = 1e-3  # share of a delvto step that ngspice's six printed digits may lose


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    """One timing group with the side states that sensitise it."""

    pin: str
    related: str
    sense: str
    states: tuple  # ((pin, level), ...) per state

    @property
    def name(self):
        return f"{self.related}->{self.pin}" + ("" if self.sense == "negative_unate" else "+")

    def output_edge(self, input_edge):
        return input_edge if self.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[input_edge]


INPUT_EDGES = ("rise", "fall")  # the order of a run's transients, tagged 1 and 2


@dataclass(frozen=True)
class Run:
    arc: int
    state: int
    slew: float  # ns
    load: float  # pF
    edges: tuple = INPUT_EDGES  # input edges whose transients the run takes, in INPUT_EDGES order

    def __post_init__(self):
        if not self.edges or tuple(edge for edge in INPUT_EDGES if edge in self.edges) != tuple(self.edges):
            raise BenchError(f"a run takes the input edges {self.edges!r}, not one or both of {INPUT_EDGES} in that order")


@dataclass(frozen=True)
class Probe:
    """An input capacitance run: one rise and one fall of the pin at a fixed slew and load."""

    pin: str
    state: tuple
    slew: float
    load: float


@dataclass(frozen=True)
class Step:
    """A change of one transistor's delvto, the parameter that the kit's mismatch moves."""

    device: str  # instance in the cell, such as X2
    model: str
    volts: float  # added to delvto; a negative step weakens a PMOS


@dataclass(frozen=True)
class Window:
    """Transient of one input edge: stop time, print step and largest time step, in ns."""

    stop: float
    step: float
    largest: float


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temperature: float
    thresholds: dict
    slew_derate: float


def arcs_of(cell):
    """Timing groups of the shipped cell with their side states, in file order."""
    arcs = []
    for timing in cell.timings:
        function = logic.parse(cell.pins[timing.pin].function)
        states = logic.side_states(function, cell.inputs, timing.related_pin, timing.timing_sense)
        if not states:
            raise BenchError(f"{cell.name}: no side state makes {timing.pin} {timing.timing_sense} in {timing.related_pin}")
        arcs.append(Arc(timing.pin, timing.related_pin, timing.timing_sense,
                        tuple(tuple(sorted(state.items())) for state in states)))
    return arcs


def ports_of(netlist, cell):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist, re.M | re.I)
    if not found:
        raise BenchError(f"the netlist has no .subckt {cell}")
    return found[1].split()


def full_ramp(conditions, slew):
    """Time for a whole input swing, from the 20-80% slew."""
    lower = conditions.thresholds["slew_lower_threshold_pct_rise"] / 100
    upper = conditions.thresholds["slew_upper_threshold_pct_rise"] / 100
    return slew * conditions.slew_derate / (upper - lower)


def window(conditions, slew, load):
    """Time allowed after each input edge; generous, since a quiet tail costs few time steps."""
    return 0.3 + 2.5 * full_ramp(conditions, slew) + 100.0 * load


def _level(conditions, level):
    return f"{conditions.vdd if level else 0:g}"


def _pwl(points):
    return " ".join(f"{time * 1e-9:.9g} {volts}" for time, volts in points)


def _crossings(conditions, edge):
    thresholds = conditions.thresholds
    vdd = conditions.vdd
    middle = vdd * thresholds[f"output_threshold_pct_{edge}"] / 100
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    return middle, (lower, upper) if edge == "rise" else (upper, lower)


def _input_threshold(conditions, edge):
    return conditions.vdd * conditions.thresholds[f"input_threshold_pct_{edge}"] / 100


def _edges(conditions, slew, load):
    ramp = full_ramp(conditions, slew)
    return ramp, LEAD, LEAD + ramp + window(conditions, slew, load)


def fresh_window(conditions, slew, load):
    """The transient of a fresh run."""
    stop = _edges(conditions, slew, load)[2]
    return Window(stop, stop / 1000, stop / 50)


def fresh_windows(conditions, run):
    window = fresh_window(conditions, run.slew, run.load)
    return window, window


def settle_level(conditions, edge):
    """The output level past which an edge counts as settled, SETTLED short of its rail."""
    return conditions.vdd * (1 - SETTLED) if edge == "rise" else conditions.vdd * SETTLED


def _sources(conditions, inputs, levels, moving, input_edge, start, ramp):
    vdd = conditions.vdd
    lines = []
    for pin in inputs:
        if pin == moving:
            low, high = (0, vdd) if input_edge == "rise" else (vdd, 0)
            points = [(0, low), (start, low), (start + ramp, high)]
        else:
            points = [(0, _level(conditions, levels[pin])), (1, _level(conditions, levels[pin]))]
        lines.append(f"alter @v_{node(pin)}[pwl] = [ {_pwl(points)} ]")
    return lines


def _run_lines(tag, conditions, inputs, levels, related, output, slew, load, arc_edges, windows):
    """Control lines of one run: a transient from the DC state for each input edge, the related pin rising (tag 1) and
    then falling (tag 2)."""
    ramp = full_ramp(conditions, slew)
    lines = [f"alter c_{node(output)} = {load:.6g}p"]
    for (input_edge, output_edge), window in zip(arc_edges, windows):
        at = INPUT_EDGES.index(input_edge) + 1
        stop = window.stop
        lines += _sources(conditions, inputs, levels, related, input_edge, LEAD, ramp)
        lines.append(f"tran {window.step:.4g}n {stop:.6g}n 0 {window.largest:.4g}n")
        middle, (early, late) = _crossings(conditions, output_edge)
        trigger = f"trig v({node(related)}) val={_input_threshold(conditions, input_edge):.6g} {input_edge}=1"
        target = f"v({node(output)}) val={middle:.6g}"
        lines += [
            f"meas tran d{at} {trigger} targ {target} {output_edge}=1",
            f"meas tran l{at} {trigger} targ {target} {output_edge}=last",
            f"meas tran s{at} trig v({node(output)}) val={early:.6g} {output_edge}=1 targ v({node(output)}) val={late:.6g} {output_edge}=1",
            f"meas tran v{at} find v({node(output)}) at={stop - 0.05 * (stop - LEAD):.6g}n",
            f"meas tran t{at} when v({node(output)})={settle_level(conditions, output_edge):.6g} cross=last",
            f'echo "@{tag} {at} $&d{at} $&l{at} $&s{at} $&v{at} $&t{at}"',
            "destroy all",
        ]
    return lines


def _probe_lines(tag, conditions, inputs, levels, pin, slew, output, load):
    ramp, start, stop = _edges(conditions, slew, load)
    lines = [f"alter c_{node(output)} = {load:.6g}p"]
    for at, edge in enumerate(("rise", "fall"), 1):
        lines += _sources(conditions, inputs, levels, pin, edge, start, ramp)
        lines.append(f"tran {stop / 1000:.4g}n {stop:.6g}n 0 {stop / 50:.4g}n")
        lines += [f"meas tran q{at} integ i(v_{node(pin)}) from={start:.6g}n to={stop * 0.999:.6g}n",
                  f'echo "@{tag} {at} $&q{at}"', "destroy all"]
    return lines


def device_path(device, model):
    """The BSIM4 instance inside the kit's device subcircuit, as ngspice names it under the cell instance."""
    return f"m.xdut.{device.lower()}.m{model.lower()}"


def _draw_lines(drawn):
    lines = []
    for at, (device, model) in enumerate(drawn):
        lines += [f"let draw{at} = @{device_path(device, model)}[delvto]", f'echo "@draw {at} $&draw{at}"']
    return lines


def _step_lines(steps):
    lines = []
    for at, step in enumerate(steps):
        parameter = f"@{device_path(step.device, step.model)}[delvto]"
        sign = "+" if step.volts >= 0 else "-"
        lines += [f"let before{at} = {parameter}", f"let stepped{at} = before{at} {sign} {abs(step.volts):.9g}",
                  f"alter {parameter} = stepped{at}", f"let after{at} = {parameter}",
                  f'echo "@step {at} $&before{at} $&after{at}"']
    return lines


def node(pin):
    return re.sub(r"\W", "_", pin.lower())


def deck_text(title, cell, netlist, models, conditions, inputs, outputs, arcs, runs, probes=(), smallest_load=0.0005, windows=None,
              steps=(), seed=None, drawn=()):
    """One deck: the cell, a source on every input and a load on every output, and one transient per run.

    windows(run) gives the Window of the related pin's rise and of its fall (default: the fresh ones). steps change the
    delvto of single transistors before the first run. seed fixes the draws of a mismatch section, and the delvto of every
    (device, model) in drawn is printed.
    """
    ports = ports_of(netlist, cell)
    unknown = [port for port in ports if port not in SUPPLIES and port not in inputs and port not in outputs]
    if unknown:
        raise BenchError(f"{cell}: ports {unknown} are neither supply nor Liberty pin")
    supplies = [f"v_{node(port)} {node(port)} 0 {conditions.vdd if value == 'vdd' else 0:g}" for port, value in SUPPLIES.items()]
    sources = [f"v_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
    loads = [f"c_{node(pin)} {node(pin)} 0 {smallest_load:.6g}p" for pin in outputs]
    lines = _draw_lines(drawn) + _step_lines(steps)
    for at, run in enumerate(runs):
        arc = arcs[run.arc]
        levels = dict(arc.states[run.state])
        edges = [(edge, arc.output_edge(edge)) for edge in run.edges]
        edge_windows = windows(run) if windows else fresh_windows(conditions, run)
        edge_windows = [edge_windows[INPUT_EDGES.index(edge)] for edge in run.edges]
        lines += _run_lines(f"run {at}", conditions, inputs, levels, arc.related, arc.pin, run.slew, run.load, edges, edge_windows)
        lines.append(f"alter c_{node(arc.pin)} = {smallest_load:.6g}p")
    for at, probe in enumerate(probes):
        output = outputs[0]
        lines += _probe_lines(f"probe {at}", conditions, inputs, dict(probe.state), probe.pin, probe.slew, output, probe.load)
        lines.append(f"alter c_{node(output)} = {smallest_load:.6g}p")
    template = string.Template((DECKS / "sample.sp").read_text())
    return template.substitute(
        title=title, models=models, netlist=netlist.strip(), temp=f"{conditions.temperature:g}",
        options=OPTIONS if seed is None else f"{OPTIONS} seed={int(seed)}",
        supplies="\n".join(supplies), inputs="\n".join(sources), loads="\n".join(loads),
        instance=f"xdut {' '.join(node(port) for port in ports)} {cell}", runs="\n".join(lines))


# Results

@dataclass(frozen=True)
class Edge:
    delay: float  # ns
    transition: float  # ns
    settled: float = 0.0  # ns from the start of the input edge to the output's last crossing of its settle level


def _numbers(line, count, deck):
    words = line.split()[3:]
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{deck}: a measure failed: {line.strip()[:160]}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{deck}: garbled result line: {line.strip()[:160]}")
    return values


def _tagged(text, deck):
    found = {}
    for line in text.split("\n"):
        match = re.match(r"@(run|probe) (\d+) ([12])\b", line)
        if match:
            key = (match[1], int(match[2]), int(match[3]))
            if key in found:
                raise BenchError(f"{deck}: {match[1]} {match[2]} edge {match[3]} reported twice")
            found[key] = line
    return found


def _line(tagged, key, deck):
    if key not in tagged:
        raise BenchError(f"{deck}: {key[0]} {key[1]} edge {key[2]} gave no result")
    return tagged[key]


def check_steps(text, steps, deck="deck"):
    """Refuse a deck whose transistors did not take their delvto steps."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("@step"):
            continue
        match = re.fullmatch(r"@step (\d+) (\S+) (\S+)\s*", line)
        if not match or int(match[1]) >= len(steps) or int(match[1]) in found:
            raise BenchError(f"{deck}: garbled step line: {line.strip()[:160]}")
        try:
            before, after = float(match[2]), float(match[3])
        except ValueError:
            raise BenchError(f"{deck}: garbled step line: {line.strip()[:160]}") from None
        found[int(match[1])] = after - before
    for at, step in enumerate(steps):
        if at not in found:
            raise BenchError(f"{deck}: the step of {step.device} gave no result")
        if not math.isfinite(found[at]) or abs(found[at] - step.volts) > STEP_TOLERANCE * abs(step.volts) + 1e-9:
            raise BenchError(f"{deck}: {step.device} took a delvto step of {found[at]:.6g} V, not {step.volts:.6g} V")


def parse_results(text, conditions, arcs, runs, probes=(), deck="deck"):
    """Per run {output edge: Edge} of the edges it took; per probe (rise, fall) capacitance in pF."""
    tagged = _tagged(text, deck)
    results = []
    rails = {"rise": conditions.vdd, "fall": 0.0}
    for at, run in enumerate(runs):
        arc = arcs[run.arc]
        result = {}
        extra = [edge for edge in INPUT_EDGES if edge not in run.edges and ("run", at, INPUT_EDGES.index(edge) + 1) in tagged]
        if extra:
            raise BenchError(f"{deck}: run {at} reports an input edge ({extra[0]}) that it does not take")
        for input_edge in run.edges:
            edge_at = INPUT_EDGES.index(input_edge) + 1
            delay, last, transition, volts, settled = _numbers(_line(tagged, ("run", at, edge_at), deck), 5, deck)
            edge = arc.output_edge(input_edge)
            if abs(volts - rails[edge]) > SETTLED * conditions.vdd:
                raise BenchError(f"{deck}: run {at} ({arc.name}) did not settle: {volts:.3f} V after the {edge} edge")
            if abs(last - delay) * 1e9 > GLITCH:
                raise BenchError(f"{deck}: run {at} ({arc.name}) crosses the output threshold more than once "
                                 f"({delay * 1e12:.2f} and {last * 1e12:.2f} ps)")
            if transition <= 0:
                raise BenchError(f"{deck}: run {at} ({arc.name}) has a transition of zero or less")
            if not 0 < settled * 1e9 - LEAD:
                raise BenchError(f"{deck}: run {at} ({arc.name}) settles before its input edge starts")
            result[edge] = Edge(delay * 1e9, transition * 1e9 / conditions.slew_derate, settled * 1e9 - LEAD)
        results.append(result)
    capacitances = []
    for at, probe in enumerate(probes):
        rising, = _numbers(_line(tagged, ("probe", at, 1), deck), 1, deck)
        falling, = _numbers(_line(tagged, ("probe", at, 2), deck), 1, deck)
        # The source delivers a rising pin's charge, so its branch current is negative then.
        capacitances.append((-rising / conditions.vdd * 1e12, falling / conditions.vdd * 1e12))
        if min(capacitances[-1]) <= 0:
            raise BenchError(f"{deck}: probe {at} on {probe.pin} gives a capacitance of zero or less")
    return results, capacitances


# Running

def spice_init(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset noaskquit\n")


class Runner:
    """Runs decks in their own folders, one ngspice thread each, and keeps finished output by the hash of the deck text."""

    def __init__(self, build, jobs=None, executor=None, progress=True):
        self.build = Path(build)
        self.jobs = jobs or os.cpu_count() or 1
        self.executor = executor
        self.progress = progress
        self.runs = self.build / "runs"
        self.cache = self.build / "cache"
        self.seconds = {}

    def key(self, text):
        return hashlib.sha256(text.encode()).hexdigest()

    def cached(self, text):
        path = self.cache / f"{self.key(text)}.out"
        return path.read_text() if path.exists() else None

    def _one(self, name, text):
        key = self.key(text)
        done = self.cached(text)
        if done is not None:
            self.seconds[name] = 0.0
            return done
        started = time.monotonic()
        folder = self.runs / f"{name}-{key[:12]}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(text)
        spice_init(folder)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
        with open(folder / "ngspice.log", "w") as log:
            finished = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=log,
                                      stderr=subprocess.STDOUT, text=True)
        output = (folder / "ngspice.log").read_text(errors="replace")
        problems = [line for line in output.split("\n") if re.search(
            r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|singular matrix|"
            r"is not a valid .* line|Unable to open|^Undefined", line)]
        if finished.returncode or problems:
            shown = "; ".join(problems[:3]) or f"exit code {finished.returncode}"
            raise BenchError(f"ngspice failed on {folder / 'deck.sp'}: {shown}")
        results = "\n".join(line for line in output.split("\n") if line.startswith("@"))
        self.cache.mkdir(parents=True, exist_ok=True)
        staging = self.cache / f"{key}.{os.getpid()}.tmp"
        staging.write_text(results + "\n")
        staging.replace(self.cache / f"{key}.out")
        shutil.rmtree(folder, ignore_errors=True)
        self.seconds[name] = time.monotonic() - started
        return results

    def run(self, decks, label="decks"):
        """{name: tagged output} for [(name, text)]; the first failure stops the batch."""
        decks = list(decks)
        found = {}
        executor = self.executor or concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futures = {executor.submit(self._one, name, text): name for name, text in decks}
            bar = tqdm(total=len(decks), desc=label, unit="deck", disable=not self.progress, file=sys.stderr, leave=False)
            for future in concurrent.futures.as_completed(futures):
                found[futures[future]] = future.result()
                bar.update()
            bar.close()
        finally:
            if self.executor is None:
                executor.shutdown(cancel_futures=True)
        return found
