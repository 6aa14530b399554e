import re

import pytest

from buds import netlist, sizing

XSCHEM_NETLIST = sizing.ROOT / "build" / "netlist" / "bitcell.spice"


def devices(text):
    """{instance: (nodes, model, {parameter: value})}, with xschem's expressions worked out for nf = 1."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if not line.startswith("X"):
            continue
        words = re.findall(r"\w+='[^']*'|\S+", line)
        values = dict(word.split("=", 1) for word in words if "=" in word)
        width = float(values["W"])
        scope = {"W": width, "nf": 1, "int": int}
        numbers = {name.lower(): float(eval(value.strip("'"), {}, scope)) for name, value in values.items()
                   if name.lower() in ("w", "l", "ad", "as", "pd", "ps", "nrd", "nrs")}
        found[words[0]] = (tuple(words[1:5]), words[5], numbers)
    return found


def test_generated_cell_matches_xschem_netlist():
    assert XSCHEM_NETLIST.is_file(), "run make netlists first"
    header = ".subckt bitcell BL BLB WL VDD VSS"
    assert header in XSCHEM_NETLIST.read_text() and header in netlist.bitcell(sizing.load())
    drawn = devices(XSCHEM_NETLIST.read_text())
    generated = devices(netlist.bitcell(sizing.load()))
    assert drawn.keys() == generated.keys()
    for name, (nodes, model, numbers) in drawn.items():
        assert generated[name][:2] == (nodes, model)
        assert generated[name][2] == pytest.approx(numbers, rel=1e-5)


def test_xschem_netlist_agrees_with_sizing():
    chosen = sizing.load()
    for name, (nodes, model, numbers) in devices(XSCHEM_NETLIST.read_text()).items():
        role = sizing.DEVICES[name[1:]]
        assert model == sizing.MODEL[role]
        assert (numbers["w"], numbers["l"]) == (chosen.device(role).w_um, chosen.device(role).l_um)


def test_xschem_netlist_nets():
    nodes = {name: list(found[0]) for name, found in devices(XSCHEM_NETLIST.read_text()).items()}
    assert nodes == {"XPU1": ["q", "qb", "VDD", "VDD"], "XPD1": ["q", "qb", "VSS", "VSS"],
                     "XPU2": ["qb", "q", "VDD", "VDD"], "XPD2": ["qb", "q", "VSS", "VSS"],
                     "XAX1": ["BL", "WL", "q", "VSS"], "XAX2": ["BLB", "WL", "qb", "VSS"]}
