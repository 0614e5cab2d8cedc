"""The block netlister: structure of every legal geometry, bit counts against the contents, refusals, and an operating point of each block."""

import random
import re

import pytest

from goarom import characterise
from goarom.rom import contents as rom_contents
from goarom.rom import netlist

ROOT = netlist.ROOT
INSTANCE = re.compile(r"^(X\S+)\s+(.*\S)\s*$")


def subckts(texts):
    """Port counts of every subcircuit, and the instances of each, from netlist texts."""
    ports, instances, current = {}, [], None
    for text in texts:
        for line in text.splitlines():
            fields = line.split()
            if not fields or line.startswith("*"):
                continue
            if fields[0] == ".subckt":
                assert fields[1] not in ports, f"{fields[1]} is defined twice"
                ports[fields[1]] = len(fields) - 2
                current = fields[1]
            elif fields[0] == ".ends":
                current = None
            elif fields[0].startswith("X"):
                instances.append((current, fields))
    return ports, instances


def leaf_texts():
    return [path.read_text() for path in netlist.leaf_files()]


def structure(files):
    """Every instance names a defined subcircuit with its port count, and none is multiplied."""
    ports, instances = subckts(leaf_texts() + list(files.values()))
    problems = []
    for parent, fields in instances:
        cell, nets = fields[-1], fields[1:-1]
        if any("=" in field for field in fields):
            if cell in ports:
                problems.append(f"{parent}: {fields[0]} has a parameter on a subcircuit")
            continue
        if cell not in ports:
            problems.append(f"{parent}: {fields[0]} uses {cell}, which is not defined")
        elif ports[cell] != len(nets):
            problems.append(f"{parent}: {fields[0]} has {len(nets)} nets, {cell} has {ports[cell]} ports")
    return problems + late_supplies(files.values())


def late_supplies(texts):
    """Lines that put VDD at node 100 or later, where ngspice takes it for the parameter vdd."""
    late = []
    for text in texts:
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0] == ".subckt":
                nodes = fields[2:]
            elif fields and fields[0].startswith("X"):
                nodes = fields[1:-1]
            else:
                continue
            if any(node.lower() == "vdd" for node in nodes[99:]):
                late.append(f"{fields[0]} {fields[1]}: VDD after node 99")
    return late


def bit_counts(text):
    return text.count(" rom_bit0\n"), text.count(" rom_bit1\n")


def geometry_of(words, bits, split, blocks, seed=1, precharge=10, driver=4):
    generator = random.Random(seed)
    image = rom_contents.Contents(bits, tuple("".join(generator.choice("01") for _ in range(bits))
                                              for _ in range(words)))
    name = f"rom{words}x{bits}_m{split}b{blocks}"
    geometry = netlist.Geometry(name, image, rom_contents.split_of(words, bits, split, blocks), precharge, driver,
                                f"{name}_decoder", f"{name}_path")
    netlist.check_geometry(geometry, name)
    return geometry


