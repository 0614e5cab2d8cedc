import dataclasses

import klayout.db as kdb

from goarom import tech
from goarom.primitives.draw import Sketch, subckt

R = tech.RULES
CONTACT = R["licon.1"]
# licon and mcon share one pitch so that they can be stacked
CONTACT_PITCH = CONTACT + max(R["licon.2"], R["ct.2"])
STRAP = CONTACT + 2 * R["m1.4"]
BUS = STRAP
# a lone metal 1 pad over one contact, tall enough for the minimum area
PAD_HEIGHT = 10 * -(-R["m1.6"] // (10 * STRAP))
GATE_PAD_X = CONTACT + 2 * R["licon.8"]
GATE_PAD_Y = CONTACT + 2 * R["licon.8a"]
LI_EXTENSION = R["li.5"] + tech.GRID


@dataclasses.dataclass(frozen=True)
class Mos:
    kind: str
    width: int
    length: int
    fingers: int

    @property
    def model(self):
        return tech.DEVICES[self.kind]

    @property
    def margin(self):
        """Diffusion to frame, half the diffusion spacing, or the n-well enclosure for a pfet."""
        return R["difftap.8"] if self.kind == "pfet" else R["difftap.3"] // 2

    @property
    def gate_pitch(self):
        return self.length + 2 * R["licon.11"] + CONTACT

    @property
    def end(self):
        return max(R["licon.11"] + CONTACT + R["licon.5a"], R["poly.7"])

    def spice(self, name, d, g, s, b):
        return f"{name} {d} {g} {s} {b} {self.model} w={self.width / 1000:g} l={self.length / 1000:g}"


def check(kind, width, length, fingers, kit=tech.KIT):
    tech.check_kit(kit)
    if kind not in tech.DEVICES:
        raise tech.TechError(f"unknown device kind {kind!r}: use one of {', '.join(tech.DEVICES)}")
    w, l = tech.nm(width), tech.nm(length)
    if w < tech.MIN_WIDTH[kind]:
        raise tech.TechError(f"{tech.DEVICES[kind]} width {width} um is under the {tech.MIN_WIDTH[kind] / 1000} um minimum")
    if l < tech.MIN_LENGTH[kind]:
        raise tech.TechError(f"{tech.DEVICES[kind]} length {length} um is under the {tech.MIN_LENGTH[kind] / 1000} um minimum")
    if int(fingers) != fingers or fingers < 1:
        raise tech.TechError(f"finger count {fingers} must be a whole number of at least 1")
    return Mos(kind, w, l, int(fingers))


def contact_rows(width):
    """How many contacts fit across a finger, the offset of the first and the top of the last."""
    room = width - 2 * R["licon.5c"] - CONTACT
    count = max(0, room) // CONTACT_PITCH + 1
    stack = CONTACT + (count - 1) * CONTACT_PITCH
    first = (width - stack) // 2 // tech.GRID * tech.GRID
    return count, first, first + stack


def contacts(sketch, x, width):
    """A column of stacked licon and mcon across a diffusion region, with local interconnect over it."""
    count, first, top = contact_rows(width)
    for row in range(count):
        y = first + row * CONTACT_PITCH + CONTACT // 2
        sketch.centred("licon", x, y, CONTACT)
        sketch.centred("mcon", x, y, CONTACT)
    sketch.rect("li", x - CONTACT // 2, first - LI_EXTENSION, x + CONTACT // 2, top + LI_EXTENSION)
    return first, top


def gate_pad(sketch, x, bottom):
    """A poly contact brought to a metal 1 pad whose bottom edge is given; npc is left to the caller."""
    y = bottom + PAD_HEIGHT // 2
    sketch.centred("poly", x, y, GATE_PAD_X, GATE_PAD_Y)
    sketch.centred("licon", x, y, CONTACT)
    sketch.centred("mcon", x, y, CONTACT)
    sketch.centred("li", x, y, CONTACT, CONTACT + 2 * LI_EXTENSION)
    metal = sketch.centred("met1", x, y, STRAP, PAD_HEIGHT)
    return metal, (x, y)


def npc_over(sketch, centres):
    """One npc shape over a group of poly contacts, so that no two npc shapes come closer than npc.2."""
    grow = CONTACT // 2 + R["licon.15"]
    xs, ys = [x for x, _ in centres], [y for _, y in centres]
    sketch.rect("npc", min(xs) - grow, min(ys) - grow, max(xs) + grow, max(ys) + grow)


def body(sketch, device, left, bottom, right, top):
    sketch.rect("nsdm" if device.kind == "nfet" else "psdm", left, bottom, right, top)
    sketch.rect("lvtn", left, bottom, right, top)
    if device.kind == "pfet":
        sketch.rect("nwell", left, bottom, right, top)


def frame_top(*limits):
    return tech.snap_up(max(limits))


def finish(sketch, name, right, bottom, top, spice):
    """Moves the sketch so that its frame starts at the origin, then makes the cell."""
    bottom = -tech.snap_up(-bottom)
    sketch.shift(0, -bottom)
    return sketch.realise(sketch.layout, name, kdb.Box(0, 0, right, top - bottom), spice)


def buses(first, top_contact):
    """Source bus below the diffusion and drain bus above it, clear of the straps of the other net."""
    source_top = first - R["m1.5"] - R["m1.2"]
    drain_bottom = top_contact + R["m1.5"] + R["m1.2"]
    return source_top - BUS, source_top, drain_bottom, drain_bottom + BUS


def fingers_spice(device, d, g, s, b):
    return [device.spice(f"XM{n}", d, g, s, b) for n in range(device.fingers)]


def mos(layout, kind, width, length, fingers=1, name=None, frame_width=None, kit=tech.KIT):
    """A multi-finger lvt MOS with shared diffusion, drawn from its source.

    Even diffusion regions are sources and odd ones drains. The sources join on a metal 1
    bus below the diffusion, the drains on one above, and the gates on a poly bar above
    that with a metal 1 bus over it. Buses and the poly bar span the frame, so that copies
    abut on the frame's pitch. A frame_width wider than the device's own pads the frame
    on the right, so that devices of a row can share one pitch. The body is left to the
    caller's taps.
    """
    device = check(kind, width, length, fingers, kit)
    name = name or f"mos_{kind}_w{device.width}_l{device.length}_f{device.fingers}" + (f"_p{frame_width}" if frame_width else "")
    sketch = Sketch(layout)
    w, l, nf = device.width, device.length, device.fingers
    xm, pitch, end = device.margin, device.gate_pitch, device.end

    diff_right = xm + 2 * end + nf * l + (nf - 1) * (pitch - l)
    right = diff_right + xm
    if frame_width is not None:
        if frame_width < right:
            raise tech.TechError(f"frame width {frame_width} nm is under the device's own {right} nm")
        right = frame_width
    _, first, top_contact = contact_rows(w)

    source_bottom, source_top, drain_bottom, drain_top = buses(first, top_contact)
    gate_bottom = drain_top + R["m1.2"]
    gate_top = gate_bottom + BUS
    gate_contact = gate_bottom + R["m1.4"]
    bar_bottom = gate_contact - R["licon.8"]
    bar_top = gate_contact + CONTACT + R["licon.8"]
    npc_top = gate_contact + CONTACT + R["licon.15"]
    bottom = source_bottom - R["m1.2"] // 2
    top = frame_top(gate_top + R["m1.2"] // 2, npc_top + R["npc.2"] // 2, bar_top + R["poly.2"] // 2)

    sketch.rect("diff", xm, 0, diff_right, w)
    body(sketch, device, 0, bottom, right, top)

    for region in range(nf + 1):
        x = xm + R["licon.5a"] + CONTACT // 2 + region * pitch
        contacts(sketch, x, w)
        if region % 2 == 0:
            sketch.rect("met1", x - STRAP // 2, source_bottom, x + STRAP // 2, top_contact + R["m1.5"])
        else:
            sketch.rect("met1", x - STRAP // 2, first - R["m1.5"], x + STRAP // 2, drain_top)

    # gates and their bar
    gates = []
    for finger in range(nf):
        x0 = xm + end + finger * pitch
        sketch.rect("poly", x0, -R["poly.8"], x0 + l, bar_top)
        gates.append(x0 + l // 2)
    sketch.rect("poly", 0, bar_bottom, right, bar_top)
    for x in gates:
        sketch.centred("licon", x, gate_contact + CONTACT // 2, CONTACT)
        sketch.centred("mcon", x, gate_contact + CONTACT // 2, CONTACT)
    sketch.rect("li", gates[0] - CONTACT // 2 - R["li.5"], gate_contact, gates[-1] + CONTACT // 2 + R["li.5"],
                gate_contact + CONTACT)
    sketch.rect("npc", gates[0] - CONTACT // 2 - R["licon.15"], gate_contact - R["licon.15"],
                gates[-1] + CONTACT // 2 + R["licon.15"], npc_top)

    sketch.port("S", "met1", sketch.rect("met1", 0, source_bottom, right, source_top))
    sketch.port("D", "met1", sketch.rect("met1", 0, drain_bottom, right, drain_top))
    sketch.port("G", "met1", sketch.rect("met1", 0, gate_bottom, right, gate_top))

    spice = subckt(name, ["D", "G", "S", "B"], fingers_spice(device, "D", "G", "S", "B"))
    drawn = finish(sketch, name, right, bottom, top, spice)
    drawn.device = device
    return drawn
