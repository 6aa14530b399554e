import math

import pytest

from buds import contrast, corners, ngspice, search, sizing

HOLD = corners.Limit("hold_snm", "butterfly.hold_snm", 300.0, None)
AREA = corners.Limit("cell_area", "bitcell.area_um2", None, 10.0)
LIMITS = {row: corners.limit(row) for row in search.ROWS}
CORNERS = [corners.get("tt"), corners.get("fs_cold")]
NO_GUARDS = search.Guards({}, {})
START = (120, 30, 120, 50, 84, 140)


# SLACK

def test_row_just_past_its_limit_has_negative_slack():
    assert search.slack(299.9, HOLD) < 0 < search.slack(300.1, HOLD)
    assert search.slack(10.001, AREA) < 0 < search.slack(9.999, AREA)


def test_guard_band_comes_off_the_figure():
    assert search.slack(310.0, HOLD, guard=9.9) > 0 > search.slack(310.0, HOLD, guard=10.1)


def test_slack_is_a_share_of_the_limit():
    assert search.slack(450.0, HOLD) == pytest.approx(0.5)
    assert search.slack(8.5, AREA) == pytest.approx(0.15)


# SCORE

@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_smaller_slack_is_the_worst_in_both_orders(first, second):
    evaluation = search.Evaluation(1, START, slacks={("hold_snm", "tt"): first, ("read_snm", "fs_cold"): second},
                                   contrast_mv={"tt": 100.0})
    assert evaluation.worst()[2] == 0.1
    assert evaluation.worst()[:2] == (("hold_snm", "tt") if first < second else ("read_snm", "fs_cold"))
    assert search.score(evaluation.slacks, evaluation.contrast_mv) == -0.1


@pytest.mark.parametrize("first, second", [(70.0, 90.0), (90.0, 70.0)])
def test_least_contrast_in_both_orders(first, second):
    evaluation = search.Evaluation(1, START, contrast_mv={"tt": first, "fs_cold": second})
    assert evaluation.least_contrast() == (("tt", 70.0) if first < second else ("fs_cold", 70.0))


def test_score_tiers():
    met = search.score({("hold_snm", "tt"): 0.01}, {"tt": 60.0})
    short_contrast = search.score({("hold_snm", "tt"): 0.9}, {"tt": 59.0})
    shorter_contrast = search.score({("hold_snm", "tt"): 0.9}, {"tt": 10.0})
    missed_row = search.score({("hold_snm", "tt"): -0.01}, {"tt": 200.0})
    assert met < short_contrast < shorter_contrast < missed_row < search.FAILED


@pytest.mark.parametrize("slacks, contrast_mv", [({}, {"tt": 100.0}), ({("hold_snm", "tt"): 0.3}, {}),
                                                 ({("hold_snm", "tt"): math.nan}, {"tt": 100.0})])
def test_missing_or_nan_figures_fail(slacks, contrast_mv):
    assert search.score(slacks, contrast_mv) == search.FAILED


# ASSESSMENT

def good_runs():
    runs = {}
    for corner in CORNERS:
        runs[("butterfly", corner.name)] = {"hold_snm": 400.0, "read_snm": 150.0}
        runs[("ncurve", corner.name)] = {"write_margin": 300.0}
        runs[("iread", corner.name)] = {"read_current": 30.0}
        runs[("weak", corner.name)] = contrast.Level(0.45, ())
        runs[("sound", corner.name)] = contrast.Level(0.30, ())
    return runs


def assessed(runs, guards=NO_GUARDS):
    evaluation = search.Evaluation(1, START, search.from_grid(START))
    return search.assess(evaluation, runs, CORNERS, LIMITS, guards)


def test_assessment_of_good_runs():
    evaluation = assessed(good_runs())
    assert not evaluation.error
    assert evaluation.figures[("hold_snm", "fs_cold")] == 400.0
    assert evaluation.contrast_mv["tt"] == pytest.approx(150.0)
    assert evaluation.worst()[0] == "cell_area"
    assert evaluation.score == pytest.approx(-evaluation.worst()[2])


def test_weak_level_beyond_the_grid_is_marked():
    runs = good_runs()
    runs[("weak", "tt")] = contrast.Level(0.96, (), beyond=True)
    evaluation = assessed(runs)
    assert evaluation.beyond == {"tt"} and evaluation.contrast_mv["tt"] == pytest.approx(660.0)
    assert search.csv_row(evaluation)["levels"].startswith("tt:>=0.96/0.30 ")


def test_sound_guard_band_lowers_the_contrast():
    evaluation = assessed(good_runs(), search.Guards({}, {"fs_cold": 0.1}))
    assert evaluation.contrast_mv["fs_cold"] == pytest.approx(50.0)
    assert evaluation.score > search.MISSES_CONTRAST


def test_failed_run_makes_the_candidate_fail():
    runs = good_runs()
    runs[("ncurve", "fs_cold")] = ngspice.NgspiceError("ncurve: Error: the cell did not start with Q = 1")
    evaluation = assessed(runs)
    assert evaluation.score == search.FAILED
    assert "did not start" in evaluation.error


def test_garbled_run_makes_the_candidate_fail():
    runs = good_runs()
    runs[("iread", "tt")] = {"read_current_bl": 30.0}
    evaluation = assessed(runs)
    assert evaluation.score == search.FAILED
    assert "iread.read_current was not printed" in evaluation.error
    assert not evaluation.slacks


# SIZES

