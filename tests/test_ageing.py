"""Aged corner vector tests"""

import numpy as np
import pytest

from dodrift import ageing, bench, fit, kit, profiles, structure

NOR3 = "sky130_fd_sc_hd__nor3_1"


@pytest.fixture(scope="module")
def ager(pdk, view):
    netlist = kit.subcircuit(pdk, NOR3)
    cell = structure.read_cell(netlist)
    devices = [fit.Device(device.name, device.type, -0.897 if device.type == "pmos" else 0.694,
                          0.0135 if device.type == "pmos" else 0.0347) for device in cell.transistors]
    return ageing.Ager(view.cells[NOR3], view.header, netlist, "models.spice", bench.Runner("unused", progress=False), None,
                       devices, profiles.load_settings())


def test_unseen_vectors_are_workloads_of_the_box(ager):
    print("drawing the unseen vectors of nor3_1")
    vectors = np.array(ager.unseen())
    names = [device.name for device in ager.devices]
    assert len(vectors) == ager.settings.heldout_vectors
    assert np.all(vectors[:, [names.index(name) for name in ("X0", "X1", "X3")]] == 0.0)

    # Stack from VPWR: X2 (A), X5 (B), X4 (C), so stress can only fall down the stack
    top, middle, bottom = (vectors[:, names.index(name)] for name in ("X2", "X5", "X4"))
    assert np.all(top >= middle) and np.all(middle >= bottom) and np.all(bottom >= 0)
    assert np.all(top <= ager.settings.ceiling * 0.897 + 1e-12)
    assert len({tuple(vector) for vector in vectors.round(9)}) == len(vectors)
    assert not any(np.any(np.all(np.isclose(ager.vectors, vector, atol=1e-9), axis=1)) for vector in vectors)


def test_unseen_vectors_repeat(ager):
    print("drawing the unseen vectors twice")
    assert np.array_equal(np.array(ager.unseen()), np.array(ager.unseen()))


def test_box_vectors_stay_in_the_box(ager):
    print("drawing the box vectors of nor3_1")
    vectors = np.array(ager.box_vectors())
    low, high = np.array(ager.limits).T
    assert len(vectors) == ager.settings.box_vectors
    assert np.all(vectors >= low) and np.all(vectors <= high)


def test_fit_vectors_hold_every_nmos(ager):
    print("checking that the fit vectors shift no NMOS")
    names = [device.name for device in ager.devices]
    assert np.all(ager.vectors[:, [names.index(name) for name in ("X0", "X1", "X3")]] == 0.0)
    assert np.all(np.ptp(ager.vectors[:, [names.index(name) for name in ("X2", "X4", "X5")]], axis=0) > 0)


def test_devices_that_do_not_match_the_netlist_fail(pdk, view):
    print("building an ager whose devices leave one out")
    netlist = kit.subcircuit(pdk, NOR3)
    devices = [fit.Device(device.name, device.type, -0.9, 0.01) for device in structure.read_cell(netlist).transistors][:-1]
    with pytest.raises(fit.FitError, match="do not match"):
        ageing.Ager(view.cells[NOR3], view.header, netlist, "models.spice", bench.Runner("unused", progress=False), None,
                    devices, profiles.load_settings())
