"""The read bench: hard-word chooser, the timing file, the decks, the post, and one run with a read cut out."""

import re

import numpy as np
import pytest

from goarom import characterise
from goarom.rom import netlist, pattern, read
from goarom.rom import timing_file as datasheet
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

def addresses_of(reads):
    return [read.address if read.enabled else "standby" for read in reads]


def test_hard_reads_of_a_small_image():
    """1 reads 0 on two columns of block 0, 9 leaves the block and 0 enters it again with 1 on them; 13 sets up
    the farthest 0, word 15 at the far corner, and 12 reads 1 after it on all four bits. 5 reads 0 on two columns
    of block 0, the block sleeps for one period with the address on 13, and 4 wakes it with 1 on them."""
    reads, notes = read.hard_reads(small("read_woken"))
    assert addresses_of(reads) == [1, 9, 0, 13, 15, 12, 5, "standby", 4]
    assert [r.address for r in reads if not r.enabled] == [13]
    assert [r.address for r in reads if r.at_setup] == [0, 4]
    assert len(notes) == 5
    assert "far ends of its wordline and bitline" in notes[2]
    assert notes[4].startswith("1 in a block woken from standby: 5 (block 0 row 1 mux 1) leaves the columns of Q2 Q1")


def test_an_entry_pair_in_the_farthest_block_saves_the_setup_read():
    """Word 9 then 8 in block 1 rises on as many bits as 1 then 0 in block 0, and shares the farthest 0's block."""
    reads, _ = read.hard_reads(small("read_shared_woken"))
    assert addresses_of(reads) == [9, 1, 8, 15, 12, 5, "standby", 4]


def test_contents_without_a_woken_pair_fail():
    """In read_small every word with a 0 is taken by the earlier cases."""
    with pytest.raises(read.ReadError, match="woken from standby"):
        read.hard_reads(small("read_small"))


def test_the_most_rising_bits_win_the_woken_read_in_either_block():
    """Three bits rise in block 0 and two in block 1, then the other way round."""
    assert read.woken_pair(small("read_woken_low"), set()) == (1, 0, {1, 2, 3})
    assert read.woken_pair(small("read_woken_high"), set()) == (9, 8, {1, 2, 3})


def test_the_farther_block_wins_a_tie_of_the_woken_read():
    assert read.woken_pair(small("read_woken_tie"), set()) == (9, 8, {2, 3})


def test_the_woken_read_skips_taken_words():
    assert read.woken_pair(small("read_woken_high"), {9}) == (1, 0, {2, 3})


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


def test_the_macro_reads_eight_hard_words_and_its_critical_path(macro):
    reads, _ = read.hard_reads(macro)
    addresses = [r.address for r in reads if r.enabled]
    assert len(addresses) == len(set(addresses)) == 8
    assert addresses[4:6] == list(macro.path_words())
    assert [r.enabled for r in reads[-3:]] == [True, False, True]


# timing

FILE = {"setup_ns": 5.5, "hold_ns": 0.5, "enable_hold_ns": 0.5, "high_ns": 9.0, "low_ns": 6.0, "clock_q_ns": 2.8}


def timing_file(folder, values=FILE, text=None):
    path = folder / "timing.toml"
    path.write_text(text if text is not None else "".join(f"{key} = {value!r}\n" for key, value in values.items()))
    return path


def with_value(key, value):
    return {**FILE, key: value}


def test_the_committed_timing_file_loads():
    plan = read.timing()
    assert plan.clock().period_ns == max(plan.low_ns, plan.setup_ns + plan.hold_ns) + plan.high_ns


def test_figures_of_the_file_set_the_clock(tmp_path):
    plan = read.timing(timing_file(tmp_path))
    assert (plan.setup_ns, plan.hold_ns, plan.high_ns, plan.low_ns, plan.clock_q_ns) == (5.5, 0.5, 9.0, 6.0, 2.8)
    clock = plan.clock()
    assert (clock.low_ns, clock.high_ns, clock.change_ns, clock.period_ns) == (6.0, 9.0, 0.5, 15.0)


