"""LVF sigma tests"""

import json
import math
import statistics
from dataclasses import asdict

import numpy as np
import pytest

from dodrift import ageing, bench, characterise, devices, fit, kit, liberty, model, structure
from dodrift.bench import Edge
from dodrift.prove import sigma

from .conftest import CASES

NOR3 = "sky130_fd_sc_hd__nor3_1"
SIGMA_CASES = CASES / "sigma"
NAN = float("nan")
QUANTITIES = characterise.QUANTITIES

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.05]
# Delay sigma in ps. Rise is 2.5 times fall everywhere and is nearest 5 ps at (0.1, 0.01).
RISE_PS = [[2.0, 3.0, 4.75], [3.5, 5.1, 6.5], [5.75, 7.0, 8.5]]
FALL_PS = [[0.8, 1.2, 1.9], [1.4, 2.04, 2.6], [2.3, 2.8, 3.4]]
# Sensitivity in ns/V of two devices, whose four corners differ in every interval
SENSITIVITY = [
    [[1.0, 2.0, 4.5], [3.0, 7.0, 8.0], [6.0, 9.5, 20.0]],
    [[-0.2, 0.4, 0.1], [0.9, -1.3, 2.2], [1.7, 0.3, -0.6]],
]
STEP = bench.Step("X2", "sky130_fd_pr__pfet_01v8_hvt", -0.0135)
# dVth/d(delvto) of nor3_1's three NMOS and three PMOS
SLOPE = [1.0113, 1.0113, 0.913, 1.0113, 0.913, 0.913]


def _ns(table):
    return [[value * 1e-3 for value in row] for row in table]


def _edges(rise, fall, rise_transition, fall_transition):
    return {"rise": Edge(rise, rise_transition), "fall": Edge(fall, fall_transition)}


@pytest.fixture
def setting(view):
    cell = view.cells[NOR3]
    conditions = bench.Conditions(1.8, 25.0, view.header.thresholds, view.header.slew_derate)
    arcs = bench.arcs_of(cell)
    runs = [bench.Run(0, 0, 0.122474, 0.00510857), bench.Run(1, 0, 0.122474, 0.00510857)]
    return cell, conditions, arcs, runs


# Judgement

@pytest.mark.parametrize("written, monte_carlo, passed", [
    (11.51, 10.0, False), (11.49, 10.0, True), (8.49, 10.0, False), (8.51, 10.0, True),
    (2.99, 4.0, False), (3.01, 4.0, True), (5.01, 4.0, False), (4.99, 4.0, True),
    (2.5, 5.0, False), (0.0, 5.0, False),
])
def test_judge_at_each_bound(written, monte_carlo, passed):
    print(f"judging a written sigma of {written} ps against a Monte Carlo sigma of {monte_carlo} ps")
    difference, ratio, verdict = sigma.judge(written * 1e-3, monte_carlo * 1e-3)
    assert difference == pytest.approx((written - monte_carlo) * 1e-3)
    assert ratio == pytest.approx(written / monte_carlo)
    assert verdict is passed


@pytest.mark.parametrize("written, monte_carlo", [(0.005, 0.0), (0.005, NAN), (0.005, -0.001), (-0.001, 0.005), (NAN, 0.005)])
def test_judge_refuses_figures_that_are_not_sigmas(written, monte_carlo):
    print(f"judging a written sigma of {written} ns against a Monte Carlo sigma of {monte_carlo} ns")
    with pytest.raises(sigma.ProofError):
        sigma.judge(written, monte_carlo)


@pytest.mark.parametrize("swapped", [False, True])
def test_swapped_rise_and_fall_tables_fail(swapped):
    print("judging " + ("swapped" if swapped else "matching") + " rise and fall sigma tables against seeded samples")
    written = {"rise": _ns(FALL_PS if swapped else RISE_PS), "fall": _ns(RISE_PS if swapped else FALL_PS)}
    actual = {"rise": RISE_PS, "fall": FALL_PS}
    verdicts = []
    for seed, edge in enumerate(("rise", "fall"), 1):
        point = sigma.nearest_point(SLEWS, LOADS, written[edge], sigma.TARGET_PS * 1e-3)
        spread = actual[edge][SLEWS.index(point[0])][LOADS.index(point[1])] * 1e-3
        samples = np.random.default_rng(seed).normal(0.05, spread, sigma.SAMPLES).tolist()
        item = sigma.check("ten_year_harsh", "nor3_1", "A-Y", "negative_unate", edge, "delay", point,
                           sigma.entry((SLEWS, LOADS, written[edge]), *point), samples)
        verdicts.append(item.passed)
    if not swapped:
        assert sigma.nearest_point(SLEWS, LOADS, written["rise"], sigma.TARGET_PS * 1e-3) == (0.1, 0.01)
    assert verdicts == ([False, False] if swapped else [True, True])


# Point choice

@pytest.mark.parametrize("row, load", [([0.0047, 0.0054], 0.001), ([0.0054, 0.0047], 0.01),
                                       ([0.0045, 0.0052], 0.01), ([0.0052, 0.0045], 0.001)])
def test_nearest_point_takes_the_nearer_either_way(row, load):
    print(f"choosing between {row[0] * 1e3:g} and {row[1] * 1e3:g} ps")
    assert sigma.nearest_point([0.1], [0.001, 0.01], [row], 0.005) == (0.1, load)


@pytest.mark.parametrize("values", [[[0.00625, 0.003], [0.001, 0.00375]], [[0.00375, 0.003], [0.001, 0.00625]],
                                    [[0.0045, 0.003], [0.0045, 0.007]]])
def test_nearest_point_tie_goes_to_the_first_in_row_order(values):
    print(f"choosing among the tied entries of {values}")
    assert sigma.nearest_point([0.01, 0.1], [0.001, 0.01], values, 0.005) == (0.01, 0.001)


def test_nearest_point_keeps_to_the_allowed_points():
    print("choosing with the best entry left out of the allowed points")
    values = [[0.005, 0.0058], [0.0041, 0.007]]
    allowed = {(0.01, 0.01), (0.1, 0.001), (0.1, 0.01)}
    assert sigma.nearest_point([0.01, 0.1], [0.001, 0.01], values, 0.005) == (0.01, 0.001)
    assert sigma.nearest_point([0.01, 0.1], [0.001, 0.01], values, 0.005, allowed) == (0.01, 0.01)
    with pytest.raises(sigma.ProofError, match="no grid point"):
        sigma.nearest_point([0.01, 0.1], [0.001, 0.01], values, 0.005, set())


@pytest.mark.parametrize("slews, values", [([0.01, 0.1], [[0.004, 0.005], [0.006]]), ([0.01, 0.1], [[0.004, 0.005], [NAN, 0.006]]),
                                           ([0.01, 0.1], [[0.004, 0.005]])])
def test_nearest_point_refuses_a_garbled_table(slews, values):
    print(f"choosing from a garbled table {values}")
    with pytest.raises(sigma.ProofError):
        sigma.nearest_point(slews, [0.001, 0.01], values, 0.005)


# Spread of the samples

def test_spread_is_the_sample_deviation():
    print("taking the spread of 200 evenly spaced samples")
    values = [0.010 + 0.001 * k for k in range(200)]
    # The sample variance of 0 to n - 1 is n (n + 1) / 12
    assert sigma.spread(values, "hand") == pytest.approx(0.001 * math.sqrt(200 * 201 / 12), rel=1e-9)


@pytest.mark.parametrize("values, message", [
    ([0.001 * k for k in range(199)], "199 samples"),
    ([0.001 * k for k in range(199)] + [NAN], "not a number"),
    ([0.001 * k for k in range(189)] + [0.0] * 11, "only 189 of 200"),
])
def test_spread_refuses_short_garbled_or_repeated_samples(values, message):
    print(f"taking the spread of {len(values)} samples, {len(set(values))} of them distinct")
    with pytest.raises(sigma.ProofError, match=message):
        sigma.spread(values, "case")


def test_spread_takes_just_enough_distinct_samples():
    print("taking the spread of 200 samples, 190 of them distinct")
    assert sigma.spread([0.001 * k for k in range(190)] + [0.0] * 10, "case") > 0


# Monte Carlo output

def _outputs():
    text = (SIGMA_CASES / "monte_carlo_nor3.txt").read_text()
    return [text, text.replace("7.31502e-11", "7.40117e-11"), text.replace("7.31502e-11", "7.25006e-11")]


