"""Layout and netlist checks of the project."""

from pathlib import Path

import klayout.db as kdb


def read_layout(gds, error):
    """A layout file read whole, or error raised with what is wrong."""
    path = Path(gds)
    if not path.is_file():
        raise error(f"no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"unreadable layout {path}: {reason}") from None
    return layout


def flat(top, spec):
    """The merged shapes of one (layer, datatype) pair in a cell and all below it."""
    return kdb.Region(top.begin_shapes_rec(top.layout().layer(*spec))).merged()


def um(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g}) um"


def open_layout(gds, cell, error):
    """The named cell of a layout file, or error raised with what is wrong."""
    path = Path(gds)
    layout = read_layout(path, error)
    top = layout.cell(cell)
    if top is None:
        raise error(f"{path} holds no cell {cell}")
    return layout, top
