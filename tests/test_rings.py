import klayout.db as kdb
import pytest

from goarom import tech
from goarom.build import build
from goarom.checks import rings
from goarom.checks.rings import Need
from goarom.primitives.draw import new_layout
from goarom.primitives.rings import guard_ring

INNER = 2000
SIDE = 500
P_RING, N_RING = (Need("ptap"),), (Need("ntap"),)
DIFFUSION = {"ptap": "n", "ntap": "p"}


class Case:
    """A top cell of rings and square diffusions, written to top.gds."""

    def __init__(self):
        self.layout = new_layout()
        self.top = self.layout.create_cell("top")

    def ring(self, kind, x=0, y=0, gap=False):
        ring = guard_ring(self.layout, kind, INNER, INNER, name=f"ring_{kind}_{x}_{y}_{gap}")
        if gap:
            slot = kdb.Region(kdb.Box(ring.inner.left + 800, ring.tap_box.bottom, ring.inner.left + 805, ring.inner.bottom))
            taps = ring.cell.shapes(self.layout.layer(*tech.LAYERS["tap"]))
            cut = (kdb.Region(taps) - slot).merged()
            taps.clear()
            taps.insert(cut)
        self.top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans(x, y)))
        return ring.inner.moved(x, y)

    def device(self, polarity, x, y, name=None):
        """A diffusion SIDE nm square with its corner at (x, y), in its implant and, for p, its well."""
        name = name or f"{polarity}dev"
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            box = kdb.Box(0, 0, SIDE, SIDE)
            cell.shapes(self.layout.layer(*tech.LAYERS["diff"])).insert(box)
            implant = "nsdm" if polarity == "n" else "psdm"
            cell.shapes(self.layout.layer(*tech.LAYERS[implant])).insert(box.enlarged(125, 125))
            if polarity == "p":
                cell.shapes(self.layout.layer(*tech.LAYERS["nwell"])).insert(box.enlarged(180, 180))
        self.top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))

    def well(self, box):
        self.top.shapes(self.layout.layer(*tech.LAYERS["nwell"])).insert(box)

    def write(self, folder, name="top"):
        self.top.name = name
        options = kdb.SaveLayoutOptions()
        options.select_cell(self.top.cell_index())
        self.layout.write(str(folder / f"{name}.gds"), options)
        return folder


def ringed(kind, offset=(0, 0), gap=False):
    case = Case()
    inner = case.ring(kind, gap=gap)
    case.device(DIFFUSION[kind], inner.left + 200 + offset[0], inner.bottom + 200 + offset[1])
    return case, inner


def check(folder, needs, cell="top"):
    return rings.check_cell(folder, cell, needs)


def at(x, y):
    return f"({x / 1000:g}, {y / 1000:g}) to ({(x + SIDE) / 1000:g}, {(y + SIDE) / 1000:g}) um"


@pytest.mark.parametrize("kind, needs", [("ptap", P_RING), ("ntap", N_RING)])
def test_device_in_its_ring_passes(tmp_path, kind, needs):
    case, _ = ringed(kind)
    assert check(case.write(tmp_path), needs) == []


def test_built_samples_pass(tmp_path):
    build(["prim_ring_n", "prim_ring_p"], tmp_path)
    assert rings.main(["prim_ring_n", "prim_ring_p", "--gds", str(tmp_path / "gds")]) == 0


def test_block_without_its_precharge_ring_fails(tmp_path):
    from goarom.primitives.draw import new_layout
    from goarom.rom import macro, netlist

    geometry = netlist.load(netlist.ROOT / "rom" / "rom16x16.toml")
    layout = new_layout()
    block = macro.Block(geometry, layout)
    drawn = block.draw()
    rings_placed = [inst for inst in drawn.cell.each_inst() if layout.cell(inst.cell_index).name.startswith("ring_ntap")]
    assert len(rings_placed) == 1
    rings_placed[0].delete()
    macro.write(drawn, layout, tmp_path)
    problems = rings.check_cell(tmp_path / "gds", "rom16x16")
    assert problems and all("n-tap ring" in line for line in problems)


