import argparse
import fnmatch
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from buds import contrast, corners, defects, ngspice, oneshot, pattern, pulse, rcrt, search, sizing

CORNER = "ss_cold"  # the corner of the longest steps
REFERENCE_STEP = "1p"
EXTRACTED = sizing.ROOT / "build" / "extracted"
BENCHES = sizing.ROOT / "benches"
FOLDER = sizing.ROOT / "build" / "steps"
# A 1 ps run of the pattern bench takes minutes, so the runs are given longer than a search run.
TIMEOUT_S = 3600

# TOLERANCES
# Each figure that a deck prints, against the same deck with a 1 ps maximum step. A name is matched by one pattern.
TOLERANCES = {
    "contrast": {"*.flip_v": 0.0, "*.split_*": 1e-3},  # V
    "pulse": {"pulses": 0, "width_tap*": 1.0, "tap_step_min": 1.0, "tap_ratio_max": 0.002},  # ps, ratio
    "pattern": {"failures": 0, "smallest_differential": 1.0},  # bits, mV
    "ladder": {"bl_end": 1e-3, "rwl_ps": 1.0},  # V, ps
    "rcrt": {"weak_flip": 1.0, "good_hold": 1.0, "pre_stress": 1.0, "bl*": 1.0, "ratio_upsets": 0, "code": 0,
             "tap": 0, "t_pulse_ps": 1.0, "c_bitline_ff": 0.5},  # mV, bits, ps, fF
}

_TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+)(\s+\S+\s+\S+)?\s*$", re.M | re.I)


class StepError(ValueError):
    pass


@dataclass(frozen=True)
class Difference:
    name: str
    capped: float
    reference: float
    tolerance: float

    @property
    def difference(self):
        return self.capped - self.reference

    @property
    def within(self):
        return math.isfinite(self.difference) and abs(self.difference) <= self.tolerance


def with_max_step(deck, step=REFERENCE_STEP):
    """The deck with the maximum step of its `tran` line set to step, or taken out where step is None. A deck that
    runs again after alterparam and reset repeats the same line."""
    found = _TRAN.findall(deck)
    if not found:
        raise StepError("the deck has 0 tran lines of the form 'tran TSTEP TSTOP [TSTART TMAX]', not one")
    if len(set(found)) > 1:
        raise StepError(f"the deck's {len(found)} tran lines differ")
    return _TRAN.sub(lambda match: match[1] + (f" 0 {step}" if step else ""), deck)


def tolerance_of(name, tolerances):
    matched = [pattern for pattern in tolerances if fnmatch.fnmatchcase(name, pattern)]
    if len(matched) != 1:
        raise StepError(f"figure {name} matches {len(matched)} tolerances, not one")
    return tolerances[matched[0]]


def compare(capped, reference, tolerances):
    """A Difference for every figure of the capped run against the reference. Both must give the same figures."""
    if set(capped) != set(reference):
        only = sorted(set(capped) ^ set(reference))
        raise StepError(f"the capped and reference runs give different figures: {', '.join(only)}")
    if not capped:
        raise StepError("no figures to compare")
    return [Difference(name, capped[name], reference[name], tolerance_of(name, tolerances)) for name in sorted(capped)]


def worst(differences):
    """The difference that is furthest past its tolerance, or closest to it; a figure that is not a number first."""
    def excess(found):
        if not math.isfinite(found.difference):
            return math.inf
        return abs(found.difference) - found.tolerance
    return max(differences, key=excess)


# DECKS
# Each deck is {run name: (deck, read)}, with read(result) giving {figure: value}.

def contrast_figures(vdd, weak, count=None):
    """read(result) of a contrast run: its flip level, with the whole grid, and V(QB) - V(Q) of each copy."""
    kind = "weak" if weak else "sound"

    def figures(result):
        found = {}
        if count is None:
            found[f"{kind}.flip_v"] = contrast.flip_level(result.values, vdd, weak).flip_v
        splits = contrast.splits(result.values, len(contrast.levels(vdd)) if count is None else count)
        found.update({f"{kind}.split_{index:03d}": split for index, split in enumerate(splits)})
        return found
    return figures


