"""Structure and stress tests"""

import itertools
import math

import pytest

from dodrift import kit, structure

from .conftest import CASES

NETLISTS = CASES / "netlists"
CELLS = ("nor3_1", "o211ai_2", "mux2i_1", "fa_1", "xor2_1", "inv_8", "nand2_1", "buf_1")


@pytest.fixture(scope="module")
def cells():
    opened = kit.open_kit()
    return {name: structure.read_cell(kit.subcircuit(opened, f"sky130_fd_sc_hd__{name}")) for name in CELLS}


def weighted_vectors(sp):
    pins = list(sp)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        vector = dict(zip(pins, bits))
        yield math.prod(sp[pin] if vector[pin] else 1 - sp[pin] for pin in pins), vector


def test_reader_ports_and_devices(cells):
    nor3 = cells["nor3_1"]
    assert nor3.inputs == ("A", "B", "C")
    assert nor3.outputs == ("Y",)
    assert cells["fa_1"].outputs == ("COUT", "SUM")
    assert cells["xor2_1"].outputs == ("X",)
    assert cells["buf_1"].outputs == ("X",)
    assert cells["fa_1"].inputs == ("A", "B", "CIN")

    # Check one edge of the multigraph
    edge = nor3.graph.edges["VPWR", "a_193_297#", "X2"]
    assert (edge["type"], edge["gate"], edge["model"], edge["bulk"]) == ("pmos", "A", "sky130_fd_pr__pfet_01v8_hvt", "VPB")
    assert edge["width"] == pytest.approx(1.0, abs=1e-12)
    assert edge["length"] == pytest.approx(0.15, abs=1e-12)
    assert nor3.graph.number_of_edges() == 6
    assert cells["fa_1"].transistor("X0").width == pytest.approx(0.42, abs=1e-12)
    assert cells["nor3_1"].transistor("X0").type == "nmos"

    # Check internal gate nets
    assert cells["mux2i_1"].internal_gate_nets == ("a_283_205#",)
    assert cells["xor2_1"].internal_gate_nets == ("a_35_297#",)
    assert cells["fa_1"].internal_gate_nets == ("a_76_199#", "a_995_47#")
    assert cells["nor3_1"].internal_gate_nets == ()


def test_nor3_stack_paths(cells):
    nor3 = cells["nor3_1"]
    assert structure.supply_paths(nor3, "X2") == [frozenset()]
    assert structure.supply_paths(nor3, "X5") == [frozenset({"X2"})]
    assert structure.supply_paths(nor3, "X4") == [frozenset({"X2", "X5"})]


@pytest.mark.parametrize("sp, expected", [
    ({"A": 0.1, "B": 0.3, "C": 0.5}, {"X2": 0.9, "X5": 0.63, "X4": 0.315}),
    ({"A": 0.5, "B": 0.3, "C": 0.1}, {"X2": 0.5, "X5": 0.35, "X4": 0.315}),
])
def test_nor3_hand_values(cells, sp, expected):
    stresses = structure.stress_probabilities(cells["nor3_1"], sp)
    for device, value in expected.items():
        assert stresses[device].talk == pytest.approx(value, abs=1e-12), device
        assert stresses[device].exact == pytest.approx(value, abs=1e-12), device


@pytest.mark.parametrize("sp", [
    {"A0": 0.5, "A1": 0.5, "S": 0.5},
    {"A0": 0.2, "A1": 0.7, "S": 0.4},
    {"A0": 0.7, "A1": 0.2, "S": 0.6},
])
def test_mux2i_a0_stress(cells, sp):
    # X2 sits between a_27_297# (pulled up by X1, gate S) and Y (pulled up by
    # X7, gate A1, in series with X4, gate inverted S).
    gate_low = select_path = exact = 0.0
    for weight, vector in weighted_vectors(sp):
        inverted_select = 1 - vector["S"]
        first = vector["A0"] == 0
        second = vector["S"] == 0 or (vector["A1"] == 0 and inverted_select == 0)
        gate_low += weight * first
        select_path += weight * second
        exact += weight * (first and second)

    stress = structure.stress_probabilities(cells["mux2i_1"], sp)["X2"]
    assert stress.talk == pytest.approx(gate_low * select_path, abs=1e-12)
    assert stress.exact == pytest.approx(exact, abs=1e-12)
    if set(sp.values()) == {0.5}:
        assert stress.talk == pytest.approx(0.5 * 0.75, abs=1e-12)
        assert stress.exact == pytest.approx(0.375, abs=1e-12)


def test_xor2_output_stage_talk_against_exact(cells):
    # X8 has the NOR node a_35_297# on its gate and X3 or X4 above it, so C1
    # and C2 depend on the same pins and the product overstates the stress.
    gate_low = upper = exact = 0.0
    for weight, vector in weighted_vectors({"A": 0.5, "B": 0.5}):
        first = not (vector["A"] == 0 and vector["B"] == 0)
        second = vector["A"] == 0 or vector["B"] == 0
        gate_low += weight * first
        upper += weight * second
        exact += weight * (first and second)

    stress = structure.stress_probabilities(cells["xor2_1"], {"A": 0.5, "B": 0.5})["X8"]
    assert stress.talk == pytest.approx(gate_low * upper, abs=1e-12)
    assert stress.talk == pytest.approx(0.5625, abs=1e-12)
    assert stress.exact == pytest.approx(exact, abs=1e-12)
    assert stress.exact == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("name", CELLS)
