from buds import pick, rcrt, runs

R_OPEN = "10000000.0"


LEVELS = {"bl_level": 402.1, "blb_level": 415.8, "bl_end": 398.4, "blb_end": 431.7}


def log(code, tap, sound, hold=1100.0, upsets=0, weak=900.0, pre=1150.0, levels=None):
    """A command.log of the rcrt bench: a sound sample holding by hold, or the weak CUT flipping by weak, with the
    bitline figures of LEVELS unless levels changes them."""
    figures = {"weak_flip": -hold if sound else weak, "good_hold": hold if sound else -weak, "pre_stress": pre,
               **LEVELS, **(levels or {}), "ratio_upsets": upsets, "c_bitline_ff": 118.4, "code": code, "tap": tap,
               "t_pulse_ps": 512.6, "sound": sound, "cpu_s": 8.4}
    return "".join(f"{name} = {value:g}\n" for name, value in figures.items())


def run(bench, where, text):
    path = bench / where.replace(" ", "_").replace("=", "_")
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def write(folder, corner, code, tap, seeds, holds=None, upsets=None, weak=900.0, flips=None, pre=None,
          weak_upsets=None, levels=None, skip=(), weak_skip=(), values_only=(), full=None):
    """A signoff sim output folder of one setting with samples, laid out as signoff sim leaves it: values.csv and a
    run folder a run, named after its 'where'. holds and upsets map sound seeds to mV and counts (default 1100 mV,
    none), flips, pre and weak_upsets weak seeds to weak_flip and pre_stress in mV and counts (default 900 and
    1150 mV, none), levels weak seeds to {figure: mV} of the bitline figures; a weak sample under 500 mV before the
    stress prints the lower of the two, as the bench does. skip and weak_skip leave a sample out of both, values_only
    leaves a sound sample's run folder out. full = 1 or 0 writes the weak samples alone in the full or the short
    form, as --at sound=0 --at full=1 or 0 gives them."""
    holds, upsets, flips, pre, weak_upsets = holds or {}, upsets or {}, flips or {}, pre or {}, weak_upsets or {}
    levels = levels or {}
    alone = full is not None
    bench = folder / "spec" / "rcrt"
    if alone:
        where = f"{corner} code={code}.0 full={int(full)}.0 r_open={R_OPEN} sound=0.0 tap={tap}.0"
        weak_where = where
    else:
        where = f"{corner} code={code}.0 r_open={R_OPEN} tap={tap}.0"
        weak_where = f"{corner} code={code}.0 r_open={R_OPEN} sound=0 tap={tap}.0"
    lines = [",".join(runs.VALUES_HEADER), f"weak_detected,{where},{weak},mV,layout"]
    run(bench, where, log(code, tap, 0, weak=weak))

    weak_lines = []
    for seed in seeds:
        flip, before = flips.get(seed, 900.0), pre.get(seed, 1150.0)
        if before < 500.0:
            flip = min(flip, before)
        if seed not in weak_skip:
            weak_lines.append(f"weak_detected_mc,{weak_where} sample {seed},{flip},mV,layout")
            run(bench, f"{weak_where} sample {seed}", log(code, tap, 0, weak=flip, pre=before,
                                                           upsets=weak_upsets.get(seed, 0), levels=levels.get(seed)))
        if alone and seed not in weak_skip:
            lines.append(f"good_held,{where} sample {seed},{-flip},mV,layout")
        if alone or seed in skip:
            continue
        hold = holds.get(seed, 1100.0)
        lines.append(f"good_held,{where} sample {seed},{hold},mV,layout")
        if seed not in values_only:
            run(bench, f"{where} sample {seed}", log(code, tap, 1, hold=hold, upsets=upsets.get(seed, 0)))
    lines += weak_lines
    lines += [f"ratio_upsets,{where},0.0,bits,layout", f"weak_detected_1meg,{where},{weak},mV,layout"]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


# SYNTHETIC SHMOO
# Every setting's weak CUT fails to flip and its sound CUT holds, unless a test says otherwise.
CORNER = "tt"


