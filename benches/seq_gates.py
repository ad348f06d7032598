#!/usr/bin/env python3
# ==============================================================================
# seq_gates.py   Sequencer gate netlist in ngspice against its RTL
# ==============================================================================
"""Run the sequencer's gate netlist at transistor level against its RTL.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDDL describe the run.
"""

import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ngspice  # noqa: E402
import sequencer  # noqa: E402

PERIOD = 50e-9
EDGE = 2e-9
CLOCKS = 25
SEGMENTS = 5
SAMPLE_LEAD = 2e-9
PINS = ("clk", "en", "pol", "test", "strobe")
OUTPUTS = [f"ctl_{bit}" for bit in range(48)] + ["pols", "polx"]

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# The logic runs at 20 MHz, since only its function is compared. Pin changes
# are (rising clock edge, fraction of a period after it, pin, level), kept
# clear of both clock edges.
INITIAL = {"en": 0, "pol": 1, "test": 0, "strobe": 0}
STIMULUS = [
    (1, 0.3, "en", 1),
    (7, 0.3, "pol", 0),
    (9, 0.3, "strobe", 1),
    (9, 0.35, "strobe", 0),
    (12, 0.3, "test", 1),
    (15, 0.3, "strobe", 1),
    (15, 0.35, "strobe", 0),
    (16, 0.7, "pol", 1),
    (18, 0.3, "strobe", 1),
    (19, 0.8, "strobe", 0),
    (20, 0.3, "test", 0),
    (24, 0.7, "en", 0),
]


def rise(number):
    """Start of the ramp of rising clock edge number, counted from 1."""
    return (number - 0.5) * PERIOD


def pin_changes():
    """Each pin's initial level and its changes as (ramp start, level)."""
    changes = {pin: [] for pin in PINS}
    for number in range(1, CLOCKS + 1):
        changes["clk"] += [(rise(number), 1), (rise(number) + PERIOD / 2, 0)]
    for number, fraction, pin, level in STIMULUS:
        changes[pin].append((rise(number) + fraction * PERIOD, level))
    initial = dict(INITIAL, clk=0)
    for pin in PINS:
        changes[pin].sort()
    return initial, changes


def sample_times():
    """Once a clock, just before each rising edge."""
    return [rise(number) - SAMPLE_LEAD for number in range(1, CLOCKS + 1)]


def stop_time():
    return rise(CLOCKS) + 4 * EDGE


# ------------------------------------------------------------------------------
# RTL in Icarus
# ------------------------------------------------------------------------------


def picoseconds(time):
    return round(time * 1e12)


def replay_lines():
    """The stimulus for seq_replay_tb, each change at the middle of its ramp."""
    initial, changes = pin_changes()
    events = [(0, None, None)]
    for pin in PINS:
        events += [(picoseconds(start + EDGE / 2), pin, level) for start, level in changes[pin]]
    events += [(picoseconds(time), "sample", None) for time in sample_times()]
    events.sort(key=lambda event: (event[0], event[1] == "sample"))

    levels = dict(initial)
    lines = []
    for time, pin, level in events:
        if pin == "sample":
            lines.append(f"{time} {''.join(str(levels[p]) for p in PINS)} 1")
            continue
        if pin is not None:
            levels[pin] = level
        lines.append(f"{time} {''.join(str(levels[p]) for p in PINS)} 0")
    return lines


