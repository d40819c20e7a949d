#!/usr/bin/env python3
"""Post-script of the start-up bench: prints the settling time and start-up VCE peak from the run's startup.data."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import post  # noqa: E402
from marginsizer.settle import IC_FLOOR_A, startup_figures  # noqa: E402


def figures(path):
    result = startup_figures(path)

    # A tail that never enters the band gets the window length, which the bench keeps at twice
    # the start-up limit. With no HBT above the floor the peak is undecided, so vce_peak_v is
    # left unprinted and its row fails as not measured.
    found = [("settle_ns", f"{result.settle_or_window_ns:.4f}")]
    if result.vce_peak_v is None:
        print(f"startup: vce_peak_v undecided: no HBT carries more than {IC_FLOOR_A:g} A in {path}", file=sys.stderr)
    else:
        found.append(("vce_peak_v", f"{result.vce_peak_v:.4f}"))
    return found


if __name__ == "__main__":
    sys.exit(post.run("startup", "startup.data", figures))