def test_only_pmos_stressed(cells, name):
    cell = cells[name]
    sp = {pin: value for pin, value in zip(cell.inputs, itertools.cycle((0.2, 0.7, 0.4, 0.9)))}
    stresses = structure.stress_probabilities(cell, sp)
    assert set(stresses) == {device.name for device in cell.transistors}
    for device in cell.transistors:
        stress = stresses[device.name]
        if device.type == "nmos":
            assert stress == (0.0, 0.0), device.name
        else:
            assert 0.0 < stress.exact <= 1.0 and 0.0 < stress.talk <= 1.0, device.name


@pytest.mark.parametrize("sp, pin", [
    ({"A": -0.01, "B": 0.3, "C": 0.5}, "A"),
    ({"A": 0.1, "B": 1.01, "C": 0.5}, "B"),
    ({"A": 0.1, "B": 0.3}, "C"),
    ({"A": 0.1, "B": 0.3, "C": 0.5, "D": 0.5}, "D"),
    ({"A": 0.1, "B": 0.3, "Y": 0.5, "C": 0.5}, "Y"),
    ({"A": 0.1, "B": "half", "C": 0.5}, "B"),
    ({"A": float("nan"), "B": 0.3, "C": 0.5}, "A"),
    ({"A": 0.1, "B": 0.3, "C": None}, "C"),
])
def test_bad_probabilities_raise(cells, sp, pin):
    with pytest.raises(ValueError, match=rf"\b{pin}\b"):
        structure.stress_probabilities(cells["nor3_1"], sp)


def test_probability_limits_accepted(cells):
    stresses = structure.stress_probabilities(cells["nor3_1"], {"A": 0, "B": 1, "C": 0.0})
    assert stresses["X2"].talk == 1.0
    assert stresses["X5"].talk == 0.0


FUNCTIONS = {
    "nor3_1": {"Y": lambda v: 1 - (v["A"] | v["B"] | v["C"])},
    "o211ai_2": {"Y": lambda v: 1 - ((v["A1"] | v["A2"]) & v["B1"] & v["C1"])},
    "mux2i_1": {"Y": lambda v: 1 - v["A1"] if v["S"] else 1 - v["A0"],
                "a_283_205#": lambda v: 1 - v["S"]},
    "fa_1": {"COUT": lambda v: int(v["A"] + v["B"] + v["CIN"] >= 2),
             "SUM": lambda v: v["A"] ^ v["B"] ^ v["CIN"],
             "a_76_199#": lambda v: int(v["A"] + v["B"] + v["CIN"] < 2),
             "a_995_47#": lambda v: 1 - (v["A"] ^ v["B"] ^ v["CIN"])},
    "xor2_1": {"X": lambda v: v["A"] ^ v["B"],
               "a_35_297#": lambda v: 1 - (v["A"] | v["B"])},
    "inv_8": {"Y": lambda v: 1 - v["A"]},
    "nand2_1": {"Y": lambda v: 1 - (v["A"] & v["B"])},
    "buf_1": {"X": lambda v: v["A"]},
}


@pytest.mark.parametrize("name", CELLS)
def test_switch_logic_matches_function(cells, name):
    cell = cells[name]
    for vector in structure.input_vectors(cell):
        levels = structure.switch_levels(cell, vector)
        for net, function in FUNCTIONS[name].items():
            assert levels[net] == function(vector), (net, vector)


def test_signal_probabilities(cells):
    probabilities = structure.signal_probabilities(cells["xor2_1"], {"A": 0.2, "B": 0.6})
    assert probabilities["a_35_297#"] == pytest.approx(0.8 * 0.4, abs=1e-12)
    assert probabilities["X"] == pytest.approx(0.2 * 0.4 + 0.8 * 0.6, abs=1e-12)


@pytest.mark.parametrize("name, count", [
    ("nor3_1", 6), ("o211ai_2", 8), ("mux2i_1", 10), ("fa_1", 28),
    ("xor2_1", 10), ("inv_8", 2), ("nand2_1", 4), ("buf_1", 4),
])
def test_parallel_groups(cells, name, count):
    groups = structure.parallel_groups(cells[name])
    assert len(groups) == count
    assert sorted(device for group in groups for device in group) == sorted(device.name for device in cells[name].transistors)


def test_inv8_fingers(cells):
    groups = structure.parallel_groups(cells["inv_8"])
    assert sorted(len(group) for group in groups) == [8, 8]
    assert {cells["inv_8"].transistor(group[0]).type for group in groups} == {"pmos", "nmos"}


def _read(name, **options):
    return structure.read_cell((NETLISTS / name).read_text(), **options)


def test_fight_raises():
    cell = _read("fight.sp")
    with pytest.raises(structure.StructureError, match="both ways"):
        structure.switch_levels(cell, {"A": 0, "B": 1})
    with pytest.raises(structure.StructureError, match="both ways"):
        structure.stress_probabilities(cell, {"A": 0.5, "B": 0.5})


def test_floating_gate_net_raises():
    cell = _read("floating.sp")
    with pytest.raises(structure.StructureError, match=r"\bn1\b.*undetermined"):
        structure.switch_levels(cell, {"A": 1})


@pytest.mark.parametrize("name, message", [
    ("resistor_device.sp", "neither"),
    ("no_width.sp", "w and l"),
    ("garbled_width.sp", "size"),
    ("zero_width.sp", "size"),
    ("unclosed.sp", "ends"),
    ("resistor_card.sp", "unsupported"),
])
def test_garbled_netlist_raises(name, message):
    with pytest.raises(structure.StructureError, match=message):
        _read(name)


def test_pass_gate_input_raises():
    with pytest.raises(structure.StructureError, match="channel"):
        _read("pass_gate.sp", outputs=("Y",))
    with pytest.raises(structure.StructureError, match="not a signal port"):
        _read("pass_gate.sp", outputs=("VPWR",))


def test_continuation_lines():
    cell = _read("continuation.sp")
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cell.transistor("X0").width == pytest.approx(1.0, abs=1e-12)
