#!/usr/bin/env python3
# ==============================================================================
# sequencer.py   Icarus benches of the sequencer RTL and gate netlist
# ==============================================================================
"""Compile and run the sequencer's Icarus benches and print their figures."""

import os
import re
import subprocess
import sys

GATES = os.path.join("build", "seq", "vitora_seq.v")
KIT_VERILOG = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# Each bench, the figures it prints, and whether it needs the gate netlist
BENCHES = {
    "benches/logic/seq_reset_tb.sv": (["unknown_outputs", "checks"], False),
    "benches/logic/seq_gates_tb.sv": (["gate_mismatches", "gate_checks"], True),
}


def gate_sources(root, folder):
    """The gate netlist renamed to vitora_seq_gates, and the kit's cell models.

    The netlist's module has the RTL's name, so a copy is renamed for the
    bench that holds both side by side.
    """
    path = os.path.join(root, GATES)
    if not os.path.isfile(path):
        raise RuntimeError(f"{GATES} is missing; run make seq first")
    with open(path) as handle:
        text = handle.read()
    text, count = re.subn(r"^module vitora_seq\b", "module vitora_seq_gates", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"{GATES} holds {count} modules named vitora_seq")
    renamed = os.path.join(folder, "vitora_seq_gates.v")
    with open(renamed, "w") as handle:
        handle.write(text)

    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref",
                          "sg13g2_stdcell", "verilog")
    kit = [os.path.join(models, name) for name in KIT_VERILOG]
    missing = [name for name in kit if not os.path.isfile(name)]
    if missing:
        raise RuntimeError(f"kit Verilog models missing: {', '.join(missing)}")
    return [renamed] + kit


def run(root, folder, path, names, extra=(), plusargs=()):
    bench = os.path.splitext(os.path.basename(path))[0]
    binary = os.path.join(folder, bench + ".vvp")
    sources = [os.path.join(root, path), os.path.join(root, "rtl", "vitora_seq.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources + list(extra),
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", binary] + list(plusargs), capture_output=True, text=True)
    with open(os.path.join(folder, bench + ".log"), "w") as handle:
        handle.write(compiled.stderr + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed on {bench}")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.M)
        if len(found) != 1:
            raise RuntimeError(f"{bench} printed {name} {len(found)} times")
        figures[name] = int(found[0])
    if any(value == 0 for name, value in figures.items() if name.endswith("checks")):
        raise RuntimeError(f"{bench} made no check")
    return figures


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(root, "build", "sequencer"))
    os.makedirs(folder, exist_ok=True)
    try:
        for path, (names, gates) in BENCHES.items():
            extra = gate_sources(root, folder) if gates else ()
            for name, value in run(root, folder, path, names, extra).items():
                print(f"{name} = {value}")
    except (OSError, RuntimeError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
