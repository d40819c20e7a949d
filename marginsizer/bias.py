import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import cells, kit, modelfile, simulate, startup
from . import headroom as stack
from .errors import InputError
from .hbt import hbt, hbt_bias
from .sizes import Cell, Device, capacitor, resistor, snap
from .wrdata import read_columns

# reference current I = VGS(MN1) / RREF, with MN1 near the zero-temperature-coefficient point of
# sg13_hv_nmos (about 12 uA per square at VGS = 1.1 V), so the current follows 1 / R and hardly T
REFERENCE_UA = 50.0
UNIT = {"w_um": 8.0, "l_um": 2.0, "ng": 1}

# PMOS unit of the reference and its legs; a short channel keeps the gate line that the
# reference's diode drives small, so the reference settles well inside the sequencer's wait
PMOS_UNIT = {"w_um": 4.0, "l_um": 1.0, "ng": 1}
PAIR = {"w_um": 64.0, "l_um": 2.0, "ng": 8}
REFERENCE_WIDTH_UM = 1.0

# mirror references of the core: units of cells.MIRROR_UNIT (tail) and cells.FOLLOWER_UNIT in each diode
TAIL_DIODE_UNITS = 5
FOLLOWER_DIODE_UNITS = 4

# RF base replica at a quarter of the RF device current
REPLICA_SHARE = 4

# LO_Q and LO_I strings from VCC, each with a sink of NMOS units of the reference current
STRING_UNITS = 4

# LO_Q comes up with the reference and must reach its level, within LO_Q_RESIDUAL_V, before the
# tail: the upper quads start to conduct with their loads still at VCC, so a low LO_Q raises their
# start-up VCE one for one. Four units left it 47 mV short at slow_hot, -40 C and 3.465 V.
LO_Q_RESIDUAL_V = 0.005
STRING_WIDTH_UM = 2.0

# idle current of the stack between the base biases and the tail: a small sg13_hv_nmos beside the
# tail (MTK in shm_core) mirrors a leg of about 12 uA, so no RF pair device passes 10 uA
IDLE_DEVICE = cells.IDLE_DEVICE
IDLE_LEG = {"w_um": 0.96, "l_um": 1.0, "ng": 1}
IDLE_SWITCH = {"w_um": 1.0, "l_um": 0.45, "ng": 1}

# spare LNA legs, in NMOS sink units
LNA_UNITS = 2

# switches, pull-downs, inverters and the start-up path
SWITCH = {"w_um": 20.0, "l_um": 0.45, "ng": 2}
TOP_SWITCH = {"w_um": 100.0, "l_um": 0.45, "ng": 10}
PULL_DOWN = {"w_um": 4.0, "l_um": 0.45, "ng": 1}
INVERTER_P = {"w_um": 2.0, "l_um": 0.45, "ng": 1}
INVERTER_N = {"w_um": 1.0, "l_um": 0.45, "ng": 1}
STARTUP_LOAD = {"w_um": 1.0, "l_um": 5.0, "ng": 1}
STARTUP_SENSE = {"w_um": 4.0, "l_um": 0.45, "ng": 1}
STARTUP_KICK = {"w_um": 2.0, "l_um": 1.0, "ng": 1}

# bypass of the base bias nodes, and of the idle gate, which holds the idle current back until
# LO_I is up
RF_BASE_BYPASS_UM = 20.0
LO_BYPASS_UM = 75.0
IDLE_BYPASS_UM = 24.0

SWEEP_VDS_V = 2.0
SWEEP = (0.5, 1.8, 0.002)


def mos(name, kind, nodes, shape, m=1):
    return Device(name, kind, dict(shape, m=m), tuple(nodes))


def nmos(name, nodes, shape, m=1):
    return mos(name, "sg13_hv_nmos", nodes, shape, m)


def pmos(name, nodes, shape=PMOS_UNIT, m=1):
    return mos(name, "sg13_hv_pmos", nodes, shape, m)


def wired(device, nodes):
    device.nodes = tuple(nodes)
    return device


# threshold device

