from pathlib import Path

import pytest

from goarom.rom import cycles, netlist, timing


def log(**figures):
    return "\n".join(f"{name} = {value}" for name, value in figures.items()) + "\n"


def passing(**extra):
    figures = {"mv_entered": 300, "wrong_entered": 0, "mv": 300}
    figures.update(extra)
    return log(**figures)


def test_step_passes_on_right_words_and_margin():
    assert timing.verdict(passing(), ["entered"])[:2] == (True, 300)


def test_step_fails_just_under_the_margin():
    passes, least, why = timing.verdict(passing(mv_entered=149.9), ["entered"])
    assert not passes and least == pytest.approx(149.9) and "margin" in why[0]
    assert timing.verdict(passing(mv_entered=150.0), ["entered"])[0]


def test_step_fails_on_a_wrong_word_whatever_its_margin():
    passes, _, why = timing.verdict(passing(wrong_entered=1), ["entered"])
    assert not passes and why == ["entered reads wrong"]


def test_least_margin_of_two_cases_in_both_orders():
    first = log(mv_zero=200, wrong_zero=0, mv_after_zero=180, wrong_after_zero=0, mv=180)
    second = log(mv_zero=180, wrong_zero=0, mv_after_zero=200, wrong_after_zero=0, mv=180)
    assert timing.verdict(first, ["zero", "after_zero"])[1] == 180
    assert timing.verdict(second, ["zero", "after_zero"])[1] == 180


def test_step_without_a_read_fails_as_a_step():
    text = log(wrong_entered=1) + "entered: MEN does not fall through half the supply between 18 ns and 22 ns\n"
    passes, least, why = timing.verdict(text + "no mv: MEN did not fall in 1 cases\n", ["entered"])
    assert not passes and least == float("-inf") and why == ["entered: MEN does not fall"]
    # without the deck's own account of the missing case the run is garbled
    with pytest.raises(timing.TimingError, match="did not settle"):
        timing.verdict(text, ["entered"])


def test_a_step_tolerates_only_the_failed_measures_of_men():
    import re
    assert not re.search(timing.STEP_TROUBLE, "Error: measure  men_entered  when(WHEN) : out of interval", re.I)
    assert re.search(timing.STEP_TROUBLE, "Error: measure  bl_entered failed", re.I)
    assert re.search(timing.STEP_TROUBLE, "Warning: singular matrix:  check node clkp", re.I)


