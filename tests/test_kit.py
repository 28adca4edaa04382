"""Model include and kit access tests"""

import re

import pytest

from dodrift import bench, kit

NOR3 = "sky130_fd_sc_hd__nor3_1"


def test_model_include_matches_the_full_section(pdk, view, tmp_path):
    cell = view.cells[NOR3]
    conditions = bench.Conditions(1.8, 25.0, view.header.thresholds, view.header.slew_derate)
    arcs = bench.arcs_of(cell)
    runs = [bench.Run(0, 0, 0.1224745, 0.0051086)]
    include = kit.model_include(pdk, tmp_path / "models")
    text = bench.deck_text("include", NOR3, kit.subcircuit(pdk, NOR3), f"../../models/{include.name}", conditions,
                           cell.inputs, cell.outputs, arcs, runs)
    whole = re.sub(r'^\.include "[^"]*"$', f'.lib "{pdk.combined}" tt', text, count=1, flags=re.M)
    assert whole != text
    print("running one nor3_1 arc through the include and through the whole tt section")
    outputs = bench.Runner(tmp_path, jobs=2, progress=False).run([("include", text), ("whole", whole)])
    reduced, = bench.parse_results(outputs["include"], conditions, arcs, runs)[0]
    full, = bench.parse_results(outputs["whole"], conditions, arcs, runs)[0]
    for edge in ("rise", "fall"):
        assert reduced[edge].delay == pytest.approx(full[edge].delay, rel=1e-6)
        assert reduced[edge].transition == pytest.approx(full[edge].transition, rel=1e-6)


def test_model_include_is_named_by_its_text(pdk, tmp_path):
    first = kit.model_include(pdk, tmp_path)
    assert first == kit.model_include(pdk, tmp_path)
    text = first.read_text()
    assert ".subckt  sky130_fd_pr__nfet_01v8 " in text and ".subckt  sky130_fd_pr__pfet_01v8_hvt " in text
    assert ".subckt  sky130_fd_pr__nfet_g5v0d10v5 " not in text
    assert not re.search(r"(?m)^\.(include|lib)\s", text)


def test_unknown_section_fails(pdk, tmp_path):
    with pytest.raises(kit.KitError, match="nosection"):
        kit.model_include(pdk, tmp_path, section="nosection")


def test_unknown_cell_fails(pdk):
    with pytest.raises(kit.KitError, match="nocell"):
        kit.subcircuit(pdk, "sky130_fd_sc_hd__nocell_1")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.open_kit("nokit")


def test_area_from_lef(pdk):
    # nor3_1 is four 0.46 um sites wide in the 2.72 um row.
    assert kit.cell_area(pdk, NOR3) == pytest.approx(4 * 0.46 * 2.72)
