import math

import pytest

from marginsizer import checks, mixer, predict, search
from marginsizer.errors import InputError, SimulationError


def row(name):
    return next(item for item in search.ROWS if item.name == name)


@pytest.mark.parametrize("name, inside, outside", [
    ("conversion_gain", 2.01, 1.99),
    ("if_bandwidth", 8.01, 7.99),
    ("ip1db", -11.99, -12.01),
    ("core_current", 6.99, 7.01),
    ("vce_min", 0.51, 0.49),
    ("vce_max", 1.39, 1.41),
    ("tail_margin", 0.11, 0.09),
])
def test_margin_just_inside_and_past_each_limit(name, inside, outside):
    assert row(name).margin(inside) > 0
    assert row(name).margin(outside) < 0


def test_margin_of_a_missing_figure_fails_the_row():
    assert row("conversion_gain").margin(math.nan) == -math.inf


def figures(gain, pole):
    return {"gain_db": gain, "if_pole_ghz": pole, "ip1db_dbm": -5.0, "core_ma": 5.0, "vce_min_v": 0.7,
            "vce_max_v": 1.0, "tail_margin_v": 0.2}


def test_worst_in_both_orders():
    low = {"typical": figures(3.0, 20.0), "slow_hot": figures(2.5, 20.0)}
    high = {"slow_hot": figures(2.5, 20.0), "typical": figures(3.0, 20.0)}
    for case in (low, high):
        found = search.worst(case)
        assert (found.row, found.corner) == ("conversion_gain", "slow_hot")
        assert found.margin == pytest.approx(0.5)


def test_worst_picks_the_row_furthest_past():
    found = search.worst({"typical": figures(1.9, 4.0)})
    assert found.row == "if_bandwidth"
    assert found.margin == pytest.approx(-0.5)


def test_offsets_move_the_figures():
    found = search.worst({"typical": figures(3.0, 20.0)}, offsets={"typical": {"gain_db": -1.5}})
    assert found.margin == pytest.approx(-0.5)


def test_missing_figure_is_an_error():
    incomplete = figures(3.0, 20.0)
    del incomplete["core_ma"]
    with pytest.raises(InputError, match="core_ma"):
        search.worst({"typical": incomplete})


def test_sizes_are_clamped_and_rounded():
    core = search.to_core([0.2, 55.0, 1000.0, 1.6, 2.4, 1.0])
    assert (core.rf_nx, core.emitter_ohm, core.load_ohm, core.quad_nx, core.follower_nx, core.follower_ma) == \
        (1, 40.0, 400.0, 2, 2, 2.0)


def test_every_integer_choice_is_listed():
    choices = search.integer_choices()
    assert len(choices) == 4 * 2 * 5
    assert [1, 1, 2] in choices and [4, 2, 6] in choices


def test_garbled_mixer_input():
    with pytest.raises(InputError) as error:
        search.read_spec("tests/cases/spec_mixer_garbled.toml")
    assert error.value.line == 3


def test_default_mixer_input_reads():
    spec = search.read_spec("design/spec.toml")
    assert spec.search_runs > 0 and 0 < spec.lo_peak_v < 1


@pytest.fixture
def corners():
    return predict.corners()


def test_headroom_refusal_costs_no_simulation(corners, tmp_path, monkeypatch):
    def forbidden(*arguments, **keywords):
        raise AssertionError("a refused candidate was simulated")

    monkeypatch.setattr(checks, "simulate_corners", forbidden)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(mixer.Core(load_ohm=900.0))
    assert not trial.simulated and not trial.meets
    assert trial.worst.row in search.HEADROOM
    assert evaluator.simulations == 0


def test_budget_is_a_count_of_runs(corners, tmp_path, monkeypatch):
    monkeypatch.setattr(checks, "simulate_corners", lambda *arguments, **keywords: [])
    evaluator = search.Evaluator(corners, tmp_path, budget=11)
    with pytest.raises(search.BudgetSpent):
        evaluator.evaluate(mixer.Core())
    assert evaluator.simulations == 0


def test_failed_simulation_refuses_the_candidate(corners, tmp_path, monkeypatch):
    def failing(*arguments, **keywords):
        raise SimulationError("check_stack.sp", "ngspice: timestep too small", 12)

    monkeypatch.setattr(checks, "simulate_corners", failing)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(mixer.Core())
    assert not trial.meets and trial.worst.margin == -math.inf
    assert "check_stack.sp:12" in trial.worst.corner
    assert evaluator.simulations == evaluator.runs_per_trial


def test_one_simulated_trial(corners, tmp_path):
    evaluator = search.Evaluator(corners, tmp_path, budget=12)
    trial = evaluator.evaluate(mixer.Core(rf_nx=1, emitter_ohm=0.0, load_ohm=250.0, quad_nx=2, follower_nx=3,
                                          follower_ma=4.6))
    assert trial.simulated
    assert evaluator.simulations == 12
    assert set(trial.figures) == {corner["name"] for corner in corners}
    # the stand-in tail mirror runs its output at a lower drain voltage than its reference
    for name in ("typical", "slow_hot", "fast_cold"):
        assert 4.0 < trial.figures[name]["core_ma"] <= 5.0
        assert trial.figures[name]["ip1db_dbm"] == pytest.approx(trial.predicted[name]["ip1db_dbm"])



class Stub:
    """Meets every row once the load resistor is above 350 ohm, at 12 runs a candidate."""

    def __init__(self, budget):
        self.budget = budget
        self.simulations = 0
        self.trials = []

    def evaluate(self, core):
        if self.simulations + 12 > self.budget:
            raise search.BudgetSpent()
        self.simulations += 12
        margin = (core.load_ohm - 350.0) / 50.0
        trial = search.Trial(core, search.Worst(margin, "conversion_gain", "slow_hot"), True, self.simulations)
        self.trials.append(trial)
        return trial

    def first_meeting(self):
        return next((trial for trial in self.trials if trial.meets), None)


def test_random_search_is_seeded_and_stops_at_the_first_meeting():
    first, second = Stub(1200), Stub(1200)
    found = search.random_search(first, seed=7)
    again = search.random_search(second, seed=7)
    assert found is not None and found.core.load_ohm > 350
    assert found.core == again.core and found.simulations == again.simulations
    assert first.trials[-1] is found


def test_random_search_stops_at_the_budget():
    stub = Stub(36)
    search.random_search(stub, seed=7)
    assert len(stub.trials) <= 3 and stub.simulations <= 36
