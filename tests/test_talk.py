"""Talk comparison tests"""

import argparse
import dataclasses
import json

import numpy as np
import pytest

from dodrift import characterise, fit, kit, liberty, profiles, structure, talk
from dodrift.prove import mapping, path

from .conftest import CASES, ROOT

CORNER = "five_year_industrial"
O211AI = "sky130_fd_sc_hd__o211ai_2"
XOR2 = "sky130_fd_sc_hd__xor2_1"
KINDS = talk.DELAY_KINDS + talk.TRANSITION_KINDS
# OpenSTA prints five decimals of a nanosecond
STAGE_NS = 1e-5
FIXTURES = CASES / "talk"
XOR2_ARC = ("A", "X", "positive_unate")


def sample(corner, name):
    """A committed fresh sample, or the aged o211ai_2 proof library that tests/cases/talk/generate.py copies."""
    if corner == profiles.FRESH:
        return ROOT / "liberty" / corner / f"{name}.lib"
    return FIXTURES / f"{name.removeprefix(kit.LIBRARY + '__')}_{corner}.lib"


@pytest.fixture(scope="module")
def xor2(pdk):
    return structure.read_cell(kit.subcircuit(pdk, XOR2))


# Fresh-slope Liberty

def test_fresh_slope_keeps_aged_delays_and_fresh_transitions(tmp_path):
    print("writing the fresh-slope o211ai_2 from the committed five_year_industrial and fresh samples")
    target = talk.write_fresh_slope(sample(CORNER, O211AI), sample("fresh", O211AI), tmp_path / "o211ai_2.lib", CORNER)
    written = liberty.timing_tables(target, O211AI, KINDS)
    aged = liberty.timing_tables(sample(CORNER, O211AI), O211AI, KINDS)
    fresh = liberty.timing_tables(sample("fresh", O211AI), O211AI, KINDS)
    assert set(written) == set(aged) and len(written) == 2
    for key, tables in written.items():
        for kind in KINDS:
            expected = (fresh if kind in talk.TRANSITION_KINDS else aged)[key][kind]
            assert all(np.array_equal(np.asarray(mine), np.asarray(theirs)) for mine, theirs in zip(tables[kind], expected))
        assert not np.array_equal(np.asarray(tables["rise_transition"][2]), np.asarray(aged[key]["rise_transition"][2]))
    assert 'library ("dodrift_sky130_fd_sc_hd__o211ai_2__five_year_industrial__proof_fresh_slope")' in target.read_text()


def test_fresh_table_brings_its_own_template(tmp_path):
    print("carrying a fresh transition table whose template the aged library does not define")
    fresh = sample("fresh", O211AI).read_text().replace('"del_7_7"', '"del_7_7_fresh"')
    (tmp_path / "fresh.lib").write_text(fresh)
    target = talk.write_fresh_slope(sample(CORNER, O211AI), tmp_path / "fresh.lib", tmp_path / "o211ai_2.lib")
    text = target.read_text()
    assert text.count('lu_table_template ("del_7_7_fresh")') == 1
    assert 'rise_transition ("del_7_7_fresh")' in text and 'cell_rise ("del_8_7")' in text


def test_group_without_a_fresh_twin_fails(tmp_path):
    print("writing the fresh-slope o211ai_2 against a fresh library whose A1 group has another timing sense")
    fresh = sample("fresh", O211AI).read_text()
    fresh = fresh.replace('related_pin : "A1";\n                timing_sense : negative_unate;',
                          'related_pin : "A1";\n                timing_sense : positive_unate;', 1)
    assert "positive_unate" in fresh
    (tmp_path / "fresh.lib").write_text(fresh)
    with pytest.raises(talk.TalkError, match="A1 to Y negative_unate has no fresh twin"):
        talk.write_fresh_slope(sample(CORNER, O211AI), tmp_path / "fresh.lib", tmp_path / "o211ai_2.lib")
    assert not (tmp_path / "o211ai_2.lib").exists()


@pytest.mark.parametrize("garble", ["truncated", "syntax"])
def test_garbled_library_fails(tmp_path, garble):
    print(f"writing the fresh-slope o211ai_2 from a {garble} aged library")
    text = sample(CORNER, O211AI).read_text()
    text = text[:len(text) // 2] if garble == "truncated" else (CASES / "garbled_syntax.lib").read_text()
    (tmp_path / "aged.lib").write_text(text)
    with pytest.raises(talk.TalkError, match="cannot be parsed"):
        talk.write_fresh_slope(tmp_path / "aged.lib", sample("fresh", O211AI), tmp_path / "o211ai_2.lib")


def _bilinear(table, slew, load):
    slews, loads, values = (np.asarray(part, float) for part in table)
    row = int(np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, len(slews) - 2))
    column = int(np.clip(np.searchsorted(loads, load, side="right") - 1, 0, len(loads) - 2))
    x = (slew - slews[row]) / (slews[row + 1] - slews[row])
    y = (load - loads[column]) / (loads[column + 1] - loads[column])
    corners = values[row:row + 2, column:column + 2]
    return float(np.array([1 - x, x]) @ corners @ np.array([1 - y, y]))


