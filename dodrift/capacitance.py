"""Input capacitance cross-check"""

import math
import re
import string

from . import bench

RESISTANCE = 20e3  # ohm between the step source and the pin
REFERENCE = 2e-15  # F on the matching RC branch
AGREEMENT = 0.05  # largest relative difference between the written figure and the resistor-charge figure


def deck_text(cell, netlist, models, conditions, inputs, outputs, pin, state, load):
    """The pin and a known capacitor, each charged from one ideal step through equal resistors, rising then falling."""
    ports = bench.ports_of(netlist, cell)
    vdd, middle = conditions.vdd, conditions.vdd / 2
    lines = [f"v_{bench.node(port)} {bench.node(port)} 0 {vdd if value == 'vdd' else 0:g}" for port, value in bench.SUPPLIES.items()]
    lines += [f"v_{bench.node(other)} {bench.node(other)} 0 {vdd if dict(state)[other] else 0:g}" for other in inputs if other != pin]
    lines += ["v_step step 0 pwl(0 0 1 0)", f"r_pin step {bench.node(pin)} {RESISTANCE:g}",
              f"r_match step matched {RESISTANCE:g}", f"c_match matched 0 {REFERENCE:g}",
              f"b_drop drop 0 v=v(step)-v({bench.node(pin)})"]
    lines += [f"c_{bench.node(output)} {bench.node(output)} 0 {load:.6g}p" for output in outputs]
    runs = []
    for at, (edge, low, high) in enumerate((("rise", 0, vdd), ("fall", vdd, 0)), 1):
        runs += [f"alter @v_step[pwl] = [ 0 {low:g} 50e-12 {low:g} 50.1e-12 {high:g} ]", "tran 0.1p 2n 0 1p",
                 f"meas tran p{at} trig v(step) val={middle:g} {edge}=1 targ v({bench.node(pin)}) val={middle:g} {edge}=1",
                 f"meas tran m{at} trig v(step) val={middle:g} {edge}=1 targ v(matched) val={middle:g} {edge}=1",
                 f"meas tran q{at} integ v(drop) from=0 to=1.99n",
                 f'echo "@match {at} $&q{at} $&p{at} $&m{at}"', "destroy all"]
    template = string.Template((bench.DECKS / "sample.sp").read_text())
    return template.substitute(title=f"{cell} {pin} capacitance by delay matching", models=models, netlist=netlist.strip(),
                               temp=f"{conditions.temperature:g}", options=bench.OPTIONS, supplies="\n".join(lines),
                               inputs="", loads="", instance=f"xdut {' '.join(bench.node(port) for port in ports)} {cell}",
                               runs="\n".join(runs))


def parse(text, vdd, deck="deck"):
    """((rise, fall) by the charge through the resistor, (rise, fall) by delay matching), in pF."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"@match ([12]) (\S+) (\S+) (\S+)\s*$", line)
        if match:
            try:
                found[int(match[1])] = tuple(float(word) for word in match.group(2, 3, 4))
            except ValueError:
                raise bench.BenchError(f"{deck}: a measure failed: {line.strip()[:120]}") from None
    if set(found) != {1, 2}:
        raise bench.BenchError(f"{deck}: expected a rising and a falling result, found {len(found)}")
    charged, matched = [], []
    for at, sign in ((1, 1), (2, -1)):
        integral, pin, reference = found[at]
        if not all(map(math.isfinite, found[at])) or pin <= 0 or reference <= 0 or sign * integral <= 0:
            raise bench.BenchError(f"{deck}: the {('rising', 'falling')[at - 1]} result is not physical: {found[at]}")
        # The pin's charge is the time integral of the resistor's drop over its resistance.
        charged.append(sign * integral / RESISTANCE / vdd * 1e12)
        matched.append(REFERENCE * pin / reference * 1e12)
    return tuple(charged), tuple(matched)


def compare(written, matched, agreement=AGREEMENT):
    """[(edge, written, matched, relative difference, within)] for the rise and fall figures, in pF."""
    if len(written) != 2 or len(matched) != 2:
        raise ValueError("give rise and fall capacitance for both figures")
    rows = []
    for edge, stated, found in zip(("rise", "fall"), written, matched):
        if not (stated > 0 and found > 0):
            raise ValueError(f"{edge} capacitance must be positive, found {stated} and {found}")
        difference = stated / found - 1
        rows.append((edge, stated, found, difference, abs(difference) <= agreement))
    return rows
