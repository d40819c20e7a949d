#!/usr/bin/env python3
"""Post-script of the cg bench: prints the conversion gain and LO2 leak from the run's cg.data."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer.coherent import cg_figures  # noqa: E402
from marginsizer.errors import InputError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = cg_figures(folder / "cg.data")
    except InputError as error:
        print(f"cg: error: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {result.gain_db:.4f}")
    print(f"lo2_leak_dbm = {result.lo2_leak_dbm:.4f}")
    print(f"if_peak_mv = {1e3 * result.if_peak_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
