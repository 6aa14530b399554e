import math
import os
import queue
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TIMEOUT_S = 120

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
_VALUE = re.compile(rf"\s*({_NUMBER})((?:\s+(?:at|from|to|targ|trig)\s*=\s*{_NUMBER})*)\s*")
_FAILED_MEASURE = re.compile(r"^\s*(?:Error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+)\s.*failed!)", re.I)
_ERROR = re.compile(
    r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|could not find a valid modelname|"
    r"Unable to open|no such command|is not a valid .* line|Undefined parameter|unknown subckt|"
    r"Too (?:few|many) parameters for subcircuit", re.I)


class NgspiceError(RuntimeError):
    pass


@dataclass
class Result:
    name: str
    folder: Path
    values: dict = field(default_factory=dict)
    series: dict = field(default_factory=dict)
    cpu_s: float = math.nan  # user and system time of the ngspice process


def parse(log, expected=(), source="run"):
    """{name: value} of a log's `name = value` lines, or NgspiceError for anything that makes the run worthless."""
    problems, series = [], {}
    for number, line in enumerate(log.splitlines(), 1):
        failed = _FAILED_MEASURE.match(line)
        if failed:
            problems.append(f"line {number}: measure {failed[1] or failed[2]} failed")
            continue
        if _ERROR.search(line):
            problems.append(f"line {number}: {line.strip()[:160]}")
            continue
        match = _VALUE_LINE.match(line)
        if not match:
            continue
        value = _VALUE.fullmatch(match[2])
        if not value:
            problems.append(f"line {number}: '{line.strip()[:160]}' is no name = number")
            continue
        number_value = float(value[1])
        if not math.isfinite(number_value):
            problems.append(f"line {number}: {match[1]} is {value[1]}")
            continue
        series.setdefault(match[1].lower(), []).append(number_value)

    if not series and not problems:
        problems.append("no value printed")
    missing = [name for name in expected if name.lower() not in series]
    if missing:
        problems.append(f"no value for {', '.join(missing)}")
    if problems:
        raise NgspiceError(f"{source}: " + "; ".join(dict.fromkeys(problems)))
    return series


def bench_body(path):
    """A bench deck's lines without its title line and .end, so that models and cells can be put around them."""
    lines = Path(path).read_text().splitlines()
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def run(name, deck, folder, expected=(), timeout_s=TIMEOUT_S):
    """Run one deck in its own folder, emptied first, and return its values and the CPU seconds of the run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck if deck.endswith("\n") else deck + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    log = folder / "run.log"
    # stdout and stderr go to files apart, so that a message can never land inside a printed value, and the run is
    # reaped by wait4, which gives its CPU time.
    with open(folder / "stdout.txt", "w+", errors="replace") as out, open(folder / "stderr.txt", "w+", errors="replace") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=out,
                                       stderr=err, start_new_session=True)
        except FileNotFoundError:
            raise NgspiceError(f"{name}: ngspice is not installed") from None
        # On time-out the whole session is killed, because a shell command of the deck runs in it.
        killed = threading.Event()
        timer = threading.Timer(timeout_s, _kill, (process.pid, killed))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        output = out.read() + "\n" + err.read()
    log.write_text(output)
    (folder / "stdout.txt").unlink()
    (folder / "stderr.txt").unlink()
    if killed.is_set():
        raise NgspiceError(f"{name}: timed out after {timeout_s} s; see {log}")

    try:
        series = parse(output, expected, name)
    except NgspiceError as error:
        raise NgspiceError(f"{error}; see {log}") from None
    if process.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exit code {process.returncode}; see {log}")
    return Result(name, folder, {key: every[-1] for key, every in series.items()}, series,
                  usage.ru_utime + usage.ru_stime)


def _kill(pid, killed):
    killed.set()
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run_many(decks, root, workers=1, expected=(), timeout_s=TIMEOUT_S):
    """Run {name: deck} with a pool of workers, each run in root/name. Every failure is named in one NgspiceError."""
    if workers < 1:
        raise ValueError(f"workers = {workers}: at least one is needed")
    root = Path(root)

    def one(name):
        try:
            return run(name, decks[name], root / name, expected, timeout_s)
        except NgspiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = dict(zip(decks, pool.map(one, decks)))
    failures = [str(outcome) for outcome in outcomes.values() if isinstance(outcome, NgspiceError)]
    if failures:
        raise NgspiceError(f"{len(failures)} of {len(decks)} runs failed:\n" + "\n".join(failures))
    return outcomes


def run_pool(jobs, root, workers=1, on_done=None, timeout_s=TIMEOUT_S):
    """Run {name: (deck, expected, read)} with one run folder a worker, reusing the folders.

    read(result) turns a run into figures while its folder still holds the run's files. Returns {name: figures},
    with an NgspiceError in place of the figures of a run that failed or whose files could not be read. The log of
    a failed run is kept as root/failed/NAME.log.
    """
    if workers < 1:
        raise ValueError(f"workers = {workers}: at least one is needed")
    root = Path(root)
    slots = queue.Queue()
    for slot in range(workers):
        slots.put(root / f"worker{slot}")

    def one(name):
        deck, expected, read = jobs[name]
        folder = slots.get()
        try:
            result = run(name, deck, folder, expected, timeout_s)
            return read(result) if read else result.values
        except (NgspiceError, ValueError, OSError) as error:
            kept = root / "failed" / f"{name.replace('/', '_')}.log"
            kept.parent.mkdir(parents=True, exist_ok=True)
            if (folder / "run.log").is_file():
                shutil.copyfile(folder / "run.log", kept)
            return error if isinstance(error, NgspiceError) else NgspiceError(f"{name}: {error}")
        finally:
            slots.put(folder)
            if on_done:
                on_done(name)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))
