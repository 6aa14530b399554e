import pytest

from buds import corners, netlist, ngspice, sizing

BUTTERFLY = sizing.ROOT / "benches" / "butterfly.sp"


@pytest.fixture(scope="session")
def butterfly_deck():
    """The butterfly bench around the committed sizing, as signoff would run it at a corner."""
    def deck(corner_name, seed=None):
        # The bench prints no figure of its own, so the run is given one line to parse.
        body = [line.replace(".endc", 'echo "sweeps = 4"\n.endc') for line in ngspice.bench_body(BUTTERFLY)]
        return "\n".join([f"* butterfly at {corner_name}", netlist.bitcell(sizing.load()), *body,
                          *corners.model_lines(corners.get(corner_name), seed), ".end"])

    return deck
