"""A known offset on the nfet of the far column's sense inverter must move the margin deck's trip point and margins by
the threshold shift that a DC sweep of that inverter alone gives."""

import concurrent.futures
import math
import re

import pytest

from goarom import characterise
from goarom.rom import cycles, margin, netlist, timing_file

ROOT = netlist.ROOT
GEOMETRY = ROOT / "rom" / "rom256x8.toml"
SENSE = ROOT / "cells" / "rom_sense.spice"
CORNER = "tt_27"
# the offset lowers the gate of XN0 by 100 mV, as a threshold 100 mV high would. At tt 27 C the trip point then
# moves by about 68 mV, and a tenth of that is several times the 0.3 mV to 1.1 mV that it drifts in the last ns
OFFSET_V = 0.1
TOLERANCE = 0.1
SHIFT_MIN_MV = 20.0
ONES = ("entered", "after_zero", "woken")
ZEROS = ("zero",)
FIGURES = ["trip_mv", "mv"] + [f"mv_{case}" for case in ONES + ZEROS] + [f"wrong_{case}" for case in ONES + ZEROS]
# the inverter's fixed point is read to a tenth of a millivolt
SWEEP_STEP_V = 1e-4


class OffsetError(Exception):
    pass


def sense_block(text):
    match = re.search(r"^\.subckt rom_sense (.*?)^\.ends rom_sense\s*$", text, re.M | re.S)
    if not match:
        raise OffsetError("no subcircuit rom_sense")
    return match.group(0)


