import pytest

from marginsizer.compression import one_db_point

LEVELS = [-30.0, -20.0, -15.0, -12.0, -9.0, -6.0]


def curve(gains):
    return list(zip(LEVELS, gains))


def test_point_between_two_levels_by_hand():
    # 10 dB small-signal gain, 9.5 at -12 and 8.5 at -9: 9 dB is crossed half way, at -10.5 dBm
    point = one_db_point(LEVELS, [10.0, 10.0, 9.8, 9.5, 8.5, 6.0])
    assert point.dbm == pytest.approx(-10.5)
    assert not point.bound


def test_levels_in_either_order():
    gains = [10.0, 10.0, 9.8, 9.5, 8.5, 6.0]
    assert one_db_point(LEVELS[::-1], gains[::-1]).dbm == pytest.approx(-10.5)
    order = [3, 0, 5, 1, 4, 2]
    assert one_db_point([LEVELS[i] for i in order], [gains[i] for i in order]).dbm == pytest.approx(-10.5)


@pytest.mark.parametrize("gain_at_minus_12, below", [(8.99, True), (9.01, False)])
def test_just_past_minus_12_dbm(gain_at_minus_12, below):
    point = one_db_point(LEVELS, [10.0, 10.0, 9.9, gain_at_minus_12, 8.0, 6.0])
    assert (point.dbm < -12.0) == below


def test_sweep_that_never_compresses_gives_a_bound():
    point = one_db_point(LEVELS, [10.0, 10.0, 9.9, 9.8, 9.6, 9.2])
    assert point.bound and point.dbm == -6.0
    assert str(point) == "at least -6.00 dBm (no 1 dB compression in the sweep)"


@pytest.mark.parametrize("levels, gains, message", [
    ([-30.0], [10.0], "at least two"),
    ([-30.0, -20.0], [10.0, float("nan")], "finite"),
    ([-30.0, -30.0], [10.0, 9.0], "twice"),
])
def test_bad_sweeps_fail(levels, gains, message):
    with pytest.raises(ValueError, match=message):
        one_db_point(levels, gains)