def threshold_deck(corner):
    start, stop, step = SWEEP
    shape = f"w={UNIT['w_um']:g}u l={UNIT['l_um']:g}u ng={UNIT['ng']}"
    body = (f"Vg g 0 {start}\nVd d 0 {SWEEP_VDS_V}\nVdiode g gd 0\n"
            f"XM1 d g 0 0 sg13_hv_nmos {shape} m=1\nXM2 gd gd 0 0 sg13_hv_nmos {shape} m=1\n"
            f".control\ndc Vg {start} {stop} {step}\nlet id = -i(vd)\nlet diode = i(vdiode)\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata threshold.data id diode\n.endc\n")
    return simulate.deck_text(f"threshold device at {corner.name}", simulate.corner_header(corner), [], body)


_curves = {}


def threshold_curve(corner, folder):
    """(VGS, ID at VDS = 2 V, ID diode-connected) of the reference's NMOS unit at a corner, from a DC sweep."""
    corner = kit.corner(corner)
    key = (str(kit.models_dir()), corner.process, corner.temp)
    if key not in _curves:
        run = simulate.run(threshold_deck(corner), Path(folder) / f"{corner.process}_{corner.temp:g}", "threshold")
        columns = read_columns(run.folder / "threshold.data")
        if "v(g)" in columns:
            vgs = columns["v(g)"]
        else:
            vgs = next(iter(columns.values()))
        current, diode = np.asarray(columns["id"]), np.asarray(columns["diode"])
        if np.any(np.diff(current) <= 0) or np.any(np.diff(diode) <= 0):
            raise InputError(run.folder / "threshold.data", "the drain current does not rise with VGS")
        _curves[key] = (np.asarray(vgs), current, diode)
    return _curves[key]


def vgs_v(current_a, curve):
    vgs, current = curve[:2]
    if not current[0] < current_a < current[-1]:
        raise InputError("threshold device", f"{current_a * 1e6:.3g} uA lies outside the sweep")
    return float(np.interp(math.log(current_a), np.log(current), vgs))


def rppd_tc1():
    return modelfile.read_param(kit.models_dir() / "resistors_mod.lib", "tc1", model="res_rppd")


def rppd_ohm(device, corner):
    corner = kit.corner(corner)
    nominal = kit.passives(corner).rppd_ohm(device.width_um, device.length_um)
    return nominal * (1 + rppd_tc1() * (corner.temp - 27))


def output_ratio(current_a, curve):
    """Drain current at VDS = 2 V over the diode's, at the VGS where the diode carries current_a."""
    vgs, current, diode = curve
    gate = float(np.interp(math.log(current_a), np.log(diode), vgs))
    return float(np.exp(np.interp(gate, vgs, np.log(current)))) / current_a


def reference_a(resistance_ohm, curve):
    """Current at which MN1's VGS equals the drop across RREF."""
    low, high = curve[1][0] * 1.001, curve[1][-1] * 0.999
    excess = lambda current: vgs_v(current, curve) - current * resistance_ohm  # noqa: E731
    if excess(low) * excess(high) > 0:
        raise InputError("reference", f"no current sets VGS across {resistance_ohm:.0f} ohm within the sweep")
    return optimize.brentq(excess, low, high, xtol=1e-12)


# the drawn block

def units(current_a, unit_a):
    return max(1, round(current_a / unit_a))


def quad_base_a(core, corner):
    """Base current of one quad level (four devices) at the operating point."""
    budget = stack.headroom(core, corner)
    card = hbt(core.quad_nx, corner)
    return 4 * hbt_bias(card, core.quad_ma, budget.vce["upper quad"]).base_a


def replica_vbe_v(core, current_a, corner):
    return hbt_bias(hbt(core.rf_nx, corner), current_a * 1e3, 0.9).vbe_v


def lo_string(level, resistance_ohm, enable, enable_bar, passives, string_units=STRING_UNITS):
    """One LO base bias: a sink of the reference pulls node LO<level> down from VCC through its
    resistor; off, the string is cut from VCC and the node held at VSS."""
    node, top, sink = f"LO{level}", f"top{level.lower()}", f"k{level.lower()}"
    side = snap(LO_BYPASS_UM)
    return [
        pmos(f"MPL{level}", (top, enable_bar, "VCC"), TOP_SWITCH),
        wired(cells.rppd(f"RL{level}", resistance_ohm, STRING_WIDTH_UM, passives), (top, node)),
        nmos(f"MNL{level}S", (node, enable, sink), SWITCH), nmos(f"MNL{level}D", ("VCC", enable_bar, sink), SWITCH),
        nmos(f"MNL{level}K", (sink, "ng", "VSS"), UNIT, m=string_units),
        nmos(f"MNL{level}OFF", (node, enable_bar, "VSS"), PULL_DOWN),
        wired(capacitor(f"CL{level}", side, side), (node, "VSS")),
    ]


