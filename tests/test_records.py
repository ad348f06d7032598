# ==============================================================================
# test_records.py   Known-answer tests of the records made outside CI
# ==============================================================================

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import linearity  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import noise  # noqa: E402
import nonlinearity  # noqa: E402
import temperature  # noqa: E402

LEVELS = [-0.05 + 0.01 * k for k in range(11)]


def _cubic(coefficients, x):
    return sum(c * x ** k for k, c in enumerate(coefficients))


# ------------------------------------------------------------------------------
# Cubic fit
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("coefficients", [(1.5e-3, 7.003, 0.4, -2.5), (-2e-4, 6.998, -2.5, 0.4)])
def test_cubic_fit_recovers_unequal_coefficients(coefficients):
    outputs = [_cubic(coefficients, x) for x in LEVELS]
    fit = measure.cubic_fit(LEVELS, outputs)
    assert fit == pytest.approx(coefficients, rel=1e-9, abs=1e-12)


def test_cubic_fit_is_least_squares():
    # A quartic term leaves a residual orthogonal to the cubic's terms.
    outputs = [7 * x + 100 * x ** 4 for x in LEVELS]
    fit = measure.cubic_fit(LEVELS, outputs)
    residuals = [y - _cubic(fit, x) for x, y in zip(LEVELS, outputs)]
    for power in range(4):
        assert sum(r * x ** power for r, x in zip(residuals, LEVELS)) == pytest.approx(0, abs=1e-12)
    assert fit[1] == pytest.approx(7.0, rel=1e-9)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 0.01, 0.02], [0.0, 0.07, 0.14]),
    ([0.0, 0.01, 0.01, 0.02, 0.02], [0.0, 0.07, 0.07, 0.14, 0.14]),
    (LEVELS, [7 * x for x in LEVELS][:-1]),
    (LEVELS, [7 * x for x in LEVELS[:-1]] + [math.nan]),
])
def test_cubic_fit_of_too_few_or_garbled_points_fails(inputs, outputs):
    with pytest.raises(measure.MeasureError):
        measure.cubic_fit(inputs, outputs)


# ------------------------------------------------------------------------------
# State transfers of the linearity deck
# ------------------------------------------------------------------------------


def _coefficients(state):
    return (1e-4 * (state - 3), 7 * (1 + 0.001 * (state - 3.5)), 0.1 * state, -1.0 + 0.3 * state)


def _write_linearity(path):
    """Each level of each state held flat from 1 us before its end to its end."""
    rows = ["time vo vi", "0 0 0"]
    for state, row in enumerate(linearity.level_ends(linearity.deck_timing())):
        for vin, end in zip(LEVELS, row):
            vout = _cubic(_coefficients(state), vin)
            rows += [f"{end - 1e-6:.12e} {vout:.12e} {vin:.12e}",
                     f"{end:.12e} {vout:.12e} {vin:.12e}"]
    path.write_text("\n".join(rows) + "\n")


def test_state_fits_recover_each_state(tmp_path):
    path = tmp_path / "linearity.data"
    _write_linearity(path)
    fits, residual = nonlinearity.state_fits(linearity.state_transfers(str(path)))
    for state, fit in enumerate(fits):
        assert fit == pytest.approx(_coefficients(state), rel=1e-7, abs=1e-10)
    assert residual < 1e-12


def test_state_transfers_of_garbled_data_fail():
    with pytest.raises(measure.MeasureError):
        linearity.state_transfers(os.path.join(HERE, "cases", "wrdata_garbled.txt"))


def test_model_values_need_eight_states():
    held = {"tau": 300e-9, "area": 0.0}
    with pytest.raises(measure.MeasureError):
        nonlinearity.model_values([_coefficients(k) for k in range(7)], held)


# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------


def _sweep_values(area):
    fits = [_coefficients(state) for state in range(8)]
    return nonlinearity.model_values(fits, {"tau": 260e-9, "area": area})


def test_model_sweep_averages_the_state_cubics(tmp_path):
    params = tmp_path / "model.params"
    area = -2e-9
    values = _sweep_values(area)
    model.write_parameters(str(params), values, 0)
    inputs, outputs = model.model_transfer(ROOT, str(tmp_path), str(params), 0, -0.05, 0.01, 11)
    assert inputs == pytest.approx(LEVELS, abs=1e-15)
    mean = [sum(values[key]) / 8 for key in ("offsets", "gains", "squares", "cubics")]
    expected = [_cubic(mean, x) + area * x / model.PERIOD for x in inputs]
    assert outputs == pytest.approx(expected, rel=1e-9, abs=1e-12)
    assert measure.nonlinearity_pct(inputs, outputs) == pytest.approx(
        measure.nonlinearity_pct(inputs, expected), rel=1e-6)


def test_gain_bench_parameters_keep_square_and_cubic_at_zero(tmp_path):
    params = tmp_path / "model.params"
    values = _sweep_values(0.0)
    del values["squares"], values["cubics"]
    model.write_parameters(str(params), values, 0)
    lines = params.read_text().splitlines()
    assert "square_3 0" in lines and "cubic_7 0" in lines


def test_model_sweep_without_parameters_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.model_transfer(ROOT, str(tmp_path), str(tmp_path / "none.params"), 0, -0.05, 0.01, 11)


# ------------------------------------------------------------------------------
# Temperature table
# ------------------------------------------------------------------------------

