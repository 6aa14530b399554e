import re
import subprocess
import sys

import pytest

from buds import schematic, sizing

NETLIST = sizing.ROOT / "build" / "netlist" / "bitcell.spice"


def netlist_devices(text):
    """{instance: (model, W, L)} of the kit devices in an xschem netlist."""
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        devices[words[0][1:]] = (words[5], float(values["W"]), float(values["L"]))
    return devices


def test_netlist_agrees_with_sizing():
    assert NETLIST.is_file(), "run make netlists first"
    devices = netlist_devices(NETLIST.read_text())
    chosen = sizing.load()
    assert set(devices) == set(sizing.DEVICES)
    for name, role in sizing.DEVICES.items():
        model, w_um, l_um = devices[name]
        assert model == sizing.MODEL[role]
        assert (w_um, l_um) == (chosen.device(role).w_um, chosen.device(role).l_um)


def test_netlist_nets():
    text = re.sub(r"\n\+", " ", NETLIST.read_text())
    assert ".subckt bitcell BL BLB WL VDD VSS" in text
    pins = {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("X")}
    assert pins["XPD1"] == ["q", "qb", "VSS", "VSS"]
    assert pins["XPU1"] == ["q", "qb", "VDD", "VDD"]
    assert pins["XAX1"] == ["BL", "WL", "q", "VSS"]
    assert pins["XPD2"] == ["qb", "q", "VSS", "VSS"]
    assert pins["XPU2"] == ["qb", "q", "VDD", "VDD"]
    assert pins["XAX2"] == ["BLB", "WL", "qb", "VSS"]


def test_generator_writes_sizes():
    text = schematic.BITCELL_SCH.read_text()
    chosen = sizing.Sizing(sizing.Device(1.0, 0.2), sizing.Device(0.5, 0.15), sizing.Device(0.45, 0.4))
    written = schematic.with_sizes(text, chosen)
    assert written.count("W=1\n") == 2 and written.count("W=0.5\n") == 2 and written.count("W=0.45\n") == 2
    assert written.count("L=0.2\n") == 2 and written.count("L=0.4\n") == 2


def test_generator_missing_device():
    text = schematic.BITCELL_SCH.read_text().replace("name=AX2", "name=AX3")
    with pytest.raises(sizing.SizingError, match="AX3"):
        schematic.with_sizes(text, sizing.load())


def test_generator_command(tmp_path):
    sch = tmp_path / "bitcell.sch"
    sch.write_text(schematic.BITCELL_SCH.read_text().replace("W=0.42", "W=3"))
    result = subprocess.run([sys.executable, "-m", "buds.schematic", str(sch)], cwd=sizing.ROOT, capture_output=True)
    assert result.returncode == 0, result.stderr
    assert sch.read_text() == schematic.with_sizes(schematic.BITCELL_SCH.read_text(), sizing.load())
