"""Fit plan tests: sized windows, fit grid, side-state screen and restore"""

import pytest

from dodrift import ageing, bench, characterise, fit, grid
from dodrift.bench import Edge

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.05]
# Added rows and columns of the written grid
ADDED_SLEWS = [0.055, 0.325, 0.55, 0.775]
ADDED_LOADS = [0.0055, 0.03]
WRITTEN_SLEWS = sorted(SLEWS + ADDED_SLEWS)
WRITTEN_LOADS = sorted(LOADS + ADDED_LOADS)
# Aged values of 0.1 ns, so that every bound is 2 ps
REFERENCE = 0.1


def _plane(slew, load):
    """An ageing change that bilinear interpolation meets on any grid, with every corner of every cell different."""
    return 1e-3 * (2.0 + 3.0 * slew + 50.0 * load + 40.0 * slew * load)


def _change(bends=None, slew_kink=0.0, load_kink=0.0, at_slew=0.55, at_load=0.03):
    """The plane, with kinks of the given slope past a slew and past a load, and bumps at single points."""
    change = {(slew, load): _plane(slew, load) + slew_kink * max(0.0, slew - at_slew) + load_kink * max(0.0, load - at_load)
              for slew in WRITTEN_SLEWS for load in WRITTEN_LOADS}
    for point, extra in (bends or {}).items():
        change[point] += extra
    return change, {point: REFERENCE for point in change}


def _fit_grid(*args, **kwargs):
    return ageing.fit_grid(SLEWS, LOADS, WRITTEN_SLEWS, WRITTEN_LOADS, *_change(*args, **kwargs))


# Fit grid

def test_fit_grid_of_a_flat_change_is_the_shipped_grid():
    print("fitting on a written grid whose ageing change is bilinear")
    slews, loads, worst = _fit_grid()
    assert (slews, loads) == (SLEWS, LOADS) and worst < 1e-6


def test_a_change_that_bends_in_one_row_gains_that_row_only():
    print("bending the ageing change along slew at 0.55 ns; the rows at 0.325 and 0.775 ns miss too until it is run")
    # Misses from the shipped rows: 6.75 ps at 0.55 ns, 3.375 ps at 0.325 and 0.775 ns, against 2 ps
    slews, loads, worst = _fit_grid(slew_kink=0.03)
    assert slews == sorted(SLEWS + [0.55]) and loads == LOADS and worst <= 1


def test_fit_grid_adds_the_worst_row_first():
    print("bending the ageing change along slew at 0.325 ns, where it misses most")
    slews, loads, _ = _fit_grid(slew_kink=0.03, at_slew=0.325)
    assert slews == sorted(SLEWS + [0.325]) and loads == LOADS


def test_a_change_that_bends_in_one_column_gains_that_column_only():
    print("bending the ageing change along load at 30 fF")
    slews, loads, _ = _fit_grid(load_kink=0.5)
    assert slews == SLEWS and loads == sorted(LOADS + [0.03])


@pytest.mark.parametrize("extra, gained", [(2.001e-3, True), (1.999e-3, False)])
def test_fit_grid_limit_at_two_ps(extra, gained):
    print(f"bending along slew at 0.55 ns so that the row misses by {extra * 1e3:.3f} ps against a 2 ps bound")
    slews, _, _ = _fit_grid(slew_kink=extra / 0.225)
    assert slews == (sorted(SLEWS + [0.55]) if gained else SLEWS)


@pytest.mark.parametrize("slew_kink, load_kink", [(0.03, 0.5), (5e-3 / 0.225, 0.675)])
def test_fit_grid_takes_a_row_and_a_column_either_way(slew_kink, load_kink):
    print(f"bending along slew by {slew_kink * 0.225 * 1e3:.2f} ps and along load by {load_kink * 0.01 * 1e3:.2f} ps")
    slews, loads, _ = _fit_grid(slew_kink=slew_kink, load_kink=load_kink)
    assert slews == sorted(SLEWS + [0.55]) and loads == sorted(LOADS + [0.03])


