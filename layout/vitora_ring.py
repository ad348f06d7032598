#!/usr/bin/env python3
# ==============================================================================
# vitora_ring.py   Layout of the resistor ring and its switches
# ==============================================================================
"""Draw vitora_ring from the kit's PCells and write its GDS.

Run with the KLayout Python: $PYTHON_EXE layout/vitora_ring.py [output.gds]
"""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Metal4.pin":  (50, 2),
}

# ------------------------------------------------------------------------------
# Ring and switches
# ------------------------------------------------------------------------------

NODES = 8
TYPES = ["f1", "sp", "s1", "s2", "f2", "sn"]

UNIT_WIDTH = 1.0
UNIT_LENGTH = 77.6
PITCH = 11.0                    # unit pitch, two units under each switch group
ROW = 10                        # dummy, R0 to R7, dummy

NMOS = {"w": "2u", "l": "0.45u"}
PMOS = {"w": "4u", "l": "0.4u"}

# Switch columns of a group, left to right, as offsets from the star point.
# The gap at the middle leaves room for the star pad. Each force switch takes
# an outer column, whose fan line meets the pad nearest the unit heads, so the
# force current never passes a sense entry on either side.
COLUMNS = [-8.0, -5.0, -2.0, 2.0, 5.0, 8.0]
COLUMN_TYPES = ["f1", "sp", "s1", "s2", "sn", "f2"]
NMOS_GATE = 0.565               # gate centre from the nmos origin
PMOS_GATE = 0.54                # gate centre from the pmos origin
NODE_STRAP = -0.4               # strap centres from the gate centre
BUS_STRAP = 0.4

# ------------------------------------------------------------------------------
# Levels above the top unit heads
# ------------------------------------------------------------------------------

# Every level is given for the switch row above the units. The row below is
# its mirror image about the middle of the unit row.
AXIS = UNIT_LENGTH              # y' = AXIS - y maps the top row onto the bottom
LANDING = 0.8                   # head metal grown away from the unit, for vias
VSS_RAIL = (79.3, 79.8)
HEAD_WIRE = (80.1, 80.9)
FAN = [(81.3, 81.7), (82.0, 82.4), (82.7, 83.1)]
PAD = (80.1, 83.1)
NMOS_Y = 84.1
PMOS_Y = 87.5
NWELL = (86.8, 92.2)
OXIDE = (83.4, 92.5)
VDDA_RAIL = (92.6, 93.1)
BUS = [(93.6 + 0.8 * k, 94.0 + 0.8 * k) for k in range(len(TYPES))]
PTAP_Y = 84.7
NTAP_Y = 89.0
LINK = (-1.2, 4.8)              # N0 link over the lower unit ends, not mirrored

LEFT = -4.6                     # supply joiners
RIGHT = 107.0                   # end of rails, wells and oxide
JOINER = 108.0                  # first bus joiner

VIA = 0.19
VIA_PAD = 0.29


