from dataclasses import dataclass

import numpy as np

from . import equations, iq, kit
from .errors import InputError
from .sizes import Cell, capacitor, resistor, snap
from .tomlfile import Document


@dataclass(frozen=True)
class PolyphaseSpec:
    frequency_hz: float
    power_dbm: float
    source_ohm: float
    load_conductance_s: float
    load_capacitance_f: float
    resistor_width_um: float
    resistance_range_ohm: tuple
    source: str = "design/spec.toml"

    @property
    def load_s(self):
        return equations.load_admittance_s(self.frequency_hz, self.load_conductance_s, self.load_capacitance_f)


# every table and key of the specification input, which this module and search.read_spec read
INPUT = {
    "lo": ("frequency_ghz", "power_dbm", "source_ohm"),
    "quad_load": ("conductance_ms", "capacitance_ff"),
    "polyphase": ("resistor_width_um", "resistor_range_ohm"),
    "mixer": ("tail_vdsat_v", "density_vce_v", "search_runs", "seed"),
}


# keys of earlier inputs that are no longer read, and why
RETIRED = {("polyphase", "phase_error_max_deg"): "the phase limit is the phase_error row of the specification "
                                                  "(signoff/polyphase.limits.toml), which size judges"}


def read_spec(path):
    document = Document(path)
    for (table, key), reason in RETIRED.items():
        found = document.data.get(table)
        if isinstance(found, dict) and key in found:
            raise InputError(path, f"{table}.{key} is no longer read: {reason}; delete it",
                             document.line_of(table, key))
    # a misspelt key is named before the key it stands for is missed
    document.refuse_unknown(INPUT)
    spec = PolyphaseSpec(
        frequency_hz=document.number("lo", "frequency_ghz", 1, 200) * 1e9,
        power_dbm=document.number("lo", "power_dbm", -30, 20),
        source_ohm=document.number("lo", "source_ohm", 1, 1000),
        load_conductance_s=document.number("quad_load", "conductance_ms", 0, 100) * 1e-3,
        load_capacitance_f=document.number("quad_load", "capacitance_ff", 0, 1000) * 1e-15,
        resistor_width_um=document.number("polyphase", "resistor_width_um", kit.RPPD_MIN_UM, 100),
        resistance_range_ohm=document.pair("polyphase", "resistor_range_ohm", 1, 10000),
        source=str(path),
    )
    return spec


def best_resistance_ohm(spec, steps=400):
    """Series resistance with the most loaded swing at the quad bases, with C set by omega R C = 1."""
    low, high = spec.resistance_range_ohm
    candidates = np.geomspace(low, high, steps)
    swings = [equations.polyphase_response(spec.frequency_hz, r, equations.balance_capacitance_f(spec.frequency_hz, r),
                                           spec.power_dbm, spec.source_ohm, spec.load_s).swing_v
              for r in candidates]
    return float(candidates[int(np.argmax(swings))])


def size(spec, passives, source="design/spec.toml"):
    resistance = best_resistance_ohm(spec)
    capacitance = equations.balance_capacitance_f(spec.frequency_hz, resistance)
    width = snap(spec.resistor_width_um)
    length = snap(passives.rppd_length_um(resistance, width))
    side = snap(passives.cmim_side_um(capacitance))
    devices = {}
    for name in ("RIP", "RIN", "RQP", "RQN"):
        devices[name] = resistor(name, width, length)
    for name in ("CIP", "CIN", "CQP", "CQN"):
        devices[name] = capacitor(name, side, side)
    for device in devices.values():
        for side in (device.width_um, device.length_um):
            error = kit.side_error(device.kind, side)
            if error:
                raise InputError(source, f"{device.name} of {resistance:.1f} ohm and {capacitance * 1e15:.1f} fF: "
                                         f"{error}")
    notes = {"resistance_ohm": round(resistance, 2), "capacitance_ff": round(capacitance * 1e15, 3)}
    return Cell("lo_polyphase", devices, notes)


def drawn_values(cell, passives):
    """Series R and C of the I+ and Q+ branches as drawn, with the kit's formulas."""
    r = cell.devices["RIP"]
    c = cell.devices["CQP"]
    return passives.rppd_ohm(r.width_um, r.length_um), passives.cmim_f(c.width_um, c.length_um)


def half(cell, spec, passives, side):
    """One side (P or N) of the drawn network, each device at its own size."""
    def resistance(name):
        device = cell.devices[name + side]
        return passives.rppd_ohm(device.width_um, device.length_um)

    def capacitance(name):
        device = cell.devices[name + side]
        return passives.cmim_f(device.width_um, device.length_um)

    source = equations.source_peak_per_side_v(spec.power_dbm, spec.source_ohm) * (1 if side == "P" else -1)
    return equations.polyphase_half(spec.frequency_hz, source, spec.source_ohm / 2, resistance("RI"),
                                    capacitance("CI"), capacitance("CQ"), resistance("RQ"), spec.load_s, spec.load_s)


def predict(cell, spec, passives):
    """Predicted figures of the drawn network at one corner."""
    positive = half(cell, spec, passives, "P")
    negative = half(cell, spec, passives, "N")
    result = iq.quadrature(positive.i_v, negative.i_v, positive.q_v, negative.q_v)
    resistance, capacitance = drawn_values(cell, passives)
    return {
        "balance_ghz": equations.balance_frequency_hz(resistance, capacitance) / 1e9,
        "phase_error_deg": result.phase_error_deg,
        "amplitude_error_db": result.amplitude_error_db,
        "swing_mv": result.swing_mv,
    }
