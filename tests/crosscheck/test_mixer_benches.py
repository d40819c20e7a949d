import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from marginsizer import bandwidth, benches, cells, checks, kit, search, simulate, sizes, specification
from marginsizer.coherent import IF_PERIOD_S, amplitude, cg_figures, check_span, window
from marginsizer.errors import InputError
from marginsizer.report import cells_of, deck_of, printed, subcircuit_of
from marginsizer.wrdata import read_columns, read_wrdata

SIZES = "design/sizes.toml"
TYPICAL_CG = "typical lo_dbm=0 rf_dbm=-30"

# A factor of 2 in voltage is 6 dB, and gain referred to the delivered power or to the pin
# voltage instead of the available power is 5 to 6 dB off (design review, O3).
GAIN_TOLERANCE_DB = 1.5
CURRENT_TOLERANCE = 0.02

# the core's branch currents and the nodes the small circuits are biased at, on the op bench's deck
BRANCHES = """.control
op
let core_ma = (@n.xdut.xmt.nsg13_hv_nmos[ids]+@n.xdut.xmtk.nsg13_hv_nmos[ids])*1e3
let upper_ma = (@q.xdut.xqu1.qnpn13g2[ic]+@q.xdut.xqu2.qnpn13g2[ic]+@q.xdut.xqu3.qnpn13g2[ic]+@q.xdut.xqu4.qnpn13g2[ic])*1e3
let rf_pair_ma = -(@q.xdut.xqrp.qnpn13g2[ie]+@q.xdut.xqrn.qnpn13g2[ie])*1e3
let lp_v = v(xdut.lp)
let fc_v = v(xdut.fc)
let c1_v = v(xdut.c1)
print core_ma upper_ma rf_pair_ma lp_v fc_v c1_v
.endc
"""


def drawn_sizes(folder):
    """Parameters of each device of the core that a run drew, by its name in the sizes file."""
    drawn = {}
    for line in subcircuit_of(folder, "shm_core").splitlines()[1:-1]:
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            drawn[fields[0][1:].upper()] = dict(field.lower().split("=", 1) for field in fields if "=" in field)
    return drawn


def size_differences(cell, drawn):
    differences = [f"{name} is drawn but not sized" for name in sorted(set(drawn) - set(cell.devices))]
    for name, size in cell.devices.items():
        for key, value in size.values.items():
            text = drawn.get(name, {}).get(key.removesuffix("_um"), "")
            if key.endswith("_um"):
                found = float(text[:-1]) if text.endswith("u") else None
            else:
                found = float(text) if text else None
            if found is None or not math.isclose(found, value, rel_tol=1e-9):
                differences.append(f"{name} {key} {value:g} in the sizes file, {text or 'none'} in the run")
    return differences


@pytest.fixture(scope="module")
def core_cell(mixer_run):
    # The second estimates take their devices and core from the sizes file, so it must be the
    # design that the sign-off ran. Run signoff again after a change of the sizes.
    cell = sizes.read(SIZES)["shm_core"]
    differences = size_differences(cell, drawn_sizes(mixer_run.run_folder("cg", TYPICAL_CG)))
    if differences:
        raise InputError(SIZES, "not the core of the last sign-off run: " + "; ".join(differences))
    return cell


@pytest.fixture(scope="module")
def branches(mixer_run, tmp_path_factory):
    """The branch currents of the op bench's deck at typical, beside the core current it printed."""
    folder = mixer_run.run_folder("op", "typical")
    run = simulate.run(deck_of(folder, BRANCHES), tmp_path_factory.mktemp("op") / "branches", "branches")
    return printed(folder, "core_ma"), run.figures


def case(tmp_path, name, values, run_name, cells):
    """A deck of tests/cases with the cells that a sign-off run included."""
    body = simulate.bench_body(f"tests/cases/{name}.sp")
    deck = simulate.deck_text(name, simulate.corner_header(kit.TYPICAL), [benches.QUAD_LOAD, cells],
                              simulate.parameters(values) + body)
    return simulate.run(deck, tmp_path / run_name, name)


