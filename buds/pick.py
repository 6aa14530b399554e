import math
from dataclasses import dataclass, field

from buds import rcrt
from buds.runs import CalibrationError, Run, Samples

CODES = tuple(rcrt.CODES)
TAPS = tuple(rcrt.TAPS)
SOUND = (0, 1)
ESCAPES = ("no flip", "undecided", "caught")
SHOWN = 3  # seeds named in a reason before the rest are counted


# VERDICTS
def weak_verdict(run):
    """flip, no flip or undecided at the bars, caught where the write left the weak CUT under the bar, or error."""
    if run.error:
        return "error"
    if run.figures["pre_stress"] < rcrt.BAR_MV:
        return "caught"
    return {"pass": "flip", "fail": "no flip", "undecided": "undecided"}[rcrt.outcome(run.figures["weak_flip"])]


def sound_verdict(run):
    """hold, fail or undecided at the bars, or error."""
    if run.error:
        return "error"
    return {"pass": "hold", "fail": "fail", "undecided": "undecided"}[rcrt.outcome(run.figures["good_hold"])]


def weak_reason(run):
    verdict = weak_verdict(run)
    if verdict == "error":
        return run.error
    if verdict == "caught":
        return f"caught by the write (pre_stress {run.figures['pre_stress']:.0f} mV)"
    return f"{verdict} ({run.figures['weak_flip']:.0f} mV)"


def sound_reason(run):
    verdict = sound_verdict(run)
    if verdict == "error":
        return run.error
    return f"{'flipped' if verdict == 'fail' else verdict} ({run.figures['good_hold']:.0f} mV)"


def listed(found, total, noun):
    """'N of TOTAL noun (the first seeds with their reasons and M more)' of {seed: reason}."""
    shown = "; ".join(f"seed {seed} {reason}" for seed, reason in list(found.items())[:SHOWN])
    more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
    return f"{len(found)} of {total} {noun}" + (f" ({shown}{more})" if found else "")


# NOMINAL OUTCOMES
@dataclass(frozen=True)
class Outcome:
    """The nominal weak and sound runs of one setting of a corner's shmoo."""
    code: int
    tap: int
    weak_run: Run
    sound_run: Run

    @property
    def weak(self):
        return weak_verdict(self.weak_run)

    @property
    def sound(self):
        return sound_verdict(self.sound_run)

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


def outcomes(corner, table):
    """{(code, tap): Outcome} of a corner. A run missing from the table is an error."""
    missing = Run({}, "not in the table")
    return {(code, tap): Outcome(code, tap, table.get((corner, code, tap, 0), missing),
                                 table.get((corner, code, tap, 1), missing))
            for code in CODES for tap in TAPS}


def nominal_upsets(outcome):
    return {f"nominal {kind} run": run.figures["ratio_upsets"]
            for kind, run in (("weak", outcome.weak_run), ("sound", outcome.sound_run))
            if not run.error and run.figures["ratio_upsets"]}


def nominal_errors(outcome):
    return {f"nominal {kind} run": run.error
            for kind, run in (("weak", outcome.weak_run), ("sound", outcome.sound_run)) if run.error}


# FORM CHECK
STATE_FIGURES = ("pre_stress", "bl_level", "blb_level", "bl_end", "blb_end")
# The landing comparison's worst state difference was 1.0 mV, and near the bar weak_flip moves by 7 to 30 mV for
# every mV of the CUT's starting state, so a short form further off can change a sample's outcome.
FORM_TOLERANCE_MV = 2.0
RAIL_MV = 10.0  # a settled CUT reads within 5 mV of VDD (1,075 to 1,080 mV at ss_cold)


def edge_setting(code, tap):
    """The weak-side edge of a setting: the next shorter tap of its code, at tap 0 the next lower code at its
    longest tap, and None at code 0 tap 0."""
    if tap > TAPS[0]:
        return code, tap - 1
    if code > CODES[0]:
        return code - 1, TAPS[-1]
    return None


def form_settings(code, tap):
    """[((code, tap), role)] of a corner's form check: the chosen setting and its weak-side edge."""
    edge = edge_setting(code, tap)
    return [((code, tap), "chosen")] + ([] if edge is None else [(edge, "edge")])


def largest_difference(differences):
    """(seed, difference) of the largest difference by size, the lower seed among equals, or None."""
    if not differences:
        return None
    seed = min(differences, key=lambda seed: (-abs(differences[seed]), seed))
    return seed, differences[seed]


