import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

KIT = "ihp-sg13g2"


def models_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise InputError(path, f"model folder of {KIT} not found (PDK_ROOT={root})")
    return path


def spiceinit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise InputError(path, "the kit's .spiceinit is missing")
    return path


def read_param(path, name, section=None, subckt=None):
    """Value of 'name = number' in a model file, inside '.LIB section' or '.subckt' when given."""
    try:
        lines = Path(path).read_text(encoding="latin-1").splitlines()
    except FileNotFoundError:
        raise InputError(path, "model file not found") from None
    inside = section is None and subckt is None
    pattern = re.compile(r"(?<![\w.])" + re.escape(name) + r"\s*=\s*([0-9.eE+\-*]+)", re.I)
    for number, text in enumerate(lines, 1):
        if section is not None:
            if re.match(r"^\s*\.LIB\s+" + re.escape(section) + r"\s*$", text, re.I):
                inside = True
                continue
            if inside and re.match(r"^\s*\.ENDL", text, re.I):
                break
        if subckt is not None:
            if re.match(r"^\s*\.subckt\s+" + re.escape(subckt) + r"\s", text, re.I):
                inside = True
                continue
            if inside and re.match(r"^\s*\.ends", text, re.I):
                break
        if not inside:
            continue
        if text.lstrip().startswith("*"):
            continue
        found = pattern.search(text)
        if found:
            expression = found.group(1)
            try:
                value = 1.0
                for factor in expression.split("*"):
                    value *= float(factor)
            except ValueError:
                raise InputError(path, f"cannot read {name} = {expression}", number) from None
            return value
    where = f" in .LIB {section}" if section else f" in .subckt {subckt}" if subckt else ""
    raise InputError(path, f"parameter {name} not found{where}")


def corner_section(kind, corner):
    """Library section of a corner for one model family (res, cap, hbt)."""
    value = corner.get(kind, "typ")
    if value not in ("typ", "bcs", "wcs"):
        raise InputError("corner", f"{kind} corner must be typ, bcs or wcs, not {value}")
    return f"{kind}_{value}"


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


def passives(corner=None):
    corner = corner or {}
    models = models_dir()
    return Passives(
        rppd_sheet_ohm=read_param(models / "cornerRES.lib", "rsh_rppd", corner_section("res", corner)),
        rppd_end_ohm_m=read_param(models / "resistors_mod.lib", "rzspec", subckt="rppd"),
        rppd_width_bias_um=read_param(models / "resistors_mod.lib", "xw", subckt="rppd"),
        cmim_area_f_per_um2=read_param(models / "cornerCAP.lib", "cap_carea", corner_section("cap", corner)),
        cmim_edge_f_per_um=read_param(models / "capacitors_mod.lib", "CJSW", subckt=None),
    )


# PCell limits of SG13_dev, from the kit's technology parameters
RPPD_MIN_UM = 0.5
CMIM_MIN_UM = 1.14
CMIM_MAX_UM = 75.0


def side_error(kind, side_um):
    """Why one side of an rppd or cap_cmim lies outside its PCell's range, or None."""
    if kind == "rppd" and side_um < RPPD_MIN_UM:
        return f"rppd side {side_um:g}u is below the PCell minimum of {RPPD_MIN_UM}u"
    if kind == "cap_cmim" and not CMIM_MIN_UM <= side_um <= CMIM_MAX_UM:
        return f"cap_cmim side {side_um:g}u lies outside the PCell range {CMIM_MIN_UM}u to {CMIM_MAX_UM}u"
    return None
