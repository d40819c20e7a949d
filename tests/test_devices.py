import math
from pathlib import Path

import numpy as np
import pytest

from marginsizer import devices, specification
from marginsizer.devices import (FtPoint, base_current_for, ft_by_slope, ft_by_unity, peak, peak_index,
                                 read_h21, read_sweep, slope_db_per_decade)
from marginsizer.errors import InputError, SimulationError

AGREEMENT = 0.10
KIT_MAX_MA = 3.5
FREQUENCY_HZ = np.geomspace(1e8, 5e12, 201)


def single_pole(frequency_hz, beta=500.0, ft_hz=300e9):
    return beta / (1 + 1j * np.asarray(frequency_hz) * beta / ft_hz)


# Ideal curves

@pytest.mark.parametrize("beta, ft_hz", [(500.0, 300e9), (200.0, 150e9), (1500.0, 450e9)])
def test_single_pole_gives_ft_by_both_methods(beta, ft_hz):
    h21 = single_pole(FREQUENCY_HZ, beta, ft_hz)
    assert slope_db_per_decade(FREQUENCY_HZ, h21) == pytest.approx(-20.0, abs=0.05)
    assert ft_by_slope(FREQUENCY_HZ, h21) == pytest.approx(ft_hz, rel=2e-3)
    assert ft_by_unity(FREQUENCY_HZ, h21) == pytest.approx(ft_hz, rel=1e-3)


def test_unity_crossing_is_interpolated_in_log_log():
    frequency = np.array([1e9, 10e9, 100e9, 1e12])
    magnitude = np.array([100.0, 10.0, 4.0, 0.4])
    # 4 to 0.4 over one decade is a straight line in log-log that passes 1 at 10^(11.6)
    assert ft_by_unity(frequency, magnitude) == pytest.approx(10 ** 11.60206, rel=1e-6)


def test_flat_h21_is_not_on_the_slope():
    flat = single_pole(FREQUENCY_HZ, beta=500.0, ft_hz=5e15)
    with pytest.raises(ValueError, match="dB/decade"):
        ft_by_slope(FREQUENCY_HZ, flat)


def test_no_unity_crossing_in_the_band():
    band = np.geomspace(1e8, 100e9, 61)
    with pytest.raises(ValueError, match="never falls to 1"):
        ft_by_unity(band, single_pole(band))


def test_h21_below_one_from_the_start():
    band = np.geomspace(1e12, 5e12, 21)
    with pytest.raises(ValueError, match="already at or below 1"):
        ft_by_unity(band, single_pole(band))


def test_spot_outside_the_band():
    band = np.geomspace(30e9, 1e12, 41)
    with pytest.raises(ValueError, match="outside the swept band"):
        ft_by_slope(band, single_pole(band))


# Peak location

def test_peak_at_the_first_point_is_not_bracketed():
    with pytest.raises(ValueError, match="first point.*does not bracket"):
        peak([0.5, 1.0, 2.0, 4.0], [360.0, 350.0, 320.0, 250.0])


def test_peak_at_the_last_point_is_not_bracketed():
    with pytest.raises(ValueError, match="last point.*does not bracket"):
        peak([0.5, 1.0, 2.0, 4.0], [250.0, 320.0, 350.0, 360.0])


def test_parabola_in_log_current_is_found_exactly():
    currents = np.geomspace(0.2, 6.0, 13)
    ft = 350.0 - 40.0 * np.log(currents / 2.3) ** 2
    assert peak(currents, ft) == pytest.approx((2.3, 350.0))


def test_peak_leans_toward_the_larger_neighbour_in_both_orders():
    currents = [1.0, 2.0, 4.0]
    low_side = peak(currents, [320.0, 350.0, 300.0])
    high_side = peak(currents, [300.0, 350.0, 320.0])
    assert low_side[0] < 2.0 < high_side[0]
    assert math.log(low_side[0] / 2.0) == pytest.approx(-math.log(high_side[0] / 2.0))
    assert low_side[1] == pytest.approx(high_side[1])
    assert low_side[1] > 350.0


@pytest.mark.parametrize("ft, index", [([300.0, 360.0, 350.0, 200.0], 1), ([200.0, 350.0, 360.0, 300.0], 2)])
def test_highest_of_two_unequal_points_in_both_orders(ft, index):
    assert peak_index([1.0, 2.0, 3.0, 4.0], ft) == index


