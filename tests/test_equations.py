import math

import numpy as np
import pytest

from buds import corners, equations, sizing

VDD = 1.2
SAME = equations.Fit(vt_lin=0.5, k_lin=200e-6, vt_sat=0.5, k_sat=200e-6, vt_trip=0.5, k_trip=200e-6)
GUARD = equations.GUARD_MV / 1e3


def device(w_um, l_um):
    return sizing.Device(w_um, l_um)


# HAND RELATIONS AGAINST CLOSED FORMS

@pytest.mark.parametrize("cell_ratio", [1.0, 1.5, 2.5])
def test_read_bump_closed_form(cell_ratio):
    access, pull_down = device(0.42, 0.15), device(0.42 * cell_ratio, 0.15)
    overdrive = VDD - SAME.vt_lin
    expected = overdrive * (1 + cell_ratio - math.sqrt(cell_ratio * (1 + cell_ratio))) / (1 + cell_ratio)
    assert equations.read_bump(access, SAME, pull_down, SAME, VDD) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("pull_up_ratio", [0.3, 0.6, 0.95])
def test_write_level_closed_form(pull_up_ratio):
    access, pull_up = device(0.42, 0.15), device(0.42 * pull_up_ratio, 0.15)
    overdrive = VDD - SAME.vt_lin
    expected = overdrive * (1 - math.sqrt(1 - pull_up_ratio))
    assert equations.write_level(access, SAME, pull_up, SAME, VDD) == pytest.approx(expected, rel=1e-5)


def test_write_level_of_a_pull_up_that_wins_is_nan():
    assert math.isnan(equations.write_level(device(0.42, 0.15), SAME, device(0.42 * 1.05, 0.15), SAME, VDD))


def test_trip_point_moves_with_strength():
    balanced = equations.trip_point(device(0.6, 0.15), SAME, device(0.6, 0.15), SAME, VDD)
    assert balanced == pytest.approx(VDD / 2)
    stronger_down = equations.trip_point(device(1.2, 0.15), SAME, device(0.6, 0.15), SAME, VDD)
    stronger_up = equations.trip_point(device(0.6, 0.15), SAME, device(1.2, 0.15), SAME, VDD)
    assert stronger_down < VDD / 2 < stronger_up


def test_write_margin_falls_with_a_stronger_pull_up():
    access = device(0.6, 0.15)
    weak = equations.write_margin(access, SAME, device(0.42, 0.7), SAME, VDD / 2, VDD)
    strong = equations.write_margin(access, SAME, device(0.84, 0.35), SAME, VDD / 2, VDD)
    assert 0 < strong < weak < VDD / 2


# FITS

def square_law_sweeps(vt, k, squares):
    vgs = np.linspace(0, VDD, equations.SWEEP_STEPS + 1)
    overdrive = np.maximum(vgs - vt, 0)
    leakage = 1e-12
    small = equations.LINEAR_DRAIN_V
    return vgs, {
        "lin": k * squares * np.where(overdrive > small, overdrive * small - small * small / 2, overdrive * overdrive / 2) + leakage,
        "sat": 0.5 * k * squares * overdrive ** 2 + leakage,
        "trip": 0.5 * k * squares * overdrive ** 2 + leakage,
    }


def test_fit_recovers_square_law_device():
    vgs, currents = square_law_sweeps(vt=0.45, k=180e-6, squares=4.0)
    fit = equations.fit_device(vgs, currents, 4.0, VDD)
    assert fit.vt_lin == pytest.approx(0.45, abs=0.01)
    assert fit.k_lin == pytest.approx(180e-6, rel=0.02)
    assert (fit.vt_sat, fit.k_sat) == pytest.approx((0.45, 180e-6), rel=0.02)
    assert 0 < fit.vt_trip < fit.vt_lin and fit.k_trip > 0


def test_fit_of_a_dead_device_raises():
    vgs, currents = square_law_sweeps(vt=0.45, k=180e-6, squares=4.0)
    currents = {bias: np.full_like(vgs, 1e-12) for bias in currents}
    with pytest.raises(equations.FitError):
        equations.fit_device(vgs, currents, 4.0, VDD)


def test_short_sweep_file_raises(tmp_path):
    path = tmp_path / "nfet.dat"
    path.write_text("v-sweep i(vdn0lin)\n0 1e-12\n0.5 1e-9\n")
    with pytest.raises(equations.FitError, match="rows"):
        equations._read_sweep(path)


# HAND CHECKS AT THEIR LIMITS

