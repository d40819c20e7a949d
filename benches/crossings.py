#!/usr/bin/env python3
"""The iq bench on the extracted polyphase, the mixer core's op, cg, ifbw and p1db benches and the bias block's
startup and pd benches, at the crossings of the operating range."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import benches, simulate  # noqa: E402
from marginsizer.compression import p1db_figures  # noqa: E402
from marginsizer.kit import CROSSINGS  # noqa: E402
from marginsizer.settle import startup_figures  # noqa: E402


def main():
    netlist = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/lo_polyphase.spice")
    if not netlist.is_file():
        print(f"crossings: {netlist} is missing, run make extract first", file=sys.stderr)
        return 1
    results = benches.simulate_iq(netlist.read_text(), CROSSINGS, "build/crossings")
    print("| crossing | phase error (deg) | amplitude error (dB) | swing (mV) |")
    print("|---|---|---|---|")
    for corner in CROSSINGS:
        result = results[corner.name]
        print(f"| {corner.name} | {result.phase_error_deg:.2f} | {result.amplitude_error_db:.2f} "
              f"| {result.swing_mv:.0f} |")

    # the core on its schematic, through the extracted polyphase
    files = ["cells/bias_dist.spice", netlist, "cells/shm_core.spice"]
    op = benches.op_figures(files, CROSSINGS, "build/crossings/op")
    gains = benches.cg_gains(files, CROSSINGS, "build/crossings/cg", {})
    print()
    print("| crossing | conversion gain (dB) | core current (mA) | smallest VCE (V) | largest VCE (V) "
          "| tail above VDSAT (V) |")
    print("|---|---|---|---|---|---|")
    for corner in CROSSINGS:
        figures = op[corner.name]
        print(f"| {corner.name} | {gains[corner.name]:.2f} | {figures['core_ma']:.2f} "
              f"| {figures['vce_min_v']:.3f} | {figures['vce_max_v']:.3f} | {figures['tail_margin_v']:.3f} |")

    # bandwidth and compression
    widths = benches.ifbw(files, CROSSINGS, "build/crossings/ifbw", {})
    sweeps = simulate.run_bench("p1db", benches.P1DB, files, CROSSINGS, "build/crossings/p1db")
    print()
    print("| crossing | IF bandwidth (GHz) | ip1db (dBm) | peak VCE up to -12 dBm (V) |")
    print("|---|---|---|---|")
    for corner in CROSSINGS:
        sweep = p1db_figures(sweeps[corner.name].folder)
        width = widths[corner.name]
        shown = f"at least {width.f3db_ghz:.2f}" if width.bound else f"{width.f3db_ghz:.2f}"
        print(f"| {corner.name} | {shown} | {sweep.point} | {sweep.vce_peak_v:.3f} ({sweep.vce_peak_device}) |")

    # the bias block's power-up and power-down
    startup = simulate.run_bench("startup", "benches/startup.sp", files, CROSSINGS, "build/crossings/startup")
    down = simulate.run_bench("pd", "benches/pd.sp", files, CROSSINGS, "build/crossings/pd")
    print()
    print("| crossing | start-up (ns) | start-up VCE (V) | power-down current (uA) | power-down VCB (V) |")
    print("|---|---|---|---|---|")
    for corner in CROSSINGS:
        found = startup_figures(startup[corner.name].folder / "startup.data")
        peak = "undecided" if found.vce_peak_v is None else f"{found.vce_peak_v:.3f}"
        figures = down[corner.name].figures
        settle = f"{found.settle_ns:.1f}" if found.settled else "never"
        print(f"| {corner.name} | {settle} | {peak} | {figures['ivdd_ua']:.4f} "
              f"| {figures['vcb_max_v']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
