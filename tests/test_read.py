"""The read bench: hard-word chooser, provisional timing, the decks, the post, and one run with a read cut out."""

import re

import numpy as np
import pytest

from goarom import characterise
from goarom.rom import netlist, pattern, read
from goarom.rom.contents import read as read_contents
from goarom.rom.contents import split_of

ROOT = netlist.ROOT
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def small(name, split=2, blocks=2):
    """A 16-word image of 4 bits; with two blocks, word = block << 3 | mux << 2 | row."""
    image = read_contents(CASES / f"{name}.rom")
    return netlist.Geometry("rom16x4", image, split_of(len(image.words), image.bits, split, blocks), 10, 4,
                            "rom16x4_decoder")


@pytest.fixture(scope="module")
def macro():
    return netlist.load(read.GEOMETRY)


# chooser

def test_hard_reads_of_a_small_image():
    """1 reads 0 on two columns of block 0, 9 leaves the block and 0 enters it again with 1 on them; 13 sets up
    the farthest 0, word 15 at the far corner, and 12 reads 1 after it on all four bits."""
    addresses, notes = read.hard_reads(small("read_small"))
    assert addresses == [1, 9, 0, 13, 15, 12]
    assert len(notes) == 4
    assert "far ends of its wordline and bitline" in notes[2]


def test_an_entry_pair_in_the_farthest_block_saves_the_setup_read():
    """Word 9 then 8 in block 1 rises on as many bits as 1 then 0 in block 0, and shares the farthest 0's block."""
    addresses, _ = read.hard_reads(small("read_shared"))
    assert addresses == [9, 1, 8, 15, 12]


def test_the_most_rising_bits_win_at_low_and_high_addresses():
    """Three bits rise from 0 to 1 and two from 8 to 9, then the other way round; bits count from the MSB."""
    low = small("read_rise_low")
    zero, _, _ = read.farthest_zero(low)
    assert read.rise_pair(low, zero) == (0, 1, {0, 1, 2})
    high = small("read_rise_high")
    zero, _, _ = read.farthest_zero(high)
    assert read.rise_pair(high, zero) == (8, 9, {0, 1, 2})


def test_the_farthest_0_goes_by_block_before_column():
    """Block 0 column 7 row 3 (word 7) against block 1 column 0 row 0 (word 8)."""
    assert read.farthest_zero(small("read_far_block")) == (8, 0, False)


def test_the_farthest_0_goes_by_column_before_row():
    """Block 1 column 6 row 0 (word 8) against block 1 column 1 row 3 (word 15)."""
    assert read.farthest_zero(small("read_far_column")) == (8, 3, False)


def test_the_far_corner_is_taken_when_it_holds_a_0():
    assert read.farthest_zero(small("read_small")) == (15, 3, True)


def test_contents_without_a_0_fail():
    with pytest.raises(read.ReadError, match="no 0"):
        read.hard_reads(small("read_no_zero"))


def test_contents_without_a_rise_fail():
    with pytest.raises(read.ReadError, match="no word reads 1 straight after a 0"):
        read.hard_reads(small("read_no_rise"))


def test_contents_without_an_entry_pair_fail():
    """Every rise ends on word 14, which the 1-after-0 case has taken."""
    with pytest.raises(read.ReadError, match="no two words left"):
        read.hard_reads(small("read_no_entry"))


def test_one_block_has_no_block_to_enter():
    with pytest.raises(read.ReadError, match="one block"):
        read.hard_reads(small("read_small", blocks=1))


def test_the_macro_reads_six_hard_words_ending_on_its_critical_path(macro):
    addresses, _ = read.hard_reads(macro)
    assert len(addresses) == len(set(addresses)) == 6
    assert addresses[-2:] == list(macro.path_words())


# timing

def test_rounding_up_to_half_a_nanosecond():
    assert read._rounded(4000 / 1.3, 1.3) == 4.0
    assert read._rounded(4001 / 1.3, 1.3) == 4.5
    assert read._rounded(3999 / 1.3, 1.3) == 4.0


def test_provisional_timing_of_the_macro(macro):
    plan = read.timing(macro)
    assert (plan.setup_ns, plan.hold_ns, plan.high_ns, plan.low_ns) == (4.0, 0.5, 9.0, 2.0)
    clock = plan.clock()
    assert (clock.low_ns, clock.high_ns, clock.change_ns) == (4.5, 9.0, 0.5)


