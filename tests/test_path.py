"""Aged path proof tests"""

import dataclasses

import numpy as np
import pytest

from dodrift import bench, kit as kits, liberty, shipped
from dodrift.prove import path

from .conftest import CASES, ROOT

REPORT = (CASES / "path" / "report.txt").read_text()
SPICE = (CASES / "path" / "spice.txt").read_text()
SAMPLES = [ROOT / "liberty" / "fresh" / f"{cell}.lib" for cell in path.PATH.cells]
RECEIVERS = path.receiver_capacitances(SAMPLES)
MUX = "sky130_fd_sc_hd__mux2i_1"
# The committed report prints five decimals of a nanosecond and a picofarad
HALF_DIGIT = 0.5e-5


def _conditions():
    return path.conditions_of(shipped.read(SAMPLES[0], [MUX]).header)


def bilinear(slews, loads, values, slew, load):
    """Interpolate along the loads of every row, then along the slews."""
    column = np.array([np.interp(load, loads, row) for row in np.asarray(values, float)])
    return float(np.interp(slew, slews, column))


# Judgement

@pytest.mark.parametrize("edge", path.EDGES)
@pytest.mark.parametrize("share, passes", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_bound_on_either_edge(edge, share, passes):
    print(f"judging the {edge} launch at {share:g} times ngspice")
    spice = {"rise": 0.5, "fall": 0.4}
    sta = dict(spice, **{edge: spice[edge] * share})
    checks, worst = path.judge(sta, spice)
    assert worst.edge == edge and worst.passed is passes
    assert all(check.passed for check in checks) is passes


@pytest.mark.parametrize("rise, fall, worst_edge", [(1.03, 0.92, "fall"), (1.08, 0.97, "rise"), (0.95, 1.11, "fall"),
                                                    (1.12, 1.05, "rise")])
def test_worst_edge_is_picked(rise, fall, worst_edge):
    print(f"judging rise at {rise:g} and fall at {fall:g} times ngspice")
    spice = {"rise": 0.5, "fall": 0.4}
    checks, worst = path.judge({"rise": 0.5 * rise, "fall": 0.4 * fall}, spice)
    assert worst.edge == worst_edge
    assert worst.error == pytest.approx(max((rise - 1, fall - 1), key=abs))
    assert worst.passed is (abs(worst.error) <= path.PATH_BOUND)


def test_missing_arrival_fails():
    print("judging with no ngspice fall arrival")
    with pytest.raises(path.PathError, match="fall"):
        path.judge({"rise": 0.5, "fall": 0.4}, {"rise": 0.5})


# OpenSTA reports

def test_committed_report_parses():
    print("parsing the report of the committed fresh samples")
    timings = path.timing_of(REPORT, RECEIVERS)
    assert timings["rise"].arrival == pytest.approx(0.56063) and timings["fall"].arrival == pytest.approx(0.49810)
    assert [stage[0] for stage in timings["rise"].stages] == ["u1", "u2", "u3"]
    assert timings["fall"].stages[0][1:] == pytest.approx((0.21783, 0.17949))
    assert sum(stage[1] for stage in timings["rise"].stages) == pytest.approx(timings["rise"].arrival, abs=2e-5)


@pytest.mark.parametrize("old, new", [
    ("0.10138    0.10138 v u1/Y", "0.10138    0.1O138 v u1/Y"),
    ("0.16055    0.26193 ^ u2/Y", "0.16055    0.26193 ? u2/Y"),
    ("              0.13270    0.00000    0.26193 ^ u3/A (sky130_fd_sc_hd__xor2_1)\n", ""),
    ("0.29870    0.56063 ^ u3/X", "0.29870    0.56063 v u3/X"),
    ("(Path is unconstrained)\n\n\n@end rise", "(Path is unconstrained)\nsome other line\n\n@end rise"),
    ("\n                         0.00000    0.00000 ^ input", "\n                          0.00000   0.00000 ^ input"),
])
def test_garbled_report_fails(old, new):
    print(f"parsing a report with {old.strip()[:40]!r} garbled")
    assert REPORT.count(old) == 1
    with pytest.raises(path.PathError):
        path.timing_of(REPORT.replace(old, new), RECEIVERS)


def test_missing_report_fails():
    print("parsing a report in which OpenSTA finds no rise path")
    start, end = REPORT.index("@launch rise\n") + len("@launch rise\n"), REPORT.index("@end rise")
    with pytest.raises(path.PathError, match="no path"):
        path.timing_of(REPORT[:start] + "No paths found.\n" + REPORT[end:], RECEIVERS)
    print("parsing output without the fall report")
    start, end = REPORT.index("@launch fall"), REPORT.index("@end fall\n") + len("@end fall\n")
    with pytest.raises(path.PathError, match="no report of the fall launch"):
        path.timing_of(REPORT[:start] + REPORT[end:], RECEIVERS)


@pytest.mark.parametrize("line", ["Warning 366: path.tcl line 1, port 'Z' not found.",
                                  "Error: 1670 path.spef line 24, syntax error"])
def test_warning_line_fails(line):
    print(f"parsing output that holds {line.split(':')[0]!r}")
    with pytest.raises(path.PathError, match=line.split(":")[0]):
        path.timing_of(line + "\n" + REPORT, RECEIVERS)


def test_unannotated_driver_fails():
    print("parsing output in which the SPEF leaves a driver partially annotated")
    with pytest.raises(path.PathError, match="partially unannotated"):
        path.timing_of(REPORT.replace("Found 0 partially", "Found 2 partially"), RECEIVERS)


def test_report_without_the_spef_capacitance_fails():
    print("parsing a report whose output load lacks the net capacitance")
    with pytest.raises(path.PathError, match="less than"):
        path.timing_of(REPORT.replace("   0.01410    0.33101", "   0.01000    0.33101"), RECEIVERS)


@pytest.mark.parametrize("old, new", [("   0.00653    0.06994", "   0.00393    0.06994"),
                                      ("   0.00723    0.06749", "   0.00383    0.06749")])
def test_inner_stage_without_its_net_capacitance_fails(old, new):
    print(f"parsing a report whose inner stage drives its receiving pin alone ({new.split()[0]} pF)")
    assert REPORT.count(old) == 1
    with pytest.raises(path.PathError, match="less than"):
        path.timing_of(REPORT.replace(old, new), RECEIVERS)


def test_inner_stage_just_inside_its_floor_passes():
    print("parsing a report whose n1 load lies just above its net and pin capacitance")
    floor = (path.PATH.nets[1].capacitance * 1e-3 + RECEIVERS["n1"])
    text = REPORT.replace("   0.00653    0.06994", f"   {floor + 1e-5:.5f}    0.06994")
    assert path.timing_of(text, RECEIVERS)["rise"].row("u1/Y").cap == pytest.approx(floor, abs=2e-5)
    with pytest.raises(path.PathError, match="less than"):
        path.timing_of(REPORT.replace("   0.00653    0.06994", f"   {floor - 2e-5:.5f}    0.06994"), RECEIVERS)


# ngspice results

def test_committed_spice_output_parses():
    print("parsing the tagged output of the fresh deck")
    found = path.parse_spice(SPICE, _conditions())
    assert found["rise"].arrival == pytest.approx(0.558098) and found["fall"].arrival == pytest.approx(0.49516)
    assert [delay for _, delay in path.spice_stages(found["fall"])] == pytest.approx([0.21551, 0.102075, 0.177575])


@pytest.mark.parametrize("edge", path.EDGES)
def test_missing_spice_measure_fails(edge):
    print(f"parsing tagged output without the {edge} line")
    text = "\n".join(line for line in SPICE.split("\n") if not line.startswith(f"@path {edge}"))
    with pytest.raises(path.PathError, match=f"{edge} launch gave no result"):
        path.parse_spice(text, _conditions())


def test_failed_spice_measure_fails():
    print("parsing tagged output whose rise arrival failed")
    with pytest.raises(path.PathError, match="failed"):
        path.parse_spice(SPICE.replace("5.58098E-10 5.58098E-10", "$&x_rise 5.58098E-10"), _conditions())


def test_unsettled_output_fails():
    print("parsing tagged output whose output ends short of its rail")
    with pytest.raises(path.PathError, match="did not settle"):
        path.parse_spice(SPICE.replace("5.58098E-10 1.8", "5.58098E-10 1.5"), _conditions())


# Interpolation

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.004, 0.02]


