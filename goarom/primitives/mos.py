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
    """How many contacts fit across a finger, and the offset of the first."""
    room = width - 2 * R["licon.5c"] - CONTACT
    count = max(0, room) // CONTACT_PITCH + 1
    stack = CONTACT + (count - 1) * CONTACT_PITCH
    return count, (width - stack) // 2 // tech.GRID * tech.GRID


def fingers_spice(device, d, g, s, b):
    return [f"XM{n} {d} {g} {s} {b} {device.model} w={device.width / 1000:g} l={device.length / 1000:g}"
            for n in range(device.fingers)]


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
    sketch = Sketch()
    w, l, nf = device.width, device.length, device.fingers
    xm, pitch, end = device.margin, device.gate_pitch, device.end

    diff_right = xm + 2 * end + nf * l + (nf - 1) * (pitch - l)
    frame_right = diff_right + xm
    if frame_width is not None:
        if frame_width < frame_right:
            raise tech.TechError(f"frame width {frame_width} nm is under the device's own {frame_right} nm")
        frame_right = frame_width
    count, first = contact_rows(w)
    stack = CONTACT + (count - 1) * CONTACT_PITCH
    top_contact = first + stack

    # buses below and above the diffusion
    source_top = first - R["m1.5"] - R["m1.2"]
    source_bottom = source_top - BUS
    drain_bottom = top_contact + R["m1.5"] + R["m1.2"]
    drain_top = drain_bottom + BUS
    gate_bottom = drain_top + R["m1.2"]
    gate_top = gate_bottom + BUS
    gate_contact = gate_bottom + R["m1.4"]
    bar_bottom = gate_contact - R["licon.8"]
    bar_top = gate_contact + CONTACT + R["licon.8"]
    npc_bottom = gate_contact - R["licon.15"]
    npc_top = gate_contact + CONTACT + R["licon.15"]
    frame_bottom = source_bottom - R["m1.2"] // 2
    frame_top = max(gate_top + R["m1.2"] // 2, npc_top + R["npc.2"] // 2, bar_top + R["poly.2"] // 2)
    frame_top = tech.snap_up(frame_top)
    frame_bottom = -tech.snap_up(-frame_bottom)

    diff = "diff"
    implant = "nsdm" if kind == "nfet" else "psdm"
    sketch.rect(diff, xm, 0, diff_right, w)
    sketch.rect(implant, 0, frame_bottom, frame_right, frame_top)
    sketch.rect("lvtn", 0, frame_bottom, frame_right, frame_top)
    if kind == "pfet":
        sketch.rect("nwell", 0, frame_bottom, frame_right, frame_top)

    # source and drain contacts
    for region in range(nf + 1):
        x = xm + R["licon.5a"] + CONTACT // 2 + region * pitch
        for row in range(count):
            y = first + row * CONTACT_PITCH + CONTACT // 2
            sketch.centred("licon", x, y, CONTACT)
            sketch.centred("mcon", x, y, CONTACT)
        li_extension = R["li.5"] + tech.GRID
        sketch.rect("li", x - CONTACT // 2, first - li_extension, x + CONTACT // 2, top_contact + li_extension)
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
    sketch.rect("poly", 0, bar_bottom, frame_right, bar_top)
    for x in gates:
        sketch.centred("licon", x, gate_contact + CONTACT // 2, CONTACT)
        sketch.centred("mcon", x, gate_contact + CONTACT // 2, CONTACT)
    sketch.rect("li", gates[0] - CONTACT // 2 - R["li.5"], gate_contact, gates[-1] + CONTACT // 2 + R["li.5"],
                gate_contact + CONTACT)
    sketch.rect("npc", gates[0] - CONTACT // 2 - R["licon.15"], npc_bottom, gates[-1] + CONTACT // 2 + R["licon.15"],
                npc_top)

    source = sketch.rect("met1", 0, source_bottom, frame_right, source_top)
    drain = sketch.rect("met1", 0, drain_bottom, frame_right, drain_top)
    gate = sketch.rect("met1", 0, gate_bottom, frame_right, gate_top)
    sketch.port("S", "met1", source)
    sketch.port("D", "met1", drain)
    sketch.port("G", "met1", gate)

    sketch.shift(0, -frame_bottom)
    frame = kdb.Box(0, 0, frame_right, frame_top - frame_bottom)
    spice = subckt(name, ["D", "G", "S", "B"], fingers_spice(device, "D", "G", "S", "B"))
    drawn = sketch.realise(layout, name, frame, spice)
    drawn.device = device
    return drawn
