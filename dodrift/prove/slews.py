"""Written transitions within the slew range"""

from .. import grid, liberty


def pin_limits(path, cell):
    """{output pin: max_capacitance} of one cell of a written library."""
    found = {}
    for pin in liberty.cell_group(path, cell).get_groups("pin"):
        if str(pin["direction"]).strip('"') == "output":
            if pin["max_capacitance"] is None:
                raise ValueError(f"{path}: {cell} pin {pin.args[0].value} has no max_capacitance")
            found[pin.args[0].value] = float(pin["max_capacitance"])
    return found


def past_range(timings, limits, largest_slew):
    """[(related, pin, table, slew, load, ns)] of transitions past the largest slew index at loads up to max_capacitance.

    timings is liberty.timing_tables of one cell; each table is read at every written load up to the limit and at the
    limit itself.
    """
    found = []
    for (related, pin, _), tables in timings.items():
        if pin not in limits:
            raise ValueError(f"output {pin} has timing tables but no max_capacitance")
        for kind in ("rise_transition", "fall_transition"):
            if kind not in tables:
                raise ValueError(f"{related} to {pin} has no {kind}")
            slews, loads, values = tables[kind]
            for slew in slews:
                for load in [load for load in loads if load <= limits[pin]] + [limits[pin]]:
                    value = grid.bilinear(slews, loads, values, slew, load)
                    if value > largest_slew * (1 + 1e-9):
                        found.append((related, pin, kind, slew, load, value))
    return found