def _drawn_outputs():
    draws = ["@draw 1 0.0110725\n@draw 0 -0.0593546\n", "@draw 0 -0.0597312\n@draw 1 -0.00908667\n",
             "@draw 0 -0.0418296\n@draw 1 -0.00701019\n"]
    return [draw + text for draw, text in zip(draws, _outputs())]


def test_sample_values_read_every_sample(setting):
    print("reading three Monte Carlo samples of two runs")
    _, conditions, arcs, runs = setting
    found, draws = sigma.sample_values(_outputs(), conditions, arcs, runs, ["mc000", "mc001", "mc002"])
    assert found[0]["fall"][0] == pytest.approx([0.0731502, 0.0740117, 0.0725006])
    assert found[0]["fall"][1] == pytest.approx([0.0490213 / conditions.slew_derate] * 3)
    assert found[1]["rise"][0] == pytest.approx([0.202415] * 3)
    assert draws == []


def test_sample_values_read_the_draws_in_sample_order(setting):
    print("reading the delvto drawn for two transistors in each of three Monte Carlo samples")
    _, conditions, arcs, runs = setting
    found, draws = sigma.sample_values(_drawn_outputs(), conditions, arcs, runs, ["mc000", "mc001", "mc002"], transistors=2)
    assert draws == [[-0.0593546, 0.0110725], [-0.0597312, -0.00908667], [-0.0418296, -0.00701019]]
    assert found[0]["fall"][0] == pytest.approx([0.0731502, 0.0740117, 0.0725006])

    # Check a sample without its second draw
    outputs = _drawn_outputs()
    outputs[1] = outputs[1].replace("@draw 1 -0.00908667\n", "")
    with pytest.raises(sigma.ProofError, match="mc001: no draw of transistor 1"):
        sigma.sample_values(outputs, conditions, arcs, runs, ["mc000", "mc001", "mc002"], transistors=2)


def test_read_draws_in_transistor_order():
    print("reading three draw lines given out of order among run lines")
    text = "@run 0 1 1 1 1 1\n@draw 2 0.0135\n@draw 0 -0.0347\n@run 0 2 1 1 1 1\n@draw 1 0\n"
    assert sigma.read_draws(text, 3, "case") == [-0.0347, 0.0, 0.0135]


@pytest.mark.parametrize("text, message", [
    ("@draw 0 -0.0347\n@draw 2 0.0135\n", "no draw of transistor 1"),
    ("@draw 0 -0.0347\n@draw 1 0.0135\n@draw 1 0.0135\n@draw 2 0.0135\n", "garbled"),
    ("@draw 0 -0.0347\n@draw 1 0.0135\n@draw 3 0.0135\n@draw 2 0.0135\n", "garbled"),
    ("@draw 0 -0.0347\n@draw 1 oops\n@draw 2 0.0135\n", "garbled"),
    ("@draw 0 -0.0347\n@draw 1 nan\n@draw 2 0.0135\n", "garbled"),
    ("@draw 0 -0.0347\n@draw 1\n@draw 2 0.0135\n", "garbled"),
], ids=["missing", "repeated", "out of range", "text", "nan", "no value"])
def test_read_draws_refuses_a_missing_or_garbled_line(text, message):
    print(f"reading the draw lines {text.strip()!r}")
    with pytest.raises(sigma.ProofError, match=message):
        sigma.read_draws(text, 3, "case")


@pytest.mark.parametrize("change, error", [
    (lambda outputs: outputs[:1] + [outputs[1].replace("@run 1 2 2.02415e-10 2.02415e-10 1.96031e-10 1.79951 6.57245e-10\n", "")] + outputs[2:],
     bench.BenchError),
    (lambda outputs: outputs[:1] + [outputs[1].replace("1.96031e-10 1.79951", "1.96031e-10")] + outputs[2:], bench.BenchError),
    (lambda outputs: outputs[:1] + [outputs[1].replace("6.48837e-11 4.95120e-11", "$&d1 4.95120e-11")] + outputs[2:],
     bench.BenchError),
    (lambda outputs: outputs[:1] + [None] + outputs[2:], sigma.ProofError),
    (lambda outputs: outputs[:2], sigma.ProofError),
], ids=["missing run line", "short run line", "failed measure", "missing sample", "missing deck"])
def test_sample_values_refuse_a_missing_or_garbled_sample(setting, change, error):
    print("reading Monte Carlo samples with one run line or sample missing or garbled")
    _, conditions, arcs, runs = setting
    with pytest.raises(error):
        sigma.sample_values(change(_outputs()), conditions, arcs, runs, ["mc000", "mc001", "mc002"])


@pytest.mark.parametrize("swap", [False, True])
def test_point_values_take_the_larger_state_either_way(swap):
    print(f"taking the larger of two side states per sample, the first state {'second' if swap else 'first'}")
    point = (0.122474, 0.00510857)
    runs = [bench.Run(0, 0, *point), bench.Run(0, 1, *point), bench.Run(1, 0, *point), bench.Run(0, 0, 0.5, point[1])]
    first = {"rise": ([0.20, 0.31], [0.10, 0.12]), "fall": ([0.05, 0.06], [0.04, 0.09])}
    second = {"rise": ([0.25, 0.30], [0.11, 0.11]), "fall": ([0.07, 0.05], [0.08, 0.03])}
    other = {"rise": ([0.9, 0.9], [0.9, 0.9]), "fall": ([0.9, 0.9], [0.9, 0.9])}
    found = [second, first, other, other] if swap else [first, second, other, other]
    assert sigma.point_values(found, runs, 0, point, "rise") == ([0.25, 0.31], [0.11, 0.12])
    assert sigma.point_values(found, runs, 0, point, "fall") == ([0.07, 0.06], [0.08, 0.09])
    with pytest.raises(sigma.ProofError):
        sigma.point_values(found, runs, 2, point, "rise")


# Linear parts of the Monte Carlo

def _linear_samples(noise):
    """200 seeded samples that move with two transistors' draws, 0.3 and -0.1 ns/V, plus noise as a share of that spread."""
    generator = np.random.default_rng(4)
    draws = generator.normal(0.0, 0.02, (200, 2))
    spread_of_line = 0.02 * math.hypot(0.3, 0.1)
    samples = 0.05 + draws @ [0.3, -0.1] + generator.normal(0.0, noise * spread_of_line, 200)
    return samples.tolist(), draws.tolist()


def test_linear_parts_are_the_slopes_times_the_scales():
    print("fitting 200 samples exactly linear in two transistors' draws")
    samples, draws = _linear_samples(0.0)
    parts, _ = sigma.linear_parts(samples, draws, [0.0347 / 1.0113, 0.0135 / 0.913])
    assert parts == pytest.approx([0.3 * 0.0347 / 1.0113, -0.1 * 0.0135 / 0.913], rel=1e-9)


def test_linear_share_of_exactly_linear_samples_is_one():
    print("taking the linear share of 200 samples exactly linear in two transistors' draws")
    samples, draws = _linear_samples(0.0)
    assert sigma.linear_parts(samples, draws, [1.0, 1.0])[1] == pytest.approx(1.0, abs=1e-9)


def test_linear_share_with_noise_of_equal_spread():
    print("taking the linear share of 200 samples with independent noise as large as their linear spread")
    samples, draws = _linear_samples(1.0)
    assert sigma.linear_parts(samples, draws, [1.0, 1.0])[1] == pytest.approx(1 / math.sqrt(2), abs=0.05)


@pytest.mark.parametrize("case, change", [
    pytest.param("a draw held at zero", lambda samples, draws, scales: (samples, [[0.0, row[1]] for row in draws], scales),
                 id="zero draw"),
    # A tt deck draws nothing and prints the PMOS geometry offset of -14 mV for every sample
    pytest.param("a draw held at -14 mV", lambda samples, draws, scales: (samples, [[-0.014, row[1]] for row in draws], scales),
                 id="constant draw"),
    pytest.param("a draw that is not a number",
                 lambda samples, draws, scales: (samples, draws[:7] + [[NAN, draws[7][1]]] + draws[8:], scales), id="nan draw"),
    pytest.param("three samples", lambda samples, draws, scales: (samples[:3], draws[:3], scales), id="three samples"),
    pytest.param("199 samples on 200 draws", lambda samples, draws, scales: (samples[:199], draws, scales), id="one sample short"),
    pytest.param("one scale", lambda samples, draws, scales: (samples, draws, scales[:1]), id="one scale"),
    pytest.param("three scales", lambda samples, draws, scales: (samples, draws, scales + [1.0]), id="three scales"),
])
def test_linear_parts_refuse_bad_draws_samples_or_scales(case, change):
    print(f"fitting samples on two transistors' draws with {case}")
    samples, draws, scales = change(*_linear_samples(1.0), [1.0, 1.0])
    with pytest.raises(sigma.ProofError):
        sigma.linear_parts(samples, draws, scales)


