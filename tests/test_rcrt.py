import csv
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from buds import blocks, corners, defects, ngspice, rcrt, runs, search, sizing

CASES = Path(__file__).parent / "cases" / "rcrt"
VDD = 1.2
TIMES = {"write_ns": 20.0, "settle_ns": 60.0, "precharge_ns": 15.0, "stress_ns": 20.0, "read_ns": 5.0}
SHORT_FORMS = (rcrt.WEAK_SHORT, rcrt.SOUND_SHORT)
WRITE_TOO_SHORT_NS = 0.1


def codes_text(corners_text="[corners.tt]\ncode = 4\ntap = 1\n", **times):
    merged = TIMES | times
    return "[times]\n" + "".join(f"{key} = {value}\n" for key, value in merged.items()) + "\n" + corners_text


def write_codes(tmp_path, text):
    path = tmp_path / "codes.toml"
    path.write_text(text)
    return path


def measures(code=4, sound=False, cut=(1.2, 0.0), pre=(1.2, 0.0), ratio_flips=(), precharge=1.2, rwl=0.0):
    """Measure values of a run whose CUT ends at cut = (Q, QB) of the code pass and starts the stress at pre, and
    whose ratio cells listed in ratio_flips as (pass, row, when) changed sense."""
    values = {}
    for inverse in ([0, 1] if sound else [0]):
        prefix = f"p{inverse}_"
        swap = (lambda pair: pair[::-1]) if inverse else (lambda pair: pair)
        q, qb = swap(pre)
        values |= {f"{prefix}pulse_cut_q": q, f"{prefix}pulse_cut_qb": qb}
        q, qb = swap(cut)
        values |= {f"{prefix}end_cut_q": q, f"{prefix}end_cut_qb": qb}
        values |= {f"{prefix}q_probe": -130e-15 * VDD, f"{prefix}pre_bl": precharge, f"{prefix}pre_blb": precharge,
                   f"{prefix}t_pulse": 524e-12, f"{prefix}bl_level": 0.45, f"{prefix}blb_level": 0.40,
                   f"{prefix}bl_end": 0.50, f"{prefix}blb_end": 0.01}
        for row in range(blocks.ROWS):
            values[f"{prefix}pulse_rwl{row}"] = rwl
            expected = -1 if rcrt.ratio_zero(row, code, inverse) else 1
            for when in ("pulse", "end", "written"):
                if when == "written" and sound:
                    continue
                sense = -expected if (inverse, row, when) in ratio_flips else expected
                values[f"{prefix}{when}_ratio{row}_q"] = VDD if sense > 0 else 0.0
                values[f"{prefix}{when}_ratio{row}_qb"] = 0.0 if sense > 0 else VDD
    return values


def figures(values, sound=False, code=4):
    return rcrt.figures(values, rcrt.Setting(code, 1, TIMES), sound, VDD)


# CODES FILE
def test_codes_file_is_read(tmp_path):
    path = write_codes(tmp_path, codes_text())
    assert rcrt.setting("tt", path) == rcrt.Setting(4, 1, TIMES)


@pytest.mark.parametrize("text, message", [
    ("[times\n", "codes.toml"),
    (codes_text().replace("read_ns = 5.0\n", ""), "no read_ns"),
    (codes_text(stress_ns=0), "stress_ns = 0.0 must be positive"),
    (codes_text(precharge_ns=12.99), "precharge_ns = 12.99 is under 13.0 ns"),
    (codes_text(stress_ns="'20'"), "is no number"),
    (codes_text(extra_ns=3), "unknown times extra_ns"),
    (codes_text("[corners.tt]\ncode = 9\ntap = 1\n"), "code 9 is outside 0 to 8"),
    (codes_text("[corners.tt]\ncode = -1\ntap = 1\n"), "code -1 is outside"),
    (codes_text("[corners.tt]\ncode = 4\ntap = 4\n"), "tap 4 is outside 0 to 3"),
    (codes_text("[corners.tt]\ncode = 4.5\ntap = 1\n"), "no whole number"),
    (codes_text("[corners.tt]\ncode = 4\n"), "has no tap"),
    (codes_text("[corners.tt]\ncode = 4\ntap = 1\nwidth = 3\n"), "unknown keys width"),
    (codes_text("[corners.tt]\ncode = 4\ntap = 1\nmiss = ''\n"), "miss must be a reason"),
    (codes_text("[corners]\ntt = 3\n"), "corner tt is no table"),
    (codes_text("[corners.tt]\ncode = 4\ntap = 1\nbl_end_mv = '515'\n"), "bl_end_mv = '515' is no number"),
    (codes_text("[corners.tt]\ncode = 4\ntap = 1\nguard_longer = 'held'\n"), "guard_longer belong to the calibration"),
])
def test_garbled_codes_file_fails(tmp_path, text, message):
    with pytest.raises(rcrt.BenchError, match=message):
        rcrt.setting("tt", write_codes(tmp_path, text))


