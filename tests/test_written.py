"""Written library check tests"""

import argparse
import dataclasses
import json
import re

import pytest

from dodrift import liberty
from dodrift.prove import written

from .conftest import CASES, ROOT

MUX = "sky130_fd_sc_hd__mux2i_1"
NOR3 = "sky130_fd_sc_hd__nor3_1"
MUX_TEXT = (ROOT / "liberty" / "fresh" / f"{MUX}.lib").read_text()
NOR3_FRESH = (ROOT / "liberty" / "fresh" / f"{NOR3}.lib").read_text()
NOR3_AGED = (ROOT / "liberty" / "five_year_industrial" / f"{NOR3}.lib").read_text()
AGED = "five_year_industrial"
TIMING = re.compile(r"^            timing \(\) \{\n.*?^            \}\n", re.M | re.S)


def _save(tmp_path, text, name=f"{MUX}.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def _group(text, related_pin, sense):
    """The text of the one timing group with this related pin and sense."""
    found = [match[0] for match in TIMING.finditer(text)
             if f'related_pin : "{related_pin}";' in match[0] and f"timing_sense : {sense};" in match[0]]
    assert len(found) == 1
    return found[0]


def _without_table(text, related_pin, sense, kind):
    group = _group(text, related_pin, sense)
    edited, count = re.subn(rf"^ {{16}}{kind} \(\"[^\"]*\"\) \{{\n.*?^ {{16}}\}}\n", "", group, count=1, flags=re.M | re.S)
    assert count == 1
    return text.replace(group, edited)


# Complete libraries

def test_complete_libraries_pass(view, tmp_path):
    print("checking the committed fresh mux2i_1 with LVF and the aged nor3_1")
    assert written.library_problems(_save(tmp_path, MUX_TEXT), view.cells, {MUX}, "fresh") == []
    assert written.library_problems(_save(tmp_path, NOR3_AGED, f"{NOR3}.lib"), view.cells, {NOR3}, AGED) == []


def test_check_counts_cells_and_groups(view, tmp_path):
    print("counting the cells and timing groups of mux2i_1")
    check = written.check_library(_save(tmp_path, MUX_TEXT), view.cells, {MUX}, "fresh")
    assert (check.cells, check.groups, check.problems) == (1, 4, [])
    assert check.line().endswith("1 cell, 4 timing groups, pass")


# Timing groups

def test_removed_group_fails_and_is_named(view, tmp_path):
    print("checking mux2i_1 without its A1 to Y group")
    path = _save(tmp_path, MUX_TEXT.replace(_group(MUX_TEXT, "A1", "negative_unate"), ""))
    problems = written.library_problems(path, view.cells, {MUX}, "fresh")
    missing = [problem for problem in problems if "missing" in problem]
    assert len(missing) == 1
    assert all(word in missing[0] for word in (str(path), "mux2i_1", "A1 to Y", "negative_unate", "fresh"))


def test_repeated_group_fails(view, tmp_path):
    print("checking mux2i_1 with its S to Y positive_unate group written twice")
    group = _group(MUX_TEXT, "S", "positive_unate")
    problems = written.library_problems(_save(tmp_path, MUX_TEXT.replace(group, group * 2)), view.cells, {MUX}, "fresh")
    assert len(problems) == 1
    assert "S to Y (positive_unate)" in problems[0] and "repeated" in problems[0]


def test_input_without_arc_fails_against_a_matching_view(view, tmp_path):
    print("checking mux2i_1 without its A0 group against a shipped view that lacks it as well")
    cell = view.cells[MUX]
    edited = dataclasses.replace(cell, timings=tuple(timing for timing in cell.timings if timing.related_pin != "A0"))
    path = _save(tmp_path, MUX_TEXT.replace(_group(MUX_TEXT, "A0", "negative_unate"), ""))
    problems = written.library_problems(path, {MUX: edited}, {MUX}, "fresh")
    assert len(problems) == 1
    assert all(word in problems[0] for word in ("mux2i_1", "A0 to Y", "fresh", "OpenSTA drops"))


def test_cell_outside_the_shipped_view_fails(view, tmp_path):
    print("checking mux2i_1 against a shipped view without it")
    problems = written.library_problems(_save(tmp_path, MUX_TEXT), {NOR3: view.cells[NOR3]}, set(), "fresh")
    assert len(problems) == 1 and "mux2i_1" in problems[0] and "shipped view" in problems[0]


def test_cell_that_must_be_held_fails_when_absent(view, tmp_path):
    print("checking a mux2i_1 library that is expected to hold nor3_1 as well")
    problems = written.library_problems(_save(tmp_path, MUX_TEXT), view.cells, {MUX}, "fresh", expected=[MUX, NOR3])
    assert len(problems) == 1 and "nor3_1" in problems[0]


# Tables

def test_positive_unate_group_without_cell_rise_fails(view, tmp_path):
    print("checking mux2i_1 with no cell_rise on S to Y positive_unate")
    path = _save(tmp_path, _without_table(MUX_TEXT, "S", "positive_unate", "cell_rise"))
    problems = written.library_problems(path, view.cells, {MUX}, "fresh")
    assert any("S to Y (positive_unate)" in problem and "no cell_rise" in problem for problem in problems)


def test_missing_sigma_fails_only_where_lvf_is_carried(view, tmp_path):
    print("checking mux2i_1 with no ocv_sigma_fall_transition on A0 to Y, with and without LVF")
    path = _save(tmp_path, _without_table(MUX_TEXT, "A0", "negative_unate", "ocv_sigma_fall_transition"))
    problems = written.library_problems(path, view.cells, {MUX}, "fresh")
    assert len(problems) == 1 and "A0 to Y" in problems[0] and "no ocv_sigma_fall_transition" in problems[0]
    assert written.library_problems(path, view.cells, set(), "fresh") == []
    assert written.library_problems(_save(tmp_path, MUX_TEXT, "whole.lib"), view.cells, set(), "fresh") == []


def test_short_values_row_fails(view, tmp_path):
    print("checking mux2i_1 with the first cell_fall row of S to Y positive_unate one value short")
    group = _group(MUX_TEXT, "S", "positive_unate")
    edited = group.replace('values("0.0626261, 0.0667045, 0.0753630, 0.0938550, 0.1344150, 0.2254180, 0.4313770"',
                           'values("0.0626261, 0.0667045, 0.0753630, 0.0938550, 0.1344150, 0.2254180"')
    assert edited != group
    problems = written.library_problems(_save(tmp_path, MUX_TEXT.replace(group, edited)), view.cells, {MUX}, "fresh")
    assert len(problems) == 1 and "cell_fall" in problems[0] and "not 7 by 7" in problems[0]


def test_sigma_on_another_grid_fails(view, tmp_path):
    print("checking nor3_1 with an ocv_sigma_cell_rise index_2 moved off its cell_rise grid")
    group = _group(NOR3_AGED, "A", "negative_unate")
    sigma = re.search(r"ocv_sigma_cell_rise .*?index_2\(\"([^\"]*)\"\)", group, re.S)
    moved = group[:sigma.start(1)] + sigma[1].replace("0.0005000000", "0.0006000000", 1) + group[sigma.end(1):]
    assert moved != group
    problems = written.library_problems(_save(tmp_path, NOR3_AGED.replace(group, moved)), view.cells, {NOR3}, AGED)
    assert len(problems) == 1 and "ocv_sigma_cell_rise on another grid than cell_rise" in problems[0]


# Files that cannot be checked

@pytest.mark.parametrize("name", ["garbled.lib", "garbled_syntax.lib"])
def test_garbled_library_fails(view, name):
    print(f"checking {name}")
    problems = written.library_problems(CASES / name, view.cells, set(), "fresh")
    assert len(problems) == 1 and "cannot be parsed" in problems[0]


def test_missing_library_fails(view, tmp_path):
    print("checking a library that was never written")
    problems = written.library_problems(tmp_path / "absent.lib", view.cells, set(), "fresh")
    assert len(problems) == 1 and "does not exist" in problems[0]


def test_library_without_cells_fails(view, tmp_path):
    print("checking a library with its header only")
    header = MUX_TEXT[:MUX_TEXT.index('    cell ("')] + "}\n"
    problems = written.library_problems(_save(tmp_path, header), view.cells, set(), "fresh")
    assert len(problems) == 1 and "no cell group" in problems[0]


# Merged libraries

def test_merged_library_names_the_broken_cell(view, tmp_path):
    print("checking a merged mux2i_1 and nor3_1 whose nor3_1 lacks a fall_transition")
    first = _save(tmp_path, MUX_TEXT)
    second = _save(tmp_path, _without_table(NOR3_FRESH, "B", "negative_unate", "fall_transition"), f"{NOR3}.lib")
    merged = liberty.merge([first, second], tmp_path / "fresh.lib", "fresh", "merged")
    problems = written.library_problems(merged, view.cells, {MUX, NOR3}, "fresh")
    assert len(problems) == 1
    assert "nor3_1 B to Y" in problems[0] and "no fall_transition" in problems[0] and "mux2i_1" not in problems[0]


# The command

def _run(build, *options):
    parser = argparse.ArgumentParser()
    parser.add_argument("--build")
    parser.add_argument("--kit", default="sky130A")
    proofs = parser.add_subparsers(dest="proof", required=True)
    written.register(proofs)
    arguments = parser.parse_args(["--build", str(build), "libraries", *options])
    return arguments.handler(arguments)


def _record(folder, cell, lost):
    """A table record of the case cell under another name, with its C to Y arc lost or not."""
    record = json.loads((CASES / "left_out_nor3_1.json").read_text())
    record["cell"] = cell
    if not lost:
        record["arcs"][2]["tables"]["cell_fall"].update(converged=True, failed="")
    target = folder / "tables" / "fresh" / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record))


