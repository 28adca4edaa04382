"""Liberty writer"""

import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import shipped as shipped_view

GENERATOR = "dodrift"
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
DECIMALS = 7
ROUNDING = 0.5 * 10 ** -DECIMALS  # the most that writing moves a value, in the library's units


def _number(value):
    return f"{value:.{DECIMALS}f}" if abs(value) >= 1e-5 or value == 0 else f"{value:.{DECIMALS}e}"


def _list(values):
    return ", ".join(_number(value) for value in values)


def _index(values):
    """Index values to the shipped file's ten decimals, so that a grid point in pF keeps every digit."""
    return ", ".join(f"{value:.10f}" for value in values)


def _quoted(value):
    return f'"{value}"'


def _attribute(key, value, indent):
    if isinstance(value, bool):
        value = "true" if value else "false"
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return f"{indent}{key} : {_number(float(value))};"
    return f"{indent}{key} : {_quoted(value)};"


def template_name(slews, loads):
    return f"del_{len(slews)}_{len(loads)}"


def _templates(sizes, indent):
    lines = []
    for rows, columns in sorted(sizes):
        lines += [f'{indent}lu_table_template ("del_{rows}_{columns}") {{',
                  f'{indent}    variable_1 : {TEMPLATE_VARIABLES[0]};',
                  f'{indent}    variable_2 : {TEMPLATE_VARIABLES[1]};',
                  f'{indent}    index_1("{", ".join(str(at + 1) for at in range(rows))}");',
                  f'{indent}    index_2("{", ".join(str(at + 1) for at in range(columns))}");',
                  f"{indent}}}"]
    return lines


def _waveform(header, indent):
    """The ramp driver waveform, rebuilt from its definition at the shipped slews."""
    waveform = header.waveform
    rows = [", ".join(f"{time:.10f}" for time in shipped_view.ramp_times(header, slew)) for slew in waveform.slews]
    lines = [f'{indent}lu_table_template ("driver_waveform_template") {{',
             f"{indent}    variable_1 : input_net_transition;", f"{indent}    variable_2 : normalized_voltage;",
             f'{indent}    index_1("{", ".join(str(at + 1) for at in range(len(waveform.slews)))}");',
             f'{indent}    index_2("{", ".join(str(at + 1) for at in range(len(waveform.shares)))}");', f"{indent}}}",
             f'{indent}normalized_driver_waveform ("driver_waveform_template") {{',
             f'{indent}    index_1("{", ".join(f"{slew:.10f}" for slew in waveform.slews)}");',
             f'{indent}    index_2("{", ".join(f"{share:.10f}" for share in waveform.shares)}");',
             f'{indent}    driver_waveform_name : "{waveform.name}";',
             f'{indent}    values("' + f'", \\\n{indent}        "'.join(rows) + '");', f"{indent}}}"]
    return lines


def header_lines(header, name, sizes, note):
    indent = "    "
    lines = [f"/* {note} */", f'library ("{name}") {{', f'{indent}technology ("cmos");',
             f'{indent}delay_model : "{header.defaults["delay_model"]}";']
    lines += [f'{indent}{key} : "{value}";' for key, value in header.units.items()]
    load, unit = header.capacitive_load_unit
    lines.append(f'{indent}capacitive_load_unit ({load:g}, "{unit}");')
    lines += [_attribute(key, value, indent) for key, value in header.defaults.items() if key != "delay_model"]
    lines.append(f'{indent}operating_conditions ("{header.operating_conditions}") {{')
    lines += [_attribute(key, value, indent * 2) for key, value in header.conditions.items() if key != "tree_type"]
    if "tree_type" in header.conditions:
        lines.append(f'{indent * 2}tree_type : "{header.conditions["tree_type"]}";')
    lines.append(f"{indent}}}")
    lines += [_attribute(f"nom_{key}", value, indent) for key, value in header.nominal.items()]
    lines += [_attribute(key, value, indent) for key, value in header.thresholds.items()]
    lines.append(_attribute("slew_derate_from_library", header.slew_derate, indent))
    lines += [f'{indent}voltage_map ("{supply}", {volts:.10f});' for supply, volts in header.voltage_map]
    lines += _templates(sizes, indent)
    lines += _waveform(header, indent)
    return lines


