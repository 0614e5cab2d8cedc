"""Maximum high time: the deck, the crossing of the margin, the shortest corner, and one short run on the schematic."""

import pytest

from goarom import characterise
from goarom.rom import leak, netlist, timing

VDD = 1.2
TRIP_MV = 600.0
LOG = "trip_mv = 600\ntrip_drift = 0.4\nTotal analysis time (seconds) = 12.5\nTransient timepoints = 900\n" \
      "Rejected timepoints = 2\n"


@pytest.fixture(scope="module")
def geometry():
    return netlist.load(leak.GEOMETRY)


@pytest.fixture(scope="module")
def short(geometry):
    return leak.plan(geometry, 10.0)


def write_waves(path, rows):
    path.write_text("".join(f" {time:.8e} {bl:.8e} {time:.8e} {sense:.8e}\n" for time, bl, sense in rows))
    return path


def ramp(p, bl_end, sense_end=VDD, points=200):
    """The bitline and sense node fall linearly from VDD over the held time, then the tie pulls the node to trip."""
    start, stop = p.edge * 1e-9, p.tie * 1e-9
    rows = [(0.0, VDD, VDD)]
    for n in range(points + 1):
        time = start + (stop - start) * n / points
        rows.append((time, VDD + (bl_end - VDD) * n / points, VDD + (sense_end - VDD) * n / points))
    rows.append((p.stop * 1e-9, bl_end, TRIP_MV / 1000))
    return rows


# plan and deck

def test_the_run_must_hold_the_clock_for_a_positive_time(geometry):
    for value in (0.0, -1.0, float("nan")):
        with pytest.raises(leak.LeakError, match="positive"):
            leak.plan(geometry, value)


def test_the_plan_reads_the_far_1_and_ties_after_the_hold(short):
    assert (short.word, short.bit) == (254, 7)
    assert short.held_us == pytest.approx(10.0)
    assert short.stop > short.tie > short.edge > short.rise


def test_the_deck_holds_the_clock_and_keeps_every_digit_of_the_tie(geometry, short):
    deck = timing.flat(leak.deck_text(geometry, short))
    assert deck.splitlines()[0].startswith("maximum high time of rom256x8_path")
    assert "column 15 on Q0 is bl_tp, with 31 contacted cells" in deck
    assert "Vclk clk 0 pwl(0 0 2n 0 2.05n {vdd})" in deck
    assert "Vtie tie 0 pwl(0 0 10002.025n 0 10002.075n 1)" in deck
    assert "Btp tp 0 v=v(xdut.xsense7_so)" in deck
    assert "tran 1n 10007.025n 0 100n" in deck
    assert "meas tran trip find v(sense_tp) at=10007.015n" in deck
    levels = [line.split("pwl(0 ")[1].rstrip(")") for line in deck.splitlines() if line.startswith("Va")]
    assert levels == ["0"] + ["{vdd}"] * 7


# crossing

def test_a_falling_value_crosses_where_it_meets_the_limit():
    points = [(0.0, 10.0), (1.0, 8.0), (2.0, 4.0), (3.0, 2.0)]
    assert leak.crossing(points, 5.0, 0.0, 3.0) == pytest.approx(1.75)
    assert leak.crossing(points, 1.0, 0.0, 3.0) is None
    assert leak.crossing(points, 5.0, 0.0, 1.5) is None


def test_a_value_under_the_limit_before_the_window_counts_from_its_start():
    points = [(0.0, 1.0), (1.0, 2.0), (2.0, 1.0)]
    assert leak.crossing(points, 1.6, 0.5, 2.0) == 0.5
    assert leak.crossing(points, 1.4, 0.5, 2.0) == pytest.approx(1.6)
    assert leak.crossing([(0.0, 3.0), (1.0, 1.0)], 2.0, 0.8, 1.0) == 0.8
    assert leak.crossing([(0.0, 3.0), (1.0, 1.0)], 2.0, 0.2, 1.0) == pytest.approx(0.5)


def test_a_dip_before_the_edge_is_not_counted():
    points = [(0.0, 0.0), (1.0, 3.0), (2.0, 3.0), (3.0, 1.0)]
    assert leak.crossing(points, 2.0, 1.0, 3.0) == pytest.approx(2.5)


# judging stand-in waves