def test_committed_codes_file_is_read():
    times, found = rcrt.read_codes(rcrt.CODES_FILE)
    assert set(found) == set(corners.load()) and times["precharge_ns"] >= rcrt.PRECHARGE_MIN_NS


def test_least_precharge_is_taken(tmp_path):
    assert rcrt.setting("tt", write_codes(tmp_path, codes_text(precharge_ns=13))).times["precharge_ns"] == 13


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(rcrt.BenchError, match="no codes file"):
        rcrt.setting("tt", tmp_path / "codes.toml")


def test_corner_absent_from_the_file_fails(tmp_path):
    with pytest.raises(rcrt.BenchError, match="no setting for corner ss_cold; the file has tt"):
        rcrt.setting("ss_cold", write_codes(tmp_path, codes_text()))


def test_miss_entry_runs_its_nearest_setting(tmp_path):
    text = codes_text("[corners.ss_cold]\ncode = 6\ntap = 3\nmiss = 'no holding candidate'\n")
    assert rcrt.setting("ss_cold", write_codes(tmp_path, text)) == rcrt.Setting(6, 3, TIMES, "no holding candidate")


def test_parameters_take_the_place_of_the_file(tmp_path):
    path = write_codes(tmp_path, codes_text())
    found = rcrt.setting("ss_cold", path, {"code": 7.0, "tap": 2.0, "stress_ns": 10.0})
    assert (found.code, found.tap, found.times["stress_ns"]) == (7, 2, 10.0)
    with pytest.raises(rcrt.BenchError, match="code and tap must be given together"):
        rcrt.setting("tt", path, {"code": 7.0})
    with pytest.raises(rcrt.BenchError, match="code 9 is outside"):
        rcrt.setting("tt", path, {"code": 9.0, "tap": 0.0})
    with pytest.raises(rcrt.BenchError, match="precharge_ns = 12.0 is under"):
        rcrt.setting("tt", path, {"precharge_ns": 12.0})


# ENVIRONMENT
def signoff_variables(tmp_path, **changes):
    variables = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_SEED": "",
                 "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                 "SIGNOFF_R_OPEN": "10000000.0", "SIGNOFF_ROWS": "128"}
    return {key: value for key, value in (variables | changes).items() if value is not None}


def cut_and_form(tmp_path, **changes):
    *_, sound, form = rcrt.environment(signoff_variables(tmp_path, **changes))
    return sound, form


def test_seed_chooses_the_cut(tmp_path):
    assert cut_and_form(tmp_path)[0] is False
    assert cut_and_form(tmp_path, SIGNOFF_SEED="3")[0] is True
    assert cut_and_form(tmp_path, SIGNOFF_SEED="3", SIGNOFF_SOUND="0.0")[0] is False
    assert cut_and_form(tmp_path, SIGNOFF_SOUND="1.0")[0] is True


@pytest.mark.parametrize("seed, sound, full, form", [
    ("", None, None, rcrt.FULL),
    ("", "0.0", None, rcrt.FULL),
    ("", "0.0", "1.0", rcrt.FULL),
    ("", "0.0", "0.0", rcrt.WEAK_SHORT),
    ("", None, "0", rcrt.WEAK_SHORT),
    ("", None, "", rcrt.FULL),
    ("7", "0.0", None, rcrt.WEAK_SHORT),
    ("7", "0.0", "0.0", rcrt.WEAK_SHORT),
    ("7", "0.0", "1.0", rcrt.FULL),
    ("7", None, None, rcrt.SOUND_SHORT),
    ("", "1.0", None, rcrt.SOUND_SHORT),
])
def test_seed_and_full_choose_the_form(tmp_path, seed, sound, full, form):
    assert cut_and_form(tmp_path, SIGNOFF_SEED=seed, SIGNOFF_SOUND=sound, SIGNOFF_FULL=full)[1] == form


@pytest.mark.parametrize("seed, sound, full", [("7", None, "1.0"), ("7", None, "0.0"), ("", "1.0", "1.0"),
                                               ("", "1.0", "0.0")])
