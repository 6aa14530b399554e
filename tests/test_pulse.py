import math

import pytest

from buds import pulse

VDD = 1.2
RAMP = 100e-9
EDGE = 20e-12
STOP = 300e-9


def waveform(tmp_path, lows=(), glitches=(), powered=None, header="time v(pulseb) v(vdd)"):
    """A bench file: the supply ramps from 0 and PULSEB follows it, with low pulses (start, width between the
    half-supply crossings) and dips (start, lowest level in V)."""
    def supply(time):
        return VDD * min(time / RAMP, 1.0)

    points = [(0.0, 0.0, 0.0)]
    if powered is None:
        points.append((RAMP, VDD, VDD))
    elif powered + EDGE < RAMP:
        points += [(powered, 0.0, supply(powered)), (powered + EDGE, supply(powered + EDGE), supply(powered + EDGE)),
                   (RAMP, VDD, VDD)]
    else:
        points += [(RAMP, 0.0, VDD), (powered, 0.0, VDD), (powered + EDGE, VDD, VDD)]
    events = [(start, 0.0, width) for start, width in lows] + [(start, depth, 100e-12) for start, depth in glitches]
    for start, level, width in sorted(events):
        points += [(start, VDD, VDD), (start + EDGE, level, VDD), (start + width, level, VDD),
                   (start + width + EDGE, VDD, VDD)]
    points.append((STOP, VDD, VDD))
    lines = [header] + [f"{time:.6e} {pulseb:.6e} {supply:.6e}" for time, pulseb, supply in points]
    (tmp_path / pulse.WAVEFORM).write_text("\n".join(lines) + "\n")
    return tmp_path


def fires(widths_ps):
    return [(150e-9 + 20e-9 * index, width * 1e-12) for index, width in enumerate(widths_ps)]


# COUNTS

def test_no_pulse(tmp_path):
    assert pulse.figures(waveform(tmp_path), VDD) == {"pulses": 0}


def test_one_pulse(tmp_path):
    assert pulse.figures(waveform(tmp_path, fires([300])), VDD) == {"pulses": 1}


def test_two_pulses(tmp_path):
    assert pulse.figures(waveform(tmp_path, fires([300, 400])), VDD) == {"pulses": 2}


def test_five_pulses_give_no_widths(tmp_path):
    assert pulse.figures(waveform(tmp_path, fires([300, 350, 400, 450, 500])), VDD) == {"pulses": 5}


def test_four_pulses_give_the_tap_widths(tmp_path):
    found = pulse.figures(waveform(tmp_path, fires([310, 380, 460, 520])), VDD)
    assert found["pulses"] == 4
    assert [found[f"width_tap{tap}"] for tap in range(4)] == pytest.approx([310, 380, 460, 520], abs=0.01)
    assert found["tap_step_min"] == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("widths, least", [([300, 380, 430, 500], 50), ([300, 350, 430, 500], 50),
                                           ([300, 380, 450, 490], 40), ([300, 340, 420, 500], 40)])
def test_least_step_wherever_it_falls(tmp_path, widths, least):
    assert pulse.figures(waveform(tmp_path, fires(widths)), VDD)["tap_step_min"] == pytest.approx(least, abs=0.01)


@pytest.mark.parametrize("widths, greatest", [([300, 330, 350, 380], 1.1), ([300, 320, 352, 380], 1.1),
                                              ([300, 320, 345, 379.5], 1.1)])
def test_greatest_ratio_wherever_it_falls(tmp_path, widths, greatest):
    assert pulse.figures(waveform(tmp_path, fires(widths)), VDD)["tap_ratio_max"] == pytest.approx(greatest, abs=1e-4)


def test_widths_out_of_order_give_a_negative_step(tmp_path):
    assert pulse.figures(waveform(tmp_path, fires([300, 450, 400, 500])), VDD)["tap_step_min"] == pytest.approx(-50)


# HALF SUPPLY

def test_glitch_short_of_half_supply_is_no_pulse(tmp_path):
    found = pulse.figures(waveform(tmp_path, fires([300, 380, 460, 520]), glitches=[(200e-9, VDD / 2 + 0.005)]), VDD)
    assert found["pulses"] == 4


