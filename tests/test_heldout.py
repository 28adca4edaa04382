"""Held-out judgement tests"""

import json

import pytest

from dodrift import ageing, bench, characterise, pending
from dodrift.bench import Edge
from dodrift.prove import heldout

from .conftest import CASES

CELL = "sky130_fd_sc_hd__nor3_1"
CORNER = "ten_year_harsh"
SLEWS = [0.01, 0.5]
LOADS = [0.001, 0.02]
# ns per quantity, one row per slew; every entry differs
FRESH = {"cell_rise": [[0.020, 0.060], [0.045, 0.100]],
         "cell_fall": [[0.015, 0.040], [0.030, 0.080]],
         "rise_transition": [[0.030, 0.150], [0.070, 0.180]],
         "fall_transition": [[0.020, 0.090], [0.050, 0.120]]}
KEY = f"spec:arc:{CELL}/{CORNER}/A-Y/negative_unate"
INVARIANT_KEY = f"{heldout.INVARIANT}/{CELL}/{CORNER}/A-Y/cell_rise"


def _table(values, converged=True):
    return characterise.Table(list(SLEWS), list(LOADS), [list(row) for row in values], [], [], converged,
                              states=[[list(row) for row in values]])


def _cell(per_quantity, related="A", converged=True, corner=CORNER):
    """A record of one arc related to Y whose tables hold per_quantity with one side state."""
    tables = {quantity: _table(values, converged) for quantity, values in per_quantity.items()}
    arc = characterise.ArcTables("Y", related, "negative_unate", "combinational", [{}], tables)
    return characterise.CellTables(CELL, corner, [arc], {})


def _shifted(values, change):
    return {quantity: [[value + change for value in row] for row in table] for quantity, table in values.items()}


def _direct(per_quantity, states=1):
    """{(slew, load): {state: {edge: Edge}}} of one arc, every side state measuring per_quantity."""
    found = {}
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            value = {quantity: table[row][column] for quantity, table in per_quantity.items()}
            edges = {"rise": Edge(value["cell_rise"], value["rise_transition"]),
                     "fall": Edge(value["cell_fall"], value["fall_transition"])}
            found[slew, load] = {state: edges for state in range(states)}
    return found


def _with(values, quantity, row, column, value):
    changed = {name: [list(line) for line in table] for name, table in values.items()}
    changed[quantity][row][column] = value
    return changed


# Bound and combination

@pytest.mark.parametrize("value, bound", [(0.039, 2e-3), (0.040, 2e-3), (0.041, 2.05e-3), (0.060, 3e-3), (-0.060, 3e-3),
                                          (0.0, 2e-3)])
def test_heldout_bound(value, bound):
    print(f"bounding a miss at {value * 1e3:g} ps")
    assert ageing.heldout_bound(value) == pytest.approx(bound, abs=1e-15)


@pytest.mark.parametrize("swap", [False, True])
def test_combined_takes_the_larger_state_either_way(swap):
    print(f"combining two side states, the slower {'second' if swap else 'first'}")
    slow = {"rise": Edge(0.050, 0.110), "fall": Edge(0.030, 0.060)}
    fast = {"rise": Edge(0.045, 0.120), "fall": Edge(0.032, 0.055)}
    results = dict(enumerate([fast, slow] if swap else [slow, fast]))
    assert ageing.combined(results, "cell_rise") == 0.050
    assert ageing.combined(results, "rise_transition") == 0.120
    assert ageing.combined(results, "cell_fall") == 0.032
    assert ageing.combined(results, "fall_transition") == 0.060


# Worst miss

