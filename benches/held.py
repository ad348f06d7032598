#!/usr/bin/env python3
# ==============================================================================
# held.py   Held-state gains of vitora_core
# ==============================================================================
"""Runs the held deck on vitora_core and prints the eight held-state gains.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_POLARITY describe the run.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ngspice  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "held.sp")


def deck_timing(path=DECK):
    """tfirst and thold of the held deck: state k is held from tfirst + k thold."""
    return measure.deck_params(path, ("tfirst", "thold"))


def deck(polarity, option="", path=DECK):
    """The held deck with the run's models, cells, polarity and an option line."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if ".param polarity = 0" not in lines:
        raise measure.MeasureError(f"{path} has no polarity parameter")
    lines = [f".param polarity = {polarity}" if line == ".param polarity = 0" else line
             for line in ngspice.own_cells(lines[1:])]
    head = ["* held-state gains of vitora_core", ngspice.signoff_includes(), option]
    return "\n".join(head + lines) + "\n"


def run(folder, polarity):
    """Run the held transient in folder; returns the transfers, CPU seconds and repeats."""
    _, cpu, repeats = ngspice.run_transient(folder, "held", lambda option: deck(polarity, option))
    return held_transfers(os.path.join(folder, "held.data")), cpu, repeats


def state_levels(wave, timing=None):
    """The two (output, input) levels of each held state, in time order.

    Each level is read where it ends, which is a breakpoint of the deck's
    sources, so the solver has a settled point there. A window average
    would take in the straight line to an earlier point up to 1 us before.
    """
    first, hold = timing or deck_timing()
    t = wave["time"]
    return [[(measure.value_at(t, wave["vo"], end), measure.value_at(t, wave["vi"], end))
             for end in (first + hold * (state + 0.5), first + hold * (state + 1))]
            for state in range(8)]


def transfers(wave, timing=None):
    """Gain and output offset of each state, from the line through its two levels."""
    lines = []
    for (out_a, in_a), (out_b, in_b) in state_levels(wave, timing):
        gain = measure.slope(out_a, in_a, out_b, in_b)
        lines.append((gain, out_a - gain * in_a))
    return lines


def held_transfers(path, timing=None):
    """The eight states' gains and output offsets from a held-deck data file."""
    return transfers(measure.read_wrdata(path, ["vo", "vi"]), timing)


def mean(gains):
    return sum(gains) / len(gains)


def offset_report(states):
    """Offsets before calibration: input-referred over the rotation, output-referred of the worst state.

    The rotating output averages the eight states, so the input offset is the
    mean of theirs. A converter samples single states, so its range must take
    the state with the largest output offset.
    """
    offsets_in = [measure.offset_uv(offset, 0.0, gain) for gain, offset in states]
    worst = max((offset for _, offset in states), key=abs)
    return [f"offset_in_uv = {mean(offsets_in):.2f}",
            f"offset_out_mv = {worst * 1e3:.4f}"]


def report(gains, expected):
    lines = [f"held_gain_{state} = {gain:.7f}" for state, gain in enumerate(gains)]
    lines += [f"held_mean_gain = {mean(gains):.7f}",
              f"mean_err_pct = {measure.error_pct(mean(gains), expected):.5f}",
              f"state_err_pct = {measure.error_pct(gains[0], expected):.5f}"]
    return lines


def main(argv=None):
    """Run the held deck, or with --post read the held.data a deck run left."""
    argv = sys.argv[1:] if argv is None else argv
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    try:
        polarity = measure.polarity(os.environ.get("SIGNOFF_POLARITY", "0"))
        expected = -7.0 if polarity else 7.0
        if argv == ["--post"]:
            states = held_transfers(os.path.join(folder, "held.data"))
        elif argv:
            raise measure.MeasureError(f"unknown arguments {' '.join(argv)}")
        else:
            ngspice.write_spiceinit(folder, root)
            states, cpu, repeats = run(folder, polarity)
            print(ngspice.source_line(ngspice.extracted_cells(os.environ["SIGNOFF_NETLIST"])))
        print("\n".join(report([gain for gain, _ in states], expected)))
        print("\n".join(offset_report(states)))
        if argv:
            return 0
    except measure.MeasureError as error:
        print(f"held: {error}", file=sys.stderr)
        return 1
    print(f"held_repeats = {repeats}")
    print(f"held_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
