import json
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from goarom import tech
from goarom.build import build
from goarom.checks import rings
from goarom.primitives.draw import new_layout
from goarom.primitives.rings import box_list, guard_ring

CASES = Path(__file__).resolve().parent / "cases"
INNER = 2000


def write_case(folder, kind="ptap", drawn_kind=None, offset=(0, 0), gap=False, place_ring=True, rings_list=None):
    """A top cell holding a ring and a small device cell, written with its ring record."""
    layout = new_layout()
    ring = guard_ring(layout, drawn_kind or kind, INNER, INNER)
    device = layout.create_cell("dev")
    device.shapes(layout.layer(*tech.LAYERS["diff"])).insert(kdb.Box(0, 0, 500, 500))
    top = layout.create_cell("top")
    if place_ring:
        top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    inner = ring.inner
    top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans(inner.left + 200 + offset[0], inner.bottom + 200 + offset[1])))
    if gap:
        slot = kdb.Region(kdb.Box(inner.left + 800, ring.tap_box.bottom, inner.left + 805, inner.bottom))
        taps = ring.cell.shapes(layout.layer(*tech.LAYERS["tap"]))
        cut = (kdb.Region(taps) - slot).merged()
        taps.clear()
        taps.insert(cut)
    options = kdb.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(folder / "top.gds"), options)
    record = {"cell": "top", "rings": rings_list if rings_list is not None else
              [{"name": "guard", "kind": kind, "cell": "top", "box": box_list(ring.tap_box), "encloses": ["dev"]}]}
    (folder / "top.rings.json").write_text(json.dumps(record))
    return ring


def test_correct_ring_passes(tmp_path):
    write_case(tmp_path)
    assert rings.check_cell(tmp_path, "top") == []


def test_correct_ntap_ring_passes(tmp_path):
    write_case(tmp_path, kind="ntap")
    assert rings.check_cell(tmp_path, "top") == []


def test_built_samples_pass(tmp_path):
    build(["prim_ring_n", "prim_ring_p"], tmp_path)
    for cell in ("prim_ring_n", "prim_ring_p"):
        assert rings.check_cell(tmp_path / "gds", cell) == []


def test_one_grid_gap_fails(tmp_path):
    write_case(tmp_path, gap=True)
    assert rings.check_cell(tmp_path, "top") == ["top/guard: ring open, its tap does not close"]


@pytest.mark.parametrize("offset", [(-205, 0), (0, -205), (INNER - 700 + 5, 0), (0, INNER - 700 + 5)])
def test_device_one_grid_outside_fails(tmp_path, offset):
    write_case(tmp_path, offset=offset)
    assert rings.check_cell(tmp_path, "top") == ["top/guard: ring does not enclose dev"]


@pytest.mark.parametrize("offset", [(-200, 0), (INNER - 700, 0)])
def test_device_at_the_inner_edge_passes(tmp_path, offset):
    write_case(tmp_path, offset=offset)
    assert rings.check_cell(tmp_path, "top") == []


def test_deleted_ring_fails(tmp_path):
    write_case(tmp_path, place_ring=False)
    assert rings.check_cell(tmp_path, "top") == ["top/guard: ring missing, no tap on its outline"]


@pytest.mark.parametrize("kind, drawn", [("ptap", "ntap"), ("ntap", "ptap")])
def test_wrong_kind_fails(tmp_path, kind, drawn):
    write_case(tmp_path, kind=kind, drawn_kind=drawn)
    assert rings.check_cell(tmp_path, "top") == [f"top/guard: ring of the wrong tap kind, not {kind}"]


def test_missing_gds_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "top.gds").unlink()
    assert rings.check_cell(tmp_path, "top") == [f"top: no layout {tmp_path / 'top.gds'}"]


def test_missing_record_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "top.rings.json").unlink()
    assert rings.check_cell(tmp_path, "top")[0].startswith("no ring record")


def test_empty_record_fails(tmp_path):
    write_case(tmp_path, rings_list=[])
    assert rings.check_cell(tmp_path, "top") == ["top: the ring record holds no ring where rings are expected"]


@pytest.mark.parametrize("case", ["rings_garbled.json", "rings_no_box.json", "rings_bad_kind.json", "rings_encloses_nothing.json"])
def test_garbled_record_fails(tmp_path, case):
    write_case(tmp_path)
    shutil.copy(CASES / case, tmp_path / "top.rings.json")
    problems = rings.check_cell(tmp_path, "top")
    assert len(problems) == 1 and str(tmp_path / "top.rings.json") in problems[0]


def test_enclosed_cell_not_in_layout_fails(tmp_path):
    ring = write_case(tmp_path)
    record = {"cell": "top", "rings": [{"name": "guard", "kind": "ptap", "cell": "top",
                                        "box": box_list(ring.tap_box), "encloses": ["other"]}]}
    (tmp_path / "top.rings.json").write_text(json.dumps(record))
    assert rings.check_cell(tmp_path, "top") == ["top/guard: enclosed cell other is not in the layout"]


def test_command_fails_on_any_bad_cell(tmp_path, capsys):
    write_case(tmp_path, gap=True)
    assert rings.main(["--gds", str(tmp_path), "top"]) == 1
    assert "FAIL top/guard: ring open" in capsys.readouterr().out


def test_command_with_nothing_to_check_fails(tmp_path):
    assert rings.main(["--gds", str(tmp_path)]) == 1


def test_command_passes_good_cells(tmp_path):
    write_case(tmp_path)
    assert rings.main(["--gds", str(tmp_path), "top"]) == 0
