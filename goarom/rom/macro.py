"""Tiles and routes a ROM block, or its decoder alone, from its geometry file."""

import argparse
import dataclasses
import itertools
import sys
from pathlib import Path

import klayout.db as kdb

from goarom import tech
from goarom.cells import bitcell, control, decoder
from goarom.cells.colmux import colmux
from goarom.cells.precharge import column as precharge_column
from goarom.primitives.draw import Sketch, new_layout
from goarom.primitives.mos import CONTACT
from goarom.primitives.rings import guard_ring, ring_margin, TAP as RING_TAP
from goarom.primitives.taps import tap_strip
from goarom.rom import netlist

R = tech.RULES
ROOT = netlist.ROOT
PITCH_X, PITCH_Y = bitcell.PITCH_X, bitcell.PITCH_Y
GATE_ROW = 4 * PITCH_Y
MUX_LEVELS = {2: 1, 4: 2, 8: 3}

# vias and the metal around them
VIA1, VIA2 = R["via.1a"], R["via2.1a"]
M1_VIA = (VIA1 + 2 * R["via.5a"], VIA1 + 2 * R["via.4a"] + 2 * tech.GRID)
LANDING = (VIA2 + 2 * 85, VIA1 + 2 * 70)
M3_WIRE = VIA2 + 2 * R["m3.4"]
M3_PITCH = M3_WIRE + R["m3.2"]
M3_LEAST = tech.snap_up(R["m3.6"] // M3_WIRE + 1)
M2_WIRE = R["m2.1"]
M2_STRAP = 600
M1_STRAP = 600

# metal 2 tracks of a decode row, in the row's own frame: the inputs land at the low pad level
PAD_LEVEL = 1110
WORD_TRACKS = {False: (325, 680, 1895, 2250), True: (2250, 1895, 680, 325)}
SELECT_TRACK = 1540
# the first input's riser steps right, clear of the wordline stub of the slot before
A_RISER = 600
# risers in the channel: a landing, the metal 2 gap and the next landing
RISER_SPACING = LANDING[0] + R["m2.2"]
CHANNEL_MARGIN = 500
# the ring's implant reaches in by psd.5a, and must keep psd.2 from the implants inside
RING_CLEAR = R["psd.5a"] + R["psd.2"] + 20


class MacroError(Exception):
    pass


def box(x0, y0, x1, y1):
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Wiring:
    """Wires and vias drawn into one sketch."""

    def __init__(self, sketch):
        self.sketch = sketch

    def rect(self, layer, x0, y0, x1, y1):
        return self.sketch.rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def via1(self, x, y, pad=True):
        if pad:
            self.sketch.centred("met1", x, y, *M1_VIA)
        self.sketch.centred("via", x, y, VIA1)
        self.sketch.centred("met2", x, y, *LANDING)

    def via2(self, x, y):
        self.sketch.centred("met2", x, y, *LANDING)
        self.sketch.centred("via2", x, y, VIA2)
        self.sketch.centred("met3", x, y, M3_WIRE)

    def vertical(self, layer, x, y0, y1, width):
        low, high = min(y0, y1), max(y0, y1)
        if layer == "met3" and high - low + width < M3_LEAST:
            grow = (M3_LEAST - (high - low + width)) // 2 // tech.GRID * tech.GRID + tech.GRID
            low, high = low - grow, high + grow
        half = width // 2
        return self.rect(layer, x - half, low - half, x + half, high + half)

    def horizontal(self, layer, y, x0, x1, width):
        half = width // 2
        return self.rect(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)


def placed_box(drawn, trans, port):
    metal, piece = drawn.ports[port][0]
    return metal, piece.transformed(trans)


def cell_region(drawn, trans, layer):
    layout = drawn.cell.layout()
    region = kdb.Region(drawn.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer])))
    return region.transformed(trans)


@dataclasses.dataclass
class Pin:
    """A net reaching the channel: from below (a cell of the periphery row) or from above."""

    net: str
    x: int
    side: str


class Channel:
    """Metal 3 tracks between the periphery row and what stands above it; risers are metal 2.

    A riser from above that stands over one from below must reach a higher track, so the
    nets are taken in that order; a cycle is an error.
    """

    def __init__(self, pins, straps=(), quiet=()):
        self.pins = pins
        self.straps = list(straps)
        # quiet nets of one group never lie on neighbouring tracks
        self.quiet = dict(quiet) if isinstance(quiet, dict) else {net: 0 for net in quiet}

    def check_spacing(self):
        for side in ("top", "bottom"):
            risers = sorted((pin.x, pin.net) for pin in self.pins if pin.side == side)
            for (x0, net0), (x1, net1) in zip(risers, risers[1:]):
                if net0 != net1 and x1 - x0 < RISER_SPACING:
                    raise MacroError(f"channel risers of {net0} and {net1} from the {side} are {x1 - x0} nm apart")
        for x in self.straps:
            for pin in self.pins:
                if abs(pin.x - x) < (M2_STRAP + LANDING[0]) // 2 + R["m2.2"]:
                    raise MacroError(f"channel riser of {pin.net} at {pin.x} nm meets the supply strap at {x} nm")

    def assign(self):
        self.check_spacing()
        nets = sorted({pin.net for pin in self.pins})
        lone = [net for net in nets if sum(pin.net == net for pin in self.pins) < 2]
        if lone:
            raise MacroError(f"channel net {lone[0]} has a single pin")
        below = {net: set() for net in nets}
        for top in (pin for pin in self.pins if pin.side == "top"):
            for bottom in (pin for pin in self.pins if pin.side == "bottom"):
                if top.net != bottom.net and abs(top.x - bottom.x) < RISER_SPACING:
                    below[top.net].add(bottom.net)
        order, state = [], {}

        def visit(net, path):
            if state.get(net) == "done":
                return
            if state.get(net) == "open":
                raise MacroError(f"channel nets {' over '.join(path + [net])} form a cycle")
            state[net] = "open"
            for other in sorted(below[net]):
                visit(other, path + [net])
            state[net] = "done"
            order.append(net)

        for net in nets:
            visit(net, [])
        tracks, used = {}, []
        for net in order:
            xs = [pin.x for pin in self.pins if pin.net == net]
            span = (min(xs) - M3_WIRE, max(xs) + M3_WIRE)
            track = max([tracks[other] + 1 for other in below[net]] or [0])
            while True:
                while len(used) <= track + 1:
                    used.append([])
                free = all(span[1] + R["m3.2"] <= left or right + R["m3.2"] <= span[0] for left, right, _ in used[track])
                # a net that must stay quiet has no such neighbour on the tracks beside its own
                beside = [item for n in (track - 1, track + 1) if n >= 0 for item in used[n]]
                clash = net in self.quiet and any(self.quiet.get(other, -1) == self.quiet[net]
                                                  and left < span[1] and span[0] < right
                                                  for left, right, other in beside)
                if free and not clash:
                    break
                track += 1
            used[track].append((*span, net))
            tracks[net] = track
        self.tracks = tracks
        self.count = max(tracks.values(), default=0) + 1
        return tracks

    @property
    def height(self):
        return 2 * CHANNEL_MARGIN + (self.count - 1) * M3_PITCH + M3_WIRE

    def track_y(self, bottom, net):
        return bottom + CHANNEL_MARGIN + M3_WIRE // 2 + self.tracks[net] * M3_PITCH

    def draw(self, wiring, bottom):
        top = bottom + self.height
        for net, track in self.tracks.items():
            y = self.track_y(bottom, net)
            xs = sorted(pin.x for pin in self.pins if pin.net == net)
            wiring.horizontal("met3", y, xs[0], xs[-1], M3_WIRE)
            vias = []
            for pin in self.pins:
                if pin.net != net:
                    continue
                # a riser too close to another of its net for a second via joins that one's landing
                near = [x for x in vias if abs(x - pin.x) < VIA2 + R["via2.2"] + 2 * R["via2.4"]]
                if near:
                    wiring.horizontal("met2", y, near[0], pin.x, LANDING[1])
                else:
                    wiring.via2(pin.x, y)
                    vias.append(pin.x)
                end = top if pin.side == "top" else bottom
                wiring.vertical("met2", pin.x, y, end, M2_WIRE)
        return top


class Row:
    """Gate-row cells placed left to right on one baseline."""

    def __init__(self, sketch, x, y):
        self.sketch, self.x, self.y = sketch, x, y
        self.placed = []

    def add(self, drawn, gap=0):
        self.x += gap
        trans = kdb.Trans(self.x, self.y)
        self.sketch.place(drawn, trans)
        self.placed.append((drawn, trans))
        self.x += drawn.width
        return drawn, trans