def test_full_with_the_sound_cut_fails(tmp_path, seed, sound, full):
    with pytest.raises(rcrt.BenchError, match="full applies to the weak CUT only"):
        cut_and_form(tmp_path, SIGNOFF_SEED=seed, SIGNOFF_SOUND=sound, SIGNOFF_FULL=full)


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_SOUND": "2"}, "sound = 2 must be 0"),
    ({"SIGNOFF_SOUND": "0", "SIGNOFF_FULL": "yes"}, "SIGNOFF_FULL = 'yes' is no number"),
    ({"SIGNOFF_SOUND": "0", "SIGNOFF_FULL": "0.5"}, "full = 0.5 must be 0"),
    ({"SIGNOFF_SOUND": "0", "SIGNOFF_FULL": "-1"}, "full = -1 must be 0"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD = 'high' is no number"),
    ({"SIGNOFF_ROWS": "127.5"}, "SIGNOFF_ROWS = 127.5 is no whole number"),
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER not set"),
    ({"SIGNOFF_CODE": "four"}, "SIGNOFF_CODE = 'four' is no number"),
])
def test_garbled_environment_fails(tmp_path, changes, message):
    with pytest.raises(rcrt.BenchError, match=message):
        rcrt.environment(signoff_variables(tmp_path, **changes))


def test_mistyped_parameter_fails(tmp_path):
    with pytest.raises(rcrt.BenchError, match="SIGNOFF_TAPS: no such parameter of the bench, which takes code, tap"):
        rcrt.environment(signoff_variables(tmp_path, SIGNOFF_CODE="4", SIGNOFF_TAPS="2"))
    with pytest.raises(rcrt.BenchError, match="SIGNOFF_FULL_FORM, SIGNOFF_SETTLE: no such parameter"):
        rcrt.environment(signoff_variables(tmp_path, SIGNOFF_SETTLE="250", SIGNOFF_FULL_FORM="1"))


def test_every_variable_that_signoff_sets_is_taken(tmp_path):
    # the variables that signoff sim set for a command bench at ss_cold with --at code, tap, sound and full
    found = signoff_variables(tmp_path, SIGNOFF_PROCESS="ss", SIGNOFF_TEMP="-40", SIGNOFF_RES="high",
                              SIGNOFF_CAP="high", SIGNOFF_HBT="", SIGNOFF_CODE="4.0", SIGNOFF_TAP="2.0",
                              SIGNOFF_SOUND="0.0", SIGNOFF_FULL="1.0", SIGNOFF_SETTLE_NS="250")
    *_, overrides, sound, form = rcrt.environment(found)
    assert overrides == {"code": 4.0, "tap": 2.0, "settle_ns": 250.0}
    assert (sound, form) == (False, rcrt.FULL)


# READING AND VERDICTS
def test_weak_cut_that_flipped():
    found = figures(measures(cut=(0.0, 1.2)))
    assert found["weak_flip"] == pytest.approx(1200) and rcrt.outcome(found["weak_flip"]) == "pass"
    assert (found["ratio_upsets"], found["c_bitline_ff"], found["t_pulse_ps"]) == (0, pytest.approx(130), 524)
    assert (found["bl_level"], found["blb_level"], found["bl_end"], found["blb_end"]) == pytest.approx((450, 400, 500, 10))


@pytest.mark.parametrize("value, verdict", [(500, "pass"), (499.9, "undecided"), (-499.9, "undecided"),
                                            (-500, "fail"), (0, "undecided")])
def test_outcome_against_the_bars(value, verdict):
    assert rcrt.outcome(value) == verdict


def test_outcome_of_no_number_fails():
    with pytest.raises(rcrt.BenchError):
        rcrt.outcome(math.nan)


def test_undecided_weak_cut():
    found = figures(measures(cut=(0.45, 0.75)))
    assert found["weak_flip"] == pytest.approx(300) and rcrt.outcome(found["weak_flip"]) == "undecided"


def test_weak_cut_caught_by_the_write_prints_a_failing_flip():
    # Q only reached 0.7 V against 0.5 V on QB, and the stress then flipped the cell.
    found = figures(measures(cut=(0.0, 1.2), pre=(0.7, 0.5)))
    assert found["pre_stress"] == pytest.approx(200)
    assert found["weak_flip"] == pytest.approx(200) and rcrt.outcome(found["weak_flip"]) != "pass"


def test_weak_cut_never_written_fails_with_a_number():
    found = figures(measures(cut=(0.0, 1.2), pre=(0.0, 1.2)))
    assert found["weak_flip"] == pytest.approx(-1200)


def test_written_weak_cut_keeps_its_flip():
    assert figures(measures(cut=(0.0, 1.2), pre=(1.2, 0.55)))["weak_flip"] == pytest.approx(1200)


@pytest.mark.parametrize("pre", [(0.7, 0.3), (0.3, 0.7)])
def test_sound_cut_not_written_fails(pre):
    with pytest.raises(rcrt.BenchError, match="sound CUT was not written"):
        figures(measures(sound=True, pre=pre), sound=True)


def test_sound_hold_is_the_lower_pass_in_both_orders():
    for low in (0, 1):
        values = measures(sound=True)
        # 600 mV in the sense of the data written, against 1200 mV in the other pass
        values[f"p{low}_end_cut_q"], values[f"p{low}_end_cut_qb"] = (0.9, 0.3) if low == 0 else (0.3, 0.9)
        assert figures(values, sound=True)["good_hold"] == pytest.approx(600), low