def contrast_decks(corner):
    chosen = sizing.load()
    return {kind: (contrast.deck(chosen, corner, kind == "weak"), contrast_figures(corner.vdd, kind == "weak"))
            for kind in ("weak", "sound")}


def bench_deck(bench, cell, corner):
    """The bench around the extracted cell from `make extract`, as sign-off runs it, with a line for ngspice.run."""
    cells = EXTRACTED / f"{cell}.spice"
    if not cells.is_file():
        raise StepError(f"no {cells}; run make extract first")
    body = "\n".join(ngspice.bench_body(BENCHES / f"{bench}.sp"))
    if ".endc" not in body:
        raise StepError(f"benches/{bench}.sp has no .endc")
    body = body.replace(".endc", 'echo "written = 1"\n.endc')
    return "\n".join([f"* {bench} bench on the extracted {cell}", cells.read_text(), body,
                      *corners.model_lines(corner), ".end"])


def pulse_decks(corner):
    return {"pulse": (bench_deck("pulse", "oneshot", corner), lambda result: pulse.figures(result.folder, corner.vdd))}


def pattern_decks(corner):
    return {"pattern": (bench_deck("pattern", "array8x8", corner),
                        lambda result: pattern.figures(result.folder, corner.vdd))}


def ladder_figures(result):
    return {name: result.values[name] for name in LADDER_FIGURES}


def ladder_decks(corner):
    """The tap and code ladder of buds.oneshot at the middle code and the longest tap, on the schematic column."""
    if not oneshot.COLUMN.is_file():
        raise StepError(f"no {oneshot.COLUMN}; run make netlists first")
    deck = oneshot.ladder_deck(oneshot.COLUMN.read_text(), corner, oneshot.MIDDLE_CODE, max(oneshot.TAPS))
    return {"ladder": (deck, ladder_figures)}


def rcrt_decks(corner):
    """The rcrt bench at the corner's setting in calibration/codes.toml (or the file that BUDS_CODES names, as for
    the bench): the weak cell's full form and short form and the sound cell's short form with both passes, on the
    extracted column."""
    cells = EXTRACTED / "rcrt_column.spice"
    if not cells.is_file():
        raise StepError(f"no {cells}; run make extract first")
    chosen = rcrt.setting(corner.name, Path(os.environ.get("BUDS_CODES") or rcrt.CODES_FILE))
    header = FOLDER / "rcrt_inputs" / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(corners.model_lines(corner)) + "\n")
    decks = {}
    for name, form in (("weak_full", rcrt.FULL), ("weak_short", rcrt.WEAK_SHORT), ("sound", rcrt.SOUND_SHORT)):
        sound = form == rcrt.SOUND_SHORT
        deck = rcrt.prepare(chosen, header, cells.read_text(), FOLDER / "rcrt_inputs" / name, corner.vdd,
                            int(corner.params["rows"]), corner.params["r_open"], weak=not sound, form=form)
        decks[name] = (deck, lambda result, sound=sound: rcrt.figures(result.values, chosen, sound, corner.vdd))
    return decks


LADDER_FIGURES = ("bl_end", "rwl_ps")
EXPECTED = {"pulse": ("written",), "pattern": ("written",), "ladder": LADDER_FIGURES}
DECKS = {"contrast": contrast_decks, "pulse": pulse_decks, "pattern": pattern_decks, "ladder": ladder_decks,
         "rcrt": rcrt_decks}


def run(kind, corner, folder, workers):
    return run_decks(DECKS[kind](corner), EXPECTED.get(kind, ()), folder / kind, workers)


def run_decks(decks, expected, folder, workers):
    """Each of {name: (deck, read)} as written and at the reference step.

    Returns ({name: figures} as written, {name: figures} at the reference step, {name: (CPU s, reference CPU s)}).
    """
    jobs = {}
    for name, (deck, read) in decks.items():
        def timed(result, read=read):
            return read(result), result.cpu_s
        jobs[f"{name}/capped"] = (deck, expected, timed)
        jobs[f"{name}/reference"] = (with_max_step(deck), expected, timed)
    found = ngspice.run_pool(jobs, folder, workers, timeout_s=TIMEOUT_S)
    failed = [str(outcome) for outcome in found.values() if isinstance(outcome, Exception)]
    if failed:
        raise StepError("\n".join(failed))
    capped = {name: found[f"{name}/capped"][0] for name in decks}
    reference = {name: found[f"{name}/reference"][0] for name in decks}
    cpu = {name: (found[f"{name}/capped"][1], found[f"{name}/reference"][1]) for name in decks}
    return capped, reference, cpu


