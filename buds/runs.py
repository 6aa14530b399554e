import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from buds import rcrt

BENCH = "rcrt"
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


def read_folder(paths, code, tap, sound):
    """The Run of the one run folder in paths: the figures of its command.log, which must be of this setting."""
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


def read_run(key, reported, folders):
    """The Run of one key: the figures of its command.log if signoff reported figures for it, else an error."""
    if key not in reported:
        return Run({}, "signoff sim reported no result for this run")
    if reported[key] is not None:
        return Run({}, f"run failed: {reported[key]}")
    return read_folder(folders.get(key, []), *key[1:])


def weak_outcome(figures):
    """flip, no flip or undecided at the bars, or caught where the write left the weak CUT under the bar."""
    if figures["pre_stress"] < rcrt.BAR_MV:
        return "caught"
    return {"pass": "flip", "fail": "no flip", "undecided": "undecided"}[rcrt.outcome(figures["weak_flip"])]


def table_columns():
    """The columns of the shmoo table that calibrate writes: a run's code, tap and sound are in its key."""
    figures = [name for name in FIGURES if name not in ("code", "tap", "sound")]
    return ["corner", "code", "tap", "sound", "result", *figures, "error"]


def read_table(path, names):
    """(times, {(corner, code, tap, sound): Run}) of the corners named, from a shmoo table that calibrate wrote. A
    table without its times, or that lacks a run of those corners, or has a line that can't be read, raises
    CalibrationError."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no shmoo table")
    text = path.read_text(errors="replace").splitlines()
    times_lines = [line for line in text if line.startswith("# times ")]
    if len(times_lines) != 1:
        raise CalibrationError(f"{path}: {len(times_lines)} '# times' lines, not one")
    times = {}
    for word in times_lines[0].split()[2:]:
        name, _, value = word.partition("=")
        try:
            times[name] = float(value)
        except ValueError:
            raise CalibrationError(f"{path}: '{word}' in the times line is not name=number") from None
    if sorted(times) != sorted(rcrt.TIME_KEYS):
        raise CalibrationError(f"{path}: the times line names {', '.join(times) or 'nothing'}, not "
                               f"{', '.join(rcrt.TIME_KEYS)}")
    lines = [line for line in text if not line.startswith("#")]
    columns = table_columns()
    if not lines or next(csv.reader(lines[:1])) != columns:
        raise CalibrationError(f"{path}: the header is not {','.join(columns)}")
    table = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(columns):
            raise CalibrationError(f"{path}: row {number} has {len(fields)} fields, not {len(columns)}")
        row = dict(zip(columns, fields))
        if row["corner"] not in names:
            continue
        try:
            key = (row["corner"], *(_whole(row[name], name) for name in ("code", "tap", "sound")))
        except ValueError as error:
            raise CalibrationError(f"{path}: row {number}: {error}") from None
        if key in table:
            raise CalibrationError(f"{path}: row {number} repeats {key}")
        if row["result"] == "error":
            if not row["error"]:
                raise CalibrationError(f"{path}: row {number} is an error without a reason")
            table[key] = Run({}, row["error"])
            continue
        if row["result"] != "ok":
            raise CalibrationError(f"{path}: row {number}: result '{row['result']}' is neither ok nor error")
        text = "".join(f"{name} = {row[name]}\n" for name in columns[5:-1])
        text += "".join(f"{name} = {value}\n" for name, value in zip(("code", "tap", "sound"), key[1:]))
        try:
            table[key] = Run(parse_log(text))
        except CalibrationError as error:
            raise CalibrationError(f"{path}: row {number}: {error}") from None
    expected = {(name, code, tap, sound) for name in names for code in rcrt.CODES for tap in rcrt.TAPS
                for sound in (0, 1)}
    missing = sorted(expected - set(table))
    if missing:
        raise CalibrationError(f"{path}: {len(missing)} runs missing, the first {missing[0]}")
    return times, table


# SAMPLES
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_ROW = "good_held"
WEAK_ROW = "weak_detected"
SEED_BLOCK = 10000  # signoff sim --seed S draws samples S * 10000 + 1 onwards
_SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+?)_code_(?P<code>[0-9.]+)(?:_r_open_(?P<r_open>[^_]+))?"
                            r"_tap_(?P<tap>[0-9.]+)(?:_sample_(?P<sample>[0-9]+))?$")


@dataclass(frozen=True)
class Samples:
    """The mismatch run of one setting: the sound samples by seed and the nominal weak run of the same signoff sim."""
    code: int
    tap: int
    seeds: tuple
    runs: dict
    weak: Run

    def failed(self, seed):
        """Why a sample fails, or None where it holds with no ratio cell upset."""
        run = self.runs[seed]
        if run.error:
            return run.error
        verdict = rcrt.outcome(run.figures["good_hold"])
        if verdict != "pass":
            return f"{'flipped' if verdict == 'fail' else 'undecided'} ({run.figures['good_hold']:.0f} mV)"
        if run.figures["ratio_upsets"]:
            return f"{run.figures['ratio_upsets']} ratio cells upset"
        return None

    @property
    def failing(self):
        return {seed: reason for seed in self.seeds if (reason := self.failed(seed))}

    @property
    def errors(self):
        return [seed for seed in self.seeds if self.runs[seed].error]

    @property
    def weak_flips(self):
        return not self.weak.error and weak_outcome(self.weak.figures) == "flip"

    @property
    def holds(self):
        """Every sample holds with no upset; the weak CUT's own result is not part of it."""
        return not self.failing

    @property
    def worst(self):
        """(seed, hold in mV) of the lowest sound hold of the samples that gave figures, the lower seed among equals,
        or None where none did."""
        held = [(run.figures["good_hold"], seed) for seed, run in self.runs.items() if not run.error]
        if not held:
            return None
        hold, seed = min(held)
        return seed, hold


