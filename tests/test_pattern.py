"""The pattern bench: read order, the judge of each strobe, its refusals, and one run with the last read cut off."""

import re

import numpy as np
import pytest

from goarom import characterise
from goarom.rom import netlist, pattern
from goarom.rom.contents import read

ROOT = netlist.ROOT
VDD = 1.2


@pytest.fixture(scope="module")
def small():
    return netlist.load(ROOT / "rom" / "rom16x16.toml")


def rises(geometry, addresses):
    """Columns of the array on which some read gives 1 straight after a 0."""
    split, words, found = geometry.split, geometry.contents.words, set()
    for before, after in zip(addresses, addresses[1:]):
        block, _, mux = split.place(before)
        if split.place(after)[::2] != (block, mux):
            continue
        for j in range(geometry.bits):
            if words[before][j] == "0" and words[after][j] == "1":
                found.add((block, split.column(j, mux)))
    return found


def columns_with_both(geometry):
    split, words, both = geometry.split, geometry.contents.words, set()
    for block in range(split.blocks):
        for mux in range(split.split):
            group = [words[split.word(block, row, mux)] for row in range(geometry.rows)]
            for j in range(geometry.bits):
                if {word[j] for word in group} == {"0", "1"}:
                    both.add((block, split.column(j, mux)))
    return both


@pytest.mark.parametrize("image", ["rom16x16_random", "rom16x16_checker", "rom16x16_columns"])
def test_order_reads_every_address_once_with_a_rise_on_each_column(small, image):
    geometry = netlist.Geometry(small.name, read(ROOT / "tests" / "cases" / f"{image}.rom"), small.split, 10, 4,
                                small.decoder)
    addresses = pattern.order(geometry)
    assert sorted(addresses) == list(range(geometry.words))
    assert rises(geometry, addresses) == columns_with_both(geometry)


def test_all_0_and_all_1_columns_have_no_rise(small):
    geometry = netlist.Geometry(small.name, read(ROOT / "tests" / "cases" / "rom16x16_columns.rom"), small.split, 10,
                                4, small.decoder)
    both = columns_with_both(geometry)
    assert (0, 7) not in both and (0, 8) not in both


def test_committed_deck_is_the_generator_output(small, tmp_path):
    deck = tmp_path / "pattern.sp"
    pattern.write_deck(ROOT / "rom" / "rom16x16.toml", deck)
    assert deck.read_text() == (ROOT / "benches" / "pattern.sp").read_text()


def test_header_gives_geometry_period_and_order(small):
    geometry, period, addresses = pattern.header(ROOT / "benches" / "pattern.sp")
    assert geometry == "rom/rom16x16.toml"
    assert period == pytest.approx(10e-9)
    assert addresses == pattern.order(small)


def waves(words, addresses, period, outputs, vdd=VDD, stop=None, change=None):
    """Q as the bench should show it: read n stands from a little after falling edge n + 1."""
    stop = stop if stop is not None else (len(addresses) + 1) * period + 0.5e-9
    times = np.arange(0, stop, 10e-12)
    values = np.zeros((outputs, len(times)))
    for n, address in enumerate(addresses):
        start, end = (n + 1) * period + 1e-9, (n + 2) * period + 1e-9
        span = (times >= start) & (times < end)
        for j, char in enumerate(words[address]):
            values[outputs - 1 - j, span] = vdd if char == "1" else 0.0
    if change:
        change(times, values)
    return times, list(values)


def words_of(small):
    return small.contents.words


def test_correct_waves_pass(small):
    addresses = pattern.order(small)
    times, outputs = waves(words_of(small), addresses, 10e-9, 8)
    assert pattern.judge(words_of(small), addresses, 10e-9, times, outputs, VDD) == (0, 32)


def test_a_cut_off_run_counts_the_unread_word(small):
    addresses = pattern.order(small)
    times, outputs = waves(words_of(small), addresses, 10e-9, 8, stop=32 * 10e-9 + 0.5e-9)
    assert pattern.judge(words_of(small), addresses, 10e-9, times, outputs, VDD) == (1, 31)


def test_swapped_bit_order_fails(small):
    addresses = pattern.order(small)
    times, outputs = waves(words_of(small), addresses, 10e-9, 8)
    errors, _ = pattern.judge(words_of(small), addresses, 10e-9, times, outputs[::-1], VDD)
    assert errors > 0


def test_words_one_clock_late_fail(small):
    addresses = pattern.order(small)
    times, outputs = waves(words_of(small), addresses, 10e-9, 8)
    late = [np.interp(times - 10e-9, times, output, left=0.0) for output in outputs]
    errors, _ = pattern.judge(words_of(small), addresses, 10e-9, times, late, VDD)
    assert errors > 0


