#!/usr/bin/env python3
# ==============================================================================
# sequencer.py   Icarus benches of the sequencer RTL
# ==============================================================================
"""Compile and run the sequencer's Icarus benches and print their figures."""

import os
import re
import subprocess
import sys

BENCHES = {"benches/logic/seq_reset_tb.sv": ["unknown_outputs", "checks"]}


def run(root, folder, path, names):
    bench = os.path.splitext(os.path.basename(path))[0]
    binary = os.path.join(folder, bench + ".vvp")
    sources = [os.path.join(root, path), os.path.join(root, "rtl", "vitora_seq.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    with open(os.path.join(folder, bench + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed on {bench}")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.M)
        if len(found) != 1:
            raise RuntimeError(f"{bench} printed {name} {len(found)} times")
        figures[name] = int(found[0])
    if figures.get("checks", 1) == 0:
        raise RuntimeError(f"{bench} made no check")
    return figures


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(root, "build", "sequencer"))
    os.makedirs(folder, exist_ok=True)
    try:
        for path, names in BENCHES.items():
            for name, value in run(root, folder, path, names).items():
                print(f"{name} = {value}")
    except (OSError, RuntimeError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
