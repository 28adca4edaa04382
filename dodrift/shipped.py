"""Shipped Liberty view"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import kit as kits

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Pin attributes carried over; measured figures such as capacitance and max_transition are not.
PIN_ATTRIBUTES = ("power_down_function",)


class ShippedError(RuntimeError):
    pass


@dataclass(frozen=True)
class DriverWaveform:
    name: str
    slews: tuple
    shares: tuple
    times: tuple  # one row per slew, in the library's time unit


@dataclass(frozen=True)
class Header:
    name: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    nominal: dict
    operating_conditions: str
    conditions: dict
    voltage_map: tuple
    defaults: dict
    waveform: DriverWaveform


@dataclass(frozen=True)
class Timing:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    slews: tuple  # index_1 of the group's first table
    loads: tuple
    tables: tuple
    grids: dict = field(default_factory=dict)  # table kind: (index_1, index_2)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    related_power_pin: str | None
    related_ground_pin: str | None
    attributes: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Cell:
    name: str
    footprint: str | None
    driver_waveform_rise: str | None
    driver_waveform_fall: str | None
    pg_pins: tuple  # (name, {attribute: value}) in file order
    pins: dict
    timings: tuple

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]


@dataclass(frozen=True)
class Shipped:
    path: Path
    header: Header
    cells: dict


def _text(value):
    if isinstance(value, list):
        return [_text(item) for item in value]
    if hasattr(value, "value"):
        return value.value
    return value


def _number(group, key):
    value = _text(group[key])
    try:
        return float(value)
    except (TypeError, ValueError):
        raise ShippedError(f"{key} of {group.group_name} {_text(group.args)} is not a number: {value!r}") from None


def _blocks(text, names):
    """The header and the named cells' groups, cut out by brace count to keep parsing quick."""
    starts = {match[1]: match.start() for match in re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text, re.M)}
    if not starts:
        raise ShippedError("no cell group found")
    parts = [text[:min(starts.values())]]
    for name in names:
        if name not in starts:
            raise ShippedError(f"no cell {name}")
        depth, at = 0, text.index("{", starts[name])
        for position in range(at, len(text)):
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            if depth == 0:
                parts.append(text[starts[name]:position + 1] + "\n")
                break
        else:
            raise ShippedError(f"cell {name} is not closed")
    return "".join(parts) + "}\n"


def _waveform(library):
    groups = library.get_groups("normalized_driver_waveform")
    if not groups:
        raise ShippedError("no normalized_driver_waveform")
    group = groups[0]
    slews, shares = group.get_array("index_1")[0], group.get_array("index_2")[0]
    times = group.get_array("values")
    if times.shape != (len(slews), len(shares)):
        raise ShippedError("normalized_driver_waveform values do not match its indices")
    return DriverWaveform(_text(group["driver_waveform_name"]), tuple(slews), tuple(shares), tuple(map(tuple, times)))


def _header(library):
    missing = [key for key in ("delay_model", *UNITS, *THRESHOLDS, "slew_derate_from_library", "nom_voltage", "nom_temperature",
                               "nom_process", "default_operating_conditions", "capacitive_load_unit") if library[key] is None]
    if missing:
        raise ShippedError(f"the header lacks {', '.join(missing)}")
    conditions = {_text(group.args)[0]: group for group in library.get_groups("operating_conditions")}
    chosen = _text(library["default_operating_conditions"])
    if chosen not in conditions:
        raise ShippedError(f"no operating_conditions {chosen}")
    load_unit = _text(library["capacitive_load_unit"])
    defaults = {attribute.name: _text(attribute.value) for attribute in library.attributes
                if attribute.name.startswith("default_") and attribute.name not in ("default_wire_load", "default_wire_load_mode")}
    defaults["delay_model"] = _text(library["delay_model"])
    return Header(
        name=_text(library.args)[0],
        units={key: _text(library[key]) for key in UNITS},
        capacitive_load_unit=(float(load_unit[0]), str(load_unit[1])),
        thresholds={key: _number(library, key) for key in THRESHOLDS},
        slew_derate=_number(library, "slew_derate_from_library"),
        nominal={key: _number(library, f"nom_{key}") for key in ("process", "voltage", "temperature")},
        operating_conditions=chosen,
        conditions={key: _text(attribute.value) for attribute in conditions[chosen].attributes
                    for key in [attribute.name]},
        voltage_map=tuple((str(_text(attribute.value)[0]), float(_text(attribute.value)[1]))
                          for attribute in library.attributes if attribute.name == "voltage_map"),
        defaults=defaults,
        waveform=_waveform(library),
    )


