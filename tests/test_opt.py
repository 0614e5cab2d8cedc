import dataclasses
import shutil

import numpy as np
import pytest

from goarom import characterise
from goarom.opt import hand, resim, search, trial as trials

CASES = __import__("pathlib").Path(__file__).parent / "cases"
BOUNDS = {"access_time": {"max": 15.0}, "standby_current": {"max": 2.0}}


def test_wiring_takes_inner_lines_per_cell():
    bitline, wordline = trials.wiring(CASES / "opt_tile.spice")
    # BL1 carries 3 + 1.5 + 1.5 = 6e-16 over three cells, WL1 1.5 + 1.5 + 1.5 = 4.5e-16
    assert bitline == pytest.approx(2e-16)
    assert wordline == pytest.approx(1.5e-16)


def test_wiring_refuses_a_garbled_or_missing_tile(tmp_path):
    with pytest.raises(trials.TrialError, match="cannot read"):
        trials.wiring(tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "opt_tile.spice").read_text().replace("C3 WL1 VSS 1.5e-16", "C3 WL1 VSS lots"))
    with pytest.raises(trials.TrialError, match="unreadable"):
        trials.wiring(garbled)
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt tile BL0 BL1 BL2 WL0 WL1 WL2 VSS\n.ends tile\n")
    with pytest.raises(trials.TrialError, match="no capacitor"):
        trials.wiring(bare)
    small = tmp_path / "small.spice"
    small.write_text(".subckt tile BL0 BL1 WL0 WL1 VSS\nC0 BL0 VSS 1e-16\n.ends tile\n")
    with pytest.raises(trials.TrialError, match="inner"):
        trials.wiring(small)


def test_legal_pairs_of_256_words():
    assert trials.legal_pairs() == [(2, 1), (2, 2), (2, 4), (2, 8), (4, 1), (4, 2), (4, 4), (8, 1), (8, 2)]


def test_energy_reads_are_distinct():
    from goarom.rom import pattern
    reads = pattern.energy_reads(256)
    assert len(set(reads)) == 32


def ramp(times, start, stop, low, high):
    return np.interp(times, [start, stop], [low, high])


def waves_for(plan, word, vdd, late_bitline=False, wrong_bit=None):
    times = np.arange(0, plan["stop"] + 1e-9, 0.01)
    change, rise, fall = plan["change"], plan["timed_rise"], plan["timed_fall"]
    bitlines = [ramp(times, change + 0.5, change + 1.5 + (5 if late_bitline and n == 0 else 0), 0, vdd)
                for n in range(plan["columns"])]
    latches, outputs = [], [None] * len(word)
    for j, bit in enumerate(word):
        value = bit if j != wrong_bit else "10"[int(bit)]
        latch_end = 0.0 if value == "1" else vdd
        latches.append(ramp(times, rise + 1.0, rise + 2.0 + j * 0.1, vdd - latch_end, latch_end))
        outputs[len(word) - 1 - j] = ramp(times, fall + 0.5, fall + 1.5, vdd - (vdd - latch_end), vdd - latch_end)
    return times, bitlines + latches + outputs


def test_access_adds_setup_ready_and_clock_to_q():
    plan = {"columns": 4, **trials.access_timeline()}
    word = "10110010"
    times, waves = waves_for(plan, word, 1.2)
    result = trials.judge_access(times, waves, plan, word, 1.2)
    # the last latch settles at rise + 2.7 ns, 10% short of its 1 ns ramp end at 2.63 ns
    assert result["wrong_bits"] == 0
    assert result["ready_ns"] == pytest.approx(2.0 + 0.7 - 0.1 * 1.7, abs=0.02)
    assert result["clock_q_ns"] == pytest.approx(1.4, abs=0.02)
    assert result["precharge_ns"] == pytest.approx(1.4, abs=0.02)
    assert result["access_ns"] == pytest.approx(trials.SETUP_NS + result["ready_ns"] + 1.4, abs=0.01)


def test_a_wrong_bit_or_a_late_bitline_gives_the_window():
    plan = {"columns": 4, **trials.access_timeline()}
    word = "10110010"
    window = plan["stop"] - plan["change"]
    times, waves = waves_for(plan, word, 1.2, wrong_bit=3)
    assert trials.judge_access(times, waves, plan, word, 1.2)["access_ns"] == window
    times, waves = waves_for(plan, word, 1.2, late_bitline=True)
    assert trials.judge_access(times, waves, plan, word, 1.2)["access_ns"] == window
    with pytest.raises(trials.TrialError, match="waveforms"):
        trials.judge_access(times, waves[:-1], plan, word, 1.2)


def figures(**changes):
    base = {"pj_per_read": 2.0, "access_ns": 10.0, "standby_tt_27_ua": 1.0, "standby_ff_85_ua": 100.0,
            "area_um2": 6000.0, "precharge_ss_85_ns": 2.0,
            "precharge_ss_m40_ns": 2.0}
    return {**base, **changes}


