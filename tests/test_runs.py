import pytest

import sample_runs
from buds import pick, rcrt, report, runs, sizing

CORNER = "tt"
CODE, TAP = 4, 1
SEEDS = runs.expected_seeds(5)
WHERE = f"{CORNER} code={CODE}.0 r_open={sample_runs.R_OPEN} tap={TAP}.0"
WEAK_WHERE = f"{CORNER} code={CODE}.0 r_open={sample_runs.R_OPEN} sound=0 tap={TAP}.0"
HELD = f"good_held,{WHERE} sample 1,1100.0,mV,layout"
AT = {"r_open": 1e7}
TIMES = dict(zip(rcrt.TIME_KEYS, (2.0, 1.0, 13.0, 4.0, 2.5)))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# SEEDS

def test_seeds_from_one():
    assert runs.expected_seeds(3) == (1, 2, 3)


def test_seeds_of_a_seed_block():
    assert runs.expected_seeds(2, seed=3) == (30001, 30002)


# VALUES FILE

def values(folder, *rows):
    path = folder / "values.csv"
    path.write_text("\n".join([",".join(runs.VALUES_HEADER), *rows]) + "\n")
    return path


def test_values_read(tmp_path):
    rows = runs.read_values(values(tmp_path, HELD, f"weak_detected,{WHERE},-900.0,mV,layout"))
    parameters = {"code": 4.0, "r_open": 1e7, "tap": 1.0}
    assert rows == [runs.Value("good_held", f"{WHERE} sample 1", CORNER, parameters, 1, 1100.0, "mV"),
                    runs.Value("weak_detected", WHERE, CORNER, parameters, None, -900.0, "mV")]
    assert rows[0].folder == f"tt_code_4.0_r_open_{sample_runs.R_OPEN}_tap_1.0_sample_1"


def test_values_without_file(tmp_path):
    with pytest.raises(runs.CalibrationError, match="no values file"):
        runs.read_values(tmp_path / "values.csv")


def test_values_wrong_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit\n{HELD}\n")
    with pytest.raises(runs.CalibrationError, match="the first line is not"):
        runs.read_values(path)


def test_values_truncated(tmp_path):
    path = values(tmp_path, HELD)
    path.write_text(path.read_text() + f"good_held,{WHERE} sample 2,11")
    with pytest.raises(runs.CalibrationError, match="line 3 has 3 fields, not 5"):
        runs.read_values(path)


@pytest.mark.parametrize("row, message", [
    (f"good_held,{WHERE} sample 1,11OO.0,mV,layout", "line 3: could not convert"),
    (f"good_held,{WHERE} sample 1,1100.0,,layout", "has no unit"),
    (f"good_held,{WHERE} sample 1,nan,mV,layout", "no finite number"),
    (f"good_held,{WHERE} sample 1,1100.0,mV,schematic", "simulated on the schematic netlist"),
    (f"good_held,{CORNER} code 4 tap 1,1100.0,mV,layout", "is not 'corner name=value"),
    (f"weak_detected_mc,{WEAK_WHERE} sample 1,-nan,mV,layout", "no finite number"),
], ids=["garbled", "no unit", "nan", "schematic", "where", "weak nan"])
def test_values_bad_row(tmp_path, row, message):
    with pytest.raises(runs.CalibrationError, match=message):
        runs.read_values(values(tmp_path, HELD, row))


# SAMPLES

def written(folder, seeds=SEEDS, **options):
    return sample_runs.write(folder, CORNER, CODE, TAP, seeds, **options)


def read(folder, seeds=SEEDS, code=CODE, at=AT):
    return runs.read_samples(folder, CORNER, code, TAP, seeds, at)


def test_samples_read(tmp_path):
    run = read(written(tmp_path, holds={3: 900.0}, flips={2: 313.4}))
    assert sorted(run.sound) == sorted(run.weak) == list(SEEDS) == list(run.seeds)
    assert run.sound[3].figures["good_hold"] == 900.0 and run.sound[3].figures["sound"] == 1
    assert run.weak[2].figures["weak_flip"] == 313.4 and run.weak[2].figures["sound"] == 0
    assert run.nominal.figures["weak_flip"] == 900.0
    assert not any(sample.error for sample in [*run.sound.values(), *run.weak.values(), run.nominal])


def test_weak_sample_caught_by_the_write(tmp_path):
    run = read(written(tmp_path, pre={4: 300.0}))
    assert run.weak[4].figures["pre_stress"] == 300.0 and run.weak[4].figures["weak_flip"] == 300.0


