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
import shlex
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ngspice  # noqa: E402

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONFIG = "signoff/vitora.toml"
CELLS = ["vitora_bias", "vitora_opamp", "vitora_swdrv", "vitora_ring", "vitora_polmux"]


def spice_options(root):
    """The simulator options of the sign-off configuration."""
    with open(os.path.join(root, CONFIG), "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def corner(process, temp, vdd, vddl, passives, options):
    """Model, option and parameter lines of one corner."""
    models = os.path.join(os.environ["PDK_ROOT"], MODELS)
    return [f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{passives}",
            f".lib {models}/cornerCAP.lib cap_{passives}",
            f".option seed=1 {options}",
            f".temp {temp}",
            f".param vdd={vdd}",
            f".param vddl={vddl}"]


def write_cells(root, folder, name="cells.spice"):
    """The schematic leaf cells in one netlist in folder; returns its path."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(root, "spice", cell + ".sp")) as source:
                handle.write(source.read() + "\n")
    return path


def header(process, temp, vdd, vddl, passives, options):
    lines = corner(process, temp, vdd, vddl, passives, options)
    lines += [f".include {os.path.join(os.environ['PDK_ROOT'], KIT_CELLS)}",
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
    parser.add_argument("--options", help="simulator options, by default those of the sign-off configuration")
    parser.add_argument("--post", help="command run after the deck on its output, as a bench's post")
    args = parser.parse_args(argv)

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    options = args.options if args.options is not None else spice_options(root)
    folder = os.environ["SIGNOFF_DIR"]
    ngspice.write_spiceinit(folder, root)

    with open(os.path.join(root, args.deck)) as handle:
        body = handle.read().splitlines()[1:]
    title = f"* {args.deck} at {args.process}, {args.temp} C, {args.vdd} V, vddl {args.vddl} V"
    deck = [title, header(args.process, args.temp, args.vdd, args.vddl, args.passives, options)]
    try:
        stdout, _ = ngspice.run(folder, "crossing", "\n".join(deck + body) + "\n")
    except measure.MeasureError as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1
    figures = [line for line in stdout.splitlines()
               if "=" in line and line.split("=")[0].strip().isidentifier()
               and not line.lstrip().startswith(("*", "."))]

    if args.post:
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        result = subprocess.run(shlex.split(args.post), cwd=root, env=environment,
                                capture_output=True, text=True)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            print(f"crossing: {args.post} exited with {result.returncode}", file=sys.stderr)
            return 1
        figures += result.stdout.splitlines()
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