@pytest.mark.parametrize("kind, needs", [("ptap", P_RING), ("ntap", N_RING)])
def test_one_grid_gap_fails(tmp_path, kind, needs):
    case, _ = ringed(kind, gap=True)
    problems = check(case.write(tmp_path), needs)
    assert len(problems) == 1 and problems[0].endswith(": ring open")


@pytest.mark.parametrize("kind, needs", [("ptap", P_RING), ("ntap", N_RING)])
@pytest.mark.parametrize("offset", [(-205, 0), (0, -205), (INNER - 700 + 5, 0), (0, INNER - 700 + 5)])
def test_diffusion_one_grid_outside_fails(tmp_path, kind, needs, offset):
    case, inner = ringed(kind, offset)
    x, y = inner.left + 200 + offset[0], inner.bottom + 200 + offset[1]
    polarity = DIFFUSION[kind]
    where = "a closed p-tap ring" if kind == "ptap" else "a closed n-tap ring in its well"
    assert check(case.write(tmp_path), needs) == [
        f"top: {polarity} diffusion at {at(x, y)} is not inside {where}: outside the ring"]


@pytest.mark.parametrize("kind, needs", [("ptap", P_RING), ("ntap", N_RING)])
@pytest.mark.parametrize("offset", [(-200, 0), (0, -200), (INNER - 700, 0), (0, INNER - 700)])
def test_diffusion_at_the_inner_edge_passes(tmp_path, kind, needs, offset):
    case, _ = ringed(kind, offset)
    assert check(case.write(tmp_path), needs) == []


def test_second_n_diffusion_outside_the_p_ring_fails(tmp_path):
    case, inner = ringed("ptap")
    case.device("n", inner.right + 2000, inner.bottom)
    problems = check(case.write(tmp_path), P_RING)
    assert problems == [f"top: n diffusion at {at(inner.right + 2000, inner.bottom)} is not inside "
                        "a closed p-tap ring: outside the ring"]


def test_p_diffusion_outside_the_n_ring_of_its_well_fails(tmp_path):
    case, inner = ringed("ntap")
    case.well(kdb.Box(inner.right, inner.bottom - 500, inner.right + 3000, inner.top + 500))
    case.device("p", inner.right + 1500, inner.bottom)
    assert check(case.write(tmp_path), N_RING) == [
        f"top: p diffusion at {at(inner.right + 1500, inner.bottom)} is not inside "
        "a closed n-tap ring in its well: outside the ring"]


def around_case(tmp_path, ringed_name="pre", loose_name="logic"):
    """pfets of cell pre in an n ring, and pfets of cell logic in a well of their own."""
    case = Case()
    inner = case.ring("ntap")
    case.device("p", inner.left + 200, inner.bottom + 200, ringed_name)
    case.device("p", inner.right + 4000, inner.bottom, loose_name)
    return case.write(tmp_path), inner


def test_unringed_well_of_other_pfets_passes_with_around(tmp_path):
    folder, _ = around_case(tmp_path)
    assert check(folder, (Need("ntap", around="pre"),)) == []


def test_unringed_well_fails_without_around(tmp_path):
    folder, inner = around_case(tmp_path)
    assert check(folder, N_RING) == [f"top: p diffusion at {at(inner.right + 4000, inner.bottom)} is not inside "
                                     "a closed n-tap ring in its well: ring missing"]


def test_around_cell_in_an_unringed_well_fails(tmp_path):
    folder, inner = around_case(tmp_path, ringed_name="logic", loose_name="pre")
    assert check(folder, (Need("ntap", around="pre"),)) == [
        f"top: p diffusion at {at(inner.right + 4000, inner.bottom)} is not inside "
        "a closed n-tap ring in its well: ring missing"]


