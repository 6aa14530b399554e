import math

import pytest

import sample_runs
from buds import calibrate, rcrt, runs, sizing

CASES = sizing.ROOT / "tests" / "cases" / "calibrate"
CORNER = "tt"


def case(name):
    return (CASES / name).read_text()


# SYNTHETIC SHMOO
# Every setting's weak CUT fails to flip and its sound CUT holds, unless the test says otherwise.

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
    for code in calibrate.CODES:
        for tap in calibrate.TAPS:
            for cut in calibrate.SOUND:
                if (code, tap, cut) in errors:
                    found[(corner, code, tap, cut)] = calibrate.Run({}, "run failed: rcrt: ngspice stopped")
                    continue
                found[(corner, code, tap, cut)] = calibrate.Run(figures(
                    code, tap, cut, weak_flip=weak.get((code, tap), -900.0), good_hold=sound.get((code, tap), 900.0),
                    pre_stress=(pre or {}).get((code, tap), 1100.0), upsets=(upsets or {}).get((code, tap, cut), 0)))
    return found


def reversed_table(found):
    return dict(reversed(list(found.items())))


def every_tap(*codes):
    return [(code, tap) for code in codes for tap in calibrate.TAPS]


# PICK

def test_candidate_only_at_tap_0():
    found = table(flips=every_tap(3), holds={(3, 1): -900.0, (3, 2): -900.0, (3, 3): -900.0})
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (3, 0)
    assert (choice.guard_shorter, choice.guard_longer) == ("none", "missed")
    assert choice.miss is None


def test_candidate_only_at_tap_3():
    choice = calibrate.pick(CORNER, table(flips=[(5, 3)]))
    assert choice.setting == (5, 3)
    assert (choice.guard_shorter, choice.guard_longer) == ("missed", "none")
    assert choice.miss is None


def test_both_guards_before_one():
    # code 3 tap 2 loses its longer guard to a sound fail at tap 3, so code 6 wins over the lower code
    found = table(flips=every_tap(3, 6)[1:4] + every_tap(6)[1:], holds={(3, 3): -900.0})
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (6, 2)
    assert (choice.guard_shorter, choice.guard_longer) == ("held", "held")


def test_equal_guards_take_the_lower_code():
    choice = calibrate.pick(CORNER, table(flips=every_tap(6)[1:] + every_tap(3)[1:]))
    assert choice.setting == (3, 2)


@pytest.mark.parametrize("flips, holds, expected", [
    (every_tap(3)[1:] + every_tap(6)[1:], {(3, 3): -900.0}, (6, 2)),
    (every_tap(3)[1:] + every_tap(6)[1:], {(6, 3): -900.0}, (3, 2)),
    (every_tap(2)[2:] + every_tap(7)[1:], {}, (7, 2)),
])
def test_same_pick_in_both_orders(flips, holds, expected):
    found = table(flips=flips, holds=holds)
    forward = calibrate.pick(CORNER, found)
    backward = calibrate.pick(CORNER, reversed_table(found))
    assert forward.setting == backward.setting == expected
    assert forward == backward


def test_no_candidate_gives_the_nearest_setting():
    found = table(weak={(2, 2): 300.0, (6, 1): 450.0, (7, 3): 480.0}, upsets={(7, 3, 1): 1})
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (6, 1)
    assert choice.miss.startswith("no candidate; nearest code 6 tap 1: weak CUT undecided (weak_flip 450 mV)")
    assert "BL 380 mV and BLB 780 mV after the pulse, BL 390 mV and BLB 790 mV at the end of the stress" in choice.miss
    assert calibrate.miss_list([choice])[1].startswith("- tt (code 6, tap 1): no candidate")


def test_nearest_setting_in_both_orders():
    found = table(weak={(2, 2): 450.0, (6, 1): 450.0})
    assert calibrate.pick(CORNER, found).setting == calibrate.pick(CORNER, reversed_table(found)).setting == (2, 2)


