import math
from dataclasses import dataclass

import numpy as np

from .errors import InputError
from .wrdata import read_columns

COLUMNS = ("time", "ifd", "rfdbm", "tstop")
TOLERANCE = 1e-6
RFDBM_TOLERANCE = 1e-9

# every coherent bench settles for 1 ns and then records whole IF periods up to the stop time of its
# transient, which it writes into the record as the column tstop
IF_PERIOD_S = 0.5e-9
SETTLE_S = 1e-9

# The first and last samples may lie this fraction of a step from the times the deck asked for,
# which covers the nine digits of wrdata and catches a record one sample short.
EDGE = 0.01


def whole(value, name):
    nearest = round(value)
    if nearest < 1 or abs(value - nearest) > TOLERANCE * nearest:
        raise ValueError(f"{name} is {value:.9g}, not a whole number")
    return int(nearest)


def uniform_step(time_s):
    """The step of a time column that ngspice's linearize wrote."""
    time_s = np.asarray(time_s, dtype=float)
    if not np.all(np.isfinite(time_s)):
        raise ValueError("the record holds a value that is not a finite number")
    if len(time_s) < 2:
        raise ValueError("the record has fewer than two samples")
    steps = np.diff(time_s)
    if steps.min() <= 0:
        raise ValueError("time does not increase from sample to sample")
    step = (time_s[-1] - time_s[0]) / (len(time_s) - 1)
    spread = (steps.max() - steps.min()) / step
    if spread > TOLERANCE:
        raise ValueError(f"the time step is not uniform (spread {spread:.3g} of the step), so run linearize first")
    return step


def span(time_s, stop_s, start_s=0.0, periods=1, settle_s=SETTLE_S, period_s=IF_PERIOD_S):
    """Checks that a record covers exactly the transient its deck asked for: uniform samples from
    start_s to stop_s, and a whole number of IF periods, at least `periods`, after the settling.

    The tones are read from the last samples, so a record cut short or left over from another run
    would still give a figure, from the wrong window.
    """
    time_s = np.asarray(time_s, dtype=float)
    step = uniform_step(time_s)
    edge = EDGE * step
    if abs(time_s[0] - start_s) > edge:
        raise ValueError(f"the record starts at {1e9 * time_s[0]:.6g} ns, not at the {1e9 * start_s:.6g} ns "
                         "the deck asked for")
    if abs(time_s[-1] - stop_s) > edge:
        raise ValueError(f"the record ends at {1e9 * time_s[-1]:.6g} ns, not at the {1e9 * stop_s:.6g} ns "
                         "the deck asked for")

    # periods after settling
    count = round((stop_s - settle_s) / period_s)
    if abs(stop_s - settle_s - count * period_s) > edge:
        raise ValueError(f"the stop time of {1e9 * stop_s:.6g} ns leaves {(stop_s - settle_s) / period_s:.6g} IF "
                         f"periods of {1e9 * period_s:g} ns after {1e9 * settle_s:g} ns of settling, not a whole "
                         "number")
    if count < periods:
        raise ValueError(f"the stop time of {1e9 * stop_s:.6g} ns leaves {count} IF period(s) of "
                         f"{1e9 * period_s:g} ns after {1e9 * settle_s:g} ns of settling, fewer than the "
                         f"{periods} of the window")


def check_span(path, columns, start_s=0.0, periods=1, period_s=IF_PERIOD_S):
    """span() of a record read by read_columns, with the stop time from its tstop column."""
    if "tstop" not in columns:
        raise InputError(path, "header has no tstop column, so the transient the deck asked for is unknown")
    stop = columns["tstop"]
    if max(stop) != min(stop):
        raise InputError(path, f"tstop changes between rows (from {min(stop):g} to {max(stop):g} s)")
    try:
        span(columns["time"], stop[0], start_s, periods, period_s=period_s)
    except ValueError as error:
        raise InputError(path, str(error)) from None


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
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not a finite number")

    # step
    step = uniform_step(time_s)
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
    check_span(path, columns, periods=periods, period_s=1 / if_hz)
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
