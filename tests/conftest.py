import pytest

from buds import corners, search, sizing


@pytest.fixture(scope="session")
def butterfly_deck():
    """The butterfly bench around the committed sizing, as the search runs it at a corner."""
    def deck(corner_name, seed=None):
        return search.bench_deck("butterfly", sizing.load(), corners.get(corner_name), seed)

    return deck


@pytest.fixture(scope="session")
def extraction():
    """The extracted rcrt_column, which make test builds first."""
    path = sizing.ROOT / "build" / "extracted" / "rcrt_column.spice"
    if not path.is_file():
        pytest.fail(f"no {path}; run make extract")
    return path.read_text()
