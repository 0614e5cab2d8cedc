from collections import Counter

import klayout.db as kdb
import pytest

from goarom import tech
from goarom.cells import decoder, logic, precharge
from goarom.cells.bitcell import PITCH_X, PITCH_Y


def devices(spice):
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


def test_gate_rows_are_four_bit_rows_high(layout):
    for build in (decoder.rowdec, decoder.wldrv, decoder.predec, decoder.selbuf):
        assert build(layout).height == 4 * PITCH_Y


def test_rowdec_spice_is_a_nand3_and_inverter(layout):
    lines = devices(decoder.rowdec(layout).spice)
    nfets = [line for line in lines if "nfet" in line[5]]
    pfets = [line for line in lines if "pfet" in line[5]]
    assert len(nfets) == 4 and len(pfets) == 4
    assert {line[2] for line in nfets} == {"A", "B", "C", "XB"}
    assert all(line[6:] == ["w=0.42", "l=0.15"] for line in nfets)
    assert all(line[6:] == ["w=0.48", "l=0.35"] for line in pfets)


def test_rowdec_of_two_inputs(layout):
    drawn = decoder.rowdec(layout, inputs=2, name="rowdec2")
    assert drawn.spice.splitlines()[0] == ".subckt rowdec2 A B X VDD VSS"


def test_rowdec2_spice_is_a_nand2_and_inverter(layout):
    drawn = decoder.rowdec(layout, inputs=2, name="rom_rowdec2")
    assert drawn.spice.splitlines()[0] == ".subckt rom_rowdec2 A B X VDD VSS"
    lines = devices(drawn.spice)
    nfets = [line for line in lines if "nfet" in line[5]]
    pfets = [line for line in lines if "pfet" in line[5]]
    assert sorted(line[2] for line in nfets) == ["A", "B", "XB"]
    assert sorted(line[2] for line in pfets) == ["A", "B", "XB"]
    # series pull-down, A next to ground
    ends = {line[2]: {line[1], line[3]} for line in nfets}
    (middle,) = ends["A"] - {"VSS"}
    assert middle not in ("A", "B", "X", "XB", "VDD") and ends["B"] == {middle, "XB"}
    assert ends["XB"] == {"X", "VSS"}
    pull_ups = [{line[1], line[3]} for line in sorted(pfets, key=lambda line: line[2])]
    assert pull_ups == [{"XB", "VDD"}, {"XB", "VDD"}, {"X", "VDD"}]
    assert all(line[6:] == ["w=0.42", "l=0.15"] for line in nfets)
    assert all(line[6:] == ["w=0.48", "l=0.35"] for line in pfets)


def test_selbuf_spice_is_two_inverters_of_two_fingers(layout):
    drawn = decoder.selbuf(layout)
    assert drawn.spice.splitlines()[0] == ".subckt rom_selbuf A S SB VDD VSS"
    found = Counter((line[5], line[2], frozenset(line[1:4:2]), *line[6:]) for line in devices(drawn.spice))
    nfet, pfet = tech.DEVICES["nfet"], tech.DEVICES["pfet"]
    expected = Counter()
    for gate, output in (("A", "SB"), ("SB", "S")):
        expected[(nfet, gate, frozenset({output, "VSS"}), "w=0.42", "l=0.15")] += 2
        expected[(pfet, gate, frozenset({output, "VDD"}), "w=0.48", "l=0.35")] += 2
    assert found == expected


def test_predec3_spice_matches_its_schematic(layout):
    drawn = decoder.predec3(layout)
    assert drawn.spice.splitlines()[0] == ".subckt rom_predec3 A0 A1 A2 P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS"
    lines = devices(drawn.spice)
    nfet, pfet = tech.DEVICES["nfet"], tech.DEVICES["pfet"]
    found = Counter((line[5], line[2], *line[6:]) for line in lines)
    expected = Counter()
    for kind, size in ((nfet, ("w=0.42", "l=0.15")), (pfet, ("w=0.48", "l=0.35"))):
        for bit in range(3):
            expected[(kind, f"A{bit}", *size)] += 6
            expected[(kind, f"A{bit}B", *size)] += 4
        for word in range(8):
            expected[(kind, f"Q{word}", *size)] += 4
    assert found == expected

    # nand stacks decode their words
    for word in range(8):
        stack = [line[2] for line in lines if line[0].startswith(f"Xnnand{word}")]
        assert stack == [f"A{bit}" if word >> bit & 1 else f"A{bit}B" for bit in range(3)]


def test_predec3_is_a_whole_number_of_bit_rows_high(layout):
    assert decoder.predec3(layout).height == 6 * PITCH_Y