# A point off every run row and column that misses most: 3.75 ps, with 2.5 ps on its neighbours along one axis
LONE_ALONG_SLEW = {(0.55, 0.01): 2.5e-3, (0.55, 0.03): 3.75e-3, (0.55, 0.05): 2.5e-3}
LONE_ALONG_LOAD = {(0.055, 0.03): 1.25e-3, (0.1, 0.03): 2.5e-3, (0.325, 0.03): 2.5e-3, (0.55, 0.03): 3.75e-3,
                   (0.775, 0.03): 2.5e-3, (1.0, 0.03): 2.5e-3}


@pytest.mark.parametrize("bends, along_slew", [(LONE_ALONG_SLEW, True), (LONE_ALONG_LOAD, False)])
def test_fit_grid_splits_a_lone_point_on_its_steeper_axis(bends, along_slew):
    print(f"bending the point at 0.55 ns and 30 fF most, with its {'row' if along_slew else 'column'} bent less")
    slews, loads, _ = _fit_grid(bends)
    assert slews == (sorted(SLEWS + [0.55]) if along_slew else SLEWS)
    assert loads == (LOADS if along_slew else sorted(LOADS + [0.03]))


@pytest.mark.parametrize("change", [
    lambda data: data.pop((0.55, 0.03)),
    lambda data: data.update({(0.55, 0.03): float("nan")}),
], ids=["missing point", "not a number"])
def test_fit_grid_refuses_a_missing_or_garbled_change(change):
    print("fitting on a change table with a hole or a nan")
    values, reference = _change()
    change(values)
    with pytest.raises(grid.GridError):
        ageing.fit_grid(SLEWS, LOADS, WRITTEN_SLEWS, WRITTEN_LOADS, values, reference)


def test_fit_grid_refuses_a_written_grid_without_a_shipped_point():
    print("fitting on a written grid that lost the shipped slew of 0.1 ns")
    values, reference = _change()
    with pytest.raises(grid.GridError, match="every shipped point"):
        ageing.fit_grid(SLEWS, LOADS, [slew for slew in WRITTEN_SLEWS if slew != 0.1], WRITTEN_LOADS, values, reference)


# Side-state screen

def _result(delay, transition):
    return {"rise": Edge(delay, transition), "fall": Edge(delay * 0.5, transition * 0.5)}


def _screening(share, slower=0, exceptions=None):
    """A screening run at every shipped point: the other state is share faster than the slower one, except at given points."""
    exceptions = exceptions or {}
    runs = {}
    for slew in SLEWS:
        for load in LOADS:
            fast = 1 - exceptions.get((slew, load), share)
            slow = _result(0.1 + slew, 0.05 + load)
            runs[slew, load] = {slower: slow, 1 - slower: _result((0.1 + slew) * fast, (0.05 + load) * fast)}
    return runs


@pytest.mark.parametrize("slower", [0, 1])
def test_a_state_ten_percent_faster_at_every_corner_is_left_out(slower):
    print(f"screening state {1 - slower}, exactly 10.0% faster than state {slower} everywhere")
    kept = ageing.screen_states(2, SLEWS, LOADS, SLEWS, LOADS, [_screening(0.10, slower), _screening(0.10, slower)])
    assert set(kept.values()) == {(slower,)}


@pytest.mark.parametrize("slower", [0, 1])
def test_a_state_short_of_ten_percent_at_one_corner_is_kept_there(slower):
    print(f"screening state {1 - slower}, 9.9% faster at 0.01 ns and 1 fF of the far corner run only")
    far = _screening(0.10, slower, {(0.01, 0.001): 0.099})
    kept = ageing.screen_states(2, SLEWS, LOADS, SLEWS, LOADS, [_screening(0.10, slower), far])

    # The cell with that corner keeps both states at its four corners, and every other point leaves one out
    both = {(0.01, 0.001), (0.01, 0.01), (0.1, 0.001), (0.1, 0.01)}
    assert {point for point, states in kept.items() if len(states) == 2} == both
    assert all(kept[point] == (slower,) for point in kept if point not in both)


