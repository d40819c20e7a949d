import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from scipy import optimize

from . import headroom as stack
from . import kit
from .hbt import (device_vbe_v, depletion_factor, hbt, hbt_bias, scaled_capacitances, small_signal,
                  thermal_voltage_v)
from .inputs import db, device_count, finite, nonnegative, positive


# candidate core

@dataclass(frozen=True)
class Core:
    """A candidate mixer core: sizes, currents and bias voltages. The RF pair runs at density_share
    of the peak-fT density. rf_base_v None takes the RF base from a VBE replica that puts the tail
    drain at tail_drain_v."""

    rf_nx: int = 1
    density_ma: float = 2.5
    density_share: float = 1.0
    emitter_ohm: float = 20.0
    load_ohm: float = 200.0
    quad_nx: int = 1
    follower_nx: int = 4
    follower_ma: float = 3.0
    follower_vce_v: float = 1.0
    follower_load_ohm: float = 50.0
    lo_q_bias_v: float = 2.90
    lo_i_bias_v: float = 2.15
    tail_drain_v: float = 0.35
    rf_base_v: float = None
    wiring_f: float = 0.0

    def __post_init__(self):
        for name in ("rf_nx", "quad_nx", "follower_nx"):
            device_count(name, getattr(self, name))
        for name in ("density_ma", "density_share", "load_ohm", "follower_ma", "follower_vce_v", "follower_load_ohm",
                     "lo_q_bias_v", "lo_i_bias_v", "tail_drain_v"):
            positive(name, getattr(self, name))
        for name in ("emitter_ohm", "wiring_f"):
            nonnegative(name, getattr(self, name))
        if self.rf_base_v is not None:
            positive("rf_base_v", self.rf_base_v)

    @property
    def tail_ma(self):
        return tail_ma(self.density_ma * self.density_share, self.rf_nx)

    @property
    def rf_device_ma(self):
        return self.tail_ma / 2

    @property
    def quad_ma(self):
        return self.tail_ma / 4


# tail current

def tail_ma(density_ma, rf_nx):
    """Tail current (mA) of an RF pair of two npn13G2 of Nx each at the peak-fT density (mA per Nx = 1)."""
    return 2 * device_count("RF pair Nx", rf_nx) * positive("density (mA per Nx)", density_ma)


# gain at the loads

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


def voltage_gain_db(load_ohm, device_ma, rf_nx, emitter_ohm=0.0, corner=kit.TYPICAL, gm="model", vce_v=0.75):
    """Ideal-switching voltage gain at the loads (dB), with gm and re of the kit's model."""
    gm_s, re_ohm = small_signal(device_ma, rf_nx, corner, gm, vce_v)
    return db(voltage_gain(load_ohm, device_ma, re_ohm, emitter_ohm, kit.corner(corner).temp, gm_s))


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


def switching_loss_db(lo_peak_v, quad_ma, quad_nx, corner=kit.TYPICAL, samples=1024):
    """Loss (dB, positive) of the 2 * LO component of the two quads' steering product, driven by
    A cos and A sin with A = lo_peak_v per side at the bases, against sign(cos) * sign(sin)
    (4/pi); quad_ma per device at rest. Quasi-static: charging the devices at 46 GHz adds to it."""
    amplitude = positive("LO swing per side (V)", lo_peak_v)
    quad_ma = positive("quad current per device (mA)", quad_ma)
    return _switching_loss_db(amplitude, quad_ma, quad_nx, kit.corner(corner), samples, str(kit.models_dir()))


# A search asks for the same few quad currents many times, so each answer is kept.
@lru_cache(maxsize=4096)
def _switching_loss_db(amplitude, quad_ma, quad_nx, corner, samples, models):
    card = hbt(quad_nx, corner)
    temp = hbt_bias(card, quad_ma, 0.9).device_temp_c
    phase = 2 * np.pi * np.arange(samples) / samples
    pair = 2 * quad_ma * 1e-3
    product = (incremental_steering(2 * amplitude * np.cos(phase), pair, card, temp)
               * incremental_steering(2 * amplitude * np.sin(phase), pair, card, temp))
    return -db(harmonic(product, 2) / (4 / math.pi))


# follower

def follower_loss_db(nx, follower_ma, load_ohm=50.0, corner=kit.TYPICAL, gm="model", vce_v=1.0):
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


