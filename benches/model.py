#!/usr/bin/env python3
# ==============================================================================
# model.py   Model parameters from block runs, and the model's gain
# ==============================================================================
"""Block runs of vitora_core for the real-number model, and the model itself.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_POLARITY describe the run.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import held  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

PERIOD = 1 / 64e3
STATES = 8

# The bridge ramp of a reversal lasts 200 ns; the settling tail is read from
# 400 ns after its start.
TAIL_START = 400e-9


# ------------------------------------------------------------------------------
# Parameters from the held-state transient
# ------------------------------------------------------------------------------


def settling_area(t, y, start, stop, settled):
    """Integral of y less its settled value over [start, stop]."""
    return (measure.window_average(t, y, start, stop) - settled) * (stop - start)


def parameters(path, timing=None):
    """Held gains and offsets, settling time constant and error area.

    State k is held from first + k hold; its two levels end at the middle
    and at the end of the state. The excitation reverses at the middle, and
    the states change at a steady input.
    """
    first, hold = timing or held.deck_timing()
    wave = measure.read_wrdata(path, ["vo", "vi"])
    t, vo, vi = wave["time"], wave["vo"], wave["vi"]

    states = held.transfers(wave, (first, hold))
    gains = [gain for gain, _ in states]
    offsets = [offset for _, offset in states]

    # settling tail after each reversal, as its area over its first value
    taus = []
    for state in range(STATES):
        reversal = first + hold * (state + 0.5)
        end = first + hold * (state + 1)
        settled = measure.value_at(t, vo, end)
        start_value = measure.value_at(t, vo, reversal + TAIL_START) - settled
        if start_value == 0:
            raise measure.MeasureError(f"no settling tail after the reversal in state {state}")
        taus.append(settling_area(t, vo, reversal + TAIL_START, end, settled) / start_value)
    taus.sort()
    tau = (taus[3] + taus[4]) / 2
    if not tau > 0:
        raise measure.MeasureError(f"settling time constant {tau} is not positive")

    # area of each state change beyond linear settling, against its input
    changes = []
    for state in range(1, STATES):
        change = first + hold * state
        end = first + hold * (state + 0.5)
        settled = measure.value_at(t, vo, end)
        before = measure.value_at(t, vo, change) - settled
        area = settling_area(t, vo, change, end, settled) - tau * before
        changes.append((measure.value_at(t, vi, change), area))
    high = [area for level_in, area in changes if level_in > 0]
    low = [area for level_in, area in changes if level_in < 0]
    if not high or not low:
        raise measure.MeasureError("the state changes do not cover both input levels")
    in_high = sum(level_in for level_in, _ in changes if level_in > 0) / len(high)
    in_low = sum(level_in for level_in, _ in changes if level_in < 0) / len(low)
    area = measure.slope(sum(high) / len(high), in_high, sum(low) / len(low), in_low)

    return {"gains": gains, "offsets": offsets, "tau": tau, "area": area}


def write_parameters(path, values, polarity):
    """The model's parameter file; square and cubic terms are 0 unless values has them."""
    squares = values.get("squares")
    cubics = values.get("cubics")
    lines = []
    for state in range(STATES):
        lines += [f"gain_{state} {values['gains'][state]:.12e}",
                  f"offset_{state} {values['offsets'][state]:.12e}",
                  f"square_{state} {squares[state]:.12e}" if squares else f"square_{state} 0",
                  f"cubic_{state} {cubics[state]:.12e}" if cubics else f"cubic_{state} 0"]
    lines += [f"tau {values['tau']:.12e}", f"area {values['area']:.12e}",
              f"polarity {polarity}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# The model in Icarus
# ------------------------------------------------------------------------------


def run_model(root, folder, bench, params, polarity, arguments):
    """Compile one model testbench with the model and run it; returns its output."""
    binary = os.path.join(folder, bench + ".vvp")
    sources = [os.path.join(root, "benches", "logic", bench + ".sv"),
               os.path.join(root, "rtl", "vitora_model.sv"),
               os.path.join(root, "rtl", "vitora_seq.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise measure.MeasureError(f"iverilog failed on {bench}:\n{compiled.stderr}")
    arguments = [f"+model_params={params}"] + arguments + (["+pol"] if polarity else [])
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True)
    with open(os.path.join(folder, bench + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise measure.MeasureError(f"the model run {bench} failed, see {bench}.log")
    return result.stdout


def model_gain(root, folder, params, polarity, in_high, in_low):
    """Average gain of the model over two rotations, from in_high to in_low."""
    output = run_model(root, folder, "model_tb", params, polarity,
                       [f"+vin_high={in_high:.12e}", f"+vin_low={in_low:.12e}"])
    found = re.findall(rf"^model_gain = ({measure.NUMBER})$", output, re.M)
    if len(found) != 1:
        raise measure.MeasureError(f"the model printed its gain {len(found)} times")
    return float(found[0])


def model_transfer(root, folder, params, polarity, first, step, points):
    """The model's average output over two rotations at each of points inputs.

    The inputs are first + k step; returns the inputs as the model saw them
    and its outputs.
    """
    output = run_model(root, folder, "model_sweep_tb", params, polarity,
                       [f"+vin_first={first:.12e}", f"+vin_step={step:.12e}",
                        f"+points={points}"])
    found = re.findall(rf"^model_point (\d+) ({measure.NUMBER}) ({measure.NUMBER})$",
                       output, re.M)
    if [int(index) for index, _, _ in found] != list(range(points)):
        raise measure.MeasureError(f"the model sweep printed {len(found)} of {points} points")
    return [float(vin) for _, vin, _ in found], [float(vavg) for _, _, vavg in found]


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------


def report(values, gain):
    mean_gain = sum(values["gains"]) / STATES
    lines = [f"model_param_gain_{state} = {value:.7f}" for state, value in enumerate(values["gains"])]
    lines += [f"model_param_offset_{state}_uv = {value * 1e6:.2f}"
              for state, value in enumerate(values["offsets"])]
    lines += [f"tau_ns = {values['tau'] * 1e9:.2f}",
              f"area_ns = {values['area'] / mean_gain * 1e9:.4f}",
              f"dynamic_pct = {values['area'] / (mean_gain * PERIOD) * 100:.5f}",
              f"model_gain = {gain:.7f}",
              f"held_mean_gain = {mean_gain:.7f}"]
    return lines


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    try:
        polarity = measure.polarity(os.environ.get("SIGNOFF_POLARITY", "0"))
        ngspice.write_spiceinit(folder, root)
        _, cpu, repeats = held.run(folder, polarity)
        values = parameters(os.path.join(folder, "held.data"))
        params = os.path.join(folder, "model.params")
        write_parameters(params, values, polarity)
        in_high, in_low = 0.04, -0.04
        gain = model_gain(root, folder, params, polarity, in_high, in_low)
        source = ngspice.source_line(ngspice.extracted_cells(os.environ["SIGNOFF_NETLIST"]))
    except measure.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(source + ", in the held-state transient of vitora_core, for every figure but model_gain,"
          " which comes from the model")
    print("\n".join(report(values, gain)))
    print(f"held_repeats = {repeats}")
    print(f"held_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