def _load(stage, edge, receiver, pin):
    """The net capacitance after a stage and the next cell's pin capacitance for the net's edge, in pF."""
    net = path.PATH.nets[[item.instance for item in path.PATH.stages].index(stage) + 1]
    rise, fall = liberty.pin_capacitances(sample(CORNER, receiver), receiver)[pin]
    return net.capacitance * 1e-3 + (rise if edge == "rise" else fall)


@pytest.mark.parametrize("launch", talk.EDGES)
def test_second_stage_reads_the_aged_table_at_the_fresh_slew(tmp_path, launch):
    print(f"timing the fresh-slope path at {CORNER} in OpenSTA, {launch} launch")
    mux, o211ai, xor2 = path.PATH.cells
    libraries = [talk.write_fresh_slope(sample(CORNER, cell), sample("fresh", cell), tmp_path / f"{cell}.lib", CORNER)
                 for cell in path.PATH.cells]
    timing = path.sta_timing(libraries, tmp_path / "sta")[launch]
    first, second = timing.row("u1/Y"), timing.row("u2/Y")

    # Find each stage's load from the SPEF and the next pin
    first_load, second_load = _load("u1", first.edge, o211ai, "A1"), _load("u2", second.edge, xor2, "A")
    assert first.cap == pytest.approx(first_load, abs=STAGE_NS) and second.cap == pytest.approx(second_load, abs=STAGE_NS)

    # Read u1's slew from the fresh and the aged mux2i_1 tables
    key = ("S", "Y", "negative_unate")
    slew = {corner: _bilinear(liberty.timing_tables(sample(corner, mux), mux)[key][f"{first.edge}_transition"],
                              timing.row("u1/S").slew, first_load) for corner in ("fresh", CORNER)}
    assert first.slew == pytest.approx(slew["fresh"], abs=STAGE_NS)

    # Read u2's delay from the aged o211ai_2 table at either slew
    table = liberty.timing_tables(sample(CORNER, o211ai), o211ai)[("A1", "Y", "negative_unate")][f"cell_{second.edge}"]
    expected, aged_slew = (_bilinear(table, slew[corner], second_load) for corner in ("fresh", CORNER))
    print(f"  u2 delay {second.delay:.5f} ns, table at the fresh slew {expected:.6f} ns, at the aged slew {aged_slew:.6f} ns")
    assert abs(expected - aged_slew) > 5 * STAGE_NS
    assert second.delay == pytest.approx(expected, abs=STAGE_NS)


# Shared drift

@pytest.mark.parametrize("sp", [{"A": 0.2, "B": 0.7}, {"A": 0.7, "B": 0.2}])
def test_shared_vector(xor2, sp):
    print(f"one drift for every PMOS of xor2_1 at SP {sp}")
    devices = [fit.Device(device.name, device.type, -0.90 - 0.01 * at if device.type == "pmos" else 0.70, 0.01)
               for at, device in enumerate(xor2.transistors)]
    vector, stress = talk.shared_vector(xor2, devices, 0.08, sp)
    assert stress == pytest.approx(0.55)
    pmos = [at for at, device in enumerate(xor2.transistors) if device.type == "pmos"]
    assert pmos and len(pmos) < len(xor2.transistors)
    assert all(vector[at] == 0 for at in range(len(vector)) if at not in pmos)
    first = pmos[0]
    assert vector[first] == pytest.approx(0.08 * (0.90 + 0.01 * first) * 0.55 ** (1 / 6), rel=1e-12)


def test_shared_vector_needs_the_netlist_order(xor2):
    print("one drift for devices that do not follow the netlist")
    devices = [fit.Device(device.name, device.type, -0.9, 0.01) for device in reversed(xor2.transistors)]
    with pytest.raises(talk.TalkError, match="do not follow"):
        talk.shared_vector(xor2, devices, 0.08, {"A": 0.5, "B": 0.5})


