import pytest

from marginsizer.report import SignoffRun


@pytest.fixture(scope="session")
def mixer_run():
    return SignoffRun("mixer")
