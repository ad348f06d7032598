# ==============================================================================
# test_gain.py   Known-answer tests of the rotating gain measurement
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gain  # noqa: E402
import ngspice  # noqa: E402
import measure  # noqa: E402

VDDL = 1.2
STEP = 20e-9
ERRORS = [0.003, -0.001, 0.002, -0.004, 0.001, 0.0, -0.002, 0.001]


def _stop():
    _, second, _ = gain.windows(1)
    return second[1] + 0.5e-6


def _state(time, first_step_edge):
    """Ring state: 0 until the first step, then one step on each rising edge."""
    steps = math.floor((time - gain.edge(first_step_edge)) / gain.PERIOD) + 1
    return max(steps, 0) % 8


def _write_rotating(path, polarity, first_step_edge=4, sign_from_edge=0, stuck=False,
                    stop=None):
    """A rotating transient with known per-state gains.

    Each state k has gain 7 (1 + ERRORS[k]), whose mean is exactly 7. The
    output settles with 0.3 us after every state change and has a 2 us tail
    after the excitation reversal that the input does not have, so a window
    that opens on the reversal reads the gain wrong.
    """
    _, _, reversal = gain.windows()
    sign = -1 if polarity else 1
    rows = ["time vo vi idd " + " ".join(f"c{k}" for k in range(8))]
    out = 0.0
    steps = int((stop or _stop()) / STEP)
    for n in range(steps + 1):
        time = n * STEP
        vin = 0.04 - 0.08 * min(max((time - reversal) / gain.REVERSAL_EDGE, 0.0), 1.0)
        state = 0 if stuck else _state(time, first_step_edge)
        crossed = sign if time >= gain.edge(sign_from_edge) else 1
        target = crossed * 7 * (1 + ERRORS[state]) * vin + 1e-4
        out += (target - out) * (1 - math.exp(-STEP / 0.3e-6))
        tail = 0.0
        if time >= reversal:
            since = time - reversal
            tail = crossed * 0.28 * (math.exp(-since / 2e-6) - math.exp(-since / 0.3e-6))
        lines = " ".join(f"{VDDL if k == state else 0.0:g}" for k in range(8))
        rows.append(f"{time:.9e} {out + tail:.12e} {vin:.12e} 3.1e-4 {lines}")
    path.write_text("\n".join(rows) + "\n")


def _figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines)}


def _held(polarity):
    sign = -1 if polarity else 1
    return [sign * 7 * (1 + error) for error in ERRORS]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("polarity", [0, 1])
def test_rotating_gain_of_known_states(tmp_path, polarity):
    path = tmp_path / "rotating.data"
    _write_rotating(path, polarity)
    figures = _figures(gain.report(_held(polarity), str(path), VDDL, polarity))
    assert figures["rotating_gain"] == pytest.approx(-7 if polarity else 7, rel=2e-5)
    assert figures["gain_err_pct"] == pytest.approx(0, abs=2e-3)
    assert figures["held_vs_rot_pct"] == pytest.approx(0, abs=2e-3)
    assert figures["late_window_diff_pct"] == pytest.approx(0, abs=2e-3)
    assert figures["rotation_errors"] == 0
    assert figures["wrong_sign_rotations"] == 0
    assert figures["idd_ua"] == pytest.approx(310)
    assert "extracted_err_pct" not in figures


def test_extracted_figure_only_for_an_extracted_ring(tmp_path):
    path = tmp_path / "rotating.data"
    _write_rotating(path, 0)
    figures = _figures(gain.report(_held(0), str(path), VDDL, 0, extracted=True))
    assert figures["extracted_err_pct"] == figures["gain_err_pct"]


def test_state_gain_error_moves_the_gain(tmp_path):
    # the held gains say 7 but the rotation averages 7 (1 + 0.001)
    global ERRORS
    held_values = _held(0)
    saved = ERRORS
    ERRORS = [error + 0.001 for error in saved]
    try:
        path = tmp_path / "rotating.data"
        _write_rotating(path, 0)
        figures = _figures(gain.report(held_values, str(path), VDDL, 0))
    finally:
        ERRORS = saved
    assert figures["gain_err_pct"] == pytest.approx(0.1, abs=2e-3)
    assert figures["held_vs_rot_pct"] == pytest.approx(-0.1, abs=2e-3)


def test_later_release_still_averages_whole_rotations(tmp_path):
    path = tmp_path / "rotating.data"
    _write_rotating(path, 1, first_step_edge=5)
    figures = _figures(gain.report(_held(1), str(path), VDDL, 1))
    assert figures["gain_err_pct"] == pytest.approx(0, abs=2e-3)
    assert figures["rotation_errors"] == 0


