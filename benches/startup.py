#!/usr/bin/env python3
"""Post-script of the start-up bench: prints the settling time and start-up VCE peak from the run's startup.data."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from marginsizer import post  # noqa: E402
from marginsizer.errors import InputError  # noqa: E402
from marginsizer.settle import BAND, IC_FLOOR_A, startup_figures  # noqa: E402
from marginsizer.specification import Specification  # noqa: E402


def figures(path):
    result = startup_figures(path)

    # A tail that never settles takes longer than the record, so the window is printed where it
    # already misses the startup row; a shorter record gives no figure at all. With no HBT above
    # the floor the peak is undecided, so vce_peak_v is left unprinted and its row fails as not
    # measured.
    if result.settled:
        found = [("settle_ns", f"{result.settle_ns:.4f}")]
    else:
        limit_ns = Specification().bound("startup", "max")
        if result.window_ns <= limit_ns:
            raise InputError(path, f"itail never settles within {100 * BAND:g} % of final in the "
                                   f"{result.window_ns:.1f} ns after the request, a record no longer than the "
                                   f"{limit_ns:g} ns of the startup row")
        print(f"startup: itail never settles within {100 * BAND:g} % of final in the {result.window_ns:.1f} ns "
              f"after the request in {path}, so settle_ns is that window", file=sys.stderr)
        found = [("settle_ns", f"{result.window_ns:.4f}")]
    if result.vce_peak_v is None:
        print(f"startup: vce_peak_v undecided: no HBT carries more than {IC_FLOOR_A:g} A in {path}", file=sys.stderr)
    else:
        found.append(("vce_peak_v", f"{result.vce_peak_v:.4f}"))
    return found


if __name__ == "__main__":
    sys.exit(post.run("startup", "startup.data", figures))