@pytest.mark.parametrize("name, value", [("access_ns", 15.01), ("standby_tt_27_ua", 2.01),
                                         ("precharge_ss_85_ns", trials.SETUP_NS + 0.01),
                                         ("precharge_ss_m40_ns", trials.SETUP_NS + 0.01)])
def test_just_past_each_constraint_fails(name, value):
    assert search.feasible(figures(), BOUNDS)
    assert not search.feasible(figures(**{name: value}), BOUNDS)


def record(folder, energy, **changes):
    return {"candidate": {"split": 4, "blocks": 1, "precharge_fingers": 10, "driver_fingers": 1},
            "folder": folder, "screening": True, "figures": figures(pj_per_read=energy, **changes)}


def test_best_takes_least_energy_in_either_order():
    low, high = record("a", 1.5), record("b", 2.5)
    assert search.best([low, high], BOUNDS) is low
    assert search.best([high, low], BOUNDS) is low
    slow = record("c", 1.0, access_ns=20.0)
    assert search.best([slow, high], BOUNDS) is high
    assert search.best([{"folder": "d", "error": "ngspice failed"}], BOUNDS) is None


def report(tmp_path, energy="2.000", access="10.00", chosen=1):
    row = search.row(record("build/opt/full/m4_b1_f10_d1", 2.0) | {"screening": False}, BOUNDS)
    row[5], row[6] = energy, access
    lines = ["| " + " | ".join(search.COLUMNS) + " |", "|" + "---|" * len(search.COLUMNS)]
    lines += ["| " + " | ".join(row[:-1] + [row[-1] + " (chosen)"]) + " |"] * chosen
    path = tmp_path / "optimiser.md"
    path.write_text("# Optimiser\n\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("energy, access, fails", [(2.0 * 1.051, 10.0, True), (2.0 * 0.949, 10.0, True),
                                                   (2.0, 10.0 * 1.051, True), (2.0, 10.0 * 0.949, True),
                                                   (2.0 * 1.049, 10.0 * 0.951, False)])
def test_resimulation_holds_five_percent_both_ways(tmp_path, energy, access, fails):
    row = resim.chosen_row(report(tmp_path))
    assert resim.candidate_of(row) == trials.Candidate(4, 1, 10, 1)
    _, failures = resim.compare(row, {"pj_per_read": energy, "access_ns": access})
    assert bool(failures) == fails


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(resim.ResimError, match="cannot read"):
        resim.chosen_row(tmp_path / "none.md")
    with pytest.raises(resim.ResimError, match="not one"):
        resim.chosen_row(report(tmp_path, chosen=2))
    with pytest.raises(resim.ResimError, match="no number"):
        resim.compare(resim.chosen_row(report(tmp_path, energy="failed")), {"pj_per_read": 2.0, "access_ns": 10.0})
    path = report(tmp_path)
    path.write_text(path.read_text().replace("| M | B |", "| X | B |"))
    with pytest.raises(resim.ResimError, match="no table"):
        resim.chosen_row(path)
    path.write_text("# Optimiser\n")
    with pytest.raises(resim.ResimError, match="no table"):
        resim.chosen_row(path)
    with pytest.raises(resim.ResimError, match="printed no"):
        resim.compare(resim.chosen_row(report(tmp_path)), {"pj_per_read": 2.0})


def test_limits_bind_the_decks_corners_and_supply(tmp_path):
    bounds = search.limits()
    assert bounds["access_time"]["max"] == 15 and bounds["standby_current"]["max"] == 2
    text = search.LIMITS.read_text()
    moved = tmp_path / "limits.toml"
    moved.write_text(text.replace("at = {vdd = 1.14}", "at = {vdd = 1.08}"))
    with pytest.raises(search.SearchError, match="1.08"):
        search.limits(moved)
    with pytest.raises(search.SearchError, match="cannot read"):
        search.limits(tmp_path / "none.toml")


def test_read_columns_refuses_a_short_file(tmp_path):
    path = tmp_path / "access.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    times, waves = trials.read_columns(path, 2)
    assert times[1] == pytest.approx(1.0)
    with pytest.raises(trials.TrialError, match="columns"):
        trials.read_columns(path, 3)
    with pytest.raises(trials.TrialError, match="cannot read"):
        trials.read_columns(tmp_path / "none.txt", 2)


@pytest.mark.parametrize("hand_pj, ok", [(2.0 * 1.301, False), (2.0 * 0.699, False), (2.0 * 1.299, True),
                                         (2.0 * 0.701, True)])
def test_hand_calculation_holds_thirty_percent_both_ways(hand_pj, ok):
    assert hand.hold(hand_pj, 2.0)[1] == ok


