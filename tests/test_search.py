import math
import re
from dataclasses import replace

import numpy as np
import pytest

from marginsizer import bandwidth, cells, compression, kit, mixer, search, sizes, specification
from marginsizer.errors import InputError, NonConvergence, SimulationError

ROWS = search.spec_rows()


def row(name):
    return next(item for item in ROWS if item.name == name)


def test_rows_carry_the_specification_and_the_headroom_rules():
    limits = {item.name: (item.minimum, item.maximum) for item in ROWS}
    assert limits == {"conversion_gain": (2.0, None), "if_bandwidth": (8.0, None), "ip1db": (-12.0, None),
                      "core_current": (None, 7.0), "vce_min": (0.5, None), "vce_max": (None, 1.4),
                      "tail_margin": (0.1, None), "follower_density": (None, 0.5), "vce_startup": (None, 1.4)}


@pytest.mark.parametrize("name, inside, outside", [
    ("conversion_gain", 2.01, 1.99),
    ("if_bandwidth", 8.01, 7.99),
    ("ip1db", -11.99, -12.01),
    ("core_current", 6.99, 7.01),
    ("vce_min", 0.51, 0.49),
    ("vce_max", 1.39, 1.41),
    ("tail_margin", 0.11, 0.09),
    ("follower_density", 0.49, 0.51),
    ("vce_startup", 1.39, 1.41),
])
def test_margin_just_inside_and_past_each_limit(name, inside, outside):
    assert row(name).margin(inside) > 0
    assert row(name).margin(outside) < 0


def test_margin_of_a_missing_figure_fails_the_row():
    assert row("conversion_gain").margin(math.nan) == -math.inf


def figures(gain, pole):
    return {"gain_db": gain, "if_bandwidth_ghz": pole, "ip1db_dbm": -5.0, "core_ma": 5.0, "vce_min_v": 0.7,
            "vce_max_v": 1.0, "tail_margin_v": 0.2, "follower_share": 0.3, "vce_startup_v": 1.2}


def test_worst_in_both_orders():
    low = {"typical": figures(3.0, 20.0), "slow_hot": figures(2.5, 20.0)}
    high = {"slow_hot": figures(2.5, 20.0), "typical": figures(3.0, 20.0)}
    for case in (low, high):
        found = search.worst(case, ROWS)
        assert (found.row, found.corner) == ("conversion_gain", "slow_hot")
        assert found.margin == pytest.approx(0.5)


def test_worst_picks_the_row_furthest_past():
    found = search.worst({"typical": figures(1.9, 4.0)}, ROWS)
    assert found.row == "if_bandwidth"
    assert found.margin == pytest.approx(-0.5)


def test_offsets_move_the_figures():
    found = search.worst({"typical": figures(3.0, 20.0)}, ROWS, offsets={"typical": {"gain_db": -1.5}})
    assert found.margin == pytest.approx(-0.5)


def test_missing_figure_is_an_error():
    incomplete = figures(3.0, 20.0)
    del incomplete["core_ma"]
    with pytest.raises(InputError, match="core_ma"):
        search.worst({"typical": incomplete}, ROWS)


def test_sizes_are_clamped_and_rounded():
    core = search.to_core([0.2, 0.12345, 55.0, 1000.0, 1.6, 2.4, 1.0, 3.5])
    assert (core.rf_nx, core.density_share, core.emitter_ohm, core.load_ohm, core.quad_nx, core.follower_nx,
            core.follower_ma, core.lo_q_bias_v) == (1, 0.4, 40.0, 400.0, 2, 2, 2.0, 2.95)
    assert search.to_core([2, 0.61234, 20, 300, 1, 4, 4.0, 2.71234]).density_share == 0.612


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
    assert spec.search_runs == 1200 and spec.seed == 1
    assert spec.lo == {"lo_dbm": 0.0, "lo_hz": 46e9, "source_ohm": 100.0}


