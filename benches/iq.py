#!/usr/bin/env python3
"""Post-script of the iq bench: prints the I/Q figures from the run's iq.data."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer.errors import InputError  # noqa: E402
from marginsizer.iq import figures_from_file  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures_from_file(folder / "iq.data")
    except InputError as error:
        print(f"iq: error: {error}", file=sys.stderr)
        return 1
    print(f"phase_error_deg = {result.phase_error_deg:.4f}")
    print(f"amplitude_error_db = {result.amplitude_error_db:.4f}")
    print(f"swing_mv = {result.swing_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