def test_a_cell_with_an_added_point_keeps_every_state():
    print("screening with an added slew at 0.055 ns between the first two shipped slews")
    kept = ageing.screen_states(2, SLEWS, LOADS, sorted(SLEWS + [0.055]), LOADS, [_screening(0.5), _screening(0.5)])
    assert all(kept[0.01, load] == (0, 1) and kept[0.1, load] == (0, 1) for load in LOADS)
    assert all(kept[1.0, load] == (0,) for load in LOADS)


def test_a_single_state_arc_keeps_its_state():
    print("screening an arc of one side state")
    runs = {(slew, load): {0: _result(0.1, 0.05)} for slew in SLEWS for load in LOADS}
    assert set(ageing.screen_states(1, SLEWS, LOADS, SLEWS, LOADS, [runs, runs]).values()) == {(0,)}


@pytest.mark.parametrize("value, slowest, faster", [
    (0.090, 0.100, True), (0.0901, 0.100, False), (-0.0517, -0.047, True), (-0.0516, -0.047, False), (0.0, 0.0, False),
])
def test_faster_limit_on_positive_and_negative_delays(value, slowest, faster):
    print(f"{value * 1e3:g} ps against a slowest state of {slowest * 1e3:g} ps")
    assert ageing.faster(value, slowest) is faster


@pytest.mark.parametrize("change", [
    lambda runs: runs.pop((0.1, 0.01)),
    lambda runs: runs[0.1, 0.01].pop(1),
], ids=["missing point", "missing state"])
def test_screen_refuses_a_missing_screening_result(change):
    print("screening with a run that lacks a point or a side state")
    far = _screening(0.5)
    change(far)
    with pytest.raises(bench.BenchError, match="lack a side state"):
        ageing.screen_states(2, SLEWS, LOADS, SLEWS, LOADS, [_screening(0.5), far])


def test_screen_refuses_a_garbled_screening_result():
    print("screening with a run whose result is not a bench result")
    far = _screening(0.5)
    far[0.1, 0.01][1] = {"rise": None}
    with pytest.raises((KeyError, AttributeError, TypeError)):
        ageing.screen_states(2, SLEWS, LOADS, SLEWS, LOADS, [_screening(0.5), far])


# Restore

def _direct(cell_fall_of_state_one):
    """A direct run at every shipped point where state 0 is slowest (falling delay 100 ps), but for the falling delay of state 1
    at 1 ns and 50 fF."""
    runs = {}
    for slew in SLEWS:
        for load in LOADS:
            runs[slew, load] = {0: _result(0.2, 0.06), 1: _result(0.1, 0.05)}
    runs[1.0, 0.05][1] = {"rise": Edge(0.1, 0.05), "fall": Edge(cell_fall_of_state_one, 0.02)}
    return runs


@pytest.mark.parametrize("fall, restored", [(0.1, [1]), (0.1 - 1e-9, [])])
def test_restore_takes_a_left_out_state_that_a_direct_run_finds_slowest(fall, restored):
    print(f"a direct run gives the left-out state 1 a falling delay of {fall * 1e3:.6f} ps against 100 ps")
    plan = {(slew, load): (0,) for slew in SLEWS for load in LOADS}
    assert ageing.restore(plan, [_direct(0.05), _direct(fall)], 2) == restored


def test_restore_refuses_a_direct_run_short_of_a_state():
    print("restoring from a direct run that lacks a side state")
    plan = {(slew, load): (0,) for slew in SLEWS for load in LOADS}
    direct = _direct(0.05)
    direct[0.1, 0.01].pop(0)
    with pytest.raises(bench.BenchError, match="lacks a side state"):
        ageing.restore(plan, [direct], 2)


def _tables():
    return {quantity: characterise.Table(list(SLEWS), list(LOADS), [], [], [], True, states=[[[0.0]]])
            for quantity in characterise.QUANTITIES}


def _flat(states):
    """A screening run at every shipped point and cell centre, state 1 half as slow as state 0."""
    points = [(slew, load) for slew in SLEWS for load in LOADS]
    points += [(grid.midpoint(SLEWS[row], SLEWS[row + 1]), grid.midpoint(LOADS[column], LOADS[column + 1]))
               for row in range(2) for column in range(2)]
    return {point: {state: _result(0.1 / (1 + state), 0.05 / (1 + state)) for state in range(states)} for point in points}