@pytest.mark.parametrize("swap", [False, True])
def test_worst_miss_takes_the_larger_entry_either_way(swap):
    print(f"judging a table with a 1 ps and a 3 ps miss, the larger {'first' if swap else 'second'}")
    model = _cell(FRESH)
    model.arcs[0].states = [{}, {}]
    near, far = ((0, 0), (1, 1)) if not swap else ((1, 1), (0, 0))
    measured = _with(FRESH, "cell_rise", *near, FRESH["cell_rise"][near[0]][near[1]] + 0.001)
    measured = _with(measured, "cell_rise", *far, FRESH["cell_rise"][far[0]][far[1]] - 0.003)
    misses = {}
    ageing.worst_miss(model, [_direct(measured, states=2)], CORNER, misses)
    worst = misses[0, "cell_rise"]
    expected = FRESH["cell_rise"][far[0]][far[1]]
    assert worst.ratio == pytest.approx(0.003 / ageing.heldout_bound(expected - 0.003))
    assert (worst.where, worst.slew, worst.load) == (CORNER, SLEWS[far[0]], LOADS[far[1]])
    assert (worst.model, worst.direct) == pytest.approx((expected, expected - 0.003))
    assert misses[0, "cell_fall"].ratio == 0.0


def test_worst_miss_keeps_the_first_of_equal_misses():
    print("judging a table with two misses of exactly 0.49 times their bound")
    # Use binary fractions to make both differences, and with them both ratios, exactly equal
    modelled = {"cell_rise": [[2 ** -6, 2 ** -5], [0.045, 0.100]]} | {quantity: FRESH[quantity] for quantity in FRESH
                                                                     if quantity != "cell_rise"}
    measured = _with(modelled, "cell_rise", 0, 0, 2 ** -6 - 2 ** -10)
    measured = _with(measured, "cell_rise", 0, 1, 2 ** -5 - 2 ** -10)
    assert 2 ** -6 - measured["cell_rise"][0][0] == 2 ** -5 - measured["cell_rise"][0][1] == 2 ** -10
    misses = {}
    ageing.worst_miss(_cell(modelled), [_direct(measured)], CORNER, misses)
    worst = misses[0, "cell_rise"]
    assert worst.ratio == 2 ** -10 / 2e-3
    assert (worst.slew, worst.load, worst.model, worst.direct) == (SLEWS[0], LOADS[0], 2 ** -6, 2 ** -6 - 2 ** -10)


@pytest.mark.parametrize("larger_first", [False, True])
def test_worst_miss_keeps_the_larger_over_calls_either_way(larger_first):
    print(f"judging the corner and an unseen vector, the larger miss {'first' if larger_first else 'second'}")
    model = _cell(FRESH)
    small = _direct(_with(FRESH, "cell_fall", 0, 1, 0.041))
    large = _direct(_with(FRESH, "cell_fall", 0, 1, 0.043))
    calls = [(large, "unseen vector 0"), (small, CORNER)]
    misses = {}
    for direct, where in calls if larger_first else calls[::-1]:
        ageing.worst_miss(model, [direct], where, misses)
    worst = misses[0, "cell_fall"]
    assert worst.where == "unseen vector 0"
    assert worst.ratio == pytest.approx(0.003 / 0.00215)


def test_worst_miss_skips_tables_without_states():
    print("judging an arc whose cell_fall was left out fresh")
    model = _cell(FRESH)
    model.arcs[0].tables["cell_fall"].states = []
    misses = {}
    ageing.worst_miss(model, [_direct(FRESH)], CORNER, misses)
    assert sorted(misses) == [(0, "cell_rise"), (0, "fall_transition"), (0, "rise_transition")]


def test_worst_miss_refuses_a_missing_direct_point():
    print("judging against direct runs that lack the last point")
    direct = _direct(FRESH)
    del direct[SLEWS[-1], LOADS[-1]]
    with pytest.raises(bench.BenchError, match="no direct run"):
        ageing.worst_miss(_cell(FRESH), [direct], CORNER, {})


def test_worst_miss_refuses_a_garbled_direct_result():
    print("judging against a direct run whose delay is not a number")
    direct = _direct(FRESH)
    direct[SLEWS[0], LOADS[0]] = {0: {"rise": Edge(float("nan"), 0.03), "fall": Edge(0.015, 0.02)}}
    with pytest.raises(bench.BenchError, match="not a number"):
        ageing.worst_miss(_cell(FRESH), [direct], CORNER, {})