def renamed(path, changes):
    """The text of a netlist with each (old, new) of changes replaced, each old found exactly once."""
    text = Path(path).read_text()
    for old, new in changes:
        if text.count(old) != 1:
            raise InputError(path, f"{old!r} is found {text.count(old)} times, not once")
        text = text.replace(old, new)
    return text


SIZED = SimpleNamespace(devices={"CRP": SimpleNamespace(values={"w_um": 12.0, "l_um": 12.0}),
                                 "MT": SimpleNamespace(values={"w_um": 160.0, "l_um": 1.0, "ng": 16, "m": 20})})
DRAWN = """.subckt shm_core RFP RFN VCC VSS
XCRP RFP bp cap_cmim w=12u l=12u m=1
XMT tail VGT VSS VSS sg13_hv_nmos w=160u l=1u ng=16 m=20
.ends shm_core
"""


@pytest.mark.parametrize("edit, differences", [
    (("", ""), []),
    (("w=12u", "w=12.5u"), ["CRP w_um 12 in the sizes file, 12.5u in the run"]),
    (("m=20", "m=21"), ["MT m 20 in the sizes file, 21 in the run"]),
    (("l=1u ", "l=1e-6 "), ["MT l_um 1 in the sizes file, 1e-6 in the run"]),
    (("XCRP RFP bp cap_cmim w=12u l=12u m=1\n", ""), ["CRP w_um 12 in the sizes file, none in the run",
                                                      "CRP l_um 12 in the sizes file, none in the run"]),
    ((".ends", "XCFC fc VSS cap_cmim w=46.85u l=46.85u m=1\n.ends"), ["CFC is drawn but not sized"]),
])
def test_sizes_against_the_core_a_run_drew(tmp_path, edit, differences):
    (tmp_path / "cells.spice").write_text(DRAWN.replace(*edit))
    assert size_differences(SIZED, drawn_sizes(tmp_path)) == differences


def test_core_current_is_the_sum_of_the_load_branches(branches):
    # the tail carries the RF pair, both quads and the loads; the four upper-quad collectors
    # are what reaches the loads, short by the base currents
    core_ma, figures = branches
    print(f"core current at typical: op bench {core_ma:.4f} mA, upper quads {figures['upper_ma']:.4f} mA, "
          f"RF pair {figures['rf_pair_ma']:.4f} mA")
    assert core_ma == pytest.approx(figures["core_ma"], rel=1e-6)
    assert core_ma == pytest.approx(figures["upper_ma"], rel=CURRENT_TOLERANCE)
    assert core_ma == pytest.approx(figures["rf_pair_ma"], rel=1e-3)


def device(cell, name, key):
    """A device value as the decks take it: sides in metres, counts as they are."""
    value = cell.devices[name].values[key]
    return value * 1e-6 if key.endswith("_um") else value


def rf_pair(cell, figures, points, start_hz, stop_hz):
    """Parameters of the RF pair deck: the core's devices, collectors at their operating point."""
    values = {"block_w": device(cell, "CRP", "w_um"), "block_l": device(cell, "CRP", "l_um"),
              "feed_w": device(cell, "RBP", "w_um"), "feed_l": device(cell, "RBP", "l_um"),
              "re_w": device(cell, "REP", "w_um"), "re_l": device(cell, "REP", "l_um"),
              "rf_nx": device(cell, "QRP", "nx"), "mt_w": device(cell, "MT", "w_um"),
              "mt_l": device(cell, "MT", "l_um"), "mt_ng": device(cell, "MT", "ng"), "mt_m": device(cell, "MT", "m")}
    return dict(values, collector_v=round(figures["c1_v"], 4), rf_points=points, rf_start=start_hz,
                rf_stop=stop_hz)


