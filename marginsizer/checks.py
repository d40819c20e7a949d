import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import headroom as stack
from . import bias, cells, kit, mixer, simulate, specification
from .errors import InputError
from .hbt import vbe_v
from .inputs import db
from .wrdata import read_columns, read_wrdata

BENCHES = {
    "tail": "benches/check_tail.sp",
    "pole": "benches/check_pole.sp",
    "gain": "benches/check_gain.sp",
    "stack": "benches/check_stack.sp",
    "switch": "benches/check_switch.sp",
}

LO_STATIC_V = 0.15
SLOW_LO_HZ = 1e9
IMBALANCE = 0.1

# analysed LO periods of the switching runs, after two to settle, and points per period
SWITCH_PERIODS = 4
SWITCH_POINTS = 400

# tail mirror of the stack check, as drawn in shm_core: reference at one unit, output at tail_ratio units
TAIL_DEVICE = {"tail_w": f"{cells.MIRROR_UNIT['w_um']:g}u", "tail_l": f"{cells.MIRROR_UNIT['l_um']:g}u",
               "tail_ng": cells.MIRROR_UNIT["ng"], "tail_ratio": cells.TAIL_RATIO}
TAIL_GATE_GUESS_V = 0.85


@dataclass(frozen=True)
class Tolerance:
    value: float
    relative: bool = False
    unit: str = ""

    def allows(self, error):
        return abs(error) <= self.value

    def __str__(self):
        return f"{self.value:g} %" if self.relative else f"{self.value:g} {self.unit}".rstrip()


class Row(NamedTuple):
    name: str
    predicted: float
    simulated: float
    unit: str
    error: float
    tolerance: Tolerance
    passed: bool


def compare(name, predicted, simulated, unit, tolerance):
    if tolerance.relative:
        if simulated == 0:
            raise InputError(name, "simulated value is zero, so no relative error can be taken")
        error = 100 * (predicted - simulated) / simulated
    else:
        error = predicted - simulated
    return Row(name, predicted, simulated, unit, error, tolerance, tolerance.allows(error))


def deck(kind, corner, values, guesses=None, control=""):
    corner = kit.corner(corner)
    body = simulate.bench_body(BENCHES[kind]) + control
    title = f"check_{kind} at {corner.name}"
    start = ""
    if guesses:
        start = ".nodeset " + " ".join(f"v({node})={volts:.4f}" for node, volts in guesses.items()) + "\n"
    return simulate.deck_text(title, simulate.corner_header(corner), [], simulate.parameters(values) + start + body)


def stack_guesses(core, corner):
    """Node voltages of the stack from the budget, to start ngspice's operating point near the answer."""
    node = stack.headroom(core, corner).node
    emitter = node("RF pair emitters")
    return {"lp": node("IF load nodes"), "ln": node("IF load nodes"), "x1": node("upper quad emitters"),
            "x2": node("upper quad emitters"), "y1": node("lower quad emitters"), "y2": node("lower quad emitters"),
            "rb": node("RF pair base"), "e1": emitter, "e2": emitter, "rre": emitter, "t": node("tail drain"),
            "td": node("tail drain"), "g": TAIL_GATE_GUESS_V}


def figure(run, name):
    if name not in run.figures:
        raise InputError(run.folder / f"{run.name}.log", f"ngspice printed no {name}")
    return run.figures[name]


# deck parameters from the core

def core_values(core, corner):
    budget = stack.headroom(core, corner)
    follower = vbe_v(core.follower_ma, core.follower_nx, corner, core.follower_vce_v)
    load = budget.node("IF load nodes")
    return {
        "rf_nx": core.rf_nx, "rf_ma": core.rf_device_ma, "tail_ma": core.tail_ma,
        # ngspice cannot solve the stack with a resistor of zero, so no degeneration is drawn as 1 mohm
        "emitter_ohm": max(core.emitter_ohm, 1e-3), "load_ohm": core.load_ohm, "load_v": round(load, 6),
        "quad_nx": core.quad_nx, "quad_ma": core.quad_ma,
        "follower_nx": core.follower_nx, "follower_ma": core.follower_ma,
        "follower_load_ohm": core.follower_load_ohm,
        "follower_collector": round(load - follower + core.follower_vce_v, 6),
        "lo_q": core.lo_q_bias_v, "lo_i": core.lo_i_bias_v, "lo_static": LO_STATIC_V,
        "tail_drain": core.tail_drain_v, "wiring_f": core.wiring_f, "rf_base": round(budget.node("RF pair base"), 6),
        "lower_emitter": round(budget.node("lower quad emitters"), 6),
    }


