import pytest

from model import tracking


# The tracking mode's known answers in the tests are worked at these timings,
# so they hold whatever the datasheet's constants become.
@pytest.fixture(autouse=True)
def worked_tracking_timing(monkeypatch):
    monkeypatch.setattr(tracking, "CHECK_PERIOD", 250)
    monkeypatch.setattr(tracking, "STANDBY_MULTIPLE", 16)
    monkeypatch.setattr(tracking, "BURST", 500)
    monkeypatch.setattr(tracking, "SWEEP", 40)
