"""Static CMOS gates in rows a whole number of bit rows high, with substrate and n-well taps in their rails."""

import dataclasses

import klayout.db as kdb

from goarom import tech
from goarom.cells.bitcell import PITCH_Y
from goarom.primitives.draw import Sketch, subckt
from goarom.primitives.mos import CONTACT, CONTACT_PITCH, check, contact_rows
from goarom.primitives.taps import strip_height, tap_strip

R = tech.RULES
N_LENGTH = 150
P_LENGTH = 350
PAD_X = CONTACT + 2 * R["licon.8a"]
PAD_Y = CONTACT + 2 * R["licon.8"]
TAP_HALF = CONTACT // 2 + R["licon.5c"]
GROUND_HALF = strip_height("ptap") // 2
M1_PAD = 320
TRACK_WIDTH = CONTACT + 2 * R["m1.4"]
# pads beside the diffusion keep licon.14 to it and m1.2 to the track over the end region
PAD_OFFSET = 300
END = R["licon.11"] + CONTACT + R["licon.5a"]
SIDE = PAD_OFFSET + PAD_X // 2 + R["poly.2"] // 2 + tech.GRID
# metal 2 stubs and metal 3 tracks that join pads across a row
STUB = R["via2.1a"] + 2 * R["via2.4"]
STUB_END = R["via2.1a"] // 2 + R["via2.5"]
M3_TRACK = R["via2.1a"] + 2 * R["via2.5"]
M3_PITCH = M3_TRACK + R["m3.2"]


