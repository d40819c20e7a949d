import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

OUTPUTS = ("v(ip)", "v(in)", "v(qp)", "v(qn)")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


@dataclass(frozen=True)
class Quadrature:
    phase_deg: float
    phase_error_deg: float
    amplitude_error_db: float
    swing_mv: float


def quadrature(ip, in_, qp, qn):
    """I/Q figures from the complex voltages of the four polyphase outputs.

    The error is the distance of the I-to-Q angle from quadrature in either sense,
    and the amplitude error the size of the I/Q ratio in dB. The swing is the
    smallest peak voltage of a single side.
    """
    i = ip - in_
    q = qp - qn
    for name, value in (("I", i), ("Q", q)):
        if not all(map(math.isfinite, (value.real, value.imag))):
            raise ValueError(f"{name} is not a finite number")
        if abs(value) == 0:
            raise ValueError(f"{name} is zero, so no phase can be taken")
    phase = math.degrees(cmath.phase(q / i))
    return Quadrature(
        phase_deg=phase,
        phase_error_deg=abs(abs(phase) - 90.0),
        amplitude_error_db=abs(20 * math.log10(abs(i) / abs(q))),
        swing_mv=1e3 * min(abs(ip), abs(in_), abs(qp), abs(qn)),
    )


def data_rows(path):
    """Header and rows of a data file that a bench wrote, each with its line number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(path, "the bench wrote no data file") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(rows) < 2:
        raise InputError(path, "no data row under the header", len(lines) or None)
    return rows[0], rows[1:]


def read_wrdata(path):
    """Rows of an ngspice wrdata file (wr_singlescale, wr_vecnames) as complex values by name."""
    (header_line, header), data = data_rows(path)
    if header[0] != "frequency":
        raise InputError(path, f"header must start with frequency, found {header[0]!r}", header_line)
    names = header[1::2]
    if header[1::2] != header[2::2]:
        raise InputError(path, "expected each vector twice (real and imaginary part)", header_line)
    result = []
    for number, fields in data:
        if len(fields) != len(header) or not all(NUMBER.match(field) for field in fields):
            raise InputError(path, "data row is not a row of numbers matching the header", number)
        values = [float(field) for field in fields]
        row = {"frequency": values[0]}
        for index, name in enumerate(names):
            row[name] = complex(values[1 + 2 * index], values[2 + 2 * index])
        result.append(row)
    return result


def figures_from_file(path):
    data = read_wrdata(path)[0]
    missing = [name for name in OUTPUTS if name not in data]
    if missing:
        raise InputError(path, f"missing outputs {', '.join(missing)}", 1)
    try:
        return quadrature(*(data[name] for name in OUTPUTS))
    except ValueError as error:
        raise InputError(path, str(error), 2) from None
