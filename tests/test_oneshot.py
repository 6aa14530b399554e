import os
import subprocess

import pytest

from buds import blocks, corners, drawing, equations, ngspice, oneshot, pulse, sizing, steps

BENCH = sizing.ROOT / "benches" / "pulse.sp"


def netlist(tmp_path_factory, name):
    folder = tmp_path_factory.mktemp(f"netlist_{name}")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    subprocess.run(["xschem", "--rcfile", str(drawing.XSCHEM / "xschemrc"), "-n", "-s", "-q", "-x",
                    "--tcl", "set top_is_subckt 1", "-o", str(folder), "-N", f"{name}.spice",
                    str(drawing.XSCHEM / f"{name}.sch")],
                   cwd=sizing.ROOT, check=True, capture_output=True, env={**os.environ, "HOME": str(home)})
    return (folder / f"{name}.spice").read_text()


@pytest.fixture(scope="module")
def oneshot_netlist(tmp_path_factory):
    return netlist(tmp_path_factory, "oneshot")


def bench_deck(cells, corner_name, change=None):
    body = "\n".join(ngspice.bench_body(BENCH))
    if change:
        changed = change(body)
        assert changed != body
        body = changed
    # The bench prints nothing itself, so the run is given one line to parse.
    body = body.replace(".endc", 'echo "written = 1"\n.endc')
    corner = corners.get(corner_name)
    return "\n".join(["* pulse bench on the schematic", cells, body, *corners.model_lines(corner), ".end"])


def bench_figures(cells, folder, corner_name, change=None):
    result = ngspice.run("pulse", bench_deck(cells, corner_name, change), folder, expected=("written",))
    return pulse.figures(result.folder, corners.get(corner_name).vdd)


@pytest.fixture(scope="module")
def at_tt(oneshot_netlist, tmp_path_factory):
    return bench_figures(oneshot_netlist, tmp_path_factory.mktemp("bench"), "tt")


# BENCH

def test_bench_gives_four_pulses_in_tap_order(at_tt):
    assert at_tt["pulses"] == 4
    widths = [at_tt[f"width_tap{tap}"] for tap in range(4)]
    assert widths == sorted(widths)


def test_bench_that_stops_early_fails(oneshot_netlist, tmp_path):
    deck = bench_deck(oneshot_netlist, "tt", lambda body: body.replace("tran $&t_step $&t_stop", "tran $&t_step 50n"))
    with pytest.raises(ngspice.NgspiceError, match="the transient stopped at 5E-08 s"):
        ngspice.run("stopped", deck, tmp_path, expected=("written",))


@pytest.mark.parametrize("ramp, count", [("1n", 5), ("10n", 4)])
def test_supply_ramp_at_ss_cold(oneshot_netlist, tmp_path, ramp, count):
    # With the supply up in 1 ns PULSEB crosses half supply about 150 ps after VDD arrives, which the post script
    # counts as a power-up pulse. From a 10 ns ramp on PULSEB is up before the supply. The bench ramps in 100 ns.
    found = bench_figures(oneshot_netlist, tmp_path, "ss_cold",
                          lambda body: body.replace(".param t_ramp=100n", f".param t_ramp={ramp}"))
    assert found["pulses"] == count


# HAND ESTIMATE
# The hand estimate sums the chain, the tap inverter with the multiplexer's nodes, the multiplexer's Elmore delay and
# the difference between the output path's trailing and leading edges, each edge at the effective drive current of
# the fitted devices. It came out at 309 ps against 354 ps simulated at tt on the bench's load.

def test_tap0_width_against_hand_estimate(at_tt, tmp_path):
    corner = corners.get("tt")
    fits = equations.fit_corners([corner], oneshot.keys(), tmp_path, workers=1)[corner.name]
    hand = oneshot.tap0_width_ps(fits, corner.vdd)
    assert hand == pytest.approx(at_tt["width_tap0"], rel=0.3)


def test_pulseb_load_counts_the_eight_drivers():
    gates = sum(oneshot.gate_ff(device) for device in oneshot.LOAD_GATES)
    assert oneshot.node_ff("PULSEB") == pytest.approx(gates + oneshot.LOAD_WIRE_FF + oneshot.junction_ff(
        blocks.ONESHOT["MNO2"]) + oneshot.junction_ff(blocks.ONESHOT["MPO2"]))
    assert 50 < gates < 70


# RETRIGGER
# On the schematic one-shot, with 60 fF on PULSEB, the chain and the taps recover within about 3 ns of TRIG's fall at
# ss_cold, and tap 3 recovers last. The extracted one-shot in rcrt_column recovers more slowly (below).
RETRIGGER = """* second pulse after a short TRIG low
xdut trig vdd vdd pulseb vdd vss oneshot
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtrig trig 0 pwl(0 0 1n 0 1.03n {{vdd}} 3n {{vdd}} 3.03n 0 {second} 0 {second_edge} {{vdd}})
cload pulseb vss 60f
.control
set wr_singlescale
tran 2p {stop}
wrdata pulseb.dat v(pulseb)
echo "written = 1"
.endc
"""


