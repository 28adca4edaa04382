"""List of unmet figures tests"""

import json
import shutil
import subprocess

import pytest

from dodrift import cli, pending

from .conftest import CASES, ROOT

NAMES = pending.config_names(ROOT / "signoff")
CONFIGS = pending.configurations(ROOT / "signoff")
NOR3 = "sky130_fd_sc_hd__nor3_1"
LEFT_OUT = f"spec:arc:{NOR3}/fresh/C-Y/negative_unate"


def test_every_configuration_is_named():
    assert set(NAMES) == {"dodrift", "dodrift_cells", "dodrift_full", "dodrift_full_cells"}


def test_configuration_name_key_is_used(tmp_path):
    (tmp_path / "file.toml").write_text('name = "other"\nkind = "models"\n')
    assert pending.config_names(tmp_path) == ("other",)


@pytest.mark.parametrize("text, message", [(None, "no sign-off configuration"), ("kind = [\n", "cannot be read"),
                                           ('name = "x-$variant"\n', "cannot follow")])
def test_unreadable_configurations_fail(tmp_path, text, message):
    if text is not None:
        (tmp_path / "broken.toml").write_text(text)
    with pytest.raises(ValueError, match=message):
        pending.config_names(tmp_path)


def test_well_formed_list_passes():
    assert pending.problems((CASES / "pending_good.txt").read_text(), NAMES) == []


@pytest.mark.parametrize("row, message", [
    ("dodrift:arcs:sky130_fd_sc_hd__nor3_1/fresh/delay/A-Y/rise  over the bound at one point", "accuracy check arcs"),
    ("dodrift_full:reference:fresh/plain  the kit median is too far off", "accuracy check reference"),
    ("dodrift_cells:arcs:sky130_fd_sc_hd__nor3_1/fresh/delay/A-Y/rise  over the bound at one point", "accuracy check arcs"),
    ("dodrift_full_cells:reference:fresh/plain  the kit median is too far off", "accuracy check reference"),
    ("spec:proof:median  the kit median stands open for now", "built and must pass"),
    ("miss:heldout:nor3_1  worst entry 6% off at ten_year_harsh", "miss of the accuracy proof"),
    ("spec:corner:ten_year_harsh  not built", "3 words or more"),
    ("a row without any key", "not a key and a reason"),
])
def test_rows_that_may_not_stand(row, message):
    text = (CASES / "pending_good.txt").read_text() + row + "\n"
    assert any(message in problem for problem in pending.problems(text, NAMES))


def test_reason_of_exactly_three_words_passes():
    assert pending.problems("spec:corner:ten_year_harsh  not built yet\n", NAMES) == []


def test_unbuilt_accuracy_proof_may_be_listed(monkeypatch):
    print("a row for an accuracy proof that is not built yet")
    monkeypatch.setitem(pending.ACCURACY_PROOFS, "path", False)
    assert pending.problems("spec:proof:path  not built yet, it needs the aged path\n", NAMES) == []


def test_built_path_proof_may_not_be_listed():
    print("a row that puts the built path proof on the list, whole and for one corner")
    assert pending.ACCURACY_PROOFS["path"]
    for key in ("spec:proof:path", "spec:proof:path/ten_year_harsh"):
        assert any("built and must pass" in problem
                   for problem in pending.problems(f"{key}  the aged path stands open for now\n", NAMES))


def test_built_heldout_proof_may_not_be_listed():
    assert pending.ACCURACY_PROOFS["heldout"]
    assert any("built and must pass" in problem
               for problem in pending.problems("spec:proof:heldout  the unseen vectors stand open for now\n", NAMES))


def test_built_sigma_proof_may_not_be_listed():
    print("a row that puts the built sigma proof on the list")
    assert pending.ACCURACY_PROOFS["sigma"]
    assert any("built and must pass" in problem
               for problem in pending.problems("spec:proof:sigma  the Monte Carlo of nor3_1 stands open for now\n", NAMES))


def test_duplicate_row_fails():
    row = "spec:corner:ten_year_harsh  not built yet\n"
    assert any("twice" in problem for problem in pending.problems(row * 2, NAMES))


def test_missing_list_fails():
    assert pending.problems(None, NAMES) == ["signoff/pending is missing"]


def test_list_with_no_configuration_fails():
    assert pending.problems("spec:corner:ten_year_harsh  not built yet\n", ()) != []


def test_project_list_stands(capsys):
    assert cli.main(["pending", "--pending", str(ROOT / "signoff" / "pending"), "--signoff", str(ROOT / "signoff")]) == 0
    assert "spec:" in capsys.readouterr().out


def test_missing_list_fails_the_command(tmp_path):
    assert cli.main(["pending", "--pending", str(tmp_path / "absent"), "--signoff", str(ROOT / "signoff")]) == 1


