import klayout.db as kdb

from goarom import tech

FLIPS = {None: lambda index: False, "even": lambda index: index % 2 == 0, "odd": lambda index: index % 2 == 1}


def tile(sketch, rows, origin=(0, 0), flip_rows=None, flip_columns=None):
    """Abut cells on the pitch of their frames, mirroring every other row or column.

    rows is a list of rows, bottom first, each a list of drawn cells. Every cell of a row
    must have the same height and every cell of a column the same width. A flipped row is
    mirrored about its horizontal centre line, a flipped column about its vertical one.
    Returns the placements as (cell, transformation) and the box that the tiles cover.
    """
    if flip_rows not in FLIPS or flip_columns not in FLIPS:
        raise tech.TechError("flip_rows and flip_columns take None, 'even' or 'odd'")
    if not rows or not rows[0]:
        raise tech.TechError("nothing to tile")
    widths = [cell.width for cell in rows[0]]
    heights = [row[0].height for row in rows]
    for r, row in enumerate(rows):
        if len(row) != len(widths):
            raise tech.TechError(f"row {r} has {len(row)} cells where row 0 has {len(widths)}")
        for c, cell in enumerate(row):
            if cell.width != widths[c] or cell.height != heights[r]:
                raise tech.TechError(f"{cell.name} at row {r}, column {c} is {cell.width} by {cell.height} nm, "
                                     f"off the pitch {widths[c]} by {heights[r]} nm")
            if cell.frame.left != 0 or cell.frame.bottom != 0:
                raise tech.TechError(f"{cell.name} has its frame off the origin")

    placements = []
    y = origin[1]
    for r, row in enumerate(rows):
        x = origin[0]
        for c, cell in enumerate(row):
            mirror_y, mirror_x = FLIPS[flip_rows](r), FLIPS[flip_columns](c)
            if mirror_x and mirror_y:
                trans = kdb.Trans(kdb.Trans.R180, x + widths[c], y + heights[r])
            elif mirror_y:
                trans = kdb.Trans(kdb.Trans.M0, x, y + heights[r])
            elif mirror_x:
                trans = kdb.Trans(kdb.Trans.M90, x + widths[c], y)
            else:
                trans = kdb.Trans(x, y)
            sketch.place(cell, trans)
            placements.append((cell, trans))
            x += widths[c]
        y += heights[r]
    return placements, kdb.Box(origin[0], origin[1], origin[0] + sum(widths), origin[1] + sum(heights))
