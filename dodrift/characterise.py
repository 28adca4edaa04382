"""Fresh characterisation of one cell"""

import json
import sys
import threading
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import bench, grid

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Output edge and measure of each table
MEASURES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
            "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}
CAPACITANCE_SLEW = 0.05  # ns; the grid slew nearest this drives the capacitance probes
# Each split adds a point to an axis and takes at most two rounds of decks, so no table can need more rounds.
ROUNDS = 4 * grid.MOST_POINTS + 2
_PRINTING = threading.Lock()


def say(text):
    """Print one whole line, so that cells characterised side by side do not mix their lines."""
    with _PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


@dataclass
class Table:
    slews: list
    loads: list
    values: list  # [[ns per load] per slew]
    added_slews: list
    added_loads: list
    converged: bool
    failed: str = ""
    worst_centre: float = 0.0
    slowest: list = field(default_factory=list)  # [[side state index per load] per slew], delays only
    states: list = field(default_factory=list)  # [[[ns per load] per slew] per side state]
    worst_heldout: float = 0.0  # worst error at unseen points over its bound, aged corners only
    below_fresh: float = 0.0  # ns the model puts an entry below fresh where the direct run is not, aged corners only
    sigma: list = field(default_factory=list)  # [[ns per load] per slew], local-mismatch sigma, written as LVF


@dataclass
class ArcTables:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    states: list
    tables: dict  # quantity: Table

    @property
    def converged(self):
        return all(table.converged for table in self.tables.values())

    @property
    def label(self):
        return arc_label(self.related_pin, self.pin, self.timing_sense)

    @property
    def failed(self):
        return "; ".join(f"{quantity} {table.failed}" for quantity, table in self.tables.items() if table.failed)


@dataclass
class CellTables:
    cell: str
    corner: str
    arcs: list
    capacitance: dict  # pin: [rise, fall], pF
    decks: list = field(default_factory=list)  # [name, runs, seconds]
    max_capacitance: dict = field(default_factory=dict)  # output pin: pF
    proof: dict = field(default_factory=dict)  # held-out figures of an aged corner, for the report
    settled: list = field(default_factory=list)  # per arc [[slew, load, state, ns to settle of the rising, of the falling output]]

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            data["arcs"] = [ArcTables(**(arc | {"tables": {quantity: Table(**table) for quantity, table in arc["tables"].items()}}))
                            for arc in data["arcs"]]
            return cls(**data)
        except (TypeError, KeyError, AttributeError) as error:
            raise ValueError(f"{path} is not a table record: {error}") from None


def record_path(build, corner, cell):
    """A cell's table record at a corner."""
    return Path(build) / "tables" / corner / f"{cell}.json"


def arc_label(related_pin, pin, timing_sense):
    """Short name of a timing group, such as A-Y, with a + on a positive-unate group of a pin that has both."""
    return f"{related_pin}-{pin}" + ("+" if timing_sense == "positive_unate" else "")


def state_value(result, quantity):
    edge, measure = MEASURES[quantity]
    return getattr(result[edge], measure)


def combine(arc, results):
    """Table quantities at one point: the slowest side state's delay, the largest transition over side states."""
    rise = [results[state]["rise"] for state in range(len(arc.states))]
    fall = [results[state]["fall"] for state in range(len(arc.states))]
    slowest_rise = max(range(len(rise)), key=lambda state: (rise[state].delay, -state))
    slowest_fall = max(range(len(fall)), key=lambda state: (fall[state].delay, -state))
    values = (rise[slowest_rise].delay, fall[slowest_fall].delay,
              max(edge.transition for edge in rise), max(edge.transition for edge in fall))
    return values, (slowest_rise, slowest_fall)


def capacitance_probes(cell, arcs):
    probes = []
    for pin in cell.inputs:
        arc_at = next((at for at, arc in enumerate(arcs) if arc.related == pin), None)
        if arc_at is None:
            raise bench.BenchError(f"{cell.name}: input {pin} has no timing arc to set its side state")
        timing = cell.timings[arc_at]
        slew = min(timing.slews, key=lambda value: abs(value - CAPACITANCE_SLEW))
        probes.append(bench.Probe(pin, arcs[arc_at].states[0], slew, timing.loads[0]))
    return probes