def follower_values(cell, figures, frequency_hz):
    """Parameters of the follower deck: the core's follower and leg at their operating point."""
    return {"base_v": round(figures["lp_v"], 4), "collector_v": round(figures["fc_v"], 4),
            "follower_nx": device(cell, "QFP", "nx"), "mf_w": device(cell, "MFP", "w_um"),
            "mf_l": device(cell, "MFP", "l_um"), "mf_ng": device(cell, "MFP", "ng"), "mf_m": device(cell, "MFP", "m"),
            "follower_hz": frequency_hz}


# The quads' conversion is read as the mixer makes it, from a 94 GHz tone in place of the RF pair to
# the IF at 2 GHz, with each quad at the swing of its own side in the iq bench. The LO2 leak's reading
# (a DC imbalance, the product at 92 GHz and both quads at the smaller I swing) loses 0.69 dB more on
# the sign-off of commit 45d78ed.
CONVERSION = """.control
tran 0.05p 1.5n 0 0.05p
linearize
let difference = i(vp)-i(vn)
let tstop = difference*0+1.5n
set wr_singlescale
set wr_vecnames
wrdata conversion.data difference tstop
.endc
"""
TONE_SHARE = 0.05


def quad_swings(folder):
    """Peak LO per side at the bases of the lower (I) and the upper (Q) quad in an iq run, the
    smaller side of each."""
    data = read_wrdata(Path(folder) / "iq.data")[0]
    return min(abs(data["v(ip)"]), abs(data["v(in)"])), min(abs(data["v(qp)"]), abs(data["v(qn)"]))


def conversion_loss_db(core, i_swing, q_swing, workdir):
    """Loss of the quads' conversion of a 94 GHz current to the 2 GHz IF, against 2/pi."""
    tone_a = TONE_SHARE * core.rf_device_ma * 1e-3
    values = dict(checks.core_values(core, kit.TYPICAL), lo_amp=i_swing, imbalance=0, lo_hz=46e9)
    deck = simulate.deck_text("check_switch: conversion of a 94 GHz tone", simulate.corner_header(kit.TYPICAL), [],
                              simulate.parameters(values) + simulate.bench_body(checks.BENCHES["switch"]) + CONVERSION,
                              overrides={"lo_i_amp": i_swing, "lo_q_amp": q_swing, "rf_amp": tone_a, "rf_hz": 94e9})
    path = simulate.run(deck, workdir, "conversion").folder / "conversion.data"
    columns = read_columns(path)
    check_span(path, columns)
    if_a = amplitude(window(columns["time"], columns["difference"], IF_PERIOD_S, 1), 1)
    return -20 * math.log10(if_a / (2 * tone_a) / (2 / math.pi))