def test_glitch_just_through_half_supply_is_a_pulse(tmp_path):
    found = pulse.figures(waveform(tmp_path, fires([300, 380, 460, 520]), glitches=[(200e-9, VDD / 2 - 0.005)]), VDD)
    assert found == {"pulses": 5}


def test_crossings_are_interpolated():
    assert pulse.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.25) == [(0.25, 1), (1.75, -1)]


def test_sample_on_the_level_belongs_to_its_side():
    assert pulse.crossings([0.0, 1.0, 2.0, 3.0], [1.0, 0.5, 1.0, 0.0], 0.5) == [(2.5, -1)]


# POWER-UP

@pytest.mark.parametrize("powered, count", [(RAMP * pulse.SUPPLY_UP - EDGE, 0), (RAMP * pulse.SUPPLY_UP + 10e-12, 1),
                                           (RAMP + 1e-9, 1)])
def test_output_low_once_the_supply_is_up_is_a_pulse(tmp_path, powered, count):
    # The output crosses half supply half an edge after it starts to rise.
    assert pulse.figures(waveform(tmp_path, powered=powered), VDD) == {"pulses": count}


def test_output_high_from_the_start_is_an_error(tmp_path):
    folder = waveform(tmp_path)
    text = (folder / pulse.WAVEFORM).read_text().replace("0.000000e+00 0.000000e+00 0.000000e+00",
                                                          "0.000000e+00 1.200000e+00 0.000000e+00")
    (folder / pulse.WAVEFORM).write_text(text)
    with pytest.raises(pulse.PulseError, match="starts at"):
        pulse.figures(folder, VDD)


def test_open_pulse_at_the_end_counts_without_widths(tmp_path):
    folder = waveform(tmp_path, fires([300, 380, 460]))
    with (folder / pulse.WAVEFORM).open("a") as file:
        file.write(f"{STOP + 1e-9:.6e} 0 {VDD}\n")
    found = pulse.figures(folder, VDD)
    assert found == {"pulses": 4}


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(pulse.PulseError, match="no such file"):
        pulse.figures(tmp_path, VDD)


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("v(pulseb)", "v(pulse)"), "header"),
    (lambda text: text.replace("3.000000e-07 1.200000e+00 1.200000e+00", "3.000000e-07 1.2oo 1.2"), "not three numbers"),
    (lambda text: text.replace("3.000000e-07 1.200000e+00 1.200000e+00", "3.000000e-07 1.2"), "fields"),
    (lambda text: text.replace("3.000000e-07 1.200000e+00 1.200000e+00", "3.000000e-07 nan 1.2"), "holds"),
    (lambda text: text.replace("3.000000e-07", "1.000000e-09"), "back in time"),
])
def test_garbled_file(tmp_path, change, message):
    folder = waveform(tmp_path)
    (folder / pulse.WAVEFORM).write_text(change((folder / pulse.WAVEFORM).read_text()))
    with pytest.raises(pulse.PulseError, match=message):
        pulse.figures(folder, VDD)


def test_supply_that_never_comes_up(tmp_path):
    with pytest.raises(pulse.PulseError, match="never reaches"):
        pulse.figures(waveform(tmp_path), VDD * 1.1)


# POST SCRIPT

def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(waveform(tmp_path, fires([310, 380, 460, 520]))))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulse.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "pulses = 4"
    assert lines[1:] == ["width_tap0 = 310.0", "width_tap1 = 380.0", "width_tap2 = 460.0", "width_tap3 = 520.0",
                         "tap_step_min = 60.0", "tap_ratio_max = 1.2258"]


def test_main_fails_without_four_pulses(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(waveform(tmp_path, fires([310, 380, 460]))))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert pulse.main() == 1
    assert capsys.readouterr().out == "pulses = 3\n"


def test_main_needs_the_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pulse.main() == 2


def test_widths_are_finite_only_for_closed_pulses():
    assert math.isnan(pulse.Pulse(1e-9, math.nan).width_ps)
