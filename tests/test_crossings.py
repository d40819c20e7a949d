import pytest

from marginsizer import benches, kit, simulate, specification
from marginsizer.compression import p1db_figures
from marginsizer.errors import InputError

FILES = ["cells/bias_dist.spice", "build/extracted/lo_polyphase.spice", "cells/shm_core.spice"]


# Low rppd with slow devices at 85 C is where the gain is least, and the core signed at c2d5f1e
# fell to 1.08 to 1.30 dB here; the rppd degeneration makes the gain follow R_L / R_E (doc/mixer.rst).
@pytest.mark.parametrize("name", ["fast_passives_slow_devices_hot", "fast_passives_slow_devices_hot_low_supply",
                                  "fast_resistors_slow_devices_hot"])
def test_gain_with_fast_resistors_and_slow_devices_hot(name, tmp_path):
    crossing = kit.crossing(name)
    gain = benches.cg_gains(FILES, [crossing], tmp_path, {})[crossing.name]
    print(round(gain, 2))
    assert gain >= specification.Specification().bound("conversion_gain", "min")


def test_crossing_names_are_distinct():
    names = [crossing.name for crossing in kit.CROSSINGS]
    assert len(names) == len(set(names))


def test_unknown_crossing_fails():
    with pytest.raises(InputError, match="no_such_crossing"):
        kit.crossing("no_such_crossing")


# Slow passives raise the loads and lower the reference, so the gain rises while the tail and
# follower currents fall, and the chain compresses about 2 dB before it does at fast_cold.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: with slow passives and fast devices at -40 C and 3.135 V, and at 27 C and "
                          "3.3 V, the input 1 dB point lies below the -12 dBm of the ip1db row (-17.12 and -14.63 dBm "
                          "on the core of commit 45d78ed)")
@pytest.mark.parametrize("name", ["slow_passives_fast_devices_cold", "slow_passives_fast_devices"])
def test_compression_with_slow_passives_and_fast_devices(name, tmp_path):
    crossing = kit.crossing(name)
    point = benches.ip1db(FILES, crossing, tmp_path, {})
    print(point)
    assert point.dbm >= specification.Specification().bound("ip1db", "min")


# The same crossing at 85 C and 3.465 V drives the RF pair's VCE past the vce_peak row's 1.4 V
# over the compression sweep (doc/mixer.rst, Crossings).
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: with slow passives and fast devices at 85 C and 3.465 V the peak VCE up to "
                          "-12 dBm exceeds the 1.4 V of the vce_peak row")
def test_peak_vce_with_slow_passives_and_fast_devices_hot(tmp_path):
    crossing = kit.crossing("slow_passives_fast_devices_hot")
    run = simulate.run_bench("p1db", benches.P1DB, FILES, [crossing], tmp_path, {})[crossing.name]
    sweep = p1db_figures(run.folder)
    print(sweep.vce_peak_v, sweep.vce_peak_device)
    assert sweep.vce_peak_v <= specification.Specification().bound("vce_peak", "max")
