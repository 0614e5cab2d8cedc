"""Draws every signed-off cell into build/gds and writes the generated schematics into build/spice."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from goarom.cells import control, decoder
from goarom.cells.colmux import colmux
from goarom.cells.precharge import precharge
from goarom.cells.bitcell import CELLS, bit_tile, read_bits
from goarom.primitives.draw import new_layout
from goarom.primitives.samples import SAMPLES


def rom_bittile(layout):
    return bit_tile(layout, read_bits(CELLS / "rom_bittile.bits"))


BUILDERS = dict(SAMPLES, rom_bittile=rom_bittile, rom_predec=decoder.predec, rom_predec3=decoder.predec3,
                rom_rowdec=decoder.rowdec,
                rom_rowdec2=lambda layout: decoder.rowdec(layout, inputs=2, name="rom_rowdec2"),
                rom_wldrv=decoder.wldrv, rom_selbuf=decoder.selbuf, rom_precharge=precharge, rom_ctrl=control.ctrl,
                rom_blocken=control.blocken, rom_sense=control.sense,
                rom_colmux2=lambda layout: colmux(layout, 1, "rom_colmux2"),
                rom_colmux=lambda layout: colmux(layout, 2, "rom_colmux"),
                rom_colmux8=lambda layout: colmux(layout, 3, "rom_colmux8"))


def build(names, out):
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    for name in names:
        layout = new_layout()
        drawn = BUILDERS[name](layout)
        options = kdb.SaveLayoutOptions()
        options.select_cell(drawn.cell.cell_index())
        layout.write(str(out / "gds" / f"{name}.gds"), options)
        if drawn.spice:
            (out / "spice" / f"{name}.spice").write_text(drawn.spice)
        print(f"{name}: {drawn.width / 1000:g} x {drawn.height / 1000:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in BUILDERS]
    if unknown:
        sys.exit(f"unknown cell {', '.join(unknown)}; known: {', '.join(BUILDERS)}")
    build(args.cells or list(BUILDERS), args.out)


if __name__ == "__main__":
    main()