def test_the_low_phase_takes_the_longer_of_low_and_setup_plus_hold(tmp_path):
    assert read.timing(timing_file(tmp_path, with_value("low_ns", 7.0))).clock().low_ns == 7.0
    assert read.timing(timing_file(tmp_path, with_value("low_ns", 5.0))).clock().low_ns == 6.0
    assert read.timing(timing_file(tmp_path, with_value("setup_ns", 7.0))).clock().low_ns == 7.5


def test_keys_beyond_the_known_ones_are_ignored(tmp_path):
    path = timing_file(tmp_path, {**FILE, "setup_row_ns": 1.0, "corner": "ss_85"})
    assert read.timing(path).setup_ns == 5.5


def test_a_missing_timing_file_fails(tmp_path):
    path = tmp_path / "none.toml"
    with pytest.raises(read.ReadError, match=f"cannot read the timing file {re.escape(str(path))}"):
        read.timing(path)


def test_a_garbled_timing_file_fails(tmp_path):
    path = timing_file(tmp_path, text="setup_ns = 5.5\nhold_ns = \n")
    with pytest.raises(read.ReadError, match=f"timing file {re.escape(str(path))} is not TOML"):
        read.timing(path)


@pytest.mark.parametrize("key", list(FILE))
def test_a_missing_key_fails(tmp_path, key):
    values = {name: value for name, value in FILE.items() if name != key}
    path = timing_file(tmp_path, values)
    with pytest.raises(read.ReadError, match=f"timing file {re.escape(str(path))} has no {key}"):
        read.timing(path)


@pytest.mark.parametrize("text", ['"5.5"', "true", "nan", "inf", "[5.5]"])
def test_a_value_that_is_not_a_finite_number_fails(tmp_path, text):
    body = "".join(f"{key} = {text if key == 'setup_ns' else repr(value)}\n" for key, value in FILE.items())
    path = timing_file(tmp_path, text=body)
    with pytest.raises(read.ReadError, match=f"{re.escape(str(path))}: setup_ns is .*, not a finite number"):
        read.timing(path)


@pytest.mark.parametrize("key", ["setup_ns", "high_ns", "low_ns", "clock_q_ns"])
def test_each_figure_but_the_holds_must_be_positive(tmp_path, key):
    assert read.timing(timing_file(tmp_path, with_value(key, 0.001)))
    for value in (0, -0.5):
        path = timing_file(tmp_path, with_value(key, value))
        with pytest.raises(read.ReadError, match=f"{re.escape(str(path))}: {key} is .*must be positive"):
            read.timing(path)


def test_the_enable_hold_may_be_zero(tmp_path):
    assert read.timing(timing_file(tmp_path, with_value("enable_hold_ns", 0)))


def test_a_hold_may_be_zero_or_negative_but_finite(tmp_path):
    assert read.timing(timing_file(tmp_path, with_value("hold_ns", 0))).clock().change_ns == 0
    assert read.timing(timing_file(tmp_path, with_value("hold_ns", -0.3))).clock().change_ns == -0.3
    body = "".join(f"{key} = {'-inf' if key == 'hold_ns' else repr(value)}\n" for key, value in FILE.items())
    with pytest.raises(read.ReadError, match="hold_ns is -inf, not a finite number"):
        read.timing(timing_file(tmp_path, text=body))


def test_a_negative_hold_still_runs_past_the_last_strobe(macro, tmp_path):
    text = read.deck_text(macro, "short", "rom/rom256x8.toml", timing_file(tmp_path, with_value("hold_ns", -0.3)))
    _, period, addresses = pattern.header(read.deck_path("short"))
    stop = float(re.search(r"^tran \S+ (\S+)n$", text, re.M).group(1)) * 1e-9
    assert stop >= (len(addresses) + 1) * period


def test_a_hold_that_reaches_back_past_the_rising_edge_fails(tmp_path):
    assert read.timing(timing_file(tmp_path, with_value("hold_ns", -8.999)))
    path = timing_file(tmp_path, with_value("hold_ns", -9.0))
    with pytest.raises(read.ReadError, match=f"{re.escape(str(path))}: a hold of -9 ns"):
        read.timing(path)