def _plane(slew, load):
    return 0.02 + 0.3 * slew + 9.0 * load + 40.0 * slew * load


def test_bilinear_helper():
    print("interpolating a table whose corners all differ")
    values = [[_plane(slew, load) for load in LOADS] for slew in SLEWS]
    assert len({value for row in values for value in row}) == 9
    # A product term in both axes is exact under bilinear interpolation, off the grid and in the last interval
    for slew, load in [(0.05, 0.002), (0.3, 0.012), (0.45, 0.0185)]:
        assert bilinear(SLEWS, LOADS, values, slew, load) == pytest.approx(_plane(slew, load), rel=1e-12)
    # By hand in the last interval of both axes
    low = values[1][1] + (values[1][2] - values[1][1]) * 0.25
    high = values[2][1] + (values[2][2] - values[2][1]) * 0.25
    assert bilinear(SLEWS, LOADS, values, 0.2, 0.008) == pytest.approx(low + (high - low) * 0.25, rel=1e-12)
    assert bilinear(SLEWS, LOADS, values, SLEWS[2], LOADS[0]) == values[2][0]


def test_first_stage_against_the_written_table(tmp_path):
    print("timing the path on the committed fresh samples")
    timing = path.sta_timing(SAMPLES, tmp_path)["rise"]
    slew, load = timing.row("u1/S").slew, timing.row("u1/Y").cap
    tables = liberty.timing_tables(SAMPLES[0], MUX)
    slews, loads, values = tables[("S", "Y", "negative_unate")]["cell_fall"]
    expected = bilinear(slews, loads, values, slew, load)
    print(f"u1 S to Y fall at {slew:g} ns and {load * 1e3:g} fF: OpenSTA {timing.stages[0][1]:.5f} ns, table {expected:.6f} ns")

    # Allow for the printed digits of the delay, the load and the transition
    def table(slew, load):
        return bilinear(slews, loads, values, slew, load)
    along_load = (table(slew, load + HALF_DIGIT) - table(slew, load - HALF_DIGIT)) / 2
    along_slew = (table(slew + HALF_DIGIT, load) - table(slew - HALF_DIGIT, load)) / 2
    tolerance = HALF_DIGIT + abs(along_load) + abs(along_slew)
    assert abs(timing.stages[0][1] - expected) <= tolerance

    # The neighbouring entries and the other edge lie far outside that
    values = np.asarray(values)
    others = [bilinear(slews[:-1], loads, values[1:], slew, load), bilinear(slews, loads[:-1], values[:, 1:], slew, load),
              bilinear(*tables[("S", "Y", "negative_unate")]["cell_rise"], slew, load)]
    assert all(abs(other - timing.stages[0][1]) > 20 * tolerance for other in others)


