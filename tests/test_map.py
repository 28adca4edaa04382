"""Mapping proof tests"""

import json

import pytest

from dodrift.prove import mapping

from .conftest import CASES, ROOT

DESIGNS = CASES / "map"
TINY = DESIGNS / "tiny.lib"
NOR3 = ROOT / "liberty" / "fresh" / "sky130_fd_sc_hd__nor3_1.lib"
REPORT = """Startpoint: N6 (input port)
Endpoint: N22 (output port)
   0.00    0.00 v N6 (in)
   0.05    0.05 ^ _4_/Y (tiny_nand2)
           0.14   data arrival time
"""


def _c17(folder):
    return mapping.Mapping(mapping.item_key("fresh", "c17"), "fresh", TINY, "tiny.lib", "c17", "c17", folder, source=DESIGNS / "c17.v")


def _stat(counts):
    return json.dumps({"modules": {"\\c17": {"num_cells_by_type": counts}}, "design": {"num_cells_by_type": counts}})


def test_c17_maps_by_abc_and_is_proven(tmp_path):
    print("mapping c17 with the tiny library")
    done = mapping.map_design(_c17(tmp_path))
    assert (done.mapper, done.cells) == ("abc", {"tiny_nand2": 6})
    assert (done.equivalence, done.timing) == ("pass", "pass")
    assert not done.needs_row() and done.problems() == []


def test_library_rewritten_at_the_same_path_maps_to_its_own_cells(tmp_path):
    print("mapping c17 twice with two libraries written in turn at one path")
    library = tmp_path / "rewritten.lib"
    library.write_text(TINY.read_text())
    first = mapping.map_design(mapping.Mapping(mapping.item_key("fresh", "c17"), "fresh", library, "rewritten.lib", "c17", "c17",
                                               tmp_path / "first", source=DESIGNS / "c17.v"))
    library.write_text(TINY.read_text().replace("tiny_", "other_"))
    second = mapping.map_design(mapping.Mapping(mapping.item_key("fresh", "c17"), "fresh", library, "rewritten.lib", "c17", "c17",
                                                tmp_path / "second", source=DESIGNS / "c17.v"))
    assert first.cells == {"tiny_nand2": 6}
    assert second.cells == {"other_nand2": 6}
    assert (second.equivalence, second.timing) == ("pass", "pass")


def test_cell_function_maps_by_extract_where_abc_stops(tmp_path):
    print("mapping the function of nor3_1 with its committed fresh sample")
    name = "sky130_fd_sc_hd__nor3_1"
    done = mapping.map_design(mapping.Mapping(mapping.item_key("fresh", "nor3_1"), "fresh", NOR3, "fresh/nor3_1.lib", "nor3_1",
                                              "nor3_1_function", tmp_path, cell=name))
    assert (done.mapper, done.cells) == ("extract", {name: 1})
    assert done.abc.startswith("ABC") and "holds no inverter" in done.abc
    assert (done.equivalence, done.timing) == ("pass", "pass")


def test_buffer_function_maps_through_insbuf(tmp_path):
    print("mapping the function of a buffer, a bare wire once optimised")
    done = mapping.map_design(mapping.Mapping(mapping.item_key("fresh", "tiny_buf"), "fresh", TINY, "tiny.lib", "tiny_buf",
                                              "tiny_buf_function", tmp_path, cell="tiny_buf"))
    assert (done.mapper, done.cells, done.equivalence, done.timing) == ("extract", {"tiny_buf": 1}, "pass", "pass")


def test_swapped_gate_fails_equivalence(tmp_path):
    print("proving c17 against its mapping with one NAND turned into a NOR")
    done = mapping.map_design(_c17(tmp_path))
    edited = tmp_path / "edited.v"
    edited.write_text((tmp_path / "abc.v").read_text().replace("tiny_nand2 ", "tiny_nor2 ", 1))
    assert "counterexample" in mapping._equivalence(done, edited)


@pytest.mark.parametrize("output, status", [
    ("\x00\x17garbled\n", 0),
    ("Solving problem with 120 variables and 300 clauses..\n", 0),
    (f"{mapping.PROVEN}\n", None),
    (f"{mapping.PROVEN}\nSAT proof finished - model found: FAIL!\n", 0),
    (f"{mapping.PROVEN}\n", 1),
])
def test_equivalence_without_a_clean_verdict_fails(output, status):
    print(f"reading a sat output of status {status}: {output.strip()[:40]!r}")
    assert mapping.equivalence_verdict(output, status) != "pass"


def test_equivalence_verdict_passes():
    assert mapping.equivalence_verdict(f"Import proof-constraint: ...\n{mapping.PROVEN}\n", 0) == "pass"


