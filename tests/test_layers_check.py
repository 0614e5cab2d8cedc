import klayout.db as kdb
import pytest

from goarom import tech
from goarom.checks import layers
from goarom.primitives.draw import new_layout

# one gate: diffusion 420 nm wide, poly 150 nm long across it
GATE = kdb.Box(0, 0, 420, 150)


class Case:
    """A cell named top with one gate in a child cell, written to top.gds."""

    def __init__(self):
        self.layout = new_layout()
        self.top = self.layout.create_cell("top")
        device = self.layout.create_cell("device")
        device.shapes(self.layout.layer(*tech.LAYERS["diff"])).insert(kdb.Box(0, -300, 420, 450))
        device.shapes(self.layout.layer(*tech.LAYERS["poly"])).insert(kdb.Box(-130, 0, 550, 150))
        self.top.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))

    def add(self, layer, box):
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        return self

    def lvtn(self, left=180, bottom=180, right=180, top=180):
        return self.add(tech.LAYERS["lvtn"], kdb.Box(GATE.left - left, GATE.bottom - bottom,
                                                      GATE.right + right, GATE.top + top))

    def write(self, folder):
        path = folder / "top.gds"
        self.layout.write(str(path))
        return path


def test_lvtn_at_the_rule_passes(tmp_path):
    assert layers.check_file(Case().lvtn().write(tmp_path)) == []


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_lvtn_just_short_on_one_side_fails(tmp_path, side):
    found = layers.check_file(Case().lvtn(**{side: 175}).write(tmp_path))
    assert len(found) == 1
    assert "lvtn.4b: lvtn encloses the gate edge" in found[0]
    assert "by 0.175 um, under lvtn.4b's 0.18 um" in found[0]


def test_edge_of_the_short_side_is_named(tmp_path):
    found = layers.check_file(Case().lvtn(left=100).write(tmp_path))
    assert "at (0, 0) to (0, 0.15) um by 0.1 um" in found[0]


def test_gate_without_lvtn_fails(tmp_path):
    found = layers.check_file(Case().write(tmp_path))
    assert found == ["top: lvtn.4b: gate at (0, 0) to (0.42, 0.15) um is not under lvtn"]


def test_gate_half_out_of_lvtn_fails(tmp_path):
    found = layers.check_file(Case().lvtn(right=-210).write(tmp_path))
    assert any("gate at (0.21, 0) to (0.42, 0.15) um is not under lvtn" in line for line in found)


def test_lvtn_in_pieces_that_meet_passes(tmp_path):
    case = Case().add(tech.LAYERS["lvtn"], kdb.Box(-180, -180, 210, 330))
    case.add(tech.LAYERS["lvtn"], kdb.Box(210, -180, 600, 330))
    assert layers.check_file(case.write(tmp_path)) == []


@pytest.mark.parametrize("metal", list(tech.PINS))
def test_pin_on_its_metal_passes(tmp_path, metal):
    case = Case().lvtn().add(tech.LAYERS[metal], kdb.Box(1000, 0, 1300, 500))
    case.add(tech.PINS[metal], kdb.Box(1000, 0, 1300, 500))
    assert layers.check_file(case.write(tmp_path)) == []


@pytest.mark.parametrize("metal", list(tech.PINS))
def test_pin_just_past_its_metal_fails(tmp_path, metal):
    case = Case().lvtn().add(tech.LAYERS[metal], kdb.Box(1000, 0, 1300, 500))
    case.add(tech.PINS[metal], kdb.Box(1000, -5, 1300, 500))
    assert layers.check_file(case.write(tmp_path)) == [
        f"top: pins: {metal} pin reaches past the drawn {metal} at (1, -0.005) to (1.3, 0) um"]


def test_pin_on_another_metal_fails(tmp_path):
    case = Case().lvtn().add(tech.LAYERS["met2"], kdb.Box(1000, 0, 1300, 500))
    case.add(tech.PINS["met1"], kdb.Box(1000, 0, 1300, 500))
    assert len(layers.check_file(case.write(tmp_path))) == 1


def test_many_faults_are_cut_short(tmp_path):
    case = Case().lvtn()
    for n in range(7):
        case.add(tech.PINS["met1"], kdb.Box(2000 + 500 * n, 0, 2200 + 500 * n, 200))
    found = layers.check_file(case.write(tmp_path))
    assert len(found) == layers.SHOWN + 1
    assert found[-1] == "top: pins: and 2 more"
    assert "at (2, 0)" in found[0]


def test_missing_layout_fails(tmp_path):
    found = layers.check_file(tmp_path / "top.gds")
    assert len(found) == 1 and "no layout" in found[0]


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "top.gds"
    path.write_bytes(b"not a layout\n")
    found = layers.check_file(path)
    assert len(found) == 1 and "unreadable layout" in found[0]


def test_layout_without_the_named_cell_fails(tmp_path):
    path = Case().lvtn().write(tmp_path).rename(tmp_path / "other.gds")
    found = layers.check_file(path)
    assert len(found) == 1 and "holds no cell other" in found[0]


def test_command_exits_1_on_any_fault(tmp_path, capsys):
    (tmp_path / "good").mkdir()
    good = Case().lvtn().write(tmp_path / "good")
    bad = Case().lvtn(top=175).write(tmp_path)
    assert layers.main([str(good)]) == 0
    assert layers.main([str(good), str(bad)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-2].startswith("ok   top:")
    assert out[-1].startswith("FAIL top: lvtn.4b:")
