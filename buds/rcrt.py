import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from buds import blocks, defects, ngspice
from buds.sizing import ROOT

CODES_FILE = ROOT / "calibration" / "codes.toml"
CODES = range(blocks.ROWS + 1)
TAPS = range(4)
CUT = "xcell0"
CUT_WORDLINE = "wl0"
BAR_MV = 500.0

# Design times in ns, recorded in calibration/codes.toml. The precharge pair needs about 10 ns at ss_cold on 130 fF.
TIME_KEYS = ("write_ns", "settle_ns", "precharge_ns", "stress_ns", "read_ns")
PRECHARGE_MIN_NS = 13.0

# Keys that calibration records beside a corner's setting, which the bench checks but does not use. A figure of a
# failed run is recorded as nan. Escapes and overkill are counted among the samples, margins in taps.
RECORD_FIGURES = {"t_pulse_ps", "bl_level_mv", "blb_level_mv", "bl_end_mv", "blb_end_mv", "weak_flip_mv",
                  "good_hold_mv"}
RECORD_SAMPLES = {"escapes", "overkill"}
RECORD_MARGINS = {"margin_weak", "margin_sound"}
RECORD_COUNTS = {"samples"} | RECORD_SAMPLES | RECORD_MARGINS
RECORD_KEYS = RECORD_FIGURES | RECORD_COUNTS
# Keys of the calibration before the weak samples, whose guards the margins replace.
RECORD_RETIRED = {"guard_shorter", "guard_longer", "samples_failed", "worst_hold_mv", "worst_seed"}

FIGURES = ("weak_flip", "good_hold", "pre_stress", "bl_level", "blb_level", "bl_end", "blb_end", "ratio_upsets",
           "c_bitline_ff", "code", "tap", "t_pulse_ps")

# FORMS
# The full form writes the ratio code and the CUT, the short forms set them at the operating point. The weak short
# form runs the code pass only, the sound short form the code and the inverse pass.
FULL = "full"
WEAK_SHORT = "weak short"
SOUND_SHORT = "sound short"
FORMS = (FULL, WEAK_SHORT, SOUND_SHORT)

# SEQUENCE
# Fixed steps of the sequence in ns. The ratio and CUT writes drive the bitlines through the bench's switches, and
# the bitlines are sampled once the longest pulse has ended (RWL0 rises 1.3 ns after TRIG at ss_cold, and tap 3
# is 1.05 ns wide there).
EDGE_NS = 0.05
PROBE_NS = (0.2, 1.2)
RATIO_WRITE_NS = 2.0
ZERO_WRITE_NS = 2.0
GAP_NS = 1.0  # the RWLIN path of the ratio drivers takes about 0.4 ns to fall at tt
HANDOFF_NS = 0.5
HANDOVER_NS = 2.0  # PREB low in the hand-over that ends every form
PREB_LEAD_NS = 0.3
RELEASE_TO_TRIG_NS = 0.5
TRIG_TO_STRESS_NS = 4.0
SAMPLE_BEFORE_NS = 0.02
RWL_LOW_FRACTION = 0.1
PRECHARGE_TOLERANCE_MV = 10.0
R_DRIVE = 200
STEP = "tran 10p {stop:.4f}n 0 100p"


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class Setting:
    code: int
    tap: int
    times: dict
    miss: str | None = None


@dataclass
class Timeline:
    """Event times in ns and the piecewise-linear level of each driven net, as (time, fraction of VDD) points."""
    points: dict = field(default_factory=dict)
    marks: dict = field(default_factory=dict)

    def set(self, net, time, level):
        track = self.points.setdefault(net, [(0.0, 0.0)])
        if time <= 0.0:
            track[:] = [(0.0, level)]
        elif track[-1][1] != level:
            track.append((time, track[-1][1]))
            track.append((time + EDGE_NS, level))

    def pwl(self, net, vdd):
        """The pwl points of net; a level given as a parameter expression stays one, in units of VDD."""
        def volts(level):
            return f"{{vdd*{level}}}" if isinstance(level, str) else f"{vdd * level:g}"
        return " ".join(f"{time:.4f}n {volts(level)}" for time, level in self.points.get(net, [(0.0, 0.0)]))


