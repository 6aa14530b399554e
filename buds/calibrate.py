import argparse
import os
import shlex
import subprocess
import sys
import time
from pathlib import Path

from buds import corners, rcrt, report
from buds.pick import CODES, SOUND, TAPS, FormCheck, Sampled, form_settings, outcomes, pick, sample_settings
from buds.runs import BENCH, CalibrationError, expected_seeds, parse_reported, read_run, read_samples, read_table, \
    run_folders
from buds.sizing import ROOT

CONFIG = Path("signoff") / "sram6t.toml"
FOLDER = ROOT / "build" / "shmoo"
RUNS = ROOT / "build" / "calibrate"
PLOT = ROOT / "doc" / "shmoo.png"
REPORT = ROOT / "calibration" / "report.md"
CANDIDATES = ROOT / "calibration" / "candidates.csv"
FAULTS = ROOT / "tests" / "faults"
COMMAND = "python3 -m buds.calibrate"
SAMPLES = 40
FULL = {"sound": 0, "full": 1}  # the weak samples alone, in the full write sequence
SHORT = {"sound": 0, "full": 0}  # the weak samples alone, in the short form of sign-off

# Design times in ns, the same at every corner. The stress is the shortest of the sweep in doc/detection.md that
# decides the weak CUT at ss_cold; at ff_hot BL rises by at most 26 mV during it where the weak CUT holds. The settle
# brings the weak CUT's Q within 0.3 mV of its level through the open at every corner (about 34 ns a time
# constant), so that the full form reaches the stress in the state of the weak short form.
TIMES = {"write_ns": 20.0, "settle_ns": 250.0, "precharge_ns": 15.0, "stress_ns": 5.0, "read_ns": 5.0}
TABLE = ROOT / "calibration" / "shmoo.csv"


# SHMOO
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
    path.write_text(report.codes_text(times, {}, command))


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


# SAMPLE RUNS
def sample_command(corner, code, tap, out, workers, count, seed=None, at=None):
    """signoff sim of one setting with count sound and count weak samples (sign-off's own draw, or that of --seed)
    and the nominal weak run, at the corner's own r_open so that the stretch row's 1 MOhm run stays out. at adds
    parameters ahead of the setting, FULL or SHORT for the weak samples alone in one form."""
    r_open = float(corner.params["r_open"])
    drawn = [] if seed is None else ["--seed", str(seed)]
    given = [word for name, value in (at or {}).items() for word in ("--at", f"{name}={value}")]
    return ["signoff", "sim", str(CONFIG), BENCH, "--corner", corner.name, "--samples", str(count), *drawn, *given,
            "--at", f"code={code}", "--at", f"tap={tap}", "--at", f"r_open={r_open!r}",
            "-j", str(workers), "--out", str(out)]


def sample_folder(folder, corner, code, tap, seed=None, at=None):
    name = f"code_{code}_tap_{tap}"
    if seed is not None:
        name = f"seed_{seed}_{name}"
    if at:
        name = "_".join(f"{key}_{value}" for key, value in at.items()) + f"_{name}"
    return Path(folder) / corner / name


def run_samples(jobs, folder, times, workers, count, seed=None, at=None, simulate_runs=True):
    """{(corner, code, tap): Samples} of each (corner, code, tap) in jobs, one signoff sim after the other in its
    own folder under folder, at the design times of the shmoo; without simulate_runs, the runs already there are
    read, and they must have run at those times."""
    specification = corners.load()
    weak_only = (at or {}).get("sound") == 0
    if not simulate_runs:
        ran, _ = rcrt.read_codes(Path(folder) / "times.toml")
        if ran != times:
            raise CalibrationError(f"{folder}: the sample runs ran at other times than the shmoo ({ran})")
    else:
        write_times(Path(folder) / "times.toml", times, f"{COMMAND} (sample runs)")
        runs = count + 1 if weak_only else 2 * count + 1
        with progress(len(jobs) * runs) as bar:
            for corner, code, tap in jobs:
                out = sample_folder(folder, corner, code, tap, seed, at).resolve()
                command = sample_command(specification[corner], code, tap, out, workers, count, seed, at)
                start = time.time()
                _, counted = signoff_sim(command, out, out.with_suffix(".log"), Path(folder) / "times.toml", bar)
                bar.update(max(0, runs - counted))
                form = "full" if (at or {}).get("full") else "short"
                kinds = f"{count} weak samples in the {form} form" if weak_only else f"{count} sound and weak samples"
                bar.write(f"{corner} code {code} tap {tap}: {kinds}, {time.time() - start:.0f} s")
    seeds = expected_seeds(count, seed)
    found = {}
    for corner, code, tap in jobs:
        r_open = float(specification[corner].params["r_open"])
        found[(corner, code, tap)] = read_samples(sample_folder(folder, corner, code, tap, seed, at), corner, code,
                                                  tap, seeds, {**(at or {}), "r_open": r_open})
    return found


