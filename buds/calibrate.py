import argparse
import csv
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from buds import corners, rcrt
from buds.sizing import ROOT

CONFIG = Path("signoff") / "sram6t.toml"
BENCH = "rcrt"
FOLDER = ROOT / "build" / "shmoo"
PLOT = ROOT / "doc" / "shmoo.png"
COMMAND = "python3 -m buds.calibrate"

# Design times in ns, the same at every corner. The stress is the shortest of the sweep in doc/detection.md that
# decides the weak CUT at ss_cold; at ff_hot BL rises by at most 26 mV during it where the weak CUT holds.
TIMES = {"write_ns": 20.0, "settle_ns": 60.0, "precharge_ns": 15.0, "stress_ns": 5.0, "read_ns": 5.0}
TABLE = ROOT / "calibration" / "shmoo.csv"

CODES = tuple(rcrt.CODES)
TAPS = tuple(rcrt.TAPS)
SOUND = (0, 1)
BAR_MV = rcrt.BAR_MV
FIGURES = (*rcrt.FIGURES, "sound", "cpu_s")
WHOLE = {"ratio_upsets", "code", "tap", "sound"}

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_REPORTED = re.compile(rf"^{BENCH} (?P<corner>\S+) (?P<where>[^\s=:]+=[^\s:]+(?: [^\s=:]+=[^\s:]+)*): (?P<message>.*)$")
_FIGURE_LIST = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+(?:, [A-Za-z_][A-Za-z0-9_]*=\S+)*$")
_FOLDER = re.compile(r"^(?P<corner>.+)_code_(?P<code>[0-9.]+)(?:_r_open_(?P<r_open>[^_]+))?_sound_(?P<sound>[0-9.]+)"
                     r"_tap_(?P<tap>[0-9.]+)$")


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    """The figures of one run, or the reason that it gave none."""
    figures: dict
    error: str | None = None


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
        if self.weak_run.error:
            return "error"
        if self.weak_run.figures["pre_stress"] < BAR_MV:
            return "caught"
        return _against_bars(self.weak_run.figures["weak_flip"], "flip", "no flip")

    @property
    def sound(self):
        if self.sound_run.error:
            return "error"
        return _against_bars(self.sound_run.figures["good_hold"], "hold", "fail")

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

    @property
    def setting(self):
        return self.outcome.code, self.outcome.tap


def _against_bars(value_mv, above, below):
    return {"pass": above, "fail": below, "undecided": "undecided"}[rcrt.outcome(value_mv)]


# READING
def _whole(text, name):
    value = float(text)
    if value != int(value):
        raise ValueError(f"{name} = {text} is no whole number")
    return int(value)


