"""Static CMOS gates in rows four bit rows high, with substrate and n-well taps in their rails."""

import dataclasses

import klayout.db as kdb

from goarom import tech
from goarom.cells.bitcell import PITCH_Y
from goarom.primitives.draw import Sketch, subckt
from goarom.primitives.mos import CONTACT, check, contact_rows
from goarom.primitives.taps import strip_height, tap_strip

R = tech.RULES
ROWS = 4
HEIGHT = ROWS * PITCH_Y
N_WIDTH = 420
P_WIDTH = 480
N_LENGTH = 150
P_LENGTH = 350

# heights, from the ground rail up: n diffusion, low pad level, track level, p diffusion
TAP_HALF = CONTACT // 2 + R["licon.5c"]
N_BOTTOM = TAP_HALF + R["difftap.3"]
N_TOP = N_BOTTOM + N_WIDTH
LOW = N_TOP + R["licon.14"] + CONTACT // 2
PAD_X = CONTACT + 2 * R["licon.8a"]
PAD_Y = CONTACT + 2 * R["licon.8"]
TRACK = LOW + PAD_Y + R["poly.2"]
P_BOTTOM = TRACK + R["licon.14"] + CONTACT // 2
P_TOP = P_BOTTOM + P_WIDTH
assert P_TOP <= HEIGHT - N_BOTTOM, "the gate row does not fit four bit rows"

GROUND_HALF = strip_height("ptap") // 2
# the supply rail's implant stops where the p diffusion's must start
SUPPLY_HALF = HEIGHT - P_TOP - R["psd.5a"]
WELL_TOP = HEIGHT + TAP_HALF + R["difftap.10"]
M1_PAD = 320
TRACK_WIDTH = CONTACT + 2 * R["m1.4"]
# pads beside the diffusion keep licon.14 to it and m1.2 to the track over the end region
PAD_OFFSET = 300
END = R["licon.11"] + CONTACT + R["licon.5a"]
SIDE = PAD_OFFSET + PAD_X // 2 + R["poly.2"] // 2 + tech.GRID
LEVELS = {"low": LOW, "track": TRACK}


@dataclasses.dataclass
class Gate:
    """One input finger: its net, its p length and where its contact goes."""

    net: str
    pad: str = "none"       # left, right, on (over the finger) or none (joined by the poly bar)
    level: str = "low"
    p_length: int = P_LENGTH


@dataclasses.dataclass
class Stage:
    """A static CMOS gate on one n and one p diffusion, fingers left to right.

    n and p give the net of each diffusion region, None for an uncontacted series node.
    Regions of the output net are joined on a metal 1 track at the track level. A bar
    joins the poly of fingers whose pad is "none" to the nearest finger with a pad.
    """

    name: str
    gates: list
    n: list
    p: list
    output: str

    def check(self):
        if len(self.n) != len(self.gates) + 1 or len(self.p) != len(self.gates) + 1:
            raise tech.TechError(f"stage {self.name}: {len(self.gates)} fingers need {len(self.gates) + 1} regions a side")
        for gate in self.gates:
            check("pfet", P_WIDTH / 1000, gate.p_length / 1000, 1)
            if gate.pad not in ("left", "right", "on", "none") or gate.level not in LEVELS:
                raise tech.TechError(f"stage {self.name}: bad pad {gate.pad!r} at level {gate.level!r}")
        for nets in (self.n, self.p):
            if set(nets) - {None, "VSS", "VDD", self.output}:
                raise tech.TechError(f"stage {self.name}: a region may only hold a rail or the output")


@dataclasses.dataclass
class Placed:
    stage: Stage
    left: int
    right: int
    diff_left: int
    diff_right: int
    gates: list
    regions: list
    pads: dict
    track: kdb.Box


def _fingers(stage):
    """Finger centres, from the left end of the diffusion."""
    centres, x = [], END
    for n, gate in enumerate(stage.gates):
        if n:
            x += (stage.gates[n - 1].p_length + gate.p_length) // 2 + 2 * R["licon.11"] + CONTACT
        else:
            x += gate.p_length // 2
        centres.append(tech.snap_up(x))
    return centres


