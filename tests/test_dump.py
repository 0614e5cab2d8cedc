import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from goarom import tech
from goarom.cells import bitcell, decoder
from goarom.cells.colmux import colmux
from goarom.primitives.draw import new_layout
from goarom.primitives.mos import CONTACT
from goarom.rom import dump, netlist
from goarom.rom.contents import format_contents, partition, read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ONE_BLOCK = CASES / "dump_16x8.toml"
TWO_BLOCKS = CASES / "dump_blocks.toml"
GAP = 2000


def write(layout, cell, path):
    options = kdb.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def tiles(layout, geometry_path):
    """The geometry's blocks as bit tiles side by side, block 0 at the left, and their x offsets."""
    geometry = netlist.load(geometry_path)
    _, matrices = partition(geometry.contents, geometry.split.split, geometry.split.blocks)
    top = layout.create_cell(f"{geometry.name}_top")
    offsets, x = [], 0
    for block, matrix in enumerate(matrices):
        drawn = bitcell.bit_tile(layout, [[int(bit) for bit in row] for row in matrix], name=f"{geometry.name}_block{block}")
        top.insert(kdb.CellInstArray(drawn.cell.cell_index(), kdb.Trans(x, 0)))
        offsets.append(x)
        x += drawn.width + GAP
    return geometry, top, offsets, drawn.height - geometry.rows * bitcell.PITCH_Y


def column_x(offset, column):
    return offset + bitcell.WLCONT_WIDTH + bitcell.STRAP_WIDTH + column * bitcell.PITCH_X + bitcell.PITCH_X // 2


def drain_centre(offset, base, row, column):
    """Centre of the drain contact of a bit cell, worked out from the tile's drawing."""
    x = column_x(offset, column)
    bottom = base + row * bitcell.PITCH_Y
    reach = bitcell.DRAIN_CONTACT + CONTACT // 2
    # even rows are mirrored, so their drain lies near the top of the cell
    y = bottom + bitcell.PITCH_Y - reach if row % 2 == 0 else bottom + reach
    return kdb.Point(x, y)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dump")
    files = {}
    for key, geometry_path in (("one", ONE_BLOCK), ("two", TWO_BLOCKS)):
        layout = new_layout()
        geometry, top, offsets, base = tiles(layout, geometry_path)
        files[key] = (write(layout, top, folder / f"{geometry.name}.gds"), offsets, base)
    return files


def run(capsys, *args):
    code = dump.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


@pytest.mark.parametrize("key, geometry_path", [("one", ONE_BLOCK), ("two", TWO_BLOCKS)])
def test_tile_reads_back_its_contents(built, tmp_path, capsys, key, geometry_path):
    gds = built[key][0]
    out = tmp_path / "read.rom"
    code, text = run(capsys, geometry_path, gds, "--out", out, "--check")
    assert code == 0, text
    assert "ok" in text
    assert out.read_text() == format_contents(netlist.load(geometry_path).contents)


def test_removed_drain_contact_reads_one(built, tmp_path, capsys):
    gds, offsets, base = built["two"]
    geometry = netlist.load(TWO_BLOCKS)
    word = 53
    bit = geometry.contents.words[word].index("0")
    block, row, mux = geometry.split.place(word)
    assert block == 1
    centre = drain_centre(offsets[block], base, row, geometry.split.column(bit, mux))

    layout, top = flattened(gds)
    shapes, hits = shapes_at(layout, top, "licon", centre)
    assert len(hits) == 1
    shapes.erase(hits[0])
    damaged = write(layout, top, tmp_path / "damaged.gds")

    out = tmp_path / "read.rom"
    code, text = run(capsys, TWO_BLOCKS, damaged, "--out", out, "--check")
    assert code == 1
    assert f"word {word}, bit {bit} (Q{3 - bit}) reads 1" in text
    assert f"block 1, row {row}" in text and "1 bit differs" in text
    got, want = read(out).words, geometry.contents.words
    changed = [(n, j) for n in range(len(want)) for j in range(4) if got[n][j] != want[n][j]]
    assert changed == [(word, bit)]


def test_pass_devices_beside_the_array_are_not_bits(tmp_path, capsys):
    layout = new_layout()
    _, top, _, _ = tiles(layout, ONE_BLOCK)
    mux = colmux(layout, 3)
    top.insert(kdb.CellInstArray(mux.cell.cell_index(), kdb.Trans(0, -mux.height - GAP)))
    code, text = run(capsys, ONE_BLOCK, write(layout, top, tmp_path / "mux.gds"), "--out", tmp_path / "read.rom",
                     "--check")
    assert code == 0, text