def parse_log(text):
    """{figure: value} of a run's command.log, or CalibrationError for a line or a figure that is not right."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.match(line)
        if not match:
            raise CalibrationError(f"line {number} is not 'name = value': {line.strip()[:120]}")
        name, text_value = match.groups()
        if name in found:
            raise CalibrationError(f"{name} is printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise CalibrationError(f"{name} = {text_value} is no number") from None
        if not math.isfinite(value):
            raise CalibrationError(f"{name} = {text_value} is no finite number")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CalibrationError(f"no {', '.join(missing)}")
    for name in WHOLE:
        if found[name] != int(found[name]):
            raise CalibrationError(f"{name} = {found[name]:g} is no whole number")
        found[name] = int(found[name])
    return found


def parse_reported(text):
    """{(corner, code, tap, sound): message or None} of signoff sim's output. None stands for figures, anything else
    is the reason that signoff gives for a run that failed or that it voided."""
    reported = {}
    for line in text.splitlines():
        match = _REPORTED.match(line.rstrip())
        if not match:
            continue
        where = dict(part.split("=", 1) for part in match["where"].split())
        try:
            key = (match["corner"], *(_whole(where[name], name) for name in ("code", "tap", "sound")))
        except (KeyError, ValueError):
            continue
        message = match["message"]
        reported[key] = None if _FIGURE_LIST.match(message) else message
    return reported


def run_folders(folder):
    """{(corner, code, tap, sound): [run folder]} of a signoff sim output folder."""
    found = {}
    runs = folder / "spec" / BENCH
    if not runs.is_dir():
        return found
    for path in sorted(runs.iterdir()):
        match = _FOLDER.match(path.name)
        if not path.is_dir() or not match:
            continue
        try:
            key = (match["corner"], *(_whole(match[name], name) for name in ("code", "tap", "sound")))
        except ValueError:
            continue
        found.setdefault(key, []).append(path)
    return found


def read_run(key, reported, folders):
    """The Run of one key: the figures of its command.log if signoff reported figures for it, else an error."""
    _, code, tap, sound = key
    if key not in reported:
        return Run({}, "signoff sim reported no result for this run")
    if reported[key] is not None:
        return Run({}, f"run failed: {reported[key]}")
    paths = folders.get(key, [])
    if len(paths) != 1:
        names = ", ".join(path.name for path in paths)
        return Run({}, f"{len(paths)} run folders: {names}" if paths else "no run folder")
    log = paths[0] / "command.log"
    if not log.is_file():
        return Run({}, f"no command.log in {paths[0]}")
    try:
        figures = parse_log(log.read_text())
    except (CalibrationError, UnicodeDecodeError, OSError) as error:
        return Run({}, f"{log}: {error}")
    printed = (figures["code"], figures["tap"], figures["sound"])
    if printed != (code, tap, sound):
        return Run({}, f"{log}: printed code {printed[0]}, tap {printed[1]}, sound {printed[2]} for code {code}, "
                       f"tap {tap}, sound {sound}")
    return Run(figures)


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


def guards(found, code, tap):
    """(shorter, longer) guard of a setting, each 'held', 'missed' or 'none'. The longer guard asks for positive
    evidence: a run there that failed leaves its upsets unknown, so the guard is missed."""
    if tap == TAPS[0]:
        shorter = "none"
    else:
        shorter = "held" if found[(code, tap - 1)].weak == "flip" else "missed"
    if tap == TAPS[-1]:
        longer = "none"
    else:
        neighbour = found[(code, tap + 1)]
        held = neighbour.sound == "hold" and not neighbour.errors and neighbour.upsets == 0
        longer = "held" if held else "missed"
    return shorter, longer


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


def pick(corner, table):
    """The Choice of a corner from its shmoo: candidates with both guards held first, then one, then none; among
    equals the lower code and then the shorter tap. Without a candidate, the nearest setting as a miss."""
    found = outcomes(corner, table)
    ranked = []
    for outcome in found.values():
        if outcome.candidate:
            shorter, longer = guards(found, outcome.code, outcome.tap)
            held = (shorter == "held") + (longer == "held")
            ranked.append((-held, outcome.code, outcome.tap, shorter, longer, outcome))

    reasons = []
    if ranked:
        *_, shorter, longer, chosen = min(ranked, key=lambda entry: entry[:3])
    else:
        chosen = nearest(found)
        shorter, longer = guards(found, chosen.code, chosen.tap)
        reasons.append(f"no candidate; nearest code {chosen.code} tap {chosen.tap}: "
                       f"{', '.join(failures(chosen))}; {describe_levels(chosen)}")
    order = monotone(found, chosen.code)
    if order:
        reasons.append(order + ("" if not ranked else f"; {describe_levels(chosen)}"))
    return Choice(corner, chosen, shorter, longer, "; ".join(reasons) or None)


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


def simulate(corner, folder, workers, done, total):
    """One corner's signoff sim, its output saved as FOLDER/CORNER.log. signoff sim prints every run's line only
    when the last has finished, so the line shows runs started until then."""
    out, output = (folder / corner.name).resolve(), folder / f"{corner.name}.log"
    environment = dict(os.environ, BUDS_CODES=str((folder / "times.toml").resolve()))
    count = len(grid(corner.name))
    start = time.time()
    live = sys.stderr.isatty()
    with open(output, "w") as handle:
        process = subprocess.Popen(sim_command(corner, out, workers), cwd=ROOT, env=environment, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        while process.poll() is None:
            time.sleep(1.0)
            if live:
                runs = out / "spec" / BENCH
                started = sum(1 for path in runs.glob("*/command.log") if path.stat().st_mtime >= start) \
                    if runs.is_dir() else 0
                print(f"\r{corner.name}: {started} of {count} runs started, {done} of {total} finished in all "
                      f"({time.time() - start:.0f} s)", end="", file=sys.stderr, flush=True)
    if live:
        print(file=sys.stderr)

    # a run line for every run, whatever the exit status of the rows
    text = output.read_text(errors="replace")
    reported = {key: message for key, message in parse_reported(text).items() if key[0] == corner.name}
    if process.returncode not in (0, 1) or not reported:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise CalibrationError(f"signoff sim at {corner.name} exited with {process.returncode} and reported "
                               f"{len(reported)} runs; see {output}\n{tail}")
    failed = sum(message is not None for message in reported.values())
    print(f"{corner.name}: {len(reported)} of {count} runs finished, {failed} failed; {done + len(reported)} of "
          f"{total} in all ({time.time() - start:.0f} s)", file=sys.stderr, flush=True)
    return len(reported)


def shmoo(selected, folder, workers, command):
    folder.mkdir(parents=True, exist_ok=True)
    write_times(folder / "times.toml", TIMES, command)
    total = sum(len(grid(corner.name)) for corner in selected)
    done = 0
    for corner in selected:
        done += simulate(corner, folder, workers, done, total)
    return read_shmoo(folder, [corner.name for corner in selected])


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
    if choice.miss:
        entry["miss"] = choice.miss
    return entry


def codes_text(times, entries, command):
    """The codes file: times, then each corner's entry in the order given."""
    lines = [f"# Generated by {command}; do not edit. Nominal shmoo of every code at every tap, weak and sound CUT.",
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


def settings_table(choices):
    """The Markdown table of the chosen settings."""
    # bitline levels of the weak run, or of the sound run where the weak run failed
    lines = ["| corner | code | tap | RWL0 width (ps) | BL after pulse (mV) | BLB after pulse (mV) "
             "| BL end of stress (mV) | BLB end of stress (mV) | shorter guard | longer guard | weak flip (mV) "
             "| sound hold (mV) | result |",
             "|" + " --- |" * 13]
    for choice in choices:
        outcome = choice.outcome
        levels = outcome.levels
        cells = [choice.corner, outcome.code, outcome.tap,
                 *("error" if levels is None else f"{levels[name]:.0f}"
                   for name in ("t_pulse_ps", "bl_level", "blb_level", "bl_end", "blb_end")),
                 choice.guard_shorter, choice.guard_longer, _mv(outcome.weak_run, "weak_flip"),
                 _mv(outcome.sound_run, "good_hold"), "miss" if choice.miss else "chosen"]
        lines.append("| " + " | ".join(map(str, cells)) + " |")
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


def write_csv(path, table, command=None):
    with open(path, "w", newline="") as handle:
        if command:
            handle.write(f"# Generated by {command}; do not edit.\n")
        writer = csv.writer(handle)
        # the run's own code, tap and sound are checked against its key on reading
        figures = [name for name in FIGURES if name not in ("code", "tap", "sound")]
        writer.writerow(["corner", "code", "tap", "sound", "result", *figures, "error"])
        for (corner, code, tap, sound), run in table.items():
            writer.writerow([corner, code, tap, sound, "error" if run.error else "ok",
                             *(run.figures.get(name, "") for name in figures), run.error or ""])


# PLOT
CELL_COLOURS = {"error": "0.75", "upsets": "#f4a582", "candidate": "#a6dba0", "undecided": "#ffffbf", "other": "white"}
WEAK_MARKS = {"flip": "W flip", "no flip": "W none", "undecided": "W ?", "caught": "W write", "error": "W error"}
SOUND_MARKS = {"hold": "S hold", "fail": "S fail", "undecided": "S ?", "error": "S error"}


def cell_kind(outcome):
    if outcome.errors:
        return "error"
    if outcome.upsets:
        return "upsets"
    if outcome.candidate:
        return "candidate"
    if "undecided" in (outcome.weak, outcome.sound):
        return "undecided"
    return "other"


def plot(table, choices, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Rectangle

    figure, axes = plt.subplots(len(choices), 1, figsize=(9, 2.9 * len(choices) + 0.6), squeeze=False)
    for axis, choice in zip(axes[:, 0], choices):
        for outcome in outcomes(choice.corner, table).values():
            axis.add_patch(Rectangle((outcome.code - 0.5, outcome.tap - 0.5), 1, 1,
                                     facecolor=CELL_COLOURS[cell_kind(outcome)], edgecolor="0.6", linewidth=0.5))
            marks = [WEAK_MARKS[outcome.weak], SOUND_MARKS[outcome.sound]]
            if outcome.upsets:
                marks.append(f"U {outcome.upsets}")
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
              (("candidate", "weak flips, sound holds, no upset"), ("undecided", "undecided"),
               ("upsets", "ratio upsets"), ("error", "run error"))]
    figure.legend(handles=legend, loc="lower center", bbox_to_anchor=(0.5, 0.02), ncol=4, fontsize=7, frameon=False)
    figure.text(0.5, 0.005, "W weak CUT, S sound CUT (? undecided, write: caught by the write), U ratio upsets, "
                            "BL/BLB in mV at the end of the weak run's stress; outline: chosen (red: miss)",
                ha="center", fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# MAIN
def report(table, names, folder, codes, times, command, order, table_path=TABLE):
    """Pick, table, miss list, codes file and committed table of a table that has been read whole."""
    for name in names:
        if all(table[key].error for key in grid(name)):
            raise CalibrationError(f"every run at {name} failed, for example: {table[grid(name)[0]].error}")
    write_csv(folder / "shmoo.csv", table)
    choices = [pick(name, table) for name in names]

    lines = settings_table(choices)
    (folder / "settings.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print()
    print("\n".join(miss_list(choices)))
    errors = error_list(table)
    if errors:
        print(f"{len(errors)} runs gave no figures (error in the table):")
        print("\n".join(errors))

    write_codes(codes, times, choices, command, order)
    print(f"wrote {codes}")
    write_csv(table_path, table, command)
    print(f"wrote {table_path}")
    return choices


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Nominal shmoo of every ratio code at every one-shot "
                                     "tap, weak and sound CUT, and the pick of each corner's setting")
    parser.add_argument("--corners", help="corners with commas between them (default: those of the specification)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="runs at once in signoff sim")
    parser.add_argument("--out", type=Path, default=FOLDER, help="shmoo folder: times, runs, shmoo.csv, settings.md")
    parser.add_argument("--codes", type=Path, default=ROOT / "calibration" / "codes.toml", help="codes file to write")
    parser.add_argument("--plot", type=Path, default=PLOT, help="shmoo plot to write")
    parser.add_argument("--table", type=Path, default=TABLE, help="shmoo table to write beside the codes file")
    parser.add_argument("--from", dest="source", type=Path, metavar="FOLDER",
                        help="pick again from the runs of an earlier shmoo folder, without simulating; shmoo.csv and "
                             "settings.md are written there")
    options = parser.parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])

    try:
        specification = corners.load()
        names = options.corners.split(",") if options.corners else list(specification)
        unknown = [name for name in names if name not in specification]
        if unknown:
            parser.error(f"unknown corners {', '.join(unknown)}; the specification has {', '.join(specification)}")
        if options.workers < 1:
            parser.error(f"workers = {options.workers}: at least one is needed")
        order = {name: index for index, name in enumerate(specification)}

        start = time.time()
        if options.source:
            folder = options.source
            times, _ = rcrt.read_codes(folder / "times.toml")
            table = read_shmoo(folder, names)
        else:
            folder = options.out
            times = TIMES
            table = shmoo([specification[name] for name in names], folder, options.workers, command)
            print(f"shmoo of {', '.join(names)}: {time.time() - start:.0f} s", file=sys.stderr)
        choices = report(table, names, folder, options.codes, times, command, order, options.table)
    except (CalibrationError, corners.CornerError, rcrt.BenchError, OSError) as error:
        print(f"buds.calibrate: {error}", file=sys.stderr)
        print(f"buds.calibrate: {options.codes} left as it was", file=sys.stderr)
        return 1

    try:
        plot(table, choices, options.plot)
    except (OSError, ValueError) as error:
        print(f"buds.calibrate: no plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