def test_worst_miss_refuses_a_direct_point_short_of_a_side_state():
    print("judging a two-state arc against direct runs that hold one state at one point")
    model = _cell(FRESH)
    model.arcs[0].states = [{}, {}]
    direct = _direct(FRESH, states=2)
    del direct[SLEWS[0], LOADS[0]][1]
    with pytest.raises(bench.BenchError, match="lack a side state"):
        ageing.worst_miss(model, [direct], CORNER, {})


# Aged delays below fresh

def test_invariant_sorts_entries_by_the_direct_runs():
    print("listing aged entries below fresh at the corner")
    aged = _with(_shifted(FRESH, 0.002), "cell_rise", 0, 1, 0.058)
    aged = _with(aged, "cell_fall", 1, 0, 0.029)
    aged = _with(aged, "rise_transition", 0, 0, 0.025)
    measured = _with(_shifted(FRESH, 0.002), "cell_rise", 0, 1, 0.057)
    measured = _with(measured, "cell_fall", 1, 0, 0.031)
    found = ageing.invariant(_cell(FRESH), _cell(aged), [_direct(measured)], [_direct(FRESH)])
    assert found == [[0, "cell_rise", 0.01, 0.02, 0.060, 0.058, 0.057, True, 0.060],
                     [0, "cell_fall", 0.5, 0.001, 0.030, 0.029, 0.031, False, 0.030]]


def test_invariant_direct_run_at_fresh_is_not_physical():
    print("listing an aged entry below fresh whose direct run equals its unshifted run")
    aged = _with(FRESH, "cell_fall", 0, 0, 0.014)
    found = ageing.invariant(_cell(FRESH), _cell(aged), [_direct(FRESH)], [_direct(FRESH)])
    assert found == [[0, "cell_fall", 0.01, 0.001, 0.015, 0.014, 0.015, False, 0.015]]


@pytest.mark.parametrize("unshifted, physical", [(0.0152, True), (0.0148, False)])
def test_invariant_judges_the_direct_run_against_its_unshifted_run(unshifted, physical):
    print(f"listing an aged entry whose direct run is 15.0 ps against an unshifted run of {unshifted * 1e3:.1f} ps")
    aged = _with(FRESH, "cell_fall", 0, 0, 0.014)
    reference = _with(FRESH, "cell_fall", 0, 0, unshifted)
    found = ageing.invariant(_cell(FRESH), _cell(aged), [_direct(FRESH)], [_direct(reference)])
    assert [entry[7] for entry in found] == [physical]


@pytest.mark.parametrize("drop, listed", [(0.000199, False), (0.000201, True)])
def test_invariant_counts_drops_past_the_resolution(drop, listed):
    print(f"listing an aged entry {drop * 1e3:.3f} ps below fresh")
    aged = _with(FRESH, "cell_fall", 0, 0, 0.015 - drop)
    found = ageing.invariant(_cell(FRESH), _cell(aged), [_direct(FRESH)], [_direct(FRESH)])
    assert len(found) == int(listed)


def test_invariant_skips_arcs_that_are_not_written():
    print("listing aged entries below fresh on an arc left out of the library")
    aged = _cell(_shifted(FRESH, -0.001))
    aged.arcs[0].tables["cell_fall"].converged = False
    assert ageing.invariant(_cell(FRESH), aged, [_direct(FRESH)], [_direct(FRESH)]) == []


def test_invariant_passes_entries_at_fresh():
    print("listing aged entries equal to fresh")
    assert ageing.invariant(_cell(FRESH), _cell(FRESH), [_direct(_shifted(FRESH, -0.001))], [_direct(FRESH)]) == []


# Judgement of one cell

def _judgement(ratios, invariant=()):
    misses = {(0, quantity): ageing.Miss(ratios.get(quantity, 0.2), CORNER, 0.5, 0.02, 0.1, 0.097)
              for quantity in characterise.QUANTITIES}
    return ageing.Judgement(misses, list(invariant))


def _written(values=FRESH):
    return {("A", "Y", "negative_unate"): {quantity: (list(SLEWS), list(LOADS), table) for quantity, table in values.items()}}


