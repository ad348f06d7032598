#!/usr/bin/env python3
# ==============================================================================
# crossing.py   Runs a bench deck at a corner crossing of its own
# ==============================================================================
"""Run a deck at a process, temperature and supply outside the three corners.

Used as a command bench: SIGNOFF_NETLIST holds the cells, SIGNOFF_DIR is the
run folder. The deck's own figures are printed unchanged.
"""

import argparse
import os
import subprocess
import sys

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def header(process, temp, vdd, vddl, passives, options):
    models = os.path.join(os.environ["PDK_ROOT"], MODELS)
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{passives}",
             f".lib {models}/cornerCAP.lib cap_{passives}",
             f".option seed=1 {options}",
             f".temp {temp}",
             f".param vdd={vdd}",
             f".param vddl={vddl}",
             f".include {os.path.join(os.environ['PDK_ROOT'], KIT_CELLS)}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--process", required=True, choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vddl", type=float, required=True)
    parser.add_argument("--passives", default="typ", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--options", default="reltol=1e-4 method=gear")
    args = parser.parse_args(argv)

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(models, name)}\n")
        handle.write(f"setcs sourcepath = ( $sourcepath {root} )\n")

    with open(os.path.join(root, args.deck)) as handle:
        body = handle.read().splitlines()[1:]
    deck = os.path.join(folder, "crossing.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {args.deck} at {args.process}, {args.temp} C, {args.vdd} V, vddl {args.vddl} V\n")
        handle.write(header(args.process, args.temp, args.vdd, args.vddl, args.passives, args.options))
        handle.write("\n" + "\n".join(body) + "\n")

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "crossing.log"), "w") as handle:
        handle.write(text)
    lowered = text.lower()
    if (result.returncode != 0 or "timestep too small" in lowered
            or any(line.lstrip().startswith("error") for line in lowered.splitlines())):
        print(f"crossing: ngspice failed on {args.deck}, see crossing.log", file=sys.stderr)
        return 1
    figures = [line for line in result.stdout.splitlines()
               if "=" in line and line.split("=")[0].strip().isidentifier()
               and not line.lstrip().startswith(("*", "."))]
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
