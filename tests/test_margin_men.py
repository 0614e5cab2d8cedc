"""The margin deck's reading instant, run on a stand-in for the path whose MEN, sense node, bitline and Q are
sources: the levels are read where MEN falls, and a case without that fall in its window gives no figure."""

import re
import subprocess

import pytest

from goarom import characterise
from goarom.rom import cycles, netlist, timing

GEOMETRY = netlist.ROOT / "rom" / "rom256x8.toml"
CASES = ("zero", "after_zero")
VDD = 1.2
TRIP_V = 0.6
EDGE_NS = 0.05
# windows of this timing: zero from its strobe at 30.5 ns to the next rise at 36.5 ns, after_zero from 45.5 ns
# to the tie at 49.5 ns
BENCH = cycles.datasheet(5.5, 0.5, 9.0, 6.0)
ZERO_STROBE, NEXT_RISE, ONE_STROBE = 30.5, 36.5, 45.5


@pytest.fixture(scope="module")
def geometry():
    return netlist.load(GEOMETRY)


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level:g}" for time, level in points) + ")"


def men_source(falls):
    """MEN high from the start, falling at each given time and high again 2 ns later."""
    points = [(0.0, VDD)]
    for fall in falls:
        points += [(fall, VDD), (fall + EDGE_NS, 0.0), (fall + 2.0, 0.0), (fall + 2.0 + EDGE_NS, VDD)]
    return pwl(points)


def stub(falls, zero_sense, zero_bitline, one_sense=1.1, one_bitline=1.15):
    """A stand-in for rom256x8_path with the nets that the deck sets or probes.

    In the zero case the sense node leaves 0.2 V for zero_sense at 31.0 ns, after the clock edge and before MEN
    falls at 31.5 ns, as a precharge that starts at the pin's edge would; the bitline sits at zero_bitline.
    """
    ports = ["clk", "en"] + [f"a{n}" for n in range(8)] + [f"q{n}" for n in range(8)] + ["sense_tp", "bl_tp", "vdd", "vss"]
    sense = [(0.0, one_sense), (ZERO_STROBE - 1.0, one_sense), (ZERO_STROBE - 0.9, 0.2), (31.0, 0.2),
             (31.2, zero_sense), (NEXT_RISE + 1.0, zero_sense), (NEXT_RISE + 1.2, one_sense)]
    bitline = [(0.0, one_bitline), (ZERO_STROBE - 1.0, one_bitline), (ZERO_STROBE - 0.9, zero_bitline),
               (NEXT_RISE + 1.0, zero_bitline), (NEXT_RISE + 1.2, one_bitline)]
    # Q holds 0 through the zero case's window and is 1 for the after_zero case
    q = [(0.0, 0.0), (46.0, 0.0), (46.05, VDD)]
    lines = [".param vdd=1.2",
             f".subckt rom256x8_path {' '.join(ports)}",
             f"Vmen men 0 {men_source(falls)}",
             f"Vsense drive 0 {pwl(sense)}",
             "Rsense drive sense_tp 1meg",
             f"Vbitline bitline 0 {pwl(bitline)}",
             "Rbitline bitline bl_tp 1",
             *(f"Vq{n} q{n} 0 {pwl(q)}" for n in range(8)),
             *(f"R{net} {net} 0 1meg" for net in [f"bl3_{c}" for c in range(15)] + [f"mo3_{j}" for j in range(8)]),
             *(f"Xsense{j} vss stub_sense" for j in range(8)),
             "Xctrl vss stub_ctrl",
             ".ends rom256x8_path",
             ".subckt stub_sense vss",
             f"Vso so vss {TRIP_V:g}",
             "Rmq mq vss 1meg",
             "Rsq sq vss 1meg",
             ".ends stub_sense",
             ".subckt stub_ctrl vss",
             "Renh enh vss 1meg",
             ".ends stub_ctrl",
             ""]
    return "\n".join(lines)