def _judge(ratios, written=None, text="", invariant=(), tables=None):
    rows, problems = heldout.judge(CELL, CORNER, tables or _cell(FRESH), _judgement(ratios, invariant), written, text)
    for problem in problems:
        print(f"  {problem}")
    return rows, problems


def test_miss_just_past_the_bound_that_is_written_fails():
    print("judging a cell_fall miss of 1.001 times its bound that is written")
    text = f"{KEY}  cell_fall misses the direct runs by 1.00 times its bound\n"
    _, problems = _judge({"cell_fall": 1.001}, _written(), text)
    assert len(problems) == 1 and "but is written" in problems[0]


def test_miss_just_past_the_bound_listed_and_left_out_passes():
    print("judging a cell_fall miss of 1.001 times its bound that is listed and left out")
    text = f"{KEY}  cell_fall misses the direct runs by 1.00 times its bound\n"
    assert _judge({"cell_fall": 1.001}, None, text)[1] == []


def test_miss_with_no_row_fails():
    print("judging a cell_fall miss of 1.001 times its bound that no row names")
    _, problems = _judge({"cell_fall": 1.001}, {}, "spec:corner:five_year_industrial  not built yet here\n")
    assert len(problems) == 1 and "no row of signoff/pending names it" in problems[0]


def test_miss_listed_with_its_figure_passes():
    print("judging a cell_fall miss of 1.37 times its bound that is listed")
    text = f"# Arcs left out at {CORNER}\n{KEY}  cell_fall misses the direct runs by 1.37 times its bound\n"
    assert _judge({"cell_fall": 1.37}, {}, text)[1] == []


@pytest.mark.parametrize("reason", ["cell_fall misses the direct runs by 11.37 times its bound",
                                    "cell_fall misses the direct runs by 1.38 times its bound",
                                    "cell_rise misses the direct runs by 1.37 times its bound"])
def test_miss_listed_with_a_wrong_figure_fails(reason):
    print(f"judging a cell_fall miss of 1.37 listed as: {reason}")
    _, problems = _judge({"cell_fall": 1.37}, {}, f"{KEY}  {reason}\n")
    assert len(problems) == 1 and "must give the measured miss of cell_fall, 1.37 times its bound" in problems[0]


def test_miss_listed_with_a_figure_that_lacks_its_point_fails():
    print("judging a cell_fall miss of 1.37 listed as 1537 times its bound")
    _, problems = _judge({"cell_fall": 1.37}, {}, f"{KEY}  cell_fall misses the direct runs by 1537 times its bound\n")
    assert len(problems) == 1 and "must give the measured miss" in problems[0]


def test_every_missed_quantity_needs_its_figure():
    print("judging misses of both delays with a row that names only cell_fall")
    text = f"{KEY}  cell_fall misses the direct runs by 1.37 times its bound\n"
    _, problems = _judge({"cell_fall": 1.37, "cell_rise": 1.52}, {}, text)
    assert len(problems) == 1 and "cell_rise, 1.52 times its bound" in problems[0]


@pytest.mark.parametrize("ratios, worst", [({"cell_rise": 1.2, "cell_fall": 1.5}, "cell_fall"),
                                           ({"cell_rise": 1.5, "cell_fall": 1.2}, "cell_rise")])
def test_row_names_the_worst_quantity_either_way(ratios, worst):
    print(f"judging misses {ratios}")
    reason = " and ".join(f"{quantity} misses by {ratio:.2f} times its bound" for quantity, ratio in ratios.items())
    text = f"{KEY}  {reason}\n"
    rows, problems = _judge(ratios, {}, text)
    assert problems == []
    assert rows[0][1] == worst and rows[0][2].ratio == 1.5


@pytest.mark.parametrize("ratio", [0.99, 1.0])
def test_meeting_arc_written_as_modelled_passes(ratio):
    print(f"judging a written arc whose worst miss is {ratio} times its bound")
    rows, problems = _judge({"cell_rise": ratio}, _written())
    assert problems == []
    assert rows[0][1] == "cell_rise"
    assert heldout.report_lines(CELL, CORNER, rows)[0].split()[6:8] == [f"{ratio:.2f}", "meets"]