def test_nearest_setting_puts_upsets_and_errors_last():
    found = table(weak={(6, 1): -200.0, (5, 1): 450.0, (4, 1): 480.0}, upsets={(5, 1, 0): 2},
                  errors={(4, 1, 1)})
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (6, 1)
    assert "weak CUT undecided (weak_flip -200 mV)" in choice.miss


def test_weak_flip_lost_at_a_longer_tap_is_a_miss():
    found = table(flips=[(4, 1), (4, 3)])
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (4, 1)
    assert choice.miss.startswith("not monotone in the tap at code 4: weak CUT no flip, flip, no flip, flip")


def test_sound_hold_regained_at_a_longer_tap_is_a_miss():
    found = table(flips=every_tap(4)[1:], holds={(4, 2): -900.0})
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (4, 3)
    assert (choice.guard_shorter, choice.guard_longer) == ("held", "none")
    assert "sound CUT hold, hold, fail, hold" in choice.miss


def test_upset_removes_a_setting():
    flips = every_tap(4)[1:]
    assert calibrate.pick(CORNER, table(flips=flips)).setting == (4, 2)
    for cut in calibrate.SOUND:
        choice = calibrate.pick(CORNER, table(flips=flips, upsets={(4, 2, cut): 1}))
        assert choice.setting == (4, 3)
        assert (choice.guard_shorter, choice.guard_longer) == ("held", "none")
        assert choice.miss is None


def test_upset_at_the_longer_tap_misses_the_guard():
    assert calibrate.pick(CORNER, table(flips=every_tap(4)[1:3])).setting == (4, 2)
    found = table(flips=every_tap(4)[1:3], upsets={(4, 3, 0): 1})
    assert calibrate.guards(calibrate.outcomes(CORNER, found), 4, 2) == ("held", "missed")
    assert calibrate.pick(CORNER, found).setting == (4, 1)


def test_undecided_weak_and_sound_are_neither():
    found = table(flips=every_tap(4)[2:], weak={(4, 1): 300.0}, sound={(4, 3): -499.0})
    outcomes = calibrate.outcomes(CORNER, found)
    assert outcomes[(4, 1)].weak == "undecided"
    assert outcomes[(4, 3)].sound == "undecided"
    assert not outcomes[(4, 1)].candidate and not outcomes[(4, 3)].candidate
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (4, 2)
    assert (choice.guard_shorter, choice.guard_longer) == ("missed", "missed")


def test_flip_and_hold_at_the_bars():
    found = table(weak={(4, 2): 500.0}, sound={(4, 2): 500.0})
    assert calibrate.outcomes(CORNER, found)[(4, 2)].candidate
    found = table(weak={(4, 2): 499.9})
    assert calibrate.outcomes(CORNER, found)[(4, 2)].weak == "undecided"


def test_weak_cut_caught_by_the_write():
    found = table(flips=[(4, 2)], pre={(4, 2): 300.0})
    assert calibrate.outcomes(CORNER, found)[(4, 2)].weak == "caught"
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (4, 2)
    assert "weak CUT caught by the write (pre_stress 300 mV)" in choice.miss


def test_error_run_is_never_a_pass():
    found = table(flips=every_tap(4)[1:], errors={(4, 2, 1)})
    outcome = calibrate.outcomes(CORNER, found)[(4, 2)]
    assert outcome.sound == "error" and not outcome.candidate
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (4, 3)
    assert choice.guard_shorter == "held"
    found = table(flips=every_tap(4)[1:3], errors={(4, 3, 0)})
    assert calibrate.guards(calibrate.outcomes(CORNER, found), 4, 2) == ("held", "missed")


def test_error_shown_in_the_table():
    found = table(errors={(code, tap, 1) for code in calibrate.CODES for tap in calibrate.TAPS})
    choice = calibrate.pick(CORNER, found)
    assert choice.setting == (0, 0)
    assert "sound run error" in choice.miss
    row = calibrate.settings_table([choice])[2]
    assert row.endswith("| none | missed | -900 | error | - | - | - | miss |")


