#!/usr/bin/env python3
# ==============================================================================
# rc_record.py   Ring extracted with resistance, outside CI
# ==============================================================================
"""Record the drawn ring extracted with wire resistance.

Writes scratch copies of the ring's and the amplifier's configurations in
build/rc with parasitics = "rc" on vitora_ring, then
  - extracts the ring and writes the resistance of each sense contact to its
    unit heads, and the resistance that it shares with each force path,
    to build/rc/sense_resistance.csv;
  - runs the ring's configuration (ring_ratio at every corner, DRC, LVS);
  - runs the gain bench at slow (both polarities) unless --no-gain.
"""

import argparse
import csv
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import ngspice  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "rc")
NODES = 8
SENSES = ("sp", "sn", "s1", "s2")
FORCES = ("f1", "f2")
LAYOUT_LINE = re.compile(r'^layout\s*=\s*"build/gds/vitora_ring.gds"$', re.M)


# ------------------------------------------------------------------------------
# Scratch configurations
# ------------------------------------------------------------------------------

def scratch_config(source, name):
    """A copy of a configuration with the ring extracted with resistance, no faults."""
    with open(os.path.join(ROOT, source)) as handle:
        text = handle.read()
    text, count = LAYOUT_LINE.subn(lambda match: match.group(0) + '\nparasitics = "rc"', text)
    if count != 1:
        raise measure.MeasureError(f"{source} has no layout line of vitora_ring")
    text = re.split(r"^\[\[fault\]\]", text, flags=re.M)[0]
    path = os.path.join(FOLDER, os.path.basename(source))
    with open(path, "w") as handle:
        handle.write(f'name = "{name}"\n' + text)
    return os.path.relpath(path, ROOT)


# ------------------------------------------------------------------------------
# Resistance of the node wiring
# ------------------------------------------------------------------------------

def resistance(pieces, resistors, side_a, side_b):
    """Resistance between two groups of pieces of one net, each group joined.

    resistors holds (piece, piece, ohms); every piece must be reached.
    """
    index = {piece: k for k, piece in enumerate(pieces)}
    size = len(pieces)
    conductance = numpy.zeros((size, size))
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise measure.MeasureError(f"resistor {a} to {b} of {ohms} ohm")
        g = 1.0 / ohms
        i, j = index[a], index[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    for group in (side_a, side_b):
        for piece in group[1:]:
            i, j = index[group[0]], index[piece]
            conductance[i, i] += 1e9
            conductance[j, j] += 1e9
            conductance[i, j] -= 1e9
            conductance[j, i] -= 1e9

    # side_b is ground; unit current into side_a
    keep = [k for k in range(size) if k != index[side_b[0]]]
    reduced = conductance[numpy.ix_(keep, keep)]
    current = numpy.zeros(len(keep))
    current[keep.index(index[side_a[0]])] = 1.0
    try:
        voltage = numpy.linalg.solve(reduced, current)
    except numpy.linalg.LinAlgError as error:
        raise measure.MeasureError("the node's wiring is not connected") from error
    return float(voltage[keep.index(index[side_a[0]])])


def node_wiring(netlist, node):
    """Pieces, resistors and contacts of ring node n<node> in an RC netlist.

    Contacts maps each switch type to its nmos and pmos terminals on the node,
    and 'heads' to the two unit heads.
    """
    name = f"n{node}"

    def own(piece):
        return piece == name or piece.startswith(name + "__")

    pieces, resistors = set(), []
    contacts = {"heads": []}
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][:1] in "Rr" and own(fields[1]) and own(fields[2]):
            resistors.append((fields[1], fields[2], ngspice.spice_value(fields[3])))
            pieces.update(fields[1:3])
        elif fields[0][:1] in "Xx" and "rppd" in fields:
            contacts["heads"] += [piece for piece in fields[1:3] if own(piece)]
        elif fields[0][:1] in "Xx" and fields[5:6] and fields[5].startswith("sg13_hv_"):
            drain, source = fields[1], fields[3]
            for here, there in ((drain, source), (source, drain)):
                if own(here):
                    kind = there.split("__")[0]
                    device = "nmos" if fields[5] == "sg13_hv_nmos" else "pmos"
                    contacts.setdefault(kind, {})[device] = here
    pieces.update(contacts["heads"])
    for kind in SENSES + FORCES:
        if set(contacts.get(kind, {})) != {"nmos", "pmos"}:
            raise measure.MeasureError(f"node {name} has no {kind} switch pair")
    if len(contacts["heads"]) != 2:
        raise measure.MeasureError(f"node {name} has {len(contacts['heads'])} unit heads")
    return sorted(pieces), resistors, contacts


def sense_table(netlist):
    """Rows of node, sense contact, its resistance to the heads, and the
    resistance that it shares with each force path to the heads."""
    rows = []
    for node in range(NODES):
        pieces, resistors, contacts = node_wiring(netlist, node)
        heads = contacts["heads"]

        def between(a, b):
            return resistance(pieces, resistors, a, b)

        for kind in SENSES:
            for device in ("nmos", "pmos"):
                sense = [contacts[kind][device]]
                to_heads = between(sense, heads)
                shared = []
                for force in FORCES:
                    path = [contacts[force]["nmos"], contacts[force]["pmos"]]
                    shared.append((between(path, heads) + to_heads - between(path, sense)) / 2)
                rows.append([node, f"{kind} {device}", f"{to_heads:.3f}",
                             f"{shared[0]:.4f}", f"{shared[1]:.4f}"])
    return rows


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def signoff(*words):
    print("$ signoff " + " ".join(words), flush=True)
    result = subprocess.run(["signoff", *words], cwd=ROOT)
    if result.returncode != 0:
        raise measure.MeasureError(f"signoff {' '.join(words)} exited {result.returncode}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-gain", action="store_true", help="skip the slow gain run")
    args = parser.parse_args()
    os.makedirs(FOLDER, exist_ok=True)
    try:
        ring = scratch_config("signoff/vitora_ring.toml", "vitora_ring_rc")
        signoff("extract", ring, "vitora_ring")
        with open(os.path.join(ROOT, "build", "extracted", "vitora_ring.spice")) as handle:
            rows = sense_table(handle.read())
        table = os.path.join(FOLDER, "sense_resistance.csv")
        with open(table, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["node", "contact", "to_heads_ohm", "shared_f1_ohm", "shared_f2_ohm"])
            writer.writerows(rows)
        print(f"wrote {os.path.relpath(table, ROOT)}")
        signoff("run", ring)
        if not args.no_gain:
            signoff("sim", scratch_config("signoff/vitora.toml", "vitora_rc"), "gain",
                    "--corner", "slow")
    except measure.MeasureError as error:
        print(f"rc_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