@pytest.mark.parametrize("change, fails", [(1.1e-6, True), (-1.1e-6, True), (0.9e-6, False), (-0.9e-6, False)])
def test_written_entry_tolerance(change, fails):
    print(f"judging a written arc with one entry {change * 1e3:+g} ps off the model")
    written = _written(_with(FRESH, "fall_transition", 1, 0, FRESH["fall_transition"][1][0] + change))
    _, problems = _judge({"cell_rise": 0.99}, written)
    if fails:
        assert len(problems) == 1 and "fall_transition: a written entry differs from the model" in problems[0]
    else:
        assert problems == []


def test_written_grid_that_differs_fails():
    print("judging a written arc whose rise_transition has another load index")
    written = _written()
    written["A", "Y", "negative_unate"]["rise_transition"] = (list(SLEWS), [0.001, 0.03], FRESH["rise_transition"])
    _, problems = _judge({"cell_rise": 0.99}, written)
    assert len(problems) == 1 and "rise_transition: the written grid is not the model's" in problems[0]


@pytest.mark.parametrize("written", [None, {}])
def test_meeting_arc_that_is_not_written_fails(written):
    print(f"judging a meeting arc against the written tables {written}")
    _, problems = _judge({"cell_rise": 0.99}, written)
    assert len(problems) == 1 and "not in the written library" in problems[0]


def test_arc_left_out_fresh_is_not_judged():
    print("judging an arc with no held-out result")
    judgement = ageing.Judgement({}, [])
    rows, problems = heldout.judge(CELL, CORNER, _cell(FRESH), judgement, None, "")
    assert problems == [] and rows[0][1] is None
    rows, problems = heldout.judge(CELL, CORNER, _cell(FRESH), judgement, _written(), "")
    assert len(problems) == 1 and "its fresh grid was left out" in problems[0]


def test_garbled_pending_text_fails():
    print("judging against a list of unmet figures with a row that has no reason")
    _, problems = _judge({"cell_rise": 0.99}, _written(), (CASES / "heldout" / "garbled_pending.txt").read_text())
    assert len(problems) == 1 and problems[0].startswith("signoff/pending: line 3")


# Exceptions to aged not below fresh

# The model drops most at the first entry, the direct runs at the second.
PHYSICAL = [[0, "cell_rise", 0.01, 0.001, 0.020, 0.0165, 0.019, True, 0.020],
            [0, "cell_rise", 0.5, 0.02, 0.100, 0.097, 0.095, True, 0.1001]]
FIGURE = ("2 entries; the largest drop at 0.5 ns and 20 fF: fresh 100.00 ps, model 97.00 ps, direct 95.00 ps "
          "against 100.10 ps unshifted")


@pytest.mark.parametrize("entries", [PHYSICAL, PHYSICAL[::-1]])
def test_exception_figure_names_the_largest_drop_either_way(entries):
    print("quoting two physical entries, largest drop of the direct run last and first")
    assert heldout.exception_figure(entries) == FIGURE


def test_entry_below_fresh_that_is_not_physical_and_written_fails():
    print("judging a written arc with an entry modelled below fresh whose direct run is not")
    entry = [0, "cell_fall", 0.5, 0.001, 0.030, 0.029, 0.031, False]
    _, problems = _judge({"cell_rise": 0.99}, _written(), "", [entry])
    assert len(problems) == 2
    assert "is modelled below fresh where the direct run is not (cell_fall 1.00 ps below fresh) but is written" in problems[0]
    assert "no row of signoff/pending names it" in problems[1]


def test_entry_below_fresh_that_is_not_physical_left_out_and_listed_passes():
    print("judging such an arc left out and listed with its drop")
    entries = [[0, "cell_fall", 0.5, 0.001, 0.030, 0.029, 0.031, False], [0, "cell_fall", 0.01, 0.02, 0.040, 0.0385, 0.041, False]]
    text = f"{KEY}  left out: cell_fall is modelled 1.50 ps below fresh\n"
    assert _judge({"cell_rise": 0.99}, None, text, entries)[1] == []