@dataclass(frozen=True)
class FormCheck:
    """The weak samples of one setting of a corner in the full and in the weak short form, each from its own
    signoff sim call, compared sample by sample."""
    code: int
    tap: int
    role: str
    full: Samples
    short: Samples
    vdd_mv: float

    def __post_init__(self):
        for form, samples in (("full", self.full), ("short", self.short)):
            if (samples.code, samples.tap) != (self.code, self.tap):
                raise CalibrationError(f"the {form} form of the form check at code {self.code} tap {self.tap} ran "
                                       f"at code {samples.code} tap {samples.tap}")
        if self.full.seeds != self.short.seeds:
            raise CalibrationError(f"the form check at code {self.code} tap {self.tap} drew other samples in the "
                                   f"two forms")

    @property
    def setting(self):
        return self.code, self.tap

    @property
    def where(self):
        return f"code {self.code} tap {self.tap} ({self.role})"

    @property
    def seeds(self):
        return self.full.seeds

    @property
    def caught(self):
        """{seed: reason} of the samples that the full write leaves under the bar."""
        return {seed: weak_reason(run) for seed, run in self.full.weak.items() if weak_verdict(run) == "caught"}

    @property
    def errors(self):
        """{label: reason} of the samples without figures in either form."""
        return {f"{form}-form weak sample {seed}": run.error for form, samples in (("full", self.full),
                                                                                   ("short", self.short))
                for seed, run in samples.weak.items() if run.error}

    def compared(self):
        """[(seed, short run, full run)] of the samples with figures in both forms."""
        return [(seed, self.short.weak[seed], self.full.weak[seed]) for seed in self.seeds
                if not (self.short.weak[seed].error or self.full.weak[seed].error)]

    def differences(self, name):
        """{seed: short minus full} of a figure in mV."""
        return {seed: short.figures[name] - full.figures[name] for seed, short, full in self.compared()}

    @property
    def largest(self):
        """{state figure: (seed, short minus full) or None} of the largest difference of each."""
        return {name: largest_difference(self.differences(name)) for name in STATE_FIGURES}

    @property
    def departures(self):
        """[(figure, seed, short minus full)] of the state figures whose largest difference is over the
        tolerance."""
        return [(name, *found) for name, found in self.largest.items()
                if found is not None and abs(found[1]) > FORM_TOLERANCE_MV]

    @property
    def within(self):
        return not self.departures

    def off_rail(self, run):
        return abs(run.figures["weak_flip"]) < self.vdd_mv - RAIL_MV

    @property
    def flip_differences(self):
        """{seed: short minus full} of weak_flip for the samples off the rails in either form."""
        return {seed: short.figures["weak_flip"] - full.figures["weak_flip"] for seed, short, full in self.compared()
                if self.off_rail(short) or self.off_rail(full)}

    @property
    def outcome_differences(self):
        """[(seed, short verdict, full verdict)] of the samples whose outcome differs between the forms."""
        return [(seed, weak_verdict(short), weak_verdict(full)) for seed, short, full in self.compared()
                if weak_verdict(short) != weak_verdict(full)]

    @property
    def mismatch(self):
        """None, or why sign-off's weak samples do not stand for the full sequence at this setting."""
        reasons = [f"{name} differs by {difference:+.2f} mV (short minus full) at seed {seed}, over the "
                   f"{FORM_TOLERANCE_MV:g} mV tolerance" for name, seed, difference in self.departures]
        changed = {seed: f"{short} in the short form, {full} in the full form"
                   for seed, short, full in self.outcome_differences}
        if changed:
            reasons.append(listed(changed, len(self.seeds), "weak samples change outcome"))
        if not reasons:
            return None
        return (f"form check at {self.where}: {'; '.join(reasons)}; sign-off's weak samples at this corner rest on a "
                f"short form that does not match the full sequence")