def test_wldrv_sizes(layout):
    lines = devices(decoder.wldrv(layout, fingers=6, name="wldrv6").spice)
    pull_ups = [line for line in lines if line[2] == "X" and "pfet" in line[5]]
    assert [line[7] for line in pull_ups] == ["l=0.5"]
    assert len([line for line in lines if line[2] == "WLB"]) == 12


def reached(drawn, start):
    """Diffusion and poly contacts joined to a metal 1 box through local interconnect, mcon and metal 1."""
    cell = drawn.cell
    layout = cell.layout()
    shapes = {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
              for name in ("licon", "li", "mcon", "met1")}
    met1 = shapes["met1"].interacting(kdb.Region(start))
    li = kdb.Region()
    while True:
        grown_li = shapes["li"].interacting(shapes["mcon"].interacting(met1))
        grown_met1 = shapes["met1"].interacting(shapes["mcon"].interacting(grown_li)) + met1
        grown_met1.merge()
        if grown_li.count() == li.count() and grown_met1.count() == met1.count():
            break
        li, met1 = grown_li, grown_met1
    return sorted((cut.bbox().center().x, cut.bbox().center().y) for cut in shapes["licon"].interacting(li).each())


@pytest.mark.parametrize("fingers", [1, 4])
def test_wldrv_pull_ups_take_their_source_from_the_clock(layout, fingers):
    drawn = decoder.wldrv(layout, fingers=fingers, name=f"wldrv{fingers}")
    pfets = [line for line in devices(drawn.spice) if line[2] == "WLB" and "pfet" in line[5]]
    assert len(pfets) == fingers
    assert all({line[1], line[3]} == {"WL", "CLK"} and line[4] == "VDD" for line in pfets)

    # the clock pad reaches its poly contact and every pull-up source contact, nothing else
    _, pad = drawn.ports["CLK"][0]
    inverter = drawn.placed[1]
    style = logic.DECODE
    y = style.p_bottom + logic.contact_rows(style.p_width)[1] + logic.CONTACT // 2
    assert len(inverter.sources) == fingers // 2 + 1
    assert reached(drawn, pad) == sorted([(pad.center().x, pad.center().y)] + [(x, y) for x in inverter.sources])


def test_source_on_a_rail_fails(layout):
    stage = logic.inverter("i", "A", "Y", source="VSS")
    with pytest.raises(tech.TechError, match="cannot be the pull-up source"):
        logic.gate_row(layout, "bad", [stage], ["A", "Y", "VDD", "VSS"])


def test_source_on_the_n_side_fails(layout):
    stage = logic.Stage("s", [logic.Gate("A", "left")], ["CLK", "Y"], ["CLK", "Y"], "Y", source="CLK")
    with pytest.raises(tech.TechError, match="may only hold a rail, the source or the output"):
        logic.gate_row(layout, "bad", [stage], ["A", "Y", "VDD", "VSS"])


def test_source_without_a_low_pad_before_fails(layout):
    stages = [logic.nand("n", ["A", "CLK"], "YB", level="track"), logic.inverter("i", "YB", "Y", source="CLK")]
    with pytest.raises(tech.TechError, match="cannot take CLK from a low pad"):
        logic.gate_row(layout, "bad", stages, ["A", "CLK", "Y", "VDD", "VSS"])


def test_nor2_spice_is_parallel_nfets_and_series_pfets(layout):
    drawn = logic.gate_row(layout, "nor2", [logic.nor("nor", ["A", "B"], "Y")], ["A", "B", "Y", "VDD", "VSS"])
    lines = devices(drawn.spice)
    nfets = {line[2]: {line[1], line[3]} for line in lines if "nfet" in line[5]}
    pfets = {line[2]: {line[1], line[3]} for line in lines if "pfet" in line[5]}
    assert nfets == {"A": {"Y", "VSS"}, "B": {"Y", "VSS"}}
    (middle,) = pfets["A"] - {"VDD"}
    assert middle not in ("A", "B", "Y", "VSS") and pfets["B"] == {middle, "Y"}


def test_nor_of_three_fails():
    with pytest.raises(tech.TechError, match="2 inputs"):
        logic.nor("n", ["A", "B", "C"], "Y")


def test_source_from_the_output_of_the_stage_before(layout):
    header = logic.Stage("head", [logic.Gate("EB", "left" if n == 0 else "none", "track") for n in range(3)], None,
                         ["VDD", "VS", "VDD", "VS"], "VS")
    stages = [header, logic.inverter("inv", "A", "Y", fingers=2, source="VS")]
    drawn = logic.gate_row(layout, "gated", stages, ["EB", "A", "Y", "VDD", "VSS"])
    head, inverter = drawn.placed
    found = {x for x, _ in reached(drawn, head.track)}
    assert set(inverter.sources) | set(head.outputs) <= found
    assert not found & ({x for x, net in zip(head.regions, header.p) if net == "VDD"} | set(inverter.outputs))


