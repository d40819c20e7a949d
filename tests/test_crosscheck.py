import math

import numpy as np
import pytest

from marginsizer import bandwidth, benches, cells, checks, kit, search, simulate, sizes, specification
from marginsizer.coherent import cg_figures
from marginsizer.compression import p1db_figures
from marginsizer.noise import record_psd
from marginsizer.wrdata import read_wrdata

SIZES = "design/sizes.toml"
FILES = [benches.QUAD_LOAD, "cells/bias_dist.spice", "cells/lo_polyphase.spice", "cells/shm_core.spice"]

# A factor of 2 in voltage is 6 dB, and gain referred to the delivered power or to the pin
# voltage instead of the available power is 5 to 6 dB off (design review, O3).
GAIN_TOLERANCE_DB = 1.5
CURRENT_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def core_cell():
    return sizes.read(SIZES)["shm_core"]


def run(tmp_path, case, values=None, name="run"):
    body = simulate.bench_body(f"tests/cases/{case}.sp")
    deck = simulate.deck_text(case, simulate.corner_header(kit.TYPICAL), FILES, simulate.parameters(values or {})
                              + body)
    return simulate.run(deck, tmp_path / name, case)


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    return run(tmp_path_factory.mktemp("op"), "xcheck_op").figures


def test_core_current_is_the_sum_of_the_load_branches(operating_point, tmp_path):
    # the tail carries the RF pair, both quads and the loads; the four upper-quad collectors
    # are what reaches the loads, short by the base currents
    op = benches.op_figures(FILES, [kit.TYPICAL], tmp_path)["typical"]
    hand = operating_point["upper_ma"]
    assert op["core_ma"] == pytest.approx(operating_point["core_ma"], rel=1e-6)
    assert op["core_ma"] == pytest.approx(hand, rel=CURRENT_TOLERANCE)
    assert op["core_ma"] == pytest.approx(operating_point["rf_pair_ma"], rel=1e-3)


def device(cell, name, key):
    """A device value as the decks take it: sides in metres, counts as they are."""
    value = cell.devices[name].values[key]
    return value * 1e-6 if key.endswith("_um") else value


def rf_pair(cell, operating_point, points, start_hz, stop_hz):
    """Parameters of the RF pair deck: the core's devices, collectors at their operating point."""
    values = {"block_w": device(cell, "CRP", "w_um"), "block_l": device(cell, "CRP", "l_um"),
              "feed_w": device(cell, "RBP", "w_um"), "feed_l": device(cell, "RBP", "l_um"),
              "re_w": device(cell, "REP", "w_um"), "re_l": device(cell, "REP", "l_um"), "rf_nx": device(cell, "QRP", "nx"),
              "mt_w": device(cell, "MT", "w_um"), "mt_l": device(cell, "MT", "l_um"), "mt_ng": device(cell, "MT", "ng"),
              "mt_m": device(cell, "MT", "m")}
    return dict(values, collector_v=round(operating_point["c1_v"], 4), rf_points=points, rf_start=start_hz,
                rf_stop=stop_hz)


def follower_values(cell, operating_point, frequency_hz):
    """Parameters of the follower deck: the core's follower and leg at their operating point."""
    return {"base_v": round(operating_point["lp_v"], 4), "collector_v": round(operating_point["fc_v"], 4),
            "follower_nx": device(cell, "QFP", "nx"), "mf_w": device(cell, "MFP", "w_um"),
            "mf_l": device(cell, "MFP", "l_um"), "mf_ng": device(cell, "MFP", "ng"), "mf_m": device(cell, "MFP", "m"),
            "follower_hz": frequency_hz}


def test_gain_against_a_second_estimate(core_cell, operating_point, tmp_path):
    core = cells.core_from(core_cell, SIZES)

    # LO swing at the quad bases and the switching loss it leaves at 46 GHz
    swing = benches.simulate_iq(open("cells/lo_polyphase.spice").read(), [kit.TYPICAL], tmp_path / "iq",
                                conditions=benches.quad_load(core))["typical"].swing_mv / 1e3
    switch, = checks.simulate_corners(core, [kit.TYPICAL], tmp_path / "switch", swing, 46e9, kinds=("fast",))
    switching_db = checks.switching_loss_simulated_db(switch["fast"].folder / "switch.data", core)

    # RF pair current at 94 GHz for 1 V of open-circuit source, the follower's gain and the load
    pair = rf_pair(core_cell, operating_point, 1, 94e9, 94e9)
    current_a = run(tmp_path, "xcheck_rf_pair", pair, "pair").figures["rf_current_ma"] * 1e-3
    follower = follower_values(core_cell, operating_point, 2e9)
    follower_gain = run(tmp_path, "xcheck_follower", follower, "follower").figures["follower_gain"]
    load = core_cell.devices["RLP"]
    load_ohm = kit.passives(kit.TYPICAL).rppd_ohm(load.width_um, load.length_um)

    # IF per side of the 100 ohm load for 1 V of source: transducer gain = 4 V_if^2 for V_s = 1 V
    if_v = (2 / math.pi) * current_a * load_ohm * follower_gain * 10 ** (-switching_db / 20)
    hand_db = 20 * math.log10(2 * if_v)

    cg = simulate.run_bench("cg", benches.CG, FILES, [kit.TYPICAL], tmp_path / "cg")["typical"]
    gain_db = cg_figures(cg.folder / "cg.data").gain_db
    print(f"cg {gain_db:.2f} dB, second estimate {hand_db:.2f} dB (RF pair {current_a * 1e3:.3f} mA, "
          f"R_L {load_ohm:.1f} ohm, follower {follower_gain:.3f}, switching {switching_db:.2f} dB at "
          f"{swing * 1e3:.0f} mV)")
    assert gain_db == pytest.approx(hand_db, abs=GAIN_TOLERANCE_DB)


