import numpy as np
import pytest

from dodrift import grid

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.05]
# Every corner of every interval differs.
TABLE = [[1.0, 2.0, 4.5],
         [3.0, 7.0, 8.0],
         [6.0, 9.5, 20.0]]


def test_bilinear_hits_grid_points():
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[row][column])


def test_bilinear_off_grid_in_both_axes():
    # Quarter of the way along slew and 0.3 along load inside the first interval.
    slew, load = 0.01 + 0.25 * 0.09, 0.001 + 0.3 * 0.009
    expected = 0.75 * 0.7 * 1.0 + 0.75 * 0.3 * 2.0 + 0.25 * 0.7 * 3.0 + 0.25 * 0.3 * 7.0
    assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(expected)


def test_bilinear_in_last_interval():
    slew, load = 0.1 + 0.6 * 0.9, 0.01 + 0.8 * 0.04
    expected = 0.4 * 0.2 * 7.0 + 0.4 * 0.8 * 8.0 + 0.6 * 0.2 * 9.5 + 0.6 * 0.8 * 20.0
    assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(expected)


def test_bilinear_one_axis_at_a_time():
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.55, 0.05) == pytest.approx(8.0 + 0.5 * 12.0)
    assert grid.bilinear(SLEWS, LOADS, TABLE, 1.0, 0.03) == pytest.approx(9.5 + 0.5 * 10.5)


@pytest.mark.parametrize("slews, loads, values", [
    ([0.01, 0.1], LOADS, TABLE),
    ([0.1, 0.01, 1.0], LOADS, TABLE),
    (SLEWS, LOADS, [[1.0, 2.0, float("nan")], [3.0, 7.0, 8.0], [6.0, 9.5, 20.0]]),
])
def test_bilinear_refuses_bad_tables(slews, loads, values):
    with pytest.raises(grid.GridError):
        grid.bilinear(slews, loads, values, 0.05, 0.005)


def test_bound_is_the_larger_of_share_and_floor():
    assert grid.bound(0.010) == pytest.approx(0.8e-3)
    assert grid.bound(0.100) == pytest.approx(2e-3)


def _refine(function, slews, loads, rounds=40):
    refinement = grid.Refinement(list(slews), list(loads))
    values = {}
    for _ in range(rounds):
        while not refinement.failed and not refinement.converged and not grid.needed(refinement, values):
            grid.step(refinement, values)
        if refinement.failed or refinement.converged:
            return refinement, values
        for point in grid.needed(refinement, values):
            values[point] = (function(*point),) * 4
    raise AssertionError("refinement did not end")


def test_linear_table_needs_no_points():
    refinement, _ = _refine(lambda slew, load: 0.02 + 0.3 * slew + 5.0 * load, SLEWS, LOADS)
    assert refinement.converged and not refinement.added_slews and not refinement.added_loads


def test_curved_axis_gains_points_on_that_axis_only():
    refinement, values = _refine(lambda slew, load: 0.02 + 0.2 * slew ** 2 + 5.0 * load, [0.0, 0.5, 1.0], LOADS)
    assert refinement.converged and refinement.added_slews and not refinement.added_loads
    for row, column in refinement.cells():
        slew, load = refinement.centre(row, column)
        estimate = grid.bilinear(refinement.slews, refinement.loads,
                                 [[values[s, l][0] for l in refinement.loads] for s in refinement.slews], slew, load)
        assert abs(estimate - values[slew, load][0]) <= grid.bound(values[slew, load][0])


def test_centre_just_past_its_bound_is_split():
    # A centre 1% past its bound along the load axis only.
    miss = 1.01 * grid.MIDPOINT_PS * 1e-3
    refinement = grid.Refinement([0.0, 1.0], [0.0, 1.0])
    values = {(0.0, 0.0): (0.01,) * 4, (0.0, 1.0): (0.01,) * 4, (1.0, 0.0): (0.01,) * 4, (1.0, 1.0): (0.01,) * 4,
              (0.5, 0.5): (0.01 + miss,) * 4, (0.5, 0.0): (0.01,) * 4, (0.5, 1.0): (0.01,) * 4,
              (0.0, 0.5): (0.01 + miss,) * 4, (1.0, 0.5): (0.01 + miss,) * 4}
    assert grid.step(refinement, values)
    assert refinement.loads == [0.0, 0.5, 1.0] and refinement.slews == [0.0, 1.0]


def test_centre_just_inside_its_bound_is_kept():
    miss = 0.99 * grid.MIDPOINT_PS * 1e-3
    refinement = grid.Refinement([0.0, 1.0], [0.0, 1.0])
    values = {(slew, load): (0.01,) * 4 for slew in (0.0, 1.0) for load in (0.0, 1.0)}
    values[0.5, 0.5] = (0.01 + miss,) * 4
    assert not grid.step(refinement, values) and refinement.converged


def test_steeper_axis_is_split_in_either_order():
    for slew_share, load_share in ((0.8, 0.2), (0.2, 0.8)):
        base = 2 * grid.MIDPOINT_PS * 1e-3
        refinement = grid.Refinement([0.0, 1.0], [0.0, 1.0])
        values = {(slew, load): (0.01,) * 4 for slew in (0.0, 1.0) for load in (0.0, 1.0)}
        values[0.5, 0.5] = (0.01 + base * (slew_share + load_share),) * 4
        values[0.5, 0.0] = values[0.5, 1.0] = (0.01 + base * slew_share,) * 4
        values[0.0, 0.5] = values[1.0, 0.5] = (0.01 + base * load_share,) * 4
        grid.step(refinement, values)
        assert (len(refinement.slews), len(refinement.loads)) == ((3, 2) if slew_share > load_share else (2, 3))


def test_grid_that_will_not_converge_is_reported():
    refinement, _ = _refine(lambda slew, load: 0.02 + np.sin(60 * slew) * 0.05, [0.0, 1.0], [0.0, 1.0])
    assert refinement.failed and "16" in refinement.failed and not refinement.converged


def test_step_before_all_points_are_known_fails():
    with pytest.raises(grid.GridError):
        grid.step(grid.Refinement([0.0, 1.0], [0.0, 1.0]), {})


def test_only_cells_near_the_worst_are_split_in_either_order():
    # Two cells along the slew axis; the lesser miss is under GREEDY of the worst, so only the worse one is split.
    bound = grid.MIDPOINT_PS * 1e-3
    for first, second in ((3.0, 1.5), (1.5, 3.0)):
        refinement = grid.Refinement([0.0, 1.0, 2.0], [0.0, 1.0])
        values = {(slew, load): (0.01,) * 4 for slew in (0.0, 1.0, 2.0) for load in (0.0, 1.0)}
        for low, miss in ((0.0, first), (1.0, second)):
            values[low + 0.5, 0.5] = values[low + 0.5, 0.0] = values[low + 0.5, 1.0] = (0.01 + miss * bound,) * 4
            values[low, 0.5] = values[low + 1.0, 0.5] = (0.01,) * 4
        grid.step(refinement, values)
        assert refinement.added_slews == ([0.5] if first > second else [1.5]) and not refinement.added_loads
