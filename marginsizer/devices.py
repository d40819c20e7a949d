import itertools
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import kit, simulate
from .errors import InputError, SimulationError
from .wrdata import NUMBER, data_rows, read_wrdata

SPOT_HZ = 20e9
SLOPE_SPAN = 2.0
SLOPE_DB_PER_DECADE = -20.0
SLOPE_TOLERANCE_DB = 2.0
CURRENT_RANGE_MA = (0.2, 6.0)
COARSE_POINTS = 13
FINE_POINTS = 6
WORKERS = 4

BASE_SWEEP = """\
Vb b 0 0.8
Vc c 0 {vce}
XQ c b 0 0 npn13G2 Nx={nx}

.control
set wr_singlescale
set wr_vecnames
dc Vb 0.6 1.4 2m
wrdata dc.data i(vb) i(vc)
.endc
"""

# The base is fed by an ideal current source, so the ammeter's AC current is
# the true ib and the collector source keeps the output shorted.
AC_POINT = """\
Ib 0 bi dc {ib:.6e} ac 1
Vib bi b 0
Vc c 0 {vce}
XQ c b 0 0 npn13G2 Nx={nx}

.control
set wr_singlescale
set wr_vecnames
op
let ic_ma = -i(vc) * 1e3
print ic_ma
ac dec 40 1e8 5e12
let h21 = -i(vc) / i(vib)
wrdata ac.data h21
.endc
"""


class FtPoint(NamedTuple):
    collector_ma: float
    ft_slope_ghz: float
    ft_unity_ghz: float


# fT and peak from arrays

