from dataclasses import dataclass
from functools import lru_cache

from . import kit
from .hbt import hbt, hbt_bias
from .inputs import finite, positive

# the project's own refusal rules; the largest VCE is the specification's vce_max
VCE_MIN_V = 0.5
TAIL_MARGIN_V = 0.1

# Limits are compared with a nanovolt allowance, so a value of exactly the limit reached by
# subtracting two budget voltages is not refused by rounding.
ROUNDING_V = 1e-9

# The bias block hangs LO_Q and LO_I from VCC, so both follow the supply from their levels at 3.3 V.
NOMINAL_VDD_V = 3.3


@dataclass(frozen=True)
class Rules:
    vce_max_v: float
    vce_min_v: float = VCE_MIN_V
    tail_margin_v: float = TAIL_MARGIN_V

    def refusals(self, vce_by_device, tail_vds_v, tail_vdsat_v):
        """Reasons to refuse a stack: smallest HBT VCE below vce_min_v, largest above vce_max_v,
        tail VDS less than tail_margin_v above VDSAT. An empty list accepts it."""
        if not vce_by_device:
            raise ValueError("no HBT VCE given")
        vce = {device: finite(f"VCE of {device} (V)", value) for device, value in vce_by_device.items()}
        vds = finite("tail VDS (V)", tail_vds_v)
        vdsat = finite("tail VDSAT (V)", tail_vdsat_v)
        reasons = []
        low = min(vce, key=vce.get)
        high = max(vce, key=vce.get)
        if vce[low] < self.vce_min_v - ROUNDING_V:
            reasons.append(f"smallest VCE {vce[low]:.3f} V ({low}) is below {self.vce_min_v:g} V")
        if vce[high] > self.vce_max_v + ROUNDING_V:
            reasons.append(f"largest VCE {vce[high]:.3f} V ({high}) exceeds {self.vce_max_v:g} V")
        if vds - vdsat < self.tail_margin_v - ROUNDING_V:
            reasons.append(f"tail VDS {vds:.3f} V is {vds - vdsat:.3f} V above VDSAT {vdsat:.3f} V, "
                           f"less than {self.tail_margin_v:g} V")
        return reasons


@dataclass(frozen=True)
class Headroom:
    corner: str
    nodes: tuple
    vce: dict
    vbe: dict
    tail_vds_v: float

    def node(self, name):
        return dict(self.nodes)[name]

    def refusals(self, tail_vdsat_v, rules):
        return rules.refusals(self.vce, self.tail_vds_v, tail_vdsat_v)


def headroom(core, corner=kit.TYPICAL, tail_ma_value=None):
    """Node budget (V) of the stack at one corner. A tail current other than the core's moves the
    stack, while the VBE replica stays at the core's RF device current."""
    corner = kit.corner(corner)
    tail = core.tail_ma if tail_ma_value is None else positive("tail current (mA)", tail_ma_value)
    return _headroom(core, corner, tail)


# The equations ask for the same budget several times for each candidate, so each is kept.
@lru_cache(maxsize=8192)
def _headroom(core, corner, tail):
    rf_ma, quad_ma = tail / 2, tail / 4
    rf_card, quad_card = hbt(core.rf_nx, corner), hbt(core.quad_nx, corner)
    load = corner.vdd - core.load_ohm * rf_ma * 1e-3
    lo_q = core.lo_q_bias_v + corner.vdd - NOMINAL_VDD_V
    lo_i = core.lo_i_bias_v + corner.vdd - NOMINAL_VDD_V

    # VBE and VCE settle together through self-heating. A stack with a saturated device is
    # refused on its smallest VCE anyway, and the device law holds in forward-active only.
    vce = {"upper quad": 0.9, "lower quad": 0.75, "RF pair": 0.75}
    for _ in range(4):
        if min(vce.values()) <= 0:
            break
        vbe = {"upper quad": hbt_bias(quad_card, quad_ma, vce["upper quad"]).vbe_v,
               "lower quad": hbt_bias(quad_card, quad_ma, vce["lower quad"]).vbe_v,
               "RF pair": hbt_bias(rf_card, rf_ma, vce["RF pair"]).vbe_v}
        rf_base = core.rf_base_v
        if rf_base is None:
            replica = hbt_bias(rf_card, core.rf_device_ma, vbe["RF pair"])
            rf_base = core.tail_drain_v + core.emitter_ohm * core.rf_device_ma * 1e-3 + replica.vbe_v
        upper_emitter = lo_q - vbe["upper quad"]
        lower_emitter = lo_i - vbe["lower quad"]
        rf_emitter = rf_base - vbe["RF pair"]
        vce = {"upper quad": load - upper_emitter, "lower quad": upper_emitter - lower_emitter,
               "RF pair": lower_emitter - rf_emitter}
    vce["follower"] = core.follower_vce_v
    drain = rf_emitter - core.emitter_ohm * rf_ma * 1e-3
    nodes = (
        ("IF load nodes", load),
        ("upper quad base", lo_q),
        ("upper quad emitters", upper_emitter),
        ("lower quad base", lo_i),
        ("lower quad emitters", lower_emitter),
        ("RF pair base", rf_base),
        ("RF pair emitters", rf_emitter),
        ("tail drain", drain),
    )
    return Headroom(corner.name, nodes, vce, vbe, drain)


def headroom_table(core, corners, tail_vdsat_v, rules):
    """Headroom at every corner, and the verdict: refused when any corner refuses. tail_vdsat_v is
    the tail's VDSAT (V), a number or a function of the corner."""
    rows, refused = [], []
    for corner in map(kit.corner, corners):
        budget = headroom(core, corner)
        vdsat = tail_vdsat_v(corner) if callable(tail_vdsat_v) else tail_vdsat_v
        rows.append(budget)
        refused += [f"{budget.corner}: {reason}" for reason in budget.refusals(vdsat, rules)]
    return rows, ("accepted" if not refused else "refused: " + "; ".join(refused))
