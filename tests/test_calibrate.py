import shutil

import pytest

import sample_runs
from buds import calibrate, pick, rcrt, report, runs, sizing
from sample_runs import CORNER, every_tap, table

CASES = sizing.ROOT / "tests" / "cases" / "calibrate"


def case(name):
    return (CASES / name).read_text()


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
    assert found[(CORNER, 4, 1, 0)] == runs.Run(runs.parse_log(case("weak.txt")))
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
    with pytest.raises(runs.CalibrationError, match=message):
        runs.parse_log(case("weak.txt").replace(line, replacement))


def test_missing_corner_folder(tmp_path):
    with pytest.raises(runs.CalibrationError, match="no runs of corner tt"):
        calibrate.read_corner(tmp_path, CORNER)


def test_shmoo_command():
    command = calibrate.sim_command(calibrate.corners.get("ss_cold"), "build/shmoo/ss_cold", 3)
    assert command[:8] == ["signoff", "sim", "signoff/sram6t.toml", "rcrt", "--corner", "ss_cold", "--samples", "0"]
    assert " ".join(command[8:]) == ("--at code=0,1,2,3,4,5,6,7,8 --at tap=0,1,2,3 --at sound=0,1 "
                                     "--at r_open=10000000.0 -j 3 --out build/shmoo/ss_cold")


def test_sample_command():
    corner = calibrate.corners.get("ss_cold")
    assert " ".join(calibrate.sample_command(corner, 4, 2, "runs/ss_cold/code_4_tap_2", 4, 40)) == (
        "signoff sim signoff/sram6t.toml rcrt --corner ss_cold --samples 40 --at code=4 --at tap=2 "
        "--at r_open=10000000.0 -j 4 --out runs/ss_cold/code_4_tap_2")
    assert calibrate.sample_command(corner, 4, 2, "x", 6, 200, seed=3)[6:10] == ["--samples", "200", "--seed", "3"]


def test_form_check_commands(tmp_path, monkeypatch):
    # the chosen settings are fs_cold code 5 tap 0 and tt code 0 tap 0, whose edges are code 4 tap 3 and none
    commands = []

    def simulate(command, out, output, times, bar):
        commands.append(" ".join(command).replace(str(tmp_path), "RUNS"))
        given = dict(word.split("=") for word in command if "=" in word)
        sample_runs.write(out, command[5], int(given["code"]), int(given["tap"]), runs.expected_seeds(2),
                          full=int(given["full"]))
        return "", 0

    monkeypatch.setattr(calibrate, "signoff_sim", simulate)
    outcome = pick.outcomes("fs_cold", table(corner="fs_cold"))[(5, 0)]
    choices = [pick.Choice("fs_cold", outcome, 0, 0), pick.Choice(CORNER, pick.outcomes(CORNER, table())[(0, 0)], 0, 0)]
    checks = calibrate.form_checks(choices, tmp_path, calibrate.TIMES, 2, 2)
    start = "signoff sim signoff/sram6t.toml rcrt --corner"
    assert commands == [
        f"{start} fs_cold --samples 2 --at sound=0 --at full=1 --at code=5 --at tap=0 --at r_open=10000000.0 -j 2 "
        "--out RUNS/fs_cold/sound_0_full_1_code_5_tap_0",
        f"{start} fs_cold --samples 2 --at sound=0 --at full=1 --at code=4 --at tap=3 --at r_open=10000000.0 -j 2 "
        "--out RUNS/fs_cold/sound_0_full_1_code_4_tap_3",
        f"{start} tt --samples 2 --at sound=0 --at full=1 --at code=0 --at tap=0 --at r_open=10000000.0 -j 2 "
        "--out RUNS/tt/sound_0_full_1_code_0_tap_0",
        f"{start} fs_cold --samples 2 --at sound=0 --at full=0 --at code=5 --at tap=0 --at r_open=10000000.0 -j 2 "
        "--out RUNS/fs_cold/sound_0_full_0_code_5_tap_0",
        f"{start} fs_cold --samples 2 --at sound=0 --at full=0 --at code=4 --at tap=3 --at r_open=10000000.0 -j 2 "
        "--out RUNS/fs_cold/sound_0_full_0_code_4_tap_3",
        f"{start} tt --samples 2 --at sound=0 --at full=0 --at code=0 --at tap=0 --at r_open=10000000.0 -j 2 "
        "--out RUNS/tt/sound_0_full_0_code_0_tap_0"]
    assert [(check.setting, check.role) for check in checks["fs_cold"]] == [((5, 0), "chosen"), ((4, 3), "edge")]
    assert [(check.setting, check.role) for check in checks[CORNER]] == [((0, 0), "chosen")]
    assert checks["fs_cold"][0].vdd_mv == pytest.approx(1080.0) and checks["fs_cold"][0].within

    # a second round leaves out the settings checked already
    commands.clear()
    again = calibrate.form_checks(choices, tmp_path / "again", calibrate.TIMES, 2, 2,
                                  checked={"fs_cold": checks["fs_cold"][:1]})
    assert [command.split("--out ")[1] for command in commands] == [
        "RUNS/again/fs_cold/sound_0_full_1_code_4_tap_3", "RUNS/again/tt/sound_0_full_1_code_0_tap_0",
        "RUNS/again/fs_cold/sound_0_full_0_code_4_tap_3", "RUNS/again/tt/sound_0_full_0_code_0_tap_0"]
    assert [check.setting for check in again["fs_cold"]] == [(4, 3)]