def test_around_cell_absent_fails(tmp_path):
    folder, _ = around_case(tmp_path)
    assert check(folder, (Need("ntap", around="precharge"),)) == [
        "top: precharge, which its n ring must surround, is not a child cell"]


def test_around_cell_without_p_diffusion_fails(tmp_path):
    case = Case()
    inner = case.ring("ntap")
    case.device("p", inner.left + 200, inner.bottom + 200)
    case.device("n", inner.right + 4000, inner.bottom, "pre")
    assert check(case.write(tmp_path), (Need("ntap", around="pre"),)) == [
        "top: pre, which its n ring must surround, places no p diffusion"]


def block_case(tmp_path, nfet_outside=False):
    """A p ring around a whole block, and an n ring inside it around the pfets of cell pre."""
    case = Case()
    outer = guard_ring(case.layout, "ptap", 12000, 8000, name="block_ring")
    case.top.insert(kdb.CellInstArray(outer.cell.cell_index(), kdb.Trans(0, 0)))
    inner = case.ring("ntap", outer.inner.left + 500, outer.inner.bottom + 500)
    case.device("p", inner.left + 200, inner.bottom + 200, "pre")
    case.device("p", inner.right + 3000, inner.bottom, "logic")
    x = outer.tap_box.right + 1000 if nfet_outside else inner.right + 3000
    case.device("n", x, inner.top)
    return case.write(tmp_path), x, inner.top


def test_block_with_both_rings_passes(tmp_path):
    folder, _, _ = block_case(tmp_path)
    assert check(folder, (Need("ptap"), Need("ntap", around="pre"))) == []


def test_block_with_an_nfet_outside_its_p_ring_fails(tmp_path):
    folder, x, y = block_case(tmp_path, nfet_outside=True)
    assert check(folder, (Need("ptap"), Need("ntap", around="pre"))) == [
        f"top: n diffusion at {at(x, y)} is not inside a closed p-tap ring: outside the ring"]


@pytest.mark.parametrize("kind, needs", [("ptap", P_RING), ("ntap", N_RING)])
def test_deleted_ring_fails(tmp_path, kind, needs):
    case = Case()
    case.device(DIFFUSION[kind], 1000, 1000)
    problems = check(case.write(tmp_path), needs)
    assert len(problems) == 1 and problems[0].endswith(": ring missing")


@pytest.mark.parametrize("kind, drawn, needs", [("ptap", "ntap", P_RING), ("ntap", "ptap", N_RING)])
def test_wrong_kind_fails(tmp_path, kind, drawn, needs):
    case = Case()
    inner = case.ring(drawn)
    case.device(DIFFUSION[kind], inner.left + 200, inner.bottom + 200)
    problems = check(case.write(tmp_path), needs)
    label = "n-tap" if drawn == "ntap" else "p-tap"
    assert len(problems) == 1 and problems[0].endswith(f": ring of the wrong tap kind ({label})")


def test_p_tap_ring_in_a_well_is_of_neither_kind(tmp_path):
    case, inner = ringed("ptap")
    case.well(inner.enlarged(1000, 1000))
    problems = check(case.write(tmp_path), P_RING)
    assert len(problems) == 1 and problems[0].endswith(": ring of the wrong tap kind (neither p-tap nor n-tap)")


@pytest.mark.parametrize("kind, needs, message", [("ptap", P_RING, "no n diffusion for a p-tap ring"),
                                                  ("ntap", N_RING, "no p diffusion for an n-tap ring")])
def test_nothing_to_enclose_fails(tmp_path, kind, needs, message):
    case = Case()
    case.ring(kind)
    assert check(case.write(tmp_path), needs) == [f"top: {message} to enclose"]


@pytest.mark.parametrize("inside", ["first", "second"])
def test_either_of_two_rings_may_enclose(tmp_path, inside):
    case = Case()
    first = case.ring("ptap")
    second = case.ring("ptap", x=6000)
    chosen = first if inside == "first" else second
    case.device("n", chosen.left + 200, chosen.bottom + 200)
    assert check(case.write(tmp_path), P_RING) == []


