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
        macro.Block(geometry, new_layout()).draw()


def test_macro_of_one_block_is_refused():
    geometry = netlist.load(ROOT / "rom" / "rom16x16.toml")
    with pytest.raises(macro.MacroError, match="four blocks"):
        macro.Macro(geometry, new_layout())


@pytest.fixture(scope="module")
def macros(tmp_path_factory):
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    folder = tmp_path_factory.mktemp("macro")
    drawn = {}
    for path in (False, True):
        layout = new_layout()
        tiler = macro.Macro(geometry, layout, path=path)
        cell = tiler.draw()
        macro.write(cell, layout, folder)
        drawn[path] = (layout, cell, tiler)
    return geometry, drawn, folder / "gds"


def test_macro_and_path_label_every_port(macros):
    geometry, drawn, _ = macros
    for path, (_, cell, _) in drawn.items():
        assert labels(cell) == set(netlist.block_ports(geometry, path))


def test_macro_reads_back_its_contents(macros):
    _, _, folder = macros
    assert dump.main([str(ROOT / "rom" / "rom256x8.toml"), str(folder / "rom256x8.gds"), "--check",
                      "--out", str(folder / "rom256x8.rom")]) == 0


def test_macro_and_path_carry_their_rings(macros):
    _, _, folder = macros
    assert rings.check_cell(folder, "rom256x8") == []
    assert rings.check_cell(folder, "rom256x8_path") == []


def instances(drawn, name):
    layout = drawn.cell.layout()
    return sum(1 for found in drawn.cell.each_inst() if layout.cell(found.cell_index).name == name)


def test_path_keeps_the_cells_of_its_schematic(macros):
    geometry, drawn, _ = macros
    text = netlist.block(geometry, path=True)
    _, cell, _ = drawn[True]
    for value in (0, 1):
        assert instances(cell, f"rom_bit{value}") == text.count(f" rom_bit{value}\n")
    _, whole, _ = drawn[False]
    assert instances(whole, "rom_bitblank") == 0
    assert instances(cell, "rom_bitblank") + instances(cell, "rom_bit0") + instances(cell, "rom_bit1") == \
        geometry.rows * geometry.columns


def test_path_trims_the_other_blocks_to_their_shared_loads(macros):
    geometry, drawn, _ = macros
    _, path, _ = drawn[True]
    _, whole, _ = drawn[False]
    blocks = geometry.split.blocks
    shared = ["rom_rowdec2", "rom_wldrv_f1", "rom_colmux2", "rom_colmux", "rom_blocken", "rom_selbuf", "rom_sense",
              "rom_ctrl"]
    for name in shared:
        assert instances(path, name) == instances(whole, name) > 0, name
    for name in ("rom_precharge_col_f10", "rom_wlcont", "rom_bitstrap_w670"):
        assert instances(path, name) * blocks == instances(whole, name) > 0, name


def test_path_labels_its_probes_on_the_far_column(macros):
    geometry, drawn, _ = macros
    _, cell, tiler = drawn[True]
    found = {}
    for index in cell.cell.layout().layer_indexes():
        for shape in cell.cell.shapes(index).each():
            if shape.is_text() and shape.text.string in ("SENSE_TP", "BL_TP"):
                found[shape.text.string] = shape.text.x
    far_block, far_column, _, _ = geometry.farthest()
    assert abs(found["BL_TP"] - tiler.sections[far_block].bitlines[far_column]) < 100
    assert abs(found["SENSE_TP"] - tiler.sense_lines_x[far_column // geometry.split.split]) < 200


def test_edge_fill_takes_spans_on_both_edges():
    sketch = macro.Sketch(new_layout())
    sketch.rect("nwell", 0, 100, 1000, 400)
    sketch.rect("nwell", 0, 600, 300, 900)
    sketch.rect("met1", 700, 600, 1000, 900)
    drawn = sketch.realise(sketch.layout, "edges", kdb.Box(0, 0, 1000, 1000), "")
    assert macro.edge_fill(drawn, ("nwell", "met1", "psdm")) == {"nwell": [(100, 400)], "met1": [], "psdm": []}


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


def test_quiet_nets_of_one_group_keep_a_track_apart():
    specs = (("A", 0, "bottom"), ("A", 5000, "top"), ("B", 1000, "bottom"), ("B", 6000, "top"))
    apart = macro.Channel(pins(*specs), quiet={"A": 0, "B": 0})
    apart.assign()
    assert abs(apart.tracks["A"] - apart.tracks["B"]) > 1
    beside = macro.Channel(pins(*specs), quiet={"A": 0, "B": 1})
    beside.assign()
    assert abs(beside.tracks["A"] - beside.tracks["B"]) == 1


def test_close_risers_of_one_net_share_a_via():
    layout = new_layout()
    sketch = macro.Sketch(layout)
    channel = macro.Channel(pins(("A", 0, "bottom"), ("A", 210, "top")))
    channel.assign()
    channel.draw(macro.Wiring(sketch), 0)
    assert sum(1 for name, _ in sketch.shapes if name == "via2") == 1
