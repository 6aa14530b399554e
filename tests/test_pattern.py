import os
import re
import shutil
import subprocess
import sys

import pytest

from buds import corners, ngspice, netlist, pattern, search, sizing
from buds.blocks import COLUMNS, ROWS, ports

CASES = sizing.ROOT / "tests" / "cases" / "pattern"
BENCH = sizing.ROOT / "benches" / "pattern.sp"
ARRAY = sizing.ROOT / "build" / "netlist" / "array8x8.spice"
VDD = 1.2


def case_folder(tmp_path, name):
    """A run folder holding the case as the bench's sample file."""
    shutil.copyfile(CASES / f"{name}.dat", tmp_path / pattern.SAMPLES)
    return tmp_path


def figures(tmp_path, name, vdd=VDD):
    return pattern.figures(case_folder(tmp_path, name), vdd)


def expected_bit(name, row, column):
    """The bit that a pattern of that name holds at a cell, with 1 for Q high."""
    return {"all 0": 0, "all 1": 1, "checkerboard": (row + column) % 2,
            "inverse checkerboard": 1 - (row + column) % 2}[name]


# CASES THAT READ

def test_good_run():
    samples = pattern.read_samples(CASES / "good.dat", VDD)
    assert len(samples) == 256
    assert sum(sample.bit for sample in samples) == 128


def test_good_figures(tmp_path):
    assert figures(tmp_path, "good") == {"failures": 0, "smallest_differential": pytest.approx(300)}


@pytest.mark.parametrize("number, place, margin_mv", [(0, (0, 0), -50), (1, (3, 5), -120), (2, (6, 1), -20), (3, (7, 7), -200)])
def test_one_wrong_bit_in_each_pattern(tmp_path, number, place, margin_mv):
    assert figures(tmp_path, f"wrong_in_pattern{number}") == {"failures": 1, "smallest_differential": pytest.approx(margin_mv)}
    wrong = [sample for sample in pattern.read_samples(CASES / f"wrong_in_pattern{number}.dat", VDD) if sample.wrong]
    assert [(sample.pattern, sample.row, sample.column) for sample in wrong] == [(number, *place)]


def test_wrong_bits_in_every_pattern(tmp_path):
    assert figures(tmp_path, "wrong_in_every_pattern") == {"failures": 4, "smallest_differential": pytest.approx(-200)}


def test_zero_differential_is_a_failure(tmp_path):
    assert figures(tmp_path, "zero_differential") == {"failures": 1, "smallest_differential": 0}


def test_least_positive_differential_is_no_read(tmp_path):
    assert figures(tmp_path, "least_just_positive") == {"failures": 1, "smallest_differential": pytest.approx(0.01)}


@pytest.mark.parametrize("name, failures", [("sense_just_under", 1), ("sense_just_over", 0)])
def test_sense_threshold(tmp_path, name, failures):
    assert pattern.SENSE_V == 0.05
    assert figures(tmp_path, name)["failures"] == failures


def test_dead_cell_fails_every_pattern(tmp_path):
    wrong = [sample for sample in pattern.read_samples(CASES / "dead_cell.dat", VDD) if sample.wrong]
    assert [(sample.pattern, sample.row, sample.column) for sample in wrong] == [(p, 3, 2) for p in range(4)]


def test_write_just_over_half_the_supply_reads(tmp_path):
    assert figures(tmp_path, "write_just_over")["failures"] == 0


@pytest.mark.parametrize("name, bit", [("least_first", 0), ("least_last", 1)])
def test_smallest_in_both_orders(tmp_path, name, bit):
    found = figures(tmp_path, name)
    assert found == {"failures": 0, "smallest_differential": pytest.approx(110)}
    least = min(pattern.read_samples(CASES / f"{name}.dat", VDD), key=lambda sample: sample.differential)
    assert least.bit == bit


# FILES THAT FAIL

@pytest.mark.parametrize("name, message", [
    ("truncated_line", "has 4 fields"),
    ("truncated_rows", "200 reads, not 256"),
    ("nan", "read is nan"),
    ("garbled", "'-0.3x' is not a number"),
    ("missing_pattern", "192 reads, not 256; no sample of checkerboard"),
    ("duplicate", "is given twice"),
    ("extra_read", "row 8 is not one of 0 to 7"),
    ("wrong_header", "header"),
    ("weak_write", "left only 0.410 V"),
    ("write_just_under", "left only 0.599 V across the bitlines, under 0.600 V"),
    ("empty", "empty"),
    ("one_value", "row 2 column 3 was written 1 in every pattern"),
])
def test_damaged_files_fail(tmp_path, name, message):
    with pytest.raises(pattern.PatternError, match=re.escape(message)):
        figures(tmp_path, name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pattern.PatternError, match="no such file"):
        pattern.figures(tmp_path, VDD)


