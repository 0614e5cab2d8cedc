import dataclasses
import shutil
from pathlib import Path

import pytest

from goarom.rom import delays, netlist

ROOT = netlist.ROOT
CASES = ROOT / "tests" / "cases"
LADDER = (CASES / "delays_ladder.spice").read_text()
BRANCHES = (CASES / "delays_branches.spice").read_text()
MACRO = CASES / "delays_macro.spice"
PATH = CASES / "delays_path.spice"
GEOMETRY = netlist.load(ROOT / "rom" / "rom256x8.toml")
FIGURES = [edge.figure for edge in delays.edges(GEOMETRY)]


def far(text, net, within=()):
    return delays.far_piece(delays.read_extraction(text), net, within)


# far pieces

def test_far_piece_is_counted_from_the_driver():
    assert far(BRANCHES, "WL") == ("WL__a_1_1t3", pytest.approx(320))


def test_far_piece_picks_the_greater_in_either_order():
    longer = BRANCHES.replace("R2 WL__a_1_1t1 WL__a_1_1t2 50", "R2 WL__a_1_1t1 WL__a_1_1t2 71")
    assert far(longer, "WL") == ("WL__a_1_1t2", pytest.approx(321))
    lines = BRANCHES.splitlines()
    swapped = "\n".join(lines[:5] + lines[5:10][::-1] + lines[10:])
    assert far(swapped, "WL") == ("WL__a_1_1t3", pytest.approx(320))


def test_other_nets_are_not_followed():
    assert far(BRANCHES, "WL")[0] != "OTHER"


def test_far_piece_within_a_block():
    assert far(BRANCHES, "WL", ("bl3_",)) == ("WL__a_1_1t2", pytest.approx(300))
    with pytest.raises(delays.DelayError, match="no gate loads the net WL on a device of bl9_"):
        far(BRANCHES, "WL", ("bl9_",))


def test_path_test_port_counts_as_the_far_bitline():
    assert far(PATH.read_text(), "cs0", ("bl3_", "bl_tp")) == ("cs0__a_0_0t2", pytest.approx(3000))


def test_net_without_driver_fails():
    with pytest.raises(delays.DelayError, match="no device drives the net WL"):
        far(LADDER, "WL")


def test_net_without_resistors_fails():
    with pytest.raises(delays.DelayError, match="no resistor touches the net PCB3"):
        far(LADDER, "PCB3")


def test_garbled_resistor_fails():
    with pytest.raises(delays.DelayError, match="garbled resistor value"):
        far(LADDER.replace(" 250", " 25x"), "WL")


def test_garbled_device_fails():
    garbled = BRANCHES.replace("XL2 bl3_1 WL__a_1_1t2 VSS VSS", "XL2 bl3_1 WL__a_1_1t2 VSS")
    with pytest.raises(delays.DelayError, match="garbled device line: XL2"):
        far(garbled, "WL")


# comparison

def run(cell, corner, figures):
    return delays.Run(cell, corner, 1.2, figures, {}, 1.0, 1.0, 1.0, Path(f"{cell}_{corner}"))


def runs(path_figures, macro=1000.0, corner="tt_27"):
    macro_figures = dict.fromkeys(FIGURES, macro)
    return [run(GEOMETRY.name, corner, macro_figures), run(GEOMETRY.path, corner, {**macro_figures, **path_figures})]


@pytest.mark.parametrize("path", [1019.9, 980.1, 1020.0, 980.0])
def test_path_within_the_limit_passes(path):
    assert delays.misses(GEOMETRY, runs({"clock_q_ps": path})) == []


@pytest.mark.parametrize("path", [1020.1, 979.9])
def test_path_past_the_limit_fails(path):
    found = delays.misses(GEOMETRY, runs({"clock_q_ps": path}))
    assert [(corner, edge.figure) for corner, edge, *_ in found] == [("tt_27", "clock_q_ps")]
    assert "clock to Q at tt_27: path" in delays.miss_text(found[0])


@pytest.mark.parametrize("worse, better", [("row_decode_ps", "mux_select_ps"), ("mux_select_ps", "row_decode_ps")])
def test_worst_edge_comes_first(worse, better):
    found = delays.misses(GEOMETRY, runs({worse: 950.0, better: 1030.0}))
    assert [edge.figure for _, edge, *_ in found] == [worse, better]
    assert delays.miss_text(found[0]).endswith("path 950.0 ps, macro 1000.0 ps (-5.00%)")


def test_worst_corner_comes_first():
    both = runs({"clock_q_ps": 1030.0}) + runs({"clock_q_ps": 1050.0}, corner="ss_85")
    assert [corner for corner, *_ in delays.misses(GEOMETRY, both)] == ["ss_85", "tt_27"]


def test_comparison_needs_both_cells_and_every_edge():
    with pytest.raises(delays.DelayError, match="at ss_85"):
        delays.misses(GEOMETRY, runs({}) + [run(GEOMETRY.name, "ss_85", dict.fromkeys(FIGURES, 1.0))])
    short = runs({})
    del short[1].figures["clock_wordline_ps"]
    with pytest.raises(delays.DelayError, match="no clock to wordline of both cells"):
        delays.misses(GEOMETRY, short)


# figures printed by a deck

LOG = "\n".join(f"{figure} = {100 + n}" for n, figure in enumerate(FIGURES)) + "\nTotal analysis time (seconds) = 1.5\n"


def test_figures_are_read():
    figures, seconds = delays.figures_of(LOG, GEOMETRY, "log")
    assert figures["clock_q_ps"] == 102 and seconds == 1.5