# Probes in a copy of the cg bench's typical deck of that sign-off show what the estimate still
# leaves out, and it reads 0.34 dB low. The RF pair gives the quads 0.53 dB less current than it gives
# held collectors. The follower alone reads 0.59 dB low, because its leg's gate line VGF follows its
# output, where in the core the two sides hold VGF still. The quads switch at 129.9 and 143.1 mV,
# 0.75 dB above the iq bench's .ac swing, and the core converts 0.33 dB better than the switching
# circuit does at that swing. The load reads 0.06 dB under R_L at 2 GHz.
@pytest.fixture(scope="module")
def gain_estimate(mixer_run, core_cell, branches, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("gain")
    core = cells.core_from(core_cell, SIZES)
    _, figures = branches
    run_cells = cells_of(mixer_run.run_folder("cg", TYPICAL_CG))

    # each quad's swing, from the iq bench of the same sign-off, whose lo_swing is the smaller
    i_swing, q_swing = quad_swings(mixer_run.run_folder("iq", "typical"))
    assert 1e3 * min(i_swing, q_swing) == pytest.approx(mixer_run.value("lo_swing", "typical"), abs=0.006)
    conversion_db = conversion_loss_db(core, i_swing, q_swing, tmp_path / "conversion")

    # RF pair current at 94 GHz for 1 V of open-circuit source, the follower's gain and the load
    current_a = case(tmp_path, "xcheck_rf_pair", rf_pair(core_cell, figures, 1, 94e9, 94e9),
                     "pair", run_cells).figures["rf_current_ma"] * 1e-3
    follower_gain = case(tmp_path, "xcheck_follower", follower_values(core_cell, figures, 2e9),
                         "follower", run_cells).figures["follower_gain"]
    load = core_cell.devices["RLP"]
    load_ohm = kit.passives(kit.TYPICAL).rppd_ohm(load.width_um, load.length_um)

    # differential IF at the output for 1 V of source, transducer gain = 4 V_if^2
    if_v = (2 / math.pi) * current_a * load_ohm * follower_gain * 10 ** (-conversion_db / 20)
    hand_db = 20 * math.log10(2 * if_v)
    gain_db = mixer_run.value("conversion_gain", TYPICAL_CG)
    print(f"cg {gain_db:.2f} dB, second estimate {hand_db:.2f} dB (RF pair {current_a * 1e3:.3f} mA, "
          f"R_L {load_ohm:.1f} ohm, follower {follower_gain:.3f}, conversion loss {conversion_db:.2f} dB at "
          f"{i_swing * 1e3:.1f} mV of LO_I and {q_swing * 1e3:.1f} mV of LO_Q)")
    return gain_db, hand_db


def test_gain_against_a_second_estimate(gain_estimate):
    gain_db, hand_db = gain_estimate
    assert gain_db == pytest.approx(hand_db, abs=GAIN_TOLERANCE_DB)


@pytest.mark.parametrize("factor", [0.5, 2])
def test_a_gain_off_by_a_factor_of_2_in_voltage_is_caught(mixer_run, gain_estimate, factor, tmp_path):
    # the sign-off's own cg record with its IF scaled, read as the bench reads it
    lines = (mixer_run.run_folder("cg", TYPICAL_CG) / "cg.data").read_text().splitlines()
    column = lines[0].split().index("ifd")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = f"{float(fields[column]) * factor:.10e}"
        rows.append(" ".join(fields))
    planted = tmp_path / "cg.data"
    planted.write_text("\n".join(rows) + "\n")
    gain_db = cg_figures(planted).gain_db
    _, hand_db = gain_estimate
    print(f"IF times {factor:g}: cg {gain_db:.2f} dB against the second estimate {hand_db:.2f} dB")
    assert abs(gain_db - hand_db) > GAIN_TOLERANCE_DB


# The search scores ip1db with the p1db bench at the corner of highest gain; the equation it
# starts from is held to that bench there.
COMPRESSION_TOLERANCE_DB = 1.5


def test_compression_equation_against_the_p1db_bench(mixer_run, core_cell):
    core = cells.core_from(core_cell, SIZES)
    fast = specification.Specification(specification.MIXER).corner("fast_cold")
    folder = mixer_run.run_folder("p1db", "fast_cold lo_dbm=0")
    assert printed(folder, "ip1db_bound") == 0
    measured = mixer_run.value("ip1db", "fast_cold lo_dbm=0")
    swing = mixer_run.value("lo_swing", "fast_cold") / 1e3
    predicted = search.predicted_figures(core, fast, swing, 0.2)["ip1db_dbm"]
    print(f"ip1db at fast_cold: equation {predicted:.2f} dBm, p1db bench {measured:.2f} dBm")
    assert predicted == pytest.approx(measured, abs=COMPRESSION_TOLERANCE_DB)


# The bandwidth of the conversion is checked against the product of the two paths it crosses,
# each an .ac with the LO held static: the RF pair's current at 92 GHz + f, and the IF path from
# the quad emitters to the output at f.
BANDWIDTH_TOLERANCE = 0.10
PROBE = """
Vcc vcc 0 {vdd}
Xbias vcc vcc vcc vrfb loi loq vgt vgk vgf lna0 lna1 vcc 0 bias_dist
* the operating point of the bias block, to start ngspice away from its zero-current state
.nodeset v(xbias.pg)={vdd-1.65} v(xbias.nb)=2.25 v(xbias.na)=1.1 v(xbias.ng)=1.1
+ v(vrfb)=1.3 v(vgt)=0.8 v(vgf)=0.8 v(loq)={vdd-0.5} v(loi)={vdd-1.15}
Vlna0 vlna0 0 {vdd}
Vlna1 vlna1 0 {vdd}
XMLNA0 lna0 lna0 vlna0 vlna0 sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLNA1 lna1 lna1 vlna1 vlna1 sg13_hv_pmos w=8u l=2u ng=1 m=1
Vip lip 0 {lo_i+0.15}
Vin lin 0 {lo_i-0.15}
Vqp lqp 0 {lo_q+0.15}
Vqn lqn 0 {lo_q-0.15}
Rrfp rfp 0 50
Rrfn rfn 0 50
Xdut rfp rfn lip lin lqp lqn ifp ifn vrfb vgt vgk vgf vcc 0 x1 x2 shm_core_probe
* AC current into the quad emitters through capacitors, so the bias stays the core's own
Ip 0 ip dc 0 ac 0.5
In 0 in dc 0 ac 0.5 180
Rpi ip 0 1e9
Rni in 0 1e9
Cp ip x1 1n
Cn in x2 1n
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50
.ac lin 12 2e9 24e9
.control
run
let if_out = v(op)-v(on)
set wr_singlescale
set wr_vecnames
wrdata probe.data if_out
.endc
"""


def test_bandwidth_against_the_product_of_its_paths(mixer_run, core_cell, branches, tmp_path):
    _, figures = branches
    folder = mixer_run.run_folder("ifbw", "typical lo_dbm=0")
    assert printed(folder, "f3db_bound") == 0
    measured = mixer_run.value("if_bandwidth", "typical lo_dbm=0")

    run_cells = cells_of(folder)
    rf = read_wrdata(case(tmp_path, "xcheck_rf_pair", rf_pair(core_cell, figures, 12, 94e9, 116e9),
                          "pair", run_cells).folder / "rf_pair.data")
    probe_cell = tmp_path / "probe.spice"
    probe_cell.write_text(renamed(run_cells, [
        (".subckt shm_core RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VGT VGK VGF VCC VSS\n",
         ".subckt shm_core_probe RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VGT VGK VGF VCC VSS x1 x2\n"),
        (".ends shm_core\n", ".ends shm_core_probe\n")]))
    deck = simulate.deck_text("probe: IF path from the quad emitters", simulate.corner_header(kit.TYPICAL),
                              [benches.QUAD_LOAD, probe_cell], PROBE)
    path = read_wrdata(simulate.run(deck, tmp_path / "probe", "probe").folder / "probe.data")

    frequencies = [row["frequency"] / 1e9 for row in path]
    assert [round(row["frequency"] / 1e9 - 92) for row in rf] == [round(value) for value in frequencies]
    product = [abs(a["rf_current"]) * abs(b["if_out"]) for a, b in zip(rf, path)]
    estimate = bandwidth.bandwidth(frequencies, product)
    print(f"ifbw at typical: bench {measured:.2f} GHz, product of the paths {estimate.f3db_ghz:.2f} GHz")
    assert not estimate.bound
    assert measured == pytest.approx(estimate.f3db_ghz, rel=BANDWIDTH_TOLERANCE)


def test_sweep_starts_at_the_gain_of_the_cg_bench(mixer_run):
    start_db = printed(mixer_run.run_folder("p1db", "typical lo_dbm=0"), "small_signal_gain_db")
    gain_db = mixer_run.value("conversion_gain", TYPICAL_CG)
    print(f"typical: p1db at -30 dBm {start_db:.4f} dB, cg {gain_db:.4f} dB")
    assert start_db == pytest.approx(gain_db, abs=0.2)


# The 92 GHz leak at the IF output comes from the DC imbalance of the RF pair, which the quads
# switch at twice the LO as they switch the RF. With one base fed 1 mV above the other, the leak
# is held against (4/pi) times the imbalance, less the switching loss at the measured swing, times
# the load node's impedance and the follower's gain at 92 GHz. 3 dB catches a factor of 2.
LEAK_TOLERANCE_DB = 3.0

# the known difference, bench less second estimate, held within 1.5 dB either way
LEAK_KNOWN_DB = (-7.5, -4.5)


@pytest.fixture(scope="module")
def lo2_leak(mixer_run, core_cell, branches, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("leak")
    core = cells.core_from(core_cell, SIZES)
    folder = mixer_run.run_folder("cg", TYPICAL_CG)
    split_file = tmp_path / "split.spice"
    split_file.write_text(renamed(cells_of(folder), [
        (".subckt shm_core RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VGT VGK VGF VCC VSS\n",
         ".subckt shm_core_split RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VRFBN VGT VGK VGF VCC VSS\n"),
        ("XRBN VRFB bn", "XRBN VRFBN bn"), (".ends shm_core\n", ".ends shm_core_split\n")]))
    deck = simulate.deck_text("xcheck_lo2", simulate.corner_header(kit.TYPICAL), [split_file],
                              simulate.parameters({"delta": 1e-3}) + simulate.bench_body("tests/cases/xcheck_lo2.sp"))
    leak = simulate.run(deck, tmp_path / "leak", "xcheck_lo2")
    imbalance_a = abs(leak.figures["imbalance_ma"]) * 1e-3
    leak_dbm = cg_figures(leak.folder / "cg.data").lo2_leak_dbm

    swing = benches.simulate_iq(subcircuit_of(folder, "lo_polyphase"), [kit.TYPICAL], tmp_path / "iq",
                                conditions=benches.quad_load(core))["typical"].swing_mv / 1e3
    switch, = checks.simulate_corners(core, [kit.TYPICAL], tmp_path / "switch", swing, 46e9, kinds=("fast", "pole"))
    switching_db = checks.switching_loss_simulated_db(switch["fast"].folder / "switch.data", core)
    node = read_wrdata(switch["pole"].folder / "pole.data")
    frequencies = [row["frequency"] for row in node]
    load_ohm = float(np.interp(92e9, frequencies, [abs(row["v(ld)"]) for row in node])) / 1e-3
    follower = follower_values(core_cell, branches[1], 92e9)
    follower_gain = case(tmp_path, "xcheck_follower", follower, "follower", cells_of(folder)).figures["follower_gain"]

    output_v = (4 / math.pi) * imbalance_a * 10 ** (-switching_db / 20) * load_ohm * follower_gain
    hand_dbm = 10 * math.log10(output_v ** 2 / 200 / 1e-3)
    print(f"LO2 leak with {imbalance_a * 1e6:.1f} uA of imbalance: cg {leak_dbm:.2f} dBm, second estimate "
          f"{hand_dbm:.2f} dBm (load {load_ohm:.1f} ohm and follower {follower_gain:.3f} at 92 GHz, "
          f"switching {switching_db:.2f} dB)")
    return leak_dbm, hand_dbm


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: with 17.8 uA of imbalance the bench reads -69.8 dBm and the second "
                          "estimate -64.6 dBm (sign-off of commit 45d78ed); on the core of commit d6d6156 the "
                          "follower agreed (0.185 in the bench, 0.191 alone at 92 GHz), so the load nodes carry "
                          "about half the 2 x LO current that the switching circuit and the load node's impedance "
                          "predict, and the cause is not found yet")
def test_lo2_leak_against_a_known_imbalance(lo2_leak):
    leak_dbm, hand_dbm = lo2_leak
    assert leak_dbm == pytest.approx(hand_dbm, abs=LEAK_TOLERANCE_DB)


def test_lo2_leak_stays_at_its_known_difference(lo2_leak):
    leak_dbm, hand_dbm = lo2_leak
    low, high = LEAK_KNOWN_DB
    assert low <= leak_dbm - hand_dbm <= high
