import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import kit, modelfile
from .errors import InputError
from .inputs import device_count, positive

BOLTZMANN_EV_PER_K = 8.617333262e-5
CELSIUS_TO_KELVIN = 273.15
HBT_LIBRARY = "sg13g2_hbt_mod.lib"
HBT_SUBCKT = "npn13G2"


def thermal_voltage_v(temp_c):
    return BOLTZMANN_EV_PER_K * (temp_c + CELSIUS_TO_KELVIN)


# model card

@lru_cache(maxsize=None)
def card_lines(path):
    """Parameters of the npn13G2 model card and its Rsub and Csub, as (name, expression, line)."""
    entries = modelfile.subckt_parameters(path, HBT_SUBCKT, elements=("Rsub", "Csub"))
    if not entries:
        raise InputError(path, f".subckt {HBT_SUBCKT} holds no parameters")
    return entries


CORNER_FACTORS = ("vbic_cje", "vbic_cjc", "vbic_cjcp", "vbic_is", "vbic_ibei", "vbic_re", "vbic_rcx",
                  "vbic_rbx", "vbic_tf")

NEEDED = ("tnom", "cbeo", "cje", "pe", "me", "cbco", "cjc", "pc", "mc", "cjep", "cjcp", "ps", "ms", "fc",
          "vef", "ver", "is", "nf", "ibei", "nei", "iben", "nen", "ikf", "re", "rbx", "rbi", "rcx", "rci",
          "tf", "rth", "ea", "eaie", "eaic", "eais", "eane", "xre", "xrb", "xrc", "xis", "xii", "xin", "tnf",
          "rsub", "csub")


@lru_cache(maxsize=None)
def corner_factors(path, section):
    return {name: modelfile.read_param(path, name, section=section) for name in CORNER_FACTORS}


class Hbt(dict):
    """npn13G2 card of one Nx at one HBT corner and ambient temperature, in SI units."""

    def __init__(self, nx, temp_c, values):
        super().__init__(values)
        self.nx = nx
        self.temp_c = temp_c

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None

    def ratio(self, temp_c):
        """T / TNOM at a device temperature."""
        return (temp_c + CELSIUS_TO_KELVIN) / (self.tnom + CELSIUS_TO_KELVIN)

    def re_ohm(self, temp_c):
        return self.re * self.ratio(temp_c) ** self.xre

    def collector_ohm(self, temp_c):
        """rcx and rcx + rci at a device temperature."""
        scale = self.ratio(temp_c) ** self.xrc
        return self.rcx * scale, (self.rcx + self.rci) * scale


@lru_cache(maxsize=None)
def hbt_card(models, nx, section="hbt_typ", temp_c=27.0):
    path = f"{models}/{HBT_LIBRARY}"
    names = dict(corner_factors(f"{models}/cornerHBT.lib", section), Nx=float(nx), temper=float(temp_c),
                 sw_nqs=0.0, selft=1.0)
    values = {}
    for name, expression, number in card_lines(path):
        if name in values:
            continue
        try:
            values[name] = modelfile.evaluate(expression, names)
        except (KeyError, ValueError, SyntaxError, ZeroDivisionError) as error:
            if name in NEEDED:
                raise InputError(path, f"cannot evaluate {name} = {expression} ({error})", number) from None
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise InputError(path, f"{HBT_SUBCKT} lacks {', '.join(missing)}")
    return Hbt(nx, float(temp_c), values)


def hbt(nx, corner=kit.TYPICAL):
    """The npn13G2 card of Nx at a corner's HBT section and temperature."""
    corner = kit.corner(corner)
    return hbt_card(str(kit.models_dir()), device_count("Nx", nx), kit.corner_section("hbt", corner),
                    float(corner.temp))


# device physics of the VBIC card

def junction_potential_v(potential_v, energy_ev, rt, vt):
    """Built-in potential at rt = T / TNOM, as the VBIC temperature mapping gives it."""
    half = 0.5 * potential_v * rt / vt
    nominal = 2 * (vt / rt) * math.log(math.exp(half) - math.exp(-half))
    psi = nominal * rt - 3 * vt * math.log(rt) - energy_ev * (rt - 1)
    return psi + 2 * vt * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-psi / vt))))


def depletion_charge_v(voltage_v, potential_v, grading, fc):
    """Depletion charge over its zero-bias capacitance (V), linear in capacitance past fc * potential."""
    knee = fc * potential_v
    if voltage_v < knee:
        return potential_v * (1 - (1 - voltage_v / potential_v) ** (1 - grading)) / (1 - grading)
    low = potential_v * (1 - (1 - fc) ** (1 - grading)) / (1 - grading)
    over = voltage_v - knee
    return low + over * (1 - fc + 0.5 * grading * over / potential_v) * (1 - fc) ** (-1 - grading)


def depletion_factor(voltage_v, potential_v, grading, fc):
    """Depletion capacitance over its zero-bias value."""
    if voltage_v < fc * potential_v:
        return (1 - voltage_v / potential_v) ** -grading
    return (1 - fc) ** (-1 - grading) * (1 - fc * (1 + grading) + grading * voltage_v / potential_v)


@dataclass(frozen=True)
class Bias:
    """One npn13G2 at a collector current, at its own (self-heated) temperature."""

    collector_a: float
    base_a: float
    vbe_v: float
    vbei_v: float
    device_temp_c: float
    gm_s: float
    re_ohm: float
    rb_ohm: float


