import argparse
import csv
import json
import math
import os
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from buds import corners, rcrt
from buds.runs import (BENCH, CalibrationError, Run, Samples, expected_seeds, parse_reported, read_run, read_samples,
                       read_table, run_folders, table_columns, weak_outcome)
from buds.sizing import ROOT

CONFIG = Path("signoff") / "sram6t.toml"
FOLDER = ROOT / "build" / "shmoo"
RUNS = ROOT / "build" / "calibrate"
PLOT = ROOT / "doc" / "shmoo.png"
REPORT = ROOT / "calibration" / "report.md"
CANDIDATES = ROOT / "calibration" / "candidates.csv"
COMMAND = "python3 -m buds.calibrate"
SAMPLES = 40

# Design times in ns, the same at every corner. The stress is the shortest of the sweep in doc/detection.md that
# decides the weak CUT at ss_cold; at ff_hot BL rises by at most 26 mV during it where the weak CUT holds.
TIMES = {"write_ns": 20.0, "settle_ns": 60.0, "precharge_ns": 15.0, "stress_ns": 5.0, "read_ns": 5.0}
TABLE = ROOT / "calibration" / "shmoo.csv"

CODES = tuple(rcrt.CODES)
TAPS = tuple(rcrt.TAPS)
SOUND = (0, 1)


@dataclass(frozen=True)
class Outcome:
    """The weak and nominal sound runs of one setting of a corner. The weak CUT gives flip, no flip, undecided,
    caught (by the write) or error; the sound CUT hold, fail, undecided or error."""
    code: int
    tap: int
    weak_run: Run
    sound_run: Run

    @property
    def weak(self):
        return "error" if self.weak_run.error else weak_outcome(self.weak_run.figures)

    @property
    def sound(self):
        if self.sound_run.error:
            return "error"
        verdict = rcrt.outcome(self.sound_run.figures["good_hold"])
        return {"pass": "hold", "fail": "fail", "undecided": "undecided"}[verdict]

    @property
    def upsets(self):
        """Ratio cells upset in the worse run, or None where neither run gave figures."""
        counts = [run.figures["ratio_upsets"] for run in (self.weak_run, self.sound_run) if not run.error]
        return max(counts) if counts else None

    @property
    def errors(self):
        return any(run.error for run in (self.weak_run, self.sound_run))

    @property
    def candidate(self):
        return self.weak == "flip" and self.sound == "hold" and self.upsets == 0

    @property
    def clean(self):
        """The nominal sound CUT holds and neither run failed or upset a ratio cell."""
        return self.sound == "hold" and not self.errors and self.upsets == 0

    @property
    def levels(self):
        """The bitline figures, from the weak run (full sequence) or else the sound run, or None."""
        for run in (self.weak_run, self.sound_run):
            if not run.error:
                return run.figures
        return None


@dataclass(frozen=True)
class Choice:
    corner: str
    outcome: Outcome
    guard_shorter: str
    guard_longer: str
    miss: str | None = None
    samples: Samples | None = None  # the chosen setting's sample run

    @property
    def setting(self):
        return self.outcome.code, self.outcome.tap


def read_corner(folder, corner):
    """{(corner, code, tap, sound): Run} of one corner's signoff sim folder and the output saved beside it."""
    runs, output = folder / corner, folder / f"{corner}.log"
    if not runs.is_dir():
        raise CalibrationError(f"{runs}: no runs of corner {corner}")
    if not output.is_file():
        raise CalibrationError(f"{output}: no signoff sim output of corner {corner}")
    reported = parse_reported(output.read_text(errors="replace"))
    folders = run_folders(runs)
    return {key: read_run(key, reported, folders) for key in grid(corner)}


def read_shmoo(folder, names):
    table = {}
    for name in names:
        table.update(read_corner(Path(folder), name))
    return table


def grid(corner):
    return [(corner, code, tap, sound) for code in CODES for tap in TAPS for sound in SOUND]


# PICK
def outcomes(corner, table):
    """{(code, tap): Outcome} of a corner. A run missing from the table is an error."""
    missing = Run({}, "not in the table")
    return {(code, tap): Outcome(code, tap, table.get((corner, code, tap, 0), missing),
                                 table.get((corner, code, tap, 1), missing))
            for code in CODES for tap in TAPS}


