import pytest

from buds import pick
from sample_runs import CORNER, every_tap, form_check, reversed_table, sampled, table, weak_alone


# NOMINAL PICK
# Without sample runs the nominal runs stand in for the samples: a shorter tap counts for the weak-side margin where
# its nominal weak CUT flips, a longer one for the sound-side margin where its nominal sound CUT holds clean.

def test_candidate_only_at_tap_0():
    found = table(flips=every_tap(3), holds={(3, 1): -900.0, (3, 2): -900.0, (3, 3): -900.0})
    choice = pick.pick(CORNER, found)
    assert choice.setting == (3, 0)
    assert (choice.margin_weak, choice.margin_sound) == (0, 0)
    assert choice.miss is None


def test_candidate_only_at_tap_3():
    choice = pick.pick(CORNER, table(flips=[(5, 3)]))
    assert choice.setting == (5, 3)
    assert (choice.margin_weak, choice.margin_sound) == (0, 0)
    assert choice.miss is None


def test_larger_smaller_margin_before_the_lower_code():
    # code 3 tap 2 has no sound-side margin, with a sound fail at tap 3, so code 6 wins over the lower code
    found = table(flips=every_tap(3)[1:4] + every_tap(6)[1:], holds={(3, 3): -900.0})
    choice = pick.pick(CORNER, found)
    assert choice.setting == (6, 2)
    assert (choice.margin_weak, choice.margin_sound) == (1, 1)


def test_equal_margins_take_the_lower_code():
    choice = pick.pick(CORNER, table(flips=every_tap(6)[1:] + every_tap(3)[1:]))
    assert choice.setting == (3, 2)


@pytest.mark.parametrize("flips, holds, expected", [
    (every_tap(3)[1:] + every_tap(6)[1:], {(3, 3): -900.0}, (6, 2)),
    (every_tap(3)[1:] + every_tap(6)[1:], {(6, 3): -900.0}, (3, 2)),
    (every_tap(2)[2:] + every_tap(7)[1:], {}, (7, 2)),
])
def test_same_pick_in_both_orders(flips, holds, expected):
    found = table(flips=flips, holds=holds)
    forward = pick.pick(CORNER, found)
    backward = pick.pick(CORNER, reversed_table(found))
    assert forward.setting == backward.setting == expected
    assert forward == backward


def test_no_candidate_gives_the_nearest_setting():
    found = table(weak={(2, 2): 300.0, (6, 1): 450.0, (7, 3): 480.0}, upsets={(7, 3, 1): 1})
    choice = pick.pick(CORNER, found)
    assert choice.setting == (6, 1)
    assert choice.miss.startswith("no candidate; nearest code 6 tap 1: weak CUT undecided (weak_flip 450 mV)")
    assert "BL 380 mV and BLB 780 mV after the pulse, BL 390 mV and BLB 790 mV at the end of the stress" in choice.miss


def test_nearest_setting_in_both_orders():
    found = table(weak={(2, 2): 450.0, (6, 1): 450.0})
    assert pick.pick(CORNER, found).setting == pick.pick(CORNER, reversed_table(found)).setting == (2, 2)


def test_nearest_setting_puts_upsets_and_errors_last():
    found = table(weak={(6, 1): -200.0, (5, 1): 450.0, (4, 1): 480.0}, upsets={(5, 1, 0): 2},
                  errors={(4, 1, 1)})
    choice = pick.pick(CORNER, found)
    assert choice.setting == (6, 1)
    assert "weak CUT undecided (weak_flip -200 mV)" in choice.miss


def test_weak_flip_lost_at_a_longer_tap_is_a_miss():
    found = table(flips=[(4, 1), (4, 3)])
    choice = pick.pick(CORNER, found)
    assert choice.setting == (4, 1)
    assert choice.miss.startswith("not monotone in the tap at code 4: weak CUT no flip, flip, no flip, flip")


def test_sound_hold_regained_at_a_longer_tap_is_a_miss():
    found = table(flips=every_tap(4)[1:], holds={(4, 2): -900.0})
    choice = pick.pick(CORNER, found)
    assert choice.setting == (4, 3)
    assert (choice.margin_weak, choice.margin_sound) == (2, 0)
    assert "sound CUT hold, hold, fail, hold" in choice.miss


