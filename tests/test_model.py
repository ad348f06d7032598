# ==============================================================================
# test_model.py   Known-answer tests of the model parameters and gain
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import held  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GAINS = [7 * (1 + 0.002 * (k - 3.5)) for k in range(8)]
OFFSETS = [1e-3 + 1e-4 * k for k in range(8)]


def _write_held(path, tau, area, gains=GAINS):
    """Held-deck waveform with known settling and a known kick at each change.

    After a reversal the output relaxes with tau; after a state change it
    relaxes with tau from its old value plus a kick of area u / tau.
    """
    first, hold = held.deck_timing()
    events = []
    for state in range(8):
        levels = (0.04, -0.04) if state % 2 == 0 else (-0.04, 0.04)
        events.append((first + hold * state, state, levels[0], state > 0))
        events.append((first + hold * (state + 0.5), state, levels[1], False))
    rows = ["time vo vi", "0 0 0"]
    out = OFFSETS[0] + gains[0] * 0.04
    for number, (start, state, vin, change) in enumerate(events):
        stop = events[number + 1][0] if number + 1 < len(events) else first + hold * 8 + 1e-7
        target = OFFSETS[state] + gains[state] * vin
        deviation = out - target + (area * vin / tau if change else 0.0)
        times = [start + 1e-12] + [start + 1e-9 * 1.05 ** n for n in range(400)
                                   if 1e-9 * 1.05 ** n < stop - start] + [stop]
        for time in times:
            value = target + deviation * math.exp(-(time - start) / tau)
            rows.append(f"{time:.12e} {value:.12e} {vin:.12e}")
        out = target + deviation * math.exp(-(stop - start) / tau)
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("area", [-2e-9, 3e-9])
def test_parameters_of_a_known_waveform(tmp_path, area):
    path = tmp_path / "held.data"
    _write_held(path, 300e-9, area)
    values = model.parameters(str(path))
    assert values["gains"] == pytest.approx(GAINS, rel=1e-6)
    assert values["offsets"] == pytest.approx(OFFSETS, abs=1e-8)
    assert values["tau"] == pytest.approx(300e-9, rel=0.01)
    assert values["area"] == pytest.approx(area, rel=0.02)


def test_tau_is_not_taken_from_a_faster_loop(tmp_path):
    path = tmp_path / "held.data"
    _write_held(path, 150e-9, 0.0)
    assert model.parameters(str(path))["tau"] == pytest.approx(150e-9, rel=0.01)


def test_missing_held_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.parameters(str(tmp_path / "held.data"))


def _values(area=-2e-9):
    return {"gains": [7.0 + 0.01 * k for k in range(8)], "offsets": [1e-3] * 8,
            "tau": 260e-9, "area": area}


@pytest.mark.parametrize("polarity", [0, 1])
def test_model_gain_has_the_error_area(tmp_path, polarity):
    params = tmp_path / "model.params"
    sign = -1 if polarity else 1
    values = _values()
    values["gains"] = [sign * gain for gain in values["gains"]]
    model.write_parameters(str(params), values, polarity)
    gain = model.model_gain(ROOT, str(tmp_path), str(params), polarity, 0.0395, -0.0395)
    expected = sign * 7.035 - 2e-9 / model.PERIOD
    assert gain == pytest.approx(expected, rel=1e-7)


def test_model_inverts_at_the_other_polarity(tmp_path):
    params = tmp_path / "model.params"
    model.write_parameters(str(params), _values(0.0), 0)
    gain = model.model_gain(ROOT, str(tmp_path), str(params), 1, 0.04, -0.04)
    assert gain == pytest.approx(-7.035, rel=1e-7)


def test_incomplete_parameters_fail(tmp_path):
    params = tmp_path / "model.params"
    model.write_parameters(str(params), _values(), 0)
    params.write_text("\n".join(params.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(measure.MeasureError):
        model.model_gain(ROOT, str(tmp_path), str(params), 0, 0.04, -0.04)


def test_garbled_parameters_fail(tmp_path):
    params = tmp_path / "model.params"
    model.write_parameters(str(params), _values(), 0)
    params.write_text(params.read_text().replace("tau ", "tau x"))
    with pytest.raises(measure.MeasureError):
        model.model_gain(ROOT, str(tmp_path), str(params), 0, 0.04, -0.04)
