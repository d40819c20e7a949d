import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from marginsizer import mixer
from marginsizer.errors import InputError
from marginsizer.mixer import Core, Hbt

TYPICAL = {"name": "typical", "process": "tt", "vdd": 3.3, "temp": 27}
SLOW_HOT = {"name": "slow_hot", "process": "ss", "vdd": 3.3, "temp": 85, "hbt": "wcs", "res": "wcs", "cap": "wcs"}
FAST_COLD = {"name": "fast_cold", "process": "ff", "vdd": 3.3, "temp": -40, "hbt": "bcs", "res": "bcs", "cap": "bcs"}
WCS_COLD = {"name": "wcs_cold", "process": "ss", "vdd": 3.3, "temp": -40, "hbt": "wcs"}

VT_27 = 8.617333262e-5 * 300.15


def ideal_pair(re_ohm=0.0, ikf_a=1e30):
    """A card whose pair law is tanh(v / 2 VT), softened only by the given re and knee."""
    return Hbt(1, 27.0, {"nf": 1.0, "ikf": ikf_a, "re": re_ohm, "xre": 0.0, "tnom": 27.0})


# tail current

def test_tail_from_density():
    assert mixer.tail_ma(2.5, 1) == pytest.approx(5.0)
    assert mixer.tail_ma(2.5, 2) == pytest.approx(10.0)
    assert mixer.tail_ma(1.5, 4) == pytest.approx(12.0)


@pytest.mark.parametrize("density, nx, message", [
    (None, 1, "density .* missing"),
    ("2.5 mA", 1, "density .* must be a number"),
    (math.nan, 1, "density .* finite"),
    (-2.5, 1, "density .* positive"),
    (2.5, 0, "Nx .* positive"),
    (2.5, 1.5, "Nx .* whole number"),
    (2.5, 11, "Nx .* whole number"),
    (2.5, True, "Nx must be a number"),
])
def test_tail_refuses_bad_input(density, nx, message):
    with pytest.raises(ValueError, match=message):
        mixer.tail_ma(density, nx)


# model card

def test_emitter_resistance_from_the_model():
    assert mixer.emitter_resistance_ohm(1) == pytest.approx(7.13 * 4)
    assert mixer.emitter_resistance_ohm(4) == pytest.approx(7.13)
    assert mixer.emitter_resistance_ohm(1, {"hbt": "wcs"}) == pytest.approx(7.13 * 4 * 1.27)
    assert mixer.emitter_resistance_ohm(1, {"hbt": "bcs"}) == pytest.approx(7.13 * 4 * 0.73)
    cold = (233.15 / 300.15) ** -0.42
    assert mixer.emitter_resistance_ohm(2, {"temp": -40}) == pytest.approx(7.13 * 2 * cold)


def test_card_values_of_the_kit():
    card = mixer.hbt(1)
    assert card.cjc == pytest.approx(1.53e-15 * 0.25)
    assert card.cjcp == pytest.approx(4.56e-15 * 0.25 ** 0.8)
    assert card.rsub == pytest.approx(400)
    assert card.csub == pytest.approx(23e-15 - 1.5e-15)
    assert card.ikf == pytest.approx(0.009 * 0.25)
    assert mixer.hbt(4, {"hbt": "wcs"}).cjc == pytest.approx(1.53e-15 * 1.13)


def test_expression_evaluation():
    names = {"Nx": 1.0, "vbic_re": 1.27}
    assert mixer.evaluate("7.13E+00*(4/Nx)**1*vbic_re", names) == pytest.approx(7.13 * 4 * 1.27)
    assert mixer.evaluate(".00E-04*(Nx*0.25)", names) == 0.0
    assert mixer.evaluate("-2*-3", names) == 6.0
    with pytest.raises(KeyError):
        mixer.evaluate("7*unknown", names)
    with pytest.raises(ValueError):
        mixer.evaluate("__import__('os').getcwd()", names)


def fake_kit(tmp_path, card_text):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    real = mixer.kit.models_dir()
    (models / "cornerHBT.lib").write_text((real / "cornerHBT.lib").read_text())
    (models / mixer.HBT_LIBRARY).write_text(card_text)
    return tmp_path


