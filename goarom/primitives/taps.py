import klayout.db as kdb

from goarom import tech
from goarom.primitives.draw import Sketch, subckt
from goarom.primitives.mos import CONTACT, CONTACT_PITCH

R = tech.RULES
TAP_HEIGHT = CONTACT + 2 * R["licon.5c"]
RAIL = TAP_HEIGHT
# a contact every four contact pitches: a tap per 1.36 um is ample, and every contact is a node of the
# resistance extraction that the blocks' benches simulate
TAP_PITCH = 4 * CONTACT_PITCH


def strip_height(kind):
    if kind == "ptap":
        return TAP_HEIGHT + 2 * R["m1.2"]
    return max(R["nwell.1"], TAP_HEIGHT + 2 * R["difftap.10"])


def tap_strip(layout, kind, length, rail="met1", name=None, height=None, kit=tech.KIT):
    """A row of substrate (ptap) or n-well (ntap) taps, as long as a cell row.

    The implant, and for an ntap the n-well, fill the frame, so that strips stack on
    cell rows drawn the same way. With rail "met1" the taps join a metal 1 rail over the
    strip; with "li" only local interconnect joins them, leaving metal 1 free for bitlines.
    A smaller height than the strip's own suits a rail that a cell's n-well overlaps.
    """
    tech.check_kit(kit)
    if kind not in ("ptap", "ntap"):
        raise tech.TechError(f"unknown tap kind {kind!r}: use ptap or ntap")
    if rail not in ("met1", "li"):
        raise tech.TechError(f"unknown tap rail {rail!r}: use met1 or li")
    length = tech.nm(length) if isinstance(length, float) else length
    margin = R["difftap.10"] if kind == "ntap" else R["difftap.3"] // 2
    room = length - 2 * margin - 2 * R["licon.7"] - CONTACT
    if room < 0:
        raise tech.TechError(f"a tap strip of {length / 1000} um is too short for one contact")
    least = TAP_HEIGHT + 2 * R["psd.5a"]
    if height is not None and (height < least or height % (2 * tech.GRID)):
        raise tech.TechError(f"a tap strip must be at least {least} nm high, in steps of {2 * tech.GRID} nm")
    name = name or f"tap_{kind}_{length}_{rail}" + (f"_h{height}" if height else "")
    height = height or strip_height(kind)
    bottom = (height - TAP_HEIGHT) // 2 // tech.GRID * tech.GRID
    sketch = Sketch()

    sketch.rect("tap", margin, bottom, length - margin, bottom + TAP_HEIGHT)
    sketch.rect("psdm" if kind == "ptap" else "nsdm", 0, 0, length, height)
    if kind == "ntap":
        sketch.rect("nwell", 0, 0, length, height)

    count = room // TAP_PITCH + 1
    span = CONTACT + (count - 1) * TAP_PITCH
    first = (length - span) // 2 // tech.GRID * tech.GRID
    y = bottom + TAP_HEIGHT // 2
    for n in range(count):
        x = first + n * TAP_PITCH + CONTACT // 2
        sketch.centred("licon", x, y, CONTACT)
        if rail == "met1":
            sketch.centred("mcon", x, y, CONTACT)
    # the rail spans the strip, so that local interconnect from a cell above joins it whole
    li = sketch.rect("li", margin, y - CONTACT // 2, length - margin, y + CONTACT // 2)
    if rail == "met1":
        sketch.port("TAP", "met1", sketch.rect("met1", 0, bottom, length, bottom + RAIL))
    else:
        sketch.port("TAP", "li", li)

    frame = kdb.Box(0, 0, length, height)
    return sketch.realise(layout, name, frame, subckt(name, ["TAP"], []))
