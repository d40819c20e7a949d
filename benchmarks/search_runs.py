#!/usr/bin/env python3
"""Simulations to a mixer core that meets every row: equation warm start against optuna TPE from random sizes."""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import devices, mixer, predict, search  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="design/spec.toml")
    parser.add_argument("--runs", type=int, default=360, help="simulation budget of each search")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--workdir", default="build/benchmark")
    arguments = parser.parse_args()

    spec = search.read_spec(arguments.spec)
    corners = predict.corners()
    typical = next(corner for corner in corners if corner["name"] == "typical")
    density, _ = devices.peak_ft(typical, spec.density_vce_v, Path(arguments.workdir) / "ft")
    base = mixer.Core(density_ma=round(density, 3))

    results = []
    for label, seed in [("equations", spec.seed)] + [("tpe", seed) for seed in arguments.seeds]:
        evaluator = search.Evaluator(corners, Path(arguments.workdir) / f"{label}{seed}", arguments.runs,
                                     spec.lo_peak_v, spec.tail_vdsat_v, progress=True)
        began = time.monotonic()
        if label == "equations":
            found = search.warm_search(evaluator, base, seed=seed)
        else:
            found = search.random_search(evaluator, seed, start=base)
        minutes = (time.monotonic() - began) / 60
        results.append((label, seed, found.simulations if found else None, len(evaluator.trials), minutes))

    print(f"peak-fT density {density:.3f} mA at VCE {spec.density_vce_v} V, LO {spec.lo_peak_v} V per side, "
          f"budget {arguments.runs} runs")
    print("| search | seed | runs to a core meeting every row | trials | minutes |")
    print("|---|---|---|---|---|")
    for label, seed, runs, trials, minutes in results:
        shown = runs if runs is not None else f"none in {arguments.runs}"
        print(f"| {label} | {seed} | {shown} | {trials} | {minutes:.1f} |")

    warm = results[0][2]
    random_runs = [runs if runs is not None else arguments.runs for _, _, runs, _, _ in results[1:]]
    censored = sum(runs is None for _, _, runs, _, _ in results[1:])
    if warm:
        bound = "at least " if censored else ""
        print(f"ratio of mean TPE runs to warm-start runs: {bound}{sum(random_runs) / len(random_runs) / warm:.2f}"
              + (f" ({censored} TPE searches found none and count as the budget)" if censored else ""))
    else:
        print("the warm start found no core within the budget, so no ratio is given")


if __name__ == "__main__":
    main()
