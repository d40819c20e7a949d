import os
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


@pytest.fixture
def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
