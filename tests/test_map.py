"""Mapping proof tests"""

import json
import os
import shutil

import pytest

from dodrift.prove import mapping

from .conftest import CASES, ROOT

DESIGNS = CASES / "map"
TINY = DESIGNS / "tiny.lib"
NOR3 = ROOT / "liberty" / "fresh" / "sky130_fd_sc_hd__nor3_1.lib"
MUX2I = ROOT / "liberty" / "fresh" / "sky130_fd_sc_hd__mux2i_1.lib"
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


def _without_group(text, start):
    """text less the group whose header begins at start."""
    depth, at = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[:start] + text[at + 1:]
        at += 1


def _cell_mapping(library, cell, folder):
    short = cell.removeprefix(mapping.PREFIX)
    return mapping.Mapping(mapping.item_key("fresh", short), "fresh", library, library.name, short, f"{short}_function", folder, cell=cell)


def _fake_yosys(folder, action):
    """A yosys first on PATH that does action on the ABC script and runs the real one on any other."""
    real = shutil.which("yosys")
    assert real, "yosys is not on PATH"
    fake = folder / "bin" / "yosys"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncase \"$2\" in\n*/abc.ys)\n{action}\n;;\nesac\nexec {real} \"$@\"\n")
    fake.chmod(0o755)
    return fake.parent


def test_c17_maps_by_abc_and_is_proven(tmp_path):
    print("mapping c17 with the tiny library")
    done = mapping.map_design(_c17(tmp_path))
    assert (done.mapper, done.cells) == ("abc", {"tiny_nand2": 6})
    assert (done.equivalence, done.timing) == ("pass", "pass")
    assert not done.needs_row() and done.problems() == []


def test_library_cells_carry_their_arcs():
    print("reading the arcs of the tiny library")
    cells = mapping.library_cells(TINY)
    assert cells["tiny_nand2"].arcs == {("A", "Y"), ("B", "Y")} and cells["tiny_nand2"].reads == {"Y": ["A", "B"]}
    assert all(cell.missing_arcs() == [] for cell in cells.values())


def test_input_without_a_timing_group_is_kept_from_abc(tmp_path):
    print("mapping the function of mux2i_1 with its A0 timing group deleted")
    name = "sky130_fd_sc_hd__mux2i_1"
    text = MUX2I.read_text()
    library = tmp_path / "mux2i_1.lib"
    library.write_text(_without_group(text, text.rindex("timing ()", 0, text.index('related_pin : "A0"'))))
    assert mapping.library_cells(library)[name].missing_arcs() == [("A0", "Y")]
    done = mapping.map_design(_cell_mapping(library, name, tmp_path / "work"))
    print(f"  noted: {done.abc}")
    assert done.abc == f"ABC not run: {name} pin A0 has no arc to Y"
    assert not (tmp_path / "work" / "abc.ys").exists() and not (tmp_path / "work" / "abc.log").exists()
    assert (done.mapper, done.cells, done.equivalence, done.timing) == ("extract", {name: 1}, "pass", "pass")


def test_input_without_cell_rise_is_kept_from_abc(tmp_path):
    print("mapping the function of tiny_nand2 with no cell_rise from B")
    text = TINY.read_text()
    library = tmp_path / "tiny.lib"
    library.write_text(_without_group(text, text.index("cell_rise (", text.index('related_pin : "B"', text.index('cell ("tiny_nand2")')))))
    done = mapping.map_design(_cell_mapping(library, "tiny_nand2", tmp_path / "work"))
    print(f"  noted: {done.abc}")
    assert done.abc == "ABC not run: tiny_nand2 pin B has no arc to Y"
    assert not (tmp_path / "work" / "abc.log").exists()
    assert (done.mapper, done.cells, done.equivalence) == ("extract", {"tiny_nand2": 1}, "pass")
    assert "missing cell_rise" in done.timing


@pytest.mark.parametrize("how, ending, note", [
    ("killed by SIGSEGV", "ulimit -c 0\nkill -s SEGV $$", "ABC: yosys was killed by signal 11 (SIGSEGV)"),
    ("exiting with status 3", "echo 'ERROR: ABC script did not complete successfully.'\nexit 3",
     "ABC: yosys exited with status 3: ABC script did not complete successfully"),
])
def test_abc_that_crashes_or_aborts_falls_back_to_extract(tmp_path, monkeypatch, how, ending, note):
    print(f"mapping the function of tiny_nand2 with a yosys {how} on the ABC script")
    folder = _fake_yosys(tmp_path, ending)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    done = mapping.map_design(_cell_mapping(TINY, "tiny_nand2", tmp_path / "work"))
    print(f"  noted: {done.abc}")
    assert done.abc == note
    assert (done.mapper, done.cells, done.equivalence, done.timing) == ("extract", {"tiny_nand2": 1}, "pass", "pass")


@pytest.mark.parametrize("output, status, message", [
    ("", -11, "yosys was killed by signal 11 (SIGSEGV)"),
    ("ABC: Assertion `Delay > 0' failed.\n", -6, "yosys was killed by signal 6 (SIGABRT)"),
    ("ERROR: ABC script did not complete successfully.\n", 1, "yosys exited with status 1: ABC script did not complete successfully"),
    ("", 3, "yosys exited with status 3"),
    ("", None, f"timed out after {mapping.TIMEOUT} s"),
    ("ERROR: ABC: execution of command \"yosys-abc -s -f /tmp/yosys-abc-1SdLoL/abc.script\" failed: return code 139.\n"
     "ABC: Error: Cannot open file /tmp/yosys-abc-1SdLoL/output.blif\n", 1,
     'yosys exited with status 1: ABC: execution of command "yosys-abc -s -f abc.script" failed: return code 139; '
     "Error: Cannot open file output.blif"),
])
def test_yosys_message_gives_the_status(output, status, message):
    print(f"reading a yosys run of status {status}: {message}")
    assert mapping.yosys_message(output, status) == message


def test_yosys_message_reads_the_same_from_another_temporary_folder():
    print("reading one ABC failure from two temporary folders")
    output = "ERROR: ABC: execution of command \"yosys-abc -s -f {0}/abc.script\" failed: return code 139.\n"
    assert mapping.yosys_message(output.format("/tmp/yosys-abc-1SdLoL"), 1) == \
        mapping.yosys_message(output.format("/tmp/yosys-abc-Zq9x2A"), 1)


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
