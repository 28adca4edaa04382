"""Transient bench tests"""

import pytest

from dodrift import bench, characterise

from .conftest import CASES

NOR3 = "sky130_fd_sc_hd__nor3_1"


@pytest.fixture
def setting(view):
    cell = view.cells[NOR3]
    conditions = bench.Conditions(1.8, 25.0, view.header.thresholds, view.header.slew_derate)
    arcs = bench.arcs_of(cell)
    runs = [bench.Run(0, 0, 0.1224745, 0.0051086), bench.Run(1, 0, 0.1224745, 0.0051086)]
    probes = [bench.Probe("A", arcs[0].states[0], 0.0531329, 0.0005)]
    return conditions, arcs, runs, probes


def _parse(text, setting):
    conditions, arcs, runs, probes = setting
    return bench.parse_results(text, conditions, arcs, runs, probes, deck="case")


def test_results_are_read_per_output_edge(setting):
    results, capacitances = _parse((CASES / "results_nor3_two_runs.txt").read_text(), setting)
    # Input rising makes Y fall: the first transient of a run is the cell_fall entry.
    assert results[0]["fall"].delay == pytest.approx(0.0722824) and results[0]["rise"].delay == pytest.approx(0.233878)
    assert results[0]["fall"].transition == pytest.approx(0.0483778)
    # Charge over swing: 3.6345 fC over 1.8 V is 2.019 fF.
    assert capacitances[0] == pytest.approx((3.6345e-15 / 1.8 * 1e12, 3.6623e-15 / 1.8 * 1e12))


@pytest.mark.parametrize("change, message", [
    (("@run 1 2 2.01e-10 2.01e-10 1.95e-10 1.7995 6.53e-10\n", ""), "run 1 edge 2 gave no result"),
    (("2.01e-10 2.01e-10 1.95e-10 1.7995", "$&d2 2.01e-10 1.95e-10 1.7995"), "a measure failed"),
    (("2.01e-10 2.01e-10 1.95e-10 1.7995", "2.01e-10 1.95e-10 1.7995"), "garbled"),
    (("@probe 0 2 3.6623e-15\n", ""), "probe 0 edge 2 gave no result"),
    (("@run 0 1 7.22824e-11", "@run 0 1 7.22824e-11\n@run 0 1 7.22824e-11"), "reported twice|garbled"),
    (("-3.6345e-15", "3.6345e-15"), "zero or less"),
])
def test_missing_or_garbled_results_fail(setting, change, message):
    text = (CASES / "results_nor3_two_runs.txt").read_text().replace(*change)
    with pytest.raises(bench.BenchError, match=message):
        _parse(text, setting)


@pytest.mark.parametrize("old, new, fails, message", [
    ("@run 1 1 6.41e-11 6.41e-11", "@run 1 1 6.41e-11 6.459e-11", False, ""),
    ("@run 1 1 6.41e-11 6.41e-11", "@run 1 1 6.41e-11 6.461e-11", True, "more than once"),
    ("1.95e-10 1.7995", "1.95e-10 1.7650", False, ""),
    ("1.95e-10 1.7995", "1.95e-10 1.7630", True, "did not settle"),
])
def test_results_just_past_each_limit_fail(setting, old, new, fails, message):
    # A second threshold crossing 0.5 ps after the first, and an output 2% of the supply short of its rail.
    text = (CASES / "results_nor3_two_runs.txt").read_text().replace(old, new)
    if fails:
        with pytest.raises(bench.BenchError, match=message):
            _parse(text, setting)
    else:
        _parse(text, setting)


def _edges(rise, fall, rise_transition=0.05, fall_transition=0.04):
    return {"rise": bench.Edge(rise, rise_transition), "fall": bench.Edge(fall, fall_transition)}


def test_slowest_side_state_is_picked_in_both_orders():
    arc = bench.Arc("Y", "S", "negative_unate", ((("A0", 0),), (("A0", 1),)))
    for first, second, slowest in ((0.10, 0.12, 1), (0.12, 0.10, 0)):
        values, states = characterise.combine(arc, {0: _edges(first, 0.05), 1: _edges(second, 0.05)})
        assert values[0] == pytest.approx(0.12) and states[0] == slowest
    for first, second, slowest in ((0.03, 0.07, 1), (0.07, 0.03, 0)):
        values, states = characterise.combine(arc, {0: _edges(0.1, first), 1: _edges(0.1, second)})
        assert values[1] == pytest.approx(0.07) and states[1] == slowest


def test_largest_transition_is_picked_in_both_orders():
    arc = bench.Arc("Y", "S", "negative_unate", ((("A0", 0),), (("A0", 1),)))
    for first, second in ((0.05, 0.08), (0.08, 0.05)):
        values, _ = characterise.combine(arc, {0: _edges(0.1, 0.1, first, second), 1: _edges(0.1, 0.1, second, first)})
        assert values[2] == pytest.approx(0.08) and values[3] == pytest.approx(0.08)


def test_deck_holds_two_transients_a_run(setting):
    conditions, arcs, runs, probes = setting
    text = bench.deck_text("test", NOR3, (CASES / "netlists" / "empty_nor3_1.sp").read_text(), "models.spice", conditions, ["A", "B", "C"], ["Y"], arcs, runs, probes)
    assert text.startswith("* dodrift test\n")
    assert text.count("\ntran ") == 2 * len(runs) + 2 * len(probes)
    assert "xdut a b c vgnd vnb vpb vpwr y sky130_fd_sc_hd__nor3_1" in text