def switch_control(lo_hz):
    period = 1 / lo_hz
    return (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {period / SWITCH_POINTS:.10g} {(2 + SWITCH_PERIODS) * period:.10g} {2 * period:.10g}\n"
            "linearize\nlet difference = i(vp)-i(vn)\nwrdata switch.data difference\n.endc\n")


def switching_loss_simulated_db(path, core):
    columns = read_columns(path)
    count = SWITCH_PERIODS * SWITCH_POINTS
    if "difference" not in columns or len(columns["difference"]) < count:
        raise InputError(path, f"expected {count} points of difference")
    ideal = 2 * core.rf_device_ma * 1e-3 * IMBALANCE * 4 / math.pi
    return -db(mixer.harmonic(columns["difference"][:count], 2 * SWITCH_PERIODS) / ideal)


def pole_ghz(path):
    """-3 dB frequency of the load node's impedance, by log-linear interpolation."""
    data = read_wrdata(path)
    if "v(ld)" not in data[0]:
        raise InputError(path, "no v(ld) column", 1)
    reference = abs(data[0]["v(ld)"])
    previous = None
    for point in data:
        level = 20 * math.log10(abs(point["v(ld)"]) / reference)
        if level <= -3 and previous is not None:
            low_f, low_level = previous
            fraction = (-3 - low_level) / (level - low_level)
            return math.exp(math.log(low_f) + fraction * (math.log(point["frequency"]) - math.log(low_f))) / 1e9
        previous = (point["frequency"], level)
    raise InputError(path, f"the load node never falls 3 dB below {data[0]['frequency']:g} Hz")


def check_rows(core, corner, runs, lo_peak_v, lo_hz):
    corner = kit.corner(corner)
    name = corner.name
    tail, pole, gain, stack_run, slow, fast = runs
    rows = [
        compare(f"tail current, {name}", core.tail_ma, figure(tail, "tail_ma"), "mA", Tolerance(10, relative=True)),
        compare(f"IF pole, {name}", mixer.if_pole(core, corner), pole_ghz(pole.folder / "pole.data"), "GHz",
                Tolerance(10, relative=True)),
    ]

    budget = stack.headroom(core, corner)
    static_gain = figure(gain, "static_gain_db") + db(2 / math.pi)
    for label, gm in (("", "model"), (", gm = Ic/VT", "ideal")):
        predicted = (mixer.voltage_gain_db(core.load_ohm, core.rf_device_ma, core.rf_nx, core.emitter_ohm, corner,
                                           gm, budget.vce["RF pair"])
                     - mixer.follower_loss_db(core.follower_nx, core.follower_ma, core.follower_load_ohm, corner,
                                              gm, core.follower_vce_v))
        rows.append(compare(f"gain with follower{label}, {name}", predicted, static_gain, "dB",
                            Tolerance(1.5, unit="dB")))

    loss = mixer.switching_loss_db(lo_peak_v, core.quad_ma, core.quad_nx, corner)
    rows += [
        compare(f"switching loss, LO at 1 GHz, {name}", loss,
                switching_loss_simulated_db(slow.folder / "switch.data", core), "dB", Tolerance(0.5, unit="dB")),
        compare(f"switching loss, LO at {lo_hz / 1e9:g} GHz, {name}", loss,
                switching_loss_simulated_db(fast.folder / "switch.data", core), "dB", Tolerance(1, unit="dB")),
    ]

    # budget at the tail current and VDSAT that the mirror gives
    vdsat = figure(stack_run, "tail_vdsat_v")
    budget = stack.headroom(core, corner, tail_ma_value=figure(stack_run, "tail_ma"))
    vbe = Tolerance(5, unit="mV")
    for device, figure_name in (("RF pair", "vbe_rf_v"), ("lower quad", "vbe_lower_v"), ("upper quad", "vbe_upper_v")):
        rows.append(compare(f"VBE {device}, {name}", 1e3 * budget.vbe[device], 1e3 * figure(stack_run, figure_name),
                            "mV", vbe))
    simulated = {"upper quad": figure(stack_run, "vce_upper_v"), "lower quad": figure(stack_run, "vce_lower_v"),
                 "RF pair": figure(stack_run, "vce_rf_v")}
    predicted = {device: budget.vce[device] for device in simulated}
    node = Tolerance(10, unit="mV")
    rows += [
        compare(f"smallest stack VCE, {name}", 1e3 * min(predicted.values()), 1e3 * min(simulated.values()),
                "mV", node),
        compare(f"largest stack VCE, {name}", 1e3 * max(predicted.values()), 1e3 * max(simulated.values()),
                "mV", node),
        compare(f"tail drain above VDSAT, {name}", 1e3 * (budget.tail_vds_v - vdsat),
                1e3 * (figure(stack_run, "tail_drain_v") - vdsat), "mV", node),
    ]
    return rows