def lo_q_string_units(core, unit_a, base_a, passives):
    """Sink units of the LO_Q string whose resistor and bypass charge LO_Q from VSS to its level,
    within LO_Q_RESIDUAL_V, between the reference and the tail enables."""
    level = core.lo_q_bias_v
    side = snap(LO_BYPASS_UM)
    tau_s = startup.reference_to_tail_ns() * 1e-9 / math.log(level / LO_Q_RESIDUAL_V)
    largest_ohm = tau_s / passives.cmim_f(side, side)
    needed_a = (stack.NOMINAL_VDD_V - level) / largest_ohm - base_a
    return max(STRING_UNITS, math.ceil(needed_a / unit_a))


def bias_dist(core, folder, notes=None):
    """Devices of the bias block sized for a core, with the nets of each."""
    corner = kit.TYPICAL
    passives = kit.passives(corner)
    curve = threshold_curve(corner, folder)

    # the tail leg sets the unit: a whole number of reference currents
    tail_leg_a = core.tail_ma * 1e-3 * TAIL_DIODE_UNITS / cells.TAIL_RATIO
    tail_units = units(tail_leg_a, REFERENCE_UA * 1e-6)
    reference = tail_leg_a / tail_units
    vgs = vgs_v(reference, curve)
    length = snap(passives.rppd_length_um(vgs / reference, REFERENCE_WIDTH_UM))
    follower_leg_a = (core.follower_ma * 1e-3 * FOLLOWER_DIODE_UNITS
                      / (cells.follower_units(core) * cells.FOLLOWER_OUTPUT_RATIO))
    follower_units = units(follower_leg_a, reference)
    replica_units = units(core.rf_device_ma * 1e-3 / REPLICA_SHARE, reference)
    replica = replica_units * reference

    # RF base: the VBE replica puts the tail drain at its budget
    rf_base = stack.headroom(core, corner).node("RF pair base")
    drop = (rf_base - replica_vbe_v(core, replica, corner)) / replica
    rt = cells.rppd("RRT", drop, cells.current_width_um(replica * 1e3), passives)

    # LO_Q and LO_I hang from VCC and carry their quad's base current on top of the string
    sink_unit = reference * output_ratio(reference, curve)
    base = quad_base_a(core, corner)
    q_units = lo_q_string_units(core, sink_unit, base, passives)
    upper = (stack.NOMINAL_VDD_V - core.lo_q_bias_v) / (q_units * sink_unit + base)
    lower = (stack.NOMINAL_VDD_V - core.lo_i_bias_v) / (STRING_UNITS * sink_unit + base)

    rf_side = snap(RF_BASE_BYPASS_UM)
    idle_side = snap(IDLE_BYPASS_UM)
    unit = cells.MIRROR_UNIT
    devices = [
        # enable inverters
        pmos("MPIR", ("enrb", "EN_REF", "VCC"), INVERTER_P), nmos("MNIR", ("enrb", "EN_REF", "VSS"), INVERTER_N),
        pmos("MPIB", ("enbb", "EN_BASE", "VCC"), INVERTER_P), nmos("MNIB", ("enbb", "EN_BASE", "VSS"), INVERTER_N),
        pmos("MPIT", ("entb", "EN_TAIL", "VCC"), INVERTER_P), nmos("MNIT", ("entb", "EN_TAIL", "VSS"), INVERTER_N),
        # reference
        pmos("MP2", ("pg", "pg", "VCC")), pmos("MP1", ("nb", "pg", "VCC")),
        nmos("MN2", ("pg", "nb", "na"), PAIR), nmos("MN1", ("nb", "na", "VSS"), UNIT),
        wired(resistor("RREF", REFERENCE_WIDTH_UM, length), ("na", "VSS")),
        pmos("MPOFF", ("pg", "EN_REF", "VCC"), INVERTER_P), nmos("MNOFF", ("nb", "enrb", "VSS"), PULL_DOWN),
        # start-up
        pmos("MPSU", ("su", "enrb", "VCC"), STARTUP_LOAD), nmos("MNSU2", ("su", "nb", "VSS"), STARTUP_SENSE),
        nmos("MNSU3", ("su", "enrb", "VSS"), INVERTER_N), nmos("MNSU1", ("pg", "su", "VSS"), STARTUP_KICK),
        # NMOS sink reference
        pmos("MPNG", ("ng", "pg", "VCC")), nmos("MNNG", ("ng", "ng", "VSS"), UNIT),
        nmos("MNNGOFF", ("ng", "enrb", "VSS"), PULL_DOWN),
        # LO_Q with the reference, so the upper quads have charged their emitters before anything else
        *lo_string("Q", upper, "EN_REF", "enrb", passives, q_units),
        # RF base replica
        pmos("MPRB", ("kr", "pg", "VCC"), m=replica_units), pmos("MPRBS", ("VRFB", "enbb", "kr"), SWITCH),
        pmos("MPRBD", ("VSS", "EN_BASE", "kr"), SWITCH),
        wired(cells.npn("QREP", core.rf_nx), ("VRFB", "VRFB", "er")), wired(rt, ("er", "VSS")),
        nmos("MNRBOFF", ("VRFB", "enbb", "VSS"), PULL_DOWN),
        wired(capacitor("CRB", rf_side, rf_side), ("VRFB", "VSS")),
        # LO_I, slower than VRFB, so the RF pair charges the tail node before the lower quads conduct
        *lo_string("I", lower, "EN_BASE", "enbb", passives),
        # idle current of the stack
        pmos("MPKB", ("kk", "pg", "VCC"), IDLE_LEG), pmos("MPKS", ("VGK", "enbb", "kk"), IDLE_SWITCH),
        pmos("MPKD", ("VSS", "EN_BASE", "kk"), IDLE_SWITCH),
        nmos("MNKD", ("VGK", "VGK", "VSS"), IDLE_DEVICE), nmos("MNKOFF", ("VGK", "enbb", "VSS"), INVERTER_N),
        wired(capacitor("CKB", idle_side, idle_side), ("VGK", "VSS")),
        # follower mirror reference, with the base biases
        pmos("MPF", ("kf", "pg", "VCC"), m=follower_units), pmos("MPFS", ("VGF", "enbb", "kf"), SWITCH),
        pmos("MPFD", ("VSS", "EN_BASE", "kf"), SWITCH),
        nmos("MNFD", ("VGF", "VGF", "VSS"), cells.FOLLOWER_UNIT, m=FOLLOWER_DIODE_UNITS),
        nmos("MNFOFF", ("VGF", "enbb", "VSS"), PULL_DOWN),
        # tail mirror reference
        pmos("MPT", ("kt", "pg", "VCC"), m=tail_units), pmos("MPTS", ("VGT", "entb", "kt"), SWITCH),
        pmos("MPTD", ("VSS", "EN_TAIL", "kt"), SWITCH),
        nmos("MNTD", ("VGT", "VGT", "VSS"), unit, m=TAIL_DIODE_UNITS),
        nmos("MNTOFF", ("VGT", "entb", "VSS"), PULL_DOWN),
        # spare LNA legs
        nmos("MNL0", ("kl0", "ng", "VSS"), UNIT, m=LNA_UNITS),
        nmos("MNL0S", ("IBIAS_LNA0", "EN_TAIL", "kl0"), PULL_DOWN),
        nmos("MNL0D", ("VCC", "entb", "kl0"), PULL_DOWN),
        nmos("MNL1", ("kl1", "ng", "VSS"), UNIT, m=LNA_UNITS),
        nmos("MNL1S", ("IBIAS_LNA1", "EN_TAIL", "kl1"), PULL_DOWN),
        nmos("MNL1D", ("VCC", "entb", "kl1"), PULL_DOWN),
    ]
    design = {"reference_ua": round(reference * 1e6, 4), "tail_units": TAIL_DIODE_UNITS,
              "follower_units": FOLLOWER_DIODE_UNITS}
    design.update(notes or {})
    return Cell("bias_dist", {device.name: device for device in devices}, design)