def flattened(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    top.flatten(-1, True)
    return layout, top


def shapes_at(layout, top, layer, centre):
    shapes = top.shapes(layout.layer(*tech.LAYERS[layer]))
    return shapes, [shape for shape in shapes.each() if shape.box.center() == centre]


@pytest.mark.parametrize("damage, message", [
    ("source", "0 source contacts between its gates"),
    ("shifted", "that is no 170 nm source or drain contact"),
    ("diffusion", "126 bit cells in 8 columns and 16 rows, where dump_16x8 needs 1 block"),
])
def test_broken_bit_pair_fails(built, tmp_path, capsys, damage, message):
    gds, offsets, base = built["one"]
    geometry = netlist.load(ONE_BLOCK)
    matrix = partition(geometry.contents, 2, 1)[1][0]
    layout, top = flattened(gds)
    if damage == "shifted":
        shapes, hits = shapes_at(layout, top, "licon", drain_centre(offsets[0], base, 2, matrix[2].index("0")))
        assert len(hits) == 1
        shapes.replace(hits[0], hits[0].box.moved(0, 100))
    else:
        # both cells of a pair draw the shared source contact, and each draws its half of the diffusion
        x, y = column_x(offsets[0], 0), base + bitcell.PITCH_Y
        if damage == "source":
            shapes, hits = shapes_at(layout, top, "licon", kdb.Point(x, y))
        else:
            halves = [kdb.Box(x - bitcell.WIDTH // 2, y - bitcell.DIFF_TOP, x + bitcell.WIDTH // 2, y),
                      kdb.Box(x - bitcell.WIDTH // 2, y, x + bitcell.WIDTH // 2, y + bitcell.DIFF_TOP)]
            shapes = top.shapes(layout.layer(*tech.LAYERS["diff"]))
            hits = [shape for shape in shapes.each() if shape.box in halves]
        assert len(hits) == 2
        for shape in hits:
            shapes.erase(shape)
    code, text = run(capsys, ONE_BLOCK, write(layout, top, tmp_path / "broken.gds"), "--out", tmp_path / "read.rom")
    assert code == 1
    assert "broken.gds" in text and message in text and "Traceback" not in text


def test_missing_gds_fails(tmp_path):
    gds = tmp_path / "absent.gds"
    done = subprocess.run([sys.executable, "-m", "goarom.rom.dump", str(ONE_BLOCK), str(gds), "--out",
                           str(tmp_path / "read.rom")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert f"no layout {gds}" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "read.rom").exists()


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_text("4 32\nthis is not a stream file\n")
    code, text = run(capsys, ONE_BLOCK, gds, "--out", tmp_path / "read.rom")
    assert code == 1
    assert f"unreadable layout {gds}" in text


def test_layout_without_bit_cells_fails(tmp_path, capsys):
    layout = new_layout()
    gds = write(layout, decoder.predec(layout).cell, tmp_path / "predec.gds")
    code, text = run(capsys, ONE_BLOCK, gds, "--out", tmp_path / "read.rom", "--check")
    assert code == 1
    assert f"{gds} cell rom_predec: no bit cells" in text


@pytest.mark.parametrize("key, geometry_path, message", [
    ("one", TWO_BLOCKS, "128 bit cells in 8 columns and 16 rows, where dump_blocks needs 2 blocks of 16 rows"),
    ("two", ONE_BLOCK, "256 bit cells in 16 columns and 16 rows, where dump_16x8 needs 1 block of 16 rows"),
])
def test_grid_of_the_wrong_size_fails(built, tmp_path, capsys, key, geometry_path, message):
    gds = built[key][0]
    code, text = run(capsys, geometry_path, gds, "--out", tmp_path / "read.rom", "--check")
    assert code == 1
    assert str(gds) in text and message in text


def test_rows_off_the_pair_pitch_fail(tmp_path, capsys):
    geometry = netlist.load(ONE_BLOCK)
    matrix = partition(geometry.contents, 2, 1)[1][0]
    layout = new_layout()
    top = layout.create_cell("halves")
    y = 0
    for half in range(2):
        rows = matrix[8 * half:8 * half + 8]
        drawn = bitcell.bit_tile(layout, [[int(bit) for bit in row] for row in rows], name=f"half{half}")
        top.insert(kdb.CellInstArray(drawn.cell.cell_index(), kdb.Trans(0, y)))
        y += drawn.height + 100
    code, text = run(capsys, ONE_BLOCK, write(layout, top, tmp_path / "halves.gds"), "--out", tmp_path / "read.rom")
    assert code == 1
    assert "is off the 1380 nm pair pitch of the 8 pairs of block 0" in text


def test_named_cell_must_exist(built, tmp_path, capsys):
    gds = built["one"][0]
    code, text = run(capsys, ONE_BLOCK, gds, "--cell", "rom16x16", "--out", tmp_path / "read.rom")
    assert code == 1
    assert f"{gds} holds no cell rom16x16" in text
