#!/usr/bin/env python3
"""Post-script of the start-up bench: prints the settling time and start-up VCE peak from the run's startup.data."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import post  # noqa: E402
from marginsizer.settle import startup_figures  # noqa: E402


def figures(path):
    result = startup_figures(path)

    # A tail that never enters the band gets the window length, which the bench keeps at twice
    # the start-up limit.
    settle = result.settle_ns if result.settled else result.window_ns
    return [("settle_ns", f"{settle:.4f}"), ("vce_peak_v", f"{result.vce_peak_v:.4f}")]


if __name__ == "__main__":
    sys.exit(post.run("startup", "startup.data", figures))
