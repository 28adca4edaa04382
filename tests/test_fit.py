"""Sensitivity fit tests"""

import numpy as np
import pytest

from dodrift import characterise, fit
from dodrift.bench import Edge

from .conftest import CASES

PMOS = fit.Device("M1000", "pmos", -0.42, 0.011)
NMOS = fit.Device("M1001", "nmos", 0.48, 0.017)
SECOND_PMOS = fit.Device("M1002", "pmos", -0.40, 0.009)
DEVICES = [PMOS, NMOS, SECOND_PMOS]
CEILING = 0.12
# A box in which every device moves
SPREAD = [(-0.033, 0.0834), (-0.051, 0.051), (-0.027, 0.075)]

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.05]
# Every corner of every interval differs, and the second device's table is not a multiple of the first's.
CHI = [
    [[1.0, 2.0, 4.5], [3.0, 7.0, 8.0], [6.0, 9.5, 20.0]],
    [[-0.2, 0.4, 0.1], [0.9, -1.3, 2.2], [1.7, 0.3, -0.6]],
]


def _arc_fit(points=None, extra=None):
    """An ArcFit of two devices on the shipped grid, one side state, χ of cell_rise from CHI."""
    points = points or [(slew, load) for slew in SLEWS for load in LOADS]
    extra = extra or {}
    table = []
    for slew, load in points:
        if (slew, load) in extra:
            table.append(list(extra[slew, load]))
        else:
            row, column = SLEWS.index(slew), LOADS.index(load)
            table.append([CHI[device][row][column] for device in range(2)])
    return fit.ArcFit([list(point) for point in points], bool(extra), 0.0, {"cell_rise": [table]},
                      {"cell_rise": [[0.0] * len(points)]}, {"cell_rise": [[0.0] * len(points)]}, {"cell_rise": [SLEWS, LOADS]})


def _strata(vectors, limits):
    """Stratum index of every sample per column."""
    low, high = np.array(limits).T
    count = len(vectors)
    return np.floor((np.asarray(vectors) - low) / (high - low) * count).astype(int)


# Box

def test_box_spans_mismatch_and_ageing():
    print("building the shift box of two PMOS and one NMOS, which is held at zero")
    limits = fit.box(DEVICES, CEILING)
    assert limits[0] == pytest.approx((-3 * 0.011, 0.12 * 0.42 + 3 * 0.011))
    assert limits[1] == (0.0, 0.0)
    assert limits[2] == pytest.approx((-3 * 0.009, 0.12 * 0.40 + 3 * 0.009))


def test_box_with_no_ageing_ceiling_is_the_mismatch_range():
    print("building the box at a ceiling of zero")
    assert fit.box([PMOS], 0.0)[0] == pytest.approx((-0.033, 0.033))


@pytest.mark.parametrize("sigma", [0.0, -0.001])
def test_box_refuses_sigma_at_or_below_zero(sigma):
    print(f"building the box with a sigma of {sigma} V")
    with pytest.raises(fit.FitError, match="sigma"):
        fit.box([PMOS, fit.Device("M1001", "nmos", 0.48, sigma)], CEILING)


def test_box_takes_the_smallest_positive_sigma():
    print("building the box with a sigma just above zero")
    assert fit.box([fit.Device("M1000", "pmos", -0.42, 1e-9)], 0.0)[0] == pytest.approx((-3e-9, 3e-9))


# Latin hypercube

def test_draw_repeats_with_its_seed():
    print("drawing twice with one seed and once with another")
    limits = fit.box(DEVICES, CEILING)
    first, second = fit.draw(limits, 12, 5), fit.draw(limits, 12, 5)
    assert np.array_equal(first, second)
    assert not np.allclose(first, fit.draw(limits, 12, 6))


def test_draw_stays_in_the_box():
    print("drawing 40 vectors and checking each against the box")
    limits = fit.box(DEVICES, CEILING)
    vectors = fit.draw(limits, 40, 11)
    assert vectors.shape == (40, 3)
    for column, (low, high) in enumerate(limits):
        assert np.all(vectors[:, column] >= low)
        assert np.all(vectors[:, column] <= high)


