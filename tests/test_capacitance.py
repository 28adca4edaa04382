"""Input capacitance tests"""

import pytest

from dodrift import bench, capacitance, cli, kit

from .conftest import CASES, ROOT

NOR3 = "sky130_fd_sc_hd__nor3_1"


def test_known_capacitor_is_recovered(pdk, view, tmp_path):
    """A bare 3 fF capacitor in place of the cell must read back as 3 fF by both figures."""
    netlist = (CASES / "netlists" / "capacitor.sp").read_text()
    conditions = bench.Conditions(1.8, 25.0, view.header.thresholds, view.header.slew_derate)
    models = kit.model_include(pdk, tmp_path / "models")
    text = capacitance.deck_text("fixture", netlist, f"../../models/{models.name}", conditions, ["A", "B", "C"], ["Y"],
                                 "A", (("B", 0), ("C", 0)), 0.0005)
    print("running the delay-matching deck on a 3 fF capacitor")
    output = bench.Runner(tmp_path, jobs=1, progress=False).run([("fixture", text)])["fixture"]
    charged, matched = capacitance.parse(output, conditions.vdd)
    assert charged == pytest.approx((0.003, 0.003), rel=0.01)
    assert matched == pytest.approx((0.003, 0.003), rel=0.01)


@pytest.mark.parametrize("written, fine", [((0.00210, 0.00210), True), ((0.00211, 0.00189), False),
                                           ((0.00189, 0.00211), False), ((0.001, 0.002), False)])
def test_agreement_just_past_the_bound(written, fine):
    rows = capacitance.compare(written, (0.0020, 0.0020))
    assert all(row[4] for row in rows) == fine


@pytest.mark.parametrize("written, within", [
    ((0.0020, 0.00211), (True, False)),
    ((0.00211, 0.0020), (False, True)),
    ((0.0020, 0.00189), (True, False)),
    ((0.00189, 0.0020), (False, True)),
])
def test_one_edge_just_past_the_bound_in_either_order(written, within):
    assert tuple(row[4] for row in capacitance.compare(written, (0.0020, 0.0020))) == within


def test_halved_capacitance_is_caught():
    assert not any(row[4] for row in capacitance.compare((0.001, 0.001), (0.002, 0.002)))


@pytest.mark.parametrize("written, matched", [((0.002,), (0.002, 0.002)), ((0.002, -0.001), (0.002, 0.002)),
                                              ((0.002, 0.002), (0.0, 0.002))])
def test_garbled_figures_fail(written, matched):
    with pytest.raises(ValueError):
        capacitance.compare(written, matched)


@pytest.mark.parametrize("text", ["", "@match 1 1e-13 2e-11 3e-11\n", "@match 1 1e-13 2e-11 3e-11\n@match 2 $&q2 2e-11 3e-11\n",
                                  "@match 1 1e-13 2e-11 3e-11\n@match 2 1e-13 2e-11 3e-11\n"])
def test_missing_or_garbled_deck_output_fails(text):
    with pytest.raises(bench.BenchError):
        capacitance.parse(text, 1.8)


def test_written_capacitance_of_the_ci_cell_agrees(capsys):
    """The second simulation of the specification's figure check, on every input of nor3_1."""
    assert cli.main(["--build", str(ROOT / "build"), "capacitance", "--cell", "nor3_1"]) == 0
    print(capsys.readouterr().out)
