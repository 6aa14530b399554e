import math

import numpy as np
import pytest
from scipy.special import expit

from buds import contrast, corners, pulse, sizing, steps

# MAXIMUM STEP OF A DECK

def test_max_step_is_added_to_a_tran_line_without_one():
    assert steps.with_max_step("* t\n.control\ntran 20p 16.1n\n.endc") == "* t\n.control\ntran 20p 16.1n 0 1p\n.endc"


def test_max_step_replaces_the_one_given():
    deck = ".control\ntran $&t_step $&t_stop 0 $&t_max\nlet last = 1\n.endc"
    assert steps.with_max_step(deck) == ".control\ntran $&t_step $&t_stop 0 1p\nlet last = 1\n.endc"


def test_repeated_tran_line_is_capped_in_both_passes():
    deck = ".control\ntran 10p 31n 0 100p\nalterparam inverse=1\nreset\ntran 10p 31n 0 100p\n.endc"
    assert steps.with_max_step(deck).count("tran 10p 31n 0 1p") == 2


def test_max_step_can_be_taken_out():
    assert steps.with_max_step("tran 20p 16.1n 0 200p", None) == "tran 20p 16.1n"


@pytest.mark.parametrize("deck", ["* no transient\nop", "tran 20p", "tran 1p 2n\ntran 1p 3n"])
def test_deck_without_one_tran_line_fails(deck):
    with pytest.raises(steps.StepError, match="tran lines"):
        steps.with_max_step(deck)


# COMPARISON

TOLERANCES = {"width_tap*": 1.0, "pulses": 0}


def test_figure_at_its_tolerance_is_within():
    found = steps.compare({"width_tap0": 901.0, "pulses": 4}, {"width_tap0": 900.0, "pulses": 4}, TOLERANCES)
    assert all(difference.within for difference in found)


@pytest.mark.parametrize("capped, reference", [(901.01, 900.0), (900.0, 901.01)])
def test_figure_just_past_its_tolerance_is_not_within(capped, reference):
    found = steps.compare({"width_tap0": capped}, {"width_tap0": reference}, TOLERANCES)
    assert not found[0].within


def test_count_that_moves_by_one_is_not_within():
    assert not steps.compare({"pulses": 5}, {"pulses": 4}, TOLERANCES)[0].within


def test_figure_that_is_not_a_number_is_not_within():
    assert not steps.compare({"width_tap0": math.nan}, {"width_tap0": 900.0}, TOLERANCES)[0].within


def test_figure_of_one_run_only_fails():
    with pytest.raises(steps.StepError, match="width_tap1"):
        steps.compare({"width_tap0": 900.0, "width_tap1": 950.0}, {"width_tap0": 900.0}, TOLERANCES)


def test_runs_without_figures_fail():
    with pytest.raises(steps.StepError, match="no figures"):
        steps.compare({}, {}, TOLERANCES)


@pytest.mark.parametrize("name, count", [("tap_step_min", 0), ("width_tap0", 2)])
def test_figure_without_exactly_one_tolerance_fails(name, count):
    tolerances = {"width_tap*": 1.0, "width_*": 2.0}
    with pytest.raises(steps.StepError, match=f"matches {count} tolerances"):
        steps.compare({name: 1.0}, {name: 1.0}, tolerances)


@pytest.mark.parametrize("first, second", [(0.5e-3, 0.9e-3), (0.9e-3, 0.5e-3)])
def test_worst_split_is_the_largest_difference_in_either_order(first, second):
    found = steps.compare({"weak.split_000": first, "weak.split_001": -second},
                          {"weak.split_000": 0.0, "weak.split_001": 0.0}, {"*.split_*": 1e-3})
    assert steps.worst(found).name == ("weak.split_000" if first > second else "weak.split_001")


def test_worst_puts_a_figure_that_is_not_a_number_first():
    found = steps.compare({"a": math.nan, "b": 5.0}, {"a": 0.0, "b": 0.0}, {"*": 1.0})
    assert steps.worst(found).name == "a"


# CONTRAST DECK AT ONE POINT
# Five copies of the weak cell under test at ss_cold around its flip level, as the search writes them, against the
# same deck with a 1 ps maximum step. The copies at 0.42 and 0.43 V end between the bars and move most.

def test_contrast_deck_keeps_every_split_at_ss_cold(tmp_path):
    corner = corners.get("ss_cold")
    grid = [0.40, 0.41, 0.42, 0.43, 0.44]
    decks = {"weak": (contrast.deck(sizing.load(), corner, True, grid=grid),
                      steps.contrast_figures(corner.vdd, True, len(grid)))}
    capped, reference, cpu = steps.run_decks(decks, (), tmp_path, 2)
    lines, passed = steps.report("contrast", corner, capped, reference, cpu)
    assert passed, "\n".join(lines)
    assert cpu["weak"][0] < cpu["weak"][1]


# PULSE POST SCRIPT AT A COARSE AND A FINE OUTPUT
# One waveform shape: PULSEB follows a 1 ns supply ramp and falls for four pulses of known width, each edge a
# logistic of 9 ps (about 40 ps from 10% to 90%, as the bench's edges at ss_cold). The fine output is sampled every
# 1 ps. The coarse one is sampled every 200 ps and every 10 ps within 100 ps of an edge, as the capped bench's steps
# are at its edges (1 to 12 ps). A third output, every 100 ps with each fall 30 ps past a sample, stands for a step
# that does not follow the edges.

