# ============================================================================
# conftest.py    shared test fixtures
# ============================================================================

import os

import pytest


@pytest.fixture(scope="session", autouse=True)
def device_cache(tmp_path_factory):
    """One device cache for the session, the Makefile's where make runs the tests."""
    with pytest.MonkeyPatch.context() as patch:
        if not os.environ.get("POCSTEER_DEVICES"):
            patch.setenv("POCSTEER_DEVICES", str(tmp_path_factory.mktemp("devices")))
        yield os.environ["POCSTEER_DEVICES"]


@pytest.fixture
def home(tmp_path, monkeypatch):
    folder = tmp_path / "home"
    folder.mkdir()
    monkeypatch.setenv("HOME", str(folder))
    return folder