KINDS = ("tail", "pole", "gain", "stack", "slow", "fast")


def corner_decks(core, corner, lo_peak_v, lo_hz, kinds=KINDS):
    values = core_values(core, corner)
    switch = dict(values, lo_amp=lo_peak_v, imbalance=IMBALANCE)
    builders = {
        "tail": lambda: deck("tail", corner, values),
        "pole": lambda: deck("pole", corner, values),
        "gain": lambda: deck("gain", corner, values),
        "stack": lambda: deck("stack", corner, dict(values, **TAIL_DEVICE), stack_guesses(core, corner)),
        "slow": lambda: deck("switch", corner, dict(switch, lo_hz=SLOW_LO_HZ), control=switch_control(SLOW_LO_HZ)),
        "fast": lambda: deck("switch", corner, dict(switch, lo_hz=lo_hz), control=switch_control(lo_hz)),
    }
    return {kind: builders[kind]() for kind in kinds}


def simulate_corners(core, corners, workdir, lo_peak_v, lo_hz, workers=4, kinds=KINDS):
    """The small circuits of a core at each corner; one dict of runs by kind for each corner."""
    if not corners:
        raise InputError("corners", "no corner to check")
    workdir = Path(workdir)
    jobs = []
    for corner in map(kit.corner, corners):
        for kind, text in corner_decks(core, corner, lo_peak_v, lo_hz, kinds).items():
            jobs.append((text, workdir / corner.name / kind, f"check_{kind}"))
    runs = iter(simulate.run_many(jobs, workers=workers))
    return [{kind: next(runs) for kind in kinds} for _ in corners]


def run_checks(workdir, core=None, corners=None, lo_peak_v=0.2, lo_hz=46e9, workers=4):
    """Each mixer equation against a small circuit of the kit's devices, at every corner."""
    core = core or mixer.Core()
    corners = corners if corners is not None else specification.corners()
    rows = []
    for corner, runs in zip(corners, simulate_corners(core, corners, workdir, lo_peak_v, lo_hz, workers)):
        rows += check_rows(core, corner, [runs[kind] for kind in KINDS], lo_peak_v, lo_hz)
    return rows


def format_table(rows):
    header = ("check", "predicted", "simulated", "unit", "error", "tolerance", "")
    lines = [[row.name, f"{row.predicted:.4g}", f"{row.simulated:.4g}", row.unit,
              f"{row.error:+.2f}" + (" %" if row.tolerance.relative else f" {row.tolerance.unit}".rstrip()),
              str(row.tolerance), "pass" if row.passed else "FAIL"] for row in rows]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    text = []
    for fields in [header, ["-" * width for width in widths], *lines]:
        text.append("  ".join(str(cell).ljust(width) for cell, width in zip(fields, widths)).rstrip())
    return "\n".join(text) + "\n"


# bias block

BIAS_BENCH = "benches/check_bias.sp"
BIAS_BAND = 0.01


