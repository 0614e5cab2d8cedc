"""Reads a ROM's contents back from the drain contacts of its layout."""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as kdb

from goarom import tech
from goarom.checks import open_layout, read_layout
from goarom.cells.bitcell import DIFF_TOP, GATE_BOTTOM, GATE_TOP, LENGTH, PITCH_Y, WIDTH
from goarom.primitives.mos import CONTACT
from goarom.rom import contents as rom_contents
from goarom.rom import netlist

PAIR_HEIGHT = 2 * DIFF_TOP
PAIR_PITCH = 2 * PITCH_Y
BUCKET = 2000


class DumpError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pair:
    """Two bit cells on one diffusion, each 0 when its drain is contacted."""

    x: int
    y: int
    lower: str
    upper: str


def um(x, y):
    return f"({x / 1000:g}, {y / 1000:g}) um"


def open_top(gds, cell=None):
    if cell is not None:
        return open_layout(gds, cell, DumpError)
    path = Path(gds)
    layout = read_layout(path, DumpError)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise DumpError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def flat(top, name):
    return kdb.Region(top.begin_shapes_rec(top.layout().layer(*tech.LAYERS[name]))).merged()


class Buckets:
    """Boxes filed by the coarse squares that they touch, to find what a shape overlaps."""

    def __init__(self, boxes):
        self.squares = {}
        for box in boxes:
            for key in self._keys(box):
                self.squares.setdefault(key, []).append(box)

    @staticmethod
    def _keys(box):
        for i in range(box.left // BUCKET, box.right // BUCKET + 1):
            for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                yield i, j

    def overlapping(self, box):
        found = {other for key in self._keys(box) for other in self.squares.get(key, ()) if other.overlaps(box)}
        return sorted(found, key=lambda other: (other.left, other.bottom))


def pairs(top, where):
    """Every bit pair of the flattened layout.

    A diffusion rectangle of exactly WIDTH by 2 * DIFF_TOP is taken as a bit pair, and it
    must then carry exactly the pair's two wordline gates, its source contact between them
    and at most one drain contact beyond each gate, or the read stops. Anything else is not
    a bit, so the column multiplexer's single pass devices and the vertical fingers of the
    decode logic are passed over.
    """
    diff, poly, licon = (flat(top, name) for name in ("diff", "poly", "licon"))
    strips = [polygon.bbox() for polygon in diff.each()
              if polygon.is_box() and polygon.bbox().width() == WIDTH and polygon.bbox().height() == PAIR_HEIGHT]
    if not strips:
        return []
    index = Buckets(strips)
    gates, contacts = {}, {}
    for polygon in (kdb.Region(strips) & poly).each():
        for strip in index.overlapping(polygon.bbox()):
            gates.setdefault(strip, []).append(polygon)
    for polygon in licon.each():
        for strip in index.overlapping(polygon.bbox()):
            contacts.setdefault(strip, []).append(polygon)
    return [judge(strip, gates.get(strip, []), contacts.get(strip, []), where) for strip in strips]


def judge(strip, gates, contacts, where):
    centre = strip.center()
    at = f"{where}: bit pair diffusion at {um(centre.x, centre.y)}"
    lower = kdb.Box(strip.left, centre.y - GATE_TOP, strip.right, centre.y - GATE_BOTTOM)
    upper = kdb.Box(strip.left, centre.y + GATE_BOTTOM, strip.right, centre.y + GATE_TOP)
    found = sorted((gate.bbox() for gate in gates), key=lambda box: box.bottom)
    if len(gates) != 2 or not all(gate.is_box() for gate in gates) or found != [lower, upper]:
        shapes = ", ".join(f"{box.width()} x {box.height()} nm at {um(box.center().x, box.center().y)}" for box in found)
        raise DumpError(f"{at} needs two {WIDTH} x {LENGTH} nm wordline gates {GATE_BOTTOM} nm either side of "
                        f"its source line, but has {len(gates)} ({shapes or 'none'})")

    regions = {"source": kdb.Box(strip.left, lower.top, strip.right, upper.bottom),
               "lower drain": kdb.Box(strip.left, strip.bottom, strip.right, lower.bottom),
               "upper drain": kdb.Box(strip.left, upper.top, strip.right, strip.top)}
    placed = {name: 0 for name in regions}
    for contact in contacts:
        box = contact.bbox()
        inside = [name for name, region in regions.items() if region.contains(box.p1) and region.contains(box.p2)]
        if not contact.is_box() or box.width() != CONTACT or box.height() != CONTACT or not inside:
            raise DumpError(f"{at} has a licon of {box.width()} x {box.height()} nm at "
                            f"{um(box.center().x, box.center().y)} that is no {CONTACT} nm source or drain contact")
        placed[inside[0]] += 1
    if placed["source"] != 1:
        raise DumpError(f"{at} has {placed['source']} source contacts between its gates, not one")
    for name in ("lower drain", "upper drain"):
        if placed[name] > 1:
            raise DumpError(f"{at} has {placed[name]} contacts on its {name}")
    value = {0: "1", 1: "0"}
    return Pair(centre.x, centre.y, value[placed["lower drain"]], value[placed["upper drain"]])


def matrices(found, geometry, where):
    """Block matrices from the bit pairs: blocks left to right, columns left to right, rows bottom up."""
    blocks, rows, columns = geometry.split.blocks, geometry.rows, geometry.columns
    xs = sorted({pair.x for pair in found})
    heights = len({pair.y for pair in found})
    need = blocks * rows * columns
    if 2 * len(found) != need or len(xs) != blocks * columns:
        plural = "s" if blocks > 1 else ""
        raise DumpError(f"{where}: {2 * len(found)} bit cells in {len(xs)} columns and {2 * heights} rows, where "
                        f"{geometry.name} needs {blocks} block{plural} of {rows} rows by {columns} columns ({need} cells)")

    column_of = {x: n for n, x in enumerate(xs)}
    result = []
    for block in range(blocks):
        own = [pair for pair in found if column_of[pair.x] // columns == block]
        base = min(pair.y for pair in own)
        matrix = [[None] * columns for _ in range(rows)]
        for pair in own:
            step, rest = divmod(pair.y - base, PAIR_PITCH)
            if rest or step >= rows // 2:
                raise DumpError(f"{where}: the bit pair at {um(pair.x, pair.y)} is off the {PAIR_PITCH} nm pair pitch "
                                f"of the {rows // 2} pairs of block {block}")
            column = column_of[pair.x] % columns
            matrix[2 * step][column], matrix[2 * step + 1][column] = pair.lower, pair.upper
        for row, line in enumerate(matrix):
            if None in line:
                raise DumpError(f"{where}: block {block} has no bit cell at row {row}, column {line.index(None)}")
        result.append(["".join(line) for line in matrix])
    return result


def dump(geometry, gds, cell=None):
    # the layout is held here because its cells die with it
    layout, top = open_top(gds, cell)
    where = f"{gds} cell {top.name}"
    found = pairs(top, where)
    if not found:
        raise DumpError(f"{where}: no bit cells (no {WIDTH} x {PAIR_HEIGHT} nm bit pair diffusions)")
    image = rom_contents.read_back(geometry.split, matrices(found, geometry, where))
    return dataclasses.replace(image, path=str(gds))


def compare(image, source):
    """The first differing word and bit, counted from the most significant, and the count of differing bits."""
    first, count = None, 0
    for word, (got, want) in enumerate(zip(image.words, source.words)):
        wrong = [bit for bit in range(len(want)) if got[bit] != want[bit]]
        if wrong and first is None:
            first = (word, wrong[0])
        count += len(wrong)
    return first, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the contents that the drain contacts of a ROM layout hold.")
    parser.add_argument("geometry", type=Path)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to read (default: the layout's only top cell)")
    parser.add_argument("--out", type=Path, help="contents file to write (default: build/dump/GDS.rom)")
    parser.add_argument("--check", action="store_true", help="fail unless the layout holds the geometry's contents")
    args = parser.parse_args(argv)
    out = args.out or netlist.ROOT / "build" / "dump" / f"{args.gds.stem}.rom"
    try:
        geometry = netlist.load(args.geometry)
        image = dump(geometry, args.gds, args.cell)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(rom_contents.format_contents(image))
    except (DumpError, netlist.NetlistError, rom_contents.ContentsError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"FAIL cannot write {out}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {len(image.words)} words of {image.bits} bits from {args.gds}")
    if not args.check:
        return 0

    source = geometry.contents
    first, count = compare(image, source)
    if first is None:
        print(f"ok {args.gds}: every bit matches {source.path}")
        return 0
    word, bit = first
    block, row, mux = geometry.split.place(word)
    print(f"FAIL {args.gds}: word {word}, bit {bit} (Q{image.bits - 1 - bit}) reads {image.words[word][bit]} where "
          f"{source.path} holds {source.words[word][bit]}, at block {block}, row {row}, column "
          f"{geometry.split.column(bit, mux)}; {count} {'bits differ' if count > 1 else 'bit differs'}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
