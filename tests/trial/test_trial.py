from marginsizer import cells, search, sizes, specification

# the committed core, which met every row when it was sized
ACCEPTED = cells.core_from(sizes.read("design/sizes.toml")["shm_core"], "design/sizes.toml")


def test_one_simulated_trial(tmp_path):
    corners = specification.corners(specification.MIXER)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(ACCEPTED)
    assert trial.simulated and trial.meets
    assert evaluator.simulations == 3 + evaluator.runs_per_trial
    assert set(trial.figures) == {corner.name for corner in evaluator.range}
    swept = [name for name, figures in trial.figures.items() if "ip1db_dbm" in figures]
    assert swept == [max(("typical", "slow_hot", "fast_cold"), key=lambda name: trial.figures[name]["gain_db"])]
    assert all("if_bandwidth_ghz" in trial.figures[name] for name in ("typical", "slow_hot", "fast_cold"))
    for figures in trial.figures.values():
        assert 3.0 < figures["core_ma"] <= 7.0 and figures["gain_db"] > 2.0
