"""Process kit access"""

import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
SHIPPED_CORNER = "tt_025C_1v80"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
# Every cell of this release; device figures cover all of them
CELLS = tuple(f"{LIBRARY}__{name}" for name in ("nor3_1", "o211ai_2", "mux2i_1", "fa_1", "xor2_1", "inv_8", "nand2_1", "buf_1"))


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    library: str

    @property
    def cell_spice(self):
        return self.root / "libs.ref" / self.library / "spice" / f"{self.library}.spice"

    @property
    def lef(self):
        return self.root / "libs.ref" / self.library / "lef" / f"{self.library}.lef"

    @property
    def combined(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def shipped_liberty(self, corner=SHIPPED_CORNER):
        return self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{corner}.lib"


def open_kit(name=KIT, library=LIBRARY):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds the process kits")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not under $PDK_ROOT")
    kit = Kit(name, root, library)
    for path in (kit.cell_spice, kit.lef, kit.combined):
        if not path.is_file():
            raise KitError(f"kit {name} has no {path.relative_to(root)}")
    return kit


def subcircuit(kit, cell):
    """The cell's .subckt block as the kit ships it."""
    text = kit.cell_spice.read_text()
    found = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"{kit.library} has no subcircuit {cell}")
    return found[0] + "\n"


def cell_area(kit, cell):
    text = kit.lef.read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
    if not size:
        raise KitError(f"the LEF of {kit.library} gives no SIZE for {cell}")
    return float(size[1]) * float(size[2])


def _section(path, name):
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise KitError(f"{path.name} has no section {name}")
    return found[1]


def _device_blocks(path, devices):
    kept, keeping = [], False
    for line in path.read_text().split("\n"):
        opened = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opened:
            keeping = opened[1] in devices
        if keeping:
            kept.append(line)
        if re.match(r"\.ends\b", line, re.I):
            keeping = False
    missing = [device for device in devices if not any(re.match(rf"\.subckt\s+{device}\s", line) for line in kept)]
    if missing:
        raise KitError(f"{path.name} has no subcircuit {', '.join(missing)}")
    return kept


def _inlined(path, devices, seen):
    """The file's cards with every .include written out, its FET models cut down to the cells' devices."""
    if path.name == "models_fet.spice":
        return _device_blocks(path, devices)
    if path in seen:
        raise KitError(f"{path} includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        if re.match(r"\.include\s", line, re.I):
            target = (path.parent / line.split(None, 1)[1].strip().strip("\"'")).resolve()
            lines += _inlined(target, devices, seen | {path})
        else:
            lines.append(line)
    return lines


def model_text(kit, section="tt", devices=DEVICES):
    """The kit's model section, with every file written out and only the given FET subcircuits."""
    lines = []
    for line in _section(kit.combined, section).split("\n"):
        if re.match(r"\.include\s", line, re.I):
            target = (kit.combined.parent / line.split(None, 1)[1].strip().strip("\"'")).resolve()
            lines += _inlined(target, devices, frozenset())
        elif re.match(r"\.lib\s", line, re.I):
            raise KitError(f"section {section} calls another section, which is not followed here: {line}")
        elif line.startswith("."):
            lines.append(line)
    return "\n".join(line for line in lines if line.strip() and not line.startswith("*")) + "\n"


def model_include(kit, folder, section="tt", devices=DEVICES):
    """Write the model include into folder, named by the hash of its text."""
    text = model_text(kit, section, devices)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    path = Path(folder) / f"{section}-{digest}.spice"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        staging = path.with_suffix(f".{os.getpid()}.tmp")
        staging.write_text(text)
        staging.replace(path)
    return path