# PICK WITH SAMPLES
# Every sample holds by 1000 mV with no upset, and the weak CUT flips in the sample run, unless the test says
# otherwise.

def sampled(code, tap, holds=None, upsets=None, errors=(), weak=900.0, count=4):
    runs_by_seed = {}
    for seed in runs.expected_seeds(count):
        if seed in errors:
            runs_by_seed[seed] = calibrate.Run({}, "no good_held value for sample 3 in values.csv")
        else:
            runs_by_seed[seed] = calibrate.Run(figures(code, tap, 1, good_hold=(holds or {}).get(seed, 1000.0),
                                                       upsets=(upsets or {}).get(seed, 0)))
    return runs.Samples(code, tap, runs.expected_seeds(count), runs_by_seed,
                        calibrate.Run(figures(code, tap, 0, weak_flip=weak)))


def sample_table(found, changed=None):
    """A holding sample run at every setting that the sample step runs, with changed={(code, tap): Samples}."""
    settings = calibrate.sample_settings(calibrate.outcomes(CORNER, found))
    return {**{setting: sampled(*setting) for setting in settings}, **(changed or {})}


def test_sample_settings_add_the_longer_neighbour():
    # code 4 tap 3 holds its nominal sound run without flipping the weak CUT, so it is run for the guard of tap 2
    found = table(flips=every_tap(4)[1:3] + [(6, 3)], holds={(6, 0): -900.0})
    assert calibrate.sample_settings(calibrate.outcomes(CORNER, found)) == [(4, 1), (4, 2), (4, 3), (6, 3)]


def test_every_sample_holds():
    found = table(flips=every_tap(4)[1:])
    choice = calibrate.pick(CORNER, found, sample_table(found))
    assert choice.setting == (4, 2) and choice.miss is None
    assert (choice.guard_shorter, choice.guard_longer) == ("held", "held")
    assert choice.samples.code == 4 and choice.samples.tap == 2


@pytest.mark.parametrize("changed, reason", [
    (dict(holds={2: -1000.0}), "seed 2 flipped (-1000 mV)"),
    (dict(holds={3: 200.0}), "seed 3 undecided (200 mV)"),
    (dict(upsets={1: 2}), "seed 1 2 ratio cells upset"),
    (dict(errors={3}), "seed 3 no good_held value"),
    (dict(weak=-900.0), "the weak CUT did not flip in the sample run"),
])
def test_a_failing_sample_drops_the_candidate(changed, reason):
    found = table(flips=every_tap(4)[1:] + every_tap(5)[1:])
    samples = sample_table(found, {(4, 2): sampled(4, 2, **changed)})
    choice = calibrate.pick(CORNER, found, samples)
    # code 4 tap 3 has no longer guard; code 5 tap 2 has both
    assert choice.setting == (5, 2)
    assert reason in calibrate.sample_verdict(samples[(4, 2)])
    lines = calibrate.candidates_table([choice], {(CORNER, *key): run for key, run in samples.items()}, found)
    row = [line for line in lines if line.startswith("| tt | 4 | 2 |")][0]
    assert row.endswith("| error |" if "errors" in changed else "| rejected |")


def test_longer_guard_from_the_samples():
    # code 4 tap 3 fails one sample, so tap 2 loses its longer guard and code 5 tap 2 keeps both
    found = table(flips=every_tap(4)[1:] + every_tap(5)[1:])
    samples = sample_table(found, {(4, 3): sampled(4, 3, holds={4: -1000.0})})
    assert calibrate.guards(calibrate.outcomes(CORNER, found), 4, 2, samples) == ("held", "missed")
    assert calibrate.pick(CORNER, found, samples).setting == (5, 2)


