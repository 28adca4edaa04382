"""Report tests"""

import copy
import json

import pytest

from dodrift import characterise, profiles, report

CELL = "sky130_fd_sc_hd__nor3_1"
CORNERS = ("five_year_industrial", "ten_year_harsh")
SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.02]
UNSEEN = {"A-Y/cell_rise": [0.43, "0.43 times its bound at unseen vector 5, 1.5 ns and 20 fF (model 301.20 ps, direct 305.40 ps)"],
          "A-Y/cell_fall": [0.82, "0.82 times its bound at unseen vector 11, 1.5 ns and 0.5 fF (model 38.20 ps, direct 36.60 ps)"]}
CORNER_WORST = {
    "five_year_industrial": {"A-Y/cell_rise": [0.21, "0.21 times its bound at five_year_industrial, 0.01 ns and 20 fF"],
                             "A-Y/cell_fall": [0.58, "0.58 times its bound at five_year_industrial, 1.5 ns and 0.5 fF"]},
    "ten_year_harsh": {"A-Y/cell_rise": [0.37, "0.37 times its bound at ten_year_harsh, 0.01 ns and 20 fF"],
                       "A-Y/cell_fall": [0.74, "0.74 times its bound at ten_year_harsh, 1.5 ns and 0.5 fF"]}}
DEGRADATION = {"five_year_industrial": {"A-Y/cell_rise": [1.31, 4], "A-Y/cell_fall": [0.88, 3]},
               "ten_year_harsh": {"A-Y/cell_rise": [1.07, 4], "A-Y/cell_fall": [None, 0]}}


def _record(corner, states=True):
    """A nor3_1 record of one arc at an aged corner; without states its cell_fall was left out fresh."""
    values = [[0.020, 0.060], [0.045, 0.100]]
    tables = {quantity: characterise.Table(list(SLEWS), list(LOADS), values, [], [], True, states=[values])
              for quantity in ("cell_rise", "cell_fall")}
    if not states:
        tables["cell_fall"].states = []
    arc = characterise.ArcTables("Y", "A", "negative_unate", "combinational", [{}], tables)
    proof = {"histogram": {"A-Y/cell_rise": [60, 8, 0, 0, 0, 0, 0], "A-Y/cell_fall": [51, 12, 4, 1, 0, 0, 0]},
             "vector": [0.0, 0.0, 0.052, 0.0, 0.041, 0.047],
             "corner_worst": copy.deepcopy(CORNER_WORST[corner]), "unseen_worst": copy.deepcopy(UNSEEN),
             "degradation": copy.deepcopy(DEGRADATION[corner]), "box": {}, "central": [], "invariant": [],
             "baseline": {"alpha": 1.3, "shift": 0.047, "entries": 8, "worst": 2.1, "median": 0.9, "model_worst": 0.5,
                          "model_median": 0.2}}
    return characterise.CellTables(CELL, corner, [arc], {}, proof=proof)


def _records():
    return {corner: {CELL: _record(corner)} for corner in CORNERS}


def _print(records, key):
    """Print the part of the report that reads key, for every corner."""
    if key == "unseen_worst":
        return report.unseen_lines(records, 16)
    return [line for corner, cells in records.items() for line in report.heldout_lines(corner, cells, 16)]


