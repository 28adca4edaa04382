"""Aged table model tests"""

import copy
import itertools
from types import SimpleNamespace

import numpy as np
import pytest

from dodrift import characterise, fit, model
from dodrift.prove import slews

SHIPPED = SimpleNamespace(slews=[0.01, 0.5], loads=[0.001, 0.02])
POINTS = [(0.01, 0.001), (0.01, 0.02), (0.5, 0.001), (0.5, 0.02)]
VECTOR = [0.03, -0.01]
# cell_rise has slew 0.2 added, so its χ there is interpolated along slew.
ADDED_SHARE = (0.2 - 0.01) / (0.5 - 0.01)

# χ per side state per shipped point, in POINTS order
RISE_CHI = [
    [[0.2, 0.1], [0.4, -0.3], [0.6, 0.5], [1.0, 0.7]],
    [[0.1, 0.0], [0.3, 0.2], [0.2, -0.4], [0.8, 0.1]],
]
RISE_FRESH = [
    [[0.050, 0.120], [0.080, 0.150], [0.110, 0.190]],
    [[0.053, 0.118], [0.079, 0.152], [0.112, 0.185]],
]
TRANSITION_FRESH = [
    [[0.030, 0.210], [0.090, 0.260]],
    [[0.034, 0.205], [0.085, 0.270]],
]
LARGEST_SLEW = 1.5
SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.0005, 0.01, 0.05]
# The largest transition over slews comes from a different row at each load, and reaches 1.5 ns at 30 fF.
CROSSING = [[0.1, 1.2, 1.4],
            [0.2, 0.9, 1.8],
            [0.3, 1.0, 1.6]]
# Reaches 1.5 ns at 20 fF
EARLY = [[0.1, 1.2, 1.4],
         [0.2, 0.9, 2.4],
         [0.3, 1.1, 2.0]]


def _aged_inputs():
    """A fresh record of one arc with two side states and its fit of two devices."""
    rise = characterise.Table([0.01, 0.2, 0.5], list(SHIPPED.loads), [], [0.2], [], True, states=copy.deepcopy(RISE_FRESH))
    fall = characterise.Table([], [], [], [], [], False, "needs more than 24 points per axis")
    transitions = {quantity: characterise.Table(list(SHIPPED.slews), list(SHIPPED.loads), [], [], [], True,
                                                states=copy.deepcopy(TRANSITION_FRESH))
                   for quantity in ("rise_transition", "fall_transition")}
    arc = characterise.ArcTables("Y", "A", "negative_unate", "combinational", [{"B": 0}, {"B": 1}],
                                 {"cell_rise": rise, "cell_fall": fall} | transitions)
    fresh = characterise.CellTables("sky130_fd_sc_hd__test_1", "fresh", [arc], {"A": [0.002, 0.0019]})
    flat = [[[0.5, 0.5] for _ in POINTS] for _ in range(2)]
    nmos_only = [[[0.0, 1.0] for _ in POINTS] for _ in range(2)]
    chi = {"cell_rise": RISE_CHI, "cell_fall": flat, "rise_transition": flat, "fall_transition": nmos_only}
    arc_fit = fit.ArcFit([list(point) for point in POINTS], False, 0.0, chi, {}, {},
                         {quantity: [list(SHIPPED.slews), list(SHIPPED.loads)] for quantity in chi})
    cell_fit = fit.CellFit("sky130_fd_sc_hd__test_1", ["M1000", "M1001"], ["pmos", "nmos"], [[-0.03, 0.07], [-0.06, 0.06]],
                           7, [], [arc_fit])
    return fresh, cell_fit


def _transition_arc(related, rise, fall, converged=True, pin="Y"):
    tables = {"cell_rise": characterise.Table(SLEWS, LOADS, rise, [], [], True),
              "cell_fall": characterise.Table(SLEWS, LOADS, fall, [], [], True),
              "rise_transition": characterise.Table(SLEWS, LOADS, rise, [], [], converged),
              "fall_transition": characterise.Table(SLEWS, LOADS, fall, [], [], True)}
    return characterise.ArcTables(pin, related, "negative_unate", "combinational", [{}], tables)


def _scaled(values, factor):
    return [[value * factor for value in row] for row in values]


