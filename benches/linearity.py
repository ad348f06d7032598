#!/usr/bin/env python3
# ==============================================================================
# linearity.py   Nonlinearity of the averaged held-state transfer
# ==============================================================================
"""Reads the linearity deck's run.log and prints inl_pct."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

STATES = 8
POINTS = 11


def averaged_transfer(text):
    names = [f"lin_{kind}_{state}{point}" for kind in ("out", "in")
             for state in range(STATES) for point in range(POINTS)]
    values = measure.read_figures(text, names)
    inputs, outputs = [], []
    for point in range(POINTS):
        inputs.append(sum(values[f"lin_in_{state}{point}"] for state in range(STATES)) / STATES)
        outputs.append(sum(values[f"lin_out_{state}{point}"] for state in range(STATES)) / STATES)
    return inputs, outputs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            inputs, outputs = averaged_transfer(handle.read())
        print(f"inl_pct = {measure.nonlinearity_pct(inputs, outputs):.5f}")
    except (OSError, measure.MeasureError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