def _row(lines, quantity):
    """The cells of the table row of A to Y quantity."""
    found = [line for line in lines if line.startswith(f"| nor3_1 | A-Y | {quantity} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# Held-out table of a corner

def test_corner_column_differs_between_corners():
    print("printing the held-out tables of two corners whose corner worst differs")
    records = _records()
    rows = {corner: _row(report.heldout_lines(corner, records[corner], 16), "cell_fall") for corner in CORNERS}
    assert rows["five_year_industrial"][3] == "0.58" and rows["ten_year_harsh"][3] == "0.74"
    assert rows["five_year_industrial"][4:11] == ["51", "12", "4", "1", "0", "0", "0"]
    assert rows["five_year_industrial"][11:] == ["written", "0.88 (3)"]


def test_degradation_without_entries_says_none():
    print("printing a degradation figure whose table has no entry past the floor")
    row = _row(report.heldout_lines("ten_year_harsh", _records()["ten_year_harsh"], 16), "cell_fall")
    assert row[-1] == "none (0)"


def test_corner_table_names_its_columns():
    print("printing the text above the held-out table")
    text = " ".join(report.heldout_lines(CORNERS[0], _records()[CORNERS[0]], 16))
    for phrase in ("corner's own vector", "16 unseen vectors together", "(model − fresh)/(direct − unshifted)",
                   "more than 1 ps", "reported only", "least-squares slope over the whole fitting box"):
        assert phrase in text


def test_table_left_out_fresh_is_not_judged():
    print("printing a cell_fall table that was left out fresh and has no figures")
    record = _record(CORNERS[0], states=False)
    for key in ("corner_worst", "unseen_worst", "degradation"):
        del record.proof[key]["A-Y/cell_fall"]
    row = _row(report.heldout_lines(CORNERS[0], {CELL: record}, 16), "cell_fall")
    assert row[3] == "not judged" and row[-1] == "not judged"
    assert _row(report.unseen_lines({CORNERS[0]: {CELL: record}}, 16), "cell_fall")[3] == "not judged"


# Unseen vectors

def test_unseen_section_is_printed_once():
    print("printing the unseen section and both corners' held-out tables")
    records = _records()
    unseen = report.unseen_lines(records, 16)
    lines = unseen + [line for corner in CORNERS for line in report.heldout_lines(corner, records[corner], 16)]
    for _, text in UNSEEN.values():
        assert sum(text in line for line in lines) == 1
    assert _row(unseen, "cell_rise")[3:] == ["0.43", UNSEEN["A-Y/cell_rise"][1]]
    assert sum(line.startswith("## Unseen vectors") for line in lines) == 1


@pytest.mark.parametrize("first", CORNERS)
@pytest.mark.parametrize("change", ["ratio", "text", "table"])
def test_unseen_worst_that_disagrees_between_corners_fails(first, change):
    print(f"printing the unseen section when {first} holds another {change}")
    records = _records()
    figures = records[first][CELL].proof["unseen_worst"]
    if change == "ratio":
        figures["A-Y/cell_fall"][0] = 0.83
    elif change == "text":
        figures["A-Y/cell_fall"][1] = figures["A-Y/cell_fall"][1].replace("unseen vector 11", "unseen vector 12")
    else:
        figures["B-Y/cell_fall"] = [0.5, "0.50 times its bound at unseen vector 2"]
    ordered = {corner: records[corner] for corner in (first, *[other for other in CORNERS if other != first])}
    with pytest.raises(ValueError, match="other unseen worst entries"):
        report.unseen_lines(ordered, 16)


# Records that lack figures

@pytest.mark.parametrize("key", ["corner_worst", "unseen_worst", "degradation"])
@pytest.mark.parametrize("corner", CORNERS)
def test_record_without_figures_fails(key, corner):
    print(f"printing the held-out figures of a record at {corner} without {key}")
    records = _records()
    del records[corner][CELL].proof[key]
    with pytest.raises(ValueError, match="must be characterised again"):
        _print(records, key)


@pytest.mark.parametrize("key, value", [("corner_worst", None), ("corner_worst", ["0.58", "text"]),
                                        ("corner_worst", [float("nan"), "text"]), ("corner_worst", [0.58]),
                                        ("degradation", None), ("degradation", [0.88, 0]), ("degradation", [None, 3]),
                                        ("degradation", [0.88, 3.0]), ("unseen_worst", [0.82, None])])
def test_garbled_table_figure_fails(key, value):
    print(f"printing the held-out figures with {key} of A to Y cell_fall as {value!r}")
    records = {CORNERS[0]: {CELL: _record(CORNERS[0])}}
    figures = records[CORNERS[0]][CELL].proof[key]
    if value is None:
        del figures["A-Y/cell_fall"]
    else:
        figures["A-Y/cell_fall"] = value
    with pytest.raises(ValueError, match="must be characterised again"):
        _print(records, key)


# Whole corner section

def test_aged_section_holds_the_corner_table_and_not_the_unseen_one(pdk):
    print("printing the five_year_industrial section of a fabricated nor3_1 record")
    records = _records()
    lines = report.aged_lines(CORNERS[0], records[CORNERS[0]], profiles.load_settings())
    assert "### Held-out tables" in lines
    assert _row(lines, "cell_fall")[3] == "0.58"
    assert not any(text in line for line in lines for _, text in UNSEEN.values())


# xor2_1's output-stage PMOS X8 has the NOR node on its gate and X3 (gate B) or X4 (gate A) above it. Its gate is low
# when A or B is high, and its upper path conducts when A or B is low, so the talk's product is
# (1 - (1 - a)(1 - b))·(1 - a·b), 0.5625 at SP 0.5, while the exact probability of both is P(A xor B), 0.5.
# X3 and X4 hang from the supply, so each is stressed when its own gate pin is low.
XOR_VTH = {"X3": -0.41, "X4": -0.43, "X5": -0.45, "X6": -0.47, "X8": -0.39}


def _xor_devices(pdk):
    from dodrift import fit, kit, structure
    cell = structure.read_cell(kit.subcircuit(pdk, "sky130_fd_sc_hd__xor2_1"))
    return cell, [fit.Device(device.name, device.type, XOR_VTH.get(device.name, 0.4), 0.01, 1.0) for device in cell.transistors]


@pytest.mark.parametrize("workload, a, b", [("xor_a_low", 0.2, 0.7), ("xor_b_low", 0.7, 0.2)])
@pytest.mark.parametrize("corner", CORNERS)
def test_corner_drift_of_the_xor2_output_stage(pdk, workload, a, b, corner):
    from .conftest import CASES
    cell, cell_devices = _xor_devices(pdk)
    settings = profiles.load_settings()
    drifts = report.corner_drifts(cell, cell_devices, settings, f"{corner}__{workload}", CASES / "workloads")
    fraction = settings.profiles[corner].fraction
    talk = (1 - (1 - a) * (1 - b)) * (1 - a * b)
    exact = a * (1 - b) + b * (1 - a)
    assert talk != pytest.approx(exact, rel=1e-3)
    assert drifts["X8"] == pytest.approx(fraction * 0.39 * talk ** (1 / 6), rel=1e-12)
    assert drifts["X3"] == pytest.approx(fraction * 0.41 * (1 - b) ** (1 / 6), rel=1e-12)
    assert drifts["X4"] == pytest.approx(fraction * 0.43 * (1 - a) ** (1 / 6), rel=1e-12)
    assert set(drifts) == {"X3", "X4", "X5", "X6", "X8"}


def test_corner_drift_at_the_default_workload(pdk):
    cell, cell_devices = _xor_devices(pdk)
    drifts = report.corner_drifts(cell, cell_devices, profiles.load_settings(), "ten_year_harsh")
    assert drifts["X8"] == pytest.approx(0.17 * 0.39 * 0.5625 ** (1 / 6), rel=1e-12)


def test_corner_drift_of_an_unknown_workload_fails(pdk):
    from .conftest import CASES
    cell, cell_devices = _xor_devices(pdk)
    with pytest.raises(profiles.ProfileError):
        report.corner_drifts(cell, cell_devices, profiles.load_settings(), "ten_year_harsh__garbled", CASES / "workloads")


# Path and mapping sections

def _path_record(build, corner, errors):
    record = {"edges": {edge: {"opensta": 0.5 * (1 + error), "ngspice": 0.5, "error": error,
                               "stages": [{"opensta_delay": 0.1, "ngspice_delay": 0.1}] * 3}
                        for edge, error in zip(("rise", "fall"), errors)}}
    target = build / "path" / f"{corner}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record))


def test_path_section_gives_each_corner_and_edge(tmp_path):
    print("the path section of two corners with unequal errors")
    _path_record(tmp_path, "fresh", (0.0045, -0.02))
    _path_record(tmp_path, "ten_year_harsh", (0.0132, 0.008))
    text = "\n".join(report.path_lines(tmp_path, ["fresh", "ten_year_harsh"]))
    assert "| fresh | rise | 0.50225 | 0.50000 | +0.45% |" in text
    assert "| fresh | fall | 0.49000 | 0.50000 | -2.00% |" in text
    assert "| ten_year_harsh | rise | 0.50660 | 0.50000 | +1.32% |" in text


def test_path_section_without_a_record_fails(tmp_path):
    _path_record(tmp_path, "fresh", (0.0, 0.0))
    with pytest.raises(FileNotFoundError, match="five_year_industrial"):
        report.path_lines(tmp_path, ["fresh", "five_year_industrial"])


def test_map_section_without_its_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="map.txt"):
        report.map_lines(tmp_path)