# equations of a drawn block

@dataclass(frozen=True)
class Prediction:
    corner: str
    reference_ua: float
    tail_ma: float
    follower_ma: float
    lna_ua: float
    string_ua: float
    replica_ma: float
    vrfb_v: float
    loq_v: float
    loi_v: float


def count(cell, name):
    if name not in cell.devices:
        raise InputError("bias_dist", f"no device {name}")
    return cell.devices[name].values.get("m", 1)


def predict(cell, core, corner, folder):
    """Currents and bias voltages of a drawn bias_dist feeding a core, at one corner."""
    corner = kit.corner(corner)
    curve = threshold_curve(corner, folder)
    reference = reference_a(rppd_ohm(cell.devices["RREF"], corner), curve)
    # the sinks sit near 2 V while their diode has VDS = VGS, the sweep gives the ratio
    sink = reference * count(cell, "MPNG") / count(cell, "MNNG") * output_ratio(reference, curve)
    tail = reference * count(cell, "MPT") * cells.TAIL_RATIO / count(cell, "MNTD")
    follower = (reference * count(cell, "MPF") * cells.follower_units(core) * cells.FOLLOWER_OUTPUT_RATIO
                / count(cell, "MNFD"))
    replica = reference * count(cell, "MPRB")
    base = quad_base_a(core, corner)
    vrfb = replica_vbe_v(core, replica, corner) + replica * rppd_ohm(cell.devices["RRT"], corner)
    loq = corner.vdd - (sink * count(cell, "MNLQK") + base) * rppd_ohm(cell.devices["RLQ"], corner)
    loi = corner.vdd - (sink * count(cell, "MNLIK") + base) * rppd_ohm(cell.devices["RLI"], corner)
    string = sink * count(cell, "MNLQK")
    return Prediction(corner.name, reference * 1e6, tail * 1e3, follower * 1e3, sink * count(cell, "MNL0") * 1e6,
                      string * 1e6, replica * 1e3, vrfb, loq, loi)


