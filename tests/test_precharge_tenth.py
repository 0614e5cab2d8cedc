"""The precharge fault on the critical path's schematic: one finger in ten, at the datasheet timing.

Both catches are listed misses. At the datasheet setup the entered block's precharge turns on early enough that
one finger still charges the 32-cell column, and every other 1 follows a whole low phase of precharge.
"""

import concurrent.futures
import os
import shutil
import subprocess
import sys

import pytest

from goarom import characterise
from goarom.rom import access, cycles, margin, netlist, timing, timing_file

ROOT = netlist.ROOT
PATCH = ROOT / "tests" / "faults" / "precharge_tenth.patch"
CORNER = "ss_85"
VDD = 1.14


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """The schematics of a patched copy, written by the copy's own netlister."""
    copy = tmp_path_factory.mktemp("precharge_tenth")
    for folder in ("goarom", "cells", "rom"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cases", copy / "tests" / "cases")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-m", "goarom.rom.netlist", "rom/rom256x8.toml"], cwd=copy,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    assert done.returncode == 0, done.stdout + done.stderr
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    return [copy / "build" / "spice" / f"{cell}.spice" for cell in (geometry.decoder, geometry.path)]


@pytest.fixture(scope="module")
def runs(patched, tmp_path_factory):
    """The margin and access decks at the datasheet timing on the patched path, at ss 85 C and 1.14 V."""
    geometry = netlist.load(ROOT / "rom" / "rom256x8.toml")
    sheet = timing_file.load(margin.TIMING)
    bench = cycles.datasheet(sheet["setup_ns"], sheet["hold_ns"], sheet["high_ns"], sheet["low_ns"])
    corner = characterise.corners()[CORNER]
    out = tmp_path_factory.mktemp("runs")
    netlists = netlist.leaf_files() + patched

    def run(kind):
        margins = kind == "margin"
        deck = cycles.deck_text(geometry, bench, step_ns=1.0 if margins else access.STEP_NS, margins=margins,
                                waves=None if margins else access.WAVES, includes=("corner.inc", "netlists.inc"))
        folder = characterise.prepare(out / kind, corner, VDD, netlists)
        (folder / f"{kind}.sp").write_text(deck)
        log = characterise.ngspice(folder, f"{kind}.sp")
        if margins:
            return characterise.parse(log, ["mv"])
        return access.post(folder / f"{kind}.sp", folder, VDD)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = {kind: pool.submit(run, kind) for kind in ("margin", "access")}
        return {kind: future.result() for kind, future in found.items()}


def test_the_patch_leaves_one_finger_a_column(patched):
    text = patched[1].read_text()
    assert ".subckt rom256x8_path_precharge_f1_col BL PCB VDD" in text
    column = text.split(".subckt rom256x8_path_precharge_f1_col")[1].split(".ends")[0]
    assert column.count("sky130_fd_pr__pfet_01v8_lvt") == 1


@pytest.mark.xfail(strict=True, reason="listed miss, not caught: at the datasheet setup the entered block's precharge "
                                       "has time enough for one finger, so the margin on the path's schematic at ss "
                                       "85 C, 1.14 V stays at 467.5 mV")
def test_the_margin_row_catches_one_finger_in_ten(runs):
    assert runs["margin"]["mv"] < 150


@pytest.mark.xfail(strict=True, reason="listed miss, not caught: one finger in ten still charges the column before "
                                       "the wordline rises, so every word reads right on the path's schematic, as "
                                       "without the fault")
def test_the_access_bench_catches_one_finger_in_ten(runs):
    assert not all(read["right"] for read in runs["access"])
