import dataclasses

import klayout.db as kdb

from goarom import tech


@dataclasses.dataclass
class Drawn:
    """A drawn cell, the SPICE it must match, its ports and its pitch frame."""

    cell: kdb.Cell
    spice: str
    ports: dict
    frame: kdb.Box

    @property
    def name(self):
        return self.cell.name

    @property
    def width(self):
        return self.frame.width()

    @property
    def height(self):
        return self.frame.height()


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    return layout


class Sketch:
    """Shapes, ports and child cells of one cell, gathered before the cell is made."""

    def __init__(self, layout=None):
        self.layout = layout
        self.shapes = []
        self.ports = {}
        self.children = []

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if not tech.on_grid(value):
                raise tech.TechError(f"{layer} edge at {value} nm is off the {tech.GRID} nm grid")
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.append((layer, box))
        return box

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        return self.rect(layer, x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    def port(self, name, metal, box):
        self.ports.setdefault(name, []).append((metal, box))

    def shift(self, dx, dy):
        move = kdb.Trans(dx, dy)
        self.shapes = [(layer, box.transformed(move)) for layer, box in self.shapes]
        self.ports = {name: [(metal, box.transformed(move)) for metal, box in pieces] for name, pieces in self.ports.items()}
        self.children = [(child, move * trans) for child, trans in self.children]

    def place(self, child, trans):
        self.children.append((child, trans))

    def realise(self, layout, name, frame, spice, labels=False):
        cell = layout.cell(name)
        if cell is None:
            cell = layout.create_cell(name)
            for layer, box in self.shapes:
                cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(box)
            for child, trans in self.children:
                cell.insert(kdb.CellInstArray(child.cell.cell_index(), trans))
            for port, pieces in (self.ports.items() if labels else ()):
                metal, box = pieces[0]
                centre = box.center()
                at = kdb.Trans(centre.x // tech.GRID * tech.GRID, centre.y // tech.GRID * tech.GRID)
                cell.shapes(layout.layer(*tech.LABELS[metal])).insert(kdb.Text(port, at))
                if metal in tech.PINS:
                    cell.shapes(layout.layer(*tech.PINS[metal])).insert(box)
            cell.shapes(layout.layer(*tech.LAYERS["boundary"])).insert(frame)
        return Drawn(cell, spice, dict(self.ports), frame)


def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])