def test_a_changed_limit_changes_the_verdict(tmp_path):
    copy = tmp_path / "mixer.limits.toml"
    text = open(specification.MIXER).read()
    copy.write_text(re.sub(r'(name = "conversion_gain"\nfigure = "cg.gain_db"\nmin = )2', r"\g<1>5", text))
    case = {"typical": figures(3.0, 20.0)}
    assert search.worst(case, ROWS).margin > 0
    found = search.worst(case, search.spec_rows(copy))
    assert (found.row, found.margin) == ("conversion_gain", pytest.approx(-2.0))


def test_limits_file_without_a_scored_row_fails(tmp_path):
    copy = tmp_path / "mixer.limits.toml"
    copy.write_text(open(specification.MIXER).read().replace('name = "ip1db"', 'name = "ip1db_old"'))
    with pytest.raises(InputError, match="no \\[\\[spec\\]\\] row named ip1db"):
        search.spec_rows(copy)


@pytest.fixture
def corners():
    return specification.corners(specification.MIXER)


# the committed core, which met every row when it was sized
ACCEPTED = cells.core_from(sizes.read("design/sizes.toml")["shm_core"], "design/sizes.toml")


def forbidden(*arguments, **keywords):
    raise AssertionError("a refused candidate was simulated")


def test_headroom_refusal_costs_no_simulation(corners, tmp_path, monkeypatch):
    monkeypatch.setattr(search, "simulate_candidate", forbidden)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(mixer.Core(load_ohm=900.0))
    assert not trial.simulated and not trial.meets
    assert trial.worst.row in search.HEADROOM
    assert evaluator.simulations == 0


def test_headroom_is_judged_over_the_operating_range_and_the_crossings(corners, tmp_path):
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    names = set(evaluator.headroom(ACCEPTED))
    assert len(names) == 15 + len(kit.CROSSINGS)
    assert {"typical", "slow_hot@85C/3.135V", "fast_cold@-40C/3.465V", "fast_passives_slow_devices_hot"} <= names


def test_budget_is_a_count_of_runs(corners, tmp_path, monkeypatch):
    monkeypatch.setattr(search, "simulate_candidate", forbidden)
    evaluator = search.Evaluator(corners, tmp_path, budget=20)
    with pytest.raises(search.BudgetSpent):
        evaluator.evaluate(ACCEPTED)
    # the swing at the six anchors of the candidate's quad size was simulated, the candidate itself was not
    assert evaluator.simulations == 3 * 6
    # op and cg at 15 conditions and 11 crossings, ifbw at 3 corners, one p1db deck
    assert evaluator.runs_per_trial == 2 * (15 + 11) + 3 + 1
    assert evaluator.runs_to_judge == 18 + evaluator.runs_per_trial


def test_non_convergence_refuses_the_candidate(corners, tmp_path, monkeypatch):
    def failing(*arguments, **keywords):
        raise NonConvergence("check_stack.sp", "ngspice: timestep too small", 12)

    monkeypatch.setattr(search, "simulate_candidate", failing)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(ACCEPTED)
    assert not trial.meets and trial.worst.margin == -math.inf
    assert "check_stack.sp:12" in trial.worst.corner
    assert evaluator.simulations == 18 + evaluator.runs_per_trial


@pytest.mark.parametrize("error", [SimulationError("check_stack.sp", "ngspice exited with code 1"),
                                   InputError("pole.data", "the bench wrote no data file")])
def test_other_failures_stop_the_search(corners, tmp_path, monkeypatch, error):
    def failing(*arguments, **keywords):
        raise error

    monkeypatch.setattr(search, "simulate_candidate", failing)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    with pytest.raises(type(error)):
        evaluator.evaluate(ACCEPTED)