@pytest.mark.parametrize("kind, options", [("sound", dict(skip=(3,))), ("weak", dict(weak_skip=(3,)))])
def test_missing_sample_is_error(tmp_path, kind, options):
    run = read(written(tmp_path, **options))
    assert getattr(run, kind)[3].error == (f"no {'good_held' if kind == 'sound' else 'weak_detected_mc'} value for "
                                           f"sample 3 in values.csv")
    other = run.weak if kind == "sound" else run.sound
    assert not other[3].error


def test_sample_without_run_folder(tmp_path):
    run = read(written(tmp_path, values_only=(3,)))
    assert run.sound[3].error == "no run folder"


@pytest.mark.parametrize("kind, old, new, message", [
    ("sound", "good_hold = 1100\n", "good_hold = 1000\n", "good_hold = 1000 mV, but values.csv has 1100 mV"),
    ("weak", "weak_flip = 900\n", "weak_flip = 800\n", "weak_flip = 800 mV, but values.csv has 900 mV"),
    ("weak", "sound = 0\n", "sound = 1\n", "printed code 4, tap 1, sound 1 for code 4, tap 1, sound 0"),
    ("weak", "bl_end = 398.4\n", "bl_end 398.4\n", "is not 'name = value'"),
    ("weak", "cpu_s = 8.4\n", "", "no cpu_s"),
], ids=["sound log", "weak log", "weak log of a sound CUT", "garbled weak log", "truncated weak log"])
def test_log_differs_from_values(tmp_path, kind, old, new, message):
    written(tmp_path)
    folder = "_sample_2" if kind == "sound" else "_sound_0_tap_1.0_sample_2"
    log, = [path for path in (tmp_path / "spec" / "rcrt").glob("*/command.log")
            if path.parent.name.endswith(folder) and ("sound_0" in path.parent.name) == (kind == "weak")]
    edit(log, old, new)
    run = read(tmp_path)
    assert message in getattr(run, kind)[2].error
    assert not getattr(run, kind)[1].error