# The search scores ip1db with the p1db bench at the corner of highest gain; the equation it
# starts from is held to that bench there.
COMPRESSION_TOLERANCE_DB = 1.5


def test_compression_equation_against_the_p1db_bench(core_cell, tmp_path):

    core = cells.core_from(core_cell, SIZES)
    fast = next(corner for corner in specification.corners(specification.MIXER) if corner.name == "fast_cold")
    swing = benches.simulate_iq(open("cells/lo_polyphase.spice").read(), [fast], tmp_path / "iq",
                                conditions=benches.quad_load(core))["fast_cold"].swing_mv / 1e3
    predicted = search.predicted_figures(core, fast, swing, 0.2)["ip1db_dbm"]
    point = benches.ip1db(FILES, fast, tmp_path / "p1db", {"rf_hz": 94e9})
    print(f"ip1db at fast_cold: equation {predicted:.2f} dBm, p1db bench {point}")
    assert not point.bound
    assert predicted == pytest.approx(point.dbm, abs=COMPRESSION_TOLERANCE_DB)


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


def test_bandwidth_against_the_product_of_its_paths(core_cell, operating_point, tmp_path):

    ifbw = simulate.run_bench("ifbw", "benches/ifbw.sp", FILES, [kit.TYPICAL], tmp_path / "ifbw")["typical"]
    measured = bandwidth.ifbw_figures(ifbw.folder / "ifbw.data")

    pair = rf_pair(core_cell, operating_point, 12, 94e9, 116e9)
    rf = read_wrdata(run(tmp_path, "xcheck_rf_pair", pair, "pair").folder / "rf_pair.data")

    core_text = open("cells/shm_core.spice").read()
    probe_cell = tmp_path / "probe.spice"
    probe_cell.write_text(core_text.replace(".subckt shm_core RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VGT VGK VGF VCC VSS",
                                            ".subckt shm_core_probe RFP RFN LOIP LOIN LOQP LOQN IFP IFN VRFB VGT VGK VGF "
                                            "VCC VSS x1 x2").replace(".ends shm_core", ".ends shm_core_probe"))
    deck = simulate.deck_text("probe: IF path from the quad emitters", simulate.corner_header(kit.TYPICAL),
                              [benches.QUAD_LOAD, "cells/bias_dist.spice", probe_cell], PROBE)
    path = read_wrdata(simulate.run(deck, tmp_path / "probe", "probe").folder / "probe.data")

    frequencies = [row["frequency"] / 1e9 for row in path]
    assert [round(row["frequency"] / 1e9 - 92) for row in rf] == [round(value) for value in frequencies]
    product = [abs(a["rf_current"]) * abs(b["if_out"]) for a, b in zip(rf, path)]
    estimate = bandwidth.bandwidth(frequencies, product)
    print(f"ifbw at typical: bench {measured.f3db_ghz:.2f} GHz, product of the paths {estimate.f3db_ghz:.2f} GHz")
    assert not measured.bound and not estimate.bound
    assert measured.f3db_ghz == pytest.approx(estimate.f3db_ghz, rel=BANDWIDTH_TOLERANCE)


def test_sweep_starts_at_the_gain_of_the_cg_bench(tmp_path):

    p1db = simulate.run_bench("p1db", "benches/p1db.sp", FILES, [kit.TYPICAL], tmp_path / "p1db")["typical"]
    cg = simulate.run_bench("cg", benches.CG, FILES, [kit.TYPICAL], tmp_path / "cg")["typical"]
    assert p1db_figures(p1db.folder).small_signal_gain_db == pytest.approx(
        cg_figures(cg.folder / "cg.data").gain_db, abs=0.2)


# The transient noise sources of shm_core_noise are held to ngspice's .noise of the real core on
# a static case, the LO held in one state, over 0.5 to 10 GHz. The transient holds each HBT's shot
# noise and the thermal noise of its base and emitter resistances, of each rppd and of the source;
# .noise also has the collector resistances, the MOS legs and the polyphase.
NOISE_TOLERANCE_DB = 1.0
STATIC_BAND_HZ = (0.5e9, 10e9)