@pytest.mark.parametrize("flips, upsets", [
    ({(0, 2, "pulse")}, 1),
    ({(0, 6, "end")}, 1),
    ({(0, 2, "pulse"), (0, 2, "end")}, 1),
    ({(0, 2, "pulse"), (0, 5, "end")}, 2),
])
def test_ratio_upsets_after_the_pulse_and_after_the_stress(flips, upsets):
    assert figures(measures(ratio_flips=flips))["ratio_upsets"] == upsets


def test_ratio_upsets_take_the_worse_pass_in_both_orders():
    one = {(0, 1, "pulse"), (1, 4, "end"), (1, 5, "end")}
    other = {(1, 1, "pulse"), (0, 4, "end"), (0, 5, "end")}
    assert figures(measures(sound=True, ratio_flips=one), sound=True)["ratio_upsets"] == 2
    assert figures(measures(sound=True, ratio_flips=other), sound=True)["ratio_upsets"] == 2


@pytest.mark.parametrize("precharge, fails", [(1.2 - 0.0099, False), (1.2 - 0.0101, True), (1.2 + 0.0101, True)])
def test_precharge_check_of_both_levels(precharge, fails):
    values = measures(precharge=precharge)
    if fails:
        with pytest.raises(rcrt.BenchError, match="from VDD at the end of the precharge"):
            figures(values)
    else:
        figures(values)


def test_ratio_wordline_still_high_fails():
    with pytest.raises(rcrt.BenchError, match="RWL0 is at 0.130 V"):
        figures(measures(rwl=0.13))
    figures(measures(rwl=0.11))


def test_ratio_code_not_written_fails():
    values = measures()
    values["p0_written_ratio3_q"], values["p0_written_ratio3_qb"] = 1.2, 0.0
    with pytest.raises(rcrt.BenchError, match="ratio cell 3 does not hold code 4"):
        figures(values)


def test_missing_measure_fails():
    values = measures()
    del values["p0_bl_end"]
    with pytest.raises(rcrt.BenchError, match="no measure p0_bl_end"):
        figures(values)


# SEQUENCE
def falls(line, net):
    """Times at which net starts to fall."""
    points = line.points[net]
    return [start for (start, high), (_, low) in zip(points, points[1:]) if low < high]


def level_at(line, net, time):
    """The level of net at time, between its edges."""
    level = line.points[net][0][1]
    for start, value in line.points[net]:
        if start <= time:
            level = value
    return level


def test_full_sequence_order():
    setting = rcrt.Setting(3, 2, TIMES)
    line = rcrt.timeline(setting, rcrt.FULL)
    marks = line.marks
    assert marks["written"] < marks["precharged"] < marks["written"] + TIMES["settle_ns"] < marks["release"]
    assert marks["release"] < marks["trig"] < marks["stress"]
    assert marks["stress_end"] - marks["stress"] == pytest.approx(TIMES["stress_ns"])
    assert marks["end"] - marks["stress_end"] == pytest.approx(TIMES["read_ns"] + rcrt.EDGE_NS)
    # rows 0 to 2 written as zeros with BL low, and the CUT written 0 then 1 on WL0
    rises = [time for time, level in line.points["rwlin0"] if level == 1.0]
    assert rises and all(rcrt.ratio_zero(row, 3, False) == (row < 3) for row in range(blocks.ROWS))
    assert [level for _, level in line.points["wl0"]].count(1.0) == 6


def test_full_form_precharges_both_bitlines_from_0():
    line = rcrt.timeline(rcrt.Setting(4, 2, TIMES), rcrt.FULL)
    handover = falls(line, "preb")[0] + rcrt.EDGE_NS
    assert falls(line, "enable")[0] + rcrt.EDGE_NS == pytest.approx(handover)
    for net in ("data_bl", "data_blb"):
        assert level_at(line, net, handover - rcrt.EDGE_NS) == 0.0
        assert level_at(line, net, handover - rcrt.HANDOFF_NS + rcrt.EDGE_NS) == 0.0
    assert line.marks["precharged"] == pytest.approx(handover - rcrt.EDGE_NS + TIMES["precharge_ns"])
    assert handover < line.marks["written"] + rcrt.HANDOFF_NS + 2 * rcrt.EDGE_NS
    # the pair stays on until it has been checked, and the drivers hold both bitlines at VDD for the rest
    assert level_at(line, "preb", line.marks["precharged"] - 0.1) == 0.0
    for net in ("data_bl", "data_blb", "enable"):
        assert level_at(line, net, line.marks["written"] + TIMES["settle_ns"] - 0.1) == 1.0