def garbled_card(expression):
    real = (mixer.kit.models_dir() / mixer.HBT_LIBRARY).read_text(encoding="latin-1")
    return real.replace("+ re = '7.13E+00*(4/Nx)**1*vbic_re'", f"+ re = '{expression}'", 1)


def test_garbled_model_fails_with_its_line(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, garbled_card("7.13E+00*(4/Nx)**1*no_such_factor"))))
    with pytest.raises(InputError, match="cannot evaluate re") as error:
        mixer.hbt(1)
    assert error.value.line is not None
    assert mixer.HBT_LIBRARY in str(error.value)


def test_model_without_the_device_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "* nothing here\n")))
    with pytest.raises(InputError, match="npn13G2 not found"):
        mixer.hbt(1)


def test_model_missing_a_parameter_fails(tmp_path, monkeypatch):
    real = (mixer.kit.models_dir() / mixer.HBT_LIBRARY).read_text(encoding="latin-1")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, real.replace("+ ikf = ", "+ ikx = ", 1))))
    with pytest.raises(InputError, match="lacks ikf"):
        mixer.hbt(1)


def test_unknown_hbt_corner_fails():
    with pytest.raises(InputError, match="hbt corner"):
        mixer.hbt(1, {"hbt": "fast"})


# VBE

def test_vbe_at_2_5_ma():
    # about 0.95 V at 27 C and 1.02 V at -40 C with wcs, for Nx = 1 at 2.5 mA
    assert mixer.vbe_v(2.5, 1) == pytest.approx(0.95, abs=0.015)
    assert mixer.vbe_v(2.5, 1, WCS_COLD) == pytest.approx(1.02, abs=0.015)
    bias = mixer.hbt_bias(mixer.hbt(1), 2.5, self_heating=False)
    assert 2.5e-3 * mixer.emitter_resistance_ohm(1) == pytest.approx(0.071, abs=0.001)
    assert bias.vbe_v - bias.vbei_v == pytest.approx(0.071, abs=0.002)


def test_vbe_at_low_current_is_the_ideal_law():
    card = mixer.hbt(1)
    low, high = (mixer.hbt_bias(card, current, self_heating=False) for current in (0.001, 0.002))
    assert high.vbei_v - low.vbei_v == pytest.approx(card.nf * VT_27 * math.log(2), rel=0.01)


def test_self_heating_lowers_vbe_and_raises_temperature():
    card = mixer.hbt(1)
    hot = mixer.hbt_bias(card, 2.5, 1.0)
    cold = mixer.hbt_bias(card, 2.5, 1.0, self_heating=False)
    assert hot.vbe_v < cold.vbe_v
    assert hot.device_temp_c - 27 == pytest.approx(card.rth * (2.5e-3 * 1.0 + hot.base_a * hot.vbe_v), rel=1e-3)


def test_model_gm_has_the_knee():
    # at the knee current Ic = ikf, d ln Itf / d ln Ic = 1 + Ic / (q1 Ikf + Ic), a bit under 1.5
    card = mixer.hbt(1)
    bias = mixer.hbt_bias(card, card.ikf * 1e3, self_heating=False)
    plain = bias.collector_a / (card.nf * VT_27)
    assert 1.4 < plain / bias.gm_s < 1.5


# gain at the loads

def test_gain_hand_calculation():
    gm = 2.5e-3 / VT_27
    hand = 20 * math.log10((2 / math.pi) * 200 / (1 / gm + 28.52 + 20))
    assert mixer.voltage_gain_db(200, 2.5, 1, 20, gm="ideal") == pytest.approx(hand, abs=1e-6)
    assert hand == pytest.approx(6.7, abs=0.05)


def test_gain_with_given_gm():
    assert mixer.voltage_gain(100, 1.0, 10, 5, gm_s=0.1) == pytest.approx((2 / math.pi) * 100 / 25)


def test_model_gain_is_below_the_ideal_gain():
    assert mixer.voltage_gain_db(200, 2.5, 1, 20) < mixer.voltage_gain_db(200, 2.5, 1, 20, gm="ideal") - 0.5


