#!/usr/bin/env python3
# ==============================================================================
# calibration_noise.py   Noise left after the converter's calibration
# ==============================================================================
"""Input-referred noise left after the converter's reversed-signal calibration.

The converter's frame has four phases of equal length T: the signal, the
reference, the inverted signal and the inverted reference. The bridge
excitation is reversed for the inverted phases, so the amplifier's own noise
keeps its sign while the signal changes its sign, and the result is half the
difference of the first and third phase averages. Noise slower than the frame
cancels, and the residual has the power

    integral of S(f) sinc^2(pi f T) sin^2(2 pi f T) df

where S is the one-sided input-referred density. S is read from the noise
record (make noise) and extended beyond its band: below it as its first
decade's slope, above it at its last value, which overstates the residual.
"""

import argparse
import csv
import math
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import records  # noqa: E402

RECORD = os.path.join(ROOT, "doc", "records", "noise.csv")
CASE = "state0_0mv"
FRAME_RATES = (1.0, 10.0, 100.0)
BAND = (1e-5, 1e6)
POINTS_PER_DECADE = 400


def read_density(path=RECORD, case=CASE):
    """Frequencies and one-sided densities in V/rtHz of one case of the record."""
    frequencies, densities = [], []
    try:
        with open(path) as handle:
            rows = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    for row in csv.DictReader(rows):
        if row.get("case") != case:
            continue
        try:
            frequency = float(row["frequency_hz"])
            density = float(row["density_nv_rt_hz"]) * 1e-9
        except (KeyError, TypeError, ValueError) as error:
            raise measure.MeasureError(f"garbled row in {path}: {row}") from error
        if not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 \
                or density <= 0:
            raise measure.MeasureError(f"non-physical row in {path}: {row}")
        frequencies.append(frequency)
        densities.append(density)
    if len(frequencies) < 11:
        raise measure.MeasureError(f"{path} holds no spectrum of case {case}")
    return numpy.array(frequencies), numpy.array(densities)


def density_at(frequencies, densities, grid):
    """Density on grid, log-log between points, extended beyond the record."""
    log_f, log_d = numpy.log10(frequencies), numpy.log10(densities)
    decade = numpy.searchsorted(log_f, log_f[0] + 1.0)
    slope = (log_d[decade] - log_d[0]) / (log_f[decade] - log_f[0])
    log_grid = numpy.log10(grid)
    inside = numpy.interp(log_grid, log_f, log_d)
    below = log_d[0] + slope * (log_grid - log_f[0])
    return 10 ** numpy.where(log_grid < log_f[0], below, inside)


def residual_rms(frequencies, densities, frame_rate):
    """Residual rms in V after the calibration at a frame rate, four phases a frame."""
    phase = 1.0 / (4.0 * frame_rate)
    decades = math.log10(BAND[1] / BAND[0])
    grid = numpy.logspace(math.log10(BAND[0]), math.log10(BAND[1]),
                          int(decades * POINTS_PER_DECADE) + 1)
    power = density_at(frequencies, densities, grid) ** 2
    weight = numpy.sinc(grid * phase) ** 2 * numpy.sin(2 * math.pi * grid * phase) ** 2
    integrand = power * weight * grid
    step = numpy.diff(numpy.log(grid))
    return math.sqrt(float(numpy.sum((integrand[1:] + integrand[:-1]) / 2 * step)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", default=RECORD)
    args = parser.parse_args(argv)
    try:
        frequencies, densities = read_density(args.record)
    except measure.MeasureError as error:
        print(f"calibration_noise: {error}", file=sys.stderr)
        return 1
    rows = []
    for rate in FRAME_RATES:
        residual = residual_rms(frequencies, densities, rate) * 1e6
        rows.append([f"{rate:g}", f"{1e3 / (4 * rate):g}", f"{residual:.3f}"])
        print(f"frame rate {rate:g} Hz: residual {residual:.3f} uV rms, input-referred")
    path = os.path.join(records.OUT, "calibration_noise.csv")
    comment = (f"scripts/calibration_noise.py (make calibration), commit {records.commit()}: "
               f"input-referred noise left after the reversed-signal calibration, from the "
               f".noise estimate of case {CASE} in noise.csv")
    records.write_csv(path, comment, ["frame_rate_hz", "phase_ms", "residual_uv_rms"], rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