# WHOLE CALIBRATION FROM A FOLDER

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
            str(tmp_path / "candidates.csv"), "--runs", str(tmp_path / "runs"), "--faults", str(tmp_path / "faults")]


OUTPUTS = ("codes.toml", "shmoo.png", "table.csv", "report.md", "candidates.csv", "faults")


def test_nominal_pick_from_folder(tmp_path, capsys):
    write_shmoo(tmp_path / "shmoo", table(flips=every_tap(4)[1:], errors={(7, 0, 1)}))
    assert calibrate.main(["--from", str(tmp_path / "shmoo"), "--corners", CORNER, "--samples", "0",
                           *outputs(tmp_path)]) == 0
    committed = (tmp_path / "table.csv").read_text().splitlines()
    assert committed[0].startswith("# Generated by python3 -m buds.calibrate --from") and len(committed) == 75
    assert committed[1] == "# times write_ns=20.0 settle_ns=250.0 precharge_ns=15.0 stress_ns=5.0 read_ns=5.0"
    assert not (tmp_path / "codes.toml").exists() and not (tmp_path / "report.md").exists()
    assert not (tmp_path / "faults").exists()
    assert (tmp_path / "shmoo.png").stat().st_size > 0
    assert (tmp_path / "shmoo" / "settings.md").read_text().splitlines()[2].startswith("| tt | 4 | 2 | 540 |")
    assert "tt,7,0,1,error," in (tmp_path / "shmoo" / "shmoo.csv").read_text()
    assert "misses: none" in capsys.readouterr().out


def shmoo_table(tmp_path, tt=None, ss_cold=None):
    """The shmoo table of tt (code 3 taps 1 to 3 and code 5 taps 1 to 3 flip the weak CUT) and ss_cold (code 4
    taps 2 and 3 flip it, and code 7 tap 1 upsets a ratio cell), written where --from-table reads it."""
    found = {**table(**(tt or dict(flips=every_tap(3)[1:] + every_tap(5)[1:]))),
             **table(corner="ss_cold", **(ss_cold or dict(flips=every_tap(4)[2:], upsets={(7, 1, 0): 1})))}
    report.write_csv(tmp_path / "shmoo.csv", found, "test", calibrate.TIMES)
    return found


# one sound sample flips at tt code 3 tap 2, which leaves code 5 tap 2 as the pick
CHANGED = {(CORNER, 3, 2): {"holds": {7: -1000.0}}}