@pytest.mark.parametrize("reason", ["cell_fall is modelled 1.00 ps below fresh", "cell_fall is modelled 11.50 ps below fresh",
                                    "cell_rise is modelled 1.50 ps below fresh"])
def test_entry_below_fresh_listed_with_the_wrong_figure_fails(reason):
    print(f"judging such an arc listed as: {reason}")
    entries = [[0, "cell_fall", 0.5, 0.001, 0.030, 0.029, 0.031, False], [0, "cell_fall", 0.01, 0.02, 0.040, 0.0385, 0.041, False]]
    _, problems = _judge({"cell_rise": 0.99}, None, f"{KEY}  left out: {reason}\n", entries)
    assert len(problems) == 1 and "must give the measured miss of cell_fall, 1.50 ps below fresh" in problems[0]


def test_physical_entries_with_no_row_fail():
    print("judging two physical entries that no row lists")
    _, problems = _judge({"cell_rise": 0.99}, _written(), "", PHYSICAL)
    assert len(problems) == 1 and problems[0].startswith(INVARIANT_KEY) and FIGURE in problems[0]


def test_physical_entries_with_their_row_pass():
    print("judging two physical entries with a row that quotes them")
    text = f"{INVARIANT_KEY}  contention speeds up the slow edge: {heldout.exception_figure(PHYSICAL)}\n"
    assert _judge({"cell_rise": 0.99}, _written(), text, PHYSICAL)[1] == []


def test_physical_entries_with_a_wrong_figure_fail():
    print("judging two physical entries with a row that quotes only the first")
    text = f"{INVARIANT_KEY}  contention speeds up the slow edge: {heldout.exception_figure(PHYSICAL[:1])}\n"
    _, problems = _judge({"cell_rise": 0.99}, _written(), text, PHYSICAL)
    assert len(problems) == 1 and problems[0] == f"{INVARIANT_KEY} must quote {FIGURE}"


def test_stale_exception_row_fails():
    print("judging a row for an exception the direct runs no longer show")
    text = f"{INVARIANT_KEY}  contention speeds up the slow edge: {FIGURE}\n"
    _, problems = _judge({"cell_rise": 0.99}, _written(), text)
    assert len(problems) == 1 and "no longer show" in problems[0]


def test_exception_row_of_another_corner_is_not_stale():
    print("judging a row for an exception at another corner")
    text = f"{heldout.INVARIANT}/{CELL}/five_year_industrial/A-Y/cell_rise  contention speeds up the slow edge: {FIGURE}\n"
    assert _judge({"cell_rise": 0.99}, _written(), text)[1] == []


def test_invariant_entries_flow_into_the_judgement():
    print("judging the entries that invariant finds on aged tables")
    aged_values = _with(FRESH, "cell_rise", 1, 1, 0.097)
    measured = _with(FRESH, "cell_rise", 1, 1, 0.095)
    found = ageing.invariant(_cell(FRESH), _cell(aged_values), [_direct(measured)], [_direct(FRESH)])
    figure = "1 entries; the largest drop at 0.5 ns and 20 fF: fresh 100.00 ps, model 97.00 ps, direct 95.00 ps against 100.00 ps unshifted"
    assert heldout.exception_figure(found) == figure
    text = f"{INVARIANT_KEY}  contention speeds up the slow edge: {figure}\n"
    assert _judge({"cell_rise": 0.99}, _written(aged_values), text, found, _cell(aged_values))[1] == []
    assert pending.rows(text) == [(INVARIANT_KEY, f"contention speeds up the slow edge: {figure}")]


# Degradation ratio

ENTRY = CASES / "heldout" / "degradation_entry.json"
# (model − fresh)/(direct − unshifted) of the case's entries
RATIOS = {"cell_fall": 0.8845, "cell_rise": 1.3176}


def _entry_ns(quantity):
    entry = json.loads(ENTRY.read_text())["entries_ps"][quantity]
    return [entry[name] * 1e-3 for name in ("fresh", "model", "direct", "unshifted")]