def test_settle_shorter_than_the_precharge_check_fails():
    times = TIMES | {"settle_ns": TIMES["precharge_ns"] + 2 * rcrt.HANDOFF_NS - 0.01}
    with pytest.raises(rcrt.BenchError, match="shorter than the precharge check"):
        rcrt.timeline(rcrt.Setting(4, 2, times), rcrt.FULL)
    rcrt.timeline(rcrt.Setting(4, 2, times | {"settle_ns": times["settle_ns"] + 0.01}), rcrt.FULL)


@pytest.mark.parametrize("form", SHORT_FORMS)
def test_short_forms_have_no_writes_and_no_settle(form):
    line = rcrt.timeline(rcrt.Setting(3, 2, TIMES), form)
    assert "written" not in line.marks and "rwlin0" not in line.points
    assert [level for _, level in line.points["wl0"]].count(1.0) == 2
    longer = rcrt.timeline(rcrt.Setting(3, 2, TIMES | {"settle_ns": 600.0, "write_ns": 1.0}), form)
    assert longer.points == line.points and longer.marks == line.marks


@pytest.mark.parametrize("form", SHORT_FORMS)
def test_short_forms_lower_preb_before_the_drivers_release(form):
    line = rcrt.timeline(rcrt.Setting(4, 2, TIMES), form)
    [preb], [enable] = falls(line, "preb"), falls(line, "enable")
    assert enable - preb == pytest.approx(rcrt.PREB_LEAD_NS)
    assert line.marks["release"] - preb == pytest.approx(rcrt.HANDOVER_NS)
    assert line.marks["precharged"] == line.marks["release"]
    # the probe has ended and BL is driven back to VDD before the pair turns on
    assert level_at(line, "data_bl", preb) == 1.0 and line.marks["probe"][1] < preb


def test_forms_end_with_the_same_hand_over_and_stress():
    full = rcrt.timeline(rcrt.Setting(4, 2, TIMES), rcrt.FULL)
    short = rcrt.timeline(rcrt.Setting(4, 2, TIMES), rcrt.WEAK_SHORT)
    shift = full.marks["release"] - short.marks["release"]
    assert shift == pytest.approx(full.marks["written"] + TIMES["settle_ns"])
    assert [mark - shift for mark in full.marks["probe"]] == pytest.approx(short.marks["probe"])
    for mark in ("trig", "stress", "stress_end", "end"):
        assert full.marks[mark] - shift == pytest.approx(short.marks[mark])
    assert falls(full, "preb")[-1] - shift == pytest.approx(falls(short, "preb")[0])
    assert falls(full, "enable")[-1] - shift == pytest.approx(falls(short, "enable")[0])


def test_probe_steps_bl_in_the_code_pass_only():
    # BL goes to vdd*inverse: to 0 in the code pass, and stays at VDD in the inverse pass
    for form in SHORT_FORMS:
        line = rcrt.timeline(rcrt.Setting(4, 2, TIMES), form)
        assert level_at(line, "data_bl", sum(line.marks["probe"]) / 2) == "inverse"
        assert "0.2500n {vdd*inverse} 1.2000n {vdd*inverse} 1.2500n 1.2" in line.pwl("data_bl", VDD)
    line = rcrt.timeline(rcrt.Setting(4, 2, TIMES), rcrt.FULL)
    start, end = line.marks["probe"]
    assert level_at(line, "data_bl", (start + end) / 2) == 0.0
    assert level_at(line, "data_bl", start - 0.1) == level_at(line, "data_bl", end + 0.1) == 1.0


# DECKS
def deck_of(form):
    body, _ = rcrt.deck(rcrt.Setting(4, 2, TIMES), Path("header.spice"), Path("column.spice"), ["* load"], VDD, form)
    return body


def control_passes(body):
    """The lines of each pass inside .control, split at reset."""
    control = body[body.index(".control"):body.index(".endc")].splitlines()[1:]
    passes, current = [], []
    for line in control:
        if line == "reset":
            passes.append(current)
            current = []
        else:
            current.append(line)
    return passes + [current]


def test_deck_title_names_the_form():
    for form in rcrt.FORMS:
        assert deck_of(form).splitlines()[0] == f"* rcrt {form} form, code 4, tap 2"


def test_unknown_form_fails():
    with pytest.raises(rcrt.BenchError, match="form 'short' is not one of"):
        deck_of("short")


