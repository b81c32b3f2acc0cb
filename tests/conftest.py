"""Shared test setup."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session", autouse=True)
def repo_root():
    # run from the checkout, because the cell readers open cells/ by a relative path
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield ROOT
