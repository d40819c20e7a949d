import math

import numpy as np
import pytest
from scipy import optimize

from marginsizer import hbt, kit, mixer
from marginsizer.hbt import Bias, Hbt
from marginsizer.mixer import Core

TYPICAL = kit.TYPICAL
SLOW_HOT = kit.Corner("slow_hot", "ss", "wcs", "wcs", "wcs", 85, 3.3)
FAST_COLD = kit.Corner("fast_cold", "ff", "bcs", "bcs", "bcs", -40, 3.3)
WCS_COLD = kit.Corner("wcs_cold", "ss", "wcs", "typ", "typ", -40, 3.3)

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
    monkeypatch.setattr(mixer, "hbt_bias", lambda *arguments, **keywords: Bias(0, 0, 0, 0, 27.0, 0, 0, 0))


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
    card = hbt.hbt(4)
    follower_a, load, temp = 3e-3, 50.0, 27.0
    slope = card.nf * VT_27 * (1 / follower_a + 1 / (card.ikf + follower_a)) + card.re
    response = mixer.follower_response(1e-4, follower_a, load, card, temp)
    assert mixer.harmonic(response, 1) / 1e-4 == pytest.approx(load / (load + slope), rel=1e-3)
    assert np.mean(response) == pytest.approx(0.0, abs=1e-12)


def test_follower_clips_where_its_current_runs_out():
    compression = mixer.follower_compression(4, 3)
    assert compression.clip_peak_v == pytest.approx(0.15)
    assert compression.clip_dbm == pytest.approx(10 * math.log10(0.3 ** 2 / 200 / 1e-3))
    response = mixer.follower_response(1.0, 3e-3, 50.0, hbt.hbt(4), 27.0)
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


def flat(amplitude):
    return 1.0


def soft(limit):
    """Gain of a stage that is 1 dB compressed at sqrt(10 ** 0.05 - 1) = 0.3493 of limit."""
    return lambda amplitude: 1 / (1 + (amplitude / limit) ** 2)


def test_chain_of_a_pair_alone():
    assert mixer.chain_compression_v(soft(1.0), flat, 4.0) == pytest.approx(0.3493, rel=1e-3)


def test_chain_of_followers_alone_referred_through_the_gain():
    # the followers' bases see half the differential input times the gain at the loads
    assert mixer.chain_compression_v(flat, soft(1.0), 4.0) == pytest.approx(0.3493 / 2, rel=1e-3)


@pytest.mark.parametrize("pair, follower", [(soft(0.6), soft(1.0)), (soft(1.0), soft(0.6))])
def test_chain_compresses_before_either_stage(pair, follower):
    chain = mixer.chain_compression_v(pair, follower, 2.0)
    alone = min(mixer.chain_compression_v(pair, flat, 2.0), mixer.chain_compression_v(flat, follower, 2.0))
    assert 0.6 * alone < chain < alone


@pytest.mark.parametrize("pair, follower, by", [(-5.0, -3.0, "RF pair"), (-3.0, -5.0, "followers")])
def test_limiting_stage_in_both_orders(pair, follower, by):
    assert mixer.InputCompression(pair, follower, -7.0).limited_by == by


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
    assert hbt.depletion_factor(0, 0.46, 0.23, 0.8) == 1.0
    assert hbt.depletion_factor(-2.8, 0.46, 0.23, 0.8) == pytest.approx((1 + 2.8 / 0.46) ** -0.23)
    knee = 0.8 * 0.92
    assert hbt.depletion_factor(knee + 1e-12, 0.92, 0.12, 0.8) == pytest.approx(
        hbt.depletion_factor(knee - 1e-12, 0.92, 0.12, 0.8), rel=1e-9)


def test_quad_collector_capacitance_by_hand():
    card = hbt.hbt(1)
    off = Bias(0.0, 0.0, 0.0, 0.0, 27.0, 1.0, 0.0, 0.0)
    hand = (1.53e-15 * 0.25 + 3.56e-15 * 0.25 + 2.36e-15 * 0.25
            + 4.56e-15 * 0.25 ** 0.8 * (1 + 2.8 / 0.46) ** -0.23)
    assert mixer.collector_capacitance_f(card, off, 0.0, -2.8) == pytest.approx(hand, rel=1e-6)


def test_substrate_network_in_series():
    assert mixer.series_capacitance_f(1e-15, 400, 21.5e-15, 0.0) == 1e-15
    assert mixer.series_capacitance_f(1e-15, 0, 21.5e-15, 40e9) == pytest.approx(1e-15, rel=1e-9)
    assert mixer.series_capacitance_f(1e-15, 400, 21.5e-15, 40e9) < 1e-15


def test_follower_input_capacitance_limits():
    card = hbt.hbt(4)
    bias = hbt.hbt_bias(card, 3, 1.0)
    caps = hbt.scaled_capacitances(card, bias.device_temp_c)
    feedback = (caps["cjc"] + caps["cjep"]) * hbt.depletion_factor(-0.14, caps["pc"], card.mc, card.fc) + card.cbco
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


# the core at one corner

def test_prediction_of_the_starting_core():
    figures = mixer.predict(Core(), TYPICAL)
    assert figures["tail_ma"] == 5.0
    assert figures["voltage_gain_db"] == pytest.approx(
        figures["gain_at_loads_db"] - figures["switching_loss_db"] - figures["follower_loss_db"])
    assert figures["if_pole_ghz"] > 20
    # The followers clip first: at 1 dB their bases swing 0.270 V per side, which the 1.486 gain of
    # pair and quads refers to 0.363 V differential at the RF input, -1.81 dBm available, while
    # the pair alone compresses at 0.372 V (-1.59 dBm). The chain compresses before either, but
    # not as early as the -4.71 dBm of adding the two as inverse powers.
    assert figures["ip1db_limited_by"] == "followers"
    followers = 10 * math.log10((2 * 2 * 0.2698 / 1.4858) ** 2 / 800 / 1e-3)
    pair = 10 * math.log10((2 * 0.3724) ** 2 / 800 / 1e-3)
    inverse = -10 * math.log10(10 ** (-followers / 10) + 10 ** (-pair / 10))
    assert inverse == pytest.approx(-4.71, abs=0.01)
    assert inverse + 0.5 < figures["ip1db_dbm"] < min(followers, pair) - 0.5


def test_corners_order_gain_and_pole():
    hot, cold = mixer.predict(Core(), SLOW_HOT), mixer.predict(Core(), FAST_COLD)
    assert hot["voltage_gain_db"] < cold["voltage_gain_db"]
    assert hot["if_pole_ghz"] < cold["if_pole_ghz"]