def test_fingers_of_one_net_apart_fail(layout):
    gates = [logic.Gate("A", "left", "track"), logic.Gate("B", "right"), logic.Gate("A", "none")]
    stage = logic.Stage("s", gates, ["VSS", "Y", "VSS", "Y"], ["VDD", "Y", "VDD", "Y"], "Y")
    with pytest.raises(tech.TechError, match="not side by side"):
        logic.gate_row(layout, "bad", [stage], ["A", "B", "Y", "VDD", "VSS"])


def test_ctrl_gates_its_inverted_clock(layout):
    from goarom.cells import control
    drawn = control.ctrl(layout)
    assert drawn.spice.splitlines()[0] == ".subckt rom_ctrl CLK EN CLKB CLKP ENL MEN PCS VDD VSS"
    found = Counter(("p" if "pfet" in line[5] else "n", line[2], frozenset(line[1:4:2]))
                    for line in devices(drawn.spice))
    assert found[("p", "ENAB", frozenset({"VCLKB", "VDD"}))] == control.HEADER_FINGERS + 1
    assert found[("p", "CLK", frozenset({"CLKB", "VCLKB"}))] == control.CLOCK_FINGERS
    assert found[("n", "CLK", frozenset({"CLKB", "VSS"}))] == control.CLOCK_FINGERS
    assert found[("n", "ENAB", frozenset({"CLKB", "VSS"}))] == 1
    # CLKB and ENL leave the cell and drive no gate in it; the EN latch runs on the local CLKI
    assert not [key for key in found if key[1] in ("CLKB", "ENL")]
    assert sum(count for key, count in found.items() if key[1] == "CLKI") == 4
    assert found[("n", "ENLB", frozenset({"ENL", "VSS"}))] == control.ENABLE_FINGERS
    assert found[("p", "ENLB", frozenset({"ENL", "VDD"}))] == control.ENABLE_FINGERS


def test_ctrl_precharge_clock_waits_for_the_master(layout):
    from goarom.cells import control
    found = Counter(("p" if "pfet" in line[5] else "n", line[2], frozenset(line[1:4:2]))
                    for line in devices(control.ctrl(layout).spice))
    # pull-up of CLKP: ENAB header, MEN stage and clock pfets in series, and no path that skips MEN
    assert found[("p", "ENAB", frozenset({"VCLKP", "VDD"}))] == control.PRECHARGE_HEADER_FINGERS
    assert found[("p", "MEN", frozenset({"VCLKP", "VCLKM"}))] == control.MASTER_FINGERS
    assert found[("n", "MEN", frozenset({"VCLKM", "VSS"}))] == control.MASTER_FINGERS
    assert found[("p", "CLK", frozenset({"CLKP", "VCLKM"}))] == control.PRECHARGE_CLOCK_FINGERS
    assert found[("n", "CLK", frozenset({"CLKP", "VSS"}))] == control.PRECHARGE_CLOCK_FINGERS
    assert found[("n", "ENAB", frozenset({"CLKP", "VSS"}))] == 1
    assert found[("p", "ENAB", frozenset({"VCLKM"}))] == 1
    assert not [key for key in found if key[0] == "p" and "VCLKP" in key[2] and key[1] not in ("ENAB", "MEN")]
    # CLKP drives only the precharge nor inside the cell, which drives PCS through two inverters
    assert sum(count for key, count in found.items() if key[1] == "CLKP") == 2
    assert found[("n", "PCSB", frozenset({"PCS", "VSS"}))] == control.PRECHARGE_FINGERS
    assert found[("p", "PCSB", frozenset({"PCS", "VDD"}))] == control.PRECHARGE_FINGERS


def test_sense_precharge_on_its_own_gate(layout):
    from goarom.cells import control
    drawn = control.sense(layout)
    assert drawn.spice.splitlines()[0] == ".subckt rom_sense SN PCS MEN CLKB Q VDD VSS"
    found = Counter(("p" if "pfet" in line[5] else "n", line[2], frozenset(line[1:4:2]))
                    for line in devices(drawn.spice))
    assert found[("p", "PCS", frozenset({"SN", "VDD"}))] == 1
    assert not [key for key in found if key[0] == "p" and key[1] == "MEN" and "SN" in key[2]]


def test_ctrl_with_an_even_header_fails(layout):
    from goarom.cells import control
    with pytest.raises(tech.TechError, match="odd header"):
        control.ctrl(layout, header_fingers=8)


def test_ctrl_with_an_even_master_stage_fails(layout):
    from goarom.cells import control
    with pytest.raises(tech.TechError, match="odd MEN"):
        control.ctrl(layout, master_fingers=8)


def test_tracked_net_without_a_pad_fails(layout):
    stage = logic.inverter("i", "A", "Y")
    with pytest.raises(tech.TechError, match="no pad of B"):
        logic.gate_row(layout, "bad", [stage], ["A", "Y", "VDD", "VSS"], tracked={"B": 2000})