def _cell(arcs):
    return characterise.CellTables("sky130_fd_sc_hd__test_1", "aged", arcs, {})


# Aged entries

def test_state_tables_add_chi_times_shift():
    print("ageing each side state of cell_rise by one vector")
    fresh, cell_fit = _aged_inputs()
    table = fresh.arcs[0].tables["cell_rise"]
    aged = model.state_tables(table, cell_fit.arcs[0], "cell_rise", VECTOR)

    # Check shipped points against q_fresh + χ·ΔVth
    assert aged[0][0][0] == pytest.approx(0.050 + 0.2 * 0.03 - 0.1 * 0.01)
    assert aged[0][0][1] == pytest.approx(0.120 + 0.4 * 0.03 + 0.3 * 0.01)
    assert aged[1][2][0] == pytest.approx(0.112 + 0.2 * 0.03 + 0.4 * 0.01)
    assert aged[1][2][1] == pytest.approx(0.185 + 0.8 * 0.03 - 0.1 * 0.01)

    # Check the added slew with χ interpolated between slews
    chi = [0.2 + ADDED_SHARE * 0.4, 0.1 + ADDED_SHARE * 0.4]
    assert aged[0][1][0] == pytest.approx(0.080 + chi[0] * 0.03 - chi[1] * 0.01)
    chi = [0.3 + ADDED_SHARE * 0.5, 0.2 - ADDED_SHARE * 0.1]
    assert aged[1][1][1] == pytest.approx(0.152 + chi[0] * 0.03 - chi[1] * 0.01)


def test_state_tables_at_no_shift_are_fresh():
    print("ageing cell_rise by a zero vector")
    fresh, cell_fit = _aged_inputs()
    table = fresh.arcs[0].tables["cell_rise"]
    assert model.state_tables(table, cell_fit.arcs[0], "cell_rise", [0.0, 0.0]) == \
        pytest.approx(np.array(RISE_FRESH))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_takes_the_larger_state_either_way(order):
    print(f"picking the slowest of two side states in order {order}")
    states = [[[1.0, 5.0], [3.0, 2.0]], [[2.0, 4.0], [3.5, 1.0]]]
    values, chosen = model.slowest([states[at] for at in order])
    assert values == [[2.0, 5.0], [3.5, 2.0]]
    larger_first = [[1, 0], [1, 0]]
    assert chosen == (larger_first if order == (0, 1) else [[1 - at for at in row] for row in larger_first])


def test_aged_cell_by_hand():
    print("ageing a small record of one arc")
    fresh, cell_fit = _aged_inputs()
    before = copy.deepcopy(fresh)
    aged = model.aged_cell(fresh, cell_fit, VECTOR, "ten_year_harsh")
    assert fresh == before
    assert aged.corner == "ten_year_harsh"
    rise = aged.arcs[0].tables["cell_rise"]

    # Check both side states and the slowest of each entry
    first = [0.050 + 0.2 * 0.03 - 0.1 * 0.01, 0.120 + 0.4 * 0.03 + 0.3 * 0.01]
    second = [0.053 + 0.1 * 0.03, 0.118 + 0.3 * 0.03 - 0.2 * 0.01]
    assert rise.states[0][0] == pytest.approx(first)
    assert rise.states[1][0] == pytest.approx(second)
    assert rise.values[0] == pytest.approx([0.056, 0.135])
    assert rise.slowest[0] == [1, 0]
    added = 0.080 + (0.2 + ADDED_SHARE * 0.4) * 0.03 - (0.1 + ADDED_SHARE * 0.4) * 0.01
    assert rise.values[1][0] == pytest.approx(added)
    assert rise.slowest[1][0] == 0

    # Check transitions take the larger state and keep no state index
    rising = aged.arcs[0].tables["rise_transition"]
    assert np.array(rising.values) == pytest.approx(np.array([[0.044, 0.220], [0.100, 0.280]]))
    assert rising.slowest == []
    falling = aged.arcs[0].tables["fall_transition"]
    assert np.array(falling.values) == pytest.approx(np.array([[0.024, 0.200], [0.080, 0.260]]))

    # Check a table with no states is left alone
    assert aged.arcs[0].tables["cell_fall"] == fresh.arcs[0].tables["cell_fall"]


# Largest load