def test_setup_follows_the_cell_bench_report(macro, tmp_path):
    report = tmp_path / "cell_benches.md"
    text = read.CELL_BENCHES.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| blocken | ss_85 | 1.14 V | enter_ps |"))
    value = float(row.split("|")[5])
    # 1.3 x the setup sum lands just past 4 ns, so the rounding takes it to 4.5 ns
    report.write_text(text.replace(row, row.replace(f"| {row.split('|')[5].strip()} |", f"| {value + 100:g} |")))
    assert read.timing(macro, report).setup_ns == 4.5


def test_missing_or_garbled_cell_figure_fails(macro, tmp_path):
    report = tmp_path / "cell_benches.md"
    lines = [line for line in read.CELL_BENCHES.read_text().splitlines() if "| sense | ss_85 | 1.14 V | clk_q_ps |" not in line]
    report.write_text("\n".join(lines))
    with pytest.raises(read.ReadError, match="no sense clk_q_ps at ss_85"):
        read.timing(macro, report)
    report.write_text(read.CELL_BENCHES.read_text().replace("| precharge | ss_m40 | 1.14 V | charge_ps | 243 |",
                                                            "| precharge | ss_m40 | 1.14 V | charge_ps | n/a |"))
    with pytest.raises(read.ReadError, match="not a number"):
        read.timing(macro, report)
    with pytest.raises(read.ReadError, match="cannot read the cell-bench report"):
        read.timing(macro, tmp_path / "none.md")


def test_geometry_without_a_swept_high_time_fails():
    with pytest.raises(read.ReadError, match="no high time has been swept"):
        read.timing(small("read_small", split=8, blocks=1))


# decks

@pytest.mark.parametrize("form", read.FORMS)
def test_committed_decks_are_the_generator_output(tmp_path, form):
    read.write_decks(read.GEOMETRY, tmp_path)
    assert (tmp_path / f"read_{form}.sp").read_text() == read.deck_path(form).read_text()


def test_the_full_deck_reads_every_address_in_the_pattern_order(macro):
    _, _, addresses = pattern.header(read.deck_path("full"))
    assert addresses == pattern.order(macro)


def edges(text, name):
    """Times (ns) of the pwl edges of one source, each the start of a 50 ps ramp."""
    line = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return [float(point.rstrip("n")) for point in line[2::4]]


