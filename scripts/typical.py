#!/usr/bin/env python3
# ==============================================================================
# typical.py   Gain bench at the typical corner, both polarities
# ==============================================================================
"""Rotating gain at the typical corner for both polarities, side by side.

Runs the rotating transient of benches/gain.py on the schematic blocks, with
the sequencer co-simulated.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossing  # noqa: E402
import measure  # noqa: E402

VDD = 3.3
VDDL = 1.2
TEMP = 27


def header(folder):
    lines = crossing.corner("tt", TEMP, VDD, VDDL, "typ", crossing.spice_options(ROOT))
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main():
    base = os.path.join(ROOT, "build", "typical")
    runs = {}
    for polarity in (0, 1):
        folder = os.path.join(base, f"polarity_{polarity}")
        os.makedirs(folder, exist_ok=True)
        env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header(folder),
                   SIGNOFF_NETLIST=crossing.write_cells(ROOT, folder), SIGNOFF_CORNER="typical",
                   SIGNOFF_VDD=str(VDD), SIGNOFF_VDDL=str(VDDL), SIGNOFF_TEMP=str(TEMP),
                   SIGNOFF_POLARITY=str(polarity))
        log = open(os.path.join(folder, "gain.log"), "w")
        runs[polarity] = (subprocess.Popen([sys.executable, os.path.join(ROOT, "benches", "gain.py"),
                                            "--rotating"],
                                           cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT),
                          log)

    gains = {}
    for polarity, (process, log) in runs.items():
        process.wait()
        log.close()
        with open(log.name) as handle:
            text = handle.read()
        if process.returncode != 0:
            print(f"gain bench failed at polarity {polarity}, see {log.name}", file=sys.stderr)
            return 1
        try:
            gains[polarity] = measure.read_figures(text, ["rotating_gain"])["rotating_gain"]
        except measure.MeasureError as error:
            print(f"polarity {polarity}: {error}", file=sys.stderr)
            return 1

    print(f"typical, schematic: rotating gain {gains[0]:+.5f} at polarity 0, "
          f"{gains[1]:+.5f} at polarity 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