def test_weak_short_form_deck():
    body = deck_of(rcrt.WEAK_SHORT)
    assert body.count("\ntran ") == 1 and "alterparam" not in body and "reset" not in body
    nodeset = [line for line in body.splitlines() if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(xcolumn.xcell0_q)={vdd*(1-inverse)}"]
    states = " ".join(line for line in body.splitlines() if line.startswith(".ic"))
    assert "xcell0_q)" not in states and "v(xcolumn.xcell0_qb)={vdd*inverse}" in states
    assert "v(xcolumn.xratio_xrow0_q)={vdd*inverse}" in states and "v(bl)={vdd}" in states
    assert "p0_q_probe" in body and "p1_" not in body and "written_ratio" not in body


def test_sound_short_form_deck():
    body = deck_of(rcrt.SOUND_SHORT)
    assert body.count("\ntran ") == 2 and ".nodeset" not in body
    states = " ".join(line for line in body.splitlines() if line.startswith(".ic"))
    assert "v(xcolumn.xcell0_q)={vdd*(1-inverse)}" in states and "v(xcolumn.xcell0_qb)={vdd*inverse}" in states
    code, inverse = control_passes(body)
    assert any("p0_q_probe" in line for line in code)
    assert not any("q_probe" in line for line in inverse)


def test_full_form_deck():
    body = deck_of(rcrt.FULL)
    assert body.count("\ntran ") == 1 and ".nodeset" not in body
    assert not any(line.startswith(".ic") and "xratio" in line for line in body.splitlines())
    assert "p0_written_ratio0_q" in body


@pytest.mark.parametrize("form", rcrt.FORMS)
def test_save_covers_every_measured_vector(form):
    vector = re.compile(r"\b[vi]\([^()]*\)")
    for lines in control_passes(deck_of(form)):
        saves = [line for line in lines if line.startswith("save ")]
        assert len(saves) == 1 and lines.index(saves[0]) < next(index for index, line in enumerate(lines)
                                                                if line.startswith("tran "))
        saved = set(saves[0].split()[1:])
        measured = {found for line in lines if line.startswith("meas ") for found in vector.findall(line)}
        assert measured and measured == saved


def test_measure_of_an_unsaved_vector_fails(tmp_path):
    deck = "\n".join(["* unsaved", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "c1 b 0 1p", ".control", "save v(a)",
                      "tran 10p 2n", "meas tran b_end find v(b) at=1.5n", "meas tran a_end find v(a) at=1.5n",
                      ".endc", ".end"])
    with pytest.raises(ngspice.NgspiceError, match="measure b_end failed"):
        ngspice.run("unsaved", deck, tmp_path)


# RUNS
def header(folder, corner_name):
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(corners.model_lines(corners.get(corner_name))) + "\n")
    return path


@pytest.fixture(scope="module")
def sound_tt(tmp_path_factory, extraction):
    folder = tmp_path_factory.mktemp("sound_tt")
    setting = rcrt.Setting(4, 3, TIMES)
    result = rcrt.simulate(setting, header(folder, "tt"), extraction, folder, VDD, 128, 1e7, weak=False,
                           form=rcrt.SOUND_SHORT)
    return result, rcrt.figures(result.values, setting, True, VDD)


def test_bitline_load_against_hand_estimate(sound_tt, extraction):
    _, found = sound_tt
    estimate = defects.estimate_bitline_ff(defects.bitline_load(extraction, 128), 128)["bl"]
    assert found["c_bitline_ff"] == pytest.approx(estimate, rel=0.25)


def test_inverse_pass_stresses_the_qb_side(tmp_path, extraction):
    """The open in the QB-side pull-up: the inverse pass, which writes QB = 1 against the low BLB, flips the CUT,
    and the code pass does not."""
    setting = rcrt.Setting(4, 3, TIMES)
    result = rcrt.simulate(setting, header(tmp_path, "tt"), extraction, tmp_path, VDD, 128, 1e7, weak=True,
                           form=rcrt.SOUND_SHORT, side="qb")
    pre, hold = rcrt.senses(result.values, [0, 1])
    assert min(pre) >= rcrt.BAR_MV
    assert rcrt.outcome(hold[0]) == "pass" and rcrt.outcome(hold[1]) == "fail"


@pytest.mark.parametrize("corner_name, seed", [("ss_cold", None), ("sf_hot", 24), ("sf_hot", 35)])
def test_sound_cut_holds_with_each_bitline_on_its_own_wire(tmp_path, extraction, corner_name, seed):
    """The sound CUT at code 4 tap 3 and the committed times holds in both passes, nominal at ss_cold and in
    sign-off's samples 24 and 35 at sf_hot, with each bitline loaded by its own wire per row."""
    corner = corners.get(corner_name)
    path = tmp_path / "header.spice"
    path.write_text("\n".join(corners.model_lines(corner, seed=seed)) + "\n")
    times, _ = rcrt.read_codes(rcrt.CODES_FILE)
    setting = rcrt.Setting(4, 3, times)
    result = rcrt.simulate(setting, path, extraction, tmp_path, corner.vdd, 128, 1e7, weak=False,
                           form=rcrt.SOUND_SHORT)
    found = rcrt.figures(result.values, setting, True, corner.vdd)
    assert found["good_hold"] >= rcrt.BAR_MV, f"BL {found['bl_level']:.1f} mV, BLB {found['blb_level']:.1f} mV"


