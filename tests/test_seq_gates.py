# ==============================================================================
# test_seq_gates.py   Stimulus and comparison of the seq_gates bench
# ==============================================================================

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import seq_gates  # noqa: E402
import sequencer  # noqa: E402

ONES = [1] * 50


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------


def test_pin_changes_keep_clear_of_clock_edges():
    initial, changes = seq_gates.pin_changes()
    clock = [start for start, _ in changes["clk"]]
    for pin in ("en", "pol", "test", "strobe"):
        for start, _ in changes[pin]:
            nearest = min(abs(start - edge) for edge in clock)
            assert nearest >= 2 * seq_gates.EDGE, f"{pin} {nearest * 1e9:.1f} ns from a clock edge"


def test_samples_fall_between_edges_once_a_clock():
    times = seq_gates.sample_times()
    assert len(times) == seq_gates.CLOCKS
    _, changes = seq_gates.pin_changes()
    for time in times:
        for start, _ in changes["clk"]:
            assert not start - seq_gates.EDGE < time < start + 3 * seq_gates.EDGE
    assert times[-1] < seq_gates.stop_time()


def test_replay_lines_are_ordered_and_hold_every_sample():
    lines = seq_gates.replay_lines()
    times = [int(line.split()[0]) for line in lines]
    assert times == sorted(times)
    assert sum(line.endswith(" 1") for line in lines) == seq_gates.CLOCKS
    assert all(len(line.split()[1]) == len(seq_gates.PINS) for line in lines)


def test_pwl_source_writes_each_edge_in_segments():
    text = seq_gates.pwl_source("en", 0, [(10e-9, 1)], 1.2)
    values = text.replace("+", " ").replace(")", " ").split("(")[1].split()
    assert len(values) == 2 * (1 + seq_gates.SEGMENTS + 1)
    assert float(values[-1]) == pytest.approx(1.2)


def test_rtl_replay_rotates_crossed_from_the_first_rotation(tmp_path):
    samples = seq_gates.rtl_samples(ROOT, str(tmp_path))
    states = [bits[:8].index(1) for bits in samples if bits[:8].count(1) == 1]
    assert len(states) == len(samples)
    assert set(states) == set(range(8))
    first_step = next(n for n, state in enumerate(states) if state == 1)
    assert all(samples[n][49] == 1 for n in range(first_step - 1, first_step + 7))


# ------------------------------------------------------------------------------
# Reading and comparing samples
# ------------------------------------------------------------------------------


def test_equal_samples_have_no_mismatch():
    assert seq_gates.mismatches([ONES, ONES], [ONES, ONES]) == 0


def test_each_differing_or_unknown_bit_counts_once():
    flipped = list(ONES)
    flipped[7] = 0
    unknown = list(ONES)
    unknown[49] = None
    assert seq_gates.mismatches([ONES, ONES], [flipped, unknown]) == 2


def test_sample_counts_must_agree():
    with pytest.raises(measure.MeasureError):
        seq_gates.mismatches([ONES], [ONES, ONES])


def test_rtl_samples_are_read_ctl_first(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("100 " + "10" + "0" * 47 + "1\n")
    bits = seq_gates.read_samples(str(path), 1)[0]
    assert bits[0] == 1 and bits[49] == 1 and sum(bits) == 2


@pytest.mark.parametrize("text", ["100 0101\n", "100 " + "2" * 50 + "\n", ""])
def test_garbled_or_missing_rtl_samples_fail(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        seq_gates.read_samples(str(path), 1)


def test_gate_levels_between_thresholds_are_unknown(tmp_path):
    names = seq_gates.OUTPUTS
    rows = [" ".join(["time"] + names)]
    rows.append(" ".join(["0"] + ["1.2"] * 49 + ["0.6"]))
    rows.append(" ".join(["1e-9"] + ["0"] + ["1.2"] * 48 + ["0.6"]))
    path = tmp_path / "gates.data"
    path.write_text("\n".join(rows) + "\n")
    bits = seq_gates.gate_samples(str(path), 1.2, [0.1e-9])[0]
    assert bits[0] == 1 and bits[1] == 1 and bits[49] is None
    with pytest.raises(measure.MeasureError):
        seq_gates.gate_samples(str(path), 1.2, [2e-9])


# ------------------------------------------------------------------------------
# Gate netlist in Icarus
# ------------------------------------------------------------------------------


def test_gate_bench_without_gate_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        sequencer.gate_sources(str(tmp_path), str(tmp_path))