def test_reach_interpolates_the_largest_over_slews():
    print("finding the load where the largest transition reaches 1.5 ns")
    assert model.reach(SLEWS, LOADS, CROSSING, LARGEST_SLEW) == pytest.approx(0.03)


def test_reach_never_reached_just_below_the_limit():
    print("finding the reach of a table that tops out 1 fs below the limit")
    values = [[0.1, 0.5, 1.0], [0.2, 0.7, 1.2], [0.3, 0.9, LARGEST_SLEW - 1e-6]]
    assert model.reach(SLEWS, LOADS, values, LARGEST_SLEW) is None
    assert model.max_capacitance(_cell([_transition_arc("A", values, values)]), LARGEST_SLEW) == {"Y": 0.05}


def test_reach_just_past_the_limit_at_the_last_load():
    print("finding the reach of a table that tops out 1 fs past the limit")
    values = [[0.1, 0.5, 1.0], [0.2, 0.7, 1.2], [0.3, 0.9, LARGEST_SLEW + 1e-6]]
    share = (LARGEST_SLEW - 0.9) / (LARGEST_SLEW + 1e-6 - 0.9)
    found = model.reach(SLEWS, LOADS, values, LARGEST_SLEW)
    assert found == pytest.approx(0.01 + share * 0.04, abs=1e-12)
    assert found < 0.05


@pytest.mark.parametrize("first", [LARGEST_SLEW, 1.6])
def test_reach_at_or_above_the_limit_at_the_first_load(first):
    print(f"finding the reach of a table that starts at {first} ns")
    values = [[0.1, 1.7, 1.8], [0.2, 1.8, 1.9], [first, 1.9, 2.0]]
    assert model.reach(SLEWS, LOADS, values, LARGEST_SLEW) == 0.0005


def test_reach_just_below_the_limit_at_the_first_load():
    print("finding the reach of a table that starts 1 fs below the limit")
    values = [[0.1, 1.7, 1.8], [0.2, 1.8, 1.9], [LARGEST_SLEW - 1e-6, 1.9, 2.0]]
    share = 1e-6 / (1.9 - LARGEST_SLEW + 1e-6)
    found = model.reach(SLEWS, LOADS, values, LARGEST_SLEW)
    assert found == pytest.approx(0.0005 + share * 0.0095, abs=1e-12)
    assert found > 0.0005


def test_reach_exactly_at_the_limit_at_the_first_load_only():
    print("finding the reach of a table that equals 1.5 ns at the first load and falls below it after")
    values = [[0.1, 1.2, 1.3], [LARGEST_SLEW, 1.4, 1.45], [0.3, 1.1, 1.35]]
    assert model.reach(SLEWS, LOADS, values, LARGEST_SLEW) == 0.0005


@pytest.mark.parametrize("after", [LARGEST_SLEW, 1.4])
def test_reach_exactly_at_the_limit_at_a_later_load(after):
    print(f"finding the reach of a table that equals 1.5 ns at 10 fF and is {after} ns at 50 fF")
    values = [[0.1, 1.2, 1.3], [0.2, LARGEST_SLEW, 1.0], [0.3, 1.1, after]]
    assert model.reach(SLEWS, LOADS, values, LARGEST_SLEW) == pytest.approx(0.01, abs=1e-15)


@pytest.mark.parametrize("swap", [False, True])
def test_max_capacitance_takes_the_smaller_arc_either_way(swap):
    print(f"taking max_capacitance of two arcs of Y, the smaller {'second' if swap else 'first'}")
    arcs = [_transition_arc("A", EARLY, _scaled(EARLY, 0.5)), _transition_arc("B", CROSSING, _scaled(CROSSING, 0.5))]
    assert model.max_capacitance(_cell(arcs[::-1] if swap else arcs), LARGEST_SLEW) == {"Y": 0.02}


@pytest.mark.parametrize("swap", [False, True])
def test_max_capacitance_takes_the_smaller_edge_either_way(swap):
    print(f"taking max_capacitance of one arc, the falling table {'earlier' if swap else 'later'}")
    rise, fall = (CROSSING, EARLY) if swap else (EARLY, CROSSING)
    assert model.max_capacitance(_cell([_transition_arc("A", rise, fall)]), LARGEST_SLEW) == {"Y": 0.02}