def test_one_corner_missing_keeps_the_others(tmp_path):
    """D1: a corner recorded as a miss runs its nearest setting and prints every figure, and the other corners keep
    theirs."""
    codes = write_codes(tmp_path, codes_text("[corners.tt]\ncode = 4\ntap = 3\n\n[corners.fs_cold]\ncode = 0\ntap = 0\n"
                                             "miss = 'a deliberate miss for the test'\n"))
    out = tmp_path / "signoff"
    environment = dict(os.environ, BUDS_CODES=str(codes))
    done = subprocess.run(["signoff", "sim", "signoff/sram6t.toml", "rcrt", "--corner", "tt,fs_cold", "--samples", "0",
                           "--at", "r_open=1e7", "-j", "2", "--out", str(out)], cwd=sizing.ROOT, env=environment,
                          capture_output=True, text=True, timeout=1800)
    # signoff sim exits 1 for the missed row; every run must still have given its figures
    assert "gave no value" not in done.stdout and (out / "spec" / "values.csv").is_file(), done.stdout + done.stderr
    rows = list(csv.DictReader((out / "spec" / "values.csv").open()))
    where = {row["where"].split()[0]: float(row["value"]) for row in rows if row["row"] == "weak_detected"}
    assert set(where) == {"tt", "fs_cold"}
    assert rcrt.outcome(where["fs_cold"]) != "pass"
    assert {row["where"].split()[0] for row in rows if row["row"] == "ratio_upsets"} == {"tt", "fs_cold"}


class Captured(Exception):
    pass


@pytest.mark.parametrize("seed, form", [("", rcrt.FULL), ("5", rcrt.WEAK_SHORT)])
def test_nominal_weak_run_is_full_and_a_sample_short(tmp_path, monkeypatch, extraction, seed, form):
    """The header sets .option seed in nominal runs too, so the form must come from SIGNOFF_SEED."""
    def capture(name, body, folder, **options):
        raise Captured(body)

    monkeypatch.setattr(rcrt.ngspice, "run", capture)
    (tmp_path / "header.spice").write_text(".option seed=1\n")
    (tmp_path / "cells.spice").write_text(extraction)
    variables = signoff_variables(tmp_path, SIGNOFF_SEED=seed, SIGNOFF_SOUND="0.0",
                                  BUDS_CODES=str(write_codes(tmp_path, codes_text())))
    with pytest.raises(Captured) as captured:
        rcrt.run(variables)
    body = str(captured.value)
    assert body.splitlines()[0] == f"* rcrt {form} form, code 4, tap 1"
    assert "Ropen" in (tmp_path / "column.spice").read_text()


@pytest.mark.parametrize("precharge_ns, passes", [(13.0, True), (6.0, False)])
def test_full_form_precharge_is_checked_at_ss_cold(tmp_path, extraction, precharge_ns, passes):
    """The pair needs about 8 ns to bring both bitlines from 0 to within 10 mV of VDD at ss_cold. The setting is
    made here without the file's 13 ns minimum, so that 6 ns can be planted."""
    corner = corners.get("ss_cold")
    setting = rcrt.Setting(4, 2, TIMES | {"precharge_ns": precharge_ns, "settle_ns": 20.0, "stress_ns": 5.0})
    result = rcrt.simulate(setting, header(tmp_path, "ss_cold"), extraction, tmp_path, corner.vdd, 128, 1e7,
                           weak=True, form=rcrt.FULL)
    if passes:
        rcrt.figures(result.values, setting, False, corner.vdd)
    else:
        with pytest.raises(rcrt.BenchError, match="from VDD at the end of the precharge"):
            rcrt.figures(result.values, setting, False, corner.vdd)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the weak short form never writes the CUT, to keep the 200 weak samples within the CI "
                          "budget; the calibration checks the write once per corner in the full form")
def test_weak_short_form_catches_a_failed_write(tmp_path, extraction):
    corner = corners.get("fs_cold")
    setting = rcrt.Setting(5, 0, TIMES | {"write_ns": WRITE_TOO_SHORT_NS, "stress_ns": 5.0})
    found = {}
    for form in (rcrt.FULL, rcrt.WEAK_SHORT):
        folder = tmp_path / form.replace(" ", "_")
        folder.mkdir()
        result = rcrt.simulate(setting, header(folder, "fs_cold"), extraction, folder, corner.vdd, 128, 1e7,
                               weak=True, form=form)
        found[form] = rcrt.figures(result.values, setting, False, corner.vdd)
    if found[rcrt.FULL]["pre_stress"] >= rcrt.BAR_MV:
        pytest.fail(f"the planted write of {WRITE_TOO_SHORT_NS} ns did not fail in the full form")
    assert rcrt.outcome(found[rcrt.WEAK_SHORT]["weak_flip"]) == rcrt.outcome(found[rcrt.FULL]["weak_flip"])