@pytest.mark.parametrize("quantity", ["cell_fall", "cell_rise"])
def test_degradation_ratio_of_one_entry(quantity):
    print(f"recomputing the degradation ratio of nor3_1 A to Y {quantity} at 1.5 ns and 0.5 fF")
    assert heldout.degradation_ratio(*_entry_ns(quantity)) == pytest.approx(RATIOS[quantity], abs=0.005)


@pytest.mark.parametrize("quantity", ["cell_fall", "cell_rise"])
def test_degradation_of_a_one_entry_table_is_its_ratio(quantity):
    print(f"taking the degradation median of a table that holds only the {quantity} case entry")
    point = (1.5, 0.0005)
    median, entries = heldout.degradation(*({point: value} for value in _entry_ns(quantity)))
    assert entries == 1 and median == pytest.approx(RATIOS[quantity], abs=0.005)


def _grid(*rows):
    """Four tables {(slew, load): ns} from rows of (fresh, model, direct, unshifted) in ps, one grid point each."""
    points = [(slew, load) for slew in SLEWS for load in LOADS] + [(1.5, 0.0005), (1.5, 0.05)]
    return [{point: row[at] * 1e-3 for point, row in zip(points, rows)} for at in range(4)]


@pytest.mark.parametrize("change_ps, counted", [(1.001, True), (0.999, False), (-1.001, True), (-0.999, False)])
def test_degradation_floor(change_ps, counted):
    print(f"taking the degradation median with the direct run {change_ps:+.3f} ps from its unshifted run")
    tables = _grid((40.0, 40.0 + 2 * change_ps, 45.0 + change_ps, 45.0))
    median, entries = heldout.degradation(*tables)
    assert (median, entries) == ((pytest.approx(2.0), 1) if counted else (None, 0))


# Ratios 0.5, 2.0 and 0.9 past the floor, and one of 50 at 0.5 ps that must take no part
ODD = [(40.0, 41.0, 47.0, 45.0), (30.0, 34.0, 22.0, 20.0), (60.0, 69.0, 70.0, 60.0), (10.0, 35.0, 10.5, 10.0)]
# Ratios 0.5, 0.9, 1.1 and 3.0
EVEN = [(40.0, 41.0, 47.0, 45.0), (60.0, 69.0, 70.0, 60.0), (20.0, 31.0, 30.0, 20.0), (50.0, 53.3, 53.1, 52.0)]


@pytest.mark.parametrize("rows, median, count", [(ODD, 0.9, 3), (ODD[::-1], 0.9, 3), (EVEN, 1.0, 4), (EVEN[::-1], 1.0, 4)])
def test_degradation_median(rows, median, count):
    print(f"taking the degradation median over {count} entries, the first ratio {(rows[0][1] - rows[0][0]) / (rows[0][2] - rows[0][3]):g}")
    assert heldout.degradation(*_grid(*rows)) == (pytest.approx(median), count)


@pytest.mark.parametrize("table", range(4))
@pytest.mark.parametrize("change", ["missing", "extra"])
def test_degradation_refuses_other_grid_points(table, change):
    print(f"taking the degradation median with an {change} grid point in table {table}")
    tables = _grid(*EVEN)
    if change == "missing":
        del tables[table][SLEWS[0], LOADS[0]]
    else:
        tables[table][2.0, 0.1] = 0.05
    with pytest.raises(ValueError, match="other grid points"):
        heldout.degradation(*tables)


@pytest.mark.parametrize("value", [None, "0.045", float("nan"), float("inf"), True])
@pytest.mark.parametrize("table", range(4))
def test_degradation_refuses_a_value_that_is_not_a_number(value, table):
    print(f"taking the degradation median with {value!r} in table {table}")
    tables = _grid(*EVEN)
    tables[table][SLEWS[-1], LOADS[-1]] = value
    with pytest.raises(ValueError, match="not a number"):
        heldout.degradation(*tables)


