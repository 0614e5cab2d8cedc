import klayout.db as kdb

from goarom import tech
from goarom.primitives.draw import Sketch, subckt
from goarom.primitives.mos import CONTACT
from goarom.primitives.taps import TAP_PITCH

R = tech.RULES
TAP = CONTACT + 2 * R["licon.5c"]
# clear space between a ring's tap and the frames it encloses, for frames whose metal 1 reaches their edge
CLEARANCE = R["m1.2"]


def ring_margin(kind):
    return R["difftap.10"] if kind == "ntap" else R["psd.5a"]


def _side_contacts(length):
    """Contact centres along one side, the first and last a corner's."""
    count = max(1, (length - CONTACT) // TAP_PITCH)
    step = (length - CONTACT) // count // tech.GRID * tech.GRID if count else 0
    return [CONTACT // 2 + n * step for n in range(count)] + [length - CONTACT // 2]


def guard_ring(layout, kind, inner_width, inner_height, name=None, rail="met1", kit=tech.KIT):
    """A closed ring of substrate (ptap) or n-well (ntap) taps around a clear inner area.

    The ring is a tap ring with contacts all round under closed local interconnect and,
    with rail "met1", a closed metal 1 ring; with rail "li" metal 1 may cross it. An ntap
    ring sits in an n-well that fills the whole frame, so the ring ties the well of
    everything inside it. inner is the clear area, in the ring's frame.
    """
    tech.check_kit(kit)
    if kind not in ("ptap", "ntap"):
        raise tech.TechError(f"unknown ring kind {kind!r}: use ptap or ntap")
    for size in (inner_width, inner_height):
        if size < R["difftap.3"] or not tech.on_grid(size):
            raise tech.TechError(f"ring inner size {size} nm must be on the grid and at least {R['difftap.3']} nm")
    if rail not in ("met1", "li"):
        raise tech.TechError(f"unknown ring rail {rail!r}: use met1 or li")
    name = name or f"ring_{kind}_{inner_width}x{inner_height}" + ("_li" if rail == "li" else "")
    margin = ring_margin(kind)
    outer_w, outer_h = inner_width + 2 * TAP, inner_height + 2 * TAP
    width, height = outer_w + 2 * margin, outer_h + 2 * margin
    sketch = Sketch(layout)

    def band(layer, grow, left, bottom, right, top):
        sketch.rect(layer, left - grow, bottom - grow, right + grow, top + grow)

    x0, y0, x1, y1 = margin, margin, margin + outer_w, margin + outer_h
    implant = "psdm" if kind == "ptap" else "nsdm"
    for left, bottom, right, top in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
                                     (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)):
        sketch.rect("tap", left, bottom, right, top)
        band(implant, R["psd.5a"], left, bottom, right, top)
        if rail == "met1":
            sketch.rect("met1", left, bottom, right, top)
        band("li", R["li.5"] - (TAP - CONTACT) // 2, left, bottom, right, top)
    if kind == "ntap":
        sketch.rect("nwell", 0, 0, width, height)

    # corner contacts sit in from the ends of the rows to keep licon.7 along the row
    offset = R["licon.7"]
    along_x = _side_contacts(outer_w - 2 * offset)
    along_y = _side_contacts(outer_h - 2 * offset)
    centres = {(x0 + offset + x, y) for x in along_x for y in (y0 + TAP // 2, y1 - TAP // 2)}
    centres |= {(x, y0 + offset + y) for y in along_y[1:-1] for x in (x0 + TAP // 2, x1 - TAP // 2)}
    for x, y in sorted(centres):
        sketch.centred("licon", x, y, CONTACT)
        if rail == "met1":
            sketch.centred("mcon", x, y, CONTACT)

    sketch.port("RING", rail, kdb.Box(x0, y0, x1, y0 + TAP))
    frame = kdb.Box(0, 0, width, height)
    drawn = sketch.realise(layout, name, frame, subckt(name, ["RING"], []))
    drawn.kind = kind
    drawn.tap_box = kdb.Box(x0, y0, x1, y1)
    drawn.inner = kdb.Box(x0 + TAP, y0 + TAP, x1 - TAP, y1 - TAP)
    return drawn


def ring_around(layout, kind, frames):
    """A ring sized to enclose child frames of the given width and height with the clearance."""
    width, height = frames
    return guard_ring(layout, kind, width + 2 * CLEARANCE, height + 2 * CLEARANCE)