def test_guards_held_missed_and_none():
    found = table(flips=every_tap(4))
    samples = sample_table(found, {(4, 2): sampled(4, 2, holds={1: -1000.0})})
    outcomes = calibrate.outcomes(CORNER, found)
    assert calibrate.guards(outcomes, 4, 0, samples) == ("none", "held")
    assert calibrate.guards(outcomes, 4, 1, samples) == ("held", "missed")
    assert calibrate.guards(outcomes, 4, 3, samples) == ("held", "none")


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_two_holding_candidates_in_both_orders(order):
    found = table(flips=[(6, 1), (6, 2), (3, 1), (3, 2)], holds={(3, 3): -900.0, (6, 3): -900.0})
    samples = sample_table(found)
    if order == "reversed":
        found, samples = reversed_table(found), dict(reversed(list(samples.items())))
    # both have the shorter guard held and the longer missed at tap 2, and tap 1 has both: the lower code wins
    assert calibrate.pick(CORNER, found, samples).setting == (3, 1)


def test_no_candidate_holds_its_samples():
    found = table(flips=[(4, 2), (5, 1)])
    samples = sample_table(found, {(4, 2): sampled(4, 2, holds={1: -1000.0, 2: -800.0}),
                                   (5, 1): sampled(5, 1, holds={3: -1000.0})})
    choice = calibrate.pick(CORNER, found, samples)
    assert choice.setting == (5, 1)
    assert choice.miss.startswith("no candidate holds its samples; nearest code 5 tap 1: 1 of 4 sound samples "
                                  "failed (seed 3 flipped (-1000 mV)); code 4 tap 2: 2 of 4")
    assert "BL 480 mV and BLB 680 mV after the pulse" in choice.miss
    assert calibrate.miss_list([choice])[1].startswith("- tt (code 5, tap 1): no candidate holds its samples")


def test_nearest_sampled_setting_in_both_orders():
    found = table(flips=[(4, 2), (5, 1)])
    first = {(4, 2): sampled(4, 2, holds={1: -1000.0}), (5, 1): sampled(5, 1, holds={3: -600.0})}
    second = {(4, 2): sampled(4, 2, holds={1: -600.0}), (5, 1): sampled(5, 1, holds={3: -1000.0})}
    assert calibrate.pick(CORNER, found, sample_table(found, first)).setting == (5, 1)
    assert calibrate.pick(CORNER, found, sample_table(found, second)).setting == (4, 2)


def test_missing_sample_run_is_an_error():
    found = table(flips=every_tap(4)[1:])
    samples = sample_table(found)
    del samples[(4, 3)]
    with pytest.raises(calibrate.CalibrationError, match="no sample run at code 4 tap 3"):
        calibrate.pick(CORNER, found, samples)


def test_codes_entry_of_a_sampled_choice(tmp_path):
    found = table(flips=every_tap(4)[1:])
    choice = calibrate.pick(CORNER, found, sample_table(found, {(4, 2): sampled(4, 2, holds={2: 700.0})}))
    path = tmp_path / "codes.toml"
    calibrate.write_codes(path, calibrate.TIMES, [choice], "python3 -m buds.calibrate", {})
    entry = calibrate.tomllib.loads(path.read_text())["corners"][CORNER]
    assert set(entry) == {"code", "tap"} | rcrt.RECORD_KEYS
    assert (entry["samples"], entry["samples_failed"], entry["worst_hold_mv"], entry["worst_seed"]) == (4, 0, 700.0, 2)
    assert rcrt.read_codes(path)[1][CORNER].code == 4


def test_report_text():
    found = table(flips=every_tap(4)[1:])
    samples = {(CORNER, *key): run for key, run in sample_table(found).items()}
    choice = calibrate.pick(CORNER, found, {key[1:]: run for key, run in samples.items()})
    fresh = {(CORNER, 4, 2): sampled(4, 2, holds={10003: -1000.0}, count=3)}
    fresh[(CORNER, 4, 2)] = runs.Samples(4, 2, runs.expected_seeds(3, 1), {
        10001 + index: run for index, run in enumerate(fresh[(CORNER, 4, 2)].runs.values())},
        fresh[(CORNER, 4, 2)].weak)
    text = calibrate.report_text([choice], found, samples, fresh, 1, "python3 -m buds.calibrate")
    assert text.startswith("<!-- Generated by python3 -m buds.calibrate; do not edit. -->")
    assert "| tt | 4 | 2 | 540 | 560 | 560 | 570 | 570 | held | held | 900 | 900 | 0 of 4 | 1000 | 1 | chosen |" in text
    assert "| tt | 4 | 3 | candidate | 900 | 0 of 4 | 1000 | 1 | held |" in text
    assert "misses: none" in text
    assert "| tt | 4 | 2 | 10001 to 10003 | 0 of 3 | 1000 | 10001 | none |" in text


