#!/usr/bin/env python3
# ==============================================================================
# temperature.py   Model gain over temperature at typical
# ==============================================================================
"""The model's average gain from -40 to 150 C at typical process and supply.

At each temperature the model bench (benches/model.py) runs the held-state
transient of vitora_core, takes the model's parameters from it, and runs the
model between +40 and -40 mV at polarity 0.
"""

import argparse
import os
import sys

import records
from records import measure

TEMPERATURES = [-40, -20, 0, 20, 27, 40, 60, 80, 100, 120, 140, 150]
PROCESS, VDD, VDDL, PASSIVES = "tt", 3.3, 1.2, "typ"
EXPECTED = 7.0
FIGURES = ["held_mean_gain", "model_gain", "tau_ns", "area_ns", "held_cpu_s", "held_repeats"]
COLUMNS = ["temp_c", "held_mean_gain", "model_gain", "model_err_pct", "tau_ns", "area_ns"]


def row(temp, text):
    """One table row from the model bench's printed figures."""
    figures = measure.read_figures(text, FIGURES)
    return {"temp": temp, **figures,
            "model_err_pct": measure.error_pct(figures["model_gain"], EXPECTED)}


def worst(rows):
    """The row whose model gain error is largest in magnitude."""
    if not rows:
        raise measure.MeasureError("no temperature gave a model gain")
    return max(rows, key=lambda entry: abs(entry["model_err_pct"]))


def run(temp, out):
    folder = os.path.join(out, f"temp_{temp:g}")
    environment = records.prepare(folder, PROCESS, temp, VDD, VDDL, PASSIVES)
    code, stdout = records.run_command(
        [sys.executable, os.path.join(records.ROOT, "benches", "model.py")],
        environment, os.path.join(folder, "model.out"))
    if code != 0:
        return temp, None, f"model bench exited with {code}, see {folder}/model.out"
    try:
        return temp, row(temp, stdout), ""
    except measure.MeasureError as error:
        return temp, None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(records.OUT, "temperature"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--temps", type=float, nargs="+", default=TEMPERATURES)
    args = parser.parse_args(argv)
    args.out = os.path.abspath(args.out)

    commit = records.commit()
    results = records.run_all([lambda temp=temp: run(temp, args.out) for temp in args.temps],
                              args.jobs)

    # table
    print(f"Model gain over temperature at {PROCESS}, {VDD:g} V, vddl {VDDL:g} V, passives "
          f"{PASSIVES}, polarity 0, commit {commit}")
    print("source: held_mean_gain, tau and area from the held-state transient of the schematic "
          "vitora_core at each temperature, model_gain from the model")
    print(f"{'temp_c':>7} {'held_mean_gain':>15} {'model_gain':>12} {'model_err_pct':>14} "
          f"{'tau_ns':>8} {'area_ns':>9} {'cpu_s':>6}")
    rows, failed = [], []
    for temp, entry, error in results:
        if entry is None:
            failed.append(temp)
            print(f"{temp:>7g} FAILED: {error}")
            continue
        rows.append(entry)
        print(f"{temp:>7g} {entry['held_mean_gain']:>15.7f} {entry['model_gain']:>12.7f} "
              f"{entry['model_err_pct']:>14.5f} {entry['tau_ns']:>8.2f} {entry['area_ns']:>9.4f} "
              f"{entry['held_cpu_s']:>6.0f}")

    path = os.path.join(records.OUT, "temperature.csv")
    comment = (f"scripts/temperature.py (make temperature), commit {commit}: model gain at "
               f"{PROCESS}, {VDD:g} V, vddl {VDDL:g} V, polarity 0, parameters from the "
               f"held-state transient of the schematic vitora_core at each temperature")
    records.write_csv(path, comment, COLUMNS,
                      [[f"{entry['temp']:g}", f"{entry['held_mean_gain']:.7f}",
                        f"{entry['model_gain']:.7f}", f"{entry['model_err_pct']:.5f}",
                        f"{entry['tau_ns']:.2f}", f"{entry['area_ns']:.4f}"] for entry in rows])
    print(f"table in {path}")

    try:
        extreme = worst(rows)
    except measure.MeasureError as error:
        print(f"temperature: {error}", file=sys.stderr)
        return 1
    print(f"worst_model_err_pct = {extreme['model_err_pct']:.5f}")
    print(f"worst_temp_c = {extreme['temp']:g}")
    print(f"model_err_span_pct = "
          f"{max(r['model_err_pct'] for r in rows) - min(r['model_err_pct'] for r in rows):.5f}")
    if failed:
        print(f"temperature: runs failed at {', '.join(f'{t:g}' for t in failed)} C",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