def _log_response(frequency_hz, h21):
    frequency = np.asarray(frequency_hz, dtype=float)
    magnitude = np.abs(np.asarray(h21, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise ValueError("frequency and h21 must be one-dimensional and of one length")
    if frequency.size < 3:
        raise ValueError(f"need at least three frequency points, got {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("frequency or h21 holds a value that is not a finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and strictly rising")
    if np.any(magnitude <= 0):
        raise ValueError("|h21| is zero at some frequency")
    return np.log10(frequency), np.log10(magnitude)


def _log_magnitude_at(log_frequency, log_magnitude, frequency_hz):
    point = math.log10(frequency_hz)
    if not log_frequency[0] <= point <= log_frequency[-1]:
        raise ValueError(f"{frequency_hz / 1e9:g} GHz lies outside the swept band "
                         f"{10 ** log_frequency[0] / 1e9:g} to {10 ** log_frequency[-1] / 1e9:g} GHz")
    return float(np.interp(point, log_frequency, log_magnitude))


def slope_db_per_decade(frequency_hz, h21, spot_hz=SPOT_HZ, span=SLOPE_SPAN):
    """Slope of |h21| in dB per decade between spot_hz / span and spot_hz * span."""
    log_frequency, log_magnitude = _log_response(frequency_hz, h21)
    low = _log_magnitude_at(log_frequency, log_magnitude, spot_hz / span)
    high = _log_magnitude_at(log_frequency, log_magnitude, spot_hz * span)
    return 20 * (high - low) / (2 * math.log10(span))


def ft_by_slope(frequency_hz, h21, spot_hz=SPOT_HZ, tolerance_db=SLOPE_TOLERANCE_DB):
    """fT in Hz as |h21| times frequency at spot_hz, which must sit on the -20 dB/decade slope."""
    slope = slope_db_per_decade(frequency_hz, h21, spot_hz)
    if abs(slope - SLOPE_DB_PER_DECADE) > tolerance_db:
        raise ValueError(f"|h21| falls at {slope:.1f} dB/decade around {spot_hz / 1e9:g} GHz, "
                         f"not {SLOPE_DB_PER_DECADE:g} within {tolerance_db:g}")
    log_frequency, log_magnitude = _log_response(frequency_hz, h21)
    return spot_hz * 10 ** _log_magnitude_at(log_frequency, log_magnitude, spot_hz)


def ft_by_unity(frequency_hz, h21):
    """Frequency in Hz where |h21| first falls through 1, interpolated in log-log."""
    log_frequency, log_magnitude = _log_response(frequency_hz, h21)
    band = f"{10 ** log_frequency[0] / 1e9:g} to {10 ** log_frequency[-1] / 1e9:g} GHz"
    if log_magnitude[0] <= 0:
        raise ValueError(f"|h21| is already at or below 1 at the first frequency of {band}")
    below = np.flatnonzero(log_magnitude < 0)
    if below.size == 0:
        raise ValueError(f"|h21| never falls to 1 between {band}")
    k = below[0]
    fraction = log_magnitude[k - 1] / (log_magnitude[k - 1] - log_magnitude[k])
    return float(10 ** (log_frequency[k - 1] + fraction * (log_frequency[k] - log_frequency[k - 1])))


def _checked_curve(currents_ma, ft_ghz):
    current = np.asarray(currents_ma, dtype=float)
    ft = np.asarray(ft_ghz, dtype=float)
    if current.ndim != 1 or current.shape != ft.shape:
        raise ValueError("currents and fT must be one-dimensional and of one length")
    if current.size < 3:
        raise ValueError(f"need at least three points to locate a peak, got {current.size}")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(ft))):
        raise ValueError("currents or fT hold a value that is not a finite number")
    if current[0] <= 0 or np.any(np.diff(current) <= 0):
        raise ValueError("currents must be positive and strictly rising")
    return current, ft


def peak_index(currents_ma, ft_ghz):
    """Index of the highest fT, which must have a point on either side."""
    current, ft = _checked_curve(currents_ma, ft_ghz)
    k = int(np.argmax(ft))
    if k in (0, ft.size - 1):
        end = "first" if k == 0 else "last"
        raise ValueError(f"the highest fT is at the {end} point ({current[k]:g} mA), "
                         f"so the sweep from {current[0]:g} to {current[-1]:g} mA does not bracket the peak")
    return k


def peak(currents_ma, ft_ghz):
    """(current in mA, fT in GHz) at the top of a parabola in log current through the
    highest point and its two neighbours."""
    current, ft = _checked_curve(currents_ma, ft_ghz)
    k = peak_index(current, ft)
    x = np.log(current[k - 1:k + 2])
    y = ft[k - 1:k + 2]
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(current[k]), float(ft[k])
    return float(math.exp(-b / (2 * a))), float(c - b * b / (4 * a))


def rising_part(collector_a, base_a):
    """Collector and base currents in A of a DC sweep in rising base drive, up to where the
    collector current stops rising.

    Rows where either current is not positive are left out. Past the cut, in quasi-saturation
    and self-heating, one collector current belongs to two base currents.
    """
    collector = np.asarray(collector_a, dtype=float)
    base = np.asarray(base_a, dtype=float)
    if collector.ndim != 1 or collector.shape != base.shape:
        raise ValueError("collector and base currents must be one-dimensional and of one length")
    if not (np.all(np.isfinite(collector)) and np.all(np.isfinite(base))):
        raise ValueError("the DC sweep holds a value that is not a finite number")
    usable = (collector > 0) & (base > 0)
    collector, base = collector[usable], base[usable]
    if collector.size < 2:
        raise ValueError("the DC sweep has fewer than two points with positive currents")
    if np.any(np.diff(base) <= 0):
        raise ValueError("the base current does not rise steadily along the DC sweep")
    falls = np.flatnonzero(np.diff(collector) <= 0)
    if falls.size:
        collector, base = collector[:falls[0] + 1], base[:falls[0] + 1]
    if collector.size < 2:
        raise ValueError("the collector current does not rise along the DC sweep")
    return collector, base


def base_current_for(collector_a, base_a, target_a):
    """Base current in A that gives target_a of collector current, interpolated in log-log
    over the rising part of a DC sweep."""
    collector, base = rising_part(collector_a, base_a)
    if not collector[0] <= target_a <= collector[-1]:
        raise ValueError(f"{target_a * 1e3:g} mA lies outside the swept collector current, "
                         f"{collector[0] * 1e3:.3g} to {collector[-1] * 1e3:.3g} mA")
    return float(math.exp(np.interp(math.log(target_a), np.log(collector), np.log(base))))


# Bench data

def read_sweep(path):
    """Collector and base currents in A of the DC bench, each as drawn by the device."""
    (header_line, header), rows = data_rows(path)
    if header != ["v-sweep", "i(vb)", "i(vc)"]:
        raise InputError(path, f"header must be v-sweep i(vb) i(vc), found {' '.join(header)!r}", header_line)
    collector, base = [], []
    for number, fields in rows:
        if len(fields) != 3 or not all(NUMBER.match(field) for field in fields):
            raise InputError(path, "data row is not three numbers", number)
        base.append(-float(fields[1]))
        collector.append(-float(fields[2]))
    return np.array(collector), np.array(base)


def read_h21(path):
    """Frequency in Hz and complex h21 of the AC bench."""
    rows = read_wrdata(path)
    if "h21" not in rows[0]:
        raise InputError(path, "no h21 column", 1)
    return np.array([row["frequency"] for row in rows]), np.array([row["h21"] for row in rows])


# ngspice runs

class BaseSweep(NamedTuple):
    collector_a: np.ndarray
    base_a: np.ndarray
    deck: Path


def _folder(workdir, corner, vce_v, nx):
    return Path(workdir) / f"{kit.corner(corner).name}_vce{vce_v:g}_nx{nx:g}"


def _base_sweep(corner, vce_v, nx, folder):
    body = BASE_SWEEP.format(vce=vce_v, nx=nx)
    deck = simulate.deck_text(f"npn13G2 base sweep at {kit.corner(corner).name}, VCE {vce_v:g} V",
                              simulate.corner_header(corner), [], body)
    run = simulate.run(deck, folder, "dc")
    try:
        collector, base = rising_part(*read_sweep(run.folder / "dc.data"))
    except ValueError as error:
        raise SimulationError(run.folder / "dc.sp", str(error)) from None
    return BaseSweep(collector, base, run.folder / "dc.sp")


def _ac_points(corner, vce_v, currents_ma, sweep, nx, folder):
    jobs = []
    for index, current in enumerate(currents_ma):
        try:
            ib = base_current_for(sweep.collector_a, sweep.base_a, current * 1e-3)
        except ValueError as error:
            raise SimulationError(sweep.deck, str(error)) from None
        body = AC_POINT.format(ib=ib, vce=vce_v, nx=nx)
        deck = simulate.deck_text(f"npn13G2 h21 at {kit.corner(corner).name}, VCE {vce_v:g} V, {current:.4g} mA",
                                  simulate.corner_header(corner), [], body)
        jobs.append((deck, folder / f"point{index:02d}", "ac"))

    points = []
    for run in simulate.run_many(jobs, workers=min(WORKERS, len(jobs))):
        deck = run.folder / "ac.sp"
        if "ic_ma" not in run.figures:
            raise SimulationError(deck, "the bench printed no ic_ma")
        frequency, h21 = read_h21(run.folder / "ac.data")
        try:
            slope = ft_by_slope(frequency, h21)
            unity = ft_by_unity(frequency, h21)
        except ValueError as error:
            points.append(SimulationError(deck, f"at {run.figures['ic_ma']:.3g} mA: {error}"))
            continue
        points.append(FtPoint(run.figures["ic_ma"], slope / 1e9, unity / 1e9))
    return points


def _all_measured(points):
    for point in points:
        if isinstance(point, SimulationError):
            raise point
    return points


def measured_below_failures(points):
    """The FtPoints of a sweep in rising current up to its first failed point. A failure
    with a measured point above it is raised."""
    measured = list(itertools.takewhile(lambda point: isinstance(point, FtPoint), points))
    rest = points[len(measured):]
    if any(isinstance(point, FtPoint) for point in rest):
        raise rest[0]
    return measured, rest


def ft_sweep(corner, vce_v, currents_ma, workdir, nx=1):
    """fT of one npn13G2 against collector current at a fixed VCE, at one corner.

    Returns an FtPoint per requested current: the collector current the device drew
    in mA, and fT in GHz by the slope at 20 GHz and by the unity crossing of |h21|.
    """
    currents = [float(current) for current in currents_ma]
    if not currents:
        raise InputError("ft_sweep", "no collector currents to sweep")
    folder = _folder(workdir, corner, vce_v, nx)
    sweep = _base_sweep(corner, vce_v, nx, folder / "dc")
    return _all_measured(_ac_points(corner, vce_v, currents, sweep, nx, folder / "sweep"))


def peak_ft(corner, vce_v, workdir, nx=1):
    """(collector current in mA, fT in GHz) at the peak of the slope fT at a fixed VCE.

    A log-spaced sweep over 0.2 to 6 mA per Nx finds the highest point, and a second
    sweep fills in between its two neighbours: one DC run and 19 AC runs in all.
    """
    folder = _folder(workdir, corner, vce_v, nx)
    sweep = _base_sweep(corner, vce_v, nx, folder / "dc")

    # Quasi-saturation caps the collector current below 6 mA at VCE = 0.5 V, so the
    # sweep stops just short of the highest current that the DC sweep reached.
    low = CURRENT_RANGE_MA[0] * nx
    high = min(CURRENT_RANGE_MA[1] * nx, 0.95e3 * sweep.collector_a[-1])
    coarse = _ac_points(corner, vce_v, list(np.geomspace(low, high, COARSE_POINTS)), sweep, nx, folder / "coarse")

    # Deep in quasi-saturation beta collapses and |h21| leaves the -20 dB/decade slope,
    # so failed points are dropped when they all lie above the last good one.
    measured, dropped = measured_below_failures(coarse)
    currents = [point.collector_ma for point in measured]
    try:
        k = peak_index(currents, [point.ft_slope_ghz for point in measured])
    except ValueError as error:
        above = f"; the point above failed: {dropped[0]}" if dropped else ""
        raise SimulationError(folder / "coarse", f"{error}{above}") from None

    between = np.geomspace(currents[k - 1], currents[k + 1], FINE_POINTS + 2)[1:-1]
    fine = _all_measured(_ac_points(corner, vce_v, list(between), sweep, nx, folder / "fine"))
    points = sorted(measured[k - 1:k + 2] + fine)
    try:
        return peak([point.collector_ma for point in points], [point.ft_slope_ghz for point in points])
    except ValueError as error:
        raise SimulationError(folder / "fine", str(error)) from None
