"""Shipped Liberty view tests"""

import dataclasses
import os

import numpy as np
import pytest
from liberty.parser import parse_liberty

from dodrift import kit, shipped

from .conftest import CASES, CELLS


def test_header_values(view):
    header = view.header
    assert header.units["time_unit"] == "1ns" and header.capacitive_load_unit == (1.0, "pf")
    assert header.thresholds["input_threshold_pct_rise"] == 50 and header.thresholds["slew_upper_threshold_pct_fall"] == 80
    assert header.slew_derate == 1.0
    assert header.operating_conditions == "tt_025C_1v80"
    assert header.conditions["voltage"] == 1.8 and header.conditions["temperature"] == 25
    assert ("VPWR", 1.8) in header.voltage_map and ("VGND", 0.0) in header.voltage_map


def test_driver_waveform_is_the_rebuilt_ramp(view):
    header = view.header
    assert header.waveform.name == "ramp"
    # Full swing in slew/0.6: the 0.5 ns row ends at 0.8333 ns.
    assert shipped.ramp_times(header, 0.5) == pytest.approx((0.0, 0.5 / 1.2, 0.5 / 0.6))
    assert shipped.waveform_matches(header)
    bent = dataclasses.replace(header.waveform, times=tuple((0.0, middle * 1.1, end) for _, middle, end in header.waveform.times))
    assert not shipped.waveform_matches(dataclasses.replace(header, waveform=bent))


def test_cells_pins_and_groups(view):
    nor3 = view.cells["sky130_fd_sc_hd__nor3_1"]
    assert nor3.inputs == ["A", "B", "C"] and nor3.outputs == ["Y"]
    assert nor3.pins["Y"].function == "(!A&!B&!C)"
    assert [(timing.related_pin, timing.timing_sense) for timing in nor3.timings] == [
        ("A", "negative_unate"), ("B", "negative_unate"), ("C", "negative_unate")]
    assert nor3.timings[0].slews[0] == 0.01 and nor3.timings[0].loads[-1] == pytest.approx(0.052195)
    assert set(nor3.timings[0].grids.values()) == {(nor3.timings[0].slews, nor3.timings[0].loads)}
    assert [name for name, _ in nor3.pg_pins] == ["VGND", "VNB", "VPB", "VPWR"]
    xor2 = view.cells["sky130_fd_sc_hd__xor2_1"]
    assert sorted((timing.related_pin, timing.timing_sense) for timing in xor2.timings) == [
        ("A", "negative_unate"), ("A", "positive_unate"), ("B", "negative_unate"), ("B", "positive_unate")]


def _numbers(value, found):
    """Every number held anywhere in a view."""
    if dataclasses.is_dataclass(value):
        for item in dataclasses.fields(value):
            _numbers(getattr(value, item.name), found)
    elif isinstance(value, dict):
        for key, item in value.items():
            _numbers(key, found)
            _numbers(item, found)
    elif isinstance(value, (list, tuple)):
        for item in value:
            _numbers(item, found)
    elif isinstance(value, (int, float, np.floating)) and not isinstance(value, bool):
        found.add(round(float(value), 9))
    return found


def _table_values(text, cells):
    library = parse_liberty(text)
    found = set()
    for cell in library.get_groups("cell"):
        if cell.args[0].value in cells:
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    for kind in shipped.TABLE_KINDS:
                        for table in timing.get_groups(kind):
                            found |= {round(float(value), 9) for value in np.ravel(table.get_array("values"))}
    return found


def test_no_table_value_of_the_case_reaches_the_view():
    values = _table_values((CASES / "small.lib").read_text(), ["small_inv"])
    assert len(values) == 24
    assert not _numbers(shipped.read(CASES / "small.lib", ["small_inv"]), set()) & values


def test_no_table_value_of_the_kit_reaches_the_view(pdk, view):
    print("reading every table value of the eight cells from the shipped file")
    text = pdk.shipped_liberty().read_text()
    values = _table_values(shipped._blocks(text, CELLS), CELLS)
    assert len(values) > 1000
    assert not _numbers(view, set()) & values


@pytest.mark.parametrize("attribute", ["delay_model", "time_unit", "slew_derate_from_library", "nom_voltage",
                                       "capacitive_load_unit"])
def test_header_without_a_needed_attribute_fails(tmp_path, attribute):
    lines = (CASES / "small.lib").read_text().split("\n")
    kept = [line for line in lines if not line.strip().startswith(attribute)]
    assert len(kept) == len(lines) - 1
    (tmp_path / "case.lib").write_text("\n".join(kept))
    with pytest.raises(shipped.ShippedError, match=attribute):
        shipped.read(tmp_path / "case.lib", ["small_inv"])


def test_small_case_is_read_whole():
    case = shipped.read(CASES / "small.lib", ["small_inv"])
    assert case.header.defaults["delay_model"] == "table_lookup"
    assert case.cells["small_inv"].timings[0].loads == (0.0005, 0.01, 0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(shipped.ShippedError, match="does not exist"):
        shipped.read(tmp_path / "absent.lib", CELLS[:1])


@pytest.mark.parametrize("name, message", [("garbled.lib", "not closed"), ("garbled_syntax.lib", "cannot be parsed")])
def test_garbled_file_fails(name, message):
    with pytest.raises(shipped.ShippedError, match=message):
        shipped.read(CASES / name, ["sky130_fd_sc_hd__nor3_1"])


def test_file_that_is_no_liberty_fails():
    with pytest.raises(shipped.ShippedError, match="library group"):
        shipped.read(CASES / "pending_good.txt", ["sky130_fd_sc_hd__nor3_1"])


def test_missing_cell_fails(pdk):
    with pytest.raises(shipped.ShippedError, match="no cell"):
        shipped.read_kit(["sky130_fd_sc_hd__nocell_1"], pdk)


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        shipped.read_kit(CELLS[:1], kit.open_kit("nokit"))


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.open_kit()
    assert "PDK_ROOT" not in os.environ