@pytest.mark.parametrize("arguments, message", [
    ((0, 2.5, 28.5), "load"),
    ((200, None, 28.5), "current .* missing"),
    ((200, 2.5, -1), "re .* negative"),
    ((200, 2.5, 28.5, "twenty"), "R_E .* number"),
])
def test_gain_refuses_bad_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        mixer.voltage_gain(*arguments)


def test_gain_refuses_unknown_gm():
    with pytest.raises(ValueError, match="gm must be"):
        mixer.voltage_gain_db(200, 2.5, 1, 20, gm="plain")


# switching loss

def test_hard_switching_has_the_two_over_pi_factor():
    phase = 2 * np.pi * (np.arange(1024) + 0.5) / 1024
    square = np.sign(np.cos(phase)) * np.sign(np.sin(phase))
    assert mixer.harmonic(square, 2) == pytest.approx(4 / math.pi, rel=1e-4)


def test_steering_is_tanh_without_re():
    card = ideal_pair()
    v = np.linspace(-0.2, 0.2, 41)
    assert mixer.steering(v, 2.5e-3, card, 27.0) == pytest.approx(np.tanh(v / (2 * VT_27)), abs=1e-12)
    assert mixer.incremental_steering(v, 2.5e-3, card, 27.0) == pytest.approx(np.tanh(v / (2 * VT_27)), abs=1e-9)


def test_steering_with_re_solves_the_pair():
    card = ideal_pair(re_ohm=28.5)
    x = mixer.steering(0.1, 2.5e-3, card, 27.0)
    one, two = 2.5e-3 * (1 + x) / 2, 2.5e-3 * (1 - x) / 2
    assert VT_27 * math.log(one / two) + 28.5 * (one - two) == pytest.approx(0.1, abs=1e-12)
    assert x < math.tanh(0.1 / (2 * VT_27))


def test_incremental_steering_is_softer_with_re():
    card = ideal_pair(re_ohm=28.5)
    v = 0.08
    assert mixer.incremental_steering(v, 2.5e-3, card, 27.0) < mixer.steering(v, 2.5e-3, card, 27.0)


def use_ideal_pair(monkeypatch):
    card = ideal_pair()
    monkeypatch.setattr(mixer, "hbt", lambda nx, corner=None: card)
    monkeypatch.setattr(mixer, "hbt_bias", lambda *arguments, **keywords: mixer.Bias(0, 0, 0, 0, 27.0, 0, 0, 0))


def test_switching_loss_of_an_ideal_pair_by_hand(monkeypatch):
    use_ideal_pair(monkeypatch)
    phase = 2 * np.pi * np.arange(4096) / 4096
    a = 0.1 / VT_27
    product = np.tanh(a * np.cos(phase)) * np.tanh(a * np.sin(phase))
    hand = -20 * math.log10(mixer.harmonic(product, 2) / (4 / math.pi))
    assert mixer.switching_loss_db(0.1, 1.25, 1) == pytest.approx(hand, abs=1e-3)


def test_switching_loss_at_0_2_v_per_side():
    loss = mixer.switching_loss_db(0.2, 1.25, 1)
    assert 1 < loss < 3
    assert mixer.switching_loss_db(0.3, 1.25, 1) < loss < mixer.switching_loss_db(0.15, 1.25, 1)
    assert mixer.switching_loss_db(1.0, 1.25, 1) < 0.2


def test_switching_loss_refuses_bad_swing():
    with pytest.raises(ValueError, match="LO swing"):
        mixer.switching_loss_db(0, 1.25, 1)
    with pytest.raises(ValueError, match="quad current"):
        mixer.switching_loss_db(0.2, "1.25 mA", 1)


# follower

def test_follower_loss_hand_calculation():
    hand = -20 * math.log10(50 / (50 + VT_27 / 3e-3 + 7.13))
    assert mixer.follower_loss_db(4, 3, gm="ideal") == pytest.approx(hand, abs=1e-6)
    assert hand == pytest.approx(2.38, abs=0.01)
    nx1 = mixer.follower_loss_db(1, 2, gm="ideal")
    assert 5 < nx1 < 7


