import math
from dataclasses import dataclass
from pathlib import Path

from .coherent import IF_PERIOD_S, cg_figures, window
from .errors import InputError
from .wrdata import read_columns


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


# RF levels (dBm available) of the p1db bench, one data file each: the small-signal gain at -30 dBm,
# the -12 dBm input of the vce_peak row, up to which the peak VCE counts, and two levels past it
# that bracket the 1 dB point at every corner
LEVELS_DBM = (-30.0, -12.0, -9.0, -6.0)
VCE_PEAK_UP_TO_DBM = -12.0


@dataclass(frozen=True)
class Sweep:
    point: OneDbPoint
    small_signal_gain_db: float
    vce_peak_v: float
    vce_peak_device: str


def p1db_figures(folder, levels_dbm=LEVELS_DBM, vce_up_to_dbm=VCE_PEAK_UP_TO_DBM):
    """The 1 dB point, and the largest VCE of any HBT over the last IF period of every level up to
    vce_up_to_dbm, from the p1db bench's files p1db<level>.data in folder."""
    gains, peak = [], (-math.inf, None)
    for level in levels_dbm:
        path = Path(folder) / f"p1db{level:g}.data"
        gains.append(cg_figures(path).gain_db)
        columns = read_columns(path)
        if abs(columns["rfdbm"][0] - level) > 1e-6:
            raise InputError(path, f"carries {columns['rfdbm'][0]:g} dBm, not {level:g} dBm")
        devices = [name for name in columns if name.startswith("vce_")]
        if not devices:
            raise InputError(path, "no vce_ column")
        if level > vce_up_to_dbm:
            continue
        for name in devices:
            try:
                highest = float(max(window(columns["time"], columns[name], IF_PERIOD_S, 1)))
            except ValueError as error:
                raise InputError(path, str(error)) from None
            if highest > peak[0]:
                peak = (highest, name[len("vce_"):])
    try:
        point = one_db_point(levels_dbm, gains)
    except ValueError as error:
        raise InputError(folder, str(error)) from None
    return Sweep(point, gains[list(levels_dbm).index(min(levels_dbm))], peak[0], peak[1])
