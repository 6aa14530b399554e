"""Sizing search: differential evolution over the six sizes, scored on batch ngspice runs of the cell benches."""

import argparse
import csv
import math
import os
import sys
import threading
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution
from tqdm import tqdm

from buds import contrast, corners, netlist, ngspice, sizing, snm
from buds.layout import rules
from buds.layout.bitcell import bitcell_area_um2

FOLDER = sizing.ROOT / "build" / "search"
BENCHES = ("butterfly", "ncurve", "iread")
ROWS = ("hold_snm", "read_snm", "write_margin", "read_current", "cell_area")
AREA_ROW = "cell_area"
CONTRAST_MIN_MV = 60.0
GUARD_SAMPLES = 40
GUARD_CORNER = "tt"

# SEARCH SPACE
# Six sizes in 5 nm steps, in the order of VARIABLES. The lower bounds are the model bins; the upper bounds are
# well past the sizes that still fit the cell area.
VARIABLES = (("pull_down", "w_um"), ("pull_down", "l_um"), ("access", "w_um"), ("access", "l_um"),
             ("pull_up", "w_um"), ("pull_up", "l_um"))
BOUNDS_UM = ((0.42, 1.50), (0.15, 0.40), (0.42, 1.00), (0.15, 0.50), (0.42, 0.80), (0.35, 1.00))
POPULATION_PER_VARIABLE = 5

# SCORE TIERS
# Lower is better. Every sizing that meets the cell rows and the contrast beats every one that misses the
# contrast, which beats every one that misses a cell row; a failed simulation is last.
MISSES_CONTRAST = 100.0
MISSES_ROW = 1000.0
FAILED = 1.0e5


class SearchError(RuntimeError):
    pass


# SIZES

def to_grid(chosen):
    return [round(getattr(chosen.device(role), key) / sizing.GRID_UM) for role, key in VARIABLES]


def from_grid(steps):
    """The sizing of a point in grid steps, or SizingError for one outside the model bins."""
    values = {}
    for (role, key), step in zip(VARIABLES, steps):
        if not float(step).is_integer():
            raise sizing.SizingError(f"{role}.{key} is {step} grid steps, not a whole number")
        values.setdefault(role, {})[key] = round(int(step) * sizing.GRID_UM, 3)
    return sizing.Sizing(**{role: sizing.check(role, size["w_um"], size["l_um"]) for role, size in values.items()})


def grid_bounds():
    return [(math.ceil(low / sizing.GRID_UM - 1e-9), math.floor(high / sizing.GRID_UM + 1e-9)) for low, high in BOUNDS_UM]


def describe(chosen):
    return ", ".join(f"{role} {chosen.device(role).w_um:g}/{chosen.device(role).l_um:g}" for role in sizing.MIN_L_UM)


# SLACK AND SCORE

def slack(value, limit, guard=0.0):
    """Margin to the specification's bound as a share of it, after the guard band is taken off the figure."""
    if limit.minimum is not None:
        return (value - guard - limit.minimum) / abs(limit.minimum)
    return (limit.maximum - value - guard) / abs(limit.maximum)


@dataclass
class Evaluation:
    index: int
    steps: tuple
    chosen: sizing.Sizing | None = None
    figures: dict = field(default_factory=dict)  # (row, corner): value in the row's unit
    levels: dict = field(default_factory=dict)  # (weak or sound, corner): flip level in V
    contrast_mv: dict = field(default_factory=dict)  # corner: weak level - guarded sound level
    beyond: set = field(default_factory=set)  # corners whose weak level is the top of the grid, a lower bound
    slacks: dict = field(default_factory=dict)  # (row, corner): normalised slack
    error: str = ""
    score: float = FAILED

    def worst(self):
        """(row, corner, slack) of the smallest slack."""
        (row, corner), value = min(self.slacks.items(), key=lambda item: item[1])
        return row, corner, value

    def least_contrast(self):
        corner, value = min(self.contrast_mv.items(), key=lambda item: item[1])
        return corner, value


def score(slacks, contrast_mv):
    """Score of one sizing from its slacks and contrasts. Either missing makes it a failed sizing."""
    if not slacks or not contrast_mv:
        return FAILED
    least = min(slacks.values())
    if not all(math.isfinite(value) for value in (*slacks.values(), *contrast_mv.values())):
        return FAILED
    if least < 0:
        return MISSES_ROW - least
    weakest = min(contrast_mv.values())
    if weakest < CONTRAST_MIN_MV:
        return MISSES_CONTRAST + (CONTRAST_MIN_MV - weakest) / CONTRAST_MIN_MV
    return -least


