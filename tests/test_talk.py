"""Talk comparison tests"""

import argparse
import json

import numpy as np
import pytest

from dodrift import fit, kit, liberty, structure, talk
from dodrift.prove import path

from .conftest import CASES, ROOT

CORNER = "five_year_industrial"
O211AI = "sky130_fd_sc_hd__o211ai_2"
XOR2 = "sky130_fd_sc_hd__xor2_1"
KINDS = talk.DELAY_KINDS + talk.TRANSITION_KINDS
# OpenSTA prints five decimals of a nanosecond
STAGE_NS = 1e-5


def sample(corner, name):
    return ROOT / "liberty" / corner / f"{name}.lib"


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
    assert 'library ("dodrift_sky130_fd_sc_hd__o211ai_2__five_year_industrial_fresh_slope")' in target.read_text()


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


def test_report_lines(tmp_path):
    print("the report table from a talk record")
    edge = talk.edge_figures({"fresh": 0.300, "written": 0.310, talk.FRESH_SLOPE: 0.3076, talk.SHARED: 0.312},
                             {"fresh": 0.301, "written": 0.311, talk.SHARED: 0.313})
    record = {"talk": {"underestimate": talk.TALK_UNDERESTIMATE, "overestimate": talk.TALK_OVERESTIMATE},
              "cells": ["mux2i_1", "o211ai_2", "xor2_1"],
              "corners": {CORNER: {"edges": {"rise": edge, "fall": edge}, "c17": "c17 at five_year_industrial: not timed"}}}
    (tmp_path / "talk.json").write_text(json.dumps(record))
    lines = talk.report_lines(tmp_path)
    rows = [line for line in lines if line.startswith(f"| {CORNER} |")]
    assert rows == [f"| {CORNER} | {edge} | 10.00 | 7.60 | 12.00 | 10.00 | 12.00 | 24.0% | 24% | 20.0% | 20% |" for edge in ("rise", "fall")]


@pytest.mark.parametrize("corners", [[CORNER], ["fresh"]])
def test_command_without_a_build_fails(tmp_path, corners, capsys):
    print(f"running the comparison at {corners} on an empty build")
    (tmp_path / "talk.json").write_text("{}")
    assert talk.handle(argparse.Namespace(build=str(tmp_path), kit="sky130A", corners=corners, jobs=1)) == 1
    assert "talk: FAIL" in capsys.readouterr().out
    assert not (tmp_path / "talk.json").exists()
