import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from marginsizer import benches, specification

LIMIT_DEG = 5.0
COPIED = ["Makefile", "marginsizer", "design", "cells", "layout", "benches", "signoff"]


def planted_copy(patch, folder):
    """A copy of the project with one test bug planted, its netlist, layout and extraction rebuilt."""
    folder.mkdir(parents=True)
    for name in COPIED:
        source = Path(name)
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    for command in (["patch", "-p1", "-i", str(Path(patch).resolve())],
                    ["make", "netlist", "layout", f"PYTHON={sys.executable}"],
                    ["signoff", "extract", "signoff/polyphase.toml", "lo_polyphase"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}")
    extracted = folder / "build" / "extracted" / "lo_polyphase.spice"
    if not extracted.is_file():
        raise FileNotFoundError(extracted)
    return extracted


# The I-side shunt capacitor moves the phase by about 4 to 5 degrees, so the 5 degree
# rows may not catch it. It is kept as a case and not as a signed-off fault.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: with the I-side shunt capacitor doubled the extracted network stays under "
                          "the 5 degree phase limit at every corner")
def test_shunt_capacitor_doubled_is_caught(tmp_path):
    extracted = planted_copy("tests/faults/polyphase_shunt_doubled.patch", tmp_path / "copy")
    results = benches.simulate_iq(extracted.read_text(), specification.corners(), tmp_path / "iq")
    worst = max(result.phase_error_deg for result in results.values())
    print({name: round(result.phase_error_deg, 3) for name, result in results.items()})
    assert worst > LIMIT_DEG


def test_missing_patch_fails_before_any_comparison(tmp_path):
    # a listed miss must not pass as expected when its patch is gone
    with pytest.raises(RuntimeError, match="patch"):
        planted_copy("tests/faults/no_such_fault.patch", tmp_path / "copy")