# ------------------------------------------------------------------------------
# Faults the measurement must see
# ------------------------------------------------------------------------------


def test_polarity_late_in_the_first_rotation_is_counted(tmp_path):
    path = tmp_path / "rotating.data"
    _write_rotating(path, 1, sign_from_edge=10)
    figures = _figures(gain.report(_held(1), str(path), VDDL, 1))
    assert figures["wrong_sign_rotations"] >= 1


def test_held_ring_is_counted(tmp_path):
    path = tmp_path / "rotating.data"
    _write_rotating(path, 0, stuck=True)
    figures = _figures(gain.report(_held(0), str(path), VDDL, 0))
    assert figures["rotation_errors"] == 2 * (gain.WINDOW_PERIODS - 1)


def test_window_on_the_reversal_reads_wrong(tmp_path):
    path = tmp_path / "rotating.data"
    _write_rotating(path, 0)
    saved = gain.GAP_PERIODS
    gain.GAP_PERIODS = 0
    try:
        figures = _figures(gain.report(_held(0), str(path), VDDL, 0))
    finally:
        gain.GAP_PERIODS = saved
    assert abs(figures["gain_err_pct"]) > 0.1


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        gain.report(_held(0), str(tmp_path / "none.data"), VDDL, 0)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "rotating.data"
    _write_rotating(path, 0, stop=400e-6)
    with pytest.raises(measure.MeasureError):
        gain.report(_held(0), str(path), VDDL, 0)


def test_extracted_cells_are_read_from_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* vitora_ring\n.subckt vitora_ring a b\nR1 a b 1k\n.ends\n")
    assert ngspice.extracted_cells(str(schematic)) == {}
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* vitora_ring, extracted by Magic\n.subckt vitora_ring a b\n"
                         "Rfloat0 net_0 0 1e15\nC0 a 0 1.2f\n.ends\n"
                         "* vitora_opamp, extracted by Magic\n.subckt vitora_opamp a b\n"
                         "R0 a a__1 12.5\nC0 a 0 1.2f\n.ends\n"
                         "* vitora_bias\n.subckt vitora_bias a b\n.ends\n")
    assert ngspice.extracted_cells(str(extracted)) == {
        "vitora_ring": "capacitance only", "vitora_opamp": "resistance and capacitance"}
    with pytest.raises(measure.MeasureError):
        ngspice.extracted_cells(str(tmp_path / "none.spice"))


def test_extracted_cell_without_its_subcircuit_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text("* vitora_ring, extracted by Magic\n* vitora_bias\n")
    with pytest.raises(measure.MeasureError):
        ngspice.extracted_cells(str(path))


def test_garbled_wire_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("* vitora_ring, extracted by Magic\n.subckt vitora_ring a b\n"
                    "R0 a b ohms\n.ends\n")
    with pytest.raises(measure.MeasureError):
        ngspice.extracted_cells(str(path))


def test_short_resistor_line_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("* vitora_ring, extracted by Magic\n.subckt vitora_ring a b\n"
                    "R0 a b\n.ends\n")
    with pytest.raises(measure.MeasureError):
        ngspice.extracted_cells(str(path))


def test_spice_values_with_scale():
    assert ngspice.spice_value("1.5k") == pytest.approx(1500)
    assert ngspice.spice_value("2meg") == pytest.approx(2e6)
    assert ngspice.spice_value("3m") == pytest.approx(3e-3)
    assert ngspice.spice_value("1e15") == pytest.approx(1e15)


def test_source_line_names_every_extracted_cell():
    assert ngspice.source_line({}) == "source: transistors, every cell schematic"
    line = ngspice.source_line({"vitora_swdrv": "capacitance only",
                                "vitora_ring": "capacitance only",
                                "vitora_opamp": "resistance and capacitance"})
    assert line == ("source: transistors; vitora_opamp extracted by Magic with resistance and "
                    "capacitance; vitora_ring, vitora_swdrv extracted by Magic with "
                    "capacitance only; other cells schematic")


def test_rotating_only_prints_no_held_figures(tmp_path):
    path = tmp_path / "rotating.data"
    _write_rotating(path, 0)
    figures = _figures(gain.report(None, str(path), VDDL, 0))
    assert "held_vs_rot_pct" not in figures and "held_mean_gain" not in figures
    assert figures["rotating_gain"] == pytest.approx(7, rel=2e-5)
