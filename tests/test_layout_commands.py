import subprocess
import sys

import klayout.db as db
import pytest

from buds import sizing

CASES = sizing.ROOT / "tests" / "cases"
COMMANDS = ("bitcell", "rwl_driver", "oneshot", "precharge", "ratio8", "array8x8", "rcrt_column")


@pytest.mark.parametrize("name", COMMANDS)
def test_command_writes_one_top_cell(tmp_path, name):
    gds = tmp_path / f"{name}.gds"
    result = subprocess.run([sys.executable, "-m", f"buds.layout.{name}", str(gds)], cwd=sizing.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [name]


@pytest.mark.parametrize("case", ["sizing_garbled.toml", "sizing_missing_role.toml"])
@pytest.mark.parametrize("name", COMMANDS)
def test_command_garbled_sizing(tmp_path, name, case):
    gds = tmp_path / f"{name}.gds"
    result = subprocess.run([sys.executable, "-m", f"buds.layout.{name}", str(gds), "--sizing", str(CASES / case)],
                            cwd=sizing.ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SizingError" in result.stderr
    assert not gds.exists()
