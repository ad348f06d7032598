# ==============================================================================
# test_acquisition.py   Known-answer tests of the acquisition-time reader
# ==============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import acquisition  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# two acquisitions of 10 us, 14 us apart, the first closing at 8 us
TIMING = (2, 8e-6, 10e-6, 14e-6)
SETTLED = 0.28
STEP = 2 * SETTLED

# 0.01 % of the settled sample
BAND = 1e-4 * SETTLED


def exponential(tau, settled=SETTLED):
    """The sample settling from the other polarity's level with one time constant."""
    return lambda age: settled - 2 * settled * math.exp(-age / tau)


def _write(path, shapes, precharge=-SETTLED, timing=TIMING):
    """Acquisition-deck waveform at the precharge level, and shapes[k](age) after closing edge k."""
    windows = acquisition.windows(timing)
    rows = ["time vs vi"]
    for index in range(int(round(windows[-1][1] / 10e-9)) + 1):
        t = index * 10e-9
        value = next((shape(t - close) for (close, open_), shape in zip(windows, shapes)
                      if close < t <= open_), precharge)
        rows.append(f"{t:.9e} {value:.12e} 0.04")
    path.write_text("\n".join(rows) + "\n")


def _expected(tau):
    return tau * math.log(STEP / BAND)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_exponential_settling_time(tmp_path):
    path = tmp_path / "acquisition.data"
    _write(path, [exponential(300e-9), exponential(300e-9)])
    results = acquisition.acquisitions(str(path), TIMING)
    assert [result["time"] for result in results] == pytest.approx([_expected(300e-9)] * 2,
                                                                   rel=2e-3)
    assert results[0]["settled"] == pytest.approx(SETTLED, rel=1e-9)
    assert results[0]["initial"] == pytest.approx(-SETTLED, rel=1e-6)


@pytest.mark.parametrize("taus", [(300e-9, 200e-9), (200e-9, 300e-9)])
def test_worst_acquisition_is_reported_in_either_order(tmp_path, taus):
    path = tmp_path / "acquisition.data"
    _write(path, [exponential(tau) for tau in taus])
    lines = acquisition.report(acquisition.acquisitions(str(path), TIMING))
    worst = _expected(300e-9) * 1e6
    figure = float(next(line for line in lines if line.startswith("acq_time_us")).split("=")[1])
    assert figure == pytest.approx(worst, rel=2e-3)
    assert "sample_mv = 280.00000" in lines


def test_negative_sample_settles_alike(tmp_path):
    path = tmp_path / "acquisition.data"
    _write(path, [exponential(250e-9, -SETTLED)] * 2, precharge=SETTLED)
    results = acquisition.acquisitions(str(path), TIMING)
    assert results[1]["time"] == pytest.approx(_expected(250e-9), rel=2e-3)
    assert results[1]["settled"] == pytest.approx(-SETTLED, rel=1e-9)


def test_time_runs_from_the_closing_edge(tmp_path):
    # the sample holds its precharge for 1 us after the edge, then settles
    def delayed(age):
        return -SETTLED if age < 1e-6 else exponential(300e-9)(age - 1e-6)

    path = tmp_path / "acquisition.data"
    _write(path, [delayed, delayed])
    results = acquisition.acquisitions(str(path), TIMING)
    assert results[0]["time"] == pytest.approx(1e-6 + _expected(300e-9), rel=2e-3)


def test_last_exit_from_the_band_counts(tmp_path):
    # inside the band from 1 us, out again from 2 to 2.5 us
    def shape(age):
        if age < 1e-6:
            return -SETTLED
        if 2e-6 <= age < 2.5e-6:
            return SETTLED + 3 * BAND
        return SETTLED

    path = tmp_path / "acquisition.data"
    _write(path, [shape, shape])
    results = acquisition.acquisitions(str(path), TIMING)
    assert results[0]["time"] == pytest.approx(2.5e-6, abs=20e-9)


def test_deck_takes_the_run_models_and_option(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* vitora_core, extracted by Magic\n.subckt vitora_core a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = acquisition.deck(".option reltol=5e-5").splitlines()
    assert lines[1:4] == [".include /run/header.spice", f".include {netlist}",
                          ".option reltol=5e-5"]
    assert ".include spice/vitora_core.sp" not in lines
    assert not any(line.startswith("vitora acquisition") for line in lines)
    assert any(line.startswith("wrdata acquisition.data vs vi") for line in lines)


def test_deck_acquisitions_repeat_and_outlast_the_limit():
    count, first, sample, cycle = acquisition.deck_timing()
    assert count >= 2
    assert sample - acquisition.FLAT_WINDOW > 5e-6
    assert cycle > sample


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------


def test_unsettled_end_fails(tmp_path):
    def drifting(age):
        return SETTLED * (1 + 2e-5 * age / 1e-6)

    path = tmp_path / "acquisition.data"
    _write(path, [drifting, drifting])
    with pytest.raises(measure.MeasureError, match="not settled"):
        acquisition.acquisitions(str(path), TIMING)


def test_sample_without_precharge_fails(tmp_path):
    path = tmp_path / "acquisition.data"
    _write(path, [exponential(300e-9)] * 2, precharge=SETTLED * 0.99)
    with pytest.raises(measure.MeasureError, match="other polarity"):
        acquisition.acquisitions(str(path), TIMING)


def test_run_shorter_than_the_acquisitions_fails(tmp_path):
    path = tmp_path / "acquisition.data"
    _write(path, [exponential(300e-9)], timing=(1,) + TIMING[1:])
    with pytest.raises(measure.MeasureError):
        acquisition.acquisitions(str(path), TIMING)


def test_missing_data_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        acquisition.acquisitions(str(tmp_path / "acquisition.data"), TIMING)


def test_garbled_data_fails():
    with pytest.raises(measure.MeasureError):
        acquisition.acquisitions(os.path.join(CASES, "acquisition_garbled.data"), TIMING)
