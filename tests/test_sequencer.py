# ==============================================================================
# test_sequencer.py   Figures of the sequencer's Icarus benches
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sequencer  # noqa: E402

FIGURES = "tests/cases/seq_figures_tb.sv"
NAMES = ["failures", "checks"]


def test_reset_bench_sees_no_unknown_output(tmp_path):
    figures = sequencer.run(ROOT, str(tmp_path), "benches/logic/seq_reset_tb.sv",
                            ["unknown_outputs", "reset_checks"])
    assert figures["unknown_outputs"] == 0
    assert figures["reset_checks"] > 20


def test_figures_are_read_as_printed(tmp_path):
    figures = sequencer.run(ROOT, str(tmp_path), FIGURES, NAMES, sources=[])
    assert figures == {"failures": 3, "checks": 12}


@pytest.mark.parametrize("case", ["garbled", "no_checks", "twice", "fatal"])
def test_bad_figures_fail(tmp_path, case):
    with pytest.raises(RuntimeError):
        sequencer.run(ROOT, str(tmp_path), FIGURES, NAMES, sources=[], plusargs=[f"+{case}"])


def test_bench_without_figures_fails(tmp_path):
    with pytest.raises(RuntimeError):
        sequencer.run(ROOT, str(tmp_path), "tests/cases/seq_silent_tb.sv", ["unknown_outputs"])
    with pytest.raises(RuntimeError):
        sequencer.run(ROOT, str(tmp_path), "tests/cases/seq_silent_tb.sv", NAMES)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(RuntimeError):
        sequencer.run(ROOT, str(tmp_path), "tests/cases/no_such_tb.sv", ["unknown_outputs"])


def test_missing_model_or_netlist_fails(tmp_path):
    for kind in ("model", "gates"):
        with pytest.raises(RuntimeError):
            sequencer.design(str(tmp_path), str(tmp_path), kind)


def test_gate_reset_runs_the_netlist_without_the_rtl(tmp_path):
    netlist = tmp_path / "build" / "seq" / "vitora_seq.v"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("module vitora_seq; endmodule\n")
    sources, plusargs = sequencer.design(str(tmp_path), str(tmp_path), "gates")
    assert sources[0] == str(netlist)
    assert not any(source.endswith("vitora_seq.sv") for source in sources)
    assert plusargs == []


def test_every_run_prints_its_own_names():
    printed = [prefix + name for _, _, names, prefix in sequencer.RUNS for name in names]
    assert len(printed) == len(set(printed))
    assert {"failures", "checks", "unknown_outputs", "gate_unknown_outputs"} <= set(printed)
