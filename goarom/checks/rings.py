"""Guard-ring enclosure check: every ring a generator intended is drawn, closed, of its kind and around its devices."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb

from goarom import tech
from goarom.checks import open_layout

KINDS = {"ptap": "psdm", "ntap": "nsdm"}
KEYS = {"name": str, "kind": str, "cell": str, "box": list, "encloses": list}


class RingError(Exception):
    pass


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RingError(f"no ring record {path}") from None
    except json.JSONDecodeError as error:
        raise RingError(f"{path}: unreadable ring record: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("cell"), str) or not isinstance(record.get("rings"), list):
        raise RingError(f"{path}: a ring record holds a cell name and a list of rings")
    for n, ring in enumerate(record["rings"]):
        if not isinstance(ring, dict) or any(not isinstance(ring.get(key), kind) for key, kind in KEYS.items()):
            raise RingError(f"{path}: ring {n} needs {', '.join(KEYS)}")
        if len(ring["box"]) != 4 or not all(isinstance(value, int) for value in ring["box"]):
            raise RingError(f"{path}: ring {ring['name']} has a box of four integers in nm")
        if ring["kind"] not in KINDS:
            raise RingError(f"{path}: ring {ring['name']} is of unknown kind {ring['kind']!r}")
        if not ring["encloses"]:
            raise RingError(f"{path}: ring {ring['name']} encloses nothing")
    return record


def flat(cell, name):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS[name]))).merged()


def enclosed_diffusion(top, names):
    """Diffusion of every instance of the named cells, at any depth, in the top cell's coordinates."""
    layout = top.layout()
    diff = layout.layer(*tech.LAYERS["diff"])
    found = kdb.Region()
    for name in names:
        child = layout.cell(name)
        if child is None:
            raise RingError(f"enclosed cell {name} is not in the layout")
        own = kdb.Region(child.begin_shapes_rec(diff))
        if own.is_empty():
            raise RingError(f"enclosed cell {name} has no diffusion")
        iterator = top.begin_instances_rec()
        iterator.targets = [child.cell_index()]
        placed = 0
        while not iterator.at_end():
            found += own.transformed(iterator.trans() * iterator.inst_trans())
            placed += 1
            iterator.next()
        if not placed:
            raise RingError(f"enclosed cell {name} is not placed in {top.name}")
    return found


def check_ring(top, ring):
    """Raises RingError naming what is wrong with one intended ring."""
    label = f"{top.name}/{ring['name']}"
    box = kdb.Box(*ring["box"])
    taps = flat(top, "tap")
    footprint = kdb.Region(box) - kdb.Region(box.enlarged(-tech.GRID, -tech.GRID))
    candidates = [polygon for polygon in taps.each() if not (kdb.Region(polygon) & footprint).is_empty()]
    if not candidates:
        raise RingError(f"{label}: ring missing, no tap on its outline")
    closed = [polygon for polygon in candidates if polygon.holes() > 0]
    if not closed:
        raise RingError(f"{label}: ring open, its tap does not close")
    implant = flat(top, KINDS[ring["kind"]])
    well = flat(top, "nwell")
    right_kind = []
    for polygon in closed:
        shape = kdb.Region(polygon)
        inside = shape & implant
        if ring["kind"] == "ntap":
            inside &= well
        elif not (shape & well).is_empty():
            continue
        if inside.area() == shape.area():
            right_kind.append(polygon)
    if not right_kind:
        raise RingError(f"{label}: ring of the wrong tap kind, not {ring['kind']}")
    try:
        devices = enclosed_diffusion(top, ring["encloses"])
    except RingError as error:
        raise RingError(f"{label}: {error}") from None
    for polygon in right_kind:
        holes = kdb.Region()
        for n in range(polygon.holes()):
            holes.insert(kdb.Polygon(list(polygon.each_point_hole(n))))
        if (devices - holes).is_empty():
            return
    raise RingError(f"{label}: ring does not enclose {', '.join(ring['encloses'])}")


def check_cell(folder, cell):
    """Every problem with the rings of one cell, as lines; none when all is well."""
    folder = Path(folder)
    try:
        record = read_record(folder / f"{cell}.rings.json")
        if record["cell"] != cell:
            raise RingError(f"{cell}: the ring record is for {record['cell']}")
        if not record["rings"]:
            raise RingError(f"{cell}: the ring record holds no ring where rings are expected")
        layout, top = open_layout(folder / f"{cell}.gds", cell, lambda text: RingError(f"{cell}: {text}"))
    except RingError as error:
        return [str(error)]
    problems = []
    for ring in record["rings"]:
        if ring["cell"] != cell:
            problems.append(f"{cell}/{ring['name']}: recorded for cell {ring['cell']}")
            continue
        try:
            check_ring(top, ring)
        except RingError as error:
            problems.append(str(error))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells that must have rings")
    parser.add_argument("--gds", default="build/gds", type=Path, help="folder of the layouts and ring records")
    args = parser.parse_args(argv)
    recorded = sorted(path.name.removesuffix(".rings.json") for path in args.gds.glob("*.rings.json"))
    cells = list(dict.fromkeys(args.cells + recorded))
    if not cells:
        print("FAIL no cell to check: name the cells that must have rings")
        return 1
    failed = 0
    for cell in cells:
        problems = check_cell(args.gds, cell)
        for line in problems:
            print(f"FAIL {line}")
        if not problems:
            print(f"ok   {cell}: every intended ring is drawn, closed and around its devices")
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
