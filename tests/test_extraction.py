"""The comparison of C-only and RC runs: strobe levels, words, figures, and run folders that must fail."""

import dataclasses
import re

import numpy as np
import pytest

from goarom.rom import extraction, netlist, pattern

ROOT = netlist.ROOT
CASES = ROOT / "tests" / "cases"
DECK = "tests/cases/extraction_pattern.sp"
BENCH = dataclasses.replace(extraction.BENCHES["pattern"], deck=DECK)
ORDER = [0, 6, 1, 3]
PERIOD = 10e-9
VDD = 1.2


@pytest.fixture(scope="module")
def words():
    return netlist.load(ROOT / "rom" / "rom16x16.toml").contents.words


def waves(words, changes=()):
    """Q as the pattern bench shows it, with (read, pin, volts) held around that read's strobe."""
    times = np.arange(0, 50.5e-9 + 1e-13, 0.1e-9)
    outputs = np.zeros((8, len(times)))
    for n, address in enumerate(ORDER):
        span = (times >= (n + 1) * PERIOD + 1e-9) & (times < (n + 2) * PERIOD + 1e-9)
        for j, char in enumerate(words[address]):
            outputs[7 - j, span] = VDD if char == "1" else 0.0
    for read, pin, volts in changes:
        strobe = extraction.strobe_time(read, PERIOD)
        outputs[pin, np.abs(times - strobe) < 0.5e-9] = volts
    return times, outputs


def run_folder(out, extraction_name, words, changes=(), errors=0, rows=None):
    folder = out / f"pattern_{extraction_name}"
    ran_deck(folder, BENCH)
    case = extraction.case_folder(folder, BENCH)
    times, outputs = waves(words, changes)
    columns = []
    for output in outputs:
        columns += [times, output]
    np.savetxt(case / "pattern.txt", np.column_stack(columns))
    values = rows if rows is not None else {"pattern_errors": errors, "pattern_words": len(ORDER)}
    write_values(folder, values)
    return folder


def write_values(folder, values, where="tt_27"):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},words,layout" for row, value in values.items()]
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def compare_levels(tmp_path, words, c_changes=(), rc_changes=(), c_errors=0, rc_errors=0):
    run_folder(tmp_path, "c", words, c_changes, c_errors)
    run_folder(tmp_path, "rc", words, rc_changes, rc_errors)
    return extraction.compare(BENCH, tmp_path)


def line_of(result, start):
    found = [line for line in result.lines if line.strip().startswith(start)]
    assert len(found) == 1, result.lines
    return found[0]


# strobe levels

def test_equal_runs_pass(tmp_path, words):
    result = compare_levels(tmp_path, words)
    assert result.passed, result.lines
    assert "4 of 4" in line_of(result, "words read right")


@pytest.mark.parametrize("millivolts, passed", [(49.9, True), (50.1, False)])
def test_level_difference_either_side_of_50_mv(tmp_path, words, millivolts, passed):
    level = VDD - millivolts / 1000 if words[6][7 - 2] == "1" else millivolts / 1000
    result = compare_levels(tmp_path, words, c_changes=[(1, 2, level)])
    assert result.passed is passed, result.lines
    assert f"{millivolts:.2f} mV at word 6 Q2" in line_of(result, "worst Q difference")


@pytest.mark.parametrize("first, second", [((1, 2, 0.03), (3, 5, 0.04)), ((3, 5, 0.04), (1, 2, 0.03))])
def test_worst_level_is_the_largest_wherever_it_stands(first, second):
    c_only = np.zeros((4, 8))
    rc = c_only.copy()
    for read, pin, volts in (first, second):
        rc[read, pin] = volts
    assert extraction.worst_level(c_only, rc) == (pytest.approx(0.04), 3, 5)
    assert extraction.worst_level(rc, c_only) == (pytest.approx(0.04), 3, 5)


@pytest.mark.parametrize("order", ["c_first", "rc_first"])
def test_worst_place_is_printed(tmp_path, words, order):
    """Two bits off by 30 mV and 40 mV, one on each run, in both orders."""
    small = (0, 1, 0.03 if words[0][7 - 1] == "0" else VDD - 0.03)
    large = (2, 4, 0.04 if words[1][7 - 4] == "0" else VDD - 0.04)
    c_changes, rc_changes = ([small], [large]) if order == "c_first" else ([large], [small])
    result = compare_levels(tmp_path, words, c_changes, rc_changes)
    assert result.passed, result.lines
    assert "40.00 mV at word 1 Q4 (read 2;" in line_of(result, "worst Q difference")


