import importlib.util
from pathlib import Path

import pytest

from goarom import tech
from goarom.cells import bitcell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def typer():
    spec = importlib.util.spec_from_file_location("rom_bittile", ROOT / "cells" / "rom_bittile.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_tile_schematic_is_current():
    generated = typer().netlist(ROOT / "cells" / "rom_bittile.bits")
    assert (ROOT / "cells" / "rom_bittile.spice").read_text() == generated


def test_tile_schematic_follows_the_bits():
    lines = typer().netlist(CASES / "bits_2x2.bits").splitlines()
    assert lines[1] == ".subckt rom_bittile BL0 BL1 WL0 WL1 VSS"
    assert lines[2:6] == ["Xr0c0 BL0 WL0 VSS rom_bit1", "Xr0c1 BL1 WL0 VSS rom_bit0",
                          "Xr1c0 BL0 WL1 VSS rom_bit0", "Xr1c1 BL1 WL1 VSS rom_bit0"]


def test_tile_contents_are_mixed():
    bits = bitcell.read_bits(ROOT / "cells" / "rom_bittile.bits")
    assert len(bits) >= 4 and len(bits[0]) >= 4
    assert {bit for row in bits for bit in row} == {0, 1}


@pytest.mark.parametrize("case, message", [
    ("bits_bad_header.bits", ":1: the header"),
    ("bits_short_row.bits", ":3: a row must hold 2"),
    ("bits_bad_char.bits", ":2: a row must hold 2"),
    ("bits_missing_row.bits", "1 rows of bits where the header gives 2"),
])
def test_garbled_contents_fail(case, message):
    with pytest.raises(tech.TechError, match=message):
        bitcell.read_bits(CASES / case)
    with pytest.raises(SystemExit):
        typer().netlist(CASES / case)


def test_missing_contents_fail():
    with pytest.raises(FileNotFoundError):
        bitcell.read_bits(CASES / "no_such.bits")


def test_odd_row_count_fails(layout):
    with pytest.raises(tech.TechError, match="even number of rows"):
        bitcell.bit_tile(layout, [[0, 1]])


def test_bit_value_is_checked(layout):
    with pytest.raises(tech.TechError, match="stores 0 or 1"):
        bitcell.bit(layout, 2)


def test_bit_cell_pitch():
    assert (bitcell.PITCH_X, bitcell.PITCH_Y) == (690, 690)