def test_hand_calculation_refuses_a_missing_table_or_energy(tmp_path, capsys):
    assert hand.main(["--report", str(tmp_path / "none.md"), "--out", str(tmp_path / "hand")]) == 1
    assert "FAIL cannot read" in capsys.readouterr().out
    assert hand.main(["--report", str(report(tmp_path, energy="failed")), "--out", str(tmp_path / "hand")]) == 1
    assert "FAIL the chosen row has no energy" in capsys.readouterr().out
    with pytest.raises(trials.TrialError, match="no positive"):
        hand.hold(1.0, 0.0)


def test_hand_calculation_counts_the_discharged_bitlines():
    """All-1 contents discharge nothing; all-0 contents discharge every bitline of the block on each read."""
    caps = {name: {"gate": 1e-15, "drain": 1e-15} for name in ("n", "p", "pre")}
    found = trials.geometry(trials.Candidate(4, 1, 10, 1))
    ones, zeros = ([word.replace("0", c).replace("1", c) for word in found.contents.words] for c in "10")
    empty = hand.switched(dataclasses.replace(found, contents=dataclasses.replace(found.contents, words=tuple(ones))),
                          caps, (0.1e-15, 0.1e-15))
    full = hand.switched(dataclasses.replace(found, contents=dataclasses.replace(found.contents, words=tuple(zeros))),
                         caps, (0.1e-15, 0.1e-15))
    assert empty["bitlines"] == 0 and empty["trees"] == 0
    # each bitline: 64 cells of wire and contact drain, ten precharge drains and one pass-gate drain
    assert full["bitlines"] == pytest.approx(found.columns * (64 * (0.1e-15 + 1e-15) + 11e-15))
    assert {name: value for name, value in full.items() if name not in ("bitlines", "trees")} == \
        {name: value for name, value in empty.items() if name not in ("bitlines", "trees")}


def test_a_deck_that_fails_fails_the_trial(tmp_path):
    """A corner whose process section the kit lacks makes ngspice fail, and the trial with it."""
    table = {name: dict(corner, process="nokit") for name, corner in characterise.corners().items()}
    with pytest.raises(trials.TrialError):
        trials.evaluate(trials.Candidate(8, 1, 10, 1), tmp_path / "trial", reads=1, corners=table, workers=2)


def test_device_capacitances_refuse_a_short_listing(tmp_path, monkeypatch):
    corner = characterise.corners()["tt_27"]
    monkeypatch.setattr(characterise, "ngspice", lambda folder, deck: "device m.xn.msky130 m.xp.msky130\ncgg 1e-16 2e-16\n")
    with pytest.raises(trials.TrialError, match="lacks"):
        hand.device_caps(tmp_path / "caps", corner, 1.2)
    listing = "device m.xn.m1 m.xp.m1\ncgg 1e-16 2e-16\ncapbd 1e-17 1e-17\ncgdo 1e-17 1e-17\n"
    monkeypatch.setattr(characterise, "ngspice", lambda folder, deck: listing)
    with pytest.raises(trials.TrialError, match="pre"):
        hand.device_caps(tmp_path / "caps", corner, 1.2)


def test_finalists_of_the_report_hold_the_chosen_point():
    found = search.finalists()
    assert len(found) == len(trials.legal_pairs())
    assert trials.Candidate(2, 4, 10, 1) in found


def test_finalists_of_a_missing_garbled_or_empty_table_fail(tmp_path):
    report = tmp_path / "optimiser.md"
    with pytest.raises(search.SearchError, match="cannot read"):
        search.finalists(report)
    text = search.REPORT.read_text()
    report.write_text(text.replace(search.FINALS_HEAD, "## Other"))
    with pytest.raises(search.SearchError, match="no table of best points"):
        search.finalists(report)
    first = next(line for line in text.splitlines() if line.startswith("| 2 | 1 |"))
    report.write_text(text.replace(first, first.replace("| 2 | 1 |", "| two | 1 |", 1), 1))
    with pytest.raises(search.SearchError, match="garbled row"):
        search.finalists(report)
    start, top, end, lines = search._finals_table(text, report)
    report.write_text("\n".join(lines[:top + 2] + lines[end:]))
    with pytest.raises(search.SearchError, match="empty"):
        search.finalists(report)


def test_finals_text_replaces_only_the_table_of_best_points():
    text = search.REPORT.read_text()
    new = search.finals_text(text, "report", "| M | B |\n|---|---|\n| 9 | 9 |\n", "A note.")
    assert "| 9 | 9 |" in new and "A note." in new
    assert new.split(search.FINALS_HEAD)[0] == text.split(search.FINALS_HEAD)[0]
    assert new.split("## Screening trials")[1] == text.split("## Screening trials")[1]


def test_cell_areas_take_leaf_cells_only(tmp_path):
    for name in ("rom_bittile", "rom_decoder", "rom_sense"):
        shutil.copy(trials.GDS / f"{name}.gds", tmp_path / f"{name}.gds")
    areas = trials.cell_areas(tmp_path)
    assert set(areas) == {"rom_bittile", "rom_sense"}
