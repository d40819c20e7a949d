import shutil
import subprocess
from pathlib import Path

import pytest

from marginsizer import predict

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
                    ["make", "netlist", "layout"],
                    ["signoff", "extract", "signoff/polyphase.toml", "lo_polyphase"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}"
    return folder / "build" / "extracted" / "lo_polyphase.spice"


# The I-side shunt capacitor moves the phase by about 4 to 5 degrees, so the 5 degree
# rows may not catch it. It is kept as a case and not as a signed-off fault.
@pytest.mark.xfail(strict=False, reason="listed miss: with the I-side shunt capacitor doubled the extracted "
                                        "network stays under the 5 degree phase limit at every corner")
def test_shunt_capacitor_doubled_is_caught(tmp_path):
    extracted = planted_copy("tests/faults/polyphase_shunt_doubled.patch", tmp_path / "copy")
    results = predict.simulate_iq(extracted.read_text(), predict.corners(), tmp_path / "iq")
    worst = max(result.phase_error_deg for result in results.values())
    print({name: round(result.phase_error_deg, 3) for name, result in results.items()})
    assert worst > LIMIT_DEG