def test_cell_kind_of_a_candidate_with_failing_samples():
    found = calibrate.outcomes(CORNER, table(flips=[(4, 2)]))
    assert calibrate.cell_kind(found[(4, 2)]) == "candidate"
    assert calibrate.cell_kind(found[(4, 2)], sampled(4, 2)) == "candidate"
    assert calibrate.cell_kind(found[(4, 2)], sampled(4, 2, holds={2: -1000.0})) == "samples"


# READING

def write_run(folder, key, text):
    corner, code, tap, sound = key
    path = folder / corner / "spec" / "rcrt" / f"{corner}_code_{code}.0_r_open_10000000.0_sound_{sound}.0_tap_{tap}.0"
    path.mkdir(parents=True)
    if text is not None:
        (path / "command.log").write_text(text)
    return path


def write_output(folder, lines, corner=CORNER):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / f"{corner}.log").write_text("\n".join(lines) + "\n")


def reported_line(key, message="weak_flip=1, good_hold=2"):
    corner, code, tap, sound = key
    return f"rcrt {corner} code={code}.0 r_open=10000000.0 sound={sound}.0 tap={tap}.0: {message}"


def read_one(tmp_path, text, key=(CORNER, 4, 1, 0), message="weak_flip=1, good_hold=2"):
    write_run(tmp_path, key, text)
    write_output(tmp_path, [reported_line(key, message)])
    return calibrate.read_corner(tmp_path, CORNER)[key]


def test_signoff_output_and_run_folders(tmp_path):
    write_run(tmp_path, (CORNER, 4, 1, 0), case("weak.txt"))
    write_run(tmp_path, (CORNER, 4, 1, 1), case("failed.txt"))
    write_run(tmp_path, (CORNER, 4, 2, 0), case("weak.txt").replace("tap = 1", "tap = 2"))
    (tmp_path / CORNER / "spec" / "rcrt" / "notes").mkdir()
    (tmp_path / f"{CORNER}.log").write_text(case("signoff_output.txt"))
    found = calibrate.read_corner(tmp_path, CORNER)
    assert len(found) == 72
    assert found[(CORNER, 4, 1, 0)] == calibrate.Run(runs.parse_log(case("weak.txt")))
    assert found[(CORNER, 4, 1, 0)].figures["bl_end"] == 398.4
    assert found[(CORNER, 4, 1, 1)].error.startswith("run failed: the command of bench rcrt exited with 1: rcrt: "
                                                    "the sound CUT was not written")
    assert "never read $SIGNOFF_NETLIST" in found[(CORNER, 4, 2, 0)].error
    assert found[(CORNER, 0, 0, 0)].error == "signoff sim reported no result for this run"


def test_good_log(tmp_path):
    run = read_one(tmp_path, case("sound.txt"), key=(CORNER, 4, 1, 1))
    assert run.error is None
    assert run.figures["good_hold"] == 1102.9 and run.figures["sound"] == 1


def test_missing_command_log(tmp_path):
    assert read_one(tmp_path, None).error.startswith("no command.log in ")


def test_garbled_line(tmp_path):
    assert "line 5 is not 'name = value': blb_level 415.8" in read_one(tmp_path, case("garbled.txt")).error


def test_missing_figure(tmp_path):
    assert read_one(tmp_path, case("missing_figure.txt")).error.endswith("no bl_end")


