#!/usr/bin/env python3
# ==============================================================================
# count_devices.py   Kit devices in each vitora netlist, flattened
# ==============================================================================
"""Count the kit devices under each subcircuit, through the hierarchy.

With --cells, the subcircuits of a bench's cell netlist (as signoff wrote it
for a run, extracted cells included) take the place of the schematics.
"""

import argparse
import functools
import os
import sys

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
           "rppd", "rsil", "cap_cmim")
FILES = ["spice/vitora.sp", "spice/vitora_core.sp", "spice/vitora_bias.sp",
         "spice/vitora_opamp.sp", "spice/vitora_swdrv.sp", "spice/vitora_ring.sp",
         "spice/vitora_polmux.sp", "build/seq/vitora_seq.sp"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_subcircuits(paths):
    children = {}
    for path in paths:
        cards = []
        with open(path) as handle:
            for line in handle:
                line = line.split(";")[0].rstrip()
                if line.startswith("+") and cards:
                    cards[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    cards.append(line)
        current = None
        for card in cards:
            words = card.split()
            if words[0].lower() == ".subckt":
                current = children[words[1]] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                current.append([word for word in words[1:] if "=" not in word][-1])
    return children


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", help="a bench's cells.spice, read last")
    args = parser.parse_args()
    paths = FILES + [os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)]
    if args.cells:
        paths.append(args.cells)
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        print(f"count_devices: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    children = read_subcircuits(paths)

    @functools.lru_cache(maxsize=None)
    def count(name):
        total = 0
        for child in children[name]:
            if child in DEVICES:
                total += 1
            elif child in children:
                total += count(child)
            else:
                raise KeyError(f"{name} instantiates unknown {child}")
        return total

    for name in ("vitora", "vitora_core", "vitora_seq", "vitora_swdrv", "vitora_opamp",
                 "vitora_bias", "vitora_ring", "vitora_polmux"):
        print(f"{name:14s} {count(name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