@pytest.mark.parametrize("order", [("ntap", "ptap"), ("ptap", "ntap")])
def test_wrong_kind_ring_beside_the_right_one_passes(tmp_path, order):
    case = Case()
    inners = {kind: case.ring(kind, x=6000 * n) for n, kind in enumerate(order)}
    case.device("n", inners["ptap"].left + 200, inners["ptap"].bottom + 200)
    assert check(case.write(tmp_path), P_RING) == []


@pytest.mark.parametrize("order", [(-3000, 6000), (6000, -3000)])
def test_every_outside_shape_is_named_in_place_order(tmp_path, order):
    case, inner = ringed("ptap")
    for x in order:
        case.device("n", inner.left + x, inner.bottom)
    problems = check(case.write(tmp_path), P_RING)
    assert [line.split(" is not")[0] for line in problems] == [
        f"top: n diffusion at {at(inner.left - 3000, inner.bottom)}",
        f"top: n diffusion at {at(inner.left + 6000, inner.bottom)}"]


def test_long_lists_are_cut_short(tmp_path):
    case, inner = ringed("ptap")
    for n in range(7):
        case.device("n", inner.right + 2000 + 1000 * n, inner.bottom)
    problems = check(case.write(tmp_path), P_RING)
    assert len(problems) == 6 and problems[-1] == "top: and 2 more shapes of n diffusion outside a closed p-tap ring"


def test_missing_gds_fails(tmp_path):
    assert check(tmp_path, P_RING) == [f"top: no layout {tmp_path / 'top.gds'}"]


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02garbled layout"])
def test_garbled_gds_fails(tmp_path, content):
    (tmp_path / "top.gds").write_bytes(content)
    problems = check(tmp_path, P_RING)
    assert len(problems) == 1 and problems[0].startswith(f"top: unreadable layout {tmp_path / 'top.gds'}")


def test_gds_of_another_cell_fails(tmp_path):
    case, _ = ringed("ptap")
    case.write(tmp_path, name="other")
    (tmp_path / "other.gds").rename(tmp_path / "top.gds")
    assert check(tmp_path, P_RING) == [f"top: {tmp_path / 'top.gds'} holds no cell top"]


def test_cell_off_the_list_fails(tmp_path):
    case, _ = ringed("ptap")
    assert rings.check_cell(case.write(tmp_path), "top") == ["top: not on the list of ringed cells"]


def test_listed_cell_missing_from_the_build_fails(tmp_path, capsys):
    build(["prim_ring_n"], tmp_path)
    assert rings.main(["--gds", str(tmp_path / "gds")]) == 1
    out = capsys.readouterr().out
    assert f"FAIL prim_ring_p: no layout {tmp_path / 'gds' / 'prim_ring_p.gds'}" in out
    assert "ok   prim_ring_n" in out


def test_command_fails_on_a_named_cell_off_the_list(tmp_path, capsys):
    build(["prim_ring_n", "prim_ring_p"], tmp_path)
    assert rings.main(["--gds", str(tmp_path / "gds"), "prim_ring_p", "prim_nfet"]) == 1
    assert "FAIL prim_nfet: not on the list of ringed cells" in capsys.readouterr().out


def test_the_list_holds_the_ringed_cells():
    assert rings.RINGED == {"prim_ring_p": (Need("ptap"),), "prim_ring_n": (Need("ntap"),), "rom_decoder": (Need("ptap"),),
                            "rom16x16": (Need("ptap"), Need("ntap", around="rom_precharge_col_f10")),
                            "rom256x8": (Need("ptap"), Need("ntap", around="rom_precharge_col_f10")),
                            "rom256x8_path": (Need("ptap"), Need("ntap", around="rom_precharge_col_f10"))}