def test_follower_small_signal_gain_by_hand():
    card = mixer.hbt(4)
    follower_a, load, temp = 3e-3, 50.0, 27.0
    slope = card.nf * VT_27 * (1 / follower_a + 1 / (card.ikf + follower_a)) + card.re
    response = mixer.follower_response(1e-4, follower_a, load, card, temp)
    assert mixer.harmonic(response, 1) / 1e-4 == pytest.approx(load / (load + slope), rel=1e-3)
    assert np.mean(response) == pytest.approx(0.0, abs=1e-12)


def test_follower_clips_where_its_current_runs_out():
    compression = mixer.follower_compression(4, 3)
    assert compression.clip_peak_v == pytest.approx(0.15)
    assert compression.clip_dbm == pytest.approx(10 * math.log10(0.3 ** 2 / 200 / 1e-3))
    response = mixer.follower_response(1.0, 3e-3, 50.0, mixer.hbt(4), 27.0)
    assert response.min() >= -0.15
    assert response.min() == pytest.approx(-0.15, abs=1e-3)
    assert compression.output_peak_v < compression.input_peak_v


def test_smaller_follower_compresses_first():
    assert mixer.follower_compression(1, 2).output_dbm < mixer.follower_compression(4, 3).output_dbm


# input compression

def test_available_power_by_hand():
    assert mixer.available_dbm(1.0) == pytest.approx(10 * math.log10(2 ** 2 / 800 / 1e-3))
    mismatched = abs((238 - 426j) / (138 - 426j))
    assert mixer.available_dbm(1.0, 138 - 426j) == pytest.approx(10 * math.log10(mismatched ** 2 / 800 / 1e-3))
    with pytest.raises(ValueError, match="zero"):
        mixer.available_dbm(1.0, 0)


def test_pair_compression_of_tanh_by_hand(monkeypatch):
    use_ideal_pair(monkeypatch)
    phase = 2 * np.pi * np.arange(256) / 256

    def gain(amplitude):
        return mixer.harmonic(np.tanh(amplitude * np.cos(phase) / (2 * VT_27)), 1) / amplitude

    target = gain(1e-4) * 10 ** (-1 / 20)
    hand = optimize.brentq(lambda amplitude: gain(amplitude) - target, 1e-3, 0.2)
    assert mixer.pair_compression_v(2.5, 1) == pytest.approx(hand, rel=1e-4)
    assert hand == pytest.approx(1.32 * VT_27, rel=0.1)


def test_degeneration_raises_pair_compression():
    assert mixer.pair_compression_v(5, 1, 20) > mixer.pair_compression_v(5, 1, 0)


@pytest.mark.parametrize("pair, follower, limit, by", [(-5.0, -3.0, -5.0, "RF pair"), (-3.0, -5.0, -5.0, "followers")])
def test_input_compression_takes_the_lower_limit(pair, follower, limit, by):
    result = mixer.InputCompression(pair, follower)
    assert result.dbm == limit
    assert result.limited_by == by


def test_input_compression_refers_the_followers_through_the_gain():
    follower = mixer.follower_compression(4, 3)
    result = mixer.input_compression(5, 1, 20, 2.0, 4, 3)
    assert result.follower_dbm == pytest.approx(mixer.available_dbm(2 * follower.input_peak_v / 2.0))
    assert result.rf_pair_dbm == pytest.approx(mixer.available_dbm(mixer.pair_compression_v(5, 1, 20)))
    higher_gain = mixer.input_compression(5, 1, 20, 4.0, 4, 3)
    assert higher_gain.follower_dbm == pytest.approx(result.follower_dbm - 20 * math.log10(2))


# IF pole

def test_pole_by_hand():
    assert mixer.if_pole_ghz(200, 13e-15) == pytest.approx(1 / (2 * math.pi * 200 * 13e-15) / 1e9)
    with pytest.raises(ValueError, match="capacitance"):
        mixer.if_pole_ghz(200, 0)


