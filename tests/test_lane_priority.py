"""benches/lane.py raise_priority: the lane lowers its nice value, or says plainly that it could not."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402


def test_raise_priority_reports_the_new_value(monkeypatch):
    calls = []
    monkeypatch.setattr(os, "nice", lambda step: calls.append(step) or -5)
    line = lane.raise_priority()
    assert calls == [lane.LANE_NICE] and lane.LANE_NICE < 0
    assert line == "lane: runs at nice -5, so that the sign-off's other benches yield its core"


def test_raise_priority_refused_is_said_not_raised(monkeypatch):
    def refuse(step):
        raise PermissionError("not permitted")
    monkeypatch.setattr(os, "nice", refuse)
    line = lane.raise_priority()
    assert "default priority" in line and "PermissionError" in line