def test_a_word_right_on_one_run_and_wrong_on_the_other_fails(tmp_path, words):
    """Q3 of word 1 sits 10 mV either side of the judge's 80% line, so the levels agree and the words do not."""
    assert words[1][7 - 3] == "1"
    result = compare_levels(tmp_path, words, c_changes=[(2, 3, 0.8 * VDD + 0.005)],
                            rc_changes=[(2, 3, 0.8 * VDD - 0.005)], rc_errors=1)
    assert not result.passed
    assert line_of(result, "words read right").endswith("words 1 differ: FAIL")
    assert "RC 3 of 4" in line_of(result, "words read right")
    assert line_of(result, "worst Q difference").endswith("PASS")


def test_strobe_is_the_judges(words):
    """Levels held right only within 0.5 ns of each strobe still read right, so the strobe time is the judge's."""
    times, outputs = waves(words)
    wrong = np.where(outputs > VDD / 2, 0.0, VDD)
    for n in range(len(ORDER)):
        near = np.abs(times - extraction.strobe_time(n, PERIOD)) < 0.5e-9
        wrong[:, near] = outputs[:, near]
    assert pattern.judge(words, ORDER, PERIOD, times, list(wrong), VDD) == (0, 4)
    assert pattern.judge(words, ORDER, PERIOD, times + 1e-9, list(wrong), VDD)[0] == 4


def test_post_count_that_disagrees_with_the_waves_fails(tmp_path, words):
    result = compare_levels(tmp_path, words, c_errors=1)
    assert not result.passed
    assert "post counted 1 errors, but its waveforms hold 0" in result.lines[1]


# broken run folders

def test_missing_waves_fail(tmp_path, words):
    run_folder(tmp_path, "c", words)
    rc = run_folder(tmp_path, "rc", words)
    (extraction.case_folder(rc, BENCH) / "pattern.txt").unlink()
    result = extraction.compare(BENCH, tmp_path)
    assert not result.passed
    assert "cannot read the waveforms" in result.lines[1]


def test_missing_run_folder_fails(tmp_path, words):
    run_folder(tmp_path, "rc", words)
    result = extraction.compare(BENCH, tmp_path)
    assert not result.passed
    assert "cannot read" in result.lines[1]


@pytest.mark.parametrize("damage", ["garbled", "short"])
def test_garbled_or_short_wave_line_fails(tmp_path, words, damage):
    run_folder(tmp_path, "c", words)
    rc = run_folder(tmp_path, "rc", words)
    path = extraction.case_folder(rc, BENCH) / "pattern.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    lines[200] = " ".join(fields[:3] + ["1.2e+0x"] + fields[4:]) if damage == "garbled" else " ".join(fields[:-1])
    path.write_text("\n".join(lines) + "\n")
    result = extraction.compare(BENCH, tmp_path)
    assert not result.passed
    assert "cannot read the waveforms" in result.lines[1]


def test_run_cut_before_the_last_strobe_fails(tmp_path, words):
    run_folder(tmp_path, "c", words)
    rc = run_folder(tmp_path, "rc", words)
    path = extraction.case_folder(rc, BENCH) / "pattern.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:480]) + "\n")
    result = extraction.compare(BENCH, tmp_path)
    assert not result.passed
    assert "before the last strobe" in result.lines[1]


def test_energy_run_of_another_deck_fails(tmp_path):
    bench = extraction.BENCHES["energy"]
    for name in ("c", "rc"):
        folder = extraction.run_folder(tmp_path, bench, name)
        ran_deck(folder, bench)
        write_values(folder, {"read_energy": 1.0})
    path = extraction.case_folder(extraction.run_folder(tmp_path, bench, "c"), bench) / "run.sp"
    path.write_text(path.read_text().replace("Ven en 0 {vdd}", "Ven en 0 0"))
    result = extraction.compare(bench, tmp_path)
    assert not result.passed
    assert "lacks the line 'Ven en 0 {vdd}'" in result.lines[1]


def test_run_of_another_deck_fails(tmp_path, words):
    run_folder(tmp_path, "c", words)
    rc = run_folder(tmp_path, "rc", words)
    path = extraction.case_folder(rc, BENCH) / "run.sp"
    path.write_text(re.sub(r"^tran .*$", "tran 1000p 40.5n", path.read_text(), flags=re.M))
    result = extraction.compare(BENCH, tmp_path)
    assert not result.passed
    assert "is not a run of" in result.lines[1]


def test_values_without_the_post_figures_fail(tmp_path, words):
    run_folder(tmp_path, "c", words)
    run_folder(tmp_path, "rc", words, rows={"pattern_words": 4})
    result = extraction.compare(BENCH, tmp_path)
    assert not result.passed
    assert "no pattern_errors at tt_27" in result.lines[1]


# energy and standby figures

def figure_folders(tmp_path, name, c_only, rc, where="tt_27"):
    bench = extraction.BENCHES[name]
    for extraction_name, value in (("c", c_only), ("rc", rc)):
        folder = extraction.run_folder(tmp_path, bench, extraction_name)
        ran_deck(folder, bench)
        if value is not None:
            write_values(folder, {bench.rows[0]: value}, where)
    return extraction.compare(bench, tmp_path)


