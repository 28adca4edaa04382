"""Device threshold and mismatch"""

import json
import math
import os
import re
import statistics
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import bench, structure
from . import kit as kits

CRITERION_NA = 100.0  # drain current per square at the threshold
DRAIN_MV = 50.0
SAMPLES = 200  # instances in one Monte Carlo deck
DECKS = 10  # seeded decks per geometry, seeds SEED to SEED + DECKS - 1
SEED = 1
TEMPERATURE = 25.0
# Gate sweep, negated for a PMOS. Every threshold of the kit's devices lies well inside it (nfet_01v8 near 0.70 V with at
# most 57 mV of spread, pfet_01v8_hvt near 0.88 V with at most 20 mV), and a threshold outside fails its measure.
SWEEP_FROM_V = 0.2
SWEEP_TO_V = 1.4
STEP_MV = 1.0
AGREEMENT = 0.05  # largest relative difference between the Monte Carlo sigma and the formula's, scaled by the slope
DISTINCT = 0.95  # least share of distinct thresholds in one Monte Carlo deck
PREFIX = "sky130_fd_pr__"
SETTINGS = {"criterion_na": CRITERION_NA, "drain_mv": DRAIN_MV, "samples": SAMPLES, "decks": DECKS, "seed": SEED}
ROW = ("type", "model", "width", "length", "vth", "sigma", "formula", "slope")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True, order=True)
class Geometry:
    type: str
    model: str
    width: float  # um
    length: float  # um

    @property
    def label(self):
        return f"{self.model.removeprefix(PREFIX)} W{self.width:g} L{self.length:g}"

    @property
    def sign(self):
        return -1.0 if self.type == "pmos" else 1.0

    @property
    def criterion(self):
        """|I_D| in A that defines the threshold."""
        return CRITERION_NA * 1e-9 * self.width / self.length


def device_key(cell, transistor):
    if transistor.model not in kits.DEVICES:
        raise ValueError(f"{cell.name}: {transistor.name} uses {transistor.model}, which the model include leaves out")
    return Geometry(transistor.type, transistor.model, round(transistor.width, 6), round(transistor.length, 6))


def geometries(kit, cells):
    found = set()
    for name in cells:
        cell = structure.read_cell(kits.subcircuit(kit, name))
        found.update(device_key(cell, device) for device in cell.transistors)
    return sorted(found)


# Decks

def include_path(kit, build, runner, section):
    """The model include as a deck in the runner's folders names it."""
    path = kits.model_include(kit, Path(build) / "models", section)
    return os.path.relpath(path.resolve(), (runner.runs / "deck").resolve())


def _device(at, geometry, gate):
    return [f"vd{at} d{at} 0 {geometry.sign * DRAIN_MV / 1000:g}",
            f"x{at} d{at} {gate} 0 0 {geometry.model} w={geometry.width:g} l={geometry.length:g}"]


def _deck(title, include, lines, control, seed=None):
    head = [f"* dodrift {title}", f'.include "{include}"']
    if seed is not None:
        head.append(f".option seed={int(seed)}")
    return "\n".join(head + [f".temp {TEMPERATURE:g}"] + lines +
                     [".control", "set noaskquit"] + control + ["quit", ".endc", ".end"]) + "\n"


def sweep_deck(title, include, devices, seed=None):
    """Every device on its own drain source, the gates swept together, and one threshold measure each.

    Each device's delvto is printed too, so that a mismatch deck gives the draw behind every threshold.
    """
    lines = ["vg gn 0 0", "eg gp 0 gn 0 -1"]
    control = [f"dc vg {SWEEP_FROM_V:g} {SWEEP_TO_V:g} {STEP_MV / 1000:g}"]
    for at, geometry in enumerate(devices):
        gate = "gp" if geometry.type == "pmos" else "gn"
        lines += _device(at, geometry, gate)
        control += [f"let id{at} = abs(i(vd{at}))",
                    f"meas dc vt{at} find v({gate}) when id{at}={geometry.criterion:.9e}",
                    f'echo "@vth {at} $&vt{at}"']
        if seed is not None:
            control += [f"let dv{at} = @m.x{at}.m{geometry.model}[delvto]", f'echo "@delvto {at} $&dv{at}"']
    return _deck(title, include, lines, control, seed)


