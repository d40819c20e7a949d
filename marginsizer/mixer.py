import ast
import math
import operator
import re
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy import optimize

from . import kit
from .errors import InputError

BOLTZMANN_EV_PER_K = 8.617333262e-5
CELSIUS_TO_KELVIN = 273.15
HBT_LIBRARY = "sg13g2_hbt_mod.lib"
HBT_SUBCKT = "npn13G2"

# refusal limits of the stack
VCE_MIN_V = 0.5
VCE_MAX_V = 1.4
TAIL_MARGIN_V = 0.1

# Limits are compared with a nanovolt allowance, so a value of exactly the limit reached by
# subtracting two budget voltages is not refused by rounding.
ROUNDING_V = 1e-9

# time constants for a two-pole leg to settle to 1 %
SETTLE_TIME_CONSTANTS = 6.6


# inputs

def finite(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def positive(name, value):
    number = finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return number


def nonnegative(name, value):
    number = finite(name, value)
    if number < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return number


def device_count(name, value):
    """Nx of an npn13G2, a whole number from 1 to 10 as the kit's model allows."""
    number = positive(name, value)
    if number != int(number) or not 1 <= number <= 10:
        raise ValueError(f"{name} must be a whole number from 1 to 10, got {value!r}")
    return int(number)


def corner_temp_c(corner):
    return finite("corner temperature (C)", (corner or {}).get("temp", 27))


def corner_vdd_v(corner):
    return positive("corner vdd (V)", (corner or {}).get("vdd", 3.3))


def thermal_voltage_v(temp_c):
    return BOLTZMANN_EV_PER_K * (temp_c + CELSIUS_TO_KELVIN)


def db(ratio):
    return 20 * math.log10(ratio)


# candidate core

@dataclass(frozen=True)
class Core:
    """A candidate mixer core: sizes, currents and bias voltages. rf_base_v None takes the RF
    base from a VBE replica that puts the tail drain at tail_drain_v."""

    rf_nx: int = 1
    density_ma: float = 2.5
    emitter_ohm: float = 20.0
    load_ohm: float = 200.0
    quad_nx: int = 1
    follower_nx: int = 4
    follower_ma: float = 3.0
    follower_vce_v: float = 1.0
    follower_load_ohm: float = 50.0
    lo_q_bias_v: float = 2.80
    lo_i_bias_v: float = 2.05
    tail_drain_v: float = 0.35
    rf_base_v: float = None
    wiring_f: float = 0.0

    def __post_init__(self):
        for name in ("rf_nx", "quad_nx", "follower_nx"):
            device_count(name, getattr(self, name))
        for name in ("density_ma", "load_ohm", "follower_ma", "follower_vce_v", "follower_load_ohm",
                     "lo_q_bias_v", "lo_i_bias_v", "tail_drain_v"):
            positive(name, getattr(self, name))
        for name in ("emitter_ohm", "wiring_f"):
            nonnegative(name, getattr(self, name))
        if self.rf_base_v is not None:
            positive("rf_base_v", self.rf_base_v)

    @property
    def tail_ma(self):
        return tail_ma(self.density_ma, self.rf_nx)

    @property
    def rf_device_ma(self):
        return self.tail_ma / 2

    @property
    def quad_ma(self):
        return self.tail_ma / 4


# model card of npn13G2

OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


def evaluate(expression, names):
    """Value of a SPICE parameter expression made of numbers, names and + - * / **."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KeyError(node.id)
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(ast.dump(node))

    return walk(ast.parse(expression.strip(), mode="eval"))


@lru_cache(maxsize=None)
def card_lines(path):
    """Parameters of the npn13G2 model card and its Rsub and Csub, as (name, expression, line)."""
    # The model file is Latin-1 (a micro sign in its header), which a UTF-8 read refuses.
    try:
        lines = open(path, encoding="latin-1").read().splitlines()
    except FileNotFoundError:
        raise InputError(path, "model file not found") from None
    entries = []
    inside = False
    for number, text in enumerate(lines, 1):
        if re.match(r"^\s*\.subckt\s+" + HBT_SUBCKT + r"\s", text, re.I):
            inside = True
            continue
        if not inside:
            continue
        if re.match(r"^\s*\.ends", text, re.I):
            return tuple(entries)
        found = re.match(r"^\s*\+\s*(\w+)\s*=\s*'?([^']+?)'?\s*$", text)
        if found:
            entries.append((found.group(1).lower(), found.group(2), number))
            continue
        found = re.match(r"^\s*(Rsub|Csub)\s+\S+\s+\S+\s+[RC]\s*=\s*'([^']+)'", text, re.I)
        if found:
            entries.append((found.group(1).lower(), found.group(2), number))
    raise InputError(path, f".subckt {HBT_SUBCKT} not found or not closed")


CORNER_FACTORS = ("vbic_cje", "vbic_cjc", "vbic_cjcp", "vbic_is", "vbic_ibei", "vbic_re", "vbic_rcx",
                  "vbic_rbx", "vbic_tf")

NEEDED = ("tnom", "cbeo", "cje", "pe", "me", "cbco", "cjc", "pc", "mc", "cjep", "cjcp", "ps", "ms", "fc",
          "vef", "ver", "is", "nf", "ibei", "nei", "iben", "nen", "ikf", "re", "rbx", "rbi", "rcx", "rci",
          "tf", "rth", "ea", "eaie", "eaic", "eais", "eane", "xre", "xrb", "xrc", "xis", "xii", "xin", "tnf",
          "rsub", "csub")


@lru_cache(maxsize=None)
def corner_factors(path, section):
    return {name: kit.read_param(path, name, section) for name in CORNER_FACTORS}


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
            values[name] = evaluate(expression, names)
        except (KeyError, ValueError, SyntaxError, ZeroDivisionError) as error:
            if name in NEEDED:
                raise InputError(path, f"cannot evaluate {name} = {expression} ({error})", number) from None
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise InputError(path, f"{HBT_SUBCKT} lacks {', '.join(missing)}")
    return Hbt(nx, float(temp_c), values)


def hbt(nx, corner=None):
    """The npn13G2 card of Nx at a corner's HBT section and temperature."""
    corner = corner or {}
    return hbt_card(str(kit.models_dir()), device_count("Nx", nx), kit.corner_section("hbt", corner),
                    corner_temp_c(corner))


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
    vce_v = finite("VCE (V)", vce_v)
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


def vbe_v(collector_ma, nx, corner=None, vce_v=1.0):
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


# tail current

def tail_ma(density_ma, rf_nx):
    """Tail current (mA) of an RF pair of two npn13G2 of Nx each at the peak-fT density (mA per Nx = 1)."""
    return 2 * device_count("RF pair Nx", rf_nx) * positive("density (mA per Nx)", density_ma)


# gain at the loads

def emitter_resistance_ohm(nx, corner=None):
    """Internal emitter resistance (ohm) of the kit's model, 7.13 * 4 / Nx * vbic_re, at the corner's temperature."""
    card = hbt(nx, corner)
    return card.re_ohm(card.temp_c)


def voltage_gain(load_ohm, device_ma, re_ohm, emitter_ohm=0.0, temp_c=27.0, gm_s=None):
    """Differential voltage gain at the loads with ideal switching, (2/pi) R_L / (1/gm + re + R_E),
    with gm = Ic / VT unless given."""
    load_ohm = positive("load (ohm)", load_ohm)
    re_ohm = nonnegative("re (ohm)", re_ohm)
    emitter_ohm = nonnegative("R_E (ohm)", emitter_ohm)
    if gm_s is None:
        temp_c = finite("temperature (C)", temp_c)
        gm_s = positive("RF device current (mA)", device_ma) * 1e-3 / thermal_voltage_v(temp_c)
    return (2 / math.pi) * load_ohm / (1 / positive("gm (S)", gm_s) + re_ohm + emitter_ohm)


def small_signal(device_ma, nx, corner=None, gm="model", vce_v=1.0):
    """gm (S) and re (ohm) of an npn13G2 at a collector current (mA). "ideal" takes gm = Ic / VT and
    re at the ambient temperature; "model" takes both from the kit's model at that current, with
    the knee of ikf and the device's self-heating."""
    if gm == "ideal":
        return (positive("device current (mA)", device_ma) * 1e-3 / thermal_voltage_v(corner_temp_c(corner)),
                emitter_resistance_ohm(nx, corner))
    if gm == "model":
        bias = hbt_bias(hbt(nx, corner), device_ma, vce_v)
        return bias.gm_s, bias.re_ohm
    raise ValueError(f'gm must be "model" or "ideal", not {gm!r}')


def voltage_gain_db(load_ohm, device_ma, rf_nx, emitter_ohm=0.0, corner=None, gm="model", vce_v=0.75):
    """Ideal-switching voltage gain at the loads (dB), with gm and re of the kit's model."""
    gm_s, re_ohm = small_signal(device_ma, rf_nx, corner, gm, vce_v)
    return db(voltage_gain(load_ohm, device_ma, re_ohm, emitter_ohm, corner_temp_c(corner), gm_s))


# switching loss

def steering(v_diff_v, pair_a, card, temp_c, series_ohm=0.0):
    """Fraction (i1 - i2) / I of a pair of tail pair_a (A) driven by v_diff_v (V, arrays too), solved
    by bisection against the device law, with any external resistance per side."""
    v = np.asarray(v_diff_v, dtype=float)
    low = np.full(v.shape, -1.0)
    high = np.full(v.shape, 1.0)
    for _ in range(64):
        x = 0.5 * (low + high)
        one = np.maximum(pair_a * (1 + x) / 2, 1e-300)
        two = np.maximum(pair_a * (1 - x) / 2, 1e-300)
        error = device_vbe_v(card, one, temp_c) - device_vbe_v(card, two, temp_c) + series_ohm * (one - two) - v
        above = error > 0
        high = np.where(above, x, high)
        low = np.where(above, low, x)
    return 0.5 * (low + high)


def incremental_steering(v_diff_v, pair_a, card, temp_c):
    """d(I f)/dI of a pair: the share of a small change in its current that reaches its output
    difference. The RF signal reaches each quad as such a change, and with re and the knee a
    pair passes it on less completely than it steers its own current."""
    step = 1e-3 * pair_a
    return ((pair_a + step) * steering(v_diff_v, pair_a + step, card, temp_c)
            - (pair_a - step) * steering(v_diff_v, pair_a - step, card, temp_c)) / (2 * step)


def harmonic(samples, order):
    """Peak amplitude of one harmonic of a uniformly sampled window."""
    samples = np.asarray(samples, dtype=float)
    phase = 2 * np.pi * np.arange(len(samples)) / len(samples)
    return 2 * abs(np.mean(samples * np.exp(-1j * order * phase)))


def switching_loss_db(lo_peak_v, quad_ma, quad_nx, corner=None, samples=1024):
    """Loss (dB, positive) of the 2 * LO component of the two quads' steering product, driven by
    A cos and A sin with A = lo_peak_v per side at the bases, against sign(cos) * sign(sin)
    (4/pi); quad_ma per device at rest. Quasi-static: charging the devices at 46 GHz adds to it."""
    amplitude = positive("LO swing per side (V)", lo_peak_v)
    quad_ma = positive("quad current per device (mA)", quad_ma)
    return _switching_loss_db(amplitude, quad_ma, quad_nx, tuple(sorted((corner or {}).items())), samples,
                              str(kit.models_dir()))


# A search asks for the same few quad currents many times, so each answer is kept.
@lru_cache(maxsize=4096)
def _switching_loss_db(amplitude, quad_ma, quad_nx, corner_items, samples, models):
    corner = dict(corner_items)
    card = hbt(quad_nx, corner)
    temp = hbt_bias(card, quad_ma, 0.9).device_temp_c
    phase = 2 * np.pi * np.arange(samples) / samples
    pair = 2 * quad_ma * 1e-3
    product = (incremental_steering(2 * amplitude * np.cos(phase), pair, card, temp)
               * incremental_steering(2 * amplitude * np.sin(phase), pair, card, temp))
    return -db(harmonic(product, 2) / (4 / math.pi))


# follower

def follower_loss_db(nx, follower_ma, load_ohm=50.0, corner=None, gm="model", vce_v=1.0):
    """Loss (dB, positive) of an emitter follower into load_ohm per side, R / (R + 1/gm + re)."""
    load_ohm = positive("follower load (ohm)", load_ohm)
    gm_s, re_ohm = small_signal(follower_ma, nx, corner, gm, vce_v)
    return -db(load_ohm / (load_ohm + 1 / gm_s + re_ohm))


def dbm_differential(peak_per_side_v, load_ohm=100.0):
    """Power (dBm) of a differential sine of the given peak per side into load_ohm differential."""
    return 10 * math.log10((2 * peak_per_side_v) ** 2 / (2 * load_ohm) / 1e-3)


@dataclass(frozen=True)
class FollowerCompression:
    clip_peak_v: float
    clip_dbm: float
    output_peak_v: float
    output_dbm: float
    input_peak_v: float


def follower_response(amplitude_v, follower_a, load_ohm, card, temp_c, samples=256):
    """Load voltage (V, per sample) of an AC-coupled follower biased at follower_a (A) and driven
    by amplitude_v peak at its base. The coupling capacitor settles where the load voltage
    averages to zero."""
    phase = 2 * np.pi * np.arange(samples) / samples
    drive = amplitude_v * np.cos(phase)
    vt = thermal_voltage_v(temp_c)
    series = load_ohm + card.re_ohm(temp_c)

    def load_voltage(offset):
        # Newton in the log of the current ratio, started above the root, where the residual is concave
        swing = drive - offset
        u = np.log(2 + np.maximum(swing, 0) / (follower_a * load_ohm))
        for _ in range(200):
            current = follower_a * np.exp(u)
            residual = (swing - series * (current - follower_a)
                        - card.nf * vt * (u + np.log((1 + current / card.ikf) / (1 + follower_a / card.ikf))))
            slope = -series * current - card.nf * vt * (1 + current / (card.ikf + current))
            step = residual / slope
            u = u - step
            if np.max(np.abs(step)) < 1e-12:
                break
        return load_ohm * follower_a * (np.exp(u) - 1)

    offset = optimize.brentq(lambda offset: np.mean(load_voltage(offset)), -amplitude_v - 1, amplitude_v + 1,
                             xtol=1e-12)
    return load_voltage(offset)


def compression_point(gain, start_v):
    """Input amplitude (V) where gain(amplitude) has fallen 1 dB below its value at start_v."""
    target = gain(start_v) * 10 ** (-1 / 20)
    high = 2 * start_v
    while gain(high) > target:
        high *= 2
        if high > 10:
            raise ValueError("no 1 dB compression below 10 V of swing")
    return optimize.brentq(lambda amplitude: gain(amplitude) - target, start_v, high, xtol=1e-7)


def follower_compression(nx, follower_ma, load_ohm=50.0, corner=None):
    """Cut-off of a follower into its AC-coupled load, the current it can sink (peak volts per side
    and dBm into the differential load), and its output and base swing at 1 dB compression."""
    follower_a = positive("follower current (mA)", follower_ma) * 1e-3
    load_ohm = positive("follower load (ohm)", load_ohm)
    card = hbt(nx, corner)
    temp = hbt_bias(card, follower_ma, 1.0).device_temp_c
    clip = follower_a * load_ohm

    def gain(amplitude):
        return harmonic(follower_response(amplitude, follower_a, load_ohm, card, temp), 1) / amplitude

    amplitude = compression_point(gain, 0.01 * clip)
    output = float(gain(amplitude) * amplitude)
    return FollowerCompression(clip, dbm_differential(clip, 2 * load_ohm), output,
                               dbm_differential(output, 2 * load_ohm), amplitude)


# input compression

def available_dbm(input_diff_peak_v, input_ohm=100.0, source_ohm=100.0):
    """Available power (dBm) of a differential source of source_ohm that puts the given differential
    peak across an input of input_ohm (complex allowed)."""
    input_ohm = complex(input_ohm)
    if abs(input_ohm) == 0:
        raise ValueError("input impedance must not be zero")
    source_v = abs(input_diff_peak_v * (input_ohm + source_ohm) / input_ohm)
    return 10 * math.log10(source_v ** 2 / (8 * source_ohm) / 1e-3)


def pair_compression_v(pair_ma, nx, emitter_ohm=0.0, corner=None, samples=256):
    """Differential input peak (V) where a degenerated pair's output fundamental is 1 dB compressed."""
    pair_a = positive("RF pair tail (mA)", pair_ma) * 1e-3
    emitter_ohm = nonnegative("R_E (ohm)", emitter_ohm)
    card = hbt(nx, corner)
    temp = hbt_bias(card, pair_ma / 2, 0.75).device_temp_c
    phase = 2 * np.pi * np.arange(samples) / samples

    def gain(amplitude):
        return harmonic(steering(amplitude * np.cos(phase), pair_a, card, temp, emitter_ohm), 1) / amplitude

    return compression_point(gain, 1e-4)


@dataclass(frozen=True)
class InputCompression:
    rf_pair_dbm: float
    follower_dbm: float

    @property
    def dbm(self):
        return min(self.rf_pair_dbm, self.follower_dbm)

    @property
    def limited_by(self):
        return "RF pair" if self.rf_pair_dbm <= self.follower_dbm else "followers"


def input_compression(tail_ma_value, rf_nx, emitter_ohm, gain_at_loads, follower_nx, follower_ma,
                      follower_load_ohm=50.0, input_ohm=100.0, corner=None):
    """Input 1 dB compression (dBm available from a 100 ohm differential source): the lower of the
    RF pair's limit and the followers' limit referred to the input through gain_at_loads (linear,
    differential, switching loss included). input_ohm is the differential input impedance; the
    matched 100 ohm by default, about 138 - 426j ohm for the RF pair's bases at 94 GHz, which
    puts the same base swing 5 to 6 dB lower in available power."""
    gain_at_loads = positive("gain at the loads", gain_at_loads)
    pair = pair_compression_v(tail_ma_value, rf_nx, emitter_ohm, corner)
    follower = follower_compression(follower_nx, follower_ma, follower_load_ohm, corner)
    follower_input = 2 * follower.input_peak_v / gain_at_loads
    return InputCompression(available_dbm(pair, input_ohm), available_dbm(follower_input, input_ohm))


# IF pole

def series_capacitance_f(capacitance_f, resistance_ohm, shunt_f, frequency_hz):
    """Effective capacitance (F) of a capacitor in series with R parallel to C, at a frequency."""
    if frequency_hz <= 0 or capacitance_f <= 0:
        return capacitance_f
    omega = 2 * math.pi * frequency_hz
    network = resistance_ohm / (1 + 1j * omega * resistance_ohm * shunt_f)
    return (1 / (1 / (1j * omega * capacitance_f) + network)).imag / omega


def collector_capacitance_f(card, bias, vbc_v, vsc_v, frequency_hz=0.0):
    """Capacitance (F) at the collector of a common-base device whose base is at AC ground: cjc,
    cjep and cbco at vbc_v, moved forward by the collector current's drop across rcx and rci,
    and cjcp at vsc_v in series with the Rsub/Csub network."""
    caps = scaled_capacitances(card, bias.device_temp_c)
    outer, inner = (bias.collector_a * r for r in card.collector_ohm(bias.device_temp_c))
    junction = (caps["cjc"] * depletion_factor(vbc_v + inner, caps["pc"], card.mc, card.fc)
                + caps["cjep"] * depletion_factor(vbc_v + outer, caps["pc"], card.mc, card.fc))
    substrate = caps["cjcp"] * depletion_factor(vsc_v, caps["ps"], card.ms, card.fc)
    return junction + card.cbco + series_capacitance_f(substrate, card.rsub, card.csub, frequency_hz)


def follower_input_admittance_s(card, bias, vbc_v, load_ohm, frequency_hz):
    """Base admittance (S, complex) of an emitter follower into load_ohm: the hybrid-pi input
    rb + z_pi + (1 + gm z_pi)(re + R), and the base-collector capacitance raised by the swing
    that the collector current leaves across rcx and rci."""
    caps = scaled_capacitances(card, bias.device_temp_c)
    factor = depletion_factor(vbc_v, caps["pc"], card.mc, card.fc)
    series = 1 / bias.gm_s + bias.re_ohm
    transconductance = 1 / (series + load_ohm)
    outer, inner = card.collector_ohm(bias.device_temp_c)
    feedback = (caps["cjc"] * factor * (1 + inner * transconductance)
                + caps["cjep"] * factor * (1 + outer * transconductance) + card.cbco
                + card.cbeo * series * transconductance)
    junction = caps["cje"] * depletion_factor(bias.vbei_v, caps["pe"], card.me, card.fc) + card.tf * bias.gm_s
    omega = 2 * math.pi * frequency_hz
    pi = 1 / (bias.gm_s * bias.base_a / bias.collector_a + 1j * omega * junction)
    base = bias.rb_ohm + pi + (1 + bias.gm_s * pi) * (bias.re_ohm + load_ohm)
    return 1 / base + 1j * omega * feedback


def follower_input_capacitance_f(card, bias, vbc_v, load_ohm, frequency_hz=10e9):
    """Base capacitance (F) of an emitter follower into load_ohm, at a frequency well below its fT."""
    omega = 2 * math.pi * frequency_hz
    return follower_input_admittance_s(card, bias, vbc_v, load_ohm, frequency_hz).imag / omega


def if_pole_ghz(load_ohm, capacitance_f):
    """Pole (GHz) of a load resistor and the capacitance at its node."""
    return 1e-9 / (2 * math.pi * positive("load (ohm)", load_ohm) * positive("load capacitance (F)", capacitance_f))


def load_node(core, corner=None):
    """One IF load node: its voltage, an upper-quad device carrying its pair's whole current, the follower."""
    quad_card = hbt(core.quad_nx, corner)
    follower_card = hbt(core.follower_nx, corner)
    upper = headroom(core, corner, 0.0).vce["upper quad"]
    return {
        "load_v": corner_vdd_v(corner) - core.load_ohm * core.rf_device_ma * 1e-3,
        "quad": (quad_card, hbt_bias(quad_card, 2 * core.quad_ma, upper)),
        "follower": (follower_card, hbt_bias(follower_card, core.follower_ma, core.follower_vce_v)),
    }


def quad_collectors_f(core, node, frequency_hz=0.0):
    """The two upper-quad collectors at a load node with the LO held static, one device on, one off."""
    card, on = node["quad"]
    off = replace(on, collector_a=0.0)
    vbc = core.lo_q_bias_v - node["load_v"]
    return sum(collector_capacitance_f(card, bias, vbc, -node["load_v"], frequency_hz) for bias in (on, off))


def follower_vbc_v(core, node):
    return node["follower"][1].vbe_v - core.follower_vce_v


def load_capacitance(core, corner=None):
    """Capacitance (F) at one IF load node by part: two upper-quad collectors, the follower's
    base and the wiring."""
    node = load_node(core, corner)
    card, follower = node["follower"]
    return {
        "upper quad collectors": quad_collectors_f(core, node),
        "follower base": follower_input_capacitance_f(card, follower, follower_vbc_v(core, node),
                                                      core.follower_load_ohm),
        "wiring": core.wiring_f,
    }


def load_impedance_ohm(core, corner, frequency_hz, node=None):
    """Impedance (complex, ohm) of one IF load node: R_L, the quad collectors, the follower, the wiring."""
    node = node or load_node(core, corner)
    card, follower = node["follower"]
    omega = 2 * math.pi * frequency_hz
    admittance = (1 / core.load_ohm + 1j * omega * (quad_collectors_f(core, node, frequency_hz) + core.wiring_f)
                  + follower_input_admittance_s(card, follower, follower_vbc_v(core, node), core.follower_load_ohm,
                                                frequency_hz))
    return 1 / admittance


def if_pole(core, corner=None):
    """IF pole (GHz): where the load node's impedance falls 3 dB below its low-frequency value."""
    node = load_node(core, corner)
    reference = abs(load_impedance_ohm(core, corner, 1e6, node))

    def excess(frequency_hz):
        return abs(load_impedance_ohm(core, corner, frequency_hz, node)) - reference / math.sqrt(2)

    if excess(2e12) > 0:
        raise ValueError("the load node does not fall 3 dB below 2 THz")
    return optimize.brentq(excess, 1e6, 2e12, xtol=1e3) / 1e9


# headroom

def refusals(vce_by_device, tail_vds_v, tail_vdsat_v):
    """Reasons to refuse a stack: smallest HBT VCE below 0.5 V, largest above 1.4 V, tail VDS
    less than 0.1 V above VDSAT. An empty list accepts it."""
    if not vce_by_device:
        raise ValueError("no HBT VCE given")
    vce = {device: finite(f"VCE of {device} (V)", value) for device, value in vce_by_device.items()}
    vds = finite("tail VDS (V)", tail_vds_v)
    vdsat = finite("tail VDSAT (V)", tail_vdsat_v)
    reasons = []
    low = min(vce, key=vce.get)
    high = max(vce, key=vce.get)
    if vce[low] < VCE_MIN_V - ROUNDING_V:
        reasons.append(f"smallest VCE {vce[low]:.3f} V ({low}) is below {VCE_MIN_V} V")
    if vce[high] > VCE_MAX_V + ROUNDING_V:
        reasons.append(f"largest VCE {vce[high]:.3f} V ({high}) exceeds {VCE_MAX_V} V")
    if vds - vdsat < TAIL_MARGIN_V - ROUNDING_V:
        reasons.append(f"tail VDS {vds:.3f} V is {vds - vdsat:.3f} V above VDSAT {vdsat:.3f} V, "
                       f"less than {TAIL_MARGIN_V} V")
    return reasons


@dataclass(frozen=True)
class Headroom:
    corner: str
    nodes: tuple
    vce: dict
    vbe: dict
    tail_vds_v: float
    tail_vdsat_v: float
    reasons: tuple

    @property
    def accepted(self):
        return not self.reasons

    @property
    def verdict(self):
        return "accepted" if self.accepted else "refused: " + "; ".join(self.reasons)

    def node(self, name):
        return dict(self.nodes)[name]


def headroom(core, corner=None, tail_vdsat_v=None, tail_ma_value=None):
    """Node budget (V) of the stack at one corner, with the refusal rules. tail_vdsat_v is the
    tail's VDSAT (V) at this corner, a number or a function of the corner. A tail current other
    than the core's moves the stack, while the VBE replica stays at the core's RF device current."""
    corner = corner or {}
    if callable(tail_vdsat_v):
        tail_vdsat_v = tail_vdsat_v(corner)
    vdsat = finite("tail VDSAT (V)", tail_vdsat_v)
    tail = core.tail_ma if tail_ma_value is None else positive("tail current (mA)", tail_ma_value)
    rf_ma, quad_ma = tail / 2, tail / 4
    rf_card, quad_card = hbt(core.rf_nx, corner), hbt(core.quad_nx, corner)
    load = corner_vdd_v(corner) - core.load_ohm * rf_ma * 1e-3

    # VBE and VCE settle together through self-heating
    vce = {"upper quad": 0.9, "lower quad": 0.75, "RF pair": 0.75}
    for _ in range(4):
        vbe = {"upper quad": hbt_bias(quad_card, quad_ma, vce["upper quad"]).vbe_v,
               "lower quad": hbt_bias(quad_card, quad_ma, vce["lower quad"]).vbe_v,
               "RF pair": hbt_bias(rf_card, rf_ma, vce["RF pair"]).vbe_v}
        rf_base = core.rf_base_v
        if rf_base is None:
            replica = hbt_bias(rf_card, core.rf_device_ma, vbe["RF pair"])
            rf_base = core.tail_drain_v + core.emitter_ohm * core.rf_device_ma * 1e-3 + replica.vbe_v
        upper_emitter = core.lo_q_bias_v - vbe["upper quad"]
        lower_emitter = core.lo_i_bias_v - vbe["lower quad"]
        rf_emitter = rf_base - vbe["RF pair"]
        vce = {"upper quad": load - upper_emitter, "lower quad": upper_emitter - lower_emitter,
               "RF pair": lower_emitter - rf_emitter}
    vce["follower"] = core.follower_vce_v
    drain = rf_emitter - core.emitter_ohm * rf_ma * 1e-3
    nodes = (
        ("IF load nodes", load),
        ("upper quad base", core.lo_q_bias_v),
        ("upper quad emitters", upper_emitter),
        ("lower quad base", core.lo_i_bias_v),
        ("lower quad emitters", lower_emitter),
        ("RF pair base", rf_base),
        ("RF pair emitters", rf_emitter),
        ("tail drain", drain),
    )
    return Headroom(corner.get("name", "typical"), nodes, vce, vbe, drain, vdsat,
                    tuple(refusals(vce, drain, vdsat)))


def operating_range(corners, temps_c=(-40, 85), supplies_v=(3.135, 3.465)):
    """Each corner as it stands and at every crossing of the temperature and supply limits."""
    expanded = []
    for corner in corners:
        expanded.append(dict(corner))
        for temp in temps_c:
            for vdd in supplies_v:
                expanded.append(dict(corner, name=f"{corner.get('name', 'corner')}@{temp:g}C/{vdd:g}V",
                                     temp=temp, vdd=vdd))
    return expanded


def headroom_table(core, corners, tail_vdsat_v):
    """Headroom at every corner, and the verdict: refused when any corner refuses."""
    rows = [headroom(core, corner, tail_vdsat_v) for corner in corners]
    refused = [f"{row.corner}: {reason}" for row in rows for reason in row.reasons]
    return rows, ("accepted" if not refused else "refused: " + "; ".join(refused))


# start-up

def sequencer_ns(wait_cycles, clock_mhz):
    """(N + 2) T_clk (ns): the sequencer's wait and two cycles of synchronisation."""
    cycles = nonnegative("wait cycles N", wait_cycles)
    if cycles != int(cycles):
        raise ValueError(f"wait cycles N must be a whole number, got {wait_cycles!r}")
    return (cycles + 2) * 1e3 / positive("clock (MHz)", clock_mhz)


def startup_ns(wait_cycles, clock_mhz, t_ref_ns, tau_leg_ns):
    """Start-up time (ns): (N + 2) T_clk + t_ref + 6.6 tau_leg."""
    return (sequencer_ns(wait_cycles, clock_mhz) + nonnegative("t_ref (ns)", t_ref_ns)
            + SETTLE_TIME_CONSTANTS * nonnegative("tau_leg (ns)", tau_leg_ns))


def largest_tau_leg_ns(budget_ns, wait_cycles, clock_mhz, t_ref_ns):
    """Largest leg time constant (ns) that still settles within the start-up budget."""
    left = (positive("budget (ns)", budget_ns) - sequencer_ns(wait_cycles, clock_mhz)
            - nonnegative("t_ref (ns)", t_ref_ns))
    if left <= 0:
        raise ValueError(f"the sequencer and the reference spend the whole {budget_ns:g} ns budget")
    return left / SETTLE_TIME_CONSTANTS


# the core at one corner

def predict(core, corner=None, lo_peak_v=0.2, input_ohm=100.0, compression=True):
    """Predicted figures of the core at one corner. Compression is the slow one, so it can be left out."""
    corner = corner or {}
    budget = headroom(core, corner, 0.0)
    ideal = voltage_gain_db(core.load_ohm, core.rf_device_ma, core.rf_nx, core.emitter_ohm, corner,
                            vce_v=budget.vce["RF pair"])
    switching = switching_loss_db(lo_peak_v, core.quad_ma, core.quad_nx, corner)
    follower = follower_loss_db(core.follower_nx, core.follower_ma, core.follower_load_ohm, corner,
                                vce_v=core.follower_vce_v)
    figures = {
        "tail_ma": core.tail_ma,
        "gain_at_loads_db": ideal,
        "switching_loss_db": switching,
        "follower_loss_db": follower,
        "voltage_gain_db": ideal - switching - follower,
        "load_capacitance_ff": 1e15 * sum(load_capacitance(core, corner).values()),
        "if_pole_ghz": if_pole(core, corner),
    }
    if compression:
        limit = input_compression(core.tail_ma, core.rf_nx, core.emitter_ohm, 10 ** ((ideal - switching) / 20),
                                  core.follower_nx, core.follower_ma, core.follower_load_ohm, input_ohm, corner)
        figures["ip1db_dbm"] = limit.dbm
        figures["ip1db_limited_by"] = limit.limited_by
    return figures
