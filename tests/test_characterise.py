from pathlib import Path

import pytest

from goarom import characterise
from goarom.characterise import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNER = {"name": "tt_27", "process": "tt", "vdd": 1.2, "temp": 27}


def test_parse_reads_printed_figures():
    text = "noise\ndelay_ps = 12.5\n  leak_na = 3e-1\nnot = a figure line\n"
    assert characterise.parse(text, ["delay_ps", "leak_na"]) == {"delay_ps": 12.5, "leak_na": 0.3}


@pytest.mark.parametrize("text, message", [
    ("delay_ps = 1\n", "printed no leak_na"),
    ("delay_ps = 1\nleak_na = fast\n", "not a number"),
    ("delay_ps = 1\ndelay_ps = 2\nleak_na = 1\n", "printed twice"),
    ("delay_ps = nan\nleak_na = 1\n", "delay_ps is nan"),
    ("delay_ps = inf\nleak_na = 1\n", "delay_ps is inf"),
])
def test_parse_refuses_missing_and_garbled_figures(text, message):
    with pytest.raises(BenchError, match=message):
        characterise.parse(text, ["delay_ps", "leak_na"])


def stand_in(tmp_path, **params):
    netlist = tmp_path / "fake.spice"
    values = "".join(f".param {name}={value}\n" for name, value in params.items())
    netlist.write_text(values + (CASES / "fake_precharge.spice").read_text())
    return netlist


@pytest.mark.parametrize("capacitances, slowest", [((10e-15, 40e-15, 20e-15, 30e-15), 1),
                                                   ((40e-15, 10e-15, 30e-15, 20e-15), 0)])
def test_precharge_bench_reports_the_slowest_column_in_either_order(tmp_path, capacitances, slowest):
    ron = 1e3
    netlist = stand_in(tmp_path, ron=ron, **{f"c{n}": value for n, value in enumerate(capacitances)})
    figures = characterise.run_deck(ROOT / "benches" / "cells" / "precharge.sp", CORNER, 1.2, tmp_path / "run",
                                    [netlist], ["charge_ps"], library=CASES / "empty_models.lib")
    # sixteen tiles hang on each bitline; RC to 90% is ln(10) time constants after the switch closes
    expected = 2.303 * ron * 16 * capacitances[slowest] * 1e12
    assert figures["charge_ps"] == pytest.approx(expected, rel=0.05)
    fastest = 2.303 * ron * 16 * min(capacitances) * 1e12
    assert figures["fastest_ps"] == pytest.approx(fastest, rel=0.1)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="no deck"):
        characterise.run_deck(tmp_path / "none.sp", CORNER, 1.2, tmp_path / "run", [], library=CASES / "empty_models.lib")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="run signoff extract first"):
        characterise.run_deck(ROOT / "benches" / "cells" / "precharge.sp", CORNER, 1.2, tmp_path / "run",
                              [tmp_path / "rom_precharge.spice"], library=CASES / "empty_models.lib")


def test_simulator_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include corner.inc\nR1 a 0\n.control\nop\necho \"x_ps = 1\"\n.endc\n.end\n")
    with pytest.raises(BenchError):
        characterise.run_deck(deck, CORNER, 1.2, tmp_path / "run", [], ["x_ps"], library=CASES / "empty_models.lib")


def test_failed_measure_fails(tmp_path):
    deck = tmp_path / "flat.sp"
    deck.write_text("flat line never crosses\n.include corner.inc\nV1 a 0 0\nR1 a 0 1k\n.control\ntran 1p 10p\n"
                    "meas tran t when v(a)=0.5 rise=1\nlet t_ps = t * 1e12\necho \"t_ps = $&t_ps\"\n.endc\n.end\n")
    with pytest.raises(BenchError):
        characterise.run_deck(deck, CORNER, 1.2, tmp_path / "run", [], ["t_ps"], library=CASES / "empty_models.lib")


def test_unknown_corner_fails(tmp_path):
    plan = [("leakage", ["predec_na"], [("tt_99", None)])]
    with pytest.raises(BenchError, match="unknown corner tt_99"):
        characterise.run_plan(plan, tmp_path, tmp_path)


def test_deck_without_cells_line_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("bare deck\n.end\n")
    with pytest.raises(BenchError, match="names no cells"):
        characterise.cells_of(deck)


def test_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="no model library"):
        characterise.model_library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        characterise.model_library()