def test_degradation_refuses_a_table_that_is_not_a_map():
    print("taking the degradation median with the direct table given as a list")
    tables = _grid(*EVEN)
    tables[2] = list(tables[2].values())
    with pytest.raises(ValueError, match="not a map"):
        heldout.degradation(*tables)


def test_degradation_refuses_empty_tables():
    print("taking the degradation median of four empty tables")
    with pytest.raises(ValueError, match="no grid point"):
        heldout.degradation({}, {}, {}, {})


@pytest.mark.parametrize("at", range(4))
def test_degradation_ratio_refuses_a_value_that_is_not_a_number(at):
    print(f"taking the degradation ratio of one entry with a text as value {at}")
    values = _entry_ns("cell_fall")
    values[at] = "garbled"
    with pytest.raises(ValueError, match="not a number"):
        heldout.degradation_ratio(*values)


def test_degradation_ratio_refuses_a_direct_run_equal_to_its_unshifted_run():
    print("taking the degradation ratio of an entry whose direct run equals its unshifted run")
    with pytest.raises(ValueError, match="no measured change"):
        heldout.degradation_ratio(0.040, 0.041, 0.045, 0.045)


# Side states, reported only

def _two_states(second_cell_fall):
    """A record whose cell_fall holds two side states: the first as FRESH, the second as given."""
    model = _cell(FRESH)
    model.arcs[0].states = [{}, {}]
    for quantity, table in model.arcs[0].tables.items():
        table.states = [[list(row) for row in FRESH[quantity]], [list(row) for row in (second_cell_fall if quantity == "cell_fall"
                                                                                         else FRESH[quantity])]]
    return model


@pytest.mark.parametrize("swap", [False, True])
def test_state_miss_takes_each_state_against_its_own_run(swap):
    print("a second state 1.5 ps off its own direct run at 0.5 ns and 20 fF, where the slowest state is exact")
    second = [[0.010, 0.030], [0.020, 0.070]]
    model = _two_states(second)
    first, other = _direct(FRESH), _direct(dict(FRESH, cell_fall=_with(FRESH, "cell_fall", 1, 1, 0.070 - 0.0015)["cell_fall"]))
    other = {point: {0: dict(runs[0])} for point, runs in other.items()}
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            if (row, column) != (1, 1):
                other[slew, load][0]["fall"] = Edge(second[row][column], other[slew, load][0]["fall"].transition)
    direct = {point: {0: first[point][0], 1: other[point][0]} for point in first}
    if swap:
        for quantity in model.arcs[0].tables:
            model.arcs[0].tables[quantity].states.reverse()
        direct = {point: {0: runs[1], 1: runs[0]} for point, runs in direct.items()}
    misses = {}
    ageing.state_misses(model, [direct], CORNER, misses)

    # By hand: 1.5 ps over 5% of the 68.5 ps direct entry, 3.425 ps
    found = misses[0, "cell_fall"]
    assert found.ratio == pytest.approx(0.0015 / 0.003425)
    assert (found.slew, found.load) == (0.5, 0.02)
    assert found.where == f"{CORNER}, side state {0 if swap else 1}"
    assert misses[0, "cell_rise"].ratio == 0.0
    misses_slowest = {}
    ageing.worst_miss(model, [direct], CORNER, misses_slowest)
    assert misses_slowest[0, "cell_fall"].ratio == 0.0


def test_state_miss_without_a_state_run_fails():
    model = _two_states([[0.010, 0.030], [0.020, 0.070]])
    direct = _direct(FRESH, states=1)
    with pytest.raises(bench.BenchError, match="side state 1"):
        ageing.state_misses(model, [direct], CORNER, {})


def test_state_lines_give_the_worst_table_of_each_arc():
    lines = heldout.state_lines(CELL, CORNER, {"B1-Y/cell_fall": [0.4, "a"], "B1-Y/fall_transition": [0.9, "b"],
                                               "C1-Y/cell_rise": [0.3, "c"]})
    assert len(lines) == 2 and "fall_transition" in lines[0] and "0.90" in lines[0] and "C1 to Y" in lines[1]
