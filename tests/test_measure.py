# ==============================================================================
# test_measure.py   Known-answer tests of the bench measurements
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linearity  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Windows and slopes
# ------------------------------------------------------------------------------


def test_window_average_of_ramp_is_its_midpoint():
    t = [0.0, 1.0, 2.0, 4.0]
    y = [0.0, 1.0, 2.0, 4.0]
    assert measure.window_average(t, y, 0.5, 3.5) == pytest.approx(2.0)


def test_window_average_of_unequal_halves():
    # 1 for a quarter of the window, 3 for the rest: 2.5, not the mean of the levels
    t = [0.0, 1.0, 1.0, 4.0]
    y = [1.0, 1.0, 3.0, 3.0]
    assert measure.window_average(t, y, 0.0, 4.0) == pytest.approx(2.5)


def test_window_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


def test_window_on_unsorted_time_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_average([0.0, 2.0, 1.0, 3.0], [0.0, 0.0, 0.0, 0.0], 0.5, 2.5)


def test_slope_keeps_sign_and_removes_offset():
    offset = 0.013
    assert measure.slope(7 * 0.04 + offset, 0.04, -7 * 0.04 + offset, -0.04) == pytest.approx(7)
    assert measure.slope(-7 * 0.04 + offset, 0.04, 7 * 0.04 + offset, -0.04) == pytest.approx(-7)


def test_slope_of_equal_inputs_fails():
    with pytest.raises(measure.MeasureError):
        measure.slope(1.0, 0.04, 0.5, 0.04)


def test_error_is_signed_against_signed_expectation():
    assert measure.error_pct(7.007, 7) == pytest.approx(0.1)
    assert measure.error_pct(-7.007, -7) == pytest.approx(0.1)
    # an inverter that never inverts reads 200 % off at the crossed polarity
    assert measure.error_pct(7.0, -7) == pytest.approx(-200)


def test_offset_is_input_referred():
    gain = 7.0
    out = gain * (0.04 + 100e-6)
    assert measure.offset_uv(out, 0.04, gain) == pytest.approx(100, abs=1e-6)
    assert measure.offset_uv(-out, 0.04, -gain) == pytest.approx(100, abs=1e-6)


# ------------------------------------------------------------------------------
# Rotation
# ------------------------------------------------------------------------------


def _rotation(order, periods=8):
    t, lines = [], [[] for _ in range(8)]
    for period, state in zip(range(periods), order):
        for time in (period + 0.01, period + 0.99):
            t.append(time)
            for k in range(8):
                lines[k].append(1.2 if k == state else 0.0)
    return t, lines, [float(n) for n in range(periods + 1)]


def test_rotation_in_order_has_no_error():
    t, lines, edges = _rotation([3, 4, 5, 6, 7, 0, 1, 2])
    states = measure.held_states(t, lines, edges[:-1] + [7.99], 0.6)
    assert states == [3, 4, 5, 6, 7, 0, 1, 2]
    assert measure.rotation_errors(states) == 0


def test_held_ring_is_counted():
    t, lines, edges = _rotation([0] * 8)
    states = measure.held_states(t, lines, edges[:-1] + [7.99], 0.6)
    assert measure.rotation_errors(states) == 7


def test_backward_rotation_is_counted():
    t, lines, edges = _rotation([5, 4, 3, 2, 1, 0, 7, 6])
    states = measure.held_states(t, lines, edges[:-1] + [7.99], 0.6)
    assert measure.rotation_errors(states) == 7


def test_two_lines_high_is_an_error():
    assert measure.rotation_errors([0, 1, None, 3]) == 1


def test_two_adjacent_lines_high_give_no_state():
    t, lines, edges = _rotation([0, 1, 2, 3, 4, 5, 6, 7])
    # line 4 also high in period 3, beside line 3
    lines[4] = [1.2 if 3 <= time < 5 else 0.0 for time in t]
    states = measure.held_states(t, lines, edges[:-1] + [7.99], 0.6)
    assert states == [0, 1, 2, None, 4, 5, 6, 7]
    assert measure.rotation_errors(states) == 1


def test_no_line_high_gives_no_state():
    t, lines, edges = _rotation([0, 1, 2, 3, 4, 5, 6, 7])
    lines[5] = [0.0] * len(t)
    states = measure.held_states(t, lines, edges[:-1] + [7.99], 0.6)
    assert states == [0, 1, 2, 3, 4, None, 6, 7]
    assert measure.rotation_errors(states) == 1


def test_rotation_signs_of_reversed_output():
    t = [0.0, 7.99, 8.0, 16.0]
    y = [0.28, 0.28, -0.28, -0.28]
    edges = [float(n) for n in range(17)]
    assert measure.rotation_signs(t, y, edges) == [1, -1]


# ------------------------------------------------------------------------------
# Reading simulator output
# ------------------------------------------------------------------------------


def test_read_wrdata_case():
    data = measure.read_wrdata(os.path.join(CASES, "wrdata_ok.txt"), ["vo", "vi"])
    assert data["time"] == [0.0, 1e-6, 2e-6]
    assert data["vo"][2] == pytest.approx(0.28)
    assert data["vi"][1] == pytest.approx(0.04)


def test_read_wrdata_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["vo", "vi"])


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_read_wrdata_non_finite_fails(tmp_path, word):
    path = tmp_path / "nonfinite.txt"
    path.write_text(f"time vo vi\n0 0.1 0.04\n1e-6 {word} 0.04\n2e-6 0.28 0.04\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["vo", "vi"])


def test_read_wrdata_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "no_such_file.txt"), ["vo", "vi"])


def test_read_figures_missing_name_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("held_gain_0 = 7.0\n", ["held_gain_0", "held_gain_1"])


