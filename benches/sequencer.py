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
MODEL = os.path.join("rtl", "vitora_model.sv")
MODEL_PARAMS = os.path.join("tests", "cases", "seq_model.params")

# Each run: bench, design under test, figures, prefix of the printed names
RUNS = [
    ("benches/logic/seq_check_tb.sv", "model", ["failures", "checks"], ""),
    ("benches/logic/seq_reset_tb.sv", "rtl", ["unknown_outputs", "reset_checks"], ""),
    ("benches/logic/seq_reset_tb.sv", "gates", ["unknown_outputs", "reset_checks"], "gate_"),
    ("benches/logic/seq_gates_tb.sv", "both", ["gate_mismatches", "gate_checks"], ""),
]


def kit_models():
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref",
                          "sg13g2_stdcell", "verilog")
    kit = [os.path.join(models, name) for name in KIT_VERILOG]
    missing = [name for name in kit if not os.path.isfile(name)]
    if missing:
        raise RuntimeError(f"kit Verilog models missing: {', '.join(missing)}")
    return kit


def gate_netlist(root):
    path = os.path.join(root, GATES)
    if not os.path.isfile(path):
        raise RuntimeError(f"{GATES} is missing; run make seq first")
    return path


def gate_sources(root, folder):
    """The gate netlist renamed to vitora_seq_gates, and the kit's cell models.

    The netlist's module has the RTL's name, so a copy is renamed for the
    bench that holds both side by side.
    """
    with open(gate_netlist(root)) as handle:
        text = handle.read()
    text, count = re.subn(r"^module vitora_seq\b", "module vitora_seq_gates", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"{GATES} holds {count} modules named vitora_seq")
    renamed = os.path.join(folder, "vitora_seq_gates.v")
    with open(renamed, "w") as handle:
        handle.write(text)
    return [renamed] + kit_models()


def design(root, folder, kind):
    """Sources and plusargs of one design under test.

    rtl is the sequencer alone, model the model around it, gates the gate
    netlist in its place, and both the RTL beside the renamed gate netlist.
    """
    rtl = [os.path.join(root, "rtl", "vitora_seq.sv")]
    if kind == "rtl":
        return rtl, []
    if kind == "model":
        model = os.path.join(root, MODEL)
        if not os.path.isfile(model):
            raise RuntimeError(f"{MODEL} is missing")
        return rtl + [model], [f"+model_params={os.path.join(root, MODEL_PARAMS)}"]
    if kind == "gates":
        return [gate_netlist(root)] + kit_models(), []
    if kind == "both":
        return rtl + gate_sources(root, folder), []
    raise RuntimeError(f"unknown design {kind}")


def run(root, folder, path, names, sources=None, plusargs=(), label=""):
    """Compile one bench with its design, the RTL unless sources are given,
    and return the figures that it printed."""
    bench = os.path.splitext(os.path.basename(path))[0]
    binary = os.path.join(folder, label + bench + ".vvp")
    if sources is None:
        sources = [os.path.join(root, "rtl", "vitora_seq.sv")]
    command = ["iverilog", "-g2012", "-o", binary, os.path.join(root, path)] + list(sources)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", binary] + list(plusargs), capture_output=True, text=True)
    with open(os.path.join(folder, label + bench + ".log"), "w") as handle:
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

    # Every run is tried, so that one missing input does not hide the others.
    status = 0
    for path, kind, names, prefix in RUNS:
        try:
            sources, plusargs = design(root, folder, kind)
            figures = run(root, folder, path, names, sources, plusargs, prefix)
        except (OSError, RuntimeError) as error:
            print(f"sequencer: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures.items():
            print(f"{prefix}{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