def test_a_planted_held_out_result_restores_the_state_and_refits():
    print("planning an arc whose state 1 the screen leaves out, with and without a held-out run that finds it slowest")
    quiet = ageing.arc_plan(SLEWS, LOADS, _tables(), 2, _flat(2), _flat(2), [_direct(0.05)])
    assert quiet.restored == [] and set(quiet.points.values()) == {(0,)} and quiet.left_out(2) == 9
    plan = ageing.arc_plan(SLEWS, LOADS, _tables(), 2, _flat(2), _flat(2), [_direct(0.05), _direct(0.17)])
    assert plan.restored == [1] and set(plan.points.values()) == {(0, 1)} and plan.left_out(2) == 0

    # Fit the arc on its plan: the restored state gets χ at every point
    vectors = fit.draw([(0.0, 0.1)], 4, 1)
    samples = [{point: {state: _result(0.1 + vector[0] * (state + 1), 0.05) for state in (0, 1)} for point in plan.points}
               for vector in vectors]
    unshifted = {point: {state: _result(0.1, 0.05) for state in (0, 1)} for point in plan.points}
    for chosen, expected in ((quiet, None), (plan, pytest.approx([2.0]))):
        arc_fit = fit.fit_arc(vectors, samples, unshifted, chosen.points, 2, chosen.grids, restored=chosen.restored)
        assert arc_fit.chi["cell_rise"][1][0] == expected
        assert ageing.plan_of(arc_fit, 2).points == chosen.points


def test_a_left_out_state_gives_no_aged_entry_but_the_slowest_stays():
    print("interpolating χ where a state was left out, and at a point that needs it")
    arc_fit = fit.ArcFit([[0.01, 0.001], [0.01, 0.01], [0.1, 0.001], [0.1, 0.01]], False, 0.0,
                         {"cell_rise": [[[1.0]] * 4, [[2.0], None, [2.0], [2.0]]]}, {}, {},
                         {"cell_rise": [[0.01, 0.1], [0.001, 0.01]]})
    assert fit.chi_at(arc_fit, "cell_rise", 1, 0.01, 0.01) is None
    assert fit.chi_at(arc_fit, "cell_rise", 0, 0.05, 0.005).tolist() == [1.0]
    with pytest.raises(fit.FitError, match="left out"):
        fit.chi_at(arc_fit, "cell_rise", 1, 0.05, 0.005)


# Sized windows