@pytest.mark.parametrize("output, status, passed", [
    (REPORT, 0, True),
    ("Warning: tiny.lib line 12, default_max_transition is 0.0.\n" + REPORT, 0, False),
    (REPORT + "Error: mapped.sdf line 3, instance _9_ not found.\n", 0, False),
    ("No paths found.\n", 0, False),
    (REPORT, None, False),
])
def test_opensta_output(output, status, passed):
    print(f"reading an OpenSTA output that should {'pass' if passed else 'fail'}")
    assert (mapping.timing_verdict(output, status, "the run") == "pass") == passed


def test_missing_library_fails(tmp_path):
    print("mapping with a library that was never written")
    done = mapping.map_design(mapping.Mapping(mapping.item_key("fresh", "nor3_1"), "fresh", tmp_path / "absent.lib", "fresh/nor3_1.lib",
                                              "nor3_1", "nor3_1", tmp_path / "work", cell="sky130_fd_sc_hd__nor3_1"))
    assert "has not been written" in done.error and done.problems()


def _unmapped():
    found = mapping.Mapping(mapping.item_key("ten_year_harsh", "c17"), "ten_year_harsh", TINY, "ci/ten_year_harsh.lib", "c17", "c17",
                            ROOT / "unused")
    found.abc = "ABC failed with status B; the library holds no inverter"
    found.extract = "extract leaves 6 $_AND_, 6 $_NOT_"
    return found


def test_unmapped_item_needs_its_row():
    print("judging an unmapped c17 against lists with and without its row")
    item = _unmapped()
    judged = {item.key}
    assert "no row" in mapping.list_problems([item], {}, judged)[0]
    assert mapping.list_problems([item], {item.key: f"aged library: {item.figure()}"}, judged) == []
    assert "must give" in mapping.list_problems([item], {item.key: "the aged library does not map it"}, judged)[0]


def test_row_of_no_item_fails():
    print("judging a row that names no design or cell at a judged corner, and one at a corner not judged")
    item = _unmapped()
    reasons = {item.key: f"aged library: {item.figure()}", "spec:map:ten_year_harsh/c17x": "a renamed design's row"}
    found = mapping.list_problems([item], reasons, {item.key}, ["ten_year_harsh"])
    assert len(found) == 1 and "spec:map:ten_year_harsh/c17x names no design" in found[0]
    assert mapping.list_problems([item], reasons, {item.key}, ["fresh"]) == []


def test_stale_row_fails():
    print("judging a row that names a clean mapping")
    item = _unmapped()
    item.mapper, item.cells, item.abc, item.extract = "abc", {"sky130_fd_sc_hd__nand2_1": 6}, "", ""
    found = mapping.list_problems([item], {item.key: "ABC failed with status B"}, {item.key})
    assert len(found) == 1 and "remove the row" in found[0]


def test_own_design_without_every_cell_needs_a_row():
    print("judging the own design mapped by ABC without xor2_1")
    item = mapping.Mapping(mapping.item_key("fresh", "own"), "fresh", TINY, "ci/fresh.lib", "own", "own", ROOT / "unused", mapper="abc",
                           cells={f"sky130_fd_sc_hd__{cell}": 1 for cell in ("nor3_1", "mux2i_1", "o211ai_2")})
    assert item.needs_row() and "no row" in mapping.list_problems([item], {}, {item.key})[0]


@pytest.mark.parametrize("counts, text", [
    ({"sky130_fd_sc_hd__inv_8": 1, "sky130_fd_sc_hd__nand2_1": 3}, "3 nand2_1, 1 inv_8"),
    ({"sky130_fd_sc_hd__inv_8": 3, "sky130_fd_sc_hd__nand2_1": 1}, "3 inv_8, 1 nand2_1"),
])
def test_cells_used_from_stat(counts, text):
    print(f"reading the cells of a stat report: {text}")
    assert mapping.cells_used(_stat(counts)) == counts
    assert mapping.cells_text(mapping.cells_used(_stat(counts))) == text


@pytest.mark.parametrize("report", ["6 cells\n", json.dumps({"design": {"num_cells": 6}})])
def test_garbled_stat_fails(report):
    with pytest.raises(ValueError):
        mapping.cells_used(report)


@pytest.mark.parametrize("function, expression, count", [
    ("(!A&!B&!C)", "((~A & ~B) & ~C)", 5),
    ("(!A0&!S) | (!A1&S)", "((~A0 & ~S) | (~A1 & S))", 6),
    ("A B' + C^D", "((A & ~B) | (C ^ D))", 4),
    ("(A)", "A", 0),
])
def test_liberty_function_in_verilog(function, expression, count):
    assert mapping.verilog_function(function) == (expression, count)


def test_unbalanced_function_fails():
    with pytest.raises(mapping.FunctionError):
        mapping.verilog_function("(!A&B")
