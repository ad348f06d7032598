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


def test_linearity_log_case():
    with open(os.path.join(CASES, "linearity_log.txt")) as handle:
        inputs, outputs = linearity.averaged_transfer(handle.read())
    assert inputs[0] == pytest.approx(-0.05)
    assert outputs[10] == pytest.approx(0.35)
    assert measure.nonlinearity_pct(inputs, outputs) == pytest.approx(0, abs=1e-6)


def test_linearity_log_with_a_point_missing_fails():
    with open(os.path.join(CASES, "linearity_log.txt")) as handle:
        text = "\n".join(line for line in handle.read().splitlines()
                         if not line.startswith("lin_out_75 "))
    with pytest.raises(measure.MeasureError):
        linearity.averaged_transfer(text)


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
