#!/usr/bin/env python3
# ==============================================================================
# plots.py   Datasheet plots from a sign-off run and the records
# ==============================================================================
"""Draw the datasheet's plots into doc/.

The held-state gains and the loop gain come from the run folders of a
signoff run of signoff/vitora.toml; the gain over temperature and the
nonlinearity from the records in doc/records.
"""

import argparse
import csv
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyArrowPatch, Rectangle  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
LOOP_LINE = re.compile(r"state (\d) level (\S+) loop (\d): crossing (\S+) Hz, margin (\S+) deg")
LOOP_NAMES = {1: "common mode", 2: "differential", 3: "op-amp 1 alone", 4: "op-amp 2 alone"}


def figures(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)\s*", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def read_records(path):
    """Rows of a record CSV, after its comment lines."""
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


# ------------------------------------------------------------------------------
# Block diagram
# ------------------------------------------------------------------------------


def block_diagram():
    figure, axes = plt.subplots(figsize=(8, 3.6))
    axes.set_xlim(0, 100)
    axes.set_ylim(0, 45)
    axes.axis("off")
    blocks = {
        "polmux": (4, 20, 14, 10, "vitora_polmux\ninputs straight\nor crossed"),
        "opamps": (26, 20, 16, 10, "vitora_opamp x2\nforce and sense"),
        "ring": (50, 18, 22, 14, "vitora_ring\n8 rppd units,\n48 switches"),
        "drivers": (50, 2, 22, 10, "vitora_swdrv x51\nlevel shift,\nbreak-before-make"),
        "seq": (80, 2, 17, 10, "vitora_seq\nstate counter,\ndecode, test"),
        "bias": (26, 34, 16, 8, "vitora_bias\nconstant gm"),
    }
    for x, y, width, height, text in blocks.values():
        axes.add_patch(Rectangle((x, y), width, height, fill=False, linewidth=1.2))
        axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=8)

    def arrow(start, end, text=""):
        axes.add_patch(FancyArrowPatch(start, end, arrowstyle="-|>", mutation_scale=10))
        if text:
            axes.text((start[0] + end[0]) / 2, (start[1] + end[1]) / 2 + 1, text,
                      ha="center", fontsize=7)

    arrow((-2, 25), (4, 25), "inp, inn")
    arrow((18, 25), (26, 25))
    arrow((42, 26), (50, 26), "f1, f2")
    arrow((50, 22), (42, 22), "s1, s2")
    arrow((72, 25), (82, 25))
    axes.text(83, 25, "outp, outn\n2 pF each", va="center", fontsize=8)
    arrow((34, 34), (34, 30), "")
    arrow((80, 7), (72, 7), "48 + 2")
    arrow((61, 12), (61, 18))
    arrow((100, 7), (97, 7))
    axes.text(99, 13, "clk, en, pol,\ntest, strobe", ha="right", fontsize=7)
    axes.text(4, 42, "vdda 3.0 to 3.6 V, vddl 1.2 V, vss", fontsize=8)
    save(figure, "vitora_blocks.png")


# ------------------------------------------------------------------------------
# Held-state gains
# ------------------------------------------------------------------------------


def held_gains(run):
    figure, (nominal, samples) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        path = os.path.join(run, "spec", "gain", f"{corner}_polarity_0", "command.log")
        values = figures(path)
        gains = [values[f"held_gain_{state}"] for state in range(8)]
        nominal.plot(range(8), [(gain / 7 - 1) * 100 for gain in gains], "o-",
                     color=COLOURS[corner], label=corner)
    nominal.set_title("Held-state gains, no mismatch, polarity 0", fontsize=9)
    nominal.set_xlabel("state")
    nominal.set_ylabel("gain error (%)")
    nominal.legend(fontsize=8)
    nominal.grid(alpha=0.3)

    paths = sorted(glob.glob(os.path.join(run, "spec", "held", "typical_sample_*", "command.log")))
    if not paths:
        raise FileNotFoundError(f"no held samples under {run}")
    for path in paths:
        values = figures(path)
        gains = [values[f"held_gain_{state}"] for state in range(8)]
        samples.plot(range(8), [(gain / 7 - 1) * 100 for gain in gains], color="grey",
                     linewidth=0.7)
        samples.plot([8.3], [(values["held_mean_gain"] / 7 - 1) * 100], "k.")
    samples.set_title(f"Held-state gains, {len(paths)} mismatch samples, typical",
                      fontsize=9)
    samples.set_xticks(list(range(8)) + [8.3], [str(state) for state in range(8)] + ["mean"])
    samples.set_xlabel("state")
    samples.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "vitora_held_gains.png")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------


