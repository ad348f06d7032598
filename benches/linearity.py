#!/usr/bin/env python3
# ==============================================================================
# linearity.py   Nonlinearity of the averaged held-state transfer
# ==============================================================================
"""Reads linearity.data from the linearity deck and prints inl_pct."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "linearity.sp")
STATES = 8
LEVELS = 11


def deck_timing(path=DECK):
    """tfirst, tsettle, tstep and tedge of the linearity deck."""
    return measure.deck_params(path, ("tfirst", "tsettle", "tstep", "tedge"))


def level_ends(timing):
    """End of each level in each state, as ends[state][level].

    Each end is a corner of the excitation's PWL, so the solver has a point
    there, and the level is read at that point.
    """
    first, settle, step, edge = timing
    period = settle + LEVELS * step
    ends = []
    for state in range(STATES):
        level_start = first + state * period + settle
        row = [level_start + (level + 1) * step for level in range(LEVELS)]
        row[-1] -= edge
        ends.append(row)
    return ends


def state_transfers(path, timing=None):
    """Inputs and outputs of the eleven levels of each held state."""
    wave = measure.read_wrdata(path, ["vo", "vi"])
    t = wave["time"]
    return [([measure.value_at(t, wave["vi"], end) for end in row],
             [measure.value_at(t, wave["vo"], end) for end in row])
            for row in level_ends(timing or deck_timing())]


def averaged_transfer(path, timing=None):
    inputs, outputs = [0.0] * LEVELS, [0.0] * LEVELS
    for state_inputs, state_outputs in state_transfers(path, timing):
        for level in range(LEVELS):
            inputs[level] += state_inputs[level] / STATES
            outputs[level] += state_outputs[level] / STATES
    return inputs, outputs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "linearity.data")
    try:
        inputs, outputs = averaged_transfer(path)
        for level, vin in enumerate(inputs):
            print(f"level_{level}_in_mv = {vin * 1e3:.4f}")
        print(f"inl_pct = {measure.nonlinearity_pct(inputs, outputs):.5f}")
    except measure.MeasureError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