# FORM CHECK RUNS
def form_checks(choices, folder, times, workers, count, simulate_runs=True, checked=None):
    """{corner: (FormCheck, ...)} of the weak samples at each chosen setting and its weak-side edge, one signoff sim
    call in the full form and one in the short form at each, leaving out the settings of checked {corner: checks}.
    A form whose samples all failed at a setting stops the calibration, because it would make every setting of its
    corner an error."""
    specification = corners.load()
    done = {(corner, *check.setting) for corner, found in (checked or {}).items() for check in found}
    roles = {(choice.corner, *setting): role for choice in choices for setting, role in form_settings(*choice.setting)
             if (choice.corner, *setting) not in done}
    full = run_samples(list(roles), folder, times, workers, count, at=FULL, simulate_runs=simulate_runs)
    short = run_samples(list(roles), folder, times, workers, count, at=SHORT, simulate_runs=simulate_runs)
    checks = {choice.corner: [] for choice in choices}
    for (corner, code, tap), role in roles.items():
        for form, run in (("full", full[(corner, code, tap)]), ("short", short[(corner, code, tap)])):
            if all(sample.error for sample in run.weak.values()):
                raise CalibrationError(f"{corner}: no weak sample of the form check in the {form} form at code "
                                       f"{code} tap {tap} gave figures, for example: "
                                       f"{next(iter(run.weak.values())).error}")
        checks[corner].append(FormCheck(code, tap, role, full[(corner, code, tap)], short[(corner, code, tap)],
                                        1e3 * specification[corner].vdd))
    return {corner: tuple(found) for corner, found in checks.items()}


def unchecked(choice, checks):
    found = {check.setting for check in checks}
    return any(setting not in found for setting, _ in form_settings(*choice.setting))


def checked_choices(choices, table, samples, options, times, simulate_runs):
    """(choices, {corner: checks}) once every chosen setting and its edge have been form-checked. A sample caught by
    the write escapes at every setting of its corner and can move the pick, so the check runs again at a moved
    setting and its edge. Every round checks at least one new setting, so the settings of the grid bound the
    rounds."""
    checks = {choice.corner: () for choice in choices}
    for _ in range(len(CODES) * len(TAPS)):
        moved = [choice for choice in choices if unchecked(choice, checks[choice.corner])]
        if not moved:
            return choices, checks
        for corner, found in form_checks(moved, options.runs, times, options.workers, options.samples,
                                         simulate_runs, checks).items():
            checks[corner] += found
        choices = [pick(choice.corner, table, by_corner(samples, choice.corner), checks[choice.corner])
                   for choice in choices]
    raise CalibrationError("the form check did not reach every chosen setting within "
                           f"{len(CODES) * len(TAPS)} rounds")


# MAIN
def check_table(table, names):
    for name in names:
        if all(table[key].error for key in grid(name)):
            raise CalibrationError(f"every run at {name} failed, for example: {table[grid(name)[0]].error}")


def fault_table(table, names, options):
    """The shmoo runs that the fault checks need: those of this calibration, and the runs of the faults' corners
    that it left out from the same shmoo source."""
    missing = [name for name in (report.TOO_LOW, report.OVERWRITTEN[0]) if name not in names]
    if not missing:
        return table
    if options.from_table:
        return {**table, **read_table(options.from_table, missing)[1]}
    if options.source:
        return {**table, **read_shmoo(options.source, missing)}
    raise CalibrationError(f"the fault patches are checked on the shmoo of {', '.join(missing)}, which this "
                           f"calibration does not run; add them to --corners")