@dataclasses.dataclass(frozen=True)
class RowStyle:
    """Heights of a gate row, from its supply rail down: p diffusion, track level, low pad level, n diffusion.

    Any height beyond what the diffusions need is left below the n diffusion.
    """

    rows: int = 4
    n_width: int = 420
    p_width: int = 480

    @property
    def height(self):
        return self.rows * PITCH_Y

    @property
    def p_top(self):
        return self.height - TAP_HALF - R["difftap.3"]

    @property
    def p_bottom(self):
        return self.p_top - self.p_width

    @property
    def track(self):
        return self.p_bottom - R["licon.14"] - CONTACT // 2

    @property
    def low(self):
        return self.track - PAD_Y - R["poly.2"]

    @property
    def n_top(self):
        return self.low - R["licon.14"] - CONTACT // 2

    @property
    def n_bottom(self):
        return self.n_top - self.n_width

    @property
    def supply_half(self):
        # the supply rail's implant stops where the p diffusion's must start
        return self.height - self.p_top - R["psd.5a"]

    @property
    def well_top(self):
        return self.height + TAP_HALF + R["difftap.10"]

    def levels(self):
        return {"low": self.low, "track": self.track}

    def tracks(self):
        """Centres of the metal 3 tracks that fit over the row."""
        count = (self.height - M3_TRACK) // M3_PITCH + 1
        return [M3_TRACK // 2 + n * M3_PITCH for n in range(count)]

    def check(self):
        if self.n_bottom < TAP_HALF + R["difftap.3"]:
            raise tech.TechError(f"a gate row of {self.rows} bit rows cannot hold diffusions of "
                                 f"{self.n_width} and {self.p_width} nm")


DECODE = RowStyle()


@dataclasses.dataclass
class Gate:
    """One input finger: its net, its lengths and where its contact goes."""

    net: str
    pad: str = "none"       # left, right, on (over the finger) or none (joined by the poly bar)
    level: str = "low"
    p_length: int = P_LENGTH
    n_length: int = N_LENGTH


@dataclasses.dataclass
class Stage:
    """A static CMOS gate on one n and one p diffusion, fingers left to right.

    n and p give the net of each diffusion region, None for an uncontacted series node;
    n itself may be None for a stage of pfets alone. Regions of the output net are joined
    on a metal 1 track at the track level. A bar joins the poly of fingers whose pad is
    "none" to the one padded finger of their net at the track level, so the fingers of
    each such net stand side by side.

    p regions may hold source in place of VDD, a net that the stage before has on a low
    pad at its right or drives from its last p region. The pfets' body stays on VDD.
    """

    name: str
    gates: list
    n: list
    p: list
    output: str
    source: str = "VDD"

    def check(self):
        sides = [self.p] + ([self.n] if self.n is not None else [])
        if any(len(nets) != len(self.gates) + 1 for nets in sides):
            raise tech.TechError(f"stage {self.name}: {len(self.gates)} fingers need {len(self.gates) + 1} regions a side")
        for gate in self.gates:
            check("pfet", 0.42, gate.p_length / 1000, 1)
            check("nfet", 0.42, gate.n_length / 1000, 1)
            if gate.pad not in ("left", "right", "on", "none") or gate.level not in ("low", "track"):
                raise tech.TechError(f"stage {self.name}: bad pad {gate.pad!r} at level {gate.level!r}")
        if self.source in (None, "VSS", self.output):
            raise tech.TechError(f"stage {self.name}: {self.source} cannot be the pull-up source")
        for nets, extra in ((self.p, {self.source}), (self.n or [], set())):
            if set(nets) - {None, "VSS", "VDD", self.output} - extra:
                raise tech.TechError(f"stage {self.name}: a region may only hold a rail, the source or the output")


@dataclasses.dataclass
class Placed:
    stage: Stage
    left: int
    right: int
    diff_left: int
    diff_right: int
    gates: list
    regions: list
    outputs: list
    pads: dict
    track: kdb.Box
    feeds: tuple = None
    sources: list = dataclasses.field(default_factory=list)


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


def _coords(box):
    return box.left, box.bottom, box.right, box.top


def draw_stage(sketch, stage, origin, style):
    """Draws one stage with its left frame edge at origin; returns where everything went."""
    stage.check()
    left_pad = any(gate.pad == "left" for gate in stage.gates)
    right_pad = any(gate.pad == "right" for gate in stage.gates)
    diff_left = origin + (SIDE if left_pad else R["difftap.8"])
    fingers = [diff_left + x for x in _fingers(stage)]
    diff_right = fingers[-1] + stage.gates[-1].p_length // 2 + END
    right = diff_right + (SIDE if right_pad else R["difftap.8"])
    regions = [diff_left + R["licon.5a"] + CONTACT // 2]
    regions += [x + gate.p_length // 2 + R["licon.11"] + CONTACT // 2 for x, gate in zip(fingers, stage.gates[:-1])]
    regions += [diff_right - R["licon.5a"] - CONTACT // 2]
    height, track_y = style.height, style.track

    if stage.n is not None:
        sketch.rect("diff", diff_left, style.n_bottom, diff_right, style.n_top)
    sketch.rect("diff", diff_left, style.p_bottom, diff_right, style.p_top)
    top = height - style.supply_half
    sketch.rect("nsdm", origin, GROUND_HALF, right, track_y)
    sketch.rect("psdm", origin, track_y, right, top)
    sketch.rect("nwell", origin, track_y, right, style.well_top)
    enclose = R["lvtn.4b"]
    sketch.rect("lvtn", origin, min(GROUND_HALF, style.n_bottom - enclose), right, max(top, style.p_top + enclose))

    # regions: rails run outwards, the output meets the track
    sides = [("p", stage.p, style.p_bottom, style.p_width)]
    if stage.n is not None:
        sides.append(("n", stage.n, style.n_bottom, style.n_width))
    sources = [x for x, net in zip(regions, stage.p) if net == stage.source != "VDD"]
    for side, nets, diff_bottom, width in sides:
        for x, net in zip(regions, nets):
            if net is None:
                continue
            count, first, last_top = contact_rows(width)
            y0, y1 = diff_bottom + first, diff_bottom + last_top
            for row in range(count):
                sketch.centred("licon", x, y0 + CONTACT // 2 + row * CONTACT_PITCH, CONTACT)
            reach = R["li.5"] + tech.GRID
            if net == "VSS":
                sketch.rect("li", x - CONTACT // 2, 0, x + CONTACT // 2, y1 + reach)
            elif net == "VDD":
                sketch.rect("li", x - CONTACT // 2, y0 - reach, x + CONTACT // 2, height)
            elif side == "p" and x in sources:
                # the first source region drops to the low level, where gate_row feeds it
                bottom = style.low - CONTACT // 2 if x == sources[0] else y0 - reach
                sketch.rect("li", x - CONTACT // 2, bottom, x + CONTACT // 2, y1 + reach)
            elif side == "n":
                sketch.rect("li", x - CONTACT // 2, y0 - reach, x + CONTACT // 2, track_y + CONTACT // 2)
            else:
                sketch.rect("li", x - CONTACT // 2, track_y - CONTACT // 2, x + CONTACT // 2, y1 + reach)
    outputs = [x for n, x in enumerate(regions)
               if stage.output in (stage.p[n], stage.n[n] if stage.n is not None else None)]
    if not outputs:
        raise tech.TechError(f"stage {stage.name}: no region drives its output {stage.output}")
    for x in outputs:
        sketch.centred("mcon", x, track_y, CONTACT)
    track = kdb.Box(outputs[0] - CONTACT // 2 - R["m1.5"], track_y - TRACK_WIDTH // 2, right, track_y + TRACK_WIDTH // 2)
    npc = CONTACT // 2 + R["licon.15"]
    sketch.rect("npc", origin, style.low - npc, right, track_y + npc)

    # source strap over the p contacts
    if len(sources) > 1:
        y = style.p_bottom + contact_rows(style.p_width)[1] + CONTACT // 2
        for x in sources:
            sketch.centred("mcon", x, y, CONTACT)
        reach = CONTACT // 2 + R["m1.5"]
        sketch.rect("met1", sources[0] - reach, y - TRACK_WIDTH // 2, sources[-1] + reach, y + TRACK_WIDTH // 2)

    # fingers: the n length over the n diffusion, the p length from the track level up
    for x, gate in zip(fingers, stage.gates):
        if stage.n is not None:
            sketch.rect("poly", x - gate.n_length // 2, style.n_bottom - R["poly.8"], x + gate.n_length // 2, track_y)
        else:
            sketch.rect("poly", x - gate.n_length // 2, style.low - R["poly.1a"] // 2, x + gate.n_length // 2, track_y)
        sketch.rect("poly", x - gate.p_length // 2, track_y, x + gate.p_length // 2, style.p_top + R["poly.8"])

    pads = {}
    for n, (x, gate) in enumerate(zip(fingers, stage.gates)):
        if gate.pad == "none":
            continue
        y = style.levels()[gate.level]
        at = {"left": diff_left - PAD_OFFSET, "right": diff_right + PAD_OFFSET, "on": x}[gate.pad]
        if gate.pad == "on" and gate.level == "low" and stage.n is not None:
            if stage.output in (stage.n[n], stage.n[n + 1]):
                raise tech.TechError(f"stage {stage.name}: pad on finger {n} meets the output's local interconnect")
        reach = gate.n_length // 2
        sketch.rect("poly", min(at, x - reach), y - R["poly.1a"] // 2, max(at, x + reach), y + R["poly.1a"] // 2)
        sketch.centred("poly", at, y, PAD_X, PAD_Y)
        sketch.centred("licon", at, y, CONTACT)
        sketch.centred("li", at, y, PAD_X, CONTACT)
        sketch.centred("mcon", at, y, CONTACT)
        pad = sketch.centred("met1", at, y, M1_PAD)
        pads.setdefault(gate.net, []).append(pad)
    for net in dict.fromkeys(gate.net for gate in stage.gates if gate.pad == "none"):
        joined = [(x, gate) for x, gate in zip(fingers, stage.gates) if gate.net == net]
        padded = [gate for _, gate in joined if gate.pad != "none"]
        if len(padded) != 1 or padded[0].level != "track":
            raise tech.TechError(f"stage {stage.name}: fingers of {net} without a pad need one padded finger of "
                                 f"{net} at the track level")
        span = [min(x for x, _ in joined), max(x for x, _ in joined)]
        if any(span[0] < x < span[1] and gate.net != net for x, gate in zip(fingers, stage.gates)):
            raise tech.TechError(f"stage {stage.name}: the fingers of {net} are not side by side")
        sketch.rect("poly", span[0], track_y - R["poly.1a"] // 2, span[1], track_y + R["poly.1a"] // 2)
    return Placed(stage, origin, right, diff_left, diff_right, fingers, regions, outputs, pads, track, sources=sources)


def device_lines(stage, style):
    """SPICE of a stage, one line per finger, its series nodes named after the stage."""
    lines = []
    sides = [("p", stage.p, tech.DEVICES["pfet"], style.p_width, "VDD")]
    if stage.n is not None:
        sides.insert(0, ("n", stage.n, tech.DEVICES["nfet"], style.n_width, "VSS"))
    for side, nets, model, width, body in sides:
        names = [net if net else f"{stage.name}_{side}{n}" for n, net in enumerate(nets)]
        for n, gate in enumerate(stage.gates):
            length = gate.n_length if side == "n" else gate.p_length
            lines.append(f"X{side}{stage.name}{n} {names[n + 1]} {gate.net} {names[n]} {body} {model} "
                         f"w={width / 1000:g} l={length / 1000:g}")
    return lines


def _route(sketch, placed, style, name, tracked=None):
    """Joins each net that chaining does not on a metal 3 track, through metal 2 stubs over its pads.

    tracked gives nets that get a track even from a single pad, and the x that their track reaches.
    """
    tracked = tracked or {}
    terminals = {}
    for n, done in enumerate(placed):
        for net, pads in done.pads.items():
            for pad in pads:
                if n and placed[n - 1].feeds == (net, pad):
                    continue
                terminals.setdefault(net, []).append((pad.center().x, pad.center().y, None))
    for done in placed:
        net = done.stage.output
        if net in terminals:
            others = [x for terms in terminals.values() for x, _, _ in terms]
            x = max(done.outputs, key=lambda column: min([abs(column - other) for other in others] or [0]))
            terminals[net].append((x, style.track, done))
    missing = [net for net in tracked if net not in terminals]
    if missing:
        raise tech.TechError(f"{name}: no pad of {', '.join(missing)} to start a track from")
    routed = {net: terms for net, terms in terminals.items() if len(terms) > 1 or net in tracked}
    if not routed:
        return {}

    # metal 3 tracks by left-edge packing of each net's span
    spans = sorted((min(x for x, _, _ in terms) - M3_TRACK // 2,
                    max([x for x, _, _ in terms] + [tracked.get(net, 0)]) + M3_TRACK // 2, net)
                   for net, terms in routed.items())
    tracks, ends = {}, [None] * len(style.tracks())
    for left, right, net in spans:
        free = [n for n, end in enumerate(ends) if end is None or end + R["m3.2"] <= left]
        if not free:
            raise tech.TechError(f"{name}: more nets cross than the {len(ends)} metal 3 tracks over the row")
        tracks[net] = (free[0], left, right)
        ends[free[0]] = right

    stubs = []
    for net, terms in routed.items():
        y_track = style.tracks()[tracks[net][0]]
        for x, y, driver in terms:
            if driver is not None:
                sketch.centred("met1", x, y, M1_PAD)
            sketch.centred("via", x, y, R["via.1a"])
            low, high = min(y, y_track), max(y, y_track)
            stubs.append((x, low, high, net))
            sketch.rect("met2", x - STUB // 2, low - STUB_END, x + STUB // 2, high + STUB_END)
            sketch.centred("via2", x, y_track, R["via2.1a"])
    for n, (x, low, high, net) in enumerate(stubs):
        for other_x, other_low, other_high, other in stubs[n + 1:]:
            near = abs(x - other_x) < STUB + R["m2.2"]
            overlap = low - STUB_END < other_high + STUB_END + R["m2.2"] and other_low - STUB_END < high + STUB_END + R["m2.2"]
            if near and overlap and net != other:
                raise tech.TechError(f"{name}: metal 2 stubs of {net} and {other} collide near x = {x} nm")
    boxes = {}
    for net, (index, left, right) in tracks.items():
        y = style.tracks()[index]
        boxes[net] = sketch.rect("met3", left, y - M3_TRACK // 2, right, y + M3_TRACK // 2)
    return boxes


def gate_row(layout, name, stages, ports, style=DECODE, labels=True, tracked=None):
    """Stages abutted left to right between a ground rail with substrate taps and a supply rail with n-well taps.

    A stage whose left pad sits at the track level takes the previous stage's output on
    the extended track, and a stage with a source other than VDD takes it from the low
    pad of the stage before. Every other net with more than one terminal is joined on a
    metal 3 track, and so is a net of tracked, which maps it to the x that its track must
    reach. ports lists the cell's ports in order.
    """
    style.check()
    sketch = Sketch(layout)
    placed, x = [], 0
    for stage in stages:
        placed.append(draw_stage(sketch, stage, x, style))
        x = placed[-1].right
    width = x

    for before, after in zip(placed, placed[1:]):
        chained = [pad for pad in after.pads.get(before.stage.output, [])
                   if pad.center().y == style.track and pad.center().x < after.diff_left]
        if chained:
            pad = chained[0]
            track = before.track
            before.track = kdb.Box(track.left, track.bottom, pad.center().x, track.top)
            before.feeds = (before.stage.output, pad)

    # the source feed is local interconnect because the decode column runs its own metal 2 and 3 across the row
    for before, after in zip([None] + placed, placed):
        if not after.sources:
            continue
        net = after.stage.source
        pads = [pad.center().x for pad in (before.pads.get(net, []) if before else [])
                if pad.center().y == style.low and pad.center().x > before.diff_right]
        if before and not pads and before.stage.output == net == before.stage.p[-1]:
            if any(gate.pad == "right" and gate.level == "low" for gate in before.stage.gates):
                raise tech.TechError(f"{name}: stage {before.stage.name} has a low pad in the way of its {net} feed")
            x = before.regions[-1]
            sketch.rect("li", x - CONTACT // 2, style.low - CONTACT // 2, x + CONTACT // 2, style.track)
            pads = [x]
        blocked = any(gate.pad == "left" and gate.level == "low" for gate in after.stage.gates)
        if not pads or blocked or after.sources[0] != after.regions[0]:
            raise tech.TechError(f"{name}: stage {after.stage.name} cannot take {net} from a low pad or the output of "
                                 f"the stage before")
        sketch.rect("li", pads[0], style.low - CONTACT // 2, after.sources[0] + CONTACT // 2, style.low + CONTACT // 2)

    for done in placed:
        if done.feeds is None:
            box = done.track
            done.track = kdb.Box(box.left, box.bottom, done.right - R["m1.2"] // 2 - tech.GRID, box.top)
        sketch.rect("met1", *_coords(done.track))
    tracks = _route(sketch, placed, style, name, tracked)

    ground = tap_strip(layout, "ptap", width)
    supply = tap_strip(layout, "ntap", width, height=2 * style.supply_half)
    for strip, y, port in ((ground, -GROUND_HALF, "VSS"), (supply, style.height - style.supply_half, "VDD")):
        sketch.place(strip, kdb.Trans(0, y))
        metal, box = strip.ports["TAP"][0]
        sketch.port(port, metal, box.moved(0, y))

    driven = {done.stage.output: done for done in placed}
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        if port in tracks:
            sketch.port(port, "met3", tracks[port])
        elif port in driven:
            sketch.port(port, "met1", driven[port].track)
        else:
            pads = [pad for done in placed for pad in done.pads.get(port, [])]
            if not pads:
                raise tech.TechError(f"{name}: port {port} is neither a pad nor an output")
            sketch.port(port, "met1", pads[0])

    lines = [line for done in placed for line in device_lines(done.stage, style)]
    frame = kdb.Box(0, 0, width, style.height)
    drawn = sketch.realise(layout, name, frame, subckt(name, ports, lines), labels=labels)
    drawn.placed = placed
    return drawn


def inverter(name, net, output, fingers=1, pad="left", level="track", p_length=P_LENGTH, n_length=N_LENGTH,
             source="VDD"):
    """An inverter of several fingers, outputs between rail regions, its fingers joined by a bar.

    source is the net of the pull-up regions.
    """
    gates = [Gate(net, pad if n == 0 else "none", level, p_length, n_length) for n in range(fingers)]
    n_nets = ["VSS" if n % 2 == 0 else output for n in range(fingers + 1)]
    p_nets = [source if n % 2 == 0 else output for n in range(fingers + 1)]
    return Stage(name, gates, n_nets, p_nets, output, source)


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


def nor(name, nets, output, level="low"):
    """A NOR of two inputs: parallel nfets, series pfets from the supply, the first input's next to VDD.

    The first input's pad is on the left and the second one's on the right.
    """
    if len(nets) != 2:
        raise tech.TechError(f"a NOR here takes 2 inputs, not {len(nets)}")
    levels = level if isinstance(level, list) else [level] * 2
    gates = [Gate(net, pad, lvl) for net, pad, lvl in zip(nets, ["left", "right"], levels)]
    return Stage(name, gates, ["VSS", output, "VSS"], ["VDD", None, output], output)