def test_a_period_without_a_valid_q_before_the_next_strobe_fails(tmp_path):
    """15 ns a period, and the strobe 50 ps ahead of the falling edge."""
    assert read.timing(timing_file(tmp_path, with_value("clock_q_ns", 14.949)))
    path = timing_file(tmp_path, with_value("clock_q_ns", 14.95))
    with pytest.raises(read.ReadError, match=f"{re.escape(str(path))}: a period of 15 ns leaves no valid Q"):
        read.timing(path)


def test_deck_writing_fails_on_a_bad_timing_file(macro, tmp_path):
    with pytest.raises(read.ReadError, match="cannot read the timing file"):
        read.write_decks(read.GEOMETRY, tmp_path, tmp_path / "none.toml")


# decks

@pytest.mark.parametrize("bench", ["read", "vmin"])
@pytest.mark.parametrize("form", read.FORMS)
def test_committed_decks_are_the_generator_output(tmp_path, form, bench):
    read.write_decks(read.GEOMETRY, tmp_path)
    assert (tmp_path / f"{bench}_{form}.sp").read_text() == read.deck_path(form, bench=bench).read_text()


def test_the_full_deck_reads_every_address_in_the_pattern_order(macro):
    _, _, addresses = pattern.header(read.deck_path("full"))
    assert addresses == pattern.order(macro)


def edges(text, name):
    """Times (ns) of the pwl edges of one source, each the start of a 50 ps ramp."""
    line = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return [float(point.rstrip("n")) for point in line[2::4]]


def test_the_deck_comments_give_the_timing_of_the_file(macro):
    text = read.deck_path("short").read_text()
    sheet = datasheet.load(read.TIMING)
    assert (f"* timing of rom/rom256x8_timing.toml: setup {sheet['setup_ns']:g}n, hold {sheet['hold_ns']:g}n, high "
            f"{sheet['high_ns']:g}n, low {sheet['low_ns']:g}n, clock to Q {sheet['clock_q_ns']:g}n") in text
    assert "provisional" not in text