def level_case(small, bit_value, level):
    """One word whose bit 0 sits at the given level at its strobe; returns the error count."""
    addresses = pattern.order(small)
    n = next(n for n, address in enumerate(addresses) if words_of(small)[address][0] == bit_value)
    when = (n + 2) * 10e-9 - pattern.EARLY_PS * 1e-12

    def change(times, values):
        values[7, np.abs(times - when) < 20e-12] = level

    times, outputs = waves(words_of(small), addresses, 10e-9, 8, change=change)
    return pattern.judge(words_of(small), addresses, 10e-9, times, outputs, VDD)[0]


def test_a_half_level_fails_either_way(small):
    assert level_case(small, "1", 0.6) == 1
    assert level_case(small, "0", 0.6) == 1


def test_levels_just_past_each_bound(small):
    assert level_case(small, "1", 0.8 * VDD + 0.001) == 0
    assert level_case(small, "1", 0.8 * VDD - 0.001) == 1
    assert level_case(small, "0", 0.2 * VDD - 0.001) == 0
    assert level_case(small, "0", 0.2 * VDD + 0.001) == 1


def write_waves(folder, times, outputs):
    columns = []
    for output in outputs:
        columns += [times, output]
    np.savetxt(folder / "pattern.txt", np.column_stack(columns))


def test_post_reads_a_run_folder(small, tmp_path):
    addresses = pattern.order(small)
    write_waves(tmp_path, *waves(words_of(small), addresses, 10e-9, 8))
    assert pattern.post(folder=tmp_path, vdd=VDD) == (0, 32)


def test_post_needs_the_supply(small, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_waves(tmp_path, *waves(words_of(small), pattern.order(small), 10e-9, 8))
    with pytest.raises(pattern.PatternError, match="SIGNOFF_VDD is not set"):
        pattern.post(folder=tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    assert pattern.post(folder=tmp_path) == (0, 32)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(pattern.PatternError, match="cannot read the waveforms"):
        pattern.post(folder=tmp_path, vdd=VDD)


def test_garbled_waves_fail(small, tmp_path):
    (tmp_path / "pattern.txt").write_text("0 0.1 0 0.2\n1e-9 x 1e-9 0.3\n")
    with pytest.raises(pattern.PatternError, match="cannot read the waveforms"):
        pattern.post(folder=tmp_path, vdd=VDD)


def test_waves_of_too_few_outputs_fail(small, tmp_path):
    times, outputs = waves(words_of(small), pattern.order(small), 10e-9, 8)
    write_waves(tmp_path, times, outputs[:7])
    with pytest.raises(pattern.PatternError, match="expected 16 columns"):
        pattern.post(folder=tmp_path, vdd=VDD)


def test_deck_without_header_fails(tmp_path):
    deck = tmp_path / "pattern.sp"
    deck.write_text("a deck\n* period: 10n\n.end\n")
    with pytest.raises(pattern.PatternError, match="no geometry, period and order"):
        pattern.header(deck)
    with pytest.raises(pattern.PatternError, match="cannot read"):
        pattern.header(tmp_path / "none.sp")


def test_repeated_address_in_the_order_fails(small, tmp_path):
    text = (ROOT / "benches" / "pattern.sp").read_text()
    order = re.search(r"^\* order: (.*)$", text, re.M).group(1).split()
    order[-1] = order[0]
    deck = tmp_path / "pattern.sp"
    deck.write_text(re.sub(r"^\* order: .*$", "* order: " + " ".join(order), text, flags=re.M))
    write_waves(tmp_path, *waves(words_of(small), pattern.order(small), 10e-9, 8))
    with pytest.raises(pattern.PatternError, match="repeats an address"):
        pattern.post(deck=deck, folder=tmp_path, vdd=VDD)


def test_a_run_without_its_last_read_counts_one_error(small, tmp_path):
    """The committed deck on the schematic at tt, stopped one period early so the last word is never strobed."""
    text = (ROOT / "benches" / "pattern.sp").read_text()
    stop = re.search(r"^tran (\S+) (\S+)n$", text, re.M)
    shorter = float(stop.group(2)) - 10
    text = text.replace(stop.group(0), f"tran {stop.group(1)} {shorter:g}n")
    title, rest = text.split("\n", 1)
    deck = tmp_path / "pattern.sp"
    deck.write_text(f"{title}\n.include corner.inc\n.include netlists.inc\n{rest}")
    block = tmp_path / "rom16x16.spice"
    block.write_text(netlist.cells_of(small)["rom16x16"])
    corner = characterise.corners()["tt_27"]
    folder = tmp_path / "run"
    characterise.run_deck(deck, corner, corner["vdd"], folder, netlist.leaf_files() + [block])
    assert pattern.post(deck=deck, folder=folder, vdd=corner["vdd"]) == (1, 31)