def test_figures_of_another_setting(tmp_path):
    assert "printed code 4, tap 2, sound 0 for code 4, tap 1" in read_one(tmp_path, case("wrong_tap.txt")).error


def test_failed_run(tmp_path):
    error = read_one(tmp_path, case("failed.txt"), message="the command of bench rcrt exited with 1: rcrt: x").error
    assert error == "run failed: the command of bench rcrt exited with 1: rcrt: x"


def test_failed_run_that_left_figures(tmp_path):
    error = read_one(tmp_path, case("weak.txt"), message="the command of bench rcrt timed out").error
    assert error == "run failed: the command of bench rcrt timed out"


@pytest.mark.parametrize("line, replacement, message", [
    ("weak_flip = 913.2", "weak_flip = nan", "weak_flip = nan is no finite number"),
    ("weak_flip = 913.2", "weak_flip = 913.2\nweak_flip = 2", "weak_flip is printed twice"),
    ("ratio_upsets = 0", "ratio_upsets = 0.5", "ratio_upsets = 0.5 is no whole number"),
    ("cpu_s = 21.43", "cpu_s = 21.43 s", "line 14 is not 'name = value'"),
])
def test_bad_values(line, replacement, message):
    with pytest.raises(calibrate.CalibrationError, match=message):
        runs.parse_log(case("weak.txt").replace(line, replacement))


def test_missing_corner_folder(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="no runs of corner tt"):
        calibrate.read_corner(tmp_path, CORNER)


def test_shmoo_command():
    command = calibrate.sim_command(calibrate.corners.get("ss_cold"), "build/shmoo/ss_cold", 3)
    assert command[:8] == ["signoff", "sim", "signoff/sram6t.toml", "rcrt", "--corner", "ss_cold", "--samples", "0"]
    assert " ".join(command[8:]) == ("--at code=0,1,2,3,4,5,6,7,8 --at tap=0,1,2,3 --at sound=0,1 "
                                     "--at r_open=10000000.0 -j 3 --out build/shmoo/ss_cold")


def test_sample_command():
    corner = calibrate.corners.get("ss_cold")
    assert " ".join(calibrate.sample_command(corner, 4, 2, "runs/ss_cold/code_4_tap_2", 6, 40)) == (
        "signoff sim signoff/sram6t.toml rcrt --corner ss_cold --samples 40 --at code=4 --at tap=2 "
        "--at r_open=10000000.0 -j 6 --out runs/ss_cold/code_4_tap_2")
    assert calibrate.sample_command(corner, 4, 2, "x", 6, 200, seed=3)[6:10] == ["--samples", "200", "--seed", "3"]


# CODES FILE

def test_codes_file_reads_back(tmp_path):
    choices = [calibrate.pick(CORNER, table(flips=every_tap(4)[1:])),
               calibrate.pick("ss_cold", table(weak={(5, 1): 120.0}, errors={(6, 2, 0)}, corner="ss_cold"))]
    path = tmp_path / "codes.toml"
    calibrate.write_codes(path, calibrate.TIMES, choices, "python3 -m buds.calibrate", {CORNER: 0, "ss_cold": 1})
    assert path.read_text().startswith("# Generated by python3 -m buds.calibrate")
    times, settings = rcrt.read_codes(path)
    assert times == calibrate.TIMES
    assert settings[CORNER] == rcrt.Setting(4, 2, times, None)
    assert settings["ss_cold"].code == 5 and settings["ss_cold"].tap == 1
    assert settings["ss_cold"].miss.startswith("no candidate; nearest code 5 tap 1")
    entry = calibrate.tomllib.loads(path.read_text())["corners"][CORNER]
    assert set(entry) == {"code", "tap"} | rcrt.RECORD_FIGURES - {"worst_hold_mv"} | rcrt.RECORD_GUARDS
    assert entry["guard_shorter"] == entry["guard_longer"] == "held"
    assert entry["t_pulse_ps"] == 540.0


