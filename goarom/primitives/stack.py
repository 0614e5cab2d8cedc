from goarom import tech
from goarom.primitives.draw import Sketch, subckt
from goarom.primitives.mos import (BUS, CONTACT, GATE_PAD_X, GATE_PAD_Y, LI_EXTENSION, PAD_HEIGHT, STRAP, body, buses,
                                   check, contact_rows, contacts, finish, frame_top, gate_pad, npc_over)

R = tech.RULES
GATE_PAD_TOP = PAD_HEIGHT // 2 + GATE_PAD_Y // 2


def stack(layout, kind, width, length, devices=2, name=None, kit=tech.KIT):
    """Series devices on one diffusion, as in a NAND pull-down.

    Only the two ends are contacted: S on the left, joined to a metal 1 bus below, and D on
    the right, joined to one above. Gate G0 is next to S. Each gate has its own poly contact
    and metal 1 pad in a row above the drain bus, so the gates are spaced for the pads.
    """
    if int(devices) != devices or devices < 2:
        raise tech.TechError(f"a stack needs at least 2 devices, not {devices}")
    device = check(kind, width, length, 1, kit)
    name = name or f"stack_{kind}_w{device.width}_l{device.length}_n{devices}"
    sketch = Sketch(layout)
    w, l = device.width, device.length
    xm, end = device.margin, device.end
    pitch = max(l + R["poly.2"], GATE_PAD_X + R["poly.2"])
    diff_right = xm + 2 * end + devices * l + (devices - 1) * (pitch - l)
    right = diff_right + xm
    _, first, top_contact = contact_rows(w)

    source_bottom, source_top, drain_bottom, drain_top = buses(first, top_contact)
    pad_bottom = drain_top + R["m1.2"]
    bottom = source_bottom - R["m1.2"] // 2
    top = frame_top(pad_bottom + PAD_HEIGHT + R["m1.2"] // 2,
                    pad_bottom + PAD_HEIGHT // 2 + CONTACT // 2 + R["licon.15"] + R["npc.2"] // 2,
                    pad_bottom + GATE_PAD_TOP + R["poly.2"] // 2)

    sketch.rect("diff", xm, 0, diff_right, w)
    body(sketch, device, 0, bottom, right, top)

    source_x = xm + R["licon.5a"] + CONTACT // 2
    drain_x = diff_right - R["licon.5a"] - CONTACT // 2
    contacts(sketch, source_x, w)
    contacts(sketch, drain_x, w)
    sketch.rect("met1", source_x - STRAP // 2, source_bottom, source_x + STRAP // 2, top_contact + R["m1.5"])
    sketch.rect("met1", drain_x - STRAP // 2, first - R["m1.5"], drain_x + STRAP // 2, drain_top)
    sketch.port("S", "met1", sketch.rect("met1", 0, source_bottom, right, source_top))
    sketch.port("D", "met1", sketch.rect("met1", 0, drain_bottom, right, drain_top))

    centres = []
    for n in range(devices):
        x0 = xm + end + n * pitch
        metal, centre = gate_pad(sketch, x0 + l // 2, pad_bottom)
        sketch.rect("poly", x0, -R["poly.8"], x0 + l, centre[1])
        sketch.port(f"G{n}", "met1", metal)
        centres.append(centre)
    npc_over(sketch, centres)

    nodes = ["S"] + [f"N{n}" for n in range(1, devices)] + ["D"]
    lines = [device.spice(f"XM{n}", nodes[n + 1], f"G{n}", nodes[n], "B") for n in range(devices)]
    ports = ["D"] + [f"G{n}" for n in range(devices)] + ["S", "B"]
    drawn = finish(sketch, name, right, bottom, top, subckt(name, ports, lines))
    drawn.device = device
    return drawn


def pair(layout, kind, width, length, name=None, kit=tech.KIT):
    """Two equal devices mirrored about a shared source: D1 G1 S G2 D2 along one diffusion.

    The source joins a metal 1 bus below. Each drain has its own metal 1 pad over its
    contacts. The gate contacts sit in two rows above the drains, G1 below G2, so that the
    poly of G2 passes its neighbour's pad at the poly spacing.
    """
    device = check(kind, width, length, 1, kit)
    name = name or f"pair_{kind}_w{device.width}_l{device.length}"
    sketch = Sketch(layout)
    w, l = device.width, device.length
    xm, end, pitch = device.margin, device.end, device.gate_pitch
    diff_right = xm + 2 * end + 2 * l + (pitch - l)
    right = diff_right + xm
    _, first, top_contact = contact_rows(w)

    source_top = first - R["m1.5"] - R["m1.2"]
    source_bottom = source_top - BUS
    drain_top = max(top_contact + R["m1.5"], first - R["m1.5"] + PAD_HEIGHT)
    pad_centre = PAD_HEIGHT // 2
    rows = [max(drain_top + R["m1.2"],
                w + R["licon.14"] - (pad_centre - CONTACT // 2),
                top_contact + LI_EXTENSION + R["li.3"] - (pad_centre - CONTACT // 2 - LI_EXTENSION))]
    rows.append(rows[0] + max(PAD_HEIGHT + R["m1.2"], GATE_PAD_Y + R["poly.2"]))
    bottom = source_bottom - R["m1.2"] // 2
    top = frame_top(rows[1] + PAD_HEIGHT + R["m1.2"] // 2,
                    rows[1] + PAD_HEIGHT // 2 + CONTACT // 2 + R["licon.15"] + R["npc.2"] // 2,
                    rows[1] + GATE_PAD_TOP + R["poly.2"] // 2)

    sketch.rect("diff", xm, 0, diff_right, w)
    body(sketch, device, 0, bottom, right, top)

    regions = [xm + R["licon.5a"] + CONTACT // 2 + n * pitch for n in range(3)]
    for x in regions:
        contacts(sketch, x, w)
    sketch.rect("met1", regions[1] - STRAP // 2, source_bottom, regions[1] + STRAP // 2, top_contact + R["m1.5"])
    sketch.port("S", "met1", sketch.rect("met1", 0, source_bottom, right, source_top))
    for n, x in ((1, regions[0]), (2, regions[2])):
        sketch.port(f"D{n}", "met1", sketch.rect("met1", x - STRAP // 2, first - R["m1.5"], x + STRAP // 2, drain_top))

    centres = []
    for n in range(2):
        x0 = xm + end + n * pitch
        metal, centre = gate_pad(sketch, x0 + l // 2, rows[n])
        sketch.rect("poly", x0, -R["poly.8"], x0 + l, centre[1])
        sketch.port(f"G{n + 1}", "met1", metal)
        centres.append(centre)
    npc_over(sketch, centres)

    lines = [device.spice("XM1", "D1", "G1", "S", "B"), device.spice("XM2", "D2", "G2", "S", "B")]
    drawn = finish(sketch, name, right, bottom, top, subckt(name, ["D1", "D2", "G1", "G2", "S", "B"], lines))
    drawn.device = device
    return drawn
