import klayout.db as kdb
import pytest

from goarom import tech
from goarom.primitives import Sketch, mos, tap_strip, tile


def test_tap_strip_spans_its_length(layout):
    strip = tap_strip(layout, "ptap", 3000)
    assert strip.width == 3000
    metal, rail = strip.ports["TAP"][0]
    assert metal == "met1" and rail.left == 0 and rail.right == 3000


def test_ntap_strip_sits_in_its_nwell(layout):
    strip = tap_strip(layout, "ntap", 3000)
    well = kdb.Region(strip.cell.shapes(layout.layer(*tech.LAYERS["nwell"])))
    taps = kdb.Region(strip.cell.shapes(layout.layer(*tech.LAYERS["tap"])))
    assert (taps - well.sized(-tech.RULES["difftap.10"])).is_empty()


def test_li_rail_leaves_metal1_free(layout):
    strip = tap_strip(layout, "ptap", 3000, rail="li")
    assert strip.ports["TAP"][0][0] == "li"
    assert strip.cell.shapes(layout.layer(*tech.LAYERS["met1"])).is_empty()


@pytest.mark.parametrize("arguments, message", [
    (("xtap", 3000), "unknown tap kind"),
    (("ptap", 500), "too short"),
])
def test_bad_tap_strip_fails(layout, arguments, message):
    with pytest.raises(tech.TechError, match=message):
        tap_strip(layout, *arguments)


def test_tap_strip_wrong_kit_fails(layout):
    with pytest.raises(tech.TechError, match="nokit"):
        tap_strip(layout, "ptap", 3000, kit="nokit")


def test_tiler_abuts_on_the_pitch_and_mirrors(layout):
    unit = mos(layout, "nfet", 0.42, 0.15)
    sketch = Sketch()
    placements, area = tile(sketch, [[unit, unit], [unit, unit]], origin=(100, 200), flip_rows="odd", flip_columns="odd")
    frames = [unit.frame.transformed(trans) for _, trans in placements]
    assert frames[0] == kdb.Box(100, 200, 100 + unit.width, 200 + unit.height)
    assert frames[3] == kdb.Box(100 + unit.width, 200 + unit.height, 100 + 2 * unit.width, 200 + 2 * unit.height)
    assert [trans.is_mirror() for _, trans in placements] == [False, True, True, False]
    assert placements[3][1].rot == 2
    assert area == kdb.Box(100, 200, 100 + 2 * unit.width, 200 + 2 * unit.height)


def test_tiler_mirrors_even_rows(layout):
    unit = mos(layout, "nfet", 0.42, 0.15)
    placements, _ = tile(Sketch(), [[unit], [unit], [unit]], flip_rows="even")
    assert [trans.is_mirror() for _, trans in placements] == [True, False, True]


def test_tiler_refuses_cells_off_the_pitch(layout):
    narrow = mos(layout, "nfet", 0.42, 0.15)
    wide = mos(layout, "nfet", 0.42, 0.15, fingers=2)
    with pytest.raises(tech.TechError, match="off the pitch"):
        tile(Sketch(), [[narrow], [wide]])


def test_tiler_refuses_ragged_rows(layout):
    unit = mos(layout, "nfet", 0.42, 0.15)
    with pytest.raises(tech.TechError, match="row 1 has 1 cells"):
        tile(Sketch(), [[unit, unit], [unit]])


def test_tiler_refuses_unknown_flip(layout):
    unit = mos(layout, "nfet", 0.42, 0.15)
    with pytest.raises(tech.TechError, match="flip_rows"):
        tile(Sketch(), [[unit]], flip_rows="third")
