#!/usr/bin/env python3
# ==============================================================================
# nonlinearity.py   Model nonlinearity over +-50 mV in 1 mV steps
# ==============================================================================
"""Nonlinearity of the model's averaged transfer at the three corners.

At each corner the linearity deck holds every state over eleven levels, and
a cubic fitted to each state's levels gives the model its held transfer. The
held-state transient gives the settling time constant and the error area.
The model then runs at 101 inputs from -50 to +50 mV at polarity 0.
"""

import argparse
import os
import sys

import records
from records import measure

import linearity
import model

CORNERS = ["typical", "slow", "fast"]
FIRST, STEP, POINTS = -0.05, 0.001, 101
COLUMNS = ["corner", "vin_mv", "vavg_v"]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------


def held_run(corner, out):
    folder = os.path.join(out, corner, "held")
    environment = records.prepare(folder, *records.corners()[corner])
    code, _ = records.run_command([sys.executable, os.path.join(records.ROOT, "benches", "model.py")],
                                  environment, os.path.join(folder, "model.out"))
    return (corner, "held"), code, folder


def linearity_run(corner, out):
    folder = os.path.join(out, corner, "linearity")
    process, temp, vdd, vddl, passives = records.corners()[corner]
    environment = records.prepare(folder, process, temp, vdd, vddl, passives)
    command = [sys.executable, os.path.join(records.ROOT, "benches", "crossing.py"),
               "benches/linearity.sp", "--process", process, "--temp", str(temp),
               "--vdd", str(vdd), "--vddl", str(vddl), "--passives", passives]
    code, _ = records.run_command(command, environment, os.path.join(folder, "crossing.out"))
    return (corner, "linearity"), code, folder


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------


def state_fits(transfers):
    """Cubic of each state and the largest residual of any level, in volts."""
    fits, residual = [], 0.0
    for inputs, outputs in transfers:
        fit = measure.cubic_fit(inputs, outputs)
        fits.append(fit)
        residual = max([residual] + [abs(y - measure.polynomial_value(fit, x))
                                     for x, y in zip(inputs, outputs)])
    return fits, residual


def model_values(fits, held_values):
    """Model parameters from the state cubics and the held transient's settling."""
    if len(fits) != model.STATES:
        raise measure.MeasureError(f"{len(fits)} state fits, expected {model.STATES}")
    return {"offsets": [fit[0] for fit in fits], "gains": [fit[1] for fit in fits],
            "squares": [fit[2] for fit in fits], "cubics": [fit[3] for fit in fits],
            "tau": held_values["tau"], "area": held_values["area"]}


def corner_record(corner, held_folder, linearity_folder):
    held_values = model.parameters(os.path.join(held_folder, "held.data"))
    data = os.path.join(linearity_folder, "linearity.data")
    fits, residual = state_fits(linearity.state_transfers(data))
    values = model_values(fits, held_values)
    params = os.path.join(linearity_folder, "model.params")
    model.write_parameters(params, values, 0)
    inputs, outputs = model.model_transfer(records.ROOT, linearity_folder, params, 0,
                                           FIRST, STEP, POINTS)
    return {"inputs": inputs, "outputs": outputs, "values": values, "residual": residual,
            "inl_pct": measure.nonlinearity_pct(inputs, outputs),
            "transistor_inl_pct": measure.nonlinearity_pct(*linearity.averaged_transfer(data))}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def mean(values):
    return sum(values) / len(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(records.OUT, "nonlinearity"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    args = parser.parse_args(argv)
    args.out = os.path.abspath(args.out)

    commit = records.commit()
    corners = records.corners()
    tasks = []
    for corner in args.corners:
        tasks += [lambda corner=corner: linearity_run(corner, args.out),
                  lambda corner=corner: held_run(corner, args.out)]
    runs = {key: (code, folder) for key, code, folder in records.run_all(tasks, args.jobs)}

    print(f"Model nonlinearity over +-50 mV in 1 mV steps, polarity 0, commit {commit}")
    print("source: state cubics from the linearity deck, tau and area from the held-state "
          "transient, both on the schematic vitora_core; inl_pct from the model, "
          "transistor_inl_pct from the deck's eleven levels")
    rows, failed = [], []
    for corner in args.corners:
        print(f"{corner}: {records.conditions(*corners[corner])}")
        broken = [f"{kind} run exited with {runs[(corner, kind)][0]}, see {runs[(corner, kind)][1]}"
                  for kind in ("linearity", "held") if runs[(corner, kind)][0] != 0]
        try:
            if broken:
                raise measure.MeasureError("; ".join(broken))
            record = corner_record(corner, runs[(corner, "held")][1],
                                   runs[(corner, "linearity")][1])
        except measure.MeasureError as error:
            failed.append(corner)
            print(f"  FAILED: {error}")
            continue
        values = record["values"]
        print(f"  inl_pct_{corner} = {record['inl_pct']:.6f}")
        print(f"  transistor_inl_pct_{corner} = {record['transistor_inl_pct']:.6f}")
        print(f"  fit_residual_uv_{corner} = {record['residual'] * 1e6:.3f}")
        print(f"  mean_gain_{corner} = {mean(values['gains']):.7f}")
        print(f"  mean_square_per_v_{corner} = {mean(values['squares']):.5f}")
        print(f"  mean_cubic_per_v2_{corner} = {mean(values['cubics']):.4f}")
        print(f"  tau_ns_{corner} = {values['tau'] * 1e9:.2f}")
        print(f"  area_ns_{corner} = {values['area'] / mean(values['gains']) * 1e9:.4f}")
        rows += [[corner, f"{vin * 1e3:.3f}", f"{vavg:.10f}"]
                 for vin, vavg in zip(record["inputs"], record["outputs"])]

    path = os.path.join(records.OUT, "nonlinearity.csv")
    comment = (f"scripts/nonlinearity.py (make nonlinearity), commit {commit}: model average "
               f"output at polarity 0, state cubics from the linearity deck and settling from "
               f"the held-state transient of the schematic vitora_core at each corner")
    records.write_csv(path, comment, COLUMNS, rows)
    print(f"table in {path}")
    if failed:
        print(f"nonlinearity: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