def test_the_margin_falls_to_150_mv_on_a_falling_bitline(short):
    result = leak.judge(ramp(short, bl_end=0.6), TRIP_MV, short)
    # the margin runs from 600 mV to 0 mV, so it meets 150 mV three quarters of the way
    assert result["max_high_us"] == pytest.approx(7.5, rel=1e-3)
    assert result["wrong_us"] is None
    assert result["end_margin_mv"] == pytest.approx(0.0, abs=1e-6)


def test_the_sense_node_at_the_trip_point_reads_wrong(short):
    result = leak.judge(ramp(short, bl_end=1.2, sense_end=0.3), TRIP_MV, short)
    assert result["wrong_us"] == pytest.approx(6.667, rel=1e-3)
    assert result["max_high_us"] == pytest.approx(5.0, rel=1e-3)


def test_a_run_that_never_falls_says_so(short):
    result = leak.judge(ramp(short, bl_end=0.9), TRIP_MV, short)
    assert result["max_high_us"] is None and result["wrong_us"] is None
    assert result["end_margin_mv"] == pytest.approx(300.0)
    assert result["least_margin_mv"] == pytest.approx(300.0)
    lines = leak.describe({**result, "corner": "sf_85", "points": 900, "analysis_s": 12.5})
    assert lines[0] == ("max_high_us_sf_85: longer than the run of 10 us (margin 150 mV); margin at the end 300.0 mV, "
                        "sense node 1.2000 V")


def test_the_margin_just_above_and_just_below_150_mv(short):
    assert leak.judge(ramp(short, bl_end=0.7501), TRIP_MV, short)["max_high_us"] is None
    assert leak.judge(ramp(short, bl_end=0.7499), TRIP_MV, short)["max_high_us"] == pytest.approx(10.0, rel=1e-3)


def test_the_tie_is_not_counted_as_leakage(short):
    rows = ramp(short, bl_end=1.0)
    rows[-1] = (rows[-1][0], 0.0, 0.0)
    assert leak.judge(rows, TRIP_MV, short)["max_high_us"] is None


def test_waves_that_end_before_the_tie_fail(short):
    with pytest.raises(leak.LeakError, match="before the tie"):
        leak.judge(ramp(short, bl_end=0.9)[:-2], TRIP_MV, short)


# reading the run

