#!/usr/bin/env python3
# ==============================================================================
# vitora_swdrv.py   Layout of the switch driver tile and its array
# ==============================================================================
"""Draw vitora_swdrv from the kit's PCells and write its GDS.

Run with the KLayout Python:
$PYTHON_EXE layout/vitora_swdrv.py [output.gds] [--array]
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
    "pSD":         (14, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
}

# ------------------------------------------------------------------------------
# Tile and array
# ------------------------------------------------------------------------------

WIDTH = 13.5
HEIGHT = 40.0
VSS_RAIL = (0.0, 0.8)           # Metal1, bottom edge
VDDL_RAIL = (0.1, 0.7)          # Metal2 over the vss rail
VDDA_RAIL = (HEIGHT - 0.8, HEIGHT)
THIN_CORNER = (4.1, 6.1)        # left without thick oxide

COLUMNS = 8                     # 8 x 13.5 um, inside the ring's 110 um
ROWS = 3
CHANNEL = 6.0                   # gate pairs between the rows
DELAY_LENGTH = 17.19            # XCD, drawn down from its top at 23.88

VIA = 0.19
PAD = 0.38                      # Metal4 and Metal5 pads, the least area
CONT = 0.16

# Metal3 tracks between the nmos rows at the bottom and the pmos rows at the
# top, one a net
TRACK = {"xp": 5.7, "x": 6.25, "xn": 7.35, "gb": 7.9, "xb": 8.45,
         "g": 11.75, "rc": 10.3, "xd": 11.2, "in": 3.9}

# Kit devices: (PCell, parameters)
KINDS = {
    "lv_n":    ("nmos",   {"w": "1u",   "l": "0.13u"}),
    "lv_p":    ("pmos",   {"w": "2u",   "l": "0.13u"}),
    "n8":      ("nmosHV", {"w": "8u",   "l": "0.45u"}),
    "n1":      ("nmosHV", {"w": "1u",   "l": "0.45u"}),
    "n2":      ("nmosHV", {"w": "2u",   "l": "0.45u"}),
    "n05_l1":  ("nmosHV", {"w": "0.5u", "l": "1u"}),
    "n1_l1":   ("nmosHV", {"w": "1u",   "l": "1u"}),
    "p1_l4":   ("pmosHV", {"w": "1u",   "l": "4u"}),
    "p2":      ("pmosHV", {"w": "2u",   "l": "0.4u"}),
    "p4":      ("pmosHV", {"w": "4u",   "l": "0.4u"}),
    "p2_l1":   ("pmosHV", {"w": "2u",   "l": "1u"}),
    "strip":   ("pmosHV", {"w": "0.3u", "l": "25u"}),
    "hold":    ("nmosHV", {"w": "0.8u", "l": "6.2u"}),
    "rppd":    ("rppd",   {"w": "0.5u", "l": "14.06u", "b": "5"}),
    "ptap":    ("ptap1",  {}),
    "ntap":    ("ntap1",  {"w": "1u", "l": "1u"}),
    "cmim_d":  ("cmim",   {"w": "8.19u", "l": f"{DELAY_LENGTH}u"}),
    "cmim_u":  ("cmim",   {"w": "5u", "l": "5u"}),
}

# Transistors: name, kind, activ corner, gate head (up or down), nets of the
# left strip, gate and right strip
NMOS = [
    ("XML1", "n8",     (5.1, 1.3),  "up", "vss", "in",  "xb"),
    ("XML2", "n8",     (6.8, 1.3),  "up", "vss", "inb", "x"),
    ("XMU2", "n05_l1", (6.8, 10.8), "up", "vss", "xb",  "x"),
    ("XMD1", "n1_l1",  (6.8, 12.5), "up", "vss", "rc",  "xd"),
    ("XMB1", "n1",     (8.5, 1.3),  "up", "vss", "x",   "xn"),
    ("XMB3", "n1",     (8.5, 3.3),  "up", "vss", "xn",  "xp"),
    ("XMO1", "n2",     (8.5, 5.3),  "up", "vss", "gb",  "g"),
    ("XMN2", "n2",     (10.2, 1.3), "up", "vss", "xd",  "mid"),
    ("XMN1", "n2",     (10.2, 4.3), "up", "gb",  "xp",  "mid"),
]
PMOS = [
    ("XML3", "p1_l4",  (4.9, 26.8), "down", "vdda", "x",  "xb"),
    ("XML4", "p1_l4",  (4.9, 29.0), "down", "vdda", "xb", "x"),
    ("XMB2", "p2",     (4.9, 31.0), "down", "vdda", "x",  "xn"),
    ("XMN3", "p4",     (4.9, 34.4), "down", "vdda", "xp", "gb"),
    ("XMB4", "p2",     (6.6, 31.0), "down", "vdda", "xn", "xp"),
    ("XMN4", "p4",     (6.6, 34.4), "down", "vdda", "xd", "gb"),
    ("XMD2", "p2_l1",  (8.3, 31.0), "down", "vdda", "rc", "xd"),
    ("XMO2", "p4",     (8.3, 34.4), "up",   "vdda", "gb", "g"),
]
THIN = [
    ("XMI2", "lv_p", (0.6, 1.6)),
    ("XMI1", "lv_n", (2.6, 2.6)),
]

# Metal2 stubs from a device terminal to its net's track: device, terminal
# (gate, left or right), height. The heights keep every stub clear of the
# others' pads.
STUBS = [
    ("XMB1", "right", 1.45), ("XML2", "right", 2.05), ("XMB1", "gate", None),
    ("XMB3", "right", 3.6),  ("XMN2", "gate", None),  ("XMB3", "gate", None),
    ("XMN1", "left", 5.3),   ("XML1", "right", 5.95), ("XMO1", "right", 6.0),
    ("XMN1", "gate", None),  ("XMO1", "gate", None),  ("XMU2", "right", 11.05),
    ("XMU2", "gate", None),  ("XMD1", "right", 12.8), ("XMD1", "gate", None),
    ("XML3", "gate", None),  ("XML3", "right", 27.3), ("XML4", "gate", None),
    ("XML4", "right", 29.5), ("XMB2", "gate", None),  ("XMB4", "gate", None),
    ("XMD2", "gate", None),  ("XMD2", "right", 31.2), ("XMB2", "right", 31.8),
    ("XMB4", "right", 32.4), ("XMN3", "gate", None),  ("XMN4", "gate", None),
    ("XMN3", "right", 35.0), ("XMN4", "right", 35.0), ("XMO2", "right", 36.0),
    ("XMO2", "gate", None),
]

# Pull-up sections, pitch and corner of the first activ
STRIPS = 4
STRIP_PITCH = 0.86
STRIP_X = 0.9
STRIP_Y = 10.1

RESISTOR = (9.3, 9.3)           # corner of its first stripe
RESISTOR_STRIPES = 6
CAP_DELAY = (4.41, 23.88 - DELAY_LENGTH)   # XCD, top plate rc; right edge at 12.6
CAP_UP = (1.5, 26.6)            # XCU, top plate xb
ISLAND = {"rc": (10.3, 25.6), "xb": (8.45, 29.05)}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Tile:
    """One driver: shapes in a cell, device terminals by name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.devices = {key: layout.create_cell(name, "SG13_dev", params)
                        for key, (name, params) in KINDS.items()}
        self.terminals = {}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, kind, x, y, rotation=0):
        trans = pya.DTrans(rotation, False, x, y)
        self.cell.insert(pya.DCellInstArray(self.devices[kind].cell_index(), trans))

    def label(self, layer, text, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        where = pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(pya.DText(text, where))

    # Vias with their own pads. Metal2 pads run along the stubs and Metal3
    # pads along the tracks, each wide enough for the least area.
    def via1(self, x, y):
        self.rect("Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        self.square("Via1", x, y, VIA)
        self.rect("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def via2(self, x, y):
        self.rect("Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
        self.square("Via2", x, y, VIA)
        self.rect("Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def via3(self, x, y):
        self.rect("Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.square("Via3", x, y, VIA)
        self.square("Metal4", x, y, PAD)

    def via4(self, x, y):
        self.square("Metal4", x, y, PAD)
        self.square("Via4", x, y, VIA)
        self.square("Metal5", x, y, PAD)

    def wire2(self, x1, x2, y):
        self.rect("Metal2", min(x1, x2) - 0.25, y - 0.15, max(x1, x2) + 0.25, y + 0.15)

    def track(self, x, y1, y2):
        self.rect("Metal3", x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)

    def gate_head(self, x, edge, up, length):
        """Poly head with one contact beyond the activ edge; returns its centre."""
        side = 1 if up else -1
        y = edge + side * 0.40
        half = max(length, 0.30) / 2
        self.rect("GatPoly", x - half, edge + side * 0.1, x + half, y + side * 0.15)
        self.square("Cont", x, y, CONT)
        self.rect("Metal1", x - 0.12, y - 0.18, x + 0.12, y + 0.18)
        return x, y

    def mos(self, name, kind, corner, head, nets):
        """Upright transistor, gate across; records its three terminals."""
        params = KINDS[kind][1]
        width = float(params["w"][:-1])
        length = float(params["l"][:-1])
        x, y = corner
        span = 0.68 + length
        self.place(kind, x, y)
        gate_x = x + 0.34 + length / 2
        edge = y + width if head == "up" else y
        self.terminals[name] = {
            "gate": (nets[1], self.gate_head(gate_x, edge, head == "up", length)),
            "left": (nets[0], (x + 0.15, y, y + width)),
            "right": (nets[2], (x + span - 0.15, y, y + width)),
        }

    def stub(self, name, terminal, height):
        """Metal2 from a terminal to its net's track."""
        net, where = self.terminals[name][terminal]
        if terminal == "gate":
            x, y = where
        else:
            x, y = where[0], height
            self.rect("Metal1", x - 0.08, where[1], x + 0.08, where[2])
        self.via1(x, y)
        self.wire2(x, TRACK[net], y)
        self.via2(TRACK[net], y)
        return net, y


def draw_thin(tile):
    """Input inverter on vddl, in the corner without thick oxide."""
    for name, kind, (x, y) in THIN:
        tile.place(kind, x, y)
    tile.rect("NWell", 0.26, 1.29, 1.74, 5.84)
    tile.place("ntap", 0.5, 4.6)

    # gates joined by a poly bar, contact on the nmos side
    tile.rect("GatPoly", 0.94, 3.6, 1.07, 4.15)
    tile.rect("GatPoly", 2.94, 3.6, 3.07, 4.15)
    tile.rect("GatPoly", 0.94, 3.85, 3.15, 4.15)
    tile.rect("GatPoly", 2.85, 3.85, 3.15, 4.15)
    tile.square("Cont", 3.0, 4.0, CONT)
    tile.rect("Metal1", 2.87, 3.82, 3.13, 4.18)
    tile.via1(3.0, 4.0)
    tile.wire2(3.0, TRACK["in"], 4.0)
    tile.via2(TRACK["in"], 4.0)

    # inb from both drains
    tile.rect("Metal1", 1.18, 2.75, 2.83, 3.05)
    tile.via1(2.0, 2.9)
    tile.rect("Metal2", 1.85, 2.9, 2.15, 8.55)
    tile.wire2(2.0, 6.5, 8.4)
    tile.rect("Metal2", 6.35, 8.4, 6.65, 9.7)
    tile.wire2(6.5, 7.365, 9.7)

    # vddl to the source and the well tap, vss from the nmos source
    tile.via1(0.75, 1.8)
    tile.rect("Metal2", 0.6, VDDL_RAIL[0], 0.9, 1.99)
    tile.rect("Metal1", 0.67, 1.6, 0.83, 4.7)
    tile.rect("Metal1", 3.18, VSS_RAIL[1] - 0.1, 3.34, 2.7)


def draw_pullup(tile):
    """XMU1 as four series strips, gates on one poly comb to vss."""
    tops, bottoms = [], []
    for k in range(STRIPS):
        left = STRIP_X + k * STRIP_PITCH
        tile.place("strip", left + 0.3, STRIP_Y, 1)
        bottoms.append((left, STRIP_Y + 0.15))
        tops.append((left, STRIP_Y + 25.53))
        tile.rect("Metal1", left, STRIP_Y + 0.03, left + 0.3, STRIP_Y + 0.27)
        tile.rect("Metal1", left, STRIP_Y + 25.41, left + 0.3, STRIP_Y + 25.65)

    # in series, vdda at the bottom of the first and xb at the last
    for first, second, ends in ((0, 1, tops), (1, 2, bottoms), (2, 3, tops)):
        x1, y = ends[first]
        x2, _ = ends[second]
        tile.rect("Metal1", x1, y - 0.12, x2 + 0.3, y + 0.12)

    comb = STRIP_Y + 0.65
    tile.rect("GatPoly", STRIP_X - 0.18, comb - 0.15, 5.4, comb + 0.15)
    tile.square("Cont", 5.25, comb, CONT)
    tile.rect("Metal1", 5.17, 9.0, 5.33, comb + 0.18)

    # well tap, tied to the first strip and to vdda by a Metal2 strap
    tile.place("ntap", 1.0, 8.3)
    tile.rect("Metal1", 0.9, 8.9, 1.5, STRIP_Y + 0.27)
    tile.via1(1.1, 8.8)
    tile.rect("Metal2", 0.95, 8.8, 1.25, VDDA_RAIL[1] - 0.4)
    tile.via1(1.1, VDDA_RAIL[1] - 0.4)

    x, y = bottoms[-1]
    tile.via1(x + 0.15, y + 0.1)
    tile.wire2(x + 0.15, TRACK["xb"], y + 0.1)
    tile.via2(TRACK["xb"], y + 0.1)
    return y + 0.1


def draw_hold(tile):
    """XCG, the gate load that keeps g low while vdda ramps alone."""
    tile.place("hold", 12.6, 1.2, 1)
    tile.rect("GatPoly", 12.7, 4.85, 13.08, 5.15)
    tile.square("Cont", 12.93, 5.0, CONT)
    tile.via1(12.93, 5.0)
    tile.wire2(12.93, TRACK["g"], 5.0)
    tile.via2(TRACK["g"], 5.0)
    tile.rect("Metal1", 12.1, VSS_RAIL[1] - 0.1, 12.3, 1.43)
    tile.rect("Metal1", 11.8, 1.27, 11.96, 8.01)
    return 5.0


def draw_resistor(tile):
    x, y = RESISTOR
    tile.place("rppd", x, y)
    last = x + (RESISTOR_STRIPES - 1) * 0.68
    for net, left in (("xn", x), ("rc", last)):
        centre = left + 0.25
        tile.via1(centre, y - 0.28)
        tile.wire2(centre, TRACK[net], y - 0.28)
        tile.via2(TRACK[net], y - 0.28)
    return y - 0.28


def draw_caps(tile):
    """Both cmim over the devices, bottom plates on one vdda Metal5 plane."""
    x, y = CAP_DELAY
    tile.place("cmim_d", x, y)
    x, y = CAP_UP
    tile.place("cmim_u", x, y)

    # top plates out to Metal5 islands over their tracks
    rc_x, rc_y = ISLAND["rc"]
    tile.rect("TopMetal1", rc_x - 0.85, 22.0, rc_x + 0.85, rc_y + 0.85)
    xb_x, xb_y = ISLAND["xb"]
    tile.rect("TopMetal1", CAP_UP[0] + 4.0, xb_y - 0.85, xb_x + 0.85, xb_y + 0.85)
    # Planes of neighbouring tiles stay 0.6 um apart, as wide Metal5 needs.
    plane = pya.Region(pya.Box(300, 150, round(WIDTH * 1000) - 300, round(HEIGHT * 1000) - 150))
    for net, (cx, cy) in ISLAND.items():
        island = pya.Box(round((cx - 0.65) * 1000), round((cy - 0.65) * 1000),
                         round((cx + 0.65) * 1000), round((cy + 0.65) * 1000))
        plane -= pya.Region(island).sized(350)
        tile.cell.shapes(tile.layout.layer(*LAYERS["Metal5"])).insert(island)
        tile.square("TopVia1", cx, cy, 0.42)
        tile.via4(cx, cy)
        tile.via3(cx, cy)
    tile.cell.shapes(tile.layout.layer(*LAYERS["Metal5"])).insert(plane)

    # plane down to the vdda rail beside the well strap
    x, y = 1.1, VDDA_RAIL[1] - 0.4
    tile.via2(x, y)
    tile.via3(x, y)
    tile.via4(x, y)


def draw_rails(tile):
    tile.label("Metal1.pin", "vss", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    tile.rect("Metal1", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    tile.label("Metal2.pin", "vddl", 0, VDDL_RAIL[0], WIDTH, VDDL_RAIL[1])
    tile.rect("Metal2", 0, VDDL_RAIL[0], WIDTH, VDDL_RAIL[1])
    tile.label("Metal1.pin", "vdda", 0, VDDA_RAIL[0], WIDTH, VDDA_RAIL[1])
    tile.rect("Metal1", 0, VDDA_RAIL[0], WIDTH, VDDA_RAIL[1])
    for x in (4.4, 7.9, 12.0):
        tile.place("ptap", x, 0.01)
    tile.place("ntap", 11.0, 37.9)
    tile.rect("Metal1", 11.1, 38.5, 11.9, VDDA_RAIL[0] + 0.1)

    # wells and thick oxide
    tile.rect("NWell", 0.28, 7.6, 4.4, 24.6)
    tile.rect("NWell", 0, 24.6, WIDTH, HEIGHT)
    tile.rect("ThickGateOx", 0, THIN_CORNER[1], WIDTH, HEIGHT)
    tile.rect("ThickGateOx", THIN_CORNER[0], -0.3, WIDTH, THIN_CORNER[1])

    # one implant over each group of pmos, so no gaps open between them
    tile.rect("pSD", STRIP_X - 0.2, STRIP_Y - 0.2, 4.6, STRIP_Y + 26.0)
    tile.rect("pSD", 4.6, 26.3, 10.2, 38.9)


def draw_tile(layout):
    cell = layout.create_cell("vitora_swdrv")
    tile = Tile(layout, cell)
    draw_rails(tile)
    draw_thin(tile)
    heights = {}

    for name, kind, corner, head, *nets in NMOS + PMOS:
        tile.mos(name, kind, corner, head, nets)
    for name, terminal, height in STUBS:
        net, y = tile.stub(name, terminal, height)
        heights.setdefault(net, []).append(y)
    heights["xb"].append(draw_pullup(tile))
    heights["g"].append(draw_hold(tile))
    ends = draw_resistor(tile)
    heights["xn"].append(ends)
    heights["rc"].append(ends)
    draw_caps(tile)
    for net, (x, y) in ISLAND.items():
        heights[net].append(y)

    # sources to the rails, nmos down and pmos up
    for _, _, (x, y), _, left, *_ in NMOS:
        if left == "vss":
            tile.rect("Metal1", x + 0.07, VSS_RAIL[1] - 0.1, x + 0.23, y + 0.5)
    for _, _, (x, y), *_ in PMOS:
        tile.rect("Metal1", x + 0.07, y, x + 0.23, VDDA_RAIL[0] + 0.1)

    # columns stacked on one source strip, and the nand's middle node
    tile.rect("Metal1", 6.87, 9.0, 7.03, 12.8)
    tile.rect("Metal1", 8.57, 2.0, 8.73, 6.0)
    tile.rect("Metal1", 11.1, 3.0, 11.26, 4.6)

    # in to the latch, tracks and ports
    tile.track(TRACK["in"], 4.0, 9.7)
    tile.via2(TRACK["in"], 9.7)
    tile.wire2(TRACK["in"], 5.665, 9.7)
    tile.via1(5.665, 9.7)
    tile.via1(7.365, 9.7)
    tile.label("Metal3.pin", "in", TRACK["in"] - 0.15, 5.0, TRACK["in"] + 0.15, 6.0)
    for net, ys in heights.items():
        top = HEIGHT - 0.15 if net in ("g", "gb") else max(ys)
        tile.track(TRACK[net], min(ys), top)
    for net in ("g", "gb"):
        x = TRACK[net]
        tile.label("Metal3.pin", net, x - 0.15, HEIGHT - 0.6, x + 0.15, HEIGHT)
    return cell


def draw_array(layout, tile):
    """Twenty-four tiles in rows that share rails, with channels between."""
    cell = layout.create_cell("vitora_swdrv_array")
    pitch = HEIGHT + CHANNEL
    for row in range(ROWS):
        for column in range(COLUMNS):
            trans = pya.DTrans(column * WIDTH, row * pitch)
            cell.insert(pya.DCellInstArray(tile.cell_index(), trans))
    return cell


def build(output, array):
    layout = pya.Layout()
    layout.dbu = 0.001
    tile = draw_tile(layout)
    top = draw_array(layout, tile) if array else tile
    output.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(output), options)


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--array"]
    default = "build/gds/vitora_swdrv_array.gds" if "--array" in sys.argv else "build/gds/vitora_swdrv.gds"
    build(Path(arguments[0] if arguments else default), "--array" in sys.argv)