def follower_compression(nx, follower_ma, load_ohm=50.0, corner=kit.TYPICAL):
    """Cut-off of a follower into its AC-coupled load, the current it can sink (peak volts per side
    and dBm into the differential load), and its output and base swing at 1 dB compression."""
    clip = positive("follower current (mA)", follower_ma) * 1e-3 * positive("follower load (ohm)", load_ohm)
    gain = follower_gain(nx, follower_ma, load_ohm, corner)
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


def pair_gain(pair_ma, nx, emitter_ohm=0.0, corner=kit.TYPICAL, samples=256):
    """Fundamental gain (A of difference current per V of differential input peak) of a
    degenerated pair, as a function of the input peak."""
    pair_a = positive("RF pair tail (mA)", pair_ma) * 1e-3
    emitter_ohm = nonnegative("R_E (ohm)", emitter_ohm)
    card = hbt(nx, corner)
    temp = hbt_bias(card, pair_ma / 2, 0.75).device_temp_c
    phase = 2 * np.pi * np.arange(samples) / samples

    def gain(amplitude):
        return harmonic(steering(amplitude * np.cos(phase), pair_a, card, temp, emitter_ohm), 1) / amplitude

    return gain


def pair_compression_v(pair_ma, nx, emitter_ohm=0.0, corner=kit.TYPICAL, samples=256):
    """Differential input peak (V) where a degenerated pair's output fundamental is 1 dB compressed."""
    return compression_point(pair_gain(pair_ma, nx, emitter_ohm, corner, samples), 1e-4)


def follower_gain(nx, follower_ma, load_ohm=50.0, corner=kit.TYPICAL):
    """Fundamental gain of an AC-coupled follower into load_ohm, as a function of its base peak (V)."""
    follower_a = positive("follower current (mA)", follower_ma) * 1e-3
    load_ohm = positive("follower load (ohm)", load_ohm)
    card = hbt(nx, corner)
    temp = hbt_bias(card, follower_ma, 1.0).device_temp_c

    def gain(amplitude):
        return harmonic(follower_response(amplitude, follower_a, load_ohm, card, temp), 1) / amplitude

    return gain


@dataclass(frozen=True)
class InputCompression:
    rf_pair_dbm: float
    follower_dbm: float
    chain_dbm: float

    @property
    def dbm(self):
        return self.chain_dbm

    @property
    def limited_by(self):
        return "RF pair" if self.rf_pair_dbm <= self.follower_dbm else "followers"


def chain_compression_v(pair, follower, gain_at_loads, start_v=1e-4):
    """Differential input peak (V) where the chain compresses by 1 dB: the pair's compression and
    the followers' at the base swing that the compressed pair leaves them add in dB at every
    drive level. Adding the two stages' 1 dB powers inversely, as for soft third-order stages,
    read 1.3 dB low against the p1db bench on the core signed at commit c2d5f1e, because a
    follower holds its gain until its current runs out."""
    pair_small = pair(start_v)
    follower_small = follower(start_v * gain_at_loads / 2)

    def gain(amplitude):
        share = pair(amplitude) / pair_small
        return share * follower(amplitude * gain_at_loads * share / 2) / follower_small

    return compression_point(gain, start_v)


def input_compression(tail_ma_value, rf_nx, emitter_ohm, gain_at_loads, follower_nx, follower_ma,
                      follower_load_ohm=50.0, input_ohm=100.0, corner=kit.TYPICAL):
    """Input 1 dB compression (dBm available from a 100 ohm differential source) of the chain, and
    of the RF pair and the followers alone, the followers' limit referred to the input through
    gain_at_loads (linear, differential, switching loss included). input_ohm is the differential
    input impedance; the matched 100 ohm by default, about 138 - 426j ohm for the RF pair's bases
    at 94 GHz, which puts the same base swing 5 to 6 dB lower in available power."""
    gain_at_loads = positive("gain at the loads", gain_at_loads)
    pair = pair_gain(tail_ma_value, rf_nx, emitter_ohm, corner)
    follower = follower_compression(follower_nx, follower_ma, follower_load_ohm, corner)
    follower_input = 2 * follower.input_peak_v / gain_at_loads
    chain = chain_compression_v(pair, follower_gain(follower_nx, follower_ma, follower_load_ohm, corner), gain_at_loads)
    return InputCompression(available_dbm(compression_point(pair, 1e-4), input_ohm),
                            available_dbm(follower_input, input_ohm), available_dbm(chain, input_ohm))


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


