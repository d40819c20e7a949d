#!/usr/bin/env python3
"""Simulations and minutes to a mixer core that meets every row: equation warm start against optuna TPE."""
import argparse
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import devices, mixer, search, specification  # noqa: E402


def spread(values, digits):
    return " / ".join(f"{value:.{digits}f}" for value in (min(values), statistics.median(values), max(values)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="design/spec.toml")
    parser.add_argument("--runs", type=int, default=360, help="simulation budget of each search")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 11)))
    parser.add_argument("--workdir", default="build/benchmark")
    arguments = parser.parse_args()

    spec = search.read_spec(arguments.spec)
    corners = specification.corners(specification.MIXER)
    typical = next(corner for corner in corners if corner.name == "typical")
    density, _ = devices.peak_ft(typical, spec.density_vce_v, Path(arguments.workdir) / "ft")
    base = mixer.Core(density_ma=round(density, 3))

    results = []
    for label in ("equations", "tpe"):
        for seed in arguments.seeds:
            evaluator = search.Evaluator(corners, Path(arguments.workdir) / f"{label}{seed}", arguments.runs, spec.lo,
                                         spec.tail_vdsat_v, progress=True)
            began = time.monotonic()
            if label == "equations":
                found = search.warm_search(evaluator, base, seed=seed)
            else:
                found = search.random_search(evaluator, seed, start=base)
            minutes = (time.monotonic() - began) / 60
            runs = found.simulations if found else None
            results.append((label, seed, runs, len(evaluator.trials), minutes))
            print(f"{label} seed {seed}: {runs if runs is not None else 'none'} runs, {minutes:.2f} min",
                  file=sys.stderr, flush=True)

    print(f"peak-fT density {density:.3f} mA at VCE {spec.density_vce_v} V, LO {spec.lo['lo_dbm']:g} dBm, "
          f"budget {arguments.runs} runs")
    print("| search | seed | runs to a core meeting every row | candidates | minutes |")
    print("|---|---|---|---|---|")
    for label, seed, runs, trials, minutes in results:
        shown = runs if runs is not None else f"none in {arguments.runs}"
        print(f"| {label} | {seed} | {shown} | {trials} | {minutes:.2f} |")

    print()
    print("| search | seeds | found | runs, least / median / most | minutes, least / median / most |")
    print("|---|---|---|---|---|")
    for label in ("equations", "tpe"):
        rows = [result for result in results if result[0] == label]
        runs = [result[2] if result[2] is not None else arguments.runs for result in rows]
        found = sum(result[2] is not None for result in rows)
        print(f"| {label} | {len(rows)} | {found} | {spread(runs, 0)} | {spread([result[4] for result in rows], 2)} |")
    print("A search that found none counts as the whole budget of runs.")


if __name__ == "__main__":
    main()
