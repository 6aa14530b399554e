import pytest

from buds import corners


def test_corners_come_from_the_limits_file():
    found = corners.load()
    assert list(found) == ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
    assert found["fs_cold"] == corners.Corner("fs_cold", "fs", 1.08, -40.0)
    assert found["ss_cold"].res == "high" and found["ff_hot"].cap == "low"
    assert found["tt"].params["r_open"] == 10e6


def test_model_lines():
    lines = corners.model_lines(corners.get("sf_hot"))
    assert lines[0].endswith("/sky130A/libs.tech/combined/sky130.lib.spice sf")
    assert lines[1:] == [".temp 125", ".param vdd=1.08"]


def test_mismatch_lines():
    lines = corners.model_lines(corners.get("tt"), seed=7)
    assert lines[0].endswith("sky130.lib.spice tt_mm")
    assert ".option seed=7" in lines


@pytest.mark.parametrize("seed", [0, -1, 1.5, True])
def test_bad_seed_raises(seed):
    with pytest.raises(corners.CornerError, match="seed"):
        corners.model_lines(corners.get("tt"), seed=seed)


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.model_lines(corners.get("tt"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(corners.CornerError, match="no sky130A"):
        corners.model_lines(corners.get("tt"))


def test_unknown_corner_raises():
    with pytest.raises(corners.CornerError, match="no corner nokit"):
        corners.get("nokit")


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\n", "temp"),
    ("[[corner]]\nname = 'tt'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 27\n", "process nokit"),
    ("[[corner]\nname = 'tt'\n", "line"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
])
def test_garbled_limits_raise(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.load(path)


def test_missing_limits_raise(tmp_path):
    with pytest.raises(corners.CornerError, match="no limits file"):
        corners.load(tmp_path / "limits.toml")