def _timing(pin, group):
    found = {}
    for kind in TABLE_KINDS:
        tables = group.get_groups(kind)
        if tables:
            found[kind] = (tuple(tables[0].get_array("index_1")[0]), tuple(tables[0].get_array("index_2")[0]))
    if not found:
        raise ShippedError(f"a timing group of pin {pin} has no delay or transition table")
    slews, loads = next(iter(found.values()))
    return Timing(pin, _text(group["related_pin"]), _text(group["timing_sense"]), _text(group["timing_type"]) or "combinational",
                  slews, loads, tuple(found), found)


def _cell(group):
    name = _text(group.args)[0]
    pg_pins = tuple((_text(pg.args)[0], {attribute.name: _text(attribute.value) for attribute in pg.attributes})
                    for pg in group.get_groups("pg_pin"))
    pins, timings = {}, []
    for pin in group.get_groups("pin"):
        pin_name = _text(pin.args)[0]
        attributes = {attribute.name: _text(attribute.value) for attribute in pin.attributes}
        pins[pin_name] = Pin(pin_name, attributes.get("direction"), attributes.get("function"),
                             attributes.get("related_power_pin"), attributes.get("related_ground_pin"),
                             {key: attributes[key] for key in PIN_ATTRIBUTES if key in attributes})
        timings += [_timing(pin_name, timing) for timing in pin.get_groups("timing")]
    if not pins:
        raise ShippedError(f"cell {name} has no pin")
    return Cell(name, _text(group["cell_footprint"]), _text(group["driver_waveform_rise"]), _text(group["driver_waveform_fall"]),
                pg_pins, pins, tuple(timings))


def read(path, cells):
    """Header, pins, pg_pins, functions and timing groups with their index grids; no table value is kept."""
    path = Path(path)
    if not path.is_file():
        raise ShippedError(f"shipped Liberty {path} does not exist")
    text = path.read_text(errors="replace")
    if not re.match(r"\s*(/\*.*?\*/\s*)*library\s*\(", text, re.S):
        raise ShippedError(f"{path.name} does not start with a library group")
    try:
        library = parse_liberty(_blocks(text, cells))
    except ShippedError as error:
        raise ShippedError(f"{path.name}: {error}") from None
    except Exception as error:
        raise ShippedError(f"{path.name} cannot be parsed: {str(error).splitlines()[0][:200]}") from None
    try:
        header = _header(library)
        found = {name: _cell(group) for group in library.get_groups("cell") for name in [_text(group.args)[0]]}
    except ShippedError as error:
        raise ShippedError(f"{path.name}: {error}") from None
    return Shipped(path, header, {name: found[name] for name in cells})


def read_kit(cells, kit=None, corner=kits.SHIPPED_CORNER):
    kit = kit or kits.open_kit()
    return read(kit.shipped_liberty(corner), cells)


def ramp_times(header, slew):
    """The driver waveform's times for one slew, rebuilt from its definition: full swing in slew/0.6 at 20-80% thresholds."""
    lower = header.thresholds["slew_lower_threshold_pct_rise"] / 100
    upper = header.thresholds["slew_upper_threshold_pct_rise"] / 100
    full = slew * header.slew_derate / (upper - lower)
    return tuple(share * full for share in header.waveform.shares)


def waveform_matches(header, tolerance=1e-6):
    """Whether the shipped driver waveform is the linear ramp that the bench applies."""
    return all(np.allclose(ramp_times(header, slew), row, rtol=tolerance, atol=1e-9)
               for slew, row in zip(header.waveform.slews, header.waveform.times))
