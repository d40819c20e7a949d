import cmath
import math
from dataclasses import dataclass

from .errors import InputError
from .wrdata import read_wrdata

OUTPUTS = ("v(ip)", "v(in)", "v(qp)", "v(qn)")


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


def figures_from_file(path):
    data = read_wrdata(path)[0]
    missing = [name for name in OUTPUTS if name not in data]
    if missing:
        raise InputError(path, f"missing outputs {', '.join(missing)}", 1)
    try:
        return quadrature(*(data[name] for name in OUTPUTS))
    except ValueError as error:
        raise InputError(path, str(error), 2) from None