def show(choices, table):
    print("\n".join(report.settings_table(choices)))
    print()
    print("\n".join(report.miss_list(choices)))
    errors = report.error_list(table)
    if errors:
        print(f"{len(errors)} runs gave no figures (error in the table):")
        print("\n".join(errors))


def by_corner(samples, name):
    return {key[1:]: run for key, run in samples.items() if key[0] == name}


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Nominal shmoo of every ratio code at every one-shot "
                                     "tap, weak and sound CUT, the sound and weak samples of each candidate and its "
                                     "neighbours, the form check and the pick of each corner's setting")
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
                        help="sound and weak samples of each setting run; 0 stops after the nominal pick and writes "
                             "no codes file")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the sample runs")
    parser.add_argument("--from-runs", action="store_true", help="read the sample runs in --runs, without simulating")
    parser.add_argument("--fresh-samples", type=int, default=0,
                        help="sound and weak samples of a fresh draw at each chosen setting, a score that gates "
                             "nothing")
    parser.add_argument("--fresh-seed", type=int, default=1, help="signoff sim --seed of the fresh draw")
    parser.add_argument("--codes", type=Path, default=ROOT / "calibration" / "codes.toml", help="codes file to write")
    parser.add_argument("--faults", type=Path, default=FAULTS, help="folder of the fault patches on the codes file")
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
            report.write_csv(folder / "shmoo.csv", table, command, times)

        samples, checks, fresh = {}, {}, {}
        if options.samples:
            simulate_runs = not options.from_runs
            jobs = [(name, code, tap) for name in names for code, tap in sample_settings(outcomes(name, table))]
            samples = run_samples(jobs, options.runs, times, options.workers, options.samples,
                                  simulate_runs=simulate_runs)
            choices = [pick(name, table, by_corner(samples, name)) for name in names]
            choices, checks = checked_choices(choices, table, samples, options, times, simulate_runs)

            # codes file and fault patches, checked before anything is written
            entries = report.codes_entries(options.codes, times, choices, order)
            codes = report.codes_text(times, entries, command)
            report.checked_codes(options.codes, codes)
            faulted = fault_table(table, names, options)
            report.check_faults(codes, faulted)
            patches = {name: report.fault_patch(name, codes, faulted) for name in report.FAULT_NAMES}

            if options.fresh_samples:
                jobs = [(choice.corner, *choice.setting) for choice in choices]
                drawn = run_samples(jobs, options.runs, times, options.workers, options.fresh_samples,
                                    options.fresh_seed, simulate_runs=simulate_runs)
                fresh = {key: Sampled(outcomes(key[0], table)[key[1:]], run) for key, run in drawn.items()}
        else:
            choices = [pick(name, table) for name in names]

        show(choices, table)
        report.write_text(folder / "settings.md", "\n".join(report.settings_table(choices)) + "\n")
        if options.samples:
            report.write_text(options.codes, codes)
            print(f"wrote {options.codes}")
            for name, text in patches.items():
                report.write_text(options.faults / f"{name}.patch", text)
            print(f"wrote {', '.join(f'{name}.patch' for name in patches)} in {options.faults}")
            report.write_text(options.report, report.report_text(choices, table, checks, fresh, options.fresh_seed,
                                                                 command))
            print(f"wrote {options.report}")
            report.write_samples_csv(options.candidates, report.sample_rows(choices, table, fresh, checks), command)
            print(f"wrote {options.candidates}")
        if not options.from_table:
            report.write_csv(options.table, table, command, times)
            print(f"wrote {options.table}")
    except (CalibrationError, corners.CornerError, rcrt.BenchError, OSError) as error:
        print(f"buds.calibrate: {error}", file=sys.stderr)
        print(f"buds.calibrate: {options.codes} left as it was", file=sys.stderr)
        return 1

    try:
        report.plot(table, choices, options.plot)
    except (OSError, ValueError) as error:
        print(f"buds.calibrate: no plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
