import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .coherent import SETTLE_S, check_span
from .errors import InputError
from .wrdata import read_columns

# IF band (Hz) over which the output noise is averaged, and the fewest FFT bins that may carry it
BAND_HZ = (0.5e9, 4e9)
FEWEST_BINS = 20
UNIFORM = 1e-6


def band_psd(time_s, values, low_hz, high_hz):
    """Mean one-sided power spectral density (V^2/Hz) of a uniformly sampled record over a band,
    and the number of FFT bins it averages."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.shape != values.shape or len(time_s) < 4:
        raise ValueError("the record needs at least four samples of time and value")
    steps = np.diff(time_s)
    step = (time_s[-1] - time_s[0]) / (len(time_s) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > UNIFORM * step:
        raise ValueError("the record's time step is not uniform")
    spectrum = np.fft.rfft(values - values.mean())
    frequencies = np.fft.rfftfreq(len(values), step)
    density = 2 * np.abs(spectrum) ** 2 * step / len(values)
    band = (frequencies >= low_hz) & (frequencies <= high_hz)
    if band.sum() < FEWEST_BINS:
        raise ValueError(f"only {int(band.sum())} FFT bins lie in {low_hz / 1e9:g} to {high_hz / 1e9:g} GHz, "
                         f"fewer than {FEWEST_BINS}")
    return float(density[band].mean()), int(band.sum())


def record_psd(path, band_hz=BAND_HZ, start_s=None):
    """band_psd() of a record's ifd. With start_s, the record must also cover exactly the transient
    its deck asked for, from start_s to the stop time in its tstop column."""
    columns = read_columns(path)
    if "time" not in columns or "ifd" not in columns:
        raise InputError(path, "header needs time and ifd")
    if start_s is not None:
        check_span(path, columns, start_s=start_s)
    try:
        return band_psd(columns["time"], columns["ifd"], *band_hz)
    except ValueError as error:
        raise InputError(path, str(error)) from None


@dataclass(frozen=True)
class NoiseFigure:
    nf_dsb_db: float
    total_v2_per_hz: float
    source_v2_per_hz: float
    bins: int


def nf_figures(folder, band_hz=BAND_HZ):
    """Double-sideband noise figure from the noise bench's two records: the IF output noise with
    every source over the noise with the RF source's alone, both averaged over the band. Each run
    records from the end of its settling, which its transient leaves out."""
    total, bins = record_psd(Path(folder) / "noise_all.data", band_hz, SETTLE_S)
    source, _ = record_psd(Path(folder) / "noise_source.data", band_hz, SETTLE_S)
    if source <= 0 or total <= 0:
        raise InputError(folder, "a noise record holds no noise in the band")
    if total < source:
        raise InputError(folder, f"the output noise with every source, {total:.4g} V^2/Hz, is below the "
                                 f"{source:.4g} V^2/Hz of the RF source's alone, so the records are swapped "
                                 "or not of this bench")
    return NoiseFigure(10 * math.log10(total / source), total, source, bins)
