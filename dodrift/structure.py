"""Pull-up structure and NBTI stress"""

import itertools
import math
import numbers
import re
from dataclasses import dataclass
from typing import NamedTuple

import networkx as nx

POWER = "VPWR"
GROUND = "VGND"
SUPPLIES = (POWER, GROUND, "VPB", "VNB")
NBTI_TYPE = "pmos"

# The kit sets scale=1u, so the SI value of a size (0.65 for w=650000u) is
# already in micrometres.
SCALE_DIVISORS = {"": 1.0, "m": 1e3, "u": 1e6, "n": 1e9, "p": 1e12}


class StructureError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    type: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float


@dataclass(frozen=True, eq=False)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    internal_gate_nets: tuple
    transistors: tuple
    graph: nx.MultiGraph

    def transistor(self, name):
        for device in self.transistors:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no transistor {name}")


class Stress(NamedTuple):
    talk: float
    exact: float


def _size(text, device):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)", text)
    if not found or found[2].lower() not in SCALE_DIVISORS or float(found[1]) <= 0:
        raise StructureError(f"{device}: cannot read size {text}")
    return float(found[1]) / SCALE_DIVISORS[found[2].lower()]


def _cards(text):
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise StructureError(f"continuation line with nothing to continue: {line}")
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def _transistor(card):
    tokens = card.split()
    if len(tokens) < 6:
        raise StructureError(f"transistor card too short: {card}")
    name, drain, gate, source, bulk, model = tokens[:6]
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise StructureError(f"{name}: unexpected token {token}")
        parameters[key.lower()] = value
    if set(parameters) != {"w", "l"}:
        raise StructureError(f"{name}: expected exactly the parameters w and l, found {', '.join(sorted(parameters))}")
    lowered = model.lower()
    if "pfet" in lowered and "nfet" not in lowered:
        kind = "pmos"
    elif "nfet" in lowered and "pfet" not in lowered:
        kind = "nmos"
    else:
        raise StructureError(f"{name}: model {model} is neither a pfet nor an nfet")
    return Transistor(name, kind, drain, gate, source, bulk, model,
                      _size(parameters["w"], name), _size(parameters["l"], name))


def read_cell(text, outputs=None):
    """Read one .subckt block into a Cell whose graph joins source and drain of every transistor."""
    cards = _cards(text)

    # Read header and devices
    if not cards or not re.match(r"\.subckt\s", cards[0], re.I):
        raise StructureError("text does not begin with a .subckt card")
    header = cards[0].split()
    if len(header) < 2:
        raise StructureError(f"subcircuit card without a name: {cards[0]}")
    name = header[1]
    ports = tuple(token for token in header[2:] if "=" not in token)
    transistors = []
    ended = False
    for card in cards[1:]:
        if re.match(r"\.ends\b", card, re.I):
            ended = True
            break
        if card[0] in "XxMm":
            transistors.append(_transistor(card))
        else:
            raise StructureError(f"{name}: unsupported card {card}")
    if not ended:
        raise StructureError(f"{name}: no .ends card")
    if not transistors:
        raise StructureError(f"{name}: no transistors")
    names = [device.name for device in transistors]
    if len(set(names)) != len(names):
        raise StructureError(f"{name}: repeated transistor names")

    # Classify ports
    channel_nets = {net for device in transistors for net in (device.drain, device.source)}
    if outputs is None:
        outputs = tuple(port for port in ports if port not in SUPPLIES and port in channel_nets)
    else:
        outputs = tuple(outputs)
        for pin in outputs:
            if pin not in ports or pin in SUPPLIES:
                raise StructureError(f"{name}: {pin} is not a signal port")
    inputs = tuple(port for port in ports if port not in SUPPLIES and port not in outputs)
    if not outputs:
        raise StructureError(f"{name}: no output port")

    # Pass-gate inputs would need their own drive rule in the switch model, so
    # such cells are refused instead of being given a wrong stress figure.
    for pin in inputs:
        if pin in channel_nets:
            raise StructureError(f"{name}: input {pin} is on a transistor channel, which is not supported")

    gate_nets = {device.gate for device in transistors}
    internal_gate_nets = tuple(sorted(gate_nets - set(ports)))

    # Build multigraph
    graph = nx.MultiGraph(name=name)
    graph.add_nodes_from(ports)
    for device in transistors:
        graph.add_nodes_from((device.gate, device.bulk))
        graph.add_edge(device.source, device.drain, key=device.name, type=device.type,
                       gate=device.gate, width=device.width, length=device.length,
                       model=device.model, bulk=device.bulk, drain=device.drain,
                       source=device.source)
    return Cell(name, ports, inputs, outputs, internal_gate_nets, tuple(transistors), graph)