def test_upset_removes_a_setting():
    flips = every_tap(4)[1:]
    assert pick.pick(CORNER, table(flips=flips)).setting == (4, 2)
    for cut in pick.SOUND:
        choice = pick.pick(CORNER, table(flips=flips, upsets={(4, 2, cut): 1}))
        # an upset ends the sound-side margin of tap 1 but not the weak-side margin of tap 3
        assert choice.setting == (4, 3)
        assert (choice.margin_weak, choice.margin_sound) == (2, 0)
        assert choice.miss is None


def test_upset_at_the_longer_tap_ends_the_sound_margin():
    assert pick.pick(CORNER, table(flips=every_tap(4)[1:3])).setting == (4, 2)
    found = table(flips=every_tap(4)[1:3], upsets={(4, 3, 0): 1})
    results = {setting: pick.Nominal(outcome) for setting, outcome in pick.outcomes(CORNER, found).items()}
    assert pick.margins(results, 4, 2) == (1, 0)
    assert pick.margins(results, 4, 1) == (0, 1)
    # both have one tap on one side and none on the other: the longer tap, equally near the middle of taps 1 and 2
    assert pick.pick(CORNER, found).setting == (4, 2)


def test_undecided_weak_and_sound_are_neither():
    found = table(flips=every_tap(4)[2:], weak={(4, 1): 300.0}, sound={(4, 3): -499.0})
    outcomes = pick.outcomes(CORNER, found)
    assert outcomes[(4, 1)].weak == "undecided"
    assert outcomes[(4, 3)].sound == "undecided"
    assert not outcomes[(4, 1)].candidate and not outcomes[(4, 3)].candidate
    choice = pick.pick(CORNER, found)
    assert choice.setting == (4, 2)
    assert (choice.margin_weak, choice.margin_sound) == (0, 0)


def test_flip_and_hold_at_the_bars():
    found = table(weak={(4, 2): 500.0}, sound={(4, 2): 500.0})
    assert pick.outcomes(CORNER, found)[(4, 2)].candidate
    found = table(weak={(4, 2): 499.9})
    assert pick.outcomes(CORNER, found)[(4, 2)].weak == "undecided"


def test_weak_cut_caught_by_the_write():
    found = table(flips=[(4, 2)], pre={(4, 2): 300.0})
    assert pick.outcomes(CORNER, found)[(4, 2)].weak == "caught"
    choice = pick.pick(CORNER, found)
    assert choice.setting == (4, 2)
    assert "weak CUT caught by the write (pre_stress 300 mV)" in choice.miss


def test_error_run_is_never_a_pass():
    found = table(flips=every_tap(4)[1:], errors={(4, 2, 1)})
    outcome = pick.outcomes(CORNER, found)[(4, 2)]
    assert outcome.sound == "error" and not outcome.candidate
    choice = pick.pick(CORNER, found)
    # taps 1 and 3 have no margin beside the failed tap 2, and tap 3 is the longer
    assert choice.setting == (4, 3)
    assert (choice.margin_weak, choice.margin_sound) == (0, 0)
    found = table(flips=every_tap(4)[1:3], errors={(4, 3, 0)})
    results = {setting: pick.Nominal(outcome) for setting, outcome in pick.outcomes(CORNER, found).items()}
    assert pick.margins(results, 4, 2) == (1, 0)


# SAMPLE VERDICTS

def result(samples, found=None):
    found = found or table(flips=[(samples.code, samples.tap)])
    return pick.Sampled(pick.outcomes(CORNER, found)[(samples.code, samples.tap)], samples)


@pytest.mark.parametrize("flip, escapes", [(500.0, {}), (499.9, {2: "undecided (500 mV)"}), (500.1, {}),
                                           (-500.0, {2: "no flip (-500 mV)"})],
                         ids=["at the bar", "just under", "just over", "at the lower bar"])
def test_weak_sample_at_the_bar(flip, escapes):
    found = result(sampled(4, 2, flips={2: flip}))
    assert found.escapes == escapes
    assert found.holds is not bool(escapes)


@pytest.mark.parametrize("pre, caught", [(500.0, False), (499.9, True)], ids=["at the bar", "just under"])
def test_weak_sample_caught_by_the_write_at_the_bar(pre, caught):
    found = result(sampled(4, 2, pre={3: pre}))
    assert (3 in found.escapes) is caught
    if caught:
        assert found.escapes[3] == "caught by the write (pre_stress 500 mV)"