def test_write_level_follows_the_supply(tmp_path):
    # 1.199 V across the bitlines is no full write at 3 V.
    with pytest.raises(pattern.PatternError, match="left only 1.199 V"):
        figures(tmp_path, "good", vdd=3.0)


# POST SCRIPT

def post(folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "buds.pattern"], cwd=sizing.ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_both_figures(tmp_path):
    done = post(case_folder(tmp_path, "wrong_in_pattern1"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 1", "smallest_differential = -120.00"]


@pytest.mark.parametrize("name", ["truncated_rows", "nan", "missing_pattern"])
def test_post_exits_nonzero(tmp_path, name):
    done = post(case_folder(tmp_path, name))
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("buds.pattern: ")


def test_post_without_run_folder_exits_nonzero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "buds.pattern"], cwd=sizing.ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2


# BENCH AROUND A STAND-IN ARRAY
# Each bitline is a plain capacitor, and each cell a switch from its wordline to a resistor that discharges BLB for a
# stored 1 or BL for a stored 0. The stand-in holds a fixed triangle, not what was written, so its reads show which
# row and column the deck sampled. The whole bench runs in about a second.

def stored(row, column):
    return 1 if column <= row else 0


def stand_in():
    names = ports("array8x8")
    lines = [f".subckt array8x8 {' '.join(names)}", ".model stand_in_switch sw vt=0.6 vh=0.1 ron=1 roff=1e12"]
    lines += [f"c{line} {line} VSS 2f" for line in names[:2 * COLUMNS]]
    for row in range(ROWS):
        for column in range(COLUMNS):
            line = f"BLB{column}" if stored(row, column) else f"BL{column}"
            lines += [f"s{row}_{column} {line} n{row}_{column} WL{row} VSS stand_in_switch", f"r{row}_{column} n{row}_{column} VSS 30k"]
    return "\n".join(lines + [".ends"])


def bench_deck(body_change=None):
    body = "\n".join(ngspice.bench_body(BENCH))
    if body_change:
        changed = body_change(body)
        assert changed != body
        body = changed
    # The bench prints nothing itself, so the run is given one line to parse.
    body = body.replace(".endc", 'echo "sampled = 1"\n.endc')
    return "\n".join(["* pattern bench around a stand-in array", stand_in(), body, ".end"])


def test_bench_writes_and_reads_every_cell(tmp_path):
    result = ngspice.run("stand_in", bench_deck(), tmp_path, expected=("sampled",))
    samples = pattern.read_samples(result.folder / pattern.SAMPLES, VDD)
    for sample in samples:
        assert sample.bit == expected_bit(pattern.PATTERNS[sample.pattern], sample.row, sample.column)
        assert (sample.read > 0.1) == bool(stored(sample.row, sample.column))
        assert (sample.read < -0.1) == (not stored(sample.row, sample.column))


def test_bench_that_stops_early_fails(tmp_path):
    deck = bench_deck(lambda body: body.replace("tran $&t_step $&t_stop", "tran $&t_step 20n"))
    with pytest.raises(ngspice.NgspiceError, match="the transient stopped at 2E-08 s"):
        ngspice.run("stopped", deck, tmp_path, expected=("sampled",))


# READ DIFFERENTIAL AGAINST THE HAND ESTIMATE
# The reduced deck is the bench with the array and timing unchanged, run through the eight writes of the all 0
# pattern and the read of row 0, sampled where the bench samples it. The hand estimate is
# dV = I_read * t_read / C_bl, with t_read the wordline's full-height width up to the sample. The rising edge is left
# out, because while the wordline rises the access device's channel and overlap kick the bitline up by about as much
# as the cell draws in that time. At tt the bitline ends near 0.35 V. The simulated drop is then about 13% under the
# estimate, against 9% when sampled halfway through the pulse, so the drop is still close to linear.

READ_CONTROL = """.control
set num_threads=1
let stop = 9 * t_cycle
tran $&t_step $&stop 0 $&t_cycle
let at = 8 * t_cycle + t_read_sample
meas tran bl_read find v(bl0) at=$&at
meas tran blb_read find v(blb0) at=$&at
.endc"""
UNITS = {"p": 1e-12, "n": 1e-9}
KIT_FACTORS_AT_TT = ("sw_func_nsd_pw_cj", "sw_func_tox_lv_ratio")  # corner scalings of the cap parameters, 1 at tt


def bench_timing():
    """{name: s} of the bench's times, as its .param lines give them."""
    found = {}
    for name, value in re.findall(r"^\.param (t_\w+)=([0-9.]+[pn])$", BENCH.read_text(), re.M):
        found[name] = float(value[:-1]) * UNITS[value[-1]]
    assert "t_read" in found, f"{BENCH} states no t_read in ps or ns"
    return found


def access_bin(w_um, l_um):
    """{parameter: value} of the kit's nlowvt_model bin for a device, cap parameters scaled as at tt."""
    text = (corners.kit_library().parent / "continuous" / "models_fet.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__nfet_01v8_lvt ")
    body = text[start:text.index(".ends sky130_fd_pr__nfet_01v8_lvt", start)]
    for block in body.split(".model ")[1:]:
        values = {}
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", block.replace("\n+", " ")):
            values[key.lower()] = value
        size_m = {key: float(values[key]) for key in ("lmin", "lmax", "wmin", "wmax")}
        if size_m["lmin"] <= l_um * 1e-6 < size_m["lmax"] and size_m["wmin"] <= w_um * 1e-6 < size_m["wmax"]:
            return {key: _at_tt(values[key]) for key in ("cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs", "pbs",
                                                          "pbsws", "pbswgs", "cgdo")}
    raise AssertionError(f"no nlowvt_model bin holds W = {w_um} um, L = {l_um} um")


def _at_tt(value):
    scaled = re.fullmatch(r"\{\s*([-+0-9.eE]+)\s*[*/]\s*(\w+)\s*\}", value)
    if scaled:
        assert scaled[2] in KIT_FACTORS_AT_TT, f"{value} is scaled by a factor that is not 1 at tt"
        return float(scaled[1])
    return float(value)


def bitline_capacitance(chosen, vdd):
    """C_bl (F) of the schematic array: junction and overlap of the eight access drains on a bitline.

    Each drain has the area junction (AD), the field sidewall (PD less the gate edge) and the gate-edge sidewall,
    at the reverse bias of the precharged bitline, and the gate-drain overlap to its wordline. The schematic netlist
    has no wire, so the wire term is zero here.
    """
    access = chosen.access
    model = access_bin(access.w_um, access.l_um)
    area_m2 = access.w_um * netlist.DIFFUSION_UM * 1e-12
    field_m = 2 * netlist.DIFFUSION_UM * 1e-6 + access.w_um * 1e-6  # PD = 2 (W + 0.29 um), less one gate edge W
    edge_m = access.w_um * 1e-6

    def junction(zero_bias, built_in, grading):
        return zero_bias * (1 + vdd / built_in) ** -grading

    drain = (junction(model["cjs"] * area_m2, model["pbs"], model["mjs"])
             + junction(model["cjsws"] * field_m, model["pbsws"], model["mjsws"])
             + junction(model["cjswgs"] * edge_m, model["pbswgs"], model["mjswgs"])
             + model["cgdo"] * edge_m)
    return ROWS * drain


@pytest.fixture(scope="module")
def read_current_tt(tmp_path_factory):
    corner = corners.get("tt")
    result = ngspice.run("iread", search.bench_deck("iread", sizing.load(), corner), tmp_path_factory.mktemp("iread"),
                         expected=("read_current",))
    return result.values["read_current"] * 1e-6


def test_bitline_capacitance_parts():
    # A slip of the units of AD, PD or the overlap would move C_bl by a large factor.
    capacitance = bitline_capacitance(sizing.load(), VDD)
    assert 1.5e-15 < capacitance < 3.5e-15


def test_read_differential_against_hand(tmp_path, read_current_tt):
    if not ARRAY.is_file():
        pytest.fail(f"{ARRAY} is missing; run make netlists")
    corner = corners.get("tt")
    body = "\n".join(ngspice.bench_body(BENCH))
    reduced = body[:body.index(".control")] + READ_CONTROL
    deck = "\n".join(["* one read of the pattern bench", ARRAY.read_text(), reduced, *corners.model_lines(corner), ".end"])
    result = ngspice.run("one_read", deck, tmp_path, expected=("bl_read", "blb_read"))
    simulated = result.values["blb_read"] - result.values["bl_read"]

    hand = read_current_tt * bench_timing()["t_read"] / bitline_capacitance(sizing.load(), corner.vdd)
    assert simulated == pytest.approx(hand, rel=0.25)
