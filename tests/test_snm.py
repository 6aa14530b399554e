import os
import subprocess
import sys

import numpy as np
import pytest

from buds import corners, ngspice, sizing, snm

CASES = sizing.ROOT / "tests" / "cases" / "snm"
VDD = 1.2


def curves(folder, mode, vdd=VDD):
    return (snm.read_curve(folder / snm.curve_file(mode, "q"), "q", vdd),
            snm.read_curve(folder / snm.curve_file(mode, "qb"), "qb", vdd))


def largest_squares(forced_q, forced_qb, vdd, step=1e-3):
    """Sides (V) of the largest axis-aligned squares in the two regions between the curves, found on a raster."""
    level = np.arange(0, vdd + step / 2, step)
    x, y = np.meshgrid(level, level, indexing="xy")
    qb_of_q = np.interp(x, forced_q[0], forced_q[1])
    q_of_qb = np.interp(y, forced_qb[1], forced_qb[0])
    regions = {"q": (y > qb_of_q) & (x < q_of_qb), "qb": (y < qb_of_q) & (x > q_of_qb)}

    sides = {}
    for state, mask in regions.items():
        total = np.pad(mask.astype(np.int64).cumsum(0).cumsum(1), ((1, 0), (1, 0)))

        def fits(points):
            window = total[points:, points:] - total[:-points, points:] - total[points:, :-points] + total[:-points, :-points]
            return bool(np.any(window == points * points))

        low, high = 1, len(level)
        while low < high:
            middle = (low + high + 1) // 2
            low, high = (middle, high) if fits(middle) else (low, middle - 1)
        sides[state] = (low - 1) * step
    return sides["q"], sides["qb"]


# CASES WITH KNOWN LOBES

def test_equal_lobes():
    found = snm.figures(CASES / "equal", VDD)
    assert found["hold_snm_lobe_q"] == pytest.approx(found["hold_snm_lobe_qb"], abs=0.01)
    assert found["hold_snm"] == pytest.approx(580, abs=3)
    assert found["read_snm"] == pytest.approx(435, abs=3)


@pytest.mark.parametrize("case, smaller, larger", [("smaller_q", "lobe_q", "lobe_qb"), ("smaller_qb", "lobe_qb", "lobe_q")])
def test_unequal_lobes_in_both_orders(case, smaller, larger):
    found = snm.figures(CASES / case, VDD)
    for mode in snm.MODES:
        assert found[f"{mode}_snm_{smaller}"] < found[f"{mode}_snm_{larger}"] - 90
        assert found[f"{mode}_snm"] == found[f"{mode}_snm_{smaller}"]
    assert found["hold_snm"] == pytest.approx(483, abs=3)
    assert found["hold_snm_" + larger] == pytest.approx(583, abs=3)


def test_third_stable_point_leaves_the_outer_lobes():
    notes = []
    found = snm.figures(CASES / "middle_stable", VDD, notes)
    assert found["read_snm_lobe_q"] == pytest.approx(400, abs=3)
    assert found["read_snm_lobe_qb"] == pytest.approx(400, abs=3)
    assert len(notes) == 1 and notes[0].startswith("read: the VTCs cross 5 times")


@pytest.mark.parametrize("case", ["equal", "smaller_q", "smaller_qb", "middle_stable"])
def test_cases_agree_with_raster(case):
    for mode in snm.MODES:
        forced_q, forced_qb = curves(CASES / case, mode)
        rotated = snm.lobes(forced_q, forced_qb)
        assert rotated == pytest.approx(largest_squares(forced_q, forced_qb, VDD), abs=3e-3)


# CURVES THAT FAIL

@pytest.mark.parametrize("case", ["monostable", "never_cross"])
def test_curves_without_two_lobes_fail(case):
    with pytest.raises(snm.SnmError, match="two lobes"):
        snm.figures(CASES / case, VDD)


def test_coinciding_curves_fail():
    q = np.linspace(0, VDD, 121)
    qb = VDD / 2 * (1 - np.tanh(8 * (q - VDD / 2)))
    with pytest.raises(snm.SnmError, match="two lobes"):
        snm.lobes((q, qb), (q[::-1], qb[::-1]))


@pytest.mark.parametrize("case, message", [("truncated_line", "columns"), ("truncated_rows", "runs from"),
                                           ("nan", "holds"), ("missing", "no such file")])
def test_damaged_files_fail(case, message):
    with pytest.raises(snm.SnmError, match=message):
        snm.figures(CASES / case, VDD)


def test_wrong_supply_fails():
    with pytest.raises(snm.SnmError, match="runs from"):
        snm.figures(CASES / "equal", 1.08)


def test_garbled_header_fails(tmp_path):
    text = (CASES / "equal" / "hold_force_q.dat").read_text().replace("v(xdut.qb)", "v(xdut.qx)")
    (tmp_path / "hold_force_q.dat").write_text(text)
    with pytest.raises(snm.SnmError, match="lacks"):
        snm.read_curve(tmp_path / "hold_force_q.dat", "q", VDD)


# POST SCRIPT

def post(folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "buds.snm"], cwd=sizing.ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_every_figure():
    done = post(CASES / "smaller_q")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {f"{mode}_snm{lobe}" for mode in snm.MODES for lobe in ("", "_lobe_q", "_lobe_qb")}
    assert float(printed["hold_snm"]) == pytest.approx(483.21, abs=0.01)


@pytest.mark.parametrize("case", ["nan", "truncated_rows", "monostable"])
def test_post_exits_nonzero(case):
    done = post(CASES / case)
    assert done.returncode == 1
    assert done.stdout == ""


def test_post_without_run_folder_exits_nonzero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "buds.snm"], cwd=sizing.ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2


# SIMULATED BUTTERFLY

@pytest.fixture(scope="module")
def simulated(tmp_path_factory, butterfly_deck):
    folder = tmp_path_factory.mktemp("butterfly") / "run"
    ngspice.run("butterfly", butterfly_deck("tt"), folder, expected=("sweeps",))
    return folder, corners.get("tt").vdd


def test_forcing_source_reaches_inner_node(simulated):
    folder, vdd = simulated
    (q, qb), _ = curves(folder, "hold", vdd)
    assert qb[0] > 0.99 * vdd and qb[-1] < 0.01 * vdd
    _, (q, qb) = curves(folder, "hold", vdd)
    assert q[0] > 0.99 * vdd and q[-1] < 0.01 * vdd


def test_simulated_butterfly_agrees_with_raster(simulated):
    folder, vdd = simulated
    for mode in snm.MODES:
        forced_q, forced_qb = curves(folder, mode, vdd)
        rotated = snm.lobes(forced_q, forced_qb)
        assert rotated == pytest.approx(largest_squares(forced_q, forced_qb, vdd), abs=3e-3)
    found = snm.figures(folder, vdd)
    assert found["hold_snm"] > found["read_snm"] > 50
