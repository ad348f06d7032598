# ==============================================================================
# test_held.py   Known-answer tests of the held-state gain reader
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import held  # noqa: E402
import measure  # noqa: E402


def _write_held(path, gains, offset=0.002, sign=1):
    """Held-deck waveform, settled: even states at +40 then -40 mV, odd states
    the other way round."""
    first, hold = held.deck_timing()
    offsets = offset if isinstance(offset, list) else [offset] * len(gains)
    rows = ["time vo vi"]
    t = 0.0
    rows.append(f"{t:.9e} 0 0")
    for state, gain in enumerate(gains):
        levels = (0.04 * sign, -0.04 * sign) if state % 2 == 0 else (-0.04 * sign, 0.04 * sign)
        for half, vin in enumerate(levels):
            start = first + hold * (state + half / 2)
            stop = start + hold / 2
            for time in (start + 1e-9, stop):
                rows.append(f"{time:.9e} {gain * vin + offsets[state]:.9e} {vin:.9e}")
    path.write_text("\n".join(rows) + "\n")


def test_unequal_state_gains_are_read_in_order(tmp_path):
    gains = [7 * (1 + 0.001 * k) for k in range(8)]
    path = tmp_path / "held.data"
    _write_held(path, gains)
    assert [gain for gain, _ in held.held_transfers(str(path))] == pytest.approx(gains, rel=1e-9)


def test_reversed_levels_give_the_same_slope(tmp_path):
    gains = [7.0 - 0.002 * k for k in range(8)]
    path = tmp_path / "held.data"
    _write_held(path, gains, sign=-1)
    assert [gain for gain, _ in held.held_transfers(str(path))] == pytest.approx(gains, rel=1e-9)


def test_offsets_of_unequal_states(tmp_path):
    # output offsets of 7 to 14 mV with the largest, -14 mV, in state 5
    gains = [7 * (1 + 0.001 * k) for k in range(8)]
    offsets = [0.007, 0.008, -0.009, 0.010, 0.011, -0.014, 0.012, 0.013]
    path = tmp_path / "held.data"
    _write_held(path, gains, offset=offsets)
    transfers = held.held_transfers(str(path))
    assert [offset for _, offset in transfers] == pytest.approx(offsets, abs=1e-12)
    inputs = [offset / gain * 1e6 for offset, gain in zip(offsets, gains)]
    lines = held.offset_report(transfers)
    assert lines[0] == f"offset_in_uv = {sum(inputs) / 8:.2f}"
    assert lines[1] == "offset_out_mv = -14.0000"


def test_offsets_follow_the_sign_of_the_gain(tmp_path):
    # at polarity 1 a positive output offset is a negative input offset
    path = tmp_path / "held.data"
    _write_held(path, [-7.0] * 8, offset=0.0035, sign=-1)
    lines = held.offset_report(held.held_transfers(str(path)))
    assert lines == ["offset_in_uv = -500.00", "offset_out_mv = 3.5000"]


def test_report_errors_are_signed():
    lines = held.report([-7.007] * 8, -7.0)
    assert "mean_err_pct = 0.10000" in lines
    lines = held.report([7.0] * 8, -7.0)
    assert "mean_err_pct = -200.00000" in lines


def test_short_run_fails(tmp_path):
    path = tmp_path / "held.data"
    path.write_text("time vo vi\n0 0 0\n1e-5 0.28 0.04\n")
    with pytest.raises(measure.MeasureError):
        held.held_transfers(str(path))


def test_missing_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        held.held_transfers(str(tmp_path / "held.data"))