def retrigger(cells, folder, gap_ns):
    """Widths in ps of the pulses of two TRIG edges gap_ns apart at ss_cold, in order."""
    corner = corners.get("ss_cold")
    second = 3.03 + gap_ns
    deck = "\n".join([RETRIGGER.format(second=f"{second}n", second_edge=f"{second + 0.03}n", stop=f"{second + 3}n"),
                      cells, *corners.model_lines(corner), ".end"])
    result = ngspice.run(f"retrigger_{gap_ns}", deck, folder, expected=("written",))
    samples = [[float(word) for word in line.split()] for line in (result.folder / "pulseb.dat").read_text().splitlines()]
    edges = pulse.crossings([sample[0] for sample in samples], [sample[1] for sample in samples], corner.vdd / 2)
    falls = [time for time, sense in edges if sense < 0]
    rises = [time for time, sense in edges if sense > 0]
    return [1e12 * (rise - fall) for fall, rise in zip(falls, rises)]


def test_retrigger_after_5_ns_low_gives_the_full_width(oneshot_netlist, tmp_path):
    first, second = retrigger(oneshot_netlist, tmp_path, 5)
    assert second == pytest.approx(first, rel=0.01)


def test_retrigger_after_1_ns_low_gives_no_full_pulse(oneshot_netlist, tmp_path):
    widths = retrigger(oneshot_netlist, tmp_path, 1)
    assert len(widths) == 1 or widths[1] < 0.9 * widths[0]


# RETRIGGER ON THE EXTRACTED COLUMN
# The extracted rcrt_column at tap 3, the longest, fires three TRIG edges, the second after 5 ns of TRIG low and
# the third after 10 ns. The test prints the three widths on RWL0 and holds the third to the first.
COLUMN_RETRIGGER = """* rcrt_column RWL0 over three TRIG edges at tap 3
xcolumn bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 trig vdd vdd vdd vdd vss rcrt_column
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtrig trig 0 pwl({points})
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
.control
set wr_singlescale
tran 2p {stop}n
wrdata rwl.dat v(xcolumn.rwl0)
echo "written = 1"
.endc
"""
RETRIGGER_LOWS_NS = (5, 10)


def trig_points(lows_ns):
    """pwl points of TRIG: low for 1 ns, then 2 ns high before each low time of lows_ns and after the last."""
    points, time = ["0 0"], 1.0
    for low in (*lows_ns, None):
        points += [f"{time:g}n 0", f"{time + 0.03:g}n {{vdd}}", f"{time + 2:g}n {{vdd}}", f"{time + 2.03:g}n 0"]
        if low is not None:
            time += 2.03 + low
    return " ".join(points), time + 5


def high_widths(times, values, level):
    """Widths in ps of the high pulses through the level, in order."""
    edges = pulse.crossings(times, values, level)
    return [1e12 * (fall - rise) for (rise, sense), (fall, _) in zip(edges, edges[1:]) if sense > 0]


def test_trig_points_space_the_edges():
    points, stop = trig_points((5, 10))
    assert points.startswith("0 0 1n 0 1.03n {vdd} 3n {vdd} 3.03n 0 8.03n 0 8.06n {vdd}")
    assert "20.06n 0 20.09n {vdd} 22.06n {vdd} 22.09n 0" in points and stop == pytest.approx(25.06)


@pytest.mark.parametrize("values, widths", [([0, 1, 1, 0, 0, 1, 0], [2, 1]), ([1, 0, 1, 1, 0, 0, 0], [2])])
def test_high_widths_pair_each_rise_with_the_next_fall(values, widths):
    assert high_widths([float(time) for time in range(7)], values, 0.5) == pytest.approx([1e12 * w for w in widths])


@pytest.mark.parametrize("corner_name", list(corners.load()))
def test_retrigger_on_the_extracted_column(extraction, tmp_path, corner_name):
    corner = corners.get(corner_name)
    points, stop = trig_points(RETRIGGER_LOWS_NS)
    deck = "\n".join([COLUMN_RETRIGGER.format(points=points, stop=f"{stop:g}"), extraction,
                      *corners.model_lines(corner), ".end"])
    result = ngspice.run("column_retrigger", deck, tmp_path, expected=("written",))
    samples = [[float(word) for word in line.split()] for line in (result.folder / "rwl.dat").read_text().splitlines()]
    widths = high_widths([sample[0] for sample in samples], [sample[1] for sample in samples], corner.vdd / 2)
    print(f"{corner_name} tap 3 RWL0 widths from rest, then after TRIG low of "
          f"{', '.join(f'{low} ns' for low in RETRIGGER_LOWS_NS)}: {', '.join(f'{width:.1f}' for width in widths)} ps")
    assert len(widths) == 3
    assert widths[2] == pytest.approx(widths[0], rel=0.001)