def test_weak_short_form_starts_its_sample_written(tmp_path, extraction):
    """ss_cold sample 10023 settled with Q low when the weak CUT was only guided by .nodeset, because its operating
    point fell back on gmin stepping; QB held low by .ic keeps the written state."""
    corner = corners.get("ss_cold")
    path = tmp_path / "header.spice"
    path.write_text("\n".join(corners.model_lines(corner, seed=10023)) + "\n")
    setting = rcrt.Setting(4, 3, TIMES)
    result = rcrt.simulate(setting, path, extraction, tmp_path, corner.vdd, 128, 1e7, weak=True,
                           form=rcrt.WEAK_SHORT)
    assert rcrt.figures(result.values, setting, False, corner.vdd)["pre_stress"] > 1000.0


def seeded_run(folder, extraction, seed, repeat):
    """Values of a short-form deck at tt for one mismatch seed; with repeat, a copy of the deck whose second pass,
    after alterparam and reset, runs the code pass again."""
    folder.mkdir()
    path = folder / "header.spice"
    path.write_text("\n".join(corners.model_lines(corners.get("tt"), seed=seed)) + "\n")
    body = rcrt.prepare(rcrt.Setting(4, 3, TIMES), path, extraction, folder, VDD, 128, 1e7, weak=False,
                        form=rcrt.SOUND_SHORT)
    if repeat:
        body = body.replace("alterparam inverse=1", "alterparam inverse=0")
    return ngspice.run(f"seed {seed}", body, folder / "run").values


def test_mismatch_sample_is_kept_across_reset(tmp_path, extraction):
    values = seeded_run(tmp_path / "three", extraction, 3, repeat=True)
    # the second pass has no bitline probe
    first = {name[3:]: value for name, value in values.items() if name.startswith("p0_") and name != "p0_q_probe"}
    second = {name[3:]: value for name, value in values.items() if name.startswith("p1_")}
    assert first and first == second
    other = seeded_run(tmp_path / "four", extraction, 4, repeat=False)
    assert other["p0_bl_level"] != values["p0_bl_level"]


# HAND ESTIMATE OF THE CHOSEN SETTING
def shmoo_rows(corner_name):
    """{(code, tap): figures} of the committed shmoo's weak runs at a corner."""
    _, table = runs.read_table(sizing.ROOT / "calibration" / "shmoo.csv", [corner_name])
    return {(code, tap): run.figures for (_, code, tap, sound), run in table.items() if not sound and not run.error}


@pytest.mark.parametrize("corner_name", list(corners.load()))
def test_chosen_setting_against_hand(tmp_path, corner_name):
    """The bitline level per code is k cells of read current for the width on RWL0 on the bitline capacitance, and
    the chosen tap must bring BL, with its rise during the stress, below the weak CUT's flip level at the code."""
    corner = corners.get(corner_name)
    read_ua = ngspice.run("iread", search.bench_deck("iread", sizing.load(), corner), tmp_path / "iread",
                          expected=("read_current",)).values["read_current"]
    chosen = rcrt.read_codes(rcrt.CODES_FILE)[1][corner_name]
    shmoo = shmoo_rows(corner_name)
    vdd_mv = 1e3 * corner.vdd

    def drop_mv(cells, figures):
        return cells * read_ua * figures["t_pulse_ps"] / figures["c_bitline_ff"]

    # both bitlines at the chosen setting, and BL over BLB at a lower code, where a swap would show
    here = shmoo[chosen.code, chosen.tap]
    assert vdd_mv - here["bl_level"] == pytest.approx(drop_mv(chosen.code, here), rel=0.3)
    assert vdd_mv - here["blb_level"] == pytest.approx(drop_mv(blocks.ROWS - chosen.code, here), rel=0.3)
    lower = shmoo[2, chosen.tap]
    assert vdd_mv - lower["bl_level"] == pytest.approx(drop_mv(2, lower), rel=0.3)
    assert lower["blb_level"] < lower["bl_level"]

    # The flip level at the code lies between the highest BL end that flipped the weak CUT and the lowest that did
    # not. Where every tap of the code flips it, only the first bound is known.
    ends = {tap: figures["bl_end"] for (code, tap), figures in shmoo.items() if code == chosen.code}
    flips = {tap: rcrt.outcome(shmoo[chosen.code, tap]["weak_flip"]) == "pass" for tap in ends}
    estimate = vdd_mv - drop_mv(chosen.code, here) + here["bl_end"] - here["bl_level"]
    assert any(flips.values())
    assert estimate <= max(ends[tap] for tap in ends if flips[tap]) + 0.3 * drop_mv(chosen.code, here)
    held = [ends[tap] for tap in ends if not flips[tap]]
    if held:
        assert estimate < min(held)
