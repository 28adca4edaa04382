"""Liberty writer tests"""

import re

import numpy as np
import pytest

from dodrift import characterise, cli, liberty, shipped

from .conftest import ROOT

NOR3 = "sky130_fd_sc_hd__nor3_1"


def _tables(cell, failed_arc=None):
    arcs = []
    for at, timing in enumerate(cell.timings):
        tables = {}
        for number, quantity in enumerate(characterise.QUANTITIES):
            slews = list(timing.slews) + ([0.8] if number == 1 else [])
            slews.sort()
            loads = list(timing.loads)
            values = [[0.01 * (1 + number) + slew * 0.3 + load * 4 + at * 0.001 for load in loads] for slew in slews]
            bad = at == failed_arc and number == 1
            tables[quantity] = characterise.Table(slews, loads, [] if bad else values, [], [], not bad,
                                                  "needs more than 24 points per axis" if bad else "")
        arcs.append(characterise.ArcTables(timing.pin, timing.related_pin, timing.timing_sense, timing.timing_type, [{}], tables))
    return characterise.CellTables(cell.name, "fresh", arcs, {pin: [0.0021, 0.0019] for pin in cell.inputs})


def _same_view(written, expected):
    assert {name: (pin.direction, pin.function, pin.related_power_pin, pin.related_ground_pin) for name, pin in written.pins.items()} == \
        {name: (pin.direction, pin.function, pin.related_power_pin, pin.related_ground_pin) for name, pin in expected.pins.items()}
    assert written.pg_pins == expected.pg_pins
    assert written.footprint == expected.footprint


def test_written_cell_matches_the_shipped_cell(view, tmp_path):
    cell = view.cells[NOR3]
    path = liberty.write_cell(tmp_path / "nor3.lib", view.header, cell, _tables(cell), 5.0048, "fresh", "test library")
    written = shipped.read(path, [NOR3])
    _same_view(written.cells[NOR3], cell)
    assert [(t.pin, t.related_pin, t.timing_sense, t.timing_type) for t in written.cells[NOR3].timings] == \
        [(t.pin, t.related_pin, t.timing_sense, t.timing_type) for t in cell.timings]
    assert written.header.thresholds == view.header.thresholds and written.header.units == view.header.units
    assert written.header.operating_conditions == view.header.operating_conditions
    assert shipped.waveform_matches(written.header)
    assert written.header.waveform.slews == view.header.waveform.slews


def test_one_template_per_table_size(view, tmp_path):
    cell = view.cells[NOR3]
    text = liberty.write_cell(tmp_path / "nor3.lib", view.header, cell, _tables(cell), 5.0048, "fresh", "test").read_text()
    templates = re.findall(r'lu_table_template \("(del_\d+_\d+)"\)', text)
    assert sorted(templates) == ["del_7_7", "del_8_7"]
    for template, first, second in re.findall(r'\("(del_\d+_\d+)"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)', text):
        rows, columns = map(int, template.split("_")[1:])
        assert (len(first.split(",")), len(second.split(","))) == (rows, columns)


def test_values_are_written_by_slew_rows(view, tmp_path):
    cell = view.cells[NOR3]
    tables = _tables(cell)
    path = liberty.write_cell(tmp_path / "nor3.lib", view.header, cell, tables, 5.0048, "fresh", "test")
    library = liberty.parse_liberty(path.read_text())
    group = library.get_groups("cell")[0].get_groups("pin")[-1].get_groups("timing")[0].get_group("cell_fall")
    assert np.allclose(group.get_array("values"), tables.arcs[0].tables["cell_fall"].values, atol=1e-7)


def test_arc_that_did_not_converge_is_left_out(view, tmp_path):
    cell = view.cells[NOR3]
    text = liberty.write_cell(tmp_path / "nor3.lib", view.header, cell, _tables(cell, failed_arc=1), 5.0048, "fresh", "t").read_text()
    assert text.count("timing ()") == 2 and 'related_pin : "B"' not in text


def test_merge_keeps_one_header_and_every_cell(view, tmp_path):
    nor3, nand2 = view.cells[NOR3], view.cells["sky130_fd_sc_hd__nand2_1"]
    first = liberty.write_cell(tmp_path / "a.lib", view.header, nor3, _tables(nor3), 5.0048, "fresh", "t")
    second = liberty.write_cell(tmp_path / "b.lib", view.header, nand2, _tables(nand2), 3.7536, "fresh", "t")
    names = [re.search(r'^library \("([^"]+)"\)', path.read_text(), re.M)[1] for path in (first, second)]
    assert names == [f"dodrift_{NOR3}__fresh", "dodrift_sky130_fd_sc_hd__nand2_1__fresh"]
    merged = liberty.merge([first, second], tmp_path / "fresh.lib", "fresh", "merged").read_text()
    assert merged.count("library (") == 1 and merged.count("normalized_driver_waveform") == 1
    assert 'library ("dodrift_sky130_fd_sc_hd__fresh") {' in merged
    assert merged.count('lu_table_template ("del_7_7")') == 1
    assert set(shipped.read(tmp_path / "fresh.lib", [NOR3, "sky130_fd_sc_hd__nand2_1"]).cells) == {NOR3, "sky130_fd_sc_hd__nand2_1"}