def input_vectors(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def _vector_text(vector):
    return " ".join(f"{pin}={level}" for pin, level in vector.items())


def _reached(cell, kind, levels, on_level, supply):
    conducting = nx.Graph()
    conducting.add_node(supply)
    for device in cell.transistors:
        if device.type == kind and levels.get(device.gate) == on_level:
            conducting.add_edge(device.drain, device.source)
    return nx.node_connected_component(conducting, supply)


def switch_levels(cell, vector):
    """Logic level of every driven net for one input vector, floating nets left out."""
    if set(vector) != set(cell.inputs) or any(level not in (0, 1) for level in vector.values()):
        raise ValueError(f"{cell.name}: a vector gives 0 or 1 for exactly the inputs {', '.join(cell.inputs)}")
    fixed = {POWER: 1, GROUND: 0, **vector}
    levels = dict(fixed)

    # Settle stages in turn
    while True:
        high = _reached(cell, "pmos", levels, 0, POWER)
        low = _reached(cell, "nmos", levels, 1, GROUND)
        fought = high & low
        if fought:
            raise StructureError(f"{cell.name}: {', '.join(sorted(fought))} driven both ways at {_vector_text(vector)}")
        settled = dict(fixed)
        settled.update({net: 1 for net in high})
        settled.update({net: 0 for net in low})
        if settled == levels:
            break
        levels = settled

    # Require every stage net
    undetermined = [net for net in cell.internal_gate_nets + cell.outputs if net not in levels]
    if undetermined:
        raise StructureError(f"{cell.name}: {', '.join(undetermined)} undetermined at {_vector_text(vector)}")
    return levels


def check_probabilities(cell, sp):
    """Return the SP of every input pin as a float, refusing anything out of range, unknown or missing."""
    for pin in sp:
        if pin not in cell.inputs:
            raise ValueError(f"{cell.name}: {pin} is not an input pin (inputs {', '.join(cell.inputs)})")
    checked = {}
    for pin in cell.inputs:
        if pin not in sp:
            raise ValueError(f"{cell.name}: no SP given for input pin {pin}")
        value = sp[pin]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
            raise ValueError(f"{cell.name}: SP of pin {pin} is {value!r}, not a number")
        if not 0.0 <= value <= 1.0:
            raise ValueError(f"{cell.name}: SP of pin {pin} is {value}, outside 0 to 1")
        checked[pin] = float(value)
    return checked


def _weighted_table(cell, sp):
    checked = check_probabilities(cell, sp)
    table = []
    for vector in input_vectors(cell):
        weight = math.prod(checked[pin] if level else 1.0 - checked[pin] for pin, level in vector.items())
        table.append((weight, switch_levels(cell, vector)))
    return table


def signal_probabilities(cell, sp):
    """SP of every input, internal gate net and output."""
    table = _weighted_table(cell, sp)
    nets = cell.inputs + cell.internal_gate_nets + cell.outputs
    return {net: sum(weight * levels[net] for weight, levels in table) for net in nets}


def _typed_graph(cell, kind):
    graph = nx.MultiGraph()
    graph.add_edges_from((source, drain, key, data) for source, drain, key, data
                         in cell.graph.edges(keys=True, data=True) if data["type"] == kind)
    return graph


def supply_paths(cell, device, kind=NBTI_TYPE):
    """Device sets of the paths that join either terminal of device to VPWR without it."""
    transistor = cell.transistor(device)
    graph = _typed_graph(cell, kind)
    if graph.has_edge(transistor.source, transistor.drain, key=device):
        graph.remove_edge(transistor.source, transistor.drain, key=device)
    paths = set()
    for terminal in (transistor.drain, transistor.source):
        if terminal == POWER:
            paths.add(frozenset())
        elif terminal in graph and POWER in graph:
            for path in nx.all_simple_edge_paths(graph, terminal, POWER):
                paths.add(frozenset(key for _, _, key in path))
    return sorted(paths, key=lambda path: (len(path), sorted(path)))


def stress_probabilities(cell, sp):
    """NBTI stress of every transistor as P(C1)·P(C2) and as the exact P(C1 ∧ C2).

    The product is the one of the TUM aging talk, "Aging analysis on gate level",
    slide "Calculating stress probability for NBTI".
    """
    table = _weighted_table(cell, sp)
    gates = {device.name: device.gate for device in cell.transistors}
    stresses = {}
    for device in cell.transistors:
        if device.type != NBTI_TYPE:
            stresses[device.name] = Stress(0.0, 0.0)
            continue

        # Enumerate C1 and C2 per vector
        paths = supply_paths(cell, device.name)
        gate_low = c2 = both = 0.0
        for weight, levels in table:
            first = levels[device.gate] == 0
            second = any(all(levels[gates[member]] == 0 for member in path) for path in paths)
            gate_low += weight * first
            c2 += weight * second
            both += weight * (first and second)
        stresses[device.name] = Stress(gate_low * c2, both)
    return stresses


def parallel_groups(cell):
    """Transistors of equal type, model, size, gate net and channel nets, in netlist order."""
    groups = {}
    for device in cell.transistors:
        key = (device.type, device.model, device.width, device.length, device.gate,
               frozenset((device.drain, device.source)))
        groups.setdefault(key, []).append(device.name)
    return [tuple(members) for members in groups.values()]