def test_address_changes_follow_the_hold_and_the_setup_edge(macro, tmp_path):
    """With a low phase longer than setup + hold, most addresses change the hold after the falling edge, and those
    placed at the setup edge exactly the setup time before the rising edge; EN falls with the parked address and
    rises with the woken one, so it is low at exactly one rising edge."""
    path = timing_file(tmp_path, {**FILE, "setup_ns": 3.0, "low_ns": 7.0})
    reads, _ = read.hard_reads(macro)
    text = read.deck_text(macro, "short", "rom/rom256x8.toml", path)
    clock = re.search(r"^Vclk clk 0 pulse\(0 \{vdd\} (\S+)n 50p 50p (\S+)n (\S+)n\)$", text, re.M)
    low, period = float(clock.group(1)), float(clock.group(3))
    assert (low, period) == (7.0, 16.0)
    changes = sorted({t for bit in range(macro.address_bits) for t in edges(text, f"Va{bit}")})
    assert changes
    for change in changes:
        n = round((change + 1) // period)
        expected = n * period + (low - 3.0 if reads[n].at_setup else 0.5)
        assert change == pytest.approx(expected)
    placed = [n for n, r in enumerate(reads) if r.at_setup]
    assert [n * period + low - 3.0 for n in placed] == [t for t in changes if (t % period) == pytest.approx(4.0)]
    standby = next(n for n, r in enumerate(reads) if not r.enabled)
    assert edges(text, "Ven") == [standby * period + 0.5, (standby + 1) * period + low - 3.0]


def test_the_full_deck_holds_en_high(macro):
    text = read.deck_path("full").read_text()
    assert re.search(r"^Ven en 0 \{vdd\}$", text, re.M)
    assert "standby" not in text


def test_the_order_line_writes_the_period_in_standby(macro):
    _, _, addresses, standby = pattern.periods(read.deck_path("short"))
    reads, _ = read.hard_reads(macro)
    assert standby == [n for n, r in enumerate(reads) if not r.enabled] == [7]
    assert addresses == read.shown(reads)
    assert addresses[7] == addresses[6]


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
    assert post_of(macro, short, tmp_path) == (0, 8)


def flip_read(period, n, pin=0):
    """Inverts one output through the window in which read n stands at Q."""

    def flip(times, values):
        span = (times >= (n + 1) * period + 1e-9) & (times < (n + 2) * period + 1e-9)
        values[pin, span] = VDD - values[pin, span]

    return flip


def test_a_wrong_bit_is_an_error(macro, short, tmp_path):
    period, _ = short
    assert post_of(macro, short, tmp_path, change=flip_read(period, 1)) == (1, 8)


def test_a_wrong_woken_word_is_an_error(macro, short, tmp_path):
    period, addresses = short
    woken = len(addresses) - 1
    assert post_of(macro, short, tmp_path, change=flip_read(period, woken, pin=3)) == (1, 8)


def test_q_that_moves_in_standby_is_an_error(macro, short, tmp_path):
    """Q must hold the word before the standby period through it; the held word is no word of its own."""
    period, addresses = short
    assert post_of(macro, short, tmp_path, change=flip_read(period, 7, pin=5)) == (1, 8)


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
    assert post_of(macro, short, tmp_path, stop=4.5 * period) == (6, 3)


def test_a_run_that_stops_before_the_woken_strobe_counts_it(macro, short, tmp_path):
    """The standby strobe is reached and the woken one is not; then neither is."""
    period, addresses = short
    woken = len(addresses) - 1
    assert post_of(macro, short, tmp_path, stop=(woken + 2) * period - 1e-9) == (1, 7)
    assert post_of(macro, short, tmp_path, stop=(woken + 1) * period - 1e-9) == (2, 7)


def test_a_repeated_read_in_the_order_fails_but_standby_does_not(macro, short, tmp_path):
    period, addresses = short
    write_waves(tmp_path, *waves(macro.contents.words, addresses, period, macro.bits))
    text = read.deck_path("short").read_text()
    order = re.search(r"^\* order: (.*)$", text, re.M).group(1).split()
    order[-1] = order[0]
    (tmp_path / "read_short.sp").write_text(re.sub(r"^\* order: .*$", "* order: " + " ".join(order), text,
                                                   flags=re.M))
    with pytest.raises(pattern.PatternError, match="repeats an address"):
        read.post("short", tmp_path, VDD, decks=tmp_path)


def test_an_order_that_starts_in_standby_fails(tmp_path):
    text = read.deck_path("short").read_text()
    (tmp_path / "read_short.sp").write_text(re.sub(r"^\* order: ", "* order: standby ", text, flags=re.M))
    with pytest.raises(pattern.PatternError, match="garbled period or order line"):
        read.post("short", tmp_path, VDD, decks=tmp_path)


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
    assert capsys.readouterr().out == "errors = 0\nwords = 8\n"
    assert read.main(["post", "--form", "short", "--folder", str(tmp_path / "none"), "--vdd", str(VDD)]) == 1


def test_a_deck_without_one_read_counts_errors(macro, short, tmp_path):
    """The short deck with its third read cut from the stimulus but kept in its list, run on the schematic at tt.

    Each later strobe then shows the next word of the list, and the last is never reached.
    """
    _, addresses = short
    reads, _ = read.hard_reads(macro)
    kept = reads[:2] + reads[3:]
    text = read.reads_deck(macro, kept, "rom/rom256x8.toml", read.timing(), read.TITLES["short"])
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

    words, shown = macro.contents.words, read.shown(kept)
    wrong = sum(words[shown[n]] != words[addresses[n]] for n in range(len(kept)))
    assert wrong > 0
    assert pattern.post(deck=deck, folder=folder, vdd=corner["vdd"], waves=read.WAVES) == (wrong + 1, 7)