def write_sample_runs(folder, found, names, count=40, changed=CHANGED, full=None, short=None, fresh=None):
    """Sample runs at every setting that the sample step runs, both forms of the form check at the settings of full
    and fresh draws at the settings given, every sample holding unless changed, full, short or fresh
    ({(corner, code, tap): options of sample_runs.write}) say otherwise."""
    calibrate.write_times(folder / "times.toml", calibrate.TIMES, "test")
    seeds = runs.expected_seeds(count)
    for name in names:
        for code, tap in pick.sample_settings(pick.outcomes(name, found)):
            sample_runs.write(calibrate.sample_folder(folder, name, code, tap), name, code, tap, seeds,
                              **(changed or {}).get((name, code, tap), {}))
    for (name, code, tap), options in (full or {}).items():
        sample_runs.write(calibrate.sample_folder(folder, name, code, tap, at=calibrate.FULL), name, code, tap,
                          seeds, full=1, **options)
        sample_runs.write(calibrate.sample_folder(folder, name, code, tap, at=calibrate.SHORT), name, code, tap,
                          seeds, full=0, **(short or {}).get((name, code, tap), {}))
    for (name, code, tap), options in (fresh or {}).items():
        sample_runs.write(calibrate.sample_folder(folder, name, code, tap, 3), name, code, tap,
                          runs.expected_seeds(20, 3), **options)


def calibration(tmp_path, *extra, corners="tt,ss_cold"):
    return calibrate.main(["--from-table", str(tmp_path / "shmoo.csv"), "--corners", corners, "--from-runs",
                           *extra, *outputs(tmp_path)])


# the chosen settings and their weak-side edges
CHECKS = {(CORNER, 5, 2): {}, (CORNER, 5, 1): {}, ("ss_cold", 4, 3): {}, ("ss_cold", 4, 2): {}}


def test_calibration_from_table_and_runs(tmp_path):
    found = shmoo_table(tmp_path)
    fresh = {(CORNER, 5, 2): {"holds": {30005: 450.0}, "flips": {30007: 200.0}}, ("ss_cold", 4, 3): {}}
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"], full=CHECKS, fresh=fresh)
    assert calibration(tmp_path, "--fresh-samples", "20", "--fresh-seed", "3") == 0
    _, settings = rcrt.read_codes(tmp_path / "codes.toml")
    assert (settings[CORNER].code, settings[CORNER].tap) == (5, 2)
    # ss_cold has candidates at code 4 taps 2 and 3 only, tied at one tap of margin on one side: the longer tap
    assert (settings["ss_cold"].code, settings["ss_cold"].tap) == (4, 3)
    entry = rcrt.tomllib.loads((tmp_path / "codes.toml").read_text())["corners"][CORNER]
    assert {key: entry[key] for key in ("samples", "escapes", "overkill", "margin_weak", "margin_sound")} == {
        "samples": 40, "escapes": 0, "overkill": 0, "margin_weak": 1, "margin_sound": 1}
    text = (tmp_path / "report.md").read_text()
    assert "| tt | 3 | 2 | candidate | 900 | 0 of 40 | 1 of 40 | 0 | 0 | 1 | 1 |" in text
    assert "| tt | 5 | 2 | 30001 to 30020 | 1 of 20 | 1 of 20 | 0 | 0 | 38 of 40 |" in text
    assert "| ss_cold | 4 | 3 | chosen | 40 | none | 0 | 0 |" in text
    assert "| ss_cold | 4 | 2 | edge | 40 | none | 0 | 0 |" in text
    assert "misses: none" in text
    assert not (tmp_path / "table.csv").exists()
    candidates = (tmp_path / "candidates.csv").read_text().splitlines()
    assert candidates[0].startswith("# Generated by python3 -m buds.calibrate --from-table")
    settings_run = sum(len(pick.sample_settings(pick.outcomes(name, found))) for name in (CORNER, "ss_cold"))
    assert len(candidates) == 2 + settings_run + 2 + 2 * len(CHECKS)
    low = (tmp_path / "faults" / "code_too_low.patch").read_text()
    assert low.startswith("Deliberate test bug, generated by python3 -m buds.calibrate --from-table")
    assert "-code = 5\n+code = 4\n" in low
    assert report.fault_patch("ratio_overwritten", (tmp_path / "codes.toml").read_text(), found) == \
        (tmp_path / "faults" / "ratio_overwritten.patch").read_text()
    assert (tmp_path / "shmoo.png").stat().st_size > 0


