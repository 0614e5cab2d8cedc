import pytest

from goarom.primitives.draw import new_layout


@pytest.fixture
def layout():
    return new_layout()