VDD = 1.08
WIDTHS_PS = (917.4, 968.8, 991.3, 1054.2)
FALLS_NS = (2.0303, 5.0303, 8.0303, 11.0303)
EDGE_PS = 9.0
STOP_NS = 14.0


def shape(times):
    supply = VDD * np.clip(times / 1e-9, 0.0, 1.0)
    low = np.zeros_like(times)
    for fall_ns, width_ps in zip(FALLS_NS, WIDTHS_PS):
        fall, rise = fall_ns * 1e-9, fall_ns * 1e-9 + width_ps * 1e-12
        low += expit((times - fall) / (EDGE_PS * 1e-12)) - expit((times - rise) / (EDGE_PS * 1e-12))
    return supply * (1 - low), supply


def figures_at(times, folder):
    folder.mkdir()
    pulseb, supply = shape(times)
    lines = ["time v(pulseb) v(vdd)"] + [f"{time:.12e} {value:.12e} {level:.12e}"
                                         for time, value, level in zip(times, pulseb, supply)]
    (folder / pulse.WAVEFORM).write_text("\n".join(lines) + "\n")
    return pulse.figures(folder, VDD)


def fine_times():
    return np.arange(0, round(STOP_NS * 1e3) + 1) * 1e-12


def coarse_times():
    times = set(np.arange(0, STOP_NS * 1e-9, 200e-12))
    for fall_ns, width_ps in zip(FALLS_NS, WIDTHS_PS):
        for edge in (fall_ns * 1e-9, fall_ns * 1e-9 + width_ps * 1e-12):
            times.update(edge + np.arange(-100e-12, 100e-12, 10e-12) + 3.7e-12)
    return np.array(sorted(times))


def test_fine_output_gives_the_widths_of_the_shape(tmp_path):
    found = figures_at(fine_times(), tmp_path / "fine")
    assert found["pulses"] == 4
    for tap, width in enumerate(WIDTHS_PS):
        assert found[f"width_tap{tap}"] == pytest.approx(width, abs=0.05)


def test_coarse_output_at_the_edges_keeps_every_figure(tmp_path):
    found = steps.compare(figures_at(coarse_times(), tmp_path / "coarse"), figures_at(fine_times(), tmp_path / "fine"),
                          steps.TOLERANCES["pulse"])
    assert all(difference.within for difference in found), steps.worst(found)


def test_output_that_misses_the_edges_moves_a_width_past_the_tolerance(tmp_path):
    found = steps.compare(figures_at(np.arange(0, STOP_NS * 1e-9, 100e-12), tmp_path / "plain"), figures_at(fine_times(), tmp_path / "fine"),
                          steps.TOLERANCES["pulse"])
    moved = [difference.name for difference in found if not difference.within]
    assert "width_tap0" in moved


# INPUTS

def test_bench_without_its_extracted_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(steps, "EXTRACTED", tmp_path)
    with pytest.raises(steps.StepError, match="run make extract first"):
        steps.pulse_decks(corners.get("ss_cold"))


def test_rcrt_decks_run_every_form(tmp_path, monkeypatch):
    codes = tmp_path / "codes.toml"
    codes.write_text("[times]\nwrite_ns = 20.0\nsettle_ns = 250.0\nprecharge_ns = 15.0\nstress_ns = 5.0\n"
                     "read_ns = 5.0\n\n[corners.ss_cold]\ncode = 4\ntap = 2\n")
    monkeypatch.setenv("BUDS_CODES", str(codes))
    monkeypatch.setattr(steps, "FOLDER", tmp_path / "steps")
    decks = steps.rcrt_decks(corners.get("ss_cold"))
    titles = {name: deck.splitlines()[0] for name, (deck, _) in decks.items()}
    assert titles == {"weak_full": "* rcrt full form, code 4, tap 2",
                      "weak_short": "* rcrt weak short form, code 4, tap 2",
                      "sound": "* rcrt sound short form, code 4, tap 2"}
    for name, passes in (("weak_full", 1), ("weak_short", 1), ("sound", 2)):
        assert steps.with_max_step(decks[name][0]).count(" 0 1p\n") == passes


def test_unknown_deck_is_refused(capsys):
    with pytest.raises(SystemExit) as exit:
        steps.main(["nokit"])
    assert exit.value.code == 2 and "unknown deck nokit" in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert steps.main(["ladder", "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


# REPORT

def fake_run(capped_width):
    def run(kind, corner, folder, workers):
        return ({"pulse": {"pulses": 4, "width_tap0": capped_width}}, {"pulse": {"pulses": 4, "width_tap0": 900.0}},
                {"pulse": (2.0, 80.0)})
    return run


def test_report_marks_a_figure_past_its_tolerance():
    lines, passed = steps.report("pulse", corners.get("ss_cold"), *fake_run(901.5)("pulse", None, None, 1))
    assert not passed
    assert any("width_tap0" in line and "PAST TOLERANCE" in line for line in lines)
    assert "2.0 CPU s capped, 80.0 CPU s" in lines[0]


@pytest.mark.parametrize("width, code", [(900.5, 0), (901.5, 1)])
def test_study_exits_non_zero_past_a_tolerance(monkeypatch, capsys, width, code):
    monkeypatch.setattr(steps, "run", fake_run(width))
    assert steps.main(["pulse"]) == code
    assert ("moved past its tolerance" in capsys.readouterr().err) == bool(code)
