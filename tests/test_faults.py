import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from goarom import tech

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def copy_of_project(folder):
    for part in ("goarom", "cells", "rom"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_deliberate_and_applies(tmp_path, patch):
    assert "deliberate test bug" in patch.read_text().split("\n", 1)[0]
    copy_of_project(tmp_path)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def licons(gds, cell):
    layout = kdb.Layout()
    layout.read(str(gds))
    shapes = layout.cell(cell).begin_shapes_rec(layout.layer(*tech.LAYERS["licon"]))
    return kdb.Region([item.shape().polygon.transformed(item.trans()) for item in shapes.each()])


def built(folder, cells, patch=None):
    """A copy of the project, with the patch applied if one is named, and the cells built into out/."""
    copy_of_project(folder)
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=folder,
                       check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "goarom.build", *cells, "--out", "out"], cwd=folder, check=True,
                   capture_output=True)
    return folder / "out"


def test_cut_spacing_moves_contacts_of_prim_nfet(tmp_path):
    """Stands in while signoff cannot credit this fault: the planted bug must reach prim_nfet's contacts."""
    clean = built(tmp_path / "clean", ["prim_nfet"])
    planted = built(tmp_path / "planted", ["prim_nfet"], "cut_spacing.patch")
    before = licons(clean / "gds" / "prim_nfet.gds", "prim_nfet")
    after = licons(planted / "gds" / "prim_nfet.gds", "prim_nfet")
    assert before.count() == after.count()
    assert not (before ^ after).is_empty()


@pytest.mark.parametrize("patch, says", [("deleted_ring.patch", "ring missing"),
                                         ("device_outside_ring.patch", "outside the ring")])
def test_ring_faults_fail_the_ring_check(tmp_path, patch, says):
    out = built(tmp_path, ["prim_ring_n", "prim_ring_p"], patch)
    done = subprocess.run([sys.executable, "-m", "goarom.checks.rings", "prim_ring_n", "prim_ring_p", "--gds", "out/gds"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 1
    failed = [line for line in done.stdout.splitlines() if line.startswith("FAIL")]
    assert {line.split(":")[0] for line in failed} == {"FAIL prim_ring_n", "FAIL prim_ring_p"}
    assert all(line.endswith(says) for line in failed)
    assert not list(out.rglob("*.json"))
