import klayout.db as kdb
import pytest

from goarom import tech
from goarom.build import build
from goarom.checks import colmux
from goarom.checks.colmux import BalanceError
from goarom.primitives.draw import new_layout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("colmux")
    build(["rom_colmux", "rom_colmux8"], out)
    return out / "gds"


@pytest.mark.parametrize("cell, inputs", [("rom_colmux", 4), ("rom_colmux8", 8)])
def test_built_trees_are_balanced(built, cell, inputs):
    lengths = colmux.path_lengths(built / f"{cell}.gds", cell)
    assert len(lengths) == inputs
    assert colmux.judge(lengths)[2]
    assert len(set(lengths.values())) == 1


def test_input_lengthened_by_one_grid_fails(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built / "rom_colmux.gds"))
    top = layout.cell("rom_colmux")
    labels = top.shapes(layout.layer(*tech.LABELS["met1"]))
    for shape in labels.each():
        if shape.is_text() and shape.text.string == "IN2":
            shape.text = shape.text.transformed(kdb.Trans(0, tech.GRID))
    layout.write(str(tmp_path / "rom_colmux.gds"))
    lengths = colmux.path_lengths(tmp_path / "rom_colmux.gds", "rom_colmux")
    farthest, nearest, balanced = colmux.judge(lengths)
    assert not balanced and farthest == "IN2"
    assert lengths["IN2"] - lengths[nearest] == tech.GRID
    assert colmux.main(["--gds", str(tmp_path), "rom_colmux"]) == 1


def synthetic(path, first, second):
    """Two inputs on metal 1 stems of the given lengths, down to a bar holding OUT in its middle."""
    layout = new_layout()
    cell = layout.create_cell("mux")
    metal = layout.layer(*tech.LAYERS["met1"])
    text = layout.layer(*tech.LABELS["met1"])
    cell.shapes(metal).insert(kdb.Box(0, 0, 2000, 200))
    for n, (x, length) in enumerate(((100, first), (1900, second))):
        cell.shapes(metal).insert(kdb.Box(x - 100, 0, x + 100, length))
        cell.shapes(text).insert(kdb.Text(f"IN{n}", kdb.Trans(x, length - 100)))
    cell.shapes(text).insert(kdb.Text("OUT", kdb.Trans(1000, 100)))
    layout.write(str(path))


@pytest.mark.parametrize("first, second, farthest, nearest", [(1500, 1000, "IN0", "IN1"), (1000, 1500, "IN1", "IN0")])
def test_farthest_and_nearest_in_either_order(tmp_path, first, second, farthest, nearest):
    synthetic(tmp_path / "mux.gds", first, second)
    lengths = colmux.path_lengths(tmp_path / "mux.gds", "mux")
    # down the stem to the middle of its overlap with the bar, then along the bar
    assert lengths == {"IN0": first - 200 + 900, "IN1": second - 200 + 900}
    assert colmux.judge(lengths) == (farthest, nearest, False)


def test_equal_synthetic_paths_pass(tmp_path):
    synthetic(tmp_path / "mux.gds", 1200, 1200)
    assert colmux.judge(colmux.path_lengths(tmp_path / "mux.gds", "mux"))[2]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(BalanceError, match="no layout"):
        colmux.path_lengths(tmp_path / "none.gds", "mux")
    assert colmux.main(["--gds", str(tmp_path), "none"]) == 1


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "mux.gds").write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(BalanceError, match="unreadable layout"):
        colmux.path_lengths(tmp_path / "mux.gds", "mux")


def test_missing_output_fails(tmp_path):
    synthetic(tmp_path / "mux.gds", 1200, 1200)
    with pytest.raises(BalanceError, match="no output pin Y"):
        colmux.path_lengths(tmp_path / "mux.gds", "mux", output="Y")


def test_single_input_fails(tmp_path):
    synthetic(tmp_path / "mux.gds", 1200, 1200)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "mux.gds"))
    texts = layout.cell("mux").shapes(layout.layer(*tech.LABELS["met1"]))
    for shape in list(texts.each()):
        if shape.text.string == "IN1":
            texts.erase(shape)
    layout.write(str(tmp_path / "mux.gds"))
    with pytest.raises(BalanceError, match="1 input pins"):
        colmux.path_lengths(tmp_path / "mux.gds", "mux")


def test_disconnected_input_fails(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("mux")
    metal = layout.layer(*tech.LAYERS["met1"])
    text = layout.layer(*tech.LABELS["met1"])
    cell.shapes(metal).insert(kdb.Box(0, 0, 2000, 200))
    cell.shapes(metal).insert(kdb.Box(0, 1000, 200, 1500))
    cell.shapes(text).insert(kdb.Text("IN0", kdb.Trans(100, 1200)))
    cell.shapes(text).insert(kdb.Text("IN1", kdb.Trans(1900, 100)))
    cell.shapes(text).insert(kdb.Text("OUT", kdb.Trans(1000, 100)))
    layout.write(str(tmp_path / "mux.gds"))
    with pytest.raises(BalanceError, match="IN0 has no wire path"):
        colmux.path_lengths(tmp_path / "mux.gds", "mux")


def test_label_off_metal_fails(tmp_path):
    synthetic(tmp_path / "mux.gds", 1200, 1200)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "mux.gds"))
    layout.cell("mux").shapes(layout.layer(*tech.LABELS["met1"])).insert(kdb.Text("IN2", kdb.Trans(5000, 5000)))
    layout.write(str(tmp_path / "mux.gds"))
    with pytest.raises(BalanceError, match="label IN2 .* is on no met1"):
        colmux.path_lengths(tmp_path / "mux.gds", "mux")