@pytest.mark.parametrize("hold, overkill", [(500.0, {}), (499.9, {1: "undecided (500 mV)"}), (500.1, {}),
                                            (-1000.0, {1: "flipped (-1000 mV)"})],
                         ids=["at the bar", "just under", "just over", "flipped"])
def test_sound_sample_at_the_bar(hold, overkill):
    assert result(sampled(4, 2, holds={1: hold})).overkill == overkill


def test_weak_sample_without_figures_is_an_error():
    found = result(sampled(4, 2, weak_errors={3}))
    assert found.escapes == {}
    assert found.errors == {"weak sample 3": "no weak_detected_mc value for sample 3 in values.csv"}
    assert not found.holds
    assert found.least_flip == (1, 900.0)


def test_sound_sample_without_figures_is_an_error():
    found = result(sampled(4, 2, errors={2}))
    assert found.overkill == {} and list(found.errors) == ["sound sample 2"]
    assert not found.holds


def test_upsets_in_any_run():
    assert list(result(sampled(4, 2, upsets={1: 2})).upsets) == ["sound sample 1"]
    assert list(result(sampled(4, 2, weak_upsets={4: 1})).upsets) == ["weak sample 4"]
    found = table(flips=[(4, 2)], upsets={(4, 2, 0): 1})
    assert list(result(sampled(4, 2), found).upsets) == ["nominal weak run"]


def test_escapes_and_overkill_at_one_setting():
    found = result(sampled(4, 2, flips={3: -900.0}, holds={1: -1000.0}))
    assert found.escapes == {3: "no flip (-900 mV)"} and found.overkill == {1: "flipped (-1000 mV)"}
    assert found.counts() == ("1 of 4 weak samples escape (seed 3 no flip (-900 mV)), 1 of 4 sound samples fail "
                              "(seed 1 flipped (-1000 mV))")


@pytest.mark.parametrize("flips, least", [({2: 600.0, 4: 700.0}, (2, 600.0)), ({4: 600.0, 2: 700.0}, (4, 600.0)),
                                          ({4: 600.0, 2: 600.0}, (2, 600.0))],
                         ids=["seed 2 lower", "seed 4 lower", "equal"])
def test_least_weak_flip(flips, least):
    assert result(sampled(4, 2, flips=flips)).least_flip == least


@pytest.mark.parametrize("holds, least", [({2: 600.0, 4: 700.0}, (2, 600.0)), ({4: 600.0, 2: 700.0}, (4, 600.0))],
                         ids=["seed 2 lower", "seed 4 lower"])
def test_least_sound_hold(holds, least):
    assert result(sampled(4, 2, holds=holds)).least_hold == least


# SAMPLE SETTINGS

def test_sample_settings_take_unbroken_runs_of_neighbours():
    # code 4: tap 1 flips the weak CUT but fails the sound one, tap 0 does not flip, tap 3 holds clean; code 6:
    # tap 2 does not flip, so the run of shorter taps of tap 3 is broken there
    found = table(flips=[(4, 1), (4, 2), (6, 0), (6, 1), (6, 3)], holds={(4, 1): -900.0, (6, 0): -900.0,
                                                                         (6, 1): -900.0})
    assert pick.sample_settings(pick.outcomes(CORNER, found)) == {
        (4, 1): "weak-side neighbour", (4, 2): "candidate", (4, 3): "sound-side neighbour", (6, 3): "candidate"}


def test_sample_settings_stop_at_an_upset():
    found = table(flips=[(5, 0)], upsets={(5, 2, 1): 1})
    assert pick.sample_settings(pick.outcomes(CORNER, found)) == {(5, 0): "candidate", (5, 1): "sound-side neighbour"}


# PICK WITH SAMPLES

def sample_table(found, changed=None):
    """A holding sample run at every setting that the sample step runs, with changed={(code, tap): Samples}."""
    settings = pick.sample_settings(pick.outcomes(CORNER, found))
    return {**{setting: sampled(*setting) for setting in settings}, **(changed or {})}


def test_every_sample_holds():
    found = table(flips=every_tap(4)[1:])
    choice = pick.pick(CORNER, found, sample_table(found))
    assert choice.setting == (4, 2) and choice.miss is None
    assert (choice.margin_weak, choice.margin_sound) == (1, 1)
    assert choice.result.samples.code == 4 and choice.result.samples.tap == 2
    assert sorted(choice.results) == [(4, 1), (4, 2), (4, 3)]


