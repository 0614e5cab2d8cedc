"""Predecoder, row decoder and wordline driver, each a gate row four bit rows high."""

import klayout.db as kdb

from goarom import tech
from goarom.cells.logic import M1_PAD, gate_row, inverter, nand
from goarom.primitives.draw import Sketch, subckt

R = tech.RULES
# standby-off pull-ups on no timing path are drawn long
LONG = 500
VIA2_PAD = R["via2.1a"] + 2 * R["via2.5"]
M3_TRACK = R["via2.1a"] + 2 * R["via2.5"]
M3_PITCH = M3_TRACK + R["m3.2"]


def rowdec(layout, inputs=3, name="rom_rowdec"):
    """The AND of one line from each predecode group: a NAND and an inverter, output X."""
    nets = ["A", "B", "C"][:inputs]
    stages = [nand("nand", nets, "XB"), inverter("inv", "XB", "X")]
    return gate_row(layout, name, stages, nets + ["X", "VDD", "VSS"])


def wldrv(layout, fingers=4, name="rom_wldrv"):
    """Wordline driver: a small NAND of X and the block clock, then an inverter of several fingers.

    The NAND's pfet on X is off in standby for the addressed row and never times a
    wordline edge, so it is long; the one on the clock ends each wordline and is not.
    """
    stages = [nand("nand", ["X", "CLK"], "WLB", level=["track", "low"], p_lengths=[LONG, 350]),
              inverter("inv", "WLB", "WL", fingers=fingers)]
    return gate_row(layout, name, stages, ["X", "CLK", "WL", "VDD", "VSS"])


def via_stack(sketch, x, y, track_y):
    """From a metal 1 pad at (x, y) up to a metal 3 track at track_y, through a metal 2 stub."""
    sketch.centred("via", x, y, R["via.1a"])
    sketch.rect("met2", x - VIA2_PAD // 2, min(y, track_y) - VIA2_PAD // 2, x + VIA2_PAD // 2, max(y, track_y) + VIA2_PAD // 2)
    sketch.centred("via2", x, track_y, R["via2.1a"])


def predec(layout, fingers=4, name="rom_predec"):
    """2-to-4 predecoder: P<w> is high for the input word w = A1 A0.

    The true and inverted inputs reach the NAND pads on four metal 3 tracks.
    """
    words = {0: ("A0B", "A1B"), 1: ("A0", "A1B"), 2: ("A0B", "A1"), 3: ("A0", "A1")}
    stages = [inverter("inv0", "A0", "A0B", fingers=2), inverter("inv1", "A1", "A1B", fingers=2)]
    for word, (low, high) in words.items():
        stages += [nand(f"nand{word}", [low, high], f"Q{word}"), inverter(f"drv{word}", f"Q{word}", f"P{word}", fingers)]
    outputs = [f"P{word}" for word in words]
    drawn = gate_row(layout, f"{name}_row", stages, ["A0", "A1"] + outputs + ["VDD", "VSS"], labels=False)

    sketch = Sketch(layout)
    sketch.place(drawn, kdb.Trans(0, 0))
    tracks = {net: M3_TRACK + n * M3_PITCH for n, net in enumerate(["A0", "A0B", "A1", "A1B"])}
    reach = {net: [] for net in tracks}
    for done in drawn.placed:
        for net, pads in done.pads.items():
            for pad in pads if net in tracks else []:
                centre = pad.center()
                via_stack(sketch, centre.x, centre.y, tracks[net])
                reach[net].append(centre.x)
        if done.stage.output in tracks:
            box = done.track
            x = box.right - M1_PAD // 2
            sketch.centred("met1", x, box.center().y, M1_PAD)
            via_stack(sketch, x, box.center().y, tracks[done.stage.output])
            reach[done.stage.output].append(x)
    for net, y in tracks.items():
        left = 0 if net in ("A0", "A1") else min(reach[net]) - M3_TRACK // 2
        box = sketch.rect("met3", left, y - M3_TRACK // 2, max(reach[net]) + M3_TRACK // 2, y + M3_TRACK // 2)
        if net in ("A0", "A1"):
            sketch.port(net, "met3", box)
    for port in outputs + ["VDD", "VSS"]:
        sketch.ports[port] = drawn.ports[port]
    ports = ["A0", "A1"] + outputs + ["VDD", "VSS"]
    lines = drawn.spice.splitlines()[1:-1]
    return sketch.realise(layout, name, drawn.frame, subckt(name, ports, lines), labels=True)