def test_furthest_takes_the_larger_difference_either_way():
    print("choosing between a difference of 2 ps and one of -3 ps in both orders")
    assert sigma.furthest(["X0", "X1"], [0.004, 0.001], [0.002, 0.004]) == ("X1", 0.001, 0.004)
    assert sigma.furthest(["X1", "X0"], [0.001, 0.004], [0.004, 0.002]) == ("X1", 0.001, 0.004)


def test_furthest_tie_goes_to_the_first():
    print("choosing between two transistors whose parts differ by 2 ps either way")
    assert sigma.furthest(["X0", "X1", "X2"], [0.003, 0.005, 0.001], [0.005, 0.003, 0.001]) == ("X0", 0.003, 0.005)
    assert sigma.furthest(["X0", "X1", "X2"], [0.001, 0.003, 0.005], [0.001, 0.005, 0.003]) == ("X1", 0.003, 0.005)


@pytest.mark.parametrize("devices, modelled, measured", [
    (["X0", "X1"], [0.001], [0.001, 0.002]), (["X0", "X1"], [0.001, 0.002], [0.001]), (["X0"], [0.001, 0.002], [0.001, 0.002]),
    ([], [], []),
])
def test_furthest_refuses_uneven_lists(devices, modelled, measured):
    print(f"choosing among {len(devices)} transistors with {len(modelled)} and {len(measured)} parts")
    with pytest.raises(sigma.ProofError):
        sigma.furthest(devices, modelled, measured)


def test_check_reports_the_parts_without_changing_the_verdict():
    print("checking a written sigma of 5 ps whose X1 part misses the Monte Carlo's by 3.5 ps")
    samples = np.random.default_rng(3).normal(0.05, 0.005, sigma.SAMPLES).tolist()
    common = ("ten_year_harsh", "nor3_1", "A-Y", "negative_unate", "fall", "delay", POINT, 0.005, samples)
    parts = (["X0", "X1", "X2"], [0.001, 0.004, 0.002], [0.0012, 0.0005, 0.0025], 0.93)
    plain, reported = sigma.check(*common), sigma.check(*common, parts)
    assert (plain.linear, plain.device, plain.device_model, plain.device_monte_carlo) == (0.0, "", 0.0, 0.0)
    assert (reported.linear, reported.device, reported.device_model, reported.device_monte_carlo) == (0.93, "X1", 0.004, 0.0005)

    # Check every other field, the verdict included, against the check without parts
    fields = ("linear", "device", "device_model", "device_monte_carlo")
    assert {key: value for key, value in asdict(reported).items() if key not in fields} == \
        {key: value for key, value in asdict(plain).items() if key not in fields}
    assert reported.passed
    assert " X1 " in reported.text()


# Timing groups to prove

def test_selected_groups_take_the_first_of_each_sense():
    print("choosing the timing groups of two cells by sense")
    keys = [("A", "Y", "negative_unate"), ("B", "Y", "negative_unate"), ("S", "Y", "positive_unate"),
            ("C", "Y", "negative_unate"), ("S", "Y", "non_unate"), ("D", "Y", "positive_unate")]
    assert sigma.selected_groups(keys) == [0, 2, 4]
    assert sigma.selected_groups(keys[2:]) == [0, 1, 2]
    assert sigma.selected_groups(keys, every=True) == [0, 1, 2, 3, 4, 5]


def test_selected_groups_pass_over_a_group_left_out():
    print("choosing the timing groups of a cell whose first group of each sense is left out of the library")
    keys = [("A", "Y", "negative_unate"), ("B", "Y", "negative_unate"), ("S", "Y", "positive_unate"), ("D", "Y", "positive_unate")]
    written = {keys[1], keys[3]}
    assert sigma.selected_groups(keys, written=written) == [1, 3]
    assert sigma.selected_groups(keys, every=True, written=written) == [1, 3]
    assert sigma.selected_groups(keys, written=set()) == []


# Local sensitivities

POINT = (0.1, 0.01)
NMOS_FINGERS = [0, 2, 3, 10, 11, 12, 13, 14]
PMOS_FINGERS = [1, 4, 5, 6, 7, 8, 9, 15]


def test_arc_steps_share_a_group_of_eight():
    print("sharing the steps of inv_8's two groups of eight fingers")
    # Each group moves the entries by the same amount either way about 40, 30, 50 and 35 ps
    nmos = {POINT: {0: _edges(0.040, 0.0316, 0.050, 0.0374)}}
    pmos = {POINT: {0: _edges(0.0432, 0.030, 0.0556, 0.035)}}
    nmos_back = {POINT: {0: _edges(0.040, 0.0284, 0.050, 0.0326)}}
    pmos_back = {POINT: {0: _edges(0.0368, 0.030, 0.0444, 0.035)}}
    steps = fit.arc_steps([nmos, pmos], [nmos_back, pmos_back], [NMOS_FINGERS, PMOS_FINGERS], [0.02, 0.016], {POINT: (0,)}, 1, 16, {})
    assert steps.points == [list(POINT)]

    # Check each finger takes an eighth of its group's change over the step
    shares = {"cell_rise": (0.0, 0.0032 / 0.016 / 8), "cell_fall": (0.0016 / 0.02 / 8, 0.0),
              "rise_transition": (0.0, 0.0056 / 0.016 / 8), "fall_transition": (0.0024 / 0.02 / 8, 0.0)}
    for quantity, (nmos_share, pmos_share) in shares.items():
        row = steps.sensitivity[quantity][0][0]
        assert [row[device] for device in NMOS_FINGERS] == pytest.approx([nmos_share] * 8, abs=1e-12)
        assert [row[device] for device in PMOS_FINGERS] == pytest.approx([pmos_share] * 8, abs=1e-12)

    # Check eight independent fingers give the group's change over √8
    sigmas = [0.02 if device in NMOS_FINGERS else 0.016 for device in range(16)]
    assert model.entry_sigma(steps.sensitivity["cell_fall"][0][0], sigmas) == pytest.approx(0.0016 / math.sqrt(8))


@pytest.mark.parametrize("groups, sigmas, decks, message", [
    ([[0, 1], [2]], [0.02, 0.02], 2, "each of 4 devices once"),
    ([[0, 1], [1, 2, 3]], [0.02, 0.02], 2, "each of 4 devices once"),
    ([[0, 1], [2, 3]], [0.0, 0.02], 2, "not a positive number"),
    ([[0, 1], [2, 3]], [0.02, -0.02], 2, "not a positive number"),
    ([[0, 1], [2, 3]], [0.02, NAN], 2, "not a positive number"),
    ([[0, 1], [2, 3]], [0.02, 0.02], 1, "step decks"),
    ([[0, 1], [2, 3]], [0.02, 0.02], 3, "step decks"),
])
def test_arc_steps_refuse_bad_groups_steps_or_decks(groups, sigmas, decks, message):
    print(f"taking sensitivities of groups {groups} with steps {sigmas} V from {decks} step decks")
    stepped = [{POINT: {0: _edges(0.041, 0.031, 0.051, 0.036)}}] * decks
    with pytest.raises(fit.FitError, match=message):
        fit.arc_steps(stepped, stepped, groups, sigmas, {POINT: (0,)}, 1, 4, {})


@pytest.mark.parametrize("swap", [False, True])
def test_arc_steps_take_the_central_difference(swap):
    print(f"a step that moves cell_rise by +1.6 ps one way and -0.4 ps the other, {'stronger' if swap else 'weaker'} first")
    # A one-sided step would read 1.6 ps over 20 mV; the central difference reads 1.0 ps over 20 mV
    weaker = [{POINT: {0: _edges(0.0416, 0.030, 0.050, 0.035)}}]
    stronger = [{POINT: {0: _edges(0.0396, 0.030, 0.050, 0.035)}}]
    first, second = (stronger, weaker) if swap else (weaker, stronger)
    steps = fit.arc_steps(first, second, [[0]], [0.02], {POINT: (0,)}, 1, 1, {})
    assert steps.sensitivity["cell_rise"][0][0] == pytest.approx([(-1.0 if swap else 1.0) * 0.001 / 0.02])