@pytest.mark.parametrize("changed", [
    dict(holds={2: -1000.0}), dict(holds={3: 200.0}), dict(upsets={1: 2}), dict(errors={3}),
    dict(flips={2: -900.0}), dict(flips={4: 499.9}), dict(pre={1: 300.0}), dict(weak_errors={2}),
    dict(weak_upsets={3: 1}),
], ids=["sound flip", "sound undecided", "sound upset", "sound error", "weak no flip", "weak undecided",
        "weak caught", "weak error", "weak upset"])
def test_a_failing_sample_drops_the_candidate(changed):
    found = table(flips=every_tap(4)[1:] + every_tap(5)[1:])
    samples = sample_table(found, {(4, 2): sampled(4, 2, **changed)})
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == (5, 2)
    assert not choice.results[(4, 2)].holds


def test_escapes_only_overkill_only_and_both():
    found = table(flips=[(code, tap) for code in (3, 4, 5, 6) for tap in (2, 3)],
                  holds={(code, 3): -900.0 for code in (3, 4, 5, 6)})
    samples = {(3, 2): sampled(3, 2, flips={1: -900.0}), (4, 2): sampled(4, 2, holds={2: -1000.0}),
               (5, 2): sampled(5, 2, flips={1: 300.0}, holds={2: -1000.0}), (6, 2): sampled(6, 2)}
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == (6, 2) and choice.miss is None
    counts = {setting: (len(found.escapes), len(found.overkill)) for setting, found in choice.results.items()}
    assert counts == {(3, 2): (1, 0), (4, 2): (0, 1), (5, 2): (1, 1), (6, 2): (0, 0)}


def four_taps(*codes):
    """Every tap of codes a candidate, every sample holding."""
    found = table(flips=every_tap(*codes))
    return found, sample_table(found)


@pytest.mark.parametrize("changed, expected, margins", [
    ({(3, 1): dict(flips={1: -900.0})}, (6, 2), (2, 1)),
    ({(6, 1): dict(flips={1: -900.0})}, (3, 2), (2, 1)),
    ({(3, 0): dict(flips={1: -900.0})}, (6, 2), (2, 1)),
    ({(6, 0): dict(flips={1: -900.0})}, (3, 2), (2, 1)),
    ({(3, 2): dict(holds={1: -1000.0})}, (6, 2), (2, 1)),
    ({(6, 2): dict(holds={1: -1000.0})}, (3, 2), (2, 1)),
    ({(3, 3): dict(holds={1: -1000.0})}, (6, 2), (2, 1)),
    ({(6, 3): dict(holds={1: -1000.0})}, (3, 2), (2, 1)),
], ids=["weak side, smaller margin at code 3", "weak side, smaller margin at code 6",
        "weak side, larger margin at code 3", "weak side, larger margin at code 6",
        "sound side, smaller margin at code 3", "sound side, smaller margin at code 6",
        "sound side, larger margin at code 3", "sound side, larger margin at code 6"])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_unequal_margins_in_both_orders(changed, expected, margins, order):
    found, samples = four_taps(3, 6)
    samples.update({setting: sampled(*setting, **options) for setting, options in changed.items()})
    if order == "reversed":
        found, samples = reversed_table(found), reversed_table(samples)
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == expected
    assert (choice.margin_weak, choice.margin_sound) == margins


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_equal_margins_in_both_orders_take_the_lower_code(order):
    found, samples = four_taps(6, 3)
    if order == "reversed":
        found, samples = reversed_table(found), reversed_table(samples)
    assert pick.pick(CORNER, found, samples).setting == (3, 2)


def test_two_taps_tied_on_both_margins_take_the_middle():
    # taps 0 to 2 hold, and tap 3, run for the sound-side margin, has no overkill but lets weak samples escape:
    # taps 1 and 2 both have margins of 1 and 2 taps, and tap 1 is the middle of the holding run
    found = table(flips=every_tap(4)[:3])
    samples = sample_table(found, {(4, 3): sampled(4, 3, flips={seed: -900.0 for seed in range(1, 5)})})
    choice = pick.pick(CORNER, found, samples)
    assert pick.margins(choice.results, 4, 1) == (1, 2) and pick.margins(choice.results, 4, 2) == (2, 1)
    assert choice.setting == (4, 1)


