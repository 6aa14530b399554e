from buds import corners, ngspice, snm


def test_seed_repeats_and_differs(tmp_path, butterfly_deck):
    decks = {name: butterfly_deck("tt", seed) for name, seed in (("first", 1), ("again", 1), ("second", 2))}
    results = ngspice.run_many(decks, tmp_path, workers=3, expected=("sweeps",))
    vdd = corners.get("tt").vdd
    found = {name: snm.figures(result.folder, vdd) for name, result in results.items()}
    assert found["first"] == found["again"]
    assert found["first"]["read_snm_lobe_q"] != found["second"]["read_snm_lobe_q"]