def hand(**changes):
    values = dict(cell_ratio=1.7, pull_up_ratio=0.25, read_bump=0.15, pull_down_vt=0.65, read_current=50e-6,
                  write_level=0.04, trip=0.6, write_margin=0.42)
    return equations.Hand(**(values | changes))


@pytest.mark.parametrize("name, passing, failing", [
    ("read bump below pull-down threshold", dict(read_bump=0.65 - GUARD - 1e-3), dict(read_bump=0.65 - GUARD + 1e-3)),
    ("write level below trip point", dict(write_level=0.6 - GUARD - 1e-3), dict(write_level=0.6 - GUARD + 1e-3)),
    ("write margin", dict(write_margin=0.2 + GUARD + 1e-3), dict(write_margin=0.2 + GUARD - 1e-3)),
    ("read current", dict(read_current=20.1e-6), dict(read_current=19.9e-6)),
])
def test_hand_check_limits(name, passing, failing):
    assert hand(**passing).checks()[name] and hand(**passing).passes()
    assert not hand(**failing).checks()[name] and not hand(**failing).passes()


def test_failed_write_fails_the_checks():
    assert not hand(write_level=math.nan).passes()
    assert not hand(write_margin=math.nan).passes()


# CHOICE

def test_candidates_are_legal_and_smallest_first():
    found = equations.candidates()
    assert len(found) == len(equations.PULL_DOWN_W_UM) * len(equations.PULL_DOWN_L_UM) * len(equations.ACCESS_W_UM) \
        * len(equations.ACCESS_L_UM) * len(equations.PULL_UP_W_UM) * len(equations.PULL_UP_L_UM)
    areas = [equations.gate_area(chosen) for chosen in found]
    assert areas == sorted(areas)
    assert max(chosen.pull_down.w_um for chosen in found) <= 1.2


def simulated(passing):
    figure = 500.0 if passing else 50.0
    return equations.Simulated(figure, figure, figure, figure, 0.1, 0.05, 0.6)


@pytest.mark.parametrize("verdicts, expected", [((False, True, True), 1), ((True, False, True), 0), ((True, True, True), 0)])
def test_choose_takes_the_first_that_passes(monkeypatch, verdicts, expected):
    order = equations.candidates()[:3]
    outcome = dict(zip(order, verdicts))
    monkeypatch.setattr(equations, "fit_corners", lambda corner_list, workers: {})
    monkeypatch.setattr(equations, "screened", lambda fits, corner_list: order)
    monkeypatch.setattr(equations, "simulate", lambda chosen, corner_list, workers, seeds=(None,):
                        {(corner.name, seed): simulated(outcome[chosen]) for corner in corner_list for seed in seeds})
    chosen, *_ = equations.choose([corners.get("tt")], [corners.get("tt")], 2, 1, 3, say=lambda text: None)
    assert chosen == order[expected]


def test_choose_with_nothing_passing_stops(monkeypatch):
    order = equations.candidates()[:2]
    monkeypatch.setattr(equations, "fit_corners", lambda corner_list, workers: {})
    monkeypatch.setattr(equations, "screened", lambda fits, corner_list: order)
    monkeypatch.setattr(equations, "simulate", lambda chosen, corner_list, workers, seeds=(None,):
                        {(corner.name, seed): simulated(False) for corner in corner_list for seed in seeds})
    with pytest.raises(sizing.SizingError, match="none of the first 2"):
        equations.choose([corners.get("tt")], [], 0, 1, 2, say=lambda text: None)


# HAND AGAINST SIMULATION AT TT

@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    chosen = sizing.load()
    corner = corners.get("tt")
    keys = sorted({(equations.KIND[role], chosen.device(role).w_um, chosen.device(role).l_um) for role in equations.KIND})
    folder = tmp_path_factory.mktemp("equations")
    fits = equations.fit_corners([corner], keys, folder / "fit", workers=1)[corner.name]
    simulated = equations.simulate(chosen, [corner], folder / "check", workers=1)[(corner.name, None)]
    return equations.hand(chosen, fits, corner.vdd), simulated


def test_read_bump_against_simulation(at_tt):
    figures, simulated = at_tt
    assert figures.read_bump == pytest.approx(simulated.read_bump, rel=0.25)


def test_write_level_against_simulation(at_tt):
    figures, simulated = at_tt
    assert figures.write_level == pytest.approx(simulated.write_level, rel=0.25)


def test_trip_point_against_simulation(at_tt):
    figures, simulated = at_tt
    assert figures.trip == pytest.approx(simulated.trip, rel=0.1)


def test_read_current_against_simulation(at_tt):
    figures, simulated = at_tt
    assert figures.read_current * 1e6 == pytest.approx(simulated.read_current, rel=0.25)