def read_samples(path, count):
    """The RTL's outputs at each sample, as lists of 50 bits, ctl first."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    samples = []
    for row in rows:
        if len(row) != 2 or len(row[1]) != len(OUTPUTS) or set(row[1]) - set("01xz"):
            raise measure.MeasureError(f"{path}: unreadable sample {' '.join(row)}")
        samples.append([None if char in "xz" else int(char) for char in reversed(row[1])])
    if len(samples) != count:
        raise measure.MeasureError(f"{path} holds {len(samples)} samples, expected {count}")
    return samples


def rtl_samples(root, folder):
    stimulus = os.path.join(folder, "stimulus.txt")
    samples = os.path.join(folder, "rtl_samples.txt")
    with open(stimulus, "w") as handle:
        handle.write("\n".join(replay_lines()) + "\n")
    try:
        sequencer.run(root, folder, "benches/logic/seq_replay_tb.sv", ["stimulus_lines"],
                      plusargs=[f"+stimulus={stimulus}", f"+samples={samples}"])
    except RuntimeError as error:
        raise measure.MeasureError(str(error)) from error
    return read_samples(samples, len(sample_times()))


# ------------------------------------------------------------------------------
# Gate netlist in ngspice
# ------------------------------------------------------------------------------


def pwl_source(pin, initial, changes, vddl):
    """A source with every edge of EDGE written as SEGMENTS PWL segments.

    The corners of a PWL are breakpoints, so the solver steps through each
    edge and the flip-flops' switching behind it. With one segment, runs at
    slow and at typical stopped with 'timestep too small' at an edge.
    """
    points = [(0.0, initial * vddl)]
    level = initial
    for start, new in changes:
        points += [(start + n * EDGE / SEGMENTS,
                    vddl * (level + (new - level) * n / SEGMENTS))
                   for n in range(SEGMENTS + 1)]
        level = new
    pairs = [f"{time:.12g} {value:.6g}" for time, value in points]
    lines = [f"V{pin} {pin}_src 0 pwl("]
    lines += ["+ " + " ".join(pairs[n:n + 6]) for n in range(0, len(pairs), 6)]
    lines.append("+ )")
    return "\n".join(lines)


def deck(vddl, data):
    initial, changes = pin_changes()
    lines = [
        "* sequencer gate netlist from reset through a rotation",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        "* vddl is up from the start with en low, so the operating point is the reset state",
        f"Vddl vddl 0 {vddl}",
        "",
        "* pins through kit buffers",
    ]
    for pin in PINS:
        lines.append(pwl_source(pin, initial[pin], changes[pin], vddl))
        lines.append(f"Xb{pin} {pin} {pin}_src vddl 0 sg13g2_buf_1")
        lines.append(f"Cw_{pin} {pin} 0 10f")
    lines += [
        "",
        "* each output: 20 fF of wire and 20 fF of switch driver input (estimates)",
        *[f"Cw_{name} {name} 0 40f" for name in OUTPUTS],
        "",
        f"Xdut {' '.join(PINS)} {' '.join(OUTPUTS)} vddl 0 vitora_seq",
        "",
        ".option klu",
        "",
        # The project's reltol of 1e-4 stays, although only logic levels are
        # compared: at 1e-3 the fast run stopped at a clock edge with
        # 'timestep too small'.
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({name})" for name in OUTPUTS),
        f"tran 5n {stop_time():.9g}",
        f"wrdata {data} " + " ".join(f"v({name})" for name in OUTPUTS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def level_at(t, y, at):
    """Value of y at time at, linear between the solver's points."""
    if not t[0] <= at <= t[-1]:
        raise measure.MeasureError(f"sample at {at} lies outside the run {t[0]} to {t[-1]}")
    high = max(bisect.bisect_left(t, at), 1)
    low = high - 1
    if t[high] == t[low]:
        return y[high]
    return y[low] + (at - t[low]) / (t[high] - t[low]) * (y[high] - y[low])


def gate_samples(data, vddl, times):
    """The gate netlist's outputs at each time as bits, None between 20 and 80 % of vddl."""
    wave = measure.read_wrdata(data, OUTPUTS)
    samples = []
    for time in times:
        bits = []
        for name in OUTPUTS:
            value = level_at(wave["time"], wave[name], time)
            bits.append(1 if value > 0.8 * vddl else 0 if value < 0.2 * vddl else None)
        samples.append(bits)
    return samples


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------


def mismatches(expected, seen):
    """Output bits that differ, an unknown bit on either side counting as one."""
    if len(expected) != len(seen):
        raise measure.MeasureError(f"{len(expected)} RTL samples against {len(seen)} gate samples")
    count = 0
    for rtl_bits, gate_bits in zip(expected, seen):
        if len(rtl_bits) != len(gate_bits):
            raise measure.MeasureError("samples of different width")
        count += sum(a is None or b is None or a != b for a, b in zip(rtl_bits, gate_bits))
    return count


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    vddl = float(os.environ["SIGNOFF_VDDL"])
    ngspice.write_spiceinit(folder, root)

    try:
        expected = rtl_samples(root, folder)
        data = os.path.join(folder, "gates.data")
        _, cpu = ngspice.run(folder, "gates", deck(vddl, data))
        seen = gate_samples(data, vddl, sample_times())
        if not seen:
            raise measure.MeasureError("no sample was compared")
        count = mismatches(expected, seen)
    except measure.MeasureError as error:
        print(f"seq_gates: {error}", file=sys.stderr)
        return 1

    print(f"samples = {len(seen)}")
    print(f"compared_bits = {len(seen) * len(OUTPUTS)}")
    print(f"mismatches = {count}")
    print(f"gates_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