def test_fault_corners_from_the_same_table(tmp_path):
    found = shmoo_table(tmp_path)
    write_sample_runs(tmp_path / "runs", found, [CORNER], full={(CORNER, 5, 2): {}, (CORNER, 5, 1): {}})
    # ss_cold is not calibrated, so it needs an entry in the codes file to be moved by ratio_overwritten
    (tmp_path / "codes.toml").write_text(report.codes_text(calibrate.TIMES, {"ss_cold": {"code": 4, "tap": 2}},
                                                           "earlier"))
    assert calibration(tmp_path, corners=CORNER) == 0
    assert list(rcrt.read_codes(tmp_path / "codes.toml")[1]) == [CORNER, "ss_cold"]
    assert "+code = 7\n+tap = 1\n" in (tmp_path / "faults" / "ratio_overwritten.patch").read_text()


def test_fault_corners_needed_when_simulating():
    options = calibrate.argparse.Namespace(from_table=None, source=None)
    with pytest.raises(runs.CalibrationError, match="the fault patches are checked on the shmoo of ss_cold"):
        calibrate.fault_table({}, [CORNER], options)


def nothing_written(tmp_path):
    return not any((tmp_path / name).exists() for name in OUTPUTS)


def test_fault_check_stops_the_calibration(tmp_path, capsys):
    # every code below 5 flips the weak CUT at tt tap 2 but fails the sound CUT, so no lower code at tap 2 is too low
    found = shmoo_table(tmp_path, tt=dict(flips=[setting for code in range(6) for setting in every_tap(code)[1:]],
                                          holds={setting: -900.0 for setting in every_tap(0, 1, 2, 4)}))
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"], full=CHECKS)
    assert calibration(tmp_path) == 1
    assert "code_too_low would not fail: every code below 5 at tt tap 2 flips" in capsys.readouterr().err
    assert nothing_written(tmp_path)


def test_ratio_fault_check_stops_the_calibration(tmp_path, capsys):
    found = shmoo_table(tmp_path, ss_cold=dict(flips=every_tap(4)[2:]))
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"], full=CHECKS)
    assert calibration(tmp_path) == 1
    assert "ratio_overwritten would not fail" in capsys.readouterr().err
    assert nothing_written(tmp_path)


@pytest.mark.parametrize("setting", [(5, 2), (5, 1)], ids=["chosen", "edge"])
def test_caught_in_the_form_check_is_an_escape_everywhere(tmp_path, setting):
    # Every setting then has an escape and no margin, so the pick moves to code 5 tap 1, whose edge, tap 0, is
    # checked in a second round.
    found = shmoo_table(tmp_path)
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"],
                      full={**CHECKS, (CORNER, *setting): {"pre": {11: 320.0}}, (CORNER, 5, 0): {}})
    assert calibration(tmp_path) == 0
    entry = rcrt.tomllib.loads((tmp_path / "codes.toml").read_text())["corners"][CORNER]
    assert entry["escapes"] == 1 and entry["miss"].startswith("no holding candidate")
    assert (entry["code"], entry["tap"]) == (5, 1)
    caught = f"seed 11 caught by the write (pre_stress 320 mV) in the full form at code 5 tap {setting[1]}"
    assert caught in entry["miss"]
    text = (tmp_path / "report.md").read_text()
    role = "chosen" if setting == (5, 2) else "edge"
    assert (f"| tt | 5 | {setting[1]} | {role} | 40 | seed 11 caught by the write (pre_stress 320 mV) | 0 | 1 | "
            "+830.00 (seed 11) |") in text
    assert "- seed 11: flip in the short form, caught in the full form" in text
    assert "| tt | 5 | 0 | edge | 40 | none | 0 | 0 |" in text


