# ==============================================================================
# test_ngspice.py   Repeats of a transient stopped by its time step
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import ngspice  # noqa: E402


def _fake_runs(monkeypatch, outcomes):
    """ngspice.run replaced by a list of outcomes: 'ok', 'step' or 'error'."""
    seen = []

    def run(folder, name, deck):
        seen.append((name, deck))
        outcome = outcomes[len(seen) - 1]
        if outcome == "step":
            raise ngspice.TimestepError("stopped", 10.0)
        if outcome == "error":
            raise measure.MeasureError("failed")
        return "output", 100.0

    monkeypatch.setattr(ngspice, "run", run)
    return seen


def test_first_ceiling_that_runs_through_is_kept(monkeypatch):
    seen = _fake_runs(monkeypatch, ["step", "ok"])
    stdout, cpu, repeats = ngspice.run_transient("folder", "held", lambda option: f"deck {option}")
    assert (stdout, cpu, repeats) == ("output", 110.0, 1)
    assert seen == [("held", "deck "), ("held_1", "deck .option reltol=5e-5")]


def test_every_ceiling_stopped_fails(monkeypatch):
    _fake_runs(monkeypatch, ["step", "step", "step"])
    with pytest.raises(measure.MeasureError):
        ngspice.run_transient("folder", "held", lambda step: step)


def test_other_failures_are_not_repeated(monkeypatch):
    seen = _fake_runs(monkeypatch, ["error", "ok"])
    with pytest.raises(measure.MeasureError):
        ngspice.run_transient("folder", "held", lambda step: step)
    assert len(seen) == 1