def test_max_capacitance_skips_arcs_that_are_not_written():
    print("taking max_capacitance past an arc left out of the library")
    arcs = [_transition_arc("A", EARLY, EARLY, converged=False), _transition_arc("B", CROSSING, CROSSING),
            _transition_arc("A", EARLY, EARLY, pin="Z")]
    assert model.max_capacitance(_cell(arcs), LARGEST_SLEW) == {"Y": 0.03, "Z": 0.02}


# Transitions within the largest load

def _written(tables):
    """The timing tables that the writer would put in a library, in the form that liberty.timing_tables reads back."""
    return {(arc.related_pin, arc.pin, arc.timing_sense): {quantity: (table.slews, table.loads, table.values)
                                                           for quantity, table in arc.tables.items()}
            for arc in tables.arcs if arc.converged}


def test_max_capacitance_past_the_reach_is_found():
    print("searching transitions up to 40 fF on a table that reaches 1.5 ns at 30 fF")
    tables = _cell([_transition_arc("A", CROSSING, _scaled(CROSSING, 0.5))])
    found = slews.past_range(_written(tables), {"Y": 0.04}, LARGEST_SLEW)
    assert [entry[:5] for entry in found] == [("A", "Y", "rise_transition", 0.5, 0.04)]
    assert found[0][5] == pytest.approx(0.9 + 0.75 * 0.9)


def test_max_capacitance_at_an_exact_reach_passes():
    print("searching transitions up to max_capacitance of a table whose slowest row reaches 1.5 ns at 30 fF")
    steady = [[0.02, 0.3, 1.2], [0.05, 0.35, 1.3], [0.1, 1.0, 2.0]]
    tables = _cell([_transition_arc("A", steady, _scaled(steady, 0.9))])
    limits = model.max_capacitance(tables, LARGEST_SLEW)
    assert limits == {"Y": 0.03}
    assert slews.past_range(_written(tables), limits, LARGEST_SLEW) == []


def test_max_capacitance_rounded_down_passes():
    print("searching transitions up to max_capacitance of a table that reaches 1.5 ns at 46.6666 fF")
    values = [[0.02, 0.3, 1.2], [0.05, 0.35, 1.3], [0.1, 0.4, 1.6]]
    tables = _cell([_transition_arc("A", values, values)])
    limits = model.max_capacitance(tables, LARGEST_SLEW)
    assert limits["Y"] <= model.reach(SLEWS, LOADS, values, LARGEST_SLEW)
    assert slews.past_range(_written(tables), limits, LARGEST_SLEW) == []


# Statistical maximum over side states

# Two states of 100 and 97 ps, sigma 5 and 4 ps, correlated by 0.4 through three transistors
RHO = 0.4
NEAR_MEANS = [0.100, 0.097]
NEAR_PARTS = [[0.005, 0.0, 0.0], [0.004 * RHO, 0.004 * np.sqrt(1 - RHO ** 2), 0.0]]
UNCORRELATED = [[0.005, 0.0, 0.0], [0.0, 0.004, 0.0]]
# Three states with every pair correlated
THREE_MEANS = [0.100, 0.098, 0.097]
THREE_PARTS = [[0.005, 0.001, 0.0, 0.002], [0.002, 0.004, 0.0, 0.001], [0.001, 0.0015, 0.0045, 0.0]]
# Three states, the third following the second only, so the fold must carry the parts of the first two by their shares
FOLLOWING_MEANS = [0.100, 0.096, 0.099]
FOLLOWING_PARTS = [[0.005, 0.0, 0.0], [0.0, 0.005, 0.0], [0.0, 0.005, 0.0005]]
SAMPLES = 400_000
# Slowest state of sigma 5 ps and a wide one of 20 ps
SLOW_PARTS = [0.003, 0.004]
WIDE_PARTS = [0.0, 0.02]


def _sampled_max(means, parts, seed):
    """Mean and sigma of the largest of correlated Gaussian states, sampled through independent transistors."""
    generator = np.random.default_rng(seed)
    draws = generator.standard_normal((SAMPLES, len(parts[0])))
    largest = (np.array(means) + draws @ np.array(parts).T).max(axis=1)
    return float(largest.mean()), float(largest.std())