def test_depletion_factor_by_hand():
    assert mixer.depletion_factor(0, 0.46, 0.23, 0.8) == 1.0
    assert mixer.depletion_factor(-2.8, 0.46, 0.23, 0.8) == pytest.approx((1 + 2.8 / 0.46) ** -0.23)
    knee = 0.8 * 0.92
    assert mixer.depletion_factor(knee + 1e-12, 0.92, 0.12, 0.8) == pytest.approx(
        mixer.depletion_factor(knee - 1e-12, 0.92, 0.12, 0.8), rel=1e-9)


def test_quad_collector_capacitance_by_hand():
    card = mixer.hbt(1)
    off = mixer.Bias(0.0, 0.0, 0.0, 0.0, 27.0, 1.0, 0.0, 0.0)
    hand = (1.53e-15 * 0.25 + 3.56e-15 * 0.25 + 2.36e-15 * 0.25
            + 4.56e-15 * 0.25 ** 0.8 * (1 + 2.8 / 0.46) ** -0.23)
    assert mixer.collector_capacitance_f(card, off, 0.0, -2.8) == pytest.approx(hand, rel=1e-6)


def test_substrate_network_in_series():
    assert mixer.series_capacitance_f(1e-15, 400, 21.5e-15, 0.0) == 1e-15
    assert mixer.series_capacitance_f(1e-15, 0, 21.5e-15, 40e9) == pytest.approx(1e-15, rel=1e-9)
    assert mixer.series_capacitance_f(1e-15, 400, 21.5e-15, 40e9) < 1e-15


def test_follower_input_capacitance_limits():
    card = mixer.hbt(4)
    bias = mixer.hbt_bias(card, 3, 1.0)
    caps = mixer.scaled_capacitances(card, bias.device_temp_c)
    feedback = (caps["cjc"] + caps["cjep"]) * mixer.depletion_factor(-0.14, caps["pc"], card.mc, card.fc) + card.cbco
    unloaded = mixer.follower_input_capacitance_f(card, bias, -0.14, 1e9)
    assert unloaded == pytest.approx(feedback, rel=1e-3)
    loaded = mixer.follower_input_capacitance_f(card, bias, -0.14, 50)
    assert feedback < loaded < feedback + caps["cje"] * 2 + card.tf * bias.gm_s


def test_load_node_of_the_starting_core():
    parts = mixer.load_capacitance(Core())
    total = sum(parts.values())
    assert 12e-15 < total < 25e-15
    assert parts["wiring"] == 0
    assert sum(mixer.load_capacitance(Core(wiring_f=5e-15)).values()) == pytest.approx(total + 5e-15)
    pole = mixer.if_pole(Core())
    assert pole > 20
    assert pole == pytest.approx(mixer.if_pole_ghz(200, total), rel=0.1)
    assert mixer.if_pole(Core(wiring_f=10e-15)) < pole


# headroom

STACK = {"upper quad": 0.9, "lower quad": 0.75, "RF pair": 0.75, "follower": 1.0}


@pytest.mark.parametrize("vce, accepted", [(0.49, False), (0.5, True), (0.51, True)])
def test_smallest_vce_limit(vce, accepted):
    reasons = mixer.refusals(dict(STACK, **{"lower quad": vce}), 0.35, 0.2)
    assert (not reasons) == accepted
    if not accepted:
        assert "smallest VCE 0.490 V (lower quad)" in reasons[0]


@pytest.mark.parametrize("vce, accepted", [(1.41, False), (1.4, True), (1.39, True)])
def test_largest_vce_limit(vce, accepted):
    reasons = mixer.refusals(dict(STACK, follower=vce), 0.35, 0.2)
    assert (not reasons) == accepted
    if not accepted:
        assert "largest VCE 1.410 V (follower)" in reasons[0]


@pytest.mark.parametrize("vdsat, accepted", [(0.26, False), (0.25, True), (0.24, True)])
def test_tail_margin_limit(vdsat, accepted):
    reasons = mixer.refusals(STACK, 0.35, vdsat)
    assert (not reasons) == accepted
    if not accepted:
        assert "0.090 V above VDSAT" in reasons[0]


