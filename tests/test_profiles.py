"""Profile, workload and drift tests"""

import pytest

from dodrift import kit, profiles, structure

from .conftest import CASES, ROOT

PROFILES = CASES / "profiles"
WORKLOADS = CASES / "workloads"
NOR3 = "sky130_fd_sc_hd__nor3_1"
FULL_DRIFT = 0.08 * 0.897


@pytest.fixture(scope="module")
def nor3(pdk):
    return structure.read_cell(kit.subcircuit(pdk, NOR3))


@pytest.fixture(scope="module")
def settings():
    return profiles.load_settings(ROOT / "profiles.toml")


# Settings

def test_shipped_profiles(settings):
    print("reading profiles.toml")
    assert settings.ceiling == 0.20
    assert list(settings.profiles) == ["five_year_industrial", "ten_year_harsh"]
    assert settings.profiles["five_year_industrial"].fraction == 0.08
    assert settings.profiles["ten_year_harsh"].fraction == 0.17
    assert all(profile.fraction <= settings.ceiling for profile in settings.profiles.values())


def test_limits_met_exactly_are_accepted():
    print("reading a profile at the ceiling with the fewest vectors")
    settings = profiles.load_settings(PROFILES / "at_limits.toml")
    assert settings.ceiling == 0.20
    assert settings.profiles["edge_of_box"].fraction == 0.20
    assert (settings.fit_vectors, settings.heldout_vectors) == (2, 1)


@pytest.mark.parametrize("name, message", [
    ("past_ceiling.toml", "0.2001 lies outside the fitting box"),
    ("zero_fraction.toml", "fraction 0 lies outside"),
    ("ceiling_one.toml", "ceiling 1.0"),
    ("one_fit_vector.toml", "too few vectors"),
    ("no_heldout_vector.toml", "too few vectors"),
    ("negative_box_vectors.toml", "too few vectors"),
    ("fresh_name.toml", "not a usable corner name"),
    ("missing_years.toml", "exactly fraction, temperature, voltage and years"),
    ("missing_ceiling.toml", "ceiling must be a number"),
    ("text_fraction.toml", "fraction must be a number"),
    ("unknown_key.toml", "unknown keys fit_sed"),
    ("no_profile.toml", "names no profile"),
    ("garbled.toml", "cannot be read"),
    ("absent.toml", "missing"),
])
def test_bad_settings_raise(name, message):
    print(f"reading {name}")
    with pytest.raises(profiles.ProfileError, match=message):
        profiles.load_settings(PROFILES / name)


def test_profile_not_a_table_raises():
    print("reading a profile given as a bare fraction")
    with pytest.raises(profiles.ProfileError):
        profiles.load_settings(PROFILES / "profile_not_table.toml")


def test_profile_name_that_splits_as_a_corner_raises():
    print("reading a profile named five__year, which would part as profile five and workload year")
    with pytest.raises(profiles.ProfileError, match="not a usable corner name"):
        profiles.load_settings(PROFILES / "double_underscore.toml")


def test_every_accepted_profile_names_its_own_corner():
    print("splitting the corner of every profile of profiles.toml")
    settings = profiles.load_settings()
    for name, profile in settings.profiles.items():
        assert profiles.split_corner(profiles.corner_name(name), settings) == (profile, profiles.DEFAULT_WORKLOAD)


# Workloads

def test_probabilistic_workload(nor3):
    print("reading the probabilistic workload for nor3_1")
    found = profiles.load_workload("probabilistic", {NOR3: nor3})
    assert found == {NOR3: {"A": 0.5, "B": 0.5, "C": 0.5}}


def test_sp_limits_accepted(nor3):
    print("reading SP 0 and 1")
    found = profiles.load_workload("sp_limits", {NOR3: nor3}, folder=WORKLOADS)[NOR3]
    assert found == {"A": 0.0, "B": 1.0, "C": 1.0}
    assert all(type(value) is float for value in found.values())


@pytest.mark.parametrize("name, message", [
    ("unknown_pin", r"\bD is not an input pin"),
    ("sp_above_one", r"pin B is 1.01, outside 0 to 1"),
    ("sp_below_zero", r"pin A is -0.01, outside 0 to 1"),
    ("text_sp", r"pin B is 'half', not a number"),
    ("missing_pin", r"no SP given for input pin C"),
    ("no_nor3_1", rf"no SP for {NOR3}"),
    ("garbled", "cannot be read"),
    ("absent", "missing"),
])
def test_bad_workload_raises(nor3, name, message):
    print(f"reading workload {name}")
    with pytest.raises(profiles.ProfileError, match=message):
        profiles.load_workload(name, {NOR3: nor3}, folder=WORKLOADS)