MODEL_OUTPUT = """sources: ...
tau_ns = 255.16
area_ns = -0.3022
model_gain = 6.9997115
held_mean_gain = 6.9998469
held_repeats = 0
held_cpu_s = 237
"""


def test_temperature_row_reads_the_model_bench():
    entry = temperature.row(27, MODEL_OUTPUT)
    assert entry["model_err_pct"] == pytest.approx((6.9997115 / 7 - 1) * 100)
    assert entry["tau_ns"] == 255.16


def test_temperature_row_without_model_gain_fails():
    with pytest.raises(measure.MeasureError):
        temperature.row(27, MODEL_OUTPUT.replace("model_gain = 6.9997115\n", ""))


def test_worst_temperature_in_both_orders():
    rows = [{"temp": -40, "model_err_pct": -0.003}, {"temp": 150, "model_err_pct": 0.002}]
    assert temperature.worst(rows)["temp"] == -40
    assert temperature.worst(rows[::-1])["temp"] == -40
    with pytest.raises(measure.MeasureError):
        temperature.worst([])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

FREQUENCIES = [0.1 * 10 ** (k / 10) for k in range(41)]


def test_integrated_white_and_flicker_noise():
    white = measure.integrated_noise(FREQUENCIES, [20e-9] * 41)
    assert white == pytest.approx(20e-9 * math.sqrt(1e3 - 0.1), rel=1e-9)
    flicker = measure.integrated_noise(FREQUENCIES, [1e-6 / math.sqrt(f) for f in FREQUENCIES])
    assert flicker == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-9)


def test_spot_density_between_points():
    densities = [1e-6 / math.sqrt(f) for f in FREQUENCIES]
    assert measure.spot_density(FREQUENCIES, densities, 2.0) == pytest.approx(1e-6 / math.sqrt(2))
    with pytest.raises(measure.MeasureError):
        measure.spot_density(FREQUENCIES, densities, 2e3)


@pytest.mark.parametrize("frequencies, densities", [
    (FREQUENCIES[::-1], [1e-8] * 41),
    (FREQUENCIES, [1e-8] * 40 + [-1e-8]),
    (FREQUENCIES[:1], [1e-8]),
])
def test_garbled_spectrum_fails(frequencies, densities):
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequencies, densities)


def _noise_output(state=0, gain=7.0, idd=308.0, ring=0.01):
    """ngspice output of the noise deck with two generators of known size."""
    lines = [f"idd_ua = {idd}", "bias_nsrc_v = 0.1388", "out_mv = 1e-8", "out_cm_v = 1.25"]
    closed = noise.expected_gates(state)
    for kind in noise.SWITCHES:
        for node in range(8):
            gate = f"{kind}_g{node}"
            lines.append(f"gate_{gate} = {3.3 if gate in closed else 1e-9}")
    densities = [1e-6 / math.sqrt(f) for f in FREQUENCIES]
    lines.append("Index   frequency       inoise_spectrum onoise_spectrum")
    lines += [f"{k}\t{f:.10e}\t{d:.10e}\t{d * gain:.10e}\t"
              for k, (f, d) in enumerate(zip(FREQUENCIES, densities))]
    total = measure.integrated_noise(FREQUENCIES, densities) * gain
    amplifier, bridge = total * 0.8, total * 0.6
    lines += [f"inoise_total = {total / gain:.10e}", f"onoise_total = {total:.10e}",
              f"onoise_total_n.xdut.xop1.xp1.nsg13_hv_pmos = {amplifier:.10e}",
              f"onoise_total_n.xdut.xop1.xp1.nsg13_hv_pmos_flicker = {amplifier:.10e}",
              f"onoise_total_n.xbridge.xra1.nr1 = {bridge:.10e}",
              f"onoise_total_n.xbridge.xra1.nr1_body 1/f noise = {bridge:.10e}",
              f"onoise_total_n.xdut.xring.xr3.nr1_body thermal noise = {total * ring:.10e}"]
    return "\n".join(lines) + "\n"


def test_noise_case_with_known_spectrum():
    result = noise.read_case(_noise_output(), 0, 3.3)
    assert result["gain"] == pytest.approx(7.0)
    assert result["input_uv"] == pytest.approx(math.sqrt(math.log(1e4)), rel=1e-6)
    assert result["spots"] == pytest.approx([1e3, 1e3 / math.sqrt(1e3)], rel=1e-6)
    assert result["groups_uv"]["opamps"] == pytest.approx(0.8 * result["input_uv"], rel=1e-6)
    assert result["groups_uv"]["bridge"] == pytest.approx(0.6 * result["input_uv"], rel=1e-6)


@pytest.mark.parametrize("text", [
    _noise_output(state=1),
    _noise_output(idd=2.0),
    _noise_output(gain=3.5),
    _noise_output(ring=0.0),
    _noise_output().replace("gate_sn_g7 = 3.3\n", ""),
    "\n".join(line for line in _noise_output().splitlines() if not line.startswith("onoise_total_")),
])
def test_noise_case_with_a_wrong_operating_point_or_output_fails(text):
    with pytest.raises(measure.MeasureError):
        noise.read_case(text, 0, 3.3)


def test_noise_deck_takes_state_and_imbalance():
    text = noise.deck(1, 0.016, "* header")
    assert ".param state = 1" in text.splitlines()
    assert ".param imbalance = 0.016" in text.splitlines()
    assert text.splitlines()[1] == "* header"