# Base drive

def test_base_current_is_interpolated_in_log_log():
    base = np.geomspace(1e-9, 1e-4, 51)
    collector = 300.0 * base ** 1.05
    target = 2.5e-3
    assert base_current_for(collector, base, target) == pytest.approx((target / 300.0) ** (1 / 1.05), rel=1e-9)


def test_base_sweep_is_cut_where_the_collector_current_falls():
    base = np.array([1e-6, 2e-6, 4e-6, 8e-6, 16e-6])
    collector = np.array([1e-3, 2e-3, 3e-3, 2.5e-3, 3.5e-3])
    fraction = math.log(2.5 / 2.0) / math.log(3.0 / 2.0)
    assert base_current_for(collector, base, 2.5e-3) == pytest.approx(2e-6 * 2 ** fraction, rel=1e-9)
    with pytest.raises(ValueError, match="outside the swept collector current"):
        base_current_for(collector, base, 3.4e-3)


def test_failed_points_above_the_measured_ones_are_dropped():
    good = [FtPoint(1.0, 300.0, 360.0), FtPoint(2.0, 340.0, 400.0)]
    failed = SimulationError("ac.sp", "at 5.3 mA: |h21| falls at -1.6 dB/decade")
    assert devices.measured_below_failures(good + [failed]) == (good, [failed])
    with pytest.raises(SimulationError, match="5.3 mA"):
        devices.measured_below_failures([good[0], failed, good[1]])


# Bad input

@pytest.mark.parametrize("frequency, h21, message", [
    ([1e9, 2e9], [10.0, 5.0], "at least three"),
    ([1e9, 2e9, 3e9], [10.0, 5.0], "one length"),
    ([1e9, 2e9, 4e9], [10.0, math.nan, 2.0], "not a finite number"),
    ([1e9, 1e9, 4e9], [10.0, 5.0, 2.0], "strictly rising"),
    ([1e9, 2e9, 4e9], [10.0, 0.0, 2.0], "zero"),
])
def test_garbled_h21_fails(frequency, h21, message):
    with pytest.raises(ValueError, match=message):
        ft_by_unity(frequency, h21)
    with pytest.raises(ValueError, match=message):
        ft_by_slope(frequency, h21, spot_hz=2e9)


@pytest.mark.parametrize("currents, ft, message", [
    ([1.0, 2.0], [300.0, 350.0], "at least three"),
    ([1.0, 2.0, 3.0], [300.0, 350.0], "one length"),
    ([1.0, 2.0, 3.0], [300.0, math.inf, 200.0], "not a finite number"),
    ([1.0, 3.0, 2.0], [300.0, 350.0, 200.0], "strictly rising"),
])
def test_garbled_curve_fails(currents, ft, message):
    with pytest.raises(ValueError, match=message):
        peak(currents, ft)


SWEEP_HEADER = " v-sweep         i(vb)           i(vc)          \n"
H21_HEADER = " frequency       h21             h21            \n"


def test_reads_the_bench_files(tmp_path):
    sweep = tmp_path / "dc.data"
    sweep.write_text(SWEEP_HEADER + " 9.0e-01 -2.5e-06 -1.4e-03\n 9.5e-01 -6.6e-06 -2.6e-03\n")
    collector, base = read_sweep(sweep)
    assert list(collector) == pytest.approx([1.4e-3, 2.6e-3])
    assert list(base) == pytest.approx([2.5e-6, 6.6e-6])
    ac = tmp_path / "ac.data"
    ac.write_text(H21_HEADER + " 1e9 300 -20\n 2e9 150 -40\n")
    frequency, h21 = read_h21(ac)
    assert list(frequency) == [1e9, 2e9]
    assert h21[1] == 150 - 40j


@pytest.mark.parametrize("text, line", [
    ("", None),
    (SWEEP_HEADER, 1),
    (" v-sweep i(vb)\n 0.9 -1e-6\n", 1),
    (SWEEP_HEADER + " 9.0e-01 -2.5e-06 -1.4e-03\n 9.5e-01 -6.6e-06\n", 3),
    (SWEEP_HEADER + " 9.0e-01 -2.5e-06 nan\n", 2),
])
def test_garbled_sweep_file_fails(tmp_path, text, line):
    path = tmp_path / "dc.data"
    path.write_text(text)
    with pytest.raises(InputError) as error:
        read_sweep(path)
    assert error.value.line == line
    assert str(path) in str(error.value)


