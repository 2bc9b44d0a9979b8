import pytest

from avtrunc.spice import engine
from fake_spice import FakeEngine


@pytest.fixture
def fake_engine(monkeypatch):
    """engine.run_tasks answered by a FakeEngine for the length of the test."""
    fake = FakeEngine()
    monkeypatch.setattr(engine, "run_tasks", fake)
    return fake
