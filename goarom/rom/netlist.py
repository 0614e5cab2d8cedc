"""Schematic netlists of the ROM blocks, written from a geometry file on the hand-written leaf schematics."""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

from goarom.rom import contents as rom_contents

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
KEYS = {"contents", "split", "blocks", "precharge_fingers", "driver_fingers", "decoder", "path"}
MUX = {2: "rom_colmux2", 4: "rom_colmux", 8: "rom_colmux8"}
PREDECODER = {2: "rom_predec", 3: "rom_predec3"}
ROW_DECODER = {2: "rom_rowdec2", 3: "rom_rowdec"}
LEAF_PRECHARGE_FINGERS = 10
LEAF_DRIVER_FINGERS = 4
# the leaf block enable's precharge clock drives 160 precharge fingers (sixteen columns of ten) with sixteen
LEAF_CLOCK_FINGERS = 16
PRECHARGE_PER_CLOCK_FINGER = 10
# ngspice reads node 100 and later of an instance line as an expression, so a net there
# that names a deck parameter (signoff defines vdd) is tied to a node called {vdd}
LAST_PLAIN_NODE = 99
PARAMETER_NETS = {"vdd"}
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Geometry:
    """A block and its contents, column split, block count and device sizes."""

    name: str
    contents: rom_contents.Contents
    split: rom_contents.Split
    precharge_fingers: int
    driver_fingers: int
    decoder: str
    path: str = None
    source: str = "<geometry>"

    @property
    def words(self):
        return self.split.words

    @property
    def bits(self):
        return self.split.bits

    @property
    def rows(self):
        return self.split.rows

    @property
    def columns(self):
        return self.split.columns

    @property
    def address_bits(self):
        return self.split.address_bits

    def groups(self):
        """Row address bits of each predecode group, lowest first: two groups up to five bits, else three."""
        r = self.split.row_bits
        count = 2 if r <= 5 else 3
        sizes = [r // count + (1 if n >= count - r % count else 0) for n in range(count)]
        groups, low = [], 0
        for size in sizes:
            groups.append(list(range(low, low + size)))
            low += size
        return groups

    def farthest(self):
        """Block, column and the two rows that the critical path keeps: the full row reads 0, the other 1.

        The last block, row and column are the farthest from the periphery, so the layout
        must place the precharge and multiplexers at the row-0 end of the bitlines and the
        drivers at the column-0 end of the wordlines.
        """
        return self.split.blocks - 1, self.columns - 1, self.rows - 1, self.rows - 2

    def path_words(self):
        """Addresses of the farthest 0 and of the 1 read on the same column."""
        block, _, zero_row, one_row = self.farthest()
        mux = self.split.split - 1
        return self.split.word(block, zero_row, mux), self.split.word(block, one_row, mux)


def check_geometry(geometry, where):
    split = geometry.split
    if split.split not in MUX:
        raise NetlistError(f"{where}: split {split.split} has no column multiplexer; use 2, 4 or 8")
    if split.blocks not in (1, *MUX):
        raise NetlistError(f"{where}: {split.blocks} blocks have no block multiplexer; use 1, 2, 4 or 8")
    if not 4 <= split.row_bits <= 9:
        raise NetlistError(f"{where}: {split.rows} rows a block; the row decode serves 16 to 512 rows")
    if split.columns % 4:
        raise NetlistError(f"{where}: {split.columns} columns a block is not a whole number of precharge cells of 4")
    if geometry.precharge_fingers < LEAF_PRECHARGE_FINGERS:
        raise NetlistError(f"{where}: the precharge needs at least ten fingers, not {geometry.precharge_fingers}")
    if geometry.driver_fingers < 1:
        raise NetlistError(f"{where}: the wordline driver needs at least one finger, not {geometry.driver_fingers}")


def load(path, contents=None):
    """Reads a geometry file; the contents path in it is taken from the project's root."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the geometry: {error}") from None
    unknown = set(table) - KEYS
    missing = {"contents", "split", "blocks", "precharge_fingers", "driver_fingers"} - set(table)
    if unknown or missing:
        raise NetlistError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    for key in ("split", "blocks", "precharge_fingers", "driver_fingers"):
        if not isinstance(table[key], int) or isinstance(table[key], bool):
            raise NetlistError(f"{path}: {key} must be an integer, not {table[key]!r}")
    try:
        image = contents or rom_contents.read(ROOT / table["contents"])
        split = rom_contents.split_of(len(image.words), image.bits, table["split"], table["blocks"], image.path)
    except rom_contents.ContentsError as error:
        raise NetlistError(f"{path}: {error}") from None
    name = path.stem
    geometry = Geometry(name, image, split, table["precharge_fingers"], table["driver_fingers"],
                        table.get("decoder", f"{name}_decoder"), table.get("path"), str(path))
    check_geometry(geometry, path)
    return geometry


def _late_parameter_net(name, nets):
    late = [net for net in nets[LAST_PLAIN_NODE:] if net.lower() in PARAMETER_NETS]
    if late:
        raise NetlistError(f"{name}: net {late[0]} comes after node {LAST_PLAIN_NODE}, where ngspice reads it as "
                           f"the parameter of that name")


def _line(name, nets, cell):
    _late_parameter_net(name, nets)
    return f"{name} {' '.join(nets)} {cell}"


def _subckt(name, ports, lines):
    _late_parameter_net(name, ports)
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])


def precharge_cell(geometry, owner):
    """The precharge row; a sized copy is named after the block that holds it, so the block and its path can share a deck."""
    fingers = geometry.precharge_fingers
    if fingers == LEAF_PRECHARGE_FINGERS:
        return "rom_precharge", ""
    name = f"{owner}_precharge_f{fingers}"
    column = [f"XM{n} BL PCB VDD VDD {PFET} w=0.42 l=0.35" for n in range(fingers)]
    row = [_line(f"X{n}", [f"BL{n}", "PCB", "VDD"], f"{name}_col") for n in range(4)]
    text = (f"* {name}: the precharge row of rom_precharge with {fingers} fingers a column\n"
            + _subckt(name, [f"BL{n}" for n in range(4)] + ["PCB", "VDD"], row)
            + _subckt(f"{name}_col", ["BL", "PCB", "VDD"], column))
    return name, text


def driver_cell(geometry):
    fingers = geometry.driver_fingers
    if fingers == LEAF_DRIVER_FINGERS:
        return "rom_wldrv", ""
    name = f"rom_wldrv_f{fingers}"
    lines = [f"XN1 N1 X VSS VSS {NFET} w=0.42 l=0.15",
             f"XN2 WLB CLK N1 VSS {NFET} w=0.42 l=0.15",
             f"XP1 WLB X VDD VDD {PFET} w=0.48 l=0.5",
             f"XP2 WLB CLK VDD VDD {PFET} w=0.48 l=0.35"]
    lines += [f"XN{n + 3} WL WLB VSS VSS {NFET} w=0.42 l=0.15" for n in range(fingers)]
    lines += [f"XP{n + 3} WL WLB CLK VDD {PFET} w=0.48 l=0.35" for n in range(fingers)]
    text = (f"* {name}: rom_wldrv with an output inverter of {fingers} fingers\n"
            + _subckt(name, ["X", "CLK", "WL", "VDD", "VSS"], lines))
    return name, text


def clock_fingers(geometry):
    """Fingers of the precharge clock driver: one for every ten precharge fingers, in steps of four."""
    load = geometry.columns * geometry.precharge_fingers
    return 4 * math.ceil(load / PRECHARGE_PER_CLOCK_FINGER / 4)


def enable_sizes(geometry):
    """Fingers of the two precharge clock inverters of the block enable that the geometry gets."""
    fingers = max(clock_fingers(geometry), LEAF_CLOCK_FINGERS)
    return round(math.sqrt(fingers)), fingers


def enable_cell(geometry):
    """The block enable; a block with more precharge fingers than the leaf's gets a sized copy of it."""
    first, fingers = enable_sizes(geometry)
    if fingers == LEAF_CLOCK_FINGERS:
        return "rom_blocken", ""
    name = f"rom_blocken_p{fingers}"
    lines = [f"XN1 N1 BA VSS VSS {NFET} w=0.42 l=0.15",
             f"XN2 N2 BB N1 VSS {NFET} w=0.42 l=0.15",
             f"XN3 SELB ENL N2 VSS {NFET} w=0.42 l=0.15",
             f"XP1 SELB BA VDD VDD {PFET} w=0.48 l=0.35",
             f"XP2 SELB BB VDD VDD {PFET} w=0.48 l=0.35",
             f"XP3 SELB ENL VDD VDD {PFET} w=0.48 l=0.35",
             f"XN4 SEL SELB VSS VSS {NFET} w=0.42 l=0.15",
             f"XP4 SEL SELB VDD VDD {PFET} w=0.48 l=0.35"]
    for clock, output, mid in (("CLK", "BCLKB", "N3"), ("CLKP", "PC", "N4")):
        lines += [f"XN{output} {mid} SEL VSS VSS {NFET} w=0.42 l=0.15",
                  f"XM{output} {output} {clock} {mid} VSS {NFET} w=0.42 l=0.15",
                  f"XP{output} {output} SEL VDD VDD {PFET} w=0.48 l=0.35",
                  f"XQ{output} {output} {clock} VDD VDD {PFET} w=0.48 l=0.35"]
    for stage, (net, output, count) in enumerate([("BCLKB", "BCLK", 4), ("PC", "PCX", first), ("PCX", "PCB", fingers)]):
        lines += [f"XN{stage}_{n} {output} {net} VSS VSS {NFET} w=0.42 l=0.15" for n in range(count)]
        lines += [f"XP{stage}_{n} {output} {net} VDD VDD {PFET} w=0.48 l=0.35" for n in range(count)]
    text = (f"* {name}: rom_blocken with a precharge clock of {first} and {fingers} fingers\n"
            + _subckt(name, ["BA", "BB", "ENL", "CLK", "CLKP", "BCLK", "PCB", "VDD", "VSS"], lines))
    return name, text


def wordlines(geometry):
    return [f"WL{block}_{row}" for block in range(geometry.split.blocks) for row in range(geometry.rows)]


def selects(prefix, count):
    return [f"{prefix}{n}{suffix}" for n in range(count) for suffix in ("", "B")]


def decoder_ports(geometry):
    split = geometry.split
    ports = [f"A{n}" for n in range(geometry.address_bits)] + ["CLK", "CLKP", "ENL"]
    ports += [f"PCB{block}" for block in range(split.blocks)] + selects("CS", split.mux_bits)
    # wordlines last, so that the supplies stay within the first 99 nodes
    return ports + selects("BS", split.block_bits) + ["VDD", "VSS"] + wordlines(geometry)


def block_lines(geometry, block):
    """The two address lines of a block enable: true or inverted block bits, a predecoded pair, or VDD."""
    b = geometry.split.block_bits
    bit = [f"BS{n}" if (block >> n) & 1 else f"BS{n}B" for n in range(b)]
    if b == 0:
        return ["VDD", "VDD"]
    if b == 1:
        return [bit[0], "VDD"]
    if b == 2:
        return bit
    return [bit[0], f"BP{block >> 1}"]


def decoder(geometry):
    """The whole decode: predecoders, row decoders and drivers of every block, selects and block enables."""
    split = geometry.split
    r, k, b = split.row_bits, split.mux_bits, split.block_bits
    driver, driver_text = driver_cell(geometry)
    enable, enable_text = enable_cell(geometry)
    lines = []

    # row predecode
    groups = geometry.groups()
    for g, bits in enumerate(groups):
        outputs = [f"G{g}P{w}" for w in range(2 ** len(bits))]
        lines.append(_line(f"XPRE{g}", [f"A{n}" for n in bits] + outputs + ["VDD", "VSS"], PREDECODER[len(bits)]))

    # row decoders and drivers, a set per block
    for block in range(split.blocks):
        for row in range(geometry.rows):
            inputs = [f"G{g}P{(row >> bits[0]) & (2 ** len(bits) - 1)}" for g, bits in enumerate(groups)]
            lines.append(_line(f"XDEC{block}_{row}", inputs + [f"X{block}_{row}", "VDD", "VSS"],
                               ROW_DECODER[len(groups)]))
            lines.append(_line(f"XDRV{block}_{row}", [f"X{block}_{row}", f"BCLK{block}", f"WL{block}_{row}", "VDD", "VSS"],
                               driver))

    # selects of the column and block multiplexers
    for n in range(k):
        lines.append(_line(f"XCS{n}", [f"A{r + n}", f"CS{n}", f"CS{n}B", "VDD", "VSS"], "rom_selbuf"))
    for n in range(b):
        lines.append(_line(f"XBS{n}", [f"A{r + k + n}", f"BS{n}", f"BS{n}B", "VDD", "VSS"], "rom_selbuf"))
    if b == 3:
        lines.append(_line("XBPRE", [f"A{r + k + 1}", f"A{r + k + 2}"] + [f"BP{w}" for w in range(4)] + ["VDD", "VSS"],
                           "rom_predec"))

    # block enables
    for block in range(split.blocks):
        lines.append(_line(f"XEN{block}", block_lines(geometry, block) + ["ENL", "CLK", "CLKP", f"BCLK{block}",
                                                                          f"PCB{block}", "VDD", "VSS"], enable))
    return driver_text + enable_text + _subckt(geometry.decoder, decoder_ports(geometry), lines)


def array(name, columns, rows, bits, wiring=None):
    """A bit array: bits[row][column] is '0' for a contacted cell, '1' for an open one and None for no cell.

    Wiring, a pair of farads per cell on a bitline and on a wordline, adds each line's wire
    as one capacitor to VSS; the optimiser's decks use it, the signed-off netlists never do.
    """
    lines = []
    for row in range(rows):
        for column in range(columns):
            bit = bits[row][column]
            if bit is not None:
                cell = "rom_bit0" if bit == "0" else "rom_bit1"
                lines.append(_line(f"XB{row}_{column}", [f"BL{column}", f"WL{row}", "VSS"], cell))
    if wiring:
        bitline, wordline = wiring
        lines += [f"CWBL{column} BL{column} VSS {rows * bitline:.4g}" for column in range(columns)]
        lines += [f"CWWL{row} WL{row} VSS {columns * wordline:.4g}" for row in range(rows)]
    ports = [f"BL{n}" for n in range(columns)] + [f"WL{n}" for n in range(rows)] + ["VSS"]
    return _subckt(name, ports, lines)


def block_ports(geometry, path=False):
    ports = ["CLK", "EN"] + [f"A{n}" for n in range(geometry.address_bits)] + [f"Q{n}" for n in range(geometry.bits)]
    return ports + (["SENSE_TP", "BL_TP"] if path else []) + ["VDD", "VSS"]


def block(geometry, path=False, wiring=None):
    """The top of a block: control, decode, arrays, precharge, multiplexers and sense cells.

    With path set, the farthest block keeps its full row, all contacted, and its full
    column, contacted in every row but the one read as 1. The row read as 1 is kept whole
    and open, because it shares its source contacts with the full row. The other blocks
    keep their decode, enables and column multiplexers, which load nets shared with the
    path, but no cells or precharge. The sense node and bitline of that column are ports.
    """
    split = geometry.split
    name = geometry.path if path else geometry.name
    columns, rows = geometry.columns, geometry.rows
    precharge, precharge_text = precharge_cell(geometry, name)
    _, matrices = rom_contents.partition(geometry.contents, split.split, split.blocks)
    far_block, far_column, zero_row, one_row = geometry.farthest()
    sense_nets = [f"SN{j}" for j in range(geometry.bits)]
    if path:
        sense_nets[far_column // split.split] = "SENSE_TP"

    def bitline(block_index, column):
        if path and (block_index, column) == (far_block, far_column):
            return "BL_TP"
        return f"BL{block_index}_{column}"

    lines = [_line("XCTRL", ["CLK", "EN", "CLKB", "CLKP", "ENL", "MEN", "PCS", "VDD", "VSS"], "rom_ctrl")]
    lines.append(_line("XDEC", decoder_ports(geometry), geometry.decoder))
    subckts = [precharge_text]
    for index in range(split.blocks):
        bitlines = [bitline(index, column) for column in range(columns)]
        if path:
            if index != far_block:
                bits = None
            else:
                bits = [[None] * columns for _ in range(rows)]
                bits[zero_row] = ["0"] * columns
                bits[one_row] = ["1"] * columns
                for row in range(rows):
                    bits[row][far_column] = "1" if row == one_row else "0"
        else:
            bits = matrices[index]
        if bits is not None:
            array_name = f"{name}_array{index}"
            subckts.append(array(array_name, columns, rows, bits, wiring))
            lines.append(_line(f"XARRAY{index}", bitlines + [f"WL{index}_{row}" for row in range(rows)] + ["VSS"],
                               array_name))
        if not path or index == far_block:
            for n in range(columns // 4):
                lines.append(_line(f"XPRE{index}_{n}", bitlines[4 * n:4 * n + 4] + [f"PCB{index}", "VDD"], precharge))
        for j in range(geometry.bits):
            output = f"MO{index}_{j}" if split.blocks > 1 else sense_nets[j]
            inputs = bitlines[j * split.split:(j + 1) * split.split]
            lines.append(_line(f"XMUX{index}_{j}", inputs + [output] + selects("CS", split.mux_bits)
                               + [f"PCB{index}", "VDD", "VSS"], MUX[split.split]))

    # block multiplexer, precharged in every low phase once the master latches have closed
    if split.blocks > 1:
        for j in range(geometry.bits):
            inputs = [f"MO{index}_{j}" for index in range(split.blocks)]
            lines.append(_line(f"XBMUX{j}", inputs + [sense_nets[j]] + selects("BS", split.block_bits)
                               + ["PCS", "VDD", "VSS"], MUX[split.blocks]))

    # output bit j is the most significant first, so it drives Q of the reversed index
    for j in range(geometry.bits):
        lines.append(_line(f"XSENSE{j}", [sense_nets[j], "PCS", "MEN", "CLKB", f"Q{geometry.bits - 1 - j}", "VDD", "VSS"],
                           "rom_sense"))
    return "".join(subckts) + _subckt(name, block_ports(geometry, path), lines)


def cells_of(geometry, wiring=None):
    """The netlist files of one geometry and their text; a named decoder gets a file of its own."""
    top = block(geometry, wiring=wiring)
    files = {}
    if geometry.decoder == f"{geometry.name}_decoder":
        files[geometry.name] = decoder(geometry) + top
    else:
        files[geometry.decoder] = decoder(geometry)
        files[geometry.name] = top
    if geometry.path:
        files[geometry.path] = block(geometry, path=True)
    stamp = f"* generated by goarom.rom.netlist from {Path(geometry.source).name}; do not edit\n"
    return {cell: stamp + text for cell, text in files.items()}


def leaf_files():
    """The hand-written leaf schematics, for decks that run a block netlist outside signoff."""
    return sorted(CELLS.glob("rom_*.spice"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the schematic netlists of ROM blocks from geometry files.")
    parser.add_argument("geometry", nargs="+", type=Path)
    parser.add_argument("--out", default=ROOT / "build", type=Path)
    args = parser.parse_args(argv)
    try:
        written = {}
        for path in args.geometry:
            written.update(cells_of(load(path)))
    except (NetlistError, rom_contents.ContentsError) as error:
        print(error, file=sys.stderr)
        return 1
    folder = args.out / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in written.items():
        (folder / f"{cell}.spice").write_text(text)
        print(f"{cell}: {text.count(chr(10))} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
