from pathlib import Path

import klayout.db as kdb

from goarom import tech
from goarom.primitives.draw import Sketch
from goarom.primitives.mos import CONTACT, STRAP
from goarom.primitives.taps import tap_strip
from goarom.primitives.tiler import tile

R = tech.RULES
CELLS = Path(__file__).resolve().parents[2] / "cells"

WIDTH = 420
LENGTH = 150
PITCH_X = WIDTH + R["difftap.3"]
# source contact, gate, drain contact and the diffusion's end, from the shared source line up
GATE_BOTTOM = CONTACT // 2 + R["licon.11"]
GATE_TOP = GATE_BOTTOM + LENGTH
DRAIN_CONTACT = GATE_TOP + R["licon.11"]
DIFF_TOP = max(DRAIN_CONTACT + CONTACT + R["licon.5a"], GATE_TOP + R["poly.7"])
PITCH_Y = DIFF_TOP + R["difftap.3"] // 2
BITLINE = (PITCH_X // 2 - STRAP // 2, PITCH_X // 2 + STRAP // 2)
STRAP_WIDTH = 340
# lvtn past the outer column of a row at the bit pitch, which the column's own leaves short of lvtn.4b
LVTN_OVER = R["lvtn.4b"] - (PITCH_X - WIDTH) // 2


def schematic(value):
    return (CELLS / f"rom_bit{value}.spice").read_text()


def bit(layout, value):
    """One NOR bit cell, its shared source line on the bottom edge of the frame.

    A 0 is stored by the drain contact to the bitline; a 1 has none. Two cells mirrored
    about the bottom edge share the source contact and the source line.
    """
    if value not in (0, 1):
        raise tech.TechError(f"a bit cell stores 0 or 1, not {value!r}")
    sketch = Sketch()
    x = PITCH_X // 2
    sketch.rect("diff", x - WIDTH // 2, 0, x + WIDTH // 2, DIFF_TOP)
    sketch.rect("nsdm", 0, 0, PITCH_X, PITCH_Y)
    sketch.rect("lvtn", 0, 0, PITCH_X, PITCH_Y)
    sketch.centred("licon", x, 0, CONTACT)
    sketch.rect("li", 0, -CONTACT // 2, PITCH_X, CONTACT // 2)
    sketch.rect("poly", 0, GATE_BOTTOM, PITCH_X, GATE_TOP)
    if value == 0:
        y = DRAIN_CONTACT + CONTACT // 2
        sketch.centred("licon", x, y, CONTACT)
        sketch.centred("mcon", x, y, CONTACT)
        sketch.centred("li", x, y, CONTACT + 2 * (R["li.5"] + tech.GRID), CONTACT)
    sketch.port("BL", "met1", sketch.rect("met1", BITLINE[0], 0, BITLINE[1], PITCH_Y))
    frame = kdb.Box(0, 0, PITCH_X, PITCH_Y)
    return sketch.realise(layout, f"rom_bit{value}", frame, schematic(value))


def blank(layout):
    """A place left empty in a trimmed array: the wordline, source line and bitline run on without a device."""
    sketch = Sketch()
    sketch.rect("nsdm", 0, 0, PITCH_X, PITCH_Y)
    sketch.rect("lvtn", 0, 0, PITCH_X, PITCH_Y)
    sketch.rect("li", 0, -CONTACT // 2, PITCH_X, CONTACT // 2)
    sketch.rect("poly", 0, GATE_BOTTOM, PITCH_X, GATE_TOP)
    sketch.port("BL", "met1", sketch.rect("met1", BITLINE[0], 0, BITLINE[1], PITCH_Y))
    return sketch.realise(layout, "rom_bitblank", kdb.Box(0, 0, PITCH_X, PITCH_Y), "")


def strap(layout, width=STRAP_WIDTH):
    """A column that ties the source lines to a vertical metal 1 ground."""
    sketch = Sketch()
    x = width // 2 // tech.GRID * tech.GRID
    sketch.rect("nsdm", 0, 0, width, PITCH_Y)
    sketch.rect("lvtn", 0, 0, width, PITCH_Y)
    sketch.rect("li", 0, -CONTACT // 2, width, CONTACT // 2)
    sketch.centred("mcon", x, 0, CONTACT)
    sketch.rect("poly", 0, GATE_BOTTOM, width, GATE_TOP)
    sketch.port("VSS", "met1", sketch.rect("met1", x - STRAP // 2, 0, x + STRAP // 2, PITCH_Y))
    name = "rom_bitstrap" if width == STRAP_WIDTH else f"rom_bitstrap_w{width}"
    return sketch.realise(layout, name, kdb.Box(0, 0, width, PITCH_Y), "")


# poly contact pads of the two wordlines of a pair, staggered so that they clear each other
PAD_X = CONTACT + 2 * R["licon.8a"]
PAD_Y = CONTACT + 2 * R["licon.8"]
PAD_A = R["licon.15"] + CONTACT // 2 + R["npc.2"] // 2 + 5
PAD_B = PAD_A + PAD_X + R["poly.2"]
WLCONT_WIDTH = tech.snap_up(PAD_B + PAD_X // 2 + R["li.3"] + 5)
M1_PAD = CONTACT + 2 * R["m1.5"]


def wordline_contacts(layout):
    """Poly contacts that bring the two wordlines of a pair up to metal 1 at the array edge."""
    sketch = Sketch()
    height = 2 * PITCH_Y
    centre = PITCH_Y
    lines = [(centre - GATE_TOP, centre - GATE_BOTTOM, PAD_A), (centre + GATE_BOTTOM, centre + GATE_TOP, PAD_B)]
    for n, (bottom, top, x) in enumerate(lines):
        y = (bottom + top) // 2
        sketch.rect("poly", x - PAD_X // 2, bottom, WLCONT_WIDTH, top)
        sketch.centred("poly", x, y, PAD_X, PAD_Y)
        sketch.centred("licon", x, y, CONTACT)
        sketch.centred("mcon", x, y, CONTACT)
        sketch.centred("li", x, y, CONTACT + 2 * R["li.5"], CONTACT)
        sketch.port(f"WL{n}", "met1", sketch.centred("met1", x, y, M1_PAD))
    npc = R["licon.15"] + CONTACT // 2
    sketch.rect("npc", PAD_A - npc, lines[0][0] + (lines[0][1] - lines[0][0]) // 2 - npc,
                PAD_B + npc, lines[1][0] + (lines[1][1] - lines[1][0]) // 2 + npc)
    return sketch.realise(layout, "rom_wlcont", kdb.Box(0, 0, WLCONT_WIDTH, height), "")


def read_bits(path):
    """The tile's contents: a header of columns and rows, then one line of 0 and 1 per row, row 0 first."""
    text = Path(path).read_text().split("\n")
    try:
        columns, rows = (int(part) for part in text[0].split())
    except ValueError:
        raise tech.TechError(f"{path}:1: the header must hold the column and row counts") from None
    body = [line for line in text[1:] if line.strip()]
    if len(body) != rows:
        raise tech.TechError(f"{path}: {len(body)} rows of bits where the header gives {rows}")
    bits = []
    for number, line in enumerate(body, start=2):
        if len(line) != columns or set(line) - {"0", "1"}:
            raise tech.TechError(f"{path}:{number}: a row must hold {columns} characters 0 or 1")
        bits.append([int(bit) for bit in line])
    return bits


def bit_tile(layout, bits, name="rom_bittile"):
    """A tile of bit cells with its ground strap, wordline contacts and a substrate tap strip below.

    Bit (row, column) drives bitline BL<column> when it stores 0 and row WL<row> is high.
    Rows pair up about shared source lines, so the row count must be even.
    """
    rows, columns = len(bits), len(bits[0])
    if rows % 2:
        raise tech.TechError(f"a bit tile needs an even number of rows, not {rows}")
    cells = {value: bit(layout, value) for value in (0, 1)}
    ground = strap(layout)
    contacts = wordline_contacts(layout)
    width = WLCONT_WIDTH + STRAP_WIDTH + columns * PITCH_X
    taps = tap_strip(layout, "ptap", width)

    sketch = Sketch()
    sketch.place(taps, kdb.Trans(0, 0))
    sketch.port("VSS", *taps.ports["TAP"][0])
    base = taps.height
    tile(sketch, [[contacts] for _ in range(rows // 2)], origin=(0, base))
    tile(sketch, [[ground] for _ in range(rows)], origin=(WLCONT_WIDTH, base), flip_rows="even")
    _, area = tile(sketch, [[cells[value] for value in row] for row in bits],
                            origin=(WLCONT_WIDTH + STRAP_WIDTH, base), flip_rows="even")

    sketch.rect("lvtn", area.right - PITCH_X, area.bottom, area.right + LVTN_OVER, area.top)

    # ground strap down to the tap rail
    rail = taps.ports["TAP"][0][1]
    x = WLCONT_WIDTH + STRAP_WIDTH // 2
    sketch.rect("met1", x - STRAP // 2, rail.top - tech.GRID, x + STRAP // 2, base)

    for pair in range(rows // 2):
        for n in range(2):
            metal, box = contacts.ports[f"WL{n}"][0]
            sketch.port(f"WL{2 * pair + n}", metal, box.transformed(kdb.Trans(0, base + pair * contacts.height)))
    for column in range(columns):
        x = area.left + column * PITCH_X
        sketch.port(f"BL{column}", "met1", kdb.Box(x + BITLINE[0], base, x + BITLINE[1], area.top))

    ports = [f"BL{c}" for c in range(columns)] + [f"WL{r}" for r in range(rows)] + ["VSS"]
    frame = kdb.Box(0, 0, width, area.top)
    drawn = sketch.realise(layout, name, frame, "", labels=True)
    drawn.port_order = ports
    return drawn
