"""Layout and netlist checks of the project."""

from pathlib import Path

import klayout.db as kdb


def open_layout(gds, cell, error):
    """The top cell of a layout file, or error raised with what is wrong."""
    path = Path(gds)
    if not path.is_file():
        raise error(f"no layout {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"unreadable layout {path}: {reason}") from None
    top = layout.cell(cell)
    if top is None:
        raise error(f"{path} holds no cell {cell}")
    return layout, top
