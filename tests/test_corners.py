import pytest

from buds import corners, netlist, ngspice, sizing


def test_corners_come_from_the_limits_file():
    found = corners.load()
    assert list(found) == ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
    assert found["fs_cold"] == corners.Corner("fs_cold", "fs", 1.08, -40.0)
    assert found["ss_cold"].res == "high" and found["ff_hot"].cap == "low"
    assert found["tt"].params["r_open"] == 10e6


def test_model_lines():
    lines = corners.model_lines(corners.get("sf_hot"))
    assert lines[0].startswith(".param MC_MM_SWITCH=0 ")
    assert lines[1].endswith("/sky130A/libs.tech/combined/continuous/parameters_fet_sf.spice")
    assert lines[-2:] == [".temp 125", ".param vdd=1.08"]
    assert not any("seed" in line for line in lines)


def test_mismatch_lines():
    lines = corners.model_lines(corners.get("tt"), seed=7)
    assert lines[0].startswith(".param MC_MM_SWITCH=1 ")
    assert ".option seed=7" in lines


def test_included_models_match_the_library_section(tmp_path):
    corner = corners.get("fs_cold")
    cell = [netlist.bitcell(sizing.load()), *ngspice.bench_body(sizing.ROOT / "benches" / "iread.sp")]
    decks = {f"{name}_{seed}": "\n".join(["* iread", *cell, *lines(corner, seed), ".end"])
             for seed in (None, 3) for name, lines in (("include", corners.model_lines), ("library", corners.library_lines))}
    results = ngspice.run_many(decks, tmp_path, workers=2, expected=("read_current_bl", "read_current_blb"))
    for seed in (None, 3):
        assert results[f"include_{seed}"].values == results[f"library_{seed}"].values
    assert results["include_3"].values != results["include_None"].values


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


# SPECIFICATION ROWS

def test_limit_of_a_row():
    assert corners.limit("write_margin") == corners.Limit("write_margin", "ncurve.write_margin", 200.0, None)
    assert corners.limit("cell_area").maximum == 10.0


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = 'hold_snm'\nfigure = 'butterfly.hold_snm'\n", "exactly one of min and max"),
    ("[[spec]]\nname = 'hold_snm'\nfigure = 'butterfly.hold_snm'\nmin = 300\nmax = 900\n", "exactly one of min and max"),
    ("[[spec]]\nname = 'hold_snm'\nmin = 300\n", "figure"),
    ("[[spec]]\nname = 'hold_snm'\nfigure = 'butterfly.hold_snm'\nmin = 'high'\n", "high"),
    ("[[spec]]\nname = 'read_snm'\nfigure = 'butterfly.read_snm'\nmin = 100\n", "0 \\[\\[spec\\]\\] rows named hold_snm"),
])
def test_garbled_rows_raise(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.limit("hold_snm", path)