@pytest.mark.parametrize("low, high", [("upper quad", "RF pair"), ("RF pair", "upper quad")])
def test_worst_vce_found_whichever_device_has_it(low, high):
    reasons = mixer.refusals({low: 0.45, high: 1.45, "lower quad": 0.8}, 0.35, 0.2)
    assert f"smallest VCE 0.450 V ({low})" in reasons[0]
    assert f"largest VCE 1.450 V ({high})" in reasons[1]


def test_every_broken_rule_is_given():
    assert len(mixer.refusals({"a": 0.3, "b": 1.5}, 0.2, 0.2)) == 3


@pytest.mark.parametrize("vce, vds, vdsat, message", [
    ({}, 0.35, 0.2, "no HBT VCE"),
    ({"a": "high"}, 0.35, 0.2, "VCE of a"),
    (STACK, None, 0.2, "tail VDS .* missing"),
    (STACK, 0.35, math.inf, "VDSAT .* finite"),
])
def test_refusals_refuse_bad_input(vce, vds, vdsat, message):
    with pytest.raises(ValueError, match=message):
        mixer.refusals(vce, vds, vdsat)


def test_budget_arithmetic():
    core = Core()
    budget = mixer.headroom(core, TYPICAL, 0.2)
    node = budget.node
    assert node("IF load nodes") == pytest.approx(3.3 - 200 * 2.5e-3)
    assert node("upper quad emitters") == pytest.approx(2.8 - budget.vbe["upper quad"])
    assert node("lower quad emitters") == pytest.approx(2.05 - budget.vbe["lower quad"])
    assert node("RF pair emitters") == pytest.approx(node("RF pair base") - budget.vbe["RF pair"])
    assert node("tail drain") == pytest.approx(node("RF pair emitters") - 20 * 2.5e-3)
    assert budget.vce["upper quad"] == pytest.approx(node("IF load nodes") - node("upper quad emitters"))
    assert budget.vce["RF pair"] == pytest.approx(node("lower quad emitters") - node("RF pair emitters"))
    assert budget.tail_vds_v == node("tail drain")
    assert budget.accepted


def test_budget_near_the_node_table():
    node = mixer.headroom(Core(), TYPICAL, 0.2).node
    table = {"IF load nodes": 2.80, "upper quad emitters": 1.85, "lower quad emitters": 1.10,
            "RF pair base": 1.35, "RF pair emitters": 0.40, "tail drain": 0.35}
    for name, volts in table.items():
        assert node(name) == pytest.approx(volts, abs=0.07), name


def test_replica_keeps_the_tail_in_saturation_at_cold():
    # a fixed RF base leaves the tail drain falling as VBE rises at -40 C
    fixed = Core(rf_base_v=1.35)
    assert mixer.headroom(fixed, TYPICAL, 0.2).accepted
    cold = mixer.headroom(fixed, WCS_COLD, 0.2)
    assert not cold.accepted
    assert "above VDSAT" in cold.verdict
    assert min(cold.vce.values()) > 0.5
    replica = mixer.headroom(Core(), WCS_COLD, 0.2)
    assert replica.accepted
    assert replica.tail_vds_v == pytest.approx(0.35, abs=0.02)


def test_low_lo_bias_refuses_on_vce():
    budget = mixer.headroom(Core(lo_i_bias_v=1.6), TYPICAL, 0.2)
    assert not budget.accepted
    assert "smallest VCE" in budget.verdict and "(RF pair)" in budget.verdict


def test_headroom_takes_vdsat_per_corner():
    by_corner = {"typical": 0.2, "slow_hot": 0.3}
    hot = mixer.headroom(Core(), SLOW_HOT, lambda corner: by_corner[corner["name"]])
    assert hot.tail_vdsat_v == 0.3
    assert not hot.accepted


def test_headroom_refuses_missing_vdsat():
    with pytest.raises(ValueError, match="VDSAT .* missing"):
        mixer.headroom(Core(), TYPICAL)