def test_statistical_max_of_two_states_against_sampling():
    print("comparing Clark's maximum of two states at rho 0.4 with 400000 samples, and at rho 0")
    mean, sigma = model.statistical_max(NEAR_MEANS, NEAR_PARTS)
    sampled_mean, sampled_sigma = _sampled_max(NEAR_MEANS, NEAR_PARTS, 11)
    print(f"  Clark {mean * 1e3:.3f} ps, sigma {sigma * 1e3:.3f} ps; "
          f"sampled {sampled_mean * 1e3:.3f} ps, sigma {sampled_sigma * 1e3:.3f} ps")
    assert mean == pytest.approx(sampled_mean, abs=5e-5)
    assert sigma == pytest.approx(sampled_sigma, rel=0.01)

    # Check the tolerance catches a dropped correlation and a factor of 2
    uncorrelated_mean, uncorrelated = model.statistical_max(NEAR_MEANS, UNCORRELATED)
    assert abs(uncorrelated_mean - sampled_mean) > 5e-5
    assert abs(uncorrelated - sampled_sigma) > 0.01 * sampled_sigma
    assert abs(2 * sigma - sampled_sigma) > 0.01 * sampled_sigma


@pytest.mark.parametrize("means, parts, kind", [(THREE_MEANS, THREE_PARTS, "every pair correlated"),
                                                 (FOLLOWING_MEANS, FOLLOWING_PARTS, "the third following the second")])
def test_statistical_max_of_three_states_against_sampling(means, parts, kind):
    print(f"comparing Clark's fold of three states, {kind}, with 400000 samples to 5 % of sigma in mean and 3 % in sigma")
    mean, sigma = model.statistical_max(means, parts)
    sampled_mean, sampled_sigma = _sampled_max(means, parts, 12)
    print(f"  Clark {mean * 1e3:.3f} ps, sigma {sigma * 1e3:.3f} ps; "
          f"sampled {sampled_mean * 1e3:.3f} ps, sigma {sampled_sigma * 1e3:.3f} ps")
    assert mean == pytest.approx(sampled_mean, abs=0.05 * sampled_sigma)
    assert sigma == pytest.approx(sampled_sigma, rel=0.03)
    assert abs(2 * sigma - sampled_sigma) > 0.03 * sampled_sigma
    assert abs(sigma / 2 - sampled_sigma) > 0.03 * sampled_sigma