def _cell_steps():
    sensitivity = {quantity: [[[0.1 * number, 0.0, 0.2, -0.05, 0.3, 0.01]] for number in range(1, 3)]
                   for quantity in QUANTITIES}
    return fit.CellSteps(NOR3, "ten_year_harsh", ["X0", "X1", "X2", "X3", "X4", "X5"], [[0], [1], [2], [3], [4], [5]],
                         [0.0347, 0.0347, 0.0135, 0.0347, 0.0135, 0.0135], [0.0, 0.0, 0.0412, 0.0, 0.0217, 0.0305],
                         [fit.ArcSteps([list(POINT)], sensitivity, {quantity: [[POINT[0]], [POINT[1]]] for quantity in QUANTITIES})], SLOPE)


def test_cell_steps_round_trip(tmp_path):
    print("saving and loading a record of local sensitivities")
    record = _cell_steps()
    path = tmp_path / "steps" / "nor3_1.json"
    record.save(path)
    assert fit.CellSteps.load(path) == record


@pytest.mark.parametrize("name", ["garbled_steps.json", "no_arcs_steps.json"])
def test_cell_steps_refuse_a_garbled_file(name):
    print(f"loading {name}")
    with pytest.raises(fit.FitError, match="not a record of local sensitivities"):
        fit.CellSteps.load(SIGMA_CASES / name)


def test_cell_steps_refuse_a_sigma_list_that_does_not_match(tmp_path):
    print("loading a record of six devices with a single sigma")
    with pytest.raises(fit.FitError, match="sigma_m, the slope or the shift vector"):
        fit.CellSteps.load(SIGMA_CASES / "short_sigma_steps.json")

    # Check that six sigmas make the same record good
    data = json.loads((SIGMA_CASES / "short_sigma_steps.json").read_text())
    data["sigma"] = [0.0347, 0.0347, 0.0135, 0.0347, 0.0135, 0.0135]
    (tmp_path / "steps.json").write_text(json.dumps(data))
    assert fit.CellSteps.load(tmp_path / "steps.json").slope == SLOPE