@pytest.mark.parametrize("order", [(TYPICAL, SLOW_HOT), (SLOW_HOT, TYPICAL)])
def test_table_refuses_when_any_corner_refuses(order):
    rows, verdict = mixer.headroom_table(Core(), list(order), lambda corner: 0.3 if corner["temp"] > 50 else 0.2)
    assert [row.corner for row in rows] == [corner["name"] for corner in order]
    assert verdict.startswith("refused: slow_hot:")
    rows, verdict = mixer.headroom_table(Core(), list(order), 0.2)
    assert verdict == "accepted"


def test_operating_range_crosses_temperature_and_supply():
    expanded = mixer.operating_range([TYPICAL, SLOW_HOT])
    assert len(expanded) == 10
    names = [corner["name"] for corner in expanded]
    assert "typical@-40C/3.135V" in names and "slow_hot@85C/3.465V" in names
    crossing = expanded[names.index("slow_hot@-40C/3.465V")]
    assert crossing["hbt"] == "wcs" and crossing["temp"] == -40 and crossing["vdd"] == 3.465


def test_supply_moves_the_load_node():
    low = mixer.headroom(Core(), dict(TYPICAL, vdd=3.135), 0.2)
    assert low.node("IF load nodes") == pytest.approx(3.135 - 0.5)


@pytest.mark.parametrize("field, value, message", [
    ("rf_nx", 0, "rf_nx"), ("load_ohm", "200 ohm", "load_ohm"), ("emitter_ohm", -1, "emitter_ohm"),
    ("density_ma", None, "density_ma .* missing"), ("rf_base_v", 0, "rf_base_v"),
])
def test_core_refuses_bad_input(field, value, message):
    with pytest.raises(ValueError, match=message):
        Core(**{field: value})


def test_corner_with_garbled_values_fails():
    with pytest.raises(ValueError, match="corner temperature"):
        mixer.headroom(Core(), {"temp": "hot"}, 0.2)
    with pytest.raises(ValueError, match="corner vdd"):
        mixer.headroom(Core(), {"vdd": -3.3}, 0.2)


# start-up

def test_startup_hand_calculation():
    assert mixer.startup_ns(4, 50, 0, 12) == pytest.approx(6 * 20 + 6.6 * 12)
    assert mixer.startup_ns(4, 50, 15, 10) == pytest.approx(120 + 15 + 66)


def test_largest_leg_at_50_mhz_and_four_cycles():
    tau = mixer.largest_tau_leg_ns(200, 4, 50, 0)
    assert tau == pytest.approx(80 / 6.6)
    assert round(tau) == 12
    assert mixer.startup_ns(4, 50, 0, tau) == pytest.approx(200)
    assert mixer.largest_tau_leg_ns(200, 4, 50, 20) == pytest.approx(60 / 6.6)


def test_two_pole_leg_settles_to_one_percent():
    assert (1 + 6.6) * math.exp(-6.6) == pytest.approx(0.01, abs=0.001)


def test_budget_spent_before_the_legs_fails():
    with pytest.raises(ValueError, match="whole 200 ns budget"):
        mixer.largest_tau_leg_ns(200, 8, 50, 0)


@pytest.mark.parametrize("arguments, message", [
    ((4.5, 50, 0, 12), "whole number"), ((4, 0, 0, 12), "clock"), ((4, 50, None, 12), "t_ref .* missing"),
    ((4, 50, 0, -1), "tau_leg"), ((-1, 50, 0, 12), "wait cycles"),
])
def test_startup_refuses_bad_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        mixer.startup_ns(*arguments)


# the core at one corner

def test_prediction_of_the_starting_core():
    figures = mixer.predict(Core(), TYPICAL)
    assert figures["tail_ma"] == 5.0
    assert figures["voltage_gain_db"] == pytest.approx(
        figures["gain_at_loads_db"] - figures["switching_loss_db"] - figures["follower_loss_db"])
    assert figures["if_pole_ghz"] > 20
    assert figures["ip1db_dbm"] > -12
    assert figures["ip1db_limited_by"] in ("RF pair", "followers")


def test_corners_order_gain_and_pole():
    hot, cold = mixer.predict(Core(), SLOW_HOT), mixer.predict(Core(), FAST_COLD)
    assert hot["voltage_gain_db"] < cold["voltage_gain_db"]
    assert hot["if_pole_ghz"] < cold["if_pole_ghz"]
