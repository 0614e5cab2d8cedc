"""Guard-ring enclosure check: in every ringed cell, all n diffusion lies inside a closed p-tap ring, and the p diffusion of each ringed well inside a closed n-tap ring in that well."""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as kdb

from goarom import tech
from goarom.checks import flat, open_layout, um

SHOWN = 5


@dataclasses.dataclass(frozen=True)
class Need:
    """A ring that a cell must carry.

    An n ring with around set rings the wells that hold the p diffusion of that child
    cell, so that pfets elsewhere in the cell may stand in wells of their own.
    """

    kind: str
    around: str | None = None


# the check's own list; it never asks a generator what its rings enclose
RINGED = {
    "prim_ring_p": (Need("ptap"),),
    "prim_ring_n": (Need("ntap"),),
    "rom_decoder": (Need("ptap"),),
    "rom16x16": (Need("ptap"), Need("ntap", around="rom_precharge_col_f10")),
    "rom256x8": (Need("ptap"), Need("ntap", around="rom_precharge_col_f10")),
    "rom256x8_path": (Need("ptap"), Need("ntap", around="rom_precharge_col_f10")),
}

NAMES = {"ptap": "p-tap", "ntap": "n-tap"}


class RingError(Exception):
    pass


def holes(polygon):
    inside = kdb.Region()
    for n in range(polygon.holes()):
        inside.insert(kdb.Polygon(list(polygon.each_point_hole(n))))
    return inside.merged()


def covered(rings):
    """The clear area inside a set of (ring, holes) pairs."""
    inside = kdb.Region()
    for _, hole in rings:
        inside += hole
    return inside.merged()


class Layers:
    """The merged layers of one cell that the rings are judged on."""

    def __init__(self, top):
        self.top = top
        diff = flat(top, tech.LAYERS["diff"])
        self.well = flat(top, tech.LAYERS["nwell"])
        self.taps = []
        implants = {"ptap": flat(top, tech.LAYERS["psdm"]), "ntap": flat(top, tech.LAYERS["nsdm"])}
        for polygon in flat(top, tech.LAYERS["tap"]).each():
            shape = kdb.Region(polygon)
            kind = None
            if (shape - implants["ptap"]).is_empty() and (shape & self.well).is_empty():
                kind = "ptap"
            elif (shape - implants["ntap"]).is_empty() and (shape - self.well).is_empty():
                kind = "ntap"
            self.taps.append((kind, polygon, holes(polygon)))
        self.ndiff = diff & implants["ntap"]
        self.pdiff = diff & implants["ptap"]

    def child_pdiff(self, name):
        """p diffusion of every placement of a child cell, in the top cell's coordinates."""
        layout = self.top.layout()
        child = layout.cell(name)
        if child is None or child.cell_index() == self.top.cell_index():
            raise RingError(f"{name}, which its n ring must surround, is not a child cell")
        found = kdb.Region()
        own = flat(child, tech.LAYERS["diff"]) & flat(child, tech.LAYERS["psdm"])
        iterator = self.top.begin_instances_rec()
        iterator.targets = [child.cell_index()]
        while not iterator.at_end():
            found += own.transformed(iterator.trans() * iterator.inst_trans())
            iterator.next()
        if found.is_empty():
            raise RingError(f"{name}, which its n ring must surround, places no p diffusion")
        return found.merged()


def reason(layers, need, shape, closed):
    """Why a diffusion shape is not inside a closed ring of the needed kind."""
    box = shape.bbox()
    for kind, polygon, inside in layers.taps:
        if kind != need.kind and polygon.holes() and kdb.Region(shape).inside(inside).count():
            return f"ring of the wrong tap kind ({NAMES.get(kind, 'neither p-tap nor n-tap')})"
    for kind, polygon, _ in layers.taps:
        if kind == need.kind and not polygon.holes() and box.inside(polygon.bbox()):
            return "ring open"
    return "outside the ring" if closed else "ring missing"


def unenclosed(layers, need):
    """(shape, whether a closed ring of the kind stands near) of every diffusion that the needed ring leaves out."""
    rings = [(polygon, inside) for kind, polygon, inside in layers.taps if kind == need.kind and polygon.holes()]
    if need.kind == "ptap":
        target = layers.ndiff
        if target.is_empty():
            raise RingError("no n diffusion for a p-tap ring to enclose")
        return [(shape, bool(rings)) for shape in target.not_inside(covered(rings)).each()]

    target = layers.pdiff
    if need.around is not None:
        devices = layers.child_pdiff(need.around)
        wells = layers.well.interacting(devices)
        target = (target & wells) + (devices - layers.well)
    target = target.merged()
    if target.is_empty():
        raise RingError("no p diffusion for an n-tap ring to enclose")
    missed = [(shape, False) for shape in target.not_inside(layers.well).each()]
    for well in layers.well.each():
        own = target.inside(kdb.Region(well))
        if own.is_empty():
            continue
        local = [(polygon, hole) for polygon, hole in rings if kdb.Region(polygon).inside(kdb.Region(well)).count()]
        missed += [(shape, bool(local)) for shape in own.not_inside(covered(local)).each()]
    return missed


def judge(top, needs):
    """Every problem with the rings of one cell, as lines; none when all is well."""
    layers = Layers(top)
    problems = []
    for need in needs:
        kind = "n diffusion" if need.kind == "ptap" else "p diffusion"
        where = "a closed p-tap ring" if need.kind == "ptap" else "a closed n-tap ring in its well"
        try:
            missed = unenclosed(layers, need)
        except RingError as error:
            problems.append(f"{top.name}: {error}")
            continue
        missed.sort(key=lambda item: (item[0].bbox().bottom, item[0].bbox().left))
        for shape, closed in missed[:SHOWN]:
            why = reason(layers, need, shape, closed)
            problems.append(f"{top.name}: {kind} at {um(shape.bbox())} is not inside {where}: {why}")
        if len(missed) > SHOWN:
            problems.append(f"{top.name}: and {len(missed) - SHOWN} more shapes of {kind} outside {where}")
    return problems


def check_cell(folder, cell, needs=None):
    if needs is None:
        if cell not in RINGED:
            return [f"{cell}: not on the list of ringed cells"]
        needs = RINGED[cell]
    try:
        _, top = open_layout(Path(folder) / f"{cell}.gds", cell, RingError)
    except RingError as error:
        return [f"{cell}: {error}"]
    return judge(top, needs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="ringed cells to check (default: every cell of the list)")
    parser.add_argument("--gds", default="build/gds", type=Path, help="folder of the built layouts")
    args = parser.parse_args(argv)
    failed = 0
    for cell in args.cells or list(RINGED):
        problems = check_cell(args.gds, cell)
        for line in problems:
            print(f"FAIL {line}")
        if not problems:
            kinds = " and ".join(NAMES[need.kind] for need in RINGED[cell])
            print(f"ok   {cell}: its diffusion lies inside closed {kinds} rings")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
