import dataclasses

import klayout.db as kdb
import pytest

from goarom.checks import rings
from goarom.primitives.draw import new_layout
from goarom.rom import dump, macro, netlist

ROOT = netlist.ROOT


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    geometry = netlist.load(ROOT / "rom" / "rom16x16.toml")
    layout = new_layout()
    drawn = macro.Block(geometry, layout).draw()
    folder = tmp_path_factory.mktemp("gds")
    macro.write(drawn, layout, folder)
    return geometry, (layout, drawn), folder / "gds"


def labels(drawn):
    layout = drawn.cell.layout()
    found = set()
    for index in layout.layer_indexes():
        for shape in drawn.cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def test_block_labels_every_port(block):
    geometry, (_, drawn), _ = block
    assert labels(drawn) == set(netlist.block_ports(geometry))


def test_block_reads_back_its_contents(block):
    _, _, folder = block
    assert dump.main([str(ROOT / "rom" / "rom16x16.toml"), str(folder / "rom16x16.gds"), "--check",
                      "--out", str(folder / "rom16x16.rom")]) == 0


def test_block_carries_its_rings(block):
    _, _, folder = block
    assert rings.check_cell(folder, "rom16x16") == []


def test_decoder_labels_every_port(tmp_path):
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    layout = new_layout()
    drawn = macro.Decoder(geometry, layout).draw()
    assert labels(drawn) == set(netlist.decoder_ports(geometry))
    macro.write(drawn, layout, tmp_path)
    assert rings.check_cell(tmp_path / "gds", "rom_decoder") == []


def test_several_blocks_are_refused():
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    with pytest.raises(macro.MacroError, match="one block"):
        macro.Block(geometry, new_layout())


def test_other_split_is_refused():
    geometry = netlist.load(ROOT / "rom" / "rom16x16.toml")
    other = dataclasses.replace(geometry, split=dataclasses.replace(geometry.split, split=4))
    with pytest.raises(macro.MacroError, match="split of 2"):
        macro.Block(other, new_layout())


def pins(*specs):
    return [macro.Pin(net, x, side) for net, x, side in specs]


def test_riser_from_above_takes_the_higher_track():
    for order in (["A", "B"], ["B", "A"]):
        top, bottom = order
        channel = macro.Channel(pins((top, 1000, "top"), (top, 9000, "top"), (bottom, 1200, "bottom"),
                                     (bottom, 5000, "bottom")))
        tracks = channel.assign()
        assert tracks[top] > tracks[bottom]


def test_crossed_risers_are_a_cycle():
    channel = macro.Channel(pins(("A", 1000, "top"), ("B", 1100, "bottom"), ("B", 5000, "top"), ("A", 5100, "bottom")))
    with pytest.raises(macro.MacroError, match="cycle"):
        channel.assign()


def test_risers_closer_than_their_landings_fail():
    spacing = macro.RISER_SPACING
    channel = macro.Channel(pins(("A", 0, "bottom"), ("B", spacing - 5, "bottom"), ("A", 9000, "top"),
                                 ("B", 20000, "top")))
    with pytest.raises(macro.MacroError, match="apart"):
        channel.assign()
    channel = macro.Channel(pins(("A", 0, "bottom"), ("B", spacing, "bottom"), ("A", 9000, "top"),
                                 ("B", 20000, "top")))
    channel.assign()


def test_riser_on_a_strap_fails():
    channel = macro.Channel(pins(("A", 1000, "bottom"), ("A", 9000, "top")), straps=[1200])
    with pytest.raises(macro.MacroError, match="supply strap"):
        channel.assign()


def test_nets_apart_share_a_track():
    channel = macro.Channel(pins(("A", 0, "bottom"), ("A", 2000, "top"), ("B", 9000, "bottom"), ("B", 12000, "top")))
    tracks = channel.assign()
    assert tracks["A"] == tracks["B"] and channel.count == 1


def test_jog_order_keeps_runs_apart():
    nets = [(325, 475, 5000), (680, 905, 5540), (1895, 1855, 5000), (2250, 2285, 5540)]
    jogs = [1000 + n * macro.JOG_PITCH for n in range(4)]
    order = macro.jog_order(nets, jogs, 0)
    regions = [kdb.Region(macro.jog_shapes(net, jog, 0)) for net, jog in zip(nets, order)]
    for n, region in enumerate(regions):
        for other in regions[n + 1:]:
            assert (region & other).is_empty()


def test_jog_order_fails_when_runs_cannot_part():
    nets = [(500, 500, 5000), (560, 560, 5540)]
    with pytest.raises(macro.MacroError, match="jogs"):
        macro.jog_order(nets, [1000, 1500], 0)


def test_net_of_one_pin_fails():
    channel = macro.Channel(pins(("A", 0, "bottom"), ("A", 2000, "top"), ("B", 9000, "bottom")))
    with pytest.raises(macro.MacroError, match="single pin"):
        channel.assign()
