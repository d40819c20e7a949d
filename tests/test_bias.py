import math
from dataclasses import replace

import numpy as np
import pytest

from marginsizer import bias, cells, checks, kit, netlist, sizes, specification
from marginsizer.errors import InputError

SIZES = "design/sizes.toml"
EDGE_S = 5e-9
STEP_S = 10e-12
FINAL_A = 5e-3


def record(path, current, enable_high=3.3, final=FINAL_A, columns=("time", "en_tail", "itail", "final")):
    time_s = STEP_S * np.arange(4001)
    enable = np.where(time_s >= EDGE_S, enable_high, 0.0)
    values = {"time": time_s, "en_tail": enable, "itail": current(time_s), "final": np.full_like(time_s, final)}
    rows = "".join(" ".join(f"{values[name][index]:.9e}" for name in columns) + "\n" for index in range(len(time_s)))
    path.write_text(" ".join(columns) + "\n" + rows)
    return path


def first_order(tau_s, offset=0.0):
    def current(time_s):
        step = np.clip(time_s - EDGE_S, 0, None)
        return FINAL_A * (1 + offset - (1 + offset) * np.exp(-step / tau_s)) * (time_s >= EDGE_S)
    return current


def test_first_order_leg_settles_in_ln_100_time_constants(tmp_path):
    tau_s = 2e-9
    found = checks.leg_settle_ns(record(tmp_path / "leg.data", first_order(tau_s)))
    assert found == pytest.approx(1e9 * tau_s * math.log(100), abs=0.02)


def test_leg_just_either_side_of_the_band(tmp_path):
    inside = checks.leg_settle_ns(record(tmp_path / "in.data", first_order(1e-9, offset=0.0099)))
    assert inside > 0
    with pytest.raises(InputError, match="never settles"):
        checks.leg_settle_ns(record(tmp_path / "out.data", first_order(1e-9, offset=0.0101)))


def test_leg_checks_refuse_bad_records(tmp_path):
    with pytest.raises(InputError, match="en_tail never rises"):
        checks.leg_settle_ns(record(tmp_path / "low.data", first_order(1e-9), enable_high=0.5))
    with pytest.raises(InputError, match="no tail current"):
        checks.leg_settle_ns(record(tmp_path / "dead.data", first_order(1e-9), final=0.0))
    with pytest.raises(InputError, match="no en_tail"):
        checks.leg_settle_ns(record(tmp_path / "none.data", first_order(1e-9), columns=("time", "itail", "final")))
    with pytest.raises(InputError, match="no data file"):
        checks.leg_settle_ns(tmp_path / "missing.data")
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time en_tail itail final\n0 0 x 5e-3\n1e-9 0 0 5e-3\n")
    with pytest.raises(InputError, match="not a row of numbers"):
        checks.leg_settle_ns(garbled)


def test_bias_dist_netlist_follows_its_sizes():
    cell = sizes.read(SIZES)["bias_dist"]
    text = netlist.subcircuit(cell, SIZES)
    assert text.splitlines()[1] == (".subckt bias_dist EN_REF EN_BASE EN_TAIL VRFB LOI LOQ VGT VGK VGF IBIAS_LNA0 "
                                    "IBIAS_LNA1 VCC VSS")
    assert "XMNSU1 pg su VSS VSS sg13_hv_nmos" in text
    assert "XMP2 pg pg VCC VCC sg13_hv_pmos" in text


def test_device_without_nodes_is_refused(tmp_path):
    text = open(SIZES).read()
    start = text.index("[bias_dist.MNSU1]")
    nodes = text.index("nodes = [", start)
    broken = tmp_path / "sizes.toml"
    broken.write_text(text[:nodes] + text[text.index("]\n", nodes) + 2:])
    with pytest.raises(InputError, match="no nodes given for MNSU1"):
        netlist.subcircuit(sizes.read(broken)["bias_dist"], broken)


def test_nodes_of_the_wrong_count_are_refused(tmp_path):
    text = open(SIZES).read()
    start = text.index("[bias_dist.MNSU1]")
    nodes = text.index("nodes = [", start)
    broken = tmp_path / "sizes.toml"
    broken.write_text(text[:nodes] + 'nodes = ["pg", "su"]\n' + text[text.index("]\n", nodes) + 2:])
    with pytest.raises(InputError, match="nodes must name the 3 nets"):
        sizes.read(broken)


def test_sized_block_is_the_committed_one(tmp_path):
    cells_found = sizes.read(SIZES)
    core = cells.core_from(cells_found["shm_core"], SIZES)
    sized = bias.bias_dist(core, tmp_path / "threshold")
    assert netlist.subcircuit(sized, SIZES) == netlist.subcircuit(cells_found["bias_dist"], SIZES)


def test_reference_equation_picks_the_crossing():
    vgs = np.linspace(0.5, 1.8, 131)
    current = 1e-5 * np.exp((vgs - 1.0) / 0.1)
    curve = (vgs, current, current)
    found = bias.reference_a(20e3, curve)
    assert bias.vgs_v(found, curve) == pytest.approx(found * 20e3, rel=1e-6)
    with pytest.raises(InputError, match="outside the sweep"):
        bias.vgs_v(1.0, curve)


def test_bias_equations_against_the_small_circuit(tmp_path):
    found = sizes.read(SIZES)
    core = cells.core_from(found["shm_core"], SIZES)
    rows = checks.bias_rows(found["bias_dist"], core, specification.corners(specification.MIXER), tmp_path,
                            "cells/bias_dist.spice")
    print(checks.format_table(rows))
    assert len(rows) == 30
    assert [row.name for row in rows if not row.passed] == []


def lo_q_settle_ns(units, core, passives, unit_a):
    side = sizes.snap(bias.LO_BYPASS_UM)
    resistance = (3.3 - core.lo_q_bias_v) / (units * unit_a + bias.quad_base_a(core, kit.TYPICAL))
    return resistance * passives.cmim_f(side, side) * math.log(core.lo_q_bias_v / bias.LO_Q_RESIDUAL_V) * 1e9


@pytest.mark.parametrize("lo_q_bias_v", [2.748, 2.9])
def test_lo_q_string_settles_just_inside_the_reference_to_tail_time(lo_q_bias_v):
    core = replace(cells.core_from(sizes.read(SIZES)["shm_core"], SIZES), lo_q_bias_v=lo_q_bias_v)
    passives = kit.passives()
    unit_a = 50e-6
    units = bias.lo_q_string_units(core, unit_a, bias.quad_base_a(core, kit.TYPICAL), passives)
    assert units > bias.STRING_UNITS
    assert lo_q_settle_ns(units, core, passives, unit_a) <= 100.0
    assert lo_q_settle_ns(units - 1, core, passives, unit_a) > 100.0
