"""Slew range tests"""

import pytest

from dodrift import liberty
from dodrift.prove import slews

from .conftest import CASES

LARGEST = 1.5
SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.01, 0.05]


def _timings(rise, fall):
    return {("A", "Y", "negative_unate"): {"rise_transition": (SLEWS, LOADS, rise), "fall_transition": (SLEWS, LOADS, fall)}}


# The fall table reaches 1.5 ns at 0.04 pF by linear interpolation between 0.01 and 0.05 pF
STEADY = [[0.02, 0.1, 0.5], [0.1, 0.3, 1.2]]
REACHING = [[0.02, 0.1, 0.5], [0.1, 0.3, 1.9]]


def test_transitions_up_to_the_limit_pass():
    print("reading transitions up to a limit just short of the reach")
    assert slews.past_range(_timings(STEADY, REACHING), {"Y": 0.0399999}, LARGEST) == []


@pytest.mark.parametrize("rise, fall", [(STEADY, REACHING), (REACHING, STEADY)])
def test_transition_just_past_the_limit_fails(rise, fall):
    print("reading transitions up to a limit just past the reach, in either table")
    found = slews.past_range(_timings(rise, fall), {"Y": 0.0400001}, LARGEST)
    assert len(found) == 1 and found[0][4] == 0.0400001 and found[0][5] > LARGEST


def test_output_without_a_limit_fails():
    print("reading an output with no max_capacitance")
    with pytest.raises(ValueError, match="no max_capacitance"):
        slews.past_range(_timings(STEADY, STEADY), {}, LARGEST)


def test_missing_transition_table_fails():
    print("reading an arc with no fall_transition")
    timings = {("A", "Y", "negative_unate"): {"rise_transition": (SLEWS, LOADS, STEADY)}}
    with pytest.raises(ValueError, match="no fall_transition"):
        slews.past_range(timings, {"Y": 0.05}, LARGEST)


def test_limits_of_a_written_library(tmp_path):
    print("reading max_capacitance from a project-written library")
    text = (CASES / "small.lib").read_text().replace('            direction : output;\n',
                                                       '            direction : output;\n            max_capacitance : 0.0400000;\n')
    path = tmp_path / "small.lib"
    path.write_text(text)
    assert slews.pin_limits(path, "small_inv") == {"Y": pytest.approx(0.04)}
    assert slews.past_range(liberty.timing_tables(path, "small_inv"), slews.pin_limits(path, "small_inv"), LARGEST) == []


def test_library_without_the_limit_fails():
    print("reading a library whose output has no max_capacitance")
    with pytest.raises(ValueError, match="no max_capacitance"):
        slews.pin_limits(CASES / "small.lib", "small_inv")


def test_library_without_the_cell_fails():
    print("reading a library for a cell it does not hold")
    with pytest.raises(ValueError, match="holds no cell"):
        slews.pin_limits(CASES / "small.lib", "nocell")