def test_grid_round_trip():
    chosen = sizing.load()
    assert search.from_grid(search.to_grid(chosen)) == chosen


@pytest.mark.parametrize("position, steps", [(0, 83), (1, 29), (5, 69)])
def test_sizes_outside_the_bins_are_rejected(position, steps):
    point = list(START)
    point[position] = steps
    with pytest.raises(sizing.SizingError, match="below"):
        search.from_grid(point)


def test_rejected_point_runs_nothing(tmp_path):
    evaluator = search.Evaluator(CORNERS, LIMITS, NO_GUARDS, tmp_path, workers=1)
    assert evaluator.batch([(83, 30, 120, 50, 84, 140)]) == [search.FAILED]
    assert evaluator.history[0].error.startswith("rejected:")
    assert not any(tmp_path.iterdir())


def test_bounds_lie_inside_the_bins():
    for (role, key), (low, high) in zip(search.VARIABLES, search.grid_bounds()):
        least = sizing.MIN_W_UM if key == "w_um" else sizing.MIN_L_UM[role]
        assert low * sizing.GRID_UM >= least - 1e-9 and high > low


# DRIVERS

def toy(points, seen):
    seen.extend(points)
    return [sum((value - 100) ** 2 for value in point) for point in points]


def test_fixed_seed_repeats_the_sequence():
    first, again, other = [], [], []
    bounds = search.grid_bounds()
    search.evolve(lambda points: toy(points, first), bounds, 90, seed=4, start=START)
    search.evolve(lambda points: toy(points, again), bounds, 90, seed=4, start=START)
    search.evolve(lambda points: toy(points, other), bounds, 90, seed=5, start=START)
    assert len(first) == 90 and first == again != other
    assert tuple(first[0]) == START


def test_random_sampling_repeats_and_keeps_the_count():
    first, again = [], []
    bounds = search.grid_bounds()
    search.sample(lambda points: toy(points, first), bounds, 60, seed=4, start=START)
    search.sample(lambda points: toy(points, again), bounds, 60, seed=4, start=START)
    assert len(first) == 60 and first == again


@pytest.mark.parametrize("evaluations", [45, 30, 0])
def test_evaluation_count_must_fill_generations(evaluations):
    with pytest.raises(search.SearchError, match="multiple of the population"):
        search.population_size(evaluations)


# LOG

def test_log_row_of_a_good_candidate():
    row = search.csv_row(assessed(good_runs()))
    assert row["pd_w"] == "0.600" and row["pu_l"] == "0.700"
    assert row["levels"] == "tt:0.45/0.30 fs_cold:0.45/0.30"
    assert row["hold_snm"] == "400@tt" and row["least_row"] == "cell_area"


def test_log_row_of_a_failed_candidate():
    runs = good_runs()
    runs[("sound", "tt")] = ngspice.NgspiceError("sound: timed out after 120 s")
    row = search.csv_row(assessed(runs))
    assert row["score"] == f"{search.FAILED:g}" and "timed out" in row["error"]
    assert "least_slack" not in row and "levels" not in row


# MISMATCH SAMPLES

LEAKAGE = corners.Limit("leakage", "leakage.cell_leakage", None, 1.0)


@pytest.mark.parametrize("first, second", [(400.0, 350.0), (350.0, 400.0)])
def test_worst_sample_of_a_lower_bound_in_both_orders(first, second):
    found = {"butterfly/1": {"hold_snm": first}, "butterfly/2": {"hold_snm": second}}
    assert search.worst_samples(found, {"hold_snm": HOLD}, [1, 2]) == {"hold_snm": (350.0, 1 if first < second else 2)}


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_worst_sample_of_an_upper_bound_in_both_orders(first, second):
    found = {"leakage/1": {"cell_leakage": first}, "leakage/2": {"cell_leakage": second}}
    assert search.worst_samples(found, {"leakage": LEAKAGE}, [1, 2]) == {"leakage": (0.5, 1 if first > second else 2)}


def test_worst_sample_with_a_figure_missing_fails():
    found = {"butterfly/1": {"hold_snm": 400.0}, "butterfly/2": {"read_snm": 200.0}}
    with pytest.raises(search.SearchError, match="butterfly.hold_snm was not printed"):
        search.worst_samples(found, {"hold_snm": HOLD}, [1, 2])


def test_failed_sample_stops_the_guard_bands(tmp_path):
    jobs = {"iread/1": ("* no such deck\n.end\n", (), None)}
    with pytest.raises(search.SearchError, match="1 guard band runs failed"):
        search.run_all(jobs, tmp_path, 1, "guard band")


# REPEATED POINTS

def test_repeated_point_runs_once(tmp_path, monkeypatch):
    ran = []

    def fake_pool(jobs, root, workers, on_done=None):
        ran.extend(jobs)
        return {name: good_runs()[tuple(name.split("_", 2)[1:])] for name in jobs}

    monkeypatch.setattr(search.ngspice, "run_pool", fake_pool)
    evaluator = search.Evaluator(CORNERS, LIMITS, NO_GUARDS, tmp_path, workers=1)
    scores = evaluator.batch([START, START]) + evaluator.batch([START])
    assert len(ran) == len(CORNERS) * (len(search.BENCHES) + 2)
    assert scores[0] == scores[1] == scores[2] < 0
    assert [evaluation.index for evaluation in evaluator.history] == [1, 2, 3]
    assert evaluator.history[2].figures == evaluator.history[0].figures
