# ==============================================================================
# test_loop.py   Bus loads of the loop bench from the extracted core
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "loop_core_loads.spice")


def test_loads_are_the_core_less_its_blocks():
    loads = loop.core_loads(CASE)
    # f1: 30 + 2 + 1 in the core, 10 + 2 in the ring and 4 in the op-amp
    assert loads["CWF1"] == pytest.approx(17e-15)
    assert loads["CWF2"] == pytest.approx(33e-15 - 16e-15)
    assert loads["CWP"] == pytest.approx(20e-15)
    assert loads["CWN"] == pytest.approx(21e-15)
    assert loads["CWS1"] == pytest.approx(14e-15 - 6e-15)
    assert loads["CWS2"] == pytest.approx(16e-15 - 6e-15)
    assert loads["CWA1"] == pytest.approx(6e-15)
    assert loads["CWA2"] == pytest.approx(6e-15)


def test_a_core_lighter_than_its_blocks_fails(tmp_path):
    text = open(CASE).read().replace("Cw0 f1 vss 30f", "Cw0 f1 vss 3f")
    path = tmp_path / "light.spice"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        loop.core_loads(str(path))


def test_a_missing_core_net_fails(tmp_path):
    text = open(CASE).read().replace("Cw9 a1 vss 9f", "Cw9 a9 vss 9f")
    path = tmp_path / "renamed.spice"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        loop.core_loads(str(path))


def test_deck_takes_the_loads_in_place_of_the_estimates(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    loads = {name: 12.5e-15 for name in loop.LOADS}
    lines = loop.deck(loads).splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "CWS1     sense1  vss  12.50f" in lines
    assert not any(line.endswith("60f") for line in lines)
    estimates = loop.deck().splitlines()
    assert "CWF1     f1      vss  60f" in estimates