@pytest.mark.parametrize("count", [1, 7, 24])
def test_draw_puts_one_sample_in_each_stratum(count):
    print(f"checking the strata of {count} vectors")
    limits = SPREAD
    strata = _strata(fit.draw(limits, count, 3), limits)
    for column in range(len(limits)):
        assert sorted(strata[:, column]) == list(range(count))


def test_draw_holds_a_device_of_no_range():
    print("drawing with the NMOS of the box held at zero")
    vectors = fit.draw(fit.box(DEVICES, CEILING), 8, 3)
    assert np.all(vectors[:, 1] == 0.0) and np.ptp(vectors[:, 0]) > 0


# Held-out vectors

def test_unseen_refuses_the_fitted_seed():
    print("drawing held-out vectors with the fit's own seed")
    limits = fit.box(DEVICES, CEILING)
    fitted = fit.draw(limits, 8, 1)
    with pytest.raises(fit.FitError, match="held-out seed"):
        fit.unseen(limits, 8, 1, fitted)


def test_unseen_with_another_seed_gives_its_draw():
    print("drawing held-out vectors with another seed")
    limits = fit.box(DEVICES, CEILING)
    fitted = fit.draw(limits, 8, 1)
    assert np.array_equal(fit.unseen(limits, 4, 2, fitted), fit.draw(limits, 4, 2))


@pytest.mark.parametrize("offset, refused", [(0.5e-9, True), (2e-9, False)])
def test_unseen_equality_limit(offset, refused):
    print(f"fitting a held-out vector moved by {offset:g} V in one device")
    limits = fit.box(DEVICES, CEILING)
    held = fit.draw(limits, 3, 9)
    fitted = fit.draw(limits, 5, 1)
    fitted[2] = held[1] + np.array([0.0, offset, 0.0])
    if refused:
        with pytest.raises(fit.FitError):
            fit.unseen(limits, 3, 9, fitted)
    else:
        assert np.array_equal(fit.unseen(limits, 3, 9, fitted), held)


def test_far_corner_tops_pmos_and_leaves_nmos():
    print("placing the far corner of the box")
    limits = fit.box(DEVICES, CEILING)
    assert fit.far_corner(DEVICES, limits).tolist() == pytest.approx([limits[0][1], 0.0, limits[2][1]])


# Regression

def test_regress_recovers_exact_sensitivities():
    print("regressing exactly linear samples of three devices")
    vectors = fit.draw(SPREAD, 10, 4)
    chi = np.array([0.85, -0.12, 0.37])
    fresh = 0.0412
    found, rms, worst = fit.regress(vectors, fresh + vectors @ chi, fresh)
    assert found == pytest.approx(chi, abs=1e-9)
    assert rms == pytest.approx(0.0, abs=1e-12)
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_regress_gives_a_held_device_no_sensitivity():
    print("regressing samples whose NMOS the box holds at zero")
    vectors = fit.draw(fit.box(DEVICES, CEILING), 10, 4)
    chi = np.array([0.85, 0.0, 0.37])
    found, rms, _ = fit.regress(vectors, 0.0412 + vectors @ chi, 0.0412)
    assert found == pytest.approx(chi, abs=1e-9) and found[1] == 0.0
    assert rms == pytest.approx(0.0, abs=1e-12)


def test_regress_keeps_the_offset_out_of_chi():
    print("regressing samples that sit 1 ps off the unshifted sample everywhere")
    vectors = np.array([[1.0, 0.0], [0.0, 1.0], [-1.0, 0.0], [0.0, -1.0]]) * 0.02
    chi = np.array([0.5, 0.25])
    found, rms, worst = fit.regress(vectors, 0.03 + 0.001 + vectors @ chi, 0.03)
    assert found == pytest.approx(chi, abs=1e-9)
    assert rms == pytest.approx(0.001, abs=1e-9)
    assert worst == pytest.approx(0.001, abs=1e-9)


