#!/usr/bin/env python3
"""Post-script of the p1db bench: prints the input 1 dB point and the peak VCE over the level sweep."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import post  # noqa: E402
from marginsizer.compression import p1db_figures  # noqa: E402


def figures(folder):
    sweep = p1db_figures(folder)
    if sweep.point.bound:
        print(f"p1db: the gain never fell 1 dB, so ip1db is {sweep.point}", file=sys.stderr)
    return [("ip1db_dbm", f"{sweep.point.dbm:.3f}"), ("ip1db_bound", "1" if sweep.point.bound else "0"),
            ("small_signal_gain_db", f"{sweep.small_signal_gain_db:.4f}"), ("vce_peak_v", f"{sweep.vce_peak_v:.4f}")]


if __name__ == "__main__":
    sys.exit(post.run("p1db", ".", figures))