class Characteriser:
    def __init__(self, cell, header, netlist, models, runner, corner="fresh", vdd=None, temperature=None):
        self.cell, self.header, self.netlist, self.models, self.runner, self.corner = cell, header, netlist, models, runner, corner
        self.conditions = bench.Conditions(vdd if vdd is not None else header.nominal["voltage"],
                                           temperature if temperature is not None else header.nominal["temperature"],
                                           header.thresholds, header.slew_derate)
        self.arcs = bench.arcs_of(cell)
        self.decks = []
        self.windows = None  # run -> Window per input edge; None gives the fresh windows
        self.seed = None

    def _deck(self, name, runs, probes=(), netlist=None, steps=(), drawn=()):
        return bench.deck_text(f"{self.cell.name} {self.corner} {name}", self.cell.name, netlist or self.netlist, self.models,
                               self.conditions, self.cell.inputs, self.cell.outputs, self.arcs, runs, probes,
                               smallest_load=min(timing.loads[0] for timing in self.cell.timings), windows=self.windows,
                               steps=steps, seed=self.seed, drawn=drawn)

    def _simulate(self, batches):
        """{name: (runs, probes, results, capacitances)} for {name: (runs, probes[, netlist[, delvto steps]])}."""
        texts = {name: self._deck(name, *batch) for name, batch in batches.items()}
        outputs = self.runner.run(list(texts.items()), label=f"{self.cell.name} {self.corner}")
        found = {}
        for name, (runs, probes, *rest) in batches.items():
            if len(rest) > 1:
                bench.check_steps(outputs[name], rest[1], deck=name)
            results, capacitances = bench.parse_results(outputs[name], self.conditions, self.arcs, runs, probes, deck=name)
            found[name] = (runs, probes, results, capacitances)
            self.decks.append([name, len(runs) + len(probes), self.runner.seconds.get(name, 0.0)])
        return found

    def run(self):
        cell = self.cell
        refinements = [[grid.Refinement(list(timing.slews), list(timing.loads), (at,)) for at in range(len(QUANTITIES))]
                                          for timing in cell.timings]
        values = [dict() for _ in self.arcs]
        raw = [dict() for _ in self.arcs]
        probes = capacitance_probes(cell, self.arcs)
        capacitance = None
        for round_number in range(1, ROUNDS + 1):
            batches = {}
            for at, (arc, tables) in enumerate(zip(self.arcs, refinements)):
                points = []
                for refinement in tables:
                    while not refinement.failed and not refinement.converged and not grid.needed(refinement, values[at]):
                        grid.step(refinement, values[at])
                    if not refinement.failed and not refinement.converged:
                        points += grid.needed(refinement, values[at])
                if points:
                    runs = [bench.Run(at, state, slew, load) for slew, load in dict.fromkeys(points) for state in range(len(arc.states))]
                    batches[f"{cell.name}-{self.corner}-arc{at}-round{round_number}"] = (runs, ())
            if capacitance is None:
                batches[f"{cell.name}-{self.corner}-capacitance"] = ([], probes)
            if not batches:
                break
            say(f"  {cell.name} {self.corner} round {round_number}: {len(batches)} decks, "
                f"{sum(len(runs) + len(probes) for runs, probes in batches.values())} runs")
            for name, (runs, batch_probes, results, capacitances) in self._simulate(batches).items():
                if batch_probes:
                    capacitance = {probe.pin: list(pair) for probe, pair in zip(batch_probes, capacitances)}
                for run, result in zip(runs, results):
                    raw[run.arc].setdefault((run.slew, run.load), {})[run.state] = result
            for at, arc in enumerate(self.arcs):
                for point, states in raw[at].items():
                    if point not in values[at] and len(states) == len(arc.states):
                        values[at][point] = combine(arc, states)[0]
        else:
            raise bench.BenchError(f"{cell.name}: grid refinement did not settle in {ROUNDS} rounds")
        settled = [[[slew, load, state, result["rise"].settled, result["fall"].settled]
                    for (slew, load), states in sorted(raw[at].items()) for state, result in sorted(states.items())]
                   for at in range(len(self.arcs))]
        return CellTables(cell.name, self.corner, [self._tables(at, refinement, raw[at]) for at, refinement in enumerate(refinements)],
                          capacitance, self.decks, settled=settled)

    def _tables(self, at, refinements, raw):
        arc, timing = self.arcs[at], self.cell.timings[at]
        tables = {}
        for index, (quantity, refinement) in enumerate(zip(QUANTITIES, refinements)):
            values, slowest, states = [], [], []
            if not refinement.failed:
                for slew in refinement.slews:
                    rows = [combine(arc, raw[slew, load]) for load in refinement.loads]
                    values.append([row[0][index] for row in rows])
                    if index < 2:
                        slowest.append([row[1][index] for row in rows])
                states = [[[state_value(raw[slew, load][state], quantity) for load in refinement.loads] for slew in refinement.slews]
                          for state in range(len(arc.states))]
            tables[quantity] = Table(refinement.slews, refinement.loads, values, refinement.added_slews, refinement.added_loads,
                                     refinement.converged and not refinement.failed, refinement.failed, refinement.worst, slowest,
                                     states)
        return ArcTables(arc.pin, arc.related, arc.sense, timing.timing_type, [dict(state) for state in arc.states], tables)