def figures(code, tap, sound, weak_flip=-900.0, good_hold=900.0, pre_stress=1100.0, upsets=0):
    return {"weak_flip": weak_flip, "good_hold": good_hold, "pre_stress": pre_stress,
            "bl_level": 1000.0 - 100 * code - 20 * tap, "blb_level": 200.0 + 100 * code - 20 * tap,
            "bl_end": 1010.0 - 100 * code - 20 * tap, "blb_end": 210.0 + 100 * code - 20 * tap, "ratio_upsets": upsets,
            "c_bitline_ff": 118.0, "code": code, "tap": tap, "t_pulse_ps": 480.0 + 30 * tap, "sound": sound,
            "cpu_s": 20.0}


def table(flips=(), holds=None, weak=None, sound=None, pre=None, upsets=None, errors=(), corner=CORNER):
    """flips: settings where the weak CUT flips (900 mV); weak, sound, pre: {setting: mV} of weak_flip, good_hold
    and pre_stress; holds: {setting: mV} of good_hold; upsets: {(code, tap, sound): count}; errors: (code, tap,
    sound) of runs that failed."""
    weak = {**{setting: 900.0 for setting in flips}, **(weak or {})}
    sound = {**(holds or {}), **(sound or {})}
    found = {}
    for code in rcrt.CODES:
        for tap in rcrt.TAPS:
            for cut in (0, 1):
                if (code, tap, cut) in errors:
                    found[(corner, code, tap, cut)] = runs.Run({}, "run failed: rcrt: ngspice stopped")
                    continue
                found[(corner, code, tap, cut)] = runs.Run(figures(
                    code, tap, cut, weak_flip=weak.get((code, tap), -900.0), good_hold=sound.get((code, tap), 900.0),
                    pre_stress=(pre or {}).get((code, tap), 1100.0), upsets=(upsets or {}).get((code, tap, cut), 0)))
    return found


def reversed_table(found):
    return dict(reversed(list(found.items())))


def every_tap(*codes):
    return [(code, tap) for code in codes for tap in rcrt.TAPS]


def sampled(code, tap, holds=None, upsets=None, errors=(), flips=None, pre=None, weak_upsets=None, weak_errors=(),
            levels=None, count=4, seed=None, nominal=900.0):
    """The Samples of a setting: every sound sample holds by 1000 mV and every weak sample flips by 900 mV with no
    upset, unless holds, upsets, flips, pre and weak_upsets ({seed: mV or count}), levels ({seed: {figure: mV}} of
    the weak samples' bitline figures) or errors and weak_errors (seeds without figures) say otherwise. A weak sample
    under 500 mV before the stress prints the lower of the two."""
    seeds = runs.expected_seeds(count, seed)
    flips, pre = flips or {}, pre or {}
    sound, weak = {}, {}
    for number in seeds:
        sound[number] = (runs.Run({}, f"no good_held value for sample {number} in values.csv") if number in errors
                         else runs.Run(figures(code, tap, 1, good_hold=(holds or {}).get(number, 1000.0),
                                               upsets=(upsets or {}).get(number, 0))))
        before = pre.get(number, 1100.0)
        flip = flips.get(number, 900.0) if before >= 500.0 else min(flips.get(number, 900.0), before)
        weak[number] = (runs.Run({}, f"no weak_detected_mc value for sample {number} in values.csv")
                        if number in weak_errors
                        else runs.Run(figures(code, tap, 0, weak_flip=flip, pre_stress=before,
                                              upsets=(weak_upsets or {}).get(number, 0))
                                      | (levels or {}).get(number, {})))
    return runs.Samples(code, tap, seeds, sound, weak, runs.Run(figures(code, tap, 0, weak_flip=nominal)))


def weak_alone(samples):
    """The Samples of one form of a form check: the weak samples alone."""
    return runs.Samples(samples.code, samples.tap, samples.seeds, {}, samples.weak, samples.nominal)


VDD_MV = 1200.0


def form_check(code, tap, role="chosen", full=None, short=None, vdd_mv=VDD_MV):
    """The FormCheck of a setting, each form from sampled with the options in full and short (weak samples that
    flip by 900 mV, off the rails)."""
    return pick.FormCheck(code, tap, role, weak_alone(sampled(code, tap, **(full or {}))),
                          weak_alone(sampled(code, tap, **(short or {}))), vdd_mv)
