#!/usr/bin/env python3
"""Post-script of the ifbw bench: prints the IF -3 dB bandwidth from the run's ifbw.data."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import post  # noqa: E402
from marginsizer.bandwidth import ifbw_figures  # noqa: E402


def figures(path):
    result = ifbw_figures(path)
    levels = dict(result.levels_db)
    return [("f3db_ghz", f"{result.f3db_ghz:.3f}"), ("f3db_bound", f"{int(result.bound)}"),
            ("gain_24ghz_db", f"{levels[24.0]:.3f}")]


if __name__ == "__main__":
    sys.exit(post.run("ifbw", "ifbw.data", figures))