@pytest.mark.parametrize("change, message", [
    (lambda data: data["slope"].pop(), "sigma_m, the slope or the shift vector"),
    (lambda data: data["slope"].append(0.913), "sigma_m, the slope or the shift vector"),
    (lambda data: data.pop("slope"), "sigma_m, the slope or the shift vector"),
    (lambda data: data.update(groups=[[0, 1], [1], [2], [3], [4], [5]]), "parallel groups do not hold each device once"),
    (lambda data: data.update(groups=[[0], [1], [2], [3], [4]]), "parallel groups do not hold each device once"),
    (lambda data: data["arcs"][0]["sensitivity"]["cell_fall"][1][0].pop(), "sensitivity table does not match"),
    (lambda data: data["arcs"][0]["sensitivity"]["rise_transition"][0].append([0.0] * 6), "sensitivity table does not match"),
], ids=["short slope", "long slope", "no slope", "repeated device", "missing device", "narrow row", "extra point"])
def test_cell_steps_refuse_a_record_that_does_not_match_its_devices(tmp_path, change, message):
    print(f"loading a record of local sensitivities that does not match its six devices: {message}")
    path = tmp_path / "nor3_1.json"
    _cell_steps().save(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(fit.FitError, match=message):
        fit.CellSteps.load(path)


def test_weakening_sign_of_each_type():
    print("checking the delvto step that weakens each transistor type")
    assert ageing.weakening("pmos") == -1.0 and ageing.weakening("nmos") == 1.0


# Sigma tables

def test_entry_sigma_by_hand():
    print("adding three devices' sigma contributions in quadrature")
    # √((0.3 · 0.01)² + (0.2 · 0.02)²) is 5 ps, so twice that or the variance 25e-6 is a miss
    assert model.entry_sigma([0.3, -0.2, 0.0], [0.01, 0.02, 0.05]) == pytest.approx(0.005, rel=1e-12)
    assert model.entry_sigma([-0.5], [0.01]) == pytest.approx(0.005, rel=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_sigma_table_takes_the_larger_state_either_way(swap):
    print(f"choosing the side state of each entry, the first state {'second' if swap else 'first'}")
    # Every entry's states lie more than 3σ apart, so each takes its slowest state's sigma
    states = [[[0.05, 0.09], [0.07, 0.12]], [[0.07, 0.07], [0.05, 0.14]]]
    per_point = [[[0.3, 0.0]] * 4, [[0.0, 0.4]] * 4]
    order = [1, 0] if swap else [0, 1]
    table = characterise.Table([0.01, 0.1], [0.001, 0.01], [], [], [], True, states=[states[at] for at in order])
    steps = fit.ArcSteps([[0.01, 0.001], [0.01, 0.01], [0.1, 0.001], [0.1, 0.01]],
                         {"cell_rise": [per_point[at] for at in order]}, {"cell_rise": [[0.01, 0.1], [0.001, 0.01]]})
    found = model.sigma_table(table, steps, "cell_rise", [0.01, 0.01])
    assert np.array(found) == pytest.approx(np.array([[0.004, 0.003], [0.003, 0.004]]), rel=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_sigma_table_takes_clark_over_states_of_equal_delay(swap):
    print(f"taking the sigma of two independent side states of equal delay, the first state {'second' if swap else 'first'}")
    states = [[[0.05]], [[0.05]]]
    per_point = [[[0.4, 0.0]], [[0.0, 0.4]]]
    order = [1, 0] if swap else [0, 1]
    table = characterise.Table([0.01], [0.001], [], [], [], True, states=[states[at] for at in order])
    steps = fit.ArcSteps([[0.01, 0.001]], {"cell_rise": [per_point[at] for at in order]}, {"cell_rise": [[0.01], [0.001]]})

    # The larger of two independent Gaussians of equal mean and sigma has sigma σ·√(1 − 1/π)
    found = model.sigma_table(table, steps, "cell_rise", [0.01, 0.01])
    assert found[0][0] == pytest.approx(0.004 * math.sqrt(1 - 1 / math.pi), rel=1e-9)


def test_sigma_table_skips_a_left_out_state():
    print("taking the sigma of an entry whose second side state was left out of the fit")
    table = characterise.Table([0.01], [0.001], [], [], [], True, states=[[[0.05]], [[None]]])
    steps = fit.ArcSteps([[0.01, 0.001]], {"cell_rise": [[[0.4, 0.0]], [None]]}, {"cell_rise": [[0.01], [0.001]]})
    assert model.sigma_table(table, steps, "cell_rise", [0.01, 0.01])[0][0] == pytest.approx(0.004, rel=1e-12)


def _two_state_entries(swap):
    states = [[[0.05, 0.09], [0.07, 0.12]], [[0.06, 0.08], [0.07 - 1e-6, 0.13]]]
    sensitivity = [[[0.1, 0.0], [0.3, -0.2], [0.0, 0.1], [0.2, 0.2]], [[0.0, 0.1], [0.4, 0.4], [0.1, 0.0], [0.1, 0.5]]]
    order = [1, 0] if swap else [0, 1]
    table = characterise.Table([0.01, 0.1], [0.001, 0.01], [], [], [], True, states=[states[at] for at in order])
    steps = fit.ArcSteps([[0.01, 0.001], [0.01, 0.01], [0.1, 0.001], [0.1, 0.01]],
                         {"cell_rise": [sensitivity[at] for at in order]}, {"cell_rise": [[0.01, 0.1], [0.001, 0.01]]})
    return table, steps


@pytest.mark.parametrize("swap", [False, True])
def test_entry_parts_take_the_larger_state_either_way(swap):
    print(f"taking s·σ_m per transistor of two entries, the first state {'second' if swap else 'first'}")
    table, steps = _two_state_entries(swap)

    # Check the first state at 0.09 ns and the second at 0.13 ns
    first = model.entry_parts(table, steps, "cell_rise", [0.01, 0.02], 0.01, 0.01)
    second = model.entry_parts(table, steps, "cell_rise", [0.01, 0.02], 0.1, 0.01)
    assert first == pytest.approx([0.3 * 0.01, -0.2 * 0.02], rel=1e-12)
    assert second == pytest.approx([0.1 * 0.01, 0.5 * 0.02], rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.05, 0.01), (0.1, 0.005), (0.1, 0.0)])
def test_entry_parts_refuse_a_point_off_the_grid(slew, load):
    print(f"taking s·σ_m per transistor at {slew} ns and {load} pF, off the table's grid")
    table, steps = _two_state_entries(False)
    with pytest.raises(fit.FitError, match="no single grid point"):
        model.entry_parts(table, steps, "cell_rise", [0.01, 0.02], slew, load)


def test_sigma_table_interpolates_off_the_shipped_grid():
    print("interpolating sensitivities at added slews and loads, in the first and the last interval")
    first_slew, last_slew = 0.01 + 0.25 * 0.09, 0.1 + 0.5 * 0.9
    first_load, last_load = 0.001 + 0.3 * 0.009, 0.01 + 0.5 * 0.04
    slews, loads = [0.01, first_slew, 0.1, last_slew, 1.0], [0.001, first_load, 0.01, last_load, 0.05]
    values = [[0.01 * (row + column + 1) for column in range(5)] for row in range(5)]
    table = characterise.Table(slews, loads, values, [first_slew, last_slew], [first_load, last_load], True, states=[values])
    points = [[slew, load] for slew in SLEWS for load in LOADS]
    rows = [[SENSITIVITY[0][row][column], SENSITIVITY[1][row][column]] for row in range(3) for column in range(3)]
    found = model.sigma_table(table, fit.ArcSteps(points, {"cell_fall": [rows]}, {"cell_fall": [SLEWS, LOADS]}), "cell_fall", [0.01, 0.02])

    # Check the hand bilinear values: (1 - x)(1 - y), (1 - x)y, x(1 - y), xy of the four corners
    first = [0.75 * 0.7 * 1.0 + 0.75 * 0.3 * 2.0 + 0.25 * 0.7 * 3.0 + 0.25 * 0.3 * 7.0,
             0.75 * 0.7 * -0.2 + 0.75 * 0.3 * 0.4 + 0.25 * 0.7 * 0.9 + 0.25 * 0.3 * -1.3]
    last = [0.25 * (7.0 + 8.0 + 9.5 + 20.0), 0.25 * (-1.3 + 2.2 + 0.3 - 0.6)]
    assert first == pytest.approx([2.025, 0.045]) and last == pytest.approx([11.125, 0.15])
    assert found[1][1] == pytest.approx(math.hypot(first[0] * 0.01, first[1] * 0.02), rel=1e-9)
    assert found[3][3] == pytest.approx(math.hypot(last[0] * 0.01, last[1] * 0.02), rel=1e-9)
    assert found[4][2] == pytest.approx(math.hypot(9.5 * 0.01, 0.3 * 0.02), rel=1e-12)


def test_apply_sigma_refuses_another_corner():
    print("applying local sensitivities of one corner to the tables of another")
    table = characterise.Table([0.01], [0.001], [[0.05]], [], [], True, states=[[[0.05]]])
    arc = characterise.ArcTables("Y", "A", "negative_unate", "combinational", [{}], {"cell_rise": table})
    tables = characterise.CellTables("nor3_1", "ten_year_harsh", [arc], {})
    steps = fit.CellSteps("nor3_1", "fresh", ["X0"], [[0]], [0.01], [0.0],
                          [fit.ArcSteps([[0.01, 0.001]], {"cell_rise": [[[0.3]]]}, {"cell_rise": [[0.01], [0.001]]})])
    with pytest.raises(fit.FitError, match="do not match"):
        model.apply_sigma(tables, steps)
    steps.corner = "ten_year_harsh"
    assert model.apply_sigma(tables, steps).arcs[0].tables["cell_rise"].sigma == [[pytest.approx(0.003)]]


# Step lines of a deck

@pytest.mark.parametrize("text", ["@step 0 0 -0.0135\n", "@run 0 1 1 1 1 1\n@step 0 0.00412 -0.00938\n", "@step 0 0 -0.013513\n"])
def test_check_steps_takes_a_good_line(text):
    print(f"checking the step line {text.strip()!r}")
    bench.check_steps(text, (STEP,))


@pytest.mark.parametrize("text, message", [
    ("@run 0 1 1 1 1 1\n", "gave no result"),
    ("@step 0 0 oops\n", "garbled"),
    ("@step 0 0\n", "garbled"),
    ("@step 1 0 -0.0135\n", "garbled"),
    ("@step 0 0 -0.0135\n@step 0 0 -0.0135\n", "garbled"),
    ("@step 0 0 -0.0137\n", "took a delvto step"),
    ("@step 0 0 -0.013514\n", "took a delvto step"),
    ("@step 0 0 0.0135\n", "took a delvto step"),
    ("@step 0 0.00412 0.00412\n", "took a delvto step"),
])
def test_check_steps_refuses_a_missing_garbled_or_wrong_step(text, message):
    print(f"checking the step lines {text.strip()!r}")
    with pytest.raises(bench.BenchError, match=message):
        bench.check_steps(text, (STEP,), deck="case")


def _deck_of(setting):
    """A writer of nor3_1 decks on the test netlist, taking the extra settings of deck_text."""
    cell, conditions, arcs, runs = setting
    netlist = (CASES / "netlists" / "empty_nor3_1.sp").read_text()
    return lambda **extra: bench.deck_text("test", NOR3, netlist, "models.spice", conditions, cell.inputs, cell.outputs, arcs,
                                           runs, **extra)


def test_deck_with_steps_and_seed(setting):
    print("writing a nor3_1 deck with a delvto step and a seed, and one with neither")
    deck = _deck_of(setting)
    stepped = deck(steps=(STEP,), seed=7)
    assert "alter @m.xdut.x2.msky130_fd_pr__pfet_01v8_hvt[delvto] = stepped0" in stepped
    assert stepped.index("[delvto]") < stepped.index("\ntran ")
    options = [line for line in stepped.split("\n") if line.startswith(".option")]
    assert len(options) == 1 and "seed=7" in options[0].split()
    plain = deck()
    assert plain == deck(steps=(), seed=None)
    assert "delvto" not in plain and "seed=" not in plain


def test_deck_prints_the_drawn_delvto(setting):
    print("writing a nor3_1 deck that prints the delvto of X0, and one that prints none")
    deck = _deck_of(setting)
    drawn = deck(drawn=[("X0", "sky130_fd_pr__nfet_01v8")])
    lines = ["let draw0 = @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]", 'echo "@draw 0 $&draw0"']
    assert "\n".join(lines) in drawn
    assert drawn.index(lines[1]) < drawn.index("\ntran ")

    # Check that the deck is otherwise the plain one
    plain = deck()
    assert plain == deck(drawn=()) == drawn.replace("\n".join(lines) + "\n", "")
    assert "draw" not in plain


# Simulation

def test_delvto_step_moves_the_falling_delay_of_nor3(pdk, view, tmp_path):
    cell = view.cells[NOR3]
    include = kit.model_include(pdk, tmp_path / "models")
    netlist = kit.subcircuit(pdk, NOR3)
    worker = characterise.Characteriser(cell, view.header, netlist, f"../../models/{include.name}",
                                        bench.Runner(tmp_path, jobs=2, progress=False), corner="step")
    timing = cell.timings[0]
    assert (timing.related_pin, timing.pin) == ("A", "Y")
    runs = [bench.Run(0, state, timing.slews[3], timing.loads[3]) for state in range(len(worker.arcs[0].states))]
    batches = {name: (runs, (), netlist, steps) for name, steps in (
        ("unstepped", ()),
        ("weaker", (bench.Step("X0", "sky130_fd_pr__nfet_01v8", ageing.weakening("nmos") * 0.03),)),
        ("stronger", (bench.Step("X0", "sky130_fd_pr__nfet_01v8", -ageing.weakening("nmos") * 0.03),)))}
    print("running nor3_1 A to Y with NMOS X0 unstepped and stepped by +30 and -30 mV")
    found = worker._simulate(batches)

    # Check the step lines that the decks printed
    for name, batch in batches.items():
        output = worker.runner.cached(worker._deck(name, *batch))
        assert output.count("@step ") == len(batch[3])
        bench.check_steps(output, batch[3], deck=name)

    delays = {name: max(result["fall"].delay for result in found[name][2]) for name in batches}
    print(f"falling delays {', '.join(f'{name} {delay * 1e3:.3f} ps' for name, delay in delays.items())}")
    assert delays["stronger"] < delays["unstepped"] < delays["weaker"]

    # Check the one-sided sensitivity against the central difference
    one_sided = (delays["weaker"] - delays["unstepped"]) / 0.03
    central = (delays["weaker"] - delays["stronger"]) / 0.06
    assert one_sided == pytest.approx(central, rel=0.10)


def test_monte_carlo_draws_follow_the_seed(pdk, view, tmp_path):
    cell = view.cells[NOR3]
    netlist = kit.subcircuit(pdk, NOR3)
    parsed = structure.read_cell(netlist)
    drawn = [(device.name, device.model) for device in parsed.transistors]
    timing = cell.timings[0]
    assert (timing.related_pin, timing.pin) == ("A", "Y") and drawn[2] == ("X2", "sky130_fd_pr__pfet_01v8_hvt")
    runner = bench.Runner(tmp_path, jobs=2, progress=False)

    def draws(section, seeds, name):
        include = kit.model_include(pdk, tmp_path / "models", section)
        worker = characterise.Characteriser(cell, view.header, netlist, f"../../models/{include.name}", runner, corner=section)
        runs = [bench.Run(0, state, timing.slews[3], timing.loads[3]) for state in range(len(worker.arcs[0].states))]
        decks = []
        for seed in seeds:
            worker.seed = seed
            decks.append((f"{section}-{name}{seed}", worker._deck(f"{name}{seed}", runs, drawn=drawn)))
        outputs = runner.run(decks, label=f"{section} {name}")
        names = [deck for deck, _ in decks]
        return sigma.sample_values([outputs[deck] for deck in names], worker.conditions, worker.arcs, runs, names, len(drawn))[1]

    seeds = [sigma.SEED + sample for sample in range(20)]
    print(f"running nor3_1 A to Y under tt_mm with seeds {seeds[0]} to {seeds[-1]}, again with the first, and under tt")
    mismatch = draws("tt_mm", seeds, "seed")

    # Name the repeated seed's deck apart, so that the runner's cache does not answer it
    again = draws("tt_mm", seeds[:1], "again")
    nominal = draws("tt", seeds[:3], "seed")

    # Check that each seed sets the draws of all six transistors
    assert again[0] == mismatch[0]
    assert all(first != second for first, second in zip(mismatch[0], mismatch[1]))

    # Check that tt draws nothing but keeps the PMOS geometry offset
    assert nominal[0] == nominal[1] == nominal[2]
    offset = nominal[0][2]
    assert abs(offset) > 0.005

    # Check the PMOS X2 draws against the kit formula, around the tt offset
    formula = devices.formula_sigma(pdk, devices.device_key(parsed, parsed.transistors[2]))
    values = [sample[2] for sample in mismatch]
    spread_of_draws = statistics.stdev(values)
    print(f"X2 delvto {statistics.fmean(values) * 1e3:.2f} mV mean, {spread_of_draws * 1e3:.2f} mV spread, "
          f"tt offset {offset * 1e3:.2f} mV, formula sigma {formula * 1e3:.2f} mV")
    assert formula / 2 < spread_of_draws < formula * 2
    assert abs(statistics.fmean(values) - offset) < 3 * formula / math.sqrt(len(values))


# Liberty

def test_lvf_groups_are_written_and_read_back(view, tmp_path):
    print("writing nor3_1 with sigma on its first timing group only")
    cell = view.cells[NOR3]
    arcs = []
    for at, timing in enumerate(cell.timings):
        tables = {}
        for number, quantity in enumerate(QUANTITIES):
            slews, loads = list(timing.slews), list(timing.loads)
            values = [[0.01 * (1 + number) + slew * 0.3 + load * 4 for load in loads] for slew in slews]
            spread = [[round(0.001 * (1 + number) + slew * 0.002 + load * 0.05, 7) for load in loads] for slew in slews] if at == 0 else []
            tables[quantity] = characterise.Table(slews, loads, values, [], [], True, sigma=spread)
        arcs.append(characterise.ArcTables(timing.pin, timing.related_pin, timing.timing_sense, timing.timing_type, [{}], tables))
    tables = characterise.CellTables(NOR3, "ten_year_harsh", arcs, {pin: [0.0021, 0.0019] for pin in cell.inputs})
    path = liberty.write_cell(tmp_path / "nor3.lib", view.header, cell, tables, 5.0048, "ten_year_harsh", "test")

    # Check every LVF group of A to Y and its sigma type
    kinds = tuple(f"ocv_sigma_{quantity}" for quantity in QUANTITIES)
    written = liberty.timing_tables(path, NOR3, kinds)
    first = written[("A", "Y", "negative_unate")]
    assert set(first) == set(kinds)
    for quantity, kind in zip(QUANTITIES, kinds):
        table = arcs[0].tables[quantity]
        slews, loads, values = first[kind]
        assert slews == pytest.approx(table.slews) and loads == pytest.approx(table.loads)
        assert np.allclose(values, table.sigma, rtol=0, atol=1e-10)
    timing = liberty.cell_group(path, NOR3).get_groups("pin")[-1].get_groups("timing")[0]
    assert [str(timing.get_groups(kind)[0]["sigma_type"]).strip('"') for kind in kinds] == ["early_and_late"] * 4

    # Check that an empty sigma writes no LVF group
    assert written[("B", "Y", "negative_unate")] == {} and written[("C", "Y", "negative_unate")] == {}
    assert path.read_text().count("ocv_sigma_") == 4


# Groups proven beside the first of each sense

def test_selected_groups_add_the_clark_group():
    print("choosing o211ai_2's groups with B1 to Y added")
    keys = [("A1", "Y", "negative_unate"), ("A2", "Y", "negative_unate"), ("B1", "Y", "negative_unate"), ("C1", "Y", "negative_unate")]
    also = sigma.clark_keys("sky130_fd_sc_hd__o211ai_2")
    assert also == [("B1", "Y", "negative_unate")]
    assert sigma.selected_groups(keys, also=also) == [0, 2]
    assert sigma.selected_groups(keys, written={keys[1], keys[2]}, also=also) == [1, 2]
    assert sigma.selected_groups(keys, written={keys[0]}, also=also) == [0]
    assert sigma.clark_keys(NOR3) == []


# Clark's maximum against the Monte Carlo's maximum

def _states_samples(parts, means, count=sigma.SAMPLES, seed=7):
    """Gaussian samples of several states whose covariance is the dot product of their parts (ns), one row a state."""
    parts = np.asarray(parts, float)
    draws = np.random.default_rng(seed).standard_normal((count, parts.shape[1]))
    return (draws @ parts.T + np.asarray(means, float)).T


def _gate(parts, means, written_parts):
    """(passed, judged ratio, Monte Carlo ratio, bound) of the gate on Gaussian samples of the states."""
    samples = _states_samples(parts, means)
    judged, ratio, error, _, bias = sigma.clark_figures(samples, written_parts, int(np.argmax(means)), "case", sets=400)
    bound, passed = sigma.judge_clark(judged, ratio, error, bias)
    return passed, judged, ratio, bound


# Two tied states that share two transistors of a stack (c, d) and switch through one of their own each (a or b), as
# o211ai_2 B1 to Y falling does with A1 or A2 high (correlation 2/3), and a third state, both a and b, 2 sigma faster.
TIED_PARTS = [[0.003, 0.0, 0.003, 0.003], [0.0, 0.003, 0.003, 0.003], [0.0015, 0.0015, 0.003, 0.003]]
TIED_MEANS = [0.100, 0.1002, 0.0898]


def test_clark_with_the_correlation_passes():
    print("Clark's maximum over three states against the spread of each sample's maximum")
    passed, written, ratio, bound = _gate(TIED_PARTS, TIED_MEANS, TIED_PARTS)
    print(f"written {written:.4f}, Monte Carlo {ratio:.4f}, bound {bound:.4f}")
    assert written < 0.95
    assert passed


def test_clark_with_the_correlation_dropped_fails():
    print("the same states with their correlation dropped from the written sigma")
    passed, written, ratio, bound = _gate(TIED_PARTS, TIED_MEANS, sigma.independent(TIED_PARTS))
    print(f"written {written:.4f}, Monte Carlo {ratio:.4f}, bound {bound:.4f}")
    assert not passed


@pytest.mark.xfail(strict=True, reason="a listed miss: at 200 samples the Monte Carlo's ratio has a standard error near 3% here, "
                   "so the slowest state's sigma, 5% above Clark's at a tie with correlation 2/3, lies within 3 standard errors")
def test_slowest_state_sigma_where_clark_is_needed_fails():
    print("the slowest state's sigma written where the two tied states differ in their transistors")
    passed, *_ = _gate(TIED_PARTS, TIED_MEANS, [None, TIED_PARTS[1], None])
    assert not passed


@pytest.mark.parametrize("side", [1, -1])
def test_clark_bound_just_past_and_just_within(side):
    print("a judged ratio just past the bound fails and one just within passes, above and below the Monte Carlo")
    bound, _ = sigma.judge_clark(1.0, 0.95, 0.01)
    assert bound == pytest.approx(0.03, abs=1e-12)
    assert not sigma.judge_clark(0.95 + side * 0.0301, 0.95, 0.01)[1]
    assert sigma.judge_clark(0.95 + side * 0.0299, 0.95, 0.01)[1]
    assert sigma.judge_clark(0.95 + side * 0.0349, 0.95, 0.01, -0.005)[1]
    assert not sigma.judge_clark(0.95 + side * 0.0351, 0.95, 0.01, 0.005)[1]


def test_clark_gate_of_a_maximum_that_never_leaves_the_slowest_state():
    print("the second state 2.4 sigma behind, so that 200 samples seldom or never see it overtake the slowest")
    parts = [[0.003, 0.001, 0.0], [0.003, 0.0, 0.001], [0.002, 0.0, 0.0]]
    means = [0.100, 0.100 - 2.4 * math.sqrt(0.003 ** 2 + 0.001 ** 2), 0.080]
    for seed in range(5):
        draws = np.random.default_rng(40 + seed).standard_normal((sigma.SAMPLES, 3)) @ np.array(parts).T + np.array(means)
        judged, ratio, error, _, bias = sigma.clark_figures(draws.T, parts, 0, "case", sets=300)
        assert sigma.judge_clark(judged, ratio, error, bias)[1]


def test_ratio_error_matches_the_gaussian_formula():
    print("the delta-method error of the ratio against (1 - rho^2)/n for two Gaussian figures")
    rng = np.random.default_rng(11)
    first = rng.standard_normal(20000)
    second = 0.8 * first + 0.6 * rng.standard_normal(20000)
    maxima = np.maximum(first, second - 10.0)  # the maximum is the first figure in every sample
    ratio, error = sigma.ratio_of_spreads(maxima, first, "case")
    assert ratio == 1.0 and error == 0.0
    ratio, error = sigma.ratio_of_spreads(first + 1.5 * second + 100, first, "case")
    rho = np.corrcoef(first + 1.5 * second, first)[0, 1]
    assert error / ratio == pytest.approx(math.sqrt((1 - rho ** 2) / 20000), rel=0.05)


def test_ratio_error_against_repeated_monte_carlo():
    print("the error of one 200-sample ratio against the spread of the ratio over 400 seeded repeats")
    ratios, errors = [], []
    for seed in range(400):
        samples = _states_samples(TIED_PARTS, TIED_MEANS, seed=seed)
        ratio, error = sigma.ratio_of_spreads(samples.max(axis=0), samples[1], "case")
        ratios.append(ratio)
        errors.append(error)
    assert statistics.mean(errors) == pytest.approx(statistics.stdev(ratios), rel=0.15)


@pytest.mark.parametrize("change", ["short", "nan", "below", "flat", "shape"])
def test_garbled_samples_fail_the_ratio(change):
    print(f"Monte Carlo samples that are {change}")
    samples = _states_samples(TIED_PARTS, TIED_MEANS)
    maxima, slowest = samples.max(axis=0), samples[1].copy()
    if change == "short":
        maxima, slowest = maxima[:-1], slowest[:-1]
    elif change == "nan":
        maxima[3] = NAN
    elif change == "below":
        maxima[5] = slowest[5] - 1e-6
    elif change == "flat":
        maxima, slowest = np.full(sigma.SAMPLES, 0.1), np.full(sigma.SAMPLES, 0.1)
    else:
        slowest = slowest[:-1]
    with pytest.raises(sigma.ProofError):
        sigma.ratio_of_spreads(maxima, slowest, "case")


@pytest.mark.parametrize("arguments", [(0.0, 1.0, 0.01), (1.0, NAN, 0.01), (1.0, 1.0, -0.01), (1.0, 1.0, NAN), (-1.0, 1.0, 0.01),
                                       (1.0, 1.0, 0.01, NAN)])
def test_garbled_ratios_fail_the_gate(arguments):
    with pytest.raises(sigma.ProofError):
        sigma.judge_clark(*arguments)


def test_independent_parts_keep_each_sigma_and_drop_the_correlation():
    parts = sigma.independent([[1.0, 2.0], None, [3.0, -1.0]])
    assert parts[1] is None
    assert np.dot(parts[0], parts[2]) == 0.0
    assert np.dot(parts[0], parts[0]) == 5.0 and np.dot(parts[2], parts[2]) == 10.0


OWN = [[0.004, 0.004], [0.004, 0.004]]


def test_clark_point_takes_the_smallest_share_in_either_table():
    print("the point where Clark moves the sigma most, found in the first or the second table")
    first = ([0.1, 1.5], [0.001, 0.05], [[1.0, 0.97], [0.99, 0.90]], OWN)
    second = ([0.1, 1.5], [0.001, 0.05], [[1.0, 0.95], [0.85, 0.96]], OWN)
    assert sigma.clark_point([first, second]) == (1.5, 0.001)
    assert sigma.clark_point([second, first]) == (1.5, 0.001)
    assert sigma.clark_point([first]) == (1.5, 0.05)
    tied = ([0.1, 1.5], [0.001, 0.05], [[0.9, 1.0], [1.0, 0.9]], OWN)
    assert sigma.clark_point([tied]) == (0.1, 0.001)


@pytest.mark.parametrize("own, chosen", [(0.0015, (1.5, 0.001)), (0.0015 - 1e-9, (1.5, 0.05))])
def test_clark_point_passes_over_a_sigma_below_the_bound(own, chosen):
    print(f"the smallest share lies where the slowest state's sigma is {own * 1e3:.6f} ps, against the 1.5 ps sigma bound")
    shares = ([0.1, 1.5], [0.001, 0.05], [[1.0, 0.97], [0.85, 0.90]], [[0.004, 0.004], [own, 0.004]])
    assert sigma.clark_point([shares]) == chosen


@pytest.mark.parametrize("values", [[[1.0, NAN], [1.0, 1.0]], [[1.0, 0.0], [1.0, 1.0]], [[1.0, 1.0]], [[1.0], [1.0, 1.0]]])
def test_clark_point_of_garbled_shares_fails(values):
    with pytest.raises(sigma.ProofError):
        sigma.clark_point([([0.1, 1.5], [0.001, 0.05], values, OWN)])


def test_clark_point_without_tables_or_above_the_floor_fails():
    with pytest.raises(sigma.ProofError):
        sigma.clark_point([])
    with pytest.raises(sigma.ProofError, match="1.5 ps or more"):
        sigma.clark_point([([0.1, 1.5], [0.001, 0.05], [[1.0, 0.97], [0.85, 0.90]], [[0.001, 0.001], [0.001, 0.001]])])


@pytest.mark.parametrize("swap", [False, True])
def test_clark_share_of_two_independent_tied_states(swap):
    print(f"Clark's share of the slowest state's sigma for two independent tied states, the first {'second' if swap else 'first'}")
    states = [[[0.05]], [[0.05 - 1e-9]], [[0.03]]]
    per_point = [[[0.4, 0.0]], [[0.0, 0.4]], [[0.3, 0.3]]]
    order = [2, 1, 0] if swap else [0, 1, 2]
    table = characterise.Table([0.01], [0.001], [], [], [], True, states=[states[at] for at in order])
    steps = fit.ArcSteps([[0.01, 0.001]], {"cell_rise": [per_point[at] for at in order]}, {"cell_rise": [[0.01], [0.001]]})
    clark, own, near = model.clark_share(table, steps, "cell_rise", [0.01, 0.01], 0, 0)

    # The third state lies 5 sigma below, so two states fold, σ·√(1 − 1/π) against σ
    assert own == pytest.approx(0.004, rel=1e-12)
    assert near == 2
    assert clark / own == pytest.approx(math.sqrt(1 - 1 / math.pi), rel=1e-6)


def test_clark_share_without_the_slowest_state_steps_fails():
    table = characterise.Table([0.01], [0.001], [], [], [], True, states=[[[0.05]], [[0.04]]])
    steps = fit.ArcSteps([[0.01, 0.001]], {"cell_rise": [[None], [[0.4, 0.0]]]}, {"cell_rise": [[0.01], [0.001]]})
    with pytest.raises(fit.FitError):
        model.clark_share(table, steps, "cell_rise", [0.01, 0.01], 0, 0)


# Clark's ratio on o211ai_2 B1 to Y at fresh, replayed from its own written model

def _clark_entries():
    return json.loads((SIGMA_CASES / "clark_o211ai_2.json").read_text())["entries"]


def _replays(entry, written_parts, seeds=20, sets=300):
    """Failures of the gate over seeded Monte Carlo sets drawn from the entry's own Gaussian states, judged against the
    written parts."""
    failures = 0
    for seed in range(seeds):
        draws = (np.random.default_rng(500 + seed).standard_normal((sigma.SAMPLES, len(entry["parts"][0])))
                 @ np.array(entry["parts"]).T + np.array(entry["means"]))
        judged, ratio, error, _, bias = sigma.clark_figures(draws.T, written_parts, entry["slowest"], "replay", sets=sets)
        failures += not sigma.judge_clark(judged, ratio, error, bias)[1]
    return failures


@pytest.mark.parametrize("at", range(3))
def test_clark_gate_passes_the_right_model_of_o211ai_2(at):
    entry = _clark_entries()[at]
    print(f"replaying {entry['table']} at {entry['slew']} ns and {entry['load'] * 1e3:g} fF, written ratio {entry['ratio']:.4f}")
    assert _replays(entry, entry["parts"]) <= 1


def test_clark_gate_fails_o211ai_2_with_the_correlation_dropped():
    entry = _clark_entries()[0]
    print(f"replaying {entry['table']} at the proof point with the correlation of the states dropped")
    assert _replays(entry, sigma.independent(entry["parts"])) >= 19


@pytest.mark.parametrize("rho", [0.67, 0.9])
@pytest.mark.parametrize("gap", [1.0, 1.5, 2.0, 2.5])
def test_clark_gate_false_failures_where_the_maximum_seldom_moves(rho, gap):
    print(f"two states of correlation {rho}, the second {gap} sigma behind, and a third far behind")
    a, b = math.sqrt(rho), math.sqrt(1 - rho)
    entry = {"parts": [[0.003 * a, 0.003 * b, 0.0], [0.003 * a, 0.0, 0.003 * b], [0.002, 0.0, 0.0]],
             "means": [0.100, 0.100 - gap * 0.003, 0.080], "slowest": 0}
    assert _replays(entry, entry["parts"], seeds=40) <= 1


def test_clark_point_takes_a_point_that_both_tables_hold():
    print("the smallest share lies on a point of the delay table that the transition table lacks")
    delay = ([0.1, 0.5, 1.5], [0.001, 0.05], [[1.0, 0.97], [0.80, 0.99], [0.99, 0.90]], [[0.004, 0.004]] * 3)
    transition = ([0.1, 1.5], [0.001, 0.05], [[1.0, 0.95], [0.98, 0.96]], OWN)
    assert sigma.clark_point([delay, transition]) == (1.5, 0.05)
    assert sigma.clark_point([transition, delay]) == (1.5, 0.05)


def test_clark_figures_take_the_state_means_from_the_samples():
    print("a model whose second state's mean is 2 ps off, judged on samples drawn at the right means")
    entry = _clark_entries()[1]
    draws = (np.random.default_rng(7).standard_normal((sigma.SAMPLES, len(entry["parts"][0])))
             @ np.array(entry["parts"]).T + np.array(entry["means"]))
    judged, ratio, error, _, bias = sigma.clark_figures(draws.T, entry["parts"], entry["slowest"], "case", sets=300)
    moved = list(entry["means"])
    moved[0] -= 0.002
    written = sigma.clark_ratio(moved, entry["parts"], entry["slowest"])
    assert abs(written - sigma.clark_ratio(entry["means"], entry["parts"], entry["slowest"])) > error
    assert sigma.judge_clark(judged, ratio, error, bias)[1]


@pytest.mark.parametrize("change", ["states", "slowest", "no parts"])
def test_clark_figures_of_garbled_input_fail(change):
    entry = _clark_entries()[0]
    samples = np.ones((3, sigma.SAMPLES)) * np.array(entry["means"])[:, None]
    samples += np.random.default_rng(3).standard_normal((3, sigma.SAMPLES)) * 1e-3
    parts, slowest = entry["parts"], entry["slowest"]
    if change == "states":
        samples = samples[:2]
    elif change == "slowest":
        slowest = 3
    else:
        parts = [None if state == slowest else value for state, value in enumerate(parts)]
    with pytest.raises(sigma.ProofError):
        sigma.clark_figures(samples, parts, slowest, "case", sets=50)


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_written_entry_just_past_the_rounding_fails(share, fails, sign):
    print(f"a written sigma {share} of the library's rounding {'above' if sign > 0 else 'below'} the model's")
    modelled = 0.0064761234
    entry = modelled + sign * share * liberty.ROUNDING
    if fails:
        with pytest.raises(sigma.ProofError, match="model's sigma"):
            sigma.check_entry(entry, modelled, "case")
    else:
        sigma.check_entry(entry, modelled, "case")


def test_written_entry_that_is_not_a_number_fails():
    with pytest.raises(sigma.ProofError):
        sigma.check_entry(NAN, 0.006, "case")


@pytest.mark.parametrize("gap", [1.8, 1.9])
def test_clark_gate_false_failures_at_the_product_sets(gap):
    print(f"two states of correlation 0.9, the second {gap} sigma behind, judged with the product's {sigma.NULL_SETS} sets")
    a, b = math.sqrt(0.9), math.sqrt(0.1)
    parts = [[0.003 * a, 0.003 * b, 0.0], [0.003 * a, 0.0, 0.003 * b], [0.002, 0.0, 0.0]]
    means = [0.100, 0.100 - gap * 0.003, 0.080]
    failures = 0
    for seed in range(8):
        draws = np.random.default_rng(900 + seed).standard_normal((sigma.SAMPLES, 3)) @ np.array(parts).T + np.array(means)
        judged, ratio, error, _, bias = sigma.clark_figures(draws.T, parts, 0, "case")
        failures += not sigma.judge_clark(judged, ratio, error, bias)[1]
    assert failures == 0


@pytest.mark.xfail(strict=True, reason="a listed miss: at o211ai_2 B1 to Y fall transition, 1.5 ns and 52.67 fF, the slowest "
                   "state's sigma is 1.09 times Clark's, and 200 samples catch it in 13 of these 20 seeded sets")
def test_slowest_state_sigma_at_the_o211ai_2_clark_point_fails():
    entry = _clark_entries()[1]
    only = [parts if state == entry["slowest"] else None for state, parts in enumerate(entry["parts"])]
    assert _replays(entry, only, sets=400) >= 19


@pytest.mark.xfail(strict=True, reason="a listed miss: at o211ai_2 B1 to Y fall transition, 1.5 ns and 52.67 fF, Clark's sigma "
                   "with the correlation dropped is 0.91 of the right one, and 200 samples catch it in 8 of these 20 seeded sets")
def test_dropped_correlation_at_the_o211ai_2_clark_point_fails():
    entry = _clark_entries()[1]
    assert _replays(entry, sigma.independent(entry["parts"]), sets=400) >= 19


@pytest.mark.xfail(strict=True, reason="a listed miss: the check takes the state means from the samples, and no proof judges the "
                   "model mean of a state that is not the slowest, so a mean 8 ps too high (written sigma 3.2% low) passes")
def test_wrong_mean_of_a_state_that_is_not_the_slowest_fails():
    entry = _clark_entries()[0]
    means = list(entry["means"])
    means[0] += 0.008
    written = sigma.clark_ratio(means, entry["parts"], entry["slowest"])
    draws = (np.random.default_rng(501).standard_normal((sigma.SAMPLES, len(entry["parts"][0])))
             @ np.array(entry["parts"]).T + np.array(entry["means"]))
    judged, ratio, error, _, bias = sigma.clark_figures(draws.T, entry["parts"], entry["slowest"], "replay", sets=400)
    assert abs(written - ratio) > sigma.CLARK_Z * error + abs(bias)
    assert not sigma.judge_clark(judged, ratio, error, bias)[1]


@pytest.mark.parametrize("converged, library, expected", [(False, False, True), (False, True, False), (True, False, False)])
def test_cell_left_out_whole_is_told_from_a_missing_library(tmp_path, converged, library, expected):
    from dodrift import cli
    print(f"a record whose arc {'converged' if converged else 'was left out'}, {'with' if library else 'without'} a library")
    table = characterise.Table([0.01], [0.001], [[0.05]], [], [], converged, states=[[[0.05]]])
    arc = characterise.ArcTables("Y", "A", "negative_unate", "combinational", [{}], {"cell_rise": table})
    characterise.CellTables(NOR3, "ten_year_harsh", [arc], {}).save(cli.tables_path(tmp_path, "ten_year_harsh", NOR3))
    if library:
        cli.cell_library_path(tmp_path, "ten_year_harsh", NOR3).parent.mkdir(parents=True, exist_ok=True)
        cli.cell_library_path(tmp_path, "ten_year_harsh", NOR3).write_text("library (x) {}\n")
    assert cli.left_out_whole(tmp_path, "ten_year_harsh", NOR3) is expected
    assert cli.left_out_whole(tmp_path, "five_year_industrial", NOR3) is False
