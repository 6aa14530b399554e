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
SOUND_ROW = "good_held"
WEAK_ROW = "weak_detected_mc"
NOMINAL_ROW = "weak_detected"
SEED_BLOCK = 10000  # signoff sim --seed S draws samples S * 10000 + 1 onwards


@dataclass(frozen=True)
class Value:
    """One line of signoff sim's values.csv, its 'where' as printed and parsed."""
    row: str
    where: str
    corner: str
    parameters: dict
    sample: int | None
    value: float
    unit: str

    @property
    def folder(self):
        """The name of the run's folder, which signoff sim makes from the 'where'."""
        return self.where.replace(" ", "_").replace("=", "_")


@dataclass(frozen=True)
class Samples:
    """The mismatch runs of one signoff sim of a setting: the sound and the weak samples by seed, and the nominal
    weak run. A run of weak samples alone (either form of the form check) has no sound samples."""
    code: int
    tap: int
    seeds: tuple
    sound: dict
    weak: dict
    nominal: Run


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
    """The Values of signoff sim's values.csv, every line checked."""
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
            corner, parameters, sample = _where(where)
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
        rows.append(Value(row, where, corner, parameters, sample, value, unit))
    return rows


def _sample_run(folder, value, code, tap, sound):
    """The Run of a value's run folder, its command.log checked against the value in values.csv."""
    path = folder / value.folder
    run = read_folder([path] if path.is_dir() else [], code, tap, sound)
    figure = "good_hold" if sound else "weak_flip"
    if not run.error and not math.isclose(run.figures[figure], value.value, rel_tol=1e-5, abs_tol=0.01):
        return Run({}, f"{path / 'command.log'}: {figure} = {run.figures[figure]:g} mV, but values.csv has "
                       f"{value.value:g} mV")
    return run


def _check_value(value, corner, expected, source):
    """A value of another setting raises CalibrationError, as does one with a parameter that the call did not give
    (sound aside, which the weak_detected_mc row sets itself) or a figure row in another unit than mV."""
    other = {name: wanted for name, wanted in expected.items() if value.parameters.get(name) != wanted}
    unexpected = set(value.parameters) - set(expected) - {"sound"}
    if value.corner != corner or other or unexpected:
        raise CalibrationError(f"{source}: values of {value.where} in a run of {corner} "
                               + " ".join(f"{name}={wanted:g}" for name, wanted in expected.items()))
    if value.row in (SOUND_ROW, WEAK_ROW, NOMINAL_ROW) and value.unit != "mV":
        raise CalibrationError(f"{source}: {value.row} in {value.unit}, not mV")


def read_samples(folder, corner, code, tap, seeds, at=None):
    """The Samples of one signoff sim output folder. at holds the parameters given beside code and tap, which every
    value must carry; with sound = 0 among them every run is a weak CUT, and the good_held values repeat the weak
    samples. A values file that can't be read, holds another setting, repeats a sample or draws other seeds raises
    CalibrationError; a sample without a value or a readable log that agrees with it is an error run."""
    folder = Path(folder)
    if not seeds:
        raise CalibrationError(f"{folder}: no samples expected")
    expected = {"code": float(code), "tap": float(tap), **{name: float(value) for name, value in (at or {}).items()}}
    weak_only = expected.get("sound") == 0
    values = read_values(folder / "spec" / "values.csv")
    found = {SOUND_ROW: {}, WEAK_ROW: {}}
    nominal = []
    for value in values:
        _check_value(value, corner, expected, folder)
        if value.row in found:
            sound = value.parameters.get("sound", 1.0 if value.row == SOUND_ROW else None)
            if value.row == WEAK_ROW and sound != 0:
                raise CalibrationError(f"{folder}: {value.row} of a sound CUT at {value.where}")
            if value.row == SOUND_ROW and sound != 1 and not weak_only:
                raise CalibrationError(f"{folder}: {value.row} of a weak CUT at {value.where}")
            if value.sample is None:
                raise CalibrationError(f"{folder}: {value.row} without a sample at {value.where}")
            if value.sample in found[value.row]:
                raise CalibrationError(f"{folder}: {value.row} twice at sample {value.sample}")
            found[value.row][value.sample] = value
        elif value.row == NOMINAL_ROW and value.sample is None:
            nominal.append(value)
    if weak_only:
        found[SOUND_ROW] = {}

    for row, kind in ((SOUND_ROW, "sound"), (WEAK_ROW, "weak")):
        foreign = sorted(set(found[row]) - set(seeds))
        if foreign:
            raise CalibrationError(f"{folder}: {kind} samples {', '.join(map(str, foreign[:5]))} are not among the "
                                   f"seeds expected, {seeds[0]} to {seeds[-1]}")
    runs = folder / "spec" / BENCH

    def read_kind(row, sound):
        return {seed: _sample_run(runs, found[row][seed], code, tap, sound) if seed in found[row]
                else Run({}, f"no {row} value for sample {seed} in values.csv") for seed in seeds}

    if len(nominal) != 1:
        nominal_run = Run({}, f"{len(nominal)} {NOMINAL_ROW} values for the nominal weak CUT in values.csv")
    else:
        nominal_run = _sample_run(runs, nominal[0], code, tap, 0)
    return Samples(code, tap, tuple(seeds), {} if weak_only else read_kind(SOUND_ROW, 1), read_kind(WEAK_ROW, 0),
                   nominal_run)
