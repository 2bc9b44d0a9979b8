import pytest

from avtrunc.spice import engine
from fake_spice import FakeEngine

# pytest.approx adds abs=1e-12 unless told otherwise, which swallows femtofarads and picoseconds whole.
# An approx without abs= here is relative only, at rel=1e-6 unless rel= is given.
_pytest_approx = pytest.approx


def approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        abs = 0
        if rel is None:
            rel = 1e-6
    return _pytest_approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = approx


@pytest.fixture
def fake_engine(monkeypatch):
    """engine.run_tasks answered by a FakeEngine for the length of the test."""
    fake = FakeEngine()
    monkeypatch.setattr(engine, "run_tasks", fake)
    return fake
