# ==============================================================================
# test_calibration_noise.py   Known answers of the calibration residual
# ==============================================================================

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import calibration_noise  # noqa: E402
import measure  # noqa: E402

FREQUENCIES = numpy.logspace(-1, 3, 41)


def test_white_noise_gives_half_difference_of_two_phase_averages():
    # two independent phase averages of S0 / (2 T) each, halved difference
    density = 100e-9
    rate = 10.0
    phase = 1 / (4 * rate)
    expected = math.sqrt(density ** 2 / (4 * phase))
    residual = calibration_noise.residual_rms(FREQUENCIES, numpy.full(41, density), rate)
    assert residual == pytest.approx(expected, rel=0.01)


def test_white_residual_falls_with_a_slower_frame():
    densities = numpy.full(41, 100e-9)
    fast = calibration_noise.residual_rms(FREQUENCIES, densities, 40.0)
    slow = calibration_noise.residual_rms(FREQUENCIES, densities, 10.0)
    assert fast / slow == pytest.approx(2.0, rel=0.01)


def test_flicker_residual_does_not_depend_on_the_frame_rate():
    densities = 10e-6 / numpy.sqrt(FREQUENCIES)
    one = calibration_noise.residual_rms(FREQUENCIES, densities, 1.0)
    hundred = calibration_noise.residual_rms(FREQUENCIES, densities, 100.0)
    assert one == pytest.approx(hundred, rel=0.01)
    double = calibration_noise.residual_rms(FREQUENCIES, 2 * densities, 1.0)
    assert double / one == pytest.approx(2.0, rel=1e-6)
    # K times the root of the integral of sin^2(pi x) sin^2(2 pi x) / (pi^2 x^3),
    # 1.04191 by a separate integration on a linear grid
    assert one == pytest.approx(10e-6 * 1.04191, rel=1e-3)


def _record(path, rows):
    path.write_text("# test record\ncase,frequency_hz,density_nv_rt_hz\n"
                    + "".join(f"{case},{f},{d}\n" for case, f, d in rows))


def test_record_is_read_for_its_case(tmp_path):
    path = tmp_path / "noise.csv"
    rows = [("state0_0mv", f, 100.0) for f in FREQUENCIES] + [("state1_0mv", 1.0, 5.0)]
    _record(path, rows)
    frequencies, densities = calibration_noise.read_density(str(path))
    assert len(frequencies) == 41
    assert densities[0] == pytest.approx(100e-9)


def test_garbled_or_missing_record_fails(tmp_path):
    path = tmp_path / "noise.csv"
    _record(path, [("state0_0mv", f, "n/a") for f in FREQUENCIES])
    with pytest.raises(measure.MeasureError):
        calibration_noise.read_density(str(path))
    _record(path, [("state1_0mv", f, 100.0) for f in FREQUENCIES])
    with pytest.raises(measure.MeasureError):
        calibration_noise.read_density(str(path))
    with pytest.raises(measure.MeasureError):
        calibration_noise.read_density(str(tmp_path / "none.csv"))