def test_every_address_change_is_exactly_the_setup_time_before_a_rising_edge(macro):
    text = read.deck_path("short").read_text()
    _, period, _ = pattern.header(read.deck_path("short"))
    changes = sorted({t for bit in range(macro.address_bits) for t in edges(text, f"Va{bit}")})
    assert changes
    clock = re.search(r"^Vclk clk 0 pulse\(0 \{vdd\} (\S+)n 50p 50p (\S+)n (\S+)n\)$", text, re.M)
    low, period_ns = float(clock.group(1)), float(clock.group(3))
    assert period_ns == pytest.approx(period * 1e9)
    for change in changes:
        rising = (change // period_ns) * period_ns + low
        assert rising - change == pytest.approx(4.0)
        assert change % period_ns == pytest.approx(0.5)


# post

def waves(words, addresses, period, outputs, vdd=VDD, stop=None, change=None):
    """Q as the bench should show it: read n stands from a little after falling edge n + 1."""
    stop = stop if stop is not None else (len(addresses) + 1) * period + 0.5e-9
    times = np.arange(0, stop, 10e-12)
    values = np.zeros((outputs, len(times)))
    for n, address in enumerate(addresses):
        span = (times >= (n + 1) * period + 1e-9) & (times < (n + 2) * period + 1e-9)
        for j, char in enumerate(words[address]):
            values[outputs - 1 - j, span] = vdd if char == "1" else 0.0
    if change:
        change(times, values)
    return times, list(values)


def write_waves(folder, times, outputs):
    columns = []
    for output in outputs:
        columns += [times, output]
    np.savetxt(folder / read.WAVES, np.column_stack(columns))


@pytest.fixture(scope="module")
def short():
    _, period, addresses = pattern.header(read.deck_path("short"))
    return period, addresses


def post_of(macro, short, tmp_path, **options):
    period, addresses = short
    write_waves(tmp_path, *waves(macro.contents.words, addresses, period, macro.bits, **options))
    return read.post("short", tmp_path, VDD)


def test_right_words_pass(macro, short, tmp_path):
    assert post_of(macro, short, tmp_path) == (0, 6)


def test_a_wrong_bit_is_an_error(macro, short, tmp_path):
    period, addresses = short

    def flip(times, values):
        span = (times >= 2 * period + 1e-9) & (times < 3 * period + 1e-9)
        values[0, span] = VDD - values[0, span]

    assert post_of(macro, short, tmp_path, change=flip) == (1, 6)


def level_case(macro, short, tmp_path, value, level):
    """The first word of the list whose Q0 holds value sits at level at its strobe."""
    period, addresses = short
    n = next(n for n, address in enumerate(addresses) if macro.contents.words[address][-1] == value)
    when = (n + 2) * period - pattern.EARLY_PS * 1e-12

    def change(times, values):
        values[0, np.abs(times - when) < 20e-12] = level

    return post_of(macro, short, tmp_path, change=change)[0]


def test_a_middle_level_is_an_error_either_way(macro, short, tmp_path):
    assert level_case(macro, short, tmp_path, "1", 0.5 * VDD) == 1
    assert level_case(macro, short, tmp_path, "0", 0.5 * VDD) == 1


def test_levels_just_past_each_bound(macro, short, tmp_path):
    assert level_case(macro, short, tmp_path, "1", 0.8 * VDD + 0.001) == 0
    assert level_case(macro, short, tmp_path, "1", 0.8 * VDD - 0.001) == 1
    assert level_case(macro, short, tmp_path, "0", 0.2 * VDD - 0.001) == 0
    assert level_case(macro, short, tmp_path, "0", 0.2 * VDD + 0.001) == 1


def test_a_run_that_stops_early_counts_every_missing_word(macro, short, tmp_path):
    period, _ = short
    assert post_of(macro, short, tmp_path, stop=4.5 * period) == (3, 3)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(pattern.PatternError, match="cannot read the waveforms"):
        read.post("short", tmp_path, VDD)


def test_garbled_waves_fail(tmp_path):
    (tmp_path / read.WAVES).write_text("0 0.1 0 0.2\n1e-9 x 1e-9 0.3\n")
    with pytest.raises(pattern.PatternError, match="cannot read the waveforms"):
        read.post("short", tmp_path, VDD)


def test_waves_of_too_few_outputs_fail(macro, short, tmp_path):
    period, addresses = short
    times, outputs = waves(macro.contents.words, addresses, period, macro.bits)
    write_waves(tmp_path, times, outputs[:7])
    with pytest.raises(pattern.PatternError, match="expected 16 columns"):
        read.post("short", tmp_path, VDD)


def test_an_unknown_form_fails(tmp_path):
    with pytest.raises(read.ReadError, match="no read form"):
        read.post("long", tmp_path, VDD)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(pattern.PatternError, match="cannot read"):
        read.post("short", tmp_path, VDD, decks=tmp_path)


def test_main_prints_both_figures(macro, short, tmp_path, capsys):
    period, addresses = short
    write_waves(tmp_path, *waves(macro.contents.words, addresses, period, macro.bits))
    assert read.main(["post", "--form", "short", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    assert capsys.readouterr().out == "errors = 0\nwords = 6\n"
    assert read.main(["post", "--form", "short", "--folder", str(tmp_path / "none"), "--vdd", str(VDD)]) == 1


def test_a_deck_without_one_read_counts_errors(macro, short, tmp_path):
    """The short deck with its third read cut from the stimulus but kept in its list, run on the schematic at tt.

    Each later strobe then shows the next word of the list, and the last is never reached.
    """
    period, addresses = short
    kept = addresses[:2] + addresses[3:]
    text = pattern.deck_text(macro, kept, "rom/rom256x8.toml", read.timing(macro).clock(), read.TITLES["short"],
                             (), read.WAVES, "goarom.rom.read", read.STEP_PS)
    listed = re.search(r"^\* order: .*$", read.deck_path("short").read_text(), re.M).group(0)
    text = re.sub(r"^\* order: .*$", listed, text, flags=re.M)
    title, rest = text.split("\n", 1)
    deck = tmp_path / "read_short.sp"
    deck.write_text(f"{title}\n.include corner.inc\n.include netlists.inc\n{rest}")
    files = []
    for cell, body in netlist.cells_of(macro).items():
        if cell != macro.path:
            files.append(tmp_path / f"{cell}.spice")
            files[-1].write_text(body)
    corner = characterise.corners()["tt_27"]
    folder = tmp_path / "run"
    characterise.run_deck(deck, corner, corner["vdd"], folder, netlist.leaf_files() + files)

    words = macro.contents.words
    wrong = sum(words[kept[n]] != words[addresses[n]] for n in range(len(kept)))
    assert wrong > 0
    assert pattern.post(deck=deck, folder=folder, vdd=corner["vdd"], waves=read.WAVES) == (wrong + 1, 5)