def test_missing_ngspice_stops_the_search(corners, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    evaluator = search.Evaluator(corners, tmp_path / "runs", budget=100)
    with pytest.raises(SimulationError, match="ngspice is not on PATH") as error:
        evaluator.evaluate(ACCEPTED)
    assert not isinstance(error.value, NonConvergence)
    assert evaluator.trials == []


# rf_nx=4 with 387 ohm loads puts the load node below ground, where the equations once failed
# with a math domain error
SATURATED = dict(rf_nx=4, emitter_ohm=1.337, load_ohm=387.085, quad_nx=1, follower_nx=3, follower_ma=4.424)


def test_candidate_outside_the_equations_is_refused_by_a_rule(corners, tmp_path, monkeypatch):
    monkeypatch.setattr(search, "simulate_candidate", forbidden)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(mixer.Core(density_ma=2.608, **SATURATED))
    assert not trial.simulated
    assert trial.worst.row == "vce_min" and trial.worst.margin < -20
    designer = search.Designer(evaluator, mixer.Core(density_ma=2.608))
    assert -search.REFUSED - 40 < designer.score(mixer.Core(density_ma=2.608, **SATURATED)) < -search.REFUSED
    assert evaluator.simulations == 0


def test_a_trial_runs_each_bench_where_its_row_is_judged(corners, tmp_path, monkeypatch):
    # the benches stand in with fixed figures; make trial runs the same trial on the full circuit
    calls = []
    gains = {"typical": 7.0, "slow_hot": 3.0, "fast_cold": 10.0}

    def op_figures(files, at, workdir):
        calls.append(("op", [corner.name for corner in at]))
        return {corner.name: {"core_ma": 5.0, "total_ma": 20.0, "tail_margin_v": 0.2, "vce_max_v": 1.1,
                              "vce_min_v": 0.7} for corner in at}

    def cg_gains(files, at, workdir, conditions):
        calls.append(("cg", [corner.name for corner in at]))
        return {corner.name: gains.get(corner.name.split("@")[0], 4.0) for corner in at}

    def ifbw(files, at, workdir, conditions):
        calls.append(("ifbw", [corner.name for corner in at]))
        return {corner.name: bandwidth.Bandwidth(10.0, False, ()) for corner in at}

    def ip1db(files, corner, workdir, conditions):
        calls.append(("p1db", [kit.corner(corner).name]))
        return compression.OneDbPoint(-10.0, False)

    for name, stand_in in (("op_figures", op_figures), ("cg_gains", cg_gains), ("ifbw", ifbw), ("ip1db", ip1db)):
        monkeypatch.setattr(search.benches, name, stand_in)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(ACCEPTED)
    assert trial.simulated and trial.meets
    assert evaluator.simulations == 18 + evaluator.runs_per_trial
    conditions = [corner.name for corner in evaluator.range]
    assert calls == [("op", conditions), ("cg", conditions), ("ifbw", ["typical", "slow_hot", "fast_cold"]),
                     ("p1db", ["fast_cold"])]
    assert set(trial.figures) == set(conditions)
    assert [name for name, figures in trial.figures.items() if "ip1db_dbm" in figures] == ["fast_cold"]


class Stub(search.Evaluator):
    """An evaluator of the equations at typical whose verdict on a simulated candidate is a margin
    given as a function of the core, at 12 runs a candidate."""

    def __init__(self, workdir, budget, margin=lambda core: (core.load_ohm - 350.0) / 50.0):
        super().__init__([kit.TYPICAL], workdir, budget)
        self.margin = margin

    def evaluate(self, core):
        self.spend(12)
        margin = self.margin(core)
        trial = search.Trial(core, search.Worst(margin, "conversion_gain", "slow_hot"), margin >= 0,
                             self.simulations)
        self.trials.append(trial)
        return trial


def test_random_search_is_seeded_and_stops_at_the_first_meeting(tmp_path):
    first, second = Stub(tmp_path, 1200), Stub(tmp_path, 1200)
    found = search.random_search(first, seed=7)
    again = search.random_search(second, seed=7)
    assert found is not None and found.core.load_ohm > 350
    assert found.core == again.core and found.simulations == again.simulations
    assert first.trials[-1] is found


def test_random_search_stops_at_the_budget(tmp_path):
    stub = Stub(tmp_path, 36)
    search.random_search(stub, seed=7)
    assert len(stub.trials) <= 3 and stub.simulations <= 36


# warm start on a small case: one choice of device counts, one corner

SMALL = (
    search.Free("rf_nx", 1, 1, integer=True),
    search.Free("emitter_ohm", 4.0, 40.0),
    search.Free("load_ohm", 100.0, 400.0),
    search.Free("quad_nx", 2, 2, integer=True),
    search.Free("follower_nx", 5, 5, integer=True),
    search.Free("follower_ma", 2.0, 6.0),
)
START = mixer.Core(density_ma=2.608, emitter_ohm=10.0)


@pytest.fixture
def small_designer(tmp_path):
    evaluator = search.Evaluator([kit.TYPICAL], tmp_path, budget=100)
    return search.Designer(evaluator, START, samples=3, polish=8, seed=5, space=SMALL)


def test_designer_keeps_the_best_sampled_point(small_designer):
    designer = small_designer
    score, core = designer.design([1, 2, 5], polish=False)
    generator = np.random.default_rng([5, 1, 2, 5])
    low, high = np.array([4.0, 100.0, 2.0]), np.array([40.0, 400.0, 6.0])
    points = [np.array([START.emitter_ohm, START.load_ohm, START.follower_ma])]
    points += [low + generator.random(3) * (high - low) for _ in range(3)]
    scores = [designer.score(designer.core([1, 2, 5], point)) for point in points]
    assert score == max(scores)
    assert core == designer.core([1, 2, 5], points[scores.index(max(scores))])
    assert (core.rf_nx, core.quad_nx, core.follower_nx) == (1, 2, 5)


def test_polish_never_loses_to_the_samples(small_designer):
    designer = small_designer
    sampled, _ = designer.design([1, 2, 5], polish=False)
    polished, core = designer.design([1, 2, 5])
    assert polished >= sampled
    assert designer.score(core) == polished


def test_excluded_core_scores_nothing(small_designer):
    designer = small_designer
    _, core = designer.design([1, 2, 5], polish=False)
    assert designer.score(core, excluded={core}) == -math.inf


def test_warm_search_simulates_the_equations_design_first(tmp_path):
    judge = Stub(tmp_path / "judge", 120, margin=lambda core: 1.0)
    found = search.warm_search(judge, START, seed=5, space=SMALL)
    designer = search.Designer(search.Evaluator([kit.TYPICAL], tmp_path / "designer", budget=100), START, seed=5,
                               space=SMALL)
    _, designed = designer.design([1, 2, 5])
    assert found is judge.trials[0] and len(judge.trials) == 1
    assert found.core == designed


def test_warm_search_stops_at_the_budget(tmp_path):
    judge = Stub(tmp_path, 45, margin=lambda core: -1.0)
    assert search.warm_search(judge, START, seed=5, space=SMALL) is None
    # six runs for the swing anchors of the quads at typical, then three candidates at 12 runs each
    assert len(judge.trials) == 3 and judge.simulations == 42
    assert len({trial.core for trial in judge.trials}) == 3


# corrections of the equations by a simulated trial

def simulated_trial(evaluator, lowest):
    """A trial whose gain is 6 dB at every condition but 3 dB at the condition named lowest."""
    predicted, figures = {}, {}
    for condition in evaluator.range:
        predicted[condition.name] = {"core_ma": 5.0}
        figures[condition.name] = {"core_ma": 5.2, "gain_db": 3.0 if condition.name == lowest else 6.0}
    for corner in evaluator.corners:
        predicted[corner.name].update(gain_db=8.0, switched_gain_db=12.0, ip1db_dbm=-14.0)
    figures["fast_cold"]["ip1db_dbm"] = -11.0
    return search.Trial(ACCEPTED, search.Worst(1.0, "ip1db", "fast_cold"), True, 0, predicted, figures)


@pytest.mark.parametrize("lowest, family", [("slow_hot", "slow_hot"), ("slow_hot@85C/3.465V", "slow_hot"),
                                            ("slow_hot@85C/3.135V", "slow_hot"), ("fast_cold@85C/3.465V",
                                                                                   "fast_cold")])
def test_gain_is_corrected_to_the_least_of_its_family(corners, tmp_path, lowest, family):
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    offsets = evaluator.corrections(simulated_trial(evaluator, lowest))
    for corner in ("typical", "slow_hot", "fast_cold"):
        assert offsets[corner]["gain_db"] == pytest.approx(-5.0 if corner == family else -2.0)
        assert offsets[corner][search.OWN_GAIN] == pytest.approx(-5.0 if corner == lowest else -2.0)
    assert offsets["slow_hot@-40C/3.135V"]["core_ma"] == pytest.approx(0.2)


def test_compression_is_corrected_at_the_simulated_gain(corners, tmp_path, monkeypatch):
    # a stand-in equation whose compression point falls 1 dB for each dB of gain
    monkeypatch.setattr(search, "compression_dbm", lambda core, corner, gain, input_ohm: -gain)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    offsets = evaluator.corrections(simulated_trial(evaluator, "fast_cold"))
    # predicted again at 12 - 5 dB of gain: -7 dBm, against -11 dBm simulated
    assert offsets["fast_cold"]["ip1db_dbm"] == pytest.approx(-4.0)
    fast = next(corner for corner in corners if corner.name == "fast_cold")
    assert evaluator.compression(ACCEPTED, fast, 12.0, offsets) + offsets["fast_cold"]["ip1db_dbm"] == \
        pytest.approx(-11.0)


def test_condition_without_a_corner_of_its_hbt_section_fails(corners, tmp_path):
    evaluator = search.Evaluator([corner for corner in corners if corner.name != "slow_hot"], tmp_path, budget=100)
    with pytest.raises(InputError, match="wcs"):
        evaluator.family(kit.crossing("slow_cold"))


def test_a_small_follower_at_high_current_is_refused_without_simulation(corners, tmp_path, monkeypatch):
    monkeypatch.setattr(search, "simulate_candidate", forbidden)
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(mixer.Core(density_ma=2.608, follower_nx=2, follower_ma=6.0))
    assert not trial.simulated and trial.worst.row == "follower_density"
    assert trial.worst.margin == pytest.approx((0.5 - 6.0 / (2 * 2.608)) / 0.1)
    assert evaluator.simulations == 0


# An Nx = 2 RF pair at 0.405 of the peak-fT density (4.2 mA of tail), 280 ohm loads and Nx = 4
# followers at 5.2 mA: the start-up bench read 1.3984 V in the followers and 1.3589 V in the upper
# quads at slow_hot, -40 C and 3.465 V, and 1.4567 V in the quads with LO_Q at 2.748 V on a string
# of four units.
FOLLOWER_BOUND = mixer.Core(rf_nx=2, density_ma=2.608, density_share=0.405, emitter_ohm=26.286, load_ohm=280.0,
                            quad_nx=2, follower_nx=4, follower_ma=5.2, lo_q_bias_v=2.798)
COLD_END = kit.Corner("slow_hot_cold_end", "ss", "wcs", "wcs", "wcs", -40, 3.465)


def test_the_upper_quads_start_up_peak_falls_one_for_one_with_lo_q():
    low = search.startup_vce_v(replace(FOLLOWER_BOUND, lo_q_bias_v=2.748), COLD_END)
    high = search.startup_vce_v(FOLLOWER_BOUND, COLD_END)
    assert low["upper quad"] - high["upper quad"] == pytest.approx(0.05, abs=1e-9)
    assert low["follower"] == high["follower"]


def test_start_up_peaks_by_hand():
    # upper quads: 3.465 - (2.798 + 0.165 - 0.065) + VBE at VT / (2 R_L) = 36 uA at -40 C, less its drop;
    # followers: feed at VCC over the operating load node, at VT / (2 R_FC)
    found = search.startup_vce_v(FOLLOWER_BOUND, COLD_END)
    vt = 8.617e-5 * 233.15
    card = search.hbt(2, COLD_END)
    knee_ma = card.nf * vt / (2 * 280.0) * 1e3
    quad = 3.465 - 2 * knee_ma * 1e-3 * 280.0 - 2.898 + search.hbt_bias(card, knee_ma, 1.4).vbe_v
    assert found["upper quad"] == pytest.approx(quad, abs=1e-6)
    assert 1.35 < found["upper quad"] < 1.37
    assert found["follower"] == pytest.approx(1.398, abs=0.002)


def test_a_start_up_peak_just_past_the_limit_refuses_the_core(corners, tmp_path, monkeypatch):
    monkeypatch.setattr(search, "simulate_candidate", forbidden)
    monkeypatch.setattr(search, "startup_vce_v", lambda core, corner: {"upper quad": 1.401, "follower": 1.2})
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    trial = evaluator.evaluate(ACCEPTED)
    assert not trial.simulated and trial.worst.row == "vce_startup"
    assert trial.worst.margin == pytest.approx(-0.01)


@pytest.mark.parametrize("peaks", [{"upper quad": 1.2, "follower": 1.39}, {"follower": 1.39, "upper quad": 1.2}])
def test_the_larger_start_up_peak_stands_in_both_orders(peaks, monkeypatch):
    monkeypatch.setattr(search, "startup_vce_v", lambda core, corner: peaks)
    assert search.headroom_figures(ACCEPTED, kit.TYPICAL, 0.2)["vce_startup_v"] == 1.39


def test_limits_without_a_start_up_maximum_fail(tmp_path):
    text = open(specification.MIXER).read()
    garbled = text.replace('figure = "startup.vce_peak_v"\nmax = 1.4', 'figure = "startup.vce_peak_v"\nmin = 1.4')
    assert garbled != text
    path = tmp_path / "limits.toml"
    path.write_text(garbled)
    with pytest.raises(InputError, match="vce_startup needs a max"):
        search.spec_rows(path)


def test_a_choice_is_set_aside_after_its_tries(tmp_path):
    judge = Stub(tmp_path / "one", 400, margin=lambda core: -1.0)
    assert search.warm_search(judge, START, seed=5, space=SMALL) is None
    assert len(judge.trials) == search.TRIES_PER_CHOICE
    two = tuple(search.Free("follower_nx", 5, 6, integer=True) if free.name == "follower_nx" else free
                for free in SMALL)
    judge = Stub(tmp_path / "two", 400, margin=lambda core: -1.0)
    assert search.warm_search(judge, START, seed=5, space=two) is None
    assert sorted(trial.core.follower_nx for trial in judge.trials) == [5] * 3 + [6] * 3


def test_the_next_choice_is_tried_once_one_is_set_aside(tmp_path):
    two = tuple(search.Free("follower_nx", 5, 6, integer=True) if free.name == "follower_nx" else free
                for free in SMALL)
    first = Stub(tmp_path / "first", 400, margin=lambda core: -1.0)
    search.warm_search(first, START, seed=5, space=two)
    tried = first.trials[0].core.follower_nx
    judge = Stub(tmp_path / "judge", 400, margin=lambda core: 1.0 if core.follower_nx != tried else -1.0)
    found = search.warm_search(judge, START, seed=5, space=two)
    assert found is not None and found.core.follower_nx != tried
    assert len(judge.trials) == search.TRIES_PER_CHOICE + 1


def test_offsets_without_a_corner_s_own_gain_fail(corners, tmp_path):
    evaluator = search.Evaluator(corners, tmp_path, budget=100)
    fast = next(corner for corner in corners if corner.name == "fast_cold")
    with pytest.raises(KeyError):
        evaluator.compression(ACCEPTED, fast, 12.0, {"fast_cold": {"gain_db": -1.0}})