# SAMPLE VERDICTS
@dataclass(frozen=True)
class Sampled:
    """The sample run of one setting with its nominal shmoo runs. A sample that the corner's form check caught in
    the full form escapes here too, and one without figures there in either form is an error here too."""
    outcome: Outcome
    samples: Samples
    checks: tuple = ()

    @property
    def seeds(self):
        return self.samples.seeds

    @property
    def escapes(self):
        """{seed: reason} of the weak samples under the bar, in this run or caught in the form check."""
        found = {seed: weak_reason(run) for seed, run in self.samples.weak.items() if weak_verdict(run) in ESCAPES}
        caught = {}
        for check in self.checks:
            for seed, reason in check.caught.items():
                caught.setdefault(seed, f"{reason} in the full form at code {check.code} tap {check.tap}")
        found.update(caught)
        return {seed: found[seed] for seed in sorted(found)}

    @property
    def overkill(self):
        """{seed: reason} of the sound samples under the bar."""
        return {seed: sound_reason(run) for seed, run in self.samples.sound.items()
                if sound_verdict(run) in ("fail", "undecided")}

    @property
    def upsets(self):
        """{label: ratio cells} of every run of the setting that upset a ratio cell."""
        found = nominal_upsets(self.outcome)
        if not self.samples.nominal.error and self.samples.nominal.figures["ratio_upsets"]:
            found["weak run of the sample call"] = self.samples.nominal.figures["ratio_upsets"]
        for kind, runs in (("sound", self.samples.sound), ("weak", self.samples.weak)):
            found.update({f"{kind} sample {seed}": run.figures["ratio_upsets"] for seed, run in runs.items()
                          if not run.error and run.figures["ratio_upsets"]})
        return found

    @property
    def errors(self):
        """{label: reason} of every run of the setting that gave no figures."""
        found = nominal_errors(self.outcome)
        if self.samples.nominal.error:
            found["weak run of the sample call"] = self.samples.nominal.error
        for kind, runs in (("sound", self.samples.sound), ("weak", self.samples.weak)):
            found.update({f"{kind} sample {seed}": run.error for seed, run in runs.items() if run.error})
        for check in self.checks:
            found.update({f"{label} at code {check.code} tap {check.tap}": error
                          for label, error in check.errors.items()})
        return found

    @property
    def holds(self):
        return not (self.escapes or self.overkill or self.upsets or self.errors)

    @property
    def least_flip(self):
        return least(self.samples.weak, "weak_flip")

    @property
    def least_hold(self):
        return least(self.samples.sound, "good_hold")

    def counts(self):
        count = len(self.seeds)
        return (f"{listed(self.escapes, count, 'weak samples escape')}, "
                f"{listed(self.overkill, count, 'sound samples fail')}")


@dataclass(frozen=True)
class Nominal:
    """The nominal shmoo runs of a setting standing in for its samples, for a pick without sample runs."""
    outcome: Outcome

    @property
    def escapes(self):
        weak = self.outcome.weak
        return {} if weak in ("flip", "error") else {"nominal weak run": weak_reason(self.outcome.weak_run)}

    @property
    def overkill(self):
        sound = self.outcome.sound
        return {} if sound in ("hold", "error") else {"nominal sound run": sound_reason(self.outcome.sound_run)}

    @property
    def upsets(self):
        return nominal_upsets(self.outcome)

    @property
    def errors(self):
        return nominal_errors(self.outcome)

    @property
    def holds(self):
        return not (self.escapes or self.overkill or self.upsets or self.errors)


def least(runs, name):
    """(seed, value) of the lowest figure among the runs that gave figures, the lower seed among equals, or None."""
    found = [(run.figures[name], seed) for seed, run in runs.items() if not run.error]
    if not found:
        return None
    value, seed = min(found)
    return seed, value


# SAMPLE SETTINGS
def sample_settings(found):
    """{(code, tap): what it runs for} of the sample step: every candidate, the unbroken run of shorter taps below
    it whose nominal weak CUT flips (weak-side margin) and the unbroken run of longer taps above it whose nominal
    sound CUT holds with no upset (sound-side margin)."""
    # A setting whose nominal weak CUT flips and whose sound CUT is clean is a candidate, so no setting is a
    # neighbour on both sides.
    purposes = {}
    for outcome in found.values():
        if not outcome.candidate:
            continue
        purposes[(outcome.code, outcome.tap)] = "candidate"
        for tap in range(outcome.tap - 1, TAPS[0] - 1, -1):
            if found[(outcome.code, tap)].weak != "flip":
                break
            purposes.setdefault((outcome.code, tap), "weak-side neighbour")
        for tap in range(outcome.tap + 1, TAPS[-1] + 1):
            if not found[(outcome.code, tap)].clean:
                break
            purposes.setdefault((outcome.code, tap), "sound-side neighbour")
    return dict(sorted(purposes.items()))


# MARGINS
def weak_clear(result):
    return result is not None and not result.escapes and not result.errors


def sound_clear(result):
    return result is not None and not (result.overkill or result.upsets or result.errors)


def margins(results, code, tap):
    """(weak, sound) margin of a setting in taps: the unbroken run of shorter taps that were run with no escape and
    no error, and of longer taps run with no overkill, no upset and no error."""
    weak = 0
    for shorter in range(tap - 1, TAPS[0] - 1, -1):
        if not weak_clear(results.get((code, shorter))):
            break
        weak += 1
    sound = 0
    for longer in range(tap + 1, TAPS[-1] + 1):
        if not sound_clear(results.get((code, longer))):
            break
        sound += 1
    return weak, sound