# DECKS

def bench_deck(bench, chosen, corner, seed=None):
    body = ngspice.bench_body(sizing.ROOT / "benches" / f"{bench}.sp")
    if bench == "butterfly":
        # The bench leaves its figures to buds.snm and prints none, so the run is given one line to parse.
        body = [line.replace(".endc", 'echo "sweeps = 4"\n.endc') for line in body]
    return "\n".join([f"* {bench} at {corner.name}", netlist.bitcell(chosen), *body, *corners.model_lines(corner, seed), ".end"])


def bench_reader(bench, corner):
    if bench == "butterfly":
        return lambda result: snm.figures(result.folder, corner.vdd)
    return lambda result: result.values


def contrast_reader(corner, weak):
    return lambda result: contrast.flip_level(result.values, corner.vdd, weak)


def figure_of(limit, values):
    bench, name = limit.figure.split(".", 1)
    if bench not in values or name not in values[bench]:
        raise SearchError(f"{limit.figure} was not printed")
    return values[bench][name]


# GUARD BANDS

@dataclass(frozen=True)
class Guards:
    rows: dict  # row: nominal at GUARD_CORNER minus the worst sample, in the row's unit
    sound_v: dict  # corner: highest sound flip level over the samples minus the nominal one

    def row(self, name):
        return self.rows.get(name, 0.0)


def cell_jobs(chosen, corner, seeds):
    """Runs of the cell benches, named BENCH/SEED, with None for the nominal run."""
    return {f"{bench}/{seed or 'nominal'}": (bench_deck(bench, chosen, corner, seed), (), bench_reader(bench, corner))
            for seed in seeds for bench in BENCHES}


def run_all(jobs, folder, workers, what, bar=None):
    found = ngspice.run_pool(jobs, folder, workers, on_done=bar and (lambda name: bar.update()))
    failures = [str(value) for value in found.values() if isinstance(value, Exception)]
    if failures:
        raise SearchError(f"{len(failures)} {what} runs failed; the first: {failures[0]}")
    return found


def worst_samples(found, limits, seeds):
    """{row: (worst figure, seed)} of the cell rows over the sampled runs of cell_jobs."""
    worst = {}
    for row, limit in limits.items():
        if row == AREA_ROW:
            continue
        bench = limit.figure.split(".", 1)[0]
        drawn = [(figure_of(limit, {bench: found[f"{bench}/{seed}"]}), seed) for seed in seeds]
        worst[row] = min(drawn) if limit.minimum is not None else max(drawn)
    return worst


def guard_bands(start, corner_list, limits, folder, workers, samples=GUARD_SAMPLES, say=print):
    """Guard bands from the start sizing: every cell row at GUARD_CORNER, and the sound flip level at every corner."""
    guard_corner = next(corner for corner in corner_list if corner.name == GUARD_CORNER)
    seeds = range(1, samples + 1)
    jobs = cell_jobs(start, guard_corner, [None, *seeds])
    for seed in [None, *seeds]:
        for corner in corner_list:
            jobs[f"sound/{corner.name}/{seed or 'nominal'}"] = (contrast.deck(start, corner, False, seed), (),
                                                                 contrast_reader(corner, False))
    with tqdm(total=len(jobs), desc="guard bands", unit="run", leave=False, disable=None) as bar:
        found = run_all(jobs, folder, workers, "guard band", bar)

    rows = {}
    for row, (worst, _) in worst_samples(found, limits, seeds).items():
        bench = limits[row].figure.split(".", 1)[0]
        nominal = figure_of(limits[row], {bench: found[f"{bench}/nominal"]})
        rows[row] = max(nominal - worst if limits[row].minimum is not None else worst - nominal, 0.0)
    sound = {corner.name: max(found[f"sound/{corner.name}/{seed}"].flip_v for seed in seeds)
             - found[f"sound/{corner.name}/nominal"].flip_v for corner in corner_list}
    guards = Guards(rows, {name: max(value, 0.0) for name, value in sound.items()})
    say("guard bands from " + ", ".join(f"{row} {value:.2f}" for row, value in guards.rows.items()) + "; sound level "
        + ", ".join(f"{name} {1e3 * value:.0f} mV" for name, value in guards.sound_v.items()))
    return guards


# EVALUATION