@pytest.mark.parametrize("text, line", [
    (" frequency ic ic\n 1e9 300 -20\n", 1),
    (H21_HEADER + " 1e9 300\n", 2),
])
def test_garbled_h21_file_fails(tmp_path, text, line):
    path = tmp_path / "ac.data"
    path.write_text(text)
    with pytest.raises(InputError) as error:
        read_h21(path)
    assert error.value.line == line


def test_missing_files_fail(tmp_path):
    with pytest.raises(InputError, match="no data file"):
        read_sweep(tmp_path / "dc.data")
    with pytest.raises(InputError, match="no data file"):
        read_h21(tmp_path / "ac.data")


# ngspice with the kit's models

CORNERS = specification.corners(Path(__file__).resolve().parent.parent / specification.POLYPHASE)


def corner(name):
    return next(item for item in CORNERS if item.name == name)


def test_current_the_device_cannot_reach(tmp_path):
    with pytest.raises(SimulationError, match="outside the swept collector current"):
        devices.ft_sweep(corner("typical"), 0.5, [2.0, 50.0], tmp_path)


def test_no_currents_to_sweep(tmp_path):
    with pytest.raises(InputError, match="no collector currents"):
        devices.ft_sweep(corner("typical"), 1.0, [], tmp_path)


@pytest.fixture(scope="module")
def peaks(tmp_path_factory):
    found = {}

    def measure(name, vce_v):
        if (name, vce_v) not in found:
            folder = tmp_path_factory.mktemp(f"{name}_{vce_v}")
            current_ma, ft_ghz = devices.peak_ft(corner(name), vce_v, folder / "peak")
            point, = devices.ft_sweep(corner(name), vce_v, [current_ma], folder / "check")
            found[name, vce_v] = current_ma, ft_ghz, point
        return found[name, vce_v]

    return measure


@pytest.mark.parametrize("vce_v", [1.0, 0.5])
@pytest.mark.parametrize("name", [item.name for item in CORNERS])
def test_peak_lies_below_the_kit_maximum(peaks, name, vce_v):
    current_ma, ft_ghz, point = peaks(name, vce_v)
    assert isinstance(point, FtPoint)
    assert point.collector_ma == pytest.approx(current_ma, rel=0.01)
    assert point.ft_slope_ghz == pytest.approx(ft_ghz, rel=0.01)
    assert 0.2 < current_ma < KIT_MAX_MA


# The model's base-collector overlap capacitance (cbco) feeds base current straight into
# the shorted collector, so |h21| levels off near 0.5 and crosses 1 late.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the unity crossing lies 19 to 22 % above the slope fT because cbco feeds "
                          "through, against the 10 % asked for")
@pytest.mark.parametrize("vce_v", [1.0, 0.5])
@pytest.mark.parametrize("name", [item.name for item in CORNERS])
def test_two_methods_agree_at_the_peak(peaks, name, vce_v):
    current_ma, ft_ghz, point = peaks(name, vce_v)
    assert abs(point.ft_unity_ghz / point.ft_slope_ghz - 1) <= AGREEMENT, (
        f"{name} at VCE {vce_v} V, {current_ma:.2f} mA: fT {point.ft_slope_ghz:.0f} GHz by slope, "
        f"{point.ft_unity_ghz:.0f} GHz by unity crossing")


# The listed miss above only says the two methods differ by more than 10 %. This holds the
# difference near the 19 to 22 % found, so that a further error in either method still fails.
KNOWN_MISS = (0.15, 0.27)


@pytest.mark.parametrize("vce_v", [1.0, 0.5])
@pytest.mark.parametrize("name", [item.name for item in CORNERS])
def test_unity_crossing_stays_near_its_listed_miss(peaks, name, vce_v):
    current_ma, ft_ghz, point = peaks(name, vce_v)
    low, high = KNOWN_MISS
    assert low <= point.ft_unity_ghz / point.ft_slope_ghz - 1 <= high, (
        f"{name} at VCE {vce_v} V, {current_ma:.2f} mA: fT {point.ft_slope_ghz:.0f} GHz by slope, "
        f"{point.ft_unity_ghz:.0f} GHz by unity crossing")
