"""The decoder check: judged on levels written here, and run on copies of the decoder netlists with planted ties."""

import dataclasses

import pytest

from goarom.checks import decoder
from goarom.rom import contents as rom_contents
from goarom.rom import netlist
from goarom.rom.contents import Contents

ROOT = netlist.ROOT
VDD = 1.2


@pytest.fixture(scope="module")
def small():
    return netlist.load(ROOT / "rom" / "rom16x16.toml")


@pytest.fixture(scope="module")
def large():
    """The 256-word image at M = 4, B = 1, for two mux select pairs whatever the optimiser chose."""
    chosen = netlist.load(ROOT / "rom" / "rom256x8.toml")
    split = rom_contents.split_of(chosen.words, chosen.bits, 4, 1)
    return dataclasses.replace(chosen, split=split, precharge_fingers=10, driver_fingers=4)


def ideal(geometry):
    """Levels of a correct decode: the mapped wordline and select pairs at the rails."""
    split = geometry.split
    levels = {}
    for address in range(geometry.words):
        block, row, mux = split.place(address)
        level = {net: 0.0 for net in decoder.probes(geometry)}
        level[f"WL{block}_{row}"] = VDD
        for n in range(split.mux_bits):
            level[f"CS{n}" if mux >> n & 1 else f"CS{n}B"] = VDD
        for n in range(split.block_bits):
            level[f"BS{n}" if block >> n & 1 else f"BS{n}B"] = VDD
        levels[address] = level
    return levels


def test_correct_levels_pass(small, large):
    assert decoder.judge(small, ideal(small), VDD) == []
    assert decoder.judge(large, ideal(large), VDD) == []


def test_blocks_and_block_paths_pass():
    words = tuple("0" * 8 for _ in range(256))
    geometry = netlist.Geometry("blocks", Contents(8, words), netlist.rom_contents.split_of(256, 8, 2, 4), 10, 4,
                                "blocks_decoder")
    assert decoder.judge(geometry, ideal(geometry), VDD) == []


@pytest.mark.parametrize("order", ["first", "second"])
def test_two_wordlines_up_fail_in_either_order(small, order):
    levels = ideal(small)
    # address 5 lives on WL0_5; WL0_9 rises too, a little lower or a little higher
    levels[5]["WL0_9"] = 1.15 if order == "first" else 1.19
    levels[5]["WL0_5"] = 1.19 if order == "first" else 1.15
    failures = decoder.judge(small, levels, VDD)
    assert len(failures) == 1
    assert "WL0_5" in failures[0] and "WL0_9" in failures[0] and "second wordline" in failures[0]


@pytest.mark.parametrize("higher", ["WL0_5", "WL0_9"])
def test_highest_wordline_is_the_one_judged(small, higher):
    levels = ideal(small)
    levels[5]["WL0_5"] = 0.0
    levels[5][higher] = 1.19
    lower = "WL0_9" if higher == "WL0_5" else "WL0_5"
    levels[5][lower] = 0.05
    failures = decoder.judge(small, levels, VDD)
    if higher == "WL0_5":
        assert failures == []
    else:
        # address 5 is judged on WL0_9, which then also answers address 9
        assert "address 5: wordline WL0_9" in failures[0] and "gives WL0_5" in failures[0]
        assert "addresses 5 and 9 share wordline WL0_9" in failures[1]


def test_wordline_just_under_90_percent_fails(small):
    levels = ideal(small)
    levels[7]["WL0_7"] = 0.9 * VDD - 0.001
    failures = decoder.judge(small, levels, VDD)
    assert len(failures) == 1 and "no wordline above 90%" in failures[0]


def test_wordline_just_over_90_percent_passes(small):
    levels = ideal(small)
    levels[7]["WL0_7"] = 0.9 * VDD + 0.001
    assert decoder.judge(small, levels, VDD) == []


def test_other_wordline_just_over_10_percent_fails(small):
    levels = ideal(small)
    levels[7]["WL0_3"] = 0.1 * VDD + 0.001
    failures = decoder.judge(small, levels, VDD)
    assert len(failures) == 1 and "WL0_3" in failures[0]


def test_other_wordline_just_under_10_percent_passes(small):
    levels = ideal(small)
    levels[7]["WL0_3"] = 0.1 * VDD - 0.001
    assert decoder.judge(small, levels, VDD) == []


def test_both_selects_of_a_pair_up_fail(large):
    levels = ideal(large)
    levels[70]["CS0"] = levels[70]["CS0B"] = VDD
    failures = decoder.judge(large, levels, VDD)
    assert len(failures) == 1 and "both conduct" in failures[0]


def test_neither_select_of_a_pair_up_fails(large):
    levels = ideal(large)
    levels[70]["CS1"] = levels[70]["CS1B"] = 0.0
    failures = decoder.judge(large, levels, VDD)
    assert len(failures) == 1 and "neither conducts" in failures[0]