def assess(evaluation, runs, corner_list, limits, guards):
    """Fill an evaluation's figures, slacks, contrasts and score from its runs {(kind, corner): figures}."""
    problems = [str(value) for value in runs.values() if isinstance(value, Exception)]
    if problems:
        evaluation.error = "; ".join(problems)[:400]
        return evaluation
    try:
        for corner in corner_list:
            values = {bench: runs[(bench, corner.name)] for bench in BENCHES}
            for row, limit in limits.items():
                if row == AREA_ROW:
                    continue
                value = figure_of(limit, values)
                evaluation.figures[(row, corner.name)] = value
                evaluation.slacks[(row, corner.name)] = slack(value, limit, guards.row(row))
            weak, sound = runs[("weak", corner.name)], runs[("sound", corner.name)]
            evaluation.levels[("weak", corner.name)] = weak.flip_v
            evaluation.levels[("sound", corner.name)] = sound.flip_v
            if weak.beyond:
                evaluation.beyond.add(corner.name)
            evaluation.contrast_mv[corner.name] = 1e3 * (weak.flip_v - sound.flip_v - guards.sound_v.get(corner.name, 0.0))
        area = bitcell_area_um2(evaluation.chosen)
    except (SearchError, KeyError, TypeError, rules.RuleError) as error:
        evaluation.error = f"{type(error).__name__}: {error}"
        evaluation.slacks.clear()
        evaluation.contrast_mv.clear()
        return evaluation
    evaluation.figures[(AREA_ROW, "layout")] = area
    evaluation.slacks[(AREA_ROW, "layout")] = slack(area, limits[AREA_ROW])
    evaluation.score = score(evaluation.slacks, evaluation.contrast_mv)
    return evaluation


class Evaluator:
    """Scores batches of points in grid steps, running every candidate's decks in one pool."""

    def __init__(self, corner_list, limits, guards, folder, workers, log=None, progress=None):
        self.corner_list, self.limits, self.guards = corner_list, limits, guards
        self.folder, self.workers, self.log, self.progress = Path(folder), workers, log, progress
        self.history = []
        self.known = {}
        self.lock = threading.Lock()

    def batch(self, points):
        evaluations = []
        repeats = {}  # position in the batch: steps of an evaluation already run or queued
        jobs = {}
        queued = {}
        for position, steps in enumerate(points):
            steps = tuple(int(round(value)) for value in steps)
            evaluation = Evaluation(len(self.history) + position + 1, steps)
            evaluations.append(evaluation)
            if steps in self.known or steps in queued:
                repeats[position] = steps
                self._tick(None, self.runs_per_evaluation)
                continue
            try:
                evaluation.chosen = from_grid(steps)
            except sizing.SizingError as error:
                evaluation.error = f"rejected: {error}"
                self._tick(None, self.runs_per_evaluation)
                continue
            queued[steps] = evaluation
            for corner in self.corner_list:
                for bench in BENCHES:
                    jobs[(evaluation.index, bench, corner.name)] = (bench_deck(bench, evaluation.chosen, corner), (),
                                                                    bench_reader(bench, corner))
                for kind in ("weak", "sound"):
                    jobs[(evaluation.index, kind, corner.name)] = (contrast.deck(evaluation.chosen, corner, kind == "weak"),
                                                                   (), contrast_reader(corner, kind == "weak"))

        named = {f"{index:05d}_{kind}_{corner}": job for (index, kind, corner), job in jobs.items()}
        found = ngspice.run_pool(named, self.folder, self.workers, on_done=self._tick) if named else {}
        for steps, evaluation in queued.items():
            runs = {(kind, corner): found[f"{index:05d}_{kind}_{corner}"]
                    for (index, kind, corner) in jobs if index == evaluation.index}
            self.known[steps] = assess(evaluation, runs, self.corner_list, self.limits, self.guards)
        for position, steps in repeats.items():
            evaluations[position] = replace(self.known[steps], index=evaluations[position].index)
        for evaluation in evaluations:
            self.history.append(evaluation)
            if self.log:
                self.log(evaluation)
        return [evaluation.score for evaluation in evaluations]

    @property
    def runs_per_evaluation(self):
        return len(self.corner_list) * (len(BENCHES) + 2)

    def _tick(self, name, runs=1):
        if self.progress:
            with self.lock:
                self.progress.update(runs)


# DRIVERS

def population_size(evaluations):
    size = POPULATION_PER_VARIABLE * len(VARIABLES)
    if evaluations < 2 * size or evaluations % size:
        raise SearchError(f"{evaluations} evaluations: give a multiple of the population of {size}, at least {2 * size}")
    return size