def ran_deck(folder, bench):
    """The committed deck as signoff runs it: its own title and corner lines first, and inner nets renamed."""
    case = extraction.case_folder(folder, bench)
    case.mkdir(parents=True)
    deck = (ROOT / bench.deck).read_text().split("\n", 1)[1]
    deck = re.sub(r"v\(xdut\.(\w+)\.(\w+)\)", r"v(xdut.\1_\2)", deck)
    (case / "run.sp").write_text(f"* run at tt, 1.2 V, 27 C\n.option seed=1 klu\n{deck}")


@pytest.mark.parametrize("name", ["energy", "standby"])
@pytest.mark.parametrize("c_only, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_figure_either_side_of_5_percent_both_ways(tmp_path, name, c_only, passed):
    result = figure_folders(tmp_path, name, c_only, 1.0)
    assert result.passed is passed, result.lines
    assert line_of(result, extraction.BENCHES[name].figure).endswith("PASS" if passed else "FAIL")


def test_percent_is_of_the_rc_figure():
    assert extraction.percent(1.14, 1.2) == pytest.approx(5.0)
    assert extraction.percent(1.2, 1.14) == pytest.approx(0.06 / 1.14 * 100)


def test_reported_percent_matches_a_hand_calculation(tmp_path):
    """1.2345 pJ against 1.3 pJ: 0.0655 / 1.3 = 5.038%, just past the bound."""
    result = figure_folders(tmp_path, "energy", 1.2345, 1.3)
    assert not result.passed
    assert "C-only 1.2345, RC 1.3, |RC - C| / RC 5.04%" in line_of(result, "pj_per_read")


def test_standby_run_with_renamed_inner_nets_is_the_committed_deck(tmp_path):
    result = figure_folders(tmp_path, "standby", 1.0, 1.0)
    assert result.passed, result.lines
    ran = extraction.case_folder(tmp_path / "standby_c", extraction.BENCHES["standby"]) / "run.sp"
    assert "v(xdut.xctrl_enh)=0" in ran.read_text()


@pytest.mark.parametrize("name", ["energy", "standby"])
def test_run_folder_without_the_figure_fails(tmp_path, name):
    result = figure_folders(tmp_path, name, 1.0, None)
    assert not result.passed
    assert "cannot read" in result.lines[1] and "values.csv" in result.lines[1]


def test_values_of_other_rows_fail(tmp_path):
    bench = extraction.BENCHES["energy"]
    for name in ("c", "rc"):
        folder = extraction.run_folder(tmp_path, bench, name)
        ran_deck(folder, bench)
        write_values(folder, {"standby_current": 1.0})
    result = extraction.compare(bench, tmp_path)
    assert not result.passed
    assert "no read_energy at tt_27" in result.lines[1]


def test_figure_at_another_corner_fails(tmp_path):
    result = figure_folders(tmp_path, "energy", 1.0, 1.0, where="ss_85")
    assert not result.passed
    assert "no read_energy at tt_27" in result.lines[1]


@pytest.mark.parametrize("value", ["nan", "1.0x", "0", "-1.0"])
def test_garbled_or_unusable_rc_figure_fails(tmp_path, value):
    result = figure_folders(tmp_path, "standby", 1.0, value)
    assert not result.passed
    assert "cannot compare" in result.lines[1]


# the run step

def test_rc_energy_runs_first():
    runs = [(bench.name, name) for bench, name in extraction.plan(["standby", "read", "energy", "pattern"])]
    assert runs[0] == ("energy", "rc")
    assert [name for _, name in runs] == ["rc"] * 4 + ["c"] * 4


def test_each_run_has_its_own_folder(tmp_path):
    line = extraction.command(extraction.BENCHES["read"], "rc", tmp_path)
    assert line == ["signoff", "sim", "signoff/rom256x8.toml", "read", "--corner", "ss_85", "-D", "extraction=rc",
                    "-j", "1", "--out", str(tmp_path / "read_rc")]


def test_committed_decks_exist():
    for bench in extraction.BENCHES.values():
        assert (ROOT / bench.deck).is_file()


@pytest.mark.parametrize("code", [0, 3])
def test_run_records_each_signoff_exit_and_time(tmp_path, monkeypatch, capsys, code):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "signoff"
    fake.write_text(f"#!/bin/sh\nexit {code}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    assert extraction.run(["standby"], tmp_path, 2) == (2 if code else 0)
    record = (tmp_path / "standby_rc" / extraction.TIMES).read_text()
    assert f"exit: {code}\n" in record and "cpu_s: " in record
    assert "--out " + str(tmp_path / "standby_rc") in record
    assert ("FAILED (exit 3)" in capsys.readouterr().out) is bool(code)


def test_run_without_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert extraction.run(["standby"], tmp_path, 1) == 2
    assert "cannot start signoff" in capsys.readouterr().out
