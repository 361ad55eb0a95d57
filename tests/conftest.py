import pytest

from rodmin import cells, spice


@pytest.fixture(scope="module")
def sizes():
    return cells.load_sizes()


@pytest.fixture(scope="module")
def corners():
    return spice.corners()