# THE PULSE ON RWL
# The bench loads PULSEB with the drivers' input devices only. In the column the RWL pulse is what the ratio cells
# see, so it is compared with the bench's width for the same tap.
COLUMN = """* rcrt_column pulse on RWL0
xcolumn bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 trig {t0} {t1} vdd vdd vss rcrt_column
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtrig trig 0 pwl(0 0 1n 0 1.03n {{vdd}})
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
.control
tran 2p 3n
meas tran rise when v(xcolumn.rwl0)={{vdd/2}} rise=1
meas tran fall when v(xcolumn.rwl0)={{vdd/2}} fall=1
let width = 1e12 * (fall - rise)
echo "rwl_ps = $&width"
.endc
"""


@pytest.mark.parametrize("tap", [0, 3])
def test_rwl_width_in_the_column_follows_the_bench(at_tt, tmp_path_factory, tap):
    cells = netlist(tmp_path_factory, "rcrt_column")
    levels = {0: "0", 1: "vdd"}
    deck = "\n".join([COLUMN.format(t0=levels[tap & 1], t1=levels[tap >> 1]), cells,
                      *corners.model_lines(corners.get("tt")), ".end"])
    found = ngspice.run("column", deck, tmp_path_factory.mktemp("column"), expected=("rwl_ps",)).values
    assert found["rwl_ps"] == pytest.approx(at_tt[f"width_tap{tap}"], rel=0.08)


# LADDER

@pytest.mark.parametrize("levels, gap", [([0.70, 0.65, 0.55, 0.52], (0.10, 0.65, 0.55)),
                                         ([0.70, 0.60, 0.55, 0.52], (0.10, 0.70, 0.60)),
                                         ([0.52, 0.55, 0.65, 0.70], (0.10, 0.65, 0.55))])
def test_largest_gap_wherever_it_falls(levels, gap):
    assert oneshot.largest_gap(levels, 0.6) == pytest.approx(gap)


def test_levels_outside_the_window_do_not_count():
    # The window at a 0.6 V flip level runs from 0.7 down to 0.3 V.
    assert oneshot.largest_gap([0.72, 0.69, 0.61, 0.31, 0.29], 0.6) == pytest.approx((0.30, 0.61, 0.31))


def test_too_few_levels_in_the_window():
    with pytest.raises(oneshot.LadderError, match="1 levels"):
        oneshot.largest_gap([0.9, 0.5, 0.1], 0.6)


def test_ladder_needs_a_known_corner():
    with pytest.raises(SystemExit):
        oneshot.main(["--corners", "tt,nokit_cold"])


def test_ladder_deck_sets_the_code_and_the_tap():
    deck = oneshot.ladder_deck("", corners.get("tt"), 3, 2)
    assert "trig 0 vdd vdd vdd vss rcrt_column" in deck
    assert "v(xcolumn.xratio.xrow2.q)=0" in deck and "v(xcolumn.xratio.xrow3.qb)=0" in deck
    assert f"m={oneshot.LOAD_ROWS // 2}" in deck and oneshot.LOAD_ROWS == 112


# The ladder's maximum step at one point, ss_cold, code 4 and tap 3, against the same deck at a 1 ps maximum step
# (doc/steps.md).
def test_ladder_deck_keeps_level_and_width_against_a_1ps_step(tmp_path_factory):
    corner = corners.get("ss_cold")
    deck = oneshot.ladder_deck(netlist(tmp_path_factory, "rcrt_column"), corner, oneshot.MIDDLE_CODE, 3)
    decks = {"ladder": (deck, steps.ladder_figures)}
    found = steps.run_decks(decks, steps.LADDER_FIGURES, tmp_path_factory.mktemp("ladder"), 2)
    lines, passed = steps.report("ladder", corner, *found)
    assert passed, "\n".join(lines)


def test_column_takes_the_extracted_oneshot():
    column = "* column\n.subckt oneshot TRIG T0 T1 PULSEB VDD VSS\nXMNI1 a b c d m\n.ends\n.subckt other A\n.ends\n"
    extracted = "* extracted\n.subckt oneshot TRIG T0 T1 PULSEB VDD VSS\nX0 e f g h m\nC0 e f 1f\n.ends oneshot\n"
    joined = oneshot.with_oneshot(column, extracted)
    assert "X0 e f g h m" in joined and "XMNI1" not in joined and ".subckt other A" in joined


def test_column_without_a_oneshot_is_refused():
    with pytest.raises(oneshot.LadderError, match="one oneshot subcircuit"):
        oneshot.with_oneshot("* column\n.subckt other A\n.ends\n", ".subckt oneshot A\n.ends\n")