@pytest.fixture
def records():
    """The fresh table record, fit record and five_year_industrial table record of xor2_1's A-X arc, and its shared vector."""
    shared = json.loads((FIXTURES / "xor2_1_shared.json").read_text())
    assert shared["corner"] == CORNER and tuple(shared["arc"]) == XOR2_ARC
    return (characterise.CellTables.load(FIXTURES / "xor2_1_fresh.json"), fit.CellFit.load(FIXTURES / "xor2_1_fit.json"),
            characterise.CellTables.load(FIXTURES / f"xor2_1_{CORNER}.json"), np.array(shared["vector"]))


def _entry_by_hand(fresh, cell_fit, quantity, row, column, vector):
    """q_fresh + Σ χ_m·ΔVth_m of one entry at a point where the fit decks ran, with χ read from the fit record."""
    table, arc_fit = fresh.arcs[0].tables[quantity], cell_fit.arcs[0]
    point = [table.slews[row], table.loads[column]]
    assert point in arc_fit.ran[quantity] and len(table.states) == 1
    chi = arc_fit.chi[quantity][0][arc_fit.points.index(point)]
    return table.values[row][column] + sum(sensitivity * shift for sensitivity, shift in zip(chi, vector))


def test_shared_entry_by_hand(records, pdk, view, tmp_path):
    fresh, cell_fit, written, vector = records
    quantity, row, column = "cell_rise", -1, -1
    print(f"recomputing xor2_1 A-X {quantity} at the largest slew and load with the shared drift at {CORNER}")
    expected = _entry_by_hand(fresh, cell_fit, quantity, row, column, vector)

    # Show that the corner's own vector or twice the shared one would be caught
    own = _entry_by_hand(fresh, cell_fit, quantity, row, column, written.proof["vector"])
    doubled = _entry_by_hand(fresh, cell_fit, quantity, row, column, 2 * vector)
    print(f"  by hand {expected * 1e3:.4f} ps; own vector {own * 1e3:.4f} ps, twice the shared vector {doubled * 1e3:.4f} ps")
    assert abs(own - expected) > 1e-3 and abs(doubled - expected) > 1e-3

    # Compare with the shared-drift record
    tables = talk.shared_tables(fresh, cell_fit, written, vector, f"{CORNER}_{talk.SHARED}")
    assert tables.arcs[0].tables[quantity].values[row][column] == pytest.approx(expected, rel=0, abs=1e-12)

    # Compare with the entry read back from its Liberty
    target = liberty.write_cell(tmp_path / "xor2_1.lib", view.header, view.cells[XOR2], tables, kit.cell_area(pdk, XOR2),
                                tables.corner, "xor2_1 at the shared drift")
    slews, loads, values = liberty.timing_tables(target, XOR2)[XOR2_ARC][quantity]
    table = fresh.arcs[0].tables[quantity]
    assert (slews[row], loads[column]) == pytest.approx((table.slews[row], table.loads[column]), rel=1e-9)
    assert values[row][column] == pytest.approx(expected, rel=0, abs=liberty.ROUNDING + 1e-12)


def test_fit_gives_the_written_tables(records):
    print(f"checking the xor2_1 fit against its {CORNER} tables")
    fresh, cell_fit, written, _ = records
    talk.check_fit(fresh, cell_fit, written)


def test_table_off_by_a_femtosecond_fails_the_fit_check(records):
    print(f"checking the xor2_1 fit against its {CORNER} tables with one entry 1e-9 ns off")
    fresh, cell_fit, written, _ = records
    written.arcs[0].tables["cell_fall"].values[3][2] += 1e-9
    with pytest.raises(talk.TalkError, match="cell_fall: the fit does not give the table"):
        talk.check_fit(fresh, cell_fit, written)


def test_record_without_a_vector_fails_the_fit_check(records):
    print(f"checking the xor2_1 fit against a {CORNER} table record without its shift vector")
    fresh, cell_fit, written, _ = records
    del written.proof["vector"]
    with pytest.raises(talk.TalkError, match="no shift vector"):
        talk.check_fit(fresh, cell_fit, written)


# Readback and mapping

def test_fresh_slope_sdf_reads_back_and_libraries_map(tmp_path):
    print(f"reading back the fresh-slope path's SDF at {CORNER} and mapping each fresh-slope library")
    libraries = [talk.write_fresh_slope(sample(CORNER, cell), sample("fresh", cell), tmp_path / "lib" / f"{cell}.lib", CORNER)
                 for cell in path.PATH.cells]
    timings = path.sta_timing(libraries, tmp_path / "sta")
    annotated = talk.read_back(path, libraries, tmp_path / "sta", timings)
    assert annotated[0] == annotated[1] > 0
    mappings, problems = talk.map_cells(mapping, tmp_path, CORNER, libraries, path.PATH.cells, tmp_path / "map", 1)
    line = talk.form_line(CORNER, talk.FRESH_SLOPE, annotated, mappings)
    print(line)
    assert problems == [] and all(found.mapper for found in mappings)
    assert line.endswith("proven equal by sat and timed by OpenSTA with and without its SDF")