def device(block, name):
    lines = [line for line in block.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise OffsetError(f"rom_sense holds {len(lines)} devices {name}, not one")
    return lines[0]


def offset_cell(text, offset):
    """A copy of rom_sense named rom_sense_offset whose XN0 sees its gate offset volts below SN."""
    block = sense_block(text)
    nfet = device(block, "XN0").split()
    if nfet[2] != "SN":
        raise OffsetError(f"the gate of XN0 is {nfet[2]}, not SN")
    gated = " ".join(nfet[:2] + ["SNOFF"] + nfet[3:])
    block = block.replace(device(block, "XN0"), f"{gated}\nVOFFSET SN SNOFF dc {offset:g}")
    block = re.sub(r"^\.subckt rom_sense ", ".subckt rom_sense_offset ", block, flags=re.M)
    block = re.sub(r"^\.ends rom_sense\b", ".ends rom_sense_offset", block, flags=re.M)
    return "* rom_sense with an offset in series with the gate of XN0, written by tests/test_margin_offset.py\n" + block


def offset_path(text, bit):
    """The path netlist with the sense cell of one bit swapped for the offset copy."""
    pattern = re.compile(rf"^(XSENSE{bit} .*) rom_sense$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise OffsetError(f"the path holds {len(found)} instances XSENSE{bit} of rom_sense, not one")
    return pattern.sub(r"\1 rom_sense_offset", text)


def inverter_deck(text, offset):
    """XN0 and XP0 of rom_sense alone, twice, the second with the offset, under one swept input each."""
    block = sense_block(text)
    nfet, pfet = device(block, "XN0").split(), device(block, "XP0").split()
    plain = [" ".join(["XN0", "so", "sn", "vss", "vss"] + nfet[5:]),
             " ".join(["XP0", "so", "sn", "vdd", "vdd"] + pfet[5:])]
    shifted = [" ".join(["XN1", "sox", "snx", "vss", "vss"] + nfet[5:]),
               " ".join(["XP1", "sox", "sn", "vdd", "vdd"] + pfet[5:])]
    return "\n".join([
        "switching threshold of the sense inverter with and without an offset on its nfet gate",
        ".include corner.inc",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vin sn 0 0",
        *plain,
        f"Voffset sn snx dc {offset:g}",
        *shifted,
        ".options klu",
        ".control",
        "set num_threads=1",
        "let supply = @vdd[dc]",
        f"dc vin 0 $&supply {SWEEP_STEP_V:g}",
        "let gap = v(so) - v(sn)",
        "let gapx = v(sox) - v(sn)",
        "meas dc threshold when gap=0",
        "meas dc threshold_offset when gapx=0",
        "let threshold_mv = threshold * 1000",
        "let threshold_offset_mv = threshold_offset * 1000",
        'echo "threshold_mv = $&threshold_mv"',
        'echo "threshold_offset_mv = $&threshold_offset_mv"',
        ".endc",
        ".end",
        "",
    ])


def thresholds(folder, corner, offset):
    """The switching threshold of the inverter alone, without and with the offset, in mV."""
    folder = characterise.prepare(folder, corner, corner["vdd"], [])
    (folder / "inverter.sp").write_text(inverter_deck(SENSE.read_text(), offset))
    figures = characterise.parse(characterise.ngspice(folder, "inverter.sp"), ["threshold_mv", "threshold_offset_mv"])
    return figures["threshold_mv"], figures["threshold_offset_mv"]


def margin_deck(geometry):
    sheet = timing_file.load(margin.TIMING)
    timing = cycles.datasheet(sheet["setup_ns"], sheet["hold_ns"], sheet["high_ns"], sheet["low_ns"])
    return cycles.deck_text(geometry, timing, includes=("corner.inc", "netlists.inc"))


def run_margin(folder, corner, netlists, deck):
    folder = characterise.prepare(folder, corner, corner["vdd"], netlists)
    (folder / "margin.sp").write_text(deck)
    return characterise.parse(characterise.ngspice(folder, "margin.sp"), FIGURES)


def judge(plain, offset, shift, tolerance=TOLERANCE):
    """Every way in which the offset run fails to move by the shift; figures are parsed dicts of both runs."""
    if not (math.isfinite(shift) and abs(shift) >= SHIFT_MIN_MV):
        raise OffsetError(f"a threshold shift of {shift} mV is too small to judge against the run's noise")
    for figures in (plain, offset):
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise OffsetError(f"no {', '.join(missing)}")
    misses = [f"{run} run reads {case} wrong" for run, figures in (("plain", plain), ("offset", offset))
              for case in ONES + ZEROS if figures[f"wrong_{case}"]]
    expected = {"trip_mv": shift}
    expected.update({f"mv_{case}": -shift for case in ONES})
    expected.update({f"mv_{case}": shift for case in ZEROS})
    for name, want in expected.items():
        moved = offset[name] - plain[name]
        if abs(moved - want) > tolerance * abs(want):
            misses.append(f"{name} moved {moved:.2f} mV, not {want:.2f} mV within {tolerance:.0%}")
    return misses


@pytest.fixture(scope="module")
def geometry():
    return netlist.load(GEOMETRY)


# netlist edits

def test_the_offset_copy_moves_only_the_gate_of_xn0():
    text = SENSE.read_text()
    copy = offset_cell(text, OFFSET_V)
    assert ".subckt rom_sense_offset SN PCS MEN CLKB Q VDD VSS" in copy
    assert ".ends rom_sense_offset" in copy
    assert "VOFFSET SN SNOFF dc 0.1" in copy
    assert re.search(r"^XN0 SO SNOFF VSS VSS ", copy, re.M)
    assert ".subckt rom_sense_nand2" not in copy
    plain = sense_block(text).splitlines()
    copied = copy.splitlines()[1:]
    kept = [line for line in copied[1:-1] if not line.startswith(("XN0 ", "VOFFSET "))]
    assert kept == [line for line in plain[1:-1] if not line.startswith("XN0 ")]


def test_a_sense_cell_without_one_xn0_fails():
    text = SENSE.read_text().replace("\nXN0 ", "\nXN9 ")
    with pytest.raises(OffsetError, match="0 devices XN0"):
        offset_cell(text, OFFSET_V)


def test_only_the_far_sense_instance_is_swapped(geometry):
    text = netlist.cells_of(geometry)[geometry.path]
    bit = geometry.farthest()[1] // geometry.split.split
    swapped = offset_path(text, bit)
    assert swapped.count("rom_sense_offset") == 1
    assert re.search(rf"^XSENSE{bit} SENSE_TP .* rom_sense_offset$", swapped, re.M)
    with pytest.raises(OffsetError, match="0 instances"):
        offset_path(text, geometry.bits)


# judging

def figures_of(trip, one, zero):
    found = {"trip_mv": trip, "mv": min(one, zero)}
    found.update({f"mv_{case}": one for case in ONES})
    found.update({f"mv_{case}": zero for case in ZEROS})
    found.update({f"wrong_{case}": 0.0 for case in ONES + ZEROS})
    return found


PLAIN = figures_of(672.0, 528.0, 674.0)


def test_moves_equal_to_the_shift_pass():
    assert judge(PLAIN, figures_of(712.0, 488.0, 714.0), 40.0) == []
    assert judge(PLAIN, figures_of(632.0, 568.0, 634.0), -40.0) == []


@pytest.mark.parametrize("trip, one, zero, names", [
    (716.5, 488.0, 714.0, ["trip_mv"]),
    (707.5, 488.0, 714.0, ["trip_mv"]),
    (712.0, 483.5, 714.0, [f"mv_{case}" for case in ONES]),
    (712.0, 492.5, 714.0, [f"mv_{case}" for case in ONES]),
    (712.0, 488.0, 718.5, ["mv_zero"]),
    (712.0, 488.0, 709.5, ["mv_zero"]),
])
def test_a_move_just_past_a_tenth_fails(trip, one, zero, names):
    assert [miss.split()[0] for miss in judge(PLAIN, figures_of(trip, one, zero), 40.0)] == names


def test_one_case_off_fails_alone():
    offset = figures_of(712.0, 488.0, 714.0)
    offset["mv_after_zero"] = 500.0
    assert [miss.split()[0] for miss in judge(PLAIN, offset, 40.0)] == ["mv_after_zero"]


def test_a_move_just_inside_a_tenth_passes():
    assert judge(PLAIN, figures_of(715.5, 484.5, 710.5), 40.0) == []


def test_margins_that_move_the_wrong_way_fail():
    misses = judge(PLAIN, figures_of(712.0, 568.0, 634.0), 40.0)
    assert [miss.split()[0] for miss in misses] == [f"mv_{case}" for case in ONES + ZEROS]


def test_a_wrong_read_fails():
    offset = figures_of(712.0, 488.0, 714.0)
    offset["wrong_woken"] = 1.0
    assert judge(PLAIN, offset, 40.0) == ["offset run reads woken wrong"]


def test_a_small_shift_cannot_be_judged():
    with pytest.raises(OffsetError, match="too small"):
        judge(PLAIN, PLAIN, 5.0)
    with pytest.raises(OffsetError, match="too small"):
        judge(PLAIN, PLAIN, math.nan)


def test_a_missing_figure_fails():
    offset = figures_of(712.0, 488.0, 714.0)
    del offset["mv"]
    with pytest.raises(OffsetError, match="no mv"):
        judge(PLAIN, offset, 40.0)


def test_a_missing_or_garbled_mv_in_the_log_fails():
    log = "\n".join(f"{name} = {value}" for name, value in figures_of(712.0, 488.0, 714.0).items() if name != "mv")
    with pytest.raises(characterise.BenchError, match="printed no mv"):
        characterise.parse(log, FIGURES)
    with pytest.raises(characterise.BenchError, match="not a number"):
        characterise.parse(log + "\nmv = 48.8.1\n", FIGURES)
    with pytest.raises(characterise.BenchError, match="nan"):
        characterise.parse(log + "\nmv = nan\n", FIGURES)


def test_an_unsettled_trip_point_prints_no_mv(geometry):
    """The deck prints mv only under its settling test, so a drifting trip point reaches judge as a missing mv."""
    deck = margin_deck(geometry)
    assert re.search(r'^if drift gt \S+\n  echo "the trip point moved .*\nelse\n  if open gt 0\n.*\n  else\n'
                     r'    echo "mv = \$&mv"\n  end\nend$', deck, re.M)


# the runs

def test_an_offset_on_the_sense_nfet_moves_the_margin_by_the_threshold_shift(geometry, tmp_path):
    corner = characterise.corners()[CORNER]
    bit = geometry.farthest()[1] // geometry.split.split
    cells = netlist.cells_of(geometry)
    plain_files, offset_files = [], []
    for cell in (geometry.decoder, geometry.path):
        plain_files.append(tmp_path / f"{cell}.spice")
        plain_files[-1].write_text(cells[cell])
    offset_files = [plain_files[0], tmp_path / "rom256x8_path_offset.spice", tmp_path / "rom_sense_offset.spice"]
    offset_files[1].write_text(offset_path(cells[geometry.path], bit))
    offset_files[2].write_text(offset_cell(SENSE.read_text(), OFFSET_V))
    deck = margin_deck(geometry)
    leaves = netlist.leaf_files()

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        plain = pool.submit(run_margin, tmp_path / "plain", corner, leaves + plain_files, deck)
        offset = pool.submit(run_margin, tmp_path / "offset", corner, leaves + offset_files, deck)
        plain, offset = plain.result(), offset.result()
    threshold, shifted = thresholds(tmp_path / "inverter", corner, OFFSET_V)

    assert abs(plain["trip_mv"] - threshold) < TOLERANCE * (shifted - threshold)
    assert judge(plain, offset, shifted - threshold) == []