def riser(wiring, drawn, trans, port, top, avoid=()):
    """Brings a port of a periphery cell up to the row's top on metal 2; returns its x."""
    metal, piece = placed_box(drawn, trans, port)
    blocked = cell_region(drawn, trans, "met2")
    y = piece.center().y
    half = LANDING[0] // 2
    candidates = range(piece.left + half, piece.right - half + 1, tech.GRID) if piece.width() > LANDING[0] else [piece.center().x]
    centre = piece.center().x
    for x in sorted(candidates, key=lambda value: abs(value - centre)):
        x = x // tech.GRID * tech.GRID
        path = kdb.Region(box(x - half - R["m2.2"], y - LANDING[1] // 2 - R["m2.2"], x + half + R["m2.2"], top))
        if not (path & blocked).is_empty():
            continue
        if any(abs(x - other) < RISER_SPACING for other in avoid):
            continue
        if metal == "met1":
            if piece.height() < M1_VIA[1]:
                wiring.rect("met1", piece.left, y - M1_VIA[1] // 2, piece.right, y + M1_VIA[1] // 2)
                wiring.via1(x, y, pad=False)
            else:
                wiring.via1(x, y)
        elif metal == "met3":
            wiring.via2(x, y)
        else:
            raise MacroError(f"{drawn.name}.{port}: no riser from {metal}")
        wiring.vertical("met2", x, y, top, M2_WIRE)
        return x
    raise MacroError(f"{drawn.name}.{port}: no clear place for a riser")


def sense_column(sense, port):
    """A column over the port's metal 3 track where the sense cell has no metal 2, for a line down the stack."""
    _, track = placed_box(sense, kdb.Trans(), port)
    _, node = placed_box(sense, kdb.Trans(), "SN")
    blocked = cell_region(sense, kdb.Trans(), "met2").sized(R["m2.2"] + LANDING[0] // 2, 0)
    half = LANDING[0] // 2
    # right of the sense node, whose line leaves to the left on metal 2
    start = max(track.left, node.right + LANDING[0]) + half + 100
    for x in range(start, track.right - half - 100, 50):
        column = kdb.Region(box(x - 1, sense.frame.bottom - GATE_ROW, x + 1, sense.frame.top + GATE_ROW))
        if (column & blocked).is_empty():
            return x
    raise MacroError(f"{sense.name}: no column clear of metal 2 over its {port} track")


@dataclasses.dataclass
class Parts:
    """The drawn cells that a geometry needs."""

    rowdec: object
    driver: object
    predecoders: list
    selbuf: object
    enable: object

    @property
    def slot(self):
        return self.rowdec.width + self.driver.width


def parts(layout, geometry):
    driver_name, _ = netlist.driver_cell(geometry)
    if geometry.driver_fingers == netlist.LEAF_DRIVER_FINGERS:
        driver = decoder.wldrv(layout)
    else:
        driver = decoder.wldrv(layout, fingers=geometry.driver_fingers, name=driver_name)
    enable_name, _ = netlist.enable_cell(geometry)
    first, fingers = netlist.enable_sizes(geometry)
    if enable_name == "rom_blocken":
        enable = control.blocken(layout)
    else:
        enable = control.blocken(layout, clock_fingers=4, precharge_fingers=fingers, name=enable_name)
    builders = {2: decoder.predec, 3: decoder.predec3}
    predecoders = [builders[len(bits)](layout) for bits in geometry.groups()]
    return Parts(decoder.rowdec(layout, inputs=2, name="rom_rowdec2"), driver, predecoders, decoder.selbuf(layout),
                 enable)


class DecodeColumn:
    """Row decoders and drivers four abreast beside the rows they drive.

    Slot k of decode row g drives wordline 4g + k. The slot's first select line runs down
    the column on metal 3, the second is one metal 2 track per row from a trunk on the
    left, and each wordline leaves on a metal 2 track to the right.
    """

    def __init__(self, sketch, geometry, cells, x, base, block):
        if geometry.rows % 4:
            raise MacroError(f"{geometry.name}: {geometry.rows} rows do not fill rows of four")
        if len(geometry.groups()) != 2:
            raise MacroError(f"{geometry.name}: the decode column takes two predecode groups")
        self.sketch, self.geometry, self.cells, self.block = sketch, geometry, cells, block
        self.wiring = Wiring(sketch)
        self.rows = geometry.rows // 4
        self.trunks = 2 ** len(geometry.groups()[1])
        self.trunk_left = x
        self.straps = (x + M2_STRAP // 2, x + 3 * M2_STRAP // 2 + R["m2.2"] + 200)
        self.slots_left = x + 2 * M2_STRAP + R["m2.2"] + 400 + self.trunks * M3_PITCH + A_RISER
        self.base = base
        self.right = self.slots_left + 4 * cells.slot
        self.wordlines = {}
        self.tops = []

    def trunk_x(self, index):
        return self.slots_left - A_RISER - M3_PITCH // 2 - index * M3_PITCH

    def draw(self):
        cells, wiring = self.cells, self.wiring
        slot = cells.slot
        rowdec, driver = cells.rowdec, cells.driver
        top = self.base + self.rows * GATE_ROW
        for g in range(self.rows):
            mirrored = g % 2 == 1
            y0 = self.base + g * GATE_ROW

            def at(y):
                return y0 + (GATE_ROW - y if mirrored else y)

            for k in range(4):
                x = self.slots_left + k * slot
                for drawn, dx in ((rowdec, 0), (driver, rowdec.width)):
                    trans = kdb.Trans(kdb.Trans.M0, x + dx, y0 + GATE_ROW) if mirrored else kdb.Trans(x + dx, y0)
                    self.sketch.place(drawn, trans)
                # decoded row to the driver
                _, out = placed_box(rowdec, kdb.Trans(x, 0), "X")
                _, into = placed_box(driver, kdb.Trans(x + rowdec.width, 0), "X")
                wiring.rect("met1", out.right - 100, at(out.bottom), into.left + 100, at(out.top))

                # first select: landing, a step right and up onto the column's line
                a = x + rowdec.ports["A"][0][1].center().x
                wiring.via1(a, at(PAD_LEVEL), pad=False)
                wiring.horizontal("met2", at(PAD_LEVEL), a, x + A_RISER, LANDING[1])
                wiring.via2(x + A_RISER, at(PAD_LEVEL))

                # second select: stub up to the row's track
                b = x + rowdec.ports["B"][0][1].center().x
                wiring.via1(b, at(PAD_LEVEL), pad=False)
                wiring.via2(b, at(PAD_LEVEL))
                wiring.vertical("met3", b, at(PAD_LEVEL), at(SELECT_TRACK), M3_WIRE)
                wiring.via2(b, at(SELECT_TRACK))

                # block clock from the column's line
                clock = x + rowdec.width + driver.ports["CLK"][0][1].center().x
                wiring.via1(clock, at(PAD_LEVEL), pad=False)
                wiring.via2(clock, at(PAD_LEVEL))

                # wordline: drop to the pad level, stub to its track, then right
                _, line = placed_box(driver, kdb.Trans(x + rowdec.width, 0), "WL")
                drop = line.right - M1_VIA[0] // 2
                wiring.rect("met1", line.right - M1_VIA[0], at(PAD_LEVEL - M1_VIA[1] // 2), line.right, at(line.top))
                wiring.via1(drop, at(PAD_LEVEL))
                wiring.via2(drop, at(PAD_LEVEL))
                track = at(WORD_TRACKS[mirrored][k])
                wiring.vertical("met3", drop, at(PAD_LEVEL), track, M3_WIRE)
                wiring.via2(drop, track)
                wiring.horizontal("met2", track, drop, self.right, M2_WIRE)
                self.wordlines[4 * g + k] = (track, drop)

            # second select track from its trunk
            y = at(SELECT_TRACK)
            trunk = self.trunk_x(g)
            wiring.horizontal("met2", y, trunk, self.slots_left + 3 * slot + rowdec.ports["B"][0][1].center().x,
                              M2_WIRE)
            wiring.via2(trunk, y)

        # column lines and trunks, down to the channel
        self.lines = []
        for k in range(4):
            x = self.slots_left + k * slot
            self.lines.append((f"G0P{k}", x + A_RISER, top))
            self.lines.append((f"BCLK{self.block}", x + rowdec.width + driver.ports["CLK"][0][1].center().x, top))
        for g in range(self.trunks):
            self.lines.append((f"G1P{g}", self.trunk_x(g), self.base + g * GATE_ROW + GATE_ROW))
        self.supplies(top)
        return top

    def lines_down(self, bottom):
        """Runs each column line down to the channel's top, where a riser takes it on; returns the pins."""
        pins = []
        for net, x, top in self.lines:
            self.wiring.vertical("met3", x, bottom + LANDING[1], top, M3_WIRE)
            self.wiring.via2(x, bottom + LANDING[1])
            self.wiring.vertical("met2", x, bottom, bottom + LANDING[1], M2_WIRE)
            pins.append(Pin(net, x, "top"))
        return pins

    def supplies(self, top):
        """Extends every rail left to the two supply straps."""
        for g in range(self.rows + 1):
            y = self.base + g * GATE_ROW
            self.wiring.rect("met1", self.trunk_left, y - 145, self.slots_left, y + 145)
            net = "VSS" if g % 2 == 0 else "VDD"
            x = self.straps[0] if net == "VSS" else self.straps[1]
            self.wiring.via1(x, y, pad=False)


# the mux's gate poly runs to its right edge, so neighbours stand a poly space apart
MUX_GAP = R["poly.2"] - 105
# layers that a mux carries to both edges, filled across the gap between neighbours
MUX_FILL = ("nwell", "nsdm", "psdm", "lvtn", "met1")
# pads of the two-input mux, in its own frame
MUX_OUT_VIA = 1700
MUX_PCB_LINE = 1215


JOG_PITCH = 500
SENSE_SIDE = 600
# nets that run down the sense stack on metal 2
SENSE_NETS = ("PCS", "MEN", "CLKB")
# a sense node floats high while its neighbours fall on a 0, so sense-node lines keep three tracks apart
SENSE_PITCH = 3 * M3_PITCH
# pairs of sense rows share a supply rail; their ground strips abut, so the rows' metal 3 tracks clear
SENSE_GAP = 570
# room beside a predecoder taller than the rest of its row, for the jumper between their supply rails
TALL_GAP = 2000


def jog_shapes(net, jog, start):
    track, y, pad_x = net
    half = M2_WIRE // 2
    return [box(start, track - half, jog + half, track + half), box(jog - half, track - half, jog + half, y + half),
            box(jog - half, y - half, pad_x, y + half),
            box(pad_x - LANDING[0] // 2, y - LANDING[1] // 2, pad_x + LANDING[0] // 2, y + LANDING[1] // 2)]


def jog_order(nets, jogs, start):
    """Jog places for the wordlines of one decode row that keep every metal 2 run apart from the others'."""
    for order in itertools.permutations(jogs):
        regions = [kdb.Region(jog_shapes(net, jog, start)) for net, jog in zip(nets, order)]
        if all(region.separation_check(other, R["m2.2"]).is_empty() and (region & other).is_empty()
               for n, region in enumerate(regions) for other in regions[n + 1:]):
            return order
    raise MacroError("no order of wordline jogs keeps the metal 2 runs apart")


class Block:
    """One block: decode column, array, precharge row, column multiplexers and the periphery row."""

    def __init__(self, geometry, layout):
        if geometry.split.split != 2:
            raise MacroError(f"{geometry.name}: the block tiler draws a split of 2, not {geometry.split.split}")
        self.geometry, self.layout = geometry, layout
        self.sketch = Sketch(layout)
        self.wiring = Wiring(self.sketch)
        self.cells = parts(layout, geometry)
        self.mux = colmux(layout, MUX_LEVELS[geometry.split.split], netlist.MUX[geometry.split.split])
        self.pitch = self.mux.width + MUX_GAP
        self.labels = {}

    def label(self, net, metal, piece):
        self.labels.setdefault(net, (metal, piece))

    # periphery row
    def periphery(self, x0):
        cells, geometry = self.cells, self.geometry
        row = Row(self.sketch, x0, 0)
        self.predecoders = [row.add(drawn) for drawn in cells.predecoders]
        self.selects = [row.add(cells.selbuf) for _ in range(geometry.split.mux_bits)]
        self.enable = row.add(cells.enable)
        self.control = row.add(control.ctrl(self.layout))
        self.row_left, self.row_right = x0, row.x
        return row

    def draw_senses(self, x0, y0, channel_top, lines=None, line_bottom=None):
        """Sense cells stacked a gate row each, output bit 0 lowest, left of them a metal 3 line per sense node.

        The lines run down to the channel, or to line_bottom where the caller lands them. The
        master enable and the inverted clock run down the stack on metal 2 where no cell has
        metal 2. Returns the pins that reach the channel from above.
        """
        geometry, wiring = self.geometry, self.wiring
        sense = control.sense(self.layout)
        self.senses = []
        self.sense_lines = []
        pins = []
        lines = lines or [x0 - SENSE_SIDE - j * SENSE_PITCH for j in range(geometry.bits)]
        for j in range(geometry.bits):
            mirrored = j % 2 == 1
            y = y0 + j * GATE_ROW + j // 2 * SENSE_GAP
            trans = kdb.Trans(kdb.Trans.M0, x0, y + GATE_ROW) if mirrored else kdb.Trans(x0, y)
            self.sketch.place(sense, trans)
            self.senses.append((sense, trans))
            _, node = placed_box(sense, trans, "SN")
            x, level = node.center().x // 10 * 10, node.center().y // 10 * 10
            wiring.rect("met1", node.left, level - M1_VIA[1] // 2, node.right, level + M1_VIA[1] // 2)
            wiring.via1(x, level, pad=False)
            wiring.horizontal("met2", level, x, lines[j], M2_WIRE)
            wiring.via2(lines[j], level)
            if line_bottom is None:
                wiring.vertical("met3", lines[j], channel_top + LANDING[1], level, M3_WIRE)
                wiring.via2(lines[j], channel_top + LANDING[1])
                wiring.vertical("met2", lines[j], channel_top, channel_top + LANDING[1], M2_WIRE)
                pins.append(Pin(f"SN{j}", lines[j], "top"))
            else:
                wiring.vertical("met3", lines[j], line_bottom, level, M3_WIRE)
            self.sense_lines.append(box(lines[j] - M3_WIRE // 2, line_bottom or channel_top, lines[j] + M3_WIRE // 2, level))
            for net in SENSE_NETS:
                _, track = placed_box(sense, trans, net)
                wiring.via2(x0 + sense_column(sense, net), track.center().y)
        top = y0 + geometry.bits * GATE_ROW + (geometry.bits - 1) // 2 * SENSE_GAP
        for net, column in ((net, sense_column(sense, net)) for net in SENSE_NETS):
            wiring.vertical("met2", x0 + column, channel_top, top - 100, M2_WIRE)
            pins.append(Pin(net, x0 + column, "top"))
        self.sense_rails = []
        for j in range(geometry.bits):
            y = y0 + j * GATE_ROW + j // 2 * SENSE_GAP
            self.sense_rails += [(y, "VSS" if j % 2 == 0 else "VDD"), (y + GATE_ROW, "VDD" if j % 2 == 0 else "VSS")]
        self.sense_rails = sorted(set(self.sense_rails))
        # ground rails of neighbouring pairs, a gap apart, are one bar
        for p in range(1, (geometry.bits + 1) // 2):
            y = y0 + 2 * p * GATE_ROW + (p - 1) * SENSE_GAP
            wiring.rect("met1", x0, y - 145, x0 + sense.width, y + SENSE_GAP + 145)
        self.sense_box = kdb.Box(x0, y0, x0 + sense.width, top)
        return pins

    def bottom_pins(self, top):
        """Risers of the periphery row into the channel, with the nets that they carry."""
        geometry = self.geometry
        wanted = []
        for g, (drawn, trans) in enumerate(self.predecoders):
            for w in range(2 ** len(geometry.groups()[g])):
                wanted.append((f"G{g}P{w}", drawn, trans, f"P{w}"))
        for n, (drawn, trans) in enumerate(self.selects):
            wanted += [(f"CS{n}", drawn, trans, "S"), (f"CS{n}B", drawn, trans, "SB")]
        drawn, trans = self.enable
        wanted += [("ENL", drawn, trans, "ENL"), ("CLK", drawn, trans, "CLK"), ("CLKP", drawn, trans, "CLKP"),
                   ("BCLK0", drawn, trans, "BCLK"), ("PCB0", drawn, trans, "PCB")]
        drawn, trans = self.control
        wanted += [("CLK", drawn, trans, "CLK"), ("CLKB", drawn, trans, "CLKB"), ("ENL", drawn, trans, "ENL"),
                   ("MEN", drawn, trans, "MEN"), ("CLKP", drawn, trans, "CLKP"), ("PCS", drawn, trans, "PCS")]
        pins, taken = [], []
        for net, drawn, trans, port in wanted:
            x = riser(self.wiring, drawn, trans, port, top, avoid=taken + self.strap_xs())
            taken.append(x)
            pins.append(Pin(net, x, "bottom"))
        return pins

    def tie_enable_lines(self):
        """A single block's enable decodes no block bits: both address lines go to the supply."""
        drawn, trans = self.enable
        for port in ("BA", "BB"):
            _, pad = placed_box(drawn, trans, port)
            x = pad.center().x
            self.wiring.via1(x, pad.center().y, pad=False)
            self.wiring.vertical("met2", x, pad.center().y, GATE_ROW, M2_WIRE)
            self.wiring.via1(x, GATE_ROW, pad=False)

    def strap_xs(self):
        return list(getattr(self, "straps", ()))[:2]

    # array section
    def columns_x(self, x_mux):
        inputs = [self.mux.ports[f"IN{m}"][0][1].center().x for m in range(self.geometry.split.split)]
        return [x_mux + (c // len(inputs)) * self.pitch + inputs[c % len(inputs)] for c in range(self.geometry.columns)]

    def draw_array(self, x_mux, base, matrix):
        """Bit cells of a block's matrix; a place that holds None gets a blank."""
        geometry, layout = self.geometry, self.layout
        columns, rows, split = geometry.columns, geometry.rows, geometry.split.split
        xs = self.columns_x(x_mux)
        cells = {str(value): bitcell.bit(layout, value) for value in (0, 1)}
        cells[None] = bitcell.blank(layout)
        gap = self.pitch - split * PITCH_X
        strap = bitcell.strap(layout, gap)
        contacts = bitcell.wordline_contacts(layout)
        strap_lefts = [xs[j * split] - PITCH_X // 2 - gap for j in range(geometry.bits)]
        left = strap_lefts[0] - contacts.width
        right = xs[-1] + PITCH_X // 2
        for r in range(rows):
            y = base + r * PITCH_Y

            def trans(x):
                return kdb.Trans(kdb.Trans.M0, x, y + PITCH_Y) if r % 2 == 0 else kdb.Trans(x, y)

            for c in range(columns):
                self.sketch.place(cells[matrix[r][c]], trans(xs[c] - PITCH_X // 2))
            for x in strap_lefts:
                self.sketch.place(strap, trans(x))
        self.word_pads = {}
        for pair in range(rows // 2):
            trans = kdb.Trans(left, base + pair * contacts.height)
            self.sketch.place(contacts, trans)
            for n in range(2):
                self.word_pads[2 * pair + n] = contacts.ports[f"WL{n}"][0][1].transformed(trans)
        top = base + rows * PITCH_Y
        self.sketch.rect("lvtn", right - PITCH_X, base, right + bitcell.LVTN_OVER, top)

        # ground: a metal 1 tap rail above the array, straps up into it; the lower strip leaves metal 1 to the bitlines
        upper = tap_strip(layout, "ptap", right - left)
        self.sketch.place(upper, kdb.Trans(left, top))
        lower = tap_strip(layout, "ptap", right - left, rail="li")
        self.sketch.place(lower, kdb.Trans(left, base - lower.height))
        rail = upper.ports["TAP"][0][1].moved(left, top)
        strap_x = gap // 2 // tech.GRID * tech.GRID
        for x in strap_lefts:
            self.wiring.rect("met1", x + strap_x - 115, top - PITCH_Y // 2, x + strap_x + 115, rail.top)
        self.array_box = kdb.Box(left, base - lower.height, right, top + upper.height)
        self.ground_rail = rail
        self.bitlines = xs
        return xs

    def draw_precharge(self, xs, bottom):
        """Precharge units on every bitline in an n-tap ring, fed from a metal 2 rail below them."""
        geometry, layout, wiring = self.geometry, self.layout, self.wiring
        split = geometry.split.split
        unit = precharge_column(layout, geometry.precharge_fingers)
        margin = ring_margin("ntap") + RING_TAP
        inner_bottom = bottom + margin
        rail_y = inner_bottom + R["m2.2"] + LANDING[1] // 2 + 200
        y_unit = rail_y + LANDING[1] // 2 + 400
        lefts = [x - PITCH_X // 2 for x in xs]
        for x in lefts:
            self.sketch.place(unit, kdb.Trans(x, y_unit))
        self.sketch.rect("lvtn", lefts[0] - bitcell.LVTN_OVER, y_unit, lefts[-1] + PITCH_X + bitcell.LVTN_OVER,
                         y_unit + unit.lvtn_top)

        # gates across the gaps and to the strap on the left
        groups = [lefts[j * split:(j + 1) * split] for j in range(geometry.bits)]
        for before, after in zip(groups, groups[1:]):
            for g0, g1 in unit.gates:
                wiring.rect("poly", before[-1] + PITCH_X, y_unit + g0, after[0], y_unit + g1)
        edges = [(group[0], -1) for group in groups] + [(group[-1] + PITCH_X, 1) for group in groups]
        half_gap = (self.pitch - split * PITCH_X) // 2 // tech.GRID * tech.GRID
        vias = sorted({x + side * half_gap for x, side in edges})
        pcb_x = vias[0] - LANDING[0] // 2 - R["m2.2"] - 600
        first, last = y_unit + unit.gates[0][0], y_unit + unit.gates[-1][1]
        pad = (CONTACT + 2 * R["licon.8"], CONTACT + 2 * R["licon.8a"])
        wiring.rect("poly", pcb_x - pad[0] // 2, first, lefts[0], last)
        pcb_y = (first + last) // 2
        self.sketch.centred("poly", pcb_x, pcb_y, *pad)
        self.sketch.centred("licon", pcb_x, pcb_y, CONTACT)
        self.sketch.centred("li", pcb_x, pcb_y, CONTACT, CONTACT + 2 * R["li.5"])
        self.sketch.centred("mcon", pcb_x, pcb_y, CONTACT)
        self.sketch.centred("npc", pcb_x, pcb_y, CONTACT + 2 * R["licon.15"])
        wiring.via1(pcb_x, pcb_y)

        # supply: outer straps of each group down and out to the rail
        for x, side in edges:
            wiring.rect("met1", x - 70, rail_y - 70, x + 70, y_unit + 100)
            wiring.horizontal("met1", rail_y, x, x + side * half_gap, M1_VIA[1])
        for x in vias:
            wiring.via1(x, rail_y)
        well = kdb.Box(pcb_x - 400, rail_y - 400, lefts[-1] + PITCH_X + half_gap + 400, y_unit + unit.height + 200)
        inner = kdb.Box(well.left - 140, inner_bottom, well.right + 140, well.top + 140)
        ring = guard_ring(layout, "ntap", tech.snap_up(inner.width()), tech.snap_up(inner.height()), rail="li")
        ring_left = inner.left - margin
        self.sketch.place(ring, kdb.Trans(ring_left, bottom))
        self.sketch.rect("nwell", well.left, well.bottom, well.right, well.top)
        ring_right = ring_left + ring.width - margin + RING_TAP // 2 - RING_TAP
        # the rail meets the ring's right side through a contact stack
        side_x = ring_left + ring.tap_box.right - RING_TAP // 2
        self.sketch.centred("mcon", side_x, rail_y, CONTACT)
        wiring.via1(side_x, rail_y)
        self.supply_rail = (rail_y, vias[0], side_x)
        self.pcb = (pcb_x, pcb_y)
        self.precharge_box = kdb.Box(ring_left, bottom, ring_left + ring.width, bottom + ring.height)
        # bitlines through the rail region down to the ring's bottom, and up from the units to the ring's top
        for x in xs:
            wiring.rect("met1", x - 70, bottom, x + 70, y_unit + 200)
        return bottom + ring.height, y_unit, unit

    def draw_muxes(self, x_mux, y_mux, outputs=None):
        geometry, wiring = self.geometry, self.wiring
        outputs = outputs or [f"SN{j}" for j in range(geometry.bits)]
        mux = self.mux
        fill = edge_fill(mux, MUX_FILL)
        for j in range(geometry.bits):
            self.sketch.place(mux, kdb.Trans(x_mux + j * self.pitch, y_mux))
            if j:
                gap_left = x_mux + j * self.pitch - MUX_GAP
                for layer, spans in fill.items():
                    for low, high in spans:
                        self.sketch.rect(layer, gap_left, y_mux + low, gap_left + MUX_GAP, y_mux + high)
        pins = []
        s0 = s0b = pcb = None
        for j in range(geometry.bits):
            x0 = x_mux + j * self.pitch

            def centre(port):
                return mux.ports[port][0][1].center().moved(x0, y_mux)

            point = centre("S0")
            wiring.via1(point.x, point.y, pad=False)
            wiring.via2(point.x, point.y)
            s0 = s0 or point
            point = centre("S0B")
            wiring.via1(point.x, point.y, pad=False)
            s0b = s0b or point
            point = centre("PCB")
            wiring.via1(point.x, point.y, pad=False)
            pcb = pcb or point
            out = centre("OUT")
            wiring.via2(out.x, y_mux + MUX_OUT_VIA)
            pins.append((outputs[j], out.x, y_mux + MUX_OUT_VIA))
        right = x_mux + geometry.bits * self.pitch
        self.s0_x, self.s0b_x = right + 400, right + 400 + M3_PITCH + 200
        wiring.horizontal("met3", s0.y, s0.x, self.s0_x, M3_WIRE)
        wiring.via2(self.s0_x, s0.y)
        wiring.horizontal("met2", s0b.y, s0b.x, self.s0b_x, M2_WIRE)
        wiring.via2(self.s0b_x, s0b.y)
        wiring.horizontal("met2", y_mux + MUX_PCB_LINE, self.pcb[0], x_mux + (geometry.bits - 1) * self.pitch + pcb.x - x_mux,
                          M2_WIRE)
        self.mux_rails = {"VDD": y_mux + 450, "VSS": y_mux + 2210}
        self.mux_right = right
        self.selects_down = [("CS0", self.s0_x, s0.y, "met2"), ("CS0B", self.s0b_x, s0b.y, "met3")]
        return pins

    def draw(self):
        geometry, wiring = self.geometry, self.wiring
        cells = self.cells
        if geometry.split.blocks != 1:
            raise MacroError(f"{geometry.name}: the block tiler draws one block; {geometry.split.blocks} asked")

        # decode column on the left, its straps feed the periphery row below it
        probe = DecodeColumn(self.sketch, geometry, cells, 0, 0, 0)
        column = DecodeColumn(self.sketch, geometry, cells, -(probe.right - probe.trunk_left) - 2000, 0, 0)
        self.straps = list(column.straps)
        self.periphery(self.straps[1] + M2_STRAP)
        self.tie_enable_lines()

        # array section right of the decode column and its wordline jogs, the sense stack right of that
        jog_left = column.right + 600
        x_mux = jog_left + 3 * JOG_PITCH + 400 + bitcell.WLCONT_WIDTH + (self.pitch - 2 * PITCH_X) - (self.columns_x(0)[0] - PITCH_X // 2)
        right = x_mux + geometry.bits * self.pitch
        vdd_right = right + 400 + 2 * M3_PITCH + 800
        vss_right = vdd_right + M2_STRAP + 600
        self.straps += [vdd_right, vss_right]
        x_sense = vss_right + M2_STRAP // 2 + 600 + SENSE_SIDE + (geometry.bits - 1) * SENSE_PITCH + M3_WIRE

        # channel: the row's risers from below, the lines of everything above
        channel_bottom = GATE_ROW + 145 + 300
        bottom = self.bottom_pins(channel_bottom)
        top_pins = [Pin(f"G0P{k}", column.slots_left + k * cells.slot + A_RISER, "top") for k in range(4)]
        top_pins += [Pin("BCLK0", column.slots_left + k * cells.slot + cells.rowdec.width
                         + cells.driver.ports["CLK"][0][1].center().x, "top") for k in range(4)]
        top_pins += [Pin(f"G1P{g}", column.trunk_x(g), "top") for g in range(column.trunks)]
        mux_out = [x_mux + j * self.pitch + self.mux.ports["OUT"][0][1].center().x for j in range(geometry.bits)]
        top_pins += [Pin(f"SN{j}", x, "top") for j, x in enumerate(mux_out)]
        pcb_x = (x_mux + self.columns_x(0)[0] - PITCH_X // 2 - (self.pitch - 2 * PITCH_X) // 2 // tech.GRID * tech.GRID
                 - LANDING[0] // 2 - R["m2.2"] - 600)
        self.pcb = (pcb_x, None)
        top_pins += [Pin("PCB0", pcb_x, "top"), Pin("CS0", right + 400, "top"),
                     Pin("CS0B", right + 400 + M3_PITCH + 200, "top")]
        sense_pins = [Pin(f"SN{j}", x_sense - SENSE_SIDE - j * SENSE_PITCH, "top") for j in range(geometry.bits)]
        sense = control.sense(self.layout)
        sense_pins += [Pin(net, x_sense + sense_column(sense, net), "top") for net in SENSE_NETS]
        channel = Channel(bottom + top_pins + sense_pins, straps=self.straps[:2],
                          quiet=[f"SN{j}" for j in range(geometry.bits)])
        channel.assign()
        channel_top = channel.draw(wiring, channel_bottom)

        # mux row, precharge ring and array above the channel
        y_mux = channel_top + 600
        mux_pins = self.draw_muxes(x_mux, y_mux)
        ring_bottom = y_mux + self.mux.height + 600
        xs = self.columns_x(x_mux)
        ring_top, y_unit, unit = self.draw_precharge(xs, ring_bottom)
        base = ring_top + tap_strip(self.layout, "ptap", 1000, rail="li").height
        _, matrices = netlist.rom_contents.partition(geometry.contents, geometry.split.split, 1)
        self.draw_array(x_mux, base, matrices[0])
        for x in xs:
            wiring.rect("met1", x - 70, y_mux + self.mux.height - 200, x + 70, ring_bottom + 200)
            wiring.rect("met1", x - 70, y_unit + unit.height - 200, x + 70, base + 200)
        drawn_pins = self.draw_senses(x_sense, y_mux, channel_top)
        if sorted((pin.net, pin.x) for pin in drawn_pins) != sorted((pin.net, pin.x) for pin in sense_pins):
            raise MacroError(f"{geometry.name}: the sense stack's lines moved after the channel was routed")

        # risers from above down to the channel
        self.mux_risers(mux_pins, channel_top, self.pcb[1])

        # decode column beside the array, its lines down to the channel
        column.base = base
        column.draw()
        column.lines_down(channel_top)
        self.route_wordlines(column, jog_left)

        self.supplies(column, channel_top)
        return self.finish(column)

    def mux_risers(self, mux_pins, channel_top, pcb_top):
        """The mux outputs, the precharge gate up to pcb_top and the selects, each up from the channel."""
        wiring = self.wiring
        for net, x, y in mux_pins:
            wiring.vertical("met3", x, channel_top + LANDING[1], y, M3_WIRE)
            wiring.via2(x, channel_top + LANDING[1])
            wiring.vertical("met2", x, channel_top, channel_top + LANDING[1], M2_WIRE)
        wiring.vertical("met2", self.pcb[0], channel_top, pcb_top, M2_WIRE)
        for net, x, y, metal in self.selects_down:
            if metal == "met2":
                wiring.vertical("met2", x, channel_top, y, M2_WIRE)
            else:
                wiring.vertical("met3", x, channel_top + LANDING[1], y, M3_WIRE)
                wiring.via2(x, channel_top + LANDING[1])
                wiring.vertical("met2", x, channel_top, channel_top + LANDING[1], M2_WIRE)

    def route_wordlines(self, column, jog_left):
        """Each wordline track steps on metal 2 to its contact pad's height, then runs into the pad."""
        wiring = self.wiring
        jogs = [jog_left + n * JOG_PITCH for n in range(4)]
        for g in range(column.rows):
            nets = []
            for k in range(4):
                row = 4 * g + k
                track, _ = column.wordlines[row]
                pad = self.word_pads[row]
                nets.append((track, pad.center().y, pad.center().x))
            order = jog_order(nets, jogs, column.right)
            for (track, y, x), jog in zip(nets, order):
                wiring.horizontal("met2", track, column.right, jog, M2_WIRE)
                wiring.vertical("met2", jog, track, y, M2_WIRE)
                wiring.horizontal("met2", y, jog, x, M2_WIRE)
                wiring.via1(x, y)

    def supplies(self, column, channel_top):
        """Left straps feed the decode rows, the periphery row and the mux rails; right straps rise from the mux rails."""
        wiring = self.wiring
        vss_left, vdd_left, vdd_right, vss_right = self.straps
        for x in (vss_left, vdd_left):
            wiring.rect("met2", x - M2_STRAP // 2, -145, x + M2_STRAP // 2, column.base + column.rows * GATE_ROW + 145)
        for y in (0, GATE_ROW):
            wiring.rect("met1", vss_left - M2_STRAP, y - 145, self.row_left, y + 145)
        wiring.via1(vss_left, 0, pad=False)
        wiring.via1(vdd_left, GATE_ROW, pad=False)
        for y, net in self.sense_rails:
            wiring.rect("met1", vdd_right - M2_STRAP // 2, y - 145, self.sense_box.left + 100, y + 145)
            wiring.via1(vdd_right if net == "VDD" else vss_right, y, pad=False)
        for net, y in self.mux_rails.items():
            left, right = (vdd_left, vdd_right) if net == "VDD" else (vss_left, vss_right)
            wiring.rect("met1", vss_left - M2_STRAP, y - 145, vss_right + M2_STRAP // 2, y + 145)
            wiring.via1(left, y, pad=False)
            wiring.via1(right, y, pad=False)
        rail_y, rail_left, _ = self.supply_rail
        low = self.sense_box.bottom - 145
        wiring.rect("met2", vdd_right - M2_STRAP // 2, low, vdd_right + M2_STRAP // 2,
                    max(rail_y, self.sense_box.top) + 145)
        wiring.horizontal("met2", rail_y, rail_left, vdd_right, LANDING[1])
        wiring.rect("met2", vss_right - M2_STRAP // 2, low, vss_right + M2_STRAP // 2,
                    max(self.ground_rail.top, self.sense_box.top + 145))
        wiring.rect("met1", self.ground_rail.right, self.ground_rail.bottom, vss_right + M2_STRAP // 2, self.ground_rail.top)
        wiring.via1(vss_right, self.ground_rail.center().y, pad=False)

    def finish(self, column):
        geometry = self.geometry
        # pins
        for n, (drawn, trans) in enumerate(self.predecoders):
            bits = geometry.groups()[n]
            for m, bit in enumerate(bits):
                self.label(f"A{bit}", *placed_box(drawn, trans, f"A{m}"))
        row_bits = geometry.split.row_bits
        for n, (drawn, trans) in enumerate(self.selects):
            self.label(f"A{row_bits + n}", *placed_box(drawn, trans, "A"))
        drawn, trans = self.control
        self.label("CLK", *placed_box(drawn, trans, "CLK"))
        self.label("EN", *placed_box(drawn, trans, "EN"))
        for j, (drawn, trans) in enumerate(self.senses):
            self.label(f"Q{geometry.bits - 1 - j}", *placed_box(drawn, trans, "Q"))
        vss, vdd = self.straps[0], self.straps[1]
        self.label("VSS", "met2", kdb.Box(vss - M2_STRAP // 2, 300, vss + M2_STRAP // 2, 900))
        self.label("VDD", "met2", kdb.Box(vdd - M2_STRAP // 2, GATE_ROW + 300, vdd + M2_STRAP // 2, GATE_ROW + 900))

        frame = ring_round(self)
        for net, (metal, piece) in self.labels.items():
            self.sketch.port(net, metal, piece)
        ports = netlist.block_ports(geometry)
        missing = [port for port in ports if port not in self.labels]
        if missing:
            raise MacroError(f"{geometry.name}: no label for {', '.join(missing)}")
        drawn = self.sketch.realise(self.layout, geometry.name, frame, "", labels=True)
        return drawn


# blocks stand this far apart, right straps to the next decode column
BLOCK_GAP = 1000
# the block multiplexers stand flipped, inputs down to the channel, their output bars up to the sense lines
BMUX_OUT_VIA = 3600
STACK_GAP = 1000
# select lines of the flipped four-input mux: pad port, line metal and line height in the row's frame;
# the pads stand too close for one metal, so three lines step away on metal 2
BMUX_SELECTS = (("S0B", "BS0B", "met3", 150), ("S0", "BS0", "met3", 965), ("S1B", "BS1B", "met3", 1600),
                ("S1", "BS1", "met3", 2405), ("PCB", "PCS", "met2", 4400))
BMUX_PAD_X = 260
SELECT_STEP = 700


def edge_fill(drawn, layers):
    """Spans of each layer that meet both side edges of a cell, to fill the gap between neighbours."""
    layout = drawn.cell.layout()
    fill = {}
    for layer in layers:
        region = kdb.Region(drawn.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()
        sides = []
        for x in (0, drawn.width - 1):
            touch = region & kdb.Region(kdb.Box(x, -10 ** 6, x + 1, 10 ** 6))
            sides.append(kdb.Region([kdb.Box(0, piece.bbox().bottom, 1, piece.bbox().top) for piece in touch.each()]).merged())
        both = (sides[0] & sides[1]).merged()
        fill[layer] = [(piece.bbox().bottom, piece.bbox().top) for piece in both.each()]
    return fill


@dataclasses.dataclass
class Section:
    """Where one block of a macro stands: its decode column, jogs, muxes and right straps."""

    block: int
    column: DecodeColumn
    jog_left: int
    x_mux: int
    right: int
    vdd_right: int
    vss_right: int


class Macro(Block):
    """Blocks side by side over one channel, the block multiplexers and sense stack between the halves.

    With path set, the blocks are trimmed as the schematic of the critical path is. The
    farthest block keeps its full row and column, and every other place of its array holds
    a blank that carries the wordline, source line and bitline on. The other blocks keep
    their decode columns, column multiplexers and every shared line in its drawn place, and
    lose their arrays, wordline steps and precharge rows.
    """

    def __init__(self, geometry, layout, path=False):
        super().__init__(geometry, layout)
        if geometry.split.blocks != 4:
            raise MacroError(f"{geometry.name}: the macro tiler draws four blocks, not {geometry.split.blocks}")
        self.path = path
        self.name = geometry.path if path else geometry.name
        self.bmux = colmux(layout, MUX_LEVELS[geometry.split.blocks], netlist.MUX[geometry.split.blocks])
        self.sense = control.sense(layout)

    def matrices(self):
        geometry = self.geometry
        split = geometry.split
        _, matrices = netlist.rom_contents.partition(geometry.contents, split.split, split.blocks)
        if not self.path:
            return matrices
        far_block, far_column, zero_row, one_row = geometry.farthest()
        trimmed = [[[None] * geometry.columns for _ in range(geometry.rows)] for _ in range(split.blocks)]
        bits = trimmed[far_block]
        bits[zero_row] = ["0"] * geometry.columns
        bits[one_row] = ["1"] * geometry.columns
        for row in range(geometry.rows):
            bits[row][far_column] = "1" if row == one_row else "0"
        return trimmed

    def bitline_net(self, block, column):
        far_block, far_column, _, _ = self.geometry.farthest()
        if self.path and (block, column) == (far_block, far_column):
            return "BL_TP"
        return f"BL{block}_{column}"

    def sense_net(self, j):
        _, far_column, _, _ = self.geometry.farthest()
        if self.path and j == far_column // self.geometry.split.split:
            return "SENSE_TP"
        return f"SN{j}"

    # floor plan
    def plan(self):
        geometry, cells = self.geometry, self.cells
        blocks = geometry.split.blocks
        probe = DecodeColumn(self.sketch, geometry, cells, 0, 0, 0)
        width = probe.right - probe.trunk_left
        self.sections = []
        x = 0
        for block in range(blocks):
            if block == blocks // 2:
                x = self.plan_middle(x)
            column = DecodeColumn(self.sketch, geometry, cells, x, 0, block)
            jog_left = column.right + 600
            x_mux = (jog_left + 3 * JOG_PITCH + 400 + bitcell.WLCONT_WIDTH + (self.pitch - 2 * PITCH_X)
                     - (self.columns_x(0)[0] - PITCH_X // 2))
            right = x_mux + geometry.bits * self.pitch
            vdd_right = right + 400 + 2 * M3_PITCH + 800
            vss_right = vdd_right + M2_STRAP + 600
            self.sections.append(Section(block, column, jog_left, x_mux, right, vdd_right, vss_right))
            x = vss_right + M2_STRAP // 2 + BLOCK_GAP
        self.straps = [strap for section in self.sections for strap in section.column.straps]
        return width

    def plan_middle(self, x):
        """Block multiplexers flipped in a row, each output under its sense line, the sense stack right of them."""
        bits = self.geometry.bits
        bmux = self.bmux
        self.bmux_pitch = bmux.width + MUX_GAP
        self.out_x = bmux.ports["OUT"][0][1].center().x
        self.x_sense = x + 600 + self.out_x + SENSE_SIDE + (bits - 1) * self.bmux_pitch
        self.sense_lines_x = [self.x_sense - SENSE_SIDE - j * self.bmux_pitch for j in range(bits)]
        bmux_right = self.sense_lines_x[0] - self.out_x + bmux.width
        self.select_xs = [bmux_right + 600 + n * SELECT_STEP for n in range(len(BMUX_SELECTS))]
        return self.x_sense + self.sense.width + 600

    # periphery row
    def periphery(self, x0):
        """Predecoders, select buffers, block enables and control; the row steps over the straps of each block."""
        cells, split = self.cells, self.geometry.split
        gaps = [(section.column.trunk_left - 400, section.column.straps[1] + M2_STRAP // 2 + 400)
                for section in self.sections[1:]]
        short = [drawn for drawn in cells.predecoders if drawn.height == GATE_ROW]
        tall = [drawn for drawn in cells.predecoders if drawn.height != GATE_ROW]
        order = [("pre", drawn) for drawn in short] + [("sel", cells.selbuf)] * (split.mux_bits + split.block_bits)
        # the control stands beside the sense stack, and the block enables next to the select buffers
        order += [("en", cells.enable)] * split.blocks + [("ctrl", control.ctrl(self.layout))]
        order += [("pre", drawn) for drawn in tall]
        x, placed = x0, []
        for kind, drawn in order:
            if drawn.height != GATE_ROW:
                x += TALL_GAP
            for left, right in gaps:
                if x < right and left < x + drawn.width:
                    x = right
            trans = kdb.Trans(x, 0)
            self.sketch.place(drawn, trans)
            placed.append((kind, drawn, trans))
            x += drawn.width
        self.placed_row = placed
        self.predecoders = {cells.predecoders.index(drawn): (drawn, trans) for kind, drawn, trans in placed
                            if kind == "pre"}
        self.selects = [(drawn, trans) for kind, drawn, trans in placed if kind == "sel"]
        self.enables = [(drawn, trans) for kind, drawn, trans in placed if kind == "en"]
        self.control = next((drawn, trans) for kind, drawn, trans in placed if kind == "ctrl")
        self.row_left = x0
        self.row_top = max(drawn.height for _, drawn, _ in placed)

        # rails across the gaps; a taller cell's supply rail steps up to its height in the gap before it
        for (_, before, t0), (_, after, t1) in zip(placed, placed[1:]):
            left, right = t0.disp.x + before.width, t1.disp.x
            if right > left:
                self.wiring.rect("met1", left - 100, -145, right + 100, 145)
                if before.height == after.height:
                    self.wiring.rect("met1", left - 100, GATE_ROW - 145, right + 100, GATE_ROW + 145)
                elif before.height == GATE_ROW:
                    step = right - 600
                    self.wiring.rect("met1", left - 100, GATE_ROW - 145, step + 300, GATE_ROW + 145)
                    self.wiring.rect("met1", step, GATE_ROW - 145, step + 300, after.height + 145)
                    self.wiring.rect("met1", step, after.height - 145, right + 100, after.height + 145)

        # rails on past the row's end to the straps of the blocks beyond it
        _, last, trans = placed[-1]
        end = trans.disp.x + last.width
        reach = max(strap for section in self.sections for strap in section.column.straps) + M2_STRAP
        if reach > end:
            self.wiring.rect("met1", end - 100, -145, reach, 145)
            self.wiring.rect("met1", end - 100, last.height - 145, end + 600, last.height + 145)
            self.wiring.rect("met1", end + 300, GATE_ROW - 145, end + 600, last.height + 145)
            self.wiring.rect("met1", end + 300, GATE_ROW - 145, reach, GATE_ROW + 145)

        # enable lines: block bits, or the supply where none is decoded
        for block, (drawn, trans) in enumerate(self.enables):
            for port, net in zip(("BA", "BB"), netlist.block_lines(self.geometry, block)):
                if net == "VDD":
                    _, pad = placed_box(drawn, trans, port)
                    x = pad.center().x
                    self.wiring.via1(x, pad.center().y, pad=False)
                    self.wiring.vertical("met2", x, pad.center().y, GATE_ROW, M2_WIRE)
                    self.wiring.via1(x, GATE_ROW, pad=False)

    def bottom_pins(self, top):
        geometry, split = self.geometry, self.geometry.split
        wanted = []
        for g, (drawn, trans) in sorted(self.predecoders.items()):
            for w in range(2 ** len(geometry.groups()[g])):
                wanted.append((f"G{g}P{w}", drawn, trans, f"P{w}"))
        names = [f"CS{n}" for n in range(split.mux_bits)] + [f"BS{n}" for n in range(split.block_bits)]
        for name, (drawn, trans) in zip(names, self.selects):
            wanted += [(name, drawn, trans, "S"), (f"{name}B", drawn, trans, "SB")]
        for block, (drawn, trans) in enumerate(self.enables):
            for port, net in zip(("BA", "BB"), netlist.block_lines(geometry, block)):
                if net != "VDD":
                    wanted.append((net, drawn, trans, port))
            wanted += [("ENL", drawn, trans, "ENL"), ("CLK", drawn, trans, "CLK"), ("CLKP", drawn, trans, "CLKP"),
                       (f"BCLK{block}", drawn, trans, "BCLK"), (f"PCB{block}", drawn, trans, "PCB")]
        drawn, trans = self.control
        wanted += [("CLK", drawn, trans, "CLK"), ("CLKB", drawn, trans, "CLKB"), ("ENL", drawn, trans, "ENL"),
                   ("MEN", drawn, trans, "MEN"), ("CLKP", drawn, trans, "CLKP"), ("PCS", drawn, trans, "PCS")]
        pins, taken = [], []
        for net, drawn, trans, port in wanted:
            x = riser(self.wiring, drawn, trans, port, top, avoid=taken + self.straps)
            taken.append(x)
            pins.append(Pin(net, x, "bottom"))
        return pins

    def top_pins(self):
        geometry, cells = self.geometry, self.cells
        pins = []
        for section in self.sections:
            column, block = section.column, section.block
            for k in range(4):
                x = column.slots_left + k * cells.slot
                pins.append(Pin(f"G0P{k}", x + A_RISER, "top"))
                pins.append(Pin(f"BCLK{block}", x + cells.rowdec.width + cells.driver.ports["CLK"][0][1].center().x,
                                "top"))
            pins += [Pin(f"G1P{g}", column.trunk_x(g), "top") for g in range(column.trunks)]
            out = self.mux.ports["OUT"][0][1].center().x
            pins += [Pin(f"MO{block}_{j}", section.x_mux + j * self.pitch + out, "top") for j in range(geometry.bits)]
            pins += [Pin(f"PCB{block}", self.pcb_x(section), "top"), Pin("CS0", section.right + 400, "top"),
                     Pin("CS0B", section.right + 400 + M3_PITCH + 200, "top")]
        for j in range(geometry.bits):
            left = self.sense_lines_x[j] - self.out_x
            for block in range(geometry.split.blocks):
                pins.append(Pin(f"MO{block}_{j}", left + self.bmux.ports[f"IN{block}"][0][1].center().x, "top"))
        pins += [Pin(net, x, "top") for (_, net, _, _), x in zip(BMUX_SELECTS, self.select_xs)]
        pins += [Pin(net, self.x_sense + sense_column(self.sense, net), "top") for net in SENSE_NETS]
        return pins

    def pcb_x(self, section):
        return (section.x_mux + self.columns_x(0)[0] - PITCH_X // 2 - (self.pitch - 2 * PITCH_X) // 2 // tech.GRID
                * tech.GRID - LANDING[0] // 2 - R["m2.2"] - 600)

    def draw(self):
        geometry, wiring = self.geometry, self.wiring
        self.plan()
        first = self.sections[0].column
        self.periphery(first.straps[1] + M2_STRAP)

        channel_bottom = self.row_top + 145 + 300
        bottom = self.bottom_pins(channel_bottom)
        quiet = {f"MO{block}_{j}": block for block in range(geometry.split.blocks) for j in range(geometry.bits)}
        channel = Channel(bottom + self.top_pins(), straps=self.straps, quiet=quiet)
        channel.assign()
        channel_top = channel.draw(wiring, channel_bottom)
        self.channel = channel

        y_mux = channel_top + 600
        matrices = self.matrices()
        # the farthest block goes first, so that a trimmed block's decode column stands where it would
        far_block = geometry.farthest()[0]
        for section in sorted(self.sections, key=lambda section: section.block != far_block):
            if self.trimmed(section.block):
                self.draw_trimmed(section, y_mux, channel_top)
            else:
                self.draw_block(section, y_mux, channel_top, matrices[section.block])
        self.draw_middle(y_mux, channel_top)
        for section in self.sections:
            self.block_supplies(section)
        return self.finish_macro()

    def draw_block(self, section, y_mux, channel_top, matrix):
        geometry, wiring = self.geometry, self.wiring
        block, x_mux = section.block, section.x_mux
        self.pcb = (self.pcb_x(section), None)
        mux_pins = self.draw_muxes(x_mux, y_mux, [f"MO{block}_{j}" for j in range(geometry.bits)])
        ring_bottom = y_mux + self.mux.height + 600
        xs = self.columns_x(x_mux)
        ring_top, y_unit, unit = self.draw_precharge(xs, ring_bottom)
        if self.pcb[0] != self.pcb_x(section):
            raise MacroError(f"{geometry.name}: the precharge gate of block {block} moved after the channel was routed")
        base = ring_top + tap_strip(self.layout, "ptap", 1000, rail="li").height
        self.draw_array(x_mux, base, matrix)
        for x in xs:
            wiring.rect("met1", x - 70, y_mux + self.mux.height - 200, x + 70, ring_bottom + 200)
            wiring.rect("met1", x - 70, y_unit + unit.height - 200, x + 70, base + 200)
        self.mux_risers(mux_pins, channel_top, self.pcb[1])

        column = section.column
        column.base = base
        self.column_base = base
        column.draw()
        column.lines_down(channel_top)
        self.route_wordlines(column, section.jog_left)

        # what the supplies and labels of the block need later
        section.mux_rails = dict(self.mux_rails)
        section.supply_rail = self.supply_rail
        section.ground_rail = self.ground_rail
        section.bitlines = xs
        section.mux_top = y_mux + self.mux.height
        return self.array_box.top

    def trimmed(self, block):
        return self.path and block != self.geometry.farthest()[0]

    def draw_trimmed(self, section, y_mux, channel_top):
        """The multiplexers and decode column of a block off the path, for the load they put on shared lines.

        The drivers stay, because their held wordline tracks load the predecode lines that cross them.
        """
        block, x_mux = section.block, section.x_mux
        self.pcb = (self.pcb_x(section), None)
        mux_pins = self.draw_muxes(x_mux, y_mux, [f"MO{block}_{j}" for j in range(self.geometry.bits)])
        self.mux_risers(mux_pins, channel_top, y_mux + MUX_PCB_LINE + M2_WIRE // 2)

        column = section.column
        column.base = self.column_base
        column.draw()
        column.lines_down(channel_top)
        section.mux_rails = dict(self.mux_rails)
        section.supply_rail = section.ground_rail = None
        section.bitlines = self.columns_x(x_mux)
        section.mux_top = y_mux + self.mux.height

    def draw_middle(self, y_mux, channel_top):
        """The block multiplexer row, its select lines, and the sense stack above it."""
        geometry, wiring, bmux = self.geometry, self.wiring, self.bmux
        lefts = [x - self.out_x for x in self.sense_lines_x]
        top = y_mux + bmux.height
        fill = edge_fill(bmux, MUX_FILL)
        for j, left in enumerate(lefts):
            trans = kdb.Trans(kdb.Trans.M0, left, top)
            self.sketch.place(bmux, trans)
            if j:
                gap_left = left + bmux.width
                for layer, spans in fill.items():
                    for low, high in spans:
                        self.sketch.rect(layer, gap_left, top - high, gap_left + MUX_GAP, top - low)

            # inputs from the channel, one per block
            for block in range(geometry.split.blocks):
                _, pin = placed_box(bmux, trans, f"IN{block}")
                x = pin.center().x
                wiring.vertical("met2", x, channel_top, pin.center().y, M2_WIRE)
                wiring.via1(x, pin.center().y)

            # output bar up to the sense line
            wiring.via2(self.sense_lines_x[j], y_mux + BMUX_OUT_VIA)

        # select lines along the row, down to the channel on the right
        for (port, net, metal, level), x_down in zip(BMUX_SELECTS, self.select_xs):
            y = y_mux + level
            for left in lefts:
                _, pad = placed_box(bmux, kdb.Trans(kdb.Trans.M0, left, top), port)
                x = left + BMUX_PAD_X
                wiring.via1(x, pad.center().y, pad=False)
                if y != pad.center().y:
                    wiring.vertical("met2", x, pad.center().y, y, LANDING[0])
                if metal == "met3":
                    wiring.via2(x, y)
            if metal == "met3":
                wiring.horizontal("met3", y, lefts[-1] + BMUX_PAD_X, x_down, M3_WIRE)
                wiring.via2(x_down, y)
            else:
                wiring.horizontal("met2", y, lefts[-1] + BMUX_PAD_X, x_down, M2_WIRE)
            wiring.vertical("met2", x_down, channel_top, y, M2_WIRE)

        rails = {"VDD": top - bmux.ports["VDD"][0][1].center().y, "VSS": top - bmux.ports["VSS"][0][1].center().y}
        self.bmux_rails = rails
        self.bmux_box = kdb.Box(lefts[-1], y_mux, lefts[0] + bmux.width, top)

        pins = self.draw_senses(self.x_sense, top + STACK_GAP, channel_top, lines=self.sense_lines_x,
                                line_bottom=y_mux + BMUX_OUT_VIA)
        planned = sorted((net, self.x_sense + sense_column(self.sense, net)) for net in SENSE_NETS)
        if sorted((pin.net, pin.x) for pin in pins) != planned:
            raise MacroError(f"{geometry.name}: the sense stack's lines moved after the channel was routed")

    def block_supplies(self, section):
        """Left straps down to the periphery row, mux rails across the block, right straps to the precharge and array."""
        wiring = self.wiring
        column = section.column
        vss_left, vdd_left = column.straps
        vdd_right, vss_right = section.vdd_right, section.vss_right
        for x in (vss_left, vdd_left):
            wiring.rect("met2", x - M2_STRAP // 2, -145, x + M2_STRAP // 2, column.base + column.rows * GATE_ROW + 145)
        wiring.via1(vss_left, 0, pad=False)
        wiring.via1(vdd_left, GATE_ROW, pad=False)
        if section.block == 0:
            for y in (0, GATE_ROW):
                wiring.rect("met1", vss_left - M2_STRAP, y - 145, self.row_left, y + 145)
        for net, y in section.mux_rails.items():
            left, right = (vdd_left, vdd_right) if net == "VDD" else (vss_left, vss_right)
            wiring.rect("met1", vss_left - M2_STRAP, y - 145, vss_right + M2_STRAP // 2, y + 145)
            wiring.via1(left, y, pad=False)
            wiring.via1(right, y, pad=False)
        low = min(section.mux_rails.values()) - 145
        if section.supply_rail:
            high = max(section.supply_rail[0], section.ground_rail.top) + 145
        else:
            high = max(section.mux_rails.values()) + 145
        if section.block == self.geometry.split.blocks // 2 - 1:
            # the left half's last block feeds the block multiplexers and the sense stack
            for y, net in self.sense_rails:
                wiring.rect("met1", vdd_right - M2_STRAP // 2, y - 145, self.sense_box.left + 100, y + 145)
                wiring.via1(vdd_right if net == "VDD" else vss_right, y, pad=False)
            for net, y in self.bmux_rails.items():
                wiring.rect("met1", vdd_right - M2_STRAP // 2, y - 145, self.bmux_box.left + 100, y + 145)
                wiring.via1(vdd_right if net == "VDD" else vss_right, y, pad=False)
            high = max(high, self.sense_box.top + 145)
        wiring.rect("met2", vdd_right - M2_STRAP // 2, low, vdd_right + M2_STRAP // 2, high)
        wiring.rect("met2", vss_right - M2_STRAP // 2, low, vss_right + M2_STRAP // 2, high)
        if not section.supply_rail:
            return
        rail_y, rail_left, _ = section.supply_rail
        wiring.horizontal("met2", rail_y, rail_left, vdd_right, LANDING[1])
        ground = section.ground_rail
        wiring.rect("met1", ground.right, ground.bottom, vss_right + M2_STRAP // 2, ground.top)
        wiring.via1(vss_right, ground.center().y, pad=False)

    def finish_macro(self):
        geometry = self.geometry
        for g, (drawn, trans) in sorted(self.predecoders.items()):
            for m, bit in enumerate(geometry.groups()[g]):
                self.label(f"A{bit}", *placed_box(drawn, trans, f"A{m}"))
        row_bits = geometry.split.row_bits
        for n, (drawn, trans) in enumerate(self.selects):
            self.label(f"A{row_bits + n}", *placed_box(drawn, trans, "A"))
        drawn, trans = self.control
        self.label("CLK", *placed_box(drawn, trans, "CLK"))
        self.label("EN", *placed_box(drawn, trans, "EN"))
        for j, (drawn, trans) in enumerate(self.senses):
            self.label(f"Q{geometry.bits - 1 - j}", *placed_box(drawn, trans, "Q"))
        if self.path:
            _, far_column, _, _ = geometry.farthest()
            j = far_column // geometry.split.split
            self.label("SENSE_TP", "met3", self.sense_lines[j])
            section = self.sections[geometry.farthest()[0]]
            x = section.bitlines[far_column]
            self.label("BL_TP", "met1", kdb.Box(x - 70, section.mux_top - 200, x + 70, section.mux_top + 400))
        vss, vdd = self.sections[0].column.straps
        self.label("VSS", "met2", kdb.Box(vss - M2_STRAP // 2, 300, vss + M2_STRAP // 2, 900))
        self.label("VDD", "met2", kdb.Box(vdd - M2_STRAP // 2, GATE_ROW + 300, vdd + M2_STRAP // 2, GATE_ROW + 900))

        frame = ring_round(self)
        for net, (metal, piece) in self.labels.items():
            self.sketch.port(net, metal, piece)
        ports = netlist.block_ports(geometry, self.path)
        missing = [port for port in ports if port not in self.labels]
        if missing:
            raise MacroError(f"{self.name}: no label for {', '.join(missing)}")
        return self.sketch.realise(self.layout, self.name, frame, "", labels=True)


class Decoder:
    """The decode of a macro alone: a decode column per block over one channel and a periphery row."""

    def __init__(self, geometry, layout):
        self.geometry, self.layout = geometry, layout
        self.sketch = Sketch(layout)
        self.wiring = Wiring(self.sketch)
        self.cells = parts(layout, geometry)
        self.labels = {}

    def label(self, net, metal, piece):
        self.labels.setdefault(net, (metal, piece))

    def periphery(self):
        """Predecoders, select buffers and block enables; a taller predecoder stands last, a gap before it."""
        cells, split = self.cells, self.geometry.split
        row = Row(self.sketch, 0, 0)
        short = [drawn for drawn in cells.predecoders if drawn.height == GATE_ROW]
        tall = [drawn for drawn in cells.predecoders if drawn.height != GATE_ROW]
        self.predecoders = {}
        for drawn in short:
            self.predecoders[cells.predecoders.index(drawn)] = row.add(drawn)
        self.selects = [row.add(cells.selbuf) for _ in range(split.mux_bits + split.block_bits)]
        self.enables = [row.add(cells.enable) for _ in range(split.blocks)]
        self.short_right = row.x
        for drawn in tall:
            self.predecoders[cells.predecoders.index(drawn)] = row.add(drawn, gap=TALL_GAP)
        self.row_right = row.x
        self.row_top = max(drawn.height for drawn in cells.predecoders + [cells.enable])
        return row

    def bottom_pins(self, top, avoid):
        geometry, split = self.geometry, self.geometry.split
        wanted = []
        for g, (drawn, trans) in sorted(self.predecoders.items()):
            for w in range(2 ** len(geometry.groups()[g])):
                wanted.append((f"G{g}P{w}", drawn, trans, f"P{w}"))
        for n, (drawn, trans) in enumerate(self.selects[split.mux_bits:]):
            wanted += [(f"BS{n}", drawn, trans, "S"), (f"BS{n}B", drawn, trans, "SB")]
        for block, (drawn, trans) in enumerate(self.enables):
            lines = netlist.block_lines(geometry, block)
            for port, net in zip(("BA", "BB"), lines):
                if net != "VDD":
                    wanted.append((net, drawn, trans, port))
            wanted += [("ENL", drawn, trans, "ENL"), ("CLK", drawn, trans, "CLK"), ("CLKP", drawn, trans, "CLKP"),
                       (f"BCLK{block}", drawn, trans, "BCLK")]
        pins, taken = [], []
        for net, drawn, trans, port in wanted:
            x = riser(self.wiring, drawn, trans, port, top, avoid=taken + avoid)
            taken.append(x)
            pins.append(Pin(net, x, "bottom"))
        return pins

    def draw(self):
        geometry, wiring, cells = self.geometry, self.wiring, self.cells
        split = geometry.split
        if split.block_bits > 2:
            raise MacroError(f"{geometry.name}: the decoder tiler takes up to four blocks")
        self.periphery()
        for block, (drawn, trans) in enumerate(self.enables):
            for port, net in zip(("BA", "BB"), netlist.block_lines(geometry, block)):
                if net == "VDD":
                    _, pad = placed_box(drawn, trans, port)
                    x = pad.center().x
                    wiring.via1(x, pad.center().y, pad=False)
                    wiring.vertical("met2", x, pad.center().y, GATE_ROW, M2_WIRE)
                    wiring.via1(x, GATE_ROW, pad=False)
        self.join_tall()

        # decode columns side by side, the first one's straps left of the row
        probe = DecodeColumn(self.sketch, geometry, cells, 0, 0, 0)
        width = probe.right - probe.trunk_left
        columns = [DecodeColumn(self.sketch, geometry, cells, -2000 - width + n * (width + 2000), 0, n)
                   for n in range(split.blocks)]
        self.straps = list(columns[0].straps)

        channel_bottom = self.row_top + 145 + 300
        bottom = self.bottom_pins(channel_bottom, self.straps)
        top_pins = []
        for column in columns:
            for k in range(4):
                x = column.slots_left + k * cells.slot
                top_pins.append(Pin(f"G0P{k}", x + A_RISER, "top"))
                top_pins.append(Pin(f"BCLK{column.block}", x + cells.rowdec.width
                                    + cells.driver.ports["CLK"][0][1].center().x, "top"))
            top_pins += [Pin(f"G1P{g}", column.trunk_x(g), "top") for g in range(column.trunks)]
        channel = Channel(bottom + top_pins, straps=self.straps)
        channel.assign()
        channel_top = channel.draw(wiring, channel_bottom)

        base = channel_top + 1500
        for column in columns:
            column.base = base
            column.draw()
            column.lines_down(channel_top)
        top = base + columns[0].rows * GATE_ROW
        # rails across the gaps between columns
        for before, after in zip(columns, columns[1:]):
            for g in range(before.rows + 1):
                y = base + g * GATE_ROW
                wiring.rect("met1", before.right - 100, y - 145, after.trunk_left + 100, y + 145)
        self.supplies(columns[0], top)
        self.finish(columns)
        return self.realise()

    def join_tall(self):
        """The taller predecoder's supply rail meets the row's through metal 2; the ground rails share a height."""
        if self.row_right == self.short_right:
            return
        wiring = self.wiring
        tall_left = self.short_right + TALL_GAP
        wiring.rect("met1", self.short_right - 100, -145, tall_left + 100, 145)
        low, high = self.short_right - 400, tall_left + 600
        wiring.via1(low, GATE_ROW, pad=False)
        wiring.via1(high, self.row_top, pad=False)
        wiring.vertical("met2", low, GATE_ROW, self.row_top, LANDING[1])
        wiring.horizontal("met2", self.row_top, low, high, LANDING[1])

    def supplies(self, column, top):
        wiring = self.wiring
        vss, vdd = self.straps
        for x in (vss, vdd):
            wiring.rect("met2", x - M2_STRAP // 2, -145, x + M2_STRAP // 2, top + 145)
        for y in (0, GATE_ROW):
            wiring.rect("met1", vss - M2_STRAP, y - 145, 0, y + 145)
        wiring.via1(vss, 0, pad=False)
        wiring.via1(vdd, GATE_ROW, pad=False)

    def finish(self, columns):
        geometry, split = self.geometry, self.geometry.split
        groups = geometry.groups()
        for g, (drawn, trans) in sorted(self.predecoders.items()):
            for m, bit in enumerate(groups[g]):
                self.label(f"A{bit}", *placed_box(drawn, trans, f"A{m}"))
        names = [f"CS{n}" for n in range(split.mux_bits)] + [f"BS{n}" for n in range(split.block_bits)]
        for n, ((drawn, trans), name) in enumerate(zip(self.selects, names)):
            self.label(f"A{split.row_bits + n}", *placed_box(drawn, trans, "A"))
            self.label(name, *placed_box(drawn, trans, "S"))
            self.label(f"{name}B", *placed_box(drawn, trans, "SB"))
        for block, (drawn, trans) in enumerate(self.enables):
            self.label(f"PCB{block}", *placed_box(drawn, trans, "PCB"))
            for port in ("CLK", "CLKP", "ENL"):
                self.label(port, *placed_box(drawn, trans, port))
        for column in columns:
            # the pin ends where the track starts, at its drop when that is nearer
            for row, (track, drop) in column.wordlines.items():
                left = max(column.right - 600, drop - M2_WIRE // 2)
                self.label(f"WL{column.block}_{row}", "met2",
                           box(left, track - M2_WIRE // 2, column.right, track + M2_WIRE // 2))
        vss, vdd = self.straps
        self.label("VSS", "met2", kdb.Box(vss - M2_STRAP // 2, 300, vss + M2_STRAP // 2, 900))
        self.label("VDD", "met2", kdb.Box(vdd - M2_STRAP // 2, GATE_ROW + 300, vdd + M2_STRAP // 2, GATE_ROW + 900))

    def realise(self):
        geometry = self.geometry
        frame = ring_round(self)
        ports = netlist.decoder_ports(geometry)
        missing = [port for port in ports if port not in self.labels]
        if missing:
            raise MacroError(f"{geometry.decoder}: no label for {', '.join(missing)}")
        for net, (metal, piece) in self.labels.items():
            self.sketch.port(net, metal, piece)
        return self.sketch.realise(self.layout, geometry.decoder, frame, "", labels=True)


def ring_round(owner):
    """A p-tap ring round everything drawn, tied to the left ground strap; returns the frame."""
    inside = kdb.Box()
    for layer in ("nwell", "diff", "tap", "met1", "met2", "met3", "poly", "nsdm", "psdm"):
        inside += sketch_bbox(owner.sketch, layer)
    ring = guard_ring(owner.layout, "ptap", tech.snap_up(inside.width() + 2 * RING_CLEAR),
                      tech.snap_up(inside.height() + 2 * RING_CLEAR))
    margin = ring_margin("ptap") + RING_TAP
    origin = ((inside.left - RING_CLEAR - margin) // tech.GRID * tech.GRID,
              (inside.bottom - RING_CLEAR - margin) // tech.GRID * tech.GRID)
    owner.sketch.place(ring, kdb.Trans(*origin))
    vss = owner.straps[0]
    side = origin[1] + margin - RING_TAP // 2
    owner.wiring.rect("met2", vss - M2_STRAP // 2, side, vss + M2_STRAP // 2, 0)
    owner.wiring.via1(vss, side, pad=False)
    return kdb.Box(origin[0], origin[1], origin[0] + ring.width, origin[1] + ring.height)


def sketch_bbox(sketch, layer):
    result = kdb.Box()
    for name, piece in sketch.shapes:
        if name == layer:
            result += piece
    for child, trans in sketch.children:
        layout = child.cell.layout()
        index = layout.layer(*tech.LAYERS[layer])
        if not child.cell.bbox_per_layer(index).empty():
            result += child.cell.bbox_per_layer(index).transformed(trans)
    return result


def write(drawn, layout, out):
    (out / "gds").mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.select_cell(drawn.cell.cell_index())
    layout.write(str(out / "gds" / f"{drawn.name}.gds"), options)
    print(f"{drawn.name}: {drawn.width / 1000:g} x {drawn.height / 1000:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("geometry", nargs="+", type=Path)
    parser.add_argument("--out", default=ROOT / "build", type=Path)
    args = parser.parse_args(argv)
    try:
        for path in args.geometry:
            geometry = netlist.load(path)
            layout = new_layout()
            if geometry.decoder != f"{geometry.name}_decoder":
                write(Decoder(geometry, layout).draw(), layout, args.out)
                layout = new_layout()
            if geometry.split.blocks == 1:
                write(Block(geometry, layout).draw(), layout, args.out)
            else:
                write(Macro(geometry, layout).draw(), layout, args.out)
            if geometry.path:
                layout = new_layout()
                write(Macro(geometry, layout, path=True).draw(), layout, args.out)
    except (MacroError, netlist.NetlistError, tech.TechError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
