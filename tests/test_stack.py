import pytest

from goarom import tech
from goarom.primitives.stack import pair, stack


def devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def test_stack_is_a_series_chain(layout):
    drawn = stack(layout, "nfet", 0.84, 0.15, devices=3)
    lines = devices(drawn.spice)
    assert [line[1:5] for line in lines] == [["N1", "G0", "S", "B"], ["N2", "G1", "N1", "B"], ["D", "G2", "N2", "B"]]
    assert {tuple(line[5:]) for line in lines} == {("sky130_fd_pr__nfet_01v8_lvt", "w=0.84", "l=0.15")}
    assert drawn.spice.splitlines()[0] == f".subckt {drawn.name} D G0 G1 G2 S B"
    assert set(drawn.ports) == {"D", "S", "G0", "G1", "G2"}


def test_stack_of_one_fails(layout):
    with pytest.raises(tech.TechError, match="at least 2 devices"):
        stack(layout, "nfet", 0.84, 0.15, devices=1)


def test_stack_checks_sizes(layout):
    with pytest.raises(tech.TechError, match="under the 0.35 um minimum"):
        stack(layout, "pfet", 0.84, 0.3)


def test_pair_shares_its_source(layout):
    drawn = pair(layout, "pfet", 1.0, 0.5)
    lines = devices(drawn.spice)
    assert [line[1:5] for line in lines] == [["D1", "G1", "S", "B"], ["D2", "G2", "S", "B"]]
    assert {tuple(line[5:]) for line in lines} == {("sky130_fd_pr__pfet_01v8_lvt", "w=1", "l=0.5")}
    assert set(drawn.ports) == {"D1", "D2", "G1", "G2", "S"}


def test_pair_is_mirrored(layout):
    drawn = pair(layout, "nfet", 0.84, 0.15)
    centre = drawn.width // 2
    d1, d2 = drawn.ports["D1"][0][1], drawn.ports["D2"][0][1]
    assert centre - d1.center().x == d2.center().x - centre


def test_pair_wrong_kit_fails(layout):
    with pytest.raises(tech.TechError, match="nokit"):
        pair(layout, "nfet", 0.84, 0.15, kit="nokit")
