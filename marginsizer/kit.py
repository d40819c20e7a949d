import math
import os
from dataclasses import dataclass, fields, replace
from functools import lru_cache
from pathlib import Path

from . import modelfile
from .errors import InputError

KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"


def pdk_root():
    return os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT)


def models_dir():
    path = Path(pdk_root()) / KIT / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise InputError(path, f"model folder of {KIT} not found (PDK_ROOT={pdk_root()})")
    return path


def spiceinit():
    path = Path(pdk_root()) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise InputError(path, "the kit's .spiceinit is missing")
    return path


# corners

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = ("typ", "bcs", "wcs")


@dataclass(frozen=True)
class Corner:
    """One corner of the kit: MOS process, HBT, rppd and cap_cmim sections, temperature (C), supply (V)."""

    name: str
    process: str
    hbt: str
    res: str
    cap: str
    temp: float
    vdd: float

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise InputError("corner", f"a corner needs a name, not {self.name!r}")
        if self.process not in PROCESSES:
            raise InputError("corner", f"{self.name}: MOS process must be one of {', '.join(PROCESSES)}, "
                                       f"not {self.process!r}")
        for kind in ("hbt", "res", "cap"):
            if getattr(self, kind) not in SECTIONS:
                raise InputError("corner", f"{self.name}: {kind} corner must be typ, bcs or wcs, "
                                           f"not {getattr(self, kind)!r}")
        for key in ("temp", "vdd"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise InputError("corner", f"{self.name}: {key} must be a number, not {value!r}")
        if self.vdd <= 0:
            raise InputError("corner", f"{self.name}: vdd must be positive, not {self.vdd!r}")


FIELDS = tuple(field.name for field in fields(Corner))
TYPICAL = Corner("typical", "tt", "typ", "typ", "typ", 27.0, 3.3)


def corner(value, source="corner", line=None):
    """A Corner from a Corner or a table with exactly the fields of one."""
    if isinstance(value, Corner):
        return value
    if not isinstance(value, dict):
        raise InputError(source, f"a corner must be a table, not {value!r}", line)
    unknown = sorted(set(value) - set(FIELDS))
    missing = [key for key in FIELDS if key not in value]
    if unknown:
        raise InputError(source, f"unknown corner key {', '.join(unknown)} (a corner has {', '.join(FIELDS)})", line)
    if missing:
        raise InputError(source, f"corner {value.get('name', '')!r} lacks {', '.join(missing)}", line)
    try:
        return Corner(**value)
    except InputError as error:
        raise InputError(source, error.message, line) from None


def operating_range(corners, temps_c=(-40, 85), supplies_v=(3.135, 3.465)):
    """Each corner as it stands and at every crossing of the temperature and supply limits."""
    expanded = []
    for base in map(corner, corners):
        expanded.append(base)
        for temp in temps_c:
            for vdd in supplies_v:
                expanded.append(replace(base, name=f"{base.name}@{temp:g}C/{vdd:g}V", temp=temp, vdd=vdd))
    return expanded


# crossings of the operating range, run outside CI by make crossings
CROSSINGS = (
    Corner("slow_cold", "ss", "wcs", "wcs", "wcs", -40, 3.135),
    Corner("fast_hot", "ff", "bcs", "bcs", "bcs", 85, 3.135),
    Corner("slow_passives_fast_devices", "ff", "bcs", "wcs", "wcs", 27, 3.3),
    Corner("fast_passives_slow_devices", "ss", "wcs", "bcs", "bcs", 27, 3.3),
    # where a beta multiplier's current rose most (design review, L4)
    Corner("fast_passives_slow_devices_hot", "ss", "wcs", "bcs", "bcs", 85, 3.465),
    Corner("fast_passives_slow_devices_hot_low_supply", "ss", "wcs", "bcs", "bcs", 85, 3.135),
    # one passive family fast at a time, and typical passives
    Corner("fast_resistors_slow_devices_hot", "ss", "wcs", "bcs", "wcs", 85, 3.465),
    Corner("fast_capacitors_slow_devices_hot", "ss", "wcs", "wcs", "bcs", 85, 3.465),
    Corner("slow_devices_hot", "ss", "wcs", "typ", "typ", 85, 3.465),
    # slow passives raise the loads and lower the reference, so the gain rises while the tail and
    # follower currents fall: the crossings of least compression
    Corner("slow_passives_fast_devices_cold", "ff", "bcs", "wcs", "wcs", -40, 3.135),
    Corner("slow_passives_fast_devices_hot", "ff", "bcs", "wcs", "wcs", 85, 3.465),
)


def crossing(name):
    for found in CROSSINGS:
        if found.name == name:
            return found
    raise InputError("crossing", f"no crossing named {name!r}")


def corner_section(kind, at):
    """Library section of a corner for one model family (res, cap, hbt)."""
    return f"{kind}_{getattr(corner(at), kind)}"


# rppd and cap_cmim

@dataclass(frozen=True)
class Passives:
    """rppd and cap_cmim as the kit models them at one corner."""

    rppd_sheet_ohm: float
    rppd_end_ohm_m: float
    rppd_width_bias_um: float
    cmim_area_f_per_um2: float
    cmim_edge_f_per_um: float

    def rppd_ohm(self, width_um, length_um):
        return (self.rppd_sheet_ohm * length_um / (width_um + self.rppd_width_bias_um)
                + 2 * self.rppd_end_ohm_m / (width_um * 1e-6))

    def rppd_length_um(self, resistance_ohm, width_um):
        heads = 2 * self.rppd_end_ohm_m / (width_um * 1e-6)
        return (resistance_ohm - heads) * (width_um + self.rppd_width_bias_um) / self.rppd_sheet_ohm

    def cmim_f(self, width_um, length_um):
        return (self.cmim_area_f_per_um2 * width_um * length_um
                + self.cmim_edge_f_per_um * 2 * (width_um + length_um))

    def cmim_side_um(self, capacitance_f):
        """Side of a square cap_cmim of the given capacitance."""
        area, edge = self.cmim_area_f_per_um2, self.cmim_edge_f_per_um
        return (-4 * edge + ((4 * edge) ** 2 + 4 * area * capacitance_f) ** 0.5) / (2 * area)


def passives(at=TYPICAL):
    at = corner(at)
    return _passives(str(models_dir()), at.res, at.cap)


@lru_cache(maxsize=None)
def _passives(models, res, cap):
    models = Path(models)
    return Passives(
        rppd_sheet_ohm=modelfile.read_param(models / "cornerRES.lib", "rsh_rppd", section=f"res_{res}"),
        rppd_end_ohm_m=modelfile.read_param(models / "resistors_mod.lib", "rzspec", subckt="rppd"),
        rppd_width_bias_um=modelfile.read_param(models / "resistors_mod.lib", "xw", subckt="rppd"),
        cmim_area_f_per_um2=modelfile.read_param(models / "cornerCAP.lib", "cap_carea", section=f"cap_{cap}"),
        cmim_edge_f_per_um=modelfile.read_param(models / "capacitors_mod.lib", "CJSW", model="cmim_core"),
    )


# PCell limits of SG13_dev, from the kit's technology parameters
RPPD_MIN_UM = 0.5
CMIM_MIN_UM = 1.14
CMIM_MAX_UM = 75.0
SMALLEST_SIDE_UM = {"rppd": RPPD_MIN_UM, "cap_cmim": CMIM_MIN_UM}
HV_NMOS_MIN_L_UM = 0.45
HV_NMOS_MIN_W_UM = 0.3
HV_PMOS_MIN_L_UM = 0.4
HV_PMOS_MIN_W_UM = 0.3
MOS_LIMITS_UM = {"sg13_hv_nmos": (HV_NMOS_MIN_L_UM, HV_NMOS_MIN_W_UM),
                 "sg13_hv_pmos": (HV_PMOS_MIN_L_UM, HV_PMOS_MIN_W_UM)}
NX_MAX = 10


def device_error(kind, key, value, earlier):
    """Why one field of a device lies outside its PCell's range, or None. earlier holds the
    fields read before it (the width, for a width per finger)."""
    if kind in SMALLEST_SIDE_UM:
        return side_error(kind, value)
    if kind == "npn13G2" and value > NX_MAX:
        return f"npn13G2 Nx {value} exceeds {NX_MAX}"
    if kind in MOS_LIMITS_UM:
        least_l, least_w = MOS_LIMITS_UM[kind]
        if key == "l_um" and value < least_l:
            return f"{kind} length {value:g}u is below the PCell minimum of {least_l}u"
        if key == "ng" and earlier["w_um"] / value < least_w:
            return f"{kind} width per finger {earlier['w_um'] / value:g}u is below the PCell minimum of {least_w}u"
    return None


def side_error(kind, side_um):
    """Why one side of an rppd or cap_cmim lies outside its PCell's range, or None."""
    if kind == "rppd" and side_um < RPPD_MIN_UM:
        return f"rppd side {side_um:g}u is below the PCell minimum of {RPPD_MIN_UM}u"
    if kind == "cap_cmim" and not CMIM_MIN_UM <= side_um <= CMIM_MAX_UM:
        return f"cap_cmim side {side_um:g}u lies outside the PCell range {CMIM_MIN_UM}u to {CMIM_MAX_UM}u"
    return None
