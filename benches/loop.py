#!/usr/bin/env python3
# ==============================================================================
# loop.py   Loop gain of both op-amps, with the core's bus loads
# ==============================================================================
"""Runs the loop deck on the leaf cells, with the wire loads between them
taken from the extracted vitora_core where the netlist holds it.

Run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR describe the run.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import ngspice  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.sp")

# Load line of the deck: the core's net, and the leaf ports on that net whose
# own extraction the deck already simulates
LOADS = {
    "CWF1": ("f1",   [("vitora_ring", "f1"), ("vitora_opamp", "out")]),
    "CWF2": ("f2",   [("vitora_ring", "f2"), ("vitora_opamp", "out")]),
    "CWP":  ("outp", [("vitora_ring", "sp")]),
    "CWN":  ("outn", [("vitora_ring", "sn")]),
    "CWS1": ("s1",   [("vitora_ring", "s1"), ("vitora_opamp", "inn")]),
    "CWS2": ("s2",   [("vitora_ring", "s2"), ("vitora_opamp", "inn")]),
    "CWA1": ("a1",   [("vitora_polmux", "a1"), ("vitora_opamp", "inp")]),
    "CWA2": ("a2",   [("vitora_polmux", "a2"), ("vitora_opamp", "inp")]),
}

# A leaf extracted alone sees no neighbours, so in the core a port can lose a
# little capacitance to shielding. Up to this much is taken as no load; more
# means the nets do not correspond.
SHORTFALL = 2e-15

FIGURES = ["pm_deg", "pm_cm_deg", "pm_dm_deg", "pm_op1_deg", "pm_op2_deg", "ugf_cm_mhz"]
LOAD_LINE = re.compile(r"^(CW\w+)(\s+)(\w+)(\s+vss\s+)(\S+)\s*$")


# ------------------------------------------------------------------------------
# Capacitance on a net
# ------------------------------------------------------------------------------


def subcircuit(text, name):
    """Body lines of one subcircuit of a netlist, or None."""
    body = re.search(rf"^\.subckt\s+{name}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    return body.group(1).splitlines() if body else None


def net_capacitance(lines, net):
    """Sum of the two-terminal capacitors on net and on its resistor pieces."""
    total = 0.0
    for line in lines:
        if not line.startswith(("C", "c")):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise measure.MeasureError(f"unparsed capacitor: {line}")
        ends = [node.lower() for node in fields[1:3]]
        if ends[0] == ends[1]:
            continue
        if any(node == net or node.startswith(net + "__") for node in ends):
            total += ngspice.spice_value(fields[3])
    return total


def core_loads(netlist):
    """Each load line's capacitance from the extracted core, less its leaves' own."""
    text = ngspice.read_netlist(netlist)
    core = subcircuit(text, "vitora_core")
    if core is None:
        raise measure.MeasureError(f"{netlist} holds no vitora_core")
    loads = {}
    for name, (net, ports) in LOADS.items():
        if not any(net in line.split()[1:3] for line in core
                   if line.startswith(("C", "c"))):
            raise measure.MeasureError(f"the extracted vitora_core has no capacitance on {net}")
        own = 0.0
        for cell, port in ports:
            leaf = subcircuit(text, cell)
            if leaf is None:
                raise measure.MeasureError(f"{netlist} holds no {cell}")
            own += net_capacitance(leaf, port)
        load = net_capacitance(core, net) - own
        if load < -SHORTFALL:
            raise measure.MeasureError(f"{net}: the core holds {load * 1e15:.1f} fF less than "
                                       "its blocks alone")
        loads[name] = max(load, 0.0)
    return loads


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def deck(loads=None, path=DECK):
    """The loop deck with the run's models and cells, and loads in place of the estimates."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    seen = set()
    body = []
    for line in lines[1:]:
        match = LOAD_LINE.match(line)
        if match and match.group(1) in LOADS:
            seen.add(match.group(1))
            if loads is not None:
                line = (f"{match.group(1)}{match.group(2)}{match.group(3)}{match.group(4)}"
                        f"{loads[match.group(1)] * 1e15:.2f}f")
        body.append(line)
    missing = sorted(set(LOADS) - seen)
    if missing:
        raise measure.MeasureError(f"{path} has no load lines {', '.join(missing)}")
    return "\n".join([lines[0], ngspice.signoff_includes()] + body) + "\n"


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        ngspice.write_spiceinit(folder, root)
        cells = ngspice.extracted_cells(netlist)
        loads = core_loads(netlist) if "vitora_core" in cells else None
        stdout, cpu = ngspice.run(folder, "loop", deck(loads))
        figures = measure.read_figures(stdout, FIGURES)
    except measure.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(ngspice.source_line({name: kind for name, kind in cells.items()
                               if name != "vitora_core"}))
    if loads is None:
        print("bus loads: estimates, vitora_core is not extracted in this run")
    else:
        print("bus loads: from the extraction of vitora_core, less its blocks' own")
        for name, value in loads.items():
            print(f"load_{LOADS[name][0]}_ff = {value * 1e15:.2f}")
    for line in stdout.splitlines():
        if line.startswith("state ") or line.startswith("loop check"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    print(f"loop_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
