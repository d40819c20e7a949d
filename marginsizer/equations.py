import cmath
import math
from dataclasses import dataclass


def balance_capacitance_f(frequency_hz, resistance_ohm):
    """Series capacitor of an RC-CR stage balanced at frequency_hz (omega R C = 1)."""
    return 1.0 / (2 * math.pi * frequency_hz * resistance_ohm)


def balance_frequency_hz(resistance_ohm, capacitance_f):
    return 1.0 / (2 * math.pi * resistance_ohm * capacitance_f)


def source_peak_per_side_v(power_dbm, source_ohm):
    """Open-circuit peak voltage per side of a differential source of the given available power."""
    power_w = 1e-3 * 10 ** (power_dbm / 10)
    return math.sqrt(8 * source_ohm * power_w) / 2


@dataclass(frozen=True)
class PolyphaseResponse:
    input_v: complex
    i_v: complex
    q_v: complex
    input_admittance_s: complex

    @property
    def phase_deg(self):
        return math.degrees(cmath.phase(self.q_v / self.i_v))

    @property
    def swing_v(self):
        return min(abs(self.i_v), abs(self.q_v))


def polyphase_half(frequency_hz, source_v, source_ohm, series_r_ohm, shunt_c_f, series_c_f, shunt_r_ohm,
                   load_i_s=0j, load_q_s=0j):
    """One side of an RC-CR stage: I is the low-pass branch (series R, shunt C), Q the
    high-pass branch (series C, shunt R), each output loaded by an admittance in siemens.
    source_v is the open-circuit peak phasor of this side behind source_ohm."""
    omega = 2 * math.pi * frequency_hz
    shunt_i = 1 / (1j * omega * shunt_c_f + load_i_s)
    shunt_q = 1 / (1 / shunt_r_ohm + load_q_s)
    series_q = 1 / (1j * omega * series_c_f)
    admittance = 1 / (series_r_ohm + shunt_i) + 1 / (series_q + shunt_q)
    node = source_v / (1 + source_ohm * admittance)
    return PolyphaseResponse(
        input_v=node,
        i_v=node * shunt_i / (series_r_ohm + shunt_i),
        q_v=node * shunt_q / (series_q + shunt_q),
        input_admittance_s=admittance,
    )


def polyphase_response(frequency_hz, resistance_ohm, capacitance_f, power_dbm, source_ohm,
                       load_i_s=0j, load_q_s=None, shunt_capacitance_f=None):
    """Per-side response of a symmetric RC-CR stage driven from a differential source of
    source_ohm, with peak voltages per side at the outputs."""
    load_q_s = load_i_s if load_q_s is None else load_q_s
    shunt_capacitance_f = capacitance_f if shunt_capacitance_f is None else shunt_capacitance_f
    return polyphase_half(frequency_hz, source_peak_per_side_v(power_dbm, source_ohm), source_ohm / 2,
                          resistance_ohm, shunt_capacitance_f, capacitance_f, resistance_ohm, load_i_s, load_q_s)


def load_admittance_s(frequency_hz, conductance_s, capacitance_f):
    return conductance_s + 1j * 2 * math.pi * frequency_hz * capacitance_f
