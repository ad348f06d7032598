#!/usr/bin/env python3
# ==============================================================================
# vitora_polmux.py   Layout of the polarity multiplexer
# ==============================================================================
"""Draw vitora_polmux from the kit's PCells and write its GDS.

Run with the KLayout Python: $PYTHON_EXE layout/vitora_polmux.py [output.gds]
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
    "Metal3.pin":  (30, 2),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

NMOS = {"w": "4u", "l": "0.45u"}
PMOS = {"w": "8u", "l": "0.4u"}
NMOS_SIZE = (1.13, 4.0)         # activ of the PCell
PMOS_SIZE = (1.08, 8.0)
NMOS_TERMINALS = (0.15, 0.98, 0.565)    # source, drain and gate centres
PMOS_TERMINALS = (0.15, 0.93, 0.54)

# One column a path, the nmos and pmos of each gate in the same column. Every
# source is on the input side and every drain on the output side.
COLUMNS = [
    # nmos,  pmos,    input, output, nmos gate, pmos gate
    ("XMSN1", "XMSP1", "inp", "a1", "gs", "bs"),
    ("XMXN2", "XMXP2", "inn", "a1", "gx", "bx"),
    ("XMXN1", "XMXP1", "inp", "a2", "gx", "bx"),
    ("XMSN2", "XMSP2", "inn", "a2", "gs", "bs"),
]
PITCH = 3.0
PMOS_SHIFT = 1.5                # pmos straps pass between the nmos straps

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

X0 = 7.0                        # first nmos
WIDTH = 25.6
HEIGHT = 35.6

VSS_RAIL = (0.0, 0.8)
VDDA_RAIL = (34.2, HEIGHT)
N_RING = (0.4, 1.2, 25.2, 35.0)         # outer edges of the n-tap ring
P_RING = (2.9, 3.7, 22.7, 32.5)         # outer edges of the p-tap ring
RING = 1.0
CONTENT = (4.9, 5.7, 20.7, 30.5)        # inside the p-tap ring

NMOS_Y = 9.4
PMOS_Y = 17.8
NMOS_BUSES = {"gx": 6.4, "gs": 7.2}
PMOS_BUSES = {"bs": 27.4, "bx": 28.2}
TRACKS = {"inp": 13.4, "a1": 15.0, "a2": 15.8, "inn": 17.4}
SHIELDS = [14.2, 16.6]          # vss between the inputs and the outputs
WELL_TAP_Y = 28.8

# gate pins on the bottom edge, supply straps across the rings
PINS = {"bs": 5.6, "gs": X0 + 2.05, "gx": X0 + 8.05, "bx": X0 + 12.98}
VSS_STRAPS = [X0 + 5.0, X0 + 10.5]
VDDA_STRAPS = [X0 + 2.0, X0 + 10.0]

VIA = 0.19
PAD = 0.29
WIRE = 0.3


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def cut(self, layer, x, y, size=VIA):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, layer, x, y, below, above):
        self.cut(layer, x, y)
        self.rect(below, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect(above, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def place(self, device, x, y):
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, y)))

    def label(self, layer, text, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        where = pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DText(text, where))

    def vertical(self, layer, x, y1, y2):
        self.rect(layer, x - WIRE / 2, min(y1, y2) - WIRE / 2, x + WIRE / 2, max(y1, y2) + WIRE / 2)

    def horizontal(self, layer, x1, x2, y):
        self.rect(layer, min(x1, x2) - WIRE / 2, y - WIRE / 2, max(x1, x2) + WIRE / 2, y + WIRE / 2)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_switch(canvas, device, x, y, size, terminals, nets, below):
    """One transistor with its straps: source and drain to their tracks and
    the gate head to its bus. Returns the gate strap's x."""
    canvas.place(device, x, y)
    width, height = size
    source_x, drain_x, gate_x = (x + offset for offset in terminals)
    input_net, output_net, gate_net, gate_bus = nets

    # source and drain, from the row end nearest the channel
    strap_y = y + height - 0.25 if below else y + 0.25
    for strap_x, net in ((source_x, input_net), (drain_x, output_net)):
        canvas.via("Via1", strap_x, strap_y, "Metal1", "Metal2")
        canvas.vertical("Metal2", strap_x, strap_y, TRACKS[net])
        canvas.via("Via2", strap_x, TRACKS[net], "Metal2", "Metal3")

    # gate head on the far side of the channel
    side = -1 if below else 1
    edge = y if below else y + height
    poly_near = edge + side * 0.18
    poly_far = edge + side * 0.6
    canvas.rect("GatPoly", gate_x - 0.225, poly_near, gate_x + 0.225, poly_far)
    canvas.cut("Cont", gate_x, edge + side * 0.39, 0.16)
    canvas.rect("Metal1", gate_x - 0.18, edge + side * 0.27, gate_x + 0.18, edge + side * 0.95)
    head_y = edge + side * 0.75
    canvas.via("Via1", gate_x, head_y, "Metal1", "Metal2")
    canvas.vertical("Metal2", gate_x, head_y, gate_bus)
    canvas.via("Via2", gate_x, gate_bus, "Metal2", "Metal3")
    return gate_x


