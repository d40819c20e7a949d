import re

import pytest

from marginsizer import probes, simulate
from marginsizer.report import cells_of, deck_of, header_of, subcircuit_of

# Each figure of the pd bench is taken from the last sign-off run at the condition where its row
# is worst, and held against a second estimate from that run's own deck.
HOLD_PORTS = ("vrfb", "loi", "loq")
FORCED_A = 10e-6
HOLD_TOLERANCE = 0.20
VCB_TOLERANCE_V = 1e-3
CURRENT_TOLERANCE = 0.10


def name_of(net):
    return "n_" + re.sub(r"\W", "_", net)


def operating_point(folder, workdir, cells=None):
    """Every HBT terminal's voltage in power-down, and the voltage of each held port with 10 uA
    forced into it, one port at a time."""
    hbts = probes.hbts((folder / "run.sp").read_text(), netlist=cells or cells_of(folder))
    nets = sorted({net for hbt in hbts for net in (hbt.collector, hbt.base, hbt.emitter)} | set(HOLD_PORTS))
    sources = "".join(f"Ihold_{port} 0 {port} dc 0\n" for port in HOLD_PORTS)
    lines = ["op"] + [f"let {name_of(net)} = v({net})" for net in nets]
    lines.append("print " + " ".join(name_of(net) for net in nets))
    for port in HOLD_PORTS:
        lines += [f"alter ihold_{port} dc = {FORCED_A:g}", "op", f"let forced_{port} = v({port})",
                  f"print forced_{port}", f"alter ihold_{port} dc = 0"]
    control = ".control\n" + "\n".join(lines) + "\n.endc"
    figures = simulate.run(deck_of(folder, control, sources, cells), workdir, "pd_forced").figures
    voltages = {net: figures[name_of(net)] for net in nets}
    return hbts, voltages, figures


@pytest.fixture(scope="module")
def power_down(mixer_run, tmp_path_factory):
    found = {}
    for row, bench in (("base_hold", "pd"), ("vcb_off", "pd"), ("hbt_off", "pd")):
        value, where = mixer_run.worst(row)
        folder = mixer_run.run_folder(bench, where)
        found[row] = (value, where, folder, *operating_point(folder, tmp_path_factory.mktemp(row)))
    return found


def test_hold_resistance_against_a_forced_current(power_down):
    value, where, _, _, voltages, figures = power_down["base_hold"]
    forced = forced_hold_ohm(figures, voltages)
    print(f"base_hold at {where}: {value:.1f} ohm from 1/gds, forced "
          + ", ".join(f"{port} {ohm:.1f} ohm" for port, ohm in forced.items()))
    assert max(forced.values()) == pytest.approx(value, rel=HOLD_TOLERANCE)


def forced_hold_ohm(figures, voltages):
    return {port: (figures[f"forced_{port}"] - voltages[port]) / FORCED_A for port in HOLD_PORTS}


def test_a_pull_down_wired_off_its_port_is_caught(power_down, tmp_path):
    # the same device and size, so its 1/gds and the bench's figure stay as they are
    value, _, folder, *_ = power_down["base_hold"]
    cells = (folder / "cells.spice").read_text()
    planted = re.sub(r"^(XMNRBOFF) VRFB ", r"\1 rb_open ", cells, flags=re.M | re.I)
    assert planted != cells
    (tmp_path / "cells.spice").write_text(planted)
    _, voltages, figures = operating_point(folder, tmp_path / "run", tmp_path / "cells.spice")
    forced = forced_hold_ohm(figures, voltages)
    print(f"pull-down of VRFB opened: forced {forced['vrfb']:.4g} ohm against {value:.1f} ohm")
    assert max(forced.values()) > (1 + HOLD_TOLERANCE) * value


def test_largest_collector_base_voltage_from_the_netlist(power_down):
    value, where, _, hbts, voltages, _ = power_down["vcb_off"]
    vcb = {hbt.path: voltages[hbt.collector] - voltages[hbt.base] for hbt in hbts}
    print(f"vcb_off at {where}: {value:.4f} V, from the nets of each HBT {max(vcb.values()):.4f} V at "
          f"{max(vcb, key=vcb.get)}")
    assert max(vcb.values()) == pytest.approx(value, abs=VCB_TOLERANCE_V)


def test_largest_collector_current_of_each_hbt_alone(power_down, tmp_path):
    # each HBT alone, its terminals held at their power-down voltages
    value, where, folder, hbts, voltages, _ = power_down["hbt_off"]
    lines = []
    for index, hbt in enumerate(hbts):
        lines += [f"Vc{index} c{index} 0 {voltages[hbt.collector]:.9g}",
                  f"Vb{index} b{index} 0 {voltages[hbt.base]:.9g}",
                  f"Ve{index} e{index} 0 {voltages[hbt.emitter]:.9g}",
                  f"XQ{index} c{index} b{index} e{index} 0 npn13G2 Nx={hbt.nx}"]
    lines += [".control", "op"] + [f"let ic{index} = abs(i(vc{index}))*1e9" for index in range(len(hbts))]
    lines += ["print " + " ".join(f"ic{index}" for index in range(len(hbts))), ".endc"]
    deck = simulate.deck_text("each HBT alone at its power-down voltages", header_of(folder), [], "\n".join(lines))
    figures = simulate.run(deck, tmp_path / "alone", "alone").figures
    currents = {hbt.path: figures[f"ic{index}"] for index, hbt in enumerate(hbts)}
    largest = max(currents, key=currents.get)
    print(f"hbt_off at {where}: {value:.4g} nA, alone {currents[largest]:.4g} nA at {largest}")
    assert currents[largest] == pytest.approx(value, rel=CURRENT_TOLERANCE)


# Every path from VCC in power-down: the terminals of bias_dist's devices on VCC (every PMOS bulk
# among them), and the collectors and follower bases that the core's loads feed.
PD_COLLECTORS = ("qu1", "qu2", "qu3", "qu4", "qfp", "qfn")


def vcc_terminals(netlist):
    terms = []
    for line in netlist.splitlines():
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


def test_power_down_current_against_the_device_currents(mixer_run, tmp_path):
    value, where = mixer_run.worst("pd_current")
    folder = mixer_run.run_folder("pd", where)
    terms = (vcc_terminals(subcircuit_of(folder, "bias_dist"))
             + [f"@q.xdut.x{name}.qnpn13g2[ic]" for name in PD_COLLECTORS]
             + [f"@q.xdut.x{name}.qnpn13g2[ib]" for name in ("qfp", "qfn")])
    control = (".control\nop\nlet device_sum_ua = (" + "+".join(terms).replace("+-", "-") + ")*1e6\n"
               "print device_sum_ua\n.endc")
    device_sum = simulate.run(deck_of(folder, control), tmp_path / "pd", "pd_sum").figures["device_sum_ua"]
    print(f"power-down current at {where}: {value:.4g} uA, sum of device currents {device_sum:.4g} uA")
    assert value > 0
    assert device_sum == pytest.approx(value, rel=0.1)