def test_two_taps_tied_exactly_take_the_longer():
    found, samples = four_taps(4)
    choice = pick.pick(CORNER, found, samples)
    assert pick.margins(choice.results, 4, 1) == (1, 2) and pick.margins(choice.results, 4, 2) == (2, 1)
    assert choice.setting == (4, 2)


def test_middle_of_the_holding_run():
    assert pick.from_middle({(4, 0), (4, 1), (4, 2)}, 4, 1) == 0
    assert pick.from_middle({(4, 0), (4, 1), (4, 2)}, 4, 2) == 1
    assert pick.from_middle({(4, 0), (4, 2)}, 4, 2) == 0
    assert pick.from_middle({(4, 1), (4, 2), (5, 3)}, 4, 2) == 0.5


def test_neighbour_not_run_gives_no_margin():
    # tap 1 does not flip the nominal weak CUT, so it is not run and tap 2 has no weak-side margin, while tap 3
    # holds its nominal sound CUT clean and runs for the sound-side margin
    found = table(flips=[(4, 2)])
    samples = sample_table(found)
    assert sorted(samples) == [(4, 2), (4, 3)]
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == (4, 2)
    assert (choice.margin_weak, choice.margin_sound) == (0, 1)


def test_missing_sample_run_is_an_error():
    found = table(flips=every_tap(4)[1:])
    samples = sample_table(found)
    del samples[(4, 3)]
    with pytest.raises(pick.CalibrationError, match="no sample run at code 4 tap 3"):
        pick.pick(CORNER, found, samples)


def test_error_sample_at_a_neighbour_ends_the_margin():
    found = table(flips=every_tap(4)[1:])
    samples = sample_table(found, {(4, 1): sampled(4, 1, weak_errors={2}), (4, 3): sampled(4, 3, errors={2})})
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == (4, 2)
    assert (choice.margin_weak, choice.margin_sound) == (0, 0)


# MISS

def miss_table(first, second):
    """Candidates at code 4 tap 2 and code 5 tap 2 alone, with their longer taps failing the nominal sound CUT so
    that only the two are run, and the sample changes of each."""
    found = table(flips=every_tap(4, 5)[2:4] + every_tap(5)[2:], holds={(4, 3): -900.0, (5, 3): -900.0})
    return found, {(4, 2): sampled(4, 2, **first), (5, 2): sampled(5, 2, **second)}


ONE_OVERKILL = dict(holds={3: -1000.0})
TWO_ESCAPES = dict(flips={1: -900.0, 2: 300.0})
ONE_ESCAPE = dict(flips={4: -900.0})


@pytest.mark.parametrize("first, second, expected", [
    (ONE_OVERKILL, TWO_ESCAPES, (5, 2)),
    (TWO_ESCAPES, ONE_OVERKILL, (4, 2)),
    (ONE_OVERKILL, ONE_ESCAPE, (5, 2)),
    (ONE_ESCAPE, ONE_OVERKILL, (4, 2)),
], ids=["overkill then escapes", "escapes then overkill", "equal sums", "equal sums reversed"])
@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_miss_never_trades_overkill_for_escapes(first, second, expected, order):
    found, samples = miss_table(first, second)
    if order == "reversed":
        found, samples = reversed_table(found), reversed_table(samples)
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == expected
    assert choice.miss.startswith(f"no holding candidate; code {expected[0]} tap 2 has the fewest escapes of the "
                                  f"settings run with no overkill, no upset and no error: ")
    assert "sound samples fail" in choice.miss and "weak samples escape" in choice.miss
    assert "good_held will fail" not in choice.miss
    assert "BL" in choice.miss and "at the end of the stress" in choice.miss


def test_miss_with_fewest_escapes():
    found, samples = miss_table(TWO_ESCAPES, ONE_ESCAPE)
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == (5, 2)
    assert ("1 of 4 weak samples escape (seed 4 no flip (-900 mV)), 0 of 4 sound samples fail" in choice.miss)