def _build(tmp_path, mux_text=MUX_TEXT):
    """A build whose mux2i_1 is written whole and whose nor3_1 lost an arc."""
    folder = tmp_path / "build"
    (folder / "lib" / "fresh").mkdir(parents=True)
    own = _save(folder / "lib" / "fresh", mux_text)
    liberty.merge([own], folder / "lib" / "ci" / "fresh.lib", "fresh", "merged")
    _record(folder, MUX, lost=False)
    _record(folder, NOR3, lost=True)
    return folder


def test_command_passes_a_sound_build(tmp_path, capsys):
    with capsys.disabled():
        print("running prove libraries on a build that holds mux2i_1 and leaves nor3_1 out")
    assert _run(_build(tmp_path), "--corners", "fresh", "--cells", "mux2i_1", "nor3_1", "--lvf", "mux2i_1") == 0
    output = capsys.readouterr()
    assert "fresh/nor3_1: left out whole for C-Y/negative_unate" in output.out
    assert "1 cell, 4 timing groups, pass" in output.out and output.out.rstrip().endswith("prove libraries: pass")
    assert output.err == ""


def test_command_fails_a_broken_build(tmp_path, capsys):
    with capsys.disabled():
        print("running prove libraries on a build whose mux2i_1 lacks its A1 group and whose merged library is missing")
    build = _build(tmp_path, MUX_TEXT.replace(_group(MUX_TEXT, "A1", "negative_unate"), ""))
    (build / "lib" / "ci" / "fresh.lib").unlink()
    assert _run(build, "--corners", "fresh", "--cells", "mux2i_1", "--lvf", "mux2i_1") == 1
    output = capsys.readouterr()
    assert output.out.rstrip().endswith("prove libraries: FAIL")
    assert "prove libraries: " in output.err and "A1 to Y" in output.err and "does not exist" in output.err


