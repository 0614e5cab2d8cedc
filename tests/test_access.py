import numpy as np
import pytest

from goarom.rom import access, cycles, netlist

GEOMETRY = netlist.ROOT / "rom" / "rom256x8.toml"
VDD = 1.2
SHEET = {"setup_ns": 5.5, "hold_ns": 0.5, "enable_hold_ns": 0.5, "high_ns": 9.0, "low_ns": 6.0, "clock_q_ns": 2.8}


def ramp(times, start, end, rise_at, width=0.1e-9):
    """A level from start to end over width, starting at rise_at."""
    return np.interp(times, [rise_at, rise_at + width], [start, end])


def read(case="entered", expect="11", change=1e-9, strobe=10e-9, end=20e-9, transient="first"):
    return {"case": case, "transient": transient, "word": 254, "expect": expect, "change": change,
            "strobe": strobe, "end": end}


def trace(*levels):
    times = np.linspace(0, 25e-9, 2501)
    return times, [level(times) for level in levels]


def test_last_bit_sets_the_access_time():
    times, outputs = trace(lambda t: ramp(t, 0, VDD, 12e-9), lambda t: ramp(t, 0, VDD, 13e-9))
    result, = access.judge([read()], {"first": (times, outputs)}, VDD)
    assert result["right"]
    # 90% of a 100 ps ramp from 13 ns, less the change at 1 ns
    assert result["t_aq_ns"] == pytest.approx(12.09, abs=0.002)
    assert result["t_cq_ns"] == pytest.approx(3.09, abs=0.002)


def test_either_bit_order_gives_the_later_one():
    times, outputs = trace(lambda t: ramp(t, 0, VDD, 13e-9), lambda t: ramp(t, 0, VDD, 12e-9))
    result, = access.judge([read()], {"first": (times, outputs)}, VDD)
    assert result["t_aq_ns"] == pytest.approx(12.09, abs=0.002)


def test_a_falling_bit_is_timed_at_ten_percent():
    times, outputs = trace(lambda t: ramp(t, VDD, 0, 12e-9), lambda t: ramp(t, VDD, 0, 11e-9))
    result, = access.judge([read(expect="00")], {"first": (times, outputs)}, VDD)
    assert result["t_aq_ns"] == pytest.approx(11.09, abs=0.002)


def test_an_unchanged_bit_adds_nothing():
    times, outputs = trace(lambda t: np.full_like(t, VDD), lambda t: ramp(t, 0, VDD, 12e-9))
    result, = access.judge([read()], {"first": (times, outputs)}, VDD)
    assert result["t_aq_ns"] == pytest.approx(11.09, abs=0.002)


def test_a_wrong_bit_is_timed_at_the_end_of_its_window():
    times, outputs = trace(lambda t: ramp(t, 0, VDD, 12e-9), lambda t: np.zeros_like(t))
    result, = access.judge([read()], {"first": (times, outputs)}, VDD)
    assert not result["right"]
    assert result["t_aq_ns"] == pytest.approx(19.0)


def test_a_bit_just_outside_the_band_at_the_end_is_wrong():
    times, outputs = trace(lambda t: ramp(t, 0, 0.89 * VDD, 12e-9), lambda t: ramp(t, 0, VDD, 12e-9))
    result, = access.judge([read()], {"first": (times, outputs)}, VDD)
    assert not result["right"]
    times, outputs = trace(lambda t: ramp(t, 0, 0.91 * VDD, 12e-9), lambda t: ramp(t, 0, VDD, 12e-9))
    result, = access.judge([read()], {"first": (times, outputs)}, VDD)
    assert result["right"]


def test_a_glitch_after_settling_moves_the_time():
    def glitch(t):
        level = ramp(t, 0, VDD, 12e-9)
        return np.where((t > 15e-9) & (t < 15.5e-9), 0.5 * VDD, level)
    times, outputs = trace(glitch, lambda t: ramp(t, 0, VDD, 12e-9))
    result, = access.judge([read()], {"first": (times, outputs)}, VDD)
    assert result["t_aq_ns"] > 14.4


def test_a_run_that_stops_early_is_wrong():
    times = np.linspace(0, 15e-9, 1501)
    outputs = [ramp(times, 0, VDD, 12e-9)] * 2
    result, = access.judge([read()], {"first": (times, outputs)}, VDD)
    assert not result["right"]
    assert result["t_aq_ns"] == pytest.approx(19.0)


def test_missing_transient_fails():
    times, outputs = trace(lambda t: t, lambda t: t)
    with pytest.raises(access.AccessError, match="no waveforms of transient woken"):
        access.judge([read(transient="woken")], {"first": (times, outputs)}, VDD)


def test_deck_lines_are_read_back(tmp_path):
    geometry = netlist.load(GEOMETRY)
    deck = tmp_path / "access.sp"
    deck.write_text(access.deck_text(geometry, SHEET, "rom/rom256x8.toml"))
    found = access.reads(deck)
    assert [read["case"] for read in found] == ["entered", "zero", "after_zero", "woken"]
    assert found[1]["expect"] == "00000000"
    assert found[0]["change"] == pytest.approx(1e-9)
    assert found[0]["strobe"] - found[0]["change"] == pytest.approx(14.5e-9)


def test_garbled_read_line_fails(tmp_path):
    deck = tmp_path / "access.sp"
    deck.write_text("title\n* read entered: transient first word x\n")
    with pytest.raises(access.AccessError, match="cannot read the line"):
        access.reads(deck)


def test_deck_without_reads_fails(tmp_path):
    deck = tmp_path / "access.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(access.AccessError, match="lists no reads"):
        access.reads(deck)


def test_missing_and_short_waveforms_fail(tmp_path):
    with pytest.raises(access.AccessError, match="cannot read"):
        access.waves(tmp_path / "none.txt", 8)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(access.AccessError, match="expected 16 columns"):
        access.waves(short, 8)


def test_post_prints_the_worst_read(tmp_path, monkeypatch, capsys):
    geometry = netlist.load(GEOMETRY)
    deck = tmp_path / "access.sp"
    deck.write_text(access.deck_text(geometry, SHEET, "rom/rom256x8.toml"))
    found = access.reads(deck)
    for name, stop in (("first", 50.5e-9), ("woken", 20.5e-9)):
        times = np.linspace(0, stop, 4001)
        columns = []
        for bit in range(8):
            level = np.zeros_like(times)
            for item in found:
                if item["transient"] == name:
                    settle = item["strobe"] + (2e-9 if item["case"] != "zero" else 3e-9)
                    value = VDD if item["expect"][0] == "1" else 0.0
                    level = np.where(times >= settle, value, level)
            columns += [times, level]
        np.savetxt(tmp_path / f"{name}_{access.WAVES}", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert access.main(["post", "--deck", str(deck), "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # the zero read settles latest after its change: 5.5 + 9 + 3 ns
    assert "t_aq_ns = 17.5" in out
    assert "errors = 0" in out