def evolve(batch, bounds, evaluations, seed, start=None):
    """Differential evolution with a fixed seed and exactly `evaluations` calls, handed to batch a generation at a time.

    batch takes a list of points and returns their scores. Returns the best point and its score.
    """
    size = population_size(evaluations)
    result = differential_evolution(
        lambda points: np.array(batch([tuple(point) for point in np.atleast_2d(points.T)])),
        bounds, strategy="best1bin", maxiter=evaluations // size - 1, popsize=POPULATION_PER_VARIABLE,
        tol=0, atol=0, mutation=(0.5, 1.0), recombination=0.7, seed=seed, polish=False, init="latinhypercube",
        updating="deferred", vectorized=True, integrality=[True] * len(bounds), x0=start)
    return tuple(int(round(value)) for value in result.x), float(result.fun)


def sample(batch, bounds, evaluations, seed, start=None):
    """Plain random sampling over the same bounds, for comparison, in batches of the same size."""
    size = population_size(evaluations)
    generator = np.random.default_rng(seed)
    points = [tuple(int(generator.integers(low, high + 1)) for low, high in bounds) for _ in range(evaluations)]
    if start is not None:
        points[0] = tuple(start)
    scores = []
    for first in range(0, evaluations, size):
        scores += batch(points[first:first + size])
    best = int(np.argmin(scores))
    return points[best], scores[best]


# REPORT

CSV_FIELDS = ["index", "pd_w", "pd_l", "ax_w", "ax_l", "pu_w", "pu_l", "score", "least_slack", "least_row", "least_corner",
              "least_contrast_mv", "contrast_corner", *ROWS, "levels", "error"]


def csv_row(evaluation):
    row = {"index": evaluation.index, "score": f"{evaluation.score:.6g}", "error": evaluation.error}
    for name, step in zip(CSV_FIELDS[1:7], evaluation.steps):
        row[name] = f"{step * sizing.GRID_UM:.3f}"
    if evaluation.slacks and evaluation.contrast_mv:
        row_name, corner, least = evaluation.worst()
        contrast_corner, weakest = evaluation.least_contrast()
        row.update(least_slack=f"{least:.4f}", least_row=row_name, least_corner=corner,
                   least_contrast_mv=f"{weakest:.0f}", contrast_corner=contrast_corner)
        for name in ROWS:
            (_, where), value = min(((key, value) for key, value in evaluation.slacks.items() if key[0] == name),
                                    key=lambda item: item[1])
            row[name] = f"{evaluation.figures[(name, where)]:.4g}@{where}"
        corner_names = dict.fromkeys(corner for _, corner in evaluation.levels)
        row["levels"] = " ".join(f"{corner}:{'>=' if corner in evaluation.beyond else ''}{evaluation.levels[('weak', corner)]:.2f}"
                                 f"/{evaluation.levels[('sound', corner)]:.2f}" for corner in corner_names)
    return row


def report(evaluation, limits, guards):
    lines = [f"best: {describe(evaluation.chosen)} (evaluation {evaluation.index}, score {evaluation.score:.4f})",
             f"{'row':14} {'worst':>9} {'corner':8} {'limit':>7} {'guard':>6} {'slack':>7}"]
    for name in ROWS:
        (_, where), value = min(((key, value) for key, value in evaluation.slacks.items() if key[0] == name),
                                key=lambda item: item[1])
        limit = limits[name]
        bound = limit.minimum if limit.minimum is not None else limit.maximum
        lines.append(f"{name:14} {evaluation.figures[(name, where)]:9.2f} {where:8} {bound:7g} {guards.row(name):6.2f} {value:7.3f}")
    lines.append(f"{'corner':8} {'weak V':>7} {'sound V':>7} {'guard mV':>8} {'contrast mV':>11}")
    for corner, value in evaluation.contrast_mv.items():
        lines.append(f"{corner:8} {evaluation.levels[('weak', corner)]:7.3f} {evaluation.levels[('sound', corner)]:7.3f} "
                     f"{1e3 * guards.sound_v.get(corner, 0.0):8.0f} {value:11.0f}"
                     + (" (weak level beyond the grid)" if corner in evaluation.beyond else ""))
    return lines


def confirm(chosen, limits, folder, workers, samples=GUARD_SAMPLES):
    """Worst figure of every cell row over the samples at GUARD_CORNER. {row: (worst, seed)}"""
    seeds = range(1, samples + 1)
    found = run_all(cell_jobs(chosen, corners.get(GUARD_CORNER), seeds), folder, workers, "confirmation")
    return worst_samples(found, limits, seeds)


