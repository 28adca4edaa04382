"""Shared test fixtures"""

from pathlib import Path

import pytest

from dodrift import kit, shipped

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = [f"sky130_fd_sc_hd__{name}" for name in ("nor3_1", "o211ai_2", "mux2i_1", "fa_1", "xor2_1", "inv_8", "nand2_1", "buf_1")]


@pytest.fixture(scope="session")
def pdk():
    return kit.open_kit()


@pytest.fixture(scope="session")
def view(pdk):
    return shipped.read_kit(CELLS, pdk)
