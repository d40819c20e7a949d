#!/usr/bin/env python3
"""Post-script of the cg bench: prints the conversion gain and LO2 leak from the run's cg.data."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import post  # noqa: E402
from marginsizer.coherent import cg_figures  # noqa: E402


def figures(path):
    result = cg_figures(path)
    return [("gain_db", f"{result.gain_db:.4f}"), ("lo2_leak_dbm", f"{result.lo2_leak_dbm:.4f}"),
            ("if_peak_mv", f"{1e3 * result.if_peak_v:.4f}")]


if __name__ == "__main__":
    sys.exit(post.run("cg", "cg.data", figures))