def _conditions():
    thresholds = {f"{kind}_{edge}": value for edge in ("rise", "fall")
                  for kind, value in (("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0),
                                      ("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0))}
    return bench.Conditions(1.8, 25.0, thresholds, 1.0)


def test_sized_window_by_hand():
    print("sizing the window of a run at 0.6 ns and 10 fF whose fresh output settled 0.2 ns after its input edge began")
    conditions = _conditions()
    window = ageing.sized_window(conditions, 0.6, 0.01, 0.2)
    # The full ramp is 0.6 / 0.6 = 1 ns; the fresh window is 0.05 + 1 + (0.3 + 2.5 + 1.0) = 4.85 ns
    assert window.stop == pytest.approx(0.05 + 1.5 * 0.2 + 1.0)
    assert window.largest == pytest.approx(4.85 / 50) and window.step == pytest.approx(4.85 / 1000)
    assert bench.fresh_window(conditions, 0.6, 0.01).stop == pytest.approx(4.85)


def _fresh(settled, corner="fresh"):
    arc = characterise.ArcTables("Y", "A", "negative_unate", "combinational", [{}], {})
    return characterise.CellTables("sky130_fd_sc_hd__test_1", corner, [arc], {}, settled=settled)


def test_windows_follow_the_output_edge_of_each_input_edge():
    print("sizing both transients of a negative-unate run from the settle times of its output edges")
    arc = bench.Arc("Y", "A", "negative_unate", ((),))
    windows = ageing.Windows(_conditions(), [arc], _fresh([[[0.6, 0.01, 0, 0.3, 0.2]]]))
    rising_input, falling_input = windows(bench.Run(0, 0, 0.6, 0.01))
    # A rising input makes the output fall, which settled after 0.2 ns
    assert rising_input.stop == pytest.approx(0.05 + 0.3 + 1.0) and falling_input.stop == pytest.approx(0.05 + 0.45 + 1.0)
    with pytest.raises(bench.BenchError, match="sizes the window"):
        windows(bench.Run(0, 0, 0.6, 0.02))


@pytest.mark.parametrize("fresh, message", [
    (_fresh([]), "no settle times"),
    (_fresh([[[0.6, 0.01, 0, 0.3, 0.2]]], corner="ten_year_harsh"), "no settle times"),
    (_fresh([[[0.6, 0.01, 0, 0.3, float("nan")]]]), "garbled settle time"),
    (_fresh([[[0.6, 0.01, 0, 0.0, 0.2]]]), "garbled settle time"),
], ids=["none", "aged record", "nan", "zero"])
def test_settle_times_refuse_a_record_without_them(fresh, message):
    print(f"reading settle times from a record: {message}")
    with pytest.raises(bench.BenchError, match=message):
        ageing.settle_times(fresh)


def test_interpolation_needs_the_state_at_its_own_cell_corners_only():
    print("interpolating χ of a state left out at 1 ns and 50 fF, in the first cell and in the last")
    points = [[slew, load] for slew in SLEWS for load in LOADS]
    rows = [[1.0 + slew + 10 * load] for slew, load in points]
    rows[points.index([1.0, 0.05])] = None
    arc_fit = fit.ArcFit(points, False, 0.0, {"cell_rise": [rows]}, {}, {}, {"cell_rise": [SLEWS, LOADS]})
    assert fit.chi_at(arc_fit, "cell_rise", 0, 0.055, 0.0055).tolist() == pytest.approx([1.0 + 0.055 + 0.055])
    with pytest.raises(fit.FitError, match="left out"):
        fit.chi_at(arc_fit, "cell_rise", 0, 0.55, 0.03)


def test_fresh_sigma_skips_a_state_left_out_of_the_step_decks():
    print("taking the fresh sigma of an entry whose fresh table holds a state that the step decks left out")
    from dodrift import model
    table = characterise.Table([0.01], [0.001], [], [], [], True, states=[[[0.05]], [[0.04]]])
    steps = fit.ArcSteps([[0.01, 0.001]], {"cell_rise": [[[0.4, 0.0]], [None]]}, {"cell_rise": [[0.01], [0.001]]})
    assert model.sigma_table(table, steps, "cell_rise", [0.01, 0.01])[0][0] == pytest.approx(0.004, rel=1e-12)


def test_centres_of_a_record_read_back_are_the_refinement_centres(tmp_path):
    print("writing a fresh record whose grid holds numpy floats, reading it back and taking its cell centres")
    import numpy as np
    slews = [np.float64(0.01), np.float64(0.0080969), np.float64(0.0110852)]
    loads = [np.float64(0.0080969), np.float64(0.0110852)]
    table = characterise.Table(sorted(slews), loads, [[0.1, 0.2]] * 3, [], [], True, states=[[[0.1, 0.2]] * 3])
    arc = characterise.ArcTables("Y", "A", "negative_unate", "combinational", [{}], {"cell_rise": table})
    record = characterise.CellTables("sky130_fd_sc_hd__test_1", "fresh", [arc], {})
    record.save(tmp_path / "fresh.json")
    loaded = characterise.CellTables.load(tmp_path / "fresh.json").arcs[0].tables["cell_rise"]

    def centres(grid_table):
        return [(grid.midpoint(grid_table.slews[row], grid_table.slews[row + 1]), grid.midpoint(grid_table.loads[0], grid_table.loads[1]))
                for row in range(len(grid_table.slews) - 1)]

    assert centres(loaded) == centres(table)


def test_step_decks_run_every_written_point_in_the_states_the_fit_keeps():
    print("placing the step decks of an arc whose fit grid is the shipped grid and whose written grid has an added slew")
    ager = ageing.Ager.__new__(ageing.Ager)
    ager.arcs = [bench.Arc("Y", "A", "negative_unate", ((("B", 0),), (("B", 1),)))]
    written = sorted(SLEWS + [0.055])
    ager.written_points = lambda at: [(slew, load) for slew in written for load in LOADS]
    plan = ageing.ArcPlan({(slew, load): (0,) if slew == 1.0 else (0, 1) for slew in SLEWS for load in LOADS}, {})
    points = ager.step_points(0, plan)
    assert sorted(points) == sorted(ager.written_points(0))
    assert all(points[0.055, load] == (0, 1) for load in LOADS) and all(points[1.0, load] == (0,) for load in LOADS)


# Runs of the output edges that a point's tables need

def test_output_edges_of_each_table_grid():
    print("the output edges at the points of a rising table on the shipped grid and a falling table with an added row")
    edges = ageing.output_edges({"cell_rise": (SLEWS, LOADS), "cell_fall": (WRITTEN_SLEWS, LOADS)})
    assert edges[0.1, 0.01] == {"rise", "fall"}
    assert edges[0.55, 0.01] == {"fall"}
    assert len(edges) == len(WRITTEN_SLEWS) * len(LOADS)
    centres = ageing.output_edges({"rise_transition": [(0.055, 0.0055)]})
    assert centres == {(0.055, 0.0055): {"rise"}}
    assert ageing.merged(edges, centres)[0.055, 0.0055] == {"rise"}
    assert ageing.merged({(0.1, 0.01): {"fall"}}, {(0.1, 0.01): {"rise"}}) == {(0.1, 0.01): {"rise", "fall"}}


def _samples(edges_of_state_one):
    """Two samples at one point whose state 0 took both output edges and state 1 the given ones."""
    result = {"rise": Edge(0.2, 0.06), "fall": Edge(0.1, 0.05)}
    return [{(0.1, 0.01): {0: dict(result), 1: {edge: result[edge] for edge in edges_of_state_one}}} for _ in range(2)]


@pytest.mark.parametrize("quantity, took", [("cell_rise", True), ("fall_transition", True)])
def test_took_an_edge_that_every_state_ran(quantity, took):
    assert fit.took(quantity, _samples(("rise", "fall")), (0.1, 0.01), (0, 1)) is took


@pytest.mark.parametrize("missing", ["rise", "fall"])
def test_states_that_disagree_on_an_edge_fail(missing):
    print(f"state 1 did not take the {missing} output edge that state 0 took")
    kept = [edge for edge in ("rise", "fall") if edge != missing]
    with pytest.raises(fit.FitError, match="disagree"):
        fit.took(f"cell_{missing}", _samples(kept), (0.1, 0.01), (0, 1))
    assert fit.took(f"cell_{kept[0]}", _samples(kept), (0.1, 0.01), (0, 1)) is True


def test_fit_of_a_point_that_ran_one_edge_interpolates_the_other():
    print("χ of cell_rise at a point whose fit runs took the falling output only, on a grid whose corners all differ")
    import numpy as np
    vectors = np.array([[0.01 * k, 0.002 * (k % 5)] for k in range(8)])

    def sample(vector, slew, load, edges):
        values = {"rise": Edge(0.1 + slew + 10 * load + vector[0] * (1 + slew), 0.05),
                  "fall": Edge(0.2 + 2 * slew + load + vector[1] * (2 + load), 0.04)}
        return {0: {edge: values[edge] for edge in edges}}

    grids = {quantity: (SLEWS, LOADS) for quantity in characterise.QUANTITIES}
    extra = (0.55, 0.01)
    grids["cell_fall"] = grids["fall_transition"] = (sorted(SLEWS + [0.55]), LOADS)
    points = sorted(ageing.output_edges(grids).items())
    samples = [{point: sample(vector, *point, edges) for point, edges in points} for vector in vectors]
    fresh = {point: sample(np.zeros(2), *point, edges) for point, edges in points}
    arc_fit = fit.fit_arc(vectors, samples, fresh, {point: (0,) for point, _ in points}, 1, grids)
    assert [extra[0], extra[1]] not in arc_fit.ran["cell_rise"] and [extra[0], extra[1]] in arc_fit.ran["cell_fall"]
    assert arc_fit.kept(0, list(extra))

    # cell_rise at the falling-only point is interpolated between 0.1 and 1 ns; cell_fall there is fitted
    share = (0.55 - 0.1) / (1.0 - 0.1)
    assert fit.chi_at(arc_fit, "cell_rise", 0, *extra) == pytest.approx([1 + 0.1 + share * 0.9, 0.0], abs=1e-9)
    assert fit.chi_at(arc_fit, "cell_fall", 0, *extra) == pytest.approx([0.0, 2.01], abs=1e-9)
    assert ageing.plan_of(arc_fit, 1).points[extra] == (0,)


def test_fit_whose_unshifted_run_lacks_an_edge_fails():
    print("a fit whose unshifted run took the rising output alone where the fit decks took both")
    import numpy as np
    vectors = np.array([[0.01 * k] for k in range(4)])
    both = {"rise": Edge(0.1, 0.05), "fall": Edge(0.2, 0.04)}
    samples = [{(0.1, 0.01): {0: dict(both)}} for _ in vectors]
    fresh = {(0.1, 0.01): {0: {"rise": both["rise"]}}}
    with pytest.raises(fit.FitError, match="lack"):
        fit.fit_arc(vectors, samples, fresh, {(0.1, 0.01): (0,)}, 1, {})


def test_restore_judges_the_edge_that_a_point_ran():
    print("restoring from a direct run that took the falling output alone at a point, and from one that took no edge")
    plan = {(1.0, 0.05): (0,)}
    direct = {(1.0, 0.05): {0: {"fall": Edge(0.1, 0.05)}, 1: {"fall": Edge(0.1, 0.02)}}}
    assert ageing.restore(plan, [direct], 2) == [1]
    direct[1.0, 0.05][1] = {"fall": Edge(0.1 - 1e-9, 0.02)}
    assert ageing.restore(plan, [direct], 2) == []
    with pytest.raises(bench.BenchError, match="no output edge"):
        ageing.restore(plan, [{(1.0, 0.05): {0: {}, 1: {}}}], 2)


def test_record_whose_quantity_ran_off_its_points_fails(tmp_path):
    arc = fit.ArcSteps([[0.1, 0.01]], {"cell_rise": [[[0.1]]]}, {"cell_rise": [[0.1], [0.01]]}, {"cell_rise": [[0.2, 0.01]]})
    record = fit.CellSteps("cell", "fresh", ["X0"], [[0]], [0.01], [0.0], [arc], [1.0])
    record.save(tmp_path / "steps.json")
    with pytest.raises(fit.FitError, match="did not"):
        fit.CellSteps.load(tmp_path / "steps.json")


def test_joined_runs_keep_the_edges_of_both():
    print("a written point of a falling table that is also the centre of a rising table, run by two decks")
    written = {(0.2, 0.049): {0: {"fall": Edge(0.1, 0.05)}, 1: {"fall": Edge(0.12, 0.05)}}}
    centres = {(0.2, 0.049): {0: {"rise": Edge(0.3, 0.06)}, 1: {"rise": Edge(0.31, 0.06)}},
               (0.5, 0.01): {0: {"rise": Edge(0.4, 0.06)}, 1: {"rise": Edge(0.41, 0.06)}}}
    for first, second in ((written, centres), (centres, written)):
        both = ageing.joined(first, second)
        assert sorted(both[0.2, 0.049][1]) == ["fall", "rise"]
        assert both[0.2, 0.049][1]["rise"].delay == 0.31 and both[0.2, 0.049][1]["fall"].delay == 0.12
        assert sorted(both) == [(0.2, 0.049), (0.5, 0.01)]
    again = {(0.2, 0.049): {0: {"fall": Edge(0.2, 0.05)}}}
    assert ageing.joined(written, again)[0.2, 0.049][0]["fall"].delay == 0.1
