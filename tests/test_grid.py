"""Interpolation and grid refinement tests"""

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


def _known(table=TABLE):
    """A 3 by 3 refinement with every grid point of the table known, one quantity per point."""
    refinement = grid.Refinement(list(SLEWS), list(LOADS), (0,))
    values = {(slew, load): (table[row][column],) for row, slew in enumerate(SLEWS) for column, load in enumerate(LOADS)}
    return refinement, values


def test_cell_estimate_off_grid_in_both_axes():
    refinement, values = _known()
    # The centre of the first cell is the mean of its four unequal corners.
    assert grid.estimate(refinement, values, 0, 0, refinement.centre(0, 0), 0) == pytest.approx((1.0 + 2.0 + 3.0 + 7.0) / 4)
    # An edge midpoint along slew interpolates between the two corners of that edge only.
    assert grid.estimate(refinement, values, 0, 0, (refinement.centre(0, 0)[0], LOADS[1]), 0) == pytest.approx((2.0 + 7.0) / 2)
    assert grid.estimate(refinement, values, 0, 0, (SLEWS[0], refinement.centre(0, 0)[1]), 0) == pytest.approx((1.0 + 2.0) / 2)


def test_cell_estimate_in_last_interval():
    refinement, values = _known()
    slew, load = refinement.centre(1, 1)
    assert grid.estimate(refinement, values, 1, 1, (slew, load), 0) == pytest.approx((7.0 + 8.0 + 9.5 + 20.0) / 4)
    off = (0.1 + 0.6 * 0.9, 0.01 + 0.8 * 0.04)
    assert grid.estimate(refinement, values, 1, 1, off, 0) == pytest.approx(
        0.4 * 0.2 * 7.0 + 0.4 * 0.8 * 8.0 + 0.6 * 0.2 * 9.5 + 0.6 * 0.8 * 20.0)


def test_centre_miss_is_measured_against_the_estimate():
    refinement, values = _known([[0.010, 0.012, 0.014], [0.013, 0.017, 0.020], [0.016, 0.021, 0.030]])
    centre = refinement.centre(1, 1)
    values[centre] = ((0.017 + 0.020 + 0.021 + 0.030) / 4 + 0.0012,)
    assert grid.miss(refinement, values, 1, 1, centre) == pytest.approx(0.0012 / grid.bound(values[centre][0]))


def _edge_case(first, second, axis):
    """A single cell whose two edge midpoints along one axis miss by first and second bounds."""
    floor = grid.MIDPOINT_PS * 1e-3
    refinement = grid.Refinement([0.0, 1.0], [0.0, 1.0], (0,))
    values = {(slew, load): (0.01,) for slew in (0.0, 1.0) for load in (0.0, 1.0)}
    values[0.5, 0.5] = (0.01 + 2 * floor * max(first, second),)
    edges = [(0.5, 0.0), (0.5, 1.0)] if axis == "slew" else [(0.0, 0.5), (1.0, 0.5)]
    others = [(0.0, 0.5), (1.0, 0.5)] if axis == "slew" else [(0.5, 0.0), (0.5, 1.0)]
    for point, share in zip(edges, (first, second)):
        values[point] = (0.01 + floor * share,)
    for point in others:
        values[point] = (0.01,)
    return refinement, values


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_share_takes_the_larger_edge_midpoint_in_both_orders(axis):
    for first, second in ((0.4, 1.3), (1.3, 0.4)):
        refinement, values = _edge_case(first, second, axis)
        along_slew, along_load = grid.shares(refinement, values, 0, 0)
        assert (along_slew if axis == "slew" else along_load) == pytest.approx(1.3)
        assert (along_load if axis == "slew" else along_slew) == pytest.approx(0.0)


@pytest.mark.parametrize("larger, smaller, both", [
    (0.9, 0.56, True),   # half the larger plus the smaller just over the bound
    (0.9, 0.54, False),  # just under it
    (1.6, 0.81, True),   # the smaller just over what halving leaves of the larger
    (1.6, 0.79, False),  # just under it
    (1.5, 1.01, True),   # the smaller misses alone
    (8.0, 0.0, False),   # an axis with no share is not split
])
def test_both_axes_are_split_in_either_order(larger, smaller, both):
    assert grid.axes(larger, smaller) == (True, both)
    assert grid.axes(smaller, larger) == (both, True)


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


def test_only_the_worst_cell_is_split_in_either_order():
    # Two cells along the slew axis, both over the bound and nearly equal; only the worse one is split.
    bound = grid.MIDPOINT_PS * 1e-3
    for first, second in ((3.0, 2.9), (2.9, 3.0)):
        refinement = grid.Refinement([0.0, 1.0, 2.0], [0.0, 1.0])
        values = {(slew, load): (0.01,) * 4 for slew in (0.0, 1.0, 2.0) for load in (0.0, 1.0)}
        for low, miss in ((0.0, first), (1.0, second)):
            values[low + 0.5, 0.5] = values[low + 0.5, 0.0] = values[low + 0.5, 1.0] = (0.01 + miss * bound,) * 4
            values[low, 0.5] = values[low + 1.0, 0.5] = (0.01,) * 4
        grid.step(refinement, values)
        assert refinement.added_slews == ([0.5] if first > second else [1.5]) and not refinement.added_loads


def _refine(function, slews, loads, rounds=200):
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


def _kinks(depths):
    """Delay against load with one kink in each unit interval, 2**-depth above its lower end.

    Each kink is the peak of a 20 ps tent that is zero at the interval's ends, so the table is linear between grid
    points once the kink is one of them, and reaching it takes exactly depth halvings.
    """
    peaks = [at + 2.0 ** -depth for at, depth in enumerate(depths)]

    def delay(slew, load):
        for low, peak in enumerate(peaks):
            if low <= load <= low + 1:
                rise = (load - low) / (peak - low) if load <= peak else (low + 1 - load) / (low + 1 - peak)
                return 0.010 + 0.020 * rise
        return 0.010
    return delay


def test_table_that_needs_exactly_the_limit_converges():
    # Seven loads and 17 added ones.
    refinement, _ = _refine(_kinks([3, 3, 3, 3, 3, 2]), [0.0, 1.0], [float(at) for at in range(7)])
    assert refinement.converged and not refinement.failed
    assert len(refinement.loads) == grid.MOST_POINTS == 24 and refinement.slews == [0.0, 1.0]


def test_table_that_needs_one_more_point_is_left_out():
    refinement, _ = _refine(_kinks([3, 3, 3, 3, 3, 3]), [0.0, 1.0], [float(at) for at in range(7)])
    assert refinement.failed and not refinement.converged
    assert len(refinement.loads) == 25 and "more than 24 points per axis" in refinement.failed


def test_grid_that_will_not_converge_is_reported():
    refinement, _ = _refine(lambda slew, load: 0.02 + np.sin(60 * slew) * 0.05, [0.0, 1.0], [0.0, 1.0])
    assert refinement.failed and "24" in refinement.failed and not refinement.converged


def test_step_before_all_points_are_known_fails():
    with pytest.raises(grid.GridError):
        grid.step(grid.Refinement([0.0, 1.0], [0.0, 1.0]), {})


def test_midpoint_of_numpy_and_python_floats_agree():
    print("rounding the tie 0.00959105 between 8.0969 and 11.0852 fF from numpy and from Python floats")
    assert grid.midpoint(np.float64(0.0080969), np.float64(0.0110852)) == grid.midpoint(0.0080969, 0.0110852)
    assert isinstance(grid.midpoint(np.float64(0.01), np.float64(0.02)), float)
