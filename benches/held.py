#!/usr/bin/env python3
# ==============================================================================
# held.py   Held-state gains from the held deck's waveforms
# ==============================================================================
"""Reads held.data from the held deck and prints the eight held-state gains."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# Timing of held.sp: state k is held from FIRST + k HOLD for HOLD, at +40 mV
# in its first half and -40 mV in its second. Each level is read over the
# microsecond that ends 0.5 us before it changes.
FIRST = 12e-6
HOLD = 16e-6
READ = 1e-6
GUARD = 0.5e-6


def held_gains(path):
    wave = measure.read_wrdata(path, ["vo", "vi"])
    t = wave["time"]
    gains = []
    for state in range(8):
        levels = []
        for end in (FIRST + HOLD * (state + 0.5), FIRST + HOLD * (state + 1)):
            window = (end - GUARD - READ, end - GUARD)
            levels.append((measure.window_average(t, wave["vo"], *window),
                           measure.window_average(t, wave["vi"], *window)))
        (out_high, in_high), (out_low, in_low) = levels
        gains.append(measure.slope(out_high, in_high, out_low, in_low))
    return gains


def report(gains, expected):
    mean = sum(gains) / len(gains)
    lines = [f"held_gain_{state} = {gain:.7f}" for state, gain in enumerate(gains)]
    lines += [f"held_mean_gain = {mean:.7f}",
              f"mean_err_pct = {measure.error_pct(mean, expected):.5f}",
              f"state_err_pct = {measure.error_pct(gains[0], expected):.5f}"]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "held.data")
    try:
        polarity = measure.polarity(os.environ.get("SIGNOFF_POLARITY", "0"))
        print("\n".join(report(held_gains(path), -7.0 if polarity else 7.0)))
    except measure.MeasureError as error:
        print(f"held: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