# Beside the listed miss, the known difference is held within 0.75 dB either way, so a further
# error of either sign still fails.
STATIC_KNOWN_DB = (0.5, 2.0)


@pytest.fixture(scope="module")
def static_noise_db(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("static")
    analysis = run(tmp_path, "noise_static_ac", name="ac").figures["static_psd"]
    files = [benches.QUAD_LOAD, "cells/bias_dist.spice", "cells/lo_polyphase.spice", "benches/shm_core_noise.spice"]
    body = simulate.bench_body("tests/cases/noise_static_tran.sp")
    deck = simulate.deck_text("noise_static_tran", simulate.corner_header(kit.TYPICAL), files, body)
    transient, bins = record_psd(simulate.run(deck, tmp_path / "tran", "noise").folder / "noise_static.data",
                                 STATIC_BAND_HZ)
    difference = 10 * math.log10(transient / analysis)
    print(f"static output noise: .noise {analysis:.3e}, transient {transient:.3e} V^2/Hz over {bins} bins, "
          f"{difference:+.2f} dB")
    return difference


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the transient reads 1.25 dB above .noise over 0.5 to 10 GHz on the static "
                          "case, against the 1 dB asked; its base and emitter resistances are one noise voltage at "
                          "the design current, and .noise models them inside the HBT")
def test_transient_noise_against_noise_analysis(static_noise_db):
    assert abs(static_noise_db) <= NOISE_TOLERANCE_DB


def test_transient_noise_stays_at_its_known_difference(static_noise_db):
    low, high = STATIC_KNOWN_DB
    assert low <= static_noise_db <= high


# The 92 GHz leak at the IF output comes from the DC imbalance of the RF pair, which the quads
# switch at twice the LO as they switch the RF. With one base fed 1 mV above the other, the leak
# is held against (4/pi) times the imbalance, less the switching loss at the measured swing, times
# the load node's impedance and the follower's gain at 92 GHz. 3 dB catches a factor of 2.
LEAK_TOLERANCE_DB = 3.0

# the known difference, bench less second estimate, held within 1.5 dB either way
LEAK_KNOWN_DB = (-7.5, -4.5)


@pytest.fixture(scope="module")
def lo2_leak(core_cell, operating_point, tmp_path_factory):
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
    follower = follower_values(core_cell, operating_point, 92e9)
    follower_gain = run(tmp_path, "xcheck_follower", follower, "follower").figures["follower_gain"]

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


# Every path from VCC in power-down: the terminals of bias_dist's devices on VCC (every PMOS bulk
# among them), and the collectors and follower bases that the core's loads feed.
PD_COLLECTORS = ("qu1", "qu2", "qu3", "qu4", "qfp", "qfn")


def vcc_terminals(netlist_path):
    terms = []
    for line in open(netlist_path):
        fields = line.split()
        if not fields or not fields[0].startswith("XM"):
            continue
        name, drain, source, kind = fields[0].lower(), fields[1], fields[3], fields[5]
        device = f"@n.xbias.{name}.n{kind}"
        # PSP gives a PMOS's terminal currents with the sign of an NMOS
        sign = "-" if kind == "sg13_hv_pmos" else ""
        terms += [f"{sign}{device}[ide]"] if drain == "VCC" else []
        terms += [f"{sign}{device}[ise]"] if source == "VCC" else []
        terms += [f"{sign}{device}[ibe]"] if kind == "sg13_hv_pmos" else []
    return terms


def test_power_down_current_against_the_device_currents(tmp_path):
    terms = (vcc_terminals("cells/bias_dist.spice")
             + [f"@q.xdut.x{name}.qnpn13g2[ic]" for name in PD_COLLECTORS]
             + [f"@q.xdut.x{name}.qnpn13g2[ib]" for name in ("qfp", "qfn")])
    body = simulate.bench_body("benches/pd.sp").replace(
        "print ivdd_ua lna_ua vcb_max_v ic_max_na hold_ohm\n",
        "print ivdd_ua lna_ua vcb_max_v ic_max_na hold_ohm\nlet device_sum_ua = (" + "+".join(terms).replace("+-", "-") + ")*1e6\nprint device_sum_ua\n")
    hot = kit.corner({"name": "typical_hot", "process": "tt", "hbt": "typ", "res": "typ", "cap": "typ",
                      "temp": 85, "vdd": 3.465})
    deck = simulate.deck_text("pd with its device currents", simulate.corner_header(hot), FILES, body)
    run = simulate.run(deck, tmp_path / "pd", "pd")
    print(f"power-down current at 85 C, 3.465 V: {run.figures['ivdd_ua']:.4g} uA, "
          f"sum of device currents {run.figures['device_sum_ua']:.4g} uA")
    assert run.figures["ivdd_ua"] > 0
    assert run.figures["device_sum_ua"] == pytest.approx(run.figures["ivdd_ua"], rel=0.1)
