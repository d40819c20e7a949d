import pytest

from marginsizer import benches, kit, specification
from marginsizer.errors import InputError

FILES = ["cells/bias_dist.spice", "build/extracted/lo_polyphase.spice", "cells/shm_core.spice"]


# The loads and the reference resistor are both rppd, but the gain at 94 GHz follows the load
# far more than the tail current, so low rppd with slow HBTs costs about 2 dB (doc/mixer.rst).
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: with fast passives and slow devices at 85 C the conversion gain "
                          "falls below the 2 dB of the conversion_gain row")
def test_gain_with_fast_passives_and_slow_devices_hot(tmp_path):
    crossing = kit.crossing("fast_passives_slow_devices_hot")
    gain = benches.cg_gains(FILES, [crossing], tmp_path, {})[crossing.name]
    print(round(gain, 2))
    assert gain >= specification.Specification().bound("conversion_gain", "min")


def test_crossing_names_are_distinct():
    names = [crossing.name for crossing in kit.CROSSINGS]
    assert len(names) == len(set(names))


def test_unknown_crossing_fails():
    with pytest.raises(InputError, match="no_such_crossing"):
        kit.crossing("no_such_crossing")