LEGAL_256 = [(m, b) for m in (2, 4, 8) for b in (1, 2, 4, 8) if 256 // (m * b) >= 16]


@pytest.mark.parametrize("words,split,blocks", [(256, m, b) for m, b in LEGAL_256] + [(32, 2, 1)])
def test_legal_geometries_are_whole(words, split, blocks):
    geometry = geometry_of(words, 8, split, blocks)
    files = netlist.cells_of(geometry)
    assert structure(files) == []
    zeros, ones = bit_counts(files[geometry.name])
    assert zeros + ones == words * 8
    assert zeros == sum(word.count("0") for word in geometry.contents.words)


def test_odd_row_bits_are_among_the_legal_geometries():
    rows = {256 // (m * b) for m, b in LEGAL_256}
    assert {32, 128} <= rows
    assert [len(group) for group in geometry_of(256, 8, 2, 1).groups()] == [2, 2, 3]
    assert [len(group) for group in geometry_of(256, 8, 2, 4).groups()] == [2, 3]


def test_the_legal_list_is_complete():
    # 32 words of 8 bits leave 16 rows only at a split of 2 in one block
    for split in (2, 4, 8):
        for blocks in (1, 2, 4, 8):
            legal = (256, split, blocks) in {(256, m, b) for m, b in LEGAL_256}
            try:
                geometry_of(256, 8, split, blocks)
                built = True
            except netlist.NetlistError:
                built = False
            assert built == legal


@pytest.mark.parametrize("toml", ["rom16x16", "rom256x8"])
def test_configured_blocks_match_their_contents(toml):
    geometry = netlist.load(ROOT / "rom" / f"{toml}.toml")
    files = netlist.cells_of(geometry)
    assert structure(files) == []
    zeros, ones = bit_counts(files[geometry.name])
    words = geometry.contents.words
    assert (zeros, ones) == (sum(w.count("0") for w in words), sum(w.count("1") for w in words))


def test_path_keeps_one_row_and_one_column():
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    text = netlist.cells_of(geometry)[geometry.path]
    zeros, ones = bit_counts(text)
    # a full row of contacted cells and a column with one open cell, sharing one; the open cell's row is
    # kept whole and open, since it shares its source contacts with the full row
    columns, rows = geometry.columns, geometry.rows
    assert (zeros, ones) == (columns + rows - 2, columns)
    assert re.search(rf"^XB{rows - 2}_{columns - 1} BL{columns - 1} WL{rows - 2} VSS rom_bit1$", text, re.M)
    assert re.search(rf"^XB{rows - 2}_0 BL0 WL{rows - 2} VSS rom_bit1$", text, re.M)
    assert re.search(rf"^XB{rows - 1}_0 BL0 WL{rows - 1} VSS rom_bit0$", text, re.M)
    ports = text.split(f".subckt {geometry.path} ")[1].splitlines()[0].split()
    assert ports[-4:] == ["SENSE_TP", "BL_TP", "VDD", "VSS"]


def test_path_words_are_in_the_default_contents():
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    zero, one = geometry.path_words()
    assert (zero, one) == (255, 254)
    assert geometry.contents.words[zero][0] == "0" and geometry.contents.words[one][0] == "1"


def test_path_of_every_legal_geometry_has_its_ports():
    for split, blocks in LEGAL_256:
        geometry = geometry_of(256, 8, split, blocks)
        text = netlist.cells_of(geometry)[geometry.path]
        zeros, ones = bit_counts(text)
        assert (zeros, ones) == (geometry.columns + geometry.rows - 2, geometry.columns)
        assert "BL_TP" in text and "SENSE_TP" in text


def write_geometry(tmp_path, lines, image=None):
    contents = tmp_path / "image.rom"
    contents.write_text(image or "8 32\n" + "01010101\n" * 32)
    path = tmp_path / "block.toml"
    path.write_text(f'contents = "{contents}"\n' + "\n".join(lines) + "\n")
    return path


GOOD = ["split = 2", "blocks = 1", "precharge_fingers = 10", "driver_fingers = 4"]


def test_a_good_geometry_file_loads(tmp_path):
    geometry = netlist.load(write_geometry(tmp_path, GOOD))
    assert (geometry.rows, geometry.columns) == (16, 16)


@pytest.mark.parametrize("change,reason", [
    ("split = 64", "needs at least 64 words"),
    ("split = 3", "split 3 is not a power of two"),
    ("blocks = 2", "rows a block"),
    ("split = 4", "rows a block"),
    ("split = 16", "no column multiplexer"),
    ("precharge_fingers = 9", "at least ten fingers"),
    ("driver_fingers = 0", "at least one finger"),
    ("driver_fingers = 4.0", "must be an integer"),
])
def test_refused_geometries_say_why(tmp_path, change, reason):
    key = change.split()[0]
    lines = [line for line in GOOD if not line.startswith(key)] + [change]
    with pytest.raises(netlist.NetlistError, match=re.escape(reason)):
        netlist.load(write_geometry(tmp_path, lines))


def test_words_not_a_power_of_two_are_refused(tmp_path):
    path = write_geometry(tmp_path, GOOD, "8 48\n" + "01010101\n" * 48)
    with pytest.raises(netlist.NetlistError, match="48 words is not a power of two"):
        netlist.load(path)


def test_odd_columns_are_refused(tmp_path):
    path = write_geometry(tmp_path, GOOD, "5 32\n" + "01010\n" * 32)
    with pytest.raises(netlist.NetlistError, match="10 columns a block"):
        netlist.load(path)


def test_unknown_and_missing_keys_are_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match=r"unknown keys \['fingers'\], missing keys \['driver_fingers'\]"):
        netlist.load(write_geometry(tmp_path, GOOD[:3] + ["fingers = 4"]))


def test_a_missing_or_garbled_file_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read the geometry"):
        netlist.load(tmp_path / "none.toml")
    bad = tmp_path / "bad.toml"
    bad.write_text("split = = 2\n")
    with pytest.raises(netlist.NetlistError, match="cannot read the geometry"):
        netlist.load(bad)


def test_a_refused_geometry_writes_nothing(tmp_path):
    path = write_geometry(tmp_path, [line for line in GOOD if "split" not in line] + ["split = 3"])
    good = ROOT / "rom" / "rom16x16.toml"
    assert netlist.main([str(good), str(path), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_sized_cells_carry_their_fingers():
    geometry = geometry_of(32, 8, 2, 1, precharge=14, driver=6)
    text = netlist.cells_of(geometry)[geometry.name]
    precharge = text.split(f".subckt {geometry.name}_precharge_f14_col")[1].split(".ends")[0]
    driver = text.split(".subckt rom_wldrv_f6 ")[1].split(".ends")[0]
    assert precharge.count(" BL PCB VDD VDD ") == 14
    assert driver.count("XN") == 2 + 6 and driver.count("XP") == 2 + 6
    assert driver.count(" WL WLB CLK VDD ") == 6 and driver.count(" WL WLB VDD VDD ") == 0
    assert structure(netlist.cells_of(geometry)) == []


@pytest.mark.parametrize("split,precharge,clock,first", [(2, 10, 16, 0), (2, 11, 20, 4), (4, 10, 32, 6), (8, 16, 104, 10)])
def test_the_precharge_clock_grows_with_its_load(split, precharge, clock, first):
    """One driver finger for every ten precharge fingers in steps of four; the leaf serves sixteen columns of ten."""
    geometry = geometry_of(256, 8, split, 1, precharge=precharge)
    assert netlist.clock_fingers(geometry) == clock
    name, text = netlist.enable_cell(geometry)
    if not first:
        assert (name, text) == ("rom_blocken", "")
        return
    assert name == f"rom_blocken_p{clock}"
    body = text.split(f".subckt {name} ")[1].split(".ends")[0]
    assert body.count(" PCX PC VSS VSS ") == first and body.count(" PCX PC VDD VDD ") == first
    assert body.count(" PCB PCX VSS VSS ") == clock and body.count(" PCB PCX VDD VDD ") == clock
    assert f"PCB0 VDD VSS {name}" in "".join(netlist.cells_of(geometry).values())


OP_DECK = """operating point of {cell}
.include corner.inc
.include netlists.inc
.options klu
Vdd vdd 0 {{vdd}}
{sources}
Xdut {nets} {cell}
.control
set num_threads=1
op
let probe = v({probe})
echo "probe = $&probe"
.endc
.end
"""


def op_deck(geometry, cell, tmp_path):
    """Precharge phase with address 0; the decoder alone is held in its evaluate phase."""
    if cell == geometry.decoder:
        ports = [port.lower() for port in netlist.decoder_ports(geometry)]
        fixed = {"clk": "{vdd}", "enl": "{vdd}"}
        probe = "wl0_0"
    else:
        ports = [port.lower() for port in netlist.block_ports(geometry, path=cell == geometry.path)]
        fixed = {"clk": "0", "en": "{vdd}"}
        probe = "bl_tp" if cell == geometry.path else "q0"
    driven = [port for port in ports if port == "vss" or port in fixed or port.startswith("a") or port == "clkp"]
    sources = [f"V{port} {port} 0 {fixed.get(port, '0')}" for port in driven]
    deck = tmp_path / f"{cell}.sp"
    deck.write_text(OP_DECK.format(cell=cell, sources="\n".join(sources), nets=" ".join(ports), probe=probe))
    return deck


@pytest.mark.parametrize("toml,cell,low,high", [
    ("rom16x16", "rom16x16", 0.0, 1.2),
    ("rom256x8", "rom_decoder", 1.08, 1.2),
    ("rom256x8", "rom256x8", 0.0, 1.2),
    ("rom256x8", "rom256x8_path", 1.08, 1.2),
])
def test_each_block_solves_an_operating_point(tmp_path, toml, cell, low, high):
    geometry = netlist.load(ROOT / "rom" / f"{toml}.toml")
    files = netlist.cells_of(geometry)
    paths = []
    for name, text in files.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        paths.append(path)
    deck = op_deck(geometry, cell, tmp_path)
    corner = characterise.corners()["tt_27"]
    figures = characterise.run_deck(deck, corner, corner["vdd"], tmp_path / "run", netlist.leaf_files() + paths,
                                    expected=["probe"])
    assert low <= figures["probe"] <= high


def test_a_supply_at_node_99_is_written_and_at_node_100_refused():
    assert netlist._line("X1", ["n"] * 98 + ["VDD"], "cell").split()[99] == "VDD"
    with pytest.raises(netlist.NetlistError, match="comes after node 99"):
        netlist._line("X1", ["n"] * 99 + ["vdd"], "cell")
    with pytest.raises(netlist.NetlistError, match="comes after node 99"):
        netlist._subckt("cell", ["N"] * 99 + ["VDD"], [])


def test_the_widest_decoder_keeps_its_supplies_early():
    geometry = geometry_of(256, 8, 2, 1)
    ports = netlist.decoder_ports(geometry)
    assert len(ports) > 100 and ports.index("VDD") < 99 and ports.index("VSS") < 99


def test_the_structure_check_finds_a_late_supply():
    line = "X1 " + " ".join(["n"] * 99) + " VDD cell\n"
    assert late_supplies([line]) == ["X1 n: VDD after node 99"]
    assert late_supplies(["X1 " + " ".join(["n"] * 98) + " VDD cell\n"]) == []