# tail leg settling

def leg_deck(corner, unit_a, output_units):
    unit = cells.MIRROR_UNIT
    shape = f"w={unit['w_um']:g}u l={unit['l_um']:g}u ng={unit['ng']}"
    body = (f"Ig 0 g {unit_a:.6g}\nXMD g g 0 0 sg13_hv_nmos {shape} m=1\n"
            f"Vd d 0 {stack.TAIL_MARGIN_V + 0.25:g}\nXMO d g 0 0 sg13_hv_nmos {shape} m={output_units}\n"
            ".control\nop\nlet gm_s = @n.xmd.nsg13_hv_nmos[gm]\nlet diode_f = @n.xmd.nsg13_hv_nmos[cgg]\n"
            "let output_f = @n.xmo.nsg13_hv_nmos[cgg]\nlet vth_v = @n.xmd.nsg13_hv_nmos[vth]\n"
            "print gm_s diode_f output_f vth_v\n.endc\n")
    return simulate.deck_text(f"tail leg unit at {corner.name}", simulate.corner_header(corner), [], body)


@dataclass(frozen=True)
class Leg:
    capacitance_f: float
    tau_ns: float
    slew_ns: float

    @property
    def settle_ns(self):
        # slew to the threshold, then the tail current within 1 %: a square-law device's current
        # moves 2 / Vov per volt of gate, so the gate gap must fall to 0.5 % of Vov
        return self.slew_ns + math.log(2 / 0.01) * self.tau_ns


def tail_leg(cell, core, corner, folder):
    """Gate line of the tail mirror switched on by EN_TAIL: charged by the leg current up to the
    threshold, then settling with the diode's gm."""
    corner = kit.corner(corner)
    prediction = predict(cell, core, corner, folder)
    leg_a = prediction.reference_ua * 1e-6 * count(cell, "MPT")
    diode_units = count(cell, "MNTD")
    run = simulate.run(leg_deck(corner, leg_a / diode_units, cells.TAIL_RATIO),
                       Path(folder) / f"leg_{corner.name}", "leg")
    values = {}
    for name in ("gm_s", "diode_f", "output_f", "vth_v"):
        if name not in run.figures:
            raise InputError(run.folder / "leg.log", f"ngspice printed no {name}")
        values[name] = run.figures[name]
    capacitance = diode_units * values["diode_f"] + values["output_f"]
    return Leg(capacitance, 1e9 * capacitance / (diode_units * values["gm_s"]),
               1e9 * capacitance * values["vth_v"] / leg_a)


# leg headroom

