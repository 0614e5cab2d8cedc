import re

import pytest

from goarom.rom import cycles, netlist

GEOMETRY = netlist.ROOT / "rom" / "rom256x8.toml"


@pytest.fixture(scope="module")
def geometry():
    return netlist.load(GEOMETRY)


def bench_timing():
    return cycles.datasheet(5.5, 0.5, 9.0, 6.0)


def test_words_of_the_path(geometry):
    zero, one, away = cycles.words(geometry)
    assert (zero, one) == (255, 254)
    assert away == 1
    assert cycles.expected_word(geometry, zero) == "00000000"
    assert cycles.expected_word(geometry, one) == "11111111"
    assert cycles.expected_word(geometry, 253) == "11111110"
    with pytest.raises(cycles.CyclesError, match="not in the far block"):
        cycles.expected_word(geometry, away)


def test_every_address_bit_changes_into_the_entered_block(geometry):
    _, one, away = cycles.words(geometry)
    assert one ^ away == geometry.words - 1


def test_datasheet_timing_puts_every_change_at_the_setup_edge(geometry):
    plan = cycles.plan(geometry, bench_timing())
    first = plan["transients"][0]
    rises = [time for time, level in first["clock"] if level == 1]
    changes = [time for time, _ in first["address"][1:]]
    assert [rise - change for rise, change in zip(rises, changes)] == pytest.approx([5.5] * 3)


def test_short_low_is_stretched_to_setup_and_hold():
    timing = cycles.datasheet(5.5, 0.5, 9.0, 4.0)
    assert timing.low_ns == pytest.approx(6.0)
    assert timing.hold_ns == pytest.approx(0.5)
    timing = cycles.datasheet(5.5, 0.5, 9.0, 7.0)
    assert timing.low_ns == pytest.approx(7.0)
    assert timing.hold_ns == pytest.approx(1.5)


def test_strobes_and_checks(geometry):
    plan = cycles.plan(geometry, bench_timing())
    first, woken = plan["transients"]
    assert first["strobes"] == pytest.approx({"entered": 15.5, "zero": 30.5, "after_zero": 45.5})
    assert first["checks"]["entered"] == pytest.approx(30.5 - cycles.Q_BEFORE_NS)
    assert first["checks"]["after_zero"] == pytest.approx(first["stop"] - 0.01)
    assert first["tie"] is None
    assert woken["tie"] == pytest.approx(woken["strobes"]["woken"] + cycles.TIE_NS)
    assert woken["enable"] == [(0.0, 0), (pytest.approx(1.0), 1)]


def test_negative_hold_moves_the_address_into_the_high_phase(geometry):
    timing = cycles.Timing(7.0, -2.0, 10.0, 8.0)
    plan = cycles.plan(geometry, timing, ("entered", "zero"))
    first = plan["transients"][0]
    assert first["address"][2] == (pytest.approx(first["strobes"]["entered"] - 2.0), 255)


def test_enable_falls_after_the_last_rise(geometry):
    timing = cycles.Timing(7.0, 0.5, 10.0, 8.0, enable_hold_ns=-1.0)
    plan = cycles.plan(geometry, timing, ("entered",))
    first = plan["transients"][0]
    rise = [time for time, level in first["clock"] if level == 1][-1]
    assert first["enable"][-1] == (pytest.approx(rise - 1.0), 0)


@pytest.mark.parametrize("values, message", [
    ((0.0, 0.5, 9.0, 6.0), "setup_ns"),
    ((5.5, 0.5, -1.0, 6.0), "high_ns"),
    ((5.5, 6.0, 9.0, 6.0), "inside the low phase"),
    ((5.5, float("nan"), 9.0, 6.0), "inside the low phase"),
])
def test_timing_refuses(values, message):
    with pytest.raises(cycles.CyclesError, match=message):
        cycles.Timing(*values)


def test_short_tail_is_refused():
    with pytest.raises(cycles.CyclesError, match="tail"):
        cycles.Timing(5.5, 0.5, 9.0, 6.0, tail_ns=2.0)


def test_unknown_case_is_refused(geometry):
    with pytest.raises(cycles.CyclesError, match="unknown"):
        cycles.plan(geometry, bench_timing(), ("entered", "late"))


