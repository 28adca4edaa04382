"""Device threshold and mismatch tests"""

import json

import pytest

from dodrift import bench, devices, kit, structure

from .conftest import CASES, CELLS

NOR3 = "sky130_fd_sc_hd__nor3_1"
NMOS = devices.Geometry("nmos", "sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PMOS = devices.Geometry("pmos", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
CURRENT_TOLERANCE = 0.02  # relative miss of the criterion current allowed at the found threshold
RESULTS = "@vth 0 0.693756\n@vth 1 -0.897044\n@vth 2 0.701212\n"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


@pytest.fixture(scope="module")
def runner(build):
    return bench.Runner(build, jobs=2, progress=False)


def test_geometries_of_the_cells(pdk):
    print("collecting the device geometries of the eight cells")
    found = devices.geometries(pdk, CELLS)
    assert [geometry.label for geometry in found] == [
        "nfet_01v8 W0.42 L0.15", "nfet_01v8 W0.52 L0.15", "nfet_01v8 W0.65 L0.15",
        "pfet_01v8_hvt W0.42 L0.15", "pfet_01v8_hvt W0.79 L0.15", "pfet_01v8_hvt W1 L0.15"]
    assert devices.geometries(pdk, [NOR3]) == [NMOS, PMOS]


def test_device_outside_the_include_fails(pdk):
    print("keying a transistor whose model the include leaves out")
    cell = structure.read_cell(kit.subcircuit(pdk, NOR3))
    device = cell.transistors[0]
    outside = structure.Transistor(device.name, "nmos", device.drain, device.gate, device.source, device.bulk,
                                   "sky130_fd_pr__nfet_01v8_lvt", device.width, device.length)
    assert devices.device_key(cell, device) in (NMOS, PMOS)
    with pytest.raises(ValueError, match="nfet_01v8_lvt"):
        devices.device_key(cell, outside)


def test_threshold_gives_the_criterion_current(pdk, build, runner):
    print("sweeping the nor3_1 devices to the constant-current threshold")
    vth = devices.threshold_voltages(pdk, build, [NOR3], runner)
    assert set(vth) == {NMOS, PMOS}
    assert vth[NMOS] == pytest.approx(0.69, abs=0.02)
    assert vth[PMOS] == pytest.approx(-0.89, abs=0.02)

    # Check by operating points at the threshold, its negation and its half
    biases = [(geometry, gate) for geometry in (PMOS, NMOS) for gate in (vth[geometry], -vth[geometry], vth[geometry] / 2)]
    print("checking the drain current at each threshold by operating points")
    currents = devices.drain_currents(pdk, build, runner, biases)
    for (geometry, gate), current in zip(biases, currents):
        ratio = current / geometry.criterion
        print(f"  {geometry.label} at {gate:+.4f} V: {current * 1e9:.2f} nA, {ratio:.4e} of the criterion")
        if gate == vth[geometry]:
            assert ratio == pytest.approx(1, abs=CURRENT_TOLERANCE)
        else:
            assert ratio < 0.1


@pytest.mark.parametrize("start, end", [(0.8, 1.4), (0.2, 0.6)])
def test_threshold_outside_the_sweep_fails(pdk, tmp_path, monkeypatch, start, end):
    print(f"sweeping the nor3_1 devices from {start} to {end} V, which misses the NMOS threshold near 0.69 V")
    monkeypatch.setattr(devices, "SWEEP_FROM_V", start)
    monkeypatch.setattr(devices, "SWEEP_TO_V", end)
    with pytest.raises(bench.BenchError):
        devices.threshold_voltages(pdk, tmp_path, [NOR3], bench.Runner(tmp_path, jobs=1, progress=False))


def test_mismatch_sigma_agrees_with_formula(pdk, build, runner):
    print(f"running {devices.DECKS} decks of {devices.SAMPLES} mismatch draws of the 1 um PMOS and the 0.65 um NMOS")
    sigmas, slopes = devices.measure_sigmas(pdk, build, [PMOS, NMOS], runner)
    for geometry, sigma in sigmas.items():
        formula = devices.formula_sigma(pdk, geometry)
        print(f"  {geometry.label}: Monte Carlo {sigma * 1e3:.2f} mV, formula {formula * 1e3:.2f} mV, slope {slopes[geometry]:.4f}")
        assert devices.agrees(sigma, formula, slopes[geometry])
        assert not devices.agrees(2 * sigma, formula, slopes[geometry])
        assert not devices.agrees(sigma / 2, formula, slopes[geometry])


def _shifted_threshold(pdk, build, runner, geometry, shift):
    """Vth under tt with the device's delvto moved by shift, from a sweep deck of its own."""
    include = devices.include_path(pdk, build, runner, "tt")
    text = devices.sweep_deck(f"threshold with delvto moved by {shift:g} V", include, [geometry])
    moved = [f"let dv0 = @m.x0.m{geometry.model}[delvto] + {shift:.6f}", f"alter @m.x0.m{geometry.model}[delvto] = dv0"]
    text = text.replace("set noaskquit\n", "set noaskquit\n" + "\n".join(moved) + "\n")
    name = f"slope-{geometry.type}-{shift:g}"
    return devices.read_values(runner.run([(name, text)])[name], "vth", 1, name)[0]


def test_slope_against_a_second_simulation(pdk, build, runner):
    print("comparing dVth/d(delvto) of the Monte Carlo with a threshold sweep at delvto moved by 10 mV either way")
    _, slopes = devices.measure_sigmas(pdk, build, [PMOS, NMOS], runner)
    for geometry in (PMOS, NMOS):
        low, high = (_shifted_threshold(pdk, build, runner, geometry, shift) for shift in (-0.01, 0.01))
        found = (high - low) / 0.02
        print(f"  {geometry.label}: Monte Carlo slope {slopes[geometry]:.4f}, second simulation {found:.4f}")
        assert slopes[geometry] == pytest.approx(found, rel=0.02)


@pytest.mark.parametrize("draws, message", [([0.01, 0.01, 0.01], "every delvto draw is equal"), ([0.01, 0.02], "no slope"),
                                            ([0.03, 0.02, 0.01], "against delvto")])
def test_slope_of_garbled_draws_fails(draws, message):
    print(f"taking a slope from the draws {draws}")
    with pytest.raises(bench.BenchError, match=message):
        devices.slope([0.70, 0.71, 0.72][:len(draws)], draws, "case")


def test_formula_follows_the_card(pdk):
    print("evaluating the kit's mismatch formula")
    expected = {PMOS: 14.2e-3, devices.Geometry("pmos", PMOS.model, 0.42, 0.15): 21.9e-3,
                NMOS: 32.2e-3, devices.Geometry("nmos", NMOS.model, 0.42, 0.15): 55.4e-3}
    for geometry, sigma in expected.items():
        assert devices.formula_sigma(pdk, geometry) == pytest.approx(sigma, rel=0.01)


@pytest.mark.parametrize("old, new", [
    ("/sqrt(l*w*mult)}", "/sqrt(l*w*mult)*2}"),
    ("+sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt*", "*sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt*"),
    ("AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "AGAUSS(0,1.0,1)/sqrt(l*w)}"),
])
def test_card_in_another_form_fails(pdk, old, new):
    print(f"reading a pfet_01v8_hvt card with {new}")
    text = kit.model_text(pdk, "tt_mm")
    card = text.index(".subckt  sky130_fd_pr__pfet_01v8_hvt ")
    changed = text[:card] + text[card:].replace(old, new, 1)
    assert changed != text
    with pytest.raises(kit.KitError, match="pfet_01v8_hvt"):
        devices.mismatch_scaling(changed, PMOS.model)


def test_formula_of_a_device_outside_the_include_fails(pdk):
    print("asking the formula for a device the include leaves out")
    with pytest.raises(kit.KitError, match="nfet_01v8_lvt"):
        devices.formula_sigma(pdk, devices.Geometry("nmos", "sky130_fd_pr__nfet_01v8_lvt", 0.65, 0.15))


def test_seed_sets_the_draws(pdk, tmp_path):
    print("drawing 20 mismatch samples twice with one seed and once with another")
    first = devices.mismatch_thresholds(pdk, tmp_path / "first", [PMOS], bench.Runner(tmp_path / "first", jobs=2, progress=False), 20)
    again = devices.mismatch_thresholds(pdk, tmp_path / "again", [PMOS], bench.Runner(tmp_path / "again", jobs=2, progress=False), 20)
    other = devices.mismatch_thresholds(pdk, tmp_path / "first", [PMOS], bench.Runner(tmp_path / "first", jobs=2, progress=False),
                                        20, devices.SEED + 1)
    assert first[PMOS] == again[PMOS]
    assert first[PMOS] != other[PMOS]
    assert len(set(first[PMOS])) == 20
    assert f".option seed={devices.SEED}\n" in devices.sweep_deck("seeded", "models.spice", [PMOS], devices.SEED)


@pytest.mark.parametrize("ratio, fine", [
    (1 + devices.AGREEMENT - 0.001, True), (1 + devices.AGREEMENT + 0.001, False),
    (1 - devices.AGREEMENT + 0.001, True), (1 - devices.AGREEMENT - 0.001, False),
    (2.0, False), (0.5, False),
])
def test_agreement_just_past_the_bound(ratio, fine):
    print(f"comparing a sigma {ratio:.3f} times the formula")
    assert devices.agrees(0.0142 * ratio, 0.0142) == fine


def test_sigma_of_nothing_fails():
    with pytest.raises(ValueError, match="positive"):
        devices.agrees(0.0, 0.0142)
    with pytest.raises(ValueError, match="positive"):
        devices.agrees(0.0142, 0.0142, 0.0)


@pytest.mark.parametrize("ratio, fine", [(1 + devices.AGREEMENT - 0.001, True), (1 + devices.AGREEMENT + 0.001, False)])
def test_agreement_carries_the_slope(ratio, fine):
    print(f"comparing a sigma {ratio:.3f} times the formula's carried by a slope of 0.9")
    assert devices.agrees(0.9 * 0.0142 * ratio, 0.0142, 0.9) == fine
    assert not devices.agrees(0.0142 * ratio, 0.0142, 0.9)


@pytest.mark.parametrize("shared, fine", [(10, True), (11, False), (199, False)])
def test_shared_draws_just_past_the_limit(shared, fine):
    print(f"spreading 200 thresholds of which {shared + 1} are equal")
    values = [0.69 + 0.001 * at for at in range(200)]
    values[1:shared + 1] = [values[0]] * shared
    if fine:
        assert devices.spread(values, "case") > 0
    else:
        with pytest.raises(bench.BenchError, match="not per instance"):
            devices.spread(values, "case")


def test_results_are_read_in_device_order():
    print("reading three tagged thresholds")
    assert devices.read_values(RESULTS, "vth", 3, "case") == [0.693756, -0.897044, 0.701212]


@pytest.mark.parametrize("old, new, message", [
    ("@vth 2 0.701212\n", "", "1 of 3 devices gave no result, the first device 2"),
    ("@vth 1 -0.897044", "@vth 1 ", "a measure failed"),
    ("@vth 1 -0.897044", "@vth 1 $&vt1", "a measure failed"),
    ("@vth 1 -0.897044", "@vth 1 -0.897044 -0.9", "garbled"),
    ("@vth 1 -0.897044", "@vth 1 nan", "garbled"),
    ("@vth 1 -0.897044", "@vth 3 -0.897044", "garbled"),
    ("@vth 1 -0.897044", "@id 1 -0.897044", "garbled"),
    ("@vth 1 -0.897044", "@vth 0 -0.897044", "reported twice"),
    (RESULTS, "", "3 of 3 devices gave no result"),
])
def test_missing_or_garbled_results_fail(old, new, message):
    print(f"reading thresholds with {new!r} in place of {old.strip()!r}")
    with pytest.raises(bench.BenchError, match=message):
        devices.read_values(RESULTS.replace(old, new), "vth", 3, "case")


def _record():
    vth = {NMOS: 0.6938, PMOS: -0.897}
    return vth, {NMOS: 0.0347, PMOS: 0.0135}, {NMOS: 0.0322, PMOS: 0.0142}, {NMOS: 1.011, PMOS: 0.913}


def test_record_round_trip(tmp_path):
    print("saving and loading a device record")
    path = tmp_path / "devices" / "devices.json"
    devices.save(path, *_record())
    assert devices.load(path) == _record()


def _edited(tmp_path, change):
    path = tmp_path / "devices.json"
    devices.save(path, *_record())
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda record: record["devices"][0].pop("sigma"), "fields"),
    (lambda record: record["devices"][0].update(sigma="wide"), "not a number"),
    (lambda record: record["devices"][1].update(vth=0.897), "wrong sign"),
    (lambda record: record["devices"][0].update(formula=0), "zero or less"),
    (lambda record: record["devices"][1].update(slope=-0.913), "zero or less"),
    (lambda record: record["devices"][1].pop("slope"), "fields"),
    (lambda record: record.update(decks=devices.DECKS + 1), "written for"),
    (lambda record: record["devices"].append(dict(record["devices"][0])), "twice"),
    (lambda record: record.update(devices=[]), "no devices"),
    (lambda record: record.update(seed=devices.SEED + 1), "written for"),
    (lambda record: record.pop("samples"), "samples"),
])
def test_garbled_record_fails(tmp_path, change, message):
    print(f"loading a device record edited to fail with {message!r}")
    with pytest.raises(ValueError, match=message):
        devices.load(_edited(tmp_path, change))


def test_truncated_or_missing_record_fails(tmp_path):
    print("loading a truncated and a missing device record")
    with pytest.raises(ValueError, match="not a device record"):
        devices.load(CASES / "devices" / "truncated.json")
    with pytest.raises(FileNotFoundError):
        devices.load(tmp_path / "absent.json")


def test_record_of_uneven_results_is_refused(tmp_path):
    vth, sigma, formula, slope = _record()
    del sigma[PMOS]
    with pytest.raises(ValueError, match="same devices"):
        devices.save(tmp_path / "devices.json", vth, sigma, formula, slope)


def test_mismatch_deck_without_a_seed_is_refused(pdk, tmp_path):
    print("asking for mismatch draws without a seed")
    with pytest.raises(ValueError, match="seed"):
        devices.mismatch_thresholds(pdk, tmp_path, [PMOS], bench.Runner(tmp_path, jobs=1, progress=False), 20, None)