def test_codes_file_with_a_failed_run_and_quotes(tmp_path):
    weak_errors = {(code, tap, 0) for code in calibrate.CODES for tap in calibrate.TAPS}
    choice = calibrate.pick(CORNER, table(errors=weak_errors))
    choice = calibrate.Choice(choice.corner, choice.outcome, choice.guard_shorter, choice.guard_longer,
                              choice.miss + ' "quoted" \\ back')
    path = tmp_path / "codes.toml"
    calibrate.write_codes(path, calibrate.TIMES, [choice], "python3 -m buds.calibrate", {})
    _, settings = rcrt.read_codes(path)
    assert settings[CORNER].miss.endswith(' "quoted" \\ back')
    assert math.isnan(calibrate.tomllib.loads(path.read_text())["corners"][CORNER]["weak_flip_mv"])


def test_other_corners_kept_with_the_same_times(tmp_path):
    path = tmp_path / "codes.toml"
    first = calibrate.pick("ss_cold", table(flips=[(5, 3)], corner="ss_cold"))
    calibrate.write_codes(path, calibrate.TIMES, [first], "first", {})
    second = calibrate.pick(CORNER, table(flips=[(2, 3)]))
    calibrate.write_codes(path, calibrate.TIMES, [second], "second", {CORNER: 0, "ss_cold": 1})
    assert list(rcrt.read_codes(path)[1]) == [CORNER, "ss_cold"]
    calibrate.write_codes(path, {**calibrate.TIMES, "stress_ns": 50.0}, [second], "third", {})
    assert list(rcrt.read_codes(path)[1]) == [CORNER]


# WHOLE PICK FROM A FOLDER

def write_shmoo(folder, found, corner=CORNER):
    lines = []
    for key, run in found.items():
        text = "".join(f"{name} = {value}\n" for name, value in run.figures.items())
        write_run(folder, key, text)
        lines.append(reported_line(key, "rcrt: ngspice stopped" if run.error else "weak_flip=1"))
    write_output(folder, lines, corner)
    calibrate.write_times(folder / "times.toml", calibrate.TIMES, "test")


def outputs(tmp_path):
    return ["--codes", str(tmp_path / "codes.toml"), "--plot", str(tmp_path / "shmoo.png"), "--table",
            str(tmp_path / "table.csv"), "--report", str(tmp_path / "report.md"), "--candidates",
            str(tmp_path / "candidates.csv"), "--runs", str(tmp_path / "runs")]


def test_nominal_pick_from_folder(tmp_path, capsys):
    write_shmoo(tmp_path / "shmoo", table(flips=every_tap(4)[1:], errors={(7, 0, 1)}))
    assert calibrate.main(["--from", str(tmp_path / "shmoo"), "--corners", CORNER, "--samples", "0",
                           *outputs(tmp_path)]) == 0
    committed = (tmp_path / "table.csv").read_text().splitlines()
    assert committed[0].startswith("# Generated by python3 -m buds.calibrate --from") and len(committed) == 75
    assert committed[1] == "# times write_ns=20.0 settle_ns=60.0 precharge_ns=15.0 stress_ns=5.0 read_ns=5.0"
    assert not (tmp_path / "codes.toml").exists() and not (tmp_path / "report.md").exists()
    assert (tmp_path / "shmoo.png").stat().st_size > 0
    assert (tmp_path / "shmoo" / "settings.md").read_text().splitlines()[2].startswith("| tt | 4 | 2 | 540 |")
    assert "tt,7,0,1,error," in (tmp_path / "shmoo" / "shmoo.csv").read_text()
    assert "misses: none" in capsys.readouterr().out


def write_sample_runs(folder, settings, seeds, changed=None):
    calibrate.write_times(folder / "times.toml", calibrate.TIMES, "test")
    for code, tap in settings:
        sample_runs.write(calibrate.sample_folder(folder, CORNER, code, tap), CORNER, code, tap, seeds,
                          **(changed or {}).get((code, tap), {}))