def current_deck(title, include, biases):
    """|I_D| of each (geometry, V_GS) by an operating point at the criterion's drain bias."""
    lines, control = [], ["op"]
    for at, (geometry, gate) in enumerate(biases):
        lines += [f"vg{at} g{at} 0 {gate:.9g}"] + _device(at, geometry, f"g{at}")
        control += [f"let id{at} = abs(i(vd{at}))", f'echo "@id {at} $&id{at}"']
    return _deck(title, include, lines, control)


def _deck_name(geometry):
    return f"mismatch-{geometry.model.removeprefix(PREFIX)}-w{geometry.width:g}-l{geometry.length:g}"


# Results

def read_values(text, tag, count, deck):
    """The values of devices 0 to count-1 from a deck's tagged lines, each given once."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("@"):
            continue
        match = re.fullmatch(rf"@{tag} (\d+) ?(\S*)\s*", line)
        if not match or int(match[1]) >= count:
            raise bench.BenchError(f"{deck}: garbled result line: {line.strip()[:160]}")
        at = int(match[1])
        if at in found:
            raise bench.BenchError(f"{deck}: device {at} reported twice")
        try:
            value = float(match[2])
        except ValueError:
            raise bench.BenchError(f"{deck}: a measure failed: {line.strip()[:160]}") from None
        if not math.isfinite(value):
            raise bench.BenchError(f"{deck}: garbled result line: {line.strip()[:160]}")
        found[at] = value
    missing = [at for at in range(count) if at not in found]
    if missing:
        raise bench.BenchError(f"{deck}: {len(missing)} of {count} devices gave no result, the first device {missing[0]}")
    return [found[at] for at in range(count)]


def _checked_signs(values, devices, deck):
    for value, geometry in zip(values, devices):
        if value * geometry.sign <= 0:
            raise bench.BenchError(f"{deck}: {geometry.label} has a threshold of {value:g} V, the wrong sign for a {geometry.type}")
    return values


def spread(values, deck):
    """Sample standard deviation of the values of one Monte Carlo, whose draws must differ per instance."""
    if len(values) < 2:
        raise bench.BenchError(f"{deck}: a spread needs two thresholds or more")

    # Refuse a deck whose draws are shared between instances. ngspice prints six
    # digits, so a few of 200 thresholds may still coincide by chance.
    distinct = len(set(values))
    if distinct < DISTINCT * len(values):
        raise bench.BenchError(f"{deck}: only {distinct} of {len(values)} values differ, so the mismatch draws are not per instance")
    return statistics.stdev(values)


# Measurements

def measure_thresholds(kit, build, devices, runner):
    """{Geometry: Vth in V} under tt, from one deck holding every geometry."""
    devices = sorted(set(devices))
    if not devices:
        raise ValueError("no devices to measure")
    text = sweep_deck("thresholds at the constant-current criterion", include_path(kit, build, runner, "tt"), devices)
    name = "thresholds"
    output = runner.run([(name, text)], label="thresholds")[name]
    deck = f"{name}-{runner.key(text)[:12]}"
    return dict(zip(devices, _checked_signs(read_values(output, "vth", len(devices), deck), devices, deck)))


def mismatch_draws(kit, build, devices, runner, samples=SAMPLES, seeds=(SEED,)):
    """{Geometry: ([Vth in V], [delvto in V])} of samples instances per seed under tt_mm, one deck per geometry and seed."""
    devices = sorted(set(devices))
    if not devices:
        raise ValueError("no devices to measure")
    if not seeds or any(isinstance(seed, bool) or not isinstance(seed, int) for seed in seeds):
        raise ValueError(f"a mismatch deck needs a whole-number seed, not {seeds!r}")

    # Run one seeded deck per geometry and seed
    include = include_path(kit, build, runner, "tt_mm")
    texts = {(geometry, seed): sweep_deck(f"{geometry.label} mismatch, {samples} draws", include, [geometry] * samples, seed)
             for geometry in devices for seed in seeds}
    names = {key: f"{_deck_name(key[0])}-seed{key[1]}" for key in texts}
    outputs = runner.run([(names[key], text) for key, text in texts.items()], label="mismatch")

    # Read every instance's threshold and draw
    found = {geometry: ([], []) for geometry in devices}
    for (geometry, seed), text in texts.items():
        deck = f"{names[geometry, seed]}-{runner.key(text)[:12]}"
        lines = outputs[names[geometry, seed]].split("\n")
        values = read_values("\n".join(line for line in lines if not line.startswith("@delvto")), "vth", samples, deck)
        draws = read_values("\n".join(line for line in lines if not line.startswith("@vth")), "delvto", samples, deck)
        found[geometry][0].extend(_checked_signs(values, [geometry] * samples, deck))
        found[geometry][1].extend(draws)
    return found


def mismatch_thresholds(kit, build, devices, runner, samples=SAMPLES, seed=SEED):
    """{Geometry: [Vth in V] of samples instances} under tt_mm, from the deck of one seed."""
    return {geometry: values for geometry, (values, _) in mismatch_draws(kit, build, devices, runner, samples, (seed,)).items()}


def slope(thresholds, draws, what):
    """dVth/d(delvto) by least squares over the instances, positive for either type."""
    if len(thresholds) != len(draws) or len(draws) < 3:
        raise bench.BenchError(f"{what}: {len(thresholds)} thresholds and {len(draws)} draws give no slope")
    mean = statistics.fmean(draws)
    spread_of_draws = sum((draw - mean) ** 2 for draw in draws)
    if spread_of_draws <= 0:
        raise bench.BenchError(f"{what}: every delvto draw is equal, so the mismatch is not drawn per instance")
    found = sum((draw - mean) * (value - statistics.fmean(thresholds)) for draw, value in zip(draws, thresholds)) / spread_of_draws
    if not found > 0:
        raise bench.BenchError(f"{what}: the threshold moves against delvto (slope {found:.4g})")
    return found


def measure_sigmas(kit, build, devices, runner, samples=SAMPLES, seed=SEED, decks=DECKS):
    """({Geometry: sigma of Vth in V}, {Geometry: dVth/d(delvto)}) over decks seeded decks of samples instances."""
    pooled = mismatch_draws(kit, build, devices, runner, samples, tuple(range(seed, seed + decks)))
    what = f"seeds {seed} to {seed + decks - 1}"
    return ({geometry: spread(values, f"{_deck_name(geometry)} {what}") for geometry, (values, _) in pooled.items()},
            {geometry: slope(values, draws, f"{_deck_name(geometry)} {what}") for geometry, (values, draws) in pooled.items()})


def drain_currents(kit, build, runner, biases):
    """[|I_D| in A] of each (geometry, V_GS) under tt."""
    biases = list(biases)
    if not biases:
        raise ValueError("no biases to simulate")
    title = "drain currents at given gate voltages"
    text = current_deck(title, include_path(kit, build, runner, "tt"), biases)
    name = "currents"
    output = runner.run([(name, text)], label="currents")[name]
    return read_values(output, "id", len(biases), f"{name}-{runner.key(text)[:12]}")


def threshold_voltages(kit, build, cells, runner):
    return measure_thresholds(kit, build, geometries(kit, cells), runner)


def mismatch_sigmas(kit, build, cells, runner):
    """(sigma, slope) per geometry of the cells."""
    return measure_sigmas(kit, build, geometries(kit, cells), runner)


# Kit formula

@lru_cache(maxsize=4)
def _mismatch_text(kit):
    return kits.model_text(kit, "tt_mm")


def _parameter(text, name):
    values = set(re.findall(rf"^(?:\.param\s+|\+\s*){re.escape(name)}\s*=\s*({NUMBER})\s*(?:;.*)?$", text, re.M))
    if len(values) != 1:
        raise kits.KitError(f"the tt_mm section gives {len(values)} values of {name}, not one")
    return float(values.pop())


def _expression(card, name, model):
    found = re.findall(rf"(?<![\w.]){name}\s*=\s*\{{([^{{}}]*)\}}", card)
    if len(found) != 1:
        raise kits.KitError(f"the card of {model} gives {len(found)} expressions for {name}, not one")
    return re.sub(r"\s+", "", found[0])


def _added(expression, term):
    """Whether term appears once in expression, outside any bracket and not scaled."""
    at = expression.find(term)
    if at < 0 or expression.find(term, at + 1) >= 0:
        return False
    before, after = expression[:at], expression[at + len(term):]
    return before.count("(") == before.count(")") and before[-1:] in ("", "+") and after[:1] in ("", "+", "-")


def mismatch_scaling(text, model):
    """The factor, in l and w, by which the card's delvto scales its Vth mismatch term."""
    card = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not card:
        raise kits.KitError(f"the tt_mm section has no subcircuit {model}")
    term = f"sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    delvto = _expression(card[0], "delvto", model)
    if _added(delvto, term):
        return "1"
    scaled = re.fullmatch(r"swx_vth\*([\d.lw()*/+-]+)", delvto)
    if scaled and _added(_expression(card[0], "swx_vth", model), term):
        return scaled[1]
    raise kits.KitError(f"the delvto of {model} holds its Vth mismatch term in a form the formula does not follow")


