import os
import shutil

import klayout.db as kdb
import pytest

from goarom.rom import cycles, hrhc, margin, netlist, timing_file

ROOT = netlist.ROOT
SCHEMATIC = """* path
.subckt rom256x8_path_array3 BL0 VSS
XB BL0 VSS rom_bit0
.ends rom256x8_path_array3
.subckt rom256x8_path CLK EN Q0
+ VDD VSS
XA BL VSS rom256x8_path_array3
.ends rom256x8_path
"""


# schematic copy

def test_only_the_top_subcircuit_is_renamed():
    text = hrhc.copy_schematic(SCHEMATIC, "rom256x8_path", "rom256x8_path_hrhc")
    assert ".subckt rom256x8_path_hrhc CLK EN Q0\n+ VDD VSS\n" in text
    assert ".ends rom256x8_path_hrhc\n" in text
    assert ".subckt rom256x8_path_array3 BL0 VSS" in text and ".ends rom256x8_path_array3" in text
    assert "XA BL VSS rom256x8_path_array3" in text


def test_ports_follow_continuation_lines():
    assert hrhc.ports(SCHEMATIC, "rom256x8_path") == ["CLK", "EN", "Q0", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace(".subckt rom256x8_path CLK", ".subckt rom256x8_pat CLK"), "0 subcircuits"),
    (SCHEMATIC + ".subckt rom256x8_path A\n.ends rom256x8_path\n", "2 subcircuits"),
    (SCHEMATIC.replace(".ends rom256x8_path\n", ".ends\n"), "no single .ends"),
    (SCHEMATIC + ".subckt rom256x8_path_hrhc A\n.ends\n", "already holds"),
])
def test_a_schematic_that_cannot_be_renamed_fails(text, message):
    with pytest.raises(hrhc.HrhcError, match=message):
        hrhc.copy_schematic(text, "rom256x8_path", "rom256x8_path_hrhc")


# layout copy

def two_cells(path, tops):
    layout = kdb.Layout()
    child = layout.create_cell("leaf")
    child.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 100, 100))
    for name in tops:
        layout.create_cell(name).insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    layout.write(str(path))


def test_the_layout_copy_renames_the_top_cell(tmp_path):
    two_cells(tmp_path / "path.gds", ["rom256x8_path"])
    hrhc.copy_layout(tmp_path / "path.gds", tmp_path / "copy.gds", "rom256x8_path_hrhc")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "copy.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["rom256x8_path_hrhc"]
    assert layout.cell("leaf") is not None


@pytest.mark.parametrize("tops, message", [(["a", "b"], "2 top cells"), (["rom256x8_path_hrhc"], "already holds")])
def test_a_layout_that_cannot_be_copied_fails(tmp_path, tops, message):
    two_cells(tmp_path / "path.gds", tops)
    with pytest.raises(hrhc.HrhcError, match=message):
        hrhc.copy_layout(tmp_path / "path.gds", tmp_path / "copy.gds", "rom256x8_path_hrhc")


# extracted netlist

NETLIST = """* extracted
.subckt cell A B
+ VDD
X0 A.t0 B.t1 VDD.t2 VDD.t3 sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35
R0 A A.t0 12.5
C0 A VDD 0.1f
.ends
"""


def test_a_netlist_with_the_ports_devices_and_resistors_passes():
    assert hrhc.check_netlist(NETLIST, "cell", ["A", "B", "VDD"]) == (1, 1)


@pytest.mark.parametrize("text, wanted, message", [
    (NETLIST, ["B", "A", "VDD"], "ports A B VDD"),
    (NETLIST, ["A", "B"], "ports A B VDD"),
    (NETLIST.replace("R0 ", "* R0 "), ["A", "B", "VDD"], "0 resistors"),
    (NETLIST.replace("X0 ", "* X0 "), ["A", "B", "VDD"], "0 devices"),
    (NETLIST.replace(".subckt cell", ".subckt other"), ["A", "B", "VDD"], "0 subcircuits"),
])
def test_a_wrong_netlist_fails(text, wanted, message):
    with pytest.raises(hrhc.HrhcError, match=message):
        hrhc.check_netlist(text, "cell", wanted)


def test_no_magic_startup_file_fails(tmp_path):
    with pytest.raises(hrhc.HrhcError, match="no Magic startup file"):
        hrhc.extract(tmp_path / "x.gds", "x", ["A"], tmp_path / "x.spice", tmp_path / "work", tmp_path)


def test_the_extraction_of_a_small_cell(tmp_path):
    # a missing layout or Magic fails the test, never skips it
    assert (ROOT / "build" / "gds" / "rom_sense.gds").is_file(), "no build/gds/rom_sense.gds: run make build first"
    assert shutil.which("magic"), "Magic is not on PATH"
    hrhc.copy_layout(ROOT / "build" / "gds" / "rom_sense.gds", tmp_path / "sense.gds", "rom_sense_hrhc")
    wanted = hrhc.ports((ROOT / "cells" / "rom_sense.spice").read_text(), "rom_sense")
    out = tmp_path / "rom_sense_hrhc.spice"
    devices, resistors = hrhc.extract(tmp_path / "sense.gds", "rom_sense_hrhc", wanted, out, tmp_path / "work",
                                      os.environ["PDK_ROOT"])
    # eight transistors and eight nand gates of four
    assert devices == 40
    assert resistors > 0
    assert "style ngspice(hrhc)" in (tmp_path / "work" / "rom_sense_hrhc.ext").read_text()


def test_a_failed_extraction_leaves_no_netlist(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("needs PDK_ROOT")
    out = tmp_path / "none.spice"
    out.write_text("stale")
    with pytest.raises(hrhc.HrhcError, match="wrote no"):
        hrhc.extract(tmp_path / "missing.gds", "none", ["A"], out, tmp_path / "work", os.environ["PDK_ROOT"])


# the bench

def test_the_hrhc_deck_reads_the_far_pair_behind_a_slow_clock():
    geometry = netlist.load(margin.GEOMETRY)
    deck = margin.hrhc_deck_text(geometry, timing_file.load(margin.TIMING), "rom/rom256x8.toml")
    assert deck.splitlines()[0] == "bitline margin of rom256x8_path_hrhc against the trip point of its own sense inverter"
    assert deck.count(" rom256x8_path_hrhc\n") == 1
    assert deck.count("\ntran ") == 1
    assert [case for case in cycles.CASES if f'echo "mv_{case} = ' in deck] == ["zero", "after_zero"]
    clock = next(line for line in deck.splitlines() if line.startswith("Vclk "))
    times = [float(point[:-1]) for point in clock[clock.index("(") + 1:-1].split()[2::2]]
    assert times[1] - times[0] == pytest.approx(1.25)


def test_the_edge_deck_reads_the_same_pair_on_the_nominal_path():
    geometry = netlist.load(margin.GEOMETRY)
    sheet = timing_file.load(margin.TIMING)
    edge = margin.edge_deck_text(geometry, sheet, "rom/rom256x8.toml")
    crossing = margin.hrhc_deck_text(geometry, sheet, "rom/rom256x8.toml")
    assert edge.count(" rom256x8_path\n") == 1 and "rom256x8_path_hrhc" not in edge
    assert [case for case in cycles.CASES if f'echo "mv_{case} = ' in edge] == ["zero", "after_zero"]
    clock = [line for line in edge.splitlines() if line.startswith("Vclk ")]
    assert clock == [line for line in crossing.splitlines() if line.startswith("Vclk ")]
