"""Aged netlist tests"""

import math
import re
import string

import pytest

from dodrift import bench, kit, netlists, structure

from .conftest import CASES

AGED = CASES / "netlists" / "aged"
NOR3 = "sky130_fd_sc_hd__nor3_1"
SHIFT = 0.05
VDD = 1.8
# Moving an input also moves the other device on it, but that device is off and its leakage is far below this share.
TOLERANCE = 0.005


@pytest.fixture(scope="module")
def fresh(pdk):
    return kit.subcircuit(pdk, NOR3)


def no_shifts(text):
    return {device.name: 0.0 for device in structure.read_cell(text).transistors}


def cards(text):
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


# Text

def test_shifted_text(fresh):
    print("shifting every nor3_1 device by its own amount")
    cell = structure.read_cell(fresh)
    shifts = {device.name: 0.01 * (at + 1) for at, device in enumerate(cell.transistors)}
    text = netlists.shifted(fresh, shifts)
    assert text.splitlines()[0] == fresh.splitlines()[0] == f".subckt {NOR3} A B C VGND VNB VPB VPWR Y"
    assert text.splitlines()[-1] == ".ends"

    # Check each device's gate node and the rest of its card
    devices = {tokens[0]: tokens for tokens in cards(text) if tokens[0][0] in "Xx"}
    assert set(devices) == set(shifts)
    for device, original in zip(cell.transistors, cards(fresh)[1:]):
        node = netlists.gate_node(device.name)
        assert devices[device.name][2] == node
        assert devices[device.name][:2] + devices[device.name][3:] == original[:2] + original[3:]

    # Check one source per device, with its sign by type
    sources = [tokens for tokens in cards(text) if tokens[0].startswith("v_shift_")]
    assert len(sources) == len(cell.transistors)
    by_name = {tokens[0]: tokens[1:] for tokens in sources}
    for device in cell.transistors:
        plus, minus, value = by_name[f"v_shift_{device.name.lower()}"]
        assert (plus, minus) == (netlists.gate_node(device.name), device.gate)
        sign = 1 if device.type == "pmos" else -1
        assert float(value) == pytest.approx(sign * shifts[device.name], abs=1e-9), device.name


def test_shifted_netlist_keeps_the_ports(fresh):
    print("reading the ports of a shifted nor3_1")
    text = netlists.shifted(fresh, {**no_shifts(fresh), "X2": SHIFT})
    assert bench.ports_of(text, NOR3) == bench.ports_of(fresh, NOR3)


def test_missing_device_raises(fresh):
    print("shifting nor3_1 without X4")
    shifts = no_shifts(fresh)
    del shifts["X4"]
    with pytest.raises(netlists.NetlistError, match="devices are"):
        netlists.shifted(fresh, shifts)


def test_extra_device_raises(fresh):
    print("shifting nor3_1 with an X6 it lacks")
    with pytest.raises(netlists.NetlistError, match="devices are"):
        netlists.shifted(fresh, {**no_shifts(fresh), "X6": SHIFT})


def test_unclosed_subcircuit_raises(fresh):
    print("shifting a nor3_1 without .ends")
    with pytest.raises(structure.StructureError, match="ends"):
        netlists.shifted((AGED / "nor3_1_unclosed.sp").read_text(), no_shifts(fresh))


def test_taken_gate_node_raises():
    print("shifting a buffer that already has a net named like a shifted gate")
    text = (AGED / "gate_node_taken.sp").read_text()
    with pytest.raises(netlists.NetlistError, match="shifted_gate_x0 already exists"):
        netlists.shifted(text, no_shifts(text))


# Sign by simulation

def current(outputs, name):
    found = re.fullmatch(r"@current (\S+)", outputs.get(name, "").strip())
    if not found:
        pytest.fail(f"{name}: no single current line in {outputs.get(name)!r}")
    try:
        value = float(found[1])
    except ValueError:
        pytest.fail(f"{name}: garbled current {found[1]!r}")
    if not math.isfinite(value) or value == 0:
        pytest.fail(f"{name}: current {value}")
    return value


@pytest.fixture(scope="module")
def currents(pdk, fresh, tmp_path_factory):
    build = tmp_path_factory.mktemp("aged_sign")
    include = kit.model_include(pdk, build / "models")
    template = string.Template((AGED / "nor3_1_dc.sp").read_text())
    instance = f"xdut {' '.join(bench.node(port) for port in bench.ports_of(fresh, NOR3))} {NOR3}"

    # Shift X2, the PMOS on A, and X0, the NMOS on A
    pmos = netlists.shifted(fresh, {**no_shifts(fresh), "X2": SHIFT})
    nmos = netlists.shifted(fresh, {**no_shifts(fresh), "X0": SHIFT})

    # Hold Y near the rail that the conducting side pulls away from
    runs = {
        "pmos_shifted": (pmos, 0.0, VDD - SHIFT),
        "pmos_fresh": (fresh, 0.0, VDD - SHIFT),
        "pmos_gate_raised": (fresh, SHIFT, VDD - SHIFT),
        "pmos_gate_lowered": (fresh, -SHIFT, VDD - SHIFT),
        "nmos_shifted": (nmos, VDD, SHIFT),
        "nmos_fresh": (fresh, VDD, SHIFT),
        "nmos_gate_lowered": (fresh, VDD - SHIFT, SHIFT),
    }
    decks = [(name, template.substitute(models=f"../../models/{include.name}", netlist=netlist.strip(), a=f"{a:g}",
                                        y=f"{y:g}", instance=instance))
             for name, (netlist, a, y) in runs.items()]
    print(f"running {len(decks)} nor3_1 operating points")
    outputs = bench.Runner(build, jobs=2, progress=False).run(decks)
    found = {name: current(outputs, name) for name in runs}
    for name, value in found.items():
        print(f"  {name}: {value * 1e6:.4f} uA")
    return found


def test_pmos_shift_raises_the_gate(currents):
    print("comparing X2 shifted with A raised")

    # Read what the Y source sinks from the pull-up
    shifted, raised, fresh = currents["pmos_shifted"], currents["pmos_gate_raised"], currents["pmos_fresh"]
    assert min(shifted, raised, fresh) > 0
    assert shifted == pytest.approx(raised, rel=TOLERANCE)
    assert shifted < fresh * (1 - TOLERANCE)


def test_nmos_shift_lowers_the_gate(currents):
    print("comparing X0 shifted with A lowered")

    # Read what the Y source delivers into the pull-down
    shifted, lowered, fresh = (-currents[name] for name in ("nmos_shifted", "nmos_gate_lowered", "nmos_fresh"))
    assert min(shifted, lowered, fresh) > 0
    assert shifted == pytest.approx(lowered, rel=TOLERANCE)
    assert shifted < fresh * (1 - TOLERANCE)


def test_opposite_pmos_sign_is_caught(currents):
    print("comparing X2 shifted with A lowered")
    shifted, lowered = currents["pmos_shifted"], currents["pmos_gate_lowered"]
    assert abs(shifted - lowered) / lowered > 3 * TOLERANCE
