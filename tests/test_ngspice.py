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


# ------------------------------------------------------------------------------
# Cells that signoff's netlist holds
# ------------------------------------------------------------------------------

DECK_LINES = [".include benches/bridge.inc", ".include spice/vitora_core.sp",
              ".include spice/vitora.sp", "Xdut a b vitora_core"]


def test_deck_keeps_its_core_while_the_netlist_has_only_leaves(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* vitora_ring, extracted by Magic\n.subckt vitora_ring a b\n.ends\n")
    assert ngspice.own_cells(DECK_LINES, str(netlist)) == DECK_LINES


def test_deck_drops_its_core_once_the_netlist_holds_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* vitora_core, extracted by Magic\n.SUBCKT vitora_core a b\n.ends\n")
    lines = ngspice.own_cells(DECK_LINES, str(netlist))
    assert lines == [".include benches/bridge.inc", "* vitora_core from the signoff netlist",
                     ".include spice/vitora.sp", "Xdut a b vitora_core"]


def test_deck_filter_fails_without_its_netlist(tmp_path):
    with pytest.raises(measure.MeasureError):
        ngspice.own_cells(DECK_LINES, str(tmp_path / "none.spice"))


def test_ring_counts_as_extracted_inside_the_core():
    assert ngspice.extracted_ring({"vitora_ring": "capacitance only"})
    assert ngspice.extracted_ring({"vitora_core": "capacitance only"})
    assert not ngspice.extracted_ring({"vitora_opamp": "capacitance only"})


def test_source_line_says_the_core_is_flat():
    line = ngspice.source_line({"vitora_core": "capacitance only"})
    assert line == ("source: transistors; vitora_core extracted by Magic with capacitance only; "
                    "vitora_core flat, with its blocks and the wiring between them; "
                    "other cells schematic")
