"""Balanced column multiplexer: a pass-nfet tree with one select pair per level and a precharged node at every merge."""

import klayout.db as kdb

from goarom import tech
from goarom.cells.bitcell import PITCH_X
from goarom.primitives.draw import Sketch, subckt
from goarom.primitives.mos import CONTACT
from goarom.primitives.taps import tap_strip

R = tech.RULES
WIDTH = 420
LENGTH = 150
P_LENGTH = 350
WIRE = CONTACT + 2 * R["m1.4"]
PAD = 320
LI_PAD = (CONTACT + 2 * R["li.5"], CONTACT)
# a device from its drain contact: gate centre, then source contact
TO_GATE = CONTACT // 2 + R["licon.11"] + LENGTH // 2
# the odd child's gate sits low enough that neither device's diffusion meets the other line
LINE_STEP = TO_GATE + CONTACT // 2 + R["licon.5a"] + R["poly.4"] + LENGTH // 2
DIFF_END = CONTACT // 2 + R["licon.5a"]
GATE_PAD = (CONTACT + 2 * R["licon.8a"], CONTACT + 2 * R["licon.8"])
PAD_X = GATE_PAD[0] // 2 + R["poly.2"] // 2
LEFT = PAD_X + LI_PAD[0] // 2 + R["li.3"] + LI_PAD[0] // 2 - PITCH_X // 2 + tech.GRID
# the precharge via sits on the merge, level with its top, so that no notch opens beside it
VIA_DROP = PAD // 2 - WIRE // 2
STUB = R["via.1a"] + 2 * R["via.5a"]


def _node_x(level, index):
    """Centre of node index of a level, level 0 being the inputs."""
    return LEFT + PITCH_X * (2 ** level) * (2 * index + 1) // 2


def _contact(sketch, x, y):
    sketch.centred("licon", x, y, CONTACT)
    sketch.centred("li", x, y, *LI_PAD)
    sketch.centred("mcon", x, y, CONTACT)


def _via(sketch, x, y):
    sketch.centred("met1", x, y, PAD)
    sketch.centred("via", x, y, R["via.1a"])


