import pytest

from buds import post


@pytest.fixture
def given(monkeypatch, tmp_path):
    def set_environment(folder=str(tmp_path), vdd="1.2"):
        for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", vdd)):
            if value is None:
                monkeypatch.delenv(name, raising=False)
            else:
                monkeypatch.setenv(name, value)
        return post.run_folder("buds.test")
    return set_environment


def test_folder_and_supply(given, tmp_path):
    assert given() == (tmp_path, 1.2)


@pytest.mark.parametrize("folder, vdd", [(None, "1.2"), ("run", None), ("", "1.2"), ("run", "")])
def test_missing_value(given, capsys, folder, vdd):
    assert given(folder, vdd) is None
    assert "SIGNOFF_DIR and SIGNOFF_VDD must name" in capsys.readouterr().err


@pytest.mark.parametrize("vdd", ["1.2V", "nan", "inf", "0", "-1.2"])
def test_garbled_supply(given, capsys, vdd):
    assert given(vdd=vdd) is None
    assert f"SIGNOFF_VDD '{vdd}' is no supply" in capsys.readouterr().err


def test_least_supply_above_zero(given):
    assert given(vdd="1e-9")[1] == 1e-9
