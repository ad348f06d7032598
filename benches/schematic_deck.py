#!/usr/bin/env python3
# ==============================================================================
# schematic_deck.py   Runs a bench deck with some cells as schematics
# ==============================================================================
"""Run a bench deck with the named cells read from their schematics.

Used as a command bench: SIGNOFF_HEADER and SIGNOFF_NETLIST hold the models
and the bench's listed cells, SIGNOFF_DIR is the run folder. The deck's own
figures are printed unchanged, under a source line.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ngspice  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*\S+\s*$")


def figures(text):
    """The lines of ngspice's output that give one figure each."""
    return [line.strip() for line in text.splitlines() if FIGURE.match(line)]


def compose(deck, header, netlist, schematics):
    """The deck with the models, the listed cells and the schematics included
    after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise measure.MeasureError("the deck has no title line")
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {path}" for path in schematics]
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


def schematic_paths(root, cells, netlist):
    """The schematic of each named cell, which the netlist must not hold too."""
    extracted = ngspice.extracted_cells(netlist)
    paths = []
    for cell in cells:
        if cell in extracted:
            raise measure.MeasureError(f"{cell} is extracted in {netlist}, so it cannot "
                                       "be read from its schematic as well")
        path = os.path.join(root, "spice", cell + ".sp")
        if not os.path.isfile(path):
            raise measure.MeasureError(f"{cell} has no schematic at {path}")
        paths.append(path)
    return extracted, paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--schematic", nargs="+", required=True, metavar="CELL",
                        help="cells read from spice/CELL.sp")
    args = parser.parse_args(argv)

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        extracted, paths = schematic_paths(root, args.schematic, netlist)
        with open(os.path.join(root, args.deck)) as handle:
            deck = compose(handle.read(), os.environ["SIGNOFF_HEADER"], netlist, paths)
        ngspice.write_spiceinit(folder, root)
        stdout, _ = ngspice.run(folder, "deck", deck)
    except (OSError, measure.MeasureError) as error:
        print(f"schematic_deck: {error}", file=sys.stderr)
        return 1

    found = figures(stdout)
    if not found:
        print(f"schematic_deck: {args.deck} printed no figure", file=sys.stderr)
        return 1
    print(ngspice.source_line(extracted))
    print("\n".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