def formula_sigma(kit, geometry):
    text = _mismatch_text(kit)
    if _parameter(text, "MC_MM_SWITCH") != 1:
        raise kits.KitError("the tt_mm section does not switch mismatch on")

    # Follow delvto: sw_mm_vth0 * mismatch_factor / sqrt(l*w*mult) times the card's geometry factor, mult 1 as in the cells
    constant = _parameter(text, f"sw_mm_vth0_{geometry.model}")
    factor = _parameter(text, "mismatch_factor")

    # Evaluate the factor as Python, which is safe since mismatch_scaling passes only numbers, l, w and arithmetic
    scaling = eval(mismatch_scaling(text, geometry.model), {"__builtins__": {}}, {"l": geometry.length, "w": geometry.width})
    return constant * factor * scaling / math.sqrt(geometry.width * geometry.length)


def agrees(measured, formula, slope=1.0):
    """Whether the Monte Carlo sigma of Vth matches the formula's delvto sigma carried to Vth by the slope."""
    if not (measured > 0 and formula > 0 and slope > 0):
        raise ValueError(f"the sigmas and the slope must be positive, found {measured}, {formula} and {slope}")
    return abs(measured / (slope * formula) - 1) <= AGREEMENT


# Record

def save(path, vth, sigma, formula, slope):
    if not vth or not set(vth) == set(sigma) == set(formula) == set(slope):
        raise ValueError("threshold, sigma, formula and slope must cover the same devices")
    rows = [{"type": geometry.type, "model": geometry.model, "width": geometry.width, "length": geometry.length,
             "vth": vth[geometry], "sigma": sigma[geometry], "formula": formula[geometry], "slope": slope[geometry]}
            for geometry in sorted(vth)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_suffix(f".{os.getpid()}.tmp")
    staging.write_text(json.dumps(SETTINGS | {"devices": rows}, indent=1) + "\n")
    staging.replace(path)


def _real(row, key):
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} is {value!r}, not a number")
    return float(value)