def test_calibration_from_table_and_runs(tmp_path):
    shmoo = table(flips=every_tap(4)[1:] + every_tap(5)[1:])
    calibrate.write_csv(tmp_path / "shmoo.csv", shmoo, "test", calibrate.TIMES)
    settings = calibrate.sample_settings(calibrate.outcomes(CORNER, shmoo))
    write_sample_runs(tmp_path / "runs", settings, runs.expected_seeds(40), {(4, 2): {"holds": {7: -1000.0}}})
    write_sample_runs(tmp_path / "runs", [], ())
    for code, tap in [(5, 2)]:
        sample_runs.write(calibrate.sample_folder(tmp_path / "runs", CORNER, code, tap, 3), CORNER, code, tap,
                          runs.expected_seeds(20, 3), holds={30005: 450.0})
    assert calibrate.main(["--from-table", str(tmp_path / "shmoo.csv"), "--corners", CORNER, "--from-runs",
                           "--fresh-samples", "20", "--fresh-seed", "3", *outputs(tmp_path)]) == 0
    assert rcrt.read_codes(tmp_path / "codes.toml")[1][CORNER].code == 5
    report = (tmp_path / "report.md").read_text()
    assert "| tt | 4 | 2 | candidate | 900 | 1 of 40 | -1000 | 7 | rejected |" in report
    assert "| tt | 5 | 2 | 30001 to 30020 | 1 of 20 | 450 | 30005 | seed 30005: undecided (450 mV) |" in report
    assert not (tmp_path / "table.csv").exists()
    candidates = (tmp_path / "candidates.csv").read_text().splitlines()
    assert candidates[0].startswith("# Generated by python3 -m buds.calibrate --from-table")
    assert len(candidates) == 2 + len(settings) + 1


def test_sample_runs_at_other_times(tmp_path):
    shmoo = table(flips=[(4, 2)])
    calibrate.write_csv(tmp_path / "shmoo.csv", shmoo, "test", calibrate.TIMES)
    write_sample_runs(tmp_path / "runs", [(4, 2), (4, 3)], runs.expected_seeds(40))
    calibrate.write_times(tmp_path / "runs" / "times.toml", {**calibrate.TIMES, "stress_ns": 20.0}, "test")
    assert calibrate.main(["--from-table", str(tmp_path / "shmoo.csv"), "--corners", CORNER, "--from-runs",
                           *outputs(tmp_path)]) == 1
    assert not (tmp_path / "codes.toml").exists()


def test_sample_runs_of_another_draw_fail(tmp_path):
    shmoo = table(flips=[(4, 2)])
    calibrate.write_csv(tmp_path / "shmoo.csv", shmoo, "test", calibrate.TIMES)
    write_sample_runs(tmp_path / "runs", [(4, 2), (4, 3)], runs.expected_seeds(40, 2))
    (tmp_path / "codes.toml").write_text("# committed\n")
    assert calibrate.main(["--from-table", str(tmp_path / "shmoo.csv"), "--corners", CORNER, "--from-runs",
                           *outputs(tmp_path)]) == 1
    assert (tmp_path / "codes.toml").read_text() == "# committed\n"
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("broken", ["no folder", "no output", "every run failed"])
def test_failed_shmoo_leaves_the_codes_file(tmp_path, broken):
    codes = tmp_path / "codes.toml"
    codes.write_text("# committed\n")
    folder = tmp_path / "shmoo"
    if broken != "no folder":
        write_shmoo(folder, table(errors=set((code, tap, sound) for code in calibrate.CODES for tap in calibrate.TAPS
                                             for sound in calibrate.SOUND)))
    if broken == "no output":
        (folder / f"{CORNER}.log").unlink()
    assert calibrate.main(["--from", str(folder), "--corners", CORNER, *outputs(tmp_path)]) == 1
    assert codes.read_text() == "# committed\n"
    assert not (tmp_path / "table.csv").exists()
    assert not (tmp_path / "shmoo.png").exists()