# Design files

def test_written_spef_reads_without_warning(tmp_path):
    print("reading the proof's SPEF with OpenSTA")
    timings = path.sta_timing(SAMPLES, tmp_path)
    assert (tmp_path / "path.sdf").is_file()
    load = (path.PATH.nets[-1].capacitance + path.PATH.load) * 1e-3
    assert timings["fall"].row("u3/X").cap == pytest.approx(load, abs=HALF_DIGIT)
    print("reading the SDF back")
    readback, (annotated, total) = path.readback_timing(SAMPLES, tmp_path)
    assert annotated == total > 0
    for edge in path.EDGES:
        assert readback[edge].arrival == pytest.approx(timings[edge].arrival, abs=path.READBACK_NS)


@pytest.mark.parametrize("old, new, reason", [("*CAP\n1 u1:Y", "*CAPS\n1 u1:Y", "syntax error"),
                                              ("*RES\n1 u2:Y u3:A 0\n", "", "partially unannotated")])
def test_garbled_spef_fails(tmp_path, old, new, reason):
    print(f"reading a SPEF with {reason}")
    text = path.spef_text()
    assert text.count(old) == 1
    with pytest.raises(path.PathError, match=reason):
        path.sta_timing(SAMPLES, tmp_path, spef=text.replace(old, new))


def test_verilog_ties_the_side_inputs():
    print("writing the path's Verilog")
    text = path.verilog_text()
    assert "sky130_fd_sc_hd__mux2i_1 u1 (.A0(1'b0), .A1(1'b1), .S(S), .Y(n1));" in text
    assert "sky130_fd_sc_hd__xor2_1 u3 (.B(1'b0), .A(n2), .X(X));" in text


def test_fresh_deck_against_the_samples(pdk, tmp_path):
    print("running the fresh deck of the kit's subcircuits")
    include = f"../../models/{kits.model_include(pdk, tmp_path / 'models').name}"
    conditions = _conditions()
    netlists = {cell: kits.subcircuit(pdk, cell) for cell in path.PATH.cells}
    text = path.deck_text(netlists, include, conditions, "fresh")
    ramp_end = (bench.LEAD + bench.full_ramp(conditions, path.PATH.transition)) * 1e-9
    assert text.startswith("* dodrift path aged_path fresh\n") and f" {ramp_end:.9g} 1.8 " in text
    spice = path.spice_arrivals(netlists, include, conditions, bench.Runner(tmp_path, 1, progress=False), "fresh")
    _, worst = path.judge({edge: timing.arrival for edge, timing in path.timing_of(REPORT, RECEIVERS).items()}, spice)
    print(f"worst error {100 * worst.error:+.2f}% at the {worst.edge} launch")
    assert worst.passed


# Power of the bound

AGED_SPICE = (CASES / "path" / "spice_five_year_industrial.txt").read_text()