def _make_pending(pending_file, build=None, cells=None):
    """Run the pending step exactly as make check runs it."""
    command = ["make", "-s", "--no-print-directory", "pending", f"PENDING={pending_file}"]
    command += [f"BUILD={build}"] if build else []
    # A case build holds the fresh corner only
    command += [f"CI_CELLS={cells}", "AGED_CELLS="] if cells else []
    print("running", " ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_planted_full_reference_row_fails_make_check(tmp_path):
    planted = tmp_path / "pending"
    planted.write_text((ROOT / "signoff" / "pending").read_text()
                       + "dodrift_full:reference:fresh/plain  the kit median is too far off\n")
    finished = _make_pending(planted)
    assert finished.returncode != 0
    assert "dodrift_full:reference:fresh/plain puts the accuracy check reference on the list" in finished.stderr


def _left_out_build(tmp_path, record=None):
    tables = tmp_path / "build" / "tables" / "fresh"
    tables.mkdir(parents=True)
    target = tables / "sky130_fd_sc_hd__nor3_1.json"
    if record is None:
        shutil.copy(CASES / "left_out_nor3_1.json", target)
    else:
        target.write_text(record)
    return tmp_path / "build"


def _list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("spec:corner:ten_year_harsh  not built yet\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_left_out_arc_with_no_row_fails_make_check(tmp_path):
    finished = _make_pending(_list(tmp_path), _left_out_build(tmp_path), "nor3_1")
    assert finished.returncode != 0
    assert f"{LEFT_OUT} is left out of the library and no row names it" in finished.stderr


def _presence(corner, reason="left out whole for C-Y/negative_unate, whose grid did not converge"):
    """The presence row of the case cell under every configuration that signs it off at the corner."""
    return [f"{pending.presence_key(name, NOR3, corner)}  {reason}" for name, (corners, cells) in CONFIGS.items()
            if corner in corners and NOR3 in cells]


def test_left_out_arc_with_its_row_passes_make_check(tmp_path):
    row = f"{LEFT_OUT}  cell_fall reached 25 loads; worst centre miss 1.37 times its bound"
    finished = _make_pending(_list(tmp_path, row, *_presence("fresh")), _left_out_build(tmp_path), "nor3_1")
    assert finished.returncode == 0, finished.stderr


def test_cell_left_out_whole_with_no_presence_row_fails_make_check(tmp_path):
    print("a cell that lost one arc, listed by its spec:arc row only")
    row = f"{LEFT_OUT}  cell_fall reached 25 loads; worst centre miss 1.37 times its bound"
    finished = _make_pending(_list(tmp_path, row), _left_out_build(tmp_path), "nor3_1")
    assert finished.returncode != 0
    assert f"{pending.presence_key('dodrift', NOR3, 'fresh')}: the cell is left out whole for C-Y/negative_unate" in finished.stderr


@pytest.mark.parametrize("reason", ["left out whole for one arc", "left out whole for B-Y/negative_unate",
                                    "left out whole for C-Y/positive_unate", "left out whole for AC-Y/negative_unate"])
def test_presence_row_that_does_not_name_the_lost_arc_fails(tmp_path, reason):
    print(f"a presence row that reads: {reason}")
    rows = [f"{LEFT_OUT}  cell_fall worst centre miss 1.37 times its bound", *_presence("fresh", reason)]
    assert _judge(tmp_path, rows) == 1


def test_presence_row_of_a_cell_written_whole_fails(tmp_path):
    print("a presence row for a cell whose every arc is written")
    record = json.loads((CASES / "left_out_nor3_1.json").read_text())
    record["arcs"][2]["tables"]["cell_fall"].update(converged=True, failed="")
    assert _judge(tmp_path, _presence("fresh"), json.dumps(record)) == 1
    assert _judge(tmp_path / "again", [], json.dumps(record)) == 0


def test_presence_rows_follow_each_configuration():
    print("which configurations sign off nor3_1 at each corner")
    assert {name for name, (corners, cells) in CONFIGS.items() if "ten_year_harsh" in corners and NOR3 in cells} == \
        {"dodrift", "dodrift_cells"}
    assert {name for name, (corners, cells) in CONFIGS.items() if "fresh" in corners and NOR3 in cells} == set(NAMES)


def test_configuration_includes_add_corners_and_cells(tmp_path):
    print("a configuration that includes a limits file")
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "part.limits.toml").write_text('[[corner]]\nname = "slow"\n[library]\ncells = ["a"]\n')
    (folder / "whole.toml").write_text('include = "signoff/part.limits.toml"\n[[corner]]\nname = "fresh"\n')
    assert pending.configurations(folder) == {"whole": (frozenset({"slow", "fresh"}), frozenset({"a"}))}
    (folder / "whole.toml").write_text('include = "signoff/absent.toml"\n')
    with pytest.raises(OSError):
        pending.configurations(folder)


def _judge(tmp_path, rows, record=None, build=True):
    """The exit status of dodrift pending on nor3_1 with a case build and the given rows."""
    folder = _left_out_build(tmp_path, record) if build else tmp_path
    return cli.main(["--build", str(folder), "pending", "--pending", str(_list(tmp_path, *rows)), "--signoff", str(ROOT / "signoff"),
                     "--cells", "nor3_1"])


@pytest.mark.parametrize("reason", ["cell_fall reached 25 loads and is left out", "worst centre miss 1.37 times its bound",
                                    "cell_fall worst centre miss 1.38 times its bound",
                                    "cell_fall worst centre miss 11.37 times its bound"])
def test_row_without_the_measured_miss_fails(tmp_path, reason):
    assert _judge(tmp_path, [f"{LEFT_OUT}  {reason}", *_presence("fresh")]) == 1


@pytest.mark.parametrize("arc", ["A-Y/negative_unate", "D-Y/negative_unate", "C-Y/positive_unate"])
def test_row_for_a_written_or_absent_arc_fails(tmp_path, arc):
    rows = [f"{LEFT_OUT}  cell_fall worst centre miss 1.37 times its bound", *_presence("fresh"),
            f"spec:arc:sky130_fd_sc_hd__nor3_1/fresh/{arc}  cell_fall worst centre miss 1.37 times its bound"]
    assert _judge(tmp_path, rows) == 1


@pytest.mark.parametrize("record", ['{"cell": "sky130_fd_sc_hd__nor3_1"', '{"cell": "sky130_fd_sc_hd__nor3_1", "arcs": []}',
                                    json.dumps({"cell": "x", "corner": "fresh", "arcs": [{"pin": "Y"}], "capacitance": {}})])
def test_garbled_table_record_fails(tmp_path, record):
    assert _judge(tmp_path, [], record) == 1


def test_cell_with_no_tables_fails(tmp_path):
    assert _judge(tmp_path, [], build=False) == 1


def _aged_build(tmp_path, heldout):
    """A case build whose nor3_1 at ten_year_harsh lost C to Y cell_fall to a held-out miss of the given share of its bound."""
    record = json.loads((CASES / "left_out_nor3_1.json").read_text())
    record["corner"] = "ten_year_harsh"
    table = record["arcs"][2]["tables"]["cell_fall"]
    table["worst_centre"], table["worst_heldout"], table["failed"] = 0.61, heldout, "misses the direct runs"
    folder = tmp_path / "build" / "tables" / "ten_year_harsh"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__nor3_1.json").write_text(json.dumps(record))
    return tmp_path / "build"


@pytest.mark.parametrize("reason, status", [("cell_fall misses the direct runs by 1.79 times its bound", 0),
                                            ("cell_fall misses the direct runs by 0.61 times its bound", 1),
                                            ("cell_fall misses the direct runs", 1)])
def test_aged_arc_left_out_for_a_heldout_miss_quotes_that_miss(tmp_path, reason, status):
    print(f"judging an aged left-out arc listed as: {reason}")
    build = _aged_build(tmp_path, 1.79)
    key = LEFT_OUT.replace("/fresh/", "/ten_year_harsh/")
    rows = _list(tmp_path, f"{key}  {reason}", *_presence("ten_year_harsh"))
    assert cli.main(["--build", str(build), "pending", "--pending", str(rows), "--signoff", str(ROOT / "signoff"),
                     "--aged-corners", "ten_year_harsh", "--aged-cells", "nor3_1"]) == status


def test_aged_arc_left_out_with_no_row_fails(tmp_path):
    print("judging an aged left-out arc that no row names")
    build = _aged_build(tmp_path, 1.79)
    assert cli.main(["--build", str(build), "pending", "--pending", str(_list(tmp_path)), "--signoff", str(ROOT / "signoff"),
                     "--aged-corners", "ten_year_harsh", "--aged-cells", "nor3_1"]) == 1


@pytest.mark.parametrize("pattern", ["*:liberty:{cell}/fresh/present", "dodrift*:liberty:{cell}/*/present"])
def test_presence_row_with_a_pattern_covers_each_configuration(tmp_path, pattern):
    print(f"one presence row {pattern} for every configuration")
    rows = [f"{LEFT_OUT}  cell_fall worst centre miss 1.37 times its bound",
            f"{pattern.format(cell=NOR3)}  left out whole for C-Y/negative_unate, whose grid did not converge"]
    assert _judge(tmp_path, rows) == 0


def test_presence_row_that_names_a_written_arc_fails(tmp_path):
    print("a presence row that names an arc the library writes")
    rows = [f"{LEFT_OUT}  cell_fall worst centre miss 1.37 times its bound",
            *_presence("fresh", "left out whole for C-Y/negative_unate and A-Y/negative_unate")]
    assert _judge(tmp_path, rows) == 1


def test_pattern_row_over_cells_written_whole_fails(tmp_path):
    print("a presence row with a pattern that covers only a cell written whole")
    record = json.loads((CASES / "left_out_nor3_1.json").read_text())
    record["arcs"][2]["tables"]["cell_fall"].update(converged=True, failed="")
    assert _judge(tmp_path, [f"*:liberty:{NOR3}/fresh/present  left out whole for no arc at all"], json.dumps(record)) == 1