def test_regress_takes_one_sample_more_than_devices():
    print("regressing four samples of three devices")
    vectors = np.array([[0.01, 0.0, 0.0], [0.0, 0.02, 0.0], [0.0, 0.0, 0.03], [0.01, 0.01, 0.01]])
    chi = np.array([0.2, 0.4, -0.1])
    found, _, _ = fit.regress(vectors, 0.05 + vectors @ chi, 0.05)
    assert found == pytest.approx(chi, abs=1e-9)


def test_regress_refuses_as_many_samples_as_devices():
    print("regressing three samples of three devices")
    vectors = np.eye(3) * 0.01
    with pytest.raises(fit.FitError, match="cannot fit"):
        fit.regress(vectors, [0.05, 0.06, 0.07], 0.05)


@pytest.mark.parametrize("values, fresh", [
    ([0.05, float("nan"), 0.06, 0.07], 0.05),
    ([0.05, 0.06, float("inf"), 0.07], 0.05),
    ([0.05, 0.06, 0.06, 0.07], float("nan")),
])
def test_regress_refuses_samples_that_are_not_numbers(values, fresh):
    print(f"regressing {values} against {fresh}")
    vectors = np.array([[0.01, 0.0], [0.0, 0.02], [0.01, 0.01], [0.02, -0.01]])
    with pytest.raises(fit.FitError, match="not a number"):
        fit.regress(vectors, values, fresh)


def test_regress_refuses_a_sample_count_that_differs():
    print("regressing four vectors against three samples")
    vectors = np.array([[0.01, 0.0], [0.0, 0.02], [0.01, 0.01], [0.02, -0.01]])
    with pytest.raises(fit.FitError):
        fit.regress(vectors, [0.05, 0.06, 0.07], 0.05)


def test_fit_arc_recovers_every_quantity_state_and_point():
    print("fitting an arc of two side states at two points")
    vectors = fit.draw(SPREAD[:2], 6, 2)
    points = [(0.01, 0.001), (0.5, 0.02)]

    # Give each quantity, state and point its own χ
    def chi(quantity, state, point):
        base = characterise.QUANTITIES.index(quantity) + 1
        return np.array([0.1 * base + 0.3 * state + point[0], -0.05 * base + point[1] * 10])

    def fresh_value(quantity, state, point):
        return 0.02 + 0.01 * characterise.QUANTITIES.index(quantity) + 0.005 * state + point[0] + point[1]

    def result(vector, state, point):
        values = {quantity: fresh_value(quantity, state, point) + float(np.dot(chi(quantity, state, point), vector))
                  for quantity in characterise.QUANTITIES}
        return {"rise": Edge(values["cell_rise"], values["rise_transition"]),
                "fall": Edge(values["cell_fall"], values["fall_transition"])}

    samples = [{point: {state: result(vector, state, point) for state in range(2)} for point in points} for vector in vectors]
    fresh = {point: {state: result(np.zeros(2), state, point) for state in range(2)} for point in points}
    grids = {quantity: ([0.01, 0.5], [0.001, 0.02]) for quantity in characterise.QUANTITIES}
    arc_fit = fit.fit_arc(vectors, samples, fresh, {point: (0, 1) for point in points}, 2, grids, refined=True, change_miss=1.4)
    assert arc_fit.points == [list(point) for point in points]
    assert arc_fit.refined and arc_fit.change_miss == 1.4
    assert arc_fit.grid("rise_transition") == [[0.01, 0.5], [0.001, 0.02]]
    for quantity in characterise.QUANTITIES:
        for state in range(2):
            for at, point in enumerate(points):
                assert arc_fit.chi[quantity][state][at] == pytest.approx(chi(quantity, state, point).tolist(), abs=1e-9)
                assert arc_fit.rms[quantity][state][at] == pytest.approx(0.0, abs=1e-12)


