import math
from dataclasses import dataclass


@dataclass(frozen=True)
class OneDbPoint:
    dbm: float
    bound: bool

    def __str__(self):
        return f"at least {self.dbm:.2f} dBm (no 1 dB compression in the sweep)" if self.bound else \
            f"{self.dbm:.2f} dBm"


def one_db_point(levels_dbm, gains_db):
    """Input 1 dB compression point of a level sweep: the available input power where the gain
    has fallen 1 dB below its value at the lowest level, interpolated linearly in dB. A sweep that
    never falls that far gives its highest level as a lower bound."""
    pairs = sorted(zip(levels_dbm, gains_db))
    if len(pairs) < 2:
        raise ValueError("a compression sweep needs at least two levels")
    for level, gain in pairs:
        if not (math.isfinite(level) and math.isfinite(gain)):
            raise ValueError(f"level {level} dBm with gain {gain} dB is not a pair of finite numbers")
    if len({level for level, _ in pairs}) != len(pairs):
        raise ValueError("a level appears twice in the compression sweep")
    target = pairs[0][1] - 1.0
    for (low_level, low_gain), (high_level, high_gain) in zip(pairs, pairs[1:]):
        if high_gain <= target:
            fraction = (low_gain - target) / (low_gain - high_gain)
            return OneDbPoint(low_level + fraction * (high_level - low_level), False)
    return OneDbPoint(pairs[-1][0], True)