def test_read_figures_ignores_other_lines():
    text = "Note: no compatibility mode\nheld_gain_0 = 7.001\nheld_gain_0x = 9\n"
    assert measure.read_figures(text, ["held_gain_0"]) == {"held_gain_0": 7.001}


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------


def test_straight_line_has_no_nonlinearity():
    inputs = [-0.05 + 0.01 * n for n in range(11)]
    outputs = [7 * x + 0.01 for x in inputs]
    assert measure.nonlinearity_pct(inputs, outputs) == pytest.approx(0, abs=1e-9)


def test_cubic_bow_known_answer():
    # y = 7x + a x^3 over +-50 mV, sampled at 11 points
    inputs = [-0.05 + 0.01 * n for n in range(11)]
    bow = 20.0
    outputs = [7 * x + bow * x ** 3 for x in inputs]
    mean_in = 0.0
    fitted = sum(x * y for x, y in zip(inputs, outputs)) / sum(x * x for x in inputs)
    worst = max(abs(y - fitted * (x - mean_in)) for x, y in zip(inputs, outputs))
    expected = 100 * worst / (abs(fitted) * 0.1)
    assert measure.nonlinearity_pct(inputs, outputs) == pytest.approx(expected)
    assert 0.05 < expected < 0.2


def test_inverted_transfer_gives_the_same_nonlinearity():
    inputs = [-0.05 + 0.01 * n for n in range(11)]
    outputs = [7 * x + 20.0 * x ** 3 for x in inputs]
    inverted = [-y for y in outputs]
    assert measure.nonlinearity_pct(inputs, inverted) == pytest.approx(
        measure.nonlinearity_pct(inputs, outputs))


def _linearity_data(path, transfer, timing, drop_after=None):
    """Linearity-deck waveform: each state's staircase of 11 levels, settled."""
    rows = ["time vo vi"]
    for state, row in enumerate(linearity.level_ends(timing)):
        for level, end in enumerate(row):
            vin = -0.05 + 0.01 * level
            start = row[level - 1] + timing[3] if level else end - 2 * timing[2]
            for time in (start, end):
                rows.append(f"{time:.9e} {transfer(state, vin):.12e} {vin:.12e}")
    if drop_after is not None:
        rows = [row for row in rows if row.startswith("time") or float(row.split()[0]) < drop_after]
    path.write_text("\n".join(rows) + "\n")


TIMING = (6e-6, 4e-6, 2e-6, 0.2e-6)


def test_linearity_transient_of_a_straight_gain(tmp_path):
    # each state has its own gain and offset, so the average is 7x plus an offset
    path = tmp_path / "linearity.data"
    _linearity_data(path, lambda k, x: 7 * (1 + 0.002 * (k - 3.5)) * x + 1e-4 * k, TIMING)
    inputs, outputs = linearity.averaged_transfer(str(path), TIMING)
    assert inputs[0] == pytest.approx(-0.05)
    assert inputs[10] == pytest.approx(0.05)
    assert outputs[10] == pytest.approx(0.35 + 3.5e-4)
    assert measure.nonlinearity_pct(inputs, outputs) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bow", [0.5, -0.5])
def test_linearity_transient_of_a_square_bow(tmp_path, bow):
    path = tmp_path / "linearity.data"
    _linearity_data(path, lambda k, x: 7 * x + bow * x ** 2, TIMING)
    inputs, outputs = linearity.averaged_transfer(str(path), TIMING)
    assert measure.nonlinearity_pct(inputs, outputs) == pytest.approx(0.10714, abs=1e-5)


def test_linearity_transient_cut_short_fails(tmp_path):
    path = tmp_path / "linearity.data"
    _linearity_data(path, lambda k, x: 7 * x, TIMING, drop_after=150e-6)
    with pytest.raises(measure.MeasureError):
        linearity.averaged_transfer(str(path), TIMING)


def test_linearity_timing_comes_from_the_deck():
    first, settle, step, edge = linearity.deck_timing()
    assert first > 0 and settle >= step > edge > 0


@pytest.mark.parametrize("bow", [0.5, -0.5])
def test_square_bow_known_answer(bow):
    # y = 7x + a x^2: the worst deviation is at the ends, 0.00075 of 0.7
    inputs = [-0.05 + 0.01 * n for n in range(11)]
    outputs = [7 * x + bow * x ** 2 for x in inputs]
    assert measure.nonlinearity_pct(inputs, outputs) == pytest.approx(0.10714, abs=1e-5)


def test_nonlinearity_of_flat_output_fails():
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_pct([0.0, 1.0, 2.0], [1.0, 1.0, 1.0])
    assert math.isfinite(measure.nonlinearity_pct([0.0, 1.0, 2.0], [0.0, 1.0, 2.5]))


# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------


def test_polarity_accepts_both_forms():
    assert measure.polarity("0") == 0
    assert measure.polarity("1.0") == 1


def test_polarity_rejects_other_values():
    for text in ("2", "", "crossed", None, "0.5"):
        with pytest.raises(measure.MeasureError):
            measure.polarity(text)


def test_wrong_signs_counts_each_window():
    assert measure.wrong_signs([1, 1, -1, -1], 1) == 0
    assert measure.wrong_signs([-1, -1, 1, 1], -1) == 0
    # a polarity that never crossed reads every rotation wrong
    assert measure.wrong_signs([1, 1, -1, -1], -1) == 4
    # a first rotation with the old polarity
    assert measure.wrong_signs([-1, 1, -1, -1], 1) == 1


def test_wrong_signs_needs_two_equal_windows():
    with pytest.raises(measure.MeasureError):
        measure.wrong_signs([1, 1, -1], 1)