def guards(found, code, tap, samples=None):
    """(shorter, longer) guard of a setting, each 'held', 'missed' or 'none'. The shorter guard is the nominal weak
    flip at the next shorter tap. The longer guard asks for positive evidence at the next longer tap: no upset in
    its nominal runs and every sound sample held where samples are given, else its nominal sound hold. A run there
    that failed leaves the guard missed."""
    if tap == TAPS[0]:
        shorter = "none"
    else:
        shorter = "held" if found[(code, tap - 1)].weak == "flip" else "missed"
    if tap == TAPS[-1]:
        return shorter, "none"
    clean = found[(code, tap + 1)].clean
    if samples is None or not clean:
        return shorter, "held" if clean else "missed"
    if (code, tap + 1) not in samples:
        raise CalibrationError(f"no sample run at code {code} tap {tap + 1}, which the longer guard of tap {tap} "
                               f"needs")
    return shorter, "held" if samples[(code, tap + 1)].holds else "missed"


def sample_settings(found):
    """The settings that the sample step runs: every candidate, and the next longer tap of each where its nominal
    runs hold with no upset, for the longer guard."""
    settings = {(outcome.code, outcome.tap) for outcome in found.values() if outcome.candidate}
    for code, tap in list(settings):
        if tap != TAPS[-1] and found[(code, tap + 1)].clean:
            settings.add((code, tap + 1))
    return sorted(settings)


def margin_mv(outcome):
    """The worse of the weak flip (its pre_stress where lower) and the sound hold; -inf where a run failed."""
    if outcome.errors:
        return -math.inf
    weak = outcome.weak_run.figures
    return min(weak["weak_flip"], weak["pre_stress"], outcome.sound_run.figures["good_hold"])


def nearest(found):
    # The nearest setting is the one whose worse of weak flip (or pre_stress, where lower) and sound hold is highest,
    # settings with upsets and then those with a failed run after the clean ones, among equals the lower code and tap.
    def rank(outcome):
        group = 2 if outcome.errors else 1 if outcome.upsets else 0
        return group, -margin_mv(outcome), outcome.code, outcome.tap
    return min(found.values(), key=rank)


def failures(outcome):
    """What keeps a setting from being a candidate, in words."""
    reasons = []
    weak, sound = outcome.weak_run, outcome.sound_run
    if outcome.weak == "error":
        reasons.append(f"weak run error ({weak.error})")
    elif outcome.weak == "caught":
        reasons.append(f"weak CUT caught by the write (pre_stress {weak.figures['pre_stress']:.0f} mV)")
    elif outcome.weak != "flip":
        reasons.append(f"weak CUT {'did not flip' if outcome.weak == 'no flip' else 'undecided'} "
                       f"(weak_flip {weak.figures['weak_flip']:.0f} mV)")
    if outcome.sound == "error":
        reasons.append(f"sound run error ({sound.error})")
    elif outcome.sound != "hold":
        reasons.append(f"sound CUT {'flipped' if outcome.sound == 'fail' else 'undecided'} "
                       f"(good_hold {sound.figures['good_hold']:.0f} mV)")
    if outcome.upsets:
        reasons.append(f"ratio cells upset: {outcome.upsets}")
    return reasons


def describe_levels(outcome):
    levels = outcome.levels
    if levels is None:
        return "no bitline levels"
    return (f"BL {levels['bl_level']:.0f} mV and BLB {levels['blb_level']:.0f} mV after the pulse, "
            f"BL {levels['bl_end']:.0f} mV and BLB {levels['blb_end']:.0f} mV at the end of the stress")


def monotone(found, code):
    """None, or why the corner's results at that code are not monotone in the tap: a longer tap must not lose the
    weak flip, and must not give back the sound hold once lost. Failed runs are left out of the comparison."""
    weak = [found[(code, tap)].weak for tap in TAPS]
    sound = [found[(code, tap)].sound for tap in TAPS]
    decided_weak = [outcome == "flip" for outcome in weak if outcome != "error"]
    decided_sound = [outcome == "hold" for outcome in sound if outcome != "error"]
    lost_flip = any(earlier and not later for earlier, later in zip(decided_weak, decided_weak[1:]))
    regained_hold = any(not earlier and later for earlier, later in zip(decided_sound, decided_sound[1:]))
    if not (lost_flip or regained_hold):
        return None
    return (f"not monotone in the tap at code {code}: weak CUT {', '.join(weak)} and sound CUT {', '.join(sound)} "
            f"at taps {TAPS[0]} to {TAPS[-1]}")


