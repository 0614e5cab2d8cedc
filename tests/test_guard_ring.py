import klayout.db as kdb
import pytest

from goarom import tech
from goarom.primitives.rings import guard_ring


def region(drawn, layer):
    return kdb.Region(drawn.cell.shapes(drawn.cell.layout().layer(*tech.LAYERS[layer]))).merged()


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_one_closed_tap_loop(layout, kind):
    ring = guard_ring(layout, kind, 2000, 3000)
    taps = list(region(ring, "tap").each())
    assert len(taps) == 1 and taps[0].holes() == 1
    assert ring.inner == kdb.Box(taps[0].bbox()).enlarged(-290, -290)
    assert (ring.inner.width(), ring.inner.height()) == (2000, 3000)


def test_ntap_ring_fills_its_well(layout):
    ring = guard_ring(layout, "ntap", 2000, 2000)
    assert (kdb.Region(ring.frame) - region(ring, "nwell")).is_empty()


def test_ptap_ring_has_no_well(layout):
    assert region(guard_ring(layout, "ptap", 2000, 2000), "nwell").is_empty()


@pytest.mark.parametrize("arguments, message", [
    (("xtap", 2000, 2000), "unknown ring kind"),
    (("ptap", 200, 2000), "at least 270 nm"),
    (("ptap", 2000, 2002), "on the grid"),
])
def test_bad_ring_fails(layout, arguments, message):
    with pytest.raises(tech.TechError, match=message):
        guard_ring(layout, *arguments)


def test_ring_wrong_kit_fails(layout):
    with pytest.raises(tech.TechError, match="nokit"):
        guard_ring(layout, "ptap", 2000, 2000, kit="nokit")