# Sensitivity at a table entry

def test_chi_at_a_fitted_point_is_the_fit():
    print("reading χ at each shipped point")
    arc_fit = _arc_fit()
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert fit.chi_at(arc_fit, "cell_rise", 0, slew, load).tolist() == \
                [CHI[0][row][column], CHI[1][row][column]]


def test_chi_off_the_grid_in_both_axes():
    print("interpolating χ a quarter along slew and 0.3 along load in the first interval")
    slew, load = 0.01 + 0.25 * 0.09, 0.001 + 0.3 * 0.009
    expected = [0.75 * 0.7 * table[0][0] + 0.75 * 0.3 * table[0][1] + 0.25 * 0.7 * table[1][0] + 0.25 * 0.3 * table[1][1]
                for table in CHI]
    assert expected == pytest.approx([2.025, 0.045])
    assert fit.chi_at(_arc_fit(), "cell_rise", 0, slew, load).tolist() == pytest.approx(expected)


def test_chi_in_the_last_interval():
    print("interpolating χ 0.6 along slew and 0.8 along load in the last interval")
    slew, load = 0.1 + 0.6 * 0.9, 0.01 + 0.8 * 0.04
    expected = [0.4 * 0.2 * table[1][1] + 0.4 * 0.8 * table[1][2] + 0.6 * 0.2 * table[2][1] + 0.6 * 0.8 * table[2][2]
                for table in CHI]
    assert expected == pytest.approx([13.86, 0.348])
    assert fit.chi_at(_arc_fit(), "cell_rise", 0, slew, load).tolist() == pytest.approx(expected)


def test_chi_at_an_added_point_of_a_refined_fit_is_its_own():
    print("reading χ at a point that the fit decks ran besides the shipped grid")
    points = [(slew, load) for slew in SLEWS for load in LOADS] + [(0.55, 0.03)]
    arc_fit = _arc_fit(points, {(0.55, 0.03): (-4.0, 5.0)})
    assert fit.chi_at(arc_fit, "cell_rise", 0, 0.55, 0.03).tolist() == [-4.0, 5.0]


def test_chi_refuses_a_fit_without_a_shipped_point():
    print("interpolating χ from a fit that lacks the last shipped point")
    points = [(slew, load) for slew in SLEWS for load in LOADS][:-1]
    with pytest.raises(fit.FitError, match="lacks grid point"):
        fit.chi_at(_arc_fit(points), "cell_rise", 0, 0.5, 0.02)


# Alpha-power baseline

def test_alpha_of_a_hand_example():
    print("taking alpha from a 10% slower uniformly shifted delay")
    assert fit.alpha_of(0.1, 0.11, 0.04, 1.2) == pytest.approx(3.0)


@pytest.mark.parametrize("fresh", [0.0, -0.002])
def test_alpha_refuses_a_delay_at_or_below_zero(fresh):
    print(f"taking alpha from a fresh delay of {fresh} ns")
    with pytest.raises(fit.FitError, match="no alpha"):
        fit.alpha_of(fresh, 0.11, 0.04, 1.2)


def test_alpha_takes_a_tiny_positive_delay():
    print("taking alpha from a fresh delay of 1 fs")
    assert fit.alpha_of(1e-6, 1.1e-6, 0.04, 1.2) == pytest.approx(3.0)


@pytest.mark.parametrize("shift, overdrive", [(0.0, 1.2), (0.04, 0.0)])
def test_alpha_refuses_no_shift_or_no_overdrive(shift, overdrive):
    print(f"taking alpha at a shift of {shift} V and an overdrive of {overdrive} V")
    with pytest.raises(fit.FitError):
        fit.alpha_of(0.1, 0.11, shift, overdrive)


# Fit record

