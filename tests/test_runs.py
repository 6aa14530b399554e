import pytest

import sample_runs
from buds import calibrate, rcrt, runs, sizing

CORNER = "tt"
CODE, TAP = 4, 1
SEEDS = runs.expected_seeds(5)
WHERE = f"{CORNER} code={CODE}.0 r_open={sample_runs.R_OPEN} tap={TAP}.0"
HELD = f"good_held,{WHERE} sample 1,1100.0,mV,layout"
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
    assert rows == [("good_held", (CORNER, parameters, 1), 1100.0, "mV"),
                    ("weak_detected", (CORNER, parameters, None), -900.0, "mV")]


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
], ids=["garbled", "no unit", "nan", "schematic", "where"])
def test_values_bad_row(tmp_path, row, message):
    with pytest.raises(runs.CalibrationError, match=message):
        runs.read_values(values(tmp_path, HELD, row))


# SAMPLES

def written(folder, seeds=SEEDS, **options):
    return sample_runs.write(folder, CORNER, CODE, TAP, seeds, **options)


def read(folder, seeds=SEEDS, code=CODE):
    return runs.read_samples(folder, CORNER, code, TAP, seeds)


def test_samples_hold(tmp_path):
    run = read(written(tmp_path, holds={3: 900.0}))
    assert run.holds and run.failing == {} and run.errors == []
    assert run.worst == (3, 900.0)


def test_sample_flips(tmp_path):
    run = read(written(tmp_path, holds={2: -1000.0}))
    assert not run.holds
    assert run.failing == {2: "flipped (-1000 mV)"}
    assert run.errors == []


def test_sample_undecided(tmp_path):
    run = read(written(tmp_path, holds={2: 120.0}))
    assert run.failing == {2: "undecided (120 mV)"}


def test_sample_upsets_ratio_cell(tmp_path):
    run = read(written(tmp_path, upsets={4: 1}))
    assert run.failing == {4: "1 ratio cells upset"}


def test_missing_sample_is_error(tmp_path):
    run = read(written(tmp_path, skip=(3,)))
    assert not run.holds
    assert run.errors == [3]
    assert "no good_held value for sample 3" in run.failing[3]


def test_sample_without_run_folder(tmp_path):
    run = read(written(tmp_path, values_only=(3,)))
    assert run.errors == [3]
    assert run.failing[3] == "no run folder"


def test_log_differs_from_values(tmp_path):
    written(tmp_path)
    log, = (tmp_path / "spec" / "rcrt").glob("*_sample_2/command.log")
    edit(log, "good_hold = 1100\n", "good_hold = 1000\n")
    run = read(tmp_path)
    assert run.errors == [2]
    assert "good_hold = 1000 mV, but values.csv has 1100 mV" in run.failing[2]


def test_samples_of_another_seed(tmp_path):
    written(tmp_path, seeds=runs.expected_seeds(40))
    with pytest.raises(runs.CalibrationError, match="not among the seeds expected, 30001 to 30040"):
        read(tmp_path, seeds=runs.expected_seeds(40, seed=3))


def test_extra_sample(tmp_path):
    written(tmp_path, seeds=runs.expected_seeds(41))
    with pytest.raises(runs.CalibrationError, match="samples 41 are not among"):
        read(tmp_path, seeds=runs.expected_seeds(40))


def test_values_of_another_code(tmp_path):
    written(tmp_path)
    with pytest.raises(runs.CalibrationError, match="in a run of tt code 5 tap 1"):
        read(tmp_path, code=5)


def test_hold_in_volts(tmp_path):
    written(tmp_path)
    edit(tmp_path / "spec" / "values.csv", "sample 2,1100.0,mV", "sample 2,1.1,V")
    with pytest.raises(runs.CalibrationError, match="good_held in V, not mV"):
        read(tmp_path)


def test_hold_twice(tmp_path):
    written(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text() + f"good_held,{WHERE} sample 2,1100.0,mV,layout\n")
    with pytest.raises(runs.CalibrationError, match="twice at sample 2"):
        read(tmp_path)


@pytest.mark.parametrize("holds, worst", [
    ({2: 600.0, 5: 700.0}, (2, 600.0)),
    ({5: 600.0, 2: 700.0}, (5, 600.0)),
    ({5: 600.0, 2: 600.0}, (2, 600.0)),
], ids=["seed 2 lower", "seed 5 lower", "equal"])
def test_worst(tmp_path, holds, worst):
    assert read(written(tmp_path, holds=holds)).worst == worst


@pytest.mark.parametrize("weak, flips", [(900.0, True), (-900.0, False)])
def test_weak_flips(tmp_path, weak, flips):
    run = read(written(tmp_path, weak=weak))
    assert run.weak.error is None
    assert run.weak_flips is flips


def test_weak_row_missing(tmp_path):
    written(tmp_path)
    edit(tmp_path / "spec" / "values.csv", f"weak_detected,{WHERE},900.0,mV,layout\n", "")
    run = read(tmp_path)
    assert run.weak.error == "0 weak_detected values for the weak CUT in values.csv"
    assert not run.weak_flips
    assert run.holds


# SHMOO TABLE

def table(corner=CORNER, errors=()):
    return {(corner, code, tap, sound): runs.Run({}, "run failed: rcrt: ngspice stopped")
            if (code, tap, sound) in errors else runs.Run(runs.parse_log(sample_runs.log(code, tap, sound)))
            for code in rcrt.CODES for tap in rcrt.TAPS for sound in (0, 1)}


def shmoo(folder, found=None):
    path = folder / "shmoo.csv"
    calibrate.write_csv(path, found or table(), "make shmoo", TIMES)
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


# A REAL RUN

def test_signoff_sim_output():
    folder = sizing.ROOT / "tests" / "fixtures" / "signoff_sim" / "ss_cold_code_4_tap_2"
    found = runs.read_samples(folder, "ss_cold", 4, 2, runs.expected_seeds(40))
    assert found.holds and found.weak_flips and not found.errors
    assert found.weak.figures["weak_flip"] == pytest.approx(1079.81)
    assert found.runs[1].figures["bl_level"] == pytest.approx(338.171)