def worst_loop(run):
    worst = None
    for corner in CORNERS:
        log = os.path.join(run, "spec", "loop", corner, "command.log")
        with open(log) as handle:
            for line in handle:
                match = LOOP_LINE.search(line)
                if match:
                    margin = float(match.group(5))
                    if worst is None or margin < worst[0]:
                        worst = (margin, corner, match.group(1), match.group(2),
                                 int(match.group(3)), float(match.group(4)))
    if worst is None:
        raise ValueError(f"no loop margins under {run}")
    return worst


def loop_gain(run):
    margin, corner, state, level, mode, crossing = worst_loop(run)
    path = os.path.join(run, "spec", "loop", corner, f"loop_{state}_{level}_{mode}.data")
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                continue
    frequency = [row[0] for row in rows]
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    magnitude.semilogx(frequency, [20 * math.log10(row[1]) for row in rows])
    magnitude.axhline(0, color="grey", linewidth=0.7)
    magnitude.axvline(crossing, color="grey", linestyle=":")
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_title(f"Worst loop: {LOOP_NAMES[mode]}, state {state}, bridge imbalance "
                        f"{level}, {corner}; phase margin {margin:.1f} deg", fontsize=9)
    phase.semilogx(frequency, [row[2] for row in rows])
    phase.axvline(crossing, color="grey", linestyle=":")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, "vitora_loop_gain.png")


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------


def temperature(path):
    rows = read_records(path)
    temps = [float(row["temp_c"]) for row in rows]
    errors = [float(row["model_err_pct"]) for row in rows]
    held = [(float(row["held_mean_gain"]) / 7 - 1) * 100 for row in rows]
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9, 3.4))
    whole.plot(temps, errors, "o-")
    whole.axhline(0.2, color="red", linewidth=0.8)
    whole.axhline(-0.2, color="red", linewidth=0.8)
    whole.set_ylim(-0.25, 0.25)
    whole.set_title("Against the limits of the specification (red)", fontsize=9)
    zoom.plot(temps, errors, "o-", label="model average gain")
    zoom.plot(temps, held, "s--", label="mean held-state gain")
    zoom.set_title("Magnified", fontsize=9)
    zoom.legend(fontsize=8)
    for axes in (whole, zoom):
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("gain error (%)")
        axes.grid(alpha=0.3)
    figure.suptitle("Average gain against temperature, typical process, 3.3 V, from the model",
                    fontsize=9)
    figure.tight_layout()
    save(figure, "vitora_gain_temperature.png")


def nonlinearity(path):
    """Deviation of the model's averaged transfer from its least-squares line."""
    rows = read_records(path)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        points = [(float(row["vin_mv"]), float(row["vavg_v"]))
                  for row in rows if row["corner"] == corner]
        if not points:
            raise ValueError(f"{path} has no points at {corner}")
        inputs, outputs = zip(*points)
        count = len(points)
        mean_in, mean_out = sum(inputs) / count, sum(outputs) / count
        slope = (sum((x - mean_in) * (y - mean_out) for x, y in points)
                 / sum((x - mean_in) ** 2 for x in inputs))
        full_scale = abs(slope) * (max(inputs) - min(inputs))
        deviation = [(y - mean_out - slope * (x - mean_in)) / full_scale * 100
                     for x, y in points]
        axes.plot(inputs, deviation, color=COLOURS[corner], label=corner)
    axes.set_xlabel("input (mV)")
    axes.set_ylabel("deviation from the line (% of full scale)")
    axes.set_title("Nonlinearity of the averaged transfer, model, 1 mV steps", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "vitora_nonlinearity.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "vitora"),
                        help="output folder of a signoff run of signoff/vitora.toml")
    parser.add_argument("--records", default=os.path.join(ROOT, "doc", "records"))
    args = parser.parse_args(argv)
    try:
        block_diagram()
        held_gains(args.run)
        loop_gain(args.run)
        temperature(os.path.join(args.records, "temperature.csv"))
        nonlinearity(os.path.join(args.records, "nonlinearity.csv"))
    except (OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