def from_middle(settings, code, tap):
    """Distance in taps of a tap from the middle of the unbroken run of taps of settings that holds it."""
    first = last = tap
    while (code, first - 1) in settings:
        first -= 1
    while (code, last + 1) in settings:
        last += 1
    return abs(tap - (first + last) / 2)


def order(results, settings, code, tap):
    """The tie-break of rule 4: larger smaller margin, larger larger margin, lower code, nearer the middle of its run
    among settings, the longer tap."""
    weak, sound = margins(results, code, tap)
    return -min(weak, sound), -max(weak, sound), code, from_middle(settings, code, tap), -tap


# MISS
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


def miss_setting(results):
    """(setting, reason) of a corner whose candidates all fail their samples. The setting is taken among those with
    no overkill, no upset and no error, by the fewest escapes; only where none is free of overkill and upsets does
    the fewest overkill decide, because good_held is a met row and must not be traded for weak_detected_mc."""
    free = {setting for setting, result in results.items() if sound_clear(result)}
    if free:
        chosen = min(free, key=lambda setting: (len(results[setting].escapes),
                                                *order(results, free, *setting)))
        return chosen, (f"no holding candidate; code {chosen[0]} tap {chosen[1]} has the fewest escapes of the "
                        f"settings run with no overkill, no upset and no error: {results[chosen].counts()}")
    pool = {setting for setting, result in results.items() if not result.errors} or set(results)
    chosen = min(pool, key=lambda setting: (len(results[setting].overkill), len(results[setting].escapes),
                                            len(results[setting].upsets), len(results[setting].errors),
                                            *order(results, pool, *setting)))
    result = results[chosen]
    reasons = [f"no holding candidate and no setting run is free of overkill, upsets and errors; code {chosen[0]} "
               f"tap {chosen[1]} has the fewest overkill: {result.counts()}"]
    if result.overkill:
        reasons.append("good_held will fail at this corner")
    if result.upsets:
        reasons.append(f"ratio cells upset in {', '.join(result.upsets)}")
    if result.errors:
        reasons.append(f"{len(result.errors)} runs without figures ({', '.join(list(result.errors)[:SHOWN])})")
    return chosen, "; ".join(reasons)


# PICK
@dataclass(frozen=True)
class Choice:
    corner: str
    outcome: Outcome
    margin_weak: int
    margin_sound: int
    miss: str | None = None
    result: Sampled | None = None  # the chosen setting's sample run
    results: dict = field(default_factory=dict, compare=False)  # {(code, tap): Sampled} of every setting run

    @property
    def setting(self):
        return self.outcome.code, self.outcome.tap


def pick(corner, table, samples=None, checks=()):
    """The Choice of a corner from its shmoo and, where given, its sample runs {(code, tap): Samples} and its form
    checks. Without samples the nominal runs stand in for them. A form check whose forms disagree leaves the pick
    as it is and makes the corner a miss."""
    found = outcomes(corner, table)
    if samples is None:
        results = {setting: Nominal(outcome) for setting, outcome in found.items()}
    else:
        absent = [setting for setting in sample_settings(found) if setting not in samples]
        if absent:
            raise CalibrationError(f"{corner}: no sample run at " +
                                   ", ".join(f"code {code} tap {tap}" for code, tap in absent))
        results = {setting: Sampled(found[setting], run, tuple(checks)) for setting, run in samples.items()}

    holding = {setting for setting, result in results.items() if found[setting].candidate and result.holds}
    reasons = []
    if holding:
        setting = min(holding, key=lambda setting: order(results, holding, *setting))
    elif any(outcome.candidate for outcome in found.values()) and samples is not None:
        setting, reason = miss_setting(results)
        reasons.append(f"{reason}; {describe_levels(found[setting])}")
    else:
        chosen = nearest(found)
        setting = chosen.code, chosen.tap
        reasons.append(f"no candidate; nearest code {chosen.code} tap {chosen.tap}: "
                       f"{', '.join(failures(chosen))}; {describe_levels(chosen)}")
    chosen = found[setting]
    unordered = monotone(found, chosen.code)
    if unordered:
        reasons.append(unordered + ("" if not holding else f"; {describe_levels(chosen)}"))
    reasons += [check.mismatch for check in checks if check.mismatch]
    weak, sound = margins(results, *setting)
    result = results.get(setting) if samples is not None else None
    return Choice(corner, chosen, weak, sound, "; ".join(reasons) or None, result,
                  results if samples is not None else {})
