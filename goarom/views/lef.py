"""Macro LEF of a built block, read from its GDS and its schematic."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from goarom import tech
from goarom.checks import open_layout

CELLS = ("rom256x8", "rom16x16")

# layer names of the kit's technology LEF
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3"}

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
INPUTS = re.compile(r"A\d+|CLK|EN")
OUTPUTS = re.compile(r"Q\d+")


class LefError(Exception):
    pass


def schematic_ports(spice, cell):
    """The port list of the cell's .subckt line, continuation lines joined."""
    path = Path(spice)
    if not path.is_file():
        raise LefError(f"no schematic {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
    raise LefError(f"{path} has no .subckt {cell}")


def pin_use(port, spice):
    if port in SUPPLIES:
        return "INOUT", SUPPLIES[port]
    if INPUTS.fullmatch(port):
        return "INPUT", "SIGNAL"
    if OUTPUTS.fullmatch(port):
        return "OUTPUT", "SIGNAL"
    raise LefError(f"{spice}: port {port} of the schematic has no known direction")


def metal(top, name):
    layout = top.layout()
    return kdb.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def top_labels(top):
    """Texts drawn in the top cell itself on a metal label layer, as (text, metal, point)."""
    layout = top.layout()
    found = []
    for name, (layer, datatype) in tech.LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, name, shape.text.trans.disp))
    return found


def pins(top, ports, gds, metals):
    """Each port's metal polygons under its labels, keyed by port, then by metal."""
    labels = top_labels(top)
    found = {}
    for port in ports:
        placed = [(name, point) for text, name, point in labels if text == port]
        if not placed:
            raise LefError(f"{gds}: cell {top.name} has no label for pin {port}")
        for name, point in placed:
            if name not in LEF_LAYERS:
                raise LefError(f"{gds}: pin {port} is labelled on {name}, which is not a routing metal")
            spot = kdb.Region(kdb.Box(point, point).enlarged(1))
            under = metals[name].interacting(spot)
            if under.is_empty():
                raise LefError(f"{gds}: pin {port} has no {name} under its label at "
                               f"({point.x * top.layout().dbu:g}, {point.y * top.layout().dbu:g}) um")
            shapes = found.setdefault(port, {})
            shapes[name] = shapes.get(name, kdb.Region()) + under

    # two pins on one piece of metal are a short that the LEF would hide
    for index, port in enumerate(ports):
        for other in ports[index + 1:]:
            for name, region in found[port].items():
                if name in found[other] and not (region & found[other][name]).is_empty():
                    raise LefError(f"{gds}: pins {port} and {other} are labelled on the same {name}")
    return found


def rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    boxes, other = [], []
    for polygon in pieces.each():
        (boxes if polygon.is_box() else other).append(polygon)
    return sorted(polygon.bbox() for polygon in boxes), sorted(other, key=lambda polygon: polygon.bbox())


def number(value, dbu):
    text = f"{value * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def shape_lines(region, dbu, indent):
    boxes, polygons = rectangles(region)
    lines = [f"{indent}RECT {number(box.left, dbu)} {number(box.bottom, dbu)} "
             f"{number(box.right, dbu)} {number(box.top, dbu)} ;" for box in boxes]
    for polygon in polygons:
        points = " ".join(f"{number(point.x, dbu)} {number(point.y, dbu)}" for point in polygon.each_point_hull())
        lines.append(f"{indent}POLYGON {points} ;")
    return lines


def macro(cell, gds, spice):
    """The text of a LEF file that holds the cell as a CLASS BLOCK macro."""
    layout, top = open_layout(gds, cell, LefError)
    ports = schematic_ports(spice, cell)
    uses = {port: pin_use(port, spice) for port in ports}
    dbu = layout.dbu
    frame = top.bbox()
    if frame.empty():
        raise LefError(f"{gds}: cell {cell} is empty")
    metals = {name: metal(top, name) for name in LEF_LAYERS}
    placed = pins(top, ports, gds, metals)

    lines = [f"# generated by python3 -m goarom.views.lef from {gds} and {spice}",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {cell}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell} ;",
             f"  ORIGIN {number(-frame.left, dbu)} {number(-frame.bottom, dbu)} ;",
             f"  SIZE {number(frame.width(), dbu)} BY {number(frame.height(), dbu)} ;",
             "  SYMMETRY X Y ;"]

    # pins in the schematic's port order
    for port in ports:
        direction, use = uses[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name, region in placed[port].items():
            lines.append(f"      LAYER {LEF_LAYERS[name]} ;")
            lines += shape_lines(region, dbu, "        ")
        lines += ["    END", f"  END {port}"]

    # everything else that is metal
    lines.append("  OBS")
    for name, lef_name in LEF_LAYERS.items():
        rest = metals[name]
        for shapes in placed.values():
            if name in shapes:
                rest = rest - shapes[name]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {lef_name} ;")
        lines += shape_lines(rest, dbu, "      ")
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the macro LEF of built blocks.")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of CELL.gds")
    parser.add_argument("--spice", type=Path, default=Path("build/spice"), help="folder of CELL.spice")
    parser.add_argument("--out", type=Path, action="append",
                        help="folder to write CELL.lef into, may be given more than once (default: build/lef)")
    args = parser.parse_args(argv)
    folders = args.out or [Path("build/lef")]
    for cell in args.cells:
        try:
            text = macro(cell, args.gds / f"{cell}.gds", args.spice / f"{cell}.spice")
        except LefError as error:
            print(f"FAIL {error}", file=sys.stderr)
            return 1
        for folder in folders:
            out = folder / f"{cell}.lef"
            try:
                folder.mkdir(parents=True, exist_ok=True)
                out.write_text(text)
            except OSError as error:
                print(f"FAIL cannot write {out}: {error.strerror}", file=sys.stderr)
                return 1
            print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