def run(tmp_path, geometry, text):
    (tmp_path / "stub.inc").write_text(text)
    deck = cycles.deck_text(geometry, BENCH, CASES, includes=("stub.inc",))
    (tmp_path / "margin.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def figures(log):
    return characterise.parse(log, ())


def measured(log, name):
    found = re.findall(rf"^{name}\s+=\s+(\S+)$", log, re.M)
    assert len(found) == 1, f"{name} is measured {len(found)} times"
    return float(found[0])


def test_windows_of_the_stand_in_timing(geometry):
    entry = cycles.plan(geometry, BENCH, CASES)["transients"][0]
    assert entry["windows"] == {"zero": (ZERO_STROBE, NEXT_RISE), "after_zero": (ONE_STROBE, ONE_STROBE + cycles.TIE_NS)}


def test_levels_are_read_where_men_falls(tmp_path, geometry):
    log = run(tmp_path, geometry, stub([31.5, 46.5], zero_sense=1.1, zero_bitline=0.1))
    found = figures(log)
    assert measured(log, "men_zero") == pytest.approx(31.525e-9, abs=2e-12)
    assert found["trip_mv"] == pytest.approx(TRIP_V * 1000, abs=1.0)
    # at the pin's edge the sense node was still at 0.2 V; at MEN it has been recharged past the trip point
    assert found["mv_zero"] == pytest.approx((TRIP_V - 1.1) * 1000, abs=1.0)
    assert found["mv_after_zero"] == pytest.approx((1.1 - TRIP_V) * 1000, abs=1.0)
    assert found["mv"] == pytest.approx(found["mv_zero"])


@pytest.mark.parametrize("sense, bitline", [(0.3, 0.1), (0.1, 0.3)])
def test_a_zero_takes_the_higher_of_both_nodes(tmp_path, geometry, sense, bitline):
    found = figures(run(tmp_path, geometry, stub([31.5, 46.5], zero_sense=sense, zero_bitline=bitline)))
    assert found["mv_zero"] == pytest.approx((TRIP_V - max(sense, bitline)) * 1000, abs=1.0)


@pytest.mark.parametrize("sense, bitline", [(1.0, 1.1), (1.1, 1.0)])
def test_a_one_takes_the_lower_of_both_nodes(tmp_path, geometry, sense, bitline):
    found = figures(run(tmp_path, geometry, stub([31.5, 46.5], 0.2, 0.1, one_sense=sense, one_bitline=bitline)))
    assert found["mv_after_zero"] == pytest.approx((min(sense, bitline) - TRIP_V) * 1000, abs=1.0)


def test_a_fall_just_inside_the_window_end_is_read(tmp_path, geometry):
    # MEN crosses half the supply 25 ps before the next rise
    found = figures(run(tmp_path, geometry, stub([NEXT_RISE - 0.05, 46.5], zero_sense=0.3, zero_bitline=0.1)))
    assert found["mv_zero"] == pytest.approx(300.0, abs=1.0)
    assert "mv" in found


@pytest.mark.parametrize("falls", [
    [NEXT_RISE, 46.5],
    [ZERO_STROBE - 0.1, 46.5],
    [46.5],
    [31.5, ONE_STROBE + cycles.TIE_NS],
], ids=["25ps_after_the_next_rise", "before_the_strobe", "never", "after_the_tie"])
def test_a_missing_fall_gives_no_figure(tmp_path, geometry, falls):
    log = run(tmp_path, geometry, stub(falls, zero_sense=0.2, zero_bitline=0.1))
    found = figures(log)
    case = "zero" if falls[0] != 31.5 else "after_zero"
    assert f"mv_{case}" not in found and "mv" not in found
    assert f"{case}: MEN does not fall through half the supply" in log
    assert "no mv: MEN did not fall in 1 cases" in log


def test_a_missing_fall_fails_the_project_runners(tmp_path, geometry):
    (tmp_path / "stub.inc").write_text(stub([46.5], zero_sense=0.2, zero_bitline=0.1))
    (tmp_path / "margin.sp").write_text(cycles.deck_text(geometry, BENCH, CASES, includes=("stub.inc",)))
    with pytest.raises(characterise.BenchError, match="failed"):
        characterise.ngspice(tmp_path, "margin.sp")
    # a search step without the read fails as a step, not as an error of the search
    passes, least, why = timing.verdict((tmp_path / "run.log").read_text(), CASES)
    assert not passes and least == float("-inf") and "zero: MEN does not fall" in why