def test_command_fails_when_nothing_is_checked(tmp_path, capsys):
    with capsys.disabled():
        print("running prove libraries with every cell left out and no merged library")
    assert _run(tmp_path / "build", "--corners", AGED, "--cells", "mux2i_1", "--merged", "none") == 1
    assert "no library was checked" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    ("record of a lost arc", "though its record leaves out C-Y/negative_unate"),
    ("no library", "every arc of the cell passed, and its library is not written"),
    ("no record", "is missing, so its library cannot be judged"),
])
def test_library_against_its_record(tmp_path, capsys, change, message):
    with capsys.disabled():
        print(f"running prove libraries on a build with {change} for mux2i_1")
    build = _build(tmp_path)
    if change == "record of a lost arc":
        _record(build, MUX, lost=True)
    elif change == "no library":
        (build / "lib" / "fresh" / f"{MUX}.lib").unlink()
    else:
        (build / "tables" / "fresh" / f"{MUX}.json").unlink()
    assert _run(build, "--corners", "fresh", "--cells", "mux2i_1", "--lvf", "mux2i_1", "--merged", "none") == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : combinational;", "timing_type : combinational_rise;", "the timing group is missing"),
    ('sigma_type : "early_and_late";', 'sigma_type : "early";', "sigma_type early, not early_and_late"),
])
def test_timing_type_and_sigma_type_are_checked(view, tmp_path, old, new, message):
    print(f"checking a mux2i_1 whose first {old} reads {new}")
    problems = written.library_problems(_save(tmp_path, MUX_TEXT.replace(old, new, 1)), view.cells, {MUX}, "fresh")
    assert problems and all(message in problem or "not in the shipped cell" in problem for problem in problems)
    assert any(message in problem for problem in problems)