def colmux(layout, levels=2, name=None):
    """A tree of 2**levels inputs IN<m> at the bitline pitch into OUT.

    Level l joins pairs of level l-1 nodes through pass nfets gated by S<l-1>B for the even
    child and S<l-1> for the odd one, so input m passes when the select bits spell m. The
    odd child's device sits one line step below the even one's, and its incoming wire is
    one line step longer while its outgoing one is that much shorter, so every input has
    the same wire path to OUT. Each merged node has a precharge pfet to VDD gated by PCB,
    joined to it through metal 2.
    """
    if levels not in (1, 2, 3):
        raise tech.TechError(f"a column mux here has 1 to 3 levels, not {levels}")
    name = name or f"rom_colmux{2 ** levels}"
    inputs = 2 ** levels
    sketch = Sketch(layout)
    right = LEFT + inputs * PITCH_X + R["difftap.3"] // 2

    # bands from the top down, y negative until the final shift
    top = 0
    drain = top - R["difftap.3"] // 2 - DIFF_END
    bands = []
    for level in range(1, levels + 1):
        even_gate = drain - TO_GATE
        odd_gate = even_gate - LINE_STEP
        node = odd_gate - TO_GATE
        bands.append((drain, even_gate, odd_gate, node))
        drain = node - DIFF_END - R["difftap.3"] - DIFF_END

    lines = []
    input_bottoms = {}
    for level, (drain_y, even_gate, odd_gate, node_y) in enumerate(bands, start=1):
        for index in range(inputs >> (level - 1)):
            x = _node_x(level - 1, index)
            odd = index % 2
            gate = odd_gate if odd else even_gate
            d, s = gate + TO_GATE, gate - TO_GATE
            sketch.rect("diff", x - WIDTH // 2, s - DIFF_END, x + WIDTH // 2, d + DIFF_END)
            _contact(sketch, x, d)
            _contact(sketch, x, s)
            # incoming wire from the child node above, ending past its drain contact
            above = top if level == 1 else bands[level - 2][3]
            wire = sketch.rect("met1", x - WIRE // 2, d - CONTACT // 2 - R["m1.5"], x + WIRE // 2, above)
            if level == 1:
                input_bottoms[index] = wire.bottom
            # outgoing wire down to the node level
            sketch.rect("met1", x - WIRE // 2, node_y, x + WIRE // 2, s + CONTACT // 2 + R["m1.5"])
            child = f"IN{index}" if level == 1 else f"N{level - 1}_{index}"
            parent = f"N{level}_{index // 2}" if level < levels else "OUT"
            select = f"S{level - 1}" + ("" if odd else "B")
            lines.append(f"XM{level}_{index} {child} {select} {parent} VSS {tech.DEVICES['nfet']} "
                         f"w={WIDTH / 1000:g} l={LENGTH / 1000:g}")
        for index in range(inputs >> level):
            left, far = _node_x(level - 1, 2 * index), _node_x(level - 1, 2 * index + 1)
            reach = WIRE // 2 + R["m1.5"] - R["m1.4"]
            sketch.rect("met1", left - reach, node_y - WIRE // 2, far + reach, node_y + WIRE // 2)
        for y, suffix in ((even_gate, "B"), (odd_gate, "")):
            sketch.rect("poly", PAD_X, y - LENGTH // 2, right, y + LENGTH // 2)
            sketch.port(f"S{level - 1}{suffix}", "met1", _gate_contact(sketch, y))
    bottom_node = bands[-1][3]
    n_bottom = min(bottom_node - DIFF_END - R["difftap.3"] + R["m1.2"], bottom_node - VIA_DROP - PAD // 2)
    sketch.rect("nsdm", 0, n_bottom, right, top)
    sketch.rect("lvtn", 0, n_bottom, right, top)
    # each input pin stays on its drawn wire, centred where the macro lands a via
    for index in range(inputs):
        x, centre = _node_x(0, index), top - WIRE
        half = min(WIRE, centre - input_bottoms[index])
        sketch.port(f"IN{index}", "met1", kdb.Box(x - WIRE // 2, centre - half, x + WIRE // 2, centre + half))
    out_x = _node_x(levels, 0)
    sketch.port("OUT", "met1", kdb.Box(out_x - WIRE // 2, bottom_node - WIRE // 2, out_x + WIRE // 2, bottom_node + WIRE // 2))

    # substrate taps, then a row of precharge pfets over n-well taps
    ground = tap_strip(layout, "ptap", right)
    ground_y = n_bottom - ground.height
    sketch.place(ground, kdb.Trans(0, ground_y))
    sketch.port("VSS", "met1", ground.ports["TAP"][0][1].moved(0, ground_y))
    well_top = ground_y
    pfet_drain = well_top - R["difftap.8"] - DIFF_END
    pfet_gate = pfet_drain - CONTACT // 2 - R["licon.11"] - P_LENGTH // 2
    pfet_source = pfet_gate - P_LENGTH // 2 - R["licon.11"] - CONTACT // 2
    supply = tap_strip(layout, "ntap", right, height=2 * (CONTACT // 2 + R["licon.5c"] + R["psd.5a"]))
    supply_top = pfet_source - DIFF_END - R["difftap.3"] + (supply.height - (CONTACT + 2 * R["licon.5c"])) // 2
    supply_y = supply_top - supply.height
    nodes = [(level, index) for level in range(1, levels + 1) for index in range(inputs >> level)]
    for level, index in nodes:
        x = _node_x(level, index)
        node_y = bands[level - 1][3]
        net = f"N{level}_{index}" if level < levels else "OUT"
        sketch.rect("diff", x - WIDTH // 2, pfet_source - DIFF_END, x + WIDTH // 2, pfet_drain + DIFF_END)
        _contact(sketch, x, pfet_drain)
        sketch.centred("licon", x, pfet_source, CONTACT)
        sketch.rect("li", x - CONTACT // 2, supply_y + supply.height // 2, x + CONTACT // 2,
                    pfet_source + CONTACT // 2 + R["li.5"] + tech.GRID)
        # the node's own wire below its merge carries the via, clear of the children's wires
        via_y = node_y - VIA_DROP
        _via(sketch, x, via_y)
        _via(sketch, x, pfet_drain)
        sketch.rect("met2", x - STUB // 2, pfet_drain - PAD // 2, x + STUB // 2, via_y + PAD // 2)
        lines.append(f"XP{level}_{index} {net} PCB VDD VDD {tech.DEVICES['pfet']} w={WIDTH / 1000:g} l={P_LENGTH / 1000:g}")
    sketch.rect("poly", PAD_X, pfet_gate - P_LENGTH // 2, right, pfet_gate + P_LENGTH // 2)
    sketch.port("PCB", "met1", _gate_contact(sketch, pfet_gate))
    sketch.rect("nwell", 0, supply_y - R["difftap.10"], right, well_top)
    sketch.rect("psdm", 0, supply_top, right, well_top)
    sketch.rect("lvtn", 0, supply_top, right, well_top)
    sketch.place(supply, kdb.Trans(0, supply_y))
    sketch.port("VDD", "met1", supply.ports["TAP"][0][1].moved(0, supply_y))

    # npc over the column of select contacts, and over the precharge gate's contact
    gates = [y for band in bands for y in band[1:3]]
    grow = CONTACT // 2 + R["licon.15"]
    sketch.rect("npc", PAD_X - grow, min(gates) - grow, PAD_X + grow, max(gates) + grow)
    sketch.rect("npc", PAD_X - grow, pfet_gate - grow, PAD_X + grow, pfet_gate + grow)

    bottom = supply_y - R["difftap.10"]
    sketch.shift(0, -bottom)
    ports = [f"IN{n}" for n in range(inputs)] + ["OUT"] + [f"S{n}{s}" for n in range(levels) for s in ("", "B")]
    ports += ["PCB", "VDD", "VSS"]
    frame = kdb.Box(0, 0, right, top - bottom)
    return sketch.realise(layout, name, frame, subckt(name, ports, lines), labels=True)


def _gate_contact(sketch, y):
    """A select line's poly contact at the left edge, brought to a metal 1 pad."""
    sketch.centred("poly", PAD_X, y, *GATE_PAD)
    sketch.centred("licon", PAD_X, y, CONTACT)
    sketch.centred("li", PAD_X, y, *LI_PAD)
    sketch.centred("mcon", PAD_X, y, CONTACT)
    return sketch.centred("met1", PAD_X, y, PAD)