def draw_dummies(canvas, first, last, y, size, length):
    """Gate poly beyond each row end, over no diffusion, so it extracts as
    no device."""
    width, height = size
    for left in (first - 0.3 - length, last + width + 0.3):
        canvas.rect("GatPoly", left, y - 0.18, left + length, y + height + 0.18)


def draw_ring(canvas, layout, kind, box):
    """Tap ring of four PCell strips inside box."""
    x1, y1, x2, y2 = box
    sides = [(x1, y1, x2 - x1, RING), (x1, y2 - RING, x2 - x1, RING),
             (x1, y1 + RING, RING, y2 - y1 - 2 * RING),
             (x2 - RING, y1 + RING, RING, y2 - y1 - 2 * RING)]
    for x, y, width, height in sides:
        strip = layout.create_cell(kind, "SG13_dev", {"w": f"{width:.3f}u", "l": f"{height:.3f}u"})
        canvas.place(strip, x, y)

    # one Metal1 frame, since the strips' own metal leaves notches at the corners
    inset = 0.08
    frame = pya.Region(pya.DBox(x1 + inset, y1 + inset, x2 - inset, y2 - inset).to_itype(layout.dbu))
    frame -= pya.Region(pya.DBox(x1 + RING - inset, y1 + RING - inset,
                                 x2 - RING + inset, y2 - RING + inset).to_itype(layout.dbu))
    canvas.cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(frame)