def test_fit_record_round_trip(tmp_path):
    print("saving and loading a fit record")
    limits = fit.box(DEVICES, CEILING)
    record = fit.CellFit("sky130_fd_sc_hd__nor3_1", [device.name for device in DEVICES[:2]], [device.type for device in DEVICES[:2]],
                         [list(limit) for limit in limits[:2]], 7, fit.draw(limits[:2], 5, 7).tolist(), [_arc_fit()], 1.31, 0.041,
                         [1.2, 1.31, 1.4])
    path = tmp_path / "fit" / "nor3_1.json"
    record.save(path)
    loaded = fit.CellFit.load(path)
    assert loaded == record
    assert fit.chi_at(loaded.arcs[0], "cell_rise", 0, 0.1, 0.01).tolist() == [7.0, -1.3]


@pytest.mark.parametrize("name, message", [("garbled_fit.json", "not a fit record"), ("no_arcs_fit.json", "not a fit record"),
                                           ("short_vector_fit.json", "does not match the devices")])
def test_fit_record_refuses_bad_files(name, message):
    print(f"loading {name}")
    with pytest.raises(fit.FitError, match=message):
        fit.CellFit.load(CASES / "heldout" / name)


def test_fit_record_missing_fails(tmp_path):
    print("loading a fit record that is not there")
    with pytest.raises((fit.FitError, OSError)):
        fit.CellFit.load(tmp_path / "absent.json")


# Interpolation on a fit grid with an added row

FIT_SLEWS = [0.01, 0.1, 0.55, 1.0]
# χ of one device on the fit grid FIT_SLEWS by LOADS; every corner of every cell differs
FIT_CHI = [[1.0, 2.0, 4.5], [3.0, 7.0, 8.0], [8.5, 3.5, 12.0], [6.0, 9.5, 20.0]]


def _refined_fit():
    points = [(slew, load) for slew in FIT_SLEWS for load in LOADS]
    table = [[FIT_CHI[FIT_SLEWS.index(slew)][LOADS.index(load)]] for slew, load in points]
    return fit.ArcFit([list(point) for point in points], True, 0.0, {"cell_fall": [table]}, {}, {},
                      {"cell_fall": [FIT_SLEWS, LOADS]})


def test_chi_on_a_fit_grid_with_an_added_row_off_the_grid_in_both_axes():
    print("interpolating χ a third along slew and 0.3 along load between the shipped row 0.1 ns and the added row 0.55 ns")
    slew, load = 0.1 + 0.45 / 3, 0.001 + 0.3 * 0.009
    expected = (2 / 3) * 0.7 * 3.0 + (2 / 3) * 0.3 * 7.0 + (1 / 3) * 0.7 * 8.5 + (1 / 3) * 0.3 * 3.5
    assert expected == pytest.approx(5.13333333)
    assert fit.chi_at(_refined_fit(), "cell_fall", 0, slew, load).tolist() == pytest.approx([expected])
    # Interpolating on the shipped grid alone would give another value
    shipped = (1 - 0.15 / 0.9) * 0.7 * 3.0 + (1 - 0.15 / 0.9) * 0.3 * 7.0 + (0.15 / 0.9) * 0.7 * 6.0 + (0.15 / 0.9) * 0.3 * 9.5
    assert abs(expected - shipped) > 0.1


def test_chi_on_a_fit_grid_with_an_added_row_in_the_last_interval():
    print("interpolating χ 0.6 along slew and 0.8 along load in the last cell, above the added row")
    slew, load = 0.55 + 0.6 * 0.45, 0.01 + 0.8 * 0.04
    expected = 0.4 * 0.2 * 3.5 + 0.4 * 0.8 * 12.0 + 0.6 * 0.2 * 9.5 + 0.6 * 0.8 * 20.0
    assert fit.chi_at(_refined_fit(), "cell_fall", 0, slew, load).tolist() == pytest.approx([expected])


def test_chi_of_a_table_without_its_fit_grid_fails():
    print("reading χ of a table that the fit record holds no grid for")
    with pytest.raises(fit.FitError, match="no grid for cell_rise"):
        fit.chi_at(_refined_fit(), "cell_rise", 0, 0.1, 0.01)
