import os
import shutil
from pathlib import Path

import pytest

from marginsizer import simulate

ROOT = Path(__file__).resolve().parent.parent

# pytest-xdist already gives every core a worker, so each worker runs its ngspice runs one at a time
if os.environ.get("PYTEST_XDIST_WORKER"):
    simulate.JOBS = 1


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    return ROOT


class Simulated(Exception):
    """Raised where a command would start its first ngspice run."""


@pytest.fixture
def no_simulation(monkeypatch):
    """Every ngspice run refused with the exception that the fixture returns."""
    def refuse(*arguments, **keywords):
        raise Simulated()

    monkeypatch.setattr(simulate, "run", refuse)
    monkeypatch.setattr(simulate, "run_many", refuse)
    return Simulated


@pytest.fixture
def workspace(tmp_path):
    """A folder with a copy of the sizes file and an empty cells folder, for size to write into."""
    shutil.copy(ROOT / "design/sizes.toml", tmp_path / "sizes.toml")
    (tmp_path / "cells").mkdir()
    return tmp_path


@pytest.fixture
def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