def draw_stage(sketch, stage, origin):
    """Draws one stage with its left frame edge at origin; returns where everything went."""
    stage.check()
    left_pad = any(gate.pad == "left" for gate in stage.gates)
    right_pad = any(gate.pad == "right" for gate in stage.gates)
    diff_left = origin + (SIDE if left_pad else R["difftap.8"])
    fingers = [diff_left + x for x in _fingers(stage)]
    last = stage.gates[-1]
    diff_right = fingers[-1] + last.p_length // 2 + END
    right = diff_right + (SIDE if right_pad else R["difftap.8"])
    regions = [diff_left + R["licon.5a"] + CONTACT // 2]
    regions += [x + gate.p_length // 2 + R["licon.11"] + CONTACT // 2 for x, gate in zip(fingers, stage.gates[:-1])]
    regions += [diff_right - R["licon.5a"] - CONTACT // 2]

    sketch.rect("diff", diff_left, N_BOTTOM, diff_right, N_TOP)
    sketch.rect("diff", diff_left, P_BOTTOM, diff_right, P_TOP)
    top = HEIGHT - SUPPLY_HALF
    sketch.rect("nsdm", origin, GROUND_HALF, right, TRACK)
    sketch.rect("psdm", origin, TRACK, right, top)
    sketch.rect("nwell", origin, TRACK, right, WELL_TOP)
    sketch.rect("lvtn", origin, GROUND_HALF, right, top)

    # regions: rails run outwards, the output meets the track
    for x, n_net, p_net in zip(regions, stage.n, stage.p):
        for net, diff_bottom, width, side in ((n_net, N_BOTTOM, N_WIDTH, "n"), (p_net, P_BOTTOM, P_WIDTH, "p")):
            if net is None:
                continue
            _, first, last_top = contact_rows(width)
            y0, y1 = diff_bottom + first, diff_bottom + last_top
            sketch.centred("licon", x, (y0 + y1) // 2, CONTACT)
            if net == "VSS":
                sketch.rect("li", x - CONTACT // 2, 0, x + CONTACT // 2, y1 + R["li.5"] + tech.GRID)
            elif net == "VDD":
                sketch.rect("li", x - CONTACT // 2, y0 - R["li.5"] - tech.GRID, x + CONTACT // 2, HEIGHT)
            elif side == "n":
                sketch.rect("li", x - CONTACT // 2, y0 - R["li.5"] - tech.GRID, x + CONTACT // 2, TRACK + CONTACT // 2)
            else:
                sketch.rect("li", x - CONTACT // 2, TRACK - CONTACT // 2, x + CONTACT // 2, y1 + R["li.5"] + tech.GRID)
    outputs = [x for x, n_net, p_net in zip(regions, stage.n, stage.p) if stage.output in (n_net, p_net)]
    if not outputs:
        raise tech.TechError(f"stage {stage.name}: no region drives its output {stage.output}")
    for x in outputs:
        sketch.centred("mcon", x, TRACK, CONTACT)
    track = kdb.Box(outputs[0] - CONTACT // 2 - R["m1.5"], TRACK - TRACK_WIDTH // 2, right, TRACK + TRACK_WIDTH // 2)
    npc = CONTACT // 2 + R["licon.15"]
    sketch.rect("npc", origin, LOW - npc, right, TRACK + npc)

    # fingers, narrow over the n diffusion and long over the p diffusion
    for x, gate in zip(fingers, stage.gates):
        sketch.rect("poly", x - N_LENGTH // 2, N_BOTTOM - R["poly.8"], x + N_LENGTH // 2, TRACK)
        sketch.rect("poly", x - gate.p_length // 2, TRACK, x + gate.p_length // 2, P_TOP + R["poly.8"])

    pads = {}
    for n, (x, gate) in enumerate(zip(fingers, stage.gates)):
        if gate.pad == "none":
            continue
        y = LEVELS[gate.level]
        at = {"left": diff_left - PAD_OFFSET, "right": diff_right + PAD_OFFSET, "on": x}[gate.pad]
        if gate.pad == "on":
            for side in (n, n + 1):
                if stage.n[side] == stage.output and gate.level == "low":
                    raise tech.TechError(f"stage {stage.name}: pad on finger {n} meets the output's local interconnect")
        sketch.rect("poly", min(at, x), y - R["poly.1a"] // 2, max(at, x), y + R["poly.1a"] // 2)
        sketch.centred("poly", at, y, PAD_X, PAD_Y)
        sketch.centred("licon", at, y, CONTACT)
        sketch.centred("li", at, y, PAD_X, CONTACT)
        sketch.centred("mcon", at, y, CONTACT)
        pads.setdefault(gate.net, []).append(kdb.Box(at - M1_PAD // 2, y - M1_PAD // 2, at + M1_PAD // 2, y + M1_PAD // 2))
        sketch.rect("met1", *_coords(pads[gate.net][-1]))
    # fingers without a pad share the nearest padded finger's net through a bar at the track level
    bare = [x for x, gate in zip(fingers, stage.gates) if gate.pad == "none"]
    if bare:
        padded = [(x, gate) for x, gate in zip(fingers, stage.gates) if gate.pad != "none"]
        if len(padded) != 1 or padded[0][1].level != "track":
            raise tech.TechError(f"stage {stage.name}: fingers without a pad need one padded finger at the track level")
        span = [min(bare + [padded[0][0]]), max(bare + [padded[0][0]])]
        sketch.rect("poly", span[0], TRACK - R["poly.1a"] // 2, span[1], TRACK + R["poly.1a"] // 2)
    return Placed(stage, origin, right, diff_left, diff_right, fingers, regions, pads, track)


def _coords(box):
    return box.left, box.bottom, box.right, box.top


def device_lines(stage, prefix):
    """SPICE of a stage, one line per finger, its series nodes named after the stage."""
    lines = []
    for side, nets, model, width in (("n", stage.n, tech.DEVICES["nfet"], N_WIDTH),
                                     ("p", stage.p, tech.DEVICES["pfet"], P_WIDTH)):
        names = [net if net else f"{prefix}{stage.name}_{side}{n}" for n, net in enumerate(nets)]
        body = "VSS" if side == "n" else "VDD"
        for n, gate in enumerate(stage.gates):
            length = N_LENGTH if side == "n" else gate.p_length
            lines.append(f"X{side}{prefix}{stage.name}{n} {names[n + 1]} {gate.net} {names[n]} {body} {model} "
                         f"w={width / 1000:g} l={length / 1000:g}")
    return lines


def gate_row(layout, name, stages, ports, labels=True):
    """Stages abutted left to right between a ground rail with substrate taps and a supply rail with n-well taps.

    A stage whose left pad sits at the track level takes the previous stage's output on
    the extended track. ports lists the cell's ports in order; each must be a rail, a pad
    net or a stage output.
    """
    sketch = Sketch(layout)
    placed, x = [], 0
    for stage in stages:
        placed.append(draw_stage(sketch, stage, x))
        x = placed[-1].right
    width = x

    for before, after in zip(placed, placed[1:]):
        chained = [pad for pad in after.pads.get(before.stage.output, [])
                   if pad.center().y == TRACK and pad.center().x < after.diff_left]
        if chained:
            pad = chained[0]
            track = before.track
            sketch.rect("met1", track.left, track.bottom, pad.center().x, track.top)
            before.track = kdb.Box(track.left, track.bottom, pad.center().x, track.top)
            before.chained = True
    for done in placed:
        if not getattr(done, "chained", False):
            box = done.track
            done.track = kdb.Box(box.left, box.bottom, done.right - R["m1.2"] // 2 - tech.GRID, box.top)
            sketch.rect("met1", *_coords(done.track))

    ground = tap_strip(layout, "ptap", width)
    supply = tap_strip(layout, "ntap", width, height=2 * SUPPLY_HALF)
    for strip, y, port in ((ground, -GROUND_HALF, "VSS"), (supply, HEIGHT - SUPPLY_HALF, "VDD")):
        sketch.place(strip, kdb.Trans(0, y))
        metal, box = strip.ports["TAP"][0]
        sketch.port(port, metal, box.moved(0, y))

    driven = {done.stage.output: done for done in placed}
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        if port in driven:
            sketch.port(port, "met1", driven[port].track)
            continue
        pads = [pad for done in placed for pad in done.pads.get(port, [])]
        if not pads:
            raise tech.TechError(f"{name}: port {port} is neither a pad nor an output")
        for pad in pads:
            sketch.port(port, "met1", pad)

    lines = [line for done in placed for line in device_lines(done.stage, "")]
    frame = kdb.Box(0, 0, width, HEIGHT)
    drawn = sketch.realise(layout, name, frame, subckt(name, ports, lines), labels=labels)
    drawn.placed = placed
    return drawn


def inverter(name, net, output, fingers=1, pad="left", level="track", p_length=P_LENGTH):
    """An inverter of several fingers, outputs between rail regions, its fingers joined by a bar."""
    gates = [Gate(net, pad if n == 0 else "none", level, p_length) for n in range(fingers)]
    n_nets = ["VSS" if n % 2 == 0 else output for n in range(fingers + 1)]
    p_nets = ["VDD" if n % 2 == 0 else output for n in range(fingers + 1)]
    return Stage(name, gates, n_nets, p_nets, output)


def nand(name, nets, output, level="low", p_lengths=None):
    """A NAND of two or three inputs: series nfets from ground, parallel pfets.

    The first input's pad is on the left, the last one's on the right and a middle one's
    over its finger. p_lengths sets each pfet's length.
    """
    count = len(nets)
    if count not in (2, 3):
        raise tech.TechError(f"a NAND here takes 2 or 3 inputs, not {count}")
    p_lengths = p_lengths or [P_LENGTH] * count
    pads = ["left", "right"] if count == 2 else ["left", "on", "right"]
    levels = level if isinstance(level, list) else [level] * count
    gates = [Gate(net, pad, lvl, length) for net, pad, lvl, length in zip(nets, pads, levels, p_lengths)]
    n_nets = ["VSS"] + [None] * (count - 1) + [output]
    p_nets = ["VDD" if n % 2 == count % 2 else output for n in range(count + 1)]
    return Stage(name, gates, n_nets, p_nets, output)