# LVF group of each NLDM table
SIGMA_KINDS = {"cell_rise": "ocv_sigma_cell_rise", "cell_fall": "ocv_sigma_cell_fall",
               "rise_transition": "ocv_sigma_rise_transition", "fall_transition": "ocv_sigma_fall_transition"}
SIGMA_TYPE = "early_and_late"


def _table(kind, table, indent, values=None, attributes=()):
    rows = [f'"{_list(row)}"' for row in (table.values if values is None else values)]
    return [f'{indent}{kind} ("{template_name(table.slews, table.loads)}") {{',
            *[f"{indent}    {line}" for line in attributes],
            f'{indent}    index_1("{_index(table.slews)}");', f'{indent}    index_2("{_index(table.loads)}");',
            f"{indent}    values(" + f", \\\n{indent}        ".join(rows) + ");", f"{indent}}}"]


def table_sizes(tables):
    return {(len(table.slews), len(table.loads)) for arc in tables.arcs if arc.converged for table in arc.tables.values()}


def cell_lines(cell, tables, area, max_transition):
    """One cell group; arcs whose grid did not converge are left out and must be listed by the caller."""
    indent = "    "
    lines = [f'{indent}cell ("{cell.name}") {{', _attribute("area", area, indent * 2)]
    if cell.footprint:
        lines.append(_attribute("cell_footprint", cell.footprint, indent * 2))
    for edge in ("rise", "fall"):
        waveform = getattr(cell, f"driver_waveform_{edge}")
        if waveform:
            lines.append(_attribute(f"driver_waveform_{edge}", waveform, indent * 2))
    for name, attributes in cell.pg_pins:
        lines.append(f'{indent * 2}pg_pin ("{name}") {{')
        lines += [_attribute(key, value, indent * 3) for key, value in attributes.items()]
        lines.append(f"{indent * 2}}}")
    for pin in cell.pins.values():
        lines.append(f'{indent * 2}pin ("{pin.name}") {{')
        lines.append(f"{indent * 3}direction : {pin.direction};")
        if pin.function:
            lines.append(_attribute("function", pin.function, indent * 3))
        if pin.direction == "input":
            rise, fall = tables.capacitance[pin.name]
            lines += [_attribute("capacitance", (rise + fall) / 2, indent * 3), _attribute("rise_capacitance", rise, indent * 3),
                      _attribute("fall_capacitance", fall, indent * 3)]
        for key in ("related_power_pin", "related_ground_pin"):
            if getattr(pin, key):
                lines.append(_attribute(key, getattr(pin, key), indent * 3))
        if "power_down_function" in pin.attributes:
            lines.append(_attribute("power_down_function", pin.attributes["power_down_function"], indent * 3))
        lines.append(_attribute("max_transition", max_transition, indent * 3))
        arcs = [arc for arc in tables.arcs if arc.pin == pin.name and arc.converged]
        if pin.direction == "output" and arcs:
            largest = max(table.loads[-1] for arc in arcs for table in arc.tables.values())
            lines.append(_attribute("max_capacitance", tables.max_capacitance.get(pin.name, largest), indent * 3))
        for arc in arcs:
            lines.append(f"{indent * 3}timing () {{")
            lines += [_attribute("related_pin", arc.related_pin, indent * 4), f"{indent * 4}timing_sense : {arc.timing_sense};",
                      f"{indent * 4}timing_type : {arc.timing_type};"]
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                lines += _table(kind, arc.tables[kind], indent * 4)
            for kind, sigma_kind in SIGMA_KINDS.items():
                if arc.tables[kind].sigma:
                    lines += _table(sigma_kind, arc.tables[kind], indent * 4, arc.tables[kind].sigma, [f'sigma_type : "{SIGMA_TYPE}";'])
            lines.append(f"{indent * 3}}}")
        lines.append(f"{indent * 2}}}")
    lines.append(f"{indent}}}")
    return lines


def library_name(corner, cell=None, library="sky130_fd_sc_hd", proof=False):
    """The merged library's name, or a per-cell one; OpenSTA warns when two libraries it reads share a name."""
    return f"{GENERATOR}_{cell or library}__{corner}" + (f"__{PROOF}" if proof else "")


