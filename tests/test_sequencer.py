# ==============================================================================
# test_sequencer.py   Figures of the sequencer's Icarus benches
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sequencer  # noqa: E402


def test_reset_bench_sees_no_unknown_output(tmp_path):
    figures = sequencer.run(ROOT, str(tmp_path), "benches/logic/seq_reset_tb.sv",
                            ["unknown_outputs", "checks"])
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 20


def test_bench_without_figures_fails(tmp_path):
    with pytest.raises(RuntimeError):
        sequencer.run(ROOT, str(tmp_path), "tests/cases/seq_silent_tb.sv", ["unknown_outputs"])


def test_missing_bench_fails(tmp_path):
    with pytest.raises(RuntimeError):
        sequencer.run(ROOT, str(tmp_path), "tests/cases/no_such_tb.sv", ["unknown_outputs"])