def test_port_outside_liberty_fails(setting):
    conditions, arcs, runs, _ = setting
    with pytest.raises(bench.BenchError, match="neither supply nor Liberty pin"):
        bench.deck_text("test", NOR3, (CASES / "netlists" / "nor3_1_extra_port.sp").read_text(), "models.spice", conditions, ["A", "B", "C"], ["Y"], arcs, runs)


def test_cached_output_is_returned_without_a_run(tmp_path):
    runner = bench.Runner(tmp_path, jobs=1, progress=False)
    text = "* never simulated\n.end\n"
    (tmp_path / "cache").mkdir()
    (tmp_path / "cache" / f"{runner.key(text)}.out").write_text("@run 0 1 1 1 1 1\n")
    assert runner.run([("cached", text)]) == {"cached": "@run 0 1 1 1 1 1\n"}
    assert runner.seconds["cached"] == 0.0


def test_failed_deck_names_its_file(tmp_path):
    runner = bench.Runner(tmp_path, jobs=1, progress=False)
    with pytest.raises(bench.BenchError, match=r"deck\.sp"):
        runner.run([("broken", (CASES / "broken_deck.sp").read_text())])
    assert not list((tmp_path / "cache").glob("*.out"))


@pytest.mark.parametrize("settled, fails", [("5.0001e-11", False), ("5e-11", True), ("4.9999e-11", True)])
def test_settle_time_at_or_before_the_input_edge_fails(setting, settled, fails):
    print(f"reading a run whose output settles at {settled} s, against the input edge starting at 50 ps")
    text = (CASES / "results_nor3_two_runs.txt").read_text().replace("1.7995 6.53e-10", f"1.7995 {settled}")
    if fails:
        with pytest.raises(bench.BenchError, match="settles before its input edge"):
            _parse(text, setting)
    else:
        results, _ = _parse(text, setting)
        assert results[1]["rise"].settled == pytest.approx(1e-6, abs=1e-9)


# Runs of one input edge

def _one_edge(setting, edges):
    conditions, arcs, runs, probes = setting
    return conditions, arcs, [bench.Run(run.arc, run.state, run.slew, run.load, edges) for run in runs], probes


def test_run_of_the_falling_input_alone_takes_one_transient_tagged_2(setting):
    conditions, arcs, runs, _ = _one_edge(setting, ("fall",))
    text = bench.deck_text("test", NOR3, (CASES / "netlists" / "empty_nor3_1.sp").read_text(), "models.spice", conditions,
                           ["A", "B", "C"], ["Y"], arcs, runs)
    assert text.count("\ntran ") == len(runs)
    assert '"@run 0 2 ' in text and '"@run 0 1 ' not in text
    both = bench.deck_text("test", NOR3, (CASES / "netlists" / "empty_nor3_1.sp").read_text(), "models.spice", conditions,
                           ["A", "B", "C"], ["Y"], arcs, setting[2])
    # The falling input's transient is the same text in both decks
    assert text.split('"@run 0 2 ')[0].rsplit("tran ", 1)[1] == both.split('"@run 0 2 ')[0].rsplit("tran ", 1)[1]


@pytest.mark.parametrize("edges, kept", [(("rise",), "fall"), (("fall",), "rise")])
def test_results_of_one_edge_give_that_output_edge_only(setting, edges, kept):
    # nor3_1 is negative unate, so a rising input gives the falling output
    one = _one_edge(setting, edges)
    text = "\n".join(line for line in (CASES / "results_nor3_two_runs.txt").read_text().split("\n")
                     if not line.startswith(f"@run 0 {2 if edges == ('rise',) else 1} ")
                     and not line.startswith(f"@run 1 {2 if edges == ('rise',) else 1} "))
    results, _ = bench.parse_results(text, *one[:3], one[3], deck="case")
    assert [sorted(result) for result in results] == [[kept], [kept]]


def test_result_of_an_edge_that_the_run_does_not_take_fails(setting):
    one = _one_edge(setting, ("rise",))
    with pytest.raises(bench.BenchError, match="does not take"):
        bench.parse_results((CASES / "results_nor3_two_runs.txt").read_text(), *one[:3], one[3], deck="case")


def test_missing_result_of_the_one_edge_fails(setting):
    one = _one_edge(setting, ("fall",))
    text = (CASES / "results_nor3_two_runs.txt").read_text().replace("@run 1 2 2.01e-10 2.01e-10 1.95e-10 1.7995 6.53e-10\n", "")
    text = "\n".join(line for line in text.split("\n") if not line.startswith("@run 0 1 ") and not line.startswith("@run 1 1 "))
    with pytest.raises(bench.BenchError, match="run 1 edge 2 gave no result"):
        bench.parse_results(text, *one[:3], one[3], deck="case")


@pytest.mark.parametrize("edges", [(), ("fall", "rise"), ("rise", "rise"), ("up",)])
def test_run_of_garbled_edges_fails(edges):
    with pytest.raises(bench.BenchError):
        bench.Run(0, 0, 0.1, 0.001, edges)