class Row:
    """One switch row: top (as drawn) or bottom (mirrored)."""

    def __init__(self, top, cell, layout, devices):
        self.top = top
        self.cell = cell
        self.layout = layout
        self.devices = devices

    def y(self, value):
        return value if self.top else AXIS - value

    def rect(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        box = pya.DBox(min(x1, x2), ya, max(x1, x2), yb)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cut(self, layer, x, y):
        self.rect(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def via(self, layer, x, y, below, above):
        pad = VIA_PAD / 2
        self.cut(layer, x, y)
        self.rect(below, x - pad, y - pad, x + pad, y + pad)
        self.rect(above, x - pad, y - pad, x + pad, y + pad)

    def place(self, device, x, y):
        if self.top:
            trans = pya.DTrans(x, y)
        else:
            trans = pya.DTrans(pya.DTrans.M0, x, AXIS - y)
        self.cell.insert(pya.DCellInstArray(self.devices[device].cell_index(), trans))

    def label(self, layer, text, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        ya, yb = sorted((self.y(y1), self.y(y2)))
        where = pya.DTrans((x1 + x2) / 2, (ya + yb) / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DText(text, where))


def unit_x(position):
    return position * PITCH + UNIT_WIDTH / 2


def head(length):
    """Head metal of a unit centred on the row, in top-row levels."""
    top = (AXIS + length) / 2
    return top + 0.13, top + 0.43


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_switch(row, node, kind, centre, level):
    nmos_x = centre - NMOS_GATE
    pmos_x = centre - PMOS_GATE
    row.place("nmos", nmos_x, NMOS_Y)
    row.place("pmos", pmos_x, PMOS_Y)

    # gate contacts, nmos below and pmos above
    row.rect("GatPoly", centre - 0.225, NMOS_Y - 0.6, centre + 0.225, NMOS_Y - 0.18)
    row.rect("Cont", centre - 0.08, NMOS_Y - 0.53, centre + 0.08, NMOS_Y - 0.37)
    row.rect("Metal1", centre - 0.18, NMOS_Y - 0.63, centre + 0.18, NMOS_Y - 0.27)
    row.label("Metal1.pin", f"{kind}_g{node}", centre - 0.18, NMOS_Y - 0.63,
              centre + 0.18, NMOS_Y - 0.27)
    row.rect("GatPoly", centre - 0.2, PMOS_Y + 4.18, centre + 0.2, PMOS_Y + 4.6)
    row.rect("Cont", centre - 0.08, PMOS_Y + 4.37, centre + 0.08, PMOS_Y + 4.53)
    row.rect("Metal1", centre - 0.18, PMOS_Y + 4.27, centre + 0.18, PMOS_Y + 4.63)
    row.label("Metal1.pin", f"{kind}_b{node}", centre - 0.18, PMOS_Y + 4.27,
              centre + 0.18, PMOS_Y + 4.63)

    # node strap down to its fan line
    node_x = centre + NODE_STRAP
    row.via("Via1", nmos_x + 0.15, NMOS_Y + 1.0, "Metal1", "Metal2")
    row.via("Via1", pmos_x + 0.15, PMOS_Y + 2.0, "Metal1", "Metal2")
    row.rect("Metal2", node_x - 0.175, FAN[level][0], node_x + 0.175, PMOS_Y + 2.145)
    row.via("Via2", node_x, sum(FAN[level]) / 2, "Metal2", "Metal3")

    # bus strap up to its bus
    bus_x = centre + BUS_STRAP
    bus = BUS[TYPES.index(kind)]
    row.via("Via1", nmos_x + 0.98, NMOS_Y + 1.0, "Metal1", "Metal2")
    row.via("Via1", pmos_x + 0.93, PMOS_Y + 2.0, "Metal1", "Metal2")
    row.rect("Metal2", bus_x - 0.175, NMOS_Y + 0.855, bus_x + 0.175, bus[1])
    row.via("Via2", bus_x, sum(bus) / 2, "Metal2", "Metal3")
    return node_x


def draw_group(row, node, star_x):
    """Star pad of one node and its six switches."""
    row.rect("Metal3", star_x - 1.0, PAD[0], star_x + 1.0, PAD[1])

    # Each switch and each unit head reaches the pad on a Metal3 line of its
    # own, so no line carries another's current and no via lies between the
    # sense taps and the unit heads.
    for kind, offset in zip(COLUMN_TYPES, COLUMNS):
        level = {8.0: 0, 5.0: 1, 2.0: 2}[abs(offset)]
        node_x = draw_switch(row, node, kind, star_x + offset, level)
        strap_edge = node_x - 0.175 if offset < 0 else node_x + 0.175
        pad_edge = star_x - 1.0 if offset < 0 else star_x + 1.0
        row.rect("Metal3", strap_edge, FAN[level][0], pad_edge, FAN[level][1])


def draw_landing(row, x, length):
    """Head metal grown to a landing with four Via1."""
    low, _ = head(length)
    row.rect("Metal1", x - 0.48, low, x + 0.48, low + LANDING)
    row.rect("Metal2", x - 0.4, low, x + 0.4, low + LANDING)
    draw_cuts(row, "Via1", x, (low + 0.145, low + 0.555))
    return low + 0.145, low + 0.555


def draw_cuts(row, layer, x, ys):
    for dx in (-0.21, 0.21):
        for y in ys:
            row.cut(layer, x + dx, y)


def draw_head_wire(row, star_x, x, length):
    """Own wire from one unit head to the star pad."""
    low, _ = head(length)
    draw_landing(row, x, length)
    row.rect("Metal2", x - 0.4, low, x + 0.4, HEAD_WIRE[1])
    middle = sum(HEAD_WIRE) / 2
    draw_cuts(row, "Via2", x, (middle - 0.205, middle + 0.205))
    if x < star_x:
        row.rect("Metal3", x - 0.4, HEAD_WIRE[0], star_x - 1.0, HEAD_WIRE[1])
    else:
        row.rect("Metal3", star_x + 1.0, HEAD_WIRE[0], x + 0.4, HEAD_WIRE[1])


def draw_long_link(top, bottom, star_x, x, length):
    """Wide Metal3 link from R0's lower head over the unit ends to the N0 pad.

    The vias stay as many as on every other head wire, so R0 differs from the
    other units only by the link's length of Metal3.
    """
    draw_cuts(bottom, "Via2", x, draw_landing(bottom, x, length))
    top.rect("Metal3", x - 0.5, LINK[0], star_x + 1.0, LINK[1])
    bottom.rect("Metal3", star_x - 1.0, PAD[0], star_x + 1.0, AXIS - LINK[0])


def draw_taps(row, positions):
    for x in positions:
        row.place("ptap", x - 0.39, PTAP_Y)
        row.rect("Metal1", x - 0.25, VSS_RAIL[0], x + 0.25, PTAP_Y + 0.69)
        row.place("ntap", x - 0.5, NTAP_Y)
        row.rect("Metal1", x - 0.25, NTAP_Y + 0.5, x + 0.25, VDDA_RAIL[1])


def draw_rails(row, start):
    row.rect("Metal1", LEFT + 2.0, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    row.rect("Metal1", LEFT, VDDA_RAIL[0], RIGHT, VDDA_RAIL[1])
    row.rect("NWell", LEFT + 3.6, NWELL[0], RIGHT, NWELL[1])
    row.rect("ThickGateOx", LEFT + 3.6, OXIDE[0], RIGHT, OXIDE[1])
    for k, (low, high) in enumerate(BUS):
        row.rect("Metal3", start, low, JOINER + k + 0.5, high)
        row.via("Via3", JOINER + k + 0.25, (low + high) / 2, "Metal3", "Metal4")
    for x, (low, high) in ((LEFT + 2.5, VSS_RAIL), (LEFT + 0.5, VDDA_RAIL)):
        for dx in (-0.21, 0.21):
            row.via("Via1", x + dx, (low + high) / 2, "Metal1", "Metal2")


def draw_joiners(top):
    """Bus, vdda and vss joiners between the two switch rows, with the ports."""
    for k, kind in enumerate(TYPES):
        x = JOINER + k
        top.rect("Metal4", x, AXIS - BUS[k][1], x + 0.5, BUS[k][1])
        top.label("Metal4.pin", kind, x, AXIS / 2 - 1.0, x + 0.5, AXIS / 2 + 1.0)
    for name, x, rail in (("vss", LEFT + 2.5, VSS_RAIL), ("vdda", LEFT + 0.5, VDDA_RAIL)):
        top.rect("Metal2", x - 0.5, AXIS - rail[1], x + 0.5, rail[1])
        top.label("Metal2.pin", name, x - 0.5, AXIS / 2 - 1.0, x + 0.5, AXIS / 2 + 1.0)


def build(output):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vitora_ring")

    # kit PCells, each variant made once and placed many times
    devices = {
        "nmos": layout.create_cell("nmosHV", "SG13_dev", NMOS),
        "pmos": layout.create_cell("pmosHV", "SG13_dev", PMOS),
        "ptap": layout.create_cell("ptap1", "SG13_dev", {}),
        "ntap": layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"}),
    }
    top = Row(True, cell, layout, devices)
    bottom = Row(False, cell, layout, devices)

    # Unit row: position p holds R(p - 1) and the ends are dummies. Each unit
    # is centred on the row, and its heads are wired where its length puts them.
    lengths = [UNIT_LENGTH] * ROW
    for position in range(ROW):
        unit = layout.create_cell("rppd", "SG13_dev",
                                  {"w": f"{UNIT_WIDTH}u", "l": f"{lengths[position]}u"})
        origin = (AXIS - lengths[position]) / 2
        cell.insert(pya.DCellInstArray(unit.cell_index(),
                                       pya.DTrans(position * PITCH, origin)))

    # Ri runs from Ni to Ni+1 and the ends alternate, so N1, N3, N5 and N7
    # are above the row and N2, N4, N6 below it. N0 sits below, beside R7.
    stars = {}
    for node in range(NODES):
        position = node if node else NODES
        row = top if node % 2 else bottom
        stars[node] = (row, (unit_x(position) + unit_x(position + 1)) / 2)
        draw_group(row, node, stars[node][1])

    # unit heads, each on its own wire to its star
    for i in range(NODES):
        position = i + 1
        for node in (i, (i + 1) % NODES):
            row, star_x = stars[node]
            if (i, node) == (0, 0):
                draw_long_link(top, bottom, star_x, unit_x(position), lengths[position])
            else:
                draw_head_wire(row, star_x, unit_x(position), lengths[position])

    # dummies, both heads to vss
    for position in (0, ROW - 1):
        low, _ = head(lengths[position])
        x = unit_x(position)
        for row in (top, bottom):
            row.rect("Metal1", x - 0.48, low, x + 0.48, VSS_RAIL[1])

    # supplies, buses and taps
    draw_rails(top, stars[1][1] - 9.0)
    draw_rails(bottom, stars[2][1] - 9.0)
    draw_taps(top, [unit_x(p) + PITCH / 2 for p in (0, 2, 4, 6, 8)])
    draw_taps(bottom, [unit_x(p) + PITCH / 2 for p in (1, 3, 5, 7, 9)])
    draw_joiners(top)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/vitora_ring.gds"))