def report(kind, corner, capped, reference, cpu):
    """(lines, every figure within its tolerance) of one deck's comparison. Contrast splits are given by the worst."""
    lines, passed = [], True
    for name in capped:
        differences = compare(capped[name], reference[name], TOLERANCES[kind])
        passed &= all(found.within for found in differences)
        lines.append(f"{kind} {name} at {corner.name}: {cpu[name][0]:.1f} CPU s capped, {cpu[name][1]:.1f} CPU s "
                     f"with a {REFERENCE_STEP}s maximum step")
        shown = [found for found in differences if ".split_" not in found.name]
        splits = [found for found in differences if ".split_" in found.name]
        if splits:
            shown.append(worst(splits))
        for found in shown:
            mark = "ok" if found.within else "PAST TOLERANCE"
            lines.append(f"  {found.name:24} {found.capped:12.6g} {found.reference:12.6g} {found.difference:+12.4g} "
                         f"tolerance {found.tolerance:g}  {mark}")
    return lines, passed


# ONE EVALUATION OF THE SEARCH

def evaluation_cpu(folder, workers):
    """CPU seconds of the search's 25 decks of the committed sizing, with the contrast decks as written and without
    their maximum step. Returns {'capped': s, 'print step': s}."""
    chosen = sizing.load()
    decks = {}
    for corner in corners.load().values():
        for bench in search.BENCHES:
            decks[f"{bench}/{corner.name}"] = search.bench_deck(bench, chosen, corner)
        for kind in ("weak", "sound"):
            deck = contrast.deck(chosen, corner, kind == "weak")
            decks[f"{kind}/{corner.name}/capped"] = deck
            decks[f"{kind}/{corner.name}/print step"] = with_max_step(deck, None)
    jobs = {name: (deck, (), lambda result: result.cpu_s) for name, deck in decks.items()}
    found = ngspice.run_pool(jobs, folder / "evaluation", workers)
    failed = [str(outcome) for outcome in found.values() if isinstance(outcome, Exception)]
    if failed:
        raise StepError("\n".join(failed))
    cells = sum(cpu for name, cpu in found.items() if name.count("/") == 1)
    return {way: cells + sum(cpu for name, cpu in found.items() if name.endswith(f"/{way}"))
            for way in ("capped", "print step")}


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog="python3 -m buds.steps",
                                     description="Transient decks with their maximum step against a 1 ps maximum step")
    parser.add_argument("decks", nargs="*", help=f"any of {', '.join(DECKS)} (default: all, or none with --evaluation)")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--folder", default=str(FOLDER), help="run folders")
    parser.add_argument("--evaluation", action="store_true",
                        help="also the CPU seconds of one search evaluation with and without the contrast deck's cap")
    options = parser.parse_args(argv)
    if not options.decks and not options.evaluation:
        options.decks = list(DECKS)
    unknown = [kind for kind in options.decks if kind not in DECKS]
    if unknown:
        parser.error(f"unknown deck {', '.join(unknown)}; choose from {', '.join(DECKS)}")

    passed = True
    try:
        corner = corners.get(options.corner)
        for kind in options.decks:
            lines, within = report(kind, corner, *run(kind, corner, Path(options.folder), options.workers))
            print("\n".join(lines), flush=True)
            passed &= within
        if options.evaluation:
            cpu = evaluation_cpu(Path(options.folder), options.workers)
            print(f"one search evaluation: {cpu['capped']:.1f} CPU s with the contrast decks capped, "
                  f"{cpu['print step']:.1f} CPU s at their print step")
    except (StepError, corners.CornerError, contrast.ContrastError, pulse.PulseError, pattern.PatternError,
            rcrt.BenchError, defects.DefectError, ngspice.NgspiceError, sizing.SizingError, OSError) as error:
        print(f"buds.steps: {error}", file=sys.stderr)
        return 1
    if not passed:
        print("buds.steps: a figure moved past its tolerance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