def expected_seeds(count, seed=None):
    """The samples that signoff sim draws: 1 to count, or with --seed S, S * 10000 + 1 onwards."""
    first = 1 if seed is None else seed * SEED_BLOCK + 1
    return tuple(range(first, first + count))


def _where(text):
    """(corner, {parameter: value}, sample or None) of a values.csv 'where'."""
    words = text.split()
    if not words:
        raise CalibrationError("an empty 'where'")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        sample = _whole(words[-1], "sample")
        words = words[:-2]
    parameters = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise CalibrationError(f"'{text}' is not 'corner name=value ... [sample N]'")
        parameters[name] = float(value)
    return words[0], parameters, sample


def read_values(path):
    """The rows of signoff sim's values.csv as (row, where, value, unit) with where parsed, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no values file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise CalibrationError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(VALUES_HEADER):
            raise CalibrationError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
            where = _where(where)
        except ValueError as error:
            raise CalibrationError(f"{path}: line {number}: {error}") from None
        except CalibrationError as error:
            raise CalibrationError(f"{path}: line {number}: {error}") from None
        if not math.isfinite(value):
            raise CalibrationError(f"{path}: line {number}: {row} = {text} is no finite number")
        if not unit.strip():
            raise CalibrationError(f"{path}: line {number}: {row} = {text} has no unit")
        if netlist != "layout":
            raise CalibrationError(f"{path}: line {number}: {row} was simulated on the {netlist or 'unnamed'} "
                                   f"netlist, not the extracted layout")
        rows.append((row, where, value, unit))
    return rows


def _sample_folders(runs):
    found = {}
    if runs.is_dir():
        for path in sorted(runs.iterdir()):
            match = _SAMPLE_FOLDER.match(path.name)
            if path.is_dir() and match:
                sample = int(match["sample"]) if match["sample"] else None
                found.setdefault(sample, []).append(path)
    return found


def _sample_run(paths, sample, code, tap, value_mv):
    """The Run of a sample (or of the weak run, sample None) from its command.log, checked against values.csv."""
    sound = int(sample is not None)
    run = read_folder(paths, code, tap, sound)
    figure = "good_hold" if sound else "weak_flip"
    if not run.error and not math.isclose(run.figures[figure], value_mv, rel_tol=1e-5, abs_tol=0.01):
        return Run({}, f"{paths[0] / 'command.log'}: {figure} = {run.figures[figure]:g} mV, but values.csv has "
                       f"{value_mv:g} mV")
    return run


def read_samples(folder, corner, code, tap, seeds):
    """The Samples of one signoff sim output folder. A values file that can't be read, holds another setting or
    draws other seeds raises CalibrationError; a sample without a value or a readable log is an error run."""
    folder = Path(folder)
    if not seeds:
        raise CalibrationError(f"{folder}: no samples expected")
    values = read_values(folder / "spec" / "values.csv")
    held, weak = {}, []
    for row, (where_corner, parameters, sample), value, unit in values:
        if where_corner != corner or parameters.get("code") != code or parameters.get("tap") != tap:
            raise CalibrationError(f"{folder}: values of {where_corner} {parameters} in a run of {corner} code "
                                   f"{code} tap {tap}")
        if row == SAMPLE_ROW:
            if unit != "mV":
                raise CalibrationError(f"{folder}: {row} in {unit}, not mV")
            if sample is None or sample in held:
                raise CalibrationError(f"{folder}: {row} {'without a sample' if sample is None else 'twice'} "
                                       f"at sample {sample}")
            held[sample] = value
        elif row == WEAK_ROW and sample is None:
            weak.append(value)

    foreign = sorted(set(held) - set(seeds))
    if foreign:
        raise CalibrationError(f"{folder}: samples {', '.join(map(str, foreign[:5]))} are not among the seeds "
                               f"expected, {seeds[0]} to {seeds[-1]}")
    folders = _sample_folders(folder / "spec" / BENCH)
    runs = {}
    for seed in seeds:
        if seed not in held:
            runs[seed] = Run({}, f"no {SAMPLE_ROW} value for sample {seed} in values.csv")
        else:
            runs[seed] = _sample_run(folders.get(seed, []), seed, code, tap, held[seed])
    if len(weak) != 1:
        weak_run = Run({}, f"{len(weak)} {WEAK_ROW} values for the weak CUT in values.csv")
    else:
        weak_run = _sample_run(folders.get(None, []), None, code, tap, weak[0])
    return Samples(code, tap, tuple(seeds), runs, weak_run)