@pytest.mark.parametrize("text, message", [
    (log(wrong_entered=0, mv=1), "printed no mv_entered"),
    (log(mv_entered=300, wrong_entered=0), "did not settle"),
    (log(mv_entered="", wrong_entered=0, mv=1), "printed no mv_entered"),
    (log(mv_entered="nan", wrong_entered=0, mv=1), "mv_entered is nan"),
    (log(mv_entered="1x", wrong_entered=0, mv=1), "not a number"),
    (log(mv_entered=1, wrong_entered=0, mv=1) + "mv = 2\n", "printed twice"),
])
def test_garbled_or_missing_figures_fail(text, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.verdict(text, ["entered"])


def test_bisection_finds_the_threshold_within_its_steps():
    calls = []

    def run(value):
        calls.append(value)
        return value >= 4.3, ""
    found, trail = timing.bisect(run, 2.0, 8.0, steps=6)
    assert len(calls) == 7 and calls[0] == 8.0
    assert 4.3 <= found <= 4.3 + 6.0 / 64
    assert all(passes == (value >= 4.3) for value, passes, _ in trail)


def test_bisection_with_a_negative_range():
    found, _ = timing.bisect(lambda value: (value >= -1.7, ""), -5.0, 1.0, steps=6)
    assert -1.7 <= found <= -1.7 + 6.0 / 64


def test_bisection_fails_when_the_safe_end_fails():
    with pytest.raises(timing.TimingError, match="safe end 8 ns fails"):
        timing.bisect(lambda value: (False, "reads wrong"), 2.0, 8.0)


def test_bisection_refuses_reversed_bounds():
    with pytest.raises(timing.TimingError, match="not increasing"):
        timing.bisect(lambda value: (True, ""), 8.0, 2.0)


@pytest.mark.parametrize("found, sheet", [(4.31, 4.8), (1.0, 1.2), (0.0, 0.2), (-1.7, -1.5), (8.0, 8.8), (3.6, 4.0)])
def test_guard_band(found, sheet):
    assert timing.guarded(found) == pytest.approx(sheet)


def result(search, corner, value):
    return {"search": search, "corner": corner, "found_ns": value}


def every(values):
    return [result(name, corner, value) for name, pair in values.items() for corner, value in zip(timing.CORNERS, pair)]


def test_datasheet_takes_the_worse_corner_in_either_order():
    values = {"setup": (4.0, 4.5), "enable_setup": (4.2, 3.0), "high": (6.0, 5.0), "low": (3.0, 3.5),
              "hold": (-2.0, -1.0), "enable_hold": (-0.5, 0.3)}
    sheet = timing.datasheet(every(values))
    swapped = timing.datasheet(every({name: pair[::-1] for name, pair in values.items()}))
    assert sheet == swapped
    assert sheet["setup_ns"] == pytest.approx(5.0)
    assert sheet["high_ns"] == pytest.approx(6.6)
    assert sheet["low_ns"] == pytest.approx(3.9)
    assert sheet["hold_ns"] == 0.0
    assert sheet["enable_hold_ns"] == pytest.approx(0.5)


def test_datasheet_needs_every_search():
    with pytest.raises(timing.TimingError, match="enable_hold"):
        timing.datasheet([result(name, "ss_85", 1.0) for name in ("setup", "enable_setup", "high", "low", "hold")])


def test_each_search_moves_its_own_phase():
    assert timing.BY_NAME["setup"].timing(4.0).setup_ns == 4.0
    assert timing.BY_NAME["high"].timing(4.0).high_ns == 4.0
    assert timing.BY_NAME["low"].timing(4.0).low_ns == 4.0
    assert timing.BY_NAME["hold"].timing(-2.0).hold_ns == -2.0
    assert timing.BY_NAME["enable_hold"].timing(-1.0).enable_hold_ns == -1.0
    for search in timing.SEARCHES:
        low, high = search.bounds
        for value in (low, high):
            assert isinstance(search.timing(value), cycles.Timing)


def test_flat_names_for_the_raw_extraction():
    assert timing.flat("Btp tp 0 v=v(xdut.xsense7.so)") == "Btp tp 0 v=v(xdut.xsense7_so)"
    assert timing.flat(".ic v(xdut.bl3_0)=0") == ".ic v(xdut.bl3_0)=0"


def test_search_decks_hold_only_their_cases():
    geometry = netlist.load(netlist.ROOT / "rom" / "rom256x8.toml")
    search = timing.BY_NAME["enable_setup"]
    deck = cycles.deck_text(geometry, search.timing(4.0), search.cases)
    assert deck.count("\ntran ") == 1 and "mv_woken" in deck and "mv_entered" not in deck


def sample_results():
    values = {"setup": (4.6, 4.2), "enable_setup": (4.8, 4.5), "high": (8.0, 8.2), "low": (2.6, 2.4),
              "hold": (-4.9, -4.6), "enable_hold": (-1.3, -1.2)}
    results = []
    for name, pair in values.items():
        for corner, value in zip(timing.CORNERS, pair):
            trail = [{"ns": 9.0, "passes": True, "least_mv": 400.0, "why": []},
                     {"ns": value - 0.1, "passes": False, "least_mv": -200.0, "why": ["x"]},
                     {"ns": value, "passes": True, "least_mv": 300.0, "why": []}]
            results.append({"search": name, "corner": corner, "found_ns": value, "trail": trail})
    return results


def confirmed(cq_85=2.8, cq_m40=3.1, right=True):
    def reads(cq):
        return [{"case": "zero", "right": right, "t_aq_ns": 14.4 + cq, "t_cq_ns": cq},
                {"case": "entered", "right": True, "t_aq_ns": 14.0 + cq, "t_cq_ns": cq - 0.2}]
    return [{"corner": "ss_85", "kind": "access", "reads": reads(cq_85)},
            {"corner": "ss_85", "kind": "margin", "mv": 468.7, "passes": True, "why": []},
            {"corner": "ss_m40", "kind": "access", "reads": reads(cq_m40)},
            {"corner": "ss_m40", "kind": "margin", "mv": 490.5, "passes": True, "why": []}]


def test_clock_to_q_is_the_slowest_read_in_either_order():
    assert timing.clock_q(confirmed(2.8, 3.1)) == pytest.approx(3.1)
    assert timing.clock_q(confirmed(3.1, 2.8)) == pytest.approx(3.1)


def test_a_wrong_read_at_the_datasheet_timing_fails():
    with pytest.raises(timing.TimingError, match="read wrong: zero"):
        timing.clock_q(confirmed(right=False))


def test_report_and_timing_file():
    results = sample_results()
    sheet = timing.datasheet(results)
    sheet["clock_q_ns"] = timing.clock_q(confirmed())
    text = timing.report_text(results, sheet, confirmed(), "A note.", Path("out"))
    assert "| setup_ns | 5.3 | enable_setup at ss_m40, 4.8000 ns |" in text
    assert "| high | ss_85 | 8.2000 | 8.1000 | 3 | high_ss_85 |" in text
    assert "| ss_85 | 17.200 | 2.800 | 468.7 |" in text
    toml = timing.toml_text(sheet)
    assert "setup_ns = 5.30\n" in toml and "hold_ns = 0.00\n" in toml and "clock_q_ns = 3.10\n" in toml


def test_failed_search_fails_the_datasheet():
    results = sample_results()
    results[0] = {"search": "setup", "corner": "ss_m40", "error": "the safe end 8 ns fails"}
    with pytest.raises(timing.TimingError, match="setup at ss_m40: the safe end"):
        timing.datasheet(results)


def write_step(folder, name, value, text):
    folder.mkdir(parents=True)
    (folder / "step.sp").write_text(f"title\n* {name} search at {value:g} ns\n")
    (folder / "run.log").write_text(text)


def test_collect_reads_the_steps_back(tmp_path):
    values = [8.0, 5.0, 3.5, 4.25, 4.625, 4.4375, 4.53125]
    for n, value in enumerate(values, 1):
        text = passing() if value >= 4.5 else log(mv_entered=-300, wrong_entered=0, mv=-300)
        write_step(tmp_path / "setup_ss_85" / f"step{n}", "setup", value, text)
    result, = timing.collect(tmp_path, ["setup"], ["ss_85"])
    assert result["found_ns"] == 4.53125
    assert [step["passes"] for step in result["trail"]] == [True, True, False, False, True, False, True]


def test_collect_fails_on_a_short_or_garbled_search(tmp_path):
    write_step(tmp_path / "setup_ss_85" / "step1", "setup", 8.0, passing())
    with pytest.raises(timing.TimingError, match="1 steps of 7"):
        timing.collect(tmp_path, ["setup"], ["ss_85"])
    with pytest.raises(timing.TimingError, match="no steps"):
        timing.collect(tmp_path, ["high"], ["ss_85"])
    (tmp_path / "setup_ss_85" / "step1" / "step.sp").write_text("title\n")
    with pytest.raises(timing.TimingError, match="names no searched value"):
        timing.collect(tmp_path, ["setup"], ["ss_85"])


def test_leak_section():
    leaks = [{"corner": "sf_85", "vdd": 1.2, "max_high_us": None, "held_us": 100.0, "trip_mv": 556.8,
              "end_margin_mv": 333.2, "least_margin_mv": 333.2, "analysis_s": 190.0},
             {"corner": "ff_85", "vdd": 1.2, "max_high_us": 42.0, "held_us": 100.0, "trip_mv": 652.2,
              "end_margin_mv": 120.0, "least_margin_mv": 120.0, "analysis_s": 193.0}]
    text = timing.leak_text(leaks)
    assert "| sf_85 | 1.2 | 556.8 | longer than the run of 100 us | 333.2 | 333.2 | 190 |" in text
    assert "| ff_85 | 1.2 | 652.2 | 42 us |" in text
    assert timing.leak_text([]) == ""
    with pytest.raises(timing.TimingError, match="cannot be read"):
        timing.leak_text([{"corner": "sf_85"}])