@pytest.mark.parametrize("row", ["good_held", "weak_detected_mc"])
def test_samples_of_another_seed(tmp_path, row):
    written(tmp_path, seeds=runs.expected_seeds(40))
    path = tmp_path / "spec" / "values.csv"
    # only the one row's samples come from the other draw
    lines = [line.replace(" sample ", " sample 3000") if line.startswith(row) else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(runs.CalibrationError, match="samples 30001, 30002, 30003, 30004, 30005 are not among the "
                                                     "seeds expected, 1 to 40"):
        read(tmp_path, seeds=runs.expected_seeds(40))


def test_extra_sample(tmp_path):
    written(tmp_path, seeds=runs.expected_seeds(41))
    with pytest.raises(runs.CalibrationError, match="samples 41 are not among"):
        read(tmp_path, seeds=runs.expected_seeds(40))


def test_values_of_another_code(tmp_path):
    written(tmp_path)
    with pytest.raises(runs.CalibrationError, match="in a run of tt code=5 tap=1 r_open=1e"):
        read(tmp_path, code=5)


def test_values_of_another_open(tmp_path):
    written(tmp_path)
    with pytest.raises(runs.CalibrationError, match="values of tt code=4.0 r_open=10000000.0 tap=1.0 in a run"):
        read(tmp_path, at={"r_open": 1e6})


@pytest.mark.parametrize("old, new, message", [
    ("sample 2,1100.0,mV", "sample 2,1.1,V", "good_held in V, not mV"),
    (f"weak_detected_mc,{WEAK_WHERE} sample 2,900.0,mV", f"weak_detected_mc,{WEAK_WHERE} sample 2,0.9,V",
     "weak_detected_mc in V, not mV"),
    (f"weak_detected_mc,{WEAK_WHERE} sample 2,", f"weak_detected_mc,{WHERE} sample 2,",
     "weak_detected_mc of a sound CUT"),
    (f"good_held,{WHERE} sample 2,", f"good_held,{WEAK_WHERE} sample 2,", "good_held of a weak CUT"),
    (f"weak_detected_mc,{WEAK_WHERE} sample 2,", f"weak_detected_mc,{WEAK_WHERE},",
     "weak_detected_mc without a sample"),
    (f"good_held,{WHERE} sample 2,", f"good_held,{WHERE.replace('r_open', 'full=1.0 r_open')} sample 2,",
     "values of tt code=4.0 full=1.0"),
], ids=["hold in volts", "flip in volts", "weak row of a sound CUT", "sound row of a weak CUT", "no sample",
        "full form"])
def test_bad_sample_row(tmp_path, old, new, message):
    written(tmp_path)
    edit(tmp_path / "spec" / "values.csv", old, new)
    with pytest.raises(runs.CalibrationError, match=message):
        read(tmp_path)


@pytest.mark.parametrize("row, where", [("good_held", WHERE), ("weak_detected_mc", WEAK_WHERE)])
def test_sample_twice(tmp_path, row, where):
    written(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text() + f"{row},{where} sample 2,1100.0,mV,layout\n")
    with pytest.raises(runs.CalibrationError, match=f"{row} twice at sample 2"):
        read(tmp_path)


def test_nominal_row_missing(tmp_path):
    written(tmp_path)
    edit(tmp_path / "spec" / "values.csv", f"weak_detected,{WHERE},900.0,mV,layout\n", "")
    run = read(tmp_path)
    assert run.nominal.error == "0 weak_detected values for the nominal weak CUT in values.csv"
    assert not run.weak[1].error


# FULL FORM

def test_full_form_read(tmp_path):
    written(tmp_path, full=True, flips={2: -700.0}, pre={3: 250.0})
    run = read(tmp_path, at={**AT, "sound": 0, "full": 1})
    assert run.sound == {}
    assert run.weak[2].figures["weak_flip"] == -700.0
    assert run.weak[3].figures["pre_stress"] == 250.0
    assert run.nominal.figures["weak_flip"] == 900.0


def test_full_form_read_as_the_short_form_fails(tmp_path):
    written(tmp_path, full=True)
    with pytest.raises(runs.CalibrationError, match="values of tt code=4.0 full=1.0"):
        read(tmp_path)


def test_short_form_of_the_form_check_read(tmp_path):
    written(tmp_path, full=0, pre={2: 1148.0})
    run = read(tmp_path, at={**AT, "sound": 0, "full": 0})
    assert run.sound == {} and run.weak[2].figures["pre_stress"] == 1148.0
    with pytest.raises(runs.CalibrationError, match="values of tt code=4.0 full=0.0 r_open=10000000.0 sound=0.0"):
        read(tmp_path, at={**AT, "sound": 0, "full": 1})


@pytest.mark.parametrize("name", pick.STATE_FIGURES)
@pytest.mark.parametrize("full", [0, 1])
def test_state_figure_missing_from_a_log_fails(tmp_path, name, full):
    written(tmp_path, full=full)
    log, = (tmp_path / "spec" / "rcrt").glob("*_sample_2/command.log")
    lines = [line for line in log.read_text().splitlines() if not line.startswith(f"{name} =")]
    log.write_text("\n".join(lines) + "\n")
    run = read(tmp_path, at={**AT, "sound": 0, "full": full})
    assert run.weak[2].error.endswith(f"no {name}")
    check = pick.FormCheck(CODE, TAP, "edge", run, run, 1200.0)
    assert check.errors == {"full-form weak sample 2": run.weak[2].error, "short-form weak sample 2": run.weak[2].error}


def test_short_form_read_as_the_full_form_fails(tmp_path):
    written(tmp_path)
    with pytest.raises(runs.CalibrationError, match="values of tt code=4.0 r_open=10000000.0 tap=1.0 in a run"):
        read(tmp_path, at={**AT, "sound": 0, "full": 1})


# SHMOO TABLE

def table(corner=CORNER, errors=()):
    return {(corner, code, tap, sound): runs.Run({}, "run failed: rcrt: ngspice stopped")
            if (code, tap, sound) in errors else runs.Run(runs.parse_log(sample_runs.log(code, tap, sound)))
            for code in rcrt.CODES for tap in rcrt.TAPS for sound in (0, 1)}


def shmoo(folder, found=None):
    path = folder / "shmoo.csv"
    report.write_csv(path, found or table(), "make shmoo", TIMES)
    return path


def rewrite(path, change):
    """The table with the row of code 4, tap 1, sound 0 replaced by the lines that change gives for it."""
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{CORNER},4,1,0,"))
    lines[index:index + 1] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_round_trip(tmp_path):
    found = table(errors={(4, 1, 0)})
    assert runs.read_table(shmoo(tmp_path, found), [CORNER]) == (TIMES, found)


def test_table_skips_corners_not_named(tmp_path):
    path = shmoo(tmp_path, {**table("ss_cold"), **table()})
    assert runs.read_table(path, [CORNER])[1] == table()


def test_table_without_times(tmp_path):
    path = shmoo(tmp_path)
    edit(path, "# times ", "# design ")
    with pytest.raises(runs.CalibrationError, match="0 '# times' lines"):
        runs.read_table(path, [CORNER])


def test_table_missing_run(tmp_path):
    path = rewrite(shmoo(tmp_path), lambda line: [])
    with pytest.raises(runs.CalibrationError, match=r"1 runs missing, the first \('tt', 4, 1, 0\)"):
        runs.read_table(path, [CORNER])


def garble(line):
    fields = line.split(",")
    fields[5] = "0.9V"
    return [",".join(fields)]


@pytest.mark.parametrize("change, message", [
    (garble, "weak_flip = 0.9V is no number"),
    (lambda line: [line.rsplit(",", 3)[0]], "has 14 fields, not 17"),
    (lambda line: [line, line], r"repeats \('tt', 4, 1, 0\)"),
    (lambda line: [line.replace(",ok,", ",maybe,")], "neither ok nor error"),
    (lambda line: [line.replace(",ok,", ",error,")], "error without a reason"),
], ids=["garbled", "few fields", "duplicate", "neither", "no reason"])
def test_table_bad_row(tmp_path, change, message):
    path = rewrite(shmoo(tmp_path), change)
    with pytest.raises(runs.CalibrationError, match=message):
        runs.read_table(path, [CORNER])


# REAL RUNS
FIXTURES = sizing.ROOT / "tests" / "fixtures" / "signoff_sim"


def test_signoff_sim_output_without_weak_samples():
    # an earlier signoff sim, before the weak_detected_mc row, so every weak sample is missing
    found = runs.read_samples(FIXTURES / "ss_cold_code_4_tap_2", "ss_cold", 4, 2, runs.expected_seeds(40), AT)
    assert not any(run.error for run in found.sound.values())
    assert found.nominal.figures["weak_flip"] == pytest.approx(1079.81)
    assert found.sound[1].figures["bl_level"] == pytest.approx(338.171)
    assert found.weak[1].error == "no weak_detected_mc value for sample 1 in values.csv"
    assert all(run.error for run in found.weak.values())


def test_signoff_sim_output_with_weak_samples():
    # signoff sim signoff/sram6t.toml rcrt --corner ss_cold --samples 2 --at code=4 --at tap=1
    # --at r_open=10000000.0 -j 1, the weak samples in the weak short form
    found = runs.read_samples(FIXTURES / "ss_cold_code_4_tap_1", "ss_cold", 4, 1, runs.expected_seeds(2), AT)
    assert found.nominal.figures["weak_flip"] == pytest.approx(245.877)
    assert [found.weak[seed].figures["weak_flip"] for seed in (1, 2)] == pytest.approx([221.515, 1079.9])
    assert found.weak[1].figures["pre_stress"] == pytest.approx(1072.13)
    assert [found.sound[seed].figures["good_hold"] for seed in (1, 2)] == [1080.0, 1080.0]
    assert found.weak[1].figures["bl_level"] == pytest.approx(found.sound[1].figures["bl_level"], abs=0.01)


def test_signoff_sim_output_of_the_full_form():
    # signoff sim signoff/sram6t.toml rcrt --corner ss_cold --samples 2 --at sound=0 --at full=1 --at code=4
    # --at tap=1 --at r_open=10000000.0 -j 1, where the good_held values repeat the weak samples
    folder = FIXTURES / "ss_cold_sound_0_full_1_code_4_tap_1"
    found = runs.read_samples(folder, "ss_cold", 4, 1, runs.expected_seeds(2), {**AT, "sound": 0, "full": 1})
    assert found.sound == {}
    assert [found.weak[seed].figures["weak_flip"] for seed in (1, 2)] == pytest.approx([221.811, 1079.9])
    assert found.nominal.figures["weak_flip"] == pytest.approx(245.877)
    short = runs.read_samples(FIXTURES / "ss_cold_code_4_tap_1", "ss_cold", 4, 1, runs.expected_seeds(2), AT)
    check = pick.FormCheck(4, 1, "chosen", found, short, 1080.0)
    assert check.outcome_differences == [] and check.within
    # the weak short form is the limit of an endless settle, so its Q starts the stress a little higher
    assert check.largest["pre_stress"] == (1, pytest.approx(0.19, abs=0.01))
    with pytest.raises(runs.CalibrationError, match="values of ss_cold code=4.0 full=1.0 r_open=10000000.0 sound=0.0"):
        runs.read_samples(folder, "ss_cold", 4, 1, runs.expected_seeds(2), AT)
