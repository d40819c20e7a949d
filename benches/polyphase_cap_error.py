#!/usr/bin/env python3
"""Every row that the polyphase's capacitors reach, with each cap_cmim of lo_polyphase drawn 20 % smaller and 20 %
larger in capacitance than the sizes file holds, on the schematic and without wiring allowance."""
import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import benches, cells, kit, netlist, search, sizes, specification  # noqa: E402
from marginsizer.sizes import snap  # noqa: E402

FACTORS = (0.8, 1.0, 1.2)


def scaled(cell, factor):
    """The cell with every cap_cmim drawn square at factor times its capacitance at typical."""
    passives = kit.passives()
    devices = {}
    for name, device in cell.devices.items():
        if device.kind == "cap_cmim":
            side = snap(passives.cmim_side_um(factor * passives.cmim_f(device.width_um, device.length_um)))
            device = replace(device, values=dict(device.values, w_um=side, l_um=side))
        devices[name] = device
    return replace(cell, devices=devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--workdir", default="build/polyphase_cap_error")
    arguments = parser.parse_args()
    found = sizes.read(arguments.sizes)
    core = cells.core_from(found["shm_core"], arguments.sizes)
    corners = specification.corners(specification.MIXER)
    rows = search.spec_rows()
    print("| capacitance | corner | phase error (deg) | swing (mV) |")
    print("|---|---|---|---|")
    worst = {}
    for factor in FACTORS:
        text = netlist.subcircuit(scaled(found["lo_polyphase"], factor), arguments.sizes)
        folder = Path(arguments.workdir) / f"c{factor:g}"
        for name, result in benches.simulate_iq(text, corners, folder / "iq").items():
            print(f"| {factor:g} C | {name} | {result.phase_error_deg:.2f} | {result.swing_mv:.1f} |")
        evaluator = search.Evaluator(corners, folder / "core", math.inf, polyphase=text, wiring_f=0.0)
        trial = evaluator.evaluate(core)
        for row in rows:
            if row.name in search.RULES:
                continue
            values = {name: figures[row.figure] for name, figures in trial.figures.items() if row.figure in figures}
            where = min(values, key=lambda name: row.margin(values[name]))
            worst[row.name, factor] = (values[where], where)
    print()
    print("| row | " + " | ".join(f"{factor:g} C" for factor in FACTORS) + " |")
    print("|---|" + "---|" * len(FACTORS))
    for row in rows:
        if row.name in search.RULES:
            continue
        shown = [f"{worst[row.name, factor][0]:.3f} ({worst[row.name, factor][1]})" for factor in FACTORS]
        print(f"| {row.name} | " + " | ".join(shown) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
