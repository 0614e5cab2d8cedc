import klayout.db as kdb

from goarom.primitives.draw import Sketch, new_layout, subckt
from goarom.primitives.mos import fingers_spice, mos
from goarom.primitives.rings import CLEARANCE, ring_around
from goarom.primitives.stack import pair, stack
from goarom.primitives.taps import tap_strip
from goarom.primitives.tiler import tile


def _stack(layout, name, parts, ports, spice_lines, port_order):
    """Abut parts bottom to top and label the chosen ports in the new top cell."""
    sketch = Sketch()
    y = 0
    for part in parts:
        sketch.place(part, kdb.Trans(0, y))
        for port, net in ports.get(id(part), {}).items():
            metal, box = part.ports[port][0]
            sketch.port(net, metal, box.transformed(kdb.Trans(0, y)))
        y += part.height
    frame = kdb.Box(0, 0, parts[0].width, y)
    return sketch.realise(layout, name, frame, subckt(name, port_order, spice_lines), labels=True)


def _tapped(layout, name, kind, length):
    """A four-finger device with the taps of its body: substrate taps below an nfet, n-well taps above a pfet."""
    device = mos(layout, kind, 0.84, length, fingers=4)
    taps = tap_strip(layout, "ptap" if kind == "nfet" else "ntap", device.width)
    ports = {id(device): {"D": "D", "G": "G", "S": "S"}, id(taps): {"TAP": "B"}}
    lines = fingers_spice(device.device, "D", "G", "S", "B")
    parts = [taps, device] if kind == "nfet" else [device, taps]
    return _stack(layout, name, parts, ports, lines, ["D", "G", "S", "B"])


def prim_nfet(layout):
    return _tapped(layout, "prim_nfet", "nfet", 0.15)


def prim_pfet(layout):
    return _tapped(layout, "prim_pfet", "pfet", 0.35)


def prim_taps(layout):
    """A cell row between its tap strips: substrate taps, an nfet, a pfet and n-well taps."""
    width = max(mos(new_layout(), kind, 0.84, length, 2).width for kind, length in (("nfet", 0.15), ("pfet", 0.35)))
    nfet = mos(layout, "nfet", 0.84, 0.15, 2, frame_width=width)
    pfet = mos(layout, "pfet", 0.84, 0.35, 2, frame_width=width)
    ptap = tap_strip(layout, "ptap", width)
    ntap = tap_strip(layout, "ntap", width)
    ports = {id(ptap): {"TAP": "VSS"}, id(nfet): {"D": "ND", "G": "NG", "S": "NS"},
             id(pfet): {"D": "PD", "G": "PG", "S": "PS"}, id(ntap): {"TAP": "VDD"}}
    lines = fingers_spice(nfet.device, "ND", "NG", "NS", "VSS") + fingers_spice(pfet.device, "PD", "PG", "PS", "VDD")
    return _stack(layout, "prim_taps", [ptap, nfet, pfet, ntap], ports, lines,
                  ["ND", "NG", "NS", "PD", "PG", "PS", "VDD", "VSS"])


def prim_tiled(layout, columns=3, rows=2):
    """Unit nfets abutted in rows with every other column and row mirrored.

    A row's copies share its source, drain and gate buses, so each row is one wide
    device; the second row faces the first gate bar to gate bar.
    """
    unit = mos(layout, "nfet", 0.42, 0.15, fingers=1)
    taps = tap_strip(layout, "ptap", unit.width * columns)
    sketch = Sketch()
    sketch.place(taps, kdb.Trans(0, 0))
    sketch.port("B", *taps.ports["TAP"][0])
    placements, area = tile(sketch, [[unit] * columns for _ in range(rows)], origin=(0, taps.height),
                            flip_rows="odd", flip_columns="odd")
    lines = []
    for row in range(rows):
        cell, trans = placements[row * columns]
        for port in ("D", "G", "S"):
            metal, box = cell.ports[port][0]
            sketch.port(f"{port}{row}", metal, box.transformed(trans))
        for column in range(columns):
            lines.append(f"XM{row}_{column} D{row} G{row} S{row} B {unit.device.model} "
                         f"w={unit.device.width / 1000:g} l={unit.device.length / 1000:g}")
    ports = [f"{port}{row}" for row in range(rows) for port in ("D", "G", "S")] + ["B"]
    frame = kdb.Box(0, 0, area.right, area.top)
    return sketch.realise(layout, "prim_tiled", frame, subckt("prim_tiled", ports, lines), labels=True)


def prim_stack(layout):
    """A three-high nfet stack, the pull-down of a NAND3, above its substrate taps."""
    device = stack(layout, "nfet", 0.84, 0.15, devices=3)
    taps = tap_strip(layout, "ptap", device.width)
    ports = {id(device): {"D": "D", "G0": "G0", "G1": "G1", "G2": "G2", "S": "S"}, id(taps): {"TAP": "B"}}
    lines = device.spice.splitlines()[1:-1]
    return _stack(layout, "prim_stack", [taps, device], ports, lines, ["D", "G0", "G1", "G2", "S", "B"])


def prim_pair(layout):
    """Two mirrored nfets on a shared source, above their substrate taps."""
    device = pair(layout, "nfet", 1.0, 0.15)
    taps = tap_strip(layout, "ptap", device.width)
    ports = {id(device): {port: port for port in ("D1", "D2", "G1", "G2", "S")}, id(taps): {"TAP": "B"}}
    lines = device.spice.splitlines()[1:-1]
    return _stack(layout, "prim_pair", [taps, device], ports, lines, ["D1", "D2", "G1", "G2", "S", "B"])


def _ringed(layout, name, kind, device, body):
    """A device centred in a guard ring that ties its body."""
    ring = ring_around(layout, kind, (device.width, device.height))
    sketch = Sketch()
    at = kdb.Trans(ring.inner.left + CLEARANCE, ring.inner.bottom + CLEARANCE)
    sketch.place(device, at)
    sketch.place(ring, kdb.Trans(0, 0))
    for port in ("D", "G", "S"):
        metal, box = device.ports[port][0]
        sketch.port(port, metal, box.transformed(at))
    sketch.port(body, *ring.ports["RING"][0])
    lines = fingers_spice(device.device, "D", "G", "S", body)
    return sketch.realise(layout, name, ring.frame, subckt(name, ["D", "G", "S", body], lines), labels=True)


def prim_ring_p(layout):
    return _ringed(layout, "prim_ring_p", "ptap", mos(layout, "nfet", 0.84, 0.15, fingers=2), "B")


def prim_ring_n(layout):
    return _ringed(layout, "prim_ring_n", "ntap", mos(layout, "pfet", 0.84, 0.35, fingers=2), "B")


SAMPLES = {
    "prim_nfet": prim_nfet,
    "prim_pfet": prim_pfet,
    "prim_stack": prim_stack,
    "prim_pair": prim_pair,
    "prim_ring_n": prim_ring_n,
    "prim_ring_p": prim_ring_p,
    "prim_taps": prim_taps,
    "prim_tiled": prim_tiled,
}
