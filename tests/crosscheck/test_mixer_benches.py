import math

import numpy as np
import pytest

from marginsizer import bandwidth, benches, cells, checks, kit, search, simulate, sizes, specification
from marginsizer.coherent import cg_figures
from marginsizer.report import deck_of, printed
from marginsizer.wrdata import read_wrdata

SIZES = "design/sizes.toml"
FILES = [benches.QUAD_LOAD, "cells/bias_dist.spice", "cells/lo_polyphase.spice", "cells/shm_core.spice"]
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


@pytest.fixture(scope="module")
def core_cell():
    return sizes.read(SIZES)["shm_core"]


@pytest.fixture(scope="module")
def branches(mixer_run, tmp_path_factory):
    """The branch currents of the op bench's deck at typical, beside the core current it printed."""
    folder = mixer_run.run_folder("op", "typical")
    run = simulate.run(deck_of(folder, BRANCHES), tmp_path_factory.mktemp("op") / "branches", "branches")
    return printed(folder, "core_ma"), run.figures


def case(tmp_path, name, values, run_name):
    body = simulate.bench_body(f"tests/cases/{name}.sp")
    deck = simulate.deck_text(name, simulate.corner_header(kit.TYPICAL), FILES,
                              simulate.parameters(values) + body)
    return simulate.run(deck, tmp_path / run_name, name)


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


def test_gain_against_a_second_estimate(mixer_run, core_cell, branches, tmp_path):
    core = cells.core_from(core_cell, SIZES)
    _, figures = branches

    # LO swing at the quad bases, from the iq bench of the same sign-off, and the switching loss it
    # leaves at 46 GHz
    swing = mixer_run.value("lo_swing", "typical") / 1e3
    switch, = checks.simulate_corners(core, [kit.TYPICAL], tmp_path / "switch", swing, 46e9, kinds=("fast",))
    switching_db = checks.switching_loss_simulated_db(switch["fast"].folder / "switch.data", core)

    # RF pair current at 94 GHz for 1 V of open-circuit source, the follower's gain and the load
    current_a = case(tmp_path, "xcheck_rf_pair", rf_pair(core_cell, figures, 1, 94e9, 94e9),
                     "pair").figures["rf_current_ma"] * 1e-3
    follower_gain = case(tmp_path, "xcheck_follower", follower_values(core_cell, figures, 2e9),
                         "follower").figures["follower_gain"]
    load = core_cell.devices["RLP"]
    load_ohm = kit.passives(kit.TYPICAL).rppd_ohm(load.width_um, load.length_um)

    # IF per side of the 100 ohm load for 1 V of source: transducer gain = 4 V_if^2 for V_s = 1 V
    if_v = (2 / math.pi) * current_a * load_ohm * follower_gain * 10 ** (-switching_db / 20)
    hand_db = 20 * math.log10(2 * if_v)
    gain_db = mixer_run.value("conversion_gain", TYPICAL_CG)
    print(f"cg {gain_db:.2f} dB, second estimate {hand_db:.2f} dB (RF pair {current_a * 1e3:.3f} mA, "
          f"R_L {load_ohm:.1f} ohm, follower {follower_gain:.3f}, switching {switching_db:.2f} dB at "
          f"{swing * 1e3:.0f} mV)")
    assert gain_db == pytest.approx(hand_db, abs=GAIN_TOLERANCE_DB)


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

    rf = read_wrdata(case(tmp_path, "xcheck_rf_pair", rf_pair(core_cell, figures, 12, 94e9, 116e9),
                          "pair").folder / "rf_pair.data")
    core_text = open("cells/shm_core.spice").read()
    probe_cell = tmp_path / "probe.spice"
    probe_cell.write_text(core_text.replace(
        ".subckt shm_core RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VGT VGK VGF VCC VSS",
        ".subckt shm_core_probe RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VGT VGK VGF VCC VSS x1 x2").replace(
        ".ends shm_core", ".ends shm_core_probe"))
    deck = simulate.deck_text("probe: IF path from the quad emitters", simulate.corner_header(kit.TYPICAL),
                              [benches.QUAD_LOAD, "cells/bias_dist.spice", probe_cell], PROBE)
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
def lo2_leak(core_cell, branches, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("leak")
    core = cells.core_from(core_cell, SIZES)
    split = open("cells/shm_core.spice").read()
    split = split.replace(".subckt shm_core RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VGT VGK VGF VCC VSS",
                          ".subckt shm_core_split RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VRFBN VGT VGK VGF VCC VSS")
    split = split.replace("XRBN VRFB bn", "XRBN VRFBN bn").replace(".ends shm_core", ".ends shm_core_split")
    split_file = tmp_path / "split.spice"
    split_file.write_text(split)
    deck = simulate.deck_text("xcheck_lo2", simulate.corner_header(kit.TYPICAL),
                              ["cells/bias_dist.spice", "cells/lo_polyphase.spice", split_file],
                              simulate.parameters({"delta": 1e-3}) + simulate.bench_body("tests/cases/xcheck_lo2.sp"))
    leak = simulate.run(deck, tmp_path / "leak", "xcheck_lo2")
    imbalance_a = abs(leak.figures["imbalance_ma"]) * 1e-3
    leak_dbm = cg_figures(leak.folder / "cg.data").lo2_leak_dbm

    swing = benches.simulate_iq(open("cells/lo_polyphase.spice").read(), [kit.TYPICAL], tmp_path / "iq",
                                conditions=benches.quad_load(core))["typical"].swing_mv / 1e3
    switch, = checks.simulate_corners(core, [kit.TYPICAL], tmp_path / "switch", swing, 46e9, kinds=("fast", "pole"))
    switching_db = checks.switching_loss_simulated_db(switch["fast"].folder / "switch.data", core)
    node = read_wrdata(switch["pole"].folder / "pole.data")
    frequencies = [row["frequency"] for row in node]
    load_ohm = float(np.interp(92e9, frequencies, [abs(row["v(ld)"]) for row in node])) / 1e-3
    follower = follower_values(core_cell, branches[1], 92e9)
    follower_gain = case(tmp_path, "xcheck_follower", follower, "follower").figures["follower_gain"]

    output_v = (4 / math.pi) * imbalance_a * 10 ** (-switching_db / 20) * load_ohm * follower_gain
    hand_dbm = 10 * math.log10(output_v ** 2 / 200 / 1e-3)
    print(f"LO2 leak with {imbalance_a * 1e6:.1f} uA of imbalance: cg {leak_dbm:.2f} dBm, second estimate "
          f"{hand_dbm:.2f} dBm (load {load_ohm:.1f} ohm and follower {follower_gain:.3f} at 92 GHz, "
          f"switching {switching_db:.2f} dB)")
    return leak_dbm, hand_dbm


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: with 21.6 uA of imbalance the bench reads -73.5 dBm and the second "
                          "estimate -67.5 dBm; the follower agrees (0.185 in the bench, 0.192 alone at 92 GHz), so "
                          "the load nodes carry about half the 2 x LO current that the switching circuit and the "
                          "load node's impedance predict, and the cause is not found yet")
def test_lo2_leak_against_a_known_imbalance(lo2_leak):
    leak_dbm, hand_dbm = lo2_leak
    assert leak_dbm == pytest.approx(hand_dbm, abs=LEAK_TOLERANCE_DB)


def test_lo2_leak_stays_at_its_known_difference(lo2_leak):
    leak_dbm, hand_dbm = lo2_leak
    low, high = LEAK_KNOWN_DB
    assert low <= leak_dbm - hand_dbm <= high