@pytest.mark.parametrize("first, second, expected", [
    (dict(holds={3: -1000.0}), dict(holds={1: -1000.0, 2: -1000.0}), (4, 2)),
    (dict(holds={1: -1000.0, 2: -1000.0}), dict(holds={3: -1000.0}), (5, 2)),
    (dict(holds={3: -1000.0}, flips={1: -900.0, 2: -900.0}), dict(holds={3: -1000.0}, flips={1: -900.0}), (5, 2)),
], ids=["fewest overkill", "fewest overkill reversed", "then fewest escapes"])
def test_miss_where_every_setting_has_overkill(first, second, expected):
    found, samples = miss_table(first, second)
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == expected
    assert "no setting run is free of overkill, upsets and errors" in choice.miss
    assert "good_held will fail at this corner" in choice.miss


def test_miss_prefers_a_setting_without_errors():
    found, samples = miss_table(dict(holds={3: -1000.0}, weak_errors={1}), dict(holds={1: -1000.0, 2: -1000.0}))
    choice = pick.pick(CORNER, found, samples)
    assert choice.setting == (5, 2)


# FORM CHECK

@pytest.mark.parametrize("setting, edge", [((4, 2), (4, 1)), ((5, 0), (4, 3)), ((0, 0), None), ((0, 1), (0, 0))],
                         ids=["tap 2", "tap 0, lower code", "code 0 tap 0", "code 0 tap 1"])
def test_edge_setting(setting, edge):
    assert pick.edge_setting(*setting) == edge
    expected = [(setting, "chosen")] + ([] if edge is None else [(edge, "edge")])
    assert pick.form_settings(*setting) == expected


def test_forms_that_agree():
    check = form_check(4, 2)
    assert check.within and check.mismatch is None
    assert check.largest == {name: (1, 0.0) for name in pick.STATE_FIGURES}
    assert check.caught == {} and check.errors == {} and check.outcome_differences == []


def test_planted_offset_of_pre_stress_goes_into_the_miss():
    found = table(flips=every_tap(4)[1:])
    samples = sample_table(found)
    short = {"pre": {seed: 1130.0 for seed in range(1, 5)}}
    checks = (form_check(4, 2, short=short), form_check(4, 1, "edge"))
    assert checks[0].departures == [("pre_stress", 1, 30.0)]
    choice = pick.pick(CORNER, found, samples, checks)
    assert choice.setting == (4, 2)
    assert ("form check at code 4 tap 2 (chosen): pre_stress differs by +30.00 mV (short minus full) at seed 1, over "
            "the 2 mV tolerance; sign-off's weak samples at this corner rest on a short form that does not match the "
            "full sequence") in choice.miss
    assert "code 4 tap 1" not in choice.miss


@pytest.mark.parametrize("name", pick.STATE_FIGURES)
@pytest.mark.parametrize("offset, flagged", [(2.1, True), (-2.1, True), (1.9, False), (-1.9, False)])
def test_tolerance_of_each_state_figure(name, offset, flagged):
    full = 1100.0 if name == "pre_stress" else 400.0
    change = {"pre": {3: full + offset}} if name == "pre_stress" else {"levels": {3: {name: full + offset}}}
    base = {"pre": {3: full}} if name == "pre_stress" else {"levels": {3: {name: full}}}
    check = form_check(4, 2, full=base, short=change)
    seed, difference = check.largest[name]
    assert seed == 3 and difference == pytest.approx(offset)
    assert check.within is not flagged
    assert (check.mismatch is not None) is flagged
    if flagged:
        assert f"{name} differs by {offset:+.2f} mV (short minus full) at seed 3" in check.mismatch


@pytest.mark.parametrize("first, second, expected", [(1.5, -1.8, (3, -1.8)), (-1.8, 1.5, (2, -1.8)),
                                                     (1.8, -1.8, (2, 1.8))],
                         ids=["seed 3 larger", "seed 2 larger", "equal sizes"])
def test_largest_difference_in_both_orders(first, second, expected):
    short = {"levels": {2: {"blb_end": 431.7 + first}, 3: {"blb_end": 431.7 + second}}}
    full = {"levels": {2: {"blb_end": 431.7}, 3: {"blb_end": 431.7}}}
    found = form_check(4, 2, full=full, short=short).largest["blb_end"]
    assert found[0] == expected[0] and found[1] == pytest.approx(expected[1])
    differences = {2: first, 3: second}
    assert pick.largest_difference(differences) == pick.largest_difference(dict(reversed(differences.items())))


