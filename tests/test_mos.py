import re

import pytest

from goarom import tech
from goarom.primitives import mos


def devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def test_spice_has_the_asked_devices(layout):
    drawn = mos(layout, "nfet", 0.84, 0.15, fingers=4)
    lines = devices(drawn.spice)
    assert len(lines) == 4
    for line in lines:
        assert line[1:6] == ["D", "G", "S", "B", "sky130_fd_pr__nfet_01v8_lvt"]
        assert line[6:] == ["w=0.84", "l=0.15"]
    assert drawn.spice.splitlines()[0] == f".subckt {drawn.name} D G S B"


def test_pfet_spice(layout):
    lines = devices(mos(layout, "pfet", 1.0, 0.5, fingers=3).spice)
    assert len(lines) == 3
    assert {line[5] for line in lines} == {"sky130_fd_pr__pfet_01v8_lvt"}
    assert {tuple(line[6:]) for line in lines} == {("w=1", "l=0.5")}


def test_narrow_nfet_fails(layout):
    with pytest.raises(tech.TechError, match="width 0.415 um is under the 0.42 um minimum"):
        mos(layout, "nfet", 0.415, 0.15)


def test_short_pfet_fails(layout):
    with pytest.raises(tech.TechError, match="length 0.345 um is under the 0.35 um minimum"):
        mos(layout, "pfet", 0.84, 0.345)


def test_sizes_at_the_limits_pass(layout):
    assert "w=0.42 l=0.15" in mos(layout, "nfet", 0.42, 0.15).spice
    assert "w=0.42 l=0.35" in mos(layout, "pfet", 0.42, 0.35).spice


def test_unknown_kit_fails(layout):
    with pytest.raises(tech.TechError, match="unknown kit 'nokit'"):
        mos(layout, "nfet", 0.84, 0.15, kit="nokit")


def test_off_grid_size_fails(layout):
    with pytest.raises(tech.TechError, match="off the 5 nm grid"):
        mos(layout, "nfet", 0.842, 0.15)


@pytest.mark.parametrize("fingers", [0, 2.5])
def test_bad_finger_count_fails(layout, fingers):
    with pytest.raises(tech.TechError, match="finger count"):
        mos(layout, "nfet", 0.84, 0.15, fingers=fingers)


def test_unknown_kind_fails(layout):
    with pytest.raises(tech.TechError, match="unknown device kind"):
        mos(layout, "nmos", 0.84, 0.15)


def test_fingers_share_diffusion(layout):
    drawn = mos(layout, "nfet", 0.84, 0.15, fingers=4)
    diff = [shape for shape in drawn.cell.shapes(layout.layer(65, 20)).each()]
    assert len(diff) == 1


def test_lvtn_covers_every_gate(layout):
    import klayout.db as kdb
    drawn = mos(layout, "pfet", 0.84, 0.35, fingers=2)
    region = lambda spec: kdb.Region(drawn.cell.begin_shapes_rec(layout.layer(*spec)))
    gates = region(tech.LAYERS["poly"]) & region(tech.LAYERS["diff"])
    assert not gates.is_empty()
    assert (gates - region(tech.LAYERS["lvtn"])).is_empty()


def test_narrow_frame_fails(layout):
    with pytest.raises(tech.TechError, match="under the device's own"):
        mos(layout, "nfet", 0.84, 0.15, fingers=2, frame_width=1000)


def test_wider_frame_pads_the_right(layout):
    own = mos(layout, "nfet", 0.84, 0.15, fingers=2)
    wide = mos(layout, "nfet", 0.84, 0.15, fingers=2, frame_width=own.width + 500)
    assert wide.width == own.width + 500
    assert re.search(r"_p\d+$", wide.name)
