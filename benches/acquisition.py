#!/usr/bin/env python3
# ==============================================================================
# acquisition.py   Acquisition time of the converter's sampling load
# ==============================================================================
"""Runs the acquisition deck on vitora_core and prints the acquisition times.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR describe the run.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ngspice  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "acquisition.sp")

# settling band, as a share of the settled sample
TOLERANCE = 1e-4

# Over the last FLAT_WINDOW of each acquisition the sample must stay within
# FLAT_SHARE of the band, or its end is not a settled value.
FLAT_WINDOW = 2e-6
FLAT_SHARE = 0.1


def deck_timing(path=DECK):
    """acquisitions, tfirst, tsample and tcycle of the acquisition deck."""
    count, first, sample, cycle = measure.deck_params(
        path, ("acquisitions", "tfirst", "tsample", "tcycle"))
    return int(count), first, sample, cycle


def windows(timing=None):
    """Closing and opening edge of each acquisition's sampling switches."""
    count, first, sample, cycle = timing or deck_timing()
    return [(first + k * cycle, first + k * cycle + sample) for k in range(count)]


def deck(option="", path=DECK):
    """The acquisition deck with the run's models, cells and an option line."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    head = ["* acquisition of vitora_core's outputs", ngspice.signoff_includes(), option]
    return "\n".join(head + ngspice.own_cells(lines[1:])) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------


def settle_time(t, y, start, stop, settled, band):
    """Time from start until y stays within band of settled, up to stop.

    The last crossing of the band is found between the solver's points.
    """
    inside = [k for k, time in enumerate(t) if start < time <= stop]
    if not inside:
        raise measure.MeasureError(f"no points between {start} and {stop}")
    points = [(start, measure.value_at(t, y, start))] + [(t[k], y[k]) for k in inside]
    last = max((k for k, (_, value) in enumerate(points) if abs(value - settled) > band),
               default=None)
    if last is None:
        raise measure.MeasureError(f"the sample is within the band already at {start}")
    if last == len(points) - 1:
        raise measure.MeasureError(f"the sample leaves the band at the end, {stop}")
    (t0, y0), (t1, y1) = points[last], points[last + 1]
    edge = settled + (band if y0 > settled else -band)
    return t0 + (t1 - t0) * (y0 - edge) / (y0 - y1) - start


def flatness(t, y, start, stop, settled):
    """Largest deviation of y from settled over [start, stop]."""
    values = [measure.value_at(t, y, start)]
    values += [value for time, value in zip(t, y) if start < time <= stop]
    return max(abs(value - settled) for value in values)


def acquisitions(path, timing=None):
    """Acquisition time, settled sample, start level and end drift of each acquisition."""
    wave = measure.read_wrdata(path, ["vs", "vi"])
    t, vs = wave["time"], wave["vs"]
    results = []
    for number, (close, open_) in enumerate(windows(timing)):
        settled = measure.value_at(t, vs, open_)
        initial = measure.value_at(t, vs, close)
        if settled * initial >= 0:
            raise measure.MeasureError(f"acquisition {number} does not start from the other "
                                       f"polarity's level ({initial:.6f} V to {settled:.6f} V)")
        band = TOLERANCE * abs(settled)
        drift = flatness(t, vs, open_ - FLAT_WINDOW, open_, settled)
        if drift > FLAT_SHARE * band:
            raise measure.MeasureError(f"acquisition {number} is not settled at its end: "
                                       f"{drift * 1e6:.2f} uV over the last "
                                       f"{FLAT_WINDOW * 1e6:.0f} us")
        results.append({"time": settle_time(t, vs, close, open_, settled, band),
                        "settled": settled, "initial": initial, "drift": drift,
                        "input": measure.value_at(t, wave["vi"], open_)})
    return results


def report(results):
    lines = []
    for number, result in enumerate(results):
        lines += [f"acq_time_{number}_us = {result['time'] * 1e6:.4f}",
                  f"sample_{number}_mv = {result['settled'] * 1e3:.5f}",
                  f"precharge_{number}_mv = {result['initial'] * 1e3:.4f}"]
    settled = [result["settled"] for result in results]
    lines += [f"acq_time_us = {max(result['time'] for result in results) * 1e6:.4f}",
              f"sample_mv = {settled[-1] * 1e3:.5f}",
              f"sample_spread_uv = {(max(settled) - min(settled)) * 1e6:.2f}",
              f"end_drift_uv = {max(result['drift'] for result in results) * 1e6:.3f}",
              f"input_mv = {results[-1]['input'] * 1e3:.4f}"]
    return lines


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def main(argv=None):
    """Run the acquisition deck, or with --post read the data a deck run left."""
    argv = sys.argv[1:] if argv is None else argv
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    data = os.path.join(folder, "acquisition.data")
    try:
        if argv == ["--post"]:
            print("\n".join(report(acquisitions(data))))
            return 0
        if argv:
            raise measure.MeasureError(f"unknown arguments {' '.join(argv)}")
        ngspice.write_spiceinit(folder, root)
        _, cpu, repeats = ngspice.run_transient(folder, "acquisition", deck)
        results = acquisitions(data)
        source = ngspice.source_line(ngspice.extracted_cells(os.environ["SIGNOFF_NETLIST"]))
    except measure.MeasureError as error:
        print(f"acquisition: {error}", file=sys.stderr)
        return 1
    print(source + ", in a held-state transient of vitora_core with the converter's load")
    print("\n".join(report(results)))
    print(f"acq_repeats = {repeats}")
    print(f"acq_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
