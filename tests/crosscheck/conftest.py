from pathlib import Path

import pytest

from marginsizer import report
from marginsizer.report import SignoffRun

ROOT = Path(__file__).resolve().parent.parent.parent


@pytest.fixture(scope="module", autouse=True)
def module_root():
    # The module fixtures read the benches and test cases by paths relative to the project, and
    # they are set up before the project_root fixture of the first test moves there.
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield ROOT


@pytest.fixture(scope="session")
def mixer_run():
    return SignoffRun("mixer", ROOT / report.ROOT)