def test_weak_flip_off_the_rails_without_a_tolerance():
    # 1,190 mV is at the 1,200 mV rail, 1,189.9 mV is off it, and 900 mV in both forms (seed 4) is off it too
    check = form_check(4, 2, full={"flips": {1: 1190.0, 2: 1150.0, 3: 1189.9}},
                       short={"flips": {1: 1195.0, 2: 1195.0, 3: 1190.0}})
    assert check.flip_differences == pytest.approx({2: 45.0, 3: 0.1, 4: 0.0})
    assert pick.largest_difference(check.flip_differences) == (2, 45.0)
    assert check.within and check.mismatch is None


def test_outcome_differences_go_into_the_miss():
    check = form_check(4, 1, "edge", full={"flips": {1: 520.0, 2: -900.0, 4: 300.0}},
                       short={"flips": {1: 480.0, 2: -900.0, 4: -600.0}})
    assert check.outcome_differences == [(1, "undecided", "flip"), (4, "no flip", "undecided")]
    assert check.within
    assert check.mismatch == (
        "form check at code 4 tap 1 (edge): 2 of 4 weak samples change outcome (seed 1 undecided in the short form, "
        "flip in the full form; seed 4 no flip in the short form, undecided in the full form); sign-off's weak "
        "samples at this corner rest on a short form that does not match the full sequence")


def test_sample_caught_in_the_full_form_escapes_at_every_setting():
    found = table(flips=every_tap(4)[1:])
    samples = sample_table(found)
    checks = (form_check(4, 2, full={"pre": {3: 300.0}}), form_check(4, 1, "edge"))
    assert checks[0].caught == {3: "caught by the write (pre_stress 300 mV)"}
    assert checks[0].outcome_differences == [(3, "flip", "caught")]
    assert pick.pick(CORNER, found, samples).miss is None
    choice = pick.pick(CORNER, found, samples, checks)
    for setting in [(4, 1), (4, 2), (4, 3)]:
        assert choice.results[setting].escapes == {
            3: "caught by the write (pre_stress 300 mV) in the full form at code 4 tap 2"}
    # one escape everywhere, so the sound-side margin decides
    assert choice.setting == (4, 1)
    assert choice.miss.startswith("no holding candidate; code 4 tap 1 has the fewest escapes")
    assert "form check at code 4 tap 2 (chosen): pre_stress differs by +800.00 mV" in choice.miss


def test_caught_at_the_edge_only_escapes_at_every_setting():
    found = table(flips=every_tap(4)[1:])
    samples = sample_table(found)
    checks = (form_check(4, 2), form_check(4, 1, "edge", full={"pre": {2: 450.0}}))
    choice = pick.pick(CORNER, found, samples, checks)
    for setting in [(4, 1), (4, 2), (4, 3)]:
        assert choice.results[setting].escapes == {
            2: "caught by the write (pre_stress 450 mV) in the full form at code 4 tap 1"}
    assert choice.miss.startswith("no holding candidate")


@pytest.mark.parametrize("form", ["full", "short"])
def test_error_in_either_form_is_an_error_at_every_setting(form):
    found = table(flips=every_tap(4)[1:])
    samples = sample_table(found)
    checks = (form_check(4, 2), form_check(4, 1, "edge", **{form: {"weak_errors": {2}}}))
    assert list(checks[1].errors) == [f"{form}-form weak sample 2"]
    choice = pick.pick(CORNER, found, samples, checks)
    assert all(f"{form}-form weak sample 2 at code 4 tap 1" in result.errors for result in choice.results.values())
    assert choice.miss is not None


def test_error_sample_is_left_out_of_the_comparison():
    check = form_check(4, 2, full={"weak_errors": {1}}, short={"pre": {1: 300.0}})
    assert check.within and check.outcome_differences == []
    assert check.largest["pre_stress"] == (2, 0.0)


def test_forms_of_other_draws_fail():
    with pytest.raises(pick.CalibrationError, match="drew other samples in the two forms"):
        pick.FormCheck(4, 2, "chosen", weak_alone(sampled(4, 2)), weak_alone(sampled(4, 2, count=3)), 1200.0)
    with pytest.raises(pick.CalibrationError, match="the short form of the form check at code 4 tap 2 ran at code 4 "
                                                     "tap 1"):
        pick.FormCheck(4, 2, "chosen", weak_alone(sampled(4, 2)), weak_alone(sampled(4, 1)), 1200.0)
