import pytest

from goarom import tech
from goarom.build import BUILDERS
from goarom.primitives.draw import new_layout


@pytest.mark.parametrize("name", sorted(BUILDERS))
def test_every_shape_is_on_the_grid(name):
    layout = new_layout()
    BUILDERS[name](layout)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                box = shape.bbox()
                for value in (box.left, box.bottom, box.right, box.top):
                    assert value % tech.GRID == 0, f"{cell.name} {layout.get_info(index)} {box}"
        for instance in cell.each_inst():
            disp = instance.trans.disp
            assert disp.x % tech.GRID == 0 and disp.y % tech.GRID == 0


def test_nm_refuses_off_grid():
    assert tech.nm(0.42) == 420
    with pytest.raises(tech.TechError):
        tech.nm(0.4201)
    with pytest.raises(tech.TechError):
        tech.nm(0.422)
