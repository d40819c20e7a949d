import math
from dataclasses import dataclass

import numpy as np

from .errors import InputError
from .wrdata import read_columns

COLUMNS = ("time", "ifd", "rfdbm")
TOLERANCE = 1e-6
RFDBM_TOLERANCE = 1e-9


def whole(value, name):
    nearest = round(value)
    if nearest < 1 or abs(value - nearest) > TOLERANCE * nearest:
        raise ValueError(f"{name} is {value:.9g}, not a whole number")
    return int(nearest)


def window(time_s, values, period_s, periods):
    """The last `periods` whole periods of a uniformly sampled record.

    The window ends at the last sample and starts one step after the sample a
    whole window earlier, which has the same phase as the last one.
    """
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.shape != values.shape or time_s.ndim != 1:
        raise ValueError("time and values must be columns of the same length")
    if periods != int(periods) or periods < 1:
        raise ValueError(f"the window must be a whole number of periods, not {periods}")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise ValueError("the record holds a value that is not a finite number")
    if len(time_s) < 2:
        raise ValueError("the record has fewer than two samples")

    # step
    steps = np.diff(time_s)
    step = (time_s[-1] - time_s[0]) / (len(time_s) - 1)
    if steps.min() <= 0:
        raise ValueError("time does not increase from sample to sample")
    spread = (steps.max() - steps.min()) / step
    if spread > TOLERANCE:
        raise ValueError(f"the time step is not uniform (spread {spread:.3g} of the step), so run linearize first")
    per_period = whole(period_s / step, f"a period of {period_s:.6g} s over a step of {step:.6g} s")

    # window
    count = int(periods) * per_period
    if len(values) < count:
        raise ValueError(f"the record has {len(values)} samples, shorter than the {count} of "
                         f"{int(periods)} period(s) of {period_s:.6g} s")
    return values[len(values) - count:]


def amplitude(samples, cycles):
    """Peak amplitude of the tone that makes `cycles` whole cycles in the window."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if cycles != round(cycles) or not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles is not a bin between DC and half the {count} samples")

    # Reduce cycles * n modulo the length in integers, so the phase stays exact on long windows.
    turns = (int(round(cycles)) * np.arange(count)) % count
    return float(2 / count * abs(np.sum(samples * np.exp(-2j * np.pi * turns / count))))


@dataclass(frozen=True)
class CgFigures:
    gain_db: float
    lo2_leak_dbm: float
    if_peak_v: float


def cg_figures(path, if_hz=2e9, lo2_hz=92e9, load_ohm=100.0, periods=1):
    """Conversion gain and LO2 leak from the record of the cg bench."""
    columns = read_columns(path)
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise InputError(path, f"header has no {', '.join(missing)} column (needs {' '.join(COLUMNS)})")

    # available RF power
    rfdbm = columns["rfdbm"]
    if max(rfdbm) - min(rfdbm) > RFDBM_TOLERANCE:
        raise InputError(path, f"rfdbm changes between rows (from {min(rfdbm)} to {max(rfdbm)} dBm)")
    available_w = 1e-3 * 10 ** (rfdbm[0] / 10)

    # tones
    lo2_cycles = whole(lo2_hz * periods / if_hz, f"the cycles of {lo2_hz:.6g} Hz in the window")
    try:
        samples = window(columns["time"], columns["ifd"], 1 / if_hz, periods)
    except ValueError as error:
        raise InputError(path, str(error)) from None
    if_peak = amplitude(samples, periods)
    lo2_peak = amplitude(samples, lo2_cycles)
    for name, peak in (("IF", if_peak), ("LO2", lo2_peak)):
        if peak == 0:
            raise InputError(path, f"ifd holds no {name} tone, so no dB figure can be taken")

    return CgFigures(
        gain_db=10 * math.log10(if_peak ** 2 / (2 * load_ohm) / available_w),
        lo2_leak_dbm=10 * math.log10(lo2_peak ** 2 / (2 * load_ohm) / 1e-3),
        if_peak_v=if_peak,
    )