def build(output):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("vitora_polmux")
    canvas = Canvas(layout, cell)
    nmos = layout.create_cell("nmosHV", "SG13_dev", NMOS)
    pmos = layout.create_cell("pmosHV", "SG13_dev", PMOS)

    # switches
    gate_straps = {net: [] for net in list(NMOS_BUSES) + list(PMOS_BUSES)}
    for k, (_, _, input_net, output_net, nmos_gate, pmos_gate) in enumerate(COLUMNS):
        x = X0 + k * PITCH
        strap = draw_switch(canvas, nmos, x, NMOS_Y, NMOS_SIZE, NMOS_TERMINALS,
                            (input_net, output_net, nmos_gate, NMOS_BUSES[nmos_gate]), True)
        gate_straps[nmos_gate].append(strap)
        strap = draw_switch(canvas, pmos, x + PMOS_SHIFT, PMOS_Y, PMOS_SIZE, PMOS_TERMINALS,
                            (input_net, output_net, pmos_gate, PMOS_BUSES[pmos_gate]), False)
        gate_straps[pmos_gate].append(strap)
    last = X0 + (len(COLUMNS) - 1) * PITCH
    draw_dummies(canvas, X0, last, NMOS_Y, NMOS_SIZE, 0.45)
    draw_dummies(canvas, X0 + PMOS_SHIFT, last + PMOS_SHIFT, PMOS_Y, PMOS_SIZE, 0.4)

    # Every track spans the whole row from its own edge, so each path runs
    # the same length of Metal3 whatever its column.
    span = (X0 - 0.15, last + PMOS_SHIFT + PMOS_TERMINALS[1] + 0.15)
    for net, y in TRACKS.items():
        if net.startswith("in"):
            canvas.rect("Metal3", 0.0, y - WIRE / 2, span[1], y + WIRE / 2)
            canvas.label("Metal3.pin", net, 0.0, y - WIRE / 2, 1.0, y + WIRE / 2)
        else:
            canvas.rect("Metal3", span[0], y - WIRE / 2, WIDTH, y + WIRE / 2)
            canvas.label("Metal3.pin", net, WIDTH - 1.0, y - WIRE / 2, WIDTH, y + WIRE / 2)

    # The shields keep each output's coupling to inp and to inn alike, since
    # without them a1 would lie beside inp and a2 beside inn.
    ring_x = (P_RING[0] + RING / 2, P_RING[2] - RING / 2)
    for y in SHIELDS:
        canvas.horizontal("Metal3", ring_x[0], ring_x[1], y)
        for x in ring_x:
            canvas.via("Via1", x, y, "Metal1", "Metal2")
            canvas.via("Via2", x, y, "Metal2", "Metal3")
            canvas.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # gate buses and their pins on the bottom edge
    for net, y in list(NMOS_BUSES.items()) + list(PMOS_BUSES.items()):
        xs = gate_straps[net] + [PINS[net]]
        canvas.horizontal("Metal3", min(xs), max(xs), y)
        canvas.via("Via2", PINS[net], y, "Metal2", "Metal3")
        canvas.rect("Metal2", PINS[net] - WIRE / 2, 0.0, PINS[net] + WIRE / 2, y + WIRE / 2)
        canvas.label("Metal2.pin", net, PINS[net] - WIRE / 2, 0.0, PINS[net] + WIRE / 2, 0.8)

    # pmos well with its tap, thick oxide over every device
    canvas.rect("NWell", CONTENT[0], PMOS_Y - 1.0, CONTENT[2], CONTENT[3])
    # A tap under thick oxide needs 0.62 um of well around it (NW.e1).
    tap_width = CONTENT[2] - CONTENT[0] - 1.4
    well_tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{tap_width:.3f}u", "l": "1u"})
    canvas.place(well_tap, CONTENT[0] + 0.7, WELL_TAP_Y)
    canvas.rect("ThickGateOx", CONTENT[0], CONTENT[1], CONTENT[2], CONTENT[3])

    # guard rings: p-tap ring inside an n-tap ring
    draw_ring(canvas, layout, "ptap1", P_RING)
    draw_ring(canvas, layout, "ntap1", N_RING)

    # rails, with straps from the rings and the well tap
    canvas.label("Metal1.pin", "vss", 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    canvas.label("Metal1.pin", "vdda", 0.0, VDDA_RAIL[0], WIDTH, VDDA_RAIL[1])
    canvas.rect("Metal1", 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    canvas.rect("Metal1", 0.0, VDDA_RAIL[0], WIDTH, VDDA_RAIL[1])
    vss_y = sum(VSS_RAIL) / 2
    ring_y = P_RING[1] + RING / 2
    for x in VSS_STRAPS:
        canvas.via("Via1", x, vss_y, "Metal1", "Metal2")
        canvas.via("Via1", x, ring_y, "Metal1", "Metal2")
        canvas.vertical("Metal2", x, vss_y, ring_y)
    tap_y = WELL_TAP_Y + 0.5
    ring_y = N_RING[3] - RING / 2
    for x in VDDA_STRAPS:
        canvas.via("Via1", x, tap_y, "Metal1", "Metal2")
        canvas.via("Via1", x, ring_y, "Metal1", "Metal2")
        canvas.vertical("Metal2", x, tap_y, ring_y)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/vitora_polmux.gds"))
