#!/usr/bin/env python3
"""Post-script of the iq bench: prints the I/Q figures from the run's iq.data."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import post  # noqa: E402
from marginsizer.iq import figures_from_file  # noqa: E402


def figures(path):
    result = figures_from_file(path)
    return [("phase_error_deg", f"{result.phase_error_deg:.4f}"),
            ("amplitude_error_db", f"{result.amplitude_error_db:.4f}"),
            ("swing_mv", f"{result.swing_mv:.2f}")]


if __name__ == "__main__":
    sys.exit(post.run("iq", "iq.data", figures))