def test_readback_of_another_arrival_fails(tmp_path):
    print("reading back the fresh path's SDF against arrivals 0.1 ns off")
    libraries = [sample("fresh", cell) for cell in path.PATH.cells]
    timings = path.sta_timing(libraries, tmp_path)
    moved = {edge: dataclasses.replace(timing, arrival=timing.arrival + 0.1) for edge, timing in timings.items()}
    with pytest.raises(path.PathError, match="SDF readback gives"):
        talk.read_back(path, libraries, tmp_path, moved)


# Shares

@pytest.mark.parametrize("written, fresh_slope, shared, under, over", [
    (0.010, 0.0076, 0.012, 0.24, 0.20),
    (0.010, 0.011, 0.009, -0.10, -0.10),
    (-0.004, -0.002, -0.006, 0.50, 0.50),
])
def test_shares(written, fresh_slope, shared, under, over):
    print(f"shares of written {written}, fresh slope {fresh_slope} and shared {shared} ns")
    assert talk.shares(written, fresh_slope, shared) == (pytest.approx(under), pytest.approx(over))


@pytest.mark.parametrize("figures", [(0.0, 0.001, 0.002), (float("nan"), 0.001, 0.002), (0.01, None, 0.002)])
def test_share_without_a_figure_fails(figures):
    print(f"shares of {figures}")
    with pytest.raises(talk.TalkError):
        talk.shares(*figures)


def test_zero_written_degradation_fails_the_edge():
    print("an edge whose written arrival equals the fresh one")
    sta = {"fresh": 0.3, "written": 0.3, talk.FRESH_SLOPE: 0.31, talk.SHARED: 0.32}
    with pytest.raises(talk.TalkError, match="zero"):
        talk.edge_figures(sta, {"fresh": 0.3, "written": 0.31, talk.SHARED: 0.32})


def _edge():
    figures = talk.edge_figures({"fresh": 0.300, "written": 0.310, talk.FRESH_SLOPE: 0.3076, talk.SHARED: 0.312},
                                {"fresh": 0.301, "written": 0.311, talk.SHARED: 0.3134})
    figures["shared_check"] = talk.shared_check(path.Check("rise", 0.312, 0.3134))
    return figures


def test_table_line():
    print("a table row with the ngspice overestimate and the shared-drift check")
    line = talk.table_line(CORNER, "rise", _edge())
    assert line.split() == [CORNER, "rise", "10.00", "7.60", "12.00", "10.00", "12.40", "24.0%", "24%", "20.0%", "24.0%", "20%",
                            "-0.45%"]


def test_shared_drift_past_the_bound_is_marked():
    print("a table row whose shared-drift arrival misses its ngspice run by 13%")
    figures = _edge()
    figures["shared_check"] = talk.shared_check(path.Check("rise", 0.34, 0.30))
    assert not figures["shared_check"]["passed"]
    assert talk.table_line(CORNER, "rise", figures).endswith("+13.33%  MISS")


def test_report_lines(tmp_path):
    print("the report table from a talk record")
    edge = _edge()
    record = {"talk": {"underestimate": talk.TALK_UNDERESTIMATE, "overestimate": talk.TALK_OVERESTIMATE}, "bound": path.PATH_BOUND,
              "cells": ["mux2i_1", "o211ai_2", "xor2_1"],
              "corners": {CORNER: {"edges": {"rise": edge, "fall": edge}, "c17": "c17 at five_year_industrial: not timed"}}}
    (tmp_path / "talk.json").write_text(json.dumps(record))
    lines = talk.report_lines(tmp_path)
    rows = [line for line in lines if line.startswith(f"| {CORNER} |")]
    assert rows == [f"| {CORNER} | {edge} | 10.00 | 7.60 | 12.00 | 10.00 | 12.40 | 24.0% | 24% | 20.0% | 24.0% | 20% | -0.45% |"
                    for edge in ("rise", "fall")]


@pytest.mark.parametrize("corners", [[CORNER], ["fresh"]])
def test_command_without_a_build_fails(tmp_path, corners, capsys):
    print(f"running the comparison at {corners} on an empty build")
    (tmp_path / "talk.json").write_text("{}")
    assert talk.handle(argparse.Namespace(build=str(tmp_path), kit="sky130A", corners=corners, jobs=1)) == 1
    assert "talk: FAIL" in capsys.readouterr().out
    assert not (tmp_path / "talk.json").exists()