def test_shared_wordline_and_path_fail(large):
    """Tied selects CS0 and CS1 that spell the same path for two addresses of one wordline."""
    levels = ideal(large)
    # address 64 (row 0, mux 1) reads as address 192 (row 0, mux 3)
    levels[64]["CS1"], levels[64]["CS1B"] = VDD, 0.0
    failures = decoder.judge(large, levels, VDD)
    assert any("share wordline WL0_0 and mux path 3" in failure for failure in failures)


def test_swapped_rows_fail_the_address_map(small):
    levels = ideal(small)
    levels[2], levels[3] = levels[3], levels[2]
    failures = decoder.judge(small, levels, VDD)
    assert len(failures) == 2 and "address map gives WL0_2" in failures[0]


def test_wrong_block_path_fails():
    words = tuple("0" * 8 for _ in range(256))
    geometry = netlist.Geometry("blocks", Contents(8, words), netlist.rom_contents.split_of(256, 8, 2, 4), 10, 4,
                                "blocks_decoder")
    levels = ideal(geometry)
    levels[0]["BS0"], levels[0]["BS0B"] = VDD, 0.0
    failures = decoder.judge(geometry, levels, VDD)
    assert len(failures) == 1 and "block path 1" in failures[0]


def test_garbled_levels_fail(small, tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("0 1.2 0 x\n")
    with pytest.raises(decoder.DecoderError, match="cannot read the levels"):
        decoder.parse_levels(path, small)


def test_short_sweep_fails(small, tmp_path):
    nets = decoder.probes(small)
    path = tmp_path / "levels.txt"
    path.write_text("".join(" ".join(f"{address} 0" for _ in nets) + "\n" for address in range(small.words - 1)))
    with pytest.raises(decoder.DecoderError, match="expected 32 points"):
        decoder.parse_levels(path, small)


def test_missing_levels_fail(small, tmp_path):
    with pytest.raises(decoder.DecoderError, match="cannot read the levels"):
        decoder.parse_levels(tmp_path / "levels.txt", small)


# simulated copies of the decoder netlists

def planted(tmp_path, geometry, line):
    """The geometry's netlist with one line added inside its decoder."""
    text = "".join(netlist.cells_of(geometry).values())
    end = f".ends {geometry.decoder}"
    path = tmp_path / "planted.spice"
    path.write_text(text.replace(end, f"{line}\n{end}"))
    return [path] + netlist.leaf_files()


def test_schematic_decoders_pass(small, tmp_path):
    files = [tmp_path / "decoder.spice"]
    files[0].write_text(netlist.cells_of(small)[small.name])
    levels, vdd = decoder.simulate(small, files + netlist.leaf_files(), tmp_path / "run")
    assert decoder.judge(small, levels, vdd) == []


def test_tied_predecoder_outputs_fail(small, tmp_path):
    files = planted(tmp_path, small, "Vtie G0P1 G0P2 0")
    levels, vdd = decoder.simulate(small, files, tmp_path / "run")
    failures = decoder.judge(small, levels, vdd)
    # every address of rows 1 and 2 of a group-0 pair loses its wordline; the others pass
    assert len(failures) == 16
    assert failures[0].startswith("address 1: no wordline above 90% of VDD; WL0_1 of the address map")
    assert failures[1].startswith("address 2: no wordline above 90% of VDD; WL0_2 of the address map")


def test_tied_mux_selects_fail(large, tmp_path):
    files = planted(tmp_path, large, "Vtie CS0 CS1 0")
    levels, vdd = decoder.simulate(large, files, tmp_path / "run")
    failures = decoder.judge(large, levels, vdd)
    assert failures
    assert any("column mux" in failure or "share wordline" in failure for failure in failures)


@pytest.mark.parametrize("split, blocks", [(2, 4), (2, 8)], ids=["odd_rows_two_block_bits", "three_block_bits"])
def test_other_geometries_decode(tmp_path, split, blocks):
    words = tuple(format(n, "08b") for n in range(256))
    geometry = netlist.Geometry("other", Contents(8, words), netlist.rom_contents.split_of(256, 8, split, blocks),
                                10, 4, "other_decoder")
    netlist.check_geometry(geometry, "test")
    path = tmp_path / "other.spice"
    path.write_text("".join(netlist.cells_of(geometry).values()))
    levels, vdd = decoder.simulate(geometry, [path] + netlist.leaf_files(), tmp_path / "run")
    assert decoder.judge(geometry, levels, vdd) == []


def test_missing_netlist_fails(small, tmp_path):
    with pytest.raises(decoder.DecoderError, match="no netlist"):
        decoder.simulate(small, [tmp_path / "none.spice"], tmp_path / "run")


def test_garbled_netlist_fails(small, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt {small.decoder} A0\nXbad A0 nothing_of_this_name\n.ends {small.decoder}\n")
    with pytest.raises(decoder.DecoderError):
        decoder.simulate(small, [path] + netlist.leaf_files(), tmp_path / "run")