def plot(csv_path, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(csv_path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SearchError(f"{csv_path}: no evaluations")
    index = np.array([int(row["index"]) for row in rows])
    least = np.array([float(row["least_slack"]) if row["least_slack"] else np.nan for row in rows])
    contrast_mv = np.array([float(row["least_contrast_mv"]) if row["least_contrast_mv"] else np.nan for row in rows])
    feasible = (least >= 0) & (contrast_mv >= CONTRAST_MIN_MV)
    best = np.maximum.accumulate(np.where(feasible, least, -np.inf))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    top.plot(index, least, ".", color="0.6", label="each evaluation")
    top.plot(index[feasible], least[feasible], ".", color="tab:blue", label="meets rows and contrast")
    top.step(index, np.where(np.isfinite(best), best, np.nan), where="post", color="tab:red", label="best so far")
    top.axhline(0.15, color="0.3", linestyle=":", linewidth=1)
    top.set_ylim(-0.5, 1.0)
    top.set_ylabel("smallest slack")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(index, contrast_mv, ".", color="tab:green")
    bottom.axhline(CONTRAST_MIN_MV, color="0.3", linestyle=":", linewidth=1)
    bottom.set_ylabel("least contrast (mV)")
    bottom.set_xlabel("evaluation")
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


# MAIN

def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog="python3 -m buds.search", description=__doc__)
    parser.add_argument("--evaluations", type=int, default=300, help="fixed count of evaluations")
    parser.add_argument("--seed", type=int, default=1, help="seed of the search")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--method", choices=("evolve", "random"), default="evolve")
    parser.add_argument("--guard-samples", type=int, default=GUARD_SAMPLES, help="mismatch samples of the guard bands")
    parser.add_argument("--start", default=str(sizing.START), help="sizing file of the start point and guard bands")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders and evaluations.csv")
    parser.add_argument("--write", metavar="SIZING_TOML", help="write the best sizing there")
    parser.add_argument("--plot", nargs=2, metavar=("CSV", "PNG"), help="only draw the convergence plot of a finished search")
    options = parser.parse_args(argv)

    if options.plot:
        try:
            plot(*options.plot)
        except (OSError, KeyError, ValueError, SearchError) as error:
            print(f"buds.search: {error}", file=sys.stderr)
            return 1
        return 0

    folder = Path(options.folder)
    try:
        population_size(options.evaluations)
        if options.workers < 1:
            raise SearchError(f"workers = {options.workers}: at least one is needed")
        corner_list = list(corners.load().values())
        limits = {row: corners.limit(row) for row in ROWS}
        start = sizing.load(options.start)
        guards = guard_bands(start, corner_list, limits, folder / "guards", options.workers, options.guard_samples)
    except (SearchError, sizing.SizingError, corners.CornerError, ngspice.NgspiceError) as error:
        print(f"buds.search: {error}", file=sys.stderr)
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "evaluations.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, CSV_FIELDS)
        writer.writeheader()

        def log(evaluation):
            writer.writerow(csv_row(evaluation))
            handle.flush()

        with tqdm(total=options.evaluations * len(corner_list) * (len(BENCHES) + 2), desc=f"{options.method} ({options.evaluations} evaluations)",
                  unit="run", disable=None) as bar:
            evaluator = Evaluator(corner_list, limits, guards, folder / "runs", options.workers, log, bar)
            driver = evolve if options.method == "evolve" else sample
            driver(evaluator.batch, grid_bounds(), options.evaluations, options.seed, to_grid(start))

    best = min(evaluator.history, key=lambda evaluation: (evaluation.score, evaluation.index))
    if best.score >= FAILED:
        print("buds.search: every evaluation failed; see the error column of evaluations.csv", file=sys.stderr)
        return 1
    feasible = [evaluation.index for evaluation in evaluator.history if evaluation.score <= 0]
    print(f"{len(evaluator.history)} evaluations, {len(feasible)} meet every row and the contrast"
          + (f", the first at evaluation {feasible[0]}" if feasible else ""))
    print("\n".join(report(best, limits, guards)))
    if best.score > 0:
        print("buds.search: no sizing met every cell row and the contrast; the best one is reported", file=sys.stderr)

    try:
        least = confirm(best.chosen, limits, folder / "confirm", options.workers)
    except SearchError as error:
        print(f"buds.search: {error}", file=sys.stderr)
        return 1
    print(f"with {GUARD_SAMPLES} samples at {GUARD_CORNER}: "
          + ", ".join(f"{row} {value:.2f} (seed {seed})" for row, (value, seed) in least.items()))

    if options.write:
        command = f"python3 -m buds.search --evaluations {options.evaluations} --seed {options.seed} --method {options.method}"
        Path(options.write).write_text(best.chosen.as_toml(
            f"Written by buds.search ({command}), evaluation {best.index} of {len(evaluator.history)}."))
        print(f"wrote {options.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