def test_cell_entry_not_a_table_raises(nor3):
    print("reading a workload with one SP for the whole cell")
    with pytest.raises(profiles.ProfileError):
        profiles.load_workload("cell_not_table", {NOR3: nor3}, folder=WORKLOADS)


# Drift

@pytest.mark.parametrize("stress, expected", [
    (1.0, 0.07176),
    (0.5, 0.07176 * 0.5 ** (1 / 6)),
    (0.0, 0.0),
])
def test_drift_hand_values(stress, expected):
    print(f"drift at P_stress {stress}")
    assert profiles.drift(0.08, -0.897, stress) == pytest.approx(expected, abs=1e-12)
    assert profiles.drift(0.08, 0.897, stress) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("stress", [1.0001, -0.0001, float("nan")])
def test_drift_outside_range_raises(stress):
    print(f"drift at P_stress {stress}")
    with pytest.raises(profiles.ProfileError, match="outside 0 to 1"):
        profiles.drift(0.08, -0.897, stress)


VTH = {"X0": 0.55, "X1": 0.55, "X3": 0.55, "X2": -0.897, "X4": -0.897, "X5": -0.897}


@pytest.mark.parametrize("first, second", [("X2", "X4"), ("X4", "X2")])
def test_shifts_follow_the_stress(nor3, first, second):
    print(f"nor3_1 shifts with {first} at full stress and {second} at a quarter")

    # Stress the NMOS too, which must still not move
    stress = {"X0": 0.7, "X1": 0.3, "X3": 1.0, "X5": 0.5, first: 1.0, second: 0.25}
    shifts = profiles.shifts(nor3, 0.08, VTH, stress)
    assert set(shifts) == set(VTH)
    for device in nor3.transistors:
        if device.type == "nmos":
            assert shifts[device.name] == 0.0, device.name
    assert shifts[first] == pytest.approx(FULL_DRIFT, abs=1e-12)
    assert shifts[second] == pytest.approx(FULL_DRIFT * 0.25 ** (1 / 6), abs=1e-12)
    assert shifts["X5"] == pytest.approx(FULL_DRIFT * 0.5 ** (1 / 6), abs=1e-12)

    # Swap the two stresses
    swapped = profiles.shifts(nor3, 0.08, VTH, {**stress, first: 0.25, second: 1.0})
    assert swapped[first] == pytest.approx(shifts[second], abs=1e-15)
    assert swapped[second] == pytest.approx(shifts[first], abs=1e-15)
    assert swapped["X5"] == shifts["X5"]


def test_shifts_refuse_stress_past_one(nor3):
    print("nor3_1 shifts with one PMOS just past full stress")
    stress = {"X0": 0.0, "X1": 0.0, "X3": 0.0, "X2": 1.0, "X4": 1.0001, "X5": 0.5}
    with pytest.raises(profiles.ProfileError, match="1.0001"):
        profiles.shifts(nor3, 0.08, VTH, stress)


# Corner names

def test_default_workload_corner(settings):
    print("splitting five_year_industrial")
    assert profiles.corner_name("five_year_industrial") == "five_year_industrial"
    assert profiles.split_corner("five_year_industrial", settings) == (settings.profiles["five_year_industrial"], "probabilistic")


def test_other_workload_corner(settings):
    print("splitting ten_year_harsh__other")
    assert profiles.corner_name("ten_year_harsh", "other") == "ten_year_harsh__other"
    assert profiles.split_corner("ten_year_harsh__other", settings) == (settings.profiles["ten_year_harsh"], "other")
    assert profiles.split_corner("five_year_industrial__other", settings)[1] == "other"


@pytest.mark.parametrize("corner", ["twenty_year_orbit", "twenty_year_orbit__probabilistic", "fresh", "five_year"])
def test_unknown_profile_corner_raises(settings, corner):
    print(f"splitting {corner}")
    with pytest.raises(profiles.ProfileError, match="not an aged corner"):
        profiles.split_corner(corner, settings)
