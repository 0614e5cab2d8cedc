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


def open_layout(gds, cell, error):
    """The named cell of a layout file, or error raised with what is wrong."""
    path = Path(gds)
    layout = read_layout(path, error)
    top = layout.cell(cell)
    if top is None:
        raise error(f"{path} holds no cell {cell}")
    return layout, top
