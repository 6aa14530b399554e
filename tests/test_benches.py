import re

import pytest

from buds import corners, equations, netlist, ngspice, search, sizing

RAMP_S = 1e-6
SLOW_RAMP_S = 10e-6
RAMP_DELAY_S = 10e-9
NODESET = ".nodeset v(xdut.q)={vdd*qhigh} v(xdut.qb)={vdd-vdd*qhigh}"
SWAPPED_NODESET = ".nodeset v(xdut.q)={vdd-vdd*qhigh} v(xdut.qb)={vdd*qhigh}"

# BOTH SIDES OF EACH BENCH
SIDES = {  # bench: figure, first side, second side, the worse of two
    "ncurve": ("write_margin", "write_margin_bl", "write_margin_blb", min),
    "iread": ("read_current", "read_current_bl", "read_current_blb", min),
    "leakage": ("cell_leakage", "cell_leakage_q", "cell_leakage_qb", max),
}

# Mismatch samples at tt, among which each side of each bench must be the worse at least once
SEEDS = range(1, 9)


def ramp_deck(chosen, corner, side, seed=None, ramp_s=RAMP_S):
    """WL on and one bitline ramped from VDD to 0, the cell started with the 1 on that side's node."""
    start = "v(xdut.q)={vdd} v(xdut.qb)=0" if side == "bl" else "v(xdut.q)=0 v(xdut.qb)={vdd}"
    ramp = f"pwl(0 {{vdd}} {RAMP_DELAY_S:g} {{vdd}} {RAMP_DELAY_S + ramp_s:g} 0)"
    return "\n".join([
        f"* {side} ramp at {corner.name}", netlist.bitcell(chosen), "xdut bl blb wl vdd vss bitcell",
        "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vwl wl 0 {vdd}",
        f"vbl bl 0 {ramp if side == 'bl' else '{vdd}'}", f"vblb blb 0 {ramp if side == 'blb' else '{vdd}'}",
        f".ic {start}",
        ".control", f"tran {ramp_s / 2000:g} {RAMP_DELAY_S + ramp_s:g}",
        f"meas tran trip_v find v({side}) when v(xdut.q)=v(xdut.qb)",
        "let level = 1000 * trip_v", 'echo "ramp_trip = $&level"', ".endc",
        *corners.model_lines(corner, seed), ".end"])


def wrong_start(deck, side):
    """The deck with the start state of its first or second side swapped."""
    if side == "first":
        return deck.replace(NODESET, SWAPPED_NODESET)
    return re.sub(r"alterparam qhigh=([01])", lambda match: f"alterparam qhigh={1 - int(match[1])}", deck, count=1)


@pytest.fixture(scope="module")
def sampled(tmp_path_factory):
    """{(bench, seed): values} of the three DC benches at tt."""
    chosen, corner = sizing.load(), corners.get("tt")
    decks = {f"{bench}_{seed}": search.bench_deck(bench, chosen, corner, seed) for bench in SIDES for seed in SEEDS}
    results = ngspice.run_many(decks, tmp_path_factory.mktemp("sampled"), workers=2)
    return {(bench, seed): results[f"{bench}_{seed}"].values for bench in SIDES for seed in SEEDS}


@pytest.fixture(scope="module")
def ncurve(tmp_path_factory):
    """{corner name: values} of the ncurve bench, nominal."""
    chosen = sizing.load()
    decks = {name: search.bench_deck("ncurve", chosen, corners.get(name)) for name in ("tt", "fs_cold")}
    results = ngspice.run_many(decks, tmp_path_factory.mktemp("ncurve"), workers=2, expected=("write_margin", "wtv"))
    return {name: result.values for name, result in results.items()}


# WRITE MARGIN AGAINST A SLOW RAMP

