"""Use profiles and NBTI drift"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import structure

ROOT = Path(__file__).resolve().parent.parent
PROFILES = ROOT / "profiles.toml"
WORKLOADS = ROOT / "workloads"
DEFAULT_WORKLOAD = "probabilistic"
# Long-term power law of the reaction-diffusion model
EXPONENT = 1 / 6
FRESH = "fresh"


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    name: str
    fraction: float  # largest ΔVth as a share of |Vth|, reached at P_stress = 1
    temperature: float
    voltage: float
    years: float


@dataclass(frozen=True)
class Settings:
    ceiling: float
    fit_seed: int
    fit_vectors: int
    heldout_seed: int
    heldout_vectors: int
    box_vectors: int
    profiles: dict  # name: Profile


def _read(path):
    path = Path(path)
    if not path.exists():
        raise ProfileError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path} cannot be read: {error}") from None


def _number(data, key, where, integer=False):
    value = data.get(key)
    kinds = (int,) if integer else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value):
        raise ProfileError(f"{where}: {key} must be a {'whole ' if integer else ''}number, not {value!r}")
    return value


def load_settings(path=PROFILES):
    data = _read(path)
    known = {"ceiling", "fit_seed", "fit_vectors", "heldout_seed", "heldout_vectors", "box_vectors", "profile"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise ProfileError(f"{path}: unknown keys {', '.join(unknown)}")
    ceiling = _number(data, "ceiling", path)
    if not 0 < ceiling < 1:
        raise ProfileError(f"{path}: ceiling {ceiling} is not a share between 0 and 1")
    counts = {key: _number(data, key, path, integer=True)
              for key in ("fit_seed", "fit_vectors", "heldout_seed", "heldout_vectors", "box_vectors")}
    if counts["fit_vectors"] < 2 or counts["heldout_vectors"] < 1 or counts["box_vectors"] < 0:
        raise ProfileError(f"{path}: too few vectors")
    profiles = {}
    entries = data.get("profile", {})
    if not isinstance(entries, dict):
        raise ProfileError(f"{path}: profile must be a table of profiles")
    for name, entry in entries.items():
        where = f"{path}: profile {name}"
        # A double underscore parts a corner's profile from its workload
        if name == FRESH or "__" in name or not name.replace("_", "").isalnum():
            raise ProfileError(f"{where}: not a usable corner name")
        if not isinstance(entry, dict) or set(entry) != {"fraction", "temperature", "voltage", "years"}:
            raise ProfileError(f"{where}: needs exactly fraction, temperature, voltage and years")
        fraction = _number(entry, "fraction", where)

        # Refuse a profile past the box, since every fit vector would have to be drawn again
        if not 0 < fraction <= ceiling:
            raise ProfileError(f"{where}: fraction {fraction} lies outside the fitting box (0 to the ceiling {ceiling})")
        profiles[name] = Profile(name, fraction, *(_number(entry, key, where) for key in ("temperature", "voltage", "years")))
    if not profiles:
        raise ProfileError(f"{path} names no profile")
    return Settings(ceiling, counts["fit_seed"], counts["fit_vectors"], counts["heldout_seed"], counts["heldout_vectors"],
                    counts["box_vectors"], profiles)


def load_workload(name, cells, folder=WORKLOADS):
    """{cell: {pin: SP}} for the given structure cells, refusing an unknown cell or pin and an SP outside 0 to 1."""
    path = Path(folder) / f"{name}.toml"
    data = _read(path)
    found = {}
    for cell_name, cell in cells.items():
        if cell_name not in data:
            raise ProfileError(f"{path} gives no SP for {cell_name}")
        if not isinstance(data[cell_name], dict):
            raise ProfileError(f"{path}: {cell_name} must be a table of pins")
        try:
            found[cell_name] = structure.check_probabilities(cell, data[cell_name])
        except ValueError as error:
            raise ProfileError(f"{path}: {error}") from None
    return found


def corner_name(profile, workload=DEFAULT_WORKLOAD):
    return profile if workload == DEFAULT_WORKLOAD else f"{profile}__{workload}"


def split_corner(corner, settings):
    """(profile, workload) of an aged corner's name."""
    profile, _, workload = corner.partition("__")
    if profile not in settings.profiles:
        raise ProfileError(f"{corner} is not an aged corner of profiles.toml ({', '.join(settings.profiles)})")
    return settings.profiles[profile], workload or DEFAULT_WORKLOAD


def drift(fraction, vth, stress):
    """ΔVth of a PMOS: the profile's share of |Vth| at full stress, scaled by P_stress to the power 1/6."""
    if not 0 <= stress <= 1:
        raise ProfileError(f"P_stress {stress} lies outside 0 to 1")
    return fraction * abs(vth) * stress ** EXPONENT


def shifts(cell, fraction, vth, stress):
    """{device: ΔVth in V} of one cell; vth maps a device name to its Vth, stress to its talk P_stress."""
    return {device.name: drift(fraction, vth[device.name], stress[device.name]) if device.type == structure.NBTI_TYPE else 0.0
            for device in cell.transistors}
