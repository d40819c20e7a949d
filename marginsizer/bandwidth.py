import math
from dataclasses import dataclass

from .coherent import amplitude, check_span, whole, window
from .errors import InputError
from .wrdata import read_columns

COLUMNS = ("time", "ifd", "tstop")
DROP_DB = -3.0
TONES_GHZ = range(2, 26, 2)
GRID_GHZ = 2.0

# A tone left out of the bench still reads a little above zero from the rounding of the record,
# so we count any tone under a millionth of the largest sample in the window as missing.
MISSING = 1e-6


@dataclass(frozen=True)
class Bandwidth:
    f3db_ghz: float
    bound: bool
    levels_db: tuple


def bandwidth(frequencies_ghz, amplitudes):
    """The -3 dB frequency of a set of tones, relative to the lowest tone.

    We walk up in frequency and stop at the first tone 3 dB or more below the
    lowest one, then interpolate linearly in dB against log frequency between
    it and the tone before. A response that dips below -3 dB and recovers is
    therefore read at its first dip. Where no tone falls 3 dB, the highest tone
    is returned with bound set, as a lower bound on the bandwidth.
    """
    frequencies = [float(value) for value in frequencies_ghz]
    peaks = [float(value) for value in amplitudes]
    if len(frequencies) != len(peaks):
        raise ValueError(f"{len(frequencies)} frequencies but {len(peaks)} amplitudes")
    if len(frequencies) < 2:
        raise ValueError(f"a bandwidth needs at least two tones, not {len(frequencies)}")
    if not all(map(math.isfinite, frequencies + peaks)):
        raise ValueError("a frequency or amplitude is not a finite number")
    if min(frequencies) <= 0:
        raise ValueError("every frequency must be above zero")
    if len(set(frequencies)) != len(frequencies):
        raise ValueError("a tone frequency is given twice")

    # levels
    tones = sorted(zip(frequencies, peaks))
    for ghz, peak in tones:
        if peak <= 0:
            raise ValueError(f"the amplitude at {ghz:g} GHz is {peak:g}, so it has no level in dB")
    reference = tones[0][1]
    levels = tuple((ghz, 20 * math.log10(peak / reference)) for ghz, peak in tones)

    # first crossing
    for (low_ghz, low_db), (high_ghz, high_db) in zip(levels, levels[1:]):
        if high_db <= DROP_DB:
            share = (DROP_DB - low_db) / (high_db - low_db)
            return Bandwidth(low_ghz * (high_ghz / low_ghz) ** share, False, levels)
    return Bandwidth(levels[-1][0], True, levels)


def ifbw_figures(path, tones_ghz=TONES_GHZ, periods=1):
    """IF bandwidth from the record of the ifbw bench."""
    columns = read_columns(path)
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise InputError(path, f"header has no {', '.join(missing)} column (needs {' '.join(COLUMNS)})")

    # tones
    check_span(path, columns, periods=periods, period_s=1e-9 / GRID_GHZ)
    tones_ghz = [float(ghz) for ghz in tones_ghz]
    cycles = [whole(ghz / GRID_GHZ * periods, f"the cycles of {ghz:g} GHz in the window")
              for ghz in tones_ghz]
    try:
        samples = window(columns["time"], columns["ifd"], 1e-9 / GRID_GHZ, periods)
    except ValueError as error:
        raise InputError(path, str(error)) from None
    peaks = [amplitude(samples, count) for count in cycles]
    floor = MISSING * max(abs(samples))
    for ghz, peak in zip(tones_ghz, peaks):
        if peak <= floor:
            raise InputError(path, f"tone {ghz:g} GHz is missing from ifd")

    try:
        return bandwidth(tones_ghz, peaks)
    except ValueError as error:
        raise InputError(path, str(error)) from None