@pytest.mark.parametrize("side", ["bl", "blb"])
def test_write_margin_against_slow_ramp(tmp_path, ncurve, side):
    result = ngspice.run(side, ramp_deck(sizing.load(), corners.get("tt"), side), tmp_path, expected=("ramp_trip",))
    assert ncurve["tt"][f"write_margin_{side}"] == pytest.approx(result.values["ramp_trip"], abs=10)


def test_sides_are_not_swapped(tmp_path, sampled):
    # The sample whose sides differ most is ramped side by side, slowly enough to tell them apart.
    seed = max(SEEDS, key=lambda seed: abs(sampled[("ncurve", seed)]["write_margin_bl"] - sampled[("ncurve", seed)]["write_margin_blb"]))
    chosen, corner = sizing.load(), corners.get("tt")
    decks = {side: ramp_deck(chosen, corner, side, seed, SLOW_RAMP_S) for side in ("bl", "blb")}
    decks["bench"] = search.bench_deck("ncurve", chosen, corner, seed)
    results = ngspice.run_many(decks, tmp_path, workers=3)
    bench = results["bench"].values
    assert abs(bench["write_margin_bl"] - bench["write_margin_blb"]) > 4
    for side in ("bl", "blb"):
        assert bench[f"write_margin_{side}"] == pytest.approx(results[side].values["ramp_trip"], abs=2)


# READ CURRENT AGAINST THE HAND RELATION

def test_read_current_against_hand(tmp_path):
    chosen, corner = sizing.load(), corners.get("tt")
    keys = sorted({(equations.KIND[role], chosen.device(role).w_um, chosen.device(role).l_um) for role in equations.KIND})
    fits = equations.fit_corners([corner], keys, tmp_path / "fit", workers=1)
    figure_ua = equations.hand(chosen, fits[corner.name], corner.vdd).read_current * 1e6

    result = ngspice.run("iread", search.bench_deck("iread", chosen, corner), tmp_path / "iread", expected=("read_current",))
    assert result.values["read_current"] == pytest.approx(figure_ua, rel=0.25)


# WORSE SIDE

@pytest.mark.parametrize("bench", SIDES)
def test_figure_is_the_worse_side_in_both_orders(sampled, bench):
    figure, first, second, worse = SIDES[bench]
    worse_sides = set()
    for seed in SEEDS:
        values = sampled[(bench, seed)]
        assert values[figure] == worse(values[first], values[second])
        if values[first] != values[second]:
            worse_sides.add(first if values[figure] == values[first] else second)
    assert worse_sides == {first, second}


# STATE NOT REACHED

@pytest.mark.parametrize("side", ["first", "second"])
@pytest.mark.parametrize("bench", SIDES)
def test_wrong_start_state_is_an_error(tmp_path, bench, side):
    deck = search.bench_deck(bench, sizing.load(), corners.get("tt"))
    broken = wrong_start(deck, side)
    assert broken != deck
    node = "Q" if side == "first" else "QB"
    with pytest.raises(ngspice.NgspiceError, match=rf"did not (?:start with|hold) {node} = "):
        ngspice.run(bench, broken, tmp_path)


# N-CURVE FIGURES

@pytest.mark.parametrize("corner_name", ["tt", "fs_cold"])
def test_ncurve_voltages_span_the_supply(ncurve, corner_name):
    values = ncurve[corner_name]
    vdd_mv = 1000 * corners.get(corner_name).vdd
    assert values["svnm"] + values["wtv"] == pytest.approx(vdd_mv - 1000 * values["ncurve_a_v"], abs=1)


@pytest.mark.parametrize("corner_name", ["tt", "fs_cold"])
def test_ncurve_currents_are_positive(ncurve, corner_name):
    assert ncurve[corner_name]["sinm"] > 0
    assert ncurve[corner_name]["wti"] > 0


def test_write_trip_voltage_is_no_bitline_level(ncurve):
    assert ncurve["fs_cold"]["wtv"] > ncurve["fs_cold"]["write_margin"]
