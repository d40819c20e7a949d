import math
from dataclasses import dataclass

import numpy as np

from .errors import InputError
from .inputs import positive
from .wrdata import data_rows, numbers

BAND = 0.01
IC_FLOOR_A = 10e-6
ENABLES = ("en_ref", "en_base", "en_tail")

# a req that tops out below this is no power request at all
REQ_LEAST_V = 1.0

# final is one operating-point value written into every row, so only print rounding may move it
FINAL_TOLERANCE = 1e-6


@dataclass(frozen=True)
class StartupFigures:
    request_ns: float
    settle_ns: float
    window_ns: float
    vce_peak_v: float
    vce_peak_device: str

    @property
    def settled(self):
        return self.settle_ns is not None


def read_record(path):
    """Columns of a real-valued wrdata file as arrays by name, with the header's line number and
    the line number of each row."""
    (header_line, header), data = data_rows(path)
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise InputError(path, f"header repeats {', '.join(repeated)}", header_line)
    values = np.array([numbers(path, fields, len(header), number) for number, fields in data])
    columns = {name: values[:, index] for index, name in enumerate(header)}
    return columns, header_line, [number for number, _ in data]


def crossing(time_s, values, index, level):
    """Time where values pass through level between samples index - 1 and index."""
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time_s[index - 1] + fraction * (time_s[index] - time_s[index - 1]))


def startup_figures(path, floor_a=IC_FLOOR_A):
    """Settling time of the tail current from the power request, and the largest VCE of any
    conducting HBT, from the record of the start-up bench. A tail that never settles gives no
    settling time, and no conducting HBT no peak."""
    floor_a = positive("collector-current floor (A)", floor_a)
    columns, header_line, lines = read_record(path)

    def column(name):
        if name not in columns:
            raise InputError(path, f"header has no {name} column", header_line)
        return columns[name]

    # time
    time_s = column("time")
    late = np.flatnonzero(np.diff(time_s) <= 0)
    if late.size:
        raise InputError(path, "time does not increase from the row before", lines[late[0] + 1])

    # request
    req = column("req")
    top_v = float(req.max())
    if top_v <= REQ_LEAST_V:
        raise InputError(path, f"req never rises above {REQ_LEAST_V:g} V (its top is {top_v:.4g} V), "
                               "so there is no power request")
    half_v = top_v / 2
    first = int(np.argmax(req >= half_v))
    if first == 0:
        raise InputError(path, "req is already above half its top at the first sample, so the request "
                               "time is unknown", lines[0])
    request_s = crossing(time_s, req, first, half_v)

    # enables
    for name in ENABLES:
        if column(name).max() <= half_v:
            raise InputError(path, f"{name} never rises above {half_v:.4g} V, half of req's top, "
                                   "so the enables never come")

    # settled value
    final = column("final")
    moved = np.abs(final - final[0]) > FINAL_TOLERANCE * np.abs(final).max()
    if moved.any():
        row = int(np.argmax(moved))
        raise InputError(path, f"final changes between rows (from {final[0]:.9g} A to {final[row]:.9g} A)",
                         lines[row])
    final_a = float(final[0])
    if final_a <= IC_FLOOR_A:
        raise InputError(path, "the operating point with the enables high carries no tail current "
                               f"(final is {final_a:.4g} A, at or below {IC_FLOOR_A:g} A)")

    # settling
    itail = column("itail")
    outside = np.abs(itail - final_a) > BAND * final_a
    if not outside.any():
        raise InputError(path, f"itail is within {100 * BAND:g} % of final at every sample, so the record "
                               "shows no start-up")
    window_ns = 1e9 * (float(time_s[-1]) - request_s)
    last = int(np.flatnonzero(outside)[-1])
    # a tail still outside the band at the last sample has no settling time, whatever the window
    settle_ns = None
    if last < len(time_s) - 1:
        edge_a = final_a * (1 + BAND if itail[last] > final_a else 1 - BAND)
        settle_ns = max(0.0, 1e9 * (crossing(time_s, itail, last + 1, edge_a) - request_s))

    # pairs
    devices = [name[len("vce_"):] for name in columns if name.startswith("vce_")]
    currents = [name[len("ic_"):] for name in columns if name.startswith("ic_")]
    for name in devices:
        if name not in currents:
            raise InputError(path, f"vce_{name} has no ic_{name} partner", header_line)
    for name in currents:
        if name not in devices:
            raise InputError(path, f"ic_{name} has no vce_{name} partner", header_line)
    if not devices:
        raise InputError(path, "header has no vce_/ic_ pair of any HBT", header_line)

    # peak VCE while conducting
    peak_v, peak_device = -math.inf, None
    for name in devices:
        conducting = columns[f"ic_{name}"] > floor_a
        if conducting.any():
            highest = float(columns[f"vce_{name}"][conducting].max())
            if highest > peak_v:
                peak_v, peak_device = highest, name
    # no HBT above the floor leaves the peak undecided, never zero
    return StartupFigures(request_ns=1e9 * request_s, settle_ns=settle_ns, window_ns=window_ns,
                          vce_peak_v=None if peak_device is None else peak_v, vce_peak_device=peak_device)