def load(path):
    """(vth, sigma, formula, slope), each {Geometry: value}, from a record written by save."""
    try:
        record = json.loads(Path(path).read_text())

        # Check the settings
        written = {key: record[key] for key in SETTINGS}
        if written != SETTINGS:
            raise ValueError(f"written for {written}, not {SETTINGS}")
        if not isinstance(record["devices"], list) or not record["devices"]:
            raise ValueError("no devices")

        # Check every device
        vth, sigma, formula, slope = {}, {}, {}, {}
        for row in record["devices"]:
            if sorted(row) != sorted(ROW):
                raise ValueError(f"a device has the fields {sorted(row)}")
            if row["type"] not in ("nmos", "pmos") or row["model"] not in kits.DEVICES:
                raise ValueError(f"unknown device {row['type']} {row['model']}")
            geometry = Geometry(row["type"], row["model"], _real(row, "width"), _real(row, "length"))
            if geometry in vth:
                raise ValueError(f"{geometry.label} is given twice")
            if min(geometry.width, geometry.length, _real(row, "sigma"), _real(row, "formula"), _real(row, "slope")) <= 0:
                raise ValueError(f"{geometry.label} has a size, sigma or slope of zero or less")
            if _real(row, "vth") * geometry.sign <= 0:
                raise ValueError(f"{geometry.label} has a threshold of the wrong sign")
            vth[geometry], sigma[geometry], formula[geometry], slope[geometry] = (
                _real(row, key) for key in ("vth", "sigma", "formula", "slope"))
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError) as error:
        raise ValueError(f"{path} is not a device record: {error}") from None
    return vth, sigma, formula, slope