# Where the libraries of a build lie
PROOF = "proof"


def library_path(build, corner, cell):
    """A cell's own library, written only where every arc of the cell passed."""
    return Path(build) / "lib" / corner / f"{cell}.lib"


def proof_library_path(build, corner, cell):
    """A cell's proof library, which holds every arc that passed and is read by the project's own proofs only."""
    return Path(build) / PROOF / corner / f"{cell}.lib"


def proven_library(build, corner, cell):
    """The library that a proof of written values reads: the cell's own where it is written, else its proof library."""
    path = library_path(build, corner, cell)
    return path if path.exists() else proof_library_path(build, corner, cell)


def written_whole(tables):
    """Whether a cell may be written to a user's library: a cell that lost any arc is left out whole, because OpenSTA drops
    every path through an input pin that has no arc and says nothing."""
    return bool(tables.arcs) and all(arc.converged for arc in tables.arcs)


def write_cell(path, header, cell, tables, area, corner, note, proof=False):
    max_transition = max(table.slews[-1] for arc in tables.arcs for table in arc.tables.values())
    lines = header_lines(header, library_name(corner, cell.name, proof=proof), table_sizes(tables), note)
    lines += cell_lines(cell, tables, area, max_transition) + ["}", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def merge(paths, target, corner, note):
    """One library from per-cell files: the first header, every template once, then each cell group."""
    headers, templates, cells = [], {}, []
    for path in paths:
        text = Path(path).read_text()
        start = text.find('    cell ("')
        if start < 0 or not text.rstrip().endswith("}"):
            raise ValueError(f"{path} holds no complete cell group")
        head, count = re.subn(r'^library \("[^"]*"\) \{$', f'library ("{library_name(corner)}") {{', text[:start], count=1, flags=re.M)
        if not count:
            raise ValueError(f"{path} has no library line")
        for found in re.finditer(r'^    lu_table_template \("(del_\d+_\d+)"\) \{.*?^    \}\n', head, re.M | re.S):
            templates.setdefault(found[1], found[0])
        headers.append(re.sub(r'^    lu_table_template \("del_\d+_\d+"\) \{.*?^    \}\n', "", head, flags=re.M | re.S))
        cells.append(text[start:text.rstrip().rfind("}")])
    if not headers:
        raise ValueError("no cell library to merge")
    if len(set(header.split("\n", 1)[1] for header in headers)) > 1:
        raise ValueError("the cell libraries disagree in their headers")
    body = headers[0].split("\n", 1)[1]
    lines = body.split("\n")
    at = next(index for index, line in enumerate(lines) if "normalized_driver_waveform" in line or 'driver_waveform_template' in line)
    merged = "\n".join(lines[:at]) + "\n" + "".join(templates[name] for name in sorted(templates)) + "\n".join(lines[at:])
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"/* {note} */\n" + merged + "".join(cells) + "}\n")
    return Path(target)


def cell_group(path, cell):
    """The group of one cell in a written library."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} has not been written")
    library = parse_liberty(path.read_text())
    groups = [group for group in library.get_groups("cell") if group.args[0].value == cell]
    if not groups:
        raise ValueError(f"{path} holds no cell {cell}")
    return groups[0]


def pin_capacitances(path, cell):
    """{input pin: (rise, fall)} in pF, as a written library states them."""
    found = {}
    for pin in cell_group(path, cell).get_groups("pin"):
        if str(pin["direction"]).strip('"') == "input":
            found[pin.args[0].value] = (float(pin["rise_capacitance"]), float(pin["fall_capacitance"]))
    return found


def timing_tables(path, cell, kinds=("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
    """{(related_pin, pin, timing_sense): {kind: (slews, loads, values)}} of one cell, read back from a written library."""
    found = {}
    for pin in cell_group(path, cell).get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (str(timing["related_pin"]).strip('"'), pin.args[0].value, str(timing["timing_sense"]).strip('"'))
            tables = {}
            for kind in kinds:
                group = timing.get_groups(kind)
                if group:
                    tables[kind] = (list(group[0].get_array("index_1")[0]), list(group[0].get_array("index_2")[0]),
                                    group[0].get_array("values").tolist())
            found[key] = tables
    return found
