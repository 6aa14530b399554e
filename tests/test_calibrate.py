import math

import pytest

from buds import calibrate, rcrt, sizing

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
    assert row.endswith("| none | missed | -900 | error | miss |")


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
    assert found[(CORNER, 4, 1, 0)] == calibrate.Run(calibrate.parse_log(case("weak.txt")))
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
        calibrate.parse_log(case("weak.txt").replace(line, replacement))


def test_missing_corner_folder(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="no runs of corner tt"):
        calibrate.read_corner(tmp_path, CORNER)


def test_shmoo_command():
    command = calibrate.sim_command(calibrate.corners.get("ss_cold"), "build/shmoo/ss_cold", 3)
    assert command[:8] == ["signoff", "sim", "signoff/sram6t.toml", "rcrt", "--corner", "ss_cold", "--samples", "0"]
    assert " ".join(command[8:]) == ("--at code=0,1,2,3,4,5,6,7,8 --at tap=0,1,2,3 --at sound=0,1 "
                                     "--at r_open=10000000.0 -j 3 --out build/shmoo/ss_cold")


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
    assert set(entry) == {"code", "tap"} | rcrt.RECORD_KEYS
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


def test_from_folder(tmp_path, capsys):
    write_shmoo(tmp_path / "shmoo", table(flips=every_tap(4)[1:], errors={(7, 0, 1)}))
    codes, picture = tmp_path / "codes.toml", tmp_path / "shmoo.png"
    assert calibrate.main(["--from", str(tmp_path / "shmoo"), "--corners", CORNER, "--codes", str(codes),
                           "--plot", str(picture), "--table", str(tmp_path / "table.csv")]) == 0
    committed = (tmp_path / "table.csv").read_text().splitlines()
    assert committed[0].startswith("# Generated by python3 -m buds.calibrate --from") and len(committed) == 74
    assert rcrt.read_codes(codes)[1][CORNER].code == 4
    assert picture.stat().st_size > 0
    assert (tmp_path / "shmoo" / "settings.md").read_text().splitlines()[2].startswith("| tt | 4 | 2 | 540 |")
    lines = (tmp_path / "shmoo" / "shmoo.csv").read_text().splitlines()
    assert len(lines) == 73
    assert "tt,7,0,1,error," in (tmp_path / "shmoo" / "shmoo.csv").read_text()
    assert "misses: none" in capsys.readouterr().out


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
    assert calibrate.main(["--from", str(folder), "--corners", CORNER, "--codes", str(codes),
                           "--plot", str(tmp_path / "shmoo.png"), "--table", str(tmp_path / "table.csv")]) == 1
    assert codes.read_text() == "# committed\n"
    assert not (tmp_path / "table.csv").exists()
    assert not (tmp_path / "shmoo.png").exists()