@pytest.mark.parametrize("swap", [False, True])
def test_statistical_max_of_states_far_apart_is_the_slowest(swap):
    print(f"taking Clark's maximum of states at 100 and 50 ps, the slower {'second' if swap else 'first'}")
    means, parts = [0.100, 0.050], [[0.003, 0.004], [0.001, 0.002]]
    order = [1, 0] if swap else [0, 1]
    mean, sigma = model.statistical_max([means[at] for at in order], [parts[at] for at in order])
    assert mean == pytest.approx(0.100, rel=1e-12)
    assert sigma == pytest.approx(0.005, rel=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_statistical_max_of_identical_parts_is_the_larger_mean(swap):
    print(f"taking Clark's maximum of 100 and 99 ps states with the same parts, the slower {'second' if swap else 'first'}")
    means = [0.099, 0.100] if swap else [0.100, 0.099]
    assert model.statistical_max(means, [SLOW_PARTS, SLOW_PARTS]) == (0.100, 0.005)
    assert model.statistical_max([0.100, 0.100], [SLOW_PARTS, SLOW_PARTS]) == (0.100, 0.005)


def test_statistical_max_does_not_depend_on_the_order():
    print("taking Clark's maximum of two and of three states in every order")
    assert model.statistical_max(NEAR_MEANS, NEAR_PARTS) == model.statistical_max(NEAR_MEANS[::-1], NEAR_PARTS[::-1])
    found = {model.statistical_max([THREE_MEANS[at] for at in order], [THREE_PARTS[at] for at in order])
             for order in itertools.permutations(range(3))}
    assert len(found) == 1

    # Check ties in mean are folded the same way too
    means = [0.100, 0.100, 0.099]
    found = {model.statistical_max([means[at] for at in order], [THREE_PARTS[at] for at in order])
             for order in itertools.permutations(range(3))}
    assert len(found) == 1


def test_entry_sigma_over_one_state_is_entry_sigma():
    print("taking the sigma of an entry whose other state lies far behind")
    sensitivities, sigmas = [0.31, -0.12, 0.07], [0.021, 0.018, 0.025]
    parts = (np.array(sensitivities) * np.array(sigmas)).tolist()
    expected = model.entry_sigma(sensitivities, sigmas)
    assert model.entry_sigma_over_states([0.100], [parts]) == expected
    assert model.entry_sigma_over_states([0.050, 0.100], [[0.01, 0.01, 0.01], parts]) == expected


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("share, counted", [(0.999, True), (1.001, False)])
def test_entry_sigma_over_states_within_three_sigma(share, counted, swap):
    print(f"taking the sigma of an entry with a wide state {share:g} times 3 sigma behind, "
          f"the slowest {'second' if swap else 'first'}")
    means, parts = [0.100, 0.100 - share * 3 * 0.005], [SLOW_PARTS, WIDE_PARTS]
    if swap:
        means, parts = means[::-1], parts[::-1]
    found = model.entry_sigma_over_states(means, parts)
    if counted:
        assert found == model.statistical_max(means, parts)[1]
        assert found > 0.008
    else:
        assert found == 0.005


@pytest.mark.parametrize("skipped", [None, float("nan")])
def test_entry_sigma_over_states_skips_a_state_left_out(skipped):
    print(f"taking the sigma of an entry with a state left out as {skipped}")
    means, parts = [0.100, 0.099], [SLOW_PARTS, WIDE_PARTS]
    expected = model.entry_sigma_over_states(means, parts)
    assert model.entry_sigma_over_states([skipped] + means, [None] + parts) == expected
    assert model.entry_sigma_over_states(means + [skipped], parts + [[1.0, 2.0, 3.0]]) == expected


@pytest.mark.parametrize("means, parts", [
    ([0.100, 0.099], [SLOW_PARTS, [0.001, 0.002, 0.003]]),
    ([0.100, 0.099], [SLOW_PARTS, [0.001, "0.002"]]),
    ([0.100, 0.099], [SLOW_PARTS, [0.001, float("nan")]]),
    ([0.100, 0.099], [SLOW_PARTS, None]),
    ([0.100, 0.099], [SLOW_PARTS, []]),
    (["0.100", 0.099], [SLOW_PARTS, WIDE_PARTS]),
    ([float("inf"), 0.099], [SLOW_PARTS, WIDE_PARTS]),
    ([None, float("nan")], [SLOW_PARTS, WIDE_PARTS]),
    ([], []),
    ([0.100, 0.099], [SLOW_PARTS]),
    ([0.100], [SLOW_PARTS, WIDE_PARTS]),
])
def test_entry_sigma_over_states_refuses_garbled_input(means, parts):
    print(f"taking the sigma of an entry from means {means} and parts {parts}")
    with pytest.raises(fit.FitError):
        model.entry_sigma_over_states(means, parts)


@pytest.mark.parametrize("within", [-1e-9, float("nan"), float("inf"), "3"])
def test_entry_sigma_over_states_refuses_a_garbled_window(within):
    print(f"taking the sigma of an entry over a window of {within!r} sigma")
    with pytest.raises(fit.FitError):
        model.entry_sigma_over_states([0.100, 0.099], [SLOW_PARTS, WIDE_PARTS], within)


@pytest.mark.parametrize("swap", [False, True])
def test_entry_sigma_over_states_at_no_window_takes_states_of_equal_mean(swap):
    print(f"taking the sigma of an entry over a window of 0 sigma, the wider of two equal means {'second' if swap else 'first'}")
    means, parts = [0.100, 0.100, 0.100 - 1e-12], [WIDE_PARTS, SLOW_PARTS, [0.001, 0.001]]
    if swap:
        parts = [SLOW_PARTS, WIDE_PARTS, [0.001, 0.001]]
    assert model.entry_sigma_over_states(means, parts, 0.0) == model.statistical_max(means[:2], parts[:2])[1]

@pytest.mark.parametrize("means", [[None, 0.099], [float("nan"), 0.099]])
def test_statistical_max_refuses_a_state_without_a_mean(means):
    print(f"taking Clark's maximum of states with means {means}")
    with pytest.raises(fit.FitError):
        model.statistical_max(means, [SLOW_PARTS, WIDE_PARTS])