def test_merge_of_nothing_fails(tmp_path):
    with pytest.raises(ValueError):
        liberty.merge([], tmp_path / "fresh.lib", "fresh", "merged")


def test_built_ci_library_matches_the_shipped_cell(view):
    path = cli.cell_library_path(ROOT / "build", "fresh", NOR3)
    assert path.exists(), f"{path} is built by make check before the tests"
    written = shipped.read(path, [NOR3]).cells[NOR3]
    _same_view(written, view.cells[NOR3])
    assert [(t.related_pin, t.timing_sense) for t in written.timings] == [(t.related_pin, t.timing_sense) for t in view.cells[NOR3].timings]


# Whole cells

def _finished(pdk, view, build, failed_arc=None, corner="ten_year_harsh"):
    """Write one nor3_1 record and its libraries as characterise does, with one arc's grid left out if asked."""
    tables = _tables(view.cells[NOR3], failed_arc)
    tables.corner = corner
    cli._finish(pdk, view, build, corner, NOR3, tables, None)
    return cli.cell_library_path(build, corner, NOR3), liberty.proof_library_path(build, corner, NOR3)


def test_cell_that_lost_an_arc_is_left_out_whole(pdk, view, tmp_path):
    print("a nor3_1 whose B to Y arc is left out")
    library, proof = _finished(pdk, view, tmp_path, failed_arc=1)
    assert not library.exists() and proof.exists()
    assert cli.left_out_whole(tmp_path, "ten_year_harsh", NOR3)
    assert cli.record_arcs(tmp_path, "ten_year_harsh", NOR3) == (["A-Y/negative_unate", "C-Y/negative_unate"],
                                                                 ["B-Y/negative_unate"])

    # The proof library keeps the arcs that passed under a name of its own
    kept = liberty.timing_tables(proof, NOR3)
    assert set(kept) == {("A", "Y", "negative_unate"), ("C", "Y", "negative_unate")}
    assert f'library ("dodrift_{NOR3}__ten_year_harsh__proof")' in proof.read_text()
    assert liberty.proven_library(tmp_path, "ten_year_harsh", NOR3) == proof

    # The merged library leaves the cell out
    nand2 = "sky130_fd_sc_hd__nand2_1"
    other = _tables(view.cells[nand2])
    other.corner = "ten_year_harsh"
    cli._finish(pdk, view, tmp_path, "ten_year_harsh", nand2, other, None)
    assert cli.main(["--build", str(tmp_path), "merge", "--corner", "ten_year_harsh", "--cells", "nor3_1", "nand2_1"]) == 0
    merged = (tmp_path / "lib" / "ten_year_harsh.lib").read_text()
    assert f'cell ("{nand2}")' in merged and f'cell ("{NOR3}")' not in merged


def test_cell_with_every_arc_is_written_to_both(pdk, view, tmp_path):
    print("a nor3_1 with every arc")
    library, proof = _finished(pdk, view, tmp_path)
    assert library.exists() and proof.exists()
    assert not cli.left_out_whole(tmp_path, "ten_year_harsh", NOR3)
    assert liberty.timing_tables(library, NOR3) == liberty.timing_tables(proof, NOR3)
    assert liberty.proven_library(tmp_path, "ten_year_harsh", NOR3) == library

    # A later build that loses an arc leaves no stale library behind
    library, proof = _finished(pdk, view, tmp_path, failed_arc=2)
    assert not library.exists() and proof.exists()


def test_cell_that_lost_every_arc_writes_neither(pdk, view, tmp_path):
    print("a nor3_1 whose every arc is left out")
    tables = _tables(view.cells[NOR3])
    for arc in tables.arcs:
        arc.tables["cell_fall"].converged = False
    tables.corner = "ten_year_harsh"
    cli._finish(pdk, view, tmp_path, "ten_year_harsh", NOR3, tables, None)
    assert not cli.cell_library_path(tmp_path, "ten_year_harsh", NOR3).exists()
    assert not liberty.proof_library_path(tmp_path, "ten_year_harsh", NOR3).exists()
    assert cli.record_arcs(tmp_path, "ten_year_harsh", NOR3) == ([], [f"{pin}-Y/negative_unate" for pin in "ABC"])