@pytest.mark.xfail(strict=True, reason="a listed miss: the 10% bound is wider than the path's ageing at five_year_industrial, so the "
                                       "fresh library's arrivals (7.00% and 5.49% below that corner's ngspice) pass")
def test_fresh_library_at_five_year_industrial_fails():
    print("judging OpenSTA on the fresh samples against the five_year_industrial deck")
    spice = path.parse_spice(AGED_SPICE, _conditions())
    sta = path.timing_of(REPORT, RECEIVERS)
    _, worst = path.judge({edge: sta[edge].arrival for edge in path.EDGES}, {edge: spice[edge].arrival for edge in path.EDGES})
    assert worst.error == pytest.approx(-0.0700, abs=5e-4)
    assert not worst.passed


# SDF annotation

ANNOTATED = """@report annotated
                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            12          12           0
internal net arcs                     2           2           0
----------------------------------------------------------------
                                     14          14           0
@end annotated
"""


def test_annotated_count_is_read():
    print("reading the SDF annotation count")
    assert path.annotated_of(ANNOTATED) == (14, 14)


@pytest.mark.parametrize("old, new", [("      14          14           0", "      14          13           1"),
                                      ("@end annotated\n", ""),
                                      ("      14          14           0\n", "")])
def test_unannotated_or_missing_count_fails(old, new):
    print(f"an SDF annotation count with {old.strip()!r} changed")
    with pytest.raises(path.PathError):
        path.annotated_of(ANNOTATED.replace(old, new))


@pytest.mark.parametrize("shift, passes", [(path.READBACK_NS * 0.98, True), (path.READBACK_NS * 1.02, False),
                                           (-path.READBACK_NS * 1.02, False)])
@pytest.mark.parametrize("edge", path.EDGES)
def test_readback_arrival_just_inside_and_past_its_limit(edge, shift, passes):
    print(f"a readback whose {edge} arrival moves by {shift * 1e3:+.4f} ps")
    timings = path.timing_of(REPORT, RECEIVERS)
    readback = dict(timings, **{edge: dataclasses.replace(timings[edge], arrival=timings[edge].arrival + shift)})
    if passes:
        path.check_readback(timings, readback)
    else:
        with pytest.raises(path.PathError, match=f"at the {edge} launch"):
            path.check_readback(timings, readback)


# Proof libraries

def drop_group(text, related, sense):
    """A library text without the timing group of one related pin and sense."""
    needle = f'related_pin : "{related}";\n' + " " * 16 + f"timing_sense : {sense};"
    at = text.index(needle)
    start = text.rindex("timing () {", 0, at)
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    line = text.rindex("\n", 0, start)
    return text[:line] + text[end + 1:]


def _samples_without(tmp_path, related, sense):
    """The three fresh samples in tmp_path, with one mux2i_1 timing group taken out."""
    copies = []
    for sample in SAMPLES:
        text = sample.read_text()
        if MUX in sample.name:
            text = drop_group(text, related, sense)
        copies.append(tmp_path / sample.name)
        copies[-1].write_text(text)
    return copies


def test_path_reads_the_stage_cells_proof_libraries(tmp_path):
    print("the libraries that time the path at an aged corner")
    assert path.corner_libraries(tmp_path, "ten_year_harsh") == [liberty.proof_library_path(tmp_path, "ten_year_harsh", cell)
                                                                 for cell in path.PATH.cells]
    assert path.corner_libraries(tmp_path, "fresh", "{build}/lib/ci/{corner}.lib") == [tmp_path / "lib" / "ci" / "fresh.lib"]
    assert path.corner_libraries(tmp_path, "fresh", "{build}/lib/{corner}/{cell}.lib") == \
        [liberty.library_path(tmp_path, "fresh", cell) for cell in path.PATH.cells]


def test_arc_left_out_off_the_path_does_not_stop_it(tmp_path):
    print("timing the path with mux2i_1 A0 to Y taken out of its library")
    libraries = _samples_without(tmp_path, "A0", "negative_unate")
    assert 'related_pin : "A0"' not in libraries[0].read_text()
    path.check_stage_arcs(libraries)
    timings = path.sta_timing(libraries, tmp_path / "sta")
    assert timings["rise"].arrival == pytest.approx(path.sta_timing(SAMPLES, tmp_path / "whole")["rise"].arrival, abs=1e-9)


def test_arc_left_out_on_the_path_fails(tmp_path):
    print("timing the path with mux2i_1 S to Y negative unate taken out of its library")
    libraries = _samples_without(tmp_path, "S", "negative_unate")
    with pytest.raises(path.PathError, match="no negative_unate arc of sky130_fd_sc_hd__mux2i_1 from S to Y"):
        path.check_stage_arcs(libraries)