def hbt_bias(card, collector_ma, vce_v=1.0, self_heating=True):
    """Bias of a device at a collector current (mA) and VCE (V): the transport current with the
    Early factor q1 and the knee of ikf, the base current, the drops across re and rb, and the
    temperature rise of rth."""
    collector = positive("collector current (mA)", collector_ma) * 1e-3
    # The law below holds in forward-active operation only, and self-heating at a negative
    # VCE would cool the device below absolute zero.
    vce_v = positive("VCE (V)", vce_v)
    tnom = card.tnom + CELSIUS_TO_KELVIN
    rise = 0.0
    vbe = vbei = 0.8
    for _ in range(60):
        tdev = card.temp_c + CELSIUS_TO_KELVIN + rise
        vt = BOLTZMANN_EV_PER_K * tdev
        rt = tdev / tnom
        nf = card.nf * (1 + (tdev - tnom) * card.tnf)
        saturation = card["is"] * (rt ** card.xis * math.exp(-card.ea * (1 - rt) / vt)) ** (1 / card.nf)
        ideal = card.ibei * (rt ** card.xii * math.exp(-card.eaie * (1 - rt) / vt)) ** (1 / card.nei)
        leak = card.iben * (rt ** card.xin * math.exp(-card.eane * (1 - rt) / vt)) ** (1 / card.nen)
        emitter_side = depletion_charge_v(vbei, junction_potential_v(card.pe, card.eaie, rt, vt), card.me, card.fc)
        collector_side = depletion_charge_v(vbe - vce_v, junction_potential_v(card.pc, card.eaic, rt, vt), card.mc,
                                            card.fc)
        q1 = 1 + emitter_side / card.ver + collector_side / card.vef
        # Ic = Itf / qb with qb = (q1 + sqrt(q1^2 + 4 Itf / ikf)) / 2 gives Itf = Ic (q1 + Ic / ikf)
        drive = collector / card.ikf
        transport = collector * (q1 + drive)
        vbei_new = nf * vt * math.log(transport / saturation + 1)
        base = ideal * math.expm1(vbei_new / (card.nei * vt)) + leak * math.expm1(vbei_new / (card.nen * vt))
        re = card.re * rt ** card.xre
        rb = (card.rbx + card.rbi / (q1 + drive)) * rt ** card.xrb
        vbe_new = vbei_new + (collector + base) * re + base * rb
        rise_new = card.rth * (collector * vce_v + base * vbe_new) if self_heating else 0.0
        settled = abs(vbe_new - vbe) < 1e-9 and abs(rise_new - rise) < 1e-6
        vbe, vbei, rise = vbe_new, vbei_new, rise_new
        if settled:
            break
    gm = collector / (nf * vt * (1 + drive / (q1 + drive)))
    return Bias(collector, base, vbe, vbei, tdev - CELSIUS_TO_KELVIN, gm, re, rb)


def vbe_v(collector_ma, nx, corner=kit.TYPICAL, vce_v=1.0):
    """Terminal VBE (V) of an npn13G2 of Nx at a collector current (mA), at a corner."""
    return hbt_bias(hbt(nx, corner), collector_ma, vce_v).vbe_v


def device_vbe_v(card, current_a, temp_c):
    """Terminal VBE (V) at currents in A (arrays too) up to a constant, isothermal at temp_c:
    the ideal law with the knee of ikf (q1 taken as one) and the drop across re."""
    vt = thermal_voltage_v(temp_c)
    return card.nf * vt * np.log(current_a * (1 + current_a / card.ikf)) + card.re_ohm(temp_c) * current_a


def scaled_capacitances(card, temp_c):
    """Zero-bias junction capacitances (F) and potentials (V) of the card at a device temperature."""
    vt = thermal_voltage_v(temp_c)
    rt = card.ratio(temp_c)
    pe = junction_potential_v(card.pe, card.eaie, rt, vt)
    pc = junction_potential_v(card.pc, card.eaic, rt, vt)
    ps = junction_potential_v(card.ps, card.eais, rt, vt)
    return {
        "cje": card.cje * (card.pe / pe) ** card.me, "pe": pe,
        "cjc": card.cjc * (card.pc / pc) ** card.mc, "cjep": card.cjep * (card.pc / pc) ** card.mc, "pc": pc,
        "cjcp": card.cjcp * (card.ps / ps) ** card.ms, "ps": ps,
    }


# small signal

def emitter_resistance_ohm(nx, corner=kit.TYPICAL):
    """Internal emitter resistance (ohm) of the kit's model, 7.13 * 4 / Nx * vbic_re, at the corner's temperature."""
    card = hbt(nx, corner)
    return card.re_ohm(card.temp_c)


def small_signal(device_ma, nx, corner=kit.TYPICAL, gm="model", vce_v=1.0):
    """gm (S) and re (ohm) of an npn13G2 at a collector current (mA). "ideal" takes gm = Ic / VT and
    re at the ambient temperature; "model" takes both from the kit's model at that current, with
    the knee of ikf and the device's self-heating."""
    if gm == "ideal":
        return (positive("device current (mA)", device_ma) * 1e-3 / thermal_voltage_v(kit.corner(corner).temp),
                emitter_resistance_ohm(nx, corner))
    if gm == "model":
        bias = hbt_bias(hbt(nx, corner), device_ma, vce_v)
        return bias.gm_s, bias.re_ohm
    raise ValueError(f'gm must be "model" or "ideal", not {gm!r}')
