import math

import pytest

from buds import contrast, corners, ngspice, search, sizing

VDD = 1.2
GRID = contrast.levels(VDD)


def values(flip_below_v, undecided=()):
    """Split of every copy: flipped at and below flip_below_v, undecided at the given levels, held above."""
    found = {}
    for index, level in enumerate(GRID):
        split = 1.0 if level <= flip_below_v + 1e-9 else -1.0
        if level in undecided:
            split = 0.2
        found[contrast.value_name(index)] = split
    return found


# GRID

def test_grid_spans_the_stated_share_of_the_supply():
    assert GRID[0] == 0.0 and GRID[1] == pytest.approx(contrast.STEP_V)
    assert GRID[-1] <= contrast.TOP_OF_SUPPLY * VDD < GRID[-1] + contrast.STEP_V


# FLIP LEVEL

def test_highest_flip_is_the_level():
    assert contrast.flip_level(values(0.35), VDD) == contrast.Level(0.35, ())


def test_split_just_under_the_bar_is_no_flip():
    found = values(0.35)
    found[contrast.value_name(GRID.index(0.35))] = contrast.BAR_V - 1e-3
    level = contrast.flip_level(found, VDD)
    assert level.flip_v == 0.34 and level.undecided == (0.35,)


def test_undecided_copies_count_as_neither():
    level = contrast.flip_level(values(0.35, undecided=(0.36, 0.37)), VDD)
    assert level == contrast.Level(0.35, (0.36, 0.37))


def test_a_flip_above_a_hold_still_counts():
    found = values(0.35)
    found[contrast.value_name(GRID.index(0.50))] = 1.0
    assert contrast.flip_level(found, VDD).flip_v == 0.50


@pytest.mark.parametrize("change, message", [
    (lambda found: found.update({name: -1.0 for name in found}), "no copy flipped"),
    (lambda found: found.update({name: 1.0 for name in found}), "sound copy at the top of the grid"),
    (lambda found: found.pop(contrast.value_name(5)), "no value split_005"),
    (lambda found: found.update({contrast.value_name(5): math.nan}), "not a number"),
])
def test_bad_runs_raise(change, message):
    found = values(0.35)
    change(found)
    with pytest.raises(contrast.ContrastError, match=message):
        contrast.flip_level(found, VDD)


def test_weak_level_beyond_the_grid_is_its_top():
    found = {contrast.value_name(index): 1.0 for index in range(len(GRID))}
    assert contrast.flip_level(found, VDD, weak=True) == contrast.Level(GRID[-1], (), beyond=True)
    assert not contrast.flip_level(values(0.35), VDD, weak=True).beyond


def test_weak_deck_needs_an_open():
    corner = corners.Corner("nokit", "tt", 1.2, 27.0)
    with pytest.raises(contrast.ContrastError, match="no r_open"):
        contrast.deck(sizing.load(), corner, weak=True)


def test_weak_deck_carries_the_open_in_the_pull_up_drain():
    text = contrast.deck(sizing.load(), corners.get("tt"), weak=True)
    assert "Ropen q_open q 1e+07" in text
    assert "XPU1 q_open qb VDD VDD" in text
    assert text.count(" bitcell_weak\n") == len(GRID)


# AGAINST OTHER SIMULATIONS

@pytest.fixture(scope="module")
def tt_levels(tmp_path_factory):
    corner = corners.get("tt")
    chosen = sizing.load()
    folder = tmp_path_factory.mktemp("contrast")
    decks = {"weak": contrast.deck(chosen, corner, True), "sound": contrast.deck(chosen, corner, False),
             "ncurve": search.bench_deck("ncurve", chosen, corner)}
    results = ngspice.run_many(decks, folder, workers=3)
    found = {kind: contrast.flip_level(results[kind].values, corner.vdd) for kind in ("weak", "sound")}
    return corner, chosen, folder, found, results["ncurve"].values


def test_sound_level_against_the_dc_write_trip(tt_levels):
    _, _, _, found, ncurve = tt_levels
    assert abs(found["sound"].flip_v - ncurve["write_margin_bl"] / 1e3) <= contrast.STEP_V + 1e-9


def test_weak_level_against_single_copies(tt_levels):
    corner, chosen, folder, found, _ = tt_levels
    level = found["weak"].flip_v
    decks = {name: contrast.deck(chosen, corner, True, grid=[bitline])
             for name, bitline in (("at", level), ("above", round(level + contrast.STEP_V, 6)))}
    results = ngspice.run_many(decks, folder / "single", workers=2)
    assert contrast.splits(results["at"].values, 1)[0] >= contrast.BAR_V
    assert contrast.splits(results["above"].values, 1)[0] < contrast.BAR_V


def test_weak_cell_flips_above_the_sound_one(tt_levels):
    _, _, _, found, _ = tt_levels
    assert found["weak"].flip_v > found["sound"].flip_v
