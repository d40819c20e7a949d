import math

import pytest

from marginsizer import startup


# start-up

def test_startup_hand_calculation():
    assert startup.startup_ns(4, 50, 0, 6) == pytest.approx(8 * 20 + 6.6 * 6)
    assert startup.startup_ns(4, 50, 15, 10) == pytest.approx(160 + 15 + 66)


def test_largest_leg_at_50_mhz_and_four_cycles():
    tau = startup.largest_tau_leg_ns(200, 4, 50, 0)
    assert tau == pytest.approx(40 / 6.6)
    assert round(tau) == 6
    assert startup.startup_ns(4, 50, 0, tau) == pytest.approx(200)
    assert startup.largest_tau_leg_ns(200, 4, 50, 20) == pytest.approx(20 / 6.6)


def test_two_pole_leg_settles_to_one_percent():
    assert (1 + 6.6) * math.exp(-6.6) == pytest.approx(0.01, abs=0.001)


def test_budget_spent_before_the_legs_fails():
    with pytest.raises(ValueError, match="whole 200 ns budget"):
        startup.largest_tau_leg_ns(200, 6, 50, 0)


@pytest.mark.parametrize("arguments, message", [
    ((4.5, 50, 0, 12), "whole number"), ((4, 0, 0, 12), "clock"), ((4, 50, None, 12), "t_ref .* missing"),
    ((4, 50, 0, -1), "tau_leg"), ((-1, 50, 0, 12), "wait cycles"),
])
def test_startup_refuses_bad_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        startup.startup_ns(*arguments)




def test_reference_to_tail_is_n_plus_one_periods():
    assert startup.reference_to_tail_ns() == pytest.approx(100.0)
    assert startup.reference_to_tail_ns(6, 25) == pytest.approx(7 * 40.0)
    with pytest.raises(ValueError, match="wait cycles"):
        startup.reference_to_tail_ns(-1, 50)
