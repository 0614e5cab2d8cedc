"""Clocked bitline precharge: a pfet of several fingers stacked along each bitline."""

import klayout.db as kdb

from goarom import tech
from goarom.cells.bitcell import LVTN_OVER, PITCH_X
from goarom.primitives.draw import Sketch, subckt
from goarom.primitives.mos import CONTACT, check
from goarom.primitives.taps import tap_strip

R = tech.RULES
WIDTH = PITCH_X - R["difftap.3"]
LENGTH = 350
NARROW = R["m1.1"]
PAD = (CONTACT + 2 * R["m1.4"], CONTACT + 2 * R["m1.5"])
VIA_PAD = 320
CENTRE = PITCH_X // 2
# the n-well stops far enough short of the frame for an nfet of the bit array beyond it
WELL_CLEAR = R["difftap.9"] - R["difftap.3"] // 2


def column(layout, fingers=10):
    """One column of the precharge: bitline down the middle, supply straps on both edges.

    Fingers run across the column and share the diffusion along it. Even regions are
    sources, tied by local interconnect across the row to the supply straps; odd regions
    are drains under the bitline. The gates are poly lines across the whole row.
    """
    check("pfet", WIDTH / 1000, LENGTH / 1000, fingers)
    if fingers < 10:
        raise tech.TechError(f"the precharge needs at least ten fingers, not {fingers}")
    sketch = Sketch(layout)
    pitch = LENGTH + 2 * R["licon.11"] + CONTACT
    end = R["licon.11"] + CONTACT + R["licon.5a"]
    bottom = R["difftap.8"]
    top = bottom + 2 * end + fingers * LENGTH + (fingers - 1) * (pitch - LENGTH)
    height = top + R["difftap.8"] + WELL_CLEAR

    sketch.rect("diff", CENTRE - WIDTH // 2, bottom, CENTRE + WIDTH // 2, top)
    sketch.rect("nwell", 0, 0, PITCH_X, top + R["difftap.8"])
    sketch.rect("psdm", 0, 0, PITCH_X, top + R["psd.5a"])
    lvtn_top = top + R["psd.5a"]
    sketch.rect("lvtn", 0, 0, PITCH_X, lvtn_top)
    # narrow bitline and straps; each widens over its own contacts
    sketch.rect("met1", CENTRE - NARROW // 2, 0, CENTRE + NARROW // 2, height)
    for x in (0, PITCH_X):
        sketch.rect("met1", x - NARROW // 2, 0, x + NARROW // 2, height)
    gates = []
    for region in range(fingers + 1):
        y = bottom + R["licon.5a"] + CONTACT // 2 + region * pitch
        sketch.centred("licon", CENTRE, y, CONTACT)
        if region % 2:
            sketch.centred("li", CENTRE, y, CONTACT + 2 * R["li.5"], CONTACT)
            sketch.centred("mcon", CENTRE, y, CONTACT)
            sketch.centred("met1", CENTRE, y, *PAD)
        else:
            sketch.rect("li", -CONTACT // 2, y - CONTACT // 2, PITCH_X + CONTACT // 2, y + CONTACT // 2)
            for x in (0, PITCH_X):
                sketch.centred("mcon", x, y, CONTACT)
                sketch.centred("met1", x, y, *PAD)
        if region < fingers:
            gate = y + CONTACT // 2 + R["licon.11"]
            sketch.rect("poly", 0, gate, PITCH_X, gate + LENGTH)
            gates.append((gate, gate + LENGTH))
    drawn = sketch.realise(layout, f"rom_precharge_col_f{fingers}", kdb.Box(0, 0, PITCH_X, height), "")
    drawn.gates = gates
    drawn.lvtn_top = lvtn_top
    return drawn


def precharge(layout, columns=4, fingers=10, name="rom_precharge"):
    """A precharge row of several columns over its n-well tap strip.

    PCB low charges every bitline to VDD. The gate lines meet a poly strap at the left end,
    where one contact brings them to metal 1. The supply straps reach a metal 2 rail over
    the tap strip.
    """
    unit = column(layout, fingers)
    # the gate contact sits far enough left of the first supply strap for li.3 and m1.2
    poly_x = (CONTACT + 2 * R["licon.8"]) // 2 + R["poly.2"] // 2 + tech.GRID
    strap_x = poly_x + 400
    width = strap_x + columns * PITCH_X + VIA_PAD
    taps = tap_strip(layout, "ntap", width, rail="li")
    sketch = Sketch(layout)
    sketch.place(taps, kdb.Trans(0, 0))
    base = taps.height
    for n in range(columns):
        sketch.place(unit, kdb.Trans(strap_x + n * PITCH_X, base))

    # supply straps down over the taps, then up to the rail
    rail_y = taps.height // 2
    for n in range(columns + 1):
        x = strap_x + n * PITCH_X
        sketch.rect("met1", x - NARROW // 2, rail_y, x + NARROW // 2, base)
        sketch.centred("mcon", x, rail_y, CONTACT)
        sketch.centred("met1", x, rail_y, VIA_PAD)
        sketch.centred("via", x, rail_y, R["via.1a"])
    rail = sketch.rect("met2", 0, rail_y - VIA_PAD // 2, width, rail_y + VIA_PAD // 2)
    sketch.rect("nwell", 0, 0, width, base + unit.height - WELL_CLEAR)
    sketch.rect("lvtn", strap_x - LVTN_OVER, base, strap_x + columns * PITCH_X + LVTN_OVER, base + unit.lvtn_top)
    sketch.port("VDD", "met2", rail)

    # gate strap and its contact
    first, last = unit.gates[0][0] + base, unit.gates[-1][1] + base
    sketch.rect("poly", poly_x - CONTACT // 2 - R["licon.8"], first, strap_x, last)
    contact_y = (first + last) // 2
    sketch.centred("poly", poly_x, contact_y, CONTACT + 2 * R["licon.8"], CONTACT + 2 * R["licon.8a"])
    sketch.centred("licon", poly_x, contact_y, CONTACT)
    sketch.centred("li", poly_x, contact_y, CONTACT, CONTACT + 2 * R["li.5"])
    sketch.centred("mcon", poly_x, contact_y, CONTACT)
    sketch.centred("npc", poly_x, contact_y, CONTACT + 2 * R["licon.15"])
    sketch.port("PCB", "met1", sketch.centred("met1", poly_x, contact_y, PAD[0], 370))

    for n in range(columns):
        x = strap_x + n * PITCH_X + CENTRE
        sketch.port(f"BL{n}", "met1", kdb.Box(x - NARROW // 2, base + unit.height - 290, x + NARROW // 2, base + unit.height))
    ports = [f"BL{n}" for n in range(columns)] + ["PCB", "VDD"]
    lines = [f"XM{n}_{f} BL{n} PCB VDD VDD {tech.DEVICES['pfet']} w={WIDTH / 1000:g} l={LENGTH / 1000:g}"
             for n in range(columns) for f in range(fingers)]
    frame = kdb.Box(0, 0, width, base + unit.height)
    return sketch.realise(layout, name, frame, subckt(name, ports, lines), labels=True)