def test_missing_or_garbled_waves_fail(short, tmp_path):
    with pytest.raises(leak.LeakError, match="no waves"):
        leak.waves(tmp_path / "none.txt")
    rows = ramp(short, bl_end=0.9)
    text = write_waves(tmp_path / "waves.txt", rows).read_text().splitlines()
    cases = {"not numbers": text[:5] + [" 1.0e-6 nan? 1.0e-6 1.2"] + text[5:],
             "not a time point": text[:5] + [" 1.0e-6 1.2 2.0e-6 1.2"] + text[5:],
             "does not increase": text[:5] + [text[4]] + text[5:]}
    for why, lines in cases.items():
        (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
        with pytest.raises(leak.LeakError, match=why):
            leak.waves(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text(text[0] + "\n")
    with pytest.raises(leak.LeakError, match="holds 1 time points"):
        leak.waves(tmp_path / "short.txt")


def test_post_reads_the_trip_point_and_the_run_figures(short, tmp_path):
    write_waves(tmp_path / leak.WAVES, ramp(short, bl_end=0.6))
    result = leak.post(tmp_path, short, LOG)
    assert result["max_high_us"] == pytest.approx(7.5, rel=1e-3)
    assert (result["points"], result["analysis_s"], result["trip_mv"]) == (900, 12.5, 600)


@pytest.mark.parametrize("log, error, why", [
    (LOG.replace("trip_mv = 600\n", ""), characterise.BenchError, "printed no trip_mv"),
    (LOG.replace("trip_mv = 600", "trip_mv = 6OO"), characterise.BenchError, "not a number"),
    (LOG.replace("trip_drift = 0.4\n", ""), characterise.BenchError, "printed no trip_drift"),
    (LOG.replace("trip_drift = 0.4", "trip_drift = 2.1"), leak.LeakError, "trip point moved 2.1 mV"),
    (LOG.replace("Transient timepoints", "Timepoints"), leak.LeakError, "printed no points"),
])
def test_a_missing_or_garbled_figure_fails(short, tmp_path, log, error, why):
    write_waves(tmp_path / leak.WAVES, ramp(short, bl_end=0.6))
    with pytest.raises(error, match=why):
        leak.post(tmp_path, short, log)


def test_a_drift_of_exactly_the_limit_passes(short, tmp_path):
    write_waves(tmp_path / leak.WAVES, ramp(short, bl_end=0.6))
    assert leak.post(tmp_path, short, LOG.replace("trip_drift = 0.4", "trip_drift = 2"))["trip_mv"] == 600


# the shortest corner

def result(corner, value, held=100.0):
    return {"corner": corner, "max_high_us": value, "held_us": held}


def test_the_shortest_is_picked_in_either_order():
    assert leak.shortest([result("sf_85", 3.0), result("ff_85", 5.0)])["corner"] == "sf_85"
    assert leak.shortest([result("ff_85", 5.0), result("sf_85", 3.0)])["corner"] == "sf_85"
    assert leak.shortest([result("ff_85", 5.0), result("sf_85", 3.0)])["max_high_us"] == 3.0


def test_a_run_that_never_fell_is_longer_than_any_that_did():
    for results in ([result("fs_85", None), result("sf_85", 40.0)], [result("sf_85", 40.0), result("fs_85", None)]):
        assert leak.shortest(results) == {"corner": "sf_85", "max_high_us": 40.0, "longer_than_us": None}


def test_no_run_that_fell_gives_only_the_shortest_run():
    best = leak.shortest([result("fs_85", None, 100.0), result("ff_85", None, 50.0), result("sf_85", None, 80.0)])
    assert best == {"corner": None, "max_high_us": None, "longer_than_us": 50.0}


def test_a_fall_after_the_end_of_another_run_leaves_the_shortest_unknown():
    with pytest.raises(leak.LeakError, match="shortest is not known"):
        leak.shortest([result("sf_85", 60.0), result("ff_85", None, 50.0)])
    assert leak.shortest([result("sf_85", 50.0), result("ff_85", None, 50.0)])["corner"] == "sf_85"


def test_no_results_fail():
    with pytest.raises(leak.LeakError, match="no results"):
        leak.shortest([])


def test_the_summary_prints_each_corner_and_the_shortest():
    base = {"wrong_us": None, "end_margin_mv": 300.0, "least_margin_mv": 299.0, "end_sense_v": 1.2,
            "trip_mv": 560.0, "points": 1000, "analysis_s": 60.0}
    text = leak.summary([{**base, **result("ff_85", 5.25)}, {**base, **result("sf_85", 3.5)}])
    assert "max_high_us_ff_85 = 5.25\n" in text
    assert "max_high_us_sf_85 = 3.5\n" in text
    assert text.endswith("max_high_us = 3.5\n* shortest at sf_85\n")
    text = leak.summary([{**base, **result("ff_85", None)}])
    assert text.endswith("max_high_us: longer than the run of 100 us at every corner\n")


# command line

def test_a_missing_extraction_or_corner_fails(tmp_path, capsys):
    assert leak.main(["--extracted", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no extraction" in capsys.readouterr().err
    (tmp_path / "path.spice").write_text("* empty\n")
    assert leak.main(["--extracted", str(tmp_path / "path.spice"), "--out", str(tmp_path), "--corners", "xx_85"]) == 1
    assert "unknown or no corners" in capsys.readouterr().err


# a short run

def test_the_deck_runs_on_the_schematic(geometry, tmp_path):
    """Five microseconds at sf 85 C: the bitline settles where the keeper holds it through the multiplexers."""
    corner = characterise.corners()["sf_85"]
    files = []
    for cell, text in netlist.cells_of(geometry).items():
        if cell in (geometry.decoder, geometry.path):
            files.append(tmp_path / f"{cell}.spice")
            files[-1].write_text(text)
    p = leak.plan(geometry, 5.0)
    folder = characterise.prepare(tmp_path / "run", corner, corner["vdd"], netlist.leaf_files() + files)
    (folder / "leak.sp").write_text(leak.deck_text(geometry, p))
    result = leak.post(folder, p, characterise.ngspice(folder, "leak.sp"))
    assert result["max_high_us"] is None and result["wrong_us"] is None
    assert 500 < result["trip_mv"] < 620
    assert 250 < result["end_margin_mv"] < 400
    assert result["points"] < 400
