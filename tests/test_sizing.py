import pytest

from buds import sizing

GOOD = {"pull_down": (0.6, 0.15), "access": (0.6, 0.25), "pull_up": (0.42, 0.7)}


def text(devices):
    return "".join(f"[{role}]\nw_um = {w}\nl_um = {l}\n\n" for role, (w, l) in devices.items())


def with_size(role, w_um=None, l_um=None):
    devices = dict(GOOD)
    w, l = devices[role]
    devices[role] = (w if w_um is None else w_um, l if l_um is None else l_um)
    return text(devices)


def test_committed_sizing_loads():
    chosen = sizing.load()
    assert chosen.pull_down.w_um <= 1.2
    assert sizing.SIZING.read_text().startswith("# Written by buds.search")
    assert sizing.START.read_text().startswith("# Written by buds.equations")
    assert sizing.load(sizing.START) != chosen


@pytest.mark.parametrize("role", list(sizing.MIN_L_UM))
def test_width_bound(role):
    assert sizing.parse(with_size(role, w_um=0.42)).device(role).w_um == 0.42
    with pytest.raises(sizing.SizingError, match="below the model bins"):
        sizing.parse(with_size(role, w_um=0.415))


@pytest.mark.parametrize("role", list(sizing.MIN_L_UM))
def test_length_bound(role):
    bound = sizing.MIN_L_UM[role]
    assert sizing.parse(with_size(role, l_um=bound)).device(role).l_um == bound
    with pytest.raises(sizing.SizingError, match="below the"):
        sizing.parse(with_size(role, l_um=round(bound - 0.005, 3)))


@pytest.mark.parametrize("role, w_um, l_um", [("pull_down", 0.603, None), ("access", None, 0.251), ("pull_up", 0.4201, None)])
def test_off_grid_rejected(role, w_um, l_um):
    with pytest.raises(sizing.SizingError, match="off the"):
        sizing.parse(with_size(role, w_um, l_um))


@pytest.mark.parametrize("garbled, message", [
    ("[pull_down\nw_um = 0.6\n", "sizing"),
    (text(GOOD).replace("[pull_up]", "[pullup]"), "unknown sections"),
    (text(GOOD).replace("l_um = 0.7", "length = 0.7"), "exactly w_um and l_um"),
    (text(GOOD).replace("w_um = 0.42", "w_um = '0.42'"), "not a number"),
    (text(GOOD).replace("w_um = 0.42", "w_um = true"), "not a number"),
    ("", "exactly w_um and l_um"),
])
def test_garbled_file_rejected(garbled, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse(garbled)


def test_missing_file_rejected(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing file"):
        sizing.load(tmp_path / "sizing.toml")
