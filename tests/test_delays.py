import pytest

from goarom.rom import delays, netlist

ROOT = netlist.ROOT
LADDER = (ROOT / "tests" / "cases" / "delays_ladder.spice").read_text()


def test_far_piece_is_the_most_resistance_away():
    node, ohms = delays.far_piece(LADDER, "wl")
    assert node == "WL__a_1_1t3" and ohms == pytest.approx(420)


def test_far_piece_picks_the_greater_in_either_order():
    lines = LADDER.splitlines()
    swapped = "\n".join(lines[:3] + [lines[6], lines[5], lines[4]] + lines[3:4] + lines[7:])
    assert delays.far_piece(swapped, "WL")[0] == "WL__a_1_1t3"
    longer = LADDER.replace("R2 WL__a_1_1t1 WL__a_1_1t2 50", "R2 WL__a_1_1t1 WL__a_1_1t2 71")
    assert delays.far_piece(longer, "WL") == ("WL__a_1_1t2", pytest.approx(421))


def test_other_nets_are_not_followed():
    assert delays.far_piece(LADDER, "WL")[0] != "OTHER"


def test_net_without_resistors_fails():
    with pytest.raises(delays.DelayError, match="no resistor touches the net PCB3"):
        delays.far_piece(LADDER, "PCB3")


def test_garbled_resistor_fails():
    with pytest.raises(delays.DelayError, match="garbled resistor value"):
        delays.far_piece(LADDER.replace(" 250", " 25x"), "WL")


def test_report_needs_both_cells_at_each_corner():
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    rows = [(geometry.name, "tt_27", 1.2, 1000.0, 800.0), (geometry.path, "tt_27", 1.2, 900.0, 820.0)]
    with pytest.raises(delays.DelayError, match="ss_85"):
        delays.report_text(rows, geometry)
    rows += [(geometry.name, "ss_85", 1.14, 2000.0, 1500.0), (geometry.path, "ss_85", 1.14, 2100.0, 1500.0)]
    text = delays.report_text(rows, geometry)
    assert "| tt_27 | 1.2 V | clock to wordline | 1000.0 | 900.0 | -10.0% |" in text
    assert "| ss_85 | 1.14 V | clock to wordline | 2000.0 | 2100.0 | +5.0% |" in text


def test_deck_reads_the_farthest_zero_of_the_path():
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    text = delays.deck_text(geometry, geometry.path, "wl3_31__x", "pcb3__y", True)
    assert "Xdut clk en a0 a1 a2 a3 a4 a5 a6 a7 q0 q1 q2 q3 q4 q5 q6 q7 sense_tp bl_tp vdd vss rom256x8_path" in text
    assert all(f"Va{n} a{n} 0 {{vdd}}" in text for n in range(8))
    assert "targ v(xdut.wl3_31__x) val=$&half rise=1" in text


def test_missing_extraction_fails(tmp_path):
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    with pytest.raises(delays.DelayError, match="run signoff extract first"):
        delays.measure(geometry, tmp_path, tmp_path / "runs")