def load_node(core, corner=kit.TYPICAL):
    """One IF load node: its voltage, an upper-quad device carrying its pair's whole current, the follower."""
    quad_card = hbt(core.quad_nx, corner)
    follower_card = hbt(core.follower_nx, corner)
    budget = stack.headroom(core, corner)
    upper = budget.vce["upper quad"]
    return {
        "load_v": kit.corner(corner).vdd - core.load_ohm * core.rf_device_ma * 1e-3,
        "lo_q_v": budget.node("upper quad base"),
        "quad": (quad_card, hbt_bias(quad_card, 2 * core.quad_ma, upper)),
        "follower": (follower_card, hbt_bias(follower_card, core.follower_ma, core.follower_vce_v)),
    }


def quad_collectors_f(core, node, frequency_hz=0.0):
    """The two upper-quad collectors at a load node with the LO held static, one device on, one off."""
    card, on = node["quad"]
    off = replace(on, collector_a=0.0)
    vbc = node["lo_q_v"] - node["load_v"]
    return sum(collector_capacitance_f(card, bias, vbc, -node["load_v"], frequency_hz) for bias in (on, off))


def follower_vbc_v(core, node):
    return node["follower"][1].vbe_v - core.follower_vce_v


def load_capacitance(core, corner=kit.TYPICAL):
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


def if_pole(core, corner=kit.TYPICAL):
    """IF pole (GHz): where the load node's impedance falls 3 dB below its low-frequency value."""
    node = load_node(core, corner)
    reference = abs(load_impedance_ohm(core, corner, 1e6, node))

    def excess(frequency_hz):
        return abs(load_impedance_ohm(core, corner, frequency_hz, node)) - reference / math.sqrt(2)

    if excess(2e12) > 0:
        raise ValueError("the load node does not fall 3 dB below 2 THz")
    return optimize.brentq(excess, 1e6, 2e12, xtol=1e3) / 1e9


# the core at one corner

# RF input

def rf_input_ohm(core, corner=kit.TYPICAL, rf_hz=94e9, block_f=0.0, feed_ohm=math.inf):
    """Differential input impedance (complex, ohm) of the RF pair at rf_hz: each base as a
    degenerated stage with its collector at the low impedance of the quad emitters, fed through
    block_f in series and loaded by feed_ohm to AC ground."""
    card = hbt(core.rf_nx, corner)
    budget = stack.headroom(core, corner)
    bias = hbt_bias(card, core.rf_device_ma, budget.vce["RF pair"])
    base = follower_input_admittance_s(card, bias, bias.vbe_v - budget.vce["RF pair"], core.emitter_ohm, rf_hz)
    side = 1 / (base + 1 / feed_ohm)
    if block_f > 0:
        side += 1 / (2j * math.pi * rf_hz * block_f)
    return 2 * side


def transducer_db(voltage_gain_db_value, input_ohm, source_ohm=100.0):
    """Transducer gain (dB) of a stage of differential voltage gain from the input pins, driven from
    a source of source_ohm: P_out / P_available = 4 G^2 |Z_in / (Z_in + R_s)|^2 for equal loads."""
    return voltage_gain_db_value + db(2 * abs(input_ohm / (input_ohm + source_ohm)))


def predict(core, corner=kit.TYPICAL, lo_peak_v=0.2, input_ohm=100.0, compression=True):
    """Predicted figures of the core at one corner. input_ohm is the differential RF input, which
    sets the transducer gain and the available power at compression. Compression is the slow
    one, so it can be left out."""
    budget = stack.headroom(core, corner)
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
        "transducer_gain_db": transducer_db(ideal - switching - follower, input_ohm),
        "load_capacitance_ff": 1e15 * sum(load_capacitance(core, corner).values()),
        "if_pole_ghz": if_pole(core, corner),
    }
    if compression:
        figures.update(compression_figures(core, corner, ideal - switching, input_ohm))
    return figures


def compression_figures(core, corner, gain_at_loads_db, input_ohm=100.0):
    """Input 1 dB compression of the core (dBm) and the stage that sets it."""
    limit = input_compression(core.tail_ma, core.rf_nx, core.emitter_ohm, 10 ** (gain_at_loads_db / 20),
                              core.follower_nx, core.follower_ma, core.follower_load_ohm, input_ohm, corner)
    return {"ip1db_dbm": limit.dbm, "ip1db_limited_by": limit.limited_by}