def test_moved_pick_without_its_form_check_stops(tmp_path, capsys):
    found = shmoo_table(tmp_path)
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"],
                      full={**CHECKS, (CORNER, 5, 2): {"pre": {11: 320.0}}})
    assert calibration(tmp_path) == 1
    assert "tt/sound_0_full_1_code_5_tap_0/spec/values.csv: no values file" in capsys.readouterr().err
    assert nothing_written(tmp_path)


def test_form_departure_goes_into_the_codes_file(tmp_path, capsys):
    found = shmoo_table(tmp_path)
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"], full=CHECKS,
                      short={("ss_cold", 4, 2): {"pre": {seed: 1180.0 for seed in range(1, 41)}}})
    assert calibration(tmp_path) == 0
    _, settings = rcrt.read_codes(tmp_path / "codes.toml")
    assert (settings["ss_cold"].code, settings["ss_cold"].tap) == (4, 3)
    assert settings["ss_cold"].miss == (
        "form check at code 4 tap 2 (edge): pre_stress differs by +30.00 mV (short minus full) at seed 1, over the "
        "2 mV tolerance; sign-off's weak samples at this corner rest on a short form that does not match the full "
        "sequence")
    assert settings[CORNER].miss is None
    assert "| ss_cold | 4 | 2 | edge | 40 | none | 0 | 0 | +30.00 (seed 1) |" in (tmp_path / "report.md").read_text()
    assert "- ss_cold (code 4, tap 3): form check at code 4 tap 2 (edge)" in capsys.readouterr().out


@pytest.mark.parametrize("form", ["full", "short"])
def test_form_check_without_figures_stops(tmp_path, capsys, form):
    found = shmoo_table(tmp_path)
    broken = {(CORNER, 5, 1): {"weak_skip": tuple(range(1, 41))}}
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"], short=broken if form == "short" else None,
                      full={**CHECKS, **(broken if form == "full" else {})})
    assert calibration(tmp_path) == 1
    assert (f"tt: no weak sample of the form check in the {form} form at code 5 tap 1 gave figures"
            in capsys.readouterr().err)
    assert nothing_written(tmp_path)


def test_form_check_missing_stops(tmp_path, capsys):
    found = shmoo_table(tmp_path)
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"], full=CHECKS)
    shutil.rmtree(calibrate.sample_folder(tmp_path / "runs", "ss_cold", 4, 2, at=calibrate.SHORT))
    assert calibration(tmp_path) == 1
    assert "sound_0_full_0_code_4_tap_2/spec/values.csv: no values file" in capsys.readouterr().err
    assert nothing_written(tmp_path)


def test_sample_runs_at_other_times(tmp_path):
    found = shmoo_table(tmp_path)
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"], full=CHECKS)
    calibrate.write_times(tmp_path / "runs" / "times.toml", {**calibrate.TIMES, "stress_ns": 20.0}, "test")
    assert calibration(tmp_path) == 1
    assert nothing_written(tmp_path)


def test_sample_runs_of_another_draw_fail(tmp_path):
    found = shmoo_table(tmp_path)
    write_sample_runs(tmp_path / "runs", found, [CORNER, "ss_cold"], count=41, full=CHECKS)
    (tmp_path / "codes.toml").write_text("# committed\n")
    assert calibration(tmp_path) == 1
    assert (tmp_path / "codes.toml").read_text() == "# committed\n"
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("broken", ["no folder", "no output", "every run failed"])
def test_failed_shmoo_leaves_the_codes_file(tmp_path, broken):
    codes = tmp_path / "codes.toml"
    codes.write_text("# committed\n")
    folder = tmp_path / "shmoo"
    if broken != "no folder":
        write_shmoo(folder, table(errors=set((code, tap, sound) for code in pick.CODES for tap in pick.TAPS
                                             for sound in pick.SOUND)))
    if broken == "no output":
        (folder / f"{CORNER}.log").unlink()
    assert calibrate.main(["--from", str(folder), "--corners", CORNER, *outputs(tmp_path)]) == 1
    assert codes.read_text() == "# committed\n"
    assert not (tmp_path / "table.csv").exists()
    assert not (tmp_path / "shmoo.png").exists()