def leg_settle_ns(path):
    """Time (ns) from the EN_TAIL edge until the tail current stays within 1 % of its final value."""
    columns = read_columns(path)
    missing = [name for name in ("time", "en_tail", "itail", "final") if name not in columns]
    if missing:
        raise InputError(path, f"no {', '.join(missing)} column")
    time_s, enable = np.asarray(columns["time"]), np.asarray(columns["en_tail"])
    current, final = np.asarray(columns["itail"]), columns["final"][0]
    if max(columns["final"]) != min(columns["final"]):
        raise InputError(path, f"final changes between rows (from {min(columns['final']):g} to "
                               f"{max(columns['final']):g} A), so the record is not of one run")
    if final <= 0:
        raise InputError(path, "the operating point carries no tail current")
    rising = np.nonzero(enable > enable.max() / 2)[0]
    if enable.max() <= 1.0 or not len(rising) or rising[0] == 0:
        raise InputError(path, "en_tail never rises")
    edge = time_s[rising[0]]
    outside = np.nonzero(np.abs(current - final) > BIAS_BAND * final)[0]
    if not len(outside):
        raise InputError(path, "the tail current is within 1 % from the start")
    last = outside[-1]
    if last == len(current) - 1:
        raise InputError(path, "the tail current never settles within the window")
    before, after = abs(current[last] - final), abs(current[last + 1] - final)
    fraction = (before - BIAS_BAND * final) / (before - after)
    return 1e9 * (time_s[last] + fraction * (time_s[last + 1] - time_s[last]) - edge)


def bias_values(core, corner):
    corner = kit.corner(corner)
    budget = stack.headroom(core, corner)
    base = bias.quad_base_a(core, corner)
    unit = cells.FOLLOWER_UNIT
    return {"tail_drain": round(budget.tail_vds_v, 6), "tail_units": cells.TAIL_RATIO,
            "follower_units": cells.follower_units(core), "follower_w": f"{unit['w_um']:g}u",
            "follower_l": f"{unit['l_um']:g}u", "follower_ng": unit["ng"], "base_upper": f"{base:.6g}",
            "base_lower": f"{base:.6g}"}


def bias_rows(cell, core, corners, workdir, netlist_path):
    """Each bias block equation against bias_dist driving the core's mirror devices, at every corner."""
    workdir = Path(workdir)
    jobs = []
    for corner in map(kit.corner, corners):
        text = simulate.deck_text(f"check_bias at {corner.name}", simulate.corner_header(corner), [netlist_path],
                                  simulate.bench_body(BIAS_BENCH), bias_values(core, corner))
        jobs.append((text, workdir / corner.name / "bias", "check_bias"))
    rows = []
    current = Tolerance(10, relative=True)
    level = Tolerance(30, unit="mV")
    for corner, run in zip(map(kit.corner, corners), simulate.run_many(jobs)):
        name = corner.name
        predicted = bias.predict(cell, core, corner, workdir / "threshold")
        margins = bias.leg_margins(cell, core, corner, workdir / "legs")
        rows += [
            compare(f"reference current, {name}", predicted.reference_ua, figure(run, "reference_ua"), "uA", current),
            compare(f"tail leg, {name}", predicted.tail_ma, figure(run, "tail_ma"), "mA", current),
            compare(f"follower leg, {name}", predicted.follower_ma, figure(run, "follower_ma"), "mA", current),
            compare(f"LNA leg, {name}", predicted.lna_ua, figure(run, "lna_ua"), "uA", current),
            compare(f"VRFB, {name}", 1e3 * predicted.vrfb_v, 1e3 * figure(run, "vrfb_v"), "mV", level),
            compare(f"LO_Q bias, {name}", 1e3 * predicted.loq_v, 1e3 * figure(run, "loq_v"), "mV", level),
            compare(f"LO_I bias, {name}", 1e3 * predicted.loi_v, 1e3 * figure(run, "loi_v"), "mV", level),
            *(compare(f"{device} above VDSAT, {name}", 1e3 * margins[device], 1e3 * figure(run, f"{device.lower()}_margin_v"),
                      "mV", level) for device in ("MP1", "MN2")),
            compare(f"tail leg settling, {name}", bias.tail_leg(cell, core, corner, workdir / "leg").settle_ns,
                    leg_settle_ns(run.folder / "check_bias.data"), "ns", Tolerance(20, relative=True)),
        ]
    return rows