def sample_verdict(run):
    """Why a sample run does not hold, in words, or None where it holds and its weak CUT flips."""
    reasons = []
    failing = run.failing
    if failing:
        shown = "; ".join(f"seed {seed} {reason}" for seed, reason in list(failing.items())[:3])
        more = f" and {len(failing) - 3} more" if len(failing) > 3 else ""
        reasons.append(f"{len(failing)} of {len(run.seeds)} sound samples failed ({shown}{more})")
    if run.weak.error:
        reasons.append(f"weak run error ({run.weak.error})")
    elif not run.weak_flips:
        reasons.append(f"the weak CUT did not flip in the sample run (weak_flip {run.weak.figures['weak_flip']:.0f} mV,"
                       f" pre_stress {run.weak.figures['pre_stress']:.0f} mV)")
    return "; ".join(reasons) or None


def _worst(run):
    return -math.inf if run.worst is None else run.worst[1]


def pick(corner, table, samples=None):
    """The Choice of a corner. Candidates of the nominal shmoo hold when every sound sample holds with no upset and
    the weak CUT flips in the same run (or, without samples, on the nominal runs alone). Of those, both guards held
    go first, then one, then none, and among equals the lower code and then the shorter tap. Without one that holds,
    the nearest setting is a miss: the candidate with the fewest failing samples, or the nominal nearest."""
    found = outcomes(corner, table)
    candidates = [outcome for outcome in found.values() if outcome.candidate]
    if samples is not None:
        absent = [setting for setting in sample_settings(found) if setting not in samples]
        if absent:
            raise CalibrationError(f"{corner}: no sample run at " +
                                   ", ".join(f"code {code} tap {tap}" for code, tap in absent))

    ranked = []
    for outcome in candidates:
        if samples is not None and sample_verdict(samples[(outcome.code, outcome.tap)]):
            continue
        shorter, longer = guards(found, outcome.code, outcome.tap, samples)
        held = (shorter == "held") + (longer == "held")
        ranked.append((-held, outcome.code, outcome.tap, shorter, longer, outcome))

    reasons = []
    if ranked:
        *_, shorter, longer, chosen = min(ranked, key=lambda entry: entry[:3])
    elif candidates and samples is not None:
        tried = sorted((samples[(outcome.code, outcome.tap)] for outcome in candidates),
                       key=lambda run: (len(run.failing), not run.weak_flips, -_worst(run), run.code, run.tap))
        chosen = found[(tried[0].code, tried[0].tap)]
        shorter, longer = guards(found, chosen.code, chosen.tap, samples)
        nearest_runs = "; ".join(f"code {run.code} tap {run.tap}: {sample_verdict(run)}" for run in tried[:3])
        reasons.append(f"no candidate holds its samples; nearest {nearest_runs}; {describe_levels(chosen)}")
    else:
        chosen = nearest(found)
        shorter, longer = guards(found, chosen.code, chosen.tap)
        reasons.append(f"no candidate; nearest code {chosen.code} tap {chosen.tap}: "
                       f"{', '.join(failures(chosen))}; {describe_levels(chosen)}")
    order = monotone(found, chosen.code)
    if order:
        reasons.append(order + ("" if not ranked else f"; {describe_levels(chosen)}"))
    chosen_samples = None if samples is None else samples.get((chosen.code, chosen.tap))
    return Choice(corner, chosen, shorter, longer, "; ".join(reasons) or None, chosen_samples)


# SHMOO
def sim_command(corner, out, workers):
    """signoff sim of every code at every tap, weak and sound, at the corner's own r_open: without it the stretch
    row's 1 MOhm runs would join the shmoo."""
    r_open = float(corner.params["r_open"])
    return ["signoff", "sim", str(CONFIG), BENCH, "--corner", corner.name, "--samples", "0",
            "--at", "code=" + ",".join(map(str, CODES)), "--at", "tap=" + ",".join(map(str, TAPS)),
            "--at", "sound=" + ",".join(map(str, SOUND)), "--at", f"r_open={r_open!r}",
            "-j", str(workers), "--out", str(out)]