@pytest.mark.parametrize("log, reason", [
    (LOG.replace("clock_q_ps = 102\n", ""), "printed no clock_q_ps"),
    (LOG.replace("clock_q_ps = 102", "clock_q_ps = 1o2"), "not a number"),
    (LOG.replace("clock_q_ps = 102", "clock_q_ps = -2"), "clock_q_ps is -2 ps"),
    (LOG.replace("Total analysis time (seconds) = 1.5", ""), "no analysis time"),
    (LOG.replace("(seconds) = 1.5", "(seconds) = 1.5s"), "analysis time is printed as"),
])
def test_missing_or_garbled_figure_fails(log, reason):
    with pytest.raises(delays.DelayError, match=reason):
        delays.figures_of(log, GEOMETRY, "log")


# deck

def test_deck_moves_one_bit_of_each_kind_into_the_farthest_word():
    probes = {figure: f"node_{figure}" for figure in FIGURES}
    probes["clock_q_ps"] = "q0"
    text = delays.deck_text(GEOMETRY, GEOMETRY.path, probes, True)
    assert "Xdut clk en a0 a1 a2 a3 a4 a5 a6 a7 q0 q1 q2 q3 q4 q5 q6 q7 sense_tp bl_tp vdd vss rom256x8_path" in text
    assert "Va6 a6 0 pwl(0 0 0.5n 0 0.55n {vdd})" in text
    assert "Va0 a0 0 pwl(0 0 6.5n 0 6.55n {vdd})" in text
    assert "Va5 a5 0 pwl(0 0 10.5n 0 10.55n {vdd})" in text
    assert all(f"Va{n} a{n} 0 {{vdd}}" in text for n in (1, 2, 3, 4, 7))
    assert "Vclk clk 0 pwl(0 0 15.5n 0 15.55n {vdd} 25.5n {vdd} 25.55n 0)" in text
    assert ".ic v(xdut.xsense7_mq)=0" in text
    assert "targ v(q0) val=$&half fall=1 td=25.5n" in text
    assert "targ v(xdut.node_block_precharge_on_ps) val=$&half fall=1 td=0.5n" in text


def test_address_starts_one_row_mux_and_block_bit_away():
    assert delays.words(GEOMETRY) == (158, 255)


def test_farthest_word_must_read_zero():
    words = list(GEOMETRY.contents.words)
    words[255] = words[255][:7] + "1"
    changed = dataclasses.replace(GEOMETRY, contents=dataclasses.replace(GEOMETRY.contents, words=tuple(words)))
    with pytest.raises(delays.DelayError, match="word 255 must read 0 on Q0"):
        delays.words(changed)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(delays.DelayError, match="run signoff extract with resistance first"):
        delays.measure(GEOMETRY, tmp_path, tmp_path / "runs")


# runs on the hand-written stand-ins, a few seconds each

def extracted(folder, drop=None):
    """The stand-in macro and a copy of the stand-in path without one device."""
    folder.mkdir()
    shutil.copy(MACRO, folder / f"{GEOMETRY.name}.spice")
    text = PATH.read_text()
    if drop:
        lines = [line for line in text.splitlines() if not line.startswith(f"{drop} ")]
        assert len(lines) == len(text.splitlines()) - 1
        text = "\n".join(lines) + "\n"
    (folder / f"{GEOMETRY.path}.spice").write_text(text)
    return folder


@pytest.fixture(scope="module")
def macro_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("macro")
    return delays.measure(GEOMETRY, extracted(folder / "extracted"), folder / "runs", cells=[GEOMETRY.name])


def path_misses(tmp_path, macro_run, drop):
    path_run = delays.measure(GEOMETRY, extracted(tmp_path / "extracted", drop), tmp_path / "runs",
                              cells=[GEOMETRY.path])
    return delays.misses(GEOMETRY, macro_run + path_run)


def test_path_with_every_load_passes(tmp_path, capsys):
    folder = extracted(tmp_path / "extracted")
    status = delays.main(["--extracted", str(folder), "--out", str(tmp_path / "runs"), "--workers", "1"])
    output = capsys.readouterr()
    assert status == 0 and output.err == ""
    assert "| tt_27 | 1.2 V | clock to Q |" in output.out


def test_dropped_clock_load_fails_on_every_clock_edge(tmp_path, capsys):
    folder = extracted(tmp_path / "extracted", drop="XLCLK2")
    status = delays.main(["--extracted", str(folder), "--out", str(tmp_path / "runs"), "--workers", "1"])
    lines = capsys.readouterr().err.splitlines()
    failed = [line.removeprefix("delays: FAIL ").split(" at ")[0] for line in lines]
    assert status == 1
    assert sorted(failed) == ["clock to Q", "clock to precharge off", "clock to wordline"]
    assert all(" at tt_27: path " in line and " ps, macro " in line for line in lines)


@pytest.mark.parametrize("load, edge", [
    ("XLG2", "row_decode_ps"),
    ("XLM2", "mux_select_ps"),
    ("XLMB2", "mux_select_inverse_ps"),
    ("XLB2", "block_precharge_on_ps"),
])
def test_dropped_address_load_fails_on_its_edge(tmp_path, macro_run, load, edge):
    found = path_misses(tmp_path, macro_run, load)
    assert found and found[0][1].figure == edge


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(delays.DelayError, match="cannot run ngspice"):
        delays.measure(GEOMETRY, extracted(tmp_path / "extracted"), tmp_path / "runs", cells=[GEOMETRY.name])


def test_deck_without_a_figure_fails(tmp_path, macro_run):
    with pytest.raises(delays.DelayError, match="clock_q_ps"):
        path_misses(tmp_path, macro_run, "XQ14")