# diode-connected units at their currents: the reference pair, a PMOS unit, the tail mirror unit
# and the LNA's mirror input
def headroom_deck(corner, reference, vgs_reference, tail_unit_a, lna_a):
    unit = f"w={UNIT['w_um']:g}u l={UNIT['l_um']:g}u ng={UNIT['ng']}"
    punit = f"w={PMOS_UNIT['w_um']:g}u l={PMOS_UNIT['l_um']:g}u ng={PMOS_UNIT['ng']}"
    pair = f"w={PAIR['w_um']:g}u l={PAIR['l_um']:g}u ng={PAIR['ng']}"
    mirror = cells.MIRROR_UNIT
    tail = f"w={mirror['w_um']:g}u l={mirror['l_um']:g}u ng={mirror['ng']}"
    body = (f"Vcc vcc 0 {{vdd}}\n"
            f"I1 0 g1 {reference:.6g}\nXM1 g1 g1 0 0 sg13_hv_nmos {unit} m=1\n"
            f"Vs s2 0 {vgs_reference:.6g}\nI2 0 g2 {reference:.6g}\nXM2 g2 g2 s2 0 sg13_hv_nmos {pair} m=1\n"
            f"I3 g3 0 {reference:.6g}\nXM3 g3 g3 vcc vcc sg13_hv_pmos {punit} m=1\n"
            f"I4 0 g4 {tail_unit_a:.6g}\nXM4 g4 g4 0 0 sg13_hv_nmos {tail} m=1\n"
            f"I5 g5 0 {lna_a:.6g}\nXM5 g5 g5 vcc vcc sg13_hv_pmos {unit} m=1\n"
            ".control\nop\nlet vgs_reference = v(g1)\nlet vgs_pair = v(g2)-v(s2)\nlet vsg_p = v(vcc)-v(g3)\n"
            "let vdsat_n = @n.xm1.nsg13_hv_nmos[vdss]\nlet vdsat_pair = @n.xm2.nsg13_hv_nmos[vdss]\n"
            "let vdsat_p = @n.xm3.nsg13_hv_pmos[vdss]\n"
            "let vgs_tail = v(g4)\nlet vsg_lna = v(vcc)-v(g5)\n"
            "print vgs_reference vgs_pair vsg_p vdsat_n vdsat_pair vdsat_p vgs_tail vsg_lna\n.endc\n")
    return simulate.deck_text(f"bias legs at {corner.name}", simulate.corner_header(corner), [], body)


def leg_margins(cell, core, corner, folder):
    """VDS beyond VDSAT (V) of each mirror output of the block at a corner and supply."""
    corner = kit.corner(corner)
    prediction = predict(cell, core, corner, folder)
    reference = prediction.reference_ua * 1e-6
    vgs = vgs_v(reference, threshold_curve(corner, folder))
    tail_unit = prediction.reference_ua * 1e-6 * count(cell, "MPT") / count(cell, "MNTD")
    name = f"legs_{corner.name}_{corner.temp:g}_{corner.vdd:g}"
    run = simulate.run(headroom_deck(corner, reference, vgs, tail_unit, prediction.lna_ua * 1e-6),
                       Path(folder) / name, "legs")
    point = {}
    for figure in ("vgs_reference", "vgs_pair", "vsg_p", "vdsat_n", "vdsat_pair", "vdsat_p", "vgs_tail", "vsg_lna"):
        if figure not in run.figures:
            raise InputError(run.folder / "legs.log", f"ngspice printed no {figure}")
        point[figure] = run.figures[figure]
    vdd, vdsat_p, vdsat_n = corner.vdd, point["vdsat_p"], point["vdsat_n"]
    # the follower unit has the tail unit's W / L, so its diode sits near the same gate voltage
    follower_gate = point["vgs_tail"]
    return {
        "MP1": vdd - point["vgs_reference"] - point["vgs_pair"] - vdsat_p,
        "MN2": vdd - point["vsg_p"] - point["vgs_reference"] - point["vdsat_pair"],
        "MPT": vdd - point["vgs_tail"] - vdsat_p,
        "MPF": vdd - follower_gate - vdsat_p,
        "MPRB": vdd - prediction.vrfb_v - vdsat_p,
        "MNLIK": prediction.loi_v - vdsat_n,
        "MNL0": vdd - point["vsg_lna"] - vdsat_n,
    }
