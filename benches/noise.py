#!/usr/bin/env python3
"""Post-script of the noise bench: prints the double-sideband noise figure from the run's two records."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import post  # noqa: E402
from marginsizer.noise import nf_figures  # noqa: E402


def figures(folder):
    result = nf_figures(folder)
    return [("nf_dsb_db", f"{result.nf_dsb_db:.3f}"), ("noise_bins", f"{result.bins}")]


if __name__ == "__main__":
    sys.exit(post.run("noise", ".", figures))