# SETTINGS
def _number(value, name, source, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{source}: {name} = {value!r} is no number")
    if whole and value != int(value):
        raise BenchError(f"{source}: {name} = {value!r} is no whole number")
    return int(value) if whole else float(value)


def _check_setting(code, tap, source):
    if code not in CODES:
        raise BenchError(f"{source}: code {code} is outside 0 to {CODES[-1]}")
    if tap not in TAPS:
        raise BenchError(f"{source}: tap {tap} is outside 0 to {TAPS[-1]}")


def _check_times(times, source):
    for key in TIME_KEYS:
        if key not in times:
            raise BenchError(f"{source}: [times] has no {key}")
        if times[key] <= 0:
            raise BenchError(f"{source}: {key} = {times[key]} must be positive")
    if times["precharge_ns"] < PRECHARGE_MIN_NS:
        raise BenchError(f"{source}: precharge_ns = {times['precharge_ns']} is under {PRECHARGE_MIN_NS} ns")


def read_codes(path):
    """(times, {corner: entry}) of a codes file, every value checked."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no codes file; run make shmoo")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    unknown = set(table) - {"times", "corners"}
    if unknown:
        raise BenchError(f"{path}: unknown tables {', '.join(sorted(unknown))}")
    if not isinstance(table.get("times"), dict):
        raise BenchError(f"{path}: no [times] table")
    extra = set(table["times"]) - set(TIME_KEYS)
    if extra:
        raise BenchError(f"{path}: unknown times {', '.join(sorted(extra))}")
    times = {key: _number(value, key, path) for key, value in table["times"].items()}
    _check_times(times, path)

    entries = table.get("corners", {})
    if not isinstance(entries, dict):
        raise BenchError(f"{path}: corners must be a table of [corners.NAME]")
    corners = {}
    for name, entry in entries.items():
        source = f"{path}: corner {name}"
        if not isinstance(entry, dict):
            raise BenchError(f"{source} is no table")
        retired = set(entry) & RECORD_RETIRED
        if retired:
            raise BenchError(f"{source}: {', '.join(sorted(retired))} belong to the calibration before the weak "
                             f"samples; run make calibrate to write the file with escapes, overkill and margins")
        extra = set(entry) - {"code", "tap", "miss"} - RECORD_KEYS
        if extra:
            raise BenchError(f"{source}: unknown keys {', '.join(sorted(extra))}")
        for key in ("code", "tap"):
            if key not in entry:
                raise BenchError(f"{source} has no {key}")
        code, tap = (_number(entry[key], key, source, whole=True) for key in ("code", "tap"))
        _check_setting(code, tap, source)
        miss = entry.get("miss")
        if miss is not None and (not isinstance(miss, str) or not miss.strip()):
            raise BenchError(f"{source}: miss must be a reason in words")
        for key in sorted(RECORD_FIGURES & set(entry)):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise BenchError(f"{source}: {key} = {entry[key]!r} is no number")
        for key in sorted(RECORD_COUNTS & set(entry)):
            if _number(entry[key], key, source, whole=True) < 0:
                raise BenchError(f"{source}: {key} = {entry[key]!r} is negative")
        for key in sorted(RECORD_SAMPLES & set(entry)):
            if "samples" not in entry:
                raise BenchError(f"{source}: {key} without samples")
            if entry[key] > entry["samples"]:
                raise BenchError(f"{source}: {key} = {entry[key]!r} is more than the {entry['samples']} samples")
        beside = {"margin_weak": tap - TAPS[0], "margin_sound": TAPS[-1] - tap}
        for key in sorted(RECORD_MARGINS & set(entry)):
            if entry[key] > beside[key]:
                raise BenchError(f"{source}: {key} = {entry[key]!r} is more than the {beside[key]} taps on that "
                                 f"side of tap {tap}")
        corners[name] = Setting(code, tap, times, miss)
    return times, corners


def setting(corner, path=CODES_FILE, overrides=None):
    """The setting a corner runs: its entry in the codes file, with any parameter that signoff sets in its place.

    The code and tap may come from the parameters (a shmoo), and then the corner needs no entry; the times always
    come from the file unless a parameter names them.
    """
    overrides = dict(overrides or {})
    times, corners = read_codes(path)
    times = dict(times)
    for key in TIME_KEYS:
        if key in overrides:
            times[key] = _number(overrides.pop(key), key, "parameter")
    _check_times(times, "parameters")
    if "code" in overrides or "tap" in overrides:
        if not ("code" in overrides and "tap" in overrides):
            raise BenchError("parameters: code and tap must be given together")
        code, tap = (_number(overrides.pop(key), key, "parameter", whole=True) for key in ("code", "tap"))
        _check_setting(code, tap, "parameters")
        found = Setting(code, tap, times)
    elif corner in corners:
        entry = corners[corner]
        found = Setting(entry.code, entry.tap, times, entry.miss)
    else:
        raise BenchError(f"{path}: no setting for corner {corner}; the file has {', '.join(corners) or 'none'}")
    if overrides:
        raise BenchError(f"parameters: unknown {', '.join(sorted(overrides))}")
    return found


# SEQUENCE
def ratio_zero(row, code, inverse):
    """Whether ratio row holds 0 on its BL side: rows 0 to code - 1 in the code pass, the others in the inverse."""
    return (row < code) != bool(inverse)


def timeline(setting, form):
    """The stimulus of one pass. The full form writes the ratio code and the CUT (0 then 1) and waits t_settle, in
    which the precharge pair is checked on both bitlines from 0; the short forms start from their set states. Every
    form then runs the same tail: the bitline probe, a short hand-over to the precharge pair, the pulse, the stress
    and the read."""
    times = setting.times
    line = Timeline()
    for net in ("enable", "data_bl", "data_blb", "preb"):
        line.set(net, 0.0, 1.0)
    now = 0.0

    if form == FULL:
        # ratio code, zeros then ones
        for zero in (True, False):
            line.set("data_bl", now, 0.0 if zero else 1.0)
            line.set("data_blb", now, 1.0 if zero else 0.0)
            now += GAP_NS
            rows = [row for row in range(blocks.ROWS) if ratio_zero(row, setting.code, False) == zero]
            for row in rows:
                line.set(f"rwlin{row}", now, 1.0)
            if rows:
                now += RATIO_WRITE_NS
            for row in rows:
                line.set(f"rwlin{row}", now, 0.0)
            now += GAP_NS

        # CUT write, 0 then 1
        for value, width in ((0.0, ZERO_WRITE_NS), (1.0, times["write_ns"])):
            line.set("data_bl", now, value)
            line.set("data_blb", now, 1.0 - value)
            now += GAP_NS
            line.set(CUT_WORDLINE, now, 1.0)
            now += width
            line.set(CUT_WORDLINE, now, 0.0)
            now += GAP_NS
        line.marks["written"] = now

        # Both bitlines are driven to 0 and handed to the precharge pair, which must charge them within
        # precharge_ns, where they are checked. This is done at the start of the settle, because the open
        # recharges Q while a low BL couples it down, and the CUT must reach the stress from the state of the
        # short forms. The drivers then hold both bitlines at VDD.
        if times["settle_ns"] < 2 * HANDOFF_NS + times["precharge_ns"]:
            raise BenchError(f"settle_ns = {times['settle_ns']:g} is shorter than the precharge check")
        line.set("data_bl", now, 0.0)
        line.set("data_blb", now, 0.0)
        line.set("preb", now + HANDOFF_NS, 0.0)
        line.set("enable", now + HANDOFF_NS, 0.0)
        precharged = now + HANDOFF_NS + times["precharge_ns"]
        line.marks["precharged"] = precharged
        for net in ("data_bl", "data_blb", "enable"):
            line.set(net, precharged, 1.0)
        line.set("preb", precharged + HANDOFF_NS, 1.0)
        now += times["settle_ns"]

    # Bitline capacitance, BL stepped to 0 with every wordline low; the inverse pass keeps BL at VDD. The step
    # couples the weak CUT's Q down while the open recharges it, so every form probes at the same time before
    # the stress.
    probe = (now + PROBE_NS[0], now + PROBE_NS[1])
    line.set("data_bl", probe[0], 0.0 if form == FULL else "inverse")
    line.marks["probe"] = probe
    now = probe[1]

    # PREB falls while the drivers still hold the bitlines, which then supply the pair's turn-on charge.
    line.set("data_bl", now, 1.0)
    now += HANDOFF_NS
    line.set("preb", now - PREB_LEAD_NS, 0.0)
    line.set("enable", now, 0.0)
    now += HANDOVER_NS - PREB_LEAD_NS
    if form != FULL:
        line.marks["precharged"] = now
    line.set("preb", now, 1.0)
    line.marks["release"] = now

    # pulse, stress and read wait
    now += RELEASE_TO_TRIG_NS
    # In the short forms TRIG rises about 4 ns after t = 0, under the one-shot's 5 ns low time, which is safe
    # because the operating point has already settled the delay chain.
    line.set("trig", now, 1.0)
    line.marks["trig"] = now
    now += TRIG_TO_STRESS_NS
    line.set(CUT_WORDLINE, now, 1.0)
    line.marks["stress"] = now
    now += times["stress_ns"]
    line.set(CUT_WORDLINE, now, 0.0)
    line.marks["stress_end"] = now
    now += EDGE_NS + times["read_ns"]
    line.marks["end"] = now
    return line


def node(cell, side):
    return f"v(xcolumn.{cell}_{side})"


def measures(line, prefix, vdd, probe=True):
    """The measure lines of one pass, with the bitline probe or without; every name starts with prefix."""
    marks = line.marks
    before = lambda mark: marks[mark] - SAMPLE_BEFORE_NS
    lines = []
    if probe:
        lines.append(f"meas tran {prefix}q_probe integ i(vdata_bl) from={marks['probe'][0] - 0.1:.4f}n "
                     f"to={marks['probe'][1]:.4f}n")
    lines += [f"meas tran {prefix}pre_bl find v(bl) at={before('precharged'):.4f}n",
              f"meas tran {prefix}pre_blb find v(blb) at={before('precharged'):.4f}n",
              f"meas tran {prefix}t_pulse trig v(xcolumn.rwl0) val={vdd / 2:g} rise=1 td={marks['trig']:.4f}n "
              f"targ v(xcolumn.rwl0) val={vdd / 2:g} fall=1 td={marks['trig']:.4f}n"]
    for name, mark in (("pulse", "stress"), ("end", "end")):
        for side in ("q", "qb"):
            lines.append(f"meas tran {prefix}{name}_cut_{side} find {node(CUT, side)} at={before(mark):.4f}n")
    for name, mark in (("pulse", "stress"), ("end", "end")):
        for row in range(blocks.ROWS):
            for side in ("q", "qb"):
                lines.append(f"meas tran {prefix}{name}_ratio{row}_{side} find {node(f'xratio_xrow{row}', side)} "
                             f"at={before(mark):.4f}n")
    for row in range(blocks.ROWS):
        lines.append(f"meas tran {prefix}pulse_rwl{row} find v(xcolumn.rwl{row}) at={before('stress'):.4f}n")
    if "written" in marks:
        for row in range(blocks.ROWS):
            for side in ("q", "qb"):
                lines.append(f"meas tran {prefix}written_ratio{row}_{side} find {node(f'xratio_xrow{row}', side)} "
                             f"at={before('release'):.4f}n")
    for name, mark in (("level", "stress"), ("end", "stress_end")):
        for net in ("bl", "blb"):
            lines.append(f"meas tran {prefix}{net}_{name} find v({net}) at={before(mark):.4f}n")
    return lines


def ic_lines(setting, form):
    """States of the short forms, in terms of the parameter inverse (0 or 1), so that alterparam and reset turn the
    code pass into the inverse pass: every ratio cell and the CUT hold the opposite data. The weak CUT's QB is
    held low, and its Q only guided high by .nodeset, so that its operating point holds the leakage drop across
    the open. With .nodeset alone the operating point of some samples (ss_cold sample 10023) falls back on gmin
    stepping and settles with Q low."""
    high, low = "{vdd*(1-inverse)}", "{vdd*inverse}"
    states = ["v(bl)={vdd}", "v(blb)={vdd}"]
    for row in range(blocks.ROWS):
        zero = ratio_zero(row, setting.code, False)
        states += [f"v(xcolumn.xratio_xrow{row}_q)={low if zero else high}",
                   f"v(xcolumn.xratio_xrow{row}_qb)={high if zero else low}"]
    cut = [f"v(xcolumn.{CUT}_q)={high}", f"v(xcolumn.{CUT}_qb)={low}"]
    if form == WEAK_SHORT:
        return [".ic " + " ".join(states + cut[1:]), ".nodeset " + cut[0]]
    return [".ic " + " ".join(states + cut)]


def save_line(lines):
    """A save of exactly the vectors that the measure lines read, so that ngspice keeps no other."""
    vectors = dict.fromkeys(re.findall(r"\b[vi]\([^()]*\)", " ".join(lines)))
    return "save " + " ".join(vectors)


def column_states():
    """A checkerboard in the column cells other than the CUT, and data in every cell, so that no cell starts at
    its metastable point."""
    states = []
    for row in range(1, blocks.ROWS):
        low, high = ("q", "qb") if row % 2 else ("qb", "q")
        states += [f"v(xcolumn.xcell{row}_{low})=0", f"v(xcolumn.xcell{row}_{high})={{vdd}}"]
    return [".ic " + " ".join(states)]


def deck(setting, header, column, load_lines, vdd, form):
    """The ngspice deck of one run: the full form or the weak short form with one pass, or the sound short form
    with the code pass and, after alterparam and reset, the inverse pass."""
    if form not in FORMS:
        raise BenchError(f"form {form!r} is not one of {', '.join(FORMS)}")
    line = timeline(setting, form)
    levels = {0: "0", 1: f"{vdd:g}"}
    wordlines = " ".join(f"wl{row}" for row in range(blocks.ROWS))
    ratio = " ".join(f"rwlin{row}" for row in range(blocks.ROWS))
    lines = [f"* rcrt {form} form, code {setting.code}, tap {setting.tap}",
             f".include {header}", f".include {column}", ".param inverse=0",
             f"xcolumn bl blb {wordlines} {ratio} trig t0 t1 preb vdd vss rcrt_column",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             f"vt0 t0 0 {levels[setting.tap & 1]}", f"vt1 t1 0 {levels[setting.tap >> 1]}",
             *load_lines]

    # STIMULUS
    for net in ["trig", "preb", "enable", *(f"wl{row}" for row in range(blocks.ROWS)),
                *(f"rwlin{row}" for row in range(blocks.ROWS))]:
        lines.append(f"v{net} {net} 0 pwl({line.pwl(net, vdd)})")
    lines.append(f".model bench_switch sw vt={vdd / 2:g} vh=0.1 ron=1 roff=1e12")
    for net in ("bl", "blb"):
        lines += [f"vdata_{net} data_{net} 0 pwl({line.pwl(f'data_{net}', vdd)})",
                  f"rdrive_{net} data_{net} drive_{net} {R_DRIVE}",
                  f"sdrive_{net} drive_{net} {net} enable 0 bench_switch"]
    lines += column_states()
    if form != FULL:
        lines += ic_lines(setting, form)

    # The step is capped, and the charge tolerance lowered so that the truncation error shortens it at the edges,
    # as in benches/pulse.sp. KLU takes 11 to 15% off the CPU seconds against Sparse 1.3 with the same tolerances,
    # and moved no bitline figure by more than 0.12 mV over 249 decks (doc/detection.md).
    passes = [measures(line, "p0_", vdd)]
    if form == SOUND_SHORT:
        passes.append(measures(line, "p1_", vdd, probe=False))
    lines += [".option chgtol=1e-17 trtol=1 reltol=1e-4 klu", ".control"]
    for inverse, measured in enumerate(passes):
        if inverse:
            lines += ["alterparam inverse=1", "reset"]
        lines += [save_line(measured), STEP.format(stop=line.marks["end"]), *measured]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", line


# READING
def outcome(value_mv):
    """A flip or hold figure against the bars: 'pass' at or above 500 mV, 'fail' at or below -500 mV, else
    'undecided'."""
    if not math.isfinite(value_mv):
        raise BenchError(f"figure {value_mv} is no number")
    if value_mv >= BAR_MV:
        return "pass"
    if value_mv <= -BAR_MV:
        return "fail"
    return "undecided"


def upsets(values, prefix, code, inverse):
    """Ratio cells whose data differs from the code's after the pulse or at the end."""
    count = 0
    for row in range(blocks.ROWS):
        expected = -1 if ratio_zero(row, code, inverse) else 1
        changed = any(expected * (values[f"{prefix}{when}_ratio{row}_q"] - values[f"{prefix}{when}_ratio{row}_qb"]) <= 0
                      for when in ("pulse", "end"))
        count += changed
    return count


def check_pass(values, prefix, code, inverse, vdd):
    """Bench errors of one pass: a precharge that did not reach VDD, a ratio code not written, a ratio wordline
    still high when the bitlines are sampled."""
    for net in ("bl", "blb"):
        gap_mv = 1e3 * (vdd - values[f"{prefix}pre_{net}"])
        if abs(gap_mv) > PRECHARGE_TOLERANCE_MV:
            raise BenchError(f"{net.upper()} is {gap_mv:.1f} mV from VDD at the end of the precharge")
    for row in range(blocks.ROWS):
        if f"{prefix}written_ratio{row}_q" in values:
            expected = -1 if ratio_zero(row, code, inverse) else 1
            if expected * (values[f"{prefix}written_ratio{row}_q"] - values[f"{prefix}written_ratio{row}_qb"]) < BAR_MV / 1e3:
                raise BenchError(f"ratio cell {row} does not hold code {code} before the pulse")
        level = values[f"{prefix}pulse_rwl{row}"]
        if level > RWL_LOW_FRACTION * vdd:
            raise BenchError(f"RWL{row} is at {level:.3f} V when the bitlines are sampled")


def senses(values, passes):
    """(pre-stress, end) differentials of the CUT in mV for each pass, each in the sense of the data written: the
    code pass wrote Q = 1, the inverse pass QB = 1."""
    pre, hold = [], []
    for inverse in passes:
        sense = -1 if inverse else 1
        prefix = f"p{inverse}_"
        pre.append(sense * 1e3 * (values[f"{prefix}pulse_cut_q"] - values[f"{prefix}pulse_cut_qb"]))
        hold.append(sense * 1e3 * (values[f"{prefix}end_cut_q"] - values[f"{prefix}end_cut_qb"]))
    return pre, hold


def figures(values, setting, sound, vdd):
    """The printed figures of one run from its measures, or BenchError for a bench that failed."""
    try:
        return _figures(values, setting, sound, vdd)
    except KeyError as error:
        raise BenchError(f"no measure {error.args[0]} in the run") from None


def _figures(values, setting, sound, vdd):
    mv = lambda volts: 1e3 * volts
    passes = [0, 1] if sound else [0]
    for inverse in passes:
        check_pass(values, f"p{inverse}_", setting.code, inverse, vdd)
    pre, hold = senses(values, passes)

    result = {
        "weak_flip": -hold[0],
        "good_hold": min(hold),
        "pre_stress": min(pre),
        "bl_level": mv(values["p0_bl_level"]),
        "blb_level": mv(values["p0_blb_level"]),
        "bl_end": mv(values["p0_bl_end"]),
        "blb_end": mv(values["p0_blb_end"]),
        "ratio_upsets": max(upsets(values, f"p{inverse}_", setting.code, inverse) for inverse in passes),
        "c_bitline_ff": 1e15 * abs(values["p0_q_probe"]) / vdd,
        "code": setting.code,
        "tap": setting.tap,
        "t_pulse_ps": 1e12 * values["p0_t_pulse"],
    }
    if sound and result["pre_stress"] < BAR_MV:
        raise BenchError(f"the sound CUT was not written: {result['pre_stress']:.0f} mV before the stress")
    if not sound and pre[0] < BAR_MV:
        # caught by the write: the row must fail here with a number, never pass on a cell that never held 1
        result["weak_flip"] = min(-hold[0], pre[0])
    return result


# COMMAND
# Variables that signoff sets for a command bench (a bench that printed them under signoff sim found these) and the
# corner parameters. Any other SIGNOFF_ variable is a mistyped parameter, which the bench would otherwise ignore.
SIGNOFF_SET = ("CORNER", "PROCESS", "VDD", "TEMP", "RES", "CAP", "HBT", "SEED", "DIR", "HEADER", "NETLIST", "R_OPEN",
               "ROWS")
PARAMETERS = ("code", "tap", "sound", "full", *TIME_KEYS)


def environment(variables=os.environ):
    """(corner, vdd, seed, r_open, rows, overrides, sound, form) from signoff's variables."""
    needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_R_OPEN",
              "SIGNOFF_ROWS")
    missing = [name for name in needed if not variables.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    known = {f"SIGNOFF_{name}" for name in SIGNOFF_SET} | {f"SIGNOFF_{key.upper()}" for key in PARAMETERS}
    unknown = sorted(name for name in variables if name.startswith("SIGNOFF_") and name not in known)
    if unknown:
        raise BenchError(f"{', '.join(unknown)}: no such parameter of the bench, which takes "
                         f"{', '.join(PARAMETERS)}")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_R_OPEN", "SIGNOFF_ROWS"):
        try:
            numbers[name] = float(variables[name])
        except ValueError:
            raise BenchError(f"{name} = '{variables[name]}' is no number") from None
        if not math.isfinite(numbers[name]) or numbers[name] <= 0:
            raise BenchError(f"{name} = '{variables[name]}' must be positive")
    seed = variables.get("SIGNOFF_SEED", "")
    overrides = {}
    for key in PARAMETERS:
        text = variables.get(f"SIGNOFF_{key.upper()}")
        if text is None or text == "":
            continue
        try:
            overrides[key] = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{key.upper()} = '{text}' is no number") from None
    # The CUT is a parameter; without it, sign-off's rule holds: a mismatch sample is a sound CUT.
    sound = overrides.pop("sound", None)
    if sound is None:
        sound = bool(seed)
    elif sound not in (0.0, 1.0):
        raise BenchError(f"sound = {sound:g} must be 0 (weak CUT) or 1 (sound CUT)")
    # The form follows the seed and the parameters, never the header, which sets .option seed in nominal runs too.
    full = overrides.pop("full", None)
    if full is not None and full not in (0.0, 1.0):
        raise BenchError(f"full = {full:g} must be 0 (short form) or 1 (full form)")
    if sound and full is not None:
        raise BenchError("full applies to the weak CUT only; the sound CUT runs the short form")
    if sound:
        form = SOUND_SHORT
    elif full is None:
        form = WEAK_SHORT if seed else FULL
    else:
        form = FULL if full else WEAK_SHORT
    rows = numbers["SIGNOFF_ROWS"]
    if rows != int(rows):
        raise BenchError(f"SIGNOFF_ROWS = {rows:g} is no whole number")
    return (variables["SIGNOFF_CORNER"], numbers["SIGNOFF_VDD"], seed, numbers["SIGNOFF_R_OPEN"], int(rows),
            overrides, bool(sound), form)


def prepare(setting, header, netlist, folder, vdd, rows, r_open, weak, form, side="q"):
    """The deck of one run on the column of netlist (text), written into folder as column.spice: the open in the
    CUT's side pull-up when weak, the missing rows' load, and the sequence of the form."""
    load = defects.bitline_load(netlist, rows)
    if weak:
        netlist = defects.insert_open(netlist, cut=CUT, side=side, value=f"{r_open:g}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    column = folder / "column.spice"
    column.write_text(netlist)
    body, _ = deck(setting, Path(header).resolve(), column.resolve(), load.lines, vdd, form)
    return body


def simulate(setting, header, netlist, folder, vdd, rows, r_open, weak, form, side="q", timeout_s=1800):
    """Values of one ngspice run of the deck that prepare writes, in folder/ngspice."""
    body = prepare(setting, header, netlist, folder, vdd, rows, r_open, weak, form, side)
    return ngspice.run(f"rcrt {'weak' if weak else 'sound'} {form} form code {setting.code} tap {setting.tap}", body,
                       Path(folder) / "ngspice", timeout_s=timeout_s)


def run(variables=os.environ):
    """The setting, figures and ngspice result of one run. BUDS_CODES may name another codes file, which the shmoo
    uses to run with its own design times."""
    corner, vdd, seed, r_open, rows, overrides, sound, form = environment(variables)
    chosen = setting(corner, Path(variables.get("BUDS_CODES") or CODES_FILE), overrides)
    netlist = Path(variables["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no netlist")
    result = simulate(chosen, variables["SIGNOFF_HEADER"], netlist.read_text(), variables["SIGNOFF_DIR"], vdd, rows,
                      r_open, weak=not sound, form=form)
    return chosen, figures(result.values, chosen, sound, vdd) | {"sound": int(sound)}, result


def main():
    try:
        chosen, found, result = run()
    except (BenchError, defects.DefectError, ngspice.NgspiceError, OSError) as error:
        print(f"rcrt: {error}", file=sys.stderr)
        return 1
    if chosen.miss:
        print(f"rcrt: this corner is recorded as a miss ({chosen.miss}); running its nearest setting", file=sys.stderr)
    for name in (*FIGURES, "sound"):
        value = found[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"cpu_s = {result.cpu_s:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