def write_times(path, times, command):
    """A codes file with the design times alone, which the bench reads through BUDS_CODES in the shmoo."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(codes_text(times, {}, command))


def progress(total):
    from tqdm import tqdm
    return tqdm(total=total, unit="run", file=sys.stderr, disable=None, dynamic_ncols=True)


def signoff_sim(command, out, output, times, bar):
    """Runs one signoff sim, its output saved in the file output, and moves the bar by its runs as they start
    (signoff sim prints every run's line only when the last has finished). Returns the output's text."""
    environment = dict(os.environ, BUDS_CODES=str(Path(times).resolve()))
    start = time.time()
    counted = 0
    runs = Path(out) / "spec" / BENCH
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        while process.poll() is None:
            time.sleep(1.0)
            if runs.is_dir():
                started = sum(1 for path in runs.glob("*/command.log") if path.stat().st_mtime >= start)
                bar.update(max(0, started - counted))
                counted = max(counted, started)
    text = Path(output).read_text(errors="replace")
    if process.returncode not in (0, 1):
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise CalibrationError(f"{shlex.join(command)} exited with {process.returncode}; see {output}\n{tail}")
    return text, counted


def simulate(corner, folder, workers, bar):
    """One corner's shmoo, its output saved as FOLDER/CORNER.log."""
    out, output = (folder / corner.name).resolve(), folder / f"{corner.name}.log"
    count = len(grid(corner.name))
    text, counted = signoff_sim(sim_command(corner, out, workers), out, output, folder / "times.toml", bar)
    bar.update(max(0, count - counted))

    # a run line for every run, whatever the exit status of the rows
    reported = {key: message for key, message in parse_reported(text).items() if key[0] == corner.name}
    if not reported:
        raise CalibrationError(f"signoff sim at {corner.name} reported no runs; see {output}")
    failed = sum(message is not None for message in reported.values())
    bar.write(f"{corner.name}: {len(reported)} of {count} runs finished, {failed} failed")
    return len(reported)


def shmoo(selected, folder, workers, command):
    folder.mkdir(parents=True, exist_ok=True)
    write_times(folder / "times.toml", TIMES, command)
    with progress(sum(len(grid(corner.name)) for corner in selected)) as bar:
        for corner in selected:
            simulate(corner, folder, workers, bar)
    return read_shmoo(folder, [corner.name for corner in selected])


# SAMPLES
def sample_command(corner, code, tap, out, workers, count, seed=None):
    """signoff sim of one setting with count sound samples (sign-off's own draw, or that of --seed) and the
    nominal weak run, at the corner's own r_open so that the stretch row's 1 MOhm run stays out."""
    r_open = float(corner.params["r_open"])
    drawn = [] if seed is None else ["--seed", str(seed)]
    return ["signoff", "sim", str(CONFIG), BENCH, "--corner", corner.name, "--samples", str(count), *drawn,
            "--at", f"code={code}", "--at", f"tap={tap}", "--at", f"r_open={r_open!r}",
            "-j", str(workers), "--out", str(out)]


def sample_folder(folder, corner, code, tap, seed=None):
    name = f"code_{code}_tap_{tap}" if seed is None else f"seed_{seed}_code_{code}_tap_{tap}"
    return Path(folder) / corner / name


def run_samples(jobs, folder, times, workers, count, seed=None, simulate_runs=True):
    """{(corner, code, tap): Samples} of each (corner, code, tap) in jobs, one signoff sim after the other in its
    own folder under folder, at the design times of the shmoo; without simulate_runs, the runs already there are
    read, and they must have run at those times."""
    specification = corners.load()
    if not simulate_runs:
        ran, _ = rcrt.read_codes(Path(folder) / "times.toml")
        if ran != times:
            raise CalibrationError(f"{folder}: the sample runs ran at other times than the shmoo ({ran})")
    else:
        write_times(Path(folder) / "times.toml", times, f"{COMMAND} (sample runs)")
        with progress(len(jobs) * (count + 1)) as bar:
            for corner, code, tap in jobs:
                out = sample_folder(folder, corner, code, tap, seed).resolve()
                command = sample_command(specification[corner], code, tap, out, workers, count, seed)
                start = time.time()
                _, counted = signoff_sim(command, out, out.with_suffix(".log"), Path(folder) / "times.toml", bar)
                bar.update(max(0, count + 1 - counted))
                bar.write(f"{corner} code {code} tap {tap}: {count} samples and the weak CUT, "
                          f"{time.time() - start:.0f} s")
    seeds = expected_seeds(count, seed)
    return {(corner, code, tap): read_samples(sample_folder(folder, corner, code, tap, seed), corner, code, tap,
                                              seeds)
            for corner, code, tap in jobs}


# REPORT
def _toml(value):
    if isinstance(value, bool):
        raise CalibrationError(f"{value!r} has no place in the codes file")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return "nan" if math.isnan(value) else repr(round(value, 1))
    return json.dumps(str(value))


def record(choice):
    """The codes file entry of a Choice: setting, record keys, and miss. A figure of a failed run is nan."""
    weak = choice.outcome.weak_run.figures
    sound = choice.outcome.sound_run.figures
    levels = choice.outcome.levels or {}
    figure = lambda figures, name: float(figures.get(name, math.nan))
    entry = {"code": choice.outcome.code, "tap": choice.outcome.tap,
             "t_pulse_ps": figure(levels, "t_pulse_ps"),
             "bl_level_mv": figure(levels, "bl_level"), "blb_level_mv": figure(levels, "blb_level"),
             "bl_end_mv": figure(levels, "bl_end"), "blb_end_mv": figure(levels, "blb_end"),
             "weak_flip_mv": figure(weak, "weak_flip"), "good_hold_mv": figure(sound, "good_hold"),
             "guard_shorter": choice.guard_shorter, "guard_longer": choice.guard_longer}
    if choice.samples is not None:
        worst = choice.samples.worst or (0, math.nan)
        entry.update({"samples": len(choice.samples.seeds), "samples_failed": len(choice.samples.failing),
                      "worst_hold_mv": float(worst[1]), "worst_seed": worst[0]})
    if choice.miss:
        entry["miss"] = choice.miss
    return entry


def codes_text(times, entries, command):
    """The codes file: times, then each corner's entry in the order given."""
    lines = [f"# Generated by {command}; do not edit. Settings from the nominal shmoo and the sound samples of each "
             "candidate.",
             "", "[times]", *(f"{key} = {_toml(times[key])}" for key in rcrt.TIME_KEYS)]
    for name, entry in entries.items():
        lines += ["", f"[corners.{name}]", *(f"{key} = {_toml(value)}" for key, value in entry.items())]
    return "\n".join(lines) + "\n"


def kept_entries(path, names, times):
    """Entries of an existing codes file for corners not calibrated now, kept only where its times are these."""
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        old_times, _ = rcrt.read_codes(path)
        table = tomllib.loads(path.read_text())
    except (rcrt.BenchError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        print(f"buds.calibrate: {error}; its other corners are not kept", file=sys.stderr)
        return {}
    others = {name: entry for name, entry in table.get("corners", {}).items() if name not in names}
    if others and old_times != times:
        print(f"buds.calibrate: {path} has other times; its corners {', '.join(others)} are not kept", file=sys.stderr)
        return {}
    return others


def write_codes(path, times, choices, command, order):
    """Writes the codes file whole, through a temporary file, so that a failure leaves the old file as it was."""
    path = Path(path)
    entries = kept_entries(path, [choice.corner for choice in choices], times)
    entries.update({choice.corner: record(choice) for choice in choices})
    entries = {name: entries[name] for name in sorted(entries, key=lambda name: (order.get(name, len(order)), name))}
    text = codes_text(times, entries, command)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".new")
    temporary.write_text(text)
    try:
        rcrt.read_codes(temporary)
    except rcrt.BenchError:
        temporary.unlink()
        raise
    os.replace(temporary, path)


def _mv(run, name):
    return "error" if run.error else f"{run.figures[name]:.0f}"


def _row(cells):
    return "| " + " | ".join(map(str, cells)) + " |"


def _sample_cells(run):
    """Failing samples, worst sound hold and its seed of a sample run, or dashes where there is none."""
    if run is None:
        return ["-", "-", "-"]
    worst = run.worst
    return [f"{len(run.failing)} of {len(run.seeds)}", "error" if worst is None else f"{worst[1]:.0f}",
            "-" if worst is None else worst[0]]


def settings_table(choices):
    """The Markdown table of the chosen settings."""
    # bitline levels of the weak run, or of the sound run where the weak run failed
    lines = [_row(["corner", "code", "tap", "RWL0 width (ps)", "BL after pulse (mV)", "BLB after pulse (mV)",
                   "BL end of stress (mV)", "BLB end of stress (mV)", "shorter guard", "longer guard",
                   "weak flip (mV)", "nominal sound hold (mV)", "samples failed", "worst sample hold (mV)",
                   "worst seed", "result"]),
             "|" + " --- |" * 16]
    for choice in choices:
        outcome = choice.outcome
        levels = outcome.levels
        lines.append(_row([choice.corner, outcome.code, outcome.tap,
                           *("error" if levels is None else f"{levels[name]:.0f}"
                             for name in ("t_pulse_ps", "bl_level", "blb_level", "bl_end", "blb_end")),
                           choice.guard_shorter, choice.guard_longer, _mv(outcome.weak_run, "weak_flip"),
                           _mv(outcome.sound_run, "good_hold"), *_sample_cells(choice.samples),
                           "miss" if choice.miss else "chosen"]))
    return lines


def candidates_table(choices, samples, table):
    """The Markdown table of every sample run: what it was run for and how many samples failed there."""
    lines = [_row(["corner", "code", "tap", "run for", "weak flip in the run (mV)", "samples failed",
                   "worst sample hold (mV)", "worst seed", "result"]),
             "|" + " --- |" * 9]
    for choice in choices:
        found = outcomes(choice.corner, table)
        runs = sorted((key[1:], run) for key, run in samples.items() if key[0] == choice.corner)
        for (code, tap), run in runs:
            verdict = sample_verdict(run)
            if (code, tap) == choice.setting:
                result = "chosen (miss)" if choice.miss else "chosen"
            elif verdict:
                result = "rejected" if not run.errors else "error"
            else:
                result = "held"
            weak = "error" if run.weak.error else f"{run.weak.figures['weak_flip']:.0f}"
            lines.append(_row([choice.corner, code, tap, "candidate" if found[(code, tap)].candidate else "guard",
                               weak, *_sample_cells(run), result]))
    return lines


def fresh_table(choices, fresh, seed):
    """The Markdown table of the fresh draw at each chosen setting, a score that gates nothing."""
    lines = [_row(["corner", "code", "tap", "seeds", "samples failed", "worst sample hold (mV)", "worst seed",
                   "what failed"]),
             "|" + " --- |" * 8]
    for choice in choices:
        run = fresh.get((choice.corner, *choice.setting))
        if run is None:
            continue
        failing = "; ".join(f"seed {seed}: {reason}" for seed, reason in list(run.failing.items())[:3]) or "none"
        lines.append(_row([choice.corner, *choice.setting, f"{run.seeds[0]} to {run.seeds[-1]}",
                           *_sample_cells(run), failing]))
    return lines


def miss_list(choices):
    misses = [choice for choice in choices if choice.miss]
    if not misses:
        return ["misses: none"]
    return ["misses:", *(f"- {choice.corner} (code {choice.outcome.code}, tap {choice.outcome.tap}): {choice.miss}"
                         for choice in misses)]


def error_list(table):
    return [f"- {corner} code {code} tap {tap} {'sound' if sound else 'weak'}: {run.error}"
            for (corner, code, tap, sound), run in table.items() if run.error]


def write_csv(path, table, command, times):
    """The shmoo table, its design times on the second line."""
    columns = table_columns()
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}; do not edit.\n")
        handle.write("# times " + " ".join(f"{key}={times[key]!r}" for key in rcrt.TIME_KEYS) + "\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for (corner, code, tap, sound), run in table.items():
            writer.writerow([corner, code, tap, sound, "error" if run.error else "ok",
                             *(run.figures.get(name, "") for name in columns[5:-1]), run.error or ""])


def write_samples_csv(path, samples, command):
    """One line a sample run of the list of ((corner, code, tap), Samples): its setting, seeds, failing samples and
    worst hold."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {command}; do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "tap", "first_seed", "last_seed", "weak_flip_mv", "samples_failed",
                         "sample_errors", "worst_hold_mv", "worst_seed", "failing_seeds"])
        for (corner, code, tap), run in samples:
            worst = run.worst or ("", "")
            writer.writerow([corner, code, tap, run.seeds[0], run.seeds[-1],
                             "" if run.weak.error else run.weak.figures["weak_flip"], len(run.failing),
                             len(run.errors), worst[1], worst[0], " ".join(map(str, run.failing))])


# PLOT
CELL_COLOURS = {"error": "0.75", "upsets": "#f4a582", "candidate": "#a6dba0", "samples": "#c2a5cf",
                "undecided": "#ffffbf", "other": "white"}
WEAK_MARKS = {"flip": "W flip", "no flip": "W none", "undecided": "W ?", "caught": "W write", "error": "W error"}
SOUND_MARKS = {"hold": "S hold", "fail": "S fail", "undecided": "S ?", "error": "S error"}


def cell_kind(outcome, run=None):
    """The colour of a shmoo cell; run is the setting's sample run, if any."""
    if outcome.errors:
        return "error"
    if outcome.upsets:
        return "upsets"
    if outcome.candidate:
        return "samples" if run is not None and sample_verdict(run) else "candidate"
    if "undecided" in (outcome.weak, outcome.sound):
        return "undecided"
    return "other"


def plot(table, choices, path, samples=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Rectangle

    figure, axes = plt.subplots(len(choices), 1, figsize=(9, 2.9 * len(choices) + 0.6), squeeze=False)
    for axis, choice in zip(axes[:, 0], choices):
        for outcome in outcomes(choice.corner, table).values():
            run = (samples or {}).get((choice.corner, outcome.code, outcome.tap))
            axis.add_patch(Rectangle((outcome.code - 0.5, outcome.tap - 0.5), 1, 1,
                                     facecolor=CELL_COLOURS[cell_kind(outcome, run)], edgecolor="0.6", linewidth=0.5))
            marks = [WEAK_MARKS[outcome.weak], SOUND_MARKS[outcome.sound]]
            if outcome.upsets:
                marks.append(f"U {outcome.upsets}")
            if run is not None:
                marks.append(f"M {len(run.failing)}/{len(run.seeds)}")
            levels = outcome.levels
            if levels is not None:
                marks.append(f"{levels['bl_end']:.0f}/{levels['blb_end']:.0f}")
            axis.text(outcome.code, outcome.tap, "\n".join(marks), ha="center", va="center", fontsize=5.5)
        code, tap = choice.setting
        axis.add_patch(Rectangle((code - 0.5, tap - 0.5), 1, 1, fill=False, linewidth=2.5,
                                 edgecolor="tab:red" if choice.miss else "black"))
        axis.set_xlim(CODES[0] - 0.5, CODES[-1] + 0.5)
        axis.set_ylim(TAPS[0] - 0.5, TAPS[-1] + 0.5)
        axis.set_xticks(CODES)
        axis.set_yticks(TAPS)
        axis.set_xlabel("ratio code k")
        axis.set_ylabel("one-shot tap")
        axis.set_title(f"{choice.corner}: code {code}, tap {tap}" + (" (miss)" if choice.miss else ""), fontsize=9)
    legend = [Patch(facecolor=CELL_COLOURS[kind], edgecolor="0.6", label=label) for kind, label in
              (("candidate", "weak flips, sound holds, no upset"), ("samples", "a sound sample fails"),
               ("undecided", "undecided"), ("upsets", "ratio upsets"), ("error", "run error"))]
    figure.legend(handles=legend, loc="lower center", bbox_to_anchor=(0.5, 0.02), ncol=5, fontsize=7, frameon=False)
    figure.text(0.5, 0.005, "W weak CUT, S sound CUT (? undecided, write: caught by the write), U ratio upsets, "
                            "M failing/run sound samples, BL/BLB in mV at the end of the weak run's stress; "
                            "outline: chosen (red: miss)",
                ha="center", fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# MAIN
def check_table(table, names):
    for name in names:
        if all(table[key].error for key in grid(name)):
            raise CalibrationError(f"every run at {name} failed, for example: {table[grid(name)[0]].error}")


def report_text(choices, table, samples, fresh, fresh_seed, command):
    """The calibration report: settings, sample runs, misses, fresh draw and runs without figures."""
    count = len(next(iter(samples.values())).seeds) if samples else 0
    lines = [f"<!-- Generated by {command}; do not edit. -->", "", "# Calibration report", "",
             f"Each candidate of the nominal shmoo ran with sign-off's {count} sound samples (both passes) and the "
             "weak CUT, through signoff sim on the extracted column.", "", *settings_table(choices),
             "", "## Sample runs", "", *candidates_table(choices, samples, table), "", "## Misses", "",
             *miss_list(choices), "", "## Fresh draw", ""]
    if fresh:
        lines += [f"The chosen settings with signoff sim --seed {fresh_seed}, a score that gates nothing.", "",
                  *fresh_table(choices, fresh, fresh_seed)]
    else:
        lines.append("Not run.")
    errors = error_list(table)
    lines += ["", "## Shmoo runs without figures", "", *(errors or ["none"])]
    return "\n".join(lines) + "\n"


def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".new")
    temporary.write_text(text)
    os.replace(temporary, path)


def show(choices, table):
    print("\n".join(settings_table(choices)))
    print()
    print("\n".join(miss_list(choices)))
    errors = error_list(table)
    if errors:
        print(f"{len(errors)} runs gave no figures (error in the table):")
        print("\n".join(errors))


def by_corner(samples, name):
    return {key[1:]: run for key, run in samples.items() if key[0] == name}


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Nominal shmoo of every ratio code at every one-shot "
                                     "tap, weak and sound CUT, the sound samples of each candidate, and the pick of "
                                     "each corner's setting")
    parser.add_argument("--corners", help="corners with commas between them (default: those of the specification)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="runs at once in signoff sim")
    parser.add_argument("--out", type=Path, default=FOLDER, help="shmoo folder: times, runs, shmoo.csv, settings.md")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--from", dest="source", type=Path, metavar="FOLDER",
                        help="take the shmoo from the runs of an earlier shmoo folder, without simulating; shmoo.csv "
                             "and settings.md are written there")
    source.add_argument("--from-table", type=Path, metavar="CSV",
                        help="take the shmoo from a table that this command wrote, without simulating")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="sound samples of each candidate; 0 stops after the nominal pick and writes no codes file")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the sample runs")
    parser.add_argument("--from-runs", action="store_true", help="read the sample runs in --runs, without simulating")
    parser.add_argument("--fresh-samples", type=int, default=0,
                        help="sound samples of a fresh draw at each chosen setting, a score that gates nothing")
    parser.add_argument("--fresh-seed", type=int, default=1, help="signoff sim --seed of the fresh draw")
    parser.add_argument("--codes", type=Path, default=ROOT / "calibration" / "codes.toml", help="codes file to write")
    parser.add_argument("--plot", type=Path, default=PLOT, help="shmoo plot to write")
    parser.add_argument("--table", type=Path, default=TABLE, help="shmoo table to write beside the codes file")
    parser.add_argument("--report", type=Path, default=REPORT, help="calibration report to write")
    parser.add_argument("--candidates", type=Path, default=CANDIDATES, help="table of the sample runs to write")
    options = parser.parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])

    specification = corners.load()
    names = options.corners.split(",") if options.corners else list(specification)
    unknown = [name for name in names if name not in specification]
    if unknown:
        parser.error(f"unknown corners {', '.join(unknown)}; the specification has {', '.join(specification)}")
    for name in ("workers", "samples", "fresh_samples", "fresh_seed"):
        if getattr(options, name) < (1 if name == "workers" else 0):
            parser.error(f"{name.replace('_', '-')} = {getattr(options, name)} is out of range")
    if options.from_runs and not options.samples:
        parser.error("--from-runs reads sample runs, and --samples is 0")
    order = {name: index for index, name in enumerate(specification)}

    try:
        start = time.time()
        if options.from_table:
            times, table = read_table(options.from_table, names)
            folder = options.runs
        elif options.source:
            folder = options.source
            times, _ = rcrt.read_codes(folder / "times.toml")
            table = read_shmoo(folder, names)
        else:
            folder = options.out
            times = TIMES
            table = shmoo([specification[name] for name in names], folder, options.workers, command)
            print(f"shmoo of {', '.join(names)}: {time.time() - start:.0f} s", file=sys.stderr)
        check_table(table, names)
        if not options.from_table:
            folder.mkdir(parents=True, exist_ok=True)
            write_csv(folder / "shmoo.csv", table, command, times)

        samples, fresh = {}, {}
        if options.samples:
            jobs = [(name, code, tap) for name in names for code, tap in sample_settings(outcomes(name, table))]
            samples = run_samples(jobs, options.runs, times, options.workers, options.samples,
                                  simulate_runs=not options.from_runs)
            choices = [pick(name, table, by_corner(samples, name)) for name in names]
            if options.fresh_samples:
                jobs = [(choice.corner, *choice.setting) for choice in choices]
                fresh = run_samples(jobs, options.runs, times, options.workers, options.fresh_samples,
                                    options.fresh_seed, simulate_runs=not options.from_runs)
        else:
            choices = [pick(name, table) for name in names]

        show(choices, table)
        write_text(folder / "settings.md", "\n".join(settings_table(choices)) + "\n")
        if options.samples:
            write_codes(options.codes, times, choices, command, order)
            print(f"wrote {options.codes}")
            write_text(options.report, report_text(choices, table, samples, fresh, options.fresh_seed, command))
            print(f"wrote {options.report}")
            write_samples_csv(options.candidates, [*samples.items(), *fresh.items()], command)
            print(f"wrote {options.candidates}")
        if not options.from_table:
            write_csv(options.table, table, command, times)
            print(f"wrote {options.table}")
    except (CalibrationError, corners.CornerError, rcrt.BenchError, OSError) as error:
        print(f"buds.calibrate: {error}", file=sys.stderr)
        print(f"buds.calibrate: {options.codes} left as it was", file=sys.stderr)
        return 1

    try:
        plot(table, choices, options.plot, samples)
    except (OSError, ValueError) as error:
        print(f"buds.calibrate: no plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
