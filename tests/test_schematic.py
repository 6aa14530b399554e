import subprocess
import sys

import pytest

from buds import schematic, sizing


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