def test_margin_deck(geometry):
    deck = cycles.deck_text(geometry, bench_timing())
    assert deck.splitlines()[0].startswith("bitline margin of rom256x8_path")
    assert ".options klu\n" in deck and "noopiter" not in deck
    assert "set num_threads=1\noptran 0 0 0 100p 2n 0\n" in deck
    assert deck.count("\ntran ") == 2
    assert "Btp tp 0 v=v(xdut.xsense7.so)" in deck
    assert "alter @ven[pwl] = [ 0 0 1n 0 1.05n $&supply ]" in deck
    for case in cycles.CASES:
        assert f'echo "mv_{case} = $&m_{case}"' in deck
    # the zero case takes the higher level, the others the lower
    assert "if bl_zero gt sn_zero" in deck
    assert "if bl_entered lt sn_entered" in deck
    assert deck.count("\nlet mv = ") == 1
    assert re.search(r'if drift gt 2\n.*\nelse\n  if open gt 0\n.*\n  else\n    echo "mv = \$&mv"\n  end\nend', deck)


def test_margin_deck_reads_where_men_falls(geometry):
    deck = cycles.deck_text(geometry, bench_timing())
    assert deck.count("\nlet men_gap = v(xdut.men) - 0.5 * supply\n") == 2
    assert "find v(bl_tp) at=" not in deck and "find v(sense_tp) at=3" not in deck
    # zero from its strobe to the next rise, after_zero to the end of the first transient, woken to the tie
    for case, start, end in (("entered", 15.5, 21.5), ("zero", 30.5, 36.5), ("after_zero", 45.5, 50.5),
                             ("woken", 15.5, 15.5 + cycles.TIE_NS)):
        when = f"when men_gap=0 fall=1 from={start:g}n to={end:g}n"
        assert f"\nmeas tran men_{case} {when}\n" in deck
        assert f"\n  meas tran bl_{case} find v(bl_tp) {when}\n" in deck
        assert f"\n  meas tran sn_{case} find v(sense_tp) {when}\n" in deck
        assert f"\nlet men_{case} = -1\nmeas tran men_{case} " in deck
        assert f"\nif $closed_{case} gt 0\n" in deck


def test_the_tie_closes_after_the_last_window(geometry):
    woken = cycles.plan(geometry, bench_timing())["transients"][1]
    assert woken["windows"]["woken"][1] == pytest.approx(woken["tie"])
    assert woken["stop"] - woken["tie"] == pytest.approx(cycles.TRIP_TAIL_NS - cycles.TIE_NS)
    assert woken["stop"] - woken["tie"] > 8.0


def test_a_slow_clock_keeps_its_half_points(geometry):
    fast = cycles.deck_text(geometry, bench_timing(), margins=False, waves="access.txt")
    assert "Vclk clk 0 pwl(0 0 6.5n 0 6.55n {vdd} 15.5n {vdd} 15.55n 0 " in fast
    slow = cycles.deck_text(geometry, cycles.datasheet(5.5, 0.5, 9.0, 6.0, clock_edge_ns=1.25))
    assert "Vclk clk 0 pwl(0 0 5.9n 0 7.15n {vdd} 14.9n {vdd} 16.15n 0 " in slow
    assert "alter @vclk[pwl] = [ 0 0 5.9n 0 7.15n $&supply 14.9n $&supply 16.15n 0 ]" in slow
    assert "Va1 a1 0 pwl(0 0 1n 0 1.05n {vdd})" in slow
    assert "meas tran men_zero when men_gap=0 fall=1 from=29.9n to=35.9n" in slow


@pytest.mark.parametrize("edge", [0.0, 6.0, 9.5, float("nan")])
def test_a_clock_edge_that_does_not_fit_is_refused(edge):
    with pytest.raises(cycles.CyclesError, match="clock edge"):
        cycles.datasheet(5.5, 0.5, 9.0, 6.0, clock_edge_ns=edge)


def test_access_deck_has_no_tie(geometry):
    deck = cycles.deck_text(geometry, bench_timing(), margins=False, waves="access.txt", step_ns=0.05)
    assert "Stp" not in deck and "vtie" not in deck.lower()
    assert "wrdata first_access.txt" in deck and "wrdata woken_access.txt" in deck
    assert deck.count("* read ") == 4
    assert "tran 0.05n" in deck


def test_pwl_vector_follows_the_supply():
    assert cycles.vector([(0.0, 0), (1.0, 1), (2.0, 1), (3.0, 0)]) == \
        "[ 0 0 1n 0 1.05n $&supply 3n $&supply 3.05n 0 ]"
    assert cycles.source("Vx", "x", [(0.0, 1), (2.0, 0)]) == "Vx x 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)"