def test_tracked_single_pad_gets_a_track(layout):
    stage = logic.inverter("i", "A", "Y")
    drawn = logic.gate_row(layout, "one", [stage], ["A", "Y", "VDD", "VSS"], tracked={"A": 3000})
    metal, shape = drawn.ports["A"][0]
    assert metal == "met3" and shape.right >= 3000


def test_nand_of_four_fails():
    with pytest.raises(tech.TechError, match="2 or 3 inputs"):
        logic.nand("n", ["A", "B", "C", "D"], "Y")


def test_stage_with_wrong_region_count_fails(layout):
    stage = logic.Stage("s", [logic.Gate("A", "left")], ["VSS"], ["VDD", "Y"], "Y")
    with pytest.raises(tech.TechError, match="need 2 regions"):
        logic.gate_row(layout, "bad", [stage], ["A", "Y", "VDD", "VSS"])


def test_short_pfet_in_a_stage_fails(layout):
    stage = logic.inverter("i", "A", "Y", p_length=300)
    with pytest.raises(tech.TechError, match="under the 0.35 um minimum"):
        logic.gate_row(layout, "bad", [stage], ["A", "Y", "VDD", "VSS"])


def test_pad_over_a_finger_beside_the_output_fails(layout):
    gates = [logic.Gate("A", "left"), logic.Gate("B", "on")]
    stage = logic.Stage("s", gates, ["VSS", None, "Y"], ["VDD", "Y", "VDD"], "Y")
    with pytest.raises(tech.TechError, match="meets the output"):
        logic.gate_row(layout, "bad", [stage], ["A", "B", "Y", "VDD", "VSS"])


def test_unknown_port_fails(layout):
    with pytest.raises(tech.TechError, match="neither a pad nor an output"):
        logic.gate_row(layout, "bad", [logic.inverter("i", "A", "Y")], ["A", "Q", "VDD", "VSS"])


def test_precharge_keeps_ten_fingers_a_column(layout):
    drawn = precharge.precharge(layout, columns=3, fingers=12, name="pc")
    lines = devices(drawn.spice)
    assert len(lines) == 36
    assert {tuple(line[1:4]) for line in lines} == {(f"BL{n}", "PCB", "VDD") for n in range(3)}
    assert {tuple(line[6:]) for line in lines} == {("w=0.42", "l=0.35")}


def test_precharge_of_nine_fingers_fails(layout):
    with pytest.raises(tech.TechError, match="at least ten fingers"):
        precharge.precharge(layout, fingers=9)


def test_precharge_column_is_on_the_bit_pitch(layout):
    assert precharge.column(layout).width == PITCH_X


def test_block_enable_of_three_lines_fails(layout):
    from goarom.cells import control
    with pytest.raises(tech.TechError, match="one or two address lines"):
        control.blocken(layout, lines=3)


def test_block_enable_of_one_line(layout):
    from goarom.cells import control
    drawn = control.blocken(layout, lines=1, name="blocken1")
    assert drawn.spice.splitlines()[0] == ".subckt blocken1 BA ENL CLK CLKP BCLK PCB VDD VSS"


def test_column_mux_ports_and_devices(layout):
    from goarom.cells import colmux
    drawn = colmux.colmux(layout, levels=3, name="mux8")
    lines = devices(drawn.spice)
    assert len([line for line in lines if "nfet" in line[5]]) == 14
    assert len([line for line in lines if "pfet" in line[5]]) == 7
    assert drawn.spice.splitlines()[0].split()[2:11] == [f"IN{n}" for n in range(8)] + ["OUT"]


def test_two_input_column_mux_ports_and_devices(layout):
    from goarom.cells import colmux
    drawn = colmux.colmux(layout, levels=1, name="rom_colmux2")
    assert drawn.spice.splitlines()[0] == ".subckt rom_colmux2 IN0 IN1 OUT S0 S0B PCB VDD VSS"
    lines = devices(drawn.spice)
    assert sorted(tuple(line[1:7]) for line in lines if "nfet" in line[5]) == [
        ("IN0", "S0B", "OUT", "VSS", tech.DEVICES["nfet"], "w=0.42"),
        ("IN1", "S0", "OUT", "VSS", tech.DEVICES["nfet"], "w=0.42")]
    assert [line[1:] for line in lines if "pfet" in line[5]] == [["OUT", "PCB", "VDD", "VDD", tech.DEVICES["pfet"],
                                                                  "w=0.42", "l=0.35"]]
    assert all(line[7] == "l=0.15" for line in lines if "nfet" in line[5])


def test_column_mux_of_four_levels_fails(layout):
    from goarom.cells import colmux
    with pytest.raises(tech.TechError, match="1 to 3 levels"):
        colmux.colmux(layout, levels=4)
