import pytest

from dodrift import cli, pending

from .conftest import CASES, ROOT


def test_well_formed_list_passes():
    assert pending.problems((CASES / "pending_good.txt").read_text()) == []


@pytest.mark.parametrize("row, message", [
    ("dodrift:arcs:sky130_fd_sc_hd__nor3_1/fresh/delay/A-Y/rise  over the bound at one point", "accuracy check arcs"),
    ("dodrift_full:reference:fresh/plain  the kit median is too far off", "accuracy check reference"),
    ("spec:proof:median  the kit median stands open for now", "built and must pass"),
    ("miss:heldout:nor3_1  worst entry 6% off at ten_year_harsh", "miss of the accuracy proof"),
    ("spec:corner:ten_year_harsh  not built", "3 words or more"),
    ("a row without any key", "not a key and a reason"),
])
def test_rows_that_may_not_stand(row, message):
    text = (CASES / "pending_good.txt").read_text() + row + "\n"
    assert any(message in problem for problem in pending.problems(text))


def test_reason_of_exactly_three_words_passes():
    assert pending.problems("spec:corner:ten_year_harsh  not built yet\n") == []


def test_unbuilt_accuracy_proof_may_be_listed():
    assert not pending.ACCURACY_PROOFS["heldout"]
    assert pending.problems("spec:proof:heldout  not built yet, it needs the fit\n") == []


def test_duplicate_row_fails():
    row = "spec:corner:ten_year_harsh  not built yet\n"
    assert any("twice" in problem for problem in pending.problems(row * 2))


def test_missing_list_fails():
    assert pending.problems(None) == ["signoff/pending is missing"]


def test_project_list_stands(capsys):
    assert cli.main(["pending", "--pending", str(ROOT / "signoff" / "pending")]) == 0
    assert "spec:" in capsys.readouterr().out


def test_missing_list_fails_the_command(tmp_path):
    assert cli.main(["pending", "--pending", str(tmp_path / "absent")]) == 1
